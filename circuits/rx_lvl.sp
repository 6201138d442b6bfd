.subckt rx_lvl inp inn outp outn d6 d5 d4 d3 d2 d1 d0 ck ib vdd vss

* bias
* The DAC current is remade as Vgs/R from the 25 uA at ib, so that the LSB (current times R)
* stays near 4 mV with rfac. A plain mirror of ib moved it by 20 % with the resistors.
Nbias ib ib bias_s vss nmos_lvt l=20n nfin=22  $ 25 uA in
Nbiasb bias_s ib vss vss nmos_lvt l=20n nfin=22  $ stacked pair, DIBL of one fin would load the line
Nvref pvref ib vref_s vss nmos_lvt l=20n nfin=4  $ 4.5 uA for the Vgs reference
Nvrefb vref_s ib vss vss nmos_lvt l=20n nfin=4  $ stacked pair, DIBL of one fin would load the line
Npvref pvref pvref vdd vdd pmos_lvt l=20n nfin=2  $ 2.3 uA/fin
Npvsrc vgate pvref vdd vdd pmos_lvt l=20n nfin=2  $ 4.5 uA into the Vgs device
Nvgs vgate vrr vss vss nmos_slvt l=20n nfin=4  $ its Vgs across Rref sets the DAC current
Nvfb vfb vgate vrr vss nmos_slvt l=20n nfin=4  $ follower closing the loop, 3 uA/fin
Rref vrr vss {16500*rfac}
* dominant pole of the Vgs/R loop
Cvgate vgate vss {20f*cfac}
Npfb vfb vfb vdd vdd pmos_lvt l=20n nfin=4  $ 3 uA/fin
Npbn bn vfb vdd vdd pmos_lvt l=20n nfin=4  $ copies the Vgs/R current, 12 uA at tt
* Every mirror from bn has a source resistor of 30 kohm a fin (about 35 mV), which cuts the
* current error that a device's delvtrand makes by about 40 % and gives the output resistance
* that the stacked pairs gave before. More drop costs the cells their headroom on the outer
* levels at ss.
Nbn bn bn bn_s vss nmos_lvt l=20n nfin=11  $ 12 uA at tt, 1.1 uA a fin is the DAC's half LSB
Rbn bn_s vss {2727*rfac}  $ 30 kohm over 11 fins, as every bn mirror
Npref pbias bn pref_s vss nmos_lvt l=20n nfin=21  $ 24 uA into the pull-up reference
Rpref pref_s vss {1429*rfac}  $ 30 kohm over 21 fins, as every bn mirror
Npdio pbias pbias pdio_s vdd pmos_lvt l=20n nfin=7  $ 3.4 uA/fin, same density as the pull-ups
Rpdio vdd pdio_s {2400*rfac}  $ 16.8 kohm over 7 fins, as the pull-ups
Ncref pcas bn cref_s vss nmos_lvt l=20n nfin=4  $ 4.5 uA, only a cascode gate
Rcref cref_s vss {7500*rfac}  $ 30 kohm over 4 fins, as every bn mirror
Ncdio1 pcas pcas cmid vdd pmos_lvt l=20n nfin=1  $ two diodes put the cascode gate near vdd - 0.6 V
Ncdio2 cmid cmid vdd vdd pmos_lvt l=20n nfin=1  $ second of the two diodes

