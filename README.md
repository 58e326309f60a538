# kaufilteradc

A current-mode filtering delta-sigma ADC on IHP SG13G2 for the I branch of a duty-cycled 2.4 GHz receiver. The mixer's output current is filtered and digitised in one loop: a current-driven biquad whose feedback resistor is an embedded second-order, 1-bit continuous-time modulator with a current DAC, so the loop itself rejects blockers. The output is a 128 MHz bitstream. The target is 58 dB SNDR in 1 MHz from one 1.08 to 1.32 V supply over -20 to 85 C, at 250 uA.

Every analog block exists as transistors on the kit, and the whole loop converts in ngspice at the three sign-off corners. The core (ota1 with R1, C1, R2 and C2) is drawn and extracted, and every loop bench uses its extracted netlist (see doc/core_layout.md). The test-mode logic is written in SystemVerilog and routed with the kit's stock OpenROAD flow. The real-number model and the checks that need it are still to come (see signoff/pending).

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

The figures below come from `signoff run signoff/adc.toml` in a clean clone of commit f8a80ae on this machine (64 minutes on 4 cores, 205 CPU-minutes, other runs sharing the machine). A run of `.ci/run` in a clean clone of commit 855f306, which adds the test logic's benches and changes no loop deck, printed the same figures and stops, with the logic rows below, and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the converter (42 min 38 s on 8 cores, 227 CPU-minutes, with two spectrum runs beside it). The core is extracted and every other block is on the schematic. Rows marked open stand in signoff/pending.

Eleven of the 24 loop runs stopped in the simulator with a timestep too small and gave no figure. A Newton solve diverges where a latch or a flop switches, the kit's MOS model returns NaN, and ngspice restarts every smaller step from that NaN (doc/notes on the bench clock). The rows of those runs are open with the figures of the runs that finished, and with the figures of the same decks at a charge tolerance of 1 fC outside CI. A whole sign-off run at that tolerance (commit d1ec9f2 with the option set) stopped nowhere and met every one of those rows, at about the same CPU time for each run (doc/notes on the bench clock).

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| wakeup, density error at clocks 129 to 192 | at most 0.05 | stopped (0 at chgtol=1e-15) | 0.016 | stopped (0.016 at chgtol=1e-15) | open, tool |
| wakeup_mismatch, five samples at tt | at most 0.05 | 2 and 3 read 0.016 and 0; 1, 4 and 5 stopped (0, 0, 0.016 at chgtol=1e-15) | | | open, tool |
| convert, worst density error at -50%, 0 and +50% | at most 0.05 | stopped | 0.016 | stopped | open, tool |
| blocker, -50% under 8 MHz at twice full scale | at most 0.05 | stopped | | | open, tool |
| ota1_pm_dm, extracted core | at least 55 deg | 67.6 | 63.3 | 76.7 | met |
| ota1_pm_cm, extracted core | at least 45 deg | 65.1 | 66.4 | 63.9 | met |
| int_pm_dm, worse of int1 and int2 | at least 55 deg | 67.4 | 64.9 | 64.1 | met |
| int_pm_cm, worse of int1 and int2 | at least 45 deg | 57.6 | 55.4 | 54.4 | met |
| supply_current, clocks 49 to 112 | at most 500 uA | 361.5 | | | met |
| pd_current, references off, clock running | at most 2 uA | | | 0.74 | met |
| logic_reset, unknown outputs after reset (Icarus) | 0 | 0 | | | met |
| logic setup and hold slack, slow and fast, 5% derate | at least 0 ns | 2.165, 0.274 (slow); 2.611, 0.116 (fast) | | | met |
| logic_route, routing violations | 0 | 0 | | | met |
| cosim, test logic beside the loop at 75% | pass | stopped at 1.989 us | | | open, tool |
| stf_3m3, sndr, model_agreement, droop, sndr_64 | | | | | open, the model is not built |
| logic_failures, logic_cases | | | | | open, their bench needs the model |

The logic and cosim rows come from the run of `.ci/run` on commit 855f306. The supply current is over the 250 uA of the plan but well under the limit. int1 alone draws about 130 uA since it was resized against slewing.

