test logic in d_cosim beside the loop in test mode at 75 percent
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
* The run starts from the converged power-down state with the references on,
* and pd falls after eight clocks.
.param tclk=7.8125n refinit=1 tref=0 trel={8*tclk} tclkon=0 testlevel={vdd}
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
imixp mix iinp 0
imixn mix iinn 0

* TESTER CURRENT: 75% of the test full scale of 19.7 uA
iitest 0 itest 14.775u

* TEST LOGIC
* The library is built from rtl/fadc_test.sv and the kit's cell models by
* `make cosim`. The window pins are tied to 108 and 116, four counts either
* side of the ideal 112 of 128.
abridge [clk pd test bs vddb 0] [dclk dpd dtest dbs dhigh dlow] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2}

alogic [dclk dpd dtest dbs
+ dlow dhigh dhigh dlow dhigh dhigh dlow dlow
+ dlow dhigh dhigh dhigh dlow dhigh dlow dlow] [ddone dpass] fadc_test
.model fadc_test d_cosim simulation="$ROOT/build/cosim/fadc_test.so"

aout [ddone dpass] [done pass] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an
* XSPICE device. It is set back, so the loop takes the same steps as in the
* other loop benches (trtol=1 nearly doubled the CPU time of convert at
* ss_cold, doc/notes on the bench clock).
set xtrtol=7
save clk pd bs done pass
tran 0.2n 2.12u

* PASS ONCE DONE RISES
meas tran tdone when v(done)=0.5 rise=1
let tpass = tdone + 1n
meas tran vpass find v(pass) at=$&tpass
let pass = vpass gt 0.5
let done_us = tdone*1e6
echo "pass = $&pass"
echo "done_us = $&done_us"

set wr_singlescale
set wr_vecnames
let clk = v(clk)
let pd = v(pd)
let bs = v(bs)
wrdata trace.txt clk pd bs
.endc
.end
