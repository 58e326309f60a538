# Test mode: C1 common mode lost with the input switches open

The `supply_test` testbench at tt (test mode, 75% of the test full scale) converted for about 70 clocks and then stayed at density 1, a density error of 0.125. The internal nodes showed C1's common mode falling from 0.48 V to 0.23 V during the start-up hold. ota1's NMOS pair then turned off, both of its outputs stayed near 0 V, one output later rose to 1.1 V, and the loop saturated.

With the input switches open, only R1 and R2 tied C1's common mode to ota1's outputs, and ota1 with its network has a second stable state with C1 and both outputs near vss. In normal mode the mixer's 20 kOhm to 0.5 V pulls the network out of that state. In test mode nothing did, and the integrators' hold pulling vcm down (see the note on the integrators in hold) was enough to push it in.

Each C1 node is now terminated in test mode by 20 kOhm (two R1 units) to vcm, through an NMOS switch at the vcm end that the test enable closes. The termination works like the mixer's, so the test-mode transfer is the normal one and the test full scale becomes 19.7 uA. The tester currents for 25% and 75% of it are 4.925 uA and 14.775 uA.

The `c1_recovery` testbench starts ota1 and its network in test mode from the low state (C1 at 0.2 V, outputs at 0.02 V) with the C1 park released. Without the terminations C1 was still at 0.027 V and the outputs at 0.007 V after 8 us at tt. With them C1 returned to 0.496 V at tt, 0.492 V at ss_cold and 0.497 V at ff_hot. The `supply_test` testbench, rewritten for both tester currents in one run, gives densities of 0.609 and 0.875 at tt, a worst error of 0.016.

Note that the itest injector's PMOS mirror starts slowly at 4.9 uA after power-down, so the injection is unbalanced during the hold and C1 sits about 20 mV below vcm at its end. The test logic waits 128 clocks before counting, which covers it.
