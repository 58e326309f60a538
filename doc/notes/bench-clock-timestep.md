# Loop runs stopping with a timestep too small at the bench clock

Loop runs stopped before their window with "Timestep too small" (a step of 2.5e-22 s) on a node of the bench's clock driver: `convert` at tt and `wakeup` at ff_hot when a pulse source with 60 ps edges drove a kit buffer directly, then mismatch sample 5 of `wakeup` (6.184 us) and `convert` at ff_hot (5.911 us) once the source had 100 ps edges and 1 kOhm in series. The other runs of the same decks finished, and each failure repeated for the same corner and seed.

We tried a sine squared up by the same two inverters, which has no breakpoints. It was worse: all six `wakeup` runs at tt (nominal and five samples) and `convert` at ff_hot stopped within 35 clocks of release, each at a rising clock edge inside the start-up hold. A short deck with the bench driver and clkgen alone stops the same way, and does not stop once the counter's clock is tied off, which points at the kit flops of the hold counter toggling on an edge that the step control met without a breakpoint.

On a short loop deck (release after 80 clocks, 3 us) that stopped after 1.7 CPU-minutes with the sine:
- gmin = 1e-10, rshunt = 1e12, itl4 = 100 and trap integration still stopped.
- reltol = 1e-4 finished, but took 29 CPU-minutes, about twice the cost of a clock at the default tolerances.
- A step limit of 0.1 ns finished, but costs more than the pulse source.
- The pulse source with 100 ps edges through 1 kOhm finished in 13.6 CPU-minutes.

So the bench clock is the pulse source again, at the default tolerances. A transistor spectrum run at tt (2300 clocks) still stopped with it at 7.84 us, 0.7 ns after a rising edge, and a rerun of the same deck stopped at the same instant, so the failure repeats exactly. The same deck with the 1 kOhm source driving the converter's clock pin directly, without the two bench inverters, stopped at 6.94 us at that pin, so the inverters are not the cause.

A step guard was also tried: a source with a breakpoint every 0.2 ns once the clock runs, which let the wake-up bench take 2 ns steps through its 5 us of reference lead. One wake-up run at tt finished with it, in about half the time, but in the next whole run four of the eight wake-up runs (ss_cold and three mismatch samples) stopped at a rising clock edge. The guard was dropped, and wake-up now starts from the converged power-down state like the other loop runs. Its breakpoints put a time point on every clock edge. The two earlier failures with this source happened about 0.4 to 0.9 ns after a rising edge, where the comparator regenerates, and are not understood. A run that stops still gives no figure and fails its row.

In the whole run on commit ff671cf every wake-up run and mismatch sample finished from the converged start, but `convert` at ss_cold stopped at 3.224 us, 1.5 ns after a rising edge, with the same message at node clk1. It stands in signoff/pending. The cause is still open, and the cheap cures tried so far either failed or cost twice the CPU time.

## Simulator options at ss_cold, and what the stops have in common

The stop at ss_cold repeats exactly, so we ran the same `convert` deck at ss_cold with one simulator option added to method=gear each time (commit e87f3fc):

| Option | Result | CPU time |
|---|---|---|
| sparse | stopped at 3.22412 us, the same instant (Sparse 1.3 is already the default solver here) | 24.1 min |
| trtol=1 | finished, density error 0.031 (0.234, 0.516, 0.781) | 45.7 min |
| cshunt=1e-16 | finished, density error 0.031 (0.234, 0.531, 0.766) | 26.8 min |

