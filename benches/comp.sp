comp: comparator decision delay, DAC edge spread and clock-to-DAC delay at 128 MHz

* The clock is low at the start of every cycle and rises halfway. Cycle k
* samples the input at its rising edge, and the retimed bit reaches the DACs
* after the falling edge that ends it. pd falls at once, but the clock stays
* parked low for 150 ns while the bias settles, because the first 28 cycles
* then last only 2 ns to get through the 32-clock start-up hold quickly. Every
* later cycle is 7.8125 ns (128 MHz), and the hold ends with cycle 31. From
* cycle 28 on, the input changes 1 ns into each low phase and steps through
* +1 mV, -1 mV, +300 mV and -300 mV differential, so every cycle flips the bit.
* Cycles 34 to 39 are measured. The 1 mV edges of cycles 36 and 37 are compared
* with the mean of the 300 mV edges before and after them, which removes any
* slow drift of the DAC bias.

* SUPPLIES
* The comparator and clock generator have their own source, so idd_ua is
* theirs alone. The bench drivers have a third one.
vdig vddd 0 {vdd}
vana vdda 0 {vdd}
vbench vddb 0 {vdd}

* CLOCK AND POWER-DOWN
* 28 short cycles of 2 ns through the hold, then 128 MHz
vclkh clkh 0 pulse(0 {vdd} 151n 60p 60p 0.94n 2n 28)
vclk0 clk0 clkh pulse(0 {vdd} 209.90625n 60p 60p 3.84625n 7.8125n)
xclkdrv1 clk1 clk0 vddb 0 sg13g2_buf_2
xclkdrv2 clk clk1 vddb 0 sg13g2_buf_4
vpd0 pd0 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0)
xpddrv pd pd0 vddb 0 sg13g2_buf_2

* COMPARATOR INPUT
* int2's output at 0.65 V common mode, seen through 2 kOhm and 50 fF.
* vsp and vsn each carry half the differential input.
vcm65 cm 0 0.65
vsp inps cm pwl(
+ 0 0 207n 0 207.1n 0.0005 214.8125n 0.0005 214.9125n -0.0005
+ 222.625n -0.0005 222.725n 0.15 230.4375n 0.15 230.5375n -0.15 238.25n -0.15
+ 238.35n 0.0005 r=207.1n)
vsn cm inns pwl(
+ 0 0 207n 0 207.1n 0.0005 214.8125n 0.0005 214.9125n -0.0005
+ 222.625n -0.0005 222.725n 0.15 230.4375n 0.15 230.5375n -0.15 238.25n -0.15
+ 238.35n 0.0005 r=207.1n)
rinp inps inp 2k
rinn inns inn 2k
cinp inp 0 50f
cinn inn 0 50f

* BLOCKS
xclkgen clk pd q qb pdb hold holdb clkc bit bitb bs vddd 0 clkgen
xcomp inp inn clkc holdb q qb vddd 0 comp
xodac bit bitb hold holdb outp outn ibd pd pdb vdda 0 odac
iibd vdda ibd 2.5u

* MODULATOR DAC LEGS
* Ends held at 0.5 V like the integrators' virtual grounds, where each leg's
* current is read.
vref0 vref0 0 1.0
rvref vref0 vref 100
xmoddac bit bitb vref d1p d1n d2p d2n d3p d3n pd pdb vdda 0 moddac
vd1p d1p cm50 0
vd1n d1n cm50 0
vd2p d2p cm50 0
vd2n d2n cm50 0
vd3p d3p cm50 0
vd3n d3n cm50 0

* OUTPUT PAD
vbsm bs bsl 0
cbs bsl 0 200f

* C1 nodes held at 0.5 V, where the DAC current is read
vcm50 cm50 0 0.5
vop outp cm50 0
von outn cm50 0

.control
set num_threads=1
save v(vdda) v(clk) v(clkc) v(xcomp.latq) v(holdb) v(bit) v(bitb) i(vop) i(von) i(vdig) i(vbsm) v(inp) v(inn) i(vd1p) i(vd2p)
tran 10p 302n

