# Start-up hold counter on its own flop

The start-up hold counter in clkgen is a ripple counter of six `counterflop` stages. This is a static master-slave toggle flop of 20 MOS with an asynchronous clear. Every stage toggles on the rising edge of its clk pin. The first stage is clocked by cclk, the gated counter clock that rises on every falling clk edge, and by its complement from one kit inverter (XGKB). Every later stage takes the previous stage's qb as clk and its q as clkb, so no stage needs a clock inverter of its own. The sixth stage is done. It goes high on the 32nd falling clk edge after pd falls and then stops cclk through XGK as before, so it never toggles back.

| Port | Direction | Function |
|---|---|---|
| q, qb | out | state and its complement, q low after a clear |
| clk, clkb | in | clock and its complement, the rising clk edge toggles q |
| clear, clearb | in | clear while clear is high and clearb low (pd and pdb in clkgen) |
| vdd, vss | supply | |

Each latch is a transmission gate into a static gate, with an inverter and a second transmission gate closing the loop. The master's gate is a NOR with clear and the slave's a NAND with clearb, so pd forces both latches whatever the clock does, and every node is driven in power-down. The master takes q while clk is low, which makes the stage a toggle. All NMOS are at the kit's minimum width of 0.15 um, and so are the PMOS except the NOR's two series devices and the pull-up of the q inverter, at 0.3 um. q is the next stage's clkb, and the wider pull-up keeps its rise close to its fall.

Note that the two clock phases of a stage come one inverter apart, so both transmission gates of a latch conduct for that moment. The path from the slave back into the master passes the NAND, the inverter and the NOR, which is slower than the one inverter of overlap.

## Device count

A transistor loop run costs roughly in proportion to its device instances, idle ones included, and the loop benches in CI were over their CPU budget. The kit flop sg13g2_dfrbp_1 has 34 MOS, so the six flops were 204 of clkgen's 244 MOS. clkgen now has 162 MOS (six flops of 20 and XGKB), and the converter 597 instead of 679.

## Results

The `clkgen` testbench drives the clock through the loop benches' driver and lets pd fall halfway through a high phase. It counts the falling clk edges from pd falling to hold falling, stops the clock low after done, pulses pd while it is stopped, and counts again once it restarts. It also gives the time from hold falling to the next rising clk edge and the largest departure of clkc and hold from the rail where they must rest. The comparator is in the bench as the load of clkc.

Runs on commit 45cba53: `signoff sim signoff/adc.toml clkgen --corner tt,ss_cold,ff_hot -j 1` and `signoff sim sweeps/crossed.toml clkgen` at its six crossings.

| Corner | hold_clocks | hold_clocks_after_pd | hold_lead_ps | quiet_mv |
|---|---|---|---|---|
| tt | 32 | 32 | 3041 | 9.2 |
| ss_cold | 32 | 32 | 2431 | 7.1 |
| ff_hot | 32 | 32 | 3285 | 12.4 |
| ss_cold_high | 32 | 32 | 3002 | 8.9 |
| ff_hot_low | 32 | 32 | 3101 | 10.4 |
| sf_cold_low | 32 | 32 | 2822 | 9.6 |
| fs_cold_low | 32 | 32 | 2776 | 7.7 |
| ss_cold_rc_fast | 32 | 32 | 2434 | 7.0 |
| ff_hot_rc_slow | 32 | 32 | 3283 | 12.1 |

The same bench on the kit flops (commit e87f3fc with the bench added) also counted 32 both times, with hold_lead_ps of 2583, 1701 and 2988 at tt, ss_cold and ff_hot. The new counter ripples faster, so hold falls earlier in the low phase.

The other benches that see the counter, with each run on commit e87f3fc (kit flops) and on commit 45cba53:

| Bench | Corner | Figure | Kit flops | counterflop | Limit |
|---|---|---|---|---|---|
| pdcells | ff_hot | pd_clkgen | 221 nA | 126 nA | |
| pdcells | ff_hot | pd_sum_na | 804 nA | 708 nA | at most 2000 nA |
| powerdown | ff_hot | idd_ua | 0.872 uA | 0.777 uA | at most 2 uA |
| wakeup | tt | density_error, nominal | 0 | 0 | at most 0.05 |
| wakeup | tt | density_error, worst of five samples | 0.0156 | 0.0156 | at most 0.05 |
| comp | tt | delay_1mv_ps | 570 ps | 572 ps | at most 3500 ps |
| comp | tt | edge_spread_ps | 0.25 ps | 0.3 ps | at most 5 ps |

## CPU time

We timed `signoff sim signoff/adc.toml wakeup --corner tt -j 1` with `/usr/bin/time -v`, on a machine shared with other runs. The command runs the nominal deck and the five mismatch samples of row wakeup_mismatch.

| Tree | CPU time of the command | CPU time of a run, mean | Wall time of a run |
|---|---|---|---|
| e87f3fc, kit flops | 65.8 min | 11.0 min | 9.2 to 12.2 min |
| 45cba53, counterflop | 53.2 min | 8.9 min | 8.4 to 9.5 min |

The saving is 19%, more than the 12% of MOS that were removed.

## Convert at ss_cold

In the note on loop runs stopping with a timestep too small at the bench clock, a short deck of the bench driver and clkgen alone stopped with a sine clock until the counter's clock was tied off, which pointed at the kit flops. With counterflop, `signoff sim signoff/adc.toml convert --corner ss_cold -j 1` on commit 45cba53 still stopped, at 2.544 us on node clk1, 0.6 ns after a rising clock edge. The counter has rested since the end of the hold at about 0.3 us, so it is not the cause of this stop, and the row stays open.
