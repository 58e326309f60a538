Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. A second reading of the plan added two cases on power-down and
test mode. Each finding below carries the failing case, its severity, the fix,
the bench or run that covers it in this project, and what that run prints now.
Figures are from the schematic (transistor level, estimated wire loads), all
from the run of ``.ci/run`` in a clean clone that the README's results table
names.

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
     - Met at every corner: 0.016 at tt and ss_cold, 0.031 at ff_hot, and 0 to 0.016 in four of the five mismatch samples. Sample 5 stopped with a timestep too small in the bench clock source and stands in signoff/pending.
   * - 8
     - A plain clock gate passes a runt pulse, and a late ``test`` lands in
       the flops' recovery window.
     - medium
     - The first clock gate is a NAND with pd. The hold counter counts on
       falling edges, so hold changes only while clk is low. ``test`` is
       synchronised by two flops.
     - row ``pd_current`` with the bench clock running. The test synchroniser
       and its logic bench are not built yet and stand in signoff/pending.
     - Row ``pd_current`` is met with the bench clock running (0.74 uA at ff_hot). The hold counter and the gated comparator clock are in clkgen. The test synchroniser is not built yet.
   * - 9
     - Budget lines for the clock, drivers, odac and the test logic were too
       low.
     - medium
     - Lines revised to 250 uA active and about 330 uA in test mode.
     - row ``supply_current`` and bench ``supply_test`` (test mode, 75%
       tester current)
     - Met: 252 uA at tt (row ``supply_current``). In test mode at 75% tester current the first cut drew 206 uA, and the loop sat at density 1 after about 70 clocks (case 14). With the test termination it draws 258 uA at tt (row ``supply_test_current``), the test logic not included because it is not built.
   * - 10
     - Read as 5% of the input full scale, the wake-up limit allowed only
       1.6 counts of 64.
     - medium
     - The density's full scale is 1, so the limit is 0.05 in density.
     - rows ``wakeup``, ``convert`` and ``blocker`` print density errors
     - The rows print density errors. Wake-up reads 0.016 to 0.031, blocker 0 at tt. Convert reads 0.016 at tt and 0.031 at ss_cold. Its run at ff_hot stopped in the simulator and stands in signoff/pending.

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
     - not built yet: the test logic, its bench and the co-simulation stand in
       signoff/pending with this rule
     - Not built yet. The rule is written in the README's test-mode section and in the pending row of the test logic.
   * - 12
     - If vref and iref return together with pd, parked C1 starts at 0 V and
       charges through the vcm divider, so in test mode OTA1's input common
       mode is far below 0.5 V during the count.
     - medium
     - The divider is never switched off, so C1 follows vcm while pd is high.
       The port table states that vref and iref must be valid for a lead time
       before pd falls.
     - the loop benches start with the references off and raise them about
       5 us before pd falls, test mode (bench ``supply_test``) included
     - Fixed. The loop benches run with this lead, and wake-up is met at every corner. The co-simulation is not built yet.

Cases found on the first cut
----------------------------

Two faults were found in runs of the first cut and were reviewed as changes of
the architecture. Figures are from single-bench runs of the schematic, as the
README's table of the start-up hold and test mode states.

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
     - In hold each integrator's output was shorted to its own virtual ground
       and parked on its CMFB reference, so the CMFB had no authority and the
       output stage's imbalance (4 to 30 uA) was drawn from the vcm and vcm65
       taps. At the end of the hold vcm read 0.27 V and C1 0.28 V at tt, and
       C1 0.31 V at ss_cold, where ota1 enters its low state in normal mode
       too. Wake-up was met only because the mixer pulled C1 back in about
       360 ns.
     - high
     - The integrators are reset differentially: in hold one gate joins the
       two virtual grounds and another the two outputs. Their inputs are parked
       on the references in power-down only. Nothing in hold draws on vcm, so
       the C1 park stays on it.
     - bench ``hold``, rows ``hold_vcm``, ``hold_c1_cm`` and ``hold_v2_cm``
       (0.47 to 0.53 V at every corner), and row ``wakeup``
     - Met: vcm, C1 and V2 read 0.493, 0.493 and 0.513 V at tt, 0.486, 0.486
       and 0.495 V at ss_cold, 0.494, 0.494 and 0.497 V at ff_hot. Wake-up at
       tt reads 0.016 (47 of 64).
   * - 14
     - In test mode the input switches are open and only R1 and R2 held C1's
       common mode. ota1 with its network has a second stable state with C1
       and both outputs near vss, and the loop sat at density 1 at 75% of the
       test full scale (density error 0.125 at tt).
     - high
     - Each C1 node is terminated in test mode by 20 kOhm (two R1 units) to
       vcm through a switch closed by the test enable. The test-mode transfer
       is then the normal one, with a full scale of 19.7 uA, and the tester
       currents are 4.925 and 14.775 uA. The switches are open in power-down
       and in normal mode, and add no supply current.
     - bench ``c1_recovery`` (low start in test mode, every corner) and bench
       ``supply_test`` (25% then 75% in one run, rows ``test_density`` and
       ``supply_test_current``)
     - Met: from the low start C1 returns to 0.496, 0.492 and 0.497 V at tt,
       ss_cold and ff_hot, against 0.027 V at tt without the termination. Test
       mode gives densities of 0.609 and 0.875 at tt (error 0.016).
