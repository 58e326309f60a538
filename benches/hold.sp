common modes at the end of the start-up hold
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
.param tclk=7.8125n refinit=0 tref=0 trel={660*tclk} tclkon={659*tclk} testlevel=0
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
vitest itest 0 0

* HALF FULL SCALE, AS IN THE WAKE-UP BENCH
imixp mix iinp 4.925u
imixn mix iinn -4.925u

.control
* The 10 ns step limit leaves the 5 us of power-down about 500 time points.
* At tt the common modes read within 1 uV of a run at 2 ns, which read within
* 0.3 mV of one at 0.2 ns. The clock starts one period before pd falls,
* because the counter is cleared in power-down and a clock there only costs.
* Hold falls 1.3 to 2.1 ns after the 32nd falling clock edge (5406.25 ns), and
* the run ends 0.7 ns before the comparator's first clock after it, because
* nothing later bears on these rows.
tran 0.2n 5.4095u 5.1u 10n

* SAMPLED 1 ns BEFORE HOLD FALLS
meas tran thold when v(xdut.hold)=0.5 fall=1
let tsample = thold - 1n
meas tran vcm_v find v(xdut.vcm) at=$&tsample
meas tran vcm65_v find v(xdut.vcm65) at=$&tsample
meas tran c1p find v(xdut.c1p) at=$&tsample
meas tran c1n find v(xdut.c1n) at=$&tsample
meas tran v2p find v(xdut.v2p) at=$&tsample
meas tran v2n find v(xdut.v2n) at=$&tsample
meas tran x1p find v(xdut.xmod.x1p) at=$&tsample
meas tran x1n find v(xdut.xmod.x1n) at=$&tsample
let c1cm = (c1p + c1n)/2
let v2cm = (v2p + v2n)/2
let x1cm = (x1p + x1n)/2
let tend = (thold - 5.15625u)/7.8125n
echo "hold_clocks = $&tend"
echo "c1_cm_v = $&c1cm"
echo "v2_cm_v = $&v2cm"
echo "int1_cm_v = $&x1cm"
.endc
.end
