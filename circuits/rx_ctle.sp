* rx_ctle: source-degenerated CML equalizer, 0 dB at DC, switched peaking
.subckt rx_ctle inp inn outp outn boost2 boost1 boost0 cal ib vdd vss

* replica bias
* ib runs through a scaled copy of one pair side and its source resistor, so the gates sit
* where the pair carries about 1 mA, whatever the common mode of rx_cg.
Nrep ib ib reps vss nmos_slvt l=20n nfin=20  $ 25 uA, 1/39 of a pair side
Rrep reps vss {4200*rfac}  $ 40 x Rsrc
Cib ib vss {200f*cfac}
Creps reps vss {0.15f*wire}

* input coupling
* rx_cg's output sits at 0.47 to 0.60 V over the corners, 100 to 200 mV above the gate bias
* that leaves the pair in saturation on the outer levels (Design review, RV2). The corner of
* 0.8 MHz is far below the 126 MHz repeat of the PRBS7 pattern.
Ccp cxp gp {2p*cfac}
Ccn cxn gn {2p*cfac}
Rbp ib gp {100k*rfac}
Rbn ib gn {100k*rfac}
Cgp gp vss {0.15f*wire}
Cgn gn vss {0.15f*wire}
Ccxp cxp vss {0.15f*wire}
Ccxn cxn vss {0.15f*wire}

* input disconnect for offset calibration
* The short alone lets the line through above 0.5 GHz, since it works against the coupling
* caps, so cal first opens these switches ahead of them (Design review, RT7). rx_cg and the
* pair keep their bias, and the floating plate holds its charge through the trim.
* Each gate reaches cal through its own resistor, so above about 300 MHz it follows its side
* and the channel does not load rx_cg's output. The switch then costs only its on-resistance
* against the pair's input.
Nserp inp gserp cxp vdd pmos_slvt l=20n nfin=800  $ about 20 ohm at Vsg 0.46 V (ss), against some 50 fF of pair input
Nsern inn gsern cxn vdd pmos_slvt l=20n nfin=800  $ about 20 ohm at Vsg 0.46 V (ss), against some 50 fF of pair input
Rgserp cal gserp {10k*rfac}  $ with the 52 fF gate, 0.5 ns: corner near 300 MHz
Rgsern cal gsern {10k*rfac}
Cgserp gserp vss {0.15f*wire}
Cgsern gsern vss {0.15f*wire}

* input short for offset calibration
* It closes only once the switches above have opened, and opens at once when cal falls, so
* the coupling caps never charge to the data. cald lags cal by about 4 ns.
Rcald cal cald {100k*rfac}
Ccald cald vss {40f*cfac}
Nnandn1 shortb cal andm vss nmos_lvt l=20n nfin=8
Nnandn2 andm cald vss vss nmos_lvt l=20n nfin=8
Nnandp1 shortb cal vdd vdd pmos_lvt l=20n nfin=6
Nnandp2 shortb cald vdd vdd pmos_lvt l=20n nfin=6
Ninvn short shortb vss vss nmos_lvt l=20n nfin=4
Ninvp short shortb vdd vdd pmos_lvt l=20n nfin=6
Cshort short vss {0.15f*wire}
Cshortb shortb vss {0.15f*wire}
Candm andm vss {0.15f*wire}
Ncaln gp short gn vss nmos_slvt l=20n nfin=40  $ Vgs ~0.3 V with the gates near 0.4 V
Ncalp gp shortb gn vdd pmos_slvt l=20n nfin=40  $ Vsg ~0.4 V

* gate clamps
* With the short on, each open switch's gate is held at vdd. Left on its resistor it would
* follow the line above 300 MHz and carry it across the switch's two overlap capacitances.
Nclampp gserp shortb vdd vdd pmos_lvt l=20n nfin=200  $ about 45 ohm against the 2.3 kohm of 9 fF of overlap at 8 GHz; lvt keeps its leakage off Rgser
Nclampn gsern shortb vdd vdd pmos_lvt l=20n nfin=200  $ about 45 ohm against the 2.3 kohm of 9 fF of overlap at 8 GHz; lvt keeps its leakage off Rgser

