* rx_bias stand-in: ideal mirrors
* The supply port is named vsup here, since B-source expressions would take vdd for the corner parameter.
.subckt rx_bias iref ib_cg ib_ctle ib_lvl ib_pi vsup vss
Rref iref vss 8k
Icg vsup ib_cg 25u
Ictle vsup ib_ctle 25u
Ilvl vsup ib_lvl 100u
Ipi vsup ib_pi 25u
.ends
