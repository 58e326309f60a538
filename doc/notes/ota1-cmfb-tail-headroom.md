# ota1: CMFB tail in triode at ss_cold

The CMFB tail XMCT (2u/4u units, a mirror of nb) has its drain at ctail, one CMFB pair gate-source voltage below vcm. The `pm` bench prints XMCT's drain voltage less the model's vdss as ota1_cmfb_tail_vds_margin_mv. On commit 52d26c3 it read 15.9 mV at tt, -32.3 mV at ss_cold and 67.7 mV at ff_hot, and -23.8 and -8.3 mV at the crossings ss_cold_high and sf_cold_low. In triode the CMFB tail current and the CMFB loop gain move with the supply.

The pair (2.5u/1u units, 1.25 uA a unit) needed 30 to 38 mV more gate-source voltage than the input pair, because the NMOS threshold rises at short length. vdss of the mirror unit at its 2.5 uA is about 0.16 V at ss_cold, and it is the same for every device on nb, so only ctail can move.

We aim for at least 20 mV of margin at tt, ss_cold, ff_hot and the six crossings, with every ota1 row still met.

## First attempt: 16 pair units a side

Commit a50ab52.

- XMCA and XMCB are drawn from the input pair unit (5u/2u), 16 units a side at 0.31 uA a unit. The longer unit and the deep weak inversion lower the pair's gate-source voltage by about 75 mV at ss_cold.
- With ctail that high the pair's own drain (da, db) came within 60 mV of ctail at ss_cold, because the 0.3u diodes XMDA and XMDB need 0.83 V of Vsg there. The diodes and the CMFB halves of the load (XM3C, XM4C) are now 0.6u/1.2u, which gives 0.11 V less Vsg (narrow-width threshold).

| Pair and diodes, schematic core at ss_cold | XMCT margin (mV) | pm_cm (deg) |
|---|---|---|
| before (2.5u/1u, 4 units a side; 0.3u diodes) | -32.3 | 72.6 |
| 0.6u diodes only | -28.8 | 71.1 |
| 5u/2u, 12 units a side, 0.6u diodes | 36.1 | 64.0 |
| 5u/2u, 16 units a side, 0.6u diodes (taken) | 43.7 | 62.5 |
| 5u/4u, 8 units a side, 0.6u diodes | 20.5 | 62.1 |

In the layout the pair was two rows of 16 units, ABBA in the first row and BAAB in the second, with pair-sized dummies at the ends, and XMCT sat in the middle of the first row between two dummies of the mirror unit.

Extracted core, `signoff sim signoff/adc.toml pm --corner tt,ss_cold,ff_hot -j 1` and `signoff sim sweeps/crossed.toml pm` at the six crossings, with the bench of commit 53035cb (nodesets, fallback deselected):

| Corner | XMCT margin (mV) | CMFB tail (uA) | pm_dm (deg) | pm_cm (deg) | out_cm error (mV) | op_converged |
|---|---|---|---|---|---|---|
| tt | 94.9 | 10.13 | 67.7 | 52.0 | 6.51 | 1 |
| ss_cold | 43.7 | 10.11 | 63.4 | 53.3 | 8.01 | 1 |
| ff_hot | 148.8 | 10.15 | 76.5 | 49.4 | 3.47 | 1 |
| ss_cold_high | 51.1 | 10.14 | 63.6 | 53.3 | 6.52 | 1 |
| ff_hot_low | 139.3 | 10.12 | 77.3 | 51.2 | 4.17 | 1 |
| sf_cold_low | 65.9 | 10.12 | 63.5 | 52.1 | 6.04 | 1 |
| fs_cold_low | 100.7 | 10.11 | 63.6 | 52.6 | 7.02 | 1 |
| ss_cold_rc_fast | | | | | | 0 |
| ff_hot_rc_slow | 148.8 | 10.15 | 72.2 | 55.4 | 3.47 | 1 |