cshunt (0.1 fF on each of the 615 netlist nodes, not on the devices' internal nodes) was then set in every configuration, but it only moved the trajectory. With it, `make sndr-transistor` at ff_hot (commit c4ab6fe) stopped at 4.981 us, and `convert` at ff_hot with a 1 ns step limit stopped at 2.262 us. It was taken out again.

Every stop since the pulse clock came in lies 0.4 to 1.5 ns after a rising clock edge, while the comparator regenerates. In the `convert` run that stopped at 2.262 us at ff_hot, all nodes were saved for the last nanosecond: outp and outn were at 0.73 and 0.81 V and still falling together, so the comparator was close to metastable, and the retiming flop's internal clock nodes were switching at the same moment. Nothing was outside the rails. The same deck with KLU stopped at 2.582 us instead.

The node that ngspice names is always a bench clock node (clk0 or clk1), which is flat at that moment. ngspice leaves its trouble node unchanged when a Newton iterate is NaN, so the name is the one left from an earlier edge. With `set ngdebug` the operating point of the same deck shows NaN iterates from the kit's device models before gmin stepping converges. We therefore think a device model returns NaN at the bias that the regenerating comparator reaches, so that no step size converges. Which model and which device was not found, and the cause stays open. reltol=1e-4 or trtol=1 let single runs through at 1.7 to 2 times the CPU time, which CI cannot afford on every loop run.

Two stopped runs were examined with every node saved. In both a kit flop was switching its internal clock at the instant of the stop (the hold counter's flops in `hold` at tt, stopped at 5.324 us inside the hold, and the comparator's retiming flop in `convert` at ff_hot). The counter and the retiming flop are now our own (the counter to cut devices, see the note on the counter's cost), but `convert` at ss_cold on commit 150c744, with no kit flop left, still stopped at 2.997 us, 1.1 ns after a rising clock edge. The same deck with a later start of the saved output and the same step limit ran through that instant, so even the output start moves the trajectory enough to miss the stop. The stop is therefore not tied to the kit flop, and it stays open.

## Integration method

The whole run of `.ci/run` on commit 8a02a0f (gear) stopped in four loop decks, three of them early: `wakeup` at ss_cold at 0.134 us and `convert` at ss_cold at 0.243 us, both inside the start-up hold where only the hold counter toggles, `convert` at ff_hot at 0.372 us, and the `clkgen` bench at tt at 2.840 us. The wake-up deck stops after 46 CPU-seconds, and with every node saved it shows the counter's second stage toggling at the stop: its master node fell 0.8 V in the last accepted step of 137 ps, while the latch's input gate and its keeper both conducted. So the stops come where a latch or a flop switches, the comparator's regeneration included, and not from one kit cell.

The two short decks, each with one option changed:

| Deck | gear (as in sign-off) | trap | gear, reltol=1e-4 | gear, maxord=1 |
|---|---|---|---|---|
| `clkgen` at tt, 2.9 us | stops at 2.840 us | runs, 64 s | runs, 120 s | runs, 120 s |
| `wakeup` at ss_cold, first 0.5 us | stops at 0.134 us | runs, 140 s | runs, 257 s | runs, 270 s |

Trapezoidal integration ran through both at the cost of the gear run, where a tighter tolerance or first-order gear cost about twice as much. The loop configurations now use method=trap. signoff/core.toml keeps gear, because its only simulation is the operating point and AC of the core.

## NaN from a device model

The first whole run with trap (commit db440d2) still stopped in six of its 21 runs with a running clock: wake-up mismatch samples 4 and 5 at tt (0.708 and 0.590 us), `supply` at tt (0.903 us), `convert` at tt (2.934 us), `clkgen` at ss_cold (0.126 us) and `hold` at ss_cold (5.283 us). Trap does not cure the stops either, and it was kept only because the whole run on it is the one recorded. The short decks then gave:

- Every stop repeats to the last digit with abstol raised from 1e-12 to 1e-10, with gear and with trap, so the stop is no tolerance matter.
- The wake-up deck at ss_cold with `.option noopiter` (so that the operating point no longer uses up ngspice's ten NaN warnings) and `set ngdebug` stopped at 0.243 us and printed "non-convergence, node clk0 is nan" for the iterations before the stop. clk0 is the first node of the netlist that is coupled to the converter, so the whole solution was NaN.
- The `clkgen` deck (clkgen and comp, no rppd) stops as well, so the NaN comes from the kit's MOS model (PSP 103 through OSDI) and not from rppd.

A MOS instance therefore returns NaN at a bias that a switching latch or flop reaches, and once the last accepted point is at that bias no step size converges. Which device and bias was not found. The stop is open: each loop run that meets it gives no figure and fails its row.

## The cause: one NaN iterate that every retry inherits

A diagnostic copy of the kit's PSP 103 source, compiled with OpenVAF outside the project (`--target_cpu generic`, as the kit's own build; the unmodified copy reproduced the stop of the `clkgen` deck at tt to the same instant) and given a `$strobe` that prints an instance's terminal voltages whenever one passes 2 V or a current is not finite, showed what happens at a stop. Nothing of this copy is committed; sign-off uses the kit's models only.

- Newton iterates inside a time step routinely leave the rails by one or two volts and come back, because PSP 103 as compiled has no voltage limiting (no `$limit` in its source), unlike the built-in SPICE MOS models with their fetlim and pnjlim.
- At the stop (the `clkgen` deck at tt, 0.55 ns after a rising clock edge, a 110 ps step across the flip of the comparator's SR latch), one Newton solve diverged: the SR latch's and the retiming flop's nodes went to 4 V, then 16 V with 1.4 A through a forward-biased junction, then 1e4 V and 1e8 V, where the model's gate-current and junction exponentials overflow and return NaN.
- ngspice clamps a transient time point's iteration limit to at least 100 (itl4=4 and itl4=100 gave the same stop to the last digit), so a diverging solve runs long enough to reach the overflow.
- ngspice's OSDI interface evaluates every device at the last iterate (`prev_solve` is CKTrhsOld, with no predictor or saved state as the built-in devices have). After the NaN iterate the step is rejected and retried eight times shorter, but every retry starts from the NaN vector, so every step size fails and the run stops with "timestep too small". The trouble node that ngspice names (clk0, clk1) is only the first node of the netlist.

This explains why the stops are rare (one solve in several hundred thousand), exact for a given deck, and moved but not cured by any option that changes the trajectory. Options that act on the Newton step itself do not reach it: `nodedamping` acts only at the operating point, itl4 is clamped, and pivtol=1e-9 stopped the wake-up deck at its first time point. chgtol=1e-16 and pivtol=1e-9 each still stopped the `clkgen` deck (2.605 us, at 2.3 and 1.2 times the CPU time); reltol=3e-4 ran it through at 1.85 times the CPU time, which CI cannot pay on every loop run.

A second `tran` in the same deck after a stop runs through from a new operating point (tried on the `clkgen` deck with a 0.9 ns step limit), but sign-off voids any run whose log holds an ngspice error, so a retry inside the bench cannot give a figure, and the stop message is not to be hidden. The stops were then taken for a defect of the simulator, and a row whose run stopped stood in signoff/pending with a reason that started with 'tool:'. That was wrong, because the simulator's options are the project's own, and the charge tolerance below mends them.

The bench `cosim` (commit 774c634), the test logic in d_cosim beside the loop with trtol set back to 7, stopped at tt at 1.98861 us, 0.33 ns after a rising clock edge, after 16.4 CPU-minutes and 12 clocks before done.

## Charge tolerance

In the whole run of `signoff run signoff/adc.toml` on commit f8a80ae (a clean clone, 4 cores) 11 of the 24 runs with a running clock stopped: wake-up at tt and ff_hot and mismatch samples 1, 4 and 5, `convert` at tt and ff_hot, `blocker`, `supply_test`, and `clkgen` at tt and ss_cold. That is about one stop in 300 clocks of conversion.

The steps that diverge cross the switching of nodes of 0.5 to 1 fF in the comparator's latches and the flops (a 110 ps step across the SR latch's flip, 170 to 200 ps steps across the whole ripple of the hold counter in the bench `hold`, with trapezoidal ringing on the counter's nodes). ngspice's truncation-error control takes the larger of reltol times a device's charge and chgtol, and the default chgtol of 1e-14 C is ten times the charge of such a node at 1 V, so the step control does not see them and steps across their transitions. With chgtol=1e-15 it does.

We measured the stop rate on the `clkgen` deck at tt (clkgen and the comparator, 2.9 us, 380 decisions), with six comparator inputs from -1 mV to +0.8 mV:

| Options | Runs stopped | CPU time of a run that finished |
|---|---|---|
| method=trap (sign-off) | 3 of 6 | 93 to 97 s |
| method=trap reltol=3e-4 | 1 of 6 | 98 to 104 s |
| method=trap chgtol=1e-15 | 0 of 6 | 93 to 106 s |

The five wake-up decks of commit f8a80ae that stopped (tt, ff_hot, samples 1, 4 and 5) all ran through with chgtol=1e-15 added, and read density errors of 0, 0.016, 0, 0 and 0.016. A wake-up deck that finishes at the default (sample 2) took 547 CPU-seconds at the default and 791 with chgtol=1e-15, on the same loaded machine, so the cure costs about 45% on a loop run.

Sign-off first kept the default. The whole run on commit f8a80ae took 205 CPU-minutes (12,294 s of user time, 64 minutes on 4 cores while other runs shared the machine) with 11 runs stopped early, and a run in which every loop run finishes would take about 250 at the default and about 350 at chgtol=1e-15, more than a 2-core machine can finish in 120 minutes. The rows of the stopped runs stood in signoff/pending as 'tool:' rows until every loop configuration took the charge tolerance (last section).

Wall time of each run that finished in that whole run (4 runs at a time on a loaded 8-core machine, so about 1.2 times the CPU time):

| Bench | Corner | Seconds |
|---|---|---|
| convert | ss_cold | 1808 |
| wakeup | tt samples 2 and 3, ss_cold | 847, 849, 729 |
| supply | tt | 697 |
| powerdown | ff_hot | 359 |
| comp | tt, ss_cold, ff_hot | 297, 327, 332 |
| hold | tt, ss_cold, ff_hot | 201, 230, 150 |
| c1_recovery | tt, ss_cold, ff_hot | 112, 134, 136 |
| int1 | tt, ss_cold, ff_hot | 116, 100, 119 |
| clkgen | ff_hot | 95 |

The co-simulation (bench `cosim`, 2.12 us) took 16.4 CPU-minutes in a single run at tt that stopped at 1.989 us, and the flow of the test logic about 3.

## A whole run at chgtol=1e-15

`signoff run signoff/adc.toml` in a clean clone of commit d1ec9f2 with options = "method=trap chgtol=1e-15" (6 cores, one spectrum run beside it) ran every one of its 25 loop runs through. Every row that stands in signoff/pending as 'tool:' was met: test mode 0 (0.625 and 0.875) at 351.9 uA, wake-up 0, 0 and 0.016 at tt, ss_cold and ff_hot and 0 to 0.016 in the five samples, `convert` 0.016 at every corner, `blocker` 0.016, `clkgen` 32 clocks at every corner, and `cosim` passed (done at 2.084 us, density 0.867). The supply current read 364.3 uA. The wall time of a run was about that of the same run at the default where it finished (`convert` 1719 to 1853 s against 1808 s, wake-up 769 to 873 s against 729 to 849 s), so the 45% of the single comparison above overstates the cost. A whole run now costs what every loop run costs when none stops, well over 200 CPU-minutes, and that is the budget question, not the tolerance.

## Charge tolerance in every loop configuration

Every loop configuration (signoff/adc.toml and the sweeps) now runs at chgtol=1e-15, and the long runs keep reltol=1e-4 beside it. No row stands as a 'tool:' row for a stopped run. In the run of `.ci/run` on commit 1c9971e no loop run stopped, and every loop row was met at every corner and sample. A run that stops again is mended in its deck, its options or the circuit, with tighter settings only. The cost of the whole run came down with a merged extraction of the core and a lighter hold counter (doc/notes on the merged core and on the counter's cost).
