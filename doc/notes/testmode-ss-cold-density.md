# Test mode at ss_cold reading off its ideal densities

`make testmode-corners` on commit ff671cf ran the test-mode bench (25% then 75% of the 19.7 uA full scale) at ss_cold and ff_hot. ff_hot gave 0.625 and 0.875, exactly the ideal densities. ss_cold gave 0.578 and 0.953, an error of 0.078, which misses the 0.05 that the row holds at tt. Both readings lie away from the middle by about 1.5 times the ideal, so the loop behaves as if the tester current were scaled up, not offset. Its end-of-hold common modes read vcm 0.470 V, C1 0.470 V and V2 0.531 V, near their targets.

The cause is not found. The itest injector's mirrors at ss_cold, whose PMOS mirror was seen starting slowly after power-down in an earlier run at tt, are the first place to look. The row stays at tt in sign-off, and this result is recorded in the README.
