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
* stepping. At ss_cold_high, 1000 Newton iterations still ended in ota1's low
* state, with its outputs near vss, where 5000 reach the balanced point.
.option itl1=5000

* NODESETS
* int1 and int2 have no DC feedback, and from ngspice's own start Newton, gmin
* and source stepping all missed the operating point at ss_cold. These values,
* the balanced state at ss_cold, start Newton near it at every corner. They are
* released before the last iterations, so the point found is a true solution.
.nodeset v(ib)=0.844 v(xcore.xota.nb)=0.437 v(xcore.xota.nbd)=0.832 v(xcore.xota.nbs)=0.182 v(xcore.xota.nbsink)=0.437
.nodeset v(xcore.xota.tail)=0.169 v(xcore.xota.xp)=0.327 v(xcore.xota.xn)=0.327 v(xcore.xota.d1p)=0.508 v(xcore.xota.d1n)=0.508
.nodeset v(xcore.xota.pb)=0.224 v(xcore.xota.pbs)=0.163 v(xcore.xota.vcas)=0.701 v(xcore.xota.da)=0.372 v(xcore.xota.db)=0.336
.nodeset v(xcore.xota.ctail)=0.208 v(xcore.xota.scm)=0.492 v(op)=0.492 v(on)=0.492 v(fbp)=0.492 v(fbn)=0.492
.nodeset v(c1p)=0.499 v(c1n)=0.499 v(xcore.vgp)=0.499 v(xcore.vgn)=0.499
.nodeset v(x1p)=0.487 v(x1n)=0.487 v(vg1p)=0.496 v(vg1n)=0.496 v(x2p)=0.634 v(x2n)=0.634 v(vg2p)=0.493 v(vg2n)=0.493
.nodeset v(ibi1)=0.716 v(ibi2)=0.711 v(xint1.pb)=0.475 v(xint2.pb)=0.475
.nodeset v(xint1.xota.nb)=0.38 v(xint1.xota.nbd)=0.702 v(xint1.xota.nbs)=0.155 v(xint1.xota.nbsink)=0.38
.nodeset v(xint1.xota.tail)=0.132 v(xint1.xota.xp)=0.255 v(xint1.xota.xn)=0.255 v(xint1.xota.d1p)=0.449 v(xint1.xota.d1n)=0.449
.nodeset v(xint1.xota.zp)=0.449 v(xint1.xota.zn)=0.449 v(xint1.xota.vcas)=0.69 v(xint1.xota.da)=0.492 v(xint1.xota.db)=0.462
.nodeset v(xint1.xota.ctail)=0.125 v(xint1.xota.scm)=0.487 v(xint1.xota.pbs)=0.133
.nodeset v(xint2.xota.nb)=0.376 v(xint2.xota.nbd)=0.695 v(xint2.xota.nbs)=0.286 v(xint2.xota.nbsink)=0.376
.nodeset v(xint2.xota.tail)=0.146 v(xint2.xota.xp)=0.305 v(xint2.xota.xn)=0.305 v(xint2.xota.d1p)=0.514 v(xint2.xota.d1n)=0.514
.nodeset v(xint2.xota.zp)=0.514 v(xint2.xota.zn)=0.514 v(xint2.xota.vcas)=0.69 v(xint2.xota.da)=0.496 v(xint2.xota.db)=0.462
.nodeset v(xint2.xota.ctail)=0.253 v(xint2.xota.scm)=0.634 v(xint2.xota.pbs)=0.262

.control
set num_threads=1
save op on fbp fbn vcm vprp#branch vprn#branch rctail ert#branch erct#branch @n.xrct.nsg13_lv_nmos[vdss]

* CONVERGENCE
* A step of 0 deselects ngspice's transient fallback, so an operating point that
* Newton, gmin and source stepping all miss fails and sets sim_status. Every ac
* run solves its own operating point and is counted the same way.
optran 1 1 1 0 10u 0
set failed = 0

* OUTPUT COMMON MODE
op
let count = $failed + $sim_status
set failed = $&count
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
let count = $failed + $sim_status
set failed = $&count
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 0.5
alter @iprn[acmag] = -0.5
ac dec 40 10 10g
let count = $failed + $sim_status
set failed = $&count

* common mode: voltage, then current injection
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 0.5
alter @vprn[acmag] = 0.5
ac dec 40 10 10g
let count = $failed + $sim_status
set failed = $&count
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 0.5
alter @iprn[acmag] = 0.5
ac dec 40 10 10g
let count = $failed + $sim_status
set failed = $&count

* A failed ac run makes no plot, and the later ones would take its name.
if $failed = 0
echo "op_converged = 1"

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
else
echo "op_converged = 0"
end
.endc
.end
