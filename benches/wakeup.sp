wake-up from power-down at half full scale
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
* The run starts from the converged power-down state with the references on,
* and pd falls after eight clocks. The bench hold keeps the 5 us reference lead
* of the port table at every corner.
.param tclk=7.8125n refinit=1 tref=0 trel={8*tclk} tclkon=0 testlevel=0
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
vitest itest 0 0

* HALF FULL SCALE: 9.85 uA differential
imixp mix iinp 4.925u
imixn mix iinn -4.925u

.control
save clk pd bs
tran 0.2n 1.58u
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let pd = v(pd)
let bs = v(bs)
wrdata trace.txt clk pd bs
.endc
.end
