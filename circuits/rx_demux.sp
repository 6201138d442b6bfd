* rx_demux: four sampler phases retimed onto ck0, then split 1:2 on ck2g

* positive-edge TSPC flop with an output inverter
.subckt rx_demux_dff d ck q vdd vss
Nap1 as d vdd vdd pmos_lvt l=20n nfin=2       $ first stage pull-up, two pmos in series
Nap2 a ck as vdd pmos_lvt l=20n nfin=2        $ blocks the pull-up while ck is high
Nan a d vss vss nmos_lvt l=20n nfin=2         $ minimum for the input load
Nbp b ck vdd vdd pmos_lvt l=20n nfin=2        $ precharge while ck is low
Nbn1 b a bs vss nmos_lvt l=20n nfin=3         $ evaluate stack, sized so b falls well before qb can dip
Nbn2 bs ck vss vss nmos_lvt l=20n nfin=3      $ same as the upper device
Nqp qb b vdd vdd pmos_lvt l=20n nfin=2        $ output stage pull-up
Nqn1 qb ck qs vss nmos_lvt l=20n nfin=2       $ kept weaker than the b stack against the TSPC glitch
Nqn2 qs b vss vss nmos_lvt l=20n nfin=2       $ same as the upper device
Nop q qb vdd vdd pmos_lvt l=20n nfin=2        $ buffers the dynamic qb node, drives about 1.5 fF
Non q qb vss vss nmos_lvt l=20n nfin=2        $ matches the pmos
Cas as vss {0.15f*wire}
Ca a vss {0.15f*wire}
Cb b vss {0.15f*wire}
Cbs bs vss {0.15f*wire}
Cqb qb vss {0.15f*wire}
Cqs qs vss {0.15f*wire}
.ends rx_demux_dff

* TSPC latch, transparent while ck is low and holding while ck is high
.subckt rx_demux_latch d ck q vdd vss
Nxp1 xs d vdd vdd pmos_lvt l=20n nfin=2       $ first stage pull-up, two pmos in series
Nxp2 x ck xs vdd pmos_lvt l=20n nfin=2        $ off while ck is high, so x can only fall
Nxn x d vss vss nmos_lvt l=20n nfin=2         $ minimum for the input load
Nqp1 qs x vdd vdd pmos_lvt l=20n nfin=2       $ second stage pull-up, two pmos in series
Nqp2 q ck qs vdd pmos_lvt l=20n nfin=2        $ off while ck is high, so q can only fall
Nqn q x vss vss nmos_lvt l=20n nfin=2         $ drives two flop inputs
Cxs xs vss {0.15f*wire}
Cx x vss {0.15f*wire}
Cqs qs vss {0.15f*wire}
.ends rx_demux_latch

.subckt rx_demux msb0 lsb0 msb1 lsb1 msb2 lsb2 msb3 lsb3 err0 err2 ck0 ck90 ck180 ck270 ck2g q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 vdd vss

* ck2g inverted for the flops that hold the earlier word
Nckp ck2gb ck2g vdd vdd pmos_lvt l=20n nfin=6   $ ten flop clocks plus the branch wire, edge near 10 ps
Nckn ck2gb ck2g vss vss nmos_lvt l=20n nfin=4   $ a little weaker than the pmos, as ASAP7 nmos is stronger

* clock branches (ck270 is not used: no phase gains from it)
Cck0 ck0 vss {1f*wire}
Cck90 ck90 vss {1f*wire}
Cck180 ck180 vss {1f*wire}
Cck2g ck2g vss {1f*wire}
Cck2gb ck2gb vss {1f*wire}

* first step, each phase captured by a later phase
* Phase 0 takes ck180 and then ck0, because the ck0 latch closes one cycle after the other phases' first
* capture and the ck180 copy would not last that long.
Xmsb0_s1 msb0 ck180 msb0_s1 vdd vss rx_demux_dff
Xmsb0_s2 msb0_s1 ck0 msb0_s vdd vss rx_demux_dff
Xlsb0_s1 lsb0 ck180 lsb0_s1 vdd vss rx_demux_dff
Xlsb0_s2 lsb0_s1 ck0 lsb0_s vdd vss rx_demux_dff
Xerr0_s1 err0 ck180 err0_s1 vdd vss rx_demux_dff
Xerr0_s2 err0_s1 ck0 err0_s vdd vss rx_demux_dff
Xmsb1_s1 msb1 ck0 msb1_s vdd vss rx_demux_dff
Xlsb1_s1 lsb1 ck0 lsb1_s vdd vss rx_demux_dff
Xmsb2_s1 msb2 ck90 msb2_s vdd vss rx_demux_dff
Xlsb2_s1 lsb2 ck90 lsb2_s vdd vss rx_demux_dff
Xerr2_s1 err2 ck90 err2_s vdd vss rx_demux_dff
Xmsb3_s1 msb3 ck180 msb3_s vdd vss rx_demux_dff
Xlsb3_s1 lsb3 ck180 lsb3_s vdd vss rx_demux_dff

