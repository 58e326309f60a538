odac's edge charge against the differential voltage of the C1 nodes
.include $ROOT/levels/integrators.sp
* The clock, hold and comparator drive are those of the timing deck, so the bit
* rises at falling edges 8, 12, 16, ... after tclkon and falls at 10, 14, 18, ...
* odac drives C1 nodes held by sources, whose difference v1 is 0 up to edge
* 11.5, +dv1 up to edge 19.5 and -dv1 after it.
.param tclk=7.8125n tclkon=256n swing=0.1 dv1=0.04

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

* CONTROL, REFERENCES AND INPUT
xclk clk pd q qb pdb hold holdb clkc bit bitb bs vdd 0 clkgen
xtest testb test vdd 0 sg13g2_inv_1
xbias iref vref vcm vcm65 ib1 ibi1 ibi2 ibd pd pdb vdd 0 bias

* OUTER DAC into C1, crossed as in the loop
xdac bit bitb hold holdb dacp dacn ibd pd pdb vdd 0 odac
vdacp dacp c1n 0
vdacn dacn c1p 0
vc1p c1p 0 pwl(0 0.5 {tclkon+11.5*tclk} 0.5 {tclkon+11.5*tclk+0.2n} {0.5+dv1/2}
+ {tclkon+19.5*tclk} {0.5+dv1/2} {tclkon+19.5*tclk+0.2n} {0.5-dv1/2})
vc1n c1n 0 pwl(0 0.5 {tclkon+11.5*tclk} 0.5 {tclkon+11.5*tclk+0.2n} {0.5-dv1/2}
+ {tclkon+19.5*tclk} {0.5-dv1/2} {tclkon+19.5*tclk+0.2n} {0.5+dv1/2})

* MODDAC, its legs into the comparator input and held virtual grounds
xmoddac bit bitb vref d1p d1n d2p d2n d3p d3n pd pdb vdd 0 moddac
vleg1p d1p 0 0.5
vleg1n d1n 0 0.5
vleg2p d2p 0 0.65
vleg2n d2n 0 0.65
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
xwbit bit 0 cparasitic c=10f
xwbitb bitb 0 cparasitic c=10f
xwclkc clkc 0 cparasitic c=10f
xwvcm vcm 0 cparasitic c=20f
xwcp cp 0 cparasitic c=3f
xwcn cn 0 cparasitic c=3f
cbs bs 0 200f

.control
save v(clk) v(bit) i(vdacp) i(vdacn)
tran 0.2n 485n
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let bit = v(bit)
let odac = i(vdacp) - i(vdacn)
wrdata charge.txt clk bit odac
.endc
.end
