.subckt inswitch iinp iinn c1p c1n itest test testb hold vcm pd pdb vdd vss

* CONTROL
* son = NOR(test, pd) closes the input switches
XSONP1 sonx test vdd vdd sg13_lv_pmos w=2u l=0.13u
XSONP2 son pd sonx vdd sg13_lv_pmos w=2u l=0.13u
XSONN1 son test vss vss sg13_lv_nmos w=0.5u l=0.13u
XSONN2 son pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XCW1 son vss cparasitic c=5f

* ten = NOR(testb, pd) enables the itest injector
XTENP1 tenx testb vdd vdd sg13_lv_pmos w=1u l=0.13u
XTENP2 ten pd tenx vdd sg13_lv_pmos w=1u l=0.13u
XTENN1 ten testb vss vss sg13_lv_nmos w=0.5u l=0.13u
XTENN2 ten pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XTENBP tenb ten vdd vdd sg13_lv_pmos w=1u l=0.13u
XTENBN tenb ten vss vss sg13_lv_nmos w=0.5u l=0.13u

* INPUT SWITCHES
* NMOS only, because at 0.5 V and 1.08 V a PMOS adds almost nothing. Of
* L = 0.13, 0.3 and 0.5 um, 0.3 um needs the least gate area for 300 Ohm at
* ss_cold, since the threshold rises steeply at shorter lengths.
XSWP iinp son c1p vss sg13_lv_nmos w=40u l=0.3u ng=8      ; 173 Ohm at ss_cold, 170 fF on C1
XSWN iinn son c1n vss sg13_lv_nmos w=40u l=0.3u ng=8

* C1 PARK
XPKP c1p hold vcm vss sg13_lv_nmos w=4u l=0.3u            ; 1.5 kOhm, 30 ns with C1
XPKN c1n hold vcm vss sg13_lv_nmos w=4u l=0.3u

* TEST TERMINATIONS
* Each C1 node is terminated in test mode as the mixer terminates it, because
* with the input switches open ota1 and its network have a second state with
* C1 and both outputs near vss. Two R1 units a side keep the test full scale
* at the normal 19.7 uA and let it track R1.
XRTP1 c1p rtp1 vss rppd w=1u l=38.65u                     ; 2 x 10 kOhm
XRTP2 rtp1 rtp vss rppd w=1u l=38.65u
XRTN1 c1n rtn1 vss rppd w=1u l=38.65u
XRTN2 rtn1 rtn vss rppd w=1u l=38.65u
XTTP rtp ten vcm vss sg13_lv_nmos w=40u l=0.13u ng=8       ; 75 Ohm at tt, 580 at ss_cold; at the vcm end to keep its gate off C1
XTTN rtn ten vcm vss sg13_lv_nmos w=40u l=0.13u ng=8
XCW4 rtp vss cparasitic c=5f
XCW5 rtn vss cparasitic c=5f

* ITEST INJECTOR
* Low-voltage cascode mirrors. The resistor drop sets the cascode gates above
* the main gates, and the main devices on both sides of each mirror see the
* same drain voltage at any itest, so the ratio holds from 0 to 16.5 uA.
* Each cascode has four times the W/L of its main device, which adds about
* 50 mV to the main drain voltage at the 25% test current.
* The enable switches sit in the main sources, where an NMOS is fully on,
* and are scaled with their devices so that they match.
XTRN itest tng vss rppd w=0.5u l=20u b=0                  ; 10 kOhm, 0.12 V at 12.4 uA
XTNDC tng itest tnd vss sg13_lv_nmos w=16u l=4u m=2       ; cascode
XTND tnd tng tnds vss sg13_lv_nmos w=4u l=4u m=2          ; main, itest
XTNDS tnds ten vss vss sg13_lv_nmos w=4u l=0.13u m=2      ; enable
XTNPK itest tenb vss vss sg13_lv_nmos w=1u l=0.13u        ; gate park, takes itest when disabled
XCW2 tng vss cparasitic c=5f

XTNOC tnoc itest tno vss sg13_lv_nmos w=16u l=4u
XTNO tno tng tnos vss sg13_lv_nmos w=4u l=4u              ; sink, itest/2
XTNOS tnos ten vss vss sg13_lv_nmos w=4u l=0.13u
XTNS c1n ten tnoc vss sg13_lv_nmos w=4u l=0.3u            ; test switch

XTNPC tpc itest tnp vss sg13_lv_nmos w=16u l=4u
XTNP tnp tng tnps vss sg13_lv_nmos w=4u l=4u              ; itest/2 to the PMOS leg
XTNPS tnps ten vss vss sg13_lv_nmos w=4u l=0.13u
XTRP tpg tpc vss rppd w=0.5u l=40u b=0                    ; 20 kOhm, 0.12 V at 6.2 uA
XTPDC tpg tpc tpd vdd sg13_lv_pmos w=64u l=4u             ; cascode
XTPD tpd tpg vdd vdd sg13_lv_pmos w=32u l=4u              ; main, itest/2
XTPPK tpg ten vdd vdd sg13_lv_pmos w=1u l=0.13u           ; gate park
XCW3 tpg vss cparasitic c=5f

XTPO tpo tpg vdd vdd sg13_lv_pmos w=32u l=4u              ; source, itest/2
XTPOC tpoc tpc tpo vdd sg13_lv_pmos w=64u l=4u
XTPS c1p ten tpoc vss sg13_lv_nmos w=4u l=0.3u            ; test switch

.ends inswitch
