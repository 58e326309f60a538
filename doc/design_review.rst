Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. A second reading of the plan added two cases on power-down and
test mode. Each finding below carries the failing case, its severity, the fix,
the bench or run that covers it in this project, and what that run prints now.
Figures in the first two tables are from the first cut's run of ``.ci/run``
on the schematic, except where a cell names a later run. The third table names
its run.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - 1
     - The DAC edges followed the StrongARM's regeneration time, so 20 ps of
       input-dependent spread at ss_cold gave about 9 nA of in-band error.
     - high
     - A flop retimes the bit on the falling clock edge and drives odac,
       moddac and bs. The loop is designed for the fixed delay of about
       0.55 Ts, with Rz in series with int2's capacitor as the direct path.
     - bench ``comp``, figure ``edge_spread_ps`` (1 mV against 300 mV input)
     - Met at every corner: 0.05 ps at tt, 0.1 ps at ss_cold, 0.05 ps at ff_hot (row ``comp_edge_spread``, limit 5 ps). The direct path was moved from int2's feedback to a passive sum at the comparator input (see doc/notes).
   * - 2
     - With 50 kOhm legs, int1 had to carry up to 17.5 uA a side from a
       class-A output stage.
     - high
     - Rin1 = Rdac1 = 100 kOhm, 8.8 uA a side at x = 0.75, int1 at about
       50 uA and int2 at about 30 uA.
     - bench ``int1``, figures ``vg_excursion_mv``, ``iout_peak_ua`` and
       ``iout_headroom_ua`` at x = 0.75
     - Met: 28.8 uA or more of headroom at every corner (row ``int1_headroom``), and a virtual-ground step of 40.2 mV at tt, 29.2 mV at ss_cold and 57.2 mV at ff_hot (row ``int1_excursion``, limit 70 mV), from the ``int1`` bench on the commit that resized int1. int1 runs a 30 uA tail and 35 uA sinks for it (see doc/notes).
   * - 3
     - A short-channel NMOS pair at 0.5 V input common mode is nearly off at
       ss and -20 C, so the comparator misses its timing.
     - medium
     - Int2's output common mode is 0.65 V from the vcm65 tap.
     - bench ``comp``, figure ``delay_1mv_ps`` (below about 3.5 ns)
     - Met: 570 ps at tt, 1238 ps at ss_cold and 379 ps at ff_hot (row ``comp_delay``, limit 3500 ps).
   * - 4
     - A minimum-length gate in series with the 20 kOhm source reaches tens
       of kOhm at ss_cold. Each kOhm costs 2% of the DC gain.
     - medium
     - Input switches of 300 Ohm or less at every corner.
     - bench ``inswitch``, figure ``ron_ohm`` at tt, ss_cold and ff_hot
     - Met: 71 Ohm at tt, 173 Ohm at ss_cold and 54 Ohm at ff_hot (row ``inswitch_ron``). The switch adds 155 to 181 fF to each C1 node.
   * - 5
     - A wide rppd leg delays the DAC current by RC/6, and the kit's model
       lumps that capacitance at the terminals.
     - medium
     - Legs 0.5 um wide, netlisted in four or more segments. The delay is
       part of the fixed loop delay.
     - bench ``comp``, figure ``clk_to_leg_ps`` through a segmented leg
     - Clock pin to leg current: 704 ps for Rdac1 and 1507 ps for Rdac2 at tt, 998 ps and 1881 ps at ss_cold. The Rdac2 legs are longer than the plan assumed, and the direct path was sized for these delays (see doc/notes).
   * - 6
     - Parked OTA outputs with floating second-stage gates let the driver
       source hundreds of uA at ff_hot. Shorted diode lines leaked 1.5 uA.
     - high
     - Every gate parked at its off rail. Bias legs opened by series
       switches.
     - bench ``pdcells`` (each cell alone at ff_hot) and row ``pd_current``
     - Met: the cells draw 719 nA together at ff_hot, the largest being clkgen (221 nA), int1's OTA (160 nA) and ota1 (126 nA). Row ``pd_current`` on the whole circuit reads 0.74 uA.
   * - 7
     - Released all at once, the loop rails V2 while the bias settles, and
       the wake-up window reads 51 of 64 ones instead of 48.
     - high
     - A 32-clock hold after pd falls keeps C1 parked, the integrators
       shorted, the comparator reset and odac away from C1.
     - rows ``wakeup`` and ``wakeup_mismatch``
     - Met at every corner and in every sample in the run on commit ff671cf: 0, 0.016 and 0.016 at tt, ss_cold and ff_hot, and 0 to 0.016 in the five mismatch samples. Wake-up now starts from the converged power-down state, and the bench ``hold`` keeps the 5 us reference lead.
   * - 8
     - A plain clock gate passes a runt pulse, and a late ``test`` lands in
       the flops' recovery window.
     - medium
     - The first clock gate is a NAND with pd. The hold counter counts on
       falling edges, so hold changes only while clk is low. ``test`` is
       synchronised by two flops.
     - row ``pd_current`` with the bench clock running, and the test logic's
       bench ``logic`` (reset test) and bench ``cosim``
     - Row ``pd_current`` is met with the bench clock running (0.74 uA at ff_hot). The hold counter and the gated comparator clock are in clkgen. The test synchroniser is built (rtl/fadc_test.sv, two flops behind the kit's clock gate, reset by pd). Its bench around the model (tests/logic/model_tb.sv, bench ``logic``) drives 25% and 75% of full scale, one case outside the window and the window's bounds, each after a pd pulse with ``test`` held high: 0 failures in 8 cases.
   * - 9
     - Budget lines for the clock, drivers, odac and the test logic were too
       low.
     - medium
     - Lines revised to 250 uA active and about 330 uA in test mode.
     - row ``supply_current`` and bench ``supply_test`` (test mode, 75%
       tester current)
     - Met, above the plan's line: 361.5 uA at tt (row ``supply_current``, limit 500 uA), 252 uA in the first cut. int1 alone draws about 130 uA since it was resized against slewing (case 15), and the bias and odac about 10 uA more since their noise fix (case 17). In test mode the run at tt stopped in the simulator (case 24); the same deck at chgtol=1e-15 reads 351.9 uA, and the run on commit db440d2 read 352 uA. The test logic is not in these currents.
   * - 10
     - Read as 5% of the input full scale, the wake-up limit allowed only
       1.6 counts of 64.
     - medium
     - The density's full scale is 1, so the limit is 0.05 in density.
     - rows ``wakeup``, ``convert`` and ``blocker`` print density errors
     - The rows print density errors. In the run on commit ff671cf wake-up reads 0 to 0.016 and blocker 0.016 at tt. Convert reads 0.016 at tt and ff_hot, and its run at ss_cold stopped in the simulator and stands in signoff/pending.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - 11
     - Power-down does not clear the test logic. With ``test`` held high
       through a pd pulse, an old pass survives into the next test, and at
       first power-up the synchroniser can wake at 1.
     - high
     - Both synchroniser flops are reset asynchronously by pd, so every
       power-down clears the logic. The logic bench gets a pd pulse with
       ``test`` held high.
     - bench ``logic`` (reset test in Icarus with ``test`` held high through
       pd, row ``logic_reset``); the logic's bench around the model, where
       every case starts with a pd pulse with ``test`` held high (rows
       ``logic_failures`` and ``logic_cases``)
     - Built in rtl/fadc_test.sv: both synchroniser flops are reset by pd, and no output is unknown after reset (0 in ``logic_reset``). A check outside the project's benches, with ideal stimuli, saw a pd pulse with ``test`` held high clear done and pass.
   * - 12
     - If vref and iref return together with pd, parked C1 starts at 0 V and
       charges through the vcm divider, so in test mode OTA1's input common
       mode is far below 0.5 V during the count.
     - medium
     - The divider is never switched off, so C1 follows vcm while pd is high.
       The port table states that vref and iref must be valid for a lead time
       before pd falls.
     - bench ``hold``, which raises the references at the start and releases
       pd 5.16 us later, at every corner
     - Fixed. The hold bench runs with this lead, and its common modes are met at every corner. The other loop benches, the co-simulation among them, start from the converged power-down state with the references on.

Review of the first cut
-----------------------

Runs of the first cut found the cases below. Each fix that changed the
architecture (cases 13 and 14) was reviewed by a reviewer who had no part in it,
who worked concrete cases through the change and reported case 22. Unless a
row names another run, figures are from the run of ``signoff run signoff/adc.toml`` in a clean clone of commit f8a80ae that the README's results table names, with the core extracted and every
other block on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - 13
     - In test mode the input switches are open and only R1 and R2 held C1's
       common mode. ota1 with its network has a second stable state with C1
       and both outputs near vss, and the loop sat at density 1 at 75% of the
       test full scale (density error 0.125 at tt).
     - high
     - Each C1 node is terminated in test mode by 20 kOhm (two R1 units) to
       vcm through a switch closed by the test enable. The test-mode transfer
       is then the normal one, with a full scale of 19.7 uA, and the tester
       currents are 4.925 and 14.775 uA. The switches are open in power-down
       and in normal mode. The review found the switch at 1.7 kOhm at ss_cold
       against the 100 Ohm its comment gave, and it was made four times wider
       (75 Ohm at tt, 580 Ohm at ss_cold).
     - bench ``supply_test`` (25% then 75% in one run, rows ``test_density``
       and ``supply_test_current`` at tt), bench ``c1_recovery`` (a low start
       in test mode, every corner), and ``make testmode-corners`` outside CI
     - At tt the run of commit f8a80ae stopped in the simulator (case 24), and the row stands in signoff/pending; the run on commit db440d2 read densities 0.625 and 0.875, error 0.016, and 352 uA. C1 returns to 0.498, 0.495 and 0.500 V from the low start. Outside CI (``make testmode-corners``, commit f8a80ae, reltol=1e-4) ss_cold reads 0.641 and 0.906 and ff_hot 0.625 and 0.844, error 0.031 at both, within the 0.05 of the typical row. The 0.078 at ss_cold on commit ff671cf is gone since the integrators' and ota1's start-up fixes (cases 22 and 23); it was not traced further.
   * - 14
     - In hold each integrator's output was shorted to its own virtual ground
       and parked on its CMFB reference, so the CMFB had no authority and the
       output stage's imbalance (4 to 30 uA) was drawn from the vcm and vcm65
       taps. At the end of the hold vcm read 0.27 V and C1 0.28 V at tt.
     - high
     - The integrators are reset differentially: in hold one gate joins the
       two virtual grounds and another the two outputs. Their inputs are
       parked on the references in power-down only.
     - bench ``hold``, rows ``hold_vcm``, ``hold_c1_cm`` and ``hold_v2_cm``
       (0.47 to 0.53 V at every corner)
     - Met at every corner: vcm 0.495, 0.493 and 0.495 V, C1 0.495, 0.494 and 0.495 V, V2 0.487, 0.496 and 0.483 V at tt, ss_cold and ff_hot. V2 had missed its band at ss_cold (0.541 V) until ota1's start-up fix (case 23), and at tt the hold never ended until the counter's fix (case 25).
   * - 15
     - Third harmonic in the loop: at ff_hot a -6 dBFS 187.5 kHz tone gave
       52.6 dB of signal to quantization noise and distortion in 1 MHz (H3
       -54.6 dBc). int1's virtual ground stepped 130 to 238 mV at each DAC
       step, because its pair slewed: the output must ramp about 22 V/us a
       side, which needs 4.8 uA into the Miller capacitor against 4.5 uA of
       tail current a side.
     - high
     - int1's OTA runs a 30 uA tail on a pair twice as wide, 35 uA sinks and
       a 100 kOhm common-mode sense, and 200 fF across its virtual grounds
       take the first part of each step. int1 now draws about 130 uA.
     - bench ``int1``, row ``int1_excursion`` (70 mV, 2 n UT, at every
       corner), and ``make sndr-transistor`` outside CI
     - Row ``int1_excursion`` met: 40.4, 29.4 and 57.5 mV (see doc/crossed_corners.md for the crossed corners). The loop spectrum with the first-cut int1 read 51.9 dB at ff_hot (commit c1f04b7). Every spectrum run with the resized int1 at the default tolerance (commits c4ab6fe and 150c744, tt and ff_hot) stopped in the simulator between 1.5 and 9.2 us (case 24). At reltol=1e-4 (``make sndr-transistor``, commit f8a80ae) the resized int1 gives 63.2 dB at ff_hot, against 51.9 dB before, and 59.3 dB at tt.
   * - 16
     - CI took 250 CPU-minutes on 8 cores, more than a 2-core machine can
       finish in 120 minutes.
     - high
     - Every loop run starts from the converged power-down state with the
       references on and releases pd after eight clocks. The 5 us of
       reference lead is kept by the bench ``hold`` alone, at a 2 ns step
       limit. Test mode carries both windows in one run, and its other
       corners run outside CI. The hold counter and the comparator's
       retiming flop are now our own static flops of 20 and 24 MOS in place
       of the kit's 34, which cuts 92 MOS from the converter's 679.
     - the CI run itself
     - The whole sign-off run on commit f8a80ae took 205 CPU-minutes (64 minutes on 4 cores, beside other runs) with 11 loop runs stopped early, and the test logic's flow and co-simulation add about 3 and 16. The run of ``.ci/run`` on commit 855f306 took 227 CPU-minutes and 42 minutes 38 seconds on 8 cores, with two spectrum runs beside it. A run in which every loop run finishes would take about 250 CPU-minutes at the default tolerance and about 350 at chgtol=1e-15 (case 24), above the 200 CPU-minutes that a 2-core machine can finish in 120 minutes. The CPU time of each loop run is in doc/notes on the bench clock. Every loop run now finishes, and case 27 gives the present cost.
   * - 17
     - odac's 4:1 source mirror multiplied the bias chain's noise, and .noise
       gave 8.3 nA from 10 kHz to 1 MHz at ss_cold, most of it from odac.
     - medium
     - The source runs 1:1 from a 10 uA PMOS diode behind a 20 MOhm, 1.8 pF
       gate filter, which is bypassed in hold. A follower drives the NMOS
       line, and the mirrors run at low gm/I.
     - bench ``noise`` (row ``noise``, 4 nA, every corner, an estimate from
       .noise) and bench ``odacstart`` (row ``odac_start``, 3%)
     - Met then: 3.48, 3.30 and 3.78 nA, and 3.20 to 3.93 nA at the crossed corners, without int1 in the bench (case 28 counts it). IFS is back within 1.14, 0.81 and 2.39% of its settled value at the end of the hold. Bias and odac draw about 10 uA more.
   * - 18
     - pm and pm_int took their AC analysis from ngspice's transient
       fallback, so the margins could belong to another state.
     - medium
     - The decks allow 1000 iterations of gmin stepping, which then converges.
       They print each OTA's output common mode from that operating point.
     - rows ``ota1_out_cm`` (25 mV), ``int1_out_cm`` and ``int2_out_cm`` (50
       mV), at every corner
     - pm's operating point still fell back at ss_cold (case 29); pm_int converges by gmin stepping at every corner. ota1 sat 9.8, 8.1 and 6.7 mV from vcm, int1 11.4, 12.6 and 10.2 mV, int2 14.2, 15.8 and 12.8 mV (35 to 43 mV before int1's bias fix).
   * - 19
     - ``make test`` stopped at "No module named pytest" in a clean clone with
       an empty HOME.
     - medium
     - The Makefile builds build/venv with what the tests use, and .ci/run
       calls plain ``make test``.
     - the CI run, with an empty HOME
     - Met: the run passed its Python tests with an empty HOME.
   * - 20
     - Bias mirrors ran at unequal drain voltages: ota1's tail gave 16.5 uA of
       20 uA at ss_cold, bias XMPC1 and odac's input cascodes were in triode.
     - low
     - otaint's reference and its pb leg have replica cascodes. The bias cell's
       PMOS mains are 8u/1u with 12u/0.5u cascodes (XMPC1 has 20 mV of margin
       at ss_cold), and odac's cascodes were resized with its redesign. ota1's
       reference is unchanged, because ota1 is drawn.
     - benches ``pm_int``, ``noise`` and ``odac``
     - Fixed for the tails: the integrators' output common modes moved from 35 to 43 mV off their references to 10 to 16 mV. ota1's reference and pb leg now have replica cascodes too (drawn in the core), and its tail gives 19.9 to 20.0 uA at the three corners against 16.7 to 18.8 uA before (bench ``pm``, commit ebc7883). ota1's CMFB tail XMCT was still 32 mV short of saturation at ss_cold (case 30).
   * - 21
     - The comp bench's clock was a hand-typed PWL of 120 lines.
     - low
     - Two pulse sources in the deck, and a repeating PWL for the input.
     - bench ``comp``
     - Met, unchanged: 570 ps at tt with the new clock as with the PWL.
   * - 22
     - Found by the review of cases 13 and 14: with the differential reset an
       integrator has no differential feedback through the hold. int2's output
       sinks come up before its first stage after pd falls, Cz pulls its
       virtual grounds down, and its joined outputs sit near vss at the end of
       the hold. int1's first stage rails on the moddac legs' current through
       the reset gate.
     - medium
     - Each OTA gets a defined state and a start-up order: a gate joins its
       first-stage outputs in hold, its output sinks take the mirror line
       through a resistor so that they come up about 20 ns behind the tail,
       vcas is lifted from nbd while the reference starts, and int1's pb line
       gets a kick as pd falls. Two earlier fixes are recorded in doc/notes.
     - bench ``inthold``, rows ``hold_int1_cm`` and ``hold_int2_cm`` (50 mV
       at the end of the hold, every corner)
     - Met: int1 0.09, 9.5 and 16.1 mV and int2 14.5, 14.3 and 13.4 mV from their references at tt, ss_cold and ff_hot (26, 498, 25 and 47, 643, 17 mV before). In the loop int1 still dips towards vss about 175 ns after pd falls at ss_cold, while ota1's outputs come up (case 23), and is on its way back at the end of the hold.
   * - 23
     - Found while V2 was chased at ss_cold: ota1 has the start-up fault of
       case 22. Its sinks conducted 34 ns after pd fell while its cascodes
       were still off, its outputs fell to vss for about 150 ns, and int1's
       virtual grounds followed them through its input resistors, so int1
       ended the hold in its low state.
     - medium
     - ota1's sinks take their own gate line behind 36 kOhm with a park, and
       vcas is lifted from nbd while the reference starts, both drawn in the
       core.
     - bench ``hold`` (row ``hold_v2_cm`` and the print ``int1_cm_v``)
     - Single runs on commit 8e78c77: V2 0.496 V at ss_cold (0.541 V before), int1's common mode 0.533 V at the sample (-0.002 V before). The outputs still dip to 0.28 V at ss_cold before they settle, 140 ns after pd falls.
   * - 24
     - Loop runs stop with "timestep too small" and give no figure. In the
       whole run on commit db440d2 six of the 21 runs with a running clock
       stopped: two wake-up mismatch samples, ``convert`` and ``supply`` at
       tt, and ``hold`` and ``clkgen`` at ss_cold.
     - high
     - None in the circuit. A Newton solve that steps across the switching
       of a node of about 1 fF diverges, the kit's PSP model (OSDI, with no
       voltage limiting) overflows to NaN, and ngspice restarts every smaller
       step from that NaN iterate (doc/notes on the bench clock). A charge
       tolerance of 1 fC (chgtol=1e-15) lets the step control see those
       nodes: 0 of 6 short decks and 0 of the 5 stopped wake-up decks
       stopped, against 3 of 6 at the default, and a whole sign-off run at
       chgtol=1e-15 stopped nowhere. Each run then costs about what it costs
       at the default when it finishes, but the whole run took 318
       CPU-minutes, which CI cannot pay (case 16).
     - every loop run in CI
     - 11 of the 24 loop runs of commit f8a80ae stopped. Every loop configuration now runs at chgtol=1e-15 (case 26).
   * - 25
     - The hold counter's sixth stage (done) missed its toggle at the 32nd
       edge in the bench ``hold`` at tt, so the counter wrapped and the
       converter never left the hold. In the moment when a stage's clock has
       risen and its inverted clock has not yet fallen, the slave's keeper
       and gate joined master to the old q, and the minimum-length keeper
       pulled master over against its nor.
     - high
     - The four keepers of ``counterflop`` are long devices (0.15/0.5 um),
       weaker than the gates and the nor. The bench ``hold`` ends before the
       comparator's first clock after hold falls.
     - bench ``hold`` (its rows), bench ``clkgen`` (``hold_clocks``, every
       corner)
     - Met in ``hold``: hold falls after 32 clocks at every corner (doc/notes on the counter's done stage). The old flop counted 32 at a 0.2 ns step limit and missed at 2 ns, so the margin had depended on the step size. The counter is now on dynamic stages with a set-only done stage (case 27), and ``clkgen`` counts 32 at every corner and crossing.

Review of the extracted loop
----------------------------

A review of the loop on the extracted core, and the runs that followed it,
found the cases below. Unless a row names another run, figures are from the
run of ``.ci/run`` in a clean clone of commit 3b2e019, with the merged
extraction of the core and every other block on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 20 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - 26
     - Loop runs still stopped with a timestep too small in sign-off (12 of
       25 in the run on commit c960695), so eleven rows stood as 'tool:' rows,
       and ``make`` stopped at 2.6 us in a clean clone.
     - high
     - The stops are the project's own to mend (case 24): every loop
       configuration now runs at chgtol=1e-15, and the long runs keep
       reltol=1e-4 beside it. ``make`` builds the merged extraction of the
       core before it runs ``convert``.
     - every loop run in CI; ``make`` in a clean clone
     - Met: no loop run stopped. Wake-up reads 0, 0 and 0.016 at tt, ss_cold and ff_hot and 0 to 0.016 in the five samples, ``convert`` 0.016, 0.031 and 0.016, ``blocker`` 0, test mode 0 at 351.8 uA, ``clkgen`` 32 clocks at every corner, and ``cosim`` passes. The run on commit 1c9971e printed the same figures. ``make`` in a clean clone of commit 52d26c3 with an empty HOME printed the densities 0.25, 0.516 and 0.75 (error 0.016).
   * - 27
     - CI at chgtol=1e-15 took 246 CPU-minutes, above the 200 that a 2-core
       machine can finish in 120 minutes.
     - high
     - The loop benches simulate a merged extraction of the core (parallel
       fingers as one instance with m, shorted dummies dropped, 142 MOS to
       45), the hold counter counts on five dynamic toggle stages and a
       set-only done stage (122 MOS to 82), and the bench ``hold`` runs its
       power-down at a 10 ns step limit. A shorter comparator bench was
       tried and taken back, because it read 107 ps of edge spread at
       ss_cold_high.
     - the CI run itself
     - 160 CPU-minutes and 25 min 54 s on 8 cores with nothing beside it. The run on commit 1c9971e, with the same circuits and a crossed-corner run beside it, took 204 CPU-minutes and 34 min 47 s. The loop runs are about 137 of the 160: convert 15 minutes a corner, wake-up 7.5 to 7.9 a run (eight runs), supply_test 11, cosim 8.4, blocker 6.7 and supply 4. The nominal wake-up run at tt took 596 CPU-seconds on Magic's netlist, 451 on the merged one and 381 with the dynamic counter (single runs on a shared machine, doc/notes on the merged core and on the counter). CPU times on this machine move with its load, by about a quarter between these two runs.
   * - 28
     - The noise bench left int1 out: V2 was loaded by two silent 100 kOhm
       resistors, so neither int1's OTA nor its Rin1 and Rdac1 legs made
       noise. Counted, they lift the row at ff_hot_rc_slow from 3.93 to
       4.21 nA.
     - medium
     - The bench holds int1, int2, the moddac legs and the comparator load,
       closes each integrator at DC with a 1 MH choke and takes the noise at
       int2's output. ota1's CMFB half loads and diodes are 0.6u/1.2u
       (case 30). Cutting odac's noise alone failed its start-up row (doc/notes
       on odac noise).
     - bench ``noise`` (row ``noise``), ``make crossed``
     - Met at the sign-off corners: 3.63, 3.46 and 3.91 nA. Missed at ff_hot_rc_slow: 4.15 nA (``make crossed``, commit 1c9971e), after three recorded attempts that reached 4.03 nA at best and each missed another row. It stands in signoff/pending.
   * - 29
     - The pm operating point fell back to a transient one at ss_cold, where
       dynamic gmin, true gmin and source stepping all failed, and the
       fallback left int2 saturated.
     - medium
     - Nodesets on the balanced state, ngspice's transient fallback turned
       off, 5000 Newton iterations (1000 ended in ota1's low state at
       ss_cold_high), and a printed ``op_converged`` that is 1 only when the
       op and all four ac runs converged.
     - bench ``pm``, row ``pm_converged`` (every corner, and the six
       crossings in ``make crossed``)
     - Met: ``op_converged`` is 1 at the three corners and at the six crossings (``make crossed``, commit 1c9971e).
   * - 30
     - ota1's CMFB tail XMCT was 32 mV short of saturation at ss_cold, so the
       CMFB loop gain and its tail current moved with supply.
     - low
     - The CMFB pair is 8 input-pair units a side (5u/2u, deep weak
       inversion), the CMFB diodes and load halves are 0.6u/1.2u and the
       sense capacitors 0.37 pF a side, all drawn. A first attempt with 16
       units a side missed hold_v2_cm at ff_hot (0.459 V), because the
       pair's gate slowed the sense node (doc/notes on the CMFB tail).
     - bench ``pm``, row ``ota1_cmfb_tail_margin``
     - Met: 72.8, 24.7 and 122.9 mV, and 24.7 to 123 mV at the crossings. ota1_pm_cm is 56.6, 57.3 and 55.7 deg (65.1, 66.5 and 63.9 before), and hold_v2_cm 0.496, 0.498 and 0.491 V.
   * - 31
     - Test inputs that the project writes had no folder of their own.
     - low
     - Test inputs written here are in tests/cases (the netlist with
       parallel fingers, a swapped pair and a shorted dummy that the merge
       script is tested on). The density and SNDR tests make their streams
       in code.
     - ``make pytest``
     - Met: 32 tests pass, 10 of them on the merge script.
   * - 32
     - The README read as a history of the stops.
     - low
     - The README keeps the design, its block diagram, its results with the
       run that made them, its ports and how to build and test it. The
       history is in doc/notes, and test mode has a document of its own in doc/.
     - reading
     - Done.
   * - 33
     - The README gave 250 uA as the converter's current, 20 uA for vref,
       and no rule that pd stays high through the supply ramp.
     - low
     - The README gives ``supply_current``, no vref load, and that rule.
     - reading
     - Done.
