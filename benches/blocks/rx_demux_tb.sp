rx_demux and rx_gray block bench

* The TSPC stages leave dynamic nodes with no DC path, so the operating point needs a shunt.
.option rshunt=1e9
.param tedge=15.0p

Vdd vdd 0 {vdd}
Vss vss 0 0
Vload vload 0 {vdd}

* 4 GHz phases and the 2 GHz clock, 100 ohm and 15 ps edges
Vck0 ck0_src 0 pulse(0 {vdd} 192.5p {tedge} {tedge} 110p 250p)
Rck0 ck0_src ck0 100
Vck90 ck90_src 0 pulse(0 {vdd} 255p {tedge} {tedge} 110p 250p)
Rck90 ck90_src ck90 100
Vck180 ck180_src 0 pulse(0 {vdd} 317.5p {tedge} {tedge} 110p 250p)
Rck180 ck180_src ck180 100
Vck270 ck270_src 0 pulse(0 {vdd} 380p {tedge} {tedge} 110p 250p)
Rck270 ck270_src ck270 100
Vck2g ck2g_src 0 pulse(0 {vdd} 214.5p {tedge} {tedge} 235p 500p)
Rck2g ck2g_src ck2g 100

* random data, phase k of cycle c changes 55 ps after ck(k*90) of that cycle
Vmsb0 msb0_src 0 pwl(0 0 247.5p 0 262.5p {vdd} 497.5p {vdd} 512.5p 0 747.5p 0 762.5p {vdd} 997.5p {vdd} 1012.5p 0 1747.5p 0 1762.5p {vdd} 1997.5p {vdd} 2012.5p 0 2997.5p 0 3012.5p {vdd} 3497.5p {vdd} 3512.5p 0 4247.5p 0 4262.5p {vdd} 4497.5p {vdd} 4512.5p 0 5497.5p 0 5512.5p {vdd} 5747.5p {vdd} 5762.5p 0)
Rmsb0 msb0_src msb0 100
Cmsb0 msb0 0 1f
Vlsb0 lsb0_src 0 pwl(0 0 747.5p 0 762.5p {vdd} 1247.5p {vdd} 1262.5p 0 1747.5p 0 1762.5p {vdd} 1997.5p {vdd} 2012.5p 0 2747.5p 0 2762.5p {vdd} 2997.5p {vdd} 3012.5p 0 3997.5p 0 4012.5p {vdd} 5747.5p {vdd} 5762.5p 0)
Rlsb0 lsb0_src lsb0 100
Clsb0 lsb0 0 1f
Vmsb1 msb1_src 0 pwl(0 0 810p 0 825p {vdd} 2060p {vdd} 2075p 0 2560p 0 2575p {vdd} 2810p {vdd} 2825p 0 3060p 0 3075p {vdd} 3310p {vdd} 3325p 0 3560p 0 3575p {vdd} 4060p {vdd} 4075p 0 4560p 0 4575p {vdd} 5810p {vdd} 5825p 0)
Rmsb1 msb1_src msb1 100
Cmsb1 msb1 0 1f
Vlsb1 lsb1_src 0 pwl(0 0 310p 0 325p {vdd} 810p {vdd} 825p 0 1310p 0 1325p {vdd} 2560p {vdd} 2575p 0 2810p 0 2825p {vdd} 3310p {vdd} 3325p 0 3810p 0 3825p {vdd} 4060p {vdd} 4075p 0 4560p 0 4575p {vdd} 4810p {vdd} 4825p 0 5310p 0 5325p {vdd} 6060p {vdd} 6075p 0)
Rlsb1 lsb1_src lsb1 100
Clsb1 lsb1 0 1f
Vmsb2 msb2_src 0 pwl(0 0 622.5p 0 637.5p {vdd} 1372.5p {vdd} 1387.5p 0 1622.5p 0 1637.5p {vdd} 2872.5p {vdd} 2887.5p 0 4872.5p 0 4887.5p {vdd} 5122.5p {vdd} 5137.5p 0 5372.5p 0 5387.5p {vdd} 5872.5p {vdd} 5887.5p 0)
Rmsb2 msb2_src msb2 100
Cmsb2 msb2 0 1f
Vlsb2 lsb2_src 0 pwl(0 0 372.5p 0 387.5p {vdd} 1122.5p {vdd} 1137.5p 0 1622.5p 0 1637.5p {vdd} 2872.5p {vdd} 2887.5p 0 3122.5p 0 3137.5p {vdd} 3622.5p {vdd} 3637.5p 0 4622.5p 0 4637.5p {vdd} 4872.5p {vdd} 4887.5p 0 5372.5p 0 5387.5p {vdd} 5622.5p {vdd} 5637.5p 0)
Rlsb2 lsb2_src lsb2 100
Clsb2 lsb2 0 1f
Vmsb3 msb3_src 0 pwl(0 0 935p 0 950p {vdd} 1185p {vdd} 1200p 0 1935p 0 1950p {vdd} 2185p {vdd} 2200p 0 2435p 0 2450p {vdd} 3435p {vdd} 3450p 0 3935p 0 3950p {vdd} 5185p {vdd} 5200p 0 5935p 0 5950p {vdd})
Rmsb3 msb3_src msb3 100
Cmsb3 msb3 0 1f
Vlsb3 lsb3_src 0 pwl(0 0 435p 0 450p {vdd} 685p {vdd} 700p 0 1435p 0 1450p {vdd} 1685p {vdd} 1700p 0 2185p 0 2200p {vdd} 2435p {vdd} 2450p 0 2685p 0 2700p {vdd} 3185p {vdd} 3200p 0 3435p 0 3450p {vdd} 3685p {vdd} 3700p 0 3935p 0 3950p {vdd} 4185p {vdd} 4200p 0 4935p 0 4950p {vdd} 5185p {vdd} 5200p 0 5685p 0 5700p {vdd} 6185p {vdd} 6200p 0)
Rlsb3 lsb3_src lsb3 100
Clsb3 lsb3 0 1f
Verr0 err0_src 0 pwl(0 0 497.5p 0 512.5p {vdd} 1247.5p {vdd} 1262.5p 0 1497.5p 0 1512.5p {vdd} 2497.5p {vdd} 2512.5p 0 3497.5p 0 3512.5p {vdd} 3747.5p {vdd} 3762.5p 0 3997.5p 0 4012.5p {vdd} 4247.5p {vdd} 4262.5p 0 4497.5p 0 4512.5p {vdd} 4747.5p {vdd} 4762.5p 0 4997.5p 0 5012.5p {vdd} 5497.5p {vdd} 5512.5p 0 5997.5p 0 6012.5p {vdd})
Rerr0 err0_src err0 100
Cerr0 err0 0 1f
Verr2 err2_src 0 pwl(0 0 622.5p 0 637.5p {vdd} 872.5p {vdd} 887.5p 0 1122.5p 0 1137.5p {vdd} 1622.5p {vdd} 1637.5p 0 1872.5p 0 1887.5p {vdd} 2622.5p {vdd} 2637.5p 0 4122.5p 0 4137.5p {vdd} 4372.5p {vdd} 4387.5p 0 4622.5p 0 4637.5p {vdd} 5122.5p {vdd} 5137.5p 0)
Rerr2 err2_src err2 100
Cerr2 err2 0 1f

