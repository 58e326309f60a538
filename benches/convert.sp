DC transfer at -50, 0 and +50 percent of full scale
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
.param tclk=7.8125n tref=0 trel={660*tclk} tclkon={652*tclk} testlevel=0
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
vitest itest 0 0

* INPUT STEPS: -9.85 uA to clock 192, 0 to clock 320, +9.85 uA after
* Each step starts 3.75 ns after its clock edge. A breakpoint on the edge
* itself stopped the run with a timestep too small.
imixp mix iinp pwl(0 -4.925u 6.66u -4.925u 6.67u 0 7.66u 0 7.67u 4.925u)
imixn mix iinn pwl(0 4.925u 6.66u 4.925u 6.67u 0 7.66u 0 7.67u -4.925u)

.control
tran 0.2n 8.67u 5.05u
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let pd = v(pd)
let bs = v(bs)
wrdata trace.txt clk pd bs
.endc
.end
