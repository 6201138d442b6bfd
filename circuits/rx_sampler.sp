* rx_sampler: PMOS-input StrongARM latch with an SR latch behind it

.subckt rx_sampler inp inn clk qp qn t3 t2 t1 t0 vdd vss

* clock inverter
Nckp clkb clk vdd vdd pmos_lvt l=20n nfin=4  $ lifts clkb in reset
Nckn clkb clk vss vss nmos_lvt l=20n nfin=6  $ pulls clkb down fast, this edge starts the decision
Cclkb clkb vss {1f*wire}

* input stage
Ntail tail clkb vdd vdd pmos_lvt l=20n nfin=16  $ tail switch, keeps the tail near vdd
Ninp xp inp tail vdd pmos_slvt l=20n nfin=8  $ input pair, lines at 0.25 V give ample overdrive
Ninn xn inn tail vdd pmos_slvt l=20n nfin=8  $ matches Ninp
Ctail tail vss {0.15f*wire}
Cxp xp vss {0.15f*wire}
Cxn xn vss {0.15f*wire}

* regenerative pair
Ncpp on op xp vdd pmos_slvt l=20n nfin=4  $ cross-coupled PMOS, passes the integrated imbalance
Ncpn op on xn vdd pmos_slvt l=20n nfin=4  $ matches Ncpp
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
* Each trim bit switches a small current from the tail into one integrating node while the
* latch evaluates, xp for t3 = 1, which speeds that side and raises the trip point. A current
* against the pair's own gm holds the step over the corners far better than the varactors did,
* whose step followed the pair's overdrive.
* A unit is an slvt device over an rvt one, both 1 fin. One device alone gives about 25 mV a
* step and two rvt or lvt ones too little, so the mixed stack is what sets 7.5 mV. Both halves
* switch, since an slvt half left on gave 12 mV at ff. The node between them floats while
* the bit is clear, so a 1 Gohm leak to the tail lets the operating point converge.
Xsgn t3b t3 vdd vss rx_sampler_inv
Xselp2 selp2 t2 t3b vdd vss rx_sampler_nand2
Xselp1 selp1 t1 t3b vdd vss rx_sampler_nand2
Xselp0 selp0 t0 t3b vdd vss rx_sampler_nand2
Xseln2 seln2 t2 t3 vdd vss rx_sampler_nand2
Xseln1 seln1 t1 t3 vdd vss rx_sampler_nand2
Xseln0 seln0 t0 t3 vdd vss rx_sampler_nand2

* xp side, on while t3 is set
Ntrp2a trp2 seln2 tail vdd pmos_slvt l=20n nfin=4  $ weight 4, four units side by side
Ntrp2b xp seln2 trp2 vdd pmos_rvt l=20n nfin=4  $ weight 4, switched
Ntrp1a trp1 seln1 tail vdd pmos_slvt l=20n nfin=2  $ weight 2
Ntrp1b xp seln1 trp1 vdd pmos_rvt l=20n nfin=2  $ weight 2, switched
Ntrp0a trp0 seln0 tail vdd pmos_slvt l=20n nfin=1  $ unit, slvt fin
Ntrp0b xp seln0 trp0 vdd pmos_rvt l=20n nfin=1  $ unit, switched rvt fin, limits the current

* xn side, on while t3 is clear
Ntrn2a trn2 selp2 tail vdd pmos_slvt l=20n nfin=4  $ matches Ntrp2a
Ntrn2b xn selp2 trn2 vdd pmos_rvt l=20n nfin=4  $ matches Ntrp2b
Ntrn1a trn1 selp1 tail vdd pmos_slvt l=20n nfin=2  $ matches Ntrp1a
Ntrn1b xn selp1 trn1 vdd pmos_rvt l=20n nfin=2  $ matches Ntrp1b
Ntrn0a trn0 selp0 tail vdd pmos_slvt l=20n nfin=1  $ matches Ntrp0a
Ntrn0b xn selp0 trn0 vdd pmos_rvt l=20n nfin=1  $ matches Ntrp0b

Ct3b t3b vss {0.15f*wire}
Cselp2 selp2 vss {0.15f*wire}
Cselp1 selp1 vss {0.15f*wire}
Cselp0 selp0 vss {0.15f*wire}
Cseln2 seln2 vss {0.15f*wire}
Cseln1 seln1 vss {0.15f*wire}
Cseln0 seln0 vss {0.15f*wire}
Ctrp2 trp2 vss {0.15f*wire}
Ctrp1 trp1 vss {0.15f*wire}
Ctrp0 trp0 vss {0.15f*wire}
Ctrn2 trn2 vss {0.15f*wire}
Ctrn1 trn1 vss {0.15f*wire}
Ctrn0 trn0 vss {0.15f*wire}
Rtrp2 trp2 tail 1g  $ leak for the operating point only, under 1 nA
Rtrp1 trp1 tail 1g  $ leak for the operating point only, under 1 nA
Rtrp0 trp0 tail 1g  $ leak for the operating point only, under 1 nA
Rtrn2 trn2 tail 1g  $ leak for the operating point only, under 1 nA
Rtrn1 trn1 tail 1g  $ leak for the operating point only, under 1 nA
Rtrn0 trn0 tail 1g  $ leak for the operating point only, under 1 nA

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
Np out a vdd vdd pmos_lvt l=20n nfin=2  $ static sign of the trim, sized as the NANDs it drives are
Nn out a vss vss nmos_lvt l=20n nfin=2  $ static sign of the trim
.ends rx_sampler_inv


.subckt rx_sampler_nand2 out a b vdd vss
Npa out a vdd vdd pmos_lvt l=20n nfin=1  $ static trim logic
Npb out b vdd vdd pmos_lvt l=20n nfin=1  $ static trim logic
Nna out a mid vss nmos_lvt l=20n nfin=1  $ static trim logic
Nnb mid b vss vss nmos_lvt l=20n nfin=1  $ static trim logic
Cmid mid vss {0.15f*wire}
.ends rx_sampler_nand2
