* rx_ctle: source-degenerated CML equalizer, 0 dB at DC, switched peaking
.subckt rx_ctle inp inn outp outn boost cal ib vdd vss

* tail bias
Nbias ib ib vss vss nmos_lvt l=20n nfin=5  $ 25 uA at 5 uA/fin, gm/ID ~13
Cib ib vss {200f*cfac}

* input short for offset calibration
* The PMOS does most of the work, since the inputs sit near 0.5 V.
Ncaln inp cal inn vss nmos_slvt l=20n nfin=240  $ weak at a 0.5 V common mode, carries more at ff
Ncalp inp calb inn vdd pmos_slvt l=20n nfin=480  $ Vsg ~0.47 V, leaves -15 dB of the line at ss
Ninvn calb cal vss vss nmos_lvt l=20n nfin=4  $ static inverter for the PMOS switch
Ninvp calb cal vdd vdd pmos_lvt l=20n nfin=6  $ static inverter
Ccalb calb vss {0.15f*wire}

* pair, loads and tails
Ninp outn inp srcp vss nmos_slvt l=20n nfin=520  $ 1 mA at 1.9 uA/fin, gm/ID ~18 at ss, gm x drop ~3
Ninn outp inn srcn vss nmos_slvt l=20n nfin=520  $ 1 mA at 1.9 uA/fin, gm/ID ~18 at ss, gm x drop ~3
Rloadp vdd outp {150*rfac}
Rloadn vdd outn {150*rfac}
Ntailp srcp ib vss vss nmos_lvt l=20n nfin=200  $ 1 mA at 5 uA/fin, gm/ID ~13, vdsat ~0.13 V
Ntailn srcn ib vss vss nmos_lvt l=20n nfin=200  $ 1 mA at 5 uA/fin, gm/ID ~13, vdsat ~0.13 V
Csrcp srcp vss {0.15f*wire}
Csrcn srcn vss {0.15f*wire}

* degeneration
* Rdeg sets 0 dB at DC. boost switches the peaking cap in between the sources. The
* switch sits between two caps tied to vss through 100k, so it sees the full supply as Vgs.
Rdeg srcp srcn {210*rfac}
Cdegp srcp capp {1.1p*cfac}
Cdegn srcn capn {1.1p*cfac}
Nboost capp boost capn vss nmos_slvt l=20n nfin=400  $ Vgs = vdd, ~17 ohm on at ss, half the reactance of the series cap at 8 GHz
Rcapp capp vss {100k*rfac}
Rcapn capn vss {100k*rfac}
Ccapp capp vss {0.15f*wire}
Ccapn capn vss {0.15f*wire}
.ends rx_ctle
