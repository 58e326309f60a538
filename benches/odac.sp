outer DAC full-scale current with the bias cell, outputs held at the C1 common mode

* SUPPLY
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vhi hi 0 {vdd}

* BIT AT ONE
iiref1 0 iref1 10u
vref1 vref1 0 1.0
xbias1 iref1 vref1 vcm1 vcm651 ib11 ibi11 ibi21 ibd1 pd pdb vdd 0 bias
xdac1 hi 0 hold holdb op1 on1 ibd1 pd pdb vdd 0 odac
vop1 op1 0 0.5
von1 on1 0 0.5

* BIT AT ZERO
iiref0 0 iref0 10u
vref0 vref0 0 1.0
xbias0 iref0 vref0 vcm0 vcm650 ib10 ibi10 ibi20 ibd0 pd pdb vdd 0 bias
xdac0 0 hi hold holdb op0 on0 ibd0 pd pdb vdd 0 odac
vop0 op0 0 0.5
von0 on0 0 0.5

.control
op

* currents out of the DAC pins
let sink_p_ua = -i(vop0)*1e6
let sink_n_ua = -i(von1)*1e6
let source_ua = (i(vop1) - i(vop0))*1e6
let ifs_ua = ((i(vop1) - i(von1)) - (i(vop0) - i(von0)))*1e6/2
echo "ifs_ua = $&ifs_ua"
echo "source_ua = $&source_ua"
echo "sink_p_ua = $&sink_p_ua"
echo "sink_n_ua = $&sink_n_ua"
.endc
.end
