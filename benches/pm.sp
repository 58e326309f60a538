pm: ota1 loop gain in the core network, differential and common mode
.include $ROOT/levels/integrators.sp

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VSS vss 0 0
VREFCM vcms 0 0.5
RREFCM vcms vcm 100
VREF65 vcm65s 0 0.65
RREF65 vcm65s vcm65 100
IB1 vdd ib 5u
IBI1 vdd ibi1 2.5u
IBI2 vdd ibi2 2.5u
VPD pd 0 0
VPDB pdb 0 {vdd}
VHOLD hold 0 0
VHOLDB holdb 0 {vdd}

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

* INTEGRATORS AS LOAD
VLEG leg 0 0.5
RD1P vg1p leg 100k
RD1N vg1n leg 100k
RD2P vg2p leg 200k
RD2N vg2n leg 200k
XINT1 fbp fbn vg1p vg1n x1p x1n x1p x1n vcm ibi1 hold holdb pd pdb vdd vss int1
XINT2 x1p x1n vg2p vg2n x2p x2n x2p x2n vcm65 ibi2 hold holdb pd pdb vdd vss int2
CCMPP x2p 0 20f
CCMPN x2n 0 20f

* OTA1 TAIL CURRENTS
* The extracted core renumbers its devices, so their currents can't be read.
* Replicas of the tail and the CMFB tail are driven to the cell's own gate and
* drain voltages by controlled sources, which load nothing.
ERNB rnb vss xcore.xota.nb vss 1
ERT rtail vss xcore.xota.tail vss 1
ERCT rctail vss xcore.xota.ctail vss 1
XRT rtail rnb vss vss sg13_lv_nmos w=2u l=4u m=8
XRCT rctail rnb vss vss sg13_lv_nmos w=2u l=4u m=4

* The rppd models' near-zero currents need more than 100 iterations in gmin
* stepping. With the default the operating point fell back to a transient one.
.option itl1=1000

.control
set num_threads=1
save op on fbp fbn vcm vprp#branch vprn#branch rctail ert#branch erct#branch @n.xrct.nsg13_lv_nmos[vdss]

* OUTPUT COMMON MODE
op
let cmout = (v(op) + v(on)) / 2
let cmerr = 1000 * abs(cmout - v(vcm))
echo "out_cm_v = $&cmout"
echo "out_cm_error_mv = $&cmerr"

* TAIL CURRENTS
* The margin is the CMFB tail's drain voltage less the model's vdss, negative in triode.
let tailua = -1e6 * ert#branch
let ctailua = -1e6 * erct#branch
let ctailsat = 1000 * (v(rctail) - @n.xrct.nsg13_lv_nmos[vdss])
echo "ota1_tail_ua = $&tailua"
echo "ota1_cmfb_tail_ua = $&ctailua"
echo "ota1_cmfb_tail_vds_margin_mv = $&ctailsat"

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
