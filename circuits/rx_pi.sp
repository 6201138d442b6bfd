* rx_pi: 6-bit CML phase interpolator, Gray code in, 16 unit cells steered among I, -I, Q and -Q

.subckt rx_pi_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends rx_pi_inv

* slow inverter of the polarity delay lines
.subckt rx_pi_slow a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1
Nn y a vss vss nmos_lvt l=20n nfin=1
Cy y vss {1f*cfac}  $ about 15 ps a stage at tt, for the polarity delay below
.ends rx_pi_slow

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

* y = a and (b or c), yb its complement
.subckt rx_pi_oa21 a b c y yb vdd vss
Npa yb a vdd vdd pmos_lvt l=20n nfin=2
Npb yb b m vdd pmos_lvt l=20n nfin=2
Npc m c vdd vdd pmos_lvt l=20n nfin=2
Nna yb a x vss nmos_lvt l=20n nfin=2
Nnb x b vss vss nmos_lvt l=20n nfin=2
Nnc x c vss vss nmos_lvt l=20n nfin=2
Xo yb y vdd vss rx_pi_inv
Cm m vss {0.15f*wire}
Cx x vss {0.15f*wire}
Cyb yb vss {0.15f*wire}
.ends rx_pi_oa21

* degenerated pair with its tail
.subckt rx_pi_pair inp inn outp outn g vss fins=8
N1 outn inp s1 vss nmos_lvt l=20n nfin={fins}  $ 5 uA a fin, as the tail
N2 outp inn s2 vss nmos_lvt l=20n nfin={fins}
R1 s1 s {2.15k*8/fins*rfac}  $ the two halves set the linear range near the input amplitude
R2 s2 s {2.15k*8/fins*rfac}
Nt s g vss vss nmos_lvt l=20n nfin={2*fins}  $ 5 uA a fin from the 25 uA diode of 5 fins
Cs1 s1 vss {0.15f*wire}
Cs2 s2 vss {0.15f*wire}
Cs s vss {0.15f*wire}
.ends rx_pi_pair

* Unit cell. sel = 1 puts the tail on the Q side. Each side has a pair of each polarity, and the
* polarity comes on bias lines that are switched centrally, so the cell's inputs need no switch.
.subckt rx_pi_cell ip in qp qn outp outn sel selb vip vin vqp vqn vdd vss fins=8
Xip ip in outp outn gip vss rx_pi_pair fins={fins}
Xin in ip outp outn gin vss rx_pi_pair fins={fins}
Xqp qp qn outp outn gqp vss rx_pi_pair fins={fins}
Xqn qn qp outp outn gqn vss rx_pi_pair fins={fins}

* Tail gates, each passed from its bias line or held at vss; the switches carry no current.
* sel comes an inverter after selb, and seld one more after sel. A switch that closes onto a
* bias line waits for seld, so its gate's pull-down has always let go first, and each pull-down
* that closes waits for seld, so the switch has always opened first: no step shorts vb.
Xd sel seld vdd vss rx_pi_inv
Nsip gip selb xip vss nmos_lvt l=20n nfin=2
Nsip2 xip seld vip vss nmos_lvt l=20n nfin=2
Nzip gip sel vss vss nmos_lvt l=20n nfin=2
Nsin gin selb xin vss nmos_lvt l=20n nfin=2
Nsin2 xin seld vin vss nmos_lvt l=20n nfin=2
Nzin gin sel vss vss nmos_lvt l=20n nfin=2
Nsqp gqp sel vqp vss nmos_lvt l=20n nfin=2
Nzqp gqp selb zqp vss nmos_lvt l=20n nfin=2
Nzqp2 zqp seld vss vss nmos_lvt l=20n nfin=2
Nsqn gqn sel vqn vss nmos_lvt l=20n nfin=2
Nzqn gqn selb zqn vss nmos_lvt l=20n nfin=2
Nzqn2 zqn seld vss vss nmos_lvt l=20n nfin=2
Cgip gip vss {0.15f*wire}
Cgin gin vss {0.15f*wire}
Cgqp gqp vss {0.15f*wire}
Cgqn gqn vss {0.15f*wire}
Cxip xip vss {0.15f*wire}
Cxin xin vss {0.15f*wire}
Czqp zqp vss {0.15f*wire}
Czqn zqn vss {0.15f*wire}
Cseld seld vss {0.15f*wire}
.ends rx_pi_cell

.subckt rx_pi ip in qp qn outp outn g5 g4 g3 g2 g1 g0 ib vdd vss

* bias
Nbias ib ib vss vss nmos_lvt l=20n nfin=5  $ 25 uA at 5 uA a fin, as the tails
Cb ib vss {300f*cfac}  $ holds vb while a tail gate or a polarity line is charged from it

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