* second step, every bit captured by ck0
* A latch that closes on the ck0 rising edge holds the word while ck0 is high, so the ck2g flops can
* take it 15 to 30 ps after ck0 without a race against a ck0 flop's output.
Xmsb0_w msb0_s ck0 msb0_w vdd vss rx_demux_latch
Xlsb0_w lsb0_s ck0 lsb0_w vdd vss rx_demux_latch
Xerr0_w err0_s ck0 err0_w vdd vss rx_demux_latch
Xmsb1_w msb1_s ck0 msb1_w vdd vss rx_demux_latch
Xlsb1_w lsb1_s ck0 lsb1_w vdd vss rx_demux_latch
Xmsb2_w msb2_s ck0 msb2_w vdd vss rx_demux_latch
Xlsb2_w lsb2_s ck0 lsb2_w vdd vss rx_demux_latch
Xerr2_w err2_s ck0 err2_w vdd vss rx_demux_latch
Xmsb3_w msb3_s ck0 msb3_w vdd vss rx_demux_latch
Xlsb3_w lsb3_s ck0 lsb3_w vdd vss rx_demux_latch

* earlier word held on the falling edge of ck2g
Xmsb0_e msb0_w ck2gb msb0_e vdd vss rx_demux_dff
Xlsb0_e lsb0_w ck2gb lsb0_e vdd vss rx_demux_dff
Xerr0_e err0_w ck2gb err0_e vdd vss rx_demux_dff
Xmsb1_e msb1_w ck2gb msb1_e vdd vss rx_demux_dff
Xlsb1_e lsb1_w ck2gb lsb1_e vdd vss rx_demux_dff
Xmsb2_e msb2_w ck2gb msb2_e vdd vss rx_demux_dff
Xlsb2_e lsb2_w ck2gb lsb2_e vdd vss rx_demux_dff
Xerr2_e err2_w ck2gb err2_e vdd vss rx_demux_dff
Xmsb3_e msb3_w ck2gb msb3_e vdd vss rx_demux_dff
Xlsb3_e lsb3_w ck2gb lsb3_e vdd vss rx_demux_dff

* outputs, all on the rising edge of ck2g
Xq0 msb0_e ck2g q0 vdd vss rx_demux_dff
Xq1 lsb0_e ck2g q1 vdd vss rx_demux_dff
Xq16 err0_e ck2g q16 vdd vss rx_demux_dff
Xq2 msb1_e ck2g q2 vdd vss rx_demux_dff
Xq3 lsb1_e ck2g q3 vdd vss rx_demux_dff
Xq4 msb2_e ck2g q4 vdd vss rx_demux_dff
Xq5 lsb2_e ck2g q5 vdd vss rx_demux_dff
Xq17 err2_e ck2g q17 vdd vss rx_demux_dff
Xq6 msb3_e ck2g q6 vdd vss rx_demux_dff
Xq7 lsb3_e ck2g q7 vdd vss rx_demux_dff
Xq8 msb0_w ck2g q8 vdd vss rx_demux_dff
Xq9 lsb0_w ck2g q9 vdd vss rx_demux_dff
Xq18 err0_w ck2g q18 vdd vss rx_demux_dff
Xq10 msb1_w ck2g q10 vdd vss rx_demux_dff
Xq11 lsb1_w ck2g q11 vdd vss rx_demux_dff
Xq12 msb2_w ck2g q12 vdd vss rx_demux_dff
Xq13 lsb2_w ck2g q13 vdd vss rx_demux_dff
Xq19 err2_w ck2g q19 vdd vss rx_demux_dff
Xq14 msb3_w ck2g q14 vdd vss rx_demux_dff
Xq15 lsb3_w ck2g q15 vdd vss rx_demux_dff

* local nets
Cmsb0_s1 msb0_s1 vss {0.15f*wire}
Cmsb0_s msb0_s vss {0.15f*wire}
Cmsb0_w msb0_w vss {0.15f*wire}
Cmsb0_e msb0_e vss {0.15f*wire}
Clsb0_s1 lsb0_s1 vss {0.15f*wire}
Clsb0_s lsb0_s vss {0.15f*wire}
Clsb0_w lsb0_w vss {0.15f*wire}
Clsb0_e lsb0_e vss {0.15f*wire}
Cerr0_s1 err0_s1 vss {0.15f*wire}
Cerr0_s err0_s vss {0.15f*wire}
Cerr0_w err0_w vss {0.15f*wire}
Cerr0_e err0_e vss {0.15f*wire}
Cmsb1_s msb1_s vss {0.15f*wire}
Cmsb1_w msb1_w vss {0.15f*wire}
Cmsb1_e msb1_e vss {0.15f*wire}
Clsb1_s lsb1_s vss {0.15f*wire}
Clsb1_w lsb1_w vss {0.15f*wire}
Clsb1_e lsb1_e vss {0.15f*wire}
Cmsb2_s msb2_s vss {0.15f*wire}
Cmsb2_w msb2_w vss {0.15f*wire}
Cmsb2_e msb2_e vss {0.15f*wire}
Clsb2_s lsb2_s vss {0.15f*wire}
Clsb2_w lsb2_w vss {0.15f*wire}
Clsb2_e lsb2_e vss {0.15f*wire}
Cerr2_s err2_s vss {0.15f*wire}
Cerr2_w err2_w vss {0.15f*wire}
Cerr2_e err2_e vss {0.15f*wire}
Cmsb3_s msb3_s vss {0.15f*wire}
Cmsb3_w msb3_w vss {0.15f*wire}
Cmsb3_e msb3_e vss {0.15f*wire}
Clsb3_s lsb3_s vss {0.15f*wire}
Clsb3_w lsb3_w vss {0.15f*wire}
Clsb3_e lsb3_e vss {0.15f*wire}
.ends rx_demux
