* rx_pi: 6-bit CML phase interpolator, Gray code in, 16 unit cells steered between I and Q

.subckt rx_pi_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends rx_pi_inv

* y = a nand b
.subckt rx_pi_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2
Npb y b vdd vdd pmos_lvt l=20n nfin=2
Nna y a x vss nmos_lvt l=20n nfin=2
Nnb x b vss vss nmos_lvt l=20n nfin=2
Cx x vss {0.15f*wire}
.ends rx_pi_nand2

.subckt rx_pi_xor2 a b y vdd vss
X1 a b ab vdd vss rx_pi_nand2
X2 a ab p vdd vss rx_pi_nand2
X3 b ab q vdd vss rx_pi_nand2
X4 p q y vdd vss rx_pi_nand2
Cab ab vss {0.15f*wire}
Cp p vss {0.15f*wire}
Cq q vss {0.15f*wire}
.ends rx_pi_xor2

* y = a or (b and c), yb its complement
.subckt rx_pi_ao21 a b c y yb vdd vss
Npa m a vdd vdd pmos_lvt l=20n nfin=2
Npb yb b m vdd pmos_lvt l=20n nfin=2
Npc yb c m vdd pmos_lvt l=20n nfin=2
Nna yb a vss vss nmos_lvt l=20n nfin=2
Nnb yb b x vss nmos_lvt l=20n nfin=2
Nnc x c vss vss nmos_lvt l=20n nfin=2
Xo yb y vdd vss rx_pi_inv
Cm m vss {0.15f*wire}
Cx x vss {0.15f*wire}
Cyb yb vss {0.15f*wire}
.ends rx_pi_ao21

* transmission gate, on when en is high
.subckt rx_pi_tg a y en enb vdd vss
Nn a en y vss nmos_lvt l=20n nfin=8  $ wide, so its on-resistance is small against the 50 ohm source and the pair gates
Np a enb y vdd pmos_lvt l=20n nfin=8
.ends rx_pi_tg

* Unit cell. sel = 1 puts the tail on the Q pair. The tail gates are switched between vb and vss,
* which keeps the switches out of the current path and leaves only tail, pair and load in the stack.
.subckt rx_pi_cell isp isn qsp qsn outp outn sel selb vb vdd vss fins=8
Nsi gi selb vb vss nmos_lvt l=20n nfin=2  $ static switch, carries no current
Nzi gi sel vss vss nmos_lvt l=20n nfin=2
Nsq gq sel vb vss nmos_lvt l=20n nfin=2
Nzq gq selb vss vss nmos_lvt l=20n nfin=2

* I pair, degenerated for a linear range near the input amplitude
Ni1 outn isp si1 vss nmos_lvt l=20n nfin={fins}  $ 5 uA a fin, as the tails
Ni2 outp isn si2 vss nmos_lvt l=20n nfin={fins}
Ri si1 si2 {4.3k*8/fins*rfac}
Nti1 si1 gi vss vss nmos_lvt l=20n nfin={fins}  $ 5 uA a fin from the 25 uA diode of 5 fins
Nti2 si2 gi vss vss nmos_lvt l=20n nfin={fins}

* Q pair
Nq1 outn qsp sq1 vss nmos_lvt l=20n nfin={fins}  $ as the I pair
Nq2 outp qsn sq2 vss nmos_lvt l=20n nfin={fins}
Rq sq1 sq2 {4.3k*8/fins*rfac}
Ntq1 sq1 gq vss vss nmos_lvt l=20n nfin={fins}  $ as the I tails
Ntq2 sq2 gq vss vss nmos_lvt l=20n nfin={fins}

Cgi gi vss {0.15f*wire}
Cgq gq vss {0.15f*wire}
Csi1 si1 vss {0.15f*wire}
Csi2 si2 vss {0.15f*wire}
Csq1 sq1 vss {0.15f*wire}
Csq2 sq2 vss {0.15f*wire}
.ends rx_pi_cell

.subckt rx_pi ip in qp qn outp outn g5 g4 g3 g2 g1 g0 ib vdd vss

* bias
Nbias ib ib vss vss nmos_lvt l=20n nfin=5  $ 25 uA at 5 uA a fin, as the tails
Cb ib vss {50f*cfac}

* code buffers
Xgb0 g0 g0b vdd vss rx_pi_inv
Xgi0 g0b g0i vdd vss rx_pi_inv
Xgb1 g1 g1b vdd vss rx_pi_inv
Xgi1 g1b g1i vdd vss rx_pi_inv
Xgb2 g2 g2b vdd vss rx_pi_inv
Xgi2 g2b g2i vdd vss rx_pi_inv
Xgb3 g3 g3b vdd vss rx_pi_inv
Xgi3 g3b g3i vdd vss rx_pi_inv
Xgb4 g4 g4b vdd vss rx_pi_inv
Xgi4 g4b g4i vdd vss rx_pi_inv
Xgb5 g5 g5b vdd vss rx_pi_inv
Xgi5 g5b g5i vdd vss rx_pi_inv

