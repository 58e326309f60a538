# ota1: fixed load half taken from the CMFB reference side

To lower the common-mode loop gain, the first-stage load was split into a fixed half and a CMFB-controlled half. The fixed half was first mirrored from the diode on the reference side of the CMFB pair (db). A scratch AC run at tt then showed the output common mode at 0.466 V instead of 0.50 V.

The two CMFB branch currents add up to the CMFB tail current. Mirroring one half of the load from each branch made the total load current constant, so the loop had almost no control over the first-stage common mode.

We gave the fixed half its own PMOS bias (pb), fed from an NMOS mirror of ib. The output common mode came back to 0.49 V and the pm run at tt gave pm_cm = 49.7 deg, which later rose to 70 deg with the smaller CMFB devices.