Xdemux msb0 lsb0 msb1 lsb1 msb2 lsb2 msb3 lsb3 err0 err2 ck0 ck90 ck180 ck270 ck2g
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 vdd vss rx_demux

* logic input load on every output, 1 fF and a small inverter on its own supply
Cq0 q0 0 1f
Nlp0 qin0 q0 vload vload pmos_lvt l=20n nfin=2
Nln0 qin0 q0 vss vss nmos_lvt l=20n nfin=2
Cq1 q1 0 1f
Nlp1 qin1 q1 vload vload pmos_lvt l=20n nfin=2
Nln1 qin1 q1 vss vss nmos_lvt l=20n nfin=2
Cq2 q2 0 1f
Nlp2 qin2 q2 vload vload pmos_lvt l=20n nfin=2
Nln2 qin2 q2 vss vss nmos_lvt l=20n nfin=2
Cq3 q3 0 1f
Nlp3 qin3 q3 vload vload pmos_lvt l=20n nfin=2
Nln3 qin3 q3 vss vss nmos_lvt l=20n nfin=2
Cq4 q4 0 1f
Nlp4 qin4 q4 vload vload pmos_lvt l=20n nfin=2
Nln4 qin4 q4 vss vss nmos_lvt l=20n nfin=2
Cq5 q5 0 1f
Nlp5 qin5 q5 vload vload pmos_lvt l=20n nfin=2
Nln5 qin5 q5 vss vss nmos_lvt l=20n nfin=2
Cq6 q6 0 1f
Nlp6 qin6 q6 vload vload pmos_lvt l=20n nfin=2
Nln6 qin6 q6 vss vss nmos_lvt l=20n nfin=2
Cq7 q7 0 1f
Nlp7 qin7 q7 vload vload pmos_lvt l=20n nfin=2
Nln7 qin7 q7 vss vss nmos_lvt l=20n nfin=2
Cq8 q8 0 1f
Nlp8 qin8 q8 vload vload pmos_lvt l=20n nfin=2
Nln8 qin8 q8 vss vss nmos_lvt l=20n nfin=2
Cq9 q9 0 1f
Nlp9 qin9 q9 vload vload pmos_lvt l=20n nfin=2
Nln9 qin9 q9 vss vss nmos_lvt l=20n nfin=2
Cq10 q10 0 1f
Nlp10 qin10 q10 vload vload pmos_lvt l=20n nfin=2
Nln10 qin10 q10 vss vss nmos_lvt l=20n nfin=2
Cq11 q11 0 1f
Nlp11 qin11 q11 vload vload pmos_lvt l=20n nfin=2
Nln11 qin11 q11 vss vss nmos_lvt l=20n nfin=2
Cq12 q12 0 1f
Nlp12 qin12 q12 vload vload pmos_lvt l=20n nfin=2
Nln12 qin12 q12 vss vss nmos_lvt l=20n nfin=2
Cq13 q13 0 1f
Nlp13 qin13 q13 vload vload pmos_lvt l=20n nfin=2
Nln13 qin13 q13 vss vss nmos_lvt l=20n nfin=2
Cq14 q14 0 1f
Nlp14 qin14 q14 vload vload pmos_lvt l=20n nfin=2
Nln14 qin14 q14 vss vss nmos_lvt l=20n nfin=2
Cq15 q15 0 1f
Nlp15 qin15 q15 vload vload pmos_lvt l=20n nfin=2
Nln15 qin15 q15 vss vss nmos_lvt l=20n nfin=2
Cq16 q16 0 1f
Nlp16 qin16 q16 vload vload pmos_lvt l=20n nfin=2
Nln16 qin16 q16 vss vss nmos_lvt l=20n nfin=2
Cq17 q17 0 1f
Nlp17 qin17 q17 vload vload pmos_lvt l=20n nfin=2
Nln17 qin17 q17 vss vss nmos_lvt l=20n nfin=2
Cq18 q18 0 1f
Nlp18 qin18 q18 vload vload pmos_lvt l=20n nfin=2
Nln18 qin18 q18 vss vss nmos_lvt l=20n nfin=2
Cq19 q19 0 1f
Nlp19 qin19 q19 vload vload pmos_lvt l=20n nfin=2
Nln19 qin19 q19 vss vss nmos_lvt l=20n nfin=2

* rx_gray through all eight thermometer codes, 200 ps each
Vgh gh_src 0 pwl(0 0 992.5p 0 1007.5p {vdd})
Rgh gh_src gh 100
Vgm gm_src 0 pwl(0 0 592.5p 0 607.5p {vdd} 992.5p {vdd} 1007.5p 0 1392.5p 0 1407.5p {vdd})
Rgm gm_src gm 100
Vgl gl_src 0 pwl(0 0 392.5p 0 407.5p {vdd} 592.5p {vdd} 607.5p 0 792.5p 0 807.5p {vdd} 992.5p {vdd} 1007.5p 0 1192.5p 0 1207.5p {vdd} 1392.5p {vdd} 1407.5p 0 1592.5p 0 1607.5p {vdd})
Rgl gl_src gl 100
Xgray gh gm gl gmsb glsb vdd vss rx_gray
Cgmsb gmsb 0 1.2f
Cglsb glsb 0 1.2f

.control
tran 1p 7450p
meas tran supply find v(vdd) at=1n
let half = supply/2

* rx_gray truth table, sampled at the end of each code
compose gray_msb values 0 0 1 1 0 0 1 1
compose gray_lsb values 0 1 0 1 0 0 0 0
let gray_errors = 0
let i = 0
while i < 8
  let tsample = 390p + i*200p
  meas tran gm_at find v(gmsb) at=$&tsample
  meas tran gl_at find v(glsb) at=$&tsample
  if (gm_at gt half) ne gray_msb[i]
    let gray_errors = gray_errors + 1
  end
  if (gl_at gt half) ne gray_lsb[i]
    let gray_errors = gray_errors + 1
  end
  let i = i + 1
end
* worst rx_gray delay, h to lsb and m to msb
meas tran gray_h_rise when v(gh)=half rise=1
meas tran gray_lsb_fall when v(glsb)=half fall=2
meas tran gray_m_rise when v(gm)=half rise=1
meas tran gray_msb_rise when v(gmsb)=half rise=1
let gray_delay_h_ps = (gray_lsb_fall - gray_h_rise)/1p
let gray_delay_m_ps = (gray_msb_rise - gray_m_rise)/1p

* data per input, cycle by cycle, and where each output takes it from
compose pattern values 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 0 0 1 0 1 0 1 1 0 0 1 1 1 1 1 0 0 1 1 0 0 1 1 1 1 1 0 1 1 0 0 1 0 0 1 0 0 1 1 1 0 0 1 1 1 0 1 1 1 1 1 0 0 0 0 0 0 0 0 1 0 1 1 0 0 1 1 1 0 0 1 1 1 1 1 0 1 1 0 0 0 0 1 0 0 1 0 0 0 0 0 1 0 0 0 1 0 1 1 1 1 0 0 1 1 1 1 1 0 0 0 1 1 1 0 0 0 1 0 0 1 0 1 1 0 1 0 1 0 0 0 1 0 0 1 1 0 0 1 1 1 0 1 1 1 1 0 0 0 0 1 0 1 0 1 0 1 1 0 0 1 0 1 0 1 1 0 1 1 1 0 0 0 0 0 0 1 0 1 1 0 0 0 0 0
compose qsource values 0 1 2 3 4 5 6 7 0 1 2 3 4 5 6 7 8 9 8 9
compose qcycle values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 1 1

