# Outer DAC noise and its gate filter

The noise testbench (core, odac, bias and the 20 kOhm source, bit held at one) gave 8.47 nA at tt, 8.30 nA at ss_cold and 8.74 nA at ff_hot from 10 kHz to 1 MHz, referred to the differential input current, against 2.48 nA for the core alone. Most of it came through odac's source: its 4:1 mirror multiplied the noise of the ib diode, the leg that feeds the PMOS diode and the bias cell's own chain. The output devices ran in weak inversion (gm/I near 13), so their own noise was also high.

The source now runs 1:1 from a 10 uA PMOS diode at gm/I near 5, and its gate pg is filtered by 20 MOhm of rhigh and 1.8 pF of MIM to vdd (about 3 kHz with the gates). In hold the filter is bypassed and pg is settled by the source folded onto it, so it starts each conversion at the operating point. The sinks stay on the ib line, whose noise reaches both C1 nodes alike.

Two faults came up on the way:

- A PMOS MOS capacitor in place of the MIM leaked enough gate current through the filter to pull the source 14% low at tt and 20% low at ff_hot.
- The ib diode's NMOS series switch could not pass the higher diode voltage at ss_cold (1.08 V, -20 C), so ib fell to 1.4 uA. A PMOS switch passes it.

With the filter the `noise` bench reads the figures below (extracted core, schematic odac and bias). The largest remaining terms are the source device itself (about 1.2 nA), the two sinks (0.7 nA each), the filter resistor and the 20 kOhm source.

| Corner | noise, nA (limit 4) | IFS from the `odac` bench, uA |
|---|---|---|
| tt | 3.48 | 9.93 |
| ss_cold | 3.30 | 9.80 |
| ff_hot | 3.78 | 10.09 |
