rx_lvl testbench: threshold against code, line common mode, current and bandwidth

* CTLE output common mode, 0.55 V at tt and 0.50 V at ss, followed on vdd
.param vcm={0.55+1.43*(vdd-0.70)}

Vdd vdd 0 {vdd}
Vss vss 0 0

* resistor and capacitor factors of the run, printed with the figures
Vrfac rfac_now 0 {rfac}
Vcfac cfac_now 0 {cfac}
Iib 0 ib 25u

* input through the CTLE's output resistance
Vcm cm 0 {vcm}
Vdif dif step 0 ac 1
Vstep step 0 pwl(0 0 100p 0 115p 0.1)
Ep ap cm dif 0 0.5
En an cm dif 0 -0.5
Rsp ap inp 120
Rsn an inn 120

* code, d6 is the sign
Vd6 d6 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

* ck parked low leaves the code latches transparent
X1 inp inn outp outn d6 d5 d4 d3 d2 d1 d0 0 ib vdd vss rx_lvl

* four sampler inputs and the wire to them
Clp outp 0 {0.8f+1f*wire}
Cln outn 0 {0.8f+1f*wire}

.control
op
let vh = v(vdd)
set vhs = "$&vh"
echo "vdd_v = $vhs"
let rf = v(rfac_now)
let cf = v(cfac_now)
echo "rfac = $&rf"
echo "cfac = $&cf"

* code 0: gain and linearity over +-200 mV
dc vdif -0.25 0.25 2m
let line = v(outp)-v(outn)
meas dc lp find line at=0.2
meas dc ln find line at=-0.2
meas dc l1 find line at=0.01
meas dc l0 find line at=-0.01
let gain = (l1-l0)/0.02
set gains = "$&gain"
let compress = (lp-ln)/(0.4*gain)
echo "gain = $&gain"
echo "compression_200mv = $&compress"

* threshold, line common mode and current for a few codes
* ngspice scripts have no subroutines, so the code decoding below is repeated in each loop.
* Thresholds are input-referred (differential at the source side of the 120 ohm resistors).
foreach code 0 1 -1 2 -2 31 -31 32 -32 62 -62 63 -63
  let c = $code
  let m = abs(c)
  let sgn = 0
  if c > 0
    let sgn = $vhs
  end
  alter vd6 = sgn
  set mag = "$&m"
  let rest = m
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let u5 = b5*$vhs
  let u4 = b4*$vhs
  let u3 = b3*$vhs
  let u2 = b2*$vhs
  let u1 = b1*$vhs
  let u0 = b0*$vhs
  alter vd5 = u5
  alter vd4 = u4
  alter vd3 = u3
  alter vd2 = u2
  alter vd1 = u1
  alter vd0 = u0
  dc vdif -0.4 0.4 2m
  let line = v(outp)-v(outn)
  let cmline = (v(outp)+v(outn))/2
  let idd = -i(vdd)
  meas dc th when line=0
  meas dc cmx find cmline at=th
  meas dc cm0 find cmline at=0
  meas dc ic find idd at=th
  let thmv = th*1000
  let cmxv = cmx
  let cm0v = cm0
  let icua = ic*1e6
  if $code = -63
    set th0 = "$&th"
  end
  if $code = 63
    set th1 = "$&th"
  end
  if $code < 0
    echo "th_m$mag = $&thmv"
    echo "cm_m$mag = $&cmxv"
    echo "cm0_m$mag = $&cm0v"
    echo "idd_m$mag = $&icua"
  else
    echo "th_p$mag = $&thmv"
    echo "cm_p$mag = $&cmxv"
    echo "cm0_p$mag = $&cm0v"
    echo "idd_p$mag = $&icua"
  end
end

* every code in a window just above the last threshold, for DNL and INL
* against the line through the two end codes
let step = ($th1 - $th0)/126
set stepv = "$&step"
let lsbline = step*$gains*1000
let lsbin = step*1000
echo "lsb_input_mv = $&lsbin"
echo "lsb_line_mv = $&lsbline"

