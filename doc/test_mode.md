# Test mode


We check the logic in Icarus with the kit's cell models, by a reset test (`test` held high through pd) and by a testbench around the real-number model, which bench `logic` runs together (tests/logic/run.sh). It is routed with the kit's stock OpenROAD flow (bench `flow`, flow/run.sh, slow and fast corners with a 5% derate).

The model testbench places the logic beside the model in test mode, with the model's typical parameters (tests/cases/model_tt.params) and its noise off. In test mode the model terminates C1 with the switch block's measured termination and scales the tester current by the injector's measured ratio, so its test full scale is the normal 19.7 uA and the testbench drives 4.925 uA and 14.775 uA at 25% and 75%. Every case starts with a pd pulse while test stays high, so a done left high by the case before must clear and the test must run again. The testbench counts the ones of bs itself at rising clk edges 131 to 258 after pd falls, the edges that the logic counts. A case fails unless done rises at the 259th edge, pass has its expected value, and the testbench's own count agrees with it.

| Case | Tester current | Window | Expected |
|---|---|---|---|
| 25% | 4.925 uA | 74 to 86 | pass |
| 75% | 14.775 uA | 106 to 118 | pass |
| 50% | 9.85 uA | 106 to 118 | fail |
| low bound | 4.925 uA | n to n + 6 | pass |
| high bound | 4.925 uA | n - 6 to n | pass |
| above | 4.925 uA | n + 1 to n + 6 | fail |
| below | 4.925 uA | n - 6 to n - 1 | fail |
| both bounds | 14.775 uA | m to m | pass |

The first two windows are 6 counts (0.05 of 128) either side of the ideal 80 and 112. With its noise off the model repeats its count exactly after every pd pulse, so the counts n and m of the first two cases set the windows of the later ones. A count on the low bound is what catches a low bound compared as exclusive (the planted fault of the logic). The testbench prints `failures` and `cases`, and the reset test prints `unknown_outputs`.

The bench `cosim` runs the same RTL beside the transistor loop at typical. The loop is in test mode at 75% (14.775 uA) and starts from the converged power-down state, as in the other loop benches. The logic is one d_cosim instance, compiled by Verilator through ngspice's vlnggen script together with the kit's own model of sg13g2_lgcp_1, which Verilator accepts. It sees the bench's clk, pd and test and the converter's bs through ADC bridges at half the supply, and drives done and pass through DAC bridges. The window pins are tied to 108 and 116, four counts either side of the ideal 112. done rises at the 259th rising clk edge after pd falls (2.08 us), so the run stops at 2.12 us. A d_cosim instance makes ngspice lower trtol from 7 to 1 for the whole circuit, so the bench sets it back (xtrtol) and the loop takes the same steps as in the other loop benches. The bridges load no node. The bench prints `pass = 1` only if pass is high 1 ns after done rises. A run in which done never rises has no figure and fails its row. The count covers clocks 131 to 258 after pd falls, and the bench's post script prints the density of the same bits from the trace.

## Building and testing

