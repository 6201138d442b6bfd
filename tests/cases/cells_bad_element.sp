* a controlled source inside a cell, which the bench does not flatten
.subckt outer in out vdd vss
Eamp out vss in vss 2
.ends outer
