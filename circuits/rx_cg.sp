* rx_cg: common-gate line termination, current in, voltage out
.subckt rx_cg inp inn outp outn ib vdd vss

* tail bias
Nbias ib ib vss vss nmos_lvt l=20n nfin=10  $ 25 uA at 2.5 uA/fin, gm/ID ~19, Vgs ~0.3 V
Cib ib vss {500f*cfac}

* gate bias
* A 1:120 replica of one side. Nhold pulls vg down until the replica input sits at
* its own Vgs (about 0.25 V). At ss vg runs up close to vdd and the input settles lower.
Nrtail vr ib vss vss nmos_lvt l=20n nfin=12  $ 30 uA, the density of the tails
Nrcg vdd vg vr vss nmos_slvt l=20n nfin=2  $ 15 uA/fin, the density of Ncgp and Ncgn
Nhold vg vr vss vss nmos_lvt l=20n nfin=10  $ 0.7..3.4 uA/fin, Vgs 0.22..0.30 V over the corners
Rtop vdd vg {3.2k*rfac}
Cvg vg vss {1p*cfac}
Cvr vr vss {0.15f*wire}

* signal path
Ncgp outp vg inp vss nmos_slvt l=20n nfin=240  $ 14.6 uA/fin near the gm peak, gm/ID ~6.4, gm ~22 mS
Ncgn outn vg inn vss nmos_slvt l=20n nfin=240  $ 14.6 uA/fin near the gm peak, gm/ID ~6.4, gm ~22 mS
Ntailp inp ib vss vss nmos_lvt l=20n nfin=1400  $ 3.5 mA at 2.5 uA/fin, gm/ID ~19, vdsat ~0.1 V
Ntailn inn ib vss vss nmos_lvt l=20n nfin=1400  $ 3.5 mA at 2.5 uA/fin, gm/ID ~19, vdsat ~0.1 V
Rloadp vdd outp {50*rfac}
Rloadn vdd outn {50*rfac}
.ends rx_cg
