clkgen: start-up hold count, and quiet hold and clkc with the clock stopped
.param tclk=7.8125n trel={12.75*tclk} tpdon=1.5u tpdoff=2u trestart=2.5u

* SUPPLIES
* clkgen and the comparator have their own source. The drivers have another.
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}

* CLOCK
* The bench driver of the loop benches, falling at every multiple of tclk. It
* runs through power-down and the hold, stops low after 48 clocks, and runs
* again from trestart.
vclka clka 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk} 48)
vclkb clks clka pulse(0 {vdd} {trestart+tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk0 clks clk0 1k
xclkdrv1 clk1 clk0 vddb 0 sg13g2_inv_1
xclkdrv2 clk clk1 vddb 0 sg13g2_inv_4

* POWER-DOWN
* pd falls halfway through a high phase, so the next falling edge is the first
* one counted. The second pulse comes while the clock is stopped.
vpd0 pd0 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0 {tpdon} 0 {tpdon+100p} {vdd}
+ {tpdoff} {vdd} {tpdoff+100p} 0)
xpddrv pd pd0 vddb 0 sg13g2_buf_2

* BLOCKS
* The comparator loads clkc and feeds q and qb back, as in the converter.
vcm65 inp 0 0.65
vin inn inp -1m
xclkgen clk pd q qb pdb hold holdb clkc bit bitb bs vdd 0 clkgen
xcomp inp inn clkc holdb q qb vdd 0 comp

* LOADS
* Gate loads of odac and moddac, and the pad
cbit bit 0 20f
cbitb bitb 0 20f
chold hold 0 20f
choldb holdb 0 20f
cbs bs 0 200f

.control
set num_threads=1
save v(clk) v(pd) v(hold) v(clkc) v(vdd)
* The 1 ns step limit shortens the stopped clock. At tt every figure reads as
* it did at 0.2 ns.
tran 0.2n 2.9u 0 1n

let vtop = v(vdd)[0]
let half = 0.5 * vtop

* CLOCKS FROM PD FALLING TO HOLD FALLING
meas tran tpd1 when v(pd)=$&half fall=1
meas tran thold1 when v(hold)=$&half fall=1
let clocks1 = 0
let tedge = 0
while tedge < thold1
  let k = clocks1 + 1
  meas tran tedge when v(clk)=$&half fall=$&k td=$&tpd1
  if tedge < thold1
    let clocks1 = k
  end
end
meas tran trise1 when v(clk)=$&half rise=1 td=$&thold1

* SECOND WAKE-UP
meas tran tstop when v(clk)=$&half fall=48
meas tran tpdon when v(pd)=$&half rise=1
meas tran tpd2 when v(pd)=$&half fall=2
meas tran thold2 when v(hold)=$&half fall=2
let clocks2 = 0
let tedge = 0
while tedge < thold2
  let k = clocks2 + 1
  meas tran tedge when v(clk)=$&half fall=$&k td=$&tpd2
  if tedge < thold2
    let clocks2 = k
  end
end
meas tran trise2 when v(clk)=$&half rise=1 td=$&thold2

* HOLD FALLS WHILE CLK IS LOW
let lead = (trise1 - thold1) * 1e12
if trise2 - thold2 < trise1 - thold1
  let lead = (trise2 - thold2) * 1e12
end

* QUIET WINDOWS
* clkc must stay low until the first rising edge after each hold, and while
* the clock is stopped. hold must stay high until it falls, low from then until
* the pd pulse, and high from the pd pulse until it falls again.
let tquiet1 = trise1 - 1n
let tstopped = tstop + 1n
let tpulse = tpdon + 1n
let tholdend1 = thold1 - 0.5n
let tdone = thold1 + 0.5n
let tholdend2 = thold2 - 0.5n
let tquiet2 = trise2 - 1n
meas tran clkc1 max v(clkc) from=1n to=$&tquiet1
meas tran clkc2 max v(clkc) from=$&tstopped to=$&tquiet2
meas tran hold1 min v(hold) from=1n to=$&tholdend1
meas tran holdlow max v(hold) from=$&tdone to=$&tpdon
meas tran hold2 min v(hold) from=$&tpulse to=$&tholdend2
let quiet = clkc1
if clkc2 > quiet
  let quiet = clkc2
end
if holdlow > quiet
  let quiet = holdlow
end
if vtop - hold1 > quiet
  let quiet = vtop - hold1
end
if vtop - hold2 > quiet
  let quiet = vtop - hold2
end
let quietmv = quiet * 1e3

echo "hold_clocks = $&clocks1"
echo "hold_clocks_after_pd = $&clocks2"
echo "hold_lead_ps = $&lead"
echo "quiet_mv = $&quietmv"
.endc

.end
