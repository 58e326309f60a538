# ota1 outputs collapsing after power-down

ota1's bias lines come up in a fixed order after pd falls. The nb follower charges the mirror gate line within about 40 ns, while pb starts at vdd and comes down only through its 2.5 uA leg, and vcas, fed from pb, follows later still. The output sinks used to sit on nb directly, so they conducted with the tail while the cascodes were still off and the first stage could not pull d1p and d1n down to turn M5 and M6 on. This is the fault found in the integrator OTA and described in the note on the integrators' common mode in the start-up hold.

We now bring ota1 up in the same order as otaint:

- The sinks M7 and M8 take nb through XRS (rppd, 36 kOhm) on their own gate line nbsink, with the park XPS. With the 224 um2 of sink gates nbsink reaches 0.34 V about 40 ns after nb is up and 0.40 V after 100 ns at ss_cold (nb settles at 0.44 V). The resistor is shared by both sinks, so its noise is common mode.
- XVCS (NMOS, 1/0.13 um) lifts vcas from the vsp supply while nbd is high, which is from pd falling until the reference takes its current. The cascodes then conduct with the tail. Settled, nbd is 0.84 V and vcas 0.70 V at ss_cold (0.70 V and 0.69 V at tt), so XVCS is off.
- pb carries six load units, as int2's line does, and comes down on its own within the hold, so ota1 has no kick.

In the layout the sink gate resistor is drawn as four 18 um segments in the middle of the zero-resistor row, so that the two zero resistors stay mirrored about it. XPS and XVCS are placed in the NMOS park row. The row grows the core from 679.4 um to 695.3 um in height.

## Fault at ss_cold

Bench `hold` at ss_cold with `--schematic` on commit 150c744, pd falling at 5156 ns (all values in volts). The run stopped at 5.227 us with a timestep too small at clk0, which is the stop described in the note on the bench clock, but the collapse had happened by then.

| After pd falls | nb | nbd | pb | vcas | d1p | tail | v2p | v2n | vgp |
|---|---|---|---|---|---|---|---|---|---|
| 24 ns | 0.02 | 0.43 | 1.09 | 0.00 | 1.08 | 0.27 | 0.49 | 0.50 | 0.49 |
| 34 ns | 0.36 | 1.01 | 1.09 | -0.01 | 1.07 | 0.23 | 0.46 | 0.47 | 0.47 |
| 44 ns | 0.45 | 0.99 | 0.83 | -0.11 | 0.75 | 0.00 | 0.10 | 0.11 | 0.25 |
| 54 ns | 0.46 | 0.94 | 0.55 | -0.12 | 0.69 | 0.01 | 0.03 | 0.04 | 0.31 |
| 69 ns | 0.46 | 0.81 | 0.36 | -0.04 | 0.70 | 0.01 | 0.02 | 0.02 | 0.38 |

- nb was up 34 ns after pd fell, and the sinks took both outputs from 0.47 V to 0.10 V in the next 10 ns.
- vcas stayed at or below 0 V, pulled further down through the cascode gates, so d1p and d1n came down only through the Miller capacitors as the outputs fell and M5 and M6 stayed nearly off.
- R2 carried the drop onto the virtual grounds, the pair's tail went to 0 V and left saturation, which holds the state until pb and vcas arrive.

On the extracted core the outputs recovered late in the hold and were still settling at its end (hold_v2_cm 0.541 V at ss_cold), and int1, whose virtual grounds follow V2 through its 100 kOhm input resistors, stayed in its low state with its outputs at vss.

## After the change

The same bench at ss_cold on the extracted core of commit 8e78c77, with the nodes printed from the deck. The schematic run on that commit stops at 5.189 us at the same clock node.

