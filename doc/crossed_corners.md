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

From `make crossed` (`signoff run sweeps/crossed.toml`) on commit 807ebf1, whose cells and benches are those of commit f8a80ae, with the extracted core and every other block on the schematic, at a charge tolerance of 1 fC (doc/notes on the bench clock). It ended SIGNOFF PASS: every row is met at every crossing, and no block stopped working. The noise row is not from that run. It comes from `signoff sim sweeps/crossed.toml noise` on commit 69b1b26, whose noise testbench also counts int1, int2 and the moddac legs (doc/notes on the noise of int1), and it misses at ff_hot_rc_slow. The noise figure is an estimate from .noise.

| Row | Limit | ss_cold_high | ff_hot_low | sf_cold_low | fs_cold_low | ss_cold_rc_fast | ff_hot_rc_slow |
|---|---|---|---|---|---|---|---|
| ota1_pm_dm | at least 55 deg | 63.5 | 77.6 | 63.4 | 63.5 | 64.4 | 72.4 |
| ota1_pm_cm | at least 45 deg | 66.0 | 68.5 | 65.1 | 68.3 | 62.2 | 68.0 |
| ota1_out_cm | at most 25 mV | 3.39 | 2.99 | 3.63 | 7.37 | 3.99 | 0.98 |
| int_pm_dm | at least 55 deg | 64.7 | 63.5 | 65.0 | 68.7 | 62.3 | 72.4 |
| int_pm_cm | at least 45 deg | 56.7 | 54.9 | 57.0 | 61.7 | 46.6 | 62.7 |
| int1_out_cm | at most 50 mV | 10.5 | 11.6 | 10.4 | 12.5 | 12.6 | 10.2 |
| int2_out_cm | at most 50 mV | 14.3 | 13.6 | 14.0 | 14.5 | 15.8 | 12.8 |
| comp_delay | at most 3500 ps | 678 | 530 | 816 | 805 | 1250 | 393 |
| comp_edge_spread | at most 5 ps | 0.2 | 0.05 | 0.05 | 0.1 | 0.25 | 0.05 |
| hold_clocks, hold_clocks_after_pd | exactly 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 |
| hold_lead | at least 0 ps | 2900 | 2910 | 2680 | 2630 | 2260 | 3170 |
| clkgen_quiet | at most 60 mV | 8.8 | 10.7 | 9.6 | 7.3 | 6.9 | 13.1 |
| int1_headroom | at least 0 uA | 32.3 | 28.7 | 31.8 | 31.3 | 31.8 | 30.1 |
| int1_excursion | at most 70 mV | 28.9 | 59.6 | 34.9 | 37.4 | 42.3 | 40.2 |
| inswitch_ron | at most 300 Ohm | 50.5 | 102 | 140 | 99.0 | 173 | 54.3 |
| pd_cells | at most 2000 nA |  | 612 |  |  |  | 669 |
| noise | at most 4 nA | 3.49 | 3.96 | 3.37 | 3.40 | 3.33 | 4.21 (missed) |
| odac_ifs | 9.5 to 10.5 uA | 9.95 | 9.86 | 9.80 | 9.87 | 9.83 | 9.91 |

The noise at ff_hot_rc_slow is missed by 0.21 nA since the testbench counts the integrators (3.93 nA without them). The tightest met margins are the integrators' common-mode phase margin at ss_cold_rc_fast (46.6 deg against 45) and the noise at ff_hot_low (3.96 nA against 4). The run on commit 4f5cb82, before ota1's replica cascodes, the integrators' hold and the counter's fix, gave the same picture (ota1_pm_dm 67.0 to 80.5 deg, int_pm_cm 47.7 deg at ss_cold_rc_fast).

Test mode at ss_cold and ff_hot, the other corners of the test-mode rows, is a loop run and has its own target, `make testmode-corners`.
