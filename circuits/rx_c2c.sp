* rx_c2c: CML clock to full-swing CMOS clock pair

.subckt rx_c2c_inv a y vdd vss nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin={nfin}  $ sized by the caller
Nn y a vss vss nmos_lvt l=20n nfin={nfin}  $ same fins as the pmos, near-equal drive on ASAP7
.ends rx_c2c_inv

* one side: self-biased inverter behind a coupling capacitor, then gain stages
.subckt rx_c2c_side in y2 y4 vdd vss
Cin in g {40f*cfac}
Rfb g y1 {60k*rfac}
X1 g y1 vdd vss rx_c2c_inv nfin=3  $ sits at its own trip point for the most gain
X2 y1 y2 vdd vss rx_c2c_inv nfin=3
X3 y2 y3 vdd vss rx_c2c_inv nfin=4
X4 y3 y4 vdd vss rx_c2c_inv nfin=8  $ drives the 6-fin output stage
Cg g vss {0.15f*wire}
Cy1 y1 vss {0.15f*wire}
Cy3 y3 vss {0.15f*wire}
.ends rx_c2c_side

.subckt rx_c2c inp inn outp outn vdd vss

* The coupling capacitors block the CML common mode, and each first inverter biases itself
* through its feedback resistor.
Xp inp p2 p4 vdd vss rx_c2c_side
Xn inn n2 n4 vdd vss rx_c2c_side

* pull the two sides into antiphase
Xx2a p2 n2 vdd vss rx_c2c_inv nfin=1  $ weak, corrects skew without latching
Xx2b n2 p2 vdd vss rx_c2c_inv nfin=1

* p4 follows inp through four inversions
Xoutp p4 outn vdd vss rx_c2c_inv nfin=6  $ rx_div clock pins and wire, about 3 fF
Xoutn n4 outp vdd vss rx_c2c_inv nfin=6
Xx4a outp outn vdd vss rx_c2c_inv nfin=2  $ a third of the output drive
Xx4b outn outp vdd vss rx_c2c_inv nfin=2

Cp2 p2 vss {0.15f*wire}
Cn2 n2 vss {0.15f*wire}
Cp4 p4 vss {0.15f*wire}
Cn4 n4 vss {0.15f*wire}
.ends rx_c2c
