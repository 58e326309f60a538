Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and reported only faults they
could show. A second reading of the plan added two cases on power-down and
test mode. Each finding below carries the failing case, its severity, the fix,
the bench or run that covers it in this project, and what that run prints now.
Figures are from the schematic (transistor level, estimated wire loads) and
name the run that made them.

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
     - RESULT_1
   * - 2
     - With 50 kOhm legs, int1 had to carry up to 17.5 uA a side from a
       class-A output stage.
     - high
     - Rin1 = Rdac1 = 100 kOhm, 8.8 uA a side at x = 0.75, int1 at about
       50 uA and int2 at about 30 uA.
     - bench ``int1``, figures ``vg_excursion_mv``, ``iout_peak_ua`` and
       ``iout_headroom_ua`` at x = 0.75
     - RESULT_2
   * - 3
     - A short-channel NMOS pair at 0.5 V input common mode is nearly off at
       ss and -20 C, so the comparator misses its timing.
     - medium
     - Int2's output common mode is 0.65 V from the vcm65 tap.
     - bench ``comp``, figure ``delay_1mv_ps`` (below about 3.5 ns)
     - RESULT_3
   * - 4
     - A minimum-length gate in series with the 20 kOhm source reaches tens
       of kOhm at ss_cold. Each kOhm costs 2% of the DC gain.
     - medium
     - Input switches of 300 Ohm or less at every corner.
     - bench ``inswitch``, figure ``ron_ohm`` at tt, ss_cold and ff_hot
     - RESULT_4
   * - 5
     - A wide rppd leg delays the DAC current by RC/6, and the kit's model
       lumps that capacitance at the terminals.
     - medium
     - Legs 0.5 um wide, netlisted in four or more segments. The delay is
       part of the fixed loop delay.
     - bench ``comp``, figure ``clk_to_leg_ps`` through a segmented leg
     - RESULT_5
   * - 6
     - Parked OTA outputs with floating second-stage gates let the driver
       source hundreds of uA at ff_hot. Shorted diode lines leaked 1.5 uA.
     - high
     - Every gate parked at its off rail. Bias legs opened by series
       switches.
     - bench ``pdcells`` (each cell alone at ff_hot) and row ``pd_current``
     - RESULT_6
   * - 7
     - Released all at once, the loop rails V2 while the bias settles, and
       the wake-up window reads 51 of 64 ones instead of 48.
     - high
     - A 32-clock hold after pd falls keeps C1 parked, the integrators
       shorted, the comparator reset and odac away from C1.
     - rows ``wakeup`` and ``wakeup_mismatch``
     - RESULT_7
   * - 8
     - A plain clock gate passes a runt pulse, and a late ``test`` lands in
       the flops' recovery window.
     - medium
     - The first clock gate is a NAND with pd. The hold counter counts on
       falling edges, so hold changes only while clk is low. ``test`` is
       synchronised by two flops.
     - row ``pd_current`` with the bench clock running. The test synchroniser
       and its logic bench are not built yet and stand in signoff/pending.
     - RESULT_8
   * - 9
     - Budget lines for the clock, drivers, odac and the test logic were too
       low.
     - medium
     - Lines revised to 250 uA active and about 330 uA in test mode.
     - row ``supply_current`` and bench ``supply_test`` (test mode, 75%
       tester current)
     - RESULT_9
   * - 10
     - Read as 5% of the input full scale, the wake-up limit allowed only
       1.6 counts of 64.
     - medium
     - The density's full scale is 1, so the limit is 0.05 in density.
     - rows ``wakeup``, ``convert`` and ``blocker`` print density errors
     - RESULT_10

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
     - RESULT_11
   * - 12
     - If vref and iref return together with pd, parked C1 starts at 0 V and
       charges through the vcm divider, so in test mode OTA1's input common
       mode is far below 0.5 V during the count.
     - medium
     - The divider is never switched off, so C1 follows vcm while pd is high.
       The port table states that vref and iref must be valid for a lead time
       before pd falls.
     - the loop benches start with the references off and raise them
       LEAD before pd falls
     - RESULT_12
