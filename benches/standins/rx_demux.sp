* rx_demux stand-in: each phase retimed onto ck0, held in a latch while ck0 is high, then 1:2 on ck2g
.subckt rx_demux msb0 lsb0 msb1 lsb1 msb2 lsb2 msb3 lsb3 err0 err2 ck0 ck90 ck180 ck270 ck2g q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 vsup vss
Ack [ck0 ck90 ck180 ck2g] [c0 c1 c2 c2g] rx_demux_adc
Ainv0 c0 c0b rx_demux_inv
Ainvg c2g c2gb rx_demux_inv
Ain [msb0 lsb0 msb1 lsb1 msb2 lsb2 msb3 lsb3 err0 err2] [i_msb0 i_lsb0 i_msb1 i_lsb1 i_msb2 i_lsb2 i_msb3 i_lsb3 i_err0 i_err2] rx_demux_adc

* first step, as in rx_demux: phase 0 through ck180 and ck0, the others through one later phase
Af0_msb0 i_msb0 c2 nul nul s0_msb0 s0_msb0_b rx_demux_ff
Af1_msb0 s0_msb0 c0 nul nul s_msb0 s_msb0_b rx_demux_ff
Af0_lsb0 i_lsb0 c2 nul nul s0_lsb0 s0_lsb0_b rx_demux_ff
Af1_lsb0 s0_lsb0 c0 nul nul s_lsb0 s_lsb0_b rx_demux_ff
Af0_msb1 i_msb1 c0 nul nul s_msb1 s_msb1_b rx_demux_ff
Af0_lsb1 i_lsb1 c0 nul nul s_lsb1 s_lsb1_b rx_demux_ff
Af0_msb2 i_msb2 c1 nul nul s_msb2 s_msb2_b rx_demux_ff
Af0_lsb2 i_lsb2 c1 nul nul s_lsb2 s_lsb2_b rx_demux_ff
Af0_msb3 i_msb3 c2 nul nul s_msb3 s_msb3_b rx_demux_ff
Af0_lsb3 i_lsb3 c2 nul nul s_lsb3 s_lsb3_b rx_demux_ff
Af0_err0 i_err0 c2 nul nul s0_err0 s0_err0_b rx_demux_ff
Af1_err0 s0_err0 c0 nul nul s_err0 s_err0_b rx_demux_ff
Af0_err2 i_err2 c1 nul nul s_err2 s_err2_b rx_demux_ff

* The word latch closes as ck0 rises, so the ck2g flops, whose edges come 11 ps after ck0's,
* take a held word and never race the ck0 flops above.
Aw_msb0 s_msb0 c0b nul nul w_msb0 w_msb0_b rx_demux_latch
Aw_lsb0 s_lsb0 c0b nul nul w_lsb0 w_lsb0_b rx_demux_latch
Aw_msb1 s_msb1 c0b nul nul w_msb1 w_msb1_b rx_demux_latch
Aw_lsb1 s_lsb1 c0b nul nul w_lsb1 w_lsb1_b rx_demux_latch
Aw_msb2 s_msb2 c0b nul nul w_msb2 w_msb2_b rx_demux_latch
Aw_lsb2 s_lsb2 c0b nul nul w_lsb2 w_lsb2_b rx_demux_latch
Aw_msb3 s_msb3 c0b nul nul w_msb3 w_msb3_b rx_demux_latch
Aw_lsb3 s_lsb3 c0b nul nul w_lsb3 w_lsb3_b rx_demux_latch
Aw_err0 s_err0 c0b nul nul w_err0 w_err0_b rx_demux_latch
Aw_err2 s_err2 c0b nul nul w_err2 w_err2_b rx_demux_latch

* earlier word on the falling edge of ck2g
Ae_msb0 w_msb0 c2gb nul nul e_msb0 e_msb0_b rx_demux_ff
Ae_lsb0 w_lsb0 c2gb nul nul e_lsb0 e_lsb0_b rx_demux_ff
Ae_msb1 w_msb1 c2gb nul nul e_msb1 e_msb1_b rx_demux_ff
Ae_lsb1 w_lsb1 c2gb nul nul e_lsb1 e_lsb1_b rx_demux_ff
Ae_msb2 w_msb2 c2gb nul nul e_msb2 e_msb2_b rx_demux_ff
Ae_lsb2 w_lsb2 c2gb nul nul e_lsb2 e_lsb2_b rx_demux_ff
Ae_msb3 w_msb3 c2gb nul nul e_msb3 e_msb3_b rx_demux_ff
Ae_lsb3 w_lsb3 c2gb nul nul e_lsb3 e_lsb3_b rx_demux_ff
Ae_err0 w_err0 c2gb nul nul e_err0 e_err0_b rx_demux_ff
Ae_err2 w_err2 c2gb nul nul e_err2 e_err2_b rx_demux_ff

* outputs on the rising edge of ck2g
Ao0 e_msb0 c2g nul nul o0 o0_b rx_demux_ff
Ao1 e_lsb0 c2g nul nul o1 o1_b rx_demux_ff
Ao2 e_msb1 c2g nul nul o2 o2_b rx_demux_ff
Ao3 e_lsb1 c2g nul nul o3 o3_b rx_demux_ff
Ao4 e_msb2 c2g nul nul o4 o4_b rx_demux_ff
Ao5 e_lsb2 c2g nul nul o5 o5_b rx_demux_ff
Ao6 e_msb3 c2g nul nul o6 o6_b rx_demux_ff
Ao7 e_lsb3 c2g nul nul o7 o7_b rx_demux_ff
Ao8 w_msb0 c2g nul nul o8 o8_b rx_demux_ff
Ao9 w_lsb0 c2g nul nul o9 o9_b rx_demux_ff
Ao10 w_msb1 c2g nul nul o10 o10_b rx_demux_ff
Ao11 w_lsb1 c2g nul nul o11 o11_b rx_demux_ff
Ao12 w_msb2 c2g nul nul o12 o12_b rx_demux_ff
Ao13 w_lsb2 c2g nul nul o13 o13_b rx_demux_ff
Ao14 w_msb3 c2g nul nul o14 o14_b rx_demux_ff
Ao15 w_lsb3 c2g nul nul o15 o15_b rx_demux_ff
Ao16 e_err0 c2g nul nul o16 o16_b rx_demux_ff
Ao17 e_err2 c2g nul nul o17 o17_b rx_demux_ff
Ao18 w_err0 c2g nul nul o18 o18_b rx_demux_ff
Ao19 w_err2 c2g nul nul o19 o19_b rx_demux_ff
Aq [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19] [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19] rx_demux_dac
.model rx_demux_adc adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1e-12 fall_delay=1e-12)
.model rx_demux_ff d_dff(clk_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model rx_demux_latch d_dlatch(data_delay=10e-12 enable_delay=10e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model rx_demux_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model rx_demux_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)
.ends
