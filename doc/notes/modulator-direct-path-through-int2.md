# Excess-delay path moved out of int2

The plan put the direct path that compensates the 0.55 Ts loop delay into int2, as a resistor in series with its capacitor. For that path to act at once, int2's output must step by Rz times the DAC current within a small part of the period. The integrator OTA closes its loop at about 40 MHz, so the step arrives over about 4 ns, half a period, and the path then behaves like one more half period of delay. A behavioural run with the measured leg delays (0.59 Ts for Rdac1, 0.69 Ts for Rdac2, from the `comp` bench) showed the loop near its edge that way.

The direct path is now summed passively at the comparator input: 9 kOhm from each int2 output and a 200 kOhm moddac leg into each comparator input, which adds 0.045 of the DAC step to int2's output with no amplifier in the way. int2 keeps a plain capacitor, and moddac has a third leg pair.

The integrators' own lag still cost phase. A behavioural run of the loop with a 3 ns lag on each integrator, about what a 40 MHz loop gives, limit-cycled with R21 = 50 kOhm for any direct-path weight from 0.06 to 0.12. With R21 = 150 kOhm and a weight of 0.045 it gave 66 dB of quantization-limited SQNR at -6 dBFS, for lags of 1.5 to 5 ns and the delays of tt and the slow corner. Int2's states are smaller that way (about 0.15 V differential), and int1's load is lighter.

The limit cycle that the first loop runs showed had a second cause, the integrators' start-up (see the note on the integrator common mode), which was found while testing this change.
