# Outer DAC noise after the gate filter

The outer DAC is the second largest term of the `noise` testbench. At ff_hot_rc_slow it contributes 2.01 nA of the 4.21 nA, which misses the 4 nA row. We looked for a cut in odac alone and found none that keeps the start-up row met. The circuit is unchanged.

## Breakdown

The figures come from ngspice's per-device noise of the `noise` deck on commit ca65cb3. Each device's output spectrum was referred to the input with the deck's own transfer and integrated from 10 kHz to 1 MHz like `noise_na`. The sum over all devices reproduces the deck's figure.

| Corner | noise, nA | odac, nA |
|---|---|---|
| tt | 3.66 | 2.02 |
| ss_cold | 3.48 | 1.88 |
| ff_hot | 3.97 | 2.23 |
| ff_hot_rc_slow | 4.21 | 2.01 |

Inside odac at ff_hot_rc_slow:

| Device | Total, nA | Channel thermal | Flicker | Gate terms |
|---|---|---|---|---|
| XMP1 (source) | 1.44 | 1.07 | 0.81 | 0.43 induced, 0.19 and 0.16 leakage shot |
| XMS1, XMS2 (sinks) | 0.73 each | 0.64 | 0.21 | 0.28 induced |
| XRF1 to XRF4 (filter) | 0.92 together | | | |
| everything else | 0.30 together | | | |

The channel thermal noise of XMP1 and of the two sinks alone gives 1.40 nA. It is set by their transconductance at a fixed current, so it falls only with more voltage across the devices. At ss_cold (1.08 V, outputs at 0.5 V) XMP1 runs at 0.30 V drain to source against a saturation voltage of 0.29 V, and the sinks have about 0.17 V to spare. A figure of 1.2 nA from odac therefore needs more headroom than the supply leaves, and none of the changes below touches the thermal terms.

## Changes tried

Each change was made on a copy of the cell and run at ff_hot_rc_slow first. None is committed.

| Change | odac, nA | noise, nA | Outcome |
|---|---|---|---|
| none | 2.01 | 4.21 | |
| 10 kOhm of rppd in the sources of XMP0 and XMP1 | 1.67 | 4.17 | IFS 9.29 uA at ss_cold, XMP1 in triode |
| XMP0 and XMP1 at 2/5 um | 1.88 | 4.14 | first operating point of the deck fails |
| filter at 10 MOhm and 3.6 pF | 1.91 | 4.16 | odac_start 4.83% at tt, 21.96% at ss_cold |
| both of the above | 1.79 | 4.11 | first operating point of the deck fails, odac_start 1.12% at ff_hot |
| XMP0 and XMP1 at 2.8/7 um, filter at 5 MOhm and 3.6 pF | 1.80 | 4.15 | odac_start 7.37%, 27.93%, 2.06% |
| as above with 7.2 pF | 1.68 | 4.06 | not run on the other testbenches |

Notes on the table:
- Degeneration lowers XMP1 to 0.86 nA, but the resistor's own 0.47 nA remains. The cascode bias keeps sp 0.3 V below vdd, so XMP1 loses its drain voltage and the noise of the cascode bias (XMPB, XMN2, XMN0) appears in the band. Lowering vbpc to match would push XMP1C into triode at ss_cold.
- A larger source gate lowers flicker noise but raises the gate leakage offset, unless the filter resistor falls by the same factor. The resistor noise then needs a larger capacitor.
- When the deck's first operating point fails, signoff reports the run as an error although the later points converge and print a figure.

The full set for the 2.8/7 um variant, from `signoff sim signoff/adc.toml noise|odac|odacstart --corner tt,ss_cold,ff_hot -j 1`, `signoff sim signoff/adc.toml pdcells --corner ff_hot` and `signoff sim sweeps/crossed.toml noise --corner ss_cold_high,ff_hot_low,sf_cold_low,fs_cold_low,ss_cold_rc_fast,ff_hot_rc_slow -j 1`:

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| noise, nA | 3.62 | 3.43 | 3.95 | at most 4 |
| odac ifs_ua | 9.92 | 9.80 | 10.08 | 9.5 to 10.5 |
| odac_start, % | 7.37 | 27.93 | 2.06 | at most 3 |
| pd_cells, nA | | | 669 | at most 2000 |

The crossings read 3.42 (ss_cold_high), 3.95 (ff_hot_low), 3.33 (sf_cold_low), 3.36 (fs_cold_low), 3.32 (ss_cold_rc_fast) and 4.15 (ff_hot_rc_slow).

## Hold settling of pg

Every change that adds capacitance on pg misses odac_start, and the error stays after the hold (about 1 us later it has moved by less than 0.6 points). In power-down pg is parked at vdd with l1p. In the hold it must fall to the diode voltage (about 0.32 V at ss_cold) with the 20 uA of the diode leg and its hold copy, which arrive only once the bias has started. With 1.8 pF and the present source this fits in the 32 clocks, and with 3.6 pF it does not. A larger filter capacitor, and with it a larger source, needs a faster pull on pg in hold first, for example a larger hold copy of the leg or a precharge of pg near its operating point during power-down. That is where we would continue.

## Runs not made

The loop testbenches (`wakeup`, `convert`) were not run, because no circuit was changed. The breakdown for the six crossings was taken only at ff_hot_rc_slow. The odac rows were not run on the degeneration variant beyond the `odac` testbench at ss_cold.
