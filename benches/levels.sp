* rx_cg, rx_ctle and one rx_lvl at code 0: the four PAM4 line currents, each held 1.5 ns

Vdd vdd 0 {vdd}
Vddfe vddfe 0 {vdd}
Vboost2 boost2 0 0
Vboost1 boost1 0 0
Vboost0 boost0 0 0
Vcal cal 0 0
Iref vdd iref 50u

* corner parameters as the deck ran them
Vrfac rfac_run 0 {rfac}
Vcfac cfac_run 0 {cfac}
Xbias iref ib_cg ib_ctle ib_lvl ib_pi vdd 0 rx_bias
Nload3 ib_pi ib_pi 0 0 nmos_lvt l=20n nfin=10

* the other three rx_lvl bias inputs, each the stacked diode of rx_lvl
Nlvl1 ib_lvl ib_lvl lvls1 0 nmos_lvt l=20n nfin=22
Nlvl1b lvls1 ib_lvl 0 0 nmos_lvt l=20n nfin=22
Nlvl2 ib_lvl ib_lvl lvls2 0 nmos_lvt l=20n nfin=22
Nlvl2b lvls2 ib_lvl 0 0 nmos_lvt l=20n nfin=22
Nlvl3 ib_lvl ib_lvl lvls3 0 nmos_lvt l=20n nfin=22
Nlvl3b lvls3 ib_lvl 0 0 nmos_lvt l=20n nfin=22
Vlvlib ib_lvl iblvl_one 0

* line current, the opposite into inn, and the pads
* rx_ctle is AC coupled with a time constant above 100 ns, so each level is held long enough
* to settle the chain and short enough that the coupling holds. p3 before m3 and p1 before m1
* droop alike, so the ratio of the two spacings keeps its value.
Ilinep 0 inp pwl(0 0 0.50n 0 0.52n 0.00225 2.00n 0.00225 2.02n -0.00225 3.50n -0.00225 3.52n 0 5.00n 0 5.02n 0.00075 6.50n 0.00075 6.52n -0.00075)
Ilinen 0 inn pwl(0 0 0.50n 0 0.52n -0.00225 2.00n -0.00225 2.02n 0.00225 3.50n 0.00225 3.52n 0 5.00n 0 5.02n -0.00075 6.50n -0.00075 6.52n 0.00075)
Cpadp inp 0 {150f*cfac}
Cpadn inn 0 {150f*cfac}

Xcg inp inn cgp cgn ib_cg vddfe 0 rx_cg
Xctle cgp cgn ctp ctn boost2 boost1 boost0 cal ib_ctle vddfe 0 rx_ctle
Xlvl ctp ctn linep linen 0 0 0 0 0 0 0 0 iblvl_one vdd 0 rx_lvl
Clvlp ctp 0 {1.05f+1f*wire}
Clvln ctn 0 {1.05f+1f*wire}
Clinep linep 0 {1.2f+1f*wire}
Clinen linen 0 {1.2f+1f*wire}

