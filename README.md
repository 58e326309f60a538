# kaufilteradc

A current-mode filtering delta-sigma ADC on IHP SG13G2 for the I branch of a duty-cycled 2.4 GHz receiver. The mixer's output current is filtered and digitised in one loop: a current-driven biquad whose feedback resistor is an embedded second-order, 1-bit continuous-time modulator with a current DAC, so the loop itself rejects blockers. The output is a 128 MHz bitstream. The target is 58 dB SNDR in 1 MHz from one 1.08 to 1.32 V supply over -20 to 85 C, at 250 uA.

The design is at its first cut: every analog block exists as transistors on the kit and the whole loop converts in ngspice. The core (ota1 with R1, C1, R2 and C2) is drawn and extracted, and the loop benches use its extracted netlist (see doc/core_layout.md). The model, the test logic and their checks are still to come (see signoff/pending).

## Block diagram

```
 mixer (Norton, 20 kOhm a side to 0.5 V)        vref 1.0 V    iref 10 uA
   |                                                |            |
 [inswitch] input switches, itest injector, C1 park   [bias] cascode mirror tree, vcm, vcm65
   |  c1p / c1n
   +-- C1 20 pF to vss
   +-- R1 10 kOhm --> [ota1] -- R2 155 kOhm || C2 1.1 pF --> V2       core = ota1 + R1 C1 R2 C2
   |                                                          |
   |      [int1] Rin1 100 kOhm, Ci1 0.4 pF  <-----------------+
   |         ^ [moddac] Rdac1 100 kOhm
   |      [int2] R21 150 kOhm, Cz 0.6 pF
   |         ^ [moddac] Rdac2 200 kOhm
   |      [comp] StrongARM, SR latch, retiming flop (falling edge)
   |                 |
   +<-- [odac] IFS 10 uA <-- bit, bitb <-- [clkgen] clock gate, 32-clock hold, drivers --> bs
```

The cells are in cells/ (one block a file), the modulator and the top level `fadc` in levels/, and the benches in benches/.

## Results

Unless a row says otherwise, the figures below are from the schematic (transistors with estimated wire loads and bottom-plate loads), not from a layout or a model. They come from one run of `.ci/run` in a clean clone of the commit that added the bench clock's series resistor, on this machine, and the loop rows have not been run again since the core was drawn. The int_pm, int1_headroom and int1_excursion rows come from `signoff sim signoff/adc.toml pm_int` and `int1` at each corner on the commit that resized int1, after which the loop rows and the supply row were not run again. By the device currents of the `int1` bench, int1 now draws about 70 uA more than when the supply row read 252 uA. The ota1_pm rows come from `signoff sim signoff/adc.toml pm` at each corner with the extracted core and the integrators on the schematic, and core_pm_dm from `signoff run signoff/core.toml`, both on the commit that drew the core. Rows marked open stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| wakeup, density error at clocks 129 to 192 | at most 0.05 | 0.016 | 0.016 | 0.031 | met |
| wakeup_mismatch, five samples at tt | at most 0.05 | 0 to 0.016 in samples 1 to 4, sample 5 stopped by the simulator | | | open |
| convert, worst density error at -50%, 0 and +50% | at most 0.05 | 0.016 | 0.031 | no figure, the simulator stopped | open |
| blocker, density error at -50% under 8 MHz at twice full scale | at most 0.05 | 0 | | | met |
| ota1_pm_dm, extracted core | at least 55 deg | 70.8 | 66.9 | 78.9 | met |
| ota1_pm_cm, extracted core | at least 45 deg | 64.8 | 66.4 | 63.6 | met |
| core_pm_dm, extracted core alone | at least 55 deg | 70.9 | 66.9 | 79.1 | met |
| int_pm_dm, worse of int1 and int2 | at least 55 deg | 67.7 | 65.3 | 64.3 | met |
| int_pm_cm, worse of int1 and int2 | at least 45 deg | 56.7 | 58.3 | 52.8 | met |
| supply_current, clocks 49 to 112 | at most 500 uA | 252 | | | met |
| pd_current, references off, clock running | at most 2 uA | | | 0.74 | met |
| stf_3m3, sndr, model_agreement, droop, sndr_64 | | | | | open, the model is not built |
| logic rows and cosim | | | | | open, the test logic is not built |