`signoff run signoff/core.toml` ended SIGNOFF PASS (DRC 0, LVS match, core_pm_dm 67.6, 63.4 and 76.5 deg). The core bench's pm_cm, not a row, fell from 64.9, 66.0 and 64.1 deg to 52.7, 53.8 and 50.2 deg.

| Row (bench hold) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| hold_vcm | 0.47 to 0.53 V | 0.495 | 0.494 | 0.494 |
| hold_c1_cm | 0.47 to 0.53 V | 0.495 | 0.494 | 0.494 |
| hold_v2_cm | 0.47 to 0.53 V | 0.482 | 0.508 | 0.459 (missed) |

c1_recovery gave 0.497, 0.494 and 0.498 V at tt, ss_cold and ff_hot (0.47 to 0.53 V).

The attempt was not taken, for three reasons:
- hold_v2_cm was missed at ff_hot (0.459 V, 0.483 V on commit 52d26c3).
- pm_cm fell by 10 to 14 deg. The sense node scm carried about 0.6 pF of pair gate behind the two 400 kOhm sense resistors, against 0.22 pF of feed-forward capacitance a side, and the 16 drains on da and db added a pole near 30 MHz.
- At ss_cold_rc_fast the pm operating point did not converge.

## Second attempt: 8 pair units a side, larger sense capacitors

The hold miss did not show on the schematic core, which read 0.489 V at ff_hot with the same pair. On the extracted core the output common mode rose from its park at 0.47 V to 0.71 V about 105 ns after pd fell, with scm 0.14 V behind it. It then undershot to 0.44 V and was still recovering when the hold ended. The pair's gate on scm slows the sense path in this large-signal start, so we cut the pair to what the margin needs and raised the feed-forward capacitance.

We first varied the extracted netlist of the first attempt, with the pair's multiplier and the number of 7u sense capacitor units changed in place. The wiring of the 16-unit layout was kept, so these figures are a little pessimistic. The margin of the 10-unit pair (31.0 mV at ss_cold) is from the schematic core.

| Pair a side, sense capacitors a side | XMCT margin, ss_cold (mV) | pm_dm, ss_cold (deg) | pm_cm, ss_cold (deg) | pm_cm, ff_hot (deg) | pm_cm, ss_cold_rc_fast (deg) | hold_v2_cm, ff_hot (V) |
|---|---|---|---|---|---|---|
| 16 units, 3 x 7u (first attempt) | 43.7 | 63.4 | 53.3 | 49.4 | 47.7 | 0.459 |
| 12 units, 5 x 7u | 36.1 | 61.6 | 53.7 | 52.5 | 48.9 | |
| 8 units, 3 x 7u | 24.7 | 63.4 | 55.6 | 52.0 | no op | 0.475 |
| 8 units, 5 x 7u | 24.7 | 61.6 | 55.1 | 53.7 | 50.2 | 0.491 |

The ss_cold_rc_fast column is the merged netlist at that corner. Note that sweeps/crossed.toml gives the core no `extracted` key, so the crossings simulate Magic's netlist, on which the first attempt's operating point failed. With 8 units and 3 x 7u the op also failed on the merged netlist, so convergence at that crossing is checked on every change.

The change:
- XMCA and XMCB are 8 input pair units a side (w=10u l=2u ng=2 m=4) at 0.63 uA a unit. The 0.6u diodes and CMFB halves of the load stay.
- XCSP and XCSN are three 9u units a side (0.37 pF) instead of three 7u units. This is the capacitance of five 7u units and keeps the row's order and unit count.
- In the layout the pair is one row, ABBA ABBA on each side of XMCT and mirrored about it, with pair-sized dummies at the ends and two mirror-unit dummies beside XMCT. The second pair row is gone. The sense capacitor row keeps its alternating order about C2 and grows from 110.8 to 122.8 um, which makes the core 122.4 x 698.1 um.

## Results of the second attempt

