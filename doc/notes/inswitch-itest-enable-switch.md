# Inswitch: itest enable switch off at ss_cold

The itest injector was first enabled by an NMOS switch between the itest pin and the diode line, and the PMOS output was connected to c1p through a PMOS switch. At ss_cold the inswitch testbench reported -9.7% injection error at 12.4 uA. The NMOS pass device had its source at 0.56 V and its gate at 1.08 V, so it was near threshold, the pin rose well above the supply and about 1.1 uA of itest was lost before it reached the mirror. The PMOS output switch had only 0.6 V of gate drive for the same reason.

The enable switches now sit in the sources of the NMOS main devices, where an NMOS has the full supply as gate drive, and are scaled with their devices so that they match. The pin goes straight to the diode line and is parked at vss by a pull-down when the injector is disabled. The output test switches at c1p and c1n are NMOS devices of L = 0.3 um like the input switches.
