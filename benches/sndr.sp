SNDR of the loop with a -6 dBFS 187.5 kHz tone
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

* TONE: 9.85 uA peak differential, three periods in 2048 clocks
imixp mix iinp sin(0 4.925u 187.5k)
imixn mix iinn sin(0 -4.925u 187.5k)

* 256 clocks of settling, then the 2048-clock record
.control
save clk pd bs
tran 0.2n 18.08u
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let pd = v(pd)
let bs = v(bs)
wrdata trace.txt clk pd bs
.endc
.end
