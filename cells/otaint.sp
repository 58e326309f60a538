.subckt otaint inp inn outp outn fbp fbn vcmref ib pb hold holdb pd pdb vdd vss size=5 miller=1
+ tail=4 pair=1 load=1 cmfb=1 sink=7 sense=1 senseres=1

* BIAS INPUT
* The follower drives the 2 pF gate line, so the bias comes up within the
* 32-clock hold. From 2.5 uA alone the line took 300 ns, longer than the hold.
XSB nbd pd ib vdd sg13_lv_pmos w=2u l=0.13u                 ; series switch, PMOS to pass the raised nbd
* The reference is cascoded by a replica of the input pair, so that its drain sits
* at the tail's voltage. At nbd (0.37 to 0.68 V) the tail ran 3% to 19% low.
XMBC nbd vcmref nbs vss sg13_lv_nmos w=3u l=1u m=2          ; replica of the pair unit
XMB nbs nb vss vss sg13_lv_nmos w=1u l=4u m=5              ; reference, 2.5 uA, 0.5 uA a unit
XMH vdd nbd nb vss sg13_lv_nmos w=4u l=2u                  ; follower onto the gate line, long for a low threshold
XMHS nb nb vss vss sg13_lv_nmos w=1u l=4u                  ; keeps the follower on, 0.5 uA
XPB nb pd vss vss sg13_lv_nmos w=0.5u l=0.5u               ; park
XPBD nbd pd vss vss sg13_lv_nmos w=0.5u l=0.5u             ; park, keeps the follower off

* INPUT STAGE
* Every mirror uses the same 1u/4u unit, because the NMOS threshold moves with finger width.
XMT tail nb vss vss sg13_lv_nmos w=1u l=4u m={tail*size}   ; tail, 0.5 uA x tail x size
XM1 xp inp tail vss sg13_lv_nmos w=3u l=1u m={pair*size}   ; weak inversion, 0.3 V of Vgs at ss_cold
XM2 xn inn tail vss sg13_lv_nmos w=3u l=1u m={pair*size}
XM9 d1p vcas xp vss sg13_lv_nmos w=2u l=1u m={size}        ; cascode, the pair alone has an Early voltage near 2 V
XM10 d1n vcas xn vss sg13_lv_nmos w=2u l=1u m={size}
* The fixed part of the load and the CMFB part must add up to half the tail:
* load + cmfb = tail/2.
XM3 d1p pb vdd vdd sg13_lv_pmos w=1u l=4u m={load*size}    ; fixed part, long for output resistance
XM4 d1n pb vdd vdd sg13_lv_pmos w=1u l=4u m={load*size}
XM3C d1p da vdd vdd sg13_lv_pmos w=0.3u l=1.2u m={cmfb*size} ; CMFB part, small gate keeps the da pole high
XM4C d1n da vdd vdd sg13_lv_pmos w=0.3u l=1.2u m={cmfb*size}

* OUTPUT STAGE
XM5 outp d1p vdd vdd sg13_lv_pmos w=2u l=0.5u m={size}     ; short, so its gate stays small against Cc
XM6 outn d1n vdd vdd sg13_lv_pmos w=2u l=0.5u m={size}
XM7 outp nbsink vss vss sg13_lv_nmos w=1u l=4u m={sink*size} ; sink, 0.5 uA x sink x size, limits the sinking current
XM8 outn nbsink vss vss sg13_lv_nmos w=1u l=4u m={sink*size}
* The sinks take the gate line through a resistor, so that after power-down they
* come up behind the tail. When they came up first, they pulled the outputs to vss
* while M5 and M6 were still off, and the integrating capacitors then pulled the
* input pair off.
XRS nb nbsink vss rppd w=0.5u l={2e-3/(sink*size)}         ; 1 MOhm / (sink x size), about 20 ns with the sink gates
XPS nbsink pd vss vss sg13_lv_nmos w=0.5u l=0.5u           ; park

* MILLER COMPENSATION
XRZP d1p zp vss rppd w=1u l={192e-6/size}                  ; 50 kOhm / size, puts the zero near the output pole
XRZN d1n zn vss rppd w=1u l={192e-6/size}
XCCP zp outp cap_cmim w=7u l={4.2e-6*size*miller}          ; 44 fF x size x miller
XCCN zn outn cap_cmim w=7u l={4.2e-6*size*miller}
XCBP outp vss cparasitic c=3f                              ; bottom plates
XCBN outn vss cparasitic c=3f

