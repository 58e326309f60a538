# Outer DAC and bias start after power-down

The filtered source failed the 32-clock hold first because the ib line reached its value 200 ns after pd fell, and then because each stage waited for the one before it. The `odacstart` bench (pd falls, hold 250 ns later, bit at one) showed where the time went at ss_cold:

- the bias cell's PMOS gate line, charged by its 5 uA leg, settled 50 to 70 ns after pd fell, before any ib reached odac;
- the NMOS follower on the ib line waited for nd, which ib charged at 2.5 uA;
- pg slewed from vdd with 20 uA and then settled with about 30 ns.

A 0.3 pF kick from a local inverter on the bias gate line and a 0.12 pF kick from pdb on nd start both lines as pd falls, and the follower keeps 2.5 uA so that the ib line comes back down after the kick. With 1.2 uA in the follower and a larger kick, the line overshot and took about 200 ns to come back, and at tt the hold ended 4.7% off. In `signoff sim signoff/adc.toml odacstart` (schematic bias and odac) the source current at the end of the hold is now within 1.2%, 0.9% and 2.4% of its settled value at tt, ss_cold and ff_hot; at ff_hot most of that is the gate leakage drift that follows the hold.
