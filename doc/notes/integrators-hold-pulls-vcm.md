# Integrators in hold pulling vcm down

During the 32-clock start-up hold each integrating capacitor was shorted, so every integrator output was joined to its own virtual ground, and both were parked on the OTA's CMFB reference (vcm for int1, vcm65 for int2). The park fixed the output common mode, so the CMFB had nothing left to control, and the output stage's common-mode imbalance (4 to 30 uA by corner) was drawn from a divider tap of about 20 kOhm. A transient of bias, inswitch, core, odac and the integrators in hold, with the references on and the mixer at 0.5 V, ended the hold with vcm at 0.27 V and C1 at 0.28 V at tt, and 0.30 V and 0.31 V at ss_cold. Since C1 is parked on vcm and vcm is ota1's CMFB reference, ota1 came out of the hold near its low state, and only the mixer's 20 kOhm brought C1 back, in about 360 ns.

We now reset each integrator differentially. In hold one transmission gate joins the two virtual grounds and another joins the two outputs, so the differential charge of the capacitors is cleared while the input common mode stays with the input resistors and the output common mode with the CMFB. Nothing in hold draws on vcm or vcm65. The park of the virtual grounds on the references is kept for power-down only, where the OTAs are off.

The bench `hold` samples the common modes 1 ns before hold falls, with the wake-up bench's input. On the schematic it reads vcm 0.493 V, C1 0.493 V and V2 0.513 V at tt, 0.486 V, 0.486 V and 0.495 V at ss_cold, and 0.494 V, 0.494 V and 0.497 V at ff_hot.
