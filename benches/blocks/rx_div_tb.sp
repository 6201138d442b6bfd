rx_div testbench: 8 GHz clock in, four 4 GHz phases and ck2g out

* Each phase drives four sampler clocks (0.58 fF each, ck90 and ck270 counting the dummy sampler),
* the demux's clock pins (4.28, 2.08, 2.8 and 0 fF) and five branches of wire, as in the slice.
* ck2g sees 20 demux flip-flops (7.6 fF) and two branches of wire, ck2gb one branch.
.param c0=11.6f c90=9.4f c180=10.1f c270=7.32f c2g=9.6f c2gb=1f
.param s0=0 s1=0 s2=0 s3=0 s4=0

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* pulse clock through 100 ohm, 15 ps edges
Vckp ckp_src 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
Vckn ckn_src 0 pulse(0 {vdd} 62.5p 15p 15p 47.5p 125p)
Rckp ckp_src ckp 100
Rckn ckn_src ckn 100
Xdiv ckp ckn ck0 ck90 ck180 ck270 ck2g ck2gb vdd vss rx_div
Cl0 ck0 0 {c0}
Cl90 ck90 0 {c90}
Cl180 ck180 0 {c180}
Cl270 ck270 0 {c270}
Cl2g ck2g 0 {c2g}
Cl2gb ck2gb 0 {c2gb}

* start state of the four latches and of the 2 GHz stage
.ic v(xdiv.a)={s0*vdd} v(xdiv.b)={s1*vdd} v(xdiv.c)={s2*vdd} v(xdiv.d)={s3*vdd} v(xdiv.q2)={s4*vdd}
* With both clocks low every latch is opaque, and the operating point only converges
* when each latch's inner node is forced to match its output too.
.ic v(xdiv.xa.x)={(1-s0)*vdd} v(xdiv.xb.x)={(1-s1)*vdd} v(xdiv.xc.x)={(1-s2)*vdd} v(xdiv.xd.x)={(1-s3)*vdd}
.ic v(xdiv.xs.x)={(1-s4)*vdd} v(xdiv.q2b)={(1-s4)*vdd} v(xdiv.xsb.x)={s4*vdd}

.control
set noaskquit
* 1 ps steps move every spacing by under 0.02 ps from 0.5 ps and halve the run
tran 1p 3n
let vh = v(vdd)[0]/2
let v20 = v(vdd)[0]*0.2
let v80 = v(vdd)[0]*0.8

* phase spacing from the rising edges after 1.5 ns
meas tran t0 when v(ck0)=$&vh rise=1 from=1.5n
meas tran t90 when v(ck90)=$&vh rise=1 from=$&t0
meas tran t180 when v(ck180)=$&vh rise=1 from=$&t0
meas tran t270 when v(ck270)=$&vh rise=1 from=$&t0
meas tran t0n when v(ck0)=$&vh rise=2 from=1.5n
meas tran f0 when v(ck0)=$&vh fall=1 from=$&t0
let sp1 = (t90 - t0)*1e12
let sp2 = (t180 - t90)*1e12
let sp3 = (t270 - t180)*1e12
let sp4 = (t0n - t270)*1e12
echo "spacing_0_90_ps = $&sp1"
echo "spacing_90_180_ps = $&sp2"
echo "spacing_180_270_ps = $&sp3"
echo "spacing_270_0_ps = $&sp4"
let duty0 = 100*(f0 - t0)/(t0n - t0)
echo "duty_ck0_pct = $&duty0"

* edge rates on ck0 and ck270
meas tran r20 when v(ck0)=$&v20 rise=1 from=1.5n
meas tran r80 when v(ck0)=$&v80 rise=1 from=1.5n
meas tran d80 when v(ck270)=$&v80 fall=1 from=1.5n
meas tran d20 when v(ck270)=$&v20 fall=1 from=1.5n
let rise0 = (r80 - r20)*1e12
let fall270 = (d20 - d80)*1e12
echo "rise_ck0_ps = $&rise0"
echo "fall_ck270_ps = $&fall270"

