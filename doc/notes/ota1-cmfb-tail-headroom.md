# ota1: CMFB tail in triode at ss_cold

The CMFB tail XMCT (2u/4u units, a mirror of nb) has its drain at ctail, one CMFB pair gate-source voltage below vcm. The `pm` bench prints XMCT's drain voltage less the model's vdss as ota1_cmfb_tail_vds_margin_mv. On commit 52d26c3 it read 15.9 mV at tt, -32.3 mV at ss_cold and 67.7 mV at ff_hot, and -23.8 and -8.3 mV at the crossings ss_cold_high and sf_cold_low. In triode the CMFB tail current and the CMFB loop gain move with the supply.

The pair (2.5u/1u units, 1.25 uA a unit) needed 30 to 38 mV more gate-source voltage than the input pair, because the NMOS threshold rises at short length. vdss of the mirror unit at its 2.5 uA is about 0.16 V at ss_cold, and it is the same for every device on nb, so only ctail can move.

## Change

- XMCA and XMCB are drawn from the input pair unit (5u/2u), 16 units a side at 0.31 uA a unit. The longer unit and the deep weak inversion lower the pair's gate-source voltage by about 75 mV at ss_cold.
- With ctail that high the pair's own drain (da, db) came within 60 mV of ctail at ss_cold, because the 0.3u diodes XMDA and XMDB need 0.83 V of Vsg there. The diodes and the CMFB halves of the load (XM3C, XM4C) are now 0.6u/1.2u, which gives 0.11 V less Vsg (narrow-width threshold).

| Pair and diodes, schematic core at ss_cold | XMCT margin (mV) | pm_cm (deg) |
|---|---|---|
| before (2.5u/1u, 4 units a side; 0.3u diodes) | -32.3 | 72.6 |
| 0.6u diodes only | -28.8 | 71.1 |
| 5u/2u, 12 units a side, 0.6u diodes | 36.1 | 64.0 |
| 5u/2u, 16 units a side, 0.6u diodes (taken) | 43.7 | 62.5 |
| 5u/4u, 8 units a side, 0.6u diodes | 20.5 | 62.1 |

In the layout the pair is two rows of 16 units, ABBA in the first row and BAAB in the second, with pair-sized dummies at the ends, and XMCT sits in the middle of the first row between two dummies of the mirror unit.

## Results

Extracted core, `signoff sim signoff/adc.toml pm --corner tt,ss_cold,ff_hot -j 1` and `signoff sim sweeps/crossed.toml pm` at the six crossings, with the bench of commit 53035cb (nodesets, fallback deselected).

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

`signoff sim signoff/adc.toml hold --corner tt,ss_cold,ff_hot -j 1`:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| hold_vcm | 0.47 to 0.53 V | 0.495 | 0.494 | 0.494 |
| hold_c1_cm | 0.47 to 0.53 V | 0.495 | 0.494 | 0.494 |
| hold_v2_cm | 0.47 to 0.53 V | 0.482 | 0.508 | 0.459 (missed) |

`signoff sim signoff/adc.toml c1_recovery --corner tt,ss_cold,ff_hot -j 1` gave 0.497, 0.494 and 0.498 V (0.47 to 0.53 V). The whole sign-off run, the crossed corners of the other benches and the planted faults were not run on this change.

## Open points

- hold_v2_cm is missed at ff_hot (0.459 V against 0.470 V, 0.483 V before). The likely cause is the sense node scm, which now carries an estimated 0.6 pF of pair gate besides the 0.22 pF feed-forward capacitors a side, so the 400 kOhm sense resistors settle it more slowly within the 32-clock hold. This was not simulated separately. The same doublet costs about 10 deg of pm_cm. Larger feed-forward capacitors (five units a side gave 2.4 deg more pm_cm at ff_hot in a scratch run) or a 12-unit pair are the next things to try. This change must not land until the row is met.
- The remaining pm_cm loss is a pole near 30 MHz at da, from the pair's 16 drains and the longer da and db wiring.
- At ss_cold_rc_fast the pm operating point does not converge from the nodesets, and the bench prints op_converged = 0 and no margins. A second op from the state the first attempt left converges (out_cm error 8.02 mV, pm_dm 64.5 deg, pm_cm 47.7 deg in a scratch run), but a retry in the bench shifted the names of the ac plots and was not kept.