* outputs sampled 150 ps and 450 ps after each rising edge of ck2g
let nq = 20
let nwords = 14
let samples = vector(2*nq*nwords)
let w = 0
while w < nwords
  let j = 0
  while j < nq
    let s = 0
    while s < 2
      let tsample = 222p + w*500p + 150p + s*300p
      meas tran qv find v(q$&j) at=$&tsample
      let samples[2*(nq*w + j) + s] = qv gt half
      let s = s + 1
    end
    let j = j + 1
  end
  let w = w + 1
end

* latency search: word w, output j carries cycle 2*w + offset + qcycle[j]
let best_errors = 1e9
let best_offset = 0
let best_checked = 0
let offset = -8
while offset < 3
  let errors = 0
  let checked = 0
  let w = 2
  while w < nwords
    let j = 0
    while j < nq
      let cycle = 2*w + offset + qcycle[j]
      if (cycle ge 0) and (cycle lt 24)
        let want = pattern[24*qsource[j] + cycle]
        let errors = errors + (samples[2*(nq*w + j)] ne want) + (samples[2*(nq*w + j) + 1] ne want)
        let checked = checked + 2
      end
      let j = j + 1
    end
    let w = w + 1
  end
  if (checked ge 400) and (errors lt best_errors)
    let best_errors = errors
    let best_offset = offset
    let best_checked = checked
  end
  let offset = offset + 1
end
let demux_errors = best_errors

* supply current of rx_demux and rx_gray over eight ck2g periods
meas tran idd_avg avg i(vdd) from=2n to=6n
let demux_idd_ua = -idd_avg/1u
let demux_offset = best_offset
let demux_checked = best_checked

* margins: a data edge sits at phase p after its capture clock edge, so hold = p and setup = period - p
let settle = 2n
let ck0_t = 0
meas tran edge_ck0 when v(ck0)=half rise=1 td=$&settle
meas tran edge_ck180 when v(ck180)=half rise=1 td=$&settle
meas tran edge_ck2g when v(ck2g)=half rise=1 td=$&settle
meas tran edge_ck90 when v(ck90)=half rise=1 td=$&settle
meas tran edge_ck2gb when v(xdemux.ck2gb)=half rise=1 td=$&settle
meas tran cross0rise when v(msb0)=half rise=1 td=$&settle
let p = cross0rise - edge_ck180 - 250p*floor((cross0rise - edge_ck180)/250p)
let hold_in_p0 = p
let setup_in_p0 = 250p - p
meas tran cross0fall when v(msb0)=half fall=1 td=$&settle
let p = cross0fall - edge_ck180 - 250p*floor((cross0fall - edge_ck180)/250p)
if p lt hold_in_p0
  let hold_in_p0 = p
end
if 250p - p lt setup_in_p0
  let setup_in_p0 = 250p - p
end
meas tran cross1rise when v(xdemux.msb0_s1)=half rise=1 td=$&settle
let p = cross1rise - edge_ck0 - 250p*floor((cross1rise - edge_ck0)/250p)
let hold_s1_p0 = p
let setup_s1_p0 = 250p - p
meas tran cross1fall when v(xdemux.msb0_s1)=half fall=1 td=$&settle
let p = cross1fall - edge_ck0 - 250p*floor((cross1fall - edge_ck0)/250p)
if p lt hold_s1_p0
  let hold_s1_p0 = p
end
if 250p - p lt setup_s1_p0
  let setup_s1_p0 = 250p - p
end
meas tran cross2rise when v(xdemux.msb0_s)=half rise=1 td=$&settle
let p = cross2rise - edge_ck0 - 250p*floor((cross2rise - edge_ck0)/250p)
let hold_w_p0 = p
let setup_w_p0 = 250p - p
meas tran cross2fall when v(xdemux.msb0_s)=half fall=1 td=$&settle
let p = cross2fall - edge_ck0 - 250p*floor((cross2fall - edge_ck0)/250p)
if p lt hold_w_p0
  let hold_w_p0 = p
end
if 250p - p lt setup_w_p0
  let setup_w_p0 = 250p - p
end
meas tran cross3rise when v(xdemux.msb0_w)=half rise=1 td=$&settle
let p = cross3rise - edge_ck2gb - 250p*floor((cross3rise - edge_ck2gb)/250p)
let hold_e_p0 = p
let setup_e_p0 = 250p - p
meas tran cross3fall when v(xdemux.msb0_w)=half fall=1 td=$&settle
let p = cross3fall - edge_ck2gb - 250p*floor((cross3fall - edge_ck2gb)/250p)
if p lt hold_e_p0
  let hold_e_p0 = p
end
if 250p - p lt setup_e_p0
  let setup_e_p0 = 250p - p
end
meas tran cross4rise when v(xdemux.msb0_w)=half rise=1 td=$&settle
let p = cross4rise - edge_ck2g - 250p*floor((cross4rise - edge_ck2g)/250p)
let hold_q1_p0 = p
let setup_q1_p0 = 250p - p
meas tran cross4fall when v(xdemux.msb0_w)=half fall=1 td=$&settle
let p = cross4fall - edge_ck2g - 250p*floor((cross4fall - edge_ck2g)/250p)
if p lt hold_q1_p0
  let hold_q1_p0 = p
end
if 250p - p lt setup_q1_p0
  let setup_q1_p0 = 250p - p
end
meas tran cross5rise when v(xdemux.msb0_e)=half rise=1 td=$&settle
let p = cross5rise - edge_ck2g - 500p*floor((cross5rise - edge_ck2g)/500p)
let hold_q0_p0 = p
let setup_q0_p0 = 500p - p
meas tran cross5fall when v(xdemux.msb0_e)=half fall=1 td=$&settle
let p = cross5fall - edge_ck2g - 500p*floor((cross5fall - edge_ck2g)/500p)
if p lt hold_q0_p0
  let hold_q0_p0 = p
end
if 500p - p lt setup_q0_p0
  let setup_q0_p0 = 500p - p
end
meas tran cross6rise when v(lsb0)=half rise=1 td=$&settle
let p = cross6rise - edge_ck180 - 250p*floor((cross6rise - edge_ck180)/250p)
if p lt hold_in_p0
  let hold_in_p0 = p
end
if 250p - p lt setup_in_p0
  let setup_in_p0 = 250p - p
end
meas tran cross6fall when v(lsb0)=half fall=1 td=$&settle
let p = cross6fall - edge_ck180 - 250p*floor((cross6fall - edge_ck180)/250p)
if p lt hold_in_p0
  let hold_in_p0 = p
end
if 250p - p lt setup_in_p0
  let setup_in_p0 = 250p - p
end
meas tran cross7rise when v(xdemux.lsb0_s1)=half rise=1 td=$&settle
let p = cross7rise - edge_ck0 - 250p*floor((cross7rise - edge_ck0)/250p)
if p lt hold_s1_p0
  let hold_s1_p0 = p
end
if 250p - p lt setup_s1_p0
  let setup_s1_p0 = 250p - p
end
meas tran cross7fall when v(xdemux.lsb0_s1)=half fall=1 td=$&settle
let p = cross7fall - edge_ck0 - 250p*floor((cross7fall - edge_ck0)/250p)
if p lt hold_s1_p0
  let hold_s1_p0 = p