* followers
* Each follower's Vt reaches the line almost whole, so each is four instances and their
* mismatch averages.
Nsfp1 vdd inp srcp vss nmos_slvt l=20n nfin=6  $ 117 uA at 5 uA/fin in four, slvt for a low Vgs at ss
Nsfp2 vdd inp srcp vss nmos_slvt l=20n nfin=6  $ 117 uA at 5 uA/fin in four, slvt for a low Vgs at ss
Nsfp3 vdd inp srcp vss nmos_slvt l=20n nfin=6  $ 117 uA at 5 uA/fin in four, slvt for a low Vgs at ss
Nsfp4 vdd inp srcp vss nmos_slvt l=20n nfin=6  $ 117 uA at 5 uA/fin in four, slvt for a low Vgs at ss
Nsfn1 vdd inn srcn vss nmos_slvt l=20n nfin=6  $ 117 uA at 5 uA/fin in four, slvt for a low Vgs at ss
Nsfn2 vdd inn srcn vss nmos_slvt l=20n nfin=6  $ 117 uA at 5 uA/fin in four, slvt for a low Vgs at ss
Nsfn3 vdd inn srcn vss nmos_slvt l=20n nfin=6  $ 117 uA at 5 uA/fin in four, slvt for a low Vgs at ss
Nsfn4 vdd inn srcn vss nmos_slvt l=20n nfin=6  $ 117 uA at 5 uA/fin in four, slvt for a low Vgs at ss
Nsinkp1 srcp bn sinkp_s vss nmos_lvt l=20n nfin=30  $ 67 uA more follower current for bandwidth, in two
Nsinkp2 srcp bn sinkp_s vss nmos_lvt l=20n nfin=30  $ 67 uA more follower current for bandwidth, in two
Rsinkp sinkp_s vss {500*rfac}  $ 30 kohm over 60 fins, as every bn mirror
Nsinkn1 srcn bn sinkn_s vss nmos_lvt l=20n nfin=30  $ 67 uA more follower current for bandwidth, in two
Nsinkn2 srcn bn sinkn_s vss nmos_lvt l=20n nfin=30  $ 67 uA more follower current for bandwidth, in two
Rsinkn sinkn_s vss {500*rfac}  $ 30 kohm over 60 fins, as every bn mirror

* the DAC current that reaches the line side drops across R
* R is 8 % above the 4 mV LSB so that the full scale at ss stays past 252 mV.
Rp srcp outp {2100*rfac}
Rn srcn outn {2100*rfac}

* line pole
* R and the line's 4 fF made a pole that moved with rfac, 1.4 dB down at 8 GHz at ss. Cf carries
* the signal past R above a few GHz, and since R Cf and R (Cf + Cline) both scale with rfac the
* response stays flat over the spread. Bottom plate on the follower side.
Cfp srcp outp {50f*cfac}
Cfn srcn outn {50f*cfac}

* pull-ups
* They carry a little more than the average DAC current on the line side (72 uA), so the
* resistors lift the line by about 35 mV and the cells keep their headroom at ss. Their
* current error times R is the largest offset at the line, so each is four instances of the
* reference with about 50 mV across a source resistor.
Nupp1 upp pbias upp_s vdd pmos_lvt l=20n nfin=7  $ four units of the reference, 87 uA at tt
Nupp2 upp pbias upp_s vdd pmos_lvt l=20n nfin=7  $ four units of the reference, 87 uA at tt
Nupp3 upp pbias upp_s vdd pmos_lvt l=20n nfin=7  $ four units of the reference, 87 uA at tt
Nupp4 upp pbias upp_s vdd pmos_lvt l=20n nfin=7  $ four units of the reference, 87 uA at tt
Rupp vdd upp_s {600*rfac}  $ 16.8 kohm over 28 fins, as the reference
Ncasp outp pcas upp vdd pmos_lvt l=20n nfin=16  $ cascode, its Vgs leaves the degenerated pull-ups in saturation at ss
Nupn1 upn pbias upn_s vdd pmos_lvt l=20n nfin=7  $ four units of the reference, 87 uA at tt
Nupn2 upn pbias upn_s vdd pmos_lvt l=20n nfin=7  $ four units of the reference, 87 uA at tt
Nupn3 upn pbias upn_s vdd pmos_lvt l=20n nfin=7  $ four units of the reference, 87 uA at tt
Nupn4 upn pbias upn_s vdd pmos_lvt l=20n nfin=7  $ four units of the reference, 87 uA at tt
Rupn vdd upn_s {600*rfac}  $ 16.8 kohm over 28 fins, as the reference
Ncasn outn pcas upn vdd pmos_lvt l=20n nfin=16  $ cascode, its Vgs leaves the degenerated pull-ups in saturation at ss

