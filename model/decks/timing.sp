falling clk edge to the odac and moddac leg currents, bit toggling in the opened loop
.include $ROOT/levels/integrators.sp
* The loop is opened at the comparator input, where a square wave through the
* passive-sum resistors takes the place of int2's output. pd falls at once and
* the clock stays parked low for 200 ns while the references and the odac gate
* line settle in hold. 28 cycles of 2 ns then bring the hold near the loop's
* own 250 ns, and 128 MHz cycles follow from tclkon. The 32nd falling edge, at
* tclkon + 4 tclk, ends the hold. The bit then reads 1, 0, 0, 1, 1, 0, 0, ...
* from tclkon + 5 tclk, so int1 swings about its reset state.
.param tclk=7.8125n tclkon=256n swing=0.1

* SUPPLIES
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* CLOCK
vclkh clkh 0 pulse(0 {vdd} 200n 100p 100p 0.9n 2n 28)
vclk0 clks clkh pulse(0 {vdd} {tclkon+tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk0 clks clk0 1k
xclkdrv1 clk1 clk0 vddb 0 sg13g2_inv_1
xclkdrv2 clk clk1 vddb 0 sg13g2_inv_4

* POWER-DOWN AND TEST PINS
vpd0 pd0 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
xpddrv pd pd0 vddb 0 sg13g2_buf_2
vtest0 test0 0 0
xtestdrv test test0 vddb 0 sg13g2_buf_1
vitest itest 0 0

* REFERENCES
vref0 vref0 0 1.0
rvref vref0 vref 100
iiref 0 iref 10u

* NORTON MIXER: 20 kOhm a side to 0.5 V, no signal
vmix mix 0 0.5
rmixp iinp mix 20k
rmixn iinn mix 20k

* CONTROL, REFERENCES AND INPUT
xclk clk pd q qb pdb hold holdb clkc bit bitb bs vdd 0 clkgen
xtest testb test vdd 0 sg13g2_inv_1
xbias iref vref vcm vcm65 ib1 ibi1 ibi2 ibd pd pdb vdd 0 bias
xsw iinp iinn c1p c1n itest test testb hold vcm pd pdb vdd 0 inswitch
xcore c1p c1n v2p v2n v2p v2n vcm ib1 pd pdb vdd 0 core

* OUTER DAC into C1, crossed as in the loop
xdac bit bitb hold holdb dacp dacn ibd pd pdb vdd 0 odac
vdacp dacp c1n 0
vdacn dacn c1p 0

* INTEGRATORS AND LEGS
xint1 v2n v2p vg1p vg1n x1p x1n x1p x1n vcm ibi1 hold holdb pd pdb vdd 0 int1
xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n vcm65 ibi2 hold holdb pd pdb vdd 0 int2
xmoddac bit bitb vref d1p d1n d2p d2n d3p d3n pd pdb vdd 0 moddac
vleg1p d1p vg1n 0
vleg1n d1n vg1p 0
vleg2p d2p vg2p 0
vleg2n d2n vg2n 0
vleg3p d3p cn 0
vleg3n d3n cp 0

* COMPARATOR INPUT
* Swings 0.1 V a side about vcm65, against 21 mV a side from the direct-path
* leg, and moves 2 ns after a falling edge, clear of both clock edges. int2's
* outputs carry only their wire load here.
vsqp sqp 0 pulse({0.65+swing} {0.65-swing} {tclkon+5*tclk+2n} 200p 200p {2*tclk-200p} {4*tclk})
vsqn sqn 0 pulse({0.65-swing} {0.65+swing} {tclkon+5*tclk+2n} 200p 200p {2*tclk-200p} {4*tclk})
xrsp sqp cp 0 rppd w=0.5u l=17.47u
xrsn sqn cn 0 rppd w=0.5u l=17.47u
xcomp cp cn clkc holdb q qb vdd 0 comp

* WIRE LOADS AND PAD
xwv2p v2p 0 cparasitic c=15f
xwv2n v2n 0 cparasitic c=15f
xwbit bit 0 cparasitic c=10f
xwbitb bitb 0 cparasitic c=10f
xwclkc clkc 0 cparasitic c=10f
xwvcm vcm 0 cparasitic c=20f
xwx1p x1p 0 cparasitic c=8f
xwx1n x1n 0 cparasitic c=8f
xwx2p x2p 0 cparasitic c=5f
xwx2n x2n 0 cparasitic c=5f
xwcp cp 0 cparasitic c=3f
xwcn cn 0 cparasitic c=3f
cbs bs 0 200f

.control
save v(clk) v(bit) i(vdacp) i(vdacn) i(vleg1p) i(vleg1n) i(vleg2p) i(vleg2n) i(vleg3p) i(vleg3n)
+ v(xmoddac.a1p) v(xmoddac.a1n) v(xmoddac.a2p) v(xmoddac.a2n) v(xmoddac.a3p) v(xmoddac.a3n)
tran 0.2n 344n
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let bit = v(bit)
let odac = i(vdacp) - i(vdacn)
let leg1 = i(vleg1p) - i(vleg1n)
let leg2 = i(vleg2p) - i(vleg2n)
let leg3 = i(vleg3p) - i(vleg3n)
let drive1 = v(xmoddac.a1p) - v(xmoddac.a1n)
let drive2 = v(xmoddac.a2p) - v(xmoddac.a2n)
let drive3 = v(xmoddac.a3p) - v(xmoddac.a3n)
wrdata timing.txt clk bit odac leg1 leg2 leg3 drive1 drive2 drive3
.endc
.end