* pair and loads
* Each source goes to vss through its own resistor instead of a tail device. On the outer
* levels the low side's source falls by the whole degeneration drop, which a tail device
* could not take at ss.
Ninp outn gp srcp vss nmos_slvt l=20n nfin=780  $ 1 mA at 1.3 uA/fin; more fins raise gm/ID, which adds peaking and straightens the outer level
Ninn outp gn srcn vss nmos_slvt l=20n nfin=780  $ 1 mA at 1.3 uA/fin; more fins raise gm/ID, which adds peaking and straightens the outer level
Rloadp vdd outp {150*rfac}
Rloadn vdd outn {150*rfac}
Rsrcp srcp vss {105*rfac}
Rsrcn srcn vss {105*rfac}
Csrcp srcp vss {0.15f*wire}
Csrcn srcn vss {0.15f*wire}

* peaking
* The caps are NMOS gates held at vdd through 100k. Their gate capacitance falls to 0.83 at ss
* and rises to 1.24 at ff while Rsrc follows rfac, so the zero 1/(2 pi Rsrc Cdeg) holds within
* a few percent where a plain capacitor would move it by rfac x cfac (Design review, RV1).
* Three sections on thermometer ports, each closed by its own PMOS switch with a quarter fin per
* cap fin, so the switch's share of the impedance is the same at every setting.
Ndegp0 srcp capp0 srcp vss nmos_slvt l=20n nfin=3700  $ 0.24 pF; alone it centres the short channel's lock at ss
Ndegn0 srcn capn0 srcn vss nmos_slvt l=20n nfin=3700  $ 0.24 pF; alone it centres the short channel's lock at ss
Ndegp1 srcp capp1 srcp vss nmos_slvt l=20n nfin=3275  $ 6975 fins with the first, which centres the long channel's lock at ss
Ndegn1 srcn capn1 srcn vss nmos_slvt l=20n nfin=3275  $ 6975 fins with the first, which centres the long channel's lock at ss
Ndegp2 srcp capp2 srcp vss nmos_slvt l=20n nfin=2325  $ the last quarter of 0.6 pF keeps high at 6.5 dB at ss
Ndegn2 srcn capn2 srcn vss nmos_slvt l=20n nfin=2325  $ the last quarter of 0.6 pF keeps high at 6.5 dB at ss
Nboost0 capp0 boostb0 capn0 vdd pmos_slvt l=20n nfin=950  $ Vsg = vdd; small on-resistance against the cap at 8 GHz
Nboost1 capp1 boostb1 capn1 vdd pmos_slvt l=20n nfin=845
Nboost2 capp2 boostb2 capn2 vdd pmos_slvt l=20n nfin=600
Rcapp0 capp0 vdd {100k*rfac}
Rcapn0 capn0 vdd {100k*rfac}
Rcapp1 capp1 vdd {100k*rfac}
Rcapn1 capn1 vdd {100k*rfac}
Rcapp2 capp2 vdd {100k*rfac}
Rcapn2 capn2 vdd {100k*rfac}

* switch drivers
Ninvbn0 boostb0 boost0 vss vss nmos_lvt l=20n nfin=4
Ninvbp0 boostb0 boost0 vdd vdd pmos_lvt l=20n nfin=6
Ninvbn1 boostb1 boost1 vss vss nmos_lvt l=20n nfin=4
Ninvbp1 boostb1 boost1 vdd vdd pmos_lvt l=20n nfin=6
Ninvbn2 boostb2 boost2 vss vss nmos_lvt l=20n nfin=4
Ninvbp2 boostb2 boost2 vdd vdd pmos_lvt l=20n nfin=6
Cboostb0 boostb0 vss {0.15f*wire}
Cboostb1 boostb1 vss {0.15f*wire}
Cboostb2 boostb2 vss {0.15f*wire}
Ccapp0 capp0 vss {0.15f*wire}
Ccapn0 capn0 vss {0.15f*wire}
Ccapp1 capp1 vss {0.15f*wire}
Ccapn1 capn1 vss {0.15f*wire}
Ccapp2 capp2 vss {0.15f*wire}
Ccapn2 capn2 vss {0.15f*wire}
.ends rx_ctle
