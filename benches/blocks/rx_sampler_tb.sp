rx_sampler testbench: clk-to-q, trip point, trim steps, supply current

.param tper=250p tedge=20p vcm=0.25 rsrc=1k rclk=100
.param t0=100p
.csparam tper={tper}
.csparam t0={t0}
.csparam vdd={vdd}

* one sampler on its own supply, so its current can be read
Vddt vddt 0 {vdd}
Vclk clks 0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
Rclk clks clk {rclk}
Vcm cm 0 {vcm}

* differential step pattern for the delay, changed in the middle of each reset phase
Vstep dstep 0 pwl(0 -20m
+ {t0+0.5*tper} -20m {t0+0.5*tper+5p} 20m
+ {t0+1.5*tper} 20m {t0+1.5*tper+5p} -20m
+ {t0+2.5*tper} -20m {t0+2.5*tper+5p} 20m
+ {t0+3.5*tper} 20m {t0+3.5*tper+5p} -5m
+ {t0+4.5*tper} -5m {t0+4.5*tper+5p} 5m
+ {t0+5.5*tper} 5m {t0+5.5*tper+5p} -5m
+ {t0+6.5*tper} -5m {t0+6.5*tper+5p} 5m)

* static input for the trip, after a first edge that presets the SR latch with a large input
Vdiff dstat 0 dc 0
Vpreset dpre 0 dc 0.05
Vwindow win 0 pwl(0 1 {t0+0.5*tper} 1 {t0+0.5*tper+5p} 0)

* vmode = 1 takes the step pattern, 0 the static trip input
Vmode mode 0 dc 1
Ein din 0 vol='V(mode)*V(dstep) + (1-V(mode))*(V(dstat) + V(dpre)*V(win))'
Einp inps cm din 0 0.5
Einn inns cm din 0 -0.5
Rinp inps inp {rsrc}
Rinn inns inn {rsrc}

* trim code set from the control block
Vc3 c3 0 dc 0
Vc2 c2 0 dc 0
Vc1 c1 0 dc 0
Vc0 c0 0 dc 0
Et3 rt3 0 c3 0 {vdd}
Et2 rt2 0 c2 0 {vdd}
Et1 rt1 0 c1 0 {vdd}
Et0 rt0 0 c0 0 {vdd}
Xdut inp inn clk qp qn rt3 rt2 rt1 rt0 vddt 0 rx_sampler

* next stage: one gate of four fins plus 1 fF of wire on each output
Nlpp qpb qp vddt vddt pmos_lvt l=20n nfin=2
Nlpn qpb qp 0 0 nmos_lvt l=20n nfin=2
Nlnp qnb qn vddt vddt pmos_lvt l=20n nfin=2
Nlnn qnb qn 0 0 nmos_lvt l=20n nfin=2
Cqp qp 0 1f
Cqn qn 0 1f

.options method=gear maxord=2 reltol=1e-4

.control
set wr_singlescale
let vh = vdd/2
let vhi = 0.9*vdd
let vlo = 0.1*vdd

* clk-to-q over the step pattern
let tstop = t0 + 8*tper
tran 0.25p $&tstop 0 0.5p
let worst20 = 0
let worst5 = 0
let valid5 = 0
let failed = 0
let k = 1
while k < 8
  let tstart = t0 + (k-0.5)*tper
  * a failed measure keeps an old value, so every one is cleared and checked
  let tclk = -1
  let tqp = -1
  let tqn = -1
  let tqphi = -1
  let tqplo = -1
  let tqnhi = -1
  let tqnlo = -1
  meas tran tclk when v(clk)=$&vh rise=1 td=$&tstart
  meas tran tqp when v(qp)=$&vh cross=1 td=$&tstart
  meas tran tqn when v(qn)=$&vh cross=1 td=$&tstart
  meas tran tqphi when v(qp)=$&vhi cross=1 td=$&tstart
  meas tran tqplo when v(qp)=$&vlo cross=1 td=$&tstart
  meas tran tqnhi when v(qn)=$&vhi cross=1 td=$&tstart
  meas tran tqnlo when v(qn)=$&vlo cross=1 td=$&tstart
  if tclk < tstart | tqp < tstart | tqn < tstart | tqphi < tstart | tqplo < tstart | tqnhi < tstart | tqnlo < tstart
    let failed = failed + 1
  end
  let d50 = tqp - tclk
  if tqn - tclk > d50
    let d50 = tqn - tclk
  end
  * a valid level is within 10 % of the rail on both outputs
  if k % 2 = 1
    let dval = tqphi - tclk
    if tqnlo - tclk > dval
      let dval = tqnlo - tclk
    end
  else
    let dval = tqplo - tclk
    if tqnhi - tclk > dval
      let dval = tqnhi - tclk
    end
  end
  echo "cycle $&k clk-to-q $&d50 valid $&dval"
  if k < 4
    if d50 > worst20
      let worst20 = d50
    end
  else
    if d50 > worst5
      let worst5 = d50
    end
    if dval > valid5
      let valid5 = dval
    end
  end
  let k = k + 1
