# Integrators: second operating point while hold is high

With hold high, the first integrator level only shorted each integrating capacitor, which joins every OTA output to its own virtual ground. A scratch operating point of the pm_int testbench with hold high found int1's outputs and virtual grounds at 0.04 V and int2's at 0.02 V, with the tail nodes at 0 V.

In that state the input pair sees its own output as common mode and is off. The CMFB can only turn the controlled half of the load off, while the fixed half keeps the second-stage gate at vdd, so the outputs stay at vss. Normal operation is not affected, because the input resistors define the virtual-ground common mode there.

Each virtual ground is now also switched to the reference (vcm for int1, vcm65 for int2) while hold is high. The same operating point then gave 0.476 V at int1's output and 0.632 V at int2's at tt, and 0.478 V and 0.633 V at ss_cold. The park also satisfies the power-down rule for the integrator inputs.
