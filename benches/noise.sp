noise of the core with odac and bias, referred to the differential input current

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

* INT1 INPUT LEGS AS LOAD, SILENT
vleg leg 0 0.5
rlp op leg 100k noisy=0
rln on leg 100k noisy=0
clp op 0 30f
cln on 0 30f

* KLU breaks .noise in this ngspice.
.option sparse

.control
op
print v(op) v(on) v(c1p) v(c1n)
* An estimate: .noise sees the loop open with the bit held, and no clocked noise.
noise v(op,on) iin dec 40 10k 1meg
setplot noise1
let f = frequency
let s = (2*inoise_spectrum)^2
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let area = mean(0.5*(s[1,n-1] + s[0,n-2])*df)*(n-1)
let noise_na = sqrt(area)*1e9
echo "noise_na = $&noise_na"
.endc
.end
