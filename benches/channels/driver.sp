* PAM4 bench driver: V(sym, vss) is the symbol (-3, -1, +1 or +3 V), outp/outn go to the channel
* AC coupled after the pads with 10 nF a side, so the receiver's input stage sets the line DC

.subckt tx_driver outp outn sym vdd vss

* steered tail of 12I (9 mA), 1.5 mA per symbol unit
Ip padp vss dc 4.5m
Gp padp vss sym vss -1.5m
In padn vss dc 4.5m
Gn padn vss sym vss 1.5m

* back termination and pad
Rp vdd padp 50
Rn vdd padn 50
Cp padp vss 150f
Cn padn vss 150f

* AC coupling
* Start the symbol PWL at 0 V. The coupling caps charge to the t = 0 level and,
* with a 1 us time constant, hold that offset through the whole run.
Cacp padp outp 10n
Cacn padn outn 10n

.ends tx_driver
