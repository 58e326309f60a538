# Integrator outputs losing their common mode in the start-up hold

The differential reset (one gate joining the two virtual grounds, another joining the two outputs) keeps the hold from drawing on the vcm and vcm65 taps, but it leaves each integrator OTA with no differential feedback for 32 clocks. The bench `inthold` (bias, both integrators, the moddac legs and the comparator's load, pd falling 250 ns before hold, bit at zero as clkgen sets it) reads at the end of the hold:

- int2's joined outputs at 0.08 V at tt and 0.02 V at ss_cold against 0.65 V. Its output sinks come up before its first stage after pd falls, and Cz pulls the virtual grounds down with the outputs. They recover about 32 clocks after release.
- int1's joined outputs at 0.79 V at ss_cold against 0.5 V. The moddac legs drive 5 uA a side through the input reset gate, which leaves about 0.1 V across it, and with no feedback the first stage rails, so one output device pulls both joined outputs up.
- ff_hot is within 40 mV for both.

Two fixes were tried on the bench `inthold` and neither holds at every corner:

- Each capacitor shorted through the hold as in the first cut, with the virtual grounds parked on the reference only for the first 16 clocks (a `park` signal from the hold counter's fifth bit). Once the park opened, both integrators fell into their low state at every corner (outputs near 0.05 V), as the note on the hold latch describes for a shorted integrator without a park.
- The differential reset kept, with a gate joining each OTA's first-stage outputs (d1p, d1n) in hold and int2's virtual grounds parked on vcm through the hold, where their current nearly cancels. int1 then reads 41, 27 and 51 mV from vcm at tt, ss_cold and ff_hot, and int2 0.654 V at tt and 0.590 V at ff_hot, but int2 still falls to 0.21 V at ss_cold and recovers only after release.

The rows `hold_int1_cm` and `hold_int2_cm` stand in signoff/pending. A fix still needs a common-mode definition for int2's outputs through the hold that does not load the divider tap, for example its output sinks held off until its first stage has come up at ss_cold.
