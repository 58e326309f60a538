# otaint: low differential phase margin in the integrators

After the mirror fix, pm_int at tt gave pm_dm_int1 = 34 deg and pm_dm_int2 = 24 deg, and a first try of the cascode bias had put the input pair in triode (vcas at 0.53 V, gds 67 uS).

We found three causes, in order of effect:
- The cascode bias diode was sized for ota1's 2.5 uA but runs at 1 uA here. Its length went from 8 um to 20 um, which put vcas back at 0.70 V.
- The output PMOS had a gate of 20 um2 per side at size 5, larger than the Miller capacitor. Pole splitting then left the second pole near 25 MHz. The output PMOS is now 2/0.5 um a unit.
- The input pair gate (L = 2 um) loaded the virtual ground, and the nulling resistor was too small to place its zero. The pair is now L = 1 um, the nulling resistor is 50 kOhm / size and Cc is 44 fF x size.

With these, pm_int at tt gave pm_dm_int1 = 73.6 deg and pm_dm_int2 = 60.3 deg.