* code decode
* Every switch gate and its complement are decoded ahead of their own latches, so the latches
* alone decide when the switches move. The NANDs and inverters here are the smallest size,
* since they settle in the 200 ps before the latches open.
Xsignb d6 sb vdd vss rx_lvl_inv nfin=2  $ six NAND inputs and the sign inverter
Xsign sb s vdd vss rx_lvl_inv nfin=2  $ six NAND inputs
Xnandx0 d0 s nandx0 vdd vss rx_lvl_nand2
Xandx0 nandx0 andx0 vdd vss rx_lvl_inv
Xnandy0 d0 sb nandy0 vdd vss rx_lvl_nand2
Xandy0 nandy0 andy0 vdd vss rx_lvl_inv
Xnandx1 d1 s nandx1 vdd vss rx_lvl_nand2
Xandx1 nandx1 andx1 vdd vss rx_lvl_inv
Xnandy1 d1 sb nandy1 vdd vss rx_lvl_nand2
Xandy1 nandy1 andy1 vdd vss rx_lvl_inv
Xnandx2 d2 s nandx2 vdd vss rx_lvl_nand2
Xandx2 nandx2 andx2 vdd vss rx_lvl_inv
Xnandy2 d2 sb nandy2 vdd vss rx_lvl_nand2
Xandy2 nandy2 andy2 vdd vss rx_lvl_inv
Xnandx3 d3 s nandx3 vdd vss rx_lvl_nand2
Xandx3 nandx3 andx3 vdd vss rx_lvl_inv
Xnandy3 d3 sb nandy3 vdd vss rx_lvl_nand2
Xandy3 nandy3 andy3 vdd vss rx_lvl_inv
Xnandx4 d4 s nandx4 vdd vss rx_lvl_nand2
Xandx4 nandx4 andx4 vdd vss rx_lvl_inv
Xnandy4 d4 sb nandy4 vdd vss rx_lvl_nand2
Xandy4 nandy4 andy4 vdd vss rx_lvl_inv
Xnandx5 d5 s nandx5 vdd vss rx_lvl_nand2
Xandx5 nandx5 andx5 vdd vss rx_lvl_inv
Xnandy5 d5 sb nandy5 vdd vss rx_lvl_nand2
Xandy5 nandy5 andy5 vdd vss rx_lvl_inv

* code latches
* The code changes just after a rising edge of ck and every latch opens on the falling edge,
* so all switches move off that one edge however skewed the bits arrived. ckl opens the latch
* pull-ups one inverter ahead of ckb, and the pull-ups are twice as strong, so a switch turns
* on just before its partner turns off. Parked low, ck leaves the latches transparent for DC
* sweeps.
Xck1 ck ckn vdd vss rx_lvl_inv nfin=2  $ four fins on the ck pin, which ck2g drives in four rx_lvl
Xck2 ckn ckl vdd vss rx_lvl_inv nfin=12  $ 80 fins of latch pull-up clock
Xck3 ckl ckb vdd vss rx_lvl_inv nfin=8  $ 40 fins of latch pull-down clock, one stage behind ckl
Xlatchx0 nandx0 x0 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchxb0 andx0 xb0 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchy0 nandy0 y0 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchyb0 andy0 yb0 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchx1 nandx1 x1 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchxb1 andx1 xb1 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchy1 nandy1 y1 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchyb1 andy1 yb1 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchx2 nandx2 x2 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchxb2 andx2 xb2 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchy2 nandy2 y2 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchyb2 andy2 yb2 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchx3 nandx3 x3 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchxb3 andx3 xb3 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchy3 nandy3 y3 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchyb3 andy3 yb3 ckl ckb vdd vss rx_lvl_latch nfin=1  $ two fins of switch
Xlatchx4 nandx4 x4 ckl ckb vdd vss rx_lvl_latch nfin=2  $ four fins of switch
Xlatchxb4 andx4 xb4 ckl ckb vdd vss rx_lvl_latch nfin=2  $ four fins of switch
Xlatchy4 nandy4 y4 ckl ckb vdd vss rx_lvl_latch nfin=2  $ four fins of switch
Xlatchyb4 andy4 yb4 ckl ckb vdd vss rx_lvl_latch nfin=2  $ four fins of switch
Xlatchx5 nandx5 x5 ckl ckb vdd vss rx_lvl_latch nfin=4  $ eight fins of switch, leads bits 0 to 3 by about 3 ps
Xlatchxb5 andx5 xb5 ckl ckb vdd vss rx_lvl_latch nfin=4  $ eight fins of switch, leads bits 0 to 3 by about 3 ps
Xlatchy5 nandy5 y5 ckl ckb vdd vss rx_lvl_latch nfin=4  $ eight fins of switch, leads bits 0 to 3 by about 3 ps
Xlatchyb5 andy5 yb5 ckl ckb vdd vss rx_lvl_latch nfin=4  $ eight fins of switch, leads bits 0 to 3 by about 3 ps

