.subckt odac bit bitb hold holdb outp outn ib pd pdb vdd vss

* NMOS BIAS
* The follower drives the 2.5 pF gate line, which took about 200 ns from ib
* alone. The NMOS cascode gates sit on nd, one follower drop above the line, so
* every NMOS mirror drain sits near the diode's own with no bias leg. The kick
* lifts nd as pd falls, so the follower starts before ib arrives from the bias.
XSW0 nd pd ib vdd sg13_lv_pmos w=2u l=0.13u                   ; ib series switch, PMOS to pass the raised nd
XMN0C nd nd n0 vss sg13_lv_nmos w=1u l=0.18u
XMN0 n0 vbn vss vss sg13_lv_nmos w=2u l=8u                    ; ib diode, 2.5 uA, low gm/I
XMH vdd nd vbn vss sg13_lv_nmos w=8u l=2u                     ; follower, long for a low threshold
XMHS vbn vbn vss vss sg13_lv_nmos w=2u l=8u                   ; keeps the follower on, 2.5 uA
XPK0 vbn pd vss vss sg13_lv_nmos w=0.3u l=0.13u               ; park low
XPKD nd pd vss vss sg13_lv_nmos w=0.3u l=0.13u                ; park low, keeps the follower off
XCK nd pdb cap_cmim w=9u l=9u                                 ; 0.12 pF
XCKB pdb vss cparasitic c=15f                                  ; its bottom plate

* PMOS DIODE, 10 uA
* The source runs 1:1 from this diode, so the noise of ib and of the leg is
* not multiplied on its way to the output. At ss_cold the diode gate sits near
* 0.32 V, where XMN1C runs in triode, and the hold copy below sees the same.
XMN1 n1 vbn vss vss sg13_lv_nmos w=2u l=8u m=4                ; 10 uA, 4 x the ib diode
XMN1C l1 nd n1 vss sg13_lv_nmos w=1u l=0.18u m=4
XSW1 l1p pdb l1 vss sg13_lv_nmos w=2u l=0.13u

* HOLD COPY OF THE LEG
* Pulls pg in hold, beside the source folded onto it. Outside hold it is off
* and its drain sits on l1p, so the off switch to pg has no voltage across it
* and cannot leak into the filter.
XMN1B n1b vbh vss vss sg13_lv_nmos w=2u l=8u m=4                ; 10 uA, as XMN1
XMN1BC l1b nd n1b vss sg13_lv_nmos w=1u l=0.18u m=4
XSWB1 pg dumpg l1b vss sg13_lv_nmos w=2u l=0.13u
XSWB2 l1p dumpgb l1b vss sg13_lv_nmos w=1u l=0.13u
XSWH vbn dumpg vbh vss sg13_lv_nmos w=0.5u l=0.13u
XPKH vbh dumpgb vss vss sg13_lv_nmos w=0.5u l=0.13u

XMP0C l1p vbpc p0 p0 sg13_lv_pmos w=2u l=0.5u m=4
XMP0 p0 l1p vdd vdd sg13_lv_pmos w=1.4u l=3.5u m=4            ; diode, 10 uA, low gm/I, small gate for low gate leakage
XPK1 l1p pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u              ; park high
XCW1 l1p vss cparasitic c=5f

* PMOS CASCODE BIAS
XMN2 l2 vbn vss vss sg13_lv_nmos w=2u l=8u                    ; 2.5 uA
XSW2 vbpc pdb l2 vss sg13_lv_nmos w=1u l=0.13u
XMPB vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=4u                 ; PMOS cascode bias, puts sp about 0.3 V below vdd
XPK2 vbpc pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* SOURCE GATE FILTER
* The source gate pg is filtered near 3 kHz, so the noise of the diode, the
* leg and the bias cell stays out of band. In hold the filter resistor and its
* taps are bypassed, the source is folded onto pg and the leg's copy pulls it,
* so pg carries two diodes and 20 uA and settles within the hold. Gate leakage
* of XMP1 through the resistor later lowers IFS by about 1% at tt and 2% at
* ff_hot, with the filter's 50 us time constant. Hold is high in power-down,
* so the bypass parks pg with l1p.
XRF1 l1p rf1 vss rhigh w=0.5u l=1840u b=0                     ; 4 x 5 MOhm
XRF2 rf1 rf2 vss rhigh w=0.5u l=1840u b=0
XRF3 rf2 rf3 vss rhigh w=0.5u l=1840u b=0
XRF4 rf3 pg vss rhigh w=0.5u l=1840u b=0
XCF pg vdd cap_cmim w=35u l=35u                               ; 1.8 pF, bottom plate on vdd; a MOS cap leaked 20% of IFS
XCBF vdd vss cparasitic c=180f                                ; its bottom plate
XBYN l1p hold pg vss sg13_lv_nmos w=1u l=0.13u
XBYP l1p holdb pg vdd sg13_lv_pmos w=1u l=0.13u
XBY1 l1p hold rf1 vss sg13_lv_nmos w=0.5u l=0.13u             ; taps, whose substrate capacitance
XBY2 l1p hold rf2 vss sg13_lv_nmos w=0.5u l=0.13u             ; otherwise drifts pg after the hold
XBY3 l1p hold rf3 vss sg13_lv_nmos w=0.5u l=0.13u
XCWF pg vss cparasitic c=10f

* SOURCE, 10 uA
XMP1 sp pg vdd vdd sg13_lv_pmos w=1.4u l=3.5u m=4             ; 1:1 with the diode
XMP1C s vbpc sp sp sg13_lv_pmos w=2u l=0.5u m=4               ; cascode, density of XMP0C

* STEERING
* PMOS switches on their own wells. Their gates are at 0 V when on, so they
* conduct with the C1 nodes at 0.6 V, where NMOS switches would not at ss, -20 C.
XSP s bitb ap s sg13_lv_pmos w=4u l=0.13u ng=2                ; to outp when bit = 1
XSN s bit an s sg13_lv_pmos w=4u l=0.13u ng=2                 ; to outn when bit = 0
XHP ap hold outp ap sg13_lv_pmos w=8u l=0.13u ng=4            ; hold isolation
XHN an hold outn an sg13_lv_pmos w=8u l=0.13u ng=4
XDP s dumpgb pg s sg13_lv_pmos w=1u l=0.13u                   ; source onto pg in hold

* SINKS, 5 uA EACH
XMS1 k1 vbn vss vss sg13_lv_nmos w=2u l=8u m=2                ; 2 x the ib diode
XMS1C kc1 nd k1 vss sg13_lv_nmos w=1u l=0.18u m=2             ; cascode, density of XMN0C
XHS1 outp holdb kc1 vss sg13_lv_nmos w=4u l=0.5u              ; hold isolation
XDS1 dumpn dumpg kc1 vss sg13_lv_nmos w=0.5u l=0.13u          ; dump in hold
XMS2 k2 vbn vss vss sg13_lv_nmos w=2u l=8u m=2
XMS2C kc2 nd k2 vss sg13_lv_nmos w=1u l=0.18u m=2
XHS2 outn holdb kc2 vss sg13_lv_nmos w=4u l=0.5u
XDS2 dumpn dumpg kc2 vss sg13_lv_nmos w=0.5u l=0.13u
XMDN dumpn dumpn vdd vdd sg13_lv_pmos w=4u l=1u               ; takes the sinks in hold, near mid-supply

* HOLD GATES, active during hold only
XGD dumpgb hold pdb vdd vss sg13g2_nand2_1
XGDI dumpg dumpgb vdd vss sg13g2_inv_1

.ends odac
