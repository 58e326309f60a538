# Test mode


We check the logic with a reset test in Icarus (bench `logic`, the kit's cell models, `test` held high through pd) and route it with the kit's stock OpenROAD flow (bench `flow`, flow/run.sh, slow and fast corners with a 5% derate). Its bench around the real-number model waits for the model.

The bench `cosim` runs the same RTL beside the transistor loop at typical. The loop is in test mode at 75% (14.775 uA) and starts from the converged power-down state, as in the other loop benches. The logic is one d_cosim instance, compiled by Verilator through ngspice's vlnggen script together with the kit's own model of sg13g2_lgcp_1, which Verilator accepts. It sees the bench's clk, pd and test and the converter's bs through ADC bridges at half the supply, and drives done and pass through DAC bridges. The window pins are tied to 108 and 116, four counts either side of the ideal 112. done rises at the 259th rising clk edge after pd falls (2.08 us), so the run stops at 2.12 us. A d_cosim instance makes ngspice lower trtol from 7 to 1 for the whole circuit, so the bench sets it back (xtrtol) and the loop takes the same steps as in the other loop benches. The bridges load no node. The bench prints `pass = 1` only if pass is high 1 ns after done rises. A run in which done never rises has no figure and fails its row. The count covers clocks 131 to 258 after pd falls, and the bench's post script prints the density of the same bits from the trace.

## Building and testing

