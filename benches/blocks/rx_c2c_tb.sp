rx_c2c testbench: 8 GHz CML sine in, CMOS clock pair into rx_div

* rx_pi's output seen as a sine through 50 ohm, 0.2 V pp a side around vdd - 0.15 V
.param amp=0.1 freq=8g
* phase loads as in the slice: samplers, demux clock pins and wire
.param c0=11.6f c90=9.4f c180=10.1f c270=7.32f c2g=9.6f c2gb=1f

Vsupc vddc 0 {vdd}
Vsupd vddd 0 {vdd}
Vgnd vss 0 0

Vinp inp_src 0 sin({vdd-0.15} {amp} {freq} 0 0 0)
Vinn inn_src 0 sin({vdd-0.15} {amp} {freq} 0 0 180)
Rinp inp_src inp 50
Rinn inn_src inn 50
Xc2c inp inn ckp ckn vddc vss rx_c2c

* the slice wire between the blocks, then the divider as load
Cwp ckp 0 1f
Cwn ckn 0 1f
Xdiv ckp ckn ck0 ck90 ck180 ck270 ck2g ck2gb vddd vss rx_div
Cl0 ck0 0 {c0}
Cl90 ck90 0 {c90}
Cl180 ck180 0 {c180}
Cl270 ck270 0 {c270}
Cl2g ck2g 0 {c2g}
Cl2gb ck2gb 0 {c2gb}

* The all-mid operating point of rx_c2c and rx_div together does not converge, so the
* clock pair starts from one side.
.ic v(xc2c.p2)=0 v(xc2c.n2)={vdd} v(ckp)=0 v(ckn)={vdd}
.ic v(xdiv.a)={vdd} v(xdiv.b)=0 v(xdiv.c)=0 v(xdiv.d)={vdd} v(xdiv.q2)=0

.control
set noaskquit
tran 0.25p 3n
let vh = v(vddc)[0]/2
let v20 = v(vddc)[0]*0.2
let v80 = v(vddc)[0]*0.8

* duty cycle of each output over one period after 2 ns
meas tran pr1 when v(ckp)=$&vh rise=1 from=2n
meas tran pf1 when v(ckp)=$&vh fall=1 from=$&pr1
meas tran pr2 when v(ckp)=$&vh rise=2 from=2n
meas tran nf1 when v(ckn)=$&vh fall=1 from=2n
meas tran nr1 when v(ckn)=$&vh rise=1 from=$&nf1
meas tran nf2 when v(ckn)=$&vh fall=2 from=2n
let period = pr2 - pr1
let dutyp = (pf1 - pr1 - period/2)*1e12
let dutyn = (nr1 - nf1 - period/2)*1e12
compose duties values $&dutyp $&dutyn
let duty_error = vecmax(abs(duties))
echo "duty_outp_ps = $&dutyp"
echo "duty_outn_ps = $&dutyn"
echo "duty_error_ps = $&duty_error"

* skew of the crossings, outp rising against outn falling and the reverse
let from = pr1 - 30p
meas tran nfa when v(ckn)=$&vh fall=1 from=$&from
let from = pf1 - 30p
meas tran nra when v(ckn)=$&vh rise=1 from=$&from
let skew_rise = (pr1 - nfa)*1e12
let skew_fall = (pf1 - nra)*1e12
echo "skew_outp_rise_ps = $&skew_rise"
echo "skew_outp_fall_ps = $&skew_fall"

* edge rate at the divider input
meas tran r20 when v(ckp)=$&v20 rise=1 from=2n
meas tran r80 when v(ckp)=$&v80 rise=1 from=2n
let rise = (r80 - r20)*1e12
echo "rise_outp_ps = $&rise"

* rx_div phases behind rx_c2c
meas tran t0 when v(ck0)=$&vh rise=1 from=2n
meas tran t90 when v(ck90)=$&vh rise=1 from=$&t0
meas tran t180 when v(ck180)=$&vh rise=1 from=$&t0
meas tran t270 when v(ck270)=$&vh rise=1 from=$&t0
meas tran t0n when v(ck0)=$&vh rise=2 from=2n
let sp1 = (t90 - t0)*1e12
let sp2 = (t180 - t90)*1e12
let sp3 = (t270 - t180)*1e12
let sp4 = (t0n - t270)*1e12
echo "div_spacing_0_90_ps = $&sp1"
echo "div_spacing_90_180_ps = $&sp2"
echo "div_spacing_180_270_ps = $&sp3"
echo "div_spacing_270_0_ps = $&sp4"
compose spacings values $&sp1 $&sp2 $&sp3 $&sp4
let perr = vecmax(abs(spacings - 62.5))
echo "div_phase_error_ps = $&perr"

* supply currents over 8 GHz periods from 1 ns
meas tran ic avg i(vsupc) from=1n to=3n
meas tran id avg i(vsupd) from=1n to=3n
let idd_c2c = -ic*1e3
let idd_div = -id*1e3
echo "idd_c2c_ma = $&idd_c2c"
echo "idd_div_ma = $&idd_div"
.endc
.end
