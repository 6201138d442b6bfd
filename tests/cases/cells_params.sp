* netlist with subcircuit parameters for the flattening tests
.subckt gate a y vdd vss nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin={2*nfin}
Nn y a vss vss nmos_lvt l=20n nfin={nfin}
.ends gate

.subckt pair a y vdd vss size=2
Xone a mid vdd vss gate nfin={size}
Xtwo mid y vdd vss gate
.ends pair
