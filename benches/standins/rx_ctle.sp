* rx_ctle stand-in: one zero and two poles, 0 dB at DC
.subckt rx_ctle inp inn outp outn boost2 boost1 boost0 cal ib vsup vss
Rib ib vss 10k
Bctle_in x vss V = (v(cal) > 0.35 ? 0 : v(inp) - v(inn))
* zero near 2.5 GHz at high boost, out of band at low, the two between in thirds
R1 x y 1k
C1 x y 64f
R2 y vss 500
Bctle_s sections vss V = (v(boost0) > 0.35 ? 1 : 0) + (v(boost1) > 0.35 ? 1 : 0) + (v(boost2) > 0.35 ? 1 : 0)
Bctle_y z vss V = ((3 - v(sections))*v(x) + 3*v(sections)*v(y))/3
Rp1 z p1 100
Cp1 p1 vss 80f
Bctle_out o vss V = v(p1)
Rp2 o p2 100
Cp2 p2 vss 80f
Bctle_p outp vss V = 0.55 + 0.5*v(p2)
Bctle_n outn vss V = 0.55 - 0.5*v(p2)
.ends