end
if 250p - p lt setup_s1_p0
  let setup_s1_p0 = 250p - p
end
meas tran cross8rise when v(xdemux.lsb0_s)=half rise=1 td=$&settle
let p = cross8rise - edge_ck0 - 250p*floor((cross8rise - edge_ck0)/250p)
if p lt hold_w_p0
  let hold_w_p0 = p
end
if 250p - p lt setup_w_p0
  let setup_w_p0 = 250p - p
end
meas tran cross8fall when v(xdemux.lsb0_s)=half fall=1 td=$&settle
let p = cross8fall - edge_ck0 - 250p*floor((cross8fall - edge_ck0)/250p)
if p lt hold_w_p0
  let hold_w_p0 = p
end
if 250p - p lt setup_w_p0
  let setup_w_p0 = 250p - p
end
meas tran cross9rise when v(xdemux.lsb0_w)=half rise=1 td=$&settle
let p = cross9rise - edge_ck2gb - 250p*floor((cross9rise - edge_ck2gb)/250p)
if p lt hold_e_p0
  let hold_e_p0 = p
end
if 250p - p lt setup_e_p0
  let setup_e_p0 = 250p - p
end
meas tran cross9fall when v(xdemux.lsb0_w)=half fall=1 td=$&settle
let p = cross9fall - edge_ck2gb - 250p*floor((cross9fall - edge_ck2gb)/250p)
if p lt hold_e_p0
  let hold_e_p0 = p
end
if 250p - p lt setup_e_p0
  let setup_e_p0 = 250p - p
end
meas tran cross10rise when v(xdemux.lsb0_w)=half rise=1 td=$&settle
let p = cross10rise - edge_ck2g - 250p*floor((cross10rise - edge_ck2g)/250p)
if p lt hold_q1_p0
  let hold_q1_p0 = p
end
if 250p - p lt setup_q1_p0
  let setup_q1_p0 = 250p - p
end
meas tran cross10fall when v(xdemux.lsb0_w)=half fall=1 td=$&settle
let p = cross10fall - edge_ck2g - 250p*floor((cross10fall - edge_ck2g)/250p)
if p lt hold_q1_p0
  let hold_q1_p0 = p
end
if 250p - p lt setup_q1_p0
  let setup_q1_p0 = 250p - p
end
meas tran cross11rise when v(xdemux.lsb0_e)=half rise=1 td=$&settle
let p = cross11rise - edge_ck2g - 500p*floor((cross11rise - edge_ck2g)/500p)
if p lt hold_q0_p0
  let hold_q0_p0 = p
end
if 500p - p lt setup_q0_p0
  let setup_q0_p0 = 500p - p
end
meas tran cross11fall when v(xdemux.lsb0_e)=half fall=1 td=$&settle
let p = cross11fall - edge_ck2g - 500p*floor((cross11fall - edge_ck2g)/500p)
if p lt hold_q0_p0
  let hold_q0_p0 = p
end
if 500p - p lt setup_q0_p0
  let setup_q0_p0 = 500p - p
end
meas tran cross12rise when v(msb1)=half rise=1 td=$&settle
let p = cross12rise - edge_ck0 - 250p*floor((cross12rise - edge_ck0)/250p)
let hold_in_p1 = p
let setup_in_p1 = 250p - p
meas tran cross12fall when v(msb1)=half fall=1 td=$&settle
let p = cross12fall - edge_ck0 - 250p*floor((cross12fall - edge_ck0)/250p)
if p lt hold_in_p1
  let hold_in_p1 = p
end
if 250p - p lt setup_in_p1
  let setup_in_p1 = 250p - p
end
meas tran cross13rise when v(xdemux.msb1_s)=half rise=1 td=$&settle
let p = cross13rise - edge_ck0 - 250p*floor((cross13rise - edge_ck0)/250p)
let hold_w_p1 = p
let setup_w_p1 = 250p - p
meas tran cross13fall when v(xdemux.msb1_s)=half fall=1 td=$&settle
let p = cross13fall - edge_ck0 - 250p*floor((cross13fall - edge_ck0)/250p)
if p lt hold_w_p1
  let hold_w_p1 = p
end
if 250p - p lt setup_w_p1
  let setup_w_p1 = 250p - p
end
meas tran cross14rise when v(xdemux.msb1_w)=half rise=1 td=$&settle
let p = cross14rise - edge_ck2gb - 250p*floor((cross14rise - edge_ck2gb)/250p)
let hold_e_p1 = p
let setup_e_p1 = 250p - p
meas tran cross14fall when v(xdemux.msb1_w)=half fall=1 td=$&settle
let p = cross14fall - edge_ck2gb - 250p*floor((cross14fall - edge_ck2gb)/250p)
if p lt hold_e_p1
  let hold_e_p1 = p
end
if 250p - p lt setup_e_p1
  let setup_e_p1 = 250p - p
end
meas tran cross15rise when v(xdemux.msb1_w)=half rise=1 td=$&settle
let p = cross15rise - edge_ck2g - 250p*floor((cross15rise - edge_ck2g)/250p)
let hold_q1_p1 = p
let setup_q1_p1 = 250p - p
meas tran cross15fall when v(xdemux.msb1_w)=half fall=1 td=$&settle
let p = cross15fall - edge_ck2g - 250p*floor((cross15fall - edge_ck2g)/250p)
if p lt hold_q1_p1
  let hold_q1_p1 = p
end
if 250p - p lt setup_q1_p1
  let setup_q1_p1 = 250p - p
end
meas tran cross16rise when v(xdemux.msb1_e)=half rise=1 td=$&settle
let p = cross16rise - edge_ck2g - 500p*floor((cross16rise - edge_ck2g)/500p)
let hold_q0_p1 = p
let setup_q0_p1 = 500p - p
meas tran cross16fall when v(xdemux.msb1_e)=half fall=1 td=$&settle
let p = cross16fall - edge_ck2g - 500p*floor((cross16fall - edge_ck2g)/500p)
if p lt hold_q0_p1
  let hold_q0_p1 = p
end
if 500p - p lt setup_q0_p1
  let setup_q0_p1 = 500p - p
end
meas tran cross17rise when v(lsb1)=half rise=1 td=$&settle
let p = cross17rise - edge_ck0 - 250p*floor((cross17rise - edge_ck0)/250p)
if p lt hold_in_p1
  let hold_in_p1 = p
end
if 250p - p lt setup_in_p1
  let setup_in_p1 = 250p - p
end
meas tran cross17fall when v(lsb1)=half fall=1 td=$&settle
let p = cross17fall - edge_ck0 - 250p*floor((cross17fall - edge_ck0)/250p)
if p lt hold_in_p1
  let hold_in_p1 = p
end
if 250p - p lt setup_in_p1
  let setup_in_p1 = 250p - p
end
meas tran cross18rise when v(xdemux.lsb1_s)=half rise=1 td=$&settle
let p = cross18rise - edge_ck0 - 250p*floor((cross18rise - edge_ck0)/250p)
if p lt hold_w_p1
  let hold_w_p1 = p
end
if 250p - p lt setup_w_p1
  let setup_w_p1 = 250p - p
end
meas tran cross18fall when v(xdemux.lsb1_s)=half fall=1 td=$&settle
let p = cross18fall - edge_ck0 - 250p*floor((cross18fall - edge_ck0)/250p)
if p lt hold_w_p1
  let hold_w_p1 = p
