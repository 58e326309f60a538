# Comparator hysteresis from the SR latch load

The first comparator drove a NAND SR latch straight from the StrongARM outputs. In the first `comp` testbench run at tt, the latch did not move on any 1 mV cycle: +1 mV after a 0 and -1 mV after a 1 both kept the previous decision, while the 300 mV cycles flipped it. The comparator therefore had more than 1 mV of hysteresis with no mismatch in the run.

The cause is the latch load. Each NAND input sees a different gate capacitance depending on whether its other input, the stored bit, holds its series device on, so the two StrongARM outputs were loaded unequally in the direction that favours the stored decision.

We now buffer each StrongARM output with an equal inverter (`sg13g2_inv_1`) and build the latch from two NOR gates. Both inverters sit in the same state during every evaluation, so their load no longer depends on the stored bit. The next run decided every 1 mV cycle correctly, with a decision delay of 513 ps at tt and 1152 ps at ss_cold.
