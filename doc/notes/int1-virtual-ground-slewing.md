# int1 slewing at every DAC step

A transistor loop run at ff_hot with a -6 dBFS tone showed the third harmonic at -54.6 dBc. The `int1` bench (x = 0.75, DAC legs switching at 128 MHz) showed why: int1's virtual ground moved by 160 mV differential at tt, 130 mV at ss_cold and 238 mV at ff_hot at each step, where the weak-inversion pair is linear only to about 2 n UT (70 mV).

The waveforms at tt showed that the OTA slewed. During a zero bit each side of Ci1 takes 8.75 uA, so the output ramps at about 22 V/us a side and the first stage must put Cc times that (4.8 uA) into the 220 fF Miller capacitor. The tail gave 8.9 uA, so at most 4.5 uA a side, and the pair sat fully steered (0.14 uA against 9.07 uA) for most of the bit. A wider loop alone does not help, because the tracking error of a ramp is the slope over the OTA's own gm/Cc, and the feedback factor does not enter it.

We changed int1 in three ways:
- The tail is 30 uA on a pair of twice the width, so the pair stays near weak inversion and gm/Cc is about three times higher.
- The sinks are 35 uA a side and the common-mode sense is 100 kOhm with a 74 fF feed-forward capacitor, so the output pole moves up with the loop. The CMFB half of the load is doubled to keep the common-mode loop gain.
- 200 fF across the two virtual grounds take the start of each DAC step while the OTA turns. This does not change the steady tracking error, but it lowers the feedback factor and removes most of the overshoot, and it lets the faster OTA keep its phase margin.

The common-mode loop gain of int1 now shows a narrow doublet near 8 MHz, where Rin1 and Rdac1 meet Ci1. The `pm_int` bench took its margins from the unwrapped phase, which gained a turn there and printed 417 deg. It now folds the wrapped phase into -180 to 180 deg.

On the schematic, the `int1` bench now gives 40.2 mV at tt, 29.2 mV at ss_cold and 57.2 mV at ff_hot, with 28.8 uA or more of output headroom. The `pm_int` bench gives 64.3 deg or more differential and 52.8 deg or more common mode, and output common modes within 15.8 mV of their references. The cost is about 70 uA of supply current in int1. The loop benches were not run again on this change.
