# Filter resistor taps drifting pg after the hold

With the filter resistor bypassed end to end in hold, pg still rose by 22 mV over the first microsecond after the hold at tt, and IFS fell 12.6% below its settled value. No device current flowed into pg. The rhigh segments carry their own capacitance to the substrate, and their inner taps had not followed l1p down from vdd during the hold, so their charge flowed into pg afterwards. The three inner taps are now tied to l1p in hold as well, and the drift is gone (`odacstart`, schematic, late error 1.1% at tt, which is the gate leakage offset).