end
if 250p - p lt setup_w_p1
  let setup_w_p1 = 250p - p
end
meas tran cross19rise when v(xdemux.lsb1_w)=half rise=1 td=$&settle
let p = cross19rise - edge_ck2gb - 250p*floor((cross19rise - edge_ck2gb)/250p)
if p lt hold_e_p1
  let hold_e_p1 = p
end
if 250p - p lt setup_e_p1
  let setup_e_p1 = 250p - p
end
meas tran cross19fall when v(xdemux.lsb1_w)=half fall=1 td=$&settle
let p = cross19fall - edge_ck2gb - 250p*floor((cross19fall - edge_ck2gb)/250p)
if p lt hold_e_p1
  let hold_e_p1 = p
end
if 250p - p lt setup_e_p1
  let setup_e_p1 = 250p - p
end
meas tran cross20rise when v(xdemux.lsb1_w)=half rise=1 td=$&settle
let p = cross20rise - edge_ck2g - 250p*floor((cross20rise - edge_ck2g)/250p)
if p lt hold_q1_p1
  let hold_q1_p1 = p
end
if 250p - p lt setup_q1_p1
  let setup_q1_p1 = 250p - p
end
meas tran cross20fall when v(xdemux.lsb1_w)=half fall=1 td=$&settle
let p = cross20fall - edge_ck2g - 250p*floor((cross20fall - edge_ck2g)/250p)
if p lt hold_q1_p1
  let hold_q1_p1 = p
end
if 250p - p lt setup_q1_p1
  let setup_q1_p1 = 250p - p
end
meas tran cross21rise when v(xdemux.lsb1_e)=half rise=1 td=$&settle
let p = cross21rise - edge_ck2g - 500p*floor((cross21rise - edge_ck2g)/500p)
if p lt hold_q0_p1
  let hold_q0_p1 = p
end
if 500p - p lt setup_q0_p1
  let setup_q0_p1 = 500p - p
end
meas tran cross21fall when v(xdemux.lsb1_e)=half fall=1 td=$&settle
let p = cross21fall - edge_ck2g - 500p*floor((cross21fall - edge_ck2g)/500p)
if p lt hold_q0_p1
  let hold_q0_p1 = p
end
if 500p - p lt setup_q0_p1
  let setup_q0_p1 = 500p - p
end
meas tran cross22rise when v(msb2)=half rise=1 td=$&settle
let p = cross22rise - edge_ck90 - 250p*floor((cross22rise - edge_ck90)/250p)
let hold_in_p2 = p
let setup_in_p2 = 250p - p
meas tran cross22fall when v(msb2)=half fall=1 td=$&settle
let p = cross22fall - edge_ck90 - 250p*floor((cross22fall - edge_ck90)/250p)
if p lt hold_in_p2
  let hold_in_p2 = p
end
if 250p - p lt setup_in_p2
  let setup_in_p2 = 250p - p
end
meas tran cross23rise when v(xdemux.msb2_s)=half rise=1 td=$&settle
let p = cross23rise - edge_ck0 - 250p*floor((cross23rise - edge_ck0)/250p)
let hold_w_p2 = p
let setup_w_p2 = 250p - p
meas tran cross23fall when v(xdemux.msb2_s)=half fall=1 td=$&settle
let p = cross23fall - edge_ck0 - 250p*floor((cross23fall - edge_ck0)/250p)
if p lt hold_w_p2
  let hold_w_p2 = p
end
if 250p - p lt setup_w_p2
  let setup_w_p2 = 250p - p
end
meas tran cross24rise when v(xdemux.msb2_w)=half rise=1 td=$&settle
let p = cross24rise - edge_ck2gb - 250p*floor((cross24rise - edge_ck2gb)/250p)
let hold_e_p2 = p
let setup_e_p2 = 250p - p
meas tran cross24fall when v(xdemux.msb2_w)=half fall=1 td=$&settle
let p = cross24fall - edge_ck2gb - 250p*floor((cross24fall - edge_ck2gb)/250p)
if p lt hold_e_p2
  let hold_e_p2 = p
end
if 250p - p lt setup_e_p2
  let setup_e_p2 = 250p - p
end
meas tran cross25rise when v(xdemux.msb2_w)=half rise=1 td=$&settle
let p = cross25rise - edge_ck2g - 250p*floor((cross25rise - edge_ck2g)/250p)
let hold_q1_p2 = p
let setup_q1_p2 = 250p - p
meas tran cross25fall when v(xdemux.msb2_w)=half fall=1 td=$&settle
let p = cross25fall - edge_ck2g - 250p*floor((cross25fall - edge_ck2g)/250p)
if p lt hold_q1_p2
  let hold_q1_p2 = p
end
if 250p - p lt setup_q1_p2
  let setup_q1_p2 = 250p - p
end
meas tran cross26rise when v(xdemux.msb2_e)=half rise=1 td=$&settle
let p = cross26rise - edge_ck2g - 500p*floor((cross26rise - edge_ck2g)/500p)
let hold_q0_p2 = p
let setup_q0_p2 = 500p - p
meas tran cross26fall when v(xdemux.msb2_e)=half fall=1 td=$&settle
let p = cross26fall - edge_ck2g - 500p*floor((cross26fall - edge_ck2g)/500p)
if p lt hold_q0_p2
  let hold_q0_p2 = p
end
if 500p - p lt setup_q0_p2
  let setup_q0_p2 = 500p - p
end
meas tran cross27rise when v(lsb2)=half rise=1 td=$&settle
let p = cross27rise - edge_ck90 - 250p*floor((cross27rise - edge_ck90)/250p)
if p lt hold_in_p2
  let hold_in_p2 = p
end
if 250p - p lt setup_in_p2
  let setup_in_p2 = 250p - p
end
meas tran cross27fall when v(lsb2)=half fall=1 td=$&settle
let p = cross27fall - edge_ck90 - 250p*floor((cross27fall - edge_ck90)/250p)
if p lt hold_in_p2
  let hold_in_p2 = p
end
if 250p - p lt setup_in_p2
  let setup_in_p2 = 250p - p
end
meas tran cross28rise when v(xdemux.lsb2_s)=half rise=1 td=$&settle
let p = cross28rise - edge_ck0 - 250p*floor((cross28rise - edge_ck0)/250p)
if p lt hold_w_p2
  let hold_w_p2 = p
end
if 250p - p lt setup_w_p2
  let setup_w_p2 = 250p - p
end
meas tran cross28fall when v(xdemux.lsb2_s)=half fall=1 td=$&settle
let p = cross28fall - edge_ck0 - 250p*floor((cross28fall - edge_ck0)/250p)
if p lt hold_w_p2
  let hold_w_p2 = p
end
if 250p - p lt setup_w_p2
  let setup_w_p2 = 250p - p
end
meas tran cross29rise when v(xdemux.lsb2_w)=half rise=1 td=$&settle
let p = cross29rise - edge_ck2gb - 250p*floor((cross29rise - edge_ck2gb)/250p)
if p lt hold_e_p2
  let hold_e_p2 = p
end
if 250p - p lt setup_e_p2
  let setup_e_p2 = 250p - p
