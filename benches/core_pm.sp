core_pm: ota1 loop gain in the drawn core, loaded by int1's input resistors

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VSS vss 0 0
VREFCM vcms 0 0.5
RREFCM vcms vcm 100
IB1 vdd ib 5u
VPD pd 0 0
VPDB pdb 0 {vdd}

* MIXER
VMIX mix 0 0.5
RMIXP c1p mix 20k
RMIXN c1n mix 20k

* CORE, PROBED AT OTA1'S OUTPUT PORTS
XCORE c1p c1n op on fbp fbn vcm ib pd pdb vdd vss core
VPRP fbp op dc 0 ac 0
VPRN fbn on dc 0 ac 0
IPRP 0 fbp dc 0 ac 0
IPRN 0 fbn dc 0 ac 0

* INT1 INPUT AS LOAD
* Rin1 as drawn in int1, ending on int1's virtual ground at 0.5 V.
VVG vg 0 0.5
XRIP1 fbp rip1 vss rppd w=0.5u l=48.96u
XRIP2 rip1 rip2 vss rppd w=0.5u l=48.96u
XRIP3 rip2 rip3 vss rppd w=0.5u l=48.96u
XRIP4 rip3 vg vss rppd w=0.5u l=48.96u
XRIN1 fbn rin1 vss rppd w=0.5u l=48.96u
XRIN2 rin1 rin2 vss rppd w=0.5u l=48.96u
XRIN3 rin2 rin3 vss rppd w=0.5u l=48.96u
XRIN4 rin3 vg vss rppd w=0.5u l=48.96u
XWLP fbp vss cparasitic c=5f
XWLN fbn vss cparasitic c=5f

.control
set num_threads=1
save op on fbp fbn vprp#branch vprn#branch

* differential: voltage, then current injection
alter @vprp[acmag] = 0.5
alter @vprn[acmag] = -0.5
ac dec 40 10 10g
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 0.5
alter @iprn[acmag] = -0.5
ac dec 40 10 10g

* common mode: voltage, then current injection
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 0.5
alter @vprn[acmag] = 0.5
ac dec 40 10 10g
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 0.5
alter @iprn[acmag] = 0.5
ac dec 40 10 10g

* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let tv_dm = -(ac1.v(op) - ac1.v(on)) / (ac1.v(fbp) - ac1.v(fbn))
let iab_dm = -(ac2.vprp#branch - ac2.vprn#branch)
let ti_dm = -iab_dm / (iab_dm + 1)
let tv_cm = -(ac3.v(op) + ac3.v(on)) / (ac3.v(fbp) + ac3.v(fbn))
let iab_cm = -(ac4.vprp#branch + ac4.vprn#branch)
let ti_cm = -iab_cm / (iab_cm + 1)
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let mag_dm = abs(t_dm)
let mag_cm = abs(t_cm)
let ph_dm = 180 + 180/pi * cph(t_dm)
let ph_cm = 180 + 180/pi * cph(t_cm)
meas ac ugf_dm when mag_dm = 1 fall = 1
meas ac ugf_cm when mag_cm = 1 fall = 1
meas ac pmdm find ph_dm at = ugf_dm
meas ac pmcm find ph_cm at = ugf_cm
let gaindb = db(mag_dm[0])
let ugfmhz = ugf_dm / 1e6
let ugfcmmhz = ugf_cm / 1e6
echo "pm_dm = $&pmdm"
echo "pm_cm = $&pmcm"
echo "gain_db = $&gaindb"
echo "ugf_mhz = $&ugfmhz"
echo "ugf_cm_mhz = $&ugfcmmhz"
.endc
.end
