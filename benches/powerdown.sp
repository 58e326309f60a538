power-down current with the references off and the clock running
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
.param tclk=7.8125n refinit=0 tref=1 trel=1 tclkon=0 testlevel=0
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
vitest itest 0 0
imixp mix iinp 0
imixn mix iinn 0

.control
tran 0.2n 1u
meas tran iavg avg i(vdd) from=0.5u to=1u
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
