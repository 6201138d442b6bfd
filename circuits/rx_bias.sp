* rx_bias: mirrors the 50 uA reference into the front-end bias currents
.subckt rx_bias iref ib_cg ib_ctle ib_lvl ib_pi vdd vss

* reference diode and turn-around
Nref iref iref vss vss nmos_lvt l=20n nfin=17  $ 50 uA at 2.9 uA/fin, gm/ID ~18
Nturn pb iref vss vss nmos_lvt l=20n nfin=4  $ 4:17 of the reference, 12 uA with its higher Vds

* PMOS mirror, every leg a stack of two to halve the Vds error of the outputs
Npd1 pbm pb vdd vdd pmos_lvt l=20n nfin=10  $ 1.25 uA/fin, gm/ID ~20, Vsg ~0.3 V
Npd2 pb pb pbm vdd pmos_lvt l=20n nfin=10  $ lower half of the diode stack
Cpb pb vss {0.15f*wire}
Cpbm pbm vss {0.15f*wire}

* outputs, each ending in its block's NMOS diode near 0.25..0.45 V
Npcg1 mcg pb vdd vdd pmos_lvt l=20n nfin=20  $ 25 uA at 1.25 uA/fin
Npcg2 ib_cg pb mcg vdd pmos_lvt l=20n nfin=20  $ stack, vdsat ~0.15 V
Npctle1 mctle pb vdd vdd pmos_lvt l=20n nfin=20  $ 25 uA at 1.25 uA/fin
Npctle2 ib_ctle pb mctle vdd pmos_lvt l=20n nfin=20  $ stack
Nplvl1 mlvl pb vdd vdd pmos_lvt l=20n nfin=80  $ 100 uA for four rx_lvl at 1.25 uA/fin
Nplvl2 ib_lvl pb mlvl vdd pmos_lvt l=20n nfin=80  $ stack
Nppi1 mpi pb vdd vdd pmos_lvt l=20n nfin=20  $ 25 uA at 1.25 uA/fin
Nppi2 ib_pi pb mpi vdd pmos_lvt l=20n nfin=20  $ stack
Cmcg mcg vss {0.15f*wire}
Cmctle mctle vss {0.15f*wire}
Cmlvl mlvl vss {0.15f*wire}
Cmpi mpi vss {0.15f*wire}
.ends rx_bias
