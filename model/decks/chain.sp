block parameters of the core and the modulator, bit static, from AC runs and DC sweeps of the integrators' input stages
.include $ROOT/levels/integrators.sp
.param idg1p=IDG1P idg1n=IDG1N idg2p=IDG2P idg2n=IDG2N
.include $ROOT/model/decks/chain.cir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let int1_cm = (v(x1p) + v(x1n))/2
let int2_cm = (v(x2p) + v(x2n))/2
let int1_out = v(x1p) - v(x1n)
let int2_out = v(x2p) - v(x2n)
let v2_out = v(op) - v(on)
echo "v2_dc = $&v2_out"
echo "x1_dc = $&int1_out"
echo "x2_dc = $&int2_out"
echo "x1_cm = $&int1_cm"
echo "x2_cm = $&int2_cm"
let held = v(xint1.xota.d1p)
set d1p_int1 = $&held
let held = v(xint1.xota.d1n)
set d1n_int1 = $&held
let held = v(xint2.xota.d1p)
set d1p_int2 = $&held
let held = v(xint2.xota.d1n)
set d1n_int2 = $&held
let vg_int1 = v(vg1p) - v(vg1n)
let vg_int2 = v(vg2p) - v(vg2n)
let bound = vg_int1 - 0.3
set low1 = $&bound
let bound = vg_int1 + 0.3
set high1 = $&bound
let bound = vg_int2 - 0.3
set low2 = $&bound
let bound = vg_int2 + 0.3
set high2 = $&bound
set vg1 = $&vg_int1
set vg2 = $&vg_int2

* INPUT CURRENT AT C1
ac dec 20 100 1g
wrdata input.txt v(c1p) v(c1n) v(xcore.vgp) v(xcore.vgn) v(op) v(on) v(i1p) v(i1n) v(vg1p) v(vg1n) v(x1p) v(x1n) i(vpi1p) i(vpi1n) i(vpl1p) i(vpl1n) v(i2p) v(i2n) v(vg2p) v(vg2n) v(x2p) v(x2n) i(vpi2p) i(vpi2n) i(vpl2p) i(vpl2n) v(cp) v(cn) v(xmoddac.a3p) v(xmoddac.a3n)

* LEG DRIVE
* With the bit at one the p legs pass vrefl. Below 100 kHz the drive also comes
* round through both integrators and leg 3, so only ratios across single
* elements are taken from this run.
alter @iin[acmag] = 0
alter @vrefl0[acmag] = 1
ac dec 20 100 1g
wrdata legs.txt v(xmoddac.a1p) v(vg1n) i(vpl1p) v(xmoddac.a2p) v(vg2p) i(vpl2p) v(xmoddac.a3p) v(cn) v(x2n)

* INPUT STAGES
alter @vfd1p[dc] = $d1p_int1
alter @vfd1n[dc] = $d1n_int1
alter @vfd2p[dc] = $d1p_int2
alter @vfd2n[dc] = $d1n_int2
alter @vfg1[dc] = $vg1
alter @vfg2[dc] = $vg2
alter rfd1p = 1
alter rfd1n = 1
alter rfg1p = 1
alter rfg1n = 1
alter rfd2p = 1
alter rfd2n = 1
alter rfg2p = 1
alter rfg2n = 1
dc vfg1 $low1 $high1 5m
wrdata stage1.txt v(vg1p) v(vg1n) i(vfd1p) i(vfd1n)
dc vfg2 $low2 $high2 5m
wrdata stage2.txt v(vg2p) v(vg2n) i(vfd2p) i(vfd2n)
.endc
.end
