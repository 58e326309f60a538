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
