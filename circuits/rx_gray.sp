* rx_gray: thermometer to Gray, msb = m, lsb = l and not h
.subckt rx_gray h m l msb lsb vdd vss

* msb path, two inverters to match the lsb path
Nmbp mb m vdd vdd pmos_lvt l=20n nfin=2      $ small first stage, SR latch drives it
Nmbn mb m vss vss nmos_lvt l=20n nfin=2      $ matches the pmos
Nmsp msb mb vdd vdd pmos_lvt l=20n nfin=3    $ drives 1 fF plus one flop input in about 10 ps
Nmsn msb mb vss vss nmos_lvt l=20n nfin=3    $ matches the pmos

* lsb = nor(not l, h)
Nlbp lb l vdd vdd pmos_lvt l=20n nfin=2      $ small first stage
Nlbn lb l vss vss nmos_lvt l=20n nfin=2      $ matches the pmos
Nnhp lsbp h vdd vdd pmos_lvt l=20n nfin=5    $ two pmos in series, about twice the inverter pmos
Nnlp lsb lb lsbp vdd pmos_lvt l=20n nfin=5   $ series with the h pmos
Nnhn lsb h vss vss nmos_lvt l=20n nfin=3     $ single pull-down, same drive as the msb inverter
Nnln lsb lb vss vss nmos_lvt l=20n nfin=3    $ single pull-down

Cmb mb vss {0.15f*wire}
Clb lb vss {0.15f*wire}
Clsbp lsbp vss {0.15f*wire}
.ends rx_gray
