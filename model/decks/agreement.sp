ota1 output of the loop under a DC input that turns into a 3.3 MHz tone
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
* The run starts from the converged power-down state with the references on,
* and pd falls after eight clocks.
.param tclk=7.8125n refinit=1 tref=0 trel={8*tclk} tclkon=0 testlevel=0
.param idc=$IDC ttone=$TTONE ftone=$FTONE
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
vitest itest 0 0

* STIMULUS: idc from the start, idc*cos(2 pi ftone (t - ttone)) after ttone
* The phase of 90 degrees holds the sine source at its peak until ttone, so
* the current is continuous at the switch.
imixp mix iinp sin(0 {idc/2} {ftone} {ttone} 0 90)
imixn mix iinn sin(0 {-idc/2} {ftone} {ttone} 0 90)

.control
save xdut.v2p xdut.v2n
tran 0.2n $TEND
set wr_singlescale
set wr_vecnames
let v2 = v(xdut.v2p) - v(xdut.v2n)
wrdata trace.txt v2
.endc
.end
