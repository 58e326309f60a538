# core layout: first DRC run in the kit's deck

The first GDS of the core had 47 errors in four rules:
- M2.b (24): for a gate of 0.13 um with w of 1 um or less, the generator's via pad on the gate comes within 0.12 um of the drain pad's corner. Such gates are now drawn with viagate 0, and the script adds a Metal1 strap and its own via 0.45 um below the contact.
- M1.d (20): the drain and source contacts of 0.3 um and 0.5 um wide devices are below 0.09 um2 of Metal1. A Metal1 patch over each contact fixes it.
- LU.a and LU.b (3): rows had a tap at each end only, so devices in the middle of a long row were more than 20 um from a tie. Taps now sit between the groups of each row, and no device is more than about 13 um from one.

The added gate via first lacked a Metal2 endcap (M2.c1, 14 errors). Starting every stub 0.15 um behind its pin fixed that but broke M2.b at the 0.3 um PMOS (40 errors), so only the downward gate stubs start behind the pin.
