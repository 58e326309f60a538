# Outer DAC bias settling after power-down

In the `comp` testbench the start-up hold was first run with a fast clock, so it ended about 90 ns after pd fell. At ss_cold the clock-to-DAC delay then still drifted by about 100 ps from cycle to cycle, and the reported edge spread reached 9.4 ps, although the drift had nothing to do with the comparator decision. The odac bias nodes were still settling: the ib diode gate carries about 0.7 pF of mirror gates and is charged by 2.5 uA from 0 V, which takes about 100 ns, and the cascode bias legs run at about 1.2 uA.

The chip's own hold lasts 32 clocks (250 ns), which covers this. The testbench now parks its clock for 150 ns after pd falls before the fast pre-roll, and it compares each 1 mV edge with the mean of the 300 mV edges before and after it, so a residual linear drift cancels. The spread then reads 0.05 ps at tt and 0.1 ps at ss_cold. The wake-up testbench should still be checked for this settling when the bias cell drives ib.