Extracted core, from `make extracted`, `signoff sim signoff/adc.toml pm --corner tt,ss_cold,ff_hot -j 1` and `signoff sim sweeps/crossed.toml pm -j 1`:

| Corner | XMCT margin (mV) | CMFB tail (uA) | pm_dm (deg) | pm_cm (deg) | out_cm error (mV) | op_converged |
|---|---|---|---|---|---|---|
| tt | 72.8 | 10.06 | 66.5 | 56.6 | 6.47 | 1 |
| ss_cold | 24.7 | 10.03 | 61.8 | 57.3 | 8.19 | 1 |
| ff_hot | 123.0 | 10.08 | 75.7 | 55.7 | 3.09 | 1 |
| ss_cold_high | 32.1 | 10.07 | 62.0 | 57.1 | 6.60 | 1 |
| ff_hot_low | 114.2 | 10.06 | 76.6 | 57.3 | 3.42 | 1 |
| sf_cold_low | 46.9 | 10.04 | 62.2 | 56.1 | 6.07 | 1 |
| fs_cold_low | 81.7 | 10.04 | 62.3 | 56.5 | 7.15 | 1 |
| ss_cold_rc_fast | 24.7 | 10.03 | 63.5 | 52.5 | 8.20 | 1 |
| ff_hot_rc_slow | 123.0 | 10.08 | 70.9 | 60.2 | 3.09 | 1 |

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| hold_vcm (bench hold) | 0.47 to 0.53 V | 0.495 | 0.493 | 0.496 |
| hold_c1_cm (bench hold) | 0.47 to 0.53 V | 0.495 | 0.493 | 0.496 |
| hold_v2_cm (bench hold) | 0.47 to 0.53 V | 0.496 | 0.498 | 0.491 |
| c1_recovery | 0.47 to 0.53 V | 0.497 | 0.494 | 0.498 |

The hold and c1_recovery figures come from `signoff sim signoff/adc.toml hold --corner tt,ss_cold,ff_hot -j 1` and the same command for c1_recovery.

`signoff run signoff/core.toml -j 1` ended SIGNOFF PASS with DRC 0, LVS match (68 devices and 12 ports), core_pm_dm 66.5, 61.8 and 75.8 deg at tt, ss_cold and ff_hot, and the planted layout fault caught by LVS. The core bench's pm_cm, not a row, read 57.2, 57.7 and 56.6 deg.

The shorter benches that contain the core were also run at tt, ss_cold and ff_hot, and noise at two crossings with `signoff sim sweeps/crossed.toml noise`:

| Row | Limit | tt | ss_cold | ff_hot | ff_hot_low | ff_hot_rc_slow |
|---|---|---|---|---|---|---|
| noise | at most 4 nA | 3.43 | 3.24 | 3.72 | 3.72 | 3.88 |
| hold_int1_cm | at most 50 mV | 0.08 | 9.50 | 16.2 | | |
| hold_int2_cm | at most 50 mV | 14.5 | 14.3 | 13.4 | | |
| pd_current | at most 2 uA | 0.017 | 0.007 | 0.753 | | |
| pd_cells | at most 2000 nA | | | 674 | | |

The Miller slip fault was rebased on this change. With it applied and `make extracted`, ota1_pm_dm read 15.4 to 25.8 deg at the three corners, so the fault is still caught.

## Open points

- pm_dm at ss_cold fell by 1.6 deg against the first attempt, because the larger sense capacitors load the outputs in the differential mode too. It is 6.8 deg above its limit.
- The crossings simulate Magic's netlist of the core, while the sign-off configuration simulates the merged one, and the pm operating point at ss_cold_rc_fast has converged on one and failed on the other. Both should use the merged netlist.
- The XMCT margin at ss_cold is 24.7 mV. A 10-unit pair would give about 31 mV, at the cost of two more units of gate on scm a side.
- The loop benches (wakeup, convert, blocker, supply, supply_test, cosim), the crossed benches other than pm and noise, and the whole sign-off run of signoff/adc.toml were not run on this change.
