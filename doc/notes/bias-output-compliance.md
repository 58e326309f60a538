# Bias output cascodes in triode at ss_cold

At ss_cold ota1's bias input sits at 0.82 V and odac's near 0.81 V, while the bias cell's PMOS outputs stayed in saturation only up to about 0.71 V: the 4u/2u mains ran 0.25 V of drain voltage and the cascodes needed 0.12 V. ib1's cascode had -0.11 V of margin and ibd fell 2% short.

The mains are now 8u/1u and the cascodes 12u/0.5u, both near weak inversion, and the level shift is 22 kOhm, so the mains run about 15 mV above saturation. At the operating point of the `noise` bench at ss_cold (extracted core, schematic bias and odac) ib1 sits at 0.82 V with 20 mV of cascode margin and ibd at 0.84 V with 5 mV. At tt and ff_hot the mains sit at or just below saturation, but their drains are held equal by the cascodes, so the ratios hold.