* Gray decode: b4 picks the direction of the count, m is the 4-bit count inside the quadrant
Xb4 g5i g4i b4 vdd vss rx_pi_xor2
Xm2 g3i g2i m2 vdd vss rx_pi_xor2
Xm1 m2 g1i m1 vdd vss rx_pi_xor2
Xm0 m1 g0i m0 vdd vss rx_pi_xor2

* thermometer of m, h_j = (m >= j)
Xh8 vss vdd g3i h8 h8b vdd vss rx_pi_ao21
Xh4 h8 vdd m2 h4 h4b vdd vss rx_pi_ao21
Xh12 vss h8 m2 h12 h12b vdd vss rx_pi_ao21
Xh2 h4 vdd m1 h2 h2b vdd vss rx_pi_ao21
Xh6 h8 h4 m1 h6 h6b vdd vss rx_pi_ao21
Xh10 h12 h8 m1 h10 h10b vdd vss rx_pi_ao21
Xh14 vss h12 m1 h14 h14b vdd vss rx_pi_ao21
Xh1 h2 vdd m0 h1 h1b vdd vss rx_pi_ao21
Xh3 h4 h2 m0 h3 h3b vdd vss rx_pi_ao21
Xh5 h6 h4 m0 h5 h5b vdd vss rx_pi_ao21
Xh7 h8 h6 m0 h7 h7b vdd vss rx_pi_ao21
Xh9 h10 h8 m0 h9 h9b vdd vss rx_pi_ao21
Xh11 h12 h10 m0 h11 h11b vdd vss rx_pi_ao21
Xh13 h14 h12 m0 h13 h13b vdd vss rx_pi_ao21
Xh15 vss h14 m0 h15 h15b vdd vss rx_pi_ao21

* cells on Q: n = m in quadrants 0 and 2, n = m + 1 in 1 and 3
Xt0 h1 b4 vdd t0 t0b vdd vss rx_pi_ao21
Xt1 h2 b4 h1 t1 t1b vdd vss rx_pi_ao21
Xt2 h3 b4 h2 t2 t2b vdd vss rx_pi_ao21
Xt3 h4 b4 h3 t3 t3b vdd vss rx_pi_ao21
Xt4 h5 b4 h4 t4 t4b vdd vss rx_pi_ao21
Xt5 h6 b4 h5 t5 t5b vdd vss rx_pi_ao21
Xt6 h7 b4 h6 t6 t6b vdd vss rx_pi_ao21
Xt7 h8 b4 h7 t7 t7b vdd vss rx_pi_ao21
Xt8 h9 b4 h8 t8 t8b vdd vss rx_pi_ao21
Xt9 h10 b4 h9 t9 t9b vdd vss rx_pi_ao21
Xt10 h11 b4 h10 t10 t10b vdd vss rx_pi_ao21
Xt11 h12 b4 h11 t11 t11b vdd vss rx_pi_ao21
Xt12 h13 b4 h12 t12 t12b vdd vss rx_pi_ao21
Xt13 h14 b4 h13 t13 t13b vdd vss rx_pi_ao21
Xt14 h15 b4 h14 t14 t14b vdd vss rx_pi_ao21
Xt15 vss b4 h15 t15 t15b vdd vss rx_pi_ao21

* polarity: I is inverted when g4 is high, Q when g5 is high
Xip ip isp g4b g4i vdd vss rx_pi_tg
Xin in isn g4b g4i vdd vss rx_pi_tg
Xipx in isp g4i g4b vdd vss rx_pi_tg
Xinx ip isn g4i g4b vdd vss rx_pi_tg
Xqp qp qsp g5b g5i vdd vss rx_pi_tg
Xqn qn qsn g5b g5i vdd vss rx_pi_tg
Xqpx qn qsp g5i g5b vdd vss rx_pi_tg
Xqnx qp qsn g5i g5b vdd vss rx_pi_tg

