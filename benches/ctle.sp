* rx_cg and rx_ctle in AC, at each of the four boost settings, from the line to the rx_lvl inputs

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
Nload2 ib_lvl ib_lvl 0 0 nmos_lvt l=20n nfin=40
Nload3 ib_pi ib_pi 0 0 nmos_lvt l=20n nfin=10

* line: 50 ohm driver per side, AC coupled, 1 V differential EMF
Vlinep emfp 0 dc 0 ac 0.5
Vlinen emfn 0 dc 0 ac -0.5
Rsrcp emfp lp 50
Rsrcn emfn ln 50
Ccoupp lp inp 10n
Ccoupn ln inn 10n
Cpadp inp 0 {150f*cfac}
Cpadn inn 0 {150f*cfac}

Xcg inp inn cgp cgn ib_cg vddfe 0 rx_cg
Xctle cgp cgn outp outn boost2 boost1 boost0 cal ib_ctle vddfe 0 rx_ctle

* four rx_lvl gates and 1 fF of wire per side
Cwcgp cgp 0 {1f*wire}
Cwcgn cgn 0 {1f*wire}
Clvlp outp 0 {2f+1f*wire}
Clvln outn 0 {2f+1f*wire}

.control
save all @n.xctle.ninp[vdssat] @n.xctle.ninn[vdssat]
op
let rfac_run = v(rfac_run)
let cfac_run = v(cfac_run)
echo "rfac = $&rfac_run"
echo "cfac = $&cfac_run"
let mpair = min(v(outn) - v(xctle.srcp) - @n.xctle.ninp[vdssat], v(outp) - v(xctle.srcn) - @n.xctle.ninn[vdssat])
echo "ctle_pair_margin_v = $&mpair"
let ife_ma = -i(vddfe)*1e3
let vcg_cm = (v(cgp)+v(cgn))/2
let vout_cm = (v(outp)+v(outn))/2
echo "ife_ma = $&ife_ma"
echo "cg_out_cm_v = $&vcg_cm"
echo "ctle_out_cm_v = $&vout_cm"

* Gain is referred to the matched line, half of the EMF. DC is read at 10 MHz, far
* above the corner of the coupling caps.
ac lin 3 10meg 8g
let gain = mag(v(outp)-v(outn))/0.5
let gdc = gain[0]
let g8 = gain[2]
let dc_low = 20*log10(gdc)
let peak_low = 20*log10(g8/gdc)
echo "dc_gain_db_low = $&dc_low"
echo "peak_low_db = $&peak_low"

* settings 1 and 2: the first section, then the second as well
op
let vhigh = v(vdd)
alter vboost0 dc = $&vhigh
op
ac lin 3 10meg 8g
let gain = mag(v(outp)-v(outn))/0.5
let gdc = gain[0]
let g8 = gain[2]
let dc_1 = 20*log10(gdc)
let peak_1 = 20*log10(g8/gdc)
echo "dc_gain_db_boost1 = $&dc_1"
echo "peak_boost1_db = $&peak_1"

op
let vhigh = v(vdd)
alter vboost1 dc = $&vhigh
op
ac lin 3 10meg 8g
let gain = mag(v(outp)-v(outn))/0.5
let gdc = gain[0]
let g8 = gain[2]
let dc_2 = 20*log10(gdc)
let peak_2 = 20*log10(g8/gdc)
echo "dc_gain_db_boost2 = $&dc_2"
echo "peak_boost2_db = $&peak_2"

* high, every section
op
let vhigh = v(vdd)
alter vboost2 dc = $&vhigh
op
ac lin 3 10meg 8g
let gain = mag(v(outp)-v(outn))/0.5
let gdc = gain[0]
let g8 = gain[2]
let dc_high = 20*log10(gdc)
let peak_high = 20*log10(g8/gdc)
echo "dc_gain_db_high = $&dc_high"
echo "peak_high_db = $&peak_high"

ac dec 20 100meg 40g
let gh = vdb(outp,outn) - 20*log10(0.5)
let gmax = vecmax(gh)
echo "max_gain_db_high = $&gmax"

* cal: what is left of the line at rx_lvl's inputs, low boost, then high
* The sweep steps 10 MHz from 10 MHz to 8 GHz, so index k is (k + 1) x 10 MHz.
alter vboost2 dc = 0
alter vboost1 dc = 0
alter vboost0 dc = 0
op
let vhigh = v(vdd)
alter vcal dc = $&vhigh
op
ac lin 800 10meg 8g
let calgain = vdb(outp,outn) - 20*log10(0.5)
let cal_10meg = calgain[0]
let cal_100meg = calgain[9]
let cal_500meg = calgain[49]
let cal_1g = calgain[99]
let cal_2g = calgain[199]
let cal_4g = calgain[399]
let cal_8g = calgain[799]
let cal_low = vecmax(calgain)
echo "cal_gain_db_10meg = $&cal_10meg"
echo "cal_gain_db_100meg = $&cal_100meg"
echo "cal_gain_db_500meg = $&cal_500meg"
echo "cal_gain_db_1g = $&cal_1g"
echo "cal_gain_db_2g = $&cal_2g"
echo "cal_gain_db_4g = $&cal_4g"
echo "cal_gain_db_8g = $&cal_8g"
echo "cal_gain_db_low = $&cal_low"
set cal_low_db = $&cal_low

op
let vhigh = v(vdd)
alter vboost2 dc = $&vhigh
alter vboost1 dc = $&vhigh
alter vboost0 dc = $&vhigh
op
ac lin 800 10meg 8g
let calgainh = vdb(outp,outn) - 20*log10(0.5)
let cal_high = vecmax(calgainh)
let cal_high_8g = calgainh[799]
echo "cal_gain_db_high_8g = $&cal_high_8g"
echo "cal_gain_db_high = $&cal_high"
let cal_low = $cal_low_db
let cal_worst = (cal_low + cal_high + abs(cal_low - cal_high))/2
echo "cal_gain_db = $&cal_worst"
.endc
.end
