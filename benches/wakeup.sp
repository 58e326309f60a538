wake-up from power-down at half full scale
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
.param tclk=7.8125n refinit=0 tref=0 trel={660*tclk} tclkon={652*tclk} testlevel=0
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
vitest itest 0 0

* HALF FULL SCALE: 9.85 uA differential
imixp mix iinp 4.925u
imixn mix iinn -4.925u

* The step limit is 2 ns through the 5 us of reference lead, which halves the
* run. Once the clock runs, the harness's step guard holds the steps to 0.2 ns.
* Without the guard a 2 ns limit stopped the run with a timestep too small.

.control
save clk pd bs
tran 0.2n 6.67u 5.05u 2n
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let pd = v(pd)
let bs = v(bs)
wrdata trace.txt clk pd bs
.endc
.end
