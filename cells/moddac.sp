.subckt moddac bit bitb vref d1p d1n d2p d2n d3p d3n pd pdb vdd vss

* LEG DRIVERS
* Each driver runs from vref, so its PMOS gate at vdd is above its source
* and stays off. vdd, pd and pdb are not used. The legs keep the complementary
* state of bit and bitb in power-down and draw nothing once vref is off.
XD1PP a1p bitb vref vref sg13_lv_pmos w=8u l=0.13u        ; 320 Ohm, 0.3% of Rdac1
XD1PN a1p bitb vss vss sg13_lv_nmos w=2u l=0.13u          ; 350 Ohm
XD1NP a1n bit vref vref sg13_lv_pmos w=8u l=0.13u
XD1NN a1n bit vss vss sg13_lv_nmos w=2u l=0.13u
XD2PP a2p bitb vref vref sg13_lv_pmos w=4u l=0.13u        ; 640 Ohm, 0.3% of Rdac2
XD2PN a2p bitb vss vss sg13_lv_nmos w=1u l=0.13u          ; 700 Ohm
XD2NP a2n bit vref vref sg13_lv_pmos w=4u l=0.13u
XD2NN a2n bit vss vss sg13_lv_nmos w=1u l=0.13u
XD3PP a3p bitb vref vref sg13_lv_pmos w=4u l=0.13u        ; direct path to the comparator, as Rdac2
XD3PN a3p bitb vss vss sg13_lv_nmos w=1u l=0.13u
XD3NP a3n bit vref vref sg13_lv_pmos w=4u l=0.13u
XD3NN a3n bit vss vss sg13_lv_nmos w=1u l=0.13u
XCW1 a1p vss cparasitic c=2f
XCW2 a1n vss cparasitic c=2f
XCW3 a2p vss cparasitic c=2f
XCW4 a2n vss cparasitic c=2f
XCW5 a3p vss cparasitic c=2f
XCW6 a3n vss cparasitic c=2f

* RDAC1 LEGS
* Segments of 24.9 kOhm netlisted apart so that the distributed RC delay of
* the 0.5 um wide legs is simulated.
XR1P1 a1p r1p1 vss rppd w=0.5u l=48.8u b=0                ; 24.9 kOhm
XR1P2 r1p1 r1p2 vss rppd w=0.5u l=48.8u b=0
XR1P3 r1p2 r1p3 vss rppd w=0.5u l=48.8u b=0
XR1P4 r1p3 d1p vss rppd w=0.5u l=48.8u b=0
XR1N1 a1n r1n1 vss rppd w=0.5u l=48.8u b=0
XR1N2 r1n1 r1n2 vss rppd w=0.5u l=48.8u b=0
XR1N3 r1n2 r1n3 vss rppd w=0.5u l=48.8u b=0
XR1N4 r1n3 d1n vss rppd w=0.5u l=48.8u b=0

* RDAC2 LEGS
XR2P1 a2p r2p1 vss rppd w=0.5u l=48.8u b=0
XR2P2 r2p1 r2p2 vss rppd w=0.5u l=48.8u b=0
XR2P3 r2p2 r2p3 vss rppd w=0.5u l=48.8u b=0
XR2P4 r2p3 r2p4 vss rppd w=0.5u l=48.8u b=0
XR2P5 r2p4 r2p5 vss rppd w=0.5u l=48.8u b=0
XR2P6 r2p5 r2p6 vss rppd w=0.5u l=48.8u b=0
XR2P7 r2p6 r2p7 vss rppd w=0.5u l=48.8u b=0
XR2P8 r2p7 d2p vss rppd w=0.5u l=48.8u b=0
XR2N1 a2n r2n1 vss rppd w=0.5u l=48.8u b=0
XR2N2 r2n1 r2n2 vss rppd w=0.5u l=48.8u b=0
XR2N3 r2n2 r2n3 vss rppd w=0.5u l=48.8u b=0
XR2N4 r2n3 r2n4 vss rppd w=0.5u l=48.8u b=0
XR2N5 r2n4 r2n5 vss rppd w=0.5u l=48.8u b=0
XR2N6 r2n5 r2n6 vss rppd w=0.5u l=48.8u b=0
XR2N7 r2n6 r2n7 vss rppd w=0.5u l=48.8u b=0
XR2N8 r2n7 d2n vss rppd w=0.5u l=48.8u b=0

* DIRECT-PATH LEGS
* 200 kOhm like Rdac2, into the passive sum at the comparator input
XR3P1 a3p r3p1 vss rppd w=0.5u l=48.8u b=0
XR3P2 r3p1 r3p2 vss rppd w=0.5u l=48.8u b=0
XR3P3 r3p2 r3p3 vss rppd w=0.5u l=48.8u b=0
XR3P4 r3p3 r3p4 vss rppd w=0.5u l=48.8u b=0
XR3P5 r3p4 r3p5 vss rppd w=0.5u l=48.8u b=0
XR3P6 r3p5 r3p6 vss rppd w=0.5u l=48.8u b=0
XR3P7 r3p6 r3p7 vss rppd w=0.5u l=48.8u b=0
XR3P8 r3p7 d3p vss rppd w=0.5u l=48.8u b=0
XR3N1 a3n r3n1 vss rppd w=0.5u l=48.8u b=0
XR3N2 r3n1 r3n2 vss rppd w=0.5u l=48.8u b=0
XR3N3 r3n2 r3n3 vss rppd w=0.5u l=48.8u b=0
XR3N4 r3n3 r3n4 vss rppd w=0.5u l=48.8u b=0
XR3N5 r3n4 r3n5 vss rppd w=0.5u l=48.8u b=0
XR3N6 r3n5 r3n6 vss rppd w=0.5u l=48.8u b=0
XR3N7 r3n6 r3n7 vss rppd w=0.5u l=48.8u b=0
XR3N8 r3n7 d3n vss rppd w=0.5u l=48.8u b=0

.ends moddac
