# pm: operating point reached only by the transient fallback

The `pm` bench loads ota1 with int1 and int2, whose DAC legs sit at mid-scale. Neither integrator has DC feedback there, so their differential outputs are set by the open-loop gain of two stages in series. At ss_cold (commit 52d26c3, `signoff sim signoff/adc.toml pm --corner ss_cold`) the plain Newton solve, dynamic gmin, true gmin and source stepping all failed, and ngspice took its transient fallback for the op and for two of the four ac runs. The fallback is a 10 us transient from the initial state, and its end is not checked as a DC solution. It left int2 saturated (x2p at 1.054 V, x2n at 0.212 V), while ota1's output common mode came out right (out_cm_error_mv 3.98). At tt and ff_hot the solve converged through dynamic gmin.

With the resized CMFB pair of ota1 (doc/notes on the CMFB tail headroom) the fallback itself stopped with a timestep too small at ss_cold, and the bench gave no figure.

## Fix

- The bench sets nodesets on ota1, int1 and int2 and on the nets between them, with the balanced state at ss_cold. Nodesets only seed the solve and are released before it converges, so the result is a DC solution of the unchanged circuit. int2 now sits balanced near vcm65 instead of saturated.
- The control block deselects the transient fallback (`optran` with a step of 0). An operating point that no DC method finds then fails the analysis and sets `sim_status`. The op and each of the four ac runs are checked, and the bench prints `op_converged = 1` only if all five converged. Otherwise it prints `op_converged = 0` and no phase margin, because a failed ac run makes no plot and the later runs would take its name.
- The phase-margin measurement is unchanged.

Without the nodesets the same deck prints `op_converged = 0` at ss_cold, with the op and two ac runs aborted, so the figure does tell the fallback apart.

## Results

The bench as changed here, with ota1 as on commit 52d26c3, from `signoff sim signoff/adc.toml pm --corner tt,ss_cold,ff_hot -j 1` and `signoff sim sweeps/crossed.toml pm --corner ... -j 1` on the extracted core.

| Corner | op_converged | Method | pm_dm (deg) | pm_cm (deg) | out_cm error (mV) |
|---|---|---|---|---|---|
| tt | 1 | Newton | 67.6 | 65.1 | 4.34 |
| ss_cold | 1 | Newton | 63.3 | 66.5 | 3.98 |
| ff_hot | 1 | Newton | 76.7 | 63.9 | 0.98 |
| ss_cold_high | 1 | Newton | 63.5 | 66.0 | 3.39 |
| ff_hot_low | 1 | dynamic gmin | 77.6 | 68.5 | 2.99 |
| sf_cold_low | 1 | Newton | 63.4 | 65.1 | 3.63 |
| fs_cold_low | 1 | Newton | 63.5 | 68.3 | 7.37 |
| ss_cold_rc_fast | 1 | Newton | 64.4 | 62.2 | 3.99 |
| ff_hot_rc_slow | 1 | Newton | 72.4 | 68.0 | 0.98 |

At the three sign-off corners the figures are those of the runs before the change to the last digit shown. The schematic core (`--schematic`, ss_cold) also converges with the same nodesets.

`pm_int` needs no change. Its op and its eight ac runs converged through dynamic gmin at tt, ss_cold, ff_hot and the six crossings, with no transient fallback.

## On the merged extraction at ss_cold_high

The crossings first ran on Magic's netlist of the core. Once they took the merged netlist that sign-off uses, `signoff run sweeps/crossed.toml -j 5` on commit 695c7e6 found no operating point at ss_cold_high: Newton, both gmin methods and source stepping all ended in ota1's low state, with its outputs and scm near vss. With `.option itl1=5000` in place of 1000 plain Newton reaches the balanced point there. The same bench at 1000 iterations converged through dynamic gmin with 2000. On commit e6cc4dc with that option, `signoff sim signoff/adc.toml pm --corner tt,ss_cold,ff_hot` and `signoff sim sweeps/crossed.toml pm` at the six crossings print op_converged = 1 everywhere.