end
meas tran cross29fall when v(xdemux.lsb2_w)=half fall=1 td=$&settle
let p = cross29fall - edge_ck2gb - 250p*floor((cross29fall - edge_ck2gb)/250p)
if p lt hold_e_p2
  let hold_e_p2 = p
end
if 250p - p lt setup_e_p2
  let setup_e_p2 = 250p - p
end
meas tran cross30rise when v(xdemux.lsb2_w)=half rise=1 td=$&settle
let p = cross30rise - edge_ck2g - 250p*floor((cross30rise - edge_ck2g)/250p)
if p lt hold_q1_p2
  let hold_q1_p2 = p
end
if 250p - p lt setup_q1_p2
  let setup_q1_p2 = 250p - p
end
meas tran cross30fall when v(xdemux.lsb2_w)=half fall=1 td=$&settle
let p = cross30fall - edge_ck2g - 250p*floor((cross30fall - edge_ck2g)/250p)
if p lt hold_q1_p2
  let hold_q1_p2 = p
end
if 250p - p lt setup_q1_p2
  let setup_q1_p2 = 250p - p
end
meas tran cross31rise when v(xdemux.lsb2_e)=half rise=1 td=$&settle
let p = cross31rise - edge_ck2g - 500p*floor((cross31rise - edge_ck2g)/500p)
if p lt hold_q0_p2
  let hold_q0_p2 = p
end
if 500p - p lt setup_q0_p2
  let setup_q0_p2 = 500p - p
end
meas tran cross31fall when v(xdemux.lsb2_e)=half fall=1 td=$&settle
let p = cross31fall - edge_ck2g - 500p*floor((cross31fall - edge_ck2g)/500p)
if p lt hold_q0_p2
  let hold_q0_p2 = p
end
if 500p - p lt setup_q0_p2
  let setup_q0_p2 = 500p - p
end
meas tran cross32rise when v(msb3)=half rise=1 td=$&settle
let p = cross32rise - edge_ck180 - 250p*floor((cross32rise - edge_ck180)/250p)
let hold_in_p3 = p
let setup_in_p3 = 250p - p
meas tran cross32fall when v(msb3)=half fall=1 td=$&settle
let p = cross32fall - edge_ck180 - 250p*floor((cross32fall - edge_ck180)/250p)
if p lt hold_in_p3
  let hold_in_p3 = p
end
if 250p - p lt setup_in_p3
  let setup_in_p3 = 250p - p
end
meas tran cross33rise when v(xdemux.msb3_s)=half rise=1 td=$&settle
let p = cross33rise - edge_ck0 - 250p*floor((cross33rise - edge_ck0)/250p)
let hold_w_p3 = p
let setup_w_p3 = 250p - p
meas tran cross33fall when v(xdemux.msb3_s)=half fall=1 td=$&settle
let p = cross33fall - edge_ck0 - 250p*floor((cross33fall - edge_ck0)/250p)
if p lt hold_w_p3
  let hold_w_p3 = p
end
if 250p - p lt setup_w_p3
  let setup_w_p3 = 250p - p
end
meas tran cross34rise when v(xdemux.msb3_w)=half rise=1 td=$&settle
let p = cross34rise - edge_ck2gb - 250p*floor((cross34rise - edge_ck2gb)/250p)
let hold_e_p3 = p
let setup_e_p3 = 250p - p
meas tran cross34fall when v(xdemux.msb3_w)=half fall=1 td=$&settle
let p = cross34fall - edge_ck2gb - 250p*floor((cross34fall - edge_ck2gb)/250p)
if p lt hold_e_p3
  let hold_e_p3 = p
end
if 250p - p lt setup_e_p3
  let setup_e_p3 = 250p - p
end
meas tran cross35rise when v(xdemux.msb3_w)=half rise=1 td=$&settle
let p = cross35rise - edge_ck2g - 250p*floor((cross35rise - edge_ck2g)/250p)
let hold_q1_p3 = p
let setup_q1_p3 = 250p - p
meas tran cross35fall when v(xdemux.msb3_w)=half fall=1 td=$&settle
let p = cross35fall - edge_ck2g - 250p*floor((cross35fall - edge_ck2g)/250p)
if p lt hold_q1_p3
  let hold_q1_p3 = p
end
if 250p - p lt setup_q1_p3
  let setup_q1_p3 = 250p - p
end
meas tran cross36rise when v(xdemux.msb3_e)=half rise=1 td=$&settle
let p = cross36rise - edge_ck2g - 500p*floor((cross36rise - edge_ck2g)/500p)
let hold_q0_p3 = p
let setup_q0_p3 = 500p - p
meas tran cross36fall when v(xdemux.msb3_e)=half fall=1 td=$&settle
let p = cross36fall - edge_ck2g - 500p*floor((cross36fall - edge_ck2g)/500p)
if p lt hold_q0_p3
  let hold_q0_p3 = p
end
if 500p - p lt setup_q0_p3
  let setup_q0_p3 = 500p - p
end
meas tran cross37rise when v(lsb3)=half rise=1 td=$&settle
let p = cross37rise - edge_ck180 - 250p*floor((cross37rise - edge_ck180)/250p)
if p lt hold_in_p3
  let hold_in_p3 = p
end
if 250p - p lt setup_in_p3
  let setup_in_p3 = 250p - p
end
meas tran cross37fall when v(lsb3)=half fall=1 td=$&settle
let p = cross37fall - edge_ck180 - 250p*floor((cross37fall - edge_ck180)/250p)
if p lt hold_in_p3
  let hold_in_p3 = p
end
if 250p - p lt setup_in_p3
  let setup_in_p3 = 250p - p
end
meas tran cross38rise when v(xdemux.lsb3_s)=half rise=1 td=$&settle
let p = cross38rise - edge_ck0 - 250p*floor((cross38rise - edge_ck0)/250p)
if p lt hold_w_p3
  let hold_w_p3 = p
end
if 250p - p lt setup_w_p3
  let setup_w_p3 = 250p - p
end
meas tran cross38fall when v(xdemux.lsb3_s)=half fall=1 td=$&settle
let p = cross38fall - edge_ck0 - 250p*floor((cross38fall - edge_ck0)/250p)
if p lt hold_w_p3
  let hold_w_p3 = p
end
if 250p - p lt setup_w_p3
  let setup_w_p3 = 250p - p
end
meas tran cross39rise when v(xdemux.lsb3_w)=half rise=1 td=$&settle
let p = cross39rise - edge_ck2gb - 250p*floor((cross39rise - edge_ck2gb)/250p)
if p lt hold_e_p3
  let hold_e_p3 = p
end
if 250p - p lt setup_e_p3
  let setup_e_p3 = 250p - p
end
meas tran cross39fall when v(xdemux.lsb3_w)=half fall=1 td=$&settle
let p = cross39fall - edge_ck2gb - 250p*floor((cross39fall - edge_ck2gb)/250p)
if p lt hold_e_p3
  let hold_e_p3 = p
end
if 250p - p lt setup_e_p3
  let setup_e_p3 = 250p - p
end
meas tran cross40rise when v(xdemux.lsb3_w)=half rise=1 td=$&settle
let p = cross40rise - edge_ck2g - 250p*floor((cross40rise - edge_ck2g)/250p)
if p lt hold_q1_p3
  let hold_q1_p3 = p
end
if 250p - p lt setup_q1_p3
  let setup_q1_p3 = 250p - p
