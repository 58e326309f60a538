test mode at 75 percent of the test full scale
.include $ROOT/levels/integrators.sp
.include $ROOT/levels/modulator.sp
.include $ROOT/levels/fadc.sp
.param tclk=7.8125n refinit=0 tref=0 trel={660*tclk} tclkon={652*tclk} testlevel={vdd}
.include $ROOT/benches/harness.sp

vdd vdd 0 {vdd}
xdut iinp iinn itest iref vref clk pd test bs vdd 0 fadc
imixp mix iinp 0
imixn mix iinn 0

* TESTER CURRENT: 75% of FS_test = 16.5 uA
iitest 0 itest pwl(0 0 0.1u 12.375u)

.control
tran 0.2n 6.67u 5.05u
meas tran iavg avg i(vdd) from=5.65625u to=6.65625u
let idd = -iavg*1e6
echo "idd_ua = $&idd"
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let pd = v(pd)
let bs = v(bs)
wrdata trace.txt clk pd bs
.endc
.end