* COMMON-MODE SENSE
XRSP fbp scm vss rppd w=0.5u l={785.5u*senseres}           ; 400 kOhm x senseres, light against R21
XRSN fbn scm vss rppd w=0.5u l={785.5u*senseres}
XCSP fbp scm cap_cmim w=7u l={7u*sense} m=2                ; feed-forward across the sense resistor, 147 fF x sense
XCSN fbn scm cap_cmim w=7u l={7u*sense} m=2
XCSB scm vss cparasitic c=3f

* COMMON-MODE AMPLIFIER
XMCT ctail nb vss vss sg13_lv_nmos w=1u l=4u m={2*cmfb*size} ; 1 uA x cmfb x size
XMCA da scm ctail vss sg13_lv_nmos w=1u l=1u m={cmfb*size}
XMCB db vcmref ctail vss sg13_lv_nmos w=1u l=1u m={cmfb*size}
* The diode legs are switched at the supply side, so that a low da cannot open them.
* The switches are wide because their drop is not seen by the load devices they mirror to.
XSCA vsa pd vdd vdd sg13_lv_pmos w=4u l=0.13u
XSCB vsb pd vdd vdd sg13_lv_pmos w=4u l=0.13u
XMDA da da vsa vdd sg13_lv_pmos w=0.3u l=1.2u m={cmfb*size} ; 1:1 to the CMFB part of the load
XMDB db db vsb vdd sg13_lv_pmos w=0.3u l=1.2u m={cmfb*size}

* CASCODE BIAS
* pb and vcas run at 4 uA. From 1 uA they needed 250 ns after power-down, and
* the integrator released from hold with its cascodes off fell into its low
* common-mode state. Followers would not fit the headroom at ss, 1.08 V.
XMPNC pb vcmref pbs vss sg13_lv_nmos w=3u l=1u m=2         ; replica cascode, as on the reference
XMPN pbs nb vss vss sg13_lv_nmos w=1u l=4u m=8             ; 4 uA
XSPB vsp pd vdd vdd sg13_lv_pmos w=4u l=0.13u              ; wide, at 1 um its drop gave the fixed load 16% too much
XMPB pb pb vsp vdd sg13_lv_pmos w=1u l=4u m=8              ; 0.5 uA a unit, as in the load
XMPC vcas pb vsp vdd sg13_lv_pmos w=1u l=4u m=8            ; 4 uA
XMCD vcas vcas vss vss sg13_lv_nmos w=1u l=10u             ; low W/L, vcas 0.3 V above the pair drain
* pb comes down from vdd after power-down in 70 to 150 ns, and vcas waited for it.
* nbd is high from pd falling until the reference takes its current, and XVCS lifts
* vcas in that time, so the cascodes conduct with the tail. Settled, nbd is no
* higher than vcas and XVCS is off.
XVCS vsp nbd vcas vss sg13_lv_nmos w=1u l=0.13u            ; small, it only charges the cascode gates

* POWER-DOWN PARK
XPCG da pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPDG db pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPDP d1p pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPDN d1n pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPVC vcas pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XPPB pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPON outp pd vcmref vss sg13_lv_nmos w=1u l=0.13u
XPOP outp pdb vcmref vdd sg13_lv_pmos w=1u l=0.13u
XPNN outn pd vcmref vss sg13_lv_nmos w=1u l=0.13u
XPNP outn pdb vcmref vdd sg13_lv_pmos w=1u l=0.13u

* HOLD
* The integrator has no differential feedback in hold, so the first-stage outputs
* are joined. Apart, one side railed and its output device pulled both joined
* outputs to a rail.
XHDN d1p hold d1n vss sg13_lv_nmos w=1u l=0.13u            ; narrow, it loads d1 in normal operation
XHDP d1p holdb d1n vdd sg13_lv_pmos w=1u l=0.13u

* WIRE LOAD
XWP d1p vss cparasitic c=2f
XWN d1n vss cparasitic c=2f
XWC da vss cparasitic c=2f
.ends otaint