Rows of the project's own configuration, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| comp_delay, 1 mV input | at most 3500 ps | 584 | 1259 | 389 | met |
| comp_edge_spread, 1 mV against 300 mV | at most 5 ps | 0.2 | 0.3 | 0 | met |
| hold_clocks and hold_clocks_after_pd, bench clkgen | exactly 32 | stopped | stopped | 32, 32 | open, tool |
| hold_lead and clkgen_quiet, bench clkgen | at least 0 ps, at most 60 mV | stopped | stopped | 3108 ps, 14.4 mV | open, tool |
| int1_excursion, virtual-ground step at x = 0.75 | at most 70 mV | 40.4 | 29.4 | 57.5 | met |
| int1_headroom at x = 0.75 | at least 0 uA | 30.8 | 32.3 | 28.8 | met |
| ota1_out_cm, int1_out_cm, int2_out_cm | 25, 50, 50 mV | 4.3, 11.4, 14.2 | 4.0, 12.6, 15.8 | 1.0, 10.2, 12.8 | met |
| inswitch_ron at 0.5 V | at most 300 Ohm | 71 | 173 | 54 | met |
| pd_cells, sum of the cells alone | at most 2000 nA | | | 665 | met |
| noise, 10 kHz to 1 MHz, input referred (estimate from .noise) | at most 4 nA | 3.47 | 3.27 | 3.78 | met |
| odac_start, IFS error after the hold | at most 3% | 1.16 | 0.81 | 2.40 | met |
| test_density, worse of 25% and 75% | at most 0.05 | stopped | | | open, tool |
| supply_test_current, test mode at 75% | at most 500 uA | stopped | | | open, tool |
| hold_vcm, end of the hold | 0.47 to 0.53 V | 0.495 | 0.493 | 0.495 | met |
| hold_c1_cm, end of the hold | 0.47 to 0.53 V | 0.495 | 0.494 | 0.495 | met |
| hold_v2_cm, end of the hold | 0.47 to 0.53 V | 0.487 | 0.496 | 0.483 | met |
| c1_recovery, test mode from a low start | 0.47 to 0.53 V | 0.498 | 0.495 | 0.500 | met |
| hold_int1_cm, hold_int2_cm, end of the hold | at most 50 mV | 0.09, 14.5 | 9.5, 14.3 | 16.1, 13.4 | met |

The hold counter's sixth stage missed its toggle at the 32nd edge in the run on commit db440d2, so the hold never ended at tt. Its keepers are now long devices, and hold ends after 32 clocks at every corner (doc/notes on the counter's done stage). The test-mode supply current does not include the test logic.

Runs outside CI:
- Crossed corners (`make crossed`, commit 807ebf1, chgtol=1e-15): every row of the block benches is met at six crossings of process, supply, temperature and passives, and the run ended SIGNOFF PASS. The tightest margins are the integrators' common-mode phase margin at slow MOS with fast passives (46.6 deg against 45) and the noise at fast MOS with slow passives (3.93 nA against 4). doc/crossed_corners.md has the table.
- Test mode at ss_cold and ff_hot (`make testmode-corners`, commit f8a80ae, reltol=1e-4): density error 0.031 at both (0.641 and 0.906 at ss_cold, 0.625 and 0.844 at ff_hot, against 0.625 and 0.875), within the 0.05 of the typical row. The supply current in test mode reads 345 and 360 uA.
- Stopped loop runs at a charge tolerance of 1 fC (`make tight BENCH=... CORNER=...`, sweeps/tight.toml, the decks of commit f8a80ae): every deck that stopped in sign-off ran through. Wake-up reads 0 at tt and 0.016 at ff_hot, and 0, 0 and 0.016 for mismatch samples 1, 4 and 5 (the sign-off decks with the option added, run by hand). `convert` reads 0.016 at tt and ff_hot (0.250, 0.516 and 0.750), `blocker` 0.016, test mode 0 (0.625 and 0.875) at 351.9 uA, `clkgen` 32 clocks at tt and ss_cold, and `cosim` passes (done at 2.084 us with pass high, density 0.867 against 0.875).
- Loop spectrum (`make sndr-transistor`, -6 dBFS 187.5 kHz, 2048 clocks after 256, Hann window, devices silent): on commit c1f04b7, with the first-cut int1, 51.9 dB at ff_hot, tone at -6.7 dBFS. Runs with the resized int1 at the default tolerance (commits c4ab6fe and 150c744, tt and ff_hot) stopped in the simulator between 1.5 and 9.2 us. The target now runs at reltol=1e-4 (sweeps/long.toml). On commit f8a80ae, with the resized int1, it reads 59.3 dB at tt (tone at -6.0 dBFS) and 63.2 dB at ff_hot (tone at -6.4 dBFS), about 3.5 to 4 hours a run beside other runs. Both meet the 58 dB of the SNDR row, which the model must still carry at every corner.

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
| window_low, window_high | in | CMOS, 8 bits each | test logic: inclusive bounds on the count of ones of bs over 128 clocks (0 to 128) |
| done | out | CMOS | test logic: rises at the 259th rising clk edge after test rises, once the count is complete, and clears with pd or test low |
| pass | out | CMOS | test logic: count within the window, valid while done is high |

vref and iref must be valid for at least 5 us before pd falls. The vcm divider is never switched off, so parked C1 charges to vcm while pd is still high (about 0.9 us time constant at the slow corner).

A positive differential input current (iinp above iinn) raises the density of bs above one half. Full scale is 19.7 uA differential in both modes.

## Test mode

With `test` high the input switches open and the itest injector drives +itest/2 into c1p and -itest/2 out of c1n. Each C1 node is then terminated by 20 kOhm to vcm, as the mixer terminates it in normal mode, so the test-mode transfer and full scale (19.7 uA) are the normal ones. Tester currents of 4.925 uA and 14.775 uA (25% and 75% of full scale) ideally give densities of 0.625 and 0.875. Without the termination, R1 and R2 alone would hold C1's common mode, and ota1 with its network has a second stable state with C1 and both outputs near vss. The test logic (rtl/fadc_test.sv) synchronises `test` with two flops that pd resets asynchronously, so every power-down clears it and an old pass cannot survive a pd pulse with `test` held high. Its clock runs only in test mode, through the kit's clock gate. It waits 128 clocks, counts the ones of bs (sampled on the rising clk edge) over the next 128, and compares the count with the window pins. The gate stays open one clock after `test` falls, so the logic also clears itself when test mode ends.

We check the logic with a reset test in Icarus (bench `logic`, the kit's cell models, `test` held high through pd) and route it with the kit's stock OpenROAD flow (bench `flow`, flow/run.sh, slow and fast corners with a 5% derate). Its bench around the real-number model waits for the model.

The bench `cosim` runs the same RTL beside the transistor loop at typical. The loop is in test mode at 75% (14.775 uA) and starts from the converged power-down state, as in the other loop benches. The logic is one d_cosim instance, compiled by Verilator through ngspice's vlnggen script together with the kit's own model of sg13g2_lgcp_1, which Verilator accepts. It sees the bench's clk, pd and test and the converter's bs through ADC bridges at half the supply, and drives done and pass through DAC bridges. The window pins are tied to 108 and 116, four counts either side of the ideal 112. done rises at the 259th rising clk edge after pd falls (2.08 us), so the run stops at 2.12 us. A d_cosim instance makes ngspice lower trtol from 7 to 1 for the whole circuit, so the bench sets it back (xtrtol) and the loop takes the same steps as in the other loop benches. The bridges load no node. The bench prints `pass = 1` only if pass is high 1 ns after done rises. A run in which done never rises has no figure and fails its row. The count covers clocks 131 to 258 after pd falls, and the bench's post script prints the density of the same bits from the trace.

## Building and testing

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice 45, Verilator, Magic, the KLayout Python module under $PYTHON_EXE and the SG13G2 kit under PDK_ROOT. `signoff run` prints the verdict on its last line, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | runs the loop at typical (bench convert) and prints its densities |
| `make layout` | draws the core in batch Magic into build/gds/core.gds |
| `make cosim` | compiles the test logic for d_cosim into build/cosim/fadc_test.so |
| `make test` | runs the Python tests, `make layout`, `make cosim`, `signoff run signoff/core.toml` and `signoff run signoff/adc.toml` |
| `make bench BENCH=comp CORNER=ss_cold` | one bench at one corner while designing |
| `make crossed` | block benches at six crossed corners, outside CI |
| `make testmode-corners` | test mode at ss_cold and ff_hot, outside CI |
| `make sndr-transistor CORNER=ff_hot` | the loop spectrum on transistors, two to three hours a corner, outside CI |
| `bash .ci/run` | installs what CI needs and runs `make test` |

The density of the bitstream is taken by tools/density.py from the retimed bit at each rising clock edge after pd falls, and tools/sndr.py takes the SNDR of the same bits in a band.
