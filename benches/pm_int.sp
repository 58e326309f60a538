pm_int: integrator loop gains at each otaint output, differential and common mode
.include $ROOT/levels/integrators.sp

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VSS vss 0 0
VREFCM vcms 0 0.5
RREFCM vcms vcm 100
VREF65 vcm65s 0 0.65
RREF65 vcm65s vcm65 100
IBI1 vdd ibi1 2.5u
IBI2 vdd ibi2 2.5u
VPD pd 0 0
VPDB pdb 0 {vdd}
VHOLD hold 0 0
VHOLDB holdb 0 {vdd}

* CORE OUTPUT STAND-IN
VV2 v2 0 0.5
RV2P v2 v2p 200
RV2N v2 v2n 200

* DAC LEGS AT MID-SCALE
VLEG leg 0 0.5
RD1P vg1p leg 100k
RD1N vg1n leg 100k
RD2P vg2p leg 200k
RD2N vg2n leg 200k

* INT1, PROBED AT ITS OUTPUT PORTS
XINT1 v2p v2n vg1p vg1n a1p a1n b1p b1n vcm ibi1 hold holdb pd pdb vdd vss int1
VP1P b1p a1p dc 0 ac 0
VP1N b1n a1n dc 0 ac 0
IP1P 0 b1p dc 0 ac 0
IP1N 0 b1n dc 0 ac 0

* INT2, PROBED AT ITS OUTPUT PORTS, COMPARATOR LOAD
XINT2 b1p b1n vg2p vg2n a2p a2n b2p b2n vcm65 ibi2 hold holdb pd pdb vdd vss int2
VP2P b2p a2p dc 0 ac 0
VP2N b2n a2n dc 0 ac 0
IP2P 0 b2p dc 0 ac 0
IP2N 0 b2n dc 0 ac 0
CCMPP b2p 0 20f
CCMPN b2n 0 20f

* The rppd models' near-zero currents need more than 100 iterations in gmin
* stepping. With the default the operating point fell back to a transient one.
.option itl1=1000

.control
set num_threads=1
save a1p a1n b1p b1n a2p a2n b2p b2n vcm vcm65 vp1p#branch vp1n#branch vp2p#branch vp2n#branch

* OUTPUT COMMON MODES
op
let cm1 = (v(a1p) + v(a1n)) / 2
let cm2 = (v(a2p) + v(a2n)) / 2
let err1 = 1000 * abs(cm1 - v(vcm))
let err2 = 1000 * abs(cm2 - v(vcm65))
echo "int1_cm_v = $&cm1"
echo "int2_cm_v = $&cm2"
echo "int1_cm_error_mv = $&err1"
echo "int2_cm_error_mv = $&err2"

* int1: differential voltage and current, common-mode voltage and current
alter @vp1p[acmag] = 0.5
alter @vp1n[acmag] = -0.5
ac dec 40 10 10g
alter @vp1p[acmag] = 0
alter @vp1n[acmag] = 0
alter @ip1p[acmag] = 0.5
alter @ip1n[acmag] = -0.5
ac dec 40 10 10g
alter @ip1p[acmag] = 0
alter @ip1n[acmag] = 0
alter @vp1p[acmag] = 0.5
alter @vp1n[acmag] = 0.5
ac dec 40 10 10g
alter @vp1p[acmag] = 0
alter @vp1n[acmag] = 0
alter @ip1p[acmag] = 0.5
alter @ip1n[acmag] = 0.5
ac dec 40 10 10g
alter @ip1p[acmag] = 0
alter @ip1n[acmag] = 0

* int2: the same four runs
alter @vp2p[acmag] = 0.5
alter @vp2n[acmag] = -0.5
ac dec 40 10 10g
alter @vp2p[acmag] = 0
alter @vp2n[acmag] = 0
alter @ip2p[acmag] = 0.5
alter @ip2n[acmag] = -0.5
ac dec 40 10 10g
alter @ip2p[acmag] = 0
alter @ip2n[acmag] = 0
alter @vp2p[acmag] = 0.5
alter @vp2n[acmag] = 0.5
ac dec 40 10 10g
alter @vp2p[acmag] = 0
alter @vp2n[acmag] = 0
alter @ip2p[acmag] = 0.5
alter @ip2n[acmag] = 0.5
ac dec 40 10 10g

* Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let tv = -(ac1.v(a1p) - ac1.v(a1n)) / (ac1.v(b1p) - ac1.v(b1n))
let iab = -(ac2.vp1p#branch - ac2.vp1n#branch)
let ti = -iab / (iab + 1)
let t1dm = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac3.v(a1p) + ac3.v(a1n)) / (ac3.v(b1p) + ac3.v(b1n))
let iab = -(ac4.vp1p#branch + ac4.vp1n#branch)
let ti = -iab / (iab + 1)
let t1cm = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(a2p) - ac5.v(a2n)) / (ac5.v(b2p) - ac5.v(b2n))
let iab = -(ac6.vp2p#branch - ac6.vp2n#branch)
let ti = -iab / (iab + 1)
let t2dm = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac7.v(a2p) + ac7.v(a2n)) / (ac7.v(b2p) + ac7.v(b2n))
let iab = -(ac8.vp2p#branch + ac8.vp2n#branch)
let ti = -iab / (iab + 1)
let t2cm = (tv * ti - 1) / (tv + ti + 2)

let mag1dm = abs(t1dm)
let mag1cm = abs(t1cm)
let mag2dm = abs(t2dm)
let mag2cm = abs(t2cm)
* Margins from the wrapped phase, folded into -180 to 180 deg. The unwrapped phase
* picked up a turn at int1's common-mode doublet near 8 MHz (Rin1 and Rdac1 against
* Ci1), which no crossing is near.
let ph1dm = 180 + 180/pi * ph(t1dm)
let ph1cm = 180 + 180/pi * ph(t1cm)
let ph2dm = 180 + 180/pi * ph(t2dm)
let ph2cm = 180 + 180/pi * ph(t2cm)
let ph1dm = ph1dm - 360 * (ph1dm gt 180)
let ph1cm = ph1cm - 360 * (ph1cm gt 180)
let ph2dm = ph2dm - 360 * (ph2dm gt 180)
let ph2cm = ph2cm - 360 * (ph2cm gt 180)
meas ac ugf1dm when mag1dm = 1 fall = 1
meas ac ugf1cm when mag1cm = 1 fall = 1
meas ac ugf2dm when mag2dm = 1 fall = 1
meas ac ugf2cm when mag2cm = 1 fall = 1
meas ac pm1dm find ph1dm at = ugf1dm
meas ac pm1cm find ph1cm at = ugf1cm
meas ac pm2dm find ph2dm at = ugf2dm
meas ac pm2cm find ph2cm at = ugf2cm
let pmdm = min(pm1dm, pm2dm)
let pmcm = min(pm1cm, pm2cm)
let u1 = ugf1dm / 1e6
let u2 = ugf2dm / 1e6
meas ac tpk1 max mag1dm
meas ac tpk2 max mag2dm
let g1 = db(tpk1)
let g2 = db(tpk2)
echo "pm_dm = $&pmdm"
echo "pm_cm = $&pmcm"
echo "pm_dm_int1 = $&pm1dm"
echo "pm_dm_int2 = $&pm2dm"
echo "pm_cm_int1 = $&pm1cm"
echo "pm_cm_int2 = $&pm2cm"
echo "ugf_int1_mhz = $&u1"
echo "ugf_int2_mhz = $&u2"
echo "tpeak_int1_db = $&g1"
echo "tpeak_int2_db = $&g2"
.endc
.end
