* rx_sampler: PMOS-input StrongARM latch with an SR latch behind it

.subckt rx_sampler inp inn clk qp qn t3 t2 t1 t0 vdd vss unitfin=3

* clock inverter
Nckp clkb clk vdd vdd pmos_lvt l=20n nfin=3  $ lifts clkb in reset
Nckn clkb clk vss vss nmos_lvt l=20n nfin=4  $ pulls clkb down fast, this edge starts the decision
Cclkb clkb vss {1f*wire}

* input stage
Ntail tail clkb vdd vdd pmos_lvt l=20n nfin=10  $ tail switch, keeps the tail near vdd
Ninp xp inp tail vdd pmos_lvt l=20n nfin=6  $ input pair, lines at 0.25 V give ample overdrive
Ninn xn inn tail vdd pmos_lvt l=20n nfin=6  $ matches Ninp
Ctail tail vss {0.15f*wire}
Cxp xp vss {0.15f*wire}
Cxn xn vss {0.15f*wire}

* regenerative pair
Ncpp on op xp vdd pmos_lvt l=20n nfin=4  $ cross-coupled PMOS, passes the integrated imbalance
Ncpn op on xn vdd pmos_lvt l=20n nfin=4  $ matches Ncpp
Ncnp on op vss vss nmos_lvt l=20n nfin=3  $ cross-coupled NMOS, completes regeneration
Ncnn op on vss vss nmos_lvt l=20n nfin=3  $ matches Ncnp
Con on vss {0.15f*wire}
Cop op vss {0.15f*wire}

* reset while clk is low
Nrxp xp clkb vss vss nmos_lvt l=20n nfin=1  $ empties xp in reset
Nrxn xn clkb vss vss nmos_lvt l=20n nfin=1  $ empties xn in reset
Nrop op clkb vss vss nmos_lvt l=20n nfin=1  $ empties op in reset
Nron on clkb vss vss nmos_lvt l=20n nfin=1  $ empties on in reset

* output stage
* Each output is driven up from the inverted StrongARM output of its own side and down from
* the other side directly. The keepers hold it during reset and let go as a decision arrives.
Nopbp opb op vdd vdd pmos_lvt l=20n nfin=1  $ small inverter, a light load on op
Nopbn opb op vss vss nmos_lvt l=20n nfin=2  $ strong pull-down so opb falls early
Nonbp onb on vdd vdd pmos_lvt l=20n nfin=1  $ matches Nopbp
Nonbn onb on vss vss nmos_lvt l=20n nfin=2  $ matches Nopbn
Copb opb vss {0.15f*wire}
Conb onb vss {0.15f*wire}
Xholdp qp opb on qn vdd vss rx_sampler_hold
Xholdn qn onb op qp vdd vss rx_sampler_hold

* offset trim
* PMOS varactors on the integrating nodes, in inversion while their node is still low,
* which is when the decision forms. A raised control turns one on and slows its side,
* so t3 = 1 loads xn and raises the trip point.
Xinv3 t3b t3 vdd vss rx_sampler_inv
Xinv2 t2b t2 vdd vss rx_sampler_inv
Xinv1 t1b t1 vdd vss rx_sampler_inv
Xinv0 t0b t0 vdd vss rx_sampler_inv
Xselp2 ctlp2 t2b t3 vdd vss rx_sampler_nor2
Xselp1 ctlp1 t1b t3 vdd vss rx_sampler_nor2
Xselp0 ctlp0 t0b t3 vdd vss rx_sampler_nor2
Xseln2 ctln2 t2b t3b vdd vss rx_sampler_nor2
Xseln1 ctln1 t1b t3b vdd vss rx_sampler_nor2
Xseln0 ctln0 t0b t3b vdd vss rx_sampler_nor2
Nvarp2 ctlp2 xp ctlp2 ctlp2 pmos_lvt l=20n nfin={4*unitfin}  $ trim weight 4
Nvarp1 ctlp1 xp ctlp1 ctlp1 pmos_lvt l=20n nfin={2*unitfin}  $ trim weight 2
Nvarp0 ctlp0 xp ctlp0 ctlp0 pmos_lvt l=20n nfin={unitfin}  $ trim weight 1
Nvarn2 ctln2 xn ctln2 ctln2 pmos_lvt l=20n nfin={4*unitfin}  $ trim weight 4
Nvarn1 ctln1 xn ctln1 ctln1 pmos_lvt l=20n nfin={2*unitfin}  $ trim weight 2
Nvarn0 ctln0 xn ctln0 ctln0 pmos_lvt l=20n nfin={unitfin}  $ trim weight 1
Ct3b t3b vss {0.15f*wire}
Ct2b t2b vss {0.15f*wire}
Ct1b t1b vss {0.15f*wire}
Ct0b t0b vss {0.15f*wire}
Cctlp2 ctlp2 vss {0.15f*wire}
Cctlp1 ctlp1 vss {0.15f*wire}
Cctlp0 ctlp0 vss {0.15f*wire}
Cctln2 ctln2 vss {0.15f*wire}
Cctln1 ctln1 vss {0.15f*wire}
Cctln0 ctln0 vss {0.15f*wire}

.ends rx_sampler

.subckt rx_sampler_hold out up down other vdd vss
Nup out up vdd vdd pmos_lvt l=20n nfin=4  $ drives the decoder gate and 1 fF of wire
Ndown out down vss vss nmos_lvt l=20n nfin=3  $ drives the same load down
Nkp1 keepp down vdd vdd pmos_lvt l=20n nfin=1  $ keeper release, at the rail so its gate load does not depend on the held state
Nkp2 out other keepp vdd pmos_lvt l=20n nfin=1  $ keeper, weak against the drivers
Nkn1 keepn up vss vss nmos_lvt l=20n nfin=1  $ keeper release, at the rail for the same reason
Nkn2 out other keepn vss nmos_lvt l=20n nfin=1  $ keeper, weak against the drivers
Ckeepp keepp vss {0.15f*wire}
Ckeepn keepn vss {0.15f*wire}
.ends rx_sampler_hold

.subckt rx_sampler_inv out a vdd vss
Np out a vdd vdd pmos_lvt l=20n nfin=1  $ static trim logic
Nn out a vss vss nmos_lvt l=20n nfin=1  $ static trim logic
.ends rx_sampler_inv

.subckt rx_sampler_nor2 out a b vdd vss
Npa mid a vdd vdd pmos_lvt l=20n nfin=1  $ static trim logic
Npb out b mid vdd pmos_lvt l=20n nfin=1  $ static trim logic
Nna out a vss vss nmos_lvt l=20n nfin=1  $ static trim logic
Nnb out b vss vss nmos_lvt l=20n nfin=1  $ static trim logic
Cmid mid vss {0.15f*wire}
.ends rx_sampler_nor2
