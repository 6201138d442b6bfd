* rx_ctle: source-degenerated CML equalizer, 0 dB at DC, switched peaking
.subckt rx_ctle inp inn outp outn boost cal ib vdd vss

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
Ccp inp gp {2p*cfac}
Ccn inn gn {2p*cfac}
Rbp ib gp {100k*rfac}
Rbn ib gn {100k*rfac}
Cgp gp vss {0.15f*wire}
Cgn gn vss {0.15f*wire}

* input short for offset calibration
* Behind the coupling caps the short works against 4 kohm at 20 MHz, so small switches do.
Ncaln gp cal gn vss nmos_slvt l=20n nfin=40  $ Vgs ~0.3 V with the gates near 0.4 V
Ncalp gp calb gn vdd pmos_slvt l=20n nfin=40  $ Vsg ~0.4 V
Ninvn calb cal vss vss nmos_lvt l=20n nfin=4  $ static inverter for the PMOS switch
Ninvp calb cal vdd vdd pmos_lvt l=20n nfin=6  $ static inverter
Ccalb calb vss {0.15f*wire}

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
Ndegp srcp capp srcp vss nmos_slvt l=20n nfin=9300  $ about 0.6 pF at Vgs 0.55 V; 0.75 pF overboosts the 3 to 5 GHz band at ss
Ndegn srcn capn srcn vss nmos_slvt l=20n nfin=9300  $ about 0.6 pF at Vgs 0.55 V; 0.75 pF overboosts the 3 to 5 GHz band at ss
Nboost capp boostb capn vdd pmos_slvt l=20n nfin=2400  $ Vsg = vdd; when on, its drain caps sit at the differential midpoint
Rcapp capp vdd {100k*rfac}
Rcapn capn vdd {100k*rfac}
Ninvbn boostb boost vss vss nmos_lvt l=20n nfin=4  $ static inverter for the boost switch
Ninvbp boostb boost vdd vdd pmos_lvt l=20n nfin=6  $ static inverter
Cboostb boostb vss {0.15f*wire}
Ccapp capp vss {0.15f*wire}
Ccapn capn vss {0.15f*wire}
.ends rx_ctle