* current cells
* Each bit has two cells a side, A and B, of 2^k half LSBs. A cell either feeds its own
* line side (through R) or goes straight to the follower source, so the follower current
* never changes. With the bit low, A takes the line side and B the source on both sides.
* x = bit and sign, y = bit and not sign; x moves both p cells to outp and both n cells
* to srcn, which pulls outp down by the bit's weight.
Ncellap0 cellap0 bn cellap0_s vss nmos_lvt l=20n nfin=1  $ bit 0, 1.14 uA
Rcellap0 cellap0_s vss {30000*rfac}  $ 30 kohm over 1 fin, as every bn mirror
Nlineap0 outp yb0 cellap0 vss nmos_lvt l=20n nfin=1  $ switch, 1.1 uA a fin, few fins on the line
Nsrcap0 srcp y0 cellap0 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbp0 cellbp0 bn cellbp0_s vss nmos_lvt l=20n nfin=1  $ bit 0, 1.14 uA
Rcellbp0 cellbp0_s vss {30000*rfac}  $ 30 kohm over 1 fin, as every bn mirror
Nlinebp0 outp x0 cellbp0 vss nmos_lvt l=20n nfin=1  $ switch, 1.1 uA a fin, few fins on the line
Nsrcbp0 srcp xb0 cellbp0 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellan0 cellan0 bn cellan0_s vss nmos_lvt l=20n nfin=1  $ bit 0, 1.14 uA
Rcellan0 cellan0_s vss {30000*rfac}  $ 30 kohm over 1 fin, as every bn mirror
Nlinean0 outn xb0 cellan0 vss nmos_lvt l=20n nfin=1  $ switch, 1.1 uA a fin, few fins on the line
Nsrcan0 srcn x0 cellan0 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbn0 cellbn0 bn cellbn0_s vss nmos_lvt l=20n nfin=1  $ bit 0, 1.14 uA
Rcellbn0 cellbn0_s vss {30000*rfac}  $ 30 kohm over 1 fin, as every bn mirror
Nlinebn0 outn y0 cellbn0 vss nmos_lvt l=20n nfin=1  $ switch, 1.1 uA a fin, few fins on the line
Nsrcbn0 srcn yb0 cellbn0 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellap1 cellap1 bn cellap1_s vss nmos_lvt l=20n nfin=2  $ bit 1, 2.27 uA
Rcellap1 cellap1_s vss {15000*rfac}  $ 30 kohm over 2 fins, as every bn mirror
Nlineap1 outp yb1 cellap1 vss nmos_lvt l=20n nfin=1  $ switch, 2.3 uA a fin, few fins on the line
Nsrcap1 srcp y1 cellap1 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbp1 cellbp1 bn cellbp1_s vss nmos_lvt l=20n nfin=2  $ bit 1, 2.27 uA
Rcellbp1 cellbp1_s vss {15000*rfac}  $ 30 kohm over 2 fins, as every bn mirror
Nlinebp1 outp x1 cellbp1 vss nmos_lvt l=20n nfin=1  $ switch, 2.3 uA a fin, few fins on the line
Nsrcbp1 srcp xb1 cellbp1 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellan1 cellan1 bn cellan1_s vss nmos_lvt l=20n nfin=2  $ bit 1, 2.27 uA
Rcellan1 cellan1_s vss {15000*rfac}  $ 30 kohm over 2 fins, as every bn mirror
Nlinean1 outn xb1 cellan1 vss nmos_lvt l=20n nfin=1  $ switch, 2.3 uA a fin, few fins on the line
Nsrcan1 srcn x1 cellan1 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbn1 cellbn1 bn cellbn1_s vss nmos_lvt l=20n nfin=2  $ bit 1, 2.27 uA
Rcellbn1 cellbn1_s vss {15000*rfac}  $ 30 kohm over 2 fins, as every bn mirror
Nlinebn1 outn y1 cellbn1 vss nmos_lvt l=20n nfin=1  $ switch, 2.3 uA a fin, few fins on the line
Nsrcbn1 srcn yb1 cellbn1 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellap2 cellap2 bn cellap2_s vss nmos_lvt l=20n nfin=4  $ bit 2, 4.55 uA
Rcellap2 cellap2_s vss {7500*rfac}  $ 30 kohm over 4 fins, as every bn mirror
Nlineap2 outp yb2 cellap2 vss nmos_lvt l=20n nfin=1  $ switch, 4.5 uA a fin, few fins on the line
Nsrcap2 srcp y2 cellap2 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbp2 cellbp2 bn cellbp2_s vss nmos_lvt l=20n nfin=4  $ bit 2, 4.55 uA
Rcellbp2 cellbp2_s vss {7500*rfac}  $ 30 kohm over 4 fins, as every bn mirror
Nlinebp2 outp x2 cellbp2 vss nmos_lvt l=20n nfin=1  $ switch, 4.5 uA a fin, few fins on the line
Nsrcbp2 srcp xb2 cellbp2 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellan2 cellan2 bn cellan2_s vss nmos_lvt l=20n nfin=4  $ bit 2, 4.55 uA
Rcellan2 cellan2_s vss {7500*rfac}  $ 30 kohm over 4 fins, as every bn mirror
Nlinean2 outn xb2 cellan2 vss nmos_lvt l=20n nfin=1  $ switch, 4.5 uA a fin, few fins on the line
Nsrcan2 srcn x2 cellan2 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbn2 cellbn2 bn cellbn2_s vss nmos_lvt l=20n nfin=4  $ bit 2, 4.55 uA
Rcellbn2 cellbn2_s vss {7500*rfac}  $ 30 kohm over 4 fins, as every bn mirror
Nlinebn2 outn y2 cellbn2 vss nmos_lvt l=20n nfin=1  $ switch, 4.5 uA a fin, few fins on the line
Nsrcbn2 srcn yb2 cellbn2 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellap3 cellap3 bn cellap3_s vss nmos_lvt l=20n nfin=8  $ bit 3, 9.09 uA
Rcellap3 cellap3_s vss {3750*rfac}  $ 30 kohm over 8 fins, as every bn mirror
Nlineap3 outp yb3 cellap3 vss nmos_lvt l=20n nfin=1  $ switch, 9.1 uA a fin, few fins on the line
Nsrcap3 srcp y3 cellap3 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbp3 cellbp3 bn cellbp3_s vss nmos_lvt l=20n nfin=8  $ bit 3, 9.09 uA
Rcellbp3 cellbp3_s vss {3750*rfac}  $ 30 kohm over 8 fins, as every bn mirror
Nlinebp3 outp x3 cellbp3 vss nmos_lvt l=20n nfin=1  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbp3 srcp xb3 cellbp3 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellan3 cellan3 bn cellan3_s vss nmos_lvt l=20n nfin=8  $ bit 3, 9.09 uA
Rcellan3 cellan3_s vss {3750*rfac}  $ 30 kohm over 8 fins, as every bn mirror
Nlinean3 outn xb3 cellan3 vss nmos_lvt l=20n nfin=1  $ switch, 9.1 uA a fin, few fins on the line
Nsrcan3 srcn x3 cellan3 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbn3 cellbn3 bn cellbn3_s vss nmos_lvt l=20n nfin=8  $ bit 3, 9.09 uA
Rcellbn3 cellbn3_s vss {3750*rfac}  $ 30 kohm over 8 fins, as every bn mirror
Nlinebn3 outn y3 cellbn3 vss nmos_lvt l=20n nfin=1  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbn3 srcn yb3 cellbn3 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellap4x cellap4 bn cellap4_s vss nmos_lvt l=20n nfin=8  $ bit 4, 18.2 uA in two units of bit 3
Ncellap4y cellap4 bn cellap4_s vss nmos_lvt l=20n nfin=8  $ bit 4, 18.2 uA in two units of bit 3
Rcellap4 cellap4_s vss {1875*rfac}  $ 30 kohm over 16 fins, as every bn mirror
Nlineap4 outp yb4 cellap4 vss nmos_lvt l=20n nfin=2  $ switch, 9.1 uA a fin, few fins on the line
Nsrcap4 srcp y4 cellap4 vss nmos_lvt l=20n nfin=2  $ same size as its line switch
Ncellbp4x cellbp4 bn cellbp4_s vss nmos_lvt l=20n nfin=8  $ bit 4, 18.2 uA in two units of bit 3
Ncellbp4y cellbp4 bn cellbp4_s vss nmos_lvt l=20n nfin=8  $ bit 4, 18.2 uA in two units of bit 3
Rcellbp4 cellbp4_s vss {1875*rfac}  $ 30 kohm over 16 fins, as every bn mirror
Nlinebp4 outp x4 cellbp4 vss nmos_lvt l=20n nfin=2  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbp4 srcp xb4 cellbp4 vss nmos_lvt l=20n nfin=2  $ same size as its line switch
Ncellan4x cellan4 bn cellan4_s vss nmos_lvt l=20n nfin=8  $ bit 4, 18.2 uA in two units of bit 3
Ncellan4y cellan4 bn cellan4_s vss nmos_lvt l=20n nfin=8  $ bit 4, 18.2 uA in two units of bit 3
Rcellan4 cellan4_s vss {1875*rfac}  $ 30 kohm over 16 fins, as every bn mirror
Nlinean4 outn xb4 cellan4 vss nmos_lvt l=20n nfin=2  $ switch, 9.1 uA a fin, few fins on the line
Nsrcan4 srcn x4 cellan4 vss nmos_lvt l=20n nfin=2  $ same size as its line switch
Ncellbn4x cellbn4 bn cellbn4_s vss nmos_lvt l=20n nfin=8  $ bit 4, 18.2 uA in two units of bit 3
Ncellbn4y cellbn4 bn cellbn4_s vss nmos_lvt l=20n nfin=8  $ bit 4, 18.2 uA in two units of bit 3
Rcellbn4 cellbn4_s vss {1875*rfac}  $ 30 kohm over 16 fins, as every bn mirror
Nlinebn4 outn y4 cellbn4 vss nmos_lvt l=20n nfin=2  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbn4 srcn yb4 cellbn4 vss nmos_lvt l=20n nfin=2  $ same size as its line switch
Ncellap5w cellap5 bn cellap5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellap5x cellap5 bn cellap5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellap5y cellap5 bn cellap5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellap5z cellap5 bn cellap5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Rcellap5 cellap5_s vss {938*rfac}  $ 30 kohm over 32 fins, as every bn mirror
Nlineap5 outp yb5 cellap5 vss nmos_lvt l=20n nfin=4  $ switch, 9.1 uA a fin, few fins on the line
Nsrcap5 srcp y5 cellap5 vss nmos_lvt l=20n nfin=4  $ same size as its line switch
Ncellbp5w cellbp5 bn cellbp5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellbp5x cellbp5 bn cellbp5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellbp5y cellbp5 bn cellbp5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellbp5z cellbp5 bn cellbp5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Rcellbp5 cellbp5_s vss {938*rfac}  $ 30 kohm over 32 fins, as every bn mirror
Nlinebp5 outp x5 cellbp5 vss nmos_lvt l=20n nfin=4  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbp5 srcp xb5 cellbp5 vss nmos_lvt l=20n nfin=4  $ same size as its line switch
Ncellan5w cellan5 bn cellan5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellan5x cellan5 bn cellan5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellan5y cellan5 bn cellan5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellan5z cellan5 bn cellan5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Rcellan5 cellan5_s vss {938*rfac}  $ 30 kohm over 32 fins, as every bn mirror
Nlinean5 outn xb5 cellan5 vss nmos_lvt l=20n nfin=4  $ switch, 9.1 uA a fin, few fins on the line
Nsrcan5 srcn x5 cellan5 vss nmos_lvt l=20n nfin=4  $ same size as its line switch
Ncellbn5w cellbn5 bn cellbn5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellbn5x cellbn5 bn cellbn5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellbn5y cellbn5 bn cellbn5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Ncellbn5z cellbn5 bn cellbn5_s vss nmos_lvt l=20n nfin=8  $ bit 5, 36.4 uA in four units of bit 3
Rcellbn5 cellbn5_s vss {938*rfac}  $ 30 kohm over 32 fins, as every bn mirror
Nlinebn5 outn y5 cellbn5 vss nmos_lvt l=20n nfin=4  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbn5 srcn yb5 cellbn5 vss nmos_lvt l=20n nfin=4  $ same size as its line switch

