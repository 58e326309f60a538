# Inswitch: itest mirror error from unequal drain voltages

The first itest injector used plain NMOS and PMOS mirrors with L = 4 um and no cascodes. The inswitch testbench reported an injection error of 4.1% at tt and 8.2% at ff_hot with 12.4 uA into itest. The diode devices sat at their own gate-source voltage (0.3 to 0.5 V) while the output devices saw 0.5 V (NMOS) and up to 0.8 V (PMOS) from the C1 nodes, and the long channels still did not make that difference negligible.

We replaced both mirrors with low-voltage cascode mirrors. A resistor in the diode line (10 kOhm NMOS, 20 kOhm PMOS) sets the cascode gates above the main gates, so the main devices on both sides of a mirror see the same drain voltage. A first version with short cascodes (L = 0.5 um) still gave 5% at the 25% test current, because the cascodes' own drain-induced shift appears on the small main drain voltage. Cascodes with L = 4 um and four times the W/L of the main devices bring the error to 0.22% (tt), 0.23% (ss_cold) and 0.80% (ff_hot) at 12.4 uA, and to 2.3% at worst (ff_hot) at 4.1 uA.
