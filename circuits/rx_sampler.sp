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
* PMOS varactors on the integrating nodes, in inversion while their node is still low,
* which is when the decision forms. A raised control turns one on and slows its side.
* Every bit keeps the same total on xp and xn: its full weight goes to one side when the
* bit is set (xn for t3 = 1, which raises the trip point), and half of it to each side
* when it is clear. The load on the pair never changes, so code 0 stays centred and the
* steps stay close to even.
* The varactors are rvt, whose shorter on-window gives a smaller step than lvt, and a fixed
* pair of 4 fins dilutes the rest, so one step is 7.5 mV at tt. The step follows the input
* pair's overdrive, about 7.2 mV at ss and 9.3 mV at ff.
* Varactor bulk goes to its control. Like every gate here, their internal nodes have no DC
* path from the zero initial guess, so the operating point needs gmin stepping.
Xsgn t3b t3 vdd vss rx_sampler_inv
Xclr2 ctlh2 t2 vdd vss rx_sampler_inv
Xclr1 ctlh1 t1 vdd vss rx_sampler_inv
Xclr0 ctlh0 t0 vdd vss rx_sampler_inv
Xselp2 selp2 t2 t3b vdd vss rx_sampler_nand2
Xselp1 selp1 t1 t3b vdd vss rx_sampler_nand2
Xselp0 selp0 t0 t3b vdd vss rx_sampler_nand2
Xseln2 seln2 t2 t3 vdd vss rx_sampler_nand2
Xseln1 seln1 t1 t3 vdd vss rx_sampler_nand2
Xseln0 seln0 t0 t3 vdd vss rx_sampler_nand2
Xdrvp2 ctlp2 selp2 vdd vss rx_sampler_inv
Xdrvp1 ctlp1 selp1 vdd vss rx_sampler_inv
Xdrvp0 ctlp0 selp0 vdd vss rx_sampler_inv
Xdrvn2 ctln2 seln2 vdd vss rx_sampler_inv
Xdrvn1 ctln1 seln1 vdd vss rx_sampler_inv
Xdrvn0 ctln0 seln0 vdd vss rx_sampler_inv
Nvarp2 ctlp2 xp ctlp2 ctlp2 pmos_rvt l=20n nfin=16  $ weight 4, xp side
Nvarp1 ctlp1 xp ctlp1 ctlp1 pmos_rvt l=20n nfin=8  $ weight 2, xp side
Nvarp0 ctlp0 xp ctlp0 ctlp0 pmos_rvt l=20n nfin=4  $ weight 1, xp side
Nvarn2 ctln2 xn ctln2 ctln2 pmos_rvt l=20n nfin=16  $ weight 4, xn side
Nvarn1 ctln1 xn ctln1 ctln1 pmos_rvt l=20n nfin=8  $ weight 2, xn side
Nvarn0 ctln0 xn ctln0 ctln0 pmos_rvt l=20n nfin=4  $ weight 1, xn side
Nvarhp2 ctlh2 xp ctlh2 ctlh2 pmos_rvt l=20n nfin=8  $ half of weight 4 while t2 is clear
Nvarhp1 ctlh1 xp ctlh1 ctlh1 pmos_rvt l=20n nfin=4  $ half of weight 2 while t1 is clear
Nvarhp0 ctlh0 xp ctlh0 ctlh0 pmos_rvt l=20n nfin=2  $ half of weight 1 while t0 is clear
Nvarhn2 ctlh2 xn ctlh2 ctlh2 pmos_rvt l=20n nfin=8  $ half of weight 4 while t2 is clear
Nvarhn1 ctlh1 xn ctlh1 ctlh1 pmos_rvt l=20n nfin=4  $ half of weight 2 while t1 is clear
Nvarhn0 ctlh0 xn ctlh0 ctlh0 pmos_rvt l=20n nfin=2  $ half of weight 1 while t0 is clear
Nfixp vdd xp vdd vdd pmos_rvt l=20n nfin=4  $ fixed share of the integrating load, sets the step with the weights
Nfixn vdd xn vdd vdd pmos_rvt l=20n nfin=4  $ matches Nfixp
Ct3b t3b vss {0.15f*wire}
Cselp2 selp2 vss {0.15f*wire}
Cselp1 selp1 vss {0.15f*wire}
Cselp0 selp0 vss {0.15f*wire}
Cseln2 seln2 vss {0.15f*wire}
Cseln1 seln1 vss {0.15f*wire}
Cseln0 seln0 vss {0.15f*wire}
Cctlp2 ctlp2 vss {0.15f*wire}
Cctlp1 ctlp1 vss {0.15f*wire}
Cctlp0 ctlp0 vss {0.15f*wire}
Cctln2 ctln2 vss {0.15f*wire}
Cctln1 ctln1 vss {0.15f*wire}
Cctln0 ctln0 vss {0.15f*wire}
Cctlh2 ctlh2 vss {0.15f*wire}
Cctlh1 ctlh1 vss {0.15f*wire}
Cctlh0 ctlh0 vss {0.15f*wire}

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
Np out a vdd vdd pmos_lvt l=20n nfin=2  $ holds a varactor control against kickback from xp and xn
Nn out a vss vss nmos_lvt l=20n nfin=2  $ holds a varactor control against kickback from xp and xn
.ends rx_sampler_inv


.subckt rx_sampler_nand2 out a b vdd vss
Npa out a vdd vdd pmos_lvt l=20n nfin=1  $ static trim logic
Npb out b vdd vdd pmos_lvt l=20n nfin=1  $ static trim logic
Nna out a mid vss nmos_lvt l=20n nfin=1  $ static trim logic
Nnb mid b vss vss nmos_lvt l=20n nfin=1  $ static trim logic
Cmid mid vss {0.15f*wire}
.ends rx_sampler_nand2
