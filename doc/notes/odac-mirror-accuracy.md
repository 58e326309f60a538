# Outer DAC mirror error from output conductance

The first odac used plain mirrors from the 2.5 uA ib diode, with L = 2 um and later 4 um. In a DC run of the cell alone, the 5 uA sinks gave 4.3 to 4.8 uA and the 10 uA source 8.8 uA at ss_cold, 1.08 V. A plain mirror leg at the same gate voltage still changes its current by about 7% between 0.3 V and 0.6 V of drain voltage, even at L = 8 um, and the diode sits near 0.35 V while the sink devices sit near 0.15 V below their cascodes.

Both mirror inputs are now cascoded like their outputs, with equal current density in the input and output cascodes, so the diode and the output devices see the same drain voltage. The cascode gate voltages come from two uncascoded legs, so the bias cannot rest at zero current. The same DC run now gives a differential current of 10.01 to 10.24 uA and sinks of 5.01 to 5.07 uA over the three corners, with less than 0.1 uA of change between 0.4 V and 0.6 V at the outputs.
