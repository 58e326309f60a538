active supply current with no input
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
* The run starts from the converged power-down state with the references on,
* and pd falls after eight clocks.
.param tclk=7.8125n refinit=1 tref=0 trel={8*tclk} tclkon=0 testlevel=0
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
vitest itest 0 0
imixp mix iinp 0
imixn mix iinn 0

* AVERAGE OVER CLOCKS 49 TO 112 AFTER RELEASE
.control
save vdd#branch xdut.vcm xdut.c1p xdut.c1n
tran 0.2n 0.95u
* POWER-DOWN STATE AT THE START
let vcmstart = v(xdut.vcm)[0]
let c1start = 0.5 * (v(xdut.c1p)[0] + v(xdut.c1n)[0])
echo "start_vcm_v = $&vcmstart"
echo "start_c1_cm_v = $&c1start"
meas tran iavg avg i(vdd) from=0.4375u to=0.9375u
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