| After pd falls | nb | nbsink | pb | vcas | d1p | tail | v2p | v2n | x1p |
|---|---|---|---|---|---|---|---|---|---|
| 34 ns | 0.14 | 0.03 | 1.12 | 0.04 | 1.09 | 0.24 | 0.49 | 0.50 | 0.47 |
| 44 ns | 0.38 | 0.13 | 1.13 | 0.36 | 1.09 | 0.21 | 0.48 | 0.49 | 0.33 |
| 54 ns | 0.46 | 0.24 | 0.99 | 0.43 | 0.99 | 0.08 | 0.43 | 0.44 | 0.48 |
| 84 ns | 0.43 | 0.34 | 0.47 | 0.38 | 0.69 | 0.06 | 0.29 | 0.30 | 0.51 |
| 104 ns | 0.44 | 0.37 | 0.34 | 0.46 | 0.56 | 0.10 | 0.28 | 0.31 | 0.35 |
| 144 ns | 0.44 | 0.40 | 0.25 | 0.65 | 0.52 | 0.20 | 0.50 | 0.55 | 0.02 |
| 250 ns | 0.44 | 0.43 | 0.22 | 0.70 | 0.52 | 0.16 | 0.44 | 0.55 | 0.52 |

vcas is at 0.36 V when nb reaches 0.38 V, and d1p starts down 10 ns later. The outputs still dip to 0.28 V while d1 comes down from vdd, because the tail loses current once the virtual grounds follow V2 down, but they are back at the common mode 140 ns after pd falls.

In scratch runs at ss_cold the sink resistor was also tried at 12 kOhm and 18 kOhm. hold_v2_cm read 0.505 V and 0.502 V, but the dip went to 0.12 V and 0.17 V, against 0.28 V at 36 kOhm. A larger resistor would leave nbsink short of nb at the end of the hold, where it is 7 mV short at 36 kOhm.

## Results

Figures from `signoff sim signoff/adc.toml BENCH --corner CORNER -j 1`, on the extracted core, before on commit 150c744 and after on commit 8e78c77. int1_cm_v is int1's output common mode at the same instant, a print of the `hold` bench and not a row.

| Bench | Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|
| hold | hold_vcm (V) | 0.4944 | 0.4948 | 0.4901 | 0.4935 | 0.4953 | 0.4954 |
| hold | hold_c1_cm (V) | 0.4945 | 0.4948 | 0.4903 | 0.4935 | 0.4950 | 0.4953 |
| hold | hold_v2_cm (V) | 0.4981 | 0.4867 | 0.5411 | 0.4960 | 0.4898 | 0.4833 |
| hold | int1_cm_v (V) | 0.5695 | 0.4739 | -0.0015 | 0.5331 | 0.4808 | 0.4767 |
| hold | v2n - v2p (mV) | 47.6 | 59.3 | 76.7 | 108.2 | 42.9 | 49.6 |
| pm | ota1_pm_dm (deg) | 67.64 | 67.59 | 63.40 | 63.34 | 76.74 | 76.70 |
| pm | ota1_pm_cm (deg) | 64.30 | 65.06 | 65.57 | 66.45 | 63.17 | 63.86 |
| pm | ota1_out_cm (mV) | 4.34 | 4.34 | 3.98 | 3.98 | 0.97 | 0.98 |
| pm | ota1_tail_ua (uA) | 19.93 | 19.93 | 19.85 | 19.85 | 19.96 | 19.96 |
| noise | noise (nA) | 3.482 | 3.471 | 3.299 | 3.275 | 3.775 | 3.779 |
| pdcells | pd_cells (nA) | | | | | 689.1 | 692.4 |
| supply | supply_current (uA) | 352.3 | 363.3 | | | | |

`signoff run signoff/core.toml` passes on commit 8e78c77 (DRC clean, LVS match, core_pm_dm met at every corner, the planted R2 fault caught).

## Open points

- At ss_cold int1 is pulled into its low state by the dip of V2 (x1p at 0.002 V 175 ns after pd falls) and is on its way back up at the sample, so its 0.53 V there is not a settled value. ota1 itself is back at its common mode about 110 ns before the hold ends.
- The differential left on V2 at the end of the hold grew by 7 to 32 mV at the three corners. The common modes are not affected, and it was not looked into further.
- supply_current at tt rose by 11 uA. The bench averages over clocks 49 to 112 of the converting loop, and ota1's own bias did not move (the `pm` bench reads the same tail current, and XVCS has 16 mV of gate drive at the tt operating point), so we take the change to come from the loop's state in that window. It was not traced further.
- pd_ota1 in the `pdcells` bench rose from 121.0 to 122.6 nA at ff_hot with the two new NMOS devices.
