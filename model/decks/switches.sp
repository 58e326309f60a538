input switches, test terminations and the itest injector at the corner

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vcm vcm 0 0.5
vpd pd 0 0
vpdb pdb 0 {vdd}
vhold hold 0 0
von0 off 0 0
von1 on 0 {vdd}

* INPUT SWITCHES CLOSED
* 10 uA through each switch into C1 held at 0.5 V
xnormal iinp iinn c1p c1n it0 off on hold vcm pd pdb vdd 0 inswitch
iinp 0 iinp 10u
iinn 0 iinn 10u
vc1p c1p 0 0.5
vc1n c1n 0 0.5
vit0 it0 0 0

* TEST MODE, INJECTOR
* C1 held at 0.5 V, the injector's share of a 25% tester current
xinject tip tin tc1p tc1n itest on off hold vcm pd pdb vdd 0 inswitch
iitest 0 itest 4.925u
vtc1p tc1p 0 0.5
vtc1n tc1n 0 0.5
vtip tip 0 0.5
vtin tin 0 0.5

* TEST MODE, TERMINATION
* 1 uA into one C1 node and out of the other, no tester current
xterm uip uin uc1p uc1n uit on off hold vcm pd pdb vdd 0 inswitch
iuc1p 0 uc1p 1u
iuc1n uc1n 0 1u
vuit uit 0 0
vuip uip 0 0.5
vuin uin 0 0.5

.control
op
print v(iinp) v(iinn) i(vtc1p) i(vtc1n) v(uc1p) v(uc1n)
let ron = (v(iinp) - 0.5 + v(iinn) - 0.5)/20u
let kinj = (i(vtc1p) - i(vtc1n))/4.925u
let rtest = (v(uc1p) - v(uc1n))/2u
echo "ron = $&ron"
echo "kinj = $&kinj"
echo "rtest = $&rtest"
.endc
.end
