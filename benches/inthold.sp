inthold: integrators through the start-up hold and after release
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vref0 vref0 0 1.0
rvref vref0 vref 100
iiref 0 iref 10u
xbias iref vref vcm vcm65 ib1 ibi1 ibi2 ibd pd pdb vdd 0 bias

* POWER-DOWN AND HOLD
* pd falls at 100 ns and hold 250 ns later, as the 32-clock counter does.
vpd pd 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vpdb pdb 0 pwl(0 0 100n 0 100.1n {vdd})
vhold hold 0 pwl(0 {vdd} 350n {vdd} 350.1n 0)
vholdb holdb 0 pwl(0 0 350n 0 350.1n {vdd})

* CORE OUTPUT STAND-IN
vv2 v2 0 0.5
rv2p v2 v2p 1k
rv2n v2 v2n 1k

* BIT: zero in hold, as clkgen sets it, then alternating every clock
vbit bit 0 pulse(0 {vdd} 354n 50p 50p 7.7625n 15.625n)
vbitb bitb 0 pulse({vdd} 0 354n 50p 50p 7.7625n 15.625n)

* INTEGRATORS, LEGS AND COMPARATOR LOAD
xint1 v2n v2p vg1p vg1n x1p x1n x1p x1n vcm ibi1 hold holdb pd pdb vdd 0 int1
xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n vcm65 ibi2 hold holdb pd pdb vdd 0 int2
xdac bit bitb vref vg1n vg1p vg2p vg2n cn cp pd pdb vdd 0 moddac
xrsp x2p cp 0 rppd w=0.5u l=17.47u
xrsn x2n cn 0 rppd w=0.5u l=17.47u
ccp cp 0 20f
ccn cn 0 20f

.control
save x1p x1n x2p x2n vcm vcm65
tran 0.5n 460n 0 0.5n

* OUTPUT COMMON MODES AT THE END OF THE HOLD AND 13 CLOCKS LATER
meas tran x1p_h find v(x1p) at=349n
meas tran x1n_h find v(x1n) at=349n
meas tran x2p_h find v(x2p) at=349n
meas tran x2n_h find v(x2n) at=349n
meas tran x2p_r find v(x2p) at=452n
meas tran x2n_r find v(x2n) at=452n
meas tran vcm_h find v(vcm) at=349n
meas tran vcm65_h find v(vcm65) at=349n
let cm1 = (x1p_h + x1n_h) / 2
let cm2 = (x2p_h + x2n_h) / 2
let cm2r = (x2p_r + x2n_r) / 2
let err1 = 1000 * abs(cm1 - vcm_h)
let err2 = 1000 * max(abs(cm2 - vcm65_h), abs(cm2r - vcm65_h))
echo "int1_cm_v = $&cm1"
echo "int2_cm_v = $&cm2"
echo "int2_cm_released_v = $&cm2r"
echo "int1_cm_error_mv = $&err1"
echo "int2_cm_error_mv = $&err2"
.endc
.end
