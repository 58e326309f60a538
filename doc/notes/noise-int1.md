# Noise of int1 and the moddac legs

The `noise` testbench loaded ota1's outputs with two silent 100 kOhm resistors in place of int1, so neither int1's OTA nor its Rin1 legs nor the Rdac1 legs of the moddac made noise. The row counted only the core, odac, bias and the 20 kOhm source.

## Testbench

The testbench now holds the real int1 and int2 from the integrator level, the moddac with the bit static at one, the direct-path resistors and 20 fF of comparator load, all wired as in the modulator. The noise is taken at int2's output and referred to the differential input current, so the integrators' own noise is divided by the gain ahead of it. The band (10 kHz to 1 MHz) and the figure `noise_na` are unchanged.

The operating point needs care, because an integrator has no DC feedback of its own:
- A 1 MH choke across each integrating capacitor closes the integrator at DC and is open in the band.
- int1's choke has 1 MOhm in series. Tied straight from its output to its input, int1 settled with the pair off and both outputs near vss.
- The static bit drives about 5 uA a side through Rdac1 and 2.5 uA through Rdac2. Bench sources cancel these at the virtual grounds. The control block trims int1's sources in three passes until its chokes carry no current, because the Rdac1 current moves with the rppd corner. With fixed sources, up to 0.5 uA flowed through the 1 MOhm and int1's outputs sat at the rails at every corner but tt.

We checked that the poly resistors make noise. Every rppd and rhigh instance in the testbench shows in ngspice's per-device noise, except eight dummy resistors of the drawn core whose ends are both on vss.

## Results

From `signoff sim signoff/adc.toml noise --corner tt,ss_cold,ff_hot -j 1` and `signoff sim sweeps/crossed.toml noise --corner ... -j 1` (the six crossings) on commit 69b1b26. The old testbench on commit 52d26c3 gave the figures in the second row.

| Testbench | tt | ss_cold | ff_hot | ss_cold_high | ff_hot_low | sf_cold_low | fs_cold_low | ss_cold_rc_fast | ff_hot_rc_slow |
|---|---|---|---|---|---|---|---|---|---|
| with int1, int2 and the legs, nA | 3.66 | 3.48 | 3.97 | 3.49 | 3.96 | 3.37 | 3.40 | 3.33 | 4.21 |
| without them, nA | 3.47 | 3.27 | 3.78 | 3.28 | 3.77 | 3.19 | 3.20 | 3.18 | 3.93 |

The row (at most 4 nA) is met at the three sign-off corners, by 0.03 nA at ff_hot, and missed at ff_hot_rc_slow.

## Breakdown

ngspice's integrated noise per device, grouped by block and scaled to the testbench figure:

| Contributor | tt, nA | ff_hot_rc_slow, nA | Share at ff_hot_rc_slow |
|---|---|---|---|
| core (ota1, R1, R2) | 2.48 | 3.06 | 53% |
| odac | 1.99 | 1.99 | 22% |
| 20 kOhm source, both sides | 1.29 | 1.40 | 11% |
| Rdac1 legs | 0.76 | 0.94 | 5% |
| Rin1 legs | 0.76 | 0.94 | 5% |
| int1 OTA | 0.40 | 0.51 | 1.5% |
| bias | 0.48 | 0.37 | 0.8% |
| int2 OTA, R21 and Rdac2 legs | 0.29 | 0.47 | 1.2% |

Inside the core at ff_hot_rc_slow the largest terms are R1 (2.01 nA), ota1's CMFB half loads and their diodes at 0.3/1.2 um (1.45 nA), ota1's input pair (1.38 nA), R2 (0.86 nA) and the fixed half loads (0.76 nA). In odac they are the source XMP1 (1.42 nA), the two sinks (0.73 nA each) and the gate filter resistors.

int1 with its legs adds about 1.15 nA at tt and 1.42 nA at ff_hot_rc_slow in quadrature. Most of it is thermal noise of Rin1 and Rdac1, which is set by their 100 kOhm. int1's own OTA is a small term, because the flicker noise of its pair sits at the bottom of a band whose power lies mostly above 100 kHz. Removing int1's OTA noise altogether would lower ff_hot_rc_slow by 0.03 nA, so a larger int1 pair does not help.

## What would meet the row

Without the integrators, ff_hot_rc_slow already read 3.93 nA, so no change to int1 or its legs can bring the row to 3.85 nA. We estimated the other changes on edited copies of the ff_hot_rc_slow deck of commit 69b1b26. None of them is committed.

