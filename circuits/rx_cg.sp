* rx_cg: common-gate line termination, current in, voltage out
.subckt rx_cg inp inn outp outn ib vdd vss

* tail bias
Nbias ib ib vss vss nmos_lvt l=20n nfin=10  $ 25 uA at 2.5 uA/fin, gm/ID ~19, Vgs ~0.3 V
Cib ib vss {500f*cfac}

* gate boost
* Each side regulates its own source. Naux senses it and drives the gate of the common-gate
* device, so the source sits at Naux's Vgs (0.20 to 0.23 V over the corners) and its impedance
* drops to about 1/(5 gm). Rin is then mostly Rs, which spreads with rfac only, where the peak gm
* of the common-gate device alone spreads 1.9x between ss and ff.
Rauxp vdd vgp {5k*rfac}
Rauxn vdd vgn {5k*rfac}
Nauxp vgp sp vss vss nmos_slvt l=20n nfin=20  $ 43 uA at 2.1 uA/fin, gm ~0.9 mS, loop gain ~4.6 on Raux
Nauxn vgn sn vss vss nmos_slvt l=20n nfin=20  $ 43 uA at 2.1 uA/fin, gm ~0.9 mS, loop gain ~4.6 on Raux
Cvgp vgp vss {0.15f*wire}
Cvgn vgn vss {0.15f*wire}

* series termination
* The bypass across Rs takes over above about 4 GHz, where the boost loop runs out of gain.
* Without it the input climbs toward Rs + 1/gm at 8 GHz and the CTLE's high-boost peaking at
* ss falls to 3.5 dB. It is two NMOS gates in series, held at vdd through 100k, because their
* capacitance falls at ss as Rs rises, so the bypass zero holds where a plain capacitor moved
* it by rfac x cfac (Design review, RV1).
Rsp inp sp {43*rfac}
Rsn inn sn {43*rfac}
Nbpap inp gbpp inp vss nmos_slvt l=20n nfin=32000  $ 2 pF at Vgs 0.45 V, half of the series pair
Nbpbp sp gbpp sp vss nmos_slvt l=20n nfin=32000  $ 2 pF, the other half
Nbpan inn gbpn inn vss nmos_slvt l=20n nfin=32000  $ 2 pF at Vgs 0.45 V, half of the series pair
Nbpbn sn gbpn sn vss nmos_slvt l=20n nfin=32000  $ 2 pF, the other half
Rgbpp vdd gbpp {100k*rfac}
Rgbpn vdd gbpn {100k*rfac}
Cgbpp gbpp vss {0.15f*wire}
Cgbpn gbpn vss {0.15f*wire}

* signal path
Ncgp outp vgp sp vss nmos_slvt l=20n nfin=800  $ 3.4 mA at 4.2 uA/fin, gm ~52 mS, vdsat ~0.11 V; more fins load the output and the loop
Ncgn outn vgn sn vss nmos_slvt l=20n nfin=800  $ 3.4 mA at 4.2 uA/fin, gm ~52 mS, vdsat ~0.11 V; more fins load the output and the loop
Ntailp sp ib vss vss nmos_lvt l=20n nfin=1400  $ 3.4 mA at 2.4 uA/fin, 140x Nbias, vdsat ~0.1 V
Ntailn sn ib vss vss nmos_lvt l=20n nfin=1400  $ 3.4 mA at 2.4 uA/fin, 140x Nbias, vdsat ~0.1 V
Rloadp vdd outp {50*rfac}
Rloadn vdd outn {50*rfac}
Csp sp vss {0.15f*wire}
Csn sn vss {0.15f*wire}
.ends rx_cg
