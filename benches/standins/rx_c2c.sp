* rx_c2c stand-in: hard limiter
.subckt rx_c2c inp inn outp outn vsup vss
Bc2c_p xp vss V = v(vsup)*(0.5 + 0.5*tanh(40*(v(inp) - v(inn))))
Bc2c_n xn vss V = v(vsup)*(0.5 - 0.5*tanh(40*(v(inp) - v(inn))))
Rp xp outp 100
Cp outp vss 20f
Rn xn outn 100
Cn outn vss 20f
.ends
