noise of the core with odac, bias and both integrators, device by device, referred to the differential input current
.include $ROOT/levels/integrators.sp

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
iiref 0 iref 10u
vref0 vref0 0 1.0
rvref vref0 vref 100
vpd pd 0 0
vpdb pdb 0 {vdd}

* NORTON MIXER: 20 kOhm a side to 0.5 V
vmix mix 0 0.5
rmixp c1p mix 20k
rmixn c1n mix 20k

* INPUT: iinp - iinn = 2 x iin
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

* CELLS
xbias iref vref vcm vcm65 ib1 ibi1 ibi2 ibd pd pdb vdd 0 bias
xcore c1p c1n op on op on vcm ib1 pd pdb vdd 0 core
xdac bit bitb hold holdb c1n c1p ibd pd pdb vdd 0 odac

* INTEGRATORS WITH THEIR LEGS, COMPARATOR LOAD
* The core inverts, so its outputs cross over into int1, as in the loop.
xint1 on op vg1p vg1n x1p x1n x1p x1n vcm ibi1 hold holdb pd pdb vdd 0 int1
xint2 x1p x1n vg2p vg2n x2p x2n x2p x2n vcm65 ibi2 hold holdb pd pdb vdd 0 int2
xmoddac bit bitb vref vg1n vg1p vg2p vg2n cn cp pd pdb vdd 0 moddac
xrsp x2p cp 0 rppd w=0.5u l=17.47u
xrsn x2n cn 0 rppd w=0.5u l=17.47u
ccp cp 0 20f
ccn cn 0 20f

* INTEGRATOR OPERATING POINT
* Chokes of 1 MH across Ci1 and Cz close each integrator at DC and are open in
* the band (250 Hz against 10 kHz). int1's choke has 1 MOhm in series, because
* int1 tied straight to its own input settled with the pair off and both
* outputs near vss. The static bit drives about 5 uA a side through Rdac1 and
* 2.5 uA through Rdac2. The control block trims int1's sources until its
* chokes carry no current, so int1 rests balanced at every corner.
idg1p 0 vg1p 5u
idg1n 0 vg1n -5u
idg2p 0 vg2p 2.5u
idg2n 0 vg2n -2.5u
lk1p x1p k1p 1meg
lk1n x1n k1n 1meg
rk1p k1p vg1p 1meg noisy=0
rk1n k1n vg1n 1meg noisy=0
lk2p x2p vg2p 1meg
lk2n x2n vg2n 1meg

* KLU breaks .noise in this ngspice.
.option sparse

.control
* INT1 TRIM
let pass = 0
while pass < 3
  op
  let trimp = @idg1p[dc] + (v(k1p) - v(vg1p))/1meg
  let trimn = @idg1n[dc] + (v(k1n) - v(vg1n))/1meg
  alter @idg1p[dc] = trimp
  alter @idg1n[dc] = trimn
  let pass = pass + 1
end
op
print @idg1p[dc] @idg1n[dc]
print v(op) v(on) v(c1p) v(c1n) v(x1p) v(x1n) v(x2p) v(x2n)

* An estimate: .noise sees the loop open with the bit held, and no clocked noise.
* Taken at int2's output, so the integrators' own noise is divided by the gain ahead of it.
* The last argument keeps each device's own spectrum in the noise plot.
noise v(x2p,x2n) iin dec 40 10k 1meg 1
* The trim's operating points take plot numbers, so the spectrum is found by place.
setplot previous
let f = frequency
let s = (2*inoise_spectrum)^2
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let area = mean(0.5*(s[1,n-1] + s[0,n-2])*df)*(n-1)
let noise_na = sqrt(area)*1e9
echo "noise_na = $&noise_na"
set filetype=binary
write noise_spectra.raw
.endc
.end
