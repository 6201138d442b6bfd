rx_pi testbench: quadrature 8 GHz sines in, output crossing against the code

* Each input side is a sine through 50 ohm. Q lags I by 90 degrees.
.param cm=0.55 amp=0.15 rsrc=50

Vsup vdd 0 {vdd}
Vgnd vss 0 0

Vip ips 0 sin({cm} {amp} 8g 0 0 0)
Vin ins 0 sin({cm} {amp} 8g 0 0 180)
Vqp qps 0 sin({cm} {amp} 8g 0 0 -90)
Vqn qns 0 sin({cm} {amp} 8g 0 0 90)
Rip ips ip {rsrc}
Rin ins in {rsrc}
Rqp qps qp {rsrc}
Rqn qns qn {rsrc}

* code bits are 0 or 1, scaled to the supply
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Eg5 g5 0 c5 0 {vdd}
Eg4 g4 0 c4 0 {vdd}
Eg3 g3 0 c3 0 {vdd}
Eg2 g2 0 c2 0 {vdd}
Eg1 g1 0 c1 0 {vdd}
Eg0 g0 0 c0 0 {vdd}

* rx_bias drives 25 uA into this port
Iib vdd ib 25u

Xpi ip in qp qn outp outn g5 g4 g3 g2 g1 g0 ib vdd vss rx_pi

* rx_c2c input (1 fF) and the wire to it (1 fF) on each side
Clp outp 0 2f
Cln outn 0 2f

.control
set noaskquit

* Every 4th code takes about 5 minutes at one corner. step = 1 covers all 64 codes.
let step = 4
let per = 125e-12
let k = 0
let prev = 0
let unw = 0
let ph0 = 0
let devmax = -1e9
let devmin = 1e9
let stepmin = 1e9
let stepmax = -1e9
let swmin = 1e9
let swmax = 0
let idd = 0
let cm = 0

* Gray code of k onto the code sources
while k lt 64
  let b0 = floor(k/1) - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b4 = floor(k/16) - 2*floor(k/32)
  let b5 = floor(k/32)
  let x0 = abs(b0 - b1)
  let x1 = abs(b1 - b2)
  let x2 = abs(b2 - b3)
  let x3 = abs(b3 - b4)
  let x4 = abs(b4 - b5)
  let x5 = b5
  alter vc0 dc = $&x0
  alter vc1 dc = $&x1
  alter vc2 dc = $&x2
  alter vc3 dc = $&x3
  alter vc4 dc = $&x4
  alter vc5 dc = $&x5
  tran 0.5p 375p

  * rising crossing of the output against that of the I input, after two periods
  let vd = v(outp) - v(outn)
  let vi = v(ip) - v(in)
  meas tran tref when vi=0 rise=1 td=200p
  meas tran tout when vd=0 rise=1 td=200p
  meas tran pmax max v(outp) from=250p to=375p
  meas tran pmin min v(outp) from=250p to=375p
  meas tran ivdd avg i(vsup) from=125p to=375p
  let ph = 360*((tout - tref)/per - floor((tout - tref)/per))
  let sw = pmax - pmin

  * unwrap, steps and deviation from 5.625 degrees a code
  if k = 0
    let ph0 = ph
    let unw = ph
    let idd = -ivdd
    let cm = (pmax + pmin)/2
  else
    let d = ph - prev
    if d lt -180
      let d = d + 360
    end
    if d lt stepmin
      let stepmin = d
    end
    if d gt stepmax
      let stepmax = d
    end
    let unw = unw + d
  end
  let prev = ph
  let dev = unw - ph0 - k*5.625
  if dev gt devmax
    let devmax = dev
  end
  if dev lt devmin
    let devmin = dev
  end
  if sw lt swmin
    let swmin = sw
  end
  if sw gt swmax
    let swmax = sw
  end
  let kk = k

  * destroy all also clears the measures, so a failed one stops the run here
  echo "phase_deg_$&kk = $&unw"
  destroy all
  let k = k + step
end
* close the circle: the step from the last code back to code 0 counts too
let d = ph0 + 360 - unw
if d lt stepmin
  let stepmin = d
end
* INL against the straight line with the best offset
let inl = (devmax - devmin)/2
let mono = stepmin gt 0
let swmv = 1000*swmin
let swmaxmv = 1000*swmax
let iddma = 1000*idd
let cmmv = 1000*cm
echo "step_min_deg = $&stepmin"
echo "step_max_deg = $&stepmax"
echo "inl_deg = $&inl"
echo "monotonic = $&mono"
echo "swing_mv = $&swmv"
echo "swing_max_mv = $&swmaxmv"
echo "out_cm_mv = $&cmmv"
echo "idd_ma = $&iddma"
.endc
.end
