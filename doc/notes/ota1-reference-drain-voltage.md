# ota1: bias reference at the wrong drain voltage

ota1 takes its bias from ib through the reference XMB, whose gate line nb feeds every NMOS mirror of the cell. XMB's drain sat at nbd, a follower's gate-source voltage above nb. An operating point of the `pm` bench on the schematic core put nbd at 0.68 V at tt, 0.81 V at ss_cold and 0.55 V at ff_hot. The copies that set the first stage, the tail XMT and the CMFB tail XMCT, sit at 0.14 to 0.30 V, below the input common mode. Because the NMOS units have an Early voltage of only a few volts, the tail ran 6% to 16% short of its 20 uA and the CMFB tail up to 19% short of its 10 uA. At ss_cold XMCT was also below its saturation voltage. The pb leg (XMPN, drain at pb) was off in the same way, by 13% at ss_cold.

## Fix

As in otaint, XMB is now cascoded by XMBC, a replica of the input pair with its gate on vcm. Its four 5u/2u units carry the reference's 5 uA at the pair's current density (1.25 uA a unit), so XMB's drain sits within 15 mV of the tail at every corner. The pb leg has the same cascode (XMPNC, two units for 2.5 uA). Their gates stay on vcm in power-down, as in otaint. They carry no current there because nbd and nb are parked at vss.

In the core layout the six replica units are placed in the input pair's row, half of each device at either end between the pair and its dummies.

## Results

The `pm` bench (benches/pm.sp, extracted core) reads the two tail currents from replicas held at the cell's own gate and drain voltages, and prints them as ota1_tail_ua and ota1_cmfb_tail_ua. Its ota1_cmfb_tail_vds_margin_mv is XMCT's drain voltage less the model's vdss, negative in triode. Before is commit e87f3fc with the bench of commit 2b1bb00, after is commit ebc7883.

| Corner | Tail (uA) | CMFB tail (uA) | XMCT margin (mV) | Output CM error (mV) | pm_dm (deg) | pm_cm (deg) |
|---|---|---|---|---|---|---|
| tt, before | 17.81 | 8.80 | 25 | 9.8 | 70.9 | 64.8 |
| tt, after | 19.93 | 9.84 | 16 | 4.3 | 67.6 | 64.3 |
| ss_cold, before | 16.72 | 8.10 | -19 | 8.1 | 67.0 | 66.4 |
| ss_cold, after | 19.85 | 9.50 | -32 | 4.0 | 63.4 | 65.6 |
| ff_hot, before | 18.85 | 9.37 | 71 | 6.7 | 79.0 | 63.6 |
| ff_hot, after | 19.96 | 9.93 | 68 | 1.0 | 76.7 | 63.2 |

The output common mode moved closer to vcm because the fixed load, the tail and the CMFB tail are now in their designed ratio and the CMFB pair runs nearer balance. The larger tail raises the loop bandwidth, and pm_dm fell by 2 to 4 deg.

Other rows after the fix, on the extracted core:

| Row (bench) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| noise (`noise`) | at most 4 nA | 3.47 | 3.27 | 3.78 |
| supply_current (`supply`) | at most 500 uA | 432.7 (before 436.3) | | |
| pd_cells (`pdcells`) | at most 2000 nA | | | 794 (before 804) |
| core_pm_dm (`pm` of the core configuration) | at least 55 deg | 67.6 | 63.4 | 76.8 |

The planted Miller fault (tests/faults/ota1_miller_slip.patch) still fails ota1_pm_dm, with 15.3 to 26.0 deg.

At its operating point on the schematic core the `pm` bench draws 11.8 uA more at tt, most of it in ota1's tail, CMFB tail and output sinks. The `supply` bench averages over a running loop, and its figure fell by 3.6 uA.

## Open points

- XMCT still sits below its saturation voltage at ss_cold, and its current is 5% short there. The CMFB pair (2.5u/1u units) needs 30 to 38 mV more gate-source voltage than the input pair, which puts ctail below the tail, and the higher nb raises vdss. A CMFB pair drawn from the input pair unit lifted XMCT to -4 mV in a scratch operating point, at about 3 deg of pm_cm on the schematic, and was not taken.
- nb rose by 14 mV at ss_cold and nbd with it. In the operating point of the `noise` bench ib1 now sits at 0.844 V instead of 0.821 V, and the bias cell's output cascode XMPC1 runs 2 mV below saturation (20 mV above before). Its main device keeps 14 mV of margin and ib1 stays within 0.1% of 5 uA.
