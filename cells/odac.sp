.subckt odac bit bitb hold holdb outp outn ib pd pdb vdd vss

* BIAS
* Mirror inputs are cascoded like their outputs, because the output conductance
* of these long devices still moves a plain mirror by 10% between diode and
* output Vds. vbnc and vbpc come from uncascoded legs, so the bias cannot rest at
* zero current. Every leg is opened by a series switch in power-down before
* its gate is parked.
XSW0 ib pdb vbn vss sg13_lv_nmos w=1u l=0.13u                 ; ib series switch
XMN0C vbn vbnc n0 vss sg13_lv_nmos w=2u l=0.5u
XMN0 n0 vbn vss vss sg13_lv_nmos w=4u l=4u ng=2               ; ib diode, 2.5 uA
XPK0 vbn pd vss vss sg13_lv_nmos w=0.3u l=0.13u               ; park low

XMN1 n1 vbn vss vss sg13_lv_nmos w=4u l=4u ng=2               ; 2.5 uA to the PMOS diode
XMN1C l1 vbnc n1 vss sg13_lv_nmos w=2u l=0.5u
XSW1 l1p pdb l1 vss sg13_lv_nmos w=1u l=0.13u
XMP0C l1p vbpc p0 p0 sg13_lv_pmos w=2u l=0.5u
XMP0 p0 l1p vdd vdd sg13_lv_pmos w=6u l=2u ng=2               ; PMOS diode, 2.5 uA
XPK1 l1p pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u              ; park high

XMN2 l2 vbn vss vss sg13_lv_nmos w=2u l=4u                    ; about 1.2 uA
XSW2 vbpc pdb l2 vss sg13_lv_nmos w=1u l=0.13u
XMPB vbpc vbpc vdd vdd sg13_lv_pmos w=0.5u l=4u               ; PMOS cascode bias
XPK2 vbpc pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

XMP2 l3 vbpc vdd vdd sg13_lv_pmos w=0.5u l=4u                 ; copy of the cascode bias leg
XSW3 l3 pd vbnc vdd sg13_lv_pmos w=1u l=0.13u
XMNB vbnc vbnc vss vss sg13_lv_nmos w=0.25u l=4u              ; NMOS cascode bias
XPK3 vbnc pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* SOURCE, 10 uA
XMP1 sp l1p vdd vdd sg13_lv_pmos w=24u l=2u ng=8              ; 4 x the PMOS diode
XMP1C s vbpc sp sp sg13_lv_pmos w=8u l=0.5u ng=4              ; cascode, density of XMP0C

* STEERING
* PMOS switches on their own wells. Their gates are at 0 V when on, so they
* conduct with the C1 nodes at 0.6 V, where NMOS switches would not at ss, -20 C.
XSP s bitb ap s sg13_lv_pmos w=4u l=0.13u ng=2                ; to outp when bit = 1
XSN s bit an s sg13_lv_pmos w=4u l=0.13u ng=2                 ; to outn when bit = 0
XHP ap hold outp ap sg13_lv_pmos w=4u l=0.13u ng=2            ; hold isolation
XHN an hold outn an sg13_lv_pmos w=4u l=0.13u ng=2
XDP s dumpgb dumpp s sg13_lv_pmos w=2u l=0.13u                ; dump in hold

* SINKS, 5 uA EACH
XMS1 k1 vbn vss vss sg13_lv_nmos w=8u l=4u ng=4                  ; 2 x the ib diode
XMS1C kc1 vbnc k1 vss sg13_lv_nmos w=4u l=0.5u ng=2           ; cascode, density of XMN0C
XHS1 outp holdb kc1 vss sg13_lv_nmos w=4u l=0.5u              ; hold isolation
XDS1 dumpn dumpg kc1 vss sg13_lv_nmos w=1u l=0.5u
XMS2 k2 vbn vss vss sg13_lv_nmos w=8u l=4u ng=4
XMS2C kc2 vbnc k2 vss sg13_lv_nmos w=4u l=0.5u ng=2
XHS2 outn holdb kc2 vss sg13_lv_nmos w=4u l=0.5u
XDS2 dumpn dumpg kc2 vss sg13_lv_nmos w=1u l=0.5u

* DUMPS
* Both sit near mid-supply, so source and sinks stay in saturation during hold
* and the release step is small.
XMDP dumpp dumpp vss vss sg13_lv_nmos w=2u l=1u               ; takes the 10 uA source
XMDN dumpn dumpn vdd vdd sg13_lv_pmos w=4u l=1u               ; feeds the 2 x 5 uA sinks

* dump gates, active during hold only
XGD dumpgb hold pdb vdd vss sg13g2_nand2_1
XGDI dumpg dumpgb vdd vss sg13g2_inv_1

.ends odac
