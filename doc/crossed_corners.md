# Crossed corners

The sign-off corners pair slow process with low supply and cold, and fast process with high supply and heat, with the passives at the same extreme. The specification's ranges allow other crossings, so each block's shortest bench also runs once at six of them. They live in sweeps/crossed.toml, outside sign-off, and `make crossed` runs them.

| Corner | MOS | Supply | Temperature | rppd and MIM |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| sf_cold_low | sf | 1.08 V | -20 C | typical |
| fs_cold_low | fs | 1.08 V | -20 C | typical |
| ss_cold_rc_fast | ss | 1.08 V | -20 C | bcs |
| ff_hot_rc_slow | ff | 1.32 V | 85 C | wcs |

## Results

From `make crossed` (`signoff run sweeps/crossed.toml`) on commit 4f5cb82, the extracted core with every other block on the schematic. Every row is met at every crossing, and no block stopped working. The noise figure is an estimate from .noise.

| Row | Limit | ss_cold_high | ff_hot_low | sf_cold_low | fs_cold_low | ss_cold_rc_fast | ff_hot_rc_slow |
|---|---|---|---|---|---|---|---|
| ota1_pm_dm | at least 55 deg | 67.0 | 80.5 | 67.4 | 68.3 | 69.4 | 74.2 |
| ota1_pm_cm | at least 45 deg | 65.8 | 68.5 | 64.8 | 66.7 | 62.0 | 67.8 |
| ota1_out_cm | at most 25 mV | 13.6 | 1.25 | 8.51 | 8.04 | 8.07 | 6.70 |
| int_pm_dm | at least 55 deg | 65.0 | 63.9 | 65.3 | 69.1 | 62.6 | 72.8 |
| int_pm_cm | at least 45 deg | 59.2 | 53.3 | 56.7 | 60.6 | 47.7 | 61.9 |
| int1_out_cm | at most 50 mV | 10.5 | 11.6 | 10.4 | 12.5 | 12.6 | 10.2 |
| int2_out_cm | at most 50 mV | 14.3 | 13.6 | 14.0 | 14.5 | 15.8 | 12.8 |
| comp_delay | at most 3500 ps | 666 | 517 | 800 | 786 | 1225 | 383 |
| comp_edge_spread | at most 5 ps | 0.30 | 0.10 | 0 | 0.50 | 0.30 | 0.05 |
| int1_headroom | at least 0 uA | 32.3 | 28.7 | 31.9 | 31.3 | 31.8 | 30.1 |
| int1_excursion | at most 70 mV | 28.7 | 59.4 | 34.7 | 37.4 | 42.1 | 40.0 |
| inswitch_ron | at most 300 Ohm | 50.5 | 102 | 140 | 99.0 | 173 | 54.3 |
| pd_cells | at most 2000 nA |  | 730 |  |  |  | 804 |
| noise | at most 4 nA | 3.29 | 3.79 | 3.21 | 3.24 | 3.20 | 3.93 |
| odac_ifs | 9.5 to 10.5 uA | 9.95 | 9.86 | 9.80 | 9.87 | 9.83 | 9.91 |

The tightest margins are the integrators' common-mode phase margin at ss_cold_rc_fast (47.7 deg against 45) and the noise at ff_hot_rc_slow (3.93 nA against 4).

The clkgen bench joined the sweep after that run, with the hold counter on its own flop. Its rows at the six crossings are given in the note on the start-up hold counter, under Results.

Test mode at ss_cold and ff_hot, the other corners of the test-mode rows, is a loop run and has its own target, `make testmode-corners`.
