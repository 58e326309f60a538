# otaint: mirror error from scaled widths

The first otaint scaled its mirror widths continuously with the size parameter. In pm_int at tt the integrator outputs sat at 0.540 V (int1) and 0.672 V (int2) instead of 0.50 and 0.65 V, although the CMFB loop gain was 68 dB.

The device currents showed a tail of 8.6 uA instead of 7.5 uA and sinks of 26.6 uA instead of 20 uA. A scratch mirror run confirmed it: a 6 um wide device beside a 2 um wide diode carries 8.65 uA where three 2 um units carry 7.19 uA. The NMOS threshold depends on finger width, so mirrors of unequal finger width do not scale.

Every mirror is now built from one unit device (w = 1 um, l = 4 um for NMOS) with a multiplier, and size counts units. int1 uses size = 5 and int2 size = 3, so every count is a whole number.