end
meas tran cross40fall when v(xdemux.lsb3_w)=half fall=1 td=$&settle
let p = cross40fall - edge_ck2g - 250p*floor((cross40fall - edge_ck2g)/250p)
if p lt hold_q1_p3
  let hold_q1_p3 = p
end
if 250p - p lt setup_q1_p3
  let setup_q1_p3 = 250p - p
end
meas tran cross41rise when v(xdemux.lsb3_e)=half rise=1 td=$&settle
let p = cross41rise - edge_ck2g - 500p*floor((cross41rise - edge_ck2g)/500p)
if p lt hold_q0_p3
  let hold_q0_p3 = p
end
if 500p - p lt setup_q0_p3
  let setup_q0_p3 = 500p - p
end
meas tran cross41fall when v(xdemux.lsb3_e)=half fall=1 td=$&settle
let p = cross41fall - edge_ck2g - 500p*floor((cross41fall - edge_ck2g)/500p)
if p lt hold_q0_p3
  let hold_q0_p3 = p
end
if 500p - p lt setup_q0_p3
  let setup_q0_p3 = 500p - p
end
meas tran cross42rise when v(err0)=half rise=1 td=$&settle
let p = cross42rise - edge_ck180 - 250p*floor((cross42rise - edge_ck180)/250p)
if p lt hold_in_p0
  let hold_in_p0 = p
end
if 250p - p lt setup_in_p0
  let setup_in_p0 = 250p - p
end
meas tran cross42fall when v(err0)=half fall=1 td=$&settle
let p = cross42fall - edge_ck180 - 250p*floor((cross42fall - edge_ck180)/250p)
if p lt hold_in_p0
  let hold_in_p0 = p
end
if 250p - p lt setup_in_p0
  let setup_in_p0 = 250p - p
end
meas tran cross43rise when v(xdemux.err0_s1)=half rise=1 td=$&settle
let p = cross43rise - edge_ck0 - 250p*floor((cross43rise - edge_ck0)/250p)
if p lt hold_s1_p0
  let hold_s1_p0 = p
end
if 250p - p lt setup_s1_p0
  let setup_s1_p0 = 250p - p
end
meas tran cross43fall when v(xdemux.err0_s1)=half fall=1 td=$&settle
let p = cross43fall - edge_ck0 - 250p*floor((cross43fall - edge_ck0)/250p)
if p lt hold_s1_p0
  let hold_s1_p0 = p
end
if 250p - p lt setup_s1_p0
  let setup_s1_p0 = 250p - p
end
meas tran cross44rise when v(xdemux.err0_s)=half rise=1 td=$&settle
let p = cross44rise - edge_ck0 - 250p*floor((cross44rise - edge_ck0)/250p)
if p lt hold_w_p0
  let hold_w_p0 = p
end
if 250p - p lt setup_w_p0
  let setup_w_p0 = 250p - p
end
meas tran cross44fall when v(xdemux.err0_s)=half fall=1 td=$&settle
let p = cross44fall - edge_ck0 - 250p*floor((cross44fall - edge_ck0)/250p)
if p lt hold_w_p0
  let hold_w_p0 = p
end
if 250p - p lt setup_w_p0
  let setup_w_p0 = 250p - p
end
meas tran cross45rise when v(xdemux.err0_w)=half rise=1 td=$&settle
let p = cross45rise - edge_ck2gb - 250p*floor((cross45rise - edge_ck2gb)/250p)
if p lt hold_e_p0
  let hold_e_p0 = p
end
if 250p - p lt setup_e_p0
  let setup_e_p0 = 250p - p
end
meas tran cross45fall when v(xdemux.err0_w)=half fall=1 td=$&settle
let p = cross45fall - edge_ck2gb - 250p*floor((cross45fall - edge_ck2gb)/250p)
if p lt hold_e_p0
  let hold_e_p0 = p
end
if 250p - p lt setup_e_p0
  let setup_e_p0 = 250p - p
end
meas tran cross46rise when v(xdemux.err0_w)=half rise=1 td=$&settle
let p = cross46rise - edge_ck2g - 250p*floor((cross46rise - edge_ck2g)/250p)
if p lt hold_q1_p0
  let hold_q1_p0 = p
end
if 250p - p lt setup_q1_p0
  let setup_q1_p0 = 250p - p
end
meas tran cross46fall when v(xdemux.err0_w)=half fall=1 td=$&settle
let p = cross46fall - edge_ck2g - 250p*floor((cross46fall - edge_ck2g)/250p)
if p lt hold_q1_p0
  let hold_q1_p0 = p
end
if 250p - p lt setup_q1_p0
  let setup_q1_p0 = 250p - p
end
meas tran cross47rise when v(xdemux.err0_e)=half rise=1 td=$&settle
let p = cross47rise - edge_ck2g - 500p*floor((cross47rise - edge_ck2g)/500p)
if p lt hold_q0_p0
  let hold_q0_p0 = p
end
if 500p - p lt setup_q0_p0
  let setup_q0_p0 = 500p - p
end
meas tran cross47fall when v(xdemux.err0_e)=half fall=1 td=$&settle
let p = cross47fall - edge_ck2g - 500p*floor((cross47fall - edge_ck2g)/500p)
if p lt hold_q0_p0
  let hold_q0_p0 = p
end
if 500p - p lt setup_q0_p0
  let setup_q0_p0 = 500p - p
end
meas tran cross48rise when v(err2)=half rise=1 td=$&settle
let p = cross48rise - edge_ck90 - 250p*floor((cross48rise - edge_ck90)/250p)
if p lt hold_in_p2
  let hold_in_p2 = p
end
if 250p - p lt setup_in_p2
  let setup_in_p2 = 250p - p
end
meas tran cross48fall when v(err2)=half fall=1 td=$&settle
let p = cross48fall - edge_ck90 - 250p*floor((cross48fall - edge_ck90)/250p)
if p lt hold_in_p2
  let hold_in_p2 = p
end
if 250p - p lt setup_in_p2
  let setup_in_p2 = 250p - p
end
meas tran cross49rise when v(xdemux.err2_s)=half rise=1 td=$&settle
let p = cross49rise - edge_ck0 - 250p*floor((cross49rise - edge_ck0)/250p)
if p lt hold_w_p2
  let hold_w_p2 = p
end
if 250p - p lt setup_w_p2
  let setup_w_p2 = 250p - p
end
meas tran cross49fall when v(xdemux.err2_s)=half fall=1 td=$&settle
let p = cross49fall - edge_ck0 - 250p*floor((cross49fall - edge_ck0)/250p)
if p lt hold_w_p2
  let hold_w_p2 = p
end
if 250p - p lt setup_w_p2
  let setup_w_p2 = 250p - p
end
meas tran cross50rise when v(xdemux.err2_w)=half rise=1 td=$&settle
let p = cross50rise - edge_ck2gb - 250p*floor((cross50rise - edge_ck2gb)/250p)
if p lt hold_e_p2
  let hold_e_p2 = p
end
if 250p - p lt setup_e_p2
  let setup_e_p2 = 250p - p
end
meas tran cross50fall when v(xdemux.err2_w)=half fall=1 td=$&settle
let p = cross50fall - edge_ck2gb - 250p*floor((cross50fall - edge_ck2gb)/250p)
if p lt hold_e_p2
  let hold_e_p2 = p
end
if 250p - p lt setup_e_p2
  let setup_e_p2 = 250p - p
