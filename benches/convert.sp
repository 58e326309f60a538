DC transfer at -50, 0 and +50 percent of full scale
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

* INPUT STEPS: -9.85 uA to clock 192, 0 to clock 320, +9.85 uA after
* Each step starts 3.75 ns after its clock edge. A breakpoint on the edge
* itself stopped the run with a timestep too small.
imixp mix iinp pwl(0 -4.925u {trel+1.50375u} -4.925u {trel+1.51375u} 0 {trel+2.50375u} 0 {trel+2.51375u} 4.925u)
imixn mix iinn pwl(0 4.925u {trel+1.50375u} 4.925u {trel+1.51375u} 0 {trel+2.50375u} 0 {trel+2.51375u} -4.925u)

.control
save clk pd bs xdut.vcm xdut.c1p xdut.c1n
tran 0.2n 3.58u
* POWER-DOWN STATE AT THE START
let vcmstart = v(xdut.vcm)[0]
let c1start = 0.5 * (v(xdut.c1p)[0] + v(xdut.c1n)[0])
echo "start_vcm_v = $&vcmstart"
echo "start_c1_cm_v = $&c1start"
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let pd = v(pd)
let bs = v(bs)
wrdata trace.txt clk pd bs
.endc
.end