* quadrant: b4 is high in quadrants 1 and 3, where the inner Gray count m runs down. Cell 16
* takes b4b and then b4s, in the order that the thermometer's gates give the other cells.
Xb4 g5i g4i b4 vdd vss rx_pi_xor2
Xb4b b4 b4b vdd vss rx_pi_inv
Xb4s b4b b4s vdd vss rx_pi_inv

* Thermometer h_j = (m >= j) straight from the inner Gray bits. Each h_j is unate in every bit, and
* each gate below takes a bit in that one sense only, so the single bit that changes in a step moves
* exactly one h_j and no other node of the tree can pulse. A binary decode through XORs would pulse
* several cells at 7/8 and slip the divider.
Xh4 g3i g2i vdd h4 h4b vdd vss rx_pi_ao21
Xh2 h4 g1i vdd h2 h2b vdd vss rx_pi_ao21
Xh1 h2 g0i vdd h1 h1b vdd vss rx_pi_ao21
Xh3 h4 g1i g0b h3 h3b vdd vss rx_pi_ao21
Xh6 g3i g2i g1b h6 h6b vdd vss rx_pi_ao21
Xh5 h6 g2i g0i h5 h5b vdd vss rx_pi_ao21
Xh7 g3i h6 g0b h7 h7b vdd vss rx_pi_ao21
Xh12 g3i g2b vss h12 h12b vdd vss rx_pi_oa21
Xh10 g3i g2b g1i h10 h10b vdd vss rx_pi_oa21
Xh9 h10 g3i g0i h9 h9b vdd vss rx_pi_ao21
Xh11 h12 h10 g0b h11 h11b vdd vss rx_pi_ao21
Xh14 h12 g1b vss h14 h14b vdd vss rx_pi_oa21
Xh13 h12 g0i g1b h13 h13b vdd vss rx_pi_oa21
Xh15 h14 g0b vss h15 h15b vdd vss rx_pi_oa21

* Polarity lines. I is negative while g4 is high, Q while g5 is high. A polarity changes only where
* cell 16 alone crosses between I and Q. Where it leaves the side that changes (15 to 16, 47 to 48,
* 31 to 32, 63 to 0) the new line waits for the late copy of the bit, some 70 ps, so that cell 16
* has moved first, and the old line floats meanwhile, which keeps cell 16 on until it moves. Where
* it arrives on that side the other bit selects the fast path and the new line is on before it.
Xd4a g4i d4a vdd vss rx_pi_slow
Xd4b d4a d4b vdd vss rx_pi_slow
Xd4c d4b d4c vdd vss rx_pi_slow
Xd4d d4c d4d vdd vss rx_pi_slow
Xpin g4i d4d g5i pin pinb vdd vss rx_pi_oa21
Xpip g4b d4c g5b pip pipb vdd vss rx_pi_oa21
Xd5a g5i d5a vdd vss rx_pi_slow
Xd5b d5a d5b vdd vss rx_pi_slow
Xd5c d5b d5c vdd vss rx_pi_slow
Xd5d d5c d5d vdd vss rx_pi_slow
Xpqn g5i d5d g4b pqn pqnb vdd vss rx_pi_oa21
Xpqp g5b d5c g4i pqp pqpb vdd vss rx_pi_oa21

* Switched bias lines. A pull-down lets go with the bit itself, before the line's switch closes,
* and takes hold only with the late copy, so the line floats while cell 16 leaves it.
Nsvip vip pip ib vss nmos_lvt l=20n nfin=4  $ feeds up to 16 tail gates
Nzvip vip g4i zip vss nmos_lvt l=20n nfin=4
Nzvip2 zip d4d vss vss nmos_lvt l=20n nfin=4
Nsvin vin pin ib vss nmos_lvt l=20n nfin=4
Nzvin vin g4b zin vss nmos_lvt l=20n nfin=4
Nzvin2 zin d4c vss vss nmos_lvt l=20n nfin=4
Nsvqp vqp pqp ib vss nmos_lvt l=20n nfin=4
Nzvqp vqp g5i zqp vss nmos_lvt l=20n nfin=4
Nzvqp2 zqp d5d vss vss nmos_lvt l=20n nfin=4
Nsvqn vqn pqn ib vss nmos_lvt l=20n nfin=4
Nzvqn vqn g5b zqn vss nmos_lvt l=20n nfin=4
Nzvqn2 zqn d5c vss vss nmos_lvt l=20n nfin=4

