* rx_div: 8 GHz differential clock to four 4 GHz phases and a 2 GHz clock

* TSPC latch, transparent while ck is high, q follows d
.subckt rx_div_latch d ck q vdd vss
Npd x d vdd vdd pmos_lvt l=20n nfin=4  $ raises x while ck is low, a half period to do it
Nck x ck m vss nmos_lvt l=20n nfin=6  $ stacked discharge of x sets the rising delay of q
Nnd m d vss vss nmos_lvt l=20n nfin=6  $ same as Nck
Npq q x vdd vdd pmos_lvt l=20n nfin=6  $ drives about 1 fF of next latch, tap and buffer
Nckq q ck n vss nmos_lvt l=20n nfin=4  $ q falls in one step but rises in two, so kept weak for 50 % duty
Nnq n x vss vss nmos_lvt l=20n nfin=4  $ same as Nckq
Cx x vss {0.15f*wire}
Cm m vss {0.15f*wire}
Cn n vss {0.15f*wire}
.ends rx_div_latch

.subckt rx_div_inv a y vdd vss nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin={nfin}  $ sized by the caller
Nn y a vss vss nmos_lvt l=20n nfin={nfin}  $ same fins as the pmos, near-equal drive on ASAP7
.ends rx_div_inv

.subckt rx_div ckp ckn ck0 ck90 ck180 ck270 ck2g ck2gb vdd vss

* clock branches
Cckp ckp vss {1f*wire}
Cckn ckn vss {1f*wire}

* divide-by-two loop
* Only A and B form the loop, with one inversion, so every start state toggles. A four-latch
* ring would have start states that never toggle, and there is no reset.
* ck0 = a, ck90 = b, ck180 = c = not a, ck270 = d = not b
Xa bbar ckp a vdd vss rx_div_latch
Xb a ckn b vdd vss rx_div_latch
Xfb b bbar vdd vss rx_div_inv nfin=2

* followers for the other two phases
Xc b ckp c vdd vss rx_div_latch
Xd c ckn d vdd vss rx_div_latch

* every latch output sees the same load
Xtapa a tapa vdd vss rx_div_inv nfin=2
Xtapc c tapc vdd vss rx_div_inv nfin=2
Xdummyd d dummy1 vdd vss rx_div_inv nfin=2
Xdummyn d dummy2 vdd vss rx_div_inv nfin=5

* phase buffers
Xbufa1 a ab vdd vss rx_div_inv nfin=4
Xbufa2 ab ck0 vdd vss rx_div_inv nfin=12
Xbufb1 b bb vdd vss rx_div_inv nfin=4
Xbufb2 bb ck90 vdd vss rx_div_inv nfin=12
Xbufc1 c cb vdd vss rx_div_inv nfin=4
Xbufc2 cb ck180 vdd vss rx_div_inv nfin=12
Xbufd1 d db vdd vss rx_div_inv nfin=4
Xbufd2 db ck270 vdd vss rx_div_inv nfin=12

* Phase loads. rx_demux takes more clock pins on ck0 than on ck180 and ck90, and none on ck270,
* so the lighter phases carry gate capacitance up to ck0's load; unequal loads cost about 0.8 ps
* a femtofarad of skew at tt.
Ndp90 vdd ck90 vdd vdd pmos_lvt l=20n nfin=24
Ndn90 vss ck90 vss vss nmos_lvt l=20n nfin=24
Ndp180 vdd ck180 vdd vdd pmos_lvt l=20n nfin=16
Ndn180 vss ck180 vss vss nmos_lvt l=20n nfin=16
Ndp270 vdd ck270 vdd vdd pmos_lvt l=20n nfin=42
Ndn270 vss ck270 vss vss nmos_lvt l=20n nfin=42

* 2 GHz divider on the 4 GHz phases
* tapa is high while ck0 is low, tapc while ck0 is high, so ck2g moves just after ck0 rises.
Xm q2bar tapa m2 vdd vss rx_div_latch
Xs m2 tapc q2 vdd vss rx_div_latch
Xfb2 q2 q2bar vdd vss rx_div_inv nfin=2

* ck2gb comes from a twin slave on the inverted master, so both outputs switch on the same edge
Xm2bar m2 m2bar vdd vss rx_div_inv nfin=2
Xsb m2bar tapc q2b vdd vss rx_div_latch
Xbufg1 q2 gb vdd vss rx_div_inv nfin=3
Xbufg2 gb ck2g vdd vss rx_div_inv nfin=8
Xbufgb1 q2b gbb vdd vss rx_div_inv nfin=3
Xbufgb2 gbb ck2gb vdd vss rx_div_inv nfin=8

* local wires
Ca a vss {0.15f*wire}
Cb b vss {0.15f*wire}
Cc c vss {0.15f*wire}
Cd d vss {0.15f*wire}
Cbbar bbar vss {0.15f*wire}
Ctapa tapa vss {0.15f*wire}
Ctapc tapc vss {0.15f*wire}
Cdummy1 dummy1 vss {0.15f*wire}
Cdummy2 dummy2 vss {0.15f*wire}
Cab ab vss {0.15f*wire}
Cbb bb vss {0.15f*wire}
Ccb cb vss {0.15f*wire}
Cdb db vss {0.15f*wire}
Cm2 m2 vss {0.15f*wire}
Cq2 q2 vss {0.15f*wire}
Cq2bar q2bar vss {0.15f*wire}
Cgb gb vss {0.15f*wire}
Cm2bar m2bar vss {0.15f*wire}
Cq2b q2b vss {0.15f*wire}
Cgbb gbb vss {0.15f*wire}
.ends rx_div
