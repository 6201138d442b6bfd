* 12 mm substrate stripline, 50 ohm a side and uncoupled. The 150 fF receiver pad belongs in the lane deck.

.subckt ch_short ip in op on
Xp1 ip p1 ch_short_section
Xp2 p1 p2 ch_short_section
Xp3 p2 p3 ch_short_section
Xp4 p3 p4 ch_short_section
Xp5 p4 p5 ch_short_section
Xp6 p5 op ch_short_section
Xn1 in n1 ch_short_section
Xn2 n1 n2 ch_short_section
Xn3 n2 n3 ch_short_section
Xn4 n3 n4 ch_short_section
Xn5 n4 n5 ch_short_section
Xn6 n5 on ch_short_section
.ends ch_short

* One sixth of the line. The loss sits in lumps ahead of a lossless T segment,
* which carries the section's L, C and delay because LTRA stalls in transient.
* rac and g8 are the section's skin resistance and dielectric conductance at 8 GHz.
* The branches overlap, and 0.70 and 0.94 scale their sum onto sqrt(f) and f.
.subckt ch_short_section a b
.param rdc=0.117 rac=3.61 g8=0.618m twopi=6.28319

* skin effect, R||L corners 4x apart from 125 MHz to 32 GHz
R0 a s0 {rdc}
Rs1 s0 s1 {0.70*rac/8}
Ls1 s0 s1 {0.70*rac/8/(twopi*125e6)}
Rs2 s1 s2 {0.70*rac/4}
Ls2 s1 s2 {0.70*rac/4/(twopi*500e6)}
Rs3 s2 s3 {0.70*rac/2}
Ls3 s2 s3 {0.70*rac/2/(twopi*2e9)}
Rs4 s3 s4 {0.70*rac}
Ls4 s3 s4 {0.70*rac/(twopi*8e9)}
Rs5 s4 s5 {0.70*rac*2}
Ls5 s4 s5 {0.70*rac*2/(twopi*32e9)}

* dielectric loss, series R-C corners from 1 to 64 GHz
Rd1 s5 d1 {1/(0.94*g8/8)}
Cd1 d1 0 {0.94*g8/8/(twopi*1e9)}
Rd2 s5 d2 {1/(0.94*g8/2)}
Cd2 d2 0 {0.94*g8/2/(twopi*4e9)}
Rd3 s5 d3 {1/(0.94*g8*2)}
Cd3 d3 0 {0.94*g8*2/(twopi*16e9)}
Rd4 s5 d4 {1/(0.94*g8*8)}
Cd4 d4 0 {0.94*g8*8/(twopi*64e9)}

T1 s5 0 b 0 z0=50 td=13p rel=10
.ends ch_short_section
