# Start-up hold counter on dynamic stages

The start-up hold counter in clkgen is a ripple counter of five dynamic toggle stages (`counterflop`) and a static done stage. The first stage is clocked by cclk, the gated counter clock that rises on every falling clk edge, and every later stage by the previous stage's output. The done stage sets done at the 32nd falling clk edge after pd falls, and done then stops cclk through XGK as before.

## Counting stages

`counterflop` is a true single-phase-clock flop of 13 MOS whose output x is fed back as its input, so x toggles on every rising clk edge. x is high after a clear, and stage n therefore toggles first at clk edge 2^n.

| Port | Direction | Function |
|---|---|---|
| x | out | state, high after a clear, the next stage's clock |
| b | out | precharged node, falls only when x rises |
| clk | in | the rising edge toggles x |
| clear | in | holds b low and x high while high |
| vdd, vss | supply | |

Nodes a, b and x each float in one clock phase, for at most half a period of the stage's clock. That is 62.5 ns in the fifth stage. A minimum device leaks about 0.5 nA when off at ff_hot, which moves a node of 1.5 fF by about 20 mV in that time. Every device is at the kit's minimum of 0.15/0.13 um except the pull-up of x, at 0.3 um, which keeps the next stage's clock edge short.

The clear input is pd or done, from one kit NAND of pdb and holdi (XCLR). Once done has stopped cclk, the stages would otherwise float for the whole conversion, and a node drifting to mid-rail would draw crowbar current. All five stages are back at zero when done rises, so this clear moves no node. With clear high every node of a stage is driven, whether its clock is high or low. Two of them, ap and bp, sit between two PMOS in series that are both off while clear and the clock are high, so each has its own minimum NMOS to vss on clear (XN7, XN8). Without them the power-down operating point of the loop failed at ss_cold (doc/notes on the dynamic counter's operating point).

## Done stage

The done stage is two static latches that only pd clears:
- armed is set through a pmos while c4 is low, which is first the case at the 16th edge.
- done is set through two series pmos while armedb and b4 are both low. b4 falls only when c4 rises, at the 32nd edge.

armed may be set anywhere between the 8th and the 32nd edge without harm, because b4 stays high over that whole span. Neither a later edge nor the clear by done can reset done. Each latch holds its state with an inverter and a long keeper pair (0.15/2 um nmos, 0.15/0.5 um pmos), which the set and clear devices override. holdi is the inverter of the done latch and drives XBH, XGCC and XCLR.

Two sizes were raised after the first runs on commit dfdb0a6:
- The set path was 0.3 um wide. Against the keeper, done rose slowly at ss_cold, and with a 50 ps step limit hold fell 3.0 ns after the 32nd edge, 0.9 ns before the next rising clk edge. At 0.6 um it falls 1.7 ns after the edge.
- The pull-up of holdi was minimum size, and at ss_cold hold reached its rail more than 1 ns after pd rose. clkgen_quiet read 24.2 mV there (limit 60 mV). At 0.45 um it reads 6.1 mV.

## Device count

| Counter | clkgen MOS | Counter MOS | Commit |
|---|---|---|---|
| six kit flops sg13g2_dfrbp_1 | 244 | 204 | e87f3fc |
| six static counterflop stages of 20 MOS, with XGKB | 162 | 122 | 45cba53 |
| five dynamic stages of 11 MOS, done stage of 13, XCLR | 112 | 72 | 9887877 |
| the same with the clear of ap and bp, 13 MOS a stage | 122 | 82 | 5c32a2c |

The count of the counter leaves out XGK, which every version has.

## Results

Every figure of the dynamic stages comes from commit 9887877. The clkgen rows come from `signoff sim signoff/adc.toml clkgen --corner tt,ss_cold,ff_hot -j 1` and `signoff sim sweeps/crossed.toml clkgen --corner ss_cold_high,ff_hot_low,sf_cold_low,fs_cold_low,ss_cold_rc_fast,ff_hot_rc_slow -j 1`.

| Corner | hold_clocks | hold_clocks_after_pd | hold_lead_ps | quiet_mv |
|---|---|---|---|---|
| tt | 32 | 32 | 2820 | 8.4 |
| ss_cold | 32 | 32 | 2197 | 6.1 |
| ff_hot | 32 | 32 | 3209 | 12.3 |
| ss_cold_high | 32 | 32 | 2747 | 8.0 |
| ff_hot_low | 32 | 32 | 2760 | 9.5 |
| sf_cold_low | 32 | 32 | 2565 | 8.2 |
| fs_cold_low | 32 | 32 | 2289 | 6.3 |
| ss_cold_rc_fast | 32 | 32 | 2199 | 6.2 |
| ff_hot_rc_slow | 32 | 32 | 3211 | 12.3 |

The bench's 1 ns step limit makes hold_lead read long. The clkgen testbench deck run by hand with every node saved and a 50 ps limit (same commit) gives 2846, 2146 and 3227 ps at tt, ss_cold and ff_hot, with hold falling 1.05, 1.74 and 0.68 ns after the 32nd edge. The same runs show every gate node of the counter within 0.2 mV of its rail from done until the pd pulse, with the clock stopped (the worst is armed at ff_hot, held by its long keeper). With the clock stopped after done, clkgen and the comparator draw 138 nA at ff_hot in that deck, against 153 nA with the cells of commit 24c3ccc, and 3.2 nA at tt.

`signoff sim signoff/adc.toml hold --corner tt,ss_cold,ff_hot -j 1`:

| Corner | hold falls | vcm | C1 common mode | V2 common mode |
|---|---|---|---|---|
| tt | 5.4075 us (32 clocks) | 0.4948 V | 0.4948 V | 0.4868 V |
| ss_cold | 5.4082 us | 0.4935 V | 0.4935 V | 0.4960 V |
| ff_hot | 5.4071 us | 0.4954 V | 0.4954 V | 0.4833 V |

The other benches that see the counter were run with `signoff sim signoff/adc.toml BENCH --corner CORNER`, and the wake-up run with `--samples 0` as well. The column for the static counterflop is commit 24c3ccc, the parent of the change. The five mismatch samples of row wakeup_mismatch were not run.

| Bench | Corner | Figure | Static counterflop | Dynamic stages | Limit |
|---|---|---|---|---|---|
| pdcells | ff_hot | pd_clkgen | 102.5 nA | 89.4 nA | |
| pdcells | ff_hot | pd_sum_na | 669.0 nA | 655.9 nA | at most 2000 nA |
| powerdown | ff_hot | idd_ua | 0.751 uA | 0.738 uA | at most 2 uA |
| supply | tt | idd_ua | 364.29 uA | 364.30 uA | at most 500 uA |
| wakeup | tt | density_error, nominal | 0 | 0 | at most 0.05 |

The supply current is taken over clocks 49 to 112, after done, so it covers the stopped counter. It is the same within 0.01 uA.

## CPU time

We timed `signoff sim signoff/adc.toml wakeup --corner tt --samples 0` with `/usr/bin/time -v`, the nominal deck alone, on commits 24c3ccc and 9887877 at the same time on a machine shared with other runs.

| Commit | Counter | CPU time | Wall time |
|---|---|---|---|
| 24c3ccc | static counterflop | 429.9 s | 7 min 9 s |
| 9887877 | dynamic stages | 381.3 s | 6 min 20 s |

The run on the dynamic stages took 11% less CPU time, in line with the share of the converter's MOS instances that were removed (50 of 445, now 395). Both read a density error of 0. The same nominal run on commit be6be44 took 451 CPU-seconds (note on the merged core netlist), so single times on this shared machine vary by 5 to 10%.

## Convert at ss_cold

In the note on loop runs stopping with a timestep too small at the bench clock, a short deck of the bench driver and clkgen alone stopped with a sine clock until the counter's clock was tied off, which pointed at the kit flops. With the static counterflop, `signoff sim signoff/adc.toml convert --corner ss_cold -j 1` on commit 45cba53 still stopped, at 2.544 us on node clk1, 0.6 ns after a rising clock edge. The counter rests from the end of the hold at about 0.3 us, so it is not the cause of this stop. That run has not been repeated on the dynamic stages.

## Clear of the series nodes

With XN7 and XN8 added, `signoff sim signoff/adc.toml clkgen --corner tt,ss_cold,ff_hot -j 3` and `signoff sim sweeps/crossed.toml clkgen` at the six crossings count 32 and 32 clocks everywhere, with hold_lead 2176 ps at worst (ss_cold) and clkgen_quiet 12.4 mV at worst (ff_hot). pd_cells reads 665.9 nA and pd_current 0.745 uA at ff_hot. The loop rows come from the run of `.ci/run` that the README names.
