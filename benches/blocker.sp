half full scale under an 8 MHz blocker of twice full scale
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
.param tclk=7.8125n tref=0 trel={660*tclk} tclkon={652*tclk} testlevel=0
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
vitest itest 0 0

* -9.85 uA DC and 39.4 uA peak at 8 MHz, differential
imixp mix iinp sin(-4.925u 19.7u 8meg)
imixn mix iinn sin(4.925u -19.7u 8meg)

.control
tran 0.2n 6.67u 5.05u
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let pd = v(pd)
let bs = v(bs)
wrdata trace.txt clk pd bs
.endc
.end
