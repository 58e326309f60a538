active supply current with no input
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
.param tclk=7.8125n tref=0 trel={660*tclk} tclkon={652*tclk} testlevel=0
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
vitest itest 0 0
imixp mix iinp 0
imixn mix iinn 0

* AVERAGE OVER CLOCKS 49 TO 112 AFTER RELEASE
.control
tran 0.2n 6.04u 5.5u
meas tran iavg avg i(vdd) from=5.53125u to=6.03125u
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