* wire
Cwpbias pbias vss {0.15f*wire}
Cwpcas pcas vss {0.15f*wire}
Cwcmid cmid vss {0.15f*wire}
Cwpvref pvref vss {0.15f*wire}
Cwvgate vgate vss {0.15f*wire}
Cwvrr vrr vss {0.15f*wire}
Cwvfb vfb vss {0.15f*wire}
Cwbn bn vss {0.15f*wire}
Cwsrcp srcp vss {0.15f*wire}
Cwsrcn srcn vss {0.15f*wire}
Cwupp upp vss {0.15f*wire}
Cwupn upn vss {0.15f*wire}
Cwckn ckn vss {0.15f*wire}
Cwckl ckl vss {0.15f*wire}
Cwckb ckb vss {0.15f*wire}
Cwsb sb vss {0.15f*wire}
Cws s vss {0.15f*wire}
Cwnandx0 nandx0 vss {0.15f*wire}
Cwandx0 andx0 vss {0.15f*wire}
Cwnandy0 nandy0 vss {0.15f*wire}
Cwandy0 andy0 vss {0.15f*wire}
Cwnandx1 nandx1 vss {0.15f*wire}
Cwandx1 andx1 vss {0.15f*wire}
Cwnandy1 nandy1 vss {0.15f*wire}
Cwandy1 andy1 vss {0.15f*wire}
Cwnandx2 nandx2 vss {0.15f*wire}
Cwandx2 andx2 vss {0.15f*wire}
Cwnandy2 nandy2 vss {0.15f*wire}
Cwandy2 andy2 vss {0.15f*wire}
Cwnandx3 nandx3 vss {0.15f*wire}
Cwandx3 andx3 vss {0.15f*wire}
Cwnandy3 nandy3 vss {0.15f*wire}
Cwandy3 andy3 vss {0.15f*wire}
Cwnandx4 nandx4 vss {0.15f*wire}
Cwandx4 andx4 vss {0.15f*wire}
Cwnandy4 nandy4 vss {0.15f*wire}
Cwandy4 andy4 vss {0.15f*wire}
Cwnandx5 nandx5 vss {0.15f*wire}
Cwandx5 andx5 vss {0.15f*wire}
Cwnandy5 nandy5 vss {0.15f*wire}
Cwandy5 andy5 vss {0.15f*wire}
Cwxb0 xb0 vss {0.15f*wire}
Cwx0 x0 vss {0.15f*wire}
Cwyb0 yb0 vss {0.15f*wire}
Cwy0 y0 vss {0.15f*wire}
Cwxb1 xb1 vss {0.15f*wire}
Cwx1 x1 vss {0.15f*wire}
Cwyb1 yb1 vss {0.15f*wire}
Cwy1 y1 vss {0.15f*wire}
Cwxb2 xb2 vss {0.15f*wire}
Cwx2 x2 vss {0.15f*wire}
Cwyb2 yb2 vss {0.15f*wire}
Cwy2 y2 vss {0.15f*wire}
Cwxb3 xb3 vss {0.15f*wire}
Cwx3 x3 vss {0.15f*wire}
Cwyb3 yb3 vss {0.15f*wire}
Cwy3 y3 vss {0.15f*wire}
Cwxb4 xb4 vss {0.15f*wire}
Cwx4 x4 vss {0.15f*wire}
Cwyb4 yb4 vss {0.15f*wire}
Cwy4 y4 vss {0.15f*wire}
Cwxb5 xb5 vss {0.15f*wire}
Cwx5 x5 vss {0.15f*wire}
Cwyb5 yb5 vss {0.15f*wire}
Cwy5 y5 vss {0.15f*wire}
Cwcellap0 cellap0 vss {0.15f*wire}
Cwcellbp0 cellbp0 vss {0.15f*wire}
Cwcellan0 cellan0 vss {0.15f*wire}
Cwcellbn0 cellbn0 vss {0.15f*wire}
Cwcellap1 cellap1 vss {0.15f*wire}
Cwcellbp1 cellbp1 vss {0.15f*wire}
Cwcellan1 cellan1 vss {0.15f*wire}
Cwcellbn1 cellbn1 vss {0.15f*wire}
Cwcellap2 cellap2 vss {0.15f*wire}
Cwcellbp2 cellbp2 vss {0.15f*wire}
Cwcellan2 cellan2 vss {0.15f*wire}
Cwcellbn2 cellbn2 vss {0.15f*wire}
Cwcellap3 cellap3 vss {0.15f*wire}
Cwcellbp3 cellbp3 vss {0.15f*wire}
Cwcellan3 cellan3 vss {0.15f*wire}
Cwcellbn3 cellbn3 vss {0.15f*wire}
Cwcellap4 cellap4 vss {0.15f*wire}
Cwcellbp4 cellbp4 vss {0.15f*wire}
Cwcellan4 cellan4 vss {0.15f*wire}
Cwcellbn4 cellbn4 vss {0.15f*wire}
Cwcellap5 cellap5 vss {0.15f*wire}
Cwcellbp5 cellbp5 vss {0.15f*wire}
Cwcellan5 cellan5 vss {0.15f*wire}
Cwcellbn5 cellbn5 vss {0.15f*wire}
Cwbias_s bias_s vss {0.15f*wire}
Cwvref_s vref_s vss {0.15f*wire}
Cwbn_s bn_s vss {0.15f*wire}
Cwpref_s pref_s vss {0.15f*wire}
Cwcref_s cref_s vss {0.15f*wire}
Cwsinkp_s sinkp_s vss {0.15f*wire}
Cwsinkn_s sinkn_s vss {0.15f*wire}
Cwupp_s upp_s vss {0.15f*wire}
Cwupn_s upn_s vss {0.15f*wire}
Cwpdio_s pdio_s vss {0.15f*wire}
Cwcellap0_s cellap0_s vss {0.15f*wire}
Cwcellbp0_s cellbp0_s vss {0.15f*wire}
Cwcellan0_s cellan0_s vss {0.15f*wire}
Cwcellbn0_s cellbn0_s vss {0.15f*wire}
Cwcellap1_s cellap1_s vss {0.15f*wire}
Cwcellbp1_s cellbp1_s vss {0.15f*wire}
Cwcellan1_s cellan1_s vss {0.15f*wire}
Cwcellbn1_s cellbn1_s vss {0.15f*wire}
Cwcellap2_s cellap2_s vss {0.15f*wire}
Cwcellbp2_s cellbp2_s vss {0.15f*wire}
Cwcellan2_s cellan2_s vss {0.15f*wire}
Cwcellbn2_s cellbn2_s vss {0.15f*wire}
Cwcellap3_s cellap3_s vss {0.15f*wire}
Cwcellbp3_s cellbp3_s vss {0.15f*wire}
Cwcellan3_s cellan3_s vss {0.15f*wire}
Cwcellbn3_s cellbn3_s vss {0.15f*wire}
Cwcellap4_s cellap4_s vss {0.15f*wire}
Cwcellbp4_s cellbp4_s vss {0.15f*wire}
Cwcellan4_s cellan4_s vss {0.15f*wire}
Cwcellbn4_s cellbn4_s vss {0.15f*wire}
Cwcellap5_s cellap5_s vss {0.15f*wire}
Cwcellbp5_s cellbp5_s vss {0.15f*wire}
Cwcellan5_s cellan5_s vss {0.15f*wire}
Cwcellbn5_s cellbn5_s vss {0.15f*wire}
.ends

* gates for the code
.subckt rx_lvl_inv a y vdd vss nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin={nfin}
Nn y a vss vss nmos_lvt l=20n nfin={nfin}
.ends

.subckt rx_lvl_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Nna y a mid vss nmos_lvt l=20n nfin=1
Nnb mid b vss vss nmos_lvt l=20n nfin=1
Cwmid mid vss {0.15f*wire}
.ends

* clocked inverter, transparent while ck is low
.subckt rx_lvl_latch d q ck ckb vdd vss nfin=1
Npd pd d vdd vdd pmos_lvt l=20n nfin={2*nfin}  $ rising edges lead, so cells make before they break
Npc q ck pd vdd pmos_lvt l=20n nfin={2*nfin}  $ clock next to the output, sized as its data device
Nnc q ckb nd vss nmos_lvt l=20n nfin={nfin}  $ clock next to the output
Nnd nd d vss vss nmos_lvt l=20n nfin={nfin}  $ switch gates load it
Cwpd pd vss {0.15f*wire}
Cwnd nd vss {0.15f*wire}
.ends
