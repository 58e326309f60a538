.subckt bias iref vref vcm vcm65 ib1 ibi1 ibi2 ibd pd pdb vdd vss

* NMOS REFERENCE LEG
* The pin is the cascode gate and the drop across rlev sets the main device's
* drain near 0.15 V, so the leg needs no second bias current and has no loop.
XRLEV1 iref nbn vss rppd w=0.5u l=30u b=0                 ; level shift, 15 kOhm at 10 uA
XSWREF nbn pdb xrd vss sg13_lv_nmos w=2u l=0.13u          ; leg switch
XMNC0 xrd iref xn0 vss sg13_lv_nmos w=2u l=0.5u m=2       ; cascode
XMN0 xn0 nbn vss vss sg13_lv_nmos w=2u l=2u m=2           ; main, 10 uA
XCLAMP iref pd vss vss sg13_lv_nmos w=2u l=0.13u          ; parks both gates, takes iref in power-down
XCW1 iref vss cparasitic c=5f
XCW2 nbn vss cparasitic c=5f

* PMOS REFERENCE LEG
* Wide mains and cascodes in weak inversion, and a level shift that leaves the
* mains about 30 mV above saturation, let the outputs reach 0.83 V at ss_cold.
* ota1's and odac's bias inputs sit near 0.8 V there.
XMN1 xn1 nbn vss vss sg13_lv_nmos w=2u l=2u               ; sink, 5 uA
XMNC1 xnc1 iref xn1 vss sg13_lv_nmos w=2u l=0.5u
XSWP1 pcas pdb xnc1 vss sg13_lv_nmos w=2u l=0.13u         ; leg switch
XRLEVP pbp pcas vss rppd w=0.5u l=42u b=0                 ; level shift, 22 kOhm at 5 uA
XMPC0 pbp pcas xp0 vdd sg13_lv_pmos w=12u l=0.5u m=2      ; cascode
XMP0 xp0 pbp vdd vdd sg13_lv_pmos w=8u l=1u m=2           ; main, 5 uA
XUPP pbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u            ; gate park
XUPC pcas pdb vdd vdd sg13_lv_pmos w=1u l=0.13u           ; gate park
XCW3 pbp vss cparasitic c=10f
XCW4 pcas vss cparasitic c=10f

* START KICK
* The kick pulls the gate line most of the way down as pd falls. From the 5 uA
* leg alone it took about 70 ns at ss_cold, a third of the start-up hold.
XKICK kick pdb vdd vss sg13g2_inv_1
XCK pbp kick cap_cmim w=14u l=14u                         ; 0.3 pF
XCKB kick vss cparasitic c=30f                            ; its bottom plate

* OUTPUT SOURCES
XMP1 xp1 pbp vdd vdd sg13_lv_pmos w=8u l=1u m=2           ; ib1, 5 uA
XMPC1 yp1 pcas xp1 vdd sg13_lv_pmos w=12u l=0.5u m=2
XSO1 ib1 pd yp1 vdd sg13_lv_pmos w=4u l=0.13u

XMP2 xp2 pbp vdd vdd sg13_lv_pmos w=8u l=1u               ; ibi1, 2.5 uA
XMPC2 yp2 pcas xp2 vdd sg13_lv_pmos w=12u l=0.5u
XSO2 ibi1 pd yp2 vdd sg13_lv_pmos w=2u l=0.13u

XMP3 xp3 pbp vdd vdd sg13_lv_pmos w=8u l=1u               ; ibi2, 2.5 uA
XMPC3 yp3 pcas xp3 vdd sg13_lv_pmos w=12u l=0.5u
XSO3 ibi2 pd yp3 vdd sg13_lv_pmos w=2u l=0.13u

XMP4 xp4 pbp vdd vdd sg13_lv_pmos w=8u l=1u               ; ibd, 2.5 uA
XMPC4 yp4 pcas xp4 vdd sg13_lv_pmos w=12u l=0.5u
XSO4 ibd pd yp4 vdd sg13_lv_pmos w=2u l=0.13u

* REFERENCE DIVIDER
* Twenty equal units (0.35, 0.15 and 0.5 of vref) keep the tap ratios to the
* units' own matching. The divider stays on vref in power-down.
XRD1 vref dv1 vss rppd w=1u l=16u b=0                     ; 4.17 kOhm unit
XRD2 dv1 dv2 vss rppd w=1u l=16u b=0
XRD3 dv2 dv3 vss rppd w=1u l=16u b=0
XRD4 dv3 dv4 vss rppd w=1u l=16u b=0
XRD5 dv4 dv5 vss rppd w=1u l=16u b=0
XRD6 dv5 dv6 vss rppd w=1u l=16u b=0
XRD7 dv6 vcm65 vss rppd w=1u l=16u b=0
XRD8 vcm65 dv8 vss rppd w=1u l=16u b=0
XRD9 dv8 dv9 vss rppd w=1u l=16u b=0
XRD10 dv9 vcm vss rppd w=1u l=16u b=0
XRD11 vcm dv11 vss rppd w=1u l=16u b=0
XRD12 dv11 dv12 vss rppd w=1u l=16u b=0
XRD13 dv12 dv13 vss rppd w=1u l=16u b=0
XRD14 dv13 dv14 vss rppd w=1u l=16u b=0
XRD15 dv14 dv15 vss rppd w=1u l=16u b=0
XRD16 dv15 dv16 vss rppd w=1u l=16u b=0
XRD17 dv16 dv17 vss rppd w=1u l=16u b=0
XRD18 dv17 dv18 vss rppd w=1u l=16u b=0
XRD19 dv18 dv19 vss rppd w=1u l=16u b=0
XRD20 dv19 vss vss rppd w=1u l=16u b=0

* Tap decoupling against kicks from the park switches and the CMFB sense nodes
XCVCM vcm vss cap_cmim w=26u l=26u                        ; 1 pF, bottom plate on vss
XCVCM65 vcm65 vss cap_cmim w=26u l=26u                    ; 1 pF, bottom plate on vss
XCW5 vcm vss cparasitic c=10f
XCW6 vcm65 vss cparasitic c=10f

.ends bias