* Unit cells. Their fins follow tan(theta)/(1 + tan(theta)), so the phase advances evenly instead of
* along atan(n/(16 - n)), and mirror about the middle because n counts down in quadrants 1 and 3.
Xc0 isp isn qsp qsn outp outn t0 t0b ib vdd vss rx_pi_cell fins=11
Xc1 isp isn qsp qsn outp outn t1 t1b ib vdd vss rx_pi_cell fins=10
Xc2 isp isn qsp qsn outp outn t2 t2b ib vdd vss rx_pi_cell fins=9
Xc3 isp isn qsp qsn outp outn t3 t3b ib vdd vss rx_pi_cell fins=8
Xc4 isp isn qsp qsn outp outn t4 t4b ib vdd vss rx_pi_cell fins=7
Xc5 isp isn qsp qsn outp outn t5 t5b ib vdd vss rx_pi_cell fins=7
Xc6 isp isn qsp qsn outp outn t6 t6b ib vdd vss rx_pi_cell fins=6
Xc7 isp isn qsp qsn outp outn t7 t7b ib vdd vss rx_pi_cell fins=6
Xc8 isp isn qsp qsn outp outn t8 t8b ib vdd vss rx_pi_cell fins=6
Xc9 isp isn qsp qsn outp outn t9 t9b ib vdd vss rx_pi_cell fins=6
Xc10 isp isn qsp qsn outp outn t10 t10b ib vdd vss rx_pi_cell fins=7
Xc11 isp isn qsp qsn outp outn t11 t11b ib vdd vss rx_pi_cell fins=7
Xc12 isp isn qsp qsn outp outn t12 t12b ib vdd vss rx_pi_cell fins=8
Xc13 isp isn qsp qsn outp outn t13 t13b ib vdd vss rx_pi_cell fins=9
Xc14 isp isn qsp qsn outp outn t14 t14b ib vdd vss rx_pi_cell fins=10
Xc15 isp isn qsp qsn outp outn t15 t15b ib vdd vss rx_pi_cell fins=11

* loads
Rlp outp vdd {290*rfac}
Rln outn vdd {290*rfac}

* wire
Cisp isp vss {1f*wire}
Cisn isn vss {1f*wire}
Cqsp qsp vss {1f*wire}
Cqsn qsn vss {1f*wire}
Cb4 b4 vss {0.15f*wire}
Cm2 m2 vss {0.15f*wire}
Cm1 m1 vss {0.15f*wire}
Cm0 m0 vss {0.15f*wire}
Cg0b g0b vss {0.15f*wire}
Cg1b g1b vss {0.15f*wire}
Cg2b g2b vss {0.15f*wire}
Cg3b g3b vss {0.15f*wire}
Cg4b g4b vss {0.15f*wire}
Cg5b g5b vss {0.15f*wire}
Cg0i g0i vss {0.15f*wire}
Cg1i g1i vss {0.15f*wire}
Cg2i g2i vss {0.15f*wire}
Cg3i g3i vss {0.15f*wire}
Cg4i g4i vss {0.15f*wire}
Cg5i g5i vss {0.15f*wire}
Ch1 h1 vss {0.15f*wire}
Ch2 h2 vss {0.15f*wire}
Ch3 h3 vss {0.15f*wire}
Ch4 h4 vss {0.15f*wire}
Ch5 h5 vss {0.15f*wire}
Ch6 h6 vss {0.15f*wire}
Ch7 h7 vss {0.15f*wire}
Ch8 h8 vss {0.15f*wire}
Ch9 h9 vss {0.15f*wire}
Ch10 h10 vss {0.15f*wire}
Ch11 h11 vss {0.15f*wire}
Ch12 h12 vss {0.15f*wire}
Ch13 h13 vss {0.15f*wire}
Ch14 h14 vss {0.15f*wire}
Ch15 h15 vss {0.15f*wire}
Ct0 t0 vss {0.15f*wire}
Ct1 t1 vss {0.15f*wire}
Ct2 t2 vss {0.15f*wire}
Ct3 t3 vss {0.15f*wire}
Ct4 t4 vss {0.15f*wire}
Ct5 t5 vss {0.15f*wire}
Ct6 t6 vss {0.15f*wire}
Ct7 t7 vss {0.15f*wire}
Ct8 t8 vss {0.15f*wire}
Ct9 t9 vss {0.15f*wire}
Ct10 t10 vss {0.15f*wire}
Ct11 t11 vss {0.15f*wire}
Ct12 t12 vss {0.15f*wire}
Ct13 t13 vss {0.15f*wire}
Ct14 t14 vss {0.15f*wire}
Ct15 t15 vss {0.15f*wire}
Ct0b t0b vss {0.15f*wire}
Ct1b t1b vss {0.15f*wire}
Ct2b t2b vss {0.15f*wire}
Ct3b t3b vss {0.15f*wire}
Ct4b t4b vss {0.15f*wire}
Ct5b t5b vss {0.15f*wire}
Ct6b t6b vss {0.15f*wire}
Ct7b t7b vss {0.15f*wire}
Ct8b t8b vss {0.15f*wire}
Ct9b t9b vss {0.15f*wire}
Ct10b t10b vss {0.15f*wire}
Ct11b t11b vss {0.15f*wire}
Ct12b t12b vss {0.15f*wire}
Ct13b t13b vss {0.15f*wire}
Ct14b t14b vss {0.15f*wire}
Ct15b t15b vss {0.15f*wire}
.ends rx_pi