* 2 GHz output
meas tran g1 when v(ck2g)=$&vh rise=1 from=1.5n
meas tran g2 when v(ck2g)=$&vh rise=2 from=1.5n
let gfrom = g1 - 50p
meas tran gb1 when v(ck2gb)=$&vh fall=1 from=$&gfrom
let gfrom = g1 - 100p
meas tran g0 when v(ck0)=$&vh rise=1 from=$&gfrom
let fck2g = 1e-9/(g2 - g1)
let skew2g = (gb1 - g1)*1e12
let lag2g = (g1 - g0)*1e12
echo "ck2g_freq_ghz = $&fck2g"
echo "ck2g_ck2gb_skew_ps = $&skew2g"
echo "ck2g_after_ck0_ps = $&lag2g"

* supply current over four ck0 periods
meas tran iavg avg i(vsup) from=1n to=3n
let idd = -iavg*1e3
echo "idd_ma = $&idd"

* start-up from every state of the four latches and the 2 GHz stage
* A start counts as dead unless every output swings within 1 to 2.25 ns, the
* phases come in order 62.5 ps apart within 5 ps, and ck2g runs at 2 GHz.
* Each tran makes a new plot, so the counters live in the const plot.
setplot const
let dead = 0
let worst = 0
let state = 0
while state < 32
  setplot const
  destroy all
  let b0 = state - 2*floor(state/2)
  let b1 = floor(state/2) - 2*floor(state/4)
  let b2 = floor(state/4) - 2*floor(state/8)
  let b3 = floor(state/8) - 2*floor(state/16)
  let b4 = floor(state/16)
  alterparam s0 = $&b0
  alterparam s1 = $&b1
  alterparam s2 = $&b2
  alterparam s3 = $&b3
  alterparam s4 = $&b4
  reset
  tran 1p 2.25n
  let icerr = abs(v(xdiv.a)[0] - b0*v(vdd)[0]) + abs(v(xdiv.b)[0] - b1*v(vdd)[0]) + abs(v(xdiv.c)[0] - b2*v(vdd)[0]) + abs(v(xdiv.d)[0] - b3*v(vdd)[0]) + abs(v(xdiv.q2)[0] - b4*v(vdd)[0])
  let vh = v(vdd)[0]/2
  meas tran hi0 max v(ck0) from=1n to=2.25n
  meas tran lo0 min v(ck0) from=1n to=2.25n
  meas tran hi90 max v(ck90) from=1n to=2.25n
  meas tran lo90 min v(ck90) from=1n to=2.25n
  meas tran hi180 max v(ck180) from=1n to=2.25n
  meas tran lo180 min v(ck180) from=1n to=2.25n
  meas tran hi270 max v(ck270) from=1n to=2.25n
  meas tran lo270 min v(ck270) from=1n to=2.25n
  meas tran hig max v(ck2g) from=1n to=2.25n
  meas tran log min v(ck2g) from=1n to=2.25n
  let w0 = hi0 - lo0
  let w90 = hi90 - lo90
  let w180 = hi180 - lo180
  let w270 = hi270 - lo270
  let w2g = hig - log
  compose swings values $&w0 $&w90 $&w180 $&w270 $&w2g
  let swing = vecmin(swings)/v(vdd)[0]
  let error = 999
  if swing > 0.8
    meas tran t0 when v(ck0)=$&vh rise=1 from=1n
    meas tran t90 when v(ck90)=$&vh rise=1 from=$&t0
    meas tran t180 when v(ck180)=$&vh rise=1 from=$&t0
    meas tran t270 when v(ck270)=$&vh rise=1 from=$&t0
    meas tran t0n when v(ck0)=$&vh rise=2 from=1n
    meas tran g1 when v(ck2g)=$&vh rise=1 from=1n
    meas tran g2 when v(ck2g)=$&vh rise=2 from=1n
    let p1 = (t90 - t0)*1e12
    let p2 = (t180 - t90)*1e12
    let p3 = (t270 - t180)*1e12
    let p4 = (t0n - t270)*1e12
    let p2g = (g2 - g1)*0.125e12
    compose spacings values $&p1 $&p2 $&p3 $&p4 $&p2g
    let error = vecmax(abs(spacings - 62.5))
  end
  if icerr > 0.1
    echo "start state not applied, error $&icerr V"
    let error = 999
  end
  echo "start state $&b0 $&b1 $&b2 $&b3 $&b4 (a b c d ck2g): swing $&swing of vdd, phase error $&error ps"
  set errtext = "$&error"
  setplot const
  let error = $errtext
  if error > 5
    let dead = dead + 1
  end
  if error > worst
    let worst = error
  end
  let state = state + 1
end
echo "dead_states = $&dead"
echo "phase_error_ps = $&worst"
.endc
.end
