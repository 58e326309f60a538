# Integrator outputs losing their common mode in the start-up hold

In the start-up hold each integrator is reset differentially. One gate joins the two virtual grounds, one the two outputs, and a third, inside the OTA, the two first-stage outputs (d1p, d1n), so the OTA has a defined differential state while its feedback is shorted. The input common mode stays with the input resistors and the output common mode with the CMFB, and nothing in hold draws on vcm or vcm65.

After pd falls the OTA's bias lines must come up so that the output stage never runs ahead of the first stage:

- XVCS lifts the cascode gate vcas while nbd is high, which is from pd falling until the reference takes its current. The cascodes then conduct as soon as the tail does. Settled, nbd is no higher than vcas, and XVCS carries about 1 fA at ss_cold.
- The output sinks take the mirror gate line nb through a resistor of 1 MOhm / (sink x size), 15 kOhm in int1 and 48 kOhm in int2. With the sink gates this puts them about 20 ns behind the tail, and they no longer follow the 30 to 110 mV overshoot of nb.
- int1's load gate line pb carries 40 load units, and its 4 uA leg needed about 150 ns to pull it down from vdd at ss_cold. A 0.48 pF kick from a local inverter takes it most of the way as pd falls. int2's line has 6 load units and comes down on its own within the hold.

## What held the integrators low

