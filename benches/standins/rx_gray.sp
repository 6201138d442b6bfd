* rx_gray stand-in
.subckt rx_gray h m l msb lsb vsup vss
Bgray_m msb vss V = v(vsup)*(0.5 + 0.5*tanh(40*(v(m) - v(vsup)/2)))
Bgray_l lsb vss V = v(vsup)*(0.5 + 0.5*tanh(40*(v(l) - v(vsup)/2)))*(0.5 - 0.5*tanh(40*(v(h) - v(vsup)/2)))
.ends
