* rx_demux stand-in: retime by half a period, align on ck0, then 1:2 on the falling edge of ck2g
.subckt rx_demux msb0 lsb0 msb1 lsb1 msb2 lsb2 msb3 lsb3 err0 err2 ck0 ck90 ck180 ck270 ck2g q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 vsup vss
Ack [ck0 ck90 ck180 ck270 ck2g] [c0 c1 c2 c3 c2g] rx_demux_adc
Ainv c2g c2gb rx_demux_inv
Ain [msb0 lsb0 msb1 lsb1 msb2 lsb2 msb3 lsb3 err0 err2] [i_msb0 i_lsb0 i_msb1 i_lsb1 i_msb2 i_lsb2 i_msb3 i_lsb3 i_err0 i_err2] rx_demux_adc
Ar_msb0 i_msb0 c2 nul nul r_msb0 r_msb0_b rx_demux_ff
Aa_msb0 r_msb0 c0 nul nul u_msb0 u_msb0_b rx_demux_ff
As_msb0 u_msb0 c0 nul nul s_msb0 s_msb0_b rx_demux_ff
Ad_msb0 s_msb0 c0 nul nul e_msb0 e_msb0_b rx_demux_ff
Ar_lsb0 i_lsb0 c2 nul nul r_lsb0 r_lsb0_b rx_demux_ff
Aa_lsb0 r_lsb0 c0 nul nul u_lsb0 u_lsb0_b rx_demux_ff
As_lsb0 u_lsb0 c0 nul nul s_lsb0 s_lsb0_b rx_demux_ff
Ad_lsb0 s_lsb0 c0 nul nul e_lsb0 e_lsb0_b rx_demux_ff
Ar_msb1 i_msb1 c3 nul nul r_msb1 r_msb1_b rx_demux_ff
Aa_msb1 r_msb1 c0 nul nul u_msb1 u_msb1_b rx_demux_ff
As_msb1 u_msb1 c0 nul nul s_msb1 s_msb1_b rx_demux_ff
Ad_msb1 s_msb1 c0 nul nul e_msb1 e_msb1_b rx_demux_ff
Ar_lsb1 i_lsb1 c3 nul nul r_lsb1 r_lsb1_b rx_demux_ff
Aa_lsb1 r_lsb1 c0 nul nul u_lsb1 u_lsb1_b rx_demux_ff
As_lsb1 u_lsb1 c0 nul nul s_lsb1 s_lsb1_b rx_demux_ff
Ad_lsb1 s_lsb1 c0 nul nul e_lsb1 e_lsb1_b rx_demux_ff
Ar_msb2 i_msb2 c0 nul nul r_msb2 r_msb2_b rx_demux_ff
As_msb2 r_msb2 c0 nul nul s_msb2 s_msb2_b rx_demux_ff
Ad_msb2 s_msb2 c0 nul nul e_msb2 e_msb2_b rx_demux_ff
Ar_lsb2 i_lsb2 c0 nul nul r_lsb2 r_lsb2_b rx_demux_ff
As_lsb2 r_lsb2 c0 nul nul s_lsb2 s_lsb2_b rx_demux_ff
Ad_lsb2 s_lsb2 c0 nul nul e_lsb2 e_lsb2_b rx_demux_ff
Ar_msb3 i_msb3 c1 nul nul r_msb3 r_msb3_b rx_demux_ff
As_msb3 r_msb3 c0 nul nul s_msb3 s_msb3_b rx_demux_ff
Ad_msb3 s_msb3 c0 nul nul e_msb3 e_msb3_b rx_demux_ff
Ar_lsb3 i_lsb3 c1 nul nul r_lsb3 r_lsb3_b rx_demux_ff
As_lsb3 r_lsb3 c0 nul nul s_lsb3 s_lsb3_b rx_demux_ff
Ad_lsb3 s_lsb3 c0 nul nul e_lsb3 e_lsb3_b rx_demux_ff
Ar_err0 i_err0 c2 nul nul r_err0 r_err0_b rx_demux_ff
Aa_err0 r_err0 c0 nul nul u_err0 u_err0_b rx_demux_ff
As_err0 u_err0 c0 nul nul s_err0 s_err0_b rx_demux_ff
Ad_err0 s_err0 c0 nul nul e_err0 e_err0_b rx_demux_ff
Ar_err2 i_err2 c0 nul nul r_err2 r_err2_b rx_demux_ff
As_err2 r_err2 c0 nul nul s_err2 s_err2_b rx_demux_ff
Ad_err2 s_err2 c0 nul nul e_err2 e_err2_b rx_demux_ff
Ao0 e_msb0 c2gb nul nul o0 o0_b rx_demux_ff
Ao1 e_lsb0 c2gb nul nul o1 o1_b rx_demux_ff
Ao2 e_msb1 c2gb nul nul o2 o2_b rx_demux_ff
Ao3 e_lsb1 c2gb nul nul o3 o3_b rx_demux_ff
Ao4 e_msb2 c2gb nul nul o4 o4_b rx_demux_ff
Ao5 e_lsb2 c2gb nul nul o5 o5_b rx_demux_ff
Ao6 e_msb3 c2gb nul nul o6 o6_b rx_demux_ff
Ao7 e_lsb3 c2gb nul nul o7 o7_b rx_demux_ff
Ao8 s_msb0 c2gb nul nul o8 o8_b rx_demux_ff
Ao9 s_lsb0 c2gb nul nul o9 o9_b rx_demux_ff
Ao10 s_msb1 c2gb nul nul o10 o10_b rx_demux_ff
Ao11 s_lsb1 c2gb nul nul o11 o11_b rx_demux_ff
Ao12 s_msb2 c2gb nul nul o12 o12_b rx_demux_ff
Ao13 s_lsb2 c2gb nul nul o13 o13_b rx_demux_ff
Ao14 s_msb3 c2gb nul nul o14 o14_b rx_demux_ff
Ao15 s_lsb3 c2gb nul nul o15 o15_b rx_demux_ff
Ao16 e_err0 c2gb nul nul o16 o16_b rx_demux_ff
Ao17 e_err2 c2gb nul nul o17 o17_b rx_demux_ff
Ao18 s_err0 c2gb nul nul o18 o18_b rx_demux_ff
Ao19 s_err2 c2gb nul nul o19 o19_b rx_demux_ff
Aq [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19] rx_demux_dac
.model rx_demux_adc adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1e-12 fall_delay=1e-12)
.model rx_demux_ff d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model rx_demux_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model rx_demux_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends
