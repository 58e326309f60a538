# kaufilteradc

A current-mode filtering delta-sigma ADC on IHP SG13G2 for the I branch of a duty-cycled 2.4 GHz receiver. The mixer's output current is filtered and digitised in one loop: a current-driven biquad whose feedback resistor is an embedded second-order, 1-bit continuous-time modulator with a current DAC, so the loop itself rejects blockers. The output is a 128 MHz bitstream. The target is 58 dB SNDR in 1 MHz from one 1.08 to 1.32 V supply over -20 to 85 C. The converter draws about 364 uA from vdd alone at typical with no input (row supply_current), and the reference pins take their own current beside it.

Every analog block exists as transistors on the kit, and the whole loop converts in ngspice at the three sign-off corners and five mismatch samples. The core (ota1 with R1, C1, R2 and C2) is drawn and extracted, and every loop bench simulates its extraction with parallel fingers merged (doc/core_layout.md). The test-mode logic is written in SystemVerilog and routed with the kit's stock OpenROAD flow. A real-number model of the whole loop in SystemVerilog takes every value from block simulations of the netlist at each corner (doc/model.md). It gives the rows that the specification judges on the model, and the transistors confirm it on the attenuation at 3.3 MHz.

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

The figures below come from `.ci/run` in a clean clone of commit e8d52e2 on this machine, with an empty HOME and a read-only copy of the shared documents beside it. It ended SIGNOFF PASS for the drawn core and SIGNOFF PASS for the converter, in 32 min 10 s on 8 cores and 153 CPU-minutes, while one transistor spectrum ran beside it. The core is extracted and every other block is on the schematic. Every loop run finished at the charge tolerance of 1 fC that all loop configurations use (doc/notes on the bench clock).

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| wakeup, density error at clocks 129 to 192 | at most 0.05 | 0 | 0 | 0.016 | met |
| wakeup_mismatch, five samples at tt | at most 0.05 | 0, 0, 0.016, 0, 0 | | | met |
| convert, worst density error at -50%, 0 and +50% | at most 0.05 | 0.016 | 0.031 | 0.016 | met |
| blocker, -50% under 8 MHz at twice full scale | at most 0.05 | 0 | | | met |
| ota1_pm_dm, extracted core | at least 55 deg | 66.5 | 61.8 | 75.7 | met |
| ota1_pm_cm, extracted core | at least 45 deg | 56.6 | 57.3 | 55.7 | met |
| int_pm_dm, worse of int1 and int2 | at least 55 deg | 67.4 | 64.9 | 64.1 | met |
| int_pm_cm, worse of int1 and int2 | at least 45 deg | 57.6 | 55.4 | 54.4 | met |
| supply_current, uA | at most 500 | 363.8 | | | met |
| pd_current, references off, clock running, uA | at most 2 | | | 0.745 | met |
| logic_reset, unknown outputs after reset (Icarus) | 0 | 0 | | | met |
| logic setup and hold slack, slow and fast, 5% derate, ns | at least 0 | 2.17, 0.274 (slow); 2.61, 0.116 (fast) | | | met |
| logic_route, routing violations | 0 | 0 | | | met |
| cosim, test logic beside the loop at 75% | pass | pass | | | met |
| stf_3m3, model, transfer at 3.3 MHz below 100 kHz, dB | at least 9 | 15.84 | 17.83 | 12.75 | met |
| sndr, model with noise (an estimate), 65536 clocks, dB | at least 58 | 58.12 | 59.33 | 59.71 | met |
| model_agreement, ota1 output at 3.3 MHz against its DC step, dB | at most 1.5 | 0.19 | 0.10 | 0.16 | met |
| droop to 1 MHz, model, dB (stretch) | at most 0.8 | 0.50 | 0.45 | 0.55 | met |
| sndr_64, model, dB (stretch) | at least 64 | 58.12 | 59.33 | 59.71 | missed, printed only |
| logic_failures, logic_cases, logic bench around the model | 0, at least 3 | 0, 8 | | | met |

The SNDR row is met with 0.1 dB to spare at tt, so it has no margin yet. The supply current is over the 250 uA of the plan but well under the limit. int1 alone draws about 130 uA since it was resized against slewing.

Rows of the project's own configuration, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comp_delay, 1 mV input, ps | at most 3500 | 581.6 | 1253 | 388.6 |
| comp_edge_spread, 1 mV against 300 mV, ps | at most 5 | 0.1 | 0.3 | 0 |
| hold_clocks, hold_clocks_after_pd | exactly 32 | 32, 32 | 32, 32 | 32, 32 |
| hold_lead, ps | at least 0 | 2811 | 2176 | 3210 |
| clkgen_quiet, mV | at most 60 | 8.40 | 6.07 | 12.4 |
| int1_excursion, virtual-ground step at x = 0.75, mV | at most 70 | 40.4 | 29.4 | 57.5 |
| int1_headroom at x = 0.75, uA | at least 0 | 30.8 | 32.3 | 28.8 |
| ota1_out_cm, int1_out_cm, int2_out_cm, mV | 25, 50, 50 | 6.47, 11.4, 14.2 | 8.19, 12.6, 15.8 | 3.09, 10.2, 12.8 |
| ota1_cmfb_tail_margin, drain above vdss, mV | at least 0 | 72.8 | 24.7 | 122.9 |
| pm_converged, DC operating point of bench pm | 1 | 1 | 1 | 1 |
| inswitch_ron at 0.5 V, Ohm | at most 300 | 70.7 | 172.9 | 54.3 |
| pd_cells, sum of the cells alone, nA | at most 2000 | | | 665.9 |
| noise, 10 kHz to 1 MHz, input referred (estimate from .noise), nA | at most 4 | 3.63 | 3.46 | 3.91 |
| odac_start, IFS error after the hold, % | at most 3 | 1.14 | 0.768 | 2.35 |
| test_density, worse of 25% and 75% | at most 0.05 | 0 | | |
| supply_test_current, test mode at 75%, uA | at most 500 | 351.8 | | |
| hold_vcm, hold_c1_cm, hold_v2_cm, end of the hold, V | 0.47 to 0.53 | 0.495, 0.495, 0.496 | 0.493, 0.493, 0.498 | 0.496, 0.496, 0.491 |
| c1_recovery, test mode from a low start, V | 0.47 to 0.53 | 0.497 | 0.494 | 0.498 |
| hold_int1_cm, hold_int2_cm, end of the hold, mV | at most 50 | 0.085, 14.5 | 9.50, 14.3 | 16.2, 13.4 |

The noise row now counts int1, int2 and the moddac legs. It is met at the sign-off corners, but at the crossing of fast MOS with slow passives it reads 4.15 nA, and three recorded attempts did not bring it under 4 nA without missing another row (doc/notes on the noise of int1). It stands in signoff/pending.

Runs outside CI:
- Crossed corners (`make crossed`, commit 1c9971e): every row of the block benches is met at the six crossings of process, supply, temperature and passives except the noise at fast MOS with slow passives (4.15 nA against 4 nA), and the run ended SIGNOFF OPEN. doc/crossed_corners.md has the table.
- Test mode at ss_cold and ff_hot (`make testmode-corners`, commit f8a80ae, reltol=1e-4, before the merged core, the new counter and ota1's CMFB change): density error 0.031 at both (0.641 and 0.906 at ss_cold, 0.625 and 0.844 at ff_hot, against 0.625 and 0.875). Not rerun since.
- Loop spectrum on transistors (`make sndr-transistor`, commit 82e7747, whose circuit is that of this tree, reltol=1e-4, -6 dBFS 187.5 kHz tone, 2048 clocks after 256, Hann window, devices silent), beside the model on the same tone and record without noise (bench `model`, figure sqndr_2048_db, commit 1064af3). Levels are relative to the tone, and the band edge is the mean of the two bins at 1 MHz.

| Corner | Transistors, dB | Model, dB | Tone, dBFS | Second harmonic, dBc (transistors, model) | Third harmonic, dBc | Band edge, dBc |
|---|---|---|---|---|---|---|
| tt | 57.98 | 57.52 | -6.04 | -62.7, -62.5 | -63.2, -60.7 | -66.4, -66.9 |
| ss_cold | 58.61 | 60.60 | -5.67 | -60.1, -70.8 | -65.3, -64.6 | -70.1, -73.2 |
| ff_hot | 59.84 | 62.81 | -6.42 | -67.6, -73.8 | -64.3, -71.2 | -67.8, -70.2 |

  Each spectrum run took 2.3 to 2.7 hours on one thread, four runs sharing the machine. The model agrees within 3 dB at each corner, and closest at tt. To get there the model had to learn odac's edge charge and its dependence on the C1 voltage (model/timing.py and model/charge.py) and int2's virtual-ground capacitance (model/blocks.py). Without them it read 58.9 at tt, 55.5 at ss_cold and 65.2 dB at ff_hot. At ff_hot the model still has 6 to 7 dB less distortion than the transistors, and doc/model.md says what was tried. The record of 2048 clocks alone moves the figure by a dB or two, so the model's SNDR row uses 65536 clocks, which a record of 262144 confirms within 0.5 dB.

  At reltol=3e-5 (`make sndr-reltol`, commit 82e7747, 3.2 hours) the spectrum at tt reads 60.24 dB (tone -6.04 dBFS, second harmonic -62.9 dBc, third -66.8 dBc, band edge -73.0 dBc), 2.3 dB above the same deck at reltol=1e-4. So at 1e-4 the simulator's own error still adds third harmonic and noise at the band edge, and the transistor figures in the table may read low. The model's 57.5 dB lies 2.7 dB under the tighter run. The other corners were not rerun at 3e-5. The row sndr_transistor of sweeps/long.toml (at least 58 dB) is missed at tt by 0.02 dB at reltol=1e-4 and met at 3e-5, and met at ss_cold and ff_hot.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |
| iinp, iinn | in | current, CM 0.5 V | mixer output |
| itest | in | 0 to 14.8 uA into the pin | test current, injected as +itest/2 and -itest/2 |
| iref | in | 10 uA into the pin | reference current |
| vref | in | 1.0 V (its load current is not measured) | reference voltage |
| clk | in | 128 MHz CMOS, 50% duty | clock |
| pd | in | CMOS, high = off | power-down |
| test | in | CMOS | production test: input switches open, itest connected |
| bs | out | CMOS | bitstream, changes just after the falling clk edge |
| window_low, window_high | in | CMOS, 8 bits each | test logic: inclusive bounds on the count of ones of bs over 128 clocks (0 to 128) |
| done | out | CMOS | test logic: rises at the 259th rising clk edge after test rises, once the count is complete, and clears with pd or test low |
| pass | out | CMOS | test logic: count within the window, valid while done is high |

pd must be held high while vdd ramps up and until vref and iref have been valid for at least 5 us. A start with pd low through the supply ramp, the references ramping with vdd, failed at typical and at ss_cold in a run outside the project's benches. The start-up hold ran out before vdd was up, and the loop was left overloaded after the ramp with ota1's output railed. The vcm divider is never switched off, so parked C1 charges to vcm while pd is still high (about 0.9 us time constant at the slow corner).

A positive differential input current (iinp above iinn) raises the density of bs above one half. Full scale is 19.7 uA differential in both modes.

## Test mode

With `test` high the input switches open and the itest injector drives +itest/2 into c1p and -itest/2 out of c1n. Each C1 node is then terminated by 20 kOhm to vcm, as the mixer terminates it in normal mode, so the test-mode transfer and full scale (19.7 uA) are the normal ones. Tester currents of 4.925 uA and 14.775 uA (25% and 75% of full scale) ideally give densities of 0.625 and 0.875. The test logic (rtl/fadc_test.sv) waits 128 clocks, counts the ones of bs over the next 128 and compares the count with the window pins. The Test mode document in doc/ describes the logic, its reset test, its flow and the co-simulation beside the transistor loop.

## Building and testing

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice 45, Verilator, Magic, the KLayout Python module under $PYTHON_EXE and the SG13G2 kit under PDK_ROOT. `signoff run` prints the verdict on its last line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the loop at typical (bench convert) and prints its densities |
| `make layout` | draws the core in batch Magic into build/gds/core.gds |
| `make extracted` | extracts the core and merges its parallel fingers into build/extracted/core_merged.spice, which the loop benches simulate |
| `make cosim` | compiles the test logic for d_cosim into build/cosim/fadc_test.so |
| `make test` | runs the Python tests, `signoff run signoff/core.toml` and `signoff run signoff/adc.toml` |
| `make bench BENCH=comp CORNER=ss_cold` | one bench at one corner while designing |
| `make crossed` | block benches at six crossed corners, outside CI |
| `make testmode-corners` | test mode at ss_cold and ff_hot, outside CI |
| `make model CORNER=ss_cold` | measures the blocks at one corner, runs the loop model and prints its figures |
| `make sndr-transistor CORNER=ff_hot` | the loop spectrum on transistors, three to four hours a corner, outside CI |
| `make sndr-reltol CORNER=tt` | the same spectrum at reltol=3e-5, outside CI |
| `bash .ci/run` | installs what CI needs and runs `make test` |

The density of the bitstream is taken by tools/density.py from the retimed bit at each rising clock edge after pd falls, and tools/sndr.py takes the SNDR of the same bits in a band.