* Unit cells. Cells 1 to 15 follow the thermometer and cell 16 follows b4, so Q holds m cells in
* quadrants 0 and 2 and m + 1 in 1 and 3. Cells 1 to 15 move in turn up the code in even quadrants
* and down it in odd ones, so their fins mirror about cell 8, and cell 16 always moves last. The
* fins were fitted to an ideal sum of sines for an even phase step (1.2 deg INL by calculation).
Xc1 ip in qp qn outp outn h1 h1b vip vin vqp vqn vdd vss rx_pi_cell fins=9
Xc2 ip in qp qn outp outn h2 h2b vip vin vqp vqn vdd vss rx_pi_cell fins=9
Xc3 ip in qp qn outp outn h3 h3b vip vin vqp vqn vdd vss rx_pi_cell fins=8
Xc4 ip in qp qn outp outn h4 h4b vip vin vqp vqn vdd vss rx_pi_cell fins=7
Xc5 ip in qp qn outp outn h5 h5b vip vin vqp vqn vdd vss rx_pi_cell fins=7
Xc6 ip in qp qn outp outn h6 h6b vip vin vqp vqn vdd vss rx_pi_cell fins=6
Xc7 ip in qp qn outp outn h7 h7b vip vin vqp vqn vdd vss rx_pi_cell fins=6
Xc8 ip in qp qn outp outn g3i g3b vip vin vqp vqn vdd vss rx_pi_cell fins=6
Xc9 ip in qp qn outp outn h9 h9b vip vin vqp vqn vdd vss rx_pi_cell fins=6
Xc10 ip in qp qn outp outn h10 h10b vip vin vqp vqn vdd vss rx_pi_cell fins=6
Xc11 ip in qp qn outp outn h11 h11b vip vin vqp vqn vdd vss rx_pi_cell fins=7
Xc12 ip in qp qn outp outn h12 h12b vip vin vqp vqn vdd vss rx_pi_cell fins=7
Xc13 ip in qp qn outp outn h13 h13b vip vin vqp vqn vdd vss rx_pi_cell fins=8
Xc14 ip in qp qn outp outn h14 h14b vip vin vqp vqn vdd vss rx_pi_cell fins=9
Xc15 ip in qp qn outp outn h15 h15b vip vin vqp vqn vdd vss rx_pi_cell fins=9
Xc16 ip in qp qn outp outn b4s b4b vip vin vqp vqn vdd vss rx_pi_cell fins=11

* loads
Rlp outp vdd {315*rfac}  $ 200 mV a side at tt
Rln outn vdd {315*rfac}

* wire
Cvip vip vss {1f*wire}
Cvin vin vss {1f*wire}
Cvqp vqp vss {1f*wire}
Cvqn vqn vss {1f*wire}
Cpqn pqn vss {0.15f*wire}
Cpqp pqp vss {0.15f*wire}
Cpin pin vss {0.15f*wire}
Cpip pip vss {0.15f*wire}
Cpipb pipb vss {0.15f*wire}
Cpinb pinb vss {0.15f*wire}
Cpqpb pqpb vss {0.15f*wire}
Cpqnb pqnb vss {0.15f*wire}
Czip zip vss {0.15f*wire}
Czin zin vss {0.15f*wire}
Czqp zqp vss {0.15f*wire}
Czqn zqn vss {0.15f*wire}
Cb4 b4 vss {0.15f*wire}
Cb4b b4b vss {0.15f*wire}
Cb4s b4s vss {0.15f*wire}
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
Ch9 h9 vss {0.15f*wire}
Ch10 h10 vss {0.15f*wire}
Ch11 h11 vss {0.15f*wire}
Ch12 h12 vss {0.15f*wire}
Ch13 h13 vss {0.15f*wire}
Ch14 h14 vss {0.15f*wire}
Ch15 h15 vss {0.15f*wire}
Ch1b h1b vss {0.15f*wire}
Ch2b h2b vss {0.15f*wire}
Ch3b h3b vss {0.15f*wire}
Ch4b h4b vss {0.15f*wire}
Ch5b h5b vss {0.15f*wire}
Ch6b h6b vss {0.15f*wire}
Ch7b h7b vss {0.15f*wire}
Ch9b h9b vss {0.15f*wire}
Ch10b h10b vss {0.15f*wire}
Ch11b h11b vss {0.15f*wire}
Ch12b h12b vss {0.15f*wire}
Ch13b h13b vss {0.15f*wire}
Ch14b h14b vss {0.15f*wire}
Ch15b h15b vss {0.15f*wire}
Cd4a d4a vss {0.15f*wire}
Cd4b d4b vss {0.15f*wire}
Cd4c d4c vss {0.15f*wire}
Cd4d d4d vss {0.15f*wire}
Cd5a d5a vss {0.15f*wire}
Cd5b d5b vss {0.15f*wire}
Cd5c d5c vss {0.15f*wire}
Cd5d d5d vss {0.15f*wire}
.ends rx_pi
