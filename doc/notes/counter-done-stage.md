# Hold counter missing its 32nd edge

In the whole run on commit db440d2 the bench `hold` at tt never saw hold fall inside its window (5.1 to 5.42 us). A rerun of the same bench at tt on commit 5e9c35a with every node saved, run to 5.6 us, shows why. pd falls at 5156 ns, and the five ripple stages c0 to c4 count as they should. At 5407 ns, the 32nd falling clk edge, all five fall back to 0, but the sixth stage (done) does not toggle. done stays at 0, hold stays high, and the counter wraps and counts again. The converter would never leave the hold.

## Cause

A rerun of the same deck with the done stage's inner nodes saved (commit 1c8257a, tt) shows the stage's master flip while clk is high. When the fifth stage's qb (the done stage's clk) rises, its q (the done stage's clkb) falls one inverter later. In that moment the slave's gate joins slavein to master, which is high, while the slave's keeper, still on, joins slavein to the old q, which is low and held by the output inverter. The keeper and the gate were both minimum-length devices, so master was pulled towards ground through them against the two series pmos of its nor, and the master latch flipped back before the slave took its value. The done stage is the only one whose output inverter also drives the clkgen loads, and the only one that makes its first 0-to-1 toggle at that edge.

The margin also depends on the simulation. The bench runs at a 2 ns step limit through the power-down, and across the 32nd edge the whole ripple of six stages fell within two or three time points of 170 to 200 ps. The same deck with the old flop and a 0.2 ns step limit counted 32 (hold fell at 5.4074 us). Both runs stand on the same flop, so the flop had no safe margin: a result that turns on the step size is a race.

## Fix

The four keeper devices of `counterflop` are now long (w 0.15 um, l 0.5 um), weaker than the gates and than the master's nor, so the overlap can no longer pull master over. The device count is the same.

With the fix, single runs of `hold` (commit of this fix, `signoff sim signoff/adc.toml hold`) read:

| Corner | hold falls | vcm | C1 common mode | V2 common mode |
|---|---|---|---|---|
| tt | 5.4076 us (32 clocks) | 0.4948 V | 0.4948 V | 0.4868 V |
| ss_cold | 5.4083 us | 0.4935 V | 0.4935 V | 0.4960 V |
| ff_hot | 5.4073 us | 0.4954 V | 0.4954 V | 0.4833 V |

The first run at tt with the fix stopped in the simulator 11 ns after hold fell, where the comparator had begun to decide (doc/notes on the bench clock). Nothing after hold falls bears on the bench's rows, so the bench now ends at 5.4095 us, 1.2 ns after hold falls at ss_cold and 0.7 ns before the comparator's first clock.

The counter has since been rebuilt on dynamic stages with a set-only done stage, which no later edge can clear (note on the start-up hold counter on dynamic stages).
