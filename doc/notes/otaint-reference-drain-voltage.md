# otaint: bias reference at the wrong drain voltage

The reference XMB of otaint's mirror tree had its drain at nbd, a follower's gate-source voltage above the gate line: 0.54 V at tt, 0.68 V at ss_cold and 0.37 V at ff_hot. Its copies in the tail and the CMFB tail sit near 0.2 V, below the input common mode. An operating point of the `int1` bench showed the tail at 8.9 uA instead of 10 uA at tt and 8.1 uA at ss_cold, and the CMFB tail 12% low.

Two switches added to the error. The supply-side power-down switches of the pb diode and the CMFB diodes (1 um wide) dropped a few millivolts that the load devices they feed do not see, so the fixed load carried 16% more than its share. The CMFB then ran unbalanced, and the output common modes sat 37 mV (int1) and 42 mV (int2) from their references.

XMB is now cascoded by a replica of the input pair unit with its gate at vcmref, which puts its drain at the tail's voltage. The pb leg has the same cascode. The three switches are 4 um wide. With int1 resized as well, the `pm_int` bench at tt (schematic) puts the output common modes 11.4 mV (int1) and 14.2 mV (int2) from their references.
