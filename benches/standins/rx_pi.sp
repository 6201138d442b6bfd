* rx_pi stand-in: ideal rotation of I and Q by the Gray-decoded code
.subckt rx_pi ip in qp qn outp outn g5 g4 g3 g2 g1 g0 ib vsup vss
Rib ib vss 10k
Bpi_b5 b5 vss V = v(g5) > v(vsup)/2 ? 1 : 0
Bpi_b4 b4 vss V = (v(g4) > v(vsup)/2 ? 1 : 0) != v(b5) ? 1 : 0
Bpi_b3 b3 vss V = (v(g3) > v(vsup)/2 ? 1 : 0) != v(b4) ? 1 : 0
Bpi_b2 b2 vss V = (v(g2) > v(vsup)/2 ? 1 : 0) != v(b3) ? 1 : 0
Bpi_b1 b1 vss V = (v(g1) > v(vsup)/2 ? 1 : 0) != v(b2) ? 1 : 0
Bpi_b0 b0 vss V = (v(g0) > v(vsup)/2 ? 1 : 0) != v(b1) ? 1 : 0
Bpi_ph ph vss V = 2*pi*(32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0))/64
Bpi_o o vss V = cos(v(ph))*(v(ip) - v(in)) + sin(v(ph))*(v(qp) - v(qn))
Bpi_p outp vss V = v(vsup) - 0.15 + 0.5*v(o)
Bpi_n outn vss V = v(vsup) - 0.15 - 0.5*v(o)
.ends
