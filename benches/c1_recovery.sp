test mode: C1 common mode recovering from a low start
.include $ROOT/levels/integrators.sp

vdd vdd 0 {vdd}

* REFERENCES AND CONTROLS: references on, test mode, C1 park released, integrators held
vref0 vref0 0 1.0
rvref vref0 vref 100
iiref 0 iref 10u
vpd pd 0 0
vpdb pdb 0 {vdd}
vtest test 0 {vdd}
vtestb testb 0 0
vhold hold 0 {vdd}
vholdb holdb 0 0
vrun run 0 0

* MIXER SIDE: the input switches are open
vmix mix 0 0.5
rmixp iinp mix 20k
rmixn iinn mix 20k
iitest 0 itest 0

* BLOCKS
xbias iref vref vcm vcm65 ib1 ibi1 ibi2 ibd pd pdb vdd 0 bias
xsw iinp iinn c1p c1n itest test testb run vcm pd pdb vdd 0 inswitch
xcore c1p c1n v2p v2n v2p v2n vcm ib1 pd pdb vdd 0 core

* INTEGRATORS AS LOAD, MODDAC LEGS AT MID-REFERENCE
vleg leg 0 0.5
rd1p vg1p leg 100k
rd1n vg1n leg 100k
rd2p vg2p leg 200k
rd2n vg2n leg 200k
xint1 v2p v2n vg1p vg1n x1p x1n x1p x1n vcm ibi1 hold holdb pd pdb vdd 0 int1
xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n vcm65 ibi2 hold holdb pd pdb vdd 0 int2
ccmpp x2p 0 20f
ccmpn x2n 0 20f

* LOW START: C1 and ota1's outputs near vss, the state seen without a C1 termination
.ic v(c1p)=0.2 v(c1n)=0.2 v(v2p)=0.02 v(v2n)=0.02

.control
tran 1n 8u
meas tran c1p find v(c1p) at=8u
meas tran c1n find v(c1n) at=8u
meas tran v2p find v(v2p) at=8u
meas tran v2n find v(v2n) at=8u
meas tran vcm_v find v(vcm) at=8u
let c1cm = (c1p + c1n)/2
let v2cm = (v2p + v2n)/2
echo "c1_cm_v = $&c1cm"
echo "v2_cm_v = $&v2cm"
.endc
.end