.control
save v(rfac_run) v(cfac_run) v(ctp) v(ctn) v(linep) v(linen) v(xctle.srcp) v(xctle.srcn) i(vlvlib) v(xcg.sp) v(xcg.sn) v(cgp) v(cgn)
+ @n.xctle.ninp[vdssat] @n.xctle.ninn[vdssat] @n.xcg.ntailp[vdssat] @n.xcg.ntailn[vdssat] @n.xcg.ncgp[vdssat] @n.xcg.ncgn[vdssat]
tran 1p 8n
let ct = (v(ctp)-v(ctn))*1e3
let line = (v(linep)-v(linen))*1e3
let mpair = v(ctn) - v(xctle.srcp) - @n.xctle.ninp[vdssat]
let mpairn = v(ctp) - v(xctle.srcn) - @n.xctle.ninn[vdssat]
let mtail = v(xcg.sp) - @n.xcg.ntailp[vdssat]
let mtailn = v(xcg.sn) - @n.xcg.ntailn[vdssat]
let mcg = v(cgp) - v(xcg.sp) - @n.xcg.ncgp[vdssat]
let mcgn = v(cgn) - v(xcg.sn) - @n.xcg.ncgn[vdssat]
let ilvl = i(vlvlib)*1e6
meas tran lvl_bias_ua find ilvl at=0.4n
meas tran rfac find v(rfac_run) at=0.4n
meas tran cfac find v(cfac_run) at=0.4n
meas tran ct_p3 find ct at=1.9n
meas tran line_p3 find line at=1.9n
meas tran pa_p3 find mpair at=1.9n
meas tran pb_p3 find mpairn at=1.9n
meas tran ta_p3 find mtail at=1.9n
meas tran tb_p3 find mtailn at=1.9n
meas tran ca_p3 find mcg at=1.9n
meas tran cb_p3 find mcgn at=1.9n
meas tran ct_m3 find ct at=3.4n
meas tran line_m3 find line at=3.4n
meas tran pa_m3 find mpair at=3.4n
meas tran pb_m3 find mpairn at=3.4n
meas tran ta_m3 find mtail at=3.4n
meas tran tb_m3 find mtailn at=3.4n
meas tran ca_m3 find mcg at=3.4n
meas tran cb_m3 find mcgn at=3.4n
meas tran ct_zero find ct at=4.9n
meas tran line_zero find line at=4.9n
meas tran pa_zero find mpair at=4.9n
meas tran pb_zero find mpairn at=4.9n
meas tran ta_zero find mtail at=4.9n
meas tran tb_zero find mtailn at=4.9n
meas tran ca_zero find mcg at=4.9n
meas tran cb_zero find mcgn at=4.9n
meas tran ct_p1 find ct at=6.4n
meas tran line_p1 find line at=6.4n
meas tran pa_p1 find mpair at=6.4n
meas tran pb_p1 find mpairn at=6.4n
meas tran ta_p1 find mtail at=6.4n
meas tran tb_p1 find mtailn at=6.4n
meas tran ca_p1 find mcg at=6.4n
meas tran cb_p1 find mcgn at=6.4n
meas tran ct_m1 find ct at=7.9n
meas tran line_m1 find line at=7.9n
meas tran pa_m1 find mpair at=7.9n
meas tran pb_m1 find mpairn at=7.9n
meas tran ta_m1 find mtail at=7.9n
meas tran tb_m1 find mtailn at=7.9n
meas tran ca_m1 find mcg at=7.9n
meas tran cb_m1 find mcgn at=7.9n

* outer over inner, 3 when the chain is linear
let ct_outer = ct_p3 - ct_m3
let ct_inner = ct_p1 - ct_m1
let line_outer = line_p3 - line_m3
let line_inner = line_p1 - line_m1
let ratio_ct = ct_outer / ct_inner
let ratio_line = line_outer / line_inner
echo "lvl_bias_ua = $&lvl_bias_ua"
echo "ctle_inner_mv = $&ct_inner"
echo "ctle_outer_mv = $&ct_outer"
echo "line_inner_mv = $&line_inner"
echo "line_outer_mv = $&line_outer"
echo "ctle_level_ratio = $&ratio_ct"
echo "line_level_ratio = $&ratio_line"
let pair = min(pa_p3, pb_p3)
let tail = min(ta_p3, tb_p3)
let cg = min(ca_p3, cb_p3)
echo "ctle_pair_margin_p3_v = $&pair"
echo "cg_tail_margin_p3_v = $&tail"
echo "cg_margin_p3_v = $&cg"
let pair = min(pa_m3, pb_m3)
let tail = min(ta_m3, tb_m3)
let cg = min(ca_m3, cb_m3)
echo "ctle_pair_margin_m3_v = $&pair"
echo "cg_tail_margin_m3_v = $&tail"
echo "cg_margin_m3_v = $&cg"
let pair = min(pa_zero, pb_zero)
let tail = min(ta_zero, tb_zero)
let cg = min(ca_zero, cb_zero)
echo "ctle_pair_margin_zero_v = $&pair"
echo "cg_tail_margin_zero_v = $&tail"
echo "cg_margin_zero_v = $&cg"
let pair = min(pa_p1, pb_p1)
let tail = min(ta_p1, tb_p1)
let cg = min(ca_p1, cb_p1)
echo "ctle_pair_margin_p1_v = $&pair"
echo "cg_tail_margin_p1_v = $&tail"
echo "cg_margin_p1_v = $&cg"
let pair = min(pa_m1, pb_m1)
let tail = min(ta_m1, tb_m1)
let cg = min(ca_m1, cb_m1)
echo "ctle_pair_margin_m1_v = $&pair"
echo "cg_tail_margin_m1_v = $&tail"
echo "cg_margin_m1_v = $&cg"
.endc
.end
