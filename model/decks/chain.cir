* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
iiref 0 iref 10u
vref0 vref0 0 1.0
rvref vref0 vref 100
vpd pd 0 0
vpdb pdb 0 {vdd}

* LEG REFERENCE
* The moddac legs take vref from their own source, so that an AC run can drive
* the legs without moving the bias cell.
vrefl0 vrefl0 0 dc 1.0 ac 0
rvrefl vrefl0 vrefl 100

* NORTON MIXER: 20 kOhm a side to 0.5 V
vmix mix 0 0.5
rmixp c1p mix 20k
rmixn c1n mix 20k

* INPUT: 1 A into c1p and out of c1n
iin c1n c1p dc 0 ac 1

* BIT HELD AT ONE, HOLD RELEASED
* The static bit leaves 5 uA a side on C1, which the bench cancels so that
* ota1 stays near its operating point.
vbit bit 0 {vdd}
vbitb bitb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}
idcp 0 c1p 5u
idcn c1n 0 5u

* CORE, BIAS AND ODAC
xbias iref vref vcm vcm65 ib1 ibi1 ibi2 ibd pd pdb vdd 0 bias
xcore c1p c1n op on op on vcm ib1 pd pdb vdd 0 core
xdac bit bitb hold holdb c1n c1p ibd pd pdb vdd 0 odac
xwop op 0 cparasitic c=15f
xwon on 0 cparasitic c=15f
xwvcm vcm 0 cparasitic c=20f

* INTEGRATORS
* Zero-volt probes sit in series with each integrator input and each leg.
* The core inverts, so its outputs cross over into int1, as in the loop.
vpi1p on i1p 0
vpi1n op i1n 0
xint1 i1p i1n vg1p vg1n x1p x1n x1p x1n vcm ibi1 hold holdb pd pdb vdd 0 int1
vpi2p x1p i2p 0
vpi2n x1n i2n 0
xint2 i2p i2n vg2p vg2n x2p x2n x2p x2n vcm65 ibi2 hold holdb pd pdb vdd 0 int2

* LEGS
xmoddac bit bitb vrefl l1p l1n l2p l2n cn cp pd pdb vdd 0 moddac
vpl1p l1p vg1n 0
vpl1n l1n vg1p 0
vpl2p l2p vg2p 0
vpl2n l2n vg2n 0

* DIRECT PATH AND COMPARATOR, IN PRECHARGE
xrsp x2p cp 0 rppd w=0.5u l=17.47u
xrsn x2n cn 0 rppd w=0.5u l=17.47u
vclkc clkc 0 0
xcomp cp cn clkc holdb q qb vdd 0 comp

* MODULATOR WIRE LOADS
xw1 x1p 0 cparasitic c=8f
xw2 x1n 0 cparasitic c=8f
xw3 x2p 0 cparasitic c=5f
xw4 x2n 0 cparasitic c=5f
xw5 cp 0 cparasitic c=3f
xw6 cn 0 cparasitic c=3f

* INTEGRATOR OPERATING POINT
* Chokes of 1 MH across Ci1 and Cz close each integrator at DC and are open in
* the band. int1's choke has 1 MOhm in series. The sources take the static
* current of the legs and input resistors, which the balance deck reads, so that
* the integrators rest near their balanced outputs with one operating point.
idg1p 0 vg1p {idg1p}
idg1n 0 vg1n {idg1n}
idg2p 0 vg2p {idg2p}
idg2n 0 vg2n {idg2n}
lk1p x1p k1p 1meg
lk1n x1n k1n 1meg
rk1p k1p vg1p 1meg
rk1n k1n vg1n 1meg
lk2p x2p vg2p 1meg
lk2n x2n vg2n 1meg

* INPUT-STAGE FORCING
* Open at 1 TOhm for the operating point and the AC runs. For the sweeps each
* OTA's first-stage outputs are held at their operating point and its virtual
* grounds are driven apart, so the current into the holding sources is the
* input stage's drive, with the output stage and CMFB left where they were.
vfd1p fd1p 0 0.5
vfd1n fd1n 0 0.5
rfd1p fd1p xint1.xota.d1p 1e12
rfd1n fd1n xint1.xota.d1n 1e12
vfg1 fg1p fg1n 0
rfg1p fg1p vg1p 1e12
rfg1n fg1n vg1n 1e12
vfd2p fd2p 0 0.5
vfd2n fd2n 0 0.5
rfd2p fd2p xint2.xota.d1p 1e12
rfd2n fd2n xint2.xota.d1n 1e12
vfg2 fg2p fg2n 0
rfg2p fg2p vg2p 1e12
rfg2n fg2n vg2n 1e12

* The rppd models' near-zero currents need more than 100 iterations in gmin
* stepping, as in the pm_int testbench.
.option itl1=1000