The bench `inthold` (bias, both integrators, the moddac legs and the comparator's load, pd falling at 100 ns and hold 250 ns later) read 26, 498 and 25 mV for int1 and 47, 643 and 17 mV for int2 at tt, ss_cold and ff_hot on commit e87f3fc. The same run at ss_cold, with its nodes printed (x1 and vg1 are the p sides of int1, x2 and vg2 of int2):

| After pd falls | x1 | vg1 | int1 nb | int1 pb | int1 vcas | int1 tail | x2 | vg2 | int2 pb | int2 vcas | int2 tail |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 30 ns | 0.55 | 0.58 | 0.25 | 1.08 | 0.01 | 0.07 | 0.59 | 0.50 | 1.08 | -0.01 | 0.05 |
| 40 ns | 0.23 | 0.34 | 0.36 | 1.06 | -0.04 | 0 | 0.23 | 0.24 | 0.96 | -0.06 | 0 |
| 50 ns | 0.01 | 0.25 | 0.40 | 0.98 | -0.07 | 0 | 0.03 | 0.09 | 0.64 | -0.14 | 0 |
| 70 ns | 0 | 0.36 | 0.42 | 0.74 | -0.09 | 0 | 0.03 | 0.12 | 0.48 | 0.38 | 0 |
| 100 ns | 0 | 0.44 | 0.42 | 0.57 | 0.03 | 0 | 0.02 | 0.15 | 0.44 | 0.75 | 0 |
| 150 ns | 0.74 | 0.86 | 0.46 | 0.44 | 0.68 | 0.15 | 0.03 | 0.25 | 0.46 | 0.72 | 0 |
| 249 ns | 0 | 0.42 | 0.40 | 0.42 | 0.78 | 0.06 | 0.01 | 0.32 | 0.49 | 0.66 | 0.03 |

All values are in volts. Settled, pb is 0.48 V, vcas 0.69 V and the tails about 0.14 V at ss_cold.

- nb came up within 40 ns, so the tail and the sinks conducted at once. pb started at vdd and came down only through its leg, about 70 ns later in int2 and 150 ns later in int1, and vcas, fed from pb, stayed near 0 V until then. With the cascodes off the pair could not pull d1 down, M5 and M6 stayed off, and the sinks took both outputs to vss within 20 ns.
- The integrating capacitors carried the drop onto the virtual grounds, the tails left saturation, and each integrator was in the low state of the note on the integrators' second operating point in hold.
- Once its bias was up, int1's common mode swung between the rails with a period of 120 to 170 ns for the rest of the hold, at tt as well, and the 26 mV at tt was where the swing happened to be at the sample. int2's virtual grounds are tied to int1's outputs through R21, so at ss_cold int1 at vss held int2's pair off.

In scratch runs each part of the change was needed. Without the d1 gate int1's first stage railed at ss_cold and its joined outputs ran high. Without XVCS int2 fell to vss at tt and ss_cold. With the sinks on nb, int1 and int2 still fell at ss_cold, because the sinks beat the first stage as it pulled d1 down from vdd. Without the kick int1's outputs ran high until pb came down and at ff_hot fell through vcm on the way back, which left the figure on the slope of that swing. A kick on int2's line as well failed at ss_cold, and only int1 has one.

## Results

Figures from `signoff sim signoff/adc.toml BENCH --corner CORNER -j 1`, with the core extracted where a bench uses it and every other block on the schematic, before on commit e87f3fc and after on commit 34ec529:

| Bench | Row | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| inthold | hold_int1_cm (mV) | 26.1 | 0.02 | 498 | 9.2 | 24.8 | 16.1 |
| inthold | hold_int2_cm (mV) | 46.9 | 14.5 | 643 | 14.3 | 17.2 | 13.4 |
| hold | hold_vcm (V) | 0.4935 | 0.4938 | 0.4880 | 0.4883 | 0.4913 | 0.4916 |
| hold | hold_c1_cm (V) | 0.4935 | 0.4937 | 0.4881 | 0.4884 | 0.4912 | 0.4915 |
| hold | hold_v2_cm (V) | 0.5312 | 0.5297 | 0.5389 | 0.5422 | 0.4773 | 0.4781 |
| pm_int | int_pm_dm (deg) | 67.7 | 67.4 | 65.2 | 64.9 | 64.4 | 64.1 |
| pm_int | int_pm_cm (deg) | 56.7 | 57.6 | 58.3 | 55.4 | 52.8 | 54.4 |
| pm_int | int1_out_cm (mV) | 11.4 | 11.4 | 12.6 | 12.6 | 10.2 | 10.2 |
| pm_int | int2_out_cm (mV) | 14.2 | 14.2 | 15.8 | 15.8 | 12.8 | 12.8 |
| int1 | int1_excursion (mV) | 40.2 | 40.4 | 29.2 | 29.4 | 57.2 | 57.5 |
| int1 | int1_headroom (uA) | 30.8 | 30.8 | 32.3 | 32.3 | 28.8 | 28.8 |
| pdcells | pd_cells (nA) | 44.6 | 44.7 | | | 803.6 | 805.4 |

The bench `wakeup` (`--samples 0`) reads a density error of 0 at tt on commit 34ec529. At ss_cold the run on that commit stopped at 1.184 us with a timestep too small at node clk1, about 145 clocks after pd fell and well after the hold, which is the failure described in the note on the bench clock, and gave no figure. The run before the change (commit e87f3fc) finished at ss_cold with 0.016.

The pdcells bench does not converge at ss_cold, before the change as after it, and its row is stated at ff_hot only. The d1 gate costs about 0.3 deg of differential phase margin. The common-mode margin moves with the sink resistor, by -3 deg at ss_cold and +1 to +2 deg at the other corners.

With the sink resistor between 0.6 and 1.5 times its value and the kick between 0.32 and 0.64 pF, scratch runs of `inthold` kept both figures within 29 mV at the three corners.

## Open points

- At ss_cold the reset gates are weak at mid-rail (1.08 V, -20 C), and the moddac legs' 5 uA leave about 60 mV across int1's virtual-ground gate. The integrators leave the hold with 0.22 V (int1) and 0.11 V (int2) between their outputs, against a few millivolts at tt and ff_hot. The common modes are not affected.
- hold_v2_cm moved by at most 3 mV with this change, so its cause is not in the integrators' hold state. At the end of the hold v2n sits 54 mV (tt) and 86 mV (ss_cold) above v2p, with 6 and 13 mV between c1p and c1n.

## Earlier attempts

- Each capacitor shorted through the hold as in the first cut, with the virtual grounds parked on the reference only for the first 16 clocks (a `park` signal from the hold counter's fifth bit). Once the park opened, both integrators fell into their low state at every corner (outputs near 0.05 V).
- The differential reset with the d1 gate, and int2's virtual grounds parked on vcm through the hold, where their current nearly cancels. int1 read 41, 27 and 51 mV at tt, ss_cold and ff_hot, and int2 0.654 V at tt and 0.590 V at ff_hot, but int2 still fell to 0.21 V at ss_cold and recovered only after release. The park did not change the order of the bias lines.
