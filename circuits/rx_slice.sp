* annex-quad receiver slice: wiring and wire loads between blocks
* The supplies are named vdd_rx and vss_rx: on a subcircuit line this long, ngspice 45 takes a late
* port named vdd for the corner parameter vdd and leaves every supply pin floating.

.subckt rx_slice inp inn ckip ckin ckqp ckqn iref boost2 boost1 boost0 cal g5 g4 g3 g2 g1 g0 t2d6 t2d5 t2d4 t2d3
+ t2d2 t2d1 t2d0 t1d6 t1d5 t1d4 t1d3 t1d2 t1d1 t1d0 t0d6 t0d5 t0d4 t0d3 t0d2 t0d1 t0d0 ed6 ed5 ed4
+ ed3 ed2 ed1 ed0 t2p0t3 t2p0t2 t2p0t1 t2p0t0 t2p1t3 t2p1t2 t2p1t1 t2p1t0 t2p2t3 t2p2t2 t2p2t1
+ t2p2t0 t2p3t3 t2p3t2 t2p3t1 t2p3t0 t1p0t3 t1p0t2 t1p0t1 t1p0t0 t1p1t3 t1p1t2 t1p1t1 t1p1t0 t1p2t3
+ t1p2t2 t1p2t1 t1p2t0 t1p3t3 t1p3t2 t1p3t1 t1p3t0 t0p0t3 t0p0t2 t0p0t1 t0p0t0 t0p1t3 t0p1t2 t0p1t1
+ t0p1t0 t0p2t3 t0p2t2 t0p2t1 t0p2t0 t0p3t3 t0p3t2 t0p3t1 t0p3t0 ep0t3 ep0t2 ep0t1 ep0t0 ep2t3 ep2t2
+ ep2t1 ep2t0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 ck2g vdd_rx vss_rx

* bias
Xbias iref ibcg ibctle iblvl ibpi vdd_rx vss_rx rx_bias

* front end
Xcg inp inn cgp cgn ibcg vdd_rx vss_rx rx_cg
Xctle cgp cgn ctp ctn boost2 boost1 boost0 cal ibctle vdd_rx vss_rx rx_ctle
Xlvl_t2 ctp ctn l2p l2n t2d6 t2d5 t2d4 t2d3 t2d2 t2d1 t2d0 ck2g iblvl vdd_rx vss_rx rx_lvl
Xlvl_t1 ctp ctn l1p l1n t1d6 t1d5 t1d4 t1d3 t1d2 t1d1 t1d0 ck2g iblvl vdd_rx vss_rx rx_lvl
Xlvl_t0 ctp ctn l0p l0n t0d6 t0d5 t0d4 t0d3 t0d2 t0d1 t0d0 ck2g iblvl vdd_rx vss_rx rx_lvl
Xlvl_e ctp ctn lep len ed6 ed5 ed4 ed3 ed2 ed1 ed0 ck2g iblvl vdd_rx vss_rx rx_lvl

