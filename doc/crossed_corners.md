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

From `make crossed` (`signoff run sweeps/crossed.toml -j 3`) in a clean clone of commit 1c9971e, with the merged extraction of the core and every other block on the schematic, at a charge tolerance of 1 fC (12 min 48 s, 33 CPU-minutes). It ended SIGNOFF OPEN. Every row is met at every crossing except the noise at ff_hot_rc_slow, 4.15 nA against 4 nA, which stands in signoff/pending. No block stopped working. The noise figure is an estimate from .noise, and since this run it counts int1, int2 and the moddac legs.

| Row | Limit | ss_cold_high | ff_hot_low | sf_cold_low | fs_cold_low | ss_cold_rc_fast | ff_hot_rc_slow |
|---|---|---|---|---|---|---|---|
| ota1_pm_dm | at least 55 deg | 62.0 | 76.6 | 62.2 | 62.3 | 63.5 | 70.9 |
| ota1_pm_cm | at least 45 deg | 57.1 | 57.3 | 56.1 | 56.5 | 52.5 | 60.2 |
| ota1_out_cm | at most 25 mV | 6.60 | 3.42 | 6.07 | 7.15 | 8.20 | 3.09 |
| ota1_cmfb_tail_margin | at least 0 mV | 32.1 | 114 | 46.9 | 81.7 | 24.7 | 123 |
| pm_converged | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| int_pm_dm | at least 55 deg | 64.7 | 63.5 | 65.0 | 68.7 | 62.3 | 72.4 |
| int_pm_cm | at least 45 deg | 56.7 | 54.9 | 57.0 | 61.7 | 46.6 | 62.7 |
| int1_out_cm | at most 50 mV | 10.5 | 11.6 | 10.4 | 12.5 | 12.6 | 10.2 |
| int2_out_cm | at most 50 mV | 14.3 | 13.6 | 14.0 | 14.5 | 15.8 | 12.8 |
| comp_delay | at most 3500 ps | 676 | 528 | 811 | 802 | 1241 | 392 |
| comp_edge_spread | at most 5 ps | 0.2 | 0.05 | 0.1 | 0.1 | 0.25 | 0.05 |
| hold_clocks | exactly 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| hold_clocks_after_pd | exactly 32 | 32 | 32 | 32 | 32 | 32 | 32 |
| hold_lead | at least 0 ps | 2750 | 2761 | 2564 | 2295 | 2204 | 3214 |
| clkgen_quiet | at most 60 mV | 7.97 | 9.25 | 8.19 | 6.38 | 6.10 | 12.2 |
| int1_headroom | at least 0 uA | 32.3 | 28.7 | 31.8 | 31.3 | 31.8 | 30.1 |
| int1_excursion | at most 70 mV | 28.9 | 59.6 | 34.9 | 37.4 | 42.3 | 40.2 |
| inswitch_ron | at most 300 Ohm | 50.5 | 102 | 140 | 99.0 | 173 | 54.3 |
| pd_cells | at most 2000 nA |  | 607 |  |  |  | 666 |
| noise | at most 4 nA | 3.46 | 3.91 | 3.34 | 3.37 | 3.30 | 4.15 |
| odac_ifs | 9.5 to 10.5 uA | 9.95 | 9.86 | 9.80 | 9.87 | 9.83 | 9.91 |

The noise at ff_hot_rc_slow was 3.93 nA in the run on commit 807ebf1, when the bench left int1 out. Counting int1 and its legs raised it to 4.21 nA, and ota1's larger CMFB half loads brought it to 4.15 nA. Three recorded attempts on odac and on ota1's load did not bring it under 4 nA without missing another row (doc/notes on the noise of int1). The other tight margins are the integrators' common-mode phase margin at ss_cold_rc_fast (46.6 deg against 45) and ota1's CMFB tail at ss_cold_rc_fast (24.7 mV above saturation).

Test mode at ss_cold and ff_hot, the other corners of the test-mode rows, is a loop run and has its own target, `make testmode-corners`.
