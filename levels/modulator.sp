* The bit density rises with inp - inn. Each integrator inverts, so the
* moddac legs cross over at int1 and run straight at int2.
.subckt modulator inp inn clkc rstb bit bitb q qb vref vcm vcm65 ibi1 ibi2 hold holdb pd pdb vdd vss

* INTEGRATORS
xint1 inp inn vg1p vg1n x1p x1n x1p x1n vcm ibi1 hold holdb pd pdb vdd vss int1
xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n vcm65 ibi2 hold holdb pd pdb vdd vss int2

* FEEDBACK LEGS
xdac bit bitb vref vg1n vg1p vg2p vg2n cn cp pd pdb vdd vss moddac

* DIRECT PATH
* The excess-delay compensation is summed passively at the comparator input,
* 0.045 of the DAC step against int2's output. A zero in int2's own feedback
* would reach the comparator only through the OTA's 40 MHz loop, which adds
* half a period of delay, and the loop then limit-cycles.
xrsp x2p cp vss rppd w=0.5u l=17.47u                      ; 9 kOhm against the 200 kOhm leg
xrsn x2n cn vss rppd w=0.5u l=17.47u

* QUANTIZER
xcomp cp cn clkc rstb q qb vdd vss comp

* WIRE LOADS
xw1 x1p vss cparasitic c=8f
xw2 x1n vss cparasitic c=8f
xw3 x2p vss cparasitic c=5f
xw4 x2n vss cparasitic c=5f
xw5 cp vss cparasitic c=3f
xw6 cn vss cparasitic c=3f
.ends modulator
