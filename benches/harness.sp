* Bench sources shared by the loop benches. The deck sets tclk, refinit, tref,
* trel, tclkon and testlevel, and drives the mixer's currents itself. Drivers run
* from their own supply, so the converter's current is i(vdd) alone.

vbench vddb 0 {vdd}

* CLOCK: 128 MHz from tclkon, falling at every multiple of tclk after it
* A pulse source with 100 ps edges, because a sine squared up by the same
* inverters stopped runs with a timestep too small (see doc/notes on the
* bench clock).
vclk0 clks 0 pulse(0 {vdd} {tclkon+tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk0 clks clk0 1k
xclkdrv1 clk1 clk0 vddb 0 sg13g2_inv_1
xclkdrv2 clk clk1 vddb 0 sg13g2_inv_4

* POWER-DOWN AND TEST PINS
vpd0 pd0 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
xpddrv pd pd0 vddb 0 sg13g2_buf_2
vtest0 test0 0 {testlevel}
xtestdrv test test0 vddb 0 sg13g2_buf_1

* REFERENCES: valid from tref, or from the start with refinit = 1
vref0 vref0 0 pwl(0 {refinit} {tref} {refinit} {tref+100n} 1.0)
rvref vref0 vref 100
iiref 0 iref pwl(0 {10u*refinit} {tref} {10u*refinit} {tref+100n} 10u)

* NORTON MIXER: 20 kOhm a side to 0.5 V
vmix mix 0 0.5
rmixp iinp mix 20k
rmixn iinn mix 20k

* OUTPUT LOAD
cbs bs 0 200f
