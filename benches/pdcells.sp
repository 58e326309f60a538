power-down current of each cell with the references off
.param tclk=7.8125n

* SUPPLIES: one a cell, so each current reads alone
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vota1 vdd_ota1 0 {vdd}
vcore vdd_core 0 {vdd}
vint vdd_int 0 {vdd}
vodac vdd_odac 0 {vdd}
vmoddac vdd_moddac 0 {vdd}
vcomp vdd_comp 0 {vdd}
vclkgen vdd_clkgen 0 {vdd}
vinswitch vdd_inswitch 0 {vdd}

* CONTROLS IN POWER-DOWN, CLOCK RUNNING
vclk0 clk0 0 pulse(0 {vdd} {tclk/2} 60p 60p {tclk/2-60p} {tclk})
xclkdrv clk clk0 vdd 0 sg13g2_buf_2
vpd pd 0 {vdd}
vpdb pdb 0 0
vhold hold 0 {vdd}
vholdb holdb 0 0
vtest test 0 0
vtestb testb 0 {vdd}
vref vref 0 0
vmix mix 0 0

* CELLS
xbias iref vref vcm vcm65 ib1 ibi1 ibi2 ibd pd pdb vdd_bias 0 bias
xota1 mix mix o1p o1n o1p o1n vcm ib1 pd pdb vdd_ota1 0 ota1
xcore c1p c1n o2p o2n o2p o2n vcm ib1b pd pdb vdd_core 0 core
xint o3p o3n o4p o4n o4p o4n vcm ibi1 pb4 hold holdb pd pdb vdd_int 0 otaint size=5
xodac q qb hold holdb c1n c1p ibd pd pdb vdd_odac 0 odac
xmoddac q qb vref d1p d1n d2p d2n d3p d3n pd pdb vdd_moddac 0 moddac
xcomp mix mix clkc holdb cq cqb vdd_comp 0 comp
xclkgen clk pd cq cqb pdb2 hold2 holdb2 clkc q qb bs vdd_clkgen 0 clkgen
xsw iinp iinn c1p c1n itest test testb hold vcm pd pdb vdd_inswitch 0 inswitch
cbs bs 0 200f

.control
tran 0.2n 0.6u
* CURRENTS IN nA
let total = 0
foreach cell bias ota1 core int odac moddac comp clkgen inswitch
  meas tran iavg avg i(v$cell) from=0.4u to=0.6u
  let idd = -iavg*1e9
  let total = total + idd
  echo "pd_$cell = $&idd"
end
echo "pd_sum_na = $&total"

.endc
.end
