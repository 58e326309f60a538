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
vclk0 clk0 0 pwl(
+ 0 0 151n 0 151.06n {vdd} 152n {vdd} 152.06n 0 153n 0 153.06n {vdd}
+ 154n {vdd} 154.06n 0 155n 0 155.06n {vdd} 156n {vdd} 156.06n 0 157n 0
+ 157.06n {vdd} 158n {vdd} 158.06n 0 159n 0 159.06n {vdd} 160n {vdd}
+ 160.06n 0 161n 0 161.06n {vdd} 162n {vdd} 162.06n 0 163n 0 163.06n {vdd}
+ 164n {vdd} 164.06n 0 165n 0 165.06n {vdd} 166n {vdd} 166.06n 0 167n 0
+ 167.06n {vdd} 168n {vdd} 168.06n 0 169n 0 169.06n {vdd} 170n {vdd}
+ 170.06n 0 171n 0 171.06n {vdd} 172n {vdd} 172.06n 0 173n 0 173.06n {vdd}
+ 174n {vdd} 174.06n 0 175n 0 175.06n {vdd} 176n {vdd} 176.06n 0 177n 0
+ 177.06n {vdd} 178n {vdd} 178.06n 0 179n 0 179.06n {vdd} 180n {vdd}
+ 180.06n 0 181n 0 181.06n {vdd} 182n {vdd} 182.06n 0 183n 0 183.06n {vdd}
+ 184n {vdd} 184.06n 0 185n 0 185.06n {vdd} 186n {vdd} 186.06n 0 187n 0
+ 187.06n {vdd} 188n {vdd} 188.06n 0 189n 0 189.06n {vdd} 190n {vdd}
+ 190.06n 0 191n 0 191.06n {vdd} 192n {vdd} 192.06n 0 193n 0 193.06n {vdd}
+ 194n {vdd} 194.06n 0 195n 0 195.06n {vdd} 196n {vdd} 196.06n 0 197n 0
+ 197.06n {vdd} 198n {vdd} 198.06n 0 199n 0 199.06n {vdd} 200n {vdd}
+ 200.06n 0 201n 0 201.06n {vdd} 202n {vdd} 202.06n 0 203n 0 203.06n {vdd}
+ 204n {vdd} 204.06n 0 205n 0 205.06n {vdd} 206n {vdd} 206.06n 0 209.90625n 0
+ 209.96625n {vdd} 213.8125n {vdd} 213.8725n 0 217.71875n 0 217.77875n {vdd}
+ 221.625n {vdd} 221.685n 0 225.53125n 0 225.59125n {vdd} 229.4375n {vdd}
+ 229.4975n 0 233.34375n 0 233.40375n {vdd} 237.25n {vdd} 237.31n 0
+ 241.15625n 0 241.21625n {vdd} 245.0625n {vdd} 245.1225n 0 248.96875n 0
+ 249.02875n {vdd} 252.875n {vdd} 252.935n 0 256.78125n 0 256.84125n {vdd}
+ 260.6875n {vdd} 260.7475n 0 264.59375n 0 264.65375n {vdd} 268.5n {vdd}
+ 268.56n 0 272.40625n 0 272.46625n {vdd} 276.3125n {vdd} 276.3725n 0
+ 280.21875n 0 280.27875n {vdd} 284.125n {vdd} 284.185n 0 288.03125n 0
+ 288.09125n {vdd} 291.9375n {vdd} 291.9975n 0 295.84375n 0 295.90375n {vdd}
+ 299.75n {vdd} 299.81n 0 303.65625n 0 303.71625n {vdd} 307.5625n {vdd}
+ 307.6225n 0)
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
+ 238.35n 0.0005 246.0625n 0.0005 246.1625n -0.0005 253.875n -0.0005
+ 253.975n 0.15 261.6875n 0.15 261.7875n -0.15 269.5n -0.15 269.6n 0.0005
+ 277.3125n 0.0005 277.4125n -0.0005 285.125n -0.0005 285.225n 0.15
+ 292.9375n 0.15 293.0375n -0.15 300.75n -0.15 300.85n 0.0005)
vsn cm inns pwl(
+ 0 0 207n 0 207.1n 0.0005 214.8125n 0.0005 214.9125n -0.0005
+ 222.625n -0.0005 222.725n 0.15 230.4375n 0.15 230.5375n -0.15 238.25n -0.15
+ 238.35n 0.0005 246.0625n 0.0005 246.1625n -0.0005 253.875n -0.0005
+ 253.975n 0.15 261.6875n 0.15 261.7875n -0.15 269.5n -0.15 269.6n 0.0005
+ 277.3125n 0.0005 277.4125n -0.0005 285.125n -0.0005 285.225n 0.15
+ 292.9375n 0.15 293.0375n -0.15 300.75n -0.15 300.85n 0.0005)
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
