int1: int1 at x = 0.75 with its DAC legs switching at 128 MHz, density 0.875
.include $ROOT/levels/integrators.sp

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VSS vss 0 0
VREFCM vcms 0 0.5
RREFCM vcms vcm 100
IBI1 vdd ibi1 2.5u
VPD pd 0 0
VPDB pdb 0 {vdd}
VHOLD hold 0 0
VHOLDB holdb 0 {vdd}

* INPUT, x = 0.75 OF VREF
VV2P v2ps 0 0.875
VV2N v2ns 0 0.125
RV2P v2ps v2p 200
RV2N v2ns v2n 200

* DAC LEGS
* The legs rest at their mean for the operating point, then switch with 50 ps edges.
* Seven ones and one zero repeat every 62.5 ns. The leg at vgn follows the bit, so the loop is negative.
* The legs are rppd like Rin1, so that the pattern balances the input at every corner.
VBIT bit 0 PWL(0 0.875 10n 0.875 10.05n 1 64.6875n 1 64.7375n 0 72.5n 0 72.55n 1 r=10.05n)
VBITB bitb 0 PWL(0 0.125 10n 0.125 10.05n 0 64.6875n 0 64.7375n 1 72.5n 1 72.55n 0 r=10.05n)
XLP1 bitb lp1 vss rppd w=0.5u l=48.96u
XLP2 lp1 lp2 vss rppd w=0.5u l=48.96u
XLP3 lp2 lp3 vss rppd w=0.5u l=48.96u
XLP4 lp3 vg1p vss rppd w=0.5u l=48.96u
XLN1 bit ln1 vss rppd w=0.5u l=48.96u
XLN2 ln1 ln2 vss rppd w=0.5u l=48.96u
XLN3 ln2 ln3 vss rppd w=0.5u l=48.96u
XLN4 ln3 vg1n vss rppd w=0.5u l=48.96u

* INT1 WITH OUTPUT CURRENT SENSE
XINT1 v2p v2n vg1p vg1n a1p a1n b1p b1n vcm ibi1 hold holdb pd pdb vdd vss int1
VIOP a1p b1p 0
VION a1n b1n 0

* Bench leak across each Ci1 gives the open-loop integrator a DC operating point.
RLKP b1p vg1p 10Meg
RLKN b1n vg1n 10Meg

* INT2 INPUT AS LOAD
VVG2 vg2 0 0.5
R21P b1p vg2 150k
R21N b1n vg2 150k

.control
set num_threads=1
save vg1p vg1n b1p b1n viop#branch vion#branch @n.xint1.xota.xm7.nsg13_lv_nmos[ids]
tran 10p 1010n 0 20p
let vgd = v(vg1p) - v(vg1n)
meas tran vgmax max vgd from = 885n to = 1010n
meas tran vgmin min vgd from = 885n to = 1010n
meas tran ipmax max viop#branch from = 885n to = 1010n
meas tran ipmin min viop#branch from = 885n to = 1010n
meas tran inmax max vion#branch from = 885n to = 1010n
meas tran inmin min vion#branch from = 885n to = 1010n
meas tran isink avg @n.xint1.xota.xm7.nsg13_lv_nmos[ids] from = 5n to = 10n
let vgexc = 1000 * max(abs(vgmax), abs(vgmin))
let ipeak = 1e6 * max(max(abs(ipmax), abs(ipmin)), max(abs(inmax), abs(inmin)))
let ihead = 1e6 * isink - ipeak
let isinkua = 1e6 * isink
echo "vg_excursion_mv = $&vgexc"
echo "iout_peak_ua = $&ipeak"
echo "iout_headroom_ua = $&ihead"
echo "iout_bias_ua = $&isinkua"
.endc
.end
