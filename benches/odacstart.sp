outer DAC and bias start-up from power-down, against the 32-clock hold

* SUPPLY AND REFERENCES
* References are valid throughout, as they must be 5 us before pd falls.
vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
iiref 0 iref 10u
vref0 vref0 0 1.0
rvref vref0 vref 100

* CONTROLS
* pd falls at 100 ns and hold 250 ns later, as clkgen's counter releases it
* after 32 clocks at 128 MHz.
vpd0 pd0 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
xpddrv pd pd0 vddb 0 sg13g2_buf_2
xpdinv pdb pd vddb 0 sg13g2_inv_1
vhold0 hold0 0 pwl(0 {vdd} 350n {vdd} 350.1n 0)
xholddrv hold hold0 vddb 0 sg13g2_buf_2
xholdinv holdb hold vddb 0 sg13g2_inv_1
vbit bit 0 {vdd}
vbitb bitb 0 0

* CELLS WAKING UP
xbias iref vref vcm vcm65 ib1 ibi1 ibi2 ibd pd pdb vdd 0 bias
xdac bit bitb hold holdb op on ibd pd pdb vdd 0 odac
vop op 0 0.5
von on 0 0.5

* SETTLED COPY
* Same cells with pd and hold low from the start give the final currents.
vlow low 0 0
vhi hi 0 {vdd}
iiref2 0 iref2 10u
xbias2 iref2 vref vcm2 vcm652 ib12 ibi12 ibi22 ibd2 low hi vdd 0 bias
xdac2 bit bitb low hi op2 on2 ibd2 low hi vdd 0 odac
vop2 op2 0 0.5
von2 on2 0 0.5

.control
tran 0.2n 1.4u

* differential current a bit carries, and the net current into the C1 nodes
let ifs = i(vop) - i(von)
let icm = i(vop) + i(von)
let ifs2 = i(vop2) - i(von2)
meas tran ifs_final avg ifs2 from=1.2u to=1.4u

* error right after the hold and 1 us after it
meas tran ifs_release avg ifs from=360n to=400n
meas tran ifs_late avg ifs from=1.2u to=1.4u
meas tran icm_release avg icm from=360n to=400n
let ifs_final_ua = ifs_final*1e6
let release_error_pct = 100*abs(ifs_release - ifs_final)/ifs_final
let late_error_pct = 100*abs(ifs_late - ifs_final)/ifs_final
let release_cm_na = abs(icm_release)*1e9
echo "ifs_final_ua = $&ifs_final_ua"
echo "release_error_pct = $&release_error_pct"
echo "late_error_pct = $&late_error_pct"
echo "release_cm_na = $&release_cm_na"
.endc
.end
