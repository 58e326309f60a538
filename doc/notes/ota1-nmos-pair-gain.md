# ota1: first stage gain limited by the NMOS pair

The first ota1 had a plain NMOS pair (L = 1 um, then 2 um) with PMOS loads. A scratch AC run at tt with 60 kOhm loads gave 28 to 30 dB from the first stage and 49.5 to 51.8 dB in all, against the 60 dB target.

The operating point showed the reason. In the kit's PSP model the low-voltage NMOS has an Early voltage of only 1.5 to 4 V at these currents, even at L = 4 um, while the PMOS reaches 13 to 30 V. The pair's own output resistance set the first-stage gain.

We added an NMOS cascode above the pair, biased from a long diode (vcas about 0.3 V above the pair drain), and took the load from long PMOS devices. The same scratch run then gave 68.4 dB with the 60 kOhm loads.
