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
Nbn bn bn bn_s vss nmos_lvt l=20n nfin=11  $ 12 uA at tt, 1.1 uA a fin is the DAC's half LSB
Nbnb bn_s bn vss vss nmos_lvt l=20n nfin=11  $ stacked pair, DIBL of one fin would load the line
Npref pbias bn pref_s vss nmos_lvt l=20n nfin=21  $ 24 uA into the pull-up reference
Nprefb pref_s bn vss vss nmos_lvt l=20n nfin=21  $ stacked pair, DIBL of one fin would load the line
Npdio pbias pbias vdd vdd pmos_lvt l=20n nfin=7  $ 3.4 uA/fin, same density as the pull-ups
Ncref pcas bn cref_s vss nmos_lvt l=20n nfin=4  $ 4.5 uA, only a cascode gate
Ncrefb cref_s bn vss vss nmos_lvt l=20n nfin=4  $ stacked pair, DIBL of one fin would load the line
Ncdio1 pcas pcas cmid vdd pmos_lvt l=20n nfin=1  $ two diodes put the cascode gate near vdd - 0.6 V
Ncdio2 cmid cmid vdd vdd pmos_lvt l=20n nfin=1  $ second of the two diodes

* followers
Nsfp vdd inp srcp vss nmos_slvt l=20n nfin=24  $ about 120 uA at 5 uA/fin, slvt for a low Vgs at ss
Nsfn vdd inn srcn vss nmos_slvt l=20n nfin=24  $ about 120 uA at 5 uA/fin, slvt for a low Vgs at ss
Nsinkp srcp bn sinkp_s vss nmos_lvt l=20n nfin=60  $ 68 uA more follower current for bandwidth
Nsinkpb sinkp_s bn vss vss nmos_lvt l=20n nfin=60  $ stacked pair, DIBL of one fin would load the line
Nsinkn srcn bn sinkn_s vss nmos_lvt l=20n nfin=60  $ 68 uA more follower current for bandwidth
Nsinknb sinkn_s bn vss vss nmos_lvt l=20n nfin=60  $ stacked pair, DIBL of one fin would load the line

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
* resistors lift the line by about 40 mV and the cells keep their headroom at ss.
Nupp upp pbias vdd vdd pmos_lvt l=20n nfin=27  $ 27:7 of the reference, about 90 uA
Ncasp outp pcas upp vdd pmos_lvt l=20n nfin=10  $ cascode, few fins to keep the line's capacitance down
Nupn upn pbias vdd vdd pmos_lvt l=20n nfin=27  $ 27:7 of the reference, about 90 uA
Ncasn outn pcas upn vdd pmos_lvt l=20n nfin=10  $ cascode, few fins to keep the line's capacitance down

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
Ncellap0b cellap0_s bn vss vss nmos_lvt l=20n nfin=1  $ stacked pair, DIBL of one fin would load the line
Nlineap0 outp yb0 cellap0 vss nmos_lvt l=20n nfin=1  $ switch, 1.1 uA a fin, few fins on the line
Nsrcap0 srcp y0 cellap0 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbp0 cellbp0 bn cellbp0_s vss nmos_lvt l=20n nfin=1  $ bit 0, 1.14 uA
Ncellbp0b cellbp0_s bn vss vss nmos_lvt l=20n nfin=1  $ stacked pair, DIBL of one fin would load the line
Nlinebp0 outp x0 cellbp0 vss nmos_lvt l=20n nfin=1  $ switch, 1.1 uA a fin, few fins on the line
Nsrcbp0 srcp xb0 cellbp0 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellan0 cellan0 bn cellan0_s vss nmos_lvt l=20n nfin=1  $ bit 0, 1.14 uA
Ncellan0b cellan0_s bn vss vss nmos_lvt l=20n nfin=1  $ stacked pair, DIBL of one fin would load the line
Nlinean0 outn xb0 cellan0 vss nmos_lvt l=20n nfin=1  $ switch, 1.1 uA a fin, few fins on the line
Nsrcan0 srcn x0 cellan0 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbn0 cellbn0 bn cellbn0_s vss nmos_lvt l=20n nfin=1  $ bit 0, 1.14 uA
Ncellbn0b cellbn0_s bn vss vss nmos_lvt l=20n nfin=1  $ stacked pair, DIBL of one fin would load the line
Nlinebn0 outn y0 cellbn0 vss nmos_lvt l=20n nfin=1  $ switch, 1.1 uA a fin, few fins on the line
Nsrcbn0 srcn yb0 cellbn0 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellap1 cellap1 bn cellap1_s vss nmos_lvt l=20n nfin=2  $ bit 1, 2.27 uA
Ncellap1b cellap1_s bn vss vss nmos_lvt l=20n nfin=2  $ stacked pair, DIBL of one fin would load the line
Nlineap1 outp yb1 cellap1 vss nmos_lvt l=20n nfin=1  $ switch, 2.3 uA a fin, few fins on the line
Nsrcap1 srcp y1 cellap1 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbp1 cellbp1 bn cellbp1_s vss nmos_lvt l=20n nfin=2  $ bit 1, 2.27 uA
Ncellbp1b cellbp1_s bn vss vss nmos_lvt l=20n nfin=2  $ stacked pair, DIBL of one fin would load the line
Nlinebp1 outp x1 cellbp1 vss nmos_lvt l=20n nfin=1  $ switch, 2.3 uA a fin, few fins on the line
Nsrcbp1 srcp xb1 cellbp1 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellan1 cellan1 bn cellan1_s vss nmos_lvt l=20n nfin=2  $ bit 1, 2.27 uA
Ncellan1b cellan1_s bn vss vss nmos_lvt l=20n nfin=2  $ stacked pair, DIBL of one fin would load the line
Nlinean1 outn xb1 cellan1 vss nmos_lvt l=20n nfin=1  $ switch, 2.3 uA a fin, few fins on the line
Nsrcan1 srcn x1 cellan1 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbn1 cellbn1 bn cellbn1_s vss nmos_lvt l=20n nfin=2  $ bit 1, 2.27 uA
Ncellbn1b cellbn1_s bn vss vss nmos_lvt l=20n nfin=2  $ stacked pair, DIBL of one fin would load the line
Nlinebn1 outn y1 cellbn1 vss nmos_lvt l=20n nfin=1  $ switch, 2.3 uA a fin, few fins on the line
Nsrcbn1 srcn yb1 cellbn1 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellap2 cellap2 bn cellap2_s vss nmos_lvt l=20n nfin=4  $ bit 2, 4.55 uA
Ncellap2b cellap2_s bn vss vss nmos_lvt l=20n nfin=4  $ stacked pair, DIBL of one fin would load the line
Nlineap2 outp yb2 cellap2 vss nmos_lvt l=20n nfin=1  $ switch, 4.5 uA a fin, few fins on the line
Nsrcap2 srcp y2 cellap2 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbp2 cellbp2 bn cellbp2_s vss nmos_lvt l=20n nfin=4  $ bit 2, 4.55 uA
Ncellbp2b cellbp2_s bn vss vss nmos_lvt l=20n nfin=4  $ stacked pair, DIBL of one fin would load the line
Nlinebp2 outp x2 cellbp2 vss nmos_lvt l=20n nfin=1  $ switch, 4.5 uA a fin, few fins on the line
Nsrcbp2 srcp xb2 cellbp2 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellan2 cellan2 bn cellan2_s vss nmos_lvt l=20n nfin=4  $ bit 2, 4.55 uA
Ncellan2b cellan2_s bn vss vss nmos_lvt l=20n nfin=4  $ stacked pair, DIBL of one fin would load the line
Nlinean2 outn xb2 cellan2 vss nmos_lvt l=20n nfin=1  $ switch, 4.5 uA a fin, few fins on the line
Nsrcan2 srcn x2 cellan2 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbn2 cellbn2 bn cellbn2_s vss nmos_lvt l=20n nfin=4  $ bit 2, 4.55 uA
Ncellbn2b cellbn2_s bn vss vss nmos_lvt l=20n nfin=4  $ stacked pair, DIBL of one fin would load the line
Nlinebn2 outn y2 cellbn2 vss nmos_lvt l=20n nfin=1  $ switch, 4.5 uA a fin, few fins on the line
Nsrcbn2 srcn yb2 cellbn2 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellap3 cellap3 bn cellap3_s vss nmos_lvt l=20n nfin=8  $ bit 3, 9.09 uA
Ncellap3b cellap3_s bn vss vss nmos_lvt l=20n nfin=8  $ stacked pair, DIBL of one fin would load the line
Nlineap3 outp yb3 cellap3 vss nmos_lvt l=20n nfin=1  $ switch, 9.1 uA a fin, few fins on the line
Nsrcap3 srcp y3 cellap3 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbp3 cellbp3 bn cellbp3_s vss nmos_lvt l=20n nfin=8  $ bit 3, 9.09 uA
Ncellbp3b cellbp3_s bn vss vss nmos_lvt l=20n nfin=8  $ stacked pair, DIBL of one fin would load the line
Nlinebp3 outp x3 cellbp3 vss nmos_lvt l=20n nfin=1  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbp3 srcp xb3 cellbp3 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellan3 cellan3 bn cellan3_s vss nmos_lvt l=20n nfin=8  $ bit 3, 9.09 uA
Ncellan3b cellan3_s bn vss vss nmos_lvt l=20n nfin=8  $ stacked pair, DIBL of one fin would load the line
Nlinean3 outn xb3 cellan3 vss nmos_lvt l=20n nfin=1  $ switch, 9.1 uA a fin, few fins on the line
Nsrcan3 srcn x3 cellan3 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellbn3 cellbn3 bn cellbn3_s vss nmos_lvt l=20n nfin=8  $ bit 3, 9.09 uA
Ncellbn3b cellbn3_s bn vss vss nmos_lvt l=20n nfin=8  $ stacked pair, DIBL of one fin would load the line
Nlinebn3 outn y3 cellbn3 vss nmos_lvt l=20n nfin=1  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbn3 srcn yb3 cellbn3 vss nmos_lvt l=20n nfin=1  $ same size as its line switch
Ncellap4 cellap4 bn cellap4_s vss nmos_lvt l=20n nfin=16  $ bit 4, 18.2 uA
Ncellap4b cellap4_s bn vss vss nmos_lvt l=20n nfin=16  $ stacked pair, DIBL of one fin would load the line
Nlineap4 outp yb4 cellap4 vss nmos_lvt l=20n nfin=2  $ switch, 9.1 uA a fin, few fins on the line
Nsrcap4 srcp y4 cellap4 vss nmos_lvt l=20n nfin=2  $ same size as its line switch
Ncellbp4 cellbp4 bn cellbp4_s vss nmos_lvt l=20n nfin=16  $ bit 4, 18.2 uA
Ncellbp4b cellbp4_s bn vss vss nmos_lvt l=20n nfin=16  $ stacked pair, DIBL of one fin would load the line
Nlinebp4 outp x4 cellbp4 vss nmos_lvt l=20n nfin=2  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbp4 srcp xb4 cellbp4 vss nmos_lvt l=20n nfin=2  $ same size as its line switch
Ncellan4 cellan4 bn cellan4_s vss nmos_lvt l=20n nfin=16  $ bit 4, 18.2 uA
Ncellan4b cellan4_s bn vss vss nmos_lvt l=20n nfin=16  $ stacked pair, DIBL of one fin would load the line
Nlinean4 outn xb4 cellan4 vss nmos_lvt l=20n nfin=2  $ switch, 9.1 uA a fin, few fins on the line
Nsrcan4 srcn x4 cellan4 vss nmos_lvt l=20n nfin=2  $ same size as its line switch
Ncellbn4 cellbn4 bn cellbn4_s vss nmos_lvt l=20n nfin=16  $ bit 4, 18.2 uA
Ncellbn4b cellbn4_s bn vss vss nmos_lvt l=20n nfin=16  $ stacked pair, DIBL of one fin would load the line
Nlinebn4 outn y4 cellbn4 vss nmos_lvt l=20n nfin=2  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbn4 srcn yb4 cellbn4 vss nmos_lvt l=20n nfin=2  $ same size as its line switch
Ncellap5 cellap5 bn cellap5_s vss nmos_lvt l=20n nfin=32  $ bit 5, 36.4 uA
Ncellap5b cellap5_s bn vss vss nmos_lvt l=20n nfin=32  $ stacked pair, DIBL of one fin would load the line
Nlineap5 outp yb5 cellap5 vss nmos_lvt l=20n nfin=4  $ switch, 9.1 uA a fin, few fins on the line
Nsrcap5 srcp y5 cellap5 vss nmos_lvt l=20n nfin=4  $ same size as its line switch
Ncellbp5 cellbp5 bn cellbp5_s vss nmos_lvt l=20n nfin=32  $ bit 5, 36.4 uA
Ncellbp5b cellbp5_s bn vss vss nmos_lvt l=20n nfin=32  $ stacked pair, DIBL of one fin would load the line
Nlinebp5 outp x5 cellbp5 vss nmos_lvt l=20n nfin=4  $ switch, 9.1 uA a fin, few fins on the line
Nsrcbp5 srcp xb5 cellbp5 vss nmos_lvt l=20n nfin=4  $ same size as its line switch
Ncellan5 cellan5 bn cellan5_s vss nmos_lvt l=20n nfin=32  $ bit 5, 36.4 uA
Ncellan5b cellan5_s bn vss vss nmos_lvt l=20n nfin=32  $ stacked pair, DIBL of one fin would load the line
Nlinean5 outn xb5 cellan5 vss nmos_lvt l=20n nfin=4  $ switch, 9.1 uA a fin, few fins on the line
Nsrcan5 srcn x5 cellan5 vss nmos_lvt l=20n nfin=4  $ same size as its line switch
Ncellbn5 cellbn5 bn cellbn5_s vss nmos_lvt l=20n nfin=32  $ bit 5, 36.4 uA
Ncellbn5b cellbn5_s bn vss vss nmos_lvt l=20n nfin=32  $ stacked pair, DIBL of one fin would load the line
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
