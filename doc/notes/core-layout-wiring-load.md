# core layout: long tracks on the inner OTA nodes

The first drawn core placed every trunk right of the widest capacitor row, so every Metal3 track ran out to about x = 245 um. Extraction gave 238 fF on d1p, 161 fF on da and 156 fF on db, against the 3 fF that the schematic had estimated. The core pm bench at tt fell from pm_cm = 71.0 deg on the schematic to 41.6 deg, and pm_dm from 74.3 to 67.2 deg.

The common-mode loop runs through da and db, whose small CMFB devices were chosen to keep that pole high, so it lost the most.

We moved each trunk next to the rightmost pin of its own net, gave the two halves of a differential net neighbouring trunks, and put the CMFB pair, the CMFB diodes and the switches on adjacent rows. The larger capacitors went below the resistors, and the Miller and sense capacitors next to the transistors. da and db fell to 38 fF and the core pm bench at tt gave pm_cm = 65.5 deg and pm_dm = 70.9 deg on the extracted core.