let vh = 0.5 * v(vdda)
let half = vh[0]

* decision delay with 1 mV, cycle 36 sets the latch and cycle 37 clears it
meas tran tc36 when v(clkc)=$&half rise=1 td=272.3n
meas tran tl36 when v(xcomp.latq)=$&half rise=1 td=272.3n
meas tran tc37 when v(clkc)=$&half rise=1 td=280.1n
meas tran tl37 when v(xcomp.latq)=$&half fall=1 td=280.1n
let d36 = (tl36 - tc36) * 1e12
let d37 = (tl37 - tc37) * 1e12
let delay = d36
if d37 > d36
  let delay = d37
end

* clock pin to DAC current, 50% point of the outp step
meas tran tf34 when v(clk)=$&half fall=1 td=260.6n
meas tran tf35 when v(clk)=$&half fall=1 td=268.4n
meas tran tf36 when v(clk)=$&half fall=1 td=276.2n
meas tran tf37 when v(clk)=$&half fall=1 td=284.0n
meas tran tf38 when v(clk)=$&half fall=1 td=291.8n
meas tran tf39 when v(clk)=$&half fall=1 td=299.6n
meas tran ti34 when i(vop)=0 rise=1 td=260.6n
meas tran ti35 when i(vop)=0 fall=1 td=268.4n
meas tran ti36 when i(vop)=0 rise=1 td=276.2n
meas tran ti37 when i(vop)=0 fall=1 td=284.0n
meas tran ti38 when i(vop)=0 rise=1 td=291.8n
meas tran ti39 when i(vop)=0 fall=1 td=299.6n
let r300mv = (ti34 - tf34 + ti38 - tf38) * 0.5e12
let f300mv = (ti35 - tf35 + ti39 - tf39) * 0.5e12
let r1mv = (ti36 - tf36) * 1e12
let f1mv = (ti37 - tf37) * 1e12
let spreadr = abs(r300mv - r1mv)
let spreadf = abs(f300mv - f1mv)
let spread = spreadr
if spreadf > spreadr
  let spread = spreadf
end
let clk2dac = (r1mv + f1mv + r300mv + f300mv) / 4

* clock pin to the Rdac1 and Rdac2 leg currents, cycles 36 and 37
meas tran tl1r when i(vd1p)=0 rise=1 td=276.2n
meas tran tl1f when i(vd1p)=0 fall=1 td=284.0n
meas tran tl2r when i(vd2p)=0 rise=1 td=276.2n
meas tran tl2f when i(vd2p)=0 fall=1 td=284.0n
let clk2leg1 = (tl1r - tf36 + tl1f - tf37) * 0.5e12
let clk2leg2 = (tl2r - tf36 + tl2f - tf37) * 0.5e12

* supply current over cycles 34 to 37, and the pad share of it
meas tran idig avg i(vdig) from=252.875n to=284.125n
let ichg = (i(vbsm) + abs(i(vbsm))) / 2
meas tran ipad avg ichg from=252.875n to=284.125n
let idd = -idig * 1e6
let ipadua = ipad * 1e6

echo "delay_1mv_ps = $&delay"
echo "delay_1mv_set_ps = $&d36"
echo "delay_1mv_clear_ps = $&d37"
echo "edge_spread_ps = $&spread"
echo "edge_spread_rise_ps = $&spreadr"
echo "edge_spread_fall_ps = $&spreadf"
echo "clk_to_dac_ps = $&clk2dac"
echo "clk_to_dac_rise_ps = $&r1mv"
echo "clk_to_dac_fall_ps = $&f1mv"
echo "clk_to_leg_ps = $&clk2leg1"
echo "clk_to_leg2_ps = $&clk2leg2"
echo "idd_ua = $&idd"
echo "idd_pad_ua = $&ipadua"
.endc

.end
