.subckt clkgen clk pd q qb pdb hold holdb clkc bit bitb bs vdd vss

* CLOCK GATE
* The first gate is a NAND with pdb, so a running bench clock draws nothing in
* power-down.
XIPD pdb pd vdd vss sg13g2_inv_2                  ; pdb to every block
XGC clkn clk pdb vdd vss sg13g2_nand2_1
XIC clkr clkn vdd vss sg13g2_inv_1

* START-UP HOLD COUNTER
* Ripple counter on the falling clk edge (rising clkn), cleared by pd. The
* 32nd edge sets done. Every change of hold therefore comes while clk is low.
* done also stops the counter clock, so nothing toggles afterwards.
XGK cclk clkr done vdd vss sg13g2_nor2_1
XGKB cclkb cclk vdd vss sg13g2_inv_1

* Each stage toggles on the rising edge of the previous stage's qb and takes
* that stage's q and qb as its two clock phases. The sixth stage is done.
XF0 c0 n0 cclk cclkb pd pdb vdd vss counterflop
XF1 c1 n1 n0 c0 pd pdb vdd vss counterflop
XF2 c2 n2 n1 c1 pd pdb vdd vss counterflop
XF3 c3 n3 n2 c2 pd pdb vdd vss counterflop
XF4 c4 n4 n3 c3 pd pdb vdd vss counterflop
XFD done holdi n4 c4 pd pdb vdd vss counterflop   ; holdi high until done

XBH hold holdi vdd vss sg13g2_buf_2
XBHB holdb done vdd vss sg13g2_buf_2

* COMPARATOR CLOCK
* holdi only moves while clk is low (clkn high), so the gate passes no runt pulse.
XGCC clkc clkn holdi vdd vss sg13g2_nor2_2                ; drives comp directly, no buffer delay

* BIT DRIVERS
* The comparator's flop is cleared while holdb is low, in power-down too, so
* bit = 0 and bitb = 1 there. The moddac legs then pull against each other and
* draw nothing from the parked virtual grounds.
XDB bit qb vdd vss sg13g2_inv_2
XDBB bitb q vdd vss sg13g2_inv_2

* PAD BUFFER
* qb carries a dummy input to match the load that the pad buffer puts on q.
XBS1 bsi q vdd vss sg13g2_buf_1
XBS2 bs bsi vdd vss sg13g2_buf_4
XBSD bsdummy qb vdd vss sg13g2_buf_1

* wire load of the nets that leave the block
XC1 clkc vss cparasitic c=5f
XC2 bit vss cparasitic c=5f
XC3 bitb vss cparasitic c=5f
XC4 hold vss cparasitic c=5f
XC5 holdb vss cparasitic c=5f
XC6 pdb vss cparasitic c=5f

.ends clkgen