| Change | ff_hot_rc_slow, nA |
|---|---|
| none | 4.21 |
| odac gate filter capacitor doubled (3.6 pF) | 4.12 |
| odac XMP0 and XMP1 at 2.8/7 um (four times the area, same W/L) | 4.09 |
| both odac changes | 4.03 |
| ota1 CMFB half loads and diodes at 0.6/2.4 um (four times the area, same W/L) | 4.05 |
| both odac changes and the ota1 change | 3.87 |

The row at ff_hot_rc_slow therefore needs a change in ota1. Its CMFB half loads (XM3C, XM4C with XMDA and XMDB) are the largest device term after R1 and are small on purpose, to keep the da pole high. Larger devices, or a smaller CMFB share of the load, would cost common-mode phase margin, which we have not checked. The odac changes would raise XMP1's gate leakage through the filter, which already lowers IFS by 2% at ff_hot, and slow the settling of pg in hold. Neither has been run on the odac, odacstart or pdcells testbenches.

No circuit was changed, so the int1, pm_int, inthold and wakeup testbenches were not run again.

## Third attempt

We took ngspice's per-device noise at ff_hot_rc_slow on commit e56fd61 and tried the cheapest cuts it pointed to in ota1. The aim was at most about 3.95 nA there and under 4 nA at every other corner. It was not reached, so cells/ and layout/ are unchanged. The best drawn circuit is on branch noise3-attempt (commit 01cbf60).

### Breakdown at ff_hot_rc_slow

From `signoff sim sweeps/crossed.toml noise --corner ff_hot_rc_slow -j 1` (4.15 nA), rerun on a copy of its deck with a summary at every frequency, so that ngspice writes each device's output spectrum. Each spectrum was referred to the input with the deck's own transfer and integrated like `noise_na`, and the sum over all devices gives 4.1508 nA, as the testbench does. The crossings simulate the merged extraction of the core, and Magic's own netlist gives the same 4.1508 nA there.

| Contributor | nA |
|---|---|
| core | 2.98 |
| odac | 2.01 |
| 20 kOhm source, both sides | 1.40 |
| int1 with its Rin1 legs | 1.06 |
| Rdac1 and Rdac2 legs (moddac) | 0.96 |
| int2 | 0.40 |
| bias | 0.38 |

| Core device | nA | Channel thermal | Flicker | Induced gate |
|---|---|---|---|---|
| R1, each side | 1.41 | | | |
| input pair XM1 or XM2 | 0.97 | 0.79 | 0.30 | 0.47 |
| CMFB half XM3C or XM4C (0.6u/1.2u) | 0.92 | 0.50 | 0.74 | 0.23 |
| fixed half XM3 or XM4 (1u/4u) | 0.54 | 0.43 | 0.26 | 0.18 |
| R2, both sides (eight segments) | 0.86 | | | |
| CMFB diode XMDA or XMDB | below 0.001 | | | |

The diodes make no noise at the output, because their noise moves da and so both CMFB halves alike, which is common mode. Only the size of the halves matters for noise, but the diodes must keep the halves' unit to mirror them.

### Load changes

We first changed sizes in place on copies of the ff_hot_rc_slow deck (junction areas dropped) and of the `pm` decks at ss_cold and ff_hot (merged netlist). Area changes keep W/L.

| Change | noise, ff_hot_rc_slow, nA | pm_cm, ss_cold / ff_hot, deg |
|---|---|---|
| none | 4.15 | 57.3 / 55.7 |
| CMFB halves and diodes at 1.2u/2.4u (four times the area) | 4.05 | 48.5 / 47.0 |
| as above at 1.7u/3.4u (eight times) | 4.03 | |
| as above at 2.4u/4.8u (sixteen times) | 4.02 | 25.4 / 24.3 |
| CMFB quarter of the load (XM3C m=1, XM3 m=3), 0.6u/1.2u | 4.08 | |
| CMFB quarter, with it and the diodes at 1.2u/2.4u | 4.03 | 61.5 / 61.3 |
| as above at 1.7u/3.4u | 4.02 | |
| as above, fixed part and pb leg (XMPB, XMPC) at 1u/6u | 4.02 | |
| as above, input pair units at 5u/1u | 3.98 | |

A larger area removes the halves' flicker noise but not their channel thermal noise, and neither touches the fixed halves. With the CMFB quarter the fixed part carries 7.5 uA and its thermal noise rises. Whichever way the load is split, the row stays near 4.02 nA at ff_hot_rc_slow. A larger da gate also costs common-mode phase margin, while the quarter halves the CMFB gain and gains margin.

### Drawn circuit on noise3-attempt

Commit 01cbf60 draws the CMFB quarter at 1.2u/2.4u:
- XM3 and XM4 are three 1u/4u units a side (7.5 uA). In their row the order is A B B, tap, A A B, which leaves 1.2 um between the two centroids.
- XM3C and XM4C are one 1.2u/2.4u unit each (2.5 uA), side by side in the middle of their row. XMDA and XMDB are two such units each (5 uA), so the mirror is 2:1.

