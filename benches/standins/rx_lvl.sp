* rx_lvl stand-in: gain 0.8, threshold from the sign-magnitude code, 4 mV a step
.subckt rx_lvl inp inn outp outn d6 d5 d4 d3 d2 d1 d0 ck ib vsup vss
Rib ib vss 10k
Blvl_code code vss V = (v(d6) > v(vsup)/2 ? 1 : -1) * 4m * ((v(d5) > v(vsup)/2 ? 32 : 0)
+ + (v(d4) > v(vsup)/2 ? 16 : 0) + (v(d3) > v(vsup)/2 ? 8 : 0) + (v(d2) > v(vsup)/2 ? 4 : 0)
+ + (v(d1) > v(vsup)/2 ? 2 : 0) + (v(d0) > v(vsup)/2 ? 1 : 0))
Blvl_d d vss V = 0.8*(v(inp) - v(inn)) - v(code)
Rf d f 100
Cf f vss 50f
Blvl_p outp vss V = 0.25 + 0.5*v(f)
Blvl_n outn vss V = 0.25 - 0.5*v(f)
.ends
