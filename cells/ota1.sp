.subckt ota1 inp inn outp outn fbp fbn vcm ib pd pdb vdd vss

* BIAS INPUT
* The follower drives the gate line, so the bias comes up within the
* 32-clock hold.
XSB nbd pd ib vdd sg13_lv_pmos w=2u l=0.13u                 ; series switch, PMOS to pass the raised nbd
* The reference is cascoded by a replica of the input pair, so that its drain sits
* at the tail's voltage. At nbd (0.55 to 0.81 V) the tail ran 6% to 16% low.
XMBC nbd vcm nbs vss sg13_lv_nmos w=10u l=2u ng=2 m=2      ; four pair units at 5 uA, the pair's current density
XMB nbs nb vss vss sg13_lv_nmos w=2u l=4u m=2              ; reference, 5 uA, 2.5 uA a unit
XMH vdd nbd nb vss sg13_lv_nmos w=4u l=2u                  ; follower onto the gate line, long for a low threshold
XMHS nb nb vss vss sg13_lv_nmos w=2u l=4u                  ; keeps the follower on, 2.5 uA
XPB nb pd vss vss sg13_lv_nmos w=0.5u l=0.5u               ; park
XPBD nbd pd vss vss sg13_lv_nmos w=0.5u l=0.5u             ; park, keeps the follower off

* INPUT STAGE
* Every mirror uses the same 2u/4u unit, because the NMOS threshold moves with finger width.
XMT tail nb vss vss sg13_lv_nmos w=2u l=4u m=8             ; tail, 20 uA, 0.2 V of Vds left at ss_cold
XM1 xp inp tail vss sg13_lv_nmos w=10u l=2u ng=2 m=4       ; weak inversion, 0.3 V of Vgs at ss_cold
XM2 xn inn tail vss sg13_lv_nmos w=10u l=2u ng=2 m=4
XM9 d1p vcas xp vss sg13_lv_nmos w=10u l=1u ng=2 m=2       ; cascode, the pair alone has an Early voltage near 2 V
XM10 d1n vcas xn vss sg13_lv_nmos w=10u l=1u ng=2 m=2
XM3 d1p pb vdd vdd sg13_lv_pmos w=1u l=4u m=2              ; fixed half of the load, 5 uA, long for output resistance
XM4 d1n pb vdd vdd sg13_lv_pmos w=1u l=4u m=2
XM3C d1p da vdd vdd sg13_lv_pmos w=0.6u l=1.2u m=2         ; CMFB half, 5 uA, small gate keeps the da pole high
XM4C d1n da vdd vdd sg13_lv_pmos w=0.6u l=1.2u m=2

* OUTPUT STAGE
XM5 outp d1p vdd vdd sg13_lv_pmos w=8u l=1u m=4            ; 35 uA, gm sets the second pole
XM6 outn d1n vdd vdd sg13_lv_pmos w=8u l=1u m=4
XM7 outp nbsink vss vss sg13_lv_nmos w=2u l=4u m=14        ; sink, 35 uA
XM8 outn nbsink vss vss sg13_lv_nmos w=2u l=4u m=14
* The sinks take the gate line through a resistor, so that after power-down they
* come up behind the first stage. When they came up with nb, they pulled both
* outputs to vss while M5 and M6 were still off.
XRS nb nbsink vss rppd w=0.5u l=72u                        ; 36 kOhm, about 50 ns with the 224 um2 of sink gates
XPS nbsink pd vss vss sg13_lv_nmos w=0.5u l=0.5u           ; park

* MILLER COMPENSATION
* ota1 is drawn in the core, whose extraction gives the plate and wire loads.
XRZP d1p zp vss rppd w=1u l=7.7u                           ; 2 kOhm, moves the zero into the left half plane
XRZN d1n zn vss rppd w=1u l=7.7u
XCCP zp outp cap_cmim w=10u l=10u m=4                      ; 4 x 152 fF for 25 MHz of loop bandwidth
XCCN zn outn cap_cmim w=10u l=10u m=4

* COMMON-MODE SENSE
XRSP fbp scm vss rppd w=0.5u l=785.5u                      ; 400 kOhm, light against the 60 kOhm load
XRSN fbn scm vss rppd w=0.5u l=785.5u
XCSP fbp scm cap_cmim w=9u l=9u m=3                        ; feed-forward, 0.37 pF against the CMFB pair's gate on scm
XCSN fbn scm cap_cmim w=9u l=9u m=3

* COMMON-MODE AMPLIFIER
* XMCT's drain is ctail, a pair gate-source voltage below vcm. The pair is wide
* and long, in weak inversion, so that ctail keeps XMCT out of triode at ss_cold,
* and the diodes are wide enough to hold da and db clear of ctail. Each pair
* unit loads scm behind the 400 kOhm sense resistors and slows the common mode
* after power-down, so the pair has only the units that the margin needs.
XMCT ctail nb vss vss sg13_lv_nmos w=2u l=4u m=4           ; 10 uA
XMCA da scm ctail vss sg13_lv_nmos w=10u l=2u ng=2 m=4     ; 8 input pair units, XMCT keeps 25 mV above vdss at ss_cold
XMCB db vcm ctail vss sg13_lv_nmos w=10u l=2u ng=2 m=4
* The diode legs are switched at the supply side, so that a low da cannot open them.
XSCA vsa pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XSCB vsb pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XMDA da da vsa vdd sg13_lv_pmos w=0.6u l=1.2u m=2          ; 5 uA, 1:1 to the CMFB half of the load, 0.11 V less Vsg than at 0.3u
XMDB db db vsb vdd sg13_lv_pmos w=0.6u l=1.2u m=2

* CASCODE BIAS
XMPNC pb vcm pbs vss sg13_lv_nmos w=10u l=2u ng=2         ; replica cascode, two pair units at 2.5 uA
XMPN pbs nb vss vss sg13_lv_nmos w=2u l=4u                 ; 2.5 uA
XSPB vsp pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPB pb pb vsp vdd sg13_lv_pmos w=1u l=4u                  ; 2.5 uA a unit, as in the load
XMPC vcas pb vsp vdd sg13_lv_pmos w=1u l=4u                ; 2.5 uA
XMCD vcas vcas vss vss sg13_lv_nmos w=0.5u l=8u            ; low W/L, vcas 0.3 V above the pair drain
* vcas is fed from pb, which comes down from vdd only after nb is up, so the
* cascodes stayed off while the tail and sinks conducted. nbd is high from pd
* falling until the reference takes its current, and XVCS lifts vcas in that time.
XVCS vsp nbd vcas vss sg13_lv_nmos w=1u l=0.13u            ; small, it only charges the cascode gates

* POWER-DOWN PARK
XPCG da pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPDG db pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPDP d1p pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPDN d1n pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPVC vcas pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XPPB pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPON outp pd vcm vss sg13_lv_nmos w=1u l=0.13u
XPOP outp pdb vcm vdd sg13_lv_pmos w=1u l=0.13u
XPNN outn pd vcm vss sg13_lv_nmos w=1u l=0.13u
XPNP outn pdb vcm vdd sg13_lv_pmos w=1u l=0.13u
.ends ota1
