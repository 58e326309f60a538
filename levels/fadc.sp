* Top level. A positive differential input current (iinp above iinn) raises the
* density of bs above one half.
.subckt fadc iinp iinn itest iref vref clk pd test bs vdd vss

* CONTROL AND REFERENCES
xclk clk pd q qb pdb hold holdb clkc bit bitb bs vdd vss clkgen
xtest testb test vdd vss sg13g2_inv_1
xbias iref vref vcm vcm65 ib1 ibi1 ibi2 ibd pd pdb vdd vss bias

* INPUT AND FIRST INTEGRATOR
xsw iinp iinn c1p c1n itest test testb hold vcm pd pdb vdd vss inswitch
xcore c1p c1n v2p v2n v2p v2n vcm ib1 pd pdb vdd vss core

* OUTER DAC: a one steers IFS into c1n, against a positive input
xdac bit bitb hold holdb c1n c1p ibd pd pdb vdd vss odac

* MODULATOR: the core inverts, so its outputs cross over here
xmod v2n v2p clkc holdb bit bitb q qb vref vcm vcm65 ibi1 ibi2 hold holdb pd pdb vdd vss modulator

* WIRE LOADS
xw1 v2p vss cparasitic c=15f
xw2 v2n vss cparasitic c=15f
xw3 bit vss cparasitic c=10f
xw4 bitb vss cparasitic c=10f
xw5 clkc vss cparasitic c=10f
xw6 vcm vss cparasitic c=20f
.ends fadc
