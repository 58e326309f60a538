# Merged core netlist and shorter review benches

A loop run costs what its device instances cost, idle ones included, and Magic's netlist of the core gives every finger its own instance. It has 142 MOS, 34 rppd and 24 cap_cmim, where the schematic has 45 MOS. 18 of the MOS and 8 of the rppd are dummies with every terminal on one net.

## Merged netlist

`make extracted` draws the core, runs `signoff extract signoff/core.toml core` and passes Magic's netlist through layout/merge_extracted.py into build/extracted/core_merged.spice. `make layout` still draws the GDS alone, because the planted layout fault of the drawn core must reach LVS, and the extraction stops at a mismatch. The core cell of the converter's configuration points at that file with its `extracted` key, so every loop bench and the pm bench simulate it. The drawn core's own configuration still judges Magic's netlist.

The script works inside each subcircuit:
- MOS of the same model, gate, bulk and parameters whose drain and source are the same two nets, in either order, become one instance.
- A device whose terminals all sit on one net is dropped.
- Every other line is kept as it is, the parasitic capacitors included.

The merged core has 45 MOS, 26 rppd and 24 cap_cmim, and it matches the schematic in signoff's LVS.

A merged instance is m copies of the mean finger. Its w and l are the finger's, and ad, as, pd and ps are the sums over the fingers divided by m, with the drain and source areas of a swapped finger exchanged. We first wrote one device with the summed w and ng set to the number of fingers. PSP then gives about 1.7% less gate-drain capacitance than the same fingers as separate instances (two 5/2 um fingers against one 10/2 um device with ng=2, at the same bias), so the phase margins moved by up to 0.55 deg. The m form gives the same currents and capacitances as the separate fingers. The kit's mismatch scales with the area of all m copies, as for the separate fingers, but the copies share one draw, so a mismatch sample is not the same draw as before.

| Corner | pm_dm, Magic | pm_dm, merged | pm_cm, Magic | pm_cm, merged | out_cm_error_mv, Magic | out_cm_error_mv, merged |
|---|---|---|---|---|---|---|
| tt | 67.594 | 67.594 | 65.064 | 65.062 | 4.336 | 4.334 |
| ss_cold | 63.339 | 63.339 | 66.451 | 66.451 | 3.979 | 3.981 |
| ff_hot | 76.696 | 76.696 | 63.856 | 63.856 | 0.982 | 0.982 |

These come from `signoff sim signoff/adc.toml pm --corner tt,ss_cold,ff_hot -j 1` on commit be6be44, against the same command with the configuration of commit 52d26c3.

The nominal wake-up run at tt (`signoff sim signoff/adc.toml wakeup --corner tt --samples 0 -j 1`, timed with `/usr/bin/time -v`) took 596 CPU-seconds on Magic's netlist (commit 52d26c3) and 451 CPU-seconds on the merged one (commit be6be44), 24% less. Both read a density error of 0. The machine was shared with other runs, so single times vary by about 10%.

## Comparator bench

The `comp` testbench ran at a 10 ps step limit from the start, and 150 ns of it were a parked clock while the DAC bias settled from power-down. Those 15,000 of its 30,800 time points were 40% of the run. The bench now starts from the operating point with pd low, where the bias has settled, and a 1 ns pd pulse clears the counter and the flops before a 20 ns park. Everything after is the same sequence 130 ns earlier, with the same 10 ps limit, and the run has 17,800 time points.

ngspice stores the result of `meas` with seven significant digits, so each edge time is known to 0.1 ps and the spread moves in steps of 0.05 ps.

| Corner | delay_1mv_ps, before | after | edge_spread_ps, before | after | clk_to_dac_ps, before | after |
|---|---|---|---|---|---|---|
| tt | 583.6 | 583.6 | 0.2 | 0.4 | 432.9 | 432.8 |
| ss_cold | 1259.1 | 1259.1 | 0.3 | 0.5 | 829.5 | 829.9 |
| ff_hot | 389.4 | 389.4 | 0.1 | 0.05 | 295.1 | 294.7 |

Before is commit be6be44 and after is commit da200ec, with `signoff sim signoff/adc.toml comp --corner ...`. At tt the bench took 133 CPU-seconds before and 95 after.

A larger step limit was tried first and rejected. At 20 ps the delay moved by 1.6 ps, and at 50 ps and 1 ns the fall spread read 7.2 and 15.2 ps, because the crossing of the DAC current is then interpolated across too few points.

The shorter bench failed at a crossing and was taken back. In `signoff run sweeps/crossed.toml -j 5` on commit 695c7e6 it read an edge spread of 107.15 ps at ss_cold_high against the 5 ps row. The 300 mV falling edge of cycle 39 came 216 ps later than that of cycle 35 (clock to DAC current 550 ps against 334 ps), so the DAC edge was still drifting 170 ns after the pd pulse. The pulse upsets the bias that the operating point had settled, and the bench then leaves it only about 80 ns before the measured cycles, where the old bench left 150 ns of park and the 28 short cycles, and the converter leaves the 250 ns of its hold. The comparator bench is therefore the one of commit 52d26c3 again, and keeps its cost.

## Hold bench

The `hold` testbench must keep its 5 us of power-down after the references come up, because it shows the shortest reference lead of the port table. It now runs that part at a 10 ns step limit in place of 2 ns, and the clock starts one period before pd falls in place of eight. In power-down the clock gate holds the counter's clock, so those clocks changed nothing but the cost. The first falling edge still comes with pd falling.

| Corner | vcm_v, before | after | c1_cm_v, before | after | v2_cm_v, before | after |
|---|---|---|---|---|---|---|
| tt | 0.49482 | 0.49482 | 0.49476 | 0.49476 | 0.48677 | 0.48677 |
| ss_cold | 0.49347 | 0.49347 | 0.49353 | 0.49353 | 0.49601 | 0.49601 |
| ff_hot | 0.49538 | 0.49539 | 0.49534 | 0.49535 | 0.48330 | 0.48330 |

Before is the deck of commit 52d26c3 on Magic's netlist, and after is commit bfb3cb6 on the merged one, each with `signoff sim signoff/adc.toml hold --corner ...`. Hold fell 32 clocks after pd at every corner in both.

At tt the bench took 120 CPU-seconds on Magic's netlist with the old deck, 118 on the merged netlist (commit be6be44) and 60 with the new deck (commit bfb3cb6). Each change alone, on the merged netlist: the clock from one period before pd saved 24 s, and the 10 ns limit saved 45 s. The power-down up to 5.09 us had cost 33 s over 2,559 time points at 2 ns.
