# ota1: CMFB diode switch latched the outputs at vdd

The first pm run at tt measured nothing (gain_db = -77 dB). The operating point had both ota1 outputs at 1.17 V and the CMFB diode node at 0.12 V.

The power-down series switch of the CMFB diode leg was a PMOS between the error-amplifier drain (da) and the diode. With the outputs high, the error amplifier pulled da low, the PMOS could no longer pass that level, and the diode was cut off from the loads. The loop held itself in that state.

We moved the switch to the supply side of each diode (source at vdd, gate at pd), where it stays fully on for any da. The same change was made in otaint. The pm run at tt then gave a valid operating point with the outputs at 0.50 V.
