* rx_cg input resistance at the bias point and at the four PAM4 level currents

Vdd vdd 0 {vdd}
Vddcg vddcg 0 {vdd}
Iref vdd iref 50u

* corner parameters as the deck ran them
Vrfac rfac_run 0 {rfac}
Vcfac cfac_run 0 {cfac}
Xbias iref ib_cg ib_ctle ib_lvl ib_pi vdd 0 rx_bias
Nload1 ib_ctle ib_ctle 0 0 nmos_lvt l=20n nfin=10
Nload2 ib_lvl ib_lvl 0 0 nmos_lvt l=20n nfin=40
Nload3 ib_pi ib_pi 0 0 nmos_lvt l=20n nfin=10

* line current: DC level plus a small-signal probe, and the pads
Ilinep 0 inp dc 0
Ilinen 0 inn dc 0
Iacp 0 inp dc 0 ac 1
Iacn 0 inn dc 0 ac 0
Cpadp inp 0 {150f*cfac}
Cpadn inn 0 {150f*cfac}

Xcg inp inn outp outn ib_cg vddcg 0 rx_cg
* rx_ctle input and wire
Coutp outp 0 20f
Coutn outn 0 20f

.control
* headroom is taken at sp and sn behind the series resistors, where the tails and the
* common-gate sources sit
save all @n.xcg.ntailp[vdssat] @n.xcg.ntailn[vdssat] @n.xcg.ncgp[vdssat] @n.xcg.ncgn[vdssat]
op
let rfac_run = v(rfac_run)
let cfac_run = v(cfac_run)
echo "rfac = $&rfac_run"
echo "cfac = $&cfac_run"
let icg_ma = -i(vddcg)*1e3
let vin_cm = (v(inp)+v(inn))/2
let vout_cm = (v(outp)+v(outn))/2
let vdiff0 = (v(outp)-v(outn))*1e3
echo "icg_ma = $&icg_ma"
echo "vin_cm_v = $&vin_cm"
echo "vout_cm_v = $&vout_cm"
set vdiff0 = $&vdiff0

* level bias: 0 mA into inp, the opposite into inn
alter ilinep dc = 0
alter ilinen dc = 0
op
let mtail = min(v(xcg.sp) - @n.xcg.ntailp[vdssat], v(xcg.sn) - @n.xcg.ntailn[vdssat])
let mcg = min(v(outp) - v(xcg.sp) - @n.xcg.ncgp[vdssat], v(outn) - v(xcg.sn) - @n.xcg.ncgn[vdssat])
echo "tail_margin_bias_v = $&mtail"
echo "cg_margin_bias_v = $&mcg"
alter iacp acmag = 1
alter iacn acmag = 0
ac lin 1 100meg 100meg
let rin = mag(v(inp))
echo "rin_ohm = $&rin"
let zt = mag(v(outp))
echo "zt_bias_ohm = $&zt"
alter iacp acmag = 0
alter iacn acmag = 1
ac lin 1 100meg 100meg
let rin = mag(v(inn))
echo "rin_ohm = $&rin"

* level m3: -2.25 mA into inp, the opposite into inn
alter ilinep dc = -0.00225
alter ilinen dc = 0.00225
op
let vdm = (v(outp)-v(outn))*1e3 - $vdiff0
echo "vdiff_m3_mv = $&vdm"
let mtail = min(v(xcg.sp) - @n.xcg.ntailp[vdssat], v(xcg.sn) - @n.xcg.ntailn[vdssat])
let mcg = min(v(outp) - v(xcg.sp) - @n.xcg.ncgp[vdssat], v(outn) - v(xcg.sn) - @n.xcg.ncgn[vdssat])
echo "tail_margin_m3_v = $&mtail"
echo "cg_margin_m3_v = $&mcg"
alter iacp acmag = 1
alter iacn acmag = 0
ac lin 1 100meg 100meg
let rin = mag(v(inp))
echo "rin_ohm = $&rin"
alter iacp acmag = 0
alter iacn acmag = 1
ac lin 1 100meg 100meg
let rin = mag(v(inn))
echo "rin_ohm = $&rin"

* level m1: -0.75 mA into inp, the opposite into inn
alter ilinep dc = -0.00075
alter ilinen dc = 0.00075
op
let vdm = (v(outp)-v(outn))*1e3 - $vdiff0
echo "vdiff_m1_mv = $&vdm"
let mtail = min(v(xcg.sp) - @n.xcg.ntailp[vdssat], v(xcg.sn) - @n.xcg.ntailn[vdssat])
let mcg = min(v(outp) - v(xcg.sp) - @n.xcg.ncgp[vdssat], v(outn) - v(xcg.sn) - @n.xcg.ncgn[vdssat])
echo "tail_margin_m1_v = $&mtail"
echo "cg_margin_m1_v = $&mcg"
alter iacp acmag = 1
alter iacn acmag = 0
ac lin 1 100meg 100meg
let rin = mag(v(inp))
echo "rin_ohm = $&rin"
alter iacp acmag = 0
alter iacn acmag = 1
ac lin 1 100meg 100meg
let rin = mag(v(inn))
echo "rin_ohm = $&rin"

* level p1: 0.75 mA into inp, the opposite into inn
alter ilinep dc = 0.00075
alter ilinen dc = -0.00075
op
let vdm = (v(outp)-v(outn))*1e3 - $vdiff0
echo "vdiff_p1_mv = $&vdm"
set vp1 = $&vdm
let mtail = min(v(xcg.sp) - @n.xcg.ntailp[vdssat], v(xcg.sn) - @n.xcg.ntailn[vdssat])
let mcg = min(v(outp) - v(xcg.sp) - @n.xcg.ncgp[vdssat], v(outn) - v(xcg.sn) - @n.xcg.ncgn[vdssat])
echo "tail_margin_p1_v = $&mtail"
echo "cg_margin_p1_v = $&mcg"
alter iacp acmag = 1
alter iacn acmag = 0
ac lin 1 100meg 100meg
let rin = mag(v(inp))
echo "rin_ohm = $&rin"
alter iacp acmag = 0
alter iacn acmag = 1
ac lin 1 100meg 100meg
let rin = mag(v(inn))
echo "rin_ohm = $&rin"

* level p3: 2.25 mA into inp, the opposite into inn
alter ilinep dc = 0.00225
alter ilinen dc = -0.00225
op
let vdm = (v(outp)-v(outn))*1e3 - $vdiff0
echo "vdiff_p3_mv = $&vdm"
* outer over inner level, 3 when the stage is linear
let ratio = vdm / $vp1
echo "cg_level_ratio = $&ratio"
let mtail = min(v(xcg.sp) - @n.xcg.ntailp[vdssat], v(xcg.sn) - @n.xcg.ntailn[vdssat])
let mcg = min(v(outp) - v(xcg.sp) - @n.xcg.ncgp[vdssat], v(outn) - v(xcg.sn) - @n.xcg.ncgn[vdssat])
echo "tail_margin_p3_v = $&mtail"
echo "cg_margin_p3_v = $&mcg"
alter iacp acmag = 1
alter iacn acmag = 0
ac lin 1 100meg 100meg
let rin = mag(v(inp))
echo "rin_ohm = $&rin"
alter iacp acmag = 0
alter iacn acmag = 1
ac lin 1 100meg 100meg
let rin = mag(v(inn))
echo "rin_ohm = $&rin"

.endc
.end
