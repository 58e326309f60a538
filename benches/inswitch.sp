inswitch: input switch resistance, added capacitance and itest injection

vsup vdd 0 {vdd}

* ON-RESISTANCE
* Normal mode. Each C1 node is held at 0.5 V and 2 uA is pushed through each
* switch, into one side and out of the other.
vpd1 pd1 0 0
vpdb1 pdb1 0 {vdd}
vtest1 test1 0 0
vtestb1 testb1 0 {vdd}
vhold1 hold1 0 0
vcm1 vcm1 0 0.5
X1 iinp1 iinn1 c1p1 c1n1 itest1 test1 testb1 hold1 vcm1 pd1 pdb1 vdd 0 inswitch
vc1p1 c1p1 0 0.5
vc1n1 c1n1 0 0.5
iinp1 0 iinp1 2u
iinn1 iinn1 0 2u
iitest1 0 itest1 0

* ADDED CAPACITANCE
* The C1 node carries a 1 MHz probe and the input node is left to the switch,
* as it is behind the source resistance in the loop.
vpd2 pd2 0 0
vpdb2 pdb2 0 {vdd}
vtest2 test2 0 0
vtestb2 testb2 0 {vdd}
vhold2 hold2 0 0
vcm2 vcm2 0 0.5
X2 iinp2 iinn2 c1p2 c1n2 itest2 test2 testb2 hold2 vcm2 pd2 pdb2 vdd 0 inswitch
vc1p2 c1p2 0 dc 0.5 ac 1
vc1n2 c1n2 0 dc 0.5
iitest2 0 itest2 0

* ITEST INJECTION
* Test mode with 12.4 uA into the pin. Each C1 node should get 6.2 uA.
vpd3 pd3 0 0
vpdb3 pdb3 0 {vdd}
vtest3 test3 0 {vdd}
vtestb3 testb3 0 0
vhold3 hold3 0 0
vcm3 vcm3 0 0.5
X3 iinp3 iinn3 c1p3 c1n3 itest3 test3 testb3 hold3 vcm3 pd3 pdb3 vdd 0 inswitch
vc1p3 c1p3 0 0.5
vc1n3 c1n3 0 0.5
rsp3 iinp3 vsrc3 20k
rsn3 iinn3 vsrc3 20k
vsrc3 vsrc3 0 0.5
iitest3 vdd itest3 12.4u

.control
set num_threads=1
op
let ronp = (v(iinp1) - v(c1p1)) / 2u
let ronn = (v(c1n1) - v(iinn1)) / 2u
let ron = vecmax(ronp)
if ronn > ronp
  let ron = ronn
end
let errp = abs(i(vc1p3) / 6.2u - 1) * 100
let errn = abs(-i(vc1n3) / 6.2u - 1) * 100
let err = errp
if errn > errp
  let err = errn
end
echo "ron_p_ohm = $&ronp"
echo "ron_n_ohm = $&ronn"
echo "ron_ohm = $&ron"
echo "itest_p_err_pct = $&errp"
echo "itest_n_err_pct = $&errn"
echo "itest_gain_err_pct = $&err"

ac lin 1 1meg 1meg
let cadd = imag(-i(vc1p2)) / (2 * pi * 1e6) * 1e15
let cgate = real(cadd)
echo "cgate_ff = $&cgate"
.endc

.end
