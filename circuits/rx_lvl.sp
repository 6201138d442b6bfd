.subckt rx_lvl inp inn outp outn d6 d5 d4 d3 d2 d1 d0 ib vdd vss

* bias
Nbias ib ib bias_s vss nmos_lvt l=20n nfin=22  $ 25 uA in, 1.1 uA/fin sets the unit cell
Nbiasb bias_s ib vss vss nmos_lvt l=20n nfin=22  $ stacked to cut DIBL
Npref pbias ib pref_s vss nmos_lvt l=20n nfin=21  $ 21 uA, a third of each side's pull-up
Nprefb pref_s ib vss vss nmos_lvt l=20n nfin=21  $ stacked to cut DIBL
Npdio pbias pbias vdd vdd pmos_lvt l=20n nfin=7  $ 3 uA/fin like the pull-ups
Ncref pcas ib cref_s vss nmos_lvt l=20n nfin=4  $ 4 uA is enough for a cascode gate
Ncrefb cref_s ib vss vss nmos_lvt l=20n nfin=4  $ stacked to cut DIBL
Ncdio1 pcas pcas cmid vdd pmos_lvt l=20n nfin=1  $ two diodes put the cascode gate near vdd - 0.6 V
Ncdio2 cmid cmid vdd vdd pmos_lvt l=20n nfin=1  $ upper diode

* followers
Nsfp vdd inp srcp vss nmos_slvt l=20n nfin=24  $ 103 uA at ~5 uA/fin, Vgs near 0.27 V
Nsfn vdd inn srcn vss nmos_slvt l=20n nfin=24  $ 103 uA at ~5 uA/fin, Vgs near 0.27 V
Nsinkp srcp ib sinkp_s vss nmos_lvt l=20n nfin=40  $ 40 uA extra follower current for bandwidth
Nsinkpb sinkp_s ib vss vss nmos_lvt l=20n nfin=40  $ stacked to cut DIBL
Nsinkn srcn ib sinkn_s vss nmos_lvt l=20n nfin=40  $ 40 uA extra follower current for bandwidth
Nsinknb sinkn_s ib vss vss nmos_lvt l=20n nfin=40  $ stacked to cut DIBL
Rp srcp outp {1940*rfac}
Rn srcn outn {1940*rfac}

* pull-ups cancel the average DAC current in the resistors
Nupp upp pbias vdd vdd pmos_lvt l=20n nfin=27  $ 63 uA, 3:1 from the reference
Ncasp outp pcas upp vdd pmos_lvt l=20n nfin=10  $ cascode keeps the pull-up off the line's load
Nupn upn pbias vdd vdd pmos_lvt l=20n nfin=27  $ 63 uA, 3:1 from the reference
Ncasn outn pcas upn vdd pmos_lvt l=20n nfin=10  $ cascode keeps the pull-up off the line's load

* sign and steering logic
Xsign d6 d6b vdd vss rx_lvl_inv
Xnx0 d0 d6 xb0 vdd vss rx_lvl_nand2
Xix0 xb0 x0 vdd vss rx_lvl_inv
Xny0 d0 d6b yb0 vdd vss rx_lvl_nand2
Xiy0 yb0 y0 vdd vss rx_lvl_inv
Xnx1 d1 d6 xb1 vdd vss rx_lvl_nand2
Xix1 xb1 x1 vdd vss rx_lvl_inv
Xny1 d1 d6b yb1 vdd vss rx_lvl_nand2
Xiy1 yb1 y1 vdd vss rx_lvl_inv
Xnx2 d2 d6 xb2 vdd vss rx_lvl_nand2
Xix2 xb2 x2 vdd vss rx_lvl_inv
Xny2 d2 d6b yb2 vdd vss rx_lvl_nand2
Xiy2 yb2 y2 vdd vss rx_lvl_inv
Xnx3 d3 d6 xb3 vdd vss rx_lvl_nand2
Xix3 xb3 x3 vdd vss rx_lvl_inv
Xny3 d3 d6b yb3 vdd vss rx_lvl_nand2
Xiy3 yb3 y3 vdd vss rx_lvl_inv
Xnx4 d4 d6 xb4 vdd vss rx_lvl_nand2
Xix4 xb4 x4 vdd vss rx_lvl_inv
Xny4 d4 d6b yb4 vdd vss rx_lvl_nand2
Xiy4 yb4 y4 vdd vss rx_lvl_inv
Xnx5 d5 d6 xb5 vdd vss rx_lvl_nand2
Xix5 xb5 x5 vdd vss rx_lvl_inv
Xny5 d5 d6b yb5 vdd vss rx_lvl_nand2
Xiy5 yb5 y5 vdd vss rx_lvl_inv

