* rx_cg stand-in: 50 ohm to 0.25 V, unity current-to-voltage gain
.subckt rx_cg inp inn outp outn ib vsup vss
Rib ib vss 10k
Vsp inp xp 0
Vsn inn xn 0
Rtp xp cm 50
Rtn xn cm 50
Vcm cm vss 0.25
Bcg_p outp vss V = v(vsup) - 0.175 + 50*i(Vsp)
Bcg_n outn vss V = v(vsup) - 0.175 + 50*i(Vsn)
.ends