end
let ps20 = worst20*1e12
let ps5 = worst5*1e12
let psvalid5 = valid5*1e12
echo "failed_measures = $&failed"
echo "clk_to_q_20mv_ps = $&ps20"
echo "clk_to_q_5mv_ps = $&ps5"
echo "valid_5mv_ps = $&psvalid5"

* supply and clock-input current over four cycles
let ta = t0 + 0.5*tper
let tb = t0 + 4.5*tper
meas tran iavg avg i(vddt) from=$&ta to=$&tb
let tc = t0 + tper - 30p
let td = t0 + tper + 60p
meas tran qclk integ i(vclk) from=$&tc to=$&td
let idd_ua = -iavg*1e6
let cclk_ff = -qclk/vdd*1e15
echo "supply_ua = $&idd_ua"
echo "clock_cin_ff = $&cclk_ff"

* trip point by bisection for trim codes 0, +1, -1, +7, -7, after qp = 0,
* and for code 0 after qp = 1 as well
* The codes are rx_offcal's, whose port sets t3 for a negative code, so -1 raises the trip.
* Loop variables live in the const plot, since every tran opens a plot of its own.
setplot const
destroy all
alter vmode dc = 0
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = -1
let codes[3] = 7
let codes[4] = -7
let trips = vector(5)
let hyst = vector(5)
let tsense = t0 + 1.45*tper
let j = 0
while j < 5
  let code = codes[j]
  let mag = abs(code)
  let sgn = 0
  if code < 0
    let sgn = 1
  end
  let b2 = floor(mag/4)
  let b1 = floor(mag/2) - 2*b2
  let b0 = mag - 2*floor(mag/2)
  alter vc3 dc = sgn
  alter vc2 dc = b2
  alter vc1 dc = b1
  alter vc0 dc = b0
  let tpre = vector(2)
  let p = 0
  let pend = 1
  if code = 0
    let pend = 2
  end
  while p < pend
    alter vpreset dc = 0.1*p - 0.05
    let lo = -0.08
    let hi = 0.08
    let n = 0
    while n < 10
      let mid = (lo + hi)/2
      alter vdiff dc = mid
      * The operating point fails now and then at ff (the varactors' internal nodes float),
      * so the trial starts from zero and settles before the preset edge.
      tran 0.25p $&tsense 0 0.5p uic
      let dq = v(xdut.op)[length(v(qp))-1] - v(xdut.on)[length(v(qn))-1]
      if dq > 0
        setplot const
        let hi = mid
      else
        setplot const
        let lo = mid
      end
      destroy all
      let n = n + 1
    end
    let tpre[p] = (lo + hi)/2
    let p = p + 1
  end
  if pend = 2
    let trips[j] = (tpre[0] + tpre[1])/2
    let hyst[j] = tpre[1] - tpre[0]
  else
    let trips[j] = tpre[0]
  end
  let tmv = trips[j]*1e3
  echo "trip code $&code = $&tmv mV"
  let j = j + 1
end
let hyst_mv = hyst[0]*1e3
echo "hysteresis_mv = $&hyst_mv"
let trip0 = trips[0]*1e3
let tripp1 = trips[1]*1e3
let tripm1 = trips[2]*1e3
let tripp7 = trips[3]*1e3
let tripm7 = trips[4]*1e3
let step1 = (tripm1 - tripp1)/2
let step7 = (tripm7 - tripp7)/14
echo "trip_mv = $&trip0"
echo "trip_p1_mv = $&tripp1"
echo "trip_m1_mv = $&tripm1"
echo "trip_p7_mv = $&tripp7"
echo "trip_m7_mv = $&tripm7"
echo "trim_step_1_mv = $&step1"
echo "trim_step_7_mv = $&step7"
.endc
.end