* current cells, two a bit a side, 2^k uA each
Ncellap0 cap0 ib cellap0_s vss nmos_lvt l=20n nfin=1  $ 1 uA
Ncellap0b cellap0_s ib vss vss nmos_lvt l=20n nfin=1  $ stacked to cut DIBL
Noutap0 outp yb0 cap0 vss nmos_lvt l=20n nfin=1  $ switch, 1 uA
Nsrcap0 srcp y0 cap0 vss nmos_lvt l=20n nfin=1  $ switch, 1 uA
Ncellbp0 cbp0 ib cellbp0_s vss nmos_lvt l=20n nfin=1  $ 1 uA
Ncellbp0b cellbp0_s ib vss vss nmos_lvt l=20n nfin=1  $ stacked to cut DIBL
Noutbp0 outp x0 cbp0 vss nmos_lvt l=20n nfin=1  $ switch, 1 uA
Nsrcbp0 srcp xb0 cbp0 vss nmos_lvt l=20n nfin=1  $ switch, 1 uA
Ncellan0 can0 ib cellan0_s vss nmos_lvt l=20n nfin=1  $ 1 uA
Ncellan0b cellan0_s ib vss vss nmos_lvt l=20n nfin=1  $ stacked to cut DIBL
Noutan0 outn xb0 can0 vss nmos_lvt l=20n nfin=1  $ switch, 1 uA
Nsrcan0 srcn x0 can0 vss nmos_lvt l=20n nfin=1  $ switch, 1 uA
Ncellbn0 cbn0 ib cellbn0_s vss nmos_lvt l=20n nfin=1  $ 1 uA
Ncellbn0b cellbn0_s ib vss vss nmos_lvt l=20n nfin=1  $ stacked to cut DIBL
Noutbn0 outn y0 cbn0 vss nmos_lvt l=20n nfin=1  $ switch, 1 uA
Nsrcbn0 srcn yb0 cbn0 vss nmos_lvt l=20n nfin=1  $ switch, 1 uA
Ncellap1 cap1 ib cellap1_s vss nmos_lvt l=20n nfin=2  $ 2 uA
Ncellap1b cellap1_s ib vss vss nmos_lvt l=20n nfin=2  $ stacked to cut DIBL
Noutap1 outp yb1 cap1 vss nmos_lvt l=20n nfin=1  $ switch, 2 uA
Nsrcap1 srcp y1 cap1 vss nmos_lvt l=20n nfin=1  $ switch, 2 uA
Ncellbp1 cbp1 ib cellbp1_s vss nmos_lvt l=20n nfin=2  $ 2 uA
Ncellbp1b cellbp1_s ib vss vss nmos_lvt l=20n nfin=2  $ stacked to cut DIBL
Noutbp1 outp x1 cbp1 vss nmos_lvt l=20n nfin=1  $ switch, 2 uA
Nsrcbp1 srcp xb1 cbp1 vss nmos_lvt l=20n nfin=1  $ switch, 2 uA
Ncellan1 can1 ib cellan1_s vss nmos_lvt l=20n nfin=2  $ 2 uA
Ncellan1b cellan1_s ib vss vss nmos_lvt l=20n nfin=2  $ stacked to cut DIBL
Noutan1 outn xb1 can1 vss nmos_lvt l=20n nfin=1  $ switch, 2 uA
Nsrcan1 srcn x1 can1 vss nmos_lvt l=20n nfin=1  $ switch, 2 uA
Ncellbn1 cbn1 ib cellbn1_s vss nmos_lvt l=20n nfin=2  $ 2 uA
Ncellbn1b cellbn1_s ib vss vss nmos_lvt l=20n nfin=2  $ stacked to cut DIBL
Noutbn1 outn y1 cbn1 vss nmos_lvt l=20n nfin=1  $ switch, 2 uA
Nsrcbn1 srcn yb1 cbn1 vss nmos_lvt l=20n nfin=1  $ switch, 2 uA
Ncellap2 cap2 ib cellap2_s vss nmos_lvt l=20n nfin=4  $ 4 uA
Ncellap2b cellap2_s ib vss vss nmos_lvt l=20n nfin=4  $ stacked to cut DIBL
Noutap2 outp yb2 cap2 vss nmos_lvt l=20n nfin=1  $ switch, 4 uA
Nsrcap2 srcp y2 cap2 vss nmos_lvt l=20n nfin=1  $ switch, 4 uA
Ncellbp2 cbp2 ib cellbp2_s vss nmos_lvt l=20n nfin=4  $ 4 uA
Ncellbp2b cellbp2_s ib vss vss nmos_lvt l=20n nfin=4  $ stacked to cut DIBL
Noutbp2 outp x2 cbp2 vss nmos_lvt l=20n nfin=1  $ switch, 4 uA
Nsrcbp2 srcp xb2 cbp2 vss nmos_lvt l=20n nfin=1  $ switch, 4 uA
Ncellan2 can2 ib cellan2_s vss nmos_lvt l=20n nfin=4  $ 4 uA
Ncellan2b cellan2_s ib vss vss nmos_lvt l=20n nfin=4  $ stacked to cut DIBL
Noutan2 outn xb2 can2 vss nmos_lvt l=20n nfin=1  $ switch, 4 uA
Nsrcan2 srcn x2 can2 vss nmos_lvt l=20n nfin=1  $ switch, 4 uA
Ncellbn2 cbn2 ib cellbn2_s vss nmos_lvt l=20n nfin=4  $ 4 uA
Ncellbn2b cellbn2_s ib vss vss nmos_lvt l=20n nfin=4  $ stacked to cut DIBL
Noutbn2 outn y2 cbn2 vss nmos_lvt l=20n nfin=1  $ switch, 4 uA
Nsrcbn2 srcn yb2 cbn2 vss nmos_lvt l=20n nfin=1  $ switch, 4 uA
Ncellap3 cap3 ib cellap3_s vss nmos_lvt l=20n nfin=8  $ 8 uA
Ncellap3b cellap3_s ib vss vss nmos_lvt l=20n nfin=8  $ stacked to cut DIBL
Noutap3 outp yb3 cap3 vss nmos_lvt l=20n nfin=1  $ switch, 8 uA
Nsrcap3 srcp y3 cap3 vss nmos_lvt l=20n nfin=1  $ switch, 8 uA
Ncellbp3 cbp3 ib cellbp3_s vss nmos_lvt l=20n nfin=8  $ 8 uA
Ncellbp3b cellbp3_s ib vss vss nmos_lvt l=20n nfin=8  $ stacked to cut DIBL
Noutbp3 outp x3 cbp3 vss nmos_lvt l=20n nfin=1  $ switch, 8 uA
Nsrcbp3 srcp xb3 cbp3 vss nmos_lvt l=20n nfin=1  $ switch, 8 uA
Ncellan3 can3 ib cellan3_s vss nmos_lvt l=20n nfin=8  $ 8 uA
Ncellan3b cellan3_s ib vss vss nmos_lvt l=20n nfin=8  $ stacked to cut DIBL
Noutan3 outn xb3 can3 vss nmos_lvt l=20n nfin=1  $ switch, 8 uA
Nsrcan3 srcn x3 can3 vss nmos_lvt l=20n nfin=1  $ switch, 8 uA
Ncellbn3 cbn3 ib cellbn3_s vss nmos_lvt l=20n nfin=8  $ 8 uA
Ncellbn3b cellbn3_s ib vss vss nmos_lvt l=20n nfin=8  $ stacked to cut DIBL
Noutbn3 outn y3 cbn3 vss nmos_lvt l=20n nfin=1  $ switch, 8 uA
Nsrcbn3 srcn yb3 cbn3 vss nmos_lvt l=20n nfin=1  $ switch, 8 uA
Ncellap4 cap4 ib cellap4_s vss nmos_lvt l=20n nfin=16  $ 16 uA
Ncellap4b cellap4_s ib vss vss nmos_lvt l=20n nfin=16  $ stacked to cut DIBL
Noutap4 outp yb4 cap4 vss nmos_lvt l=20n nfin=2  $ switch, 16 uA
Nsrcap4 srcp y4 cap4 vss nmos_lvt l=20n nfin=2  $ switch, 16 uA
Ncellbp4 cbp4 ib cellbp4_s vss nmos_lvt l=20n nfin=16  $ 16 uA
Ncellbp4b cellbp4_s ib vss vss nmos_lvt l=20n nfin=16  $ stacked to cut DIBL
Noutbp4 outp x4 cbp4 vss nmos_lvt l=20n nfin=2  $ switch, 16 uA
Nsrcbp4 srcp xb4 cbp4 vss nmos_lvt l=20n nfin=2  $ switch, 16 uA
Ncellan4 can4 ib cellan4_s vss nmos_lvt l=20n nfin=16  $ 16 uA
Ncellan4b cellan4_s ib vss vss nmos_lvt l=20n nfin=16  $ stacked to cut DIBL
Noutan4 outn xb4 can4 vss nmos_lvt l=20n nfin=2  $ switch, 16 uA
Nsrcan4 srcn x4 can4 vss nmos_lvt l=20n nfin=2  $ switch, 16 uA
Ncellbn4 cbn4 ib cellbn4_s vss nmos_lvt l=20n nfin=16  $ 16 uA
Ncellbn4b cellbn4_s ib vss vss nmos_lvt l=20n nfin=16  $ stacked to cut DIBL
Noutbn4 outn y4 cbn4 vss nmos_lvt l=20n nfin=2  $ switch, 16 uA
Nsrcbn4 srcn yb4 cbn4 vss nmos_lvt l=20n nfin=2  $ switch, 16 uA
Ncellap5 cap5 ib cellap5_s vss nmos_lvt l=20n nfin=32  $ 32 uA
Ncellap5b cellap5_s ib vss vss nmos_lvt l=20n nfin=32  $ stacked to cut DIBL
Noutap5 outp yb5 cap5 vss nmos_lvt l=20n nfin=4  $ switch, 32 uA
Nsrcap5 srcp y5 cap5 vss nmos_lvt l=20n nfin=4  $ switch, 32 uA
Ncellbp5 cbp5 ib cellbp5_s vss nmos_lvt l=20n nfin=32  $ 32 uA
Ncellbp5b cellbp5_s ib vss vss nmos_lvt l=20n nfin=32  $ stacked to cut DIBL
Noutbp5 outp x5 cbp5 vss nmos_lvt l=20n nfin=4  $ switch, 32 uA
Nsrcbp5 srcp xb5 cbp5 vss nmos_lvt l=20n nfin=4  $ switch, 32 uA
Ncellan5 can5 ib cellan5_s vss nmos_lvt l=20n nfin=32  $ 32 uA
Ncellan5b cellan5_s ib vss vss nmos_lvt l=20n nfin=32  $ stacked to cut DIBL
Noutan5 outn xb5 can5 vss nmos_lvt l=20n nfin=4  $ switch, 32 uA
Nsrcan5 srcn x5 can5 vss nmos_lvt l=20n nfin=4  $ switch, 32 uA
Ncellbn5 cbn5 ib cellbn5_s vss nmos_lvt l=20n nfin=32  $ 32 uA
Ncellbn5b cellbn5_s ib vss vss nmos_lvt l=20n nfin=32  $ stacked to cut DIBL
Noutbn5 outn y5 cbn5 vss nmos_lvt l=20n nfin=4  $ switch, 32 uA
Nsrcbn5 srcn yb5 cbn5 vss nmos_lvt l=20n nfin=4  $ switch, 32 uA