* full scale at the line, the smaller of the two end thresholds times the gain at code 0
let fsp = $th1*$gains*1000
let fsm = -$th0*$gains*1000
let fs = fsp
if fsm < fsp
  let fs = fsm
end
echo "range_line_mv = $&fs"
set dmax = 0
set dmin = 0
set imax = 0
set imin = 0
set thprev = "$th0"
set cs = -62
repeat 126
  let c = $cs
  let m = abs(c)
  let sgn = 0
  if c > 0
    let sgn = $vhs
  end
  alter vd6 = sgn
  let rest = m
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let u5 = b5*$vhs
  let u4 = b4*$vhs
  let u3 = b3*$vhs
  let u2 = b2*$vhs
  let u1 = b1*$vhs
  let u0 = b0*$vhs
  alter vd5 = u5
  alter vd4 = u4
  alter vd3 = u3
  alter vd2 = u2
  alter vd1 = u1
  alter vd0 = u0
  let lo = $thprev - 0.004
  let hi = $thprev + 0.032
  set los = "$&lo"
  set his = "$&hi"
  let cn = c + 1
  set cs = "$&cn"
  dc vdif $los $his 1m
  let line = v(outp)-v(outn)
  meas dc th when line=0
  let dnl = (th - $thprev)/$stepv - 1
  let inl = (th - $th0)/$stepv - ($cs - 1 + 63)
  if dnl > $dmax
    set dmax = "$&dnl"
  end
  if dnl < $dmin
    set dmin = "$&dnl"
  end
  if inl > $imax
    set imax = "$&inl"
  end
  if inl < $imin
    set imin = "$&inl"
  end
  set thprev = "$&th"
end
echo "dnl_max_lsb = $dmax"
echo "dnl_min_lsb = $dmin"
echo "inl_max_lsb = $imax"
echo "inl_min_lsb = $imin"

* bandwidth at code 0 and at code +63 on its threshold
set cs = 0
repeat 2
  let c = $cs
  let m = abs(c)
  let sgn = 0
  if c > 0
    let sgn = $vhs
  end
  alter vd6 = sgn
  let rest = m
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let u5 = b5*$vhs
  let u4 = b4*$vhs
  let u3 = b3*$vhs
  let u2 = b2*$vhs
  let u1 = b1*$vhs
  let u0 = b0*$vhs
  alter vd5 = u5
  alter vd4 = u4
  alter vd3 = u3
  alter vd2 = u2
  alter vd1 = u1
  alter vd0 = u0
  let cn = c + 63
  set cs = "$&cn"
  set tag = "$&m"
  let vt = 0
  if c > 0
    let vt = $th1
  end
  alter vdif dc = vt
  ac dec 40 1e8 1e11
  let lg = db(v(outp)-v(outn))
  meas ac g0 find lg at=1e8
  let g3 = g0 - 3
  meas ac f3db when lg=g3
  meas ac g8 find lg at=8e9
  meas ac gmax max lg
  let r8 = g8 - g0
  let peak = gmax - g0
  let fg = f3db/1e9
  let iin = (v(ap)-v(inp))/120
  let yim = imag(iin/v(inp))
  meas ac yi find yim at=8e9
  let cin = yi/(2*pi*8e9)*1e15
  let gdc = 10^(g0/20)
  echo "ac_gain_c$tag = $&gdc"
  echo "f3db_ghz_c$tag = $&fg"
  echo "ac_8g_db_c$tag = $&r8"
  echo "ac_peak_db_c$tag = $&peak"
  echo "cin_ff_c$tag = $&cin"
end
alter vdif dc = 0

* step response at code 0, -50 mV to +50 mV with a 15 ps edge
alter vdif dc = -0.05
alter vd6 = 0
alter vd5 = 0
alter vd4 = 0
alter vd3 = 0
alter vd2 = 0
alter vd1 = 0
alter vd0 = 0
tran 0.25p 400p
let line = v(outp)-v(outn)
meas tran lfin find line at=400p
let l98 = lfin - 0.02*(lfin*2)
meas tran t98 when line=l98 rise=1
let settle = (t98 - 107.5p)*1e12
echo "settle_2pct_ps = $&settle"
alter vdif dc = 0
.endc
.end
