test mode at 25 and 75 percent of the test full scale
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

* TESTER CURRENT: 4.925 uA to clock 192, 14.775 uA after
* 25% and 75% of the test full scale of 19.7 uA. The step starts 3.75 ns
* after its clock edge, as in the convert bench.
iitest 0 itest pwl(0 4.925u {trel+1.50375u} 4.925u {trel+1.51375u} 14.775u)

.control
save clk pd bs vdd#branch xdut.hold xdut.vcm xdut.c1p xdut.c1n xdut.v2p xdut.v2n
tran 0.2n 2.58u

* SUPPLY CURRENT AT 75%, CLOCKS 257 TO 320
meas tran iavg avg i(vdd) from=2.0625u to=2.5625u
let idd = -iavg*1e6
echo "idd_ua = $&idd"

* COMMON MODES AT THE END OF THE HOLD
meas tran thold when v(xdut.hold)=0.5 fall=1
let tsample = thold - 1n
meas tran vcm_v find v(xdut.vcm) at=$&tsample
meas tran c1p find v(xdut.c1p) at=$&tsample
meas tran c1n find v(xdut.c1n) at=$&tsample
meas tran v2p find v(xdut.v2p) at=$&tsample
meas tran v2n find v(xdut.v2n) at=$&tsample
let c1cm = (c1p + c1n)/2
let v2cm = (v2p + v2n)/2
echo "c1_cm_v = $&c1cm"
echo "v2_cm_v = $&v2cm"

* C1 COMMON MODE AT THE END OF EACH WINDOW
meas tran c1p_25 find v(xdut.c1p) at=1.5625u
meas tran c1n_25 find v(xdut.c1n) at=1.5625u
meas tran c1p_75 find v(xdut.c1p) at=2.5625u
meas tran c1n_75 find v(xdut.c1n) at=2.5625u
let c1cm25 = (c1p_25 + c1n_25)/2
let c1cm75 = (c1p_75 + c1n_75)/2
echo "c1_cm_25_v = $&c1cm25"
echo "c1_cm_75_v = $&c1cm75"

set wr_singlescale
set wr_vecnames
let clk = v(clk)
let pd = v(pd)
let bs = v(bs)
wrdata trace.txt clk pd bs
.endc
.end
