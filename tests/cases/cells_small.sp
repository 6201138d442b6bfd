* two-level netlist for the flattening tests
.subckt inner a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2  $ pull-up
Nn y a vss vss nmos_lvt l=20n nfin=2
Cy y vss {0.15f*wire}
.ends inner

.subckt outer in out vdd vss
Xfirst in mid vdd vss inner
Xsecond mid out vdd vss inner
Rload out
+ vss {1k*rfac}
.ends outer