* samplers, one a phase on each threshold line, two on the error line
Xs_t2_0 l2p l2n ck0 h0 h0b t2p0t3 t2p0t2 t2p0t1 t2p0t0 vdd_rx vss_rx rx_sampler
Xs_t2_1 l2p l2n ck90 h1 h1b t2p1t3 t2p1t2 t2p1t1 t2p1t0 vdd_rx vss_rx rx_sampler
Xs_t2_2 l2p l2n ck180 h2 h2b t2p2t3 t2p2t2 t2p2t1 t2p2t0 vdd_rx vss_rx rx_sampler
Xs_t2_3 l2p l2n ck270 h3 h3b t2p3t3 t2p3t2 t2p3t1 t2p3t0 vdd_rx vss_rx rx_sampler
Xs_t1_0 l1p l1n ck0 m0 m0b t1p0t3 t1p0t2 t1p0t1 t1p0t0 vdd_rx vss_rx rx_sampler
Xs_t1_1 l1p l1n ck90 m1 m1b t1p1t3 t1p1t2 t1p1t1 t1p1t0 vdd_rx vss_rx rx_sampler
Xs_t1_2 l1p l1n ck180 m2 m2b t1p2t3 t1p2t2 t1p2t1 t1p2t0 vdd_rx vss_rx rx_sampler
Xs_t1_3 l1p l1n ck270 m3 m3b t1p3t3 t1p3t2 t1p3t1 t1p3t0 vdd_rx vss_rx rx_sampler
Xs_t0_0 l0p l0n ck0 l0 l0b t0p0t3 t0p0t2 t0p0t1 t0p0t0 vdd_rx vss_rx rx_sampler
Xs_t0_1 l0p l0n ck90 l1 l1b t0p1t3 t0p1t2 t0p1t1 t0p1t0 vdd_rx vss_rx rx_sampler
Xs_t0_2 l0p l0n ck180 l2 l2b t0p2t3 t0p2t2 t0p2t1 t0p2t0 vdd_rx vss_rx rx_sampler
Xs_t0_3 l0p l0n ck270 l3 l3b t0p3t3 t0p3t2 t0p3t1 t0p3t0 vdd_rx vss_rx rx_sampler
Xs_e_0 lep len ck0 err0 err0b ep0t3 ep0t2 ep0t1 ep0t0 vdd_rx vss_rx rx_sampler
Xs_e_2 lep len ck180 err2 err2b ep2t3 ep2t2 ep2t1 ep2t0 vdd_rx vss_rx rx_sampler

* dummy error samplers, so that ck90 and ck270 carry the load of ck0 and ck180 and the
* four phases stay evenly spaced; their decisions go nowhere
Xs_e_1 lep len ck90 err1 err1b vss_rx vss_rx vss_rx vss_rx vdd_rx vss_rx rx_sampler
Xs_e_3 lep len ck270 err3 err3b vss_rx vss_rx vss_rx vss_rx vdd_rx vss_rx rx_sampler

* thermometer to Gray, one a phase
Xgray_0 h0 m0 l0 msb0 lsb0 vdd_rx vss_rx rx_gray
Xgray_1 h1 m1 l1 msb1 lsb1 vdd_rx vss_rx rx_gray
Xgray_2 h2 m2 l2 msb2 lsb2 vdd_rx vss_rx rx_gray
Xgray_3 h3 m3 l3 msb3 lsb3 vdd_rx vss_rx rx_gray

* retiming and 1:2
Xdemux msb0 lsb0 msb1 lsb1 msb2 lsb2 msb3 lsb3 err0 err2 ck0 ck90 ck180 ck270 ck2g
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 vdd_rx vss_rx rx_demux

* clock path
Xpi ckip ckin ckqp ckqn pio_p pio_n g5 g4 g3 g2 g1 g0 ibpi vdd_rx vss_rx rx_pi
Xc2c pio_p pio_n ckp ckn vdd_rx vss_rx rx_c2c
Xdiv ckp ckn ck0 ck90 ck180 ck270 ck2g ck2gb vdd_rx vss_rx rx_div