end
meas tran cross51rise when v(xdemux.err2_w)=half rise=1 td=$&settle
let p = cross51rise - edge_ck2g - 250p*floor((cross51rise - edge_ck2g)/250p)
if p lt hold_q1_p2
  let hold_q1_p2 = p
end
if 250p - p lt setup_q1_p2
  let setup_q1_p2 = 250p - p
end
meas tran cross51fall when v(xdemux.err2_w)=half fall=1 td=$&settle
let p = cross51fall - edge_ck2g - 250p*floor((cross51fall - edge_ck2g)/250p)
if p lt hold_q1_p2
  let hold_q1_p2 = p
end
if 250p - p lt setup_q1_p2
  let setup_q1_p2 = 250p - p
end
meas tran cross52rise when v(xdemux.err2_e)=half rise=1 td=$&settle
let p = cross52rise - edge_ck2g - 500p*floor((cross52rise - edge_ck2g)/500p)
if p lt hold_q0_p2
  let hold_q0_p2 = p
end
if 500p - p lt setup_q0_p2
  let setup_q0_p2 = 500p - p
end
meas tran cross52fall when v(xdemux.err2_e)=half fall=1 td=$&settle
let p = cross52fall - edge_ck2g - 500p*floor((cross52fall - edge_ck2g)/500p)
if p lt hold_q0_p2
  let hold_q0_p2 = p
end
if 500p - p lt setup_q0_p2
  let setup_q0_p2 = 500p - p
end

echo "gray_errors = $&gray_errors"
echo "gray_delay_h_ps = $&gray_delay_h_ps"
echo "gray_delay_m_ps = $&gray_delay_m_ps"
echo "demux_errors = $&demux_errors"
echo "demux_checked = $&demux_checked"
echo "demux_offset = $&demux_offset"
echo "demux_idd_ua = $&demux_idd_ua"
let setup_in_p0_ps = setup_in_p0/1p
let hold_in_p0_ps = hold_in_p0/1p
echo "setup_in_p0_ps = $&setup_in_p0_ps"
echo "hold_in_p0_ps = $&hold_in_p0_ps"
let setup_s1_p0_ps = setup_s1_p0/1p
let hold_s1_p0_ps = hold_s1_p0/1p
echo "setup_s1_p0_ps = $&setup_s1_p0_ps"
echo "hold_s1_p0_ps = $&hold_s1_p0_ps"
let setup_w_p0_ps = setup_w_p0/1p
let hold_w_p0_ps = hold_w_p0/1p
echo "setup_w_p0_ps = $&setup_w_p0_ps"
echo "hold_w_p0_ps = $&hold_w_p0_ps"
let setup_e_p0_ps = setup_e_p0/1p
let hold_e_p0_ps = hold_e_p0/1p
echo "setup_e_p0_ps = $&setup_e_p0_ps"
echo "hold_e_p0_ps = $&hold_e_p0_ps"
let setup_q1_p0_ps = setup_q1_p0/1p
let hold_q1_p0_ps = hold_q1_p0/1p
echo "setup_q1_p0_ps = $&setup_q1_p0_ps"
echo "hold_q1_p0_ps = $&hold_q1_p0_ps"
let setup_q0_p0_ps = setup_q0_p0/1p
let hold_q0_p0_ps = hold_q0_p0/1p
echo "setup_q0_p0_ps = $&setup_q0_p0_ps"
echo "hold_q0_p0_ps = $&hold_q0_p0_ps"
let setup_in_p1_ps = setup_in_p1/1p
let hold_in_p1_ps = hold_in_p1/1p
echo "setup_in_p1_ps = $&setup_in_p1_ps"
echo "hold_in_p1_ps = $&hold_in_p1_ps"
let setup_w_p1_ps = setup_w_p1/1p
let hold_w_p1_ps = hold_w_p1/1p
echo "setup_w_p1_ps = $&setup_w_p1_ps"
echo "hold_w_p1_ps = $&hold_w_p1_ps"
let setup_e_p1_ps = setup_e_p1/1p
let hold_e_p1_ps = hold_e_p1/1p
echo "setup_e_p1_ps = $&setup_e_p1_ps"
echo "hold_e_p1_ps = $&hold_e_p1_ps"
let setup_q1_p1_ps = setup_q1_p1/1p
let hold_q1_p1_ps = hold_q1_p1/1p
echo "setup_q1_p1_ps = $&setup_q1_p1_ps"
echo "hold_q1_p1_ps = $&hold_q1_p1_ps"
let setup_q0_p1_ps = setup_q0_p1/1p
let hold_q0_p1_ps = hold_q0_p1/1p
echo "setup_q0_p1_ps = $&setup_q0_p1_ps"
echo "hold_q0_p1_ps = $&hold_q0_p1_ps"
let setup_in_p2_ps = setup_in_p2/1p
let hold_in_p2_ps = hold_in_p2/1p
echo "setup_in_p2_ps = $&setup_in_p2_ps"
echo "hold_in_p2_ps = $&hold_in_p2_ps"
let setup_w_p2_ps = setup_w_p2/1p
let hold_w_p2_ps = hold_w_p2/1p
echo "setup_w_p2_ps = $&setup_w_p2_ps"
echo "hold_w_p2_ps = $&hold_w_p2_ps"
let setup_e_p2_ps = setup_e_p2/1p
let hold_e_p2_ps = hold_e_p2/1p
echo "setup_e_p2_ps = $&setup_e_p2_ps"
echo "hold_e_p2_ps = $&hold_e_p2_ps"
let setup_q1_p2_ps = setup_q1_p2/1p
let hold_q1_p2_ps = hold_q1_p2/1p
echo "setup_q1_p2_ps = $&setup_q1_p2_ps"
echo "hold_q1_p2_ps = $&hold_q1_p2_ps"
let setup_q0_p2_ps = setup_q0_p2/1p
let hold_q0_p2_ps = hold_q0_p2/1p
echo "setup_q0_p2_ps = $&setup_q0_p2_ps"
echo "hold_q0_p2_ps = $&hold_q0_p2_ps"
let setup_in_p3_ps = setup_in_p3/1p
let hold_in_p3_ps = hold_in_p3/1p
echo "setup_in_p3_ps = $&setup_in_p3_ps"
echo "hold_in_p3_ps = $&hold_in_p3_ps"
let setup_w_p3_ps = setup_w_p3/1p
let hold_w_p3_ps = hold_w_p3/1p
echo "setup_w_p3_ps = $&setup_w_p3_ps"
echo "hold_w_p3_ps = $&hold_w_p3_ps"
let setup_e_p3_ps = setup_e_p3/1p
let hold_e_p3_ps = hold_e_p3/1p
echo "setup_e_p3_ps = $&setup_e_p3_ps"
echo "hold_e_p3_ps = $&hold_e_p3_ps"
let setup_q1_p3_ps = setup_q1_p3/1p
let hold_q1_p3_ps = hold_q1_p3/1p
echo "setup_q1_p3_ps = $&setup_q1_p3_ps"
echo "hold_q1_p3_ps = $&hold_q1_p3_ps"
let setup_q0_p3_ps = setup_q0_p3/1p
let hold_q0_p3_ps = hold_q0_p3/1p
echo "setup_q0_p3_ps = $&setup_q0_p3_ps"
echo "hold_q0_p3_ps = $&hold_q0_p3_ps"
.endc
.end
