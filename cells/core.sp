.subckt core c1p c1n outp outn fbp fbn vcm ib pd pdb vdd vss

* AMPLIFIER
* c1p feeds the inverting input of outp, so fbp - fbn = -(R2/R1)(c1p - c1n).
XOTA vgn vgp outp outn fbp fbn vcm ib pd pdb vdd vss ota1

* C1
XC1P c1p vss cap_cmim w=57.74u l=57.74u m=4                ; 4 x 5.01 pF, units inside the 75 um limit, bottom plate on vss
XC1N c1n vss cap_cmim w=57.74u l=57.74u m=4

* R1
XR1P c1p vgp vss rppd w=1u l=38.65u                         ; 10 kOhm
XR1N c1n vgn vss rppd w=1u l=38.65u

* R2
XR2P1 fbp r2p1 vss rppd w=1u l=150.55u                       ; 4 x 38.75 kOhm
XR2P2 r2p1 r2p2 vss rppd w=1u l=150.55u
XR2P3 r2p2 r2p3 vss rppd w=1u l=150.55u
XR2P4 r2p3 vgp vss rppd w=1u l=150.55u
XR2N1 fbn r2n1 vss rppd w=1u l=150.55u
XR2N2 r2n1 r2n2 vss rppd w=1u l=150.55u
XR2N3 r2n2 r2n3 vss rppd w=1u l=150.55u
XR2N4 r2n3 vgn vss rppd w=1u l=150.55u

* C2
* Plate and wire loads come from the extracted layout, so none are written here.
XC2P vgp fbp cap_cmim w=27u l=27u                           ; 1.10 pF, bottom plate on the output side
XC2N vgn fbn cap_cmim w=27u l=27u
.ends core
