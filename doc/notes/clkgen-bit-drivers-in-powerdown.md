# Bit drivers left both moddac legs low in power-down

The first clkgen drove bit and bitb from NAND gates with pdb, so both were high in power-down. That turned odac's steering switches off, but it also drove every moddac leg to vss. With vref valid ahead of pd, as the port table asks, the four legs then pull the parked virtual grounds, and so the vcm divider, with about 15 uA. The divider's 21 kOhm output resistance would have pulled vcm far below 0.5 V while C1 was meant to charge to it.

The case was found by working the power-down state through the cells' descriptions, before a loop bench ran with the references leading pd.

The bit drivers are now plain inverters from the comparator flop, which is cleared while holdb is low, in power-down as well. bit is then 0 and bitb is 1, each leg pair pulls one virtual ground up and the other down, and the net current into vcm is zero. odac keeps its source off in power-down on its own bias switches, so it no longer needs both steering switches open.
