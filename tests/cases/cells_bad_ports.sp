* an instance with one port too few
.subckt inner a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends inner

.subckt outer in out vdd vss
Xfirst in out vdd inner
.ends outer