`signoff run signoff/core.toml -j 1` ended SIGNOFF PASS (DRC 0, LVS match, core_pm_dm 61.6 deg at ss_cold, the planted layout fault caught), with an area of 85,522 um2. `git apply --check tests/faults/ota1_miller_slip.patch` passes unchanged.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise | at most 4 nA | 3.54 | 3.38 | 3.80 |
| noise on commit e56fd61 | | 3.63 | 3.46 | 3.91 |
| ota1_pm_dm | at least 55 deg | 66.3 | 61.6 | 75.9 |
| ota1_pm_cm | at least 45 deg | 61.6 | 61.4 | 61.1 |
| ota1_out_cm | at most 25 mV | 13.3 | 17.0 | 5.0 |
| ota1_cmfb_tail_vds_margin_mv | at least 0 | 69.9 | 21.3 | 121.8 |
| hold_vcm | 0.47 to 0.53 V | 0.497 | 0.494 | 0.504 |
| hold_c1_cm | 0.47 to 0.53 V | 0.497 | 0.494 | 0.504 |
| hold_v2_cm | 0.47 to 0.53 V | 0.478 | 0.488 | 0.531 (missed) |
| c1_recovery | 0.47 to 0.53 V | 0.494 | 0.365 (missed) | 0.498 |

| Crossing | noise on e56fd61, nA | noise, nA | ota1_pm_dm, deg | ota1_pm_cm, deg | ota1_out_cm, mV | XMCT margin, mV |
|---|---|---|---|---|---|---|
| ss_cold_high | 3.46 | 3.38 | 61.7 | 61.2 | 13.7 | 29.2 |
| ff_hot_low | 3.91 | 3.79 | 76.7 | 62.6 | 4.9 | 113.0 |
| sf_cold_low | 3.34 | 3.27 | 62.0 | 60.9 | 12.6 | 44.2 |
| fs_cold_low | 3.37 | 3.30 | 62.1 | 61.5 | 14.9 | 78.6 |
| ss_cold_rc_fast | 3.30 | 3.23 | 63.4 | 57.4 | 17.1 | 21.3 |
| ff_hot_rc_slow | 4.15 | 4.03 | 71.0 | 65.2 | 4.9 | 121.8 |

op_converged was 1 at every corner. The figures come from `make extracted`, then `signoff sim signoff/adc.toml noise|pm|hold|c1_recovery --corner tt,ss_cold,ff_hot -j 1` and `signoff sim sweeps/crossed.toml noise|pm -j 1`. The e56fd61 figures are the same noise commands on that commit. `signoff sim signoff/adc.toml wakeup --corner tt --samples 0 -j 1` gave density_error 0 (density 0.75).

Besides the noise at ff_hot_rc_slow, two rows are missed:
- c1_recovery at ss_cold: ota1's outputs stay at 8 mV and vcm at 0.41 V after 8 us. We have not traced it. A likely cause is that in the low start the pair sinks less than the 7.5 uA of the fixed part, which then holds d1p and d1n high and the output drivers off, however far the CMFB quarter turns off.
- hold_v2_cm at ff_hot, by 1 mV.

We also drew the halves and diodes at 1.2u/2.4u with the old split (not committed). It read 4.05 nA at ff_hot_rc_slow and 0.494 V for c1_recovery at ss_cold, but pm_cm fell to 47.7, 48.3 and 46.8 deg at tt, ss_cold and ff_hot, 42.8 deg at ss_cold_rc_fast (missed) and 52.0 deg at ff_hot_rc_slow.

### Where to continue

- ota1's loads alone cannot bring ff_hot_rc_slow below about 4.02 nA. The remaining 0.07 nA has to come from odac (XMP1 at 1.44 nA, 0.81 of it flicker) or from the input pair, which would move its replicas and the CMFB pair with it.
- The earlier odac estimate (XMP0 and XMP1 at 2.8/7 um with a 7.2 pF filter, 1.68 nA) and the quarter add up to about 3.88 nA, but that combination has not been run, and odac_start needs a faster pull on pg in hold first.
- A fixed part between a half and three quarters may keep c1_recovery at ss_cold. It was not tried.

Not run:
- on the old split, everything but pm at the three corners and at ss_cold_rc_fast and ff_hot_rc_slow, noise at ff_hot_rc_slow and c1_recovery at ss_cold
- the odac, odacstart and pdcells testbenches, because odac is unchanged
- the loop testbenches other than wakeup (convert, blocker, supply, supply_test, cosim) and the whole sign-off run of signoff/adc.toml
