# Outer DAC noise and its gate filter

The noise testbench (core, odac, bias and the 20 kOhm source, bit held at one) gave 8.47 nA at tt, 8.30 nA at ss_cold and 8.74 nA at ff_hot from 10 kHz to 1 MHz, referred to the differential input current, against 2.48 nA for the core alone. Most of it came through odac's source: its 4:1 mirror multiplied the noise of the ib diode, the leg that feeds the PMOS diode and the bias cell's own chain. The output devices ran in weak inversion (gm/I near 13), so their own shot noise was also high.

We tried a source at 1:1 from a 10 uA PMOS diode, NMOS and PMOS mirrors at gm/I of 5 to 8, and a 5 MOhm rhigh resistor with 4 pF of MIM on the source gate, bypassed in hold. It gives 3.44, 3.28 and 3.72 nA (schematic) and an IFS of 9.97, 9.84 and 10.11 uA at tt, ss_cold and ff_hot. Two faults came up on the way:

- A PMOS MOS capacitor in place of the MIM leaked enough gate current through the 5 MOhm filter to pull the source 14% low at tt and 20% low at ff_hot.
- The ib diode's NMOS series switch could not pass the higher diode voltage at ss_cold (1.08 V, -20 C), so ib fell to 1.4 uA. A PMOS switch passes it.

Start-up is still open. The longer NMOS mirror devices put about 1.5 times the gate area on the ib line, and the line reaches its value about 200 ns after pd falls. The filter node then has only 50 ns of the hold left and is left near 0.9 V against 0.47 V, after which it recovers with the filter's 20 us time constant. The ib line needs a faster start (a follower, as in the OTA bias inputs) before the filtered source can replace the present one.