* wire loads: 1 fF a net between blocks, 1 fF a clock branch
Cw_ibcg ibcg vss_rx {1f*wire}
Cw_ibctle ibctle vss_rx {1f*wire}
Cw_iblvl iblvl vss_rx {1f*wire}
Cw_ibpi ibpi vss_rx {1f*wire}
Cw_cgp cgp vss_rx {1f*wire}
Cw_cgn cgn vss_rx {1f*wire}
Cw_ctp ctp vss_rx {1f*wire}
Cw_ctn ctn vss_rx {1f*wire}
Cw_l2p l2p vss_rx {1f*wire}
Cw_l2n l2n vss_rx {1f*wire}
Cw_l1p l1p vss_rx {1f*wire}
Cw_l1n l1n vss_rx {1f*wire}
Cw_l0p l0p vss_rx {1f*wire}
Cw_l0n l0n vss_rx {1f*wire}
Cw_lep lep vss_rx {1f*wire}
Cw_len len vss_rx {1f*wire}
Cw_h0 h0 vss_rx {1f*wire}
Cw_h1 h1 vss_rx {1f*wire}
Cw_h2 h2 vss_rx {1f*wire}
Cw_h3 h3 vss_rx {1f*wire}
Cw_h0b h0b vss_rx {1f*wire}
Cw_h1b h1b vss_rx {1f*wire}
Cw_h2b h2b vss_rx {1f*wire}
Cw_h3b h3b vss_rx {1f*wire}
Cw_m0 m0 vss_rx {1f*wire}
Cw_m1 m1 vss_rx {1f*wire}
Cw_m2 m2 vss_rx {1f*wire}
Cw_m3 m3 vss_rx {1f*wire}
Cw_m0b m0b vss_rx {1f*wire}
Cw_m1b m1b vss_rx {1f*wire}
Cw_m2b m2b vss_rx {1f*wire}
Cw_m3b m3b vss_rx {1f*wire}
Cw_l0 l0 vss_rx {1f*wire}
Cw_l1 l1 vss_rx {1f*wire}
Cw_l2 l2 vss_rx {1f*wire}
Cw_l3 l3 vss_rx {1f*wire}
Cw_l0b l0b vss_rx {1f*wire}
Cw_l1b l1b vss_rx {1f*wire}
Cw_l2b l2b vss_rx {1f*wire}
Cw_l3b l3b vss_rx {1f*wire}
Cw_err0 err0 vss_rx {1f*wire}
Cw_err2 err2 vss_rx {1f*wire}
Cw_err0b err0b vss_rx {1f*wire}
Cw_err2b err2b vss_rx {1f*wire}
Cw_err1 err1 vss_rx {1f*wire}
Cw_err3 err3 vss_rx {1f*wire}
Cw_err1b err1b vss_rx {1f*wire}
Cw_err3b err3b vss_rx {1f*wire}
Cw_msb0 msb0 vss_rx {1f*wire}
Cw_lsb0 lsb0 vss_rx {1f*wire}
Cw_msb1 msb1 vss_rx {1f*wire}
Cw_lsb1 lsb1 vss_rx {1f*wire}
Cw_msb2 msb2 vss_rx {1f*wire}
Cw_lsb2 lsb2 vss_rx {1f*wire}
Cw_msb3 msb3 vss_rx {1f*wire}
Cw_lsb3 lsb3 vss_rx {1f*wire}
Cw_q0 q0 vss_rx {1f*wire}
Cw_q1 q1 vss_rx {1f*wire}
Cw_q2 q2 vss_rx {1f*wire}
Cw_q3 q3 vss_rx {1f*wire}
Cw_q4 q4 vss_rx {1f*wire}
Cw_q5 q5 vss_rx {1f*wire}
Cw_q6 q6 vss_rx {1f*wire}
Cw_q7 q7 vss_rx {1f*wire}
Cw_q8 q8 vss_rx {1f*wire}
Cw_q9 q9 vss_rx {1f*wire}
Cw_q10 q10 vss_rx {1f*wire}
Cw_q11 q11 vss_rx {1f*wire}
Cw_q12 q12 vss_rx {1f*wire}
Cw_q13 q13 vss_rx {1f*wire}
Cw_q14 q14 vss_rx {1f*wire}
Cw_q15 q15 vss_rx {1f*wire}
Cw_q16 q16 vss_rx {1f*wire}
Cw_q17 q17 vss_rx {1f*wire}
Cw_q18 q18 vss_rx {1f*wire}
Cw_q19 q19 vss_rx {1f*wire}
Cw_pip pio_p vss_rx {1f*wire}
Cw_pin pio_n vss_rx {1f*wire}
Cw_ckp ckp vss_rx {1f*wire}
Cw_ckn ckn vss_rx {1f*wire}
Cw_ck2gb ck2gb vss_rx {1f*wire}
Cw_ck0 ck0 vss_rx {5f*wire}  $ 5 branches
Cw_ck90 ck90 vss_rx {5f*wire}  $ 5 branches
Cw_ck180 ck180 vss_rx {5f*wire}  $ 5 branches
Cw_ck270 ck270 vss_rx {5f*wire}  $ 5 branches
Cw_ck2g ck2g vss_rx {6f*wire}  $ 6 branches: rx_demux, the logic and four rx_lvl
.ends rx_slice