Rows of the design review, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comp_delay, 1 mV input | at most 3500 ps | 570 | 1238 | 379 |
| comp_edge_spread, 1 mV against 300 mV | at most 5 ps | 0.05 | 0.1 | 0.05 |
| clock pin to Rdac1 and Rdac2 leg current (bench comp) | | 704, 1507 ps | 998, 1881 ps | 547, 1276 ps |
| int1_headroom at x = 0.75 | at least 0 uA | 30.8 | 32.3 | 28.8 |
| int1_excursion, virtual-ground step at x = 0.75 | at most 70 mV | 40.2 | 29.2 | 57.2 |
| inswitch_ron at 0.5 V | at most 300 Ohm | 71 | 173 | 54 |
| pd_cells, sum of the cells alone | at most 2000 nA | | | 719 |

The rows above were not run again after the integrators were given a differential reset and C1 its test-mode termination, except wake-up at tt and the power-down rows below.

Rows of the start-up hold and of test mode, from single-bench runs (`signoff sim`) of the schematic on the commit that added these rows:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| hold_vcm, 1 ns before hold falls | 0.47 to 0.53 V | 0.493 | 0.486 | 0.494 |
| hold_c1_cm | 0.47 to 0.53 V | 0.493 | 0.486 | 0.494 |
| hold_v2_cm | 0.47 to 0.53 V | 0.513 | 0.495 | 0.497 |
| c1_recovery, test mode, 8 us after a low start | 0.47 to 0.53 V | 0.496 | 0.492 | 0.497 |
| test_density, worse of 25% and 75% (ideal 0.625 and 0.875) | at most 0.05 | 0.016 (0.609 and 0.875) | | |
| supply_test_current, test mode at 75% | at most 500 uA | 258 | | |
| wakeup, density error at clocks 129 to 192 | at most 0.05 | 0.016 (47 of 64) | | |
| pd_current, references off, clock running | at most 2 uA | | | 0.72 |
| pd_cells, sum of the cells alone | at most 2000 nA | | | 719 |

These loop runs (benches hold, supply_test and wakeup) used the bench clock of a pulse source through 1 kOhm and two inverters, because the sine clock of the committed bench harness stopped a run of `hold` at tt with a timestep too small eight clocks after release. Wake-up was run at tt alone, without its mismatch samples, and its density was taken from that run's trace by tools/density.py. The power-down runs used the committed harness, and c1_recovery is a block testbench without a clock. The test-mode supply current does not include the test logic, which is not built yet and is expected to add about 80 uA.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |
| iinp, iinn | in | current, CM 0.5 V | mixer output |
| itest | in | 0 to 14.8 uA into the pin | test current, injected as +itest/2 and -itest/2 |
| iref | in | 10 uA into the pin | reference current |
| vref | in | 1.0 V, about 20 uA | reference voltage |
| clk | in | 128 MHz CMOS, 50% duty | clock |
| pd | in | CMOS, high = off | power-down |
| test | in | CMOS | production test: input switches open, itest connected |
| bs | out | CMOS | bitstream, changes just after the falling clk edge |

vref and iref must be valid for at least 5 us before pd falls. The vcm divider is never switched off, so parked C1 charges to vcm while pd is still high (about 0.9 us time constant at the slow corner).

A positive differential input current (iinp above iinn) raises the density of bs above one half. Full scale is 19.7 uA differential in both modes.

## Test mode

With `test` high the input switches open and the itest injector drives +itest/2 into c1p and -itest/2 out of c1n. Each C1 node is then terminated by 20 kOhm to vcm, as the mixer terminates it in normal mode, so the test-mode transfer and full scale (19.7 uA) are the normal ones. Tester currents of 4.925 uA and 14.775 uA (25% and 75% of full scale) ideally give densities of 0.625 and 0.875. Without the termination, R1 and R2 alone would hold C1's common mode, and ota1 with its network has a second stable state with C1 and both outputs near vss. The test logic that counts ones over 128 clocks against the window pins is not built yet. When it is, both flops of its `test` synchroniser must be reset asynchronously by pd, so that every power-down clears the logic and an old pass cannot survive a pd pulse with `test` held high.

## Building and testing

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice 45, Magic, the KLayout Python module under $PYTHON_EXE and the SG13G2 kit under PDK_ROOT. `signoff run` prints the verdict on its last line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the loop at typical (bench convert) and prints its densities |
| `make layout` | draws the core in batch Magic into build/gds/core.gds |
| `make test` | runs the Python tests, `make layout`, `signoff run signoff/core.toml` and `signoff run signoff/adc.toml` |
| `make bench BENCH=comp CORNER=ss_cold` | one bench at one corner while designing |
| `bash .ci/run` | installs what CI needs and runs `make test` |

The density of the bitstream is taken by tools/density.py from the retimed bit at each rising clock edge after pd falls.
