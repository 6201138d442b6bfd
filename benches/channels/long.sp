* 40 mm substrate route with ball and via transitions, 50 ohm a side and uncoupled. The 150 fF receiver pad belongs in the lane deck.

.subckt ch_long ip in op on
Xpball ip p0 ch_long_transition
Xp1 p0 p1 ch_long_section
Xp2 p1 p2 ch_long_section
Xp3 p2 p3 ch_long_section
Xp4 p3 p4 ch_long_section
Xp5 p4 p5 ch_long_section
Xp6 p5 p6 ch_long_section
Xp7 p6 p7 ch_long_section
Xp8 p7 p8 ch_long_section
Xp9 p8 p9 ch_long_section
Xp10 p9 p10 ch_long_section
Xp11 p10 p11 ch_long_section
Xp12 p11 p12 ch_long_section
Xp13 p12 p13 ch_long_section
Xp14 p13 p14 ch_long_section
Xp15 p14 p15 ch_long_section
Xp16 p15 p16 ch_long_section
Xpvia p16 op ch_long_transition
Xnball in n0 ch_long_transition
Xn1 n0 n1 ch_long_section
Xn2 n1 n2 ch_long_section
Xn3 n2 n3 ch_long_section
Xn4 n3 n4 ch_long_section
Xn5 n4 n5 ch_long_section
Xn6 n5 n6 ch_long_section
Xn7 n6 n7 ch_long_section
Xn8 n7 n8 ch_long_section
Xn9 n8 n9 ch_long_section
Xn10 n9 n10 ch_long_section
Xn11 n10 n11 ch_long_section
Xn12 n11 n12 ch_long_section
Xn13 n12 n13 ch_long_section
Xn14 n13 n14 ch_long_section
Xn15 n14 n15 ch_long_section
Xn16 n15 n16 ch_long_section
Xnvia n16 on ch_long_transition
.ends ch_long

* ball or via with its pad, slightly capacitive
.subckt ch_long_transition a b
C1 a 0 60f
L1 a b 0.3n
C2 b 0 60f
.ends ch_long_transition

* One sixteenth of the route. The loss sits in lumps ahead of a lossless T segment,
* which carries the section's L, C and delay because LTRA stalls in transient.
* rac and g8 are the section's skin resistance and dielectric conductance at 8 GHz.
* The branches overlap, and 0.70 and 0.94 scale their sum onto sqrt(f) and f.
.subckt ch_long_section a b
.param rdc=0.144 rac=3.73 g8=0.638m twopi=6.28319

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

T1 s5 0 b 0 z0=50 td=16.25p rel=10
.ends ch_long_section
