# Integrator common mode collapsing after the start-up hold

The first loop runs (bench `wakeup` at tt and ff_hot) converted, but the bitstream came in runs of 10 to 30 equal bits, and at ff_hot the density error was 0.0625. A run of the modulator alone with a DC input showed the cause: within five clocks of the end of the hold, int1's output common mode fell from 0.47 V to 0.03 V and int2's input common mode to 0.1 V. The comparator then saw 0.15 V of common mode and stopped deciding, so the latch held its last bit for many clocks.

Int1 alone, released from hold without a power-down before it, kept its common mode. With pd falling 30 ns before the release, it collapsed. The gate line of the OTA's mirrors (about 2 pF) charged from 2.5 uA and took 300 ns, and pb and vcas (1 uA each) took about 250 ns after that. The 32-clock hold is 250 ns, so the integrator was released with its cascodes off. Once its outputs fell, the integrating capacitors pulled the input pair's common mode down with them and the pair's tail left saturation, which holds the state.

We drive the mirror gate line from a follower (the reference device's drain drives an NMOS follower onto the line, with a PMOS series switch in place of the NMOS one so the raised node still passes), and run pb and vcas at 4 uA in otaint. ota1 got the same follower. A follower on pb and vcas was tried first and dropped: at ss, 1.08 V it left the mirror under pb in triode and ota1's loop gain fell to 14 dB in the `pm` bench. With the change, every bias node of int1 settles within 150 ns of pd falling at tt and ss_cold, and the `pm` and `pm_int` benches give 70.8 deg or more for ota1 and 59.7 deg or more for the integrators at the three corners.
