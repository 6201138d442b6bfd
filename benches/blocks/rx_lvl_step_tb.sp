rx_lvl code step 31 to 32 and back with data running

* Two instances see the same data. X1 steps its code and X2 holds 31, so the difference of their
* lines is the DAC step alone.

.param vcm={0.55+1.43*(vdd-0.70)}
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib1 0 ib1 25u
Iib2 0 ib2 25u

* PAM4 data at the CTLE output, 16 GBd
Vcm cm 0 {vcm}
Vdata data 0 pwl(0 0 15.0p 0.18 62.5p 0.18 77.5p 0.06 125.0p 0.06 140.0p 0.06 187.5p 0.06 202.5p 0.18 
+ 250.0p 0.18 265.0p 0.06 312.5p 0.06 327.5p 0.18 375.0p 0.18 390.0p 0.18 437.5p 0.18 452.5p -0.18 
+ 500.0p -0.18 515.0p -0.18 562.5p -0.18 577.5p -0.06 625.0p -0.06 640.0p -0.06 687.5p -0.06 
+ 702.5p 0.18 750.0p 0.18 765.0p 0.18 812.5p 0.18 827.5p -0.18 875.0p -0.18 890.0p -0.06 937.5p -0.06 
+ 952.5p 0.18 1000.0p 0.18 1015.0p -0.18 1062.5p -0.18 1077.5p 0.18 1125.0p 0.18 1140.0p -0.18 
+ 1187.5p -0.18 1202.5p -0.06 1250.0p -0.06 1265.0p 0.18 1312.5p 0.18 1327.5p -0.06 1375.0p -0.06 
+ 1390.0p -0.06 1437.5p -0.06 1452.5p -0.06 1500.0p -0.06 1515.0p 0.06 1562.5p 0.06 1577.5p -0.06 
+ 1625.0p -0.06 1640.0p 0.18 1687.5p 0.18 1702.5p -0.06 1750.0p -0.06 1765.0p -0.06 1812.5p -0.06 
+ 1827.5p 0.06 1875.0p 0.06 1890.0p 0.06 1937.5p 0.06 1952.5p 0.06 2000.0p 0.06 2015.0p 0.06 
+ 2062.5p 0.06 2077.5p 0.18 2125.0p 0.18 2140.0p 0.18 2187.5p 0.18 2202.5p 0.18 2250.0p 0.18 
+ 2265.0p 0.06 2312.5p 0.06 2327.5p 0.06 2375.0p 0.06 2390.0p -0.06 2437.5p -0.06 2452.5p 0.18 
+ 2500.0p 0.18 2515.0p -0.06 2562.5p -0.06 2577.5p -0.18 2625.0p -0.18 2640.0p 0.18 2687.5p 0.18 
+ 2702.5p -0.18 2750.0p -0.18 2765.0p 0.18 2812.5p 0.18 2827.5p 0.06 2875.0p 0.06 2890.0p -0.18 
+ 2937.5p -0.18 2952.5p -0.18 3000.0p -0.18 3015.0p -0.06 3062.5p -0.06 3077.5p -0.18 3125.0p -0.18 
+ 3140.0p -0.18 3187.5p -0.18 3202.5p 0.06 3250.0p 0.06 3265.0p 0.18 3312.5p 0.18 3327.5p -0.06 
+ 3375.0p -0.06 3390.0p 0.18 3437.5p 0.18 3452.5p 0.18 3500.0p 0.18)
Ep ap cm data 0 0.5
En an cm data 0 -0.5
Rsp1 ap inp1 120
Rsn1 an inn1 120
Rsp2 ap inp2 120
Rsn2 an inn2 120

* code bits from the logic after the rising edge at 1 ns (and 2 ns), skewed 10 ps apart, bit 5 last
Vsgn sgn 0 {vdd}
Rsgn sgn d6 500
Cwd6 d6 0 {1f*wire}
Vb0 b0 0 pwl(0 {vdd} 1040p {vdd} 1055p 0 2040p 0 2055p {vdd})
Rb0 b0 d0 500
Cwd0 d0 0 {1f*wire}
Vb1 b1 0 pwl(0 {vdd} 1050p {vdd} 1065p 0 2050p 0 2065p {vdd})
Rb1 b1 d1 500
Cwd1 d1 0 {1f*wire}
Vb2 b2 0 pwl(0 {vdd} 1060p {vdd} 1075p 0 2060p 0 2075p {vdd})
Rb2 b2 d2 500
Cwd2 d2 0 {1f*wire}
Vb3 b3 0 pwl(0 {vdd} 1070p {vdd} 1085p 0 2070p 0 2085p {vdd})
Rb3 b3 d3 500
Cwd3 d3 0 {1f*wire}
Vb4 b4 0 pwl(0 {vdd} 1080p {vdd} 1095p 0 2080p 0 2095p {vdd})
Rb4 b4 d4 500
Cwd4 d4 0 {1f*wire}
Vb5 b5 0 pwl(0 0 1090p 0 1105p {vdd} 2090p {vdd} 2105p 0)
Rb5 b5 d5 500
Cwd5 d5 0 {1f*wire}

* held at 31
Vhold hold 0 {vdd}

* ck2g from the divider, rising at 0, 0.5, 1 ns ..
Vck ckgen 0 pulse(0 {vdd} 0 20p 20p 230p 500p)
Rck ckgen ck 200
Cwck ck 0 {2f*wire}

X1 inp1 inn1 o1p o1n d6 d5 d4 d3 d2 d1 d0 ck ib1 vdd vss rx_lvl
X2 inp2 inn2 o2p o2n hold 0 hold hold hold hold hold ck ib2 vdd vss rx_lvl

* four sampler inputs and the wire to them
Clp1 o1p 0 {0.8f+1f*wire}
Cln1 o1n 0 {0.8f+1f*wire}
Clp2 o2p 0 {0.8f+1f*wire}
Cln2 o2n 0 {0.8f+1f*wire}

.control
tran 0.5p 3n
let dv = (v(o1p)-v(o1n)) - (v(o2p)-v(o2n))

* settled values before each step and at the end of each
meas tran s0 find dv at=0.95n
meas tran s1 find dv at=1.95n
meas tran s2 find dv at=2.95n
meas tran up_max max dv from=0.95n to=1.95n
meas tran up_min min dv from=0.95n to=1.95n
meas tran dn_max max dv from=1.95n to=2.95n
meas tran dn_min min dv from=1.95n to=2.95n

* largest distance from the value before each step
let e1 = abs(up_max - s0)
let e2 = abs(up_min - s0)
let e3 = abs(dn_max - s1)
let e4 = abs(dn_min - s1)
let worst = e1
if e2 > worst
  let worst = e2
end
if e3 > worst
  let worst = e3
end
if e4 > worst
  let worst = e4
end
let stepup = (s1 - s0)*1000
let stepdn = (s2 - s1)*1000
let worstmv = worst*1000
echo "lvl_step_up_mv = $&stepup"
echo "lvl_step_down_mv = $&stepdn"
echo "lvl_step_excursion_mv = $&worstmv"
.endc
.end