* wire
Cwpbias pbias vss {0.15f*wire}
Cwpcas pcas vss {0.15f*wire}
Cwcmid cmid vss {0.15f*wire}
Cwsrcp srcp vss {0.15f*wire}
Cwsrcn srcn vss {0.15f*wire}
Cwupp upp vss {0.15f*wire}
Cwupn upn vss {0.15f*wire}
Cwd6b d6b vss {0.15f*wire}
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
Cwcap0 cap0 vss {0.15f*wire}
Cwcbp0 cbp0 vss {0.15f*wire}
Cwcan0 can0 vss {0.15f*wire}
Cwcbn0 cbn0 vss {0.15f*wire}
Cwcap1 cap1 vss {0.15f*wire}
Cwcbp1 cbp1 vss {0.15f*wire}
Cwcan1 can1 vss {0.15f*wire}
Cwcbn1 cbn1 vss {0.15f*wire}
Cwcap2 cap2 vss {0.15f*wire}
Cwcbp2 cbp2 vss {0.15f*wire}
Cwcan2 can2 vss {0.15f*wire}
Cwcbn2 cbn2 vss {0.15f*wire}
Cwcap3 cap3 vss {0.15f*wire}
Cwcbp3 cbp3 vss {0.15f*wire}
Cwcan3 can3 vss {0.15f*wire}
Cwcbn3 cbn3 vss {0.15f*wire}
Cwcap4 cap4 vss {0.15f*wire}
Cwcbp4 cbp4 vss {0.15f*wire}
Cwcan4 can4 vss {0.15f*wire}
Cwcbn4 cbn4 vss {0.15f*wire}
Cwcap5 cap5 vss {0.15f*wire}
Cwcbp5 cbp5 vss {0.15f*wire}
Cwcan5 can5 vss {0.15f*wire}
Cwcbn5 cbn5 vss {0.15f*wire}
Cwbias_s bias_s vss {0.15f*wire}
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

.subckt rx_lvl_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2  $ static, code changes are slow
Nn y a vss vss nmos_lvt l=20n nfin=2  $ static
.ends

.subckt rx_lvl_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2  $ static
Npb y b vdd vdd pmos_lvt l=20n nfin=2  $ static
Nna y a mid vss nmos_lvt l=20n nfin=2  $ static
Nnb mid b vss vss nmos_lvt l=20n nfin=2  $ static
Cw mid vss {0.15f*wire}
.ends
