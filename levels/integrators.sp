* INT1
* x1p - x1n = -(v2p - v2n)/(s Rin1 Ci1), with Rin1 = 100 kOhm and Ci1 = 0.4 pF
.subckt int1 v2p v2n vgp vgn x1p x1n fbp fbn vcm ib hold holdb pd pdb vdd vss
* The OTA must follow a DAC step of 10 uA a side into Ci1 with its virtual ground
* inside the pair's linear range (2 n UT), so it runs a 30 uA tail and 35 uA sinks.
XOTA vgn vgp x1p x1n fbp fbn vcm ib pb hold holdb pd pdb vdd vss otaint size=5 tail=12 pair=2 load=4 cmfb=2 sink=14
+ sense=0.5 senseres=0.25                                          ; 100 kOhm sense, 74 fF feed-forward

* input resistors
XRIP1 v2p rip1 vss rppd w=0.5u l=48.96u                 ; 4 x 25 kOhm
XRIP2 rip1 rip2 vss rppd w=0.5u l=48.96u
XRIP3 rip2 rip3 vss rppd w=0.5u l=48.96u
XRIP4 rip3 vgp vss rppd w=0.5u l=48.96u
XRIN1 v2n rin1 vss rppd w=0.5u l=48.96u
XRIN2 rin1 rin2 vss rppd w=0.5u l=48.96u
XRIN3 rin2 rin3 vss rppd w=0.5u l=48.96u
XRIN4 rin3 vgn vss rppd w=0.5u l=48.96u

* integrating capacitors
XCIP vgp fbp cap_cmim w=16.3u l=16.3u                   ; 0.40 pF
XCIN vgn fbn cap_cmim w=16.3u l=16.3u
XCBP fbp vss cparasitic c=8f
XCBN fbn vss cparasitic c=8f

* virtual-ground hold capacitor
* 200 fF across the virtual grounds take the first part of each DAC step while the
* OTA turns, and halve the overshoot of the virtual ground. Two halves face opposite
* ways, so each side carries one bottom plate.
XCVP vgp vgn cap_cmim w=8.15u l=8.15u                   ; 100 fF
XCVN vgn vgp cap_cmim w=8.15u l=8.15u
XCVBP vgn vss cparasitic c=2f
XCVBN vgp vss cparasitic c=2f

* reset on hold
* The reset is differential, so the input common mode stays with the input
* resistors and the output common mode with the CMFB. A short across each
* capacitor with a park on the CMFB reference drew the output stage's
* imbalance from the divider tap.
XSDN vgp hold vgn vss sg13_lv_nmos w=2u l=0.13u                ; a few kOhm is ample for a 250 ns hold
XSDP vgp holdb vgn vdd sg13_lv_pmos w=2u l=0.13u
XSON fbp hold fbn vss sg13_lv_nmos w=2u l=0.13u
XSOP fbp holdb fbn vdd sg13_lv_pmos w=2u l=0.13u
* start kick
* The OTA's load gate line pb carries 40 load units, and its 4 uA leg took 150 ns
* to pull it down at ss_cold. The kick takes it most of the way as pd falls.
* Without it the outputs ran high until pb came down, and at ff_hot fell through
* vcm on the way back. int2's line has 6 load units and needs no kick.
XKI kick pdb vdd vss sg13g2_inv_1                       ; smallest kit inverter, it drives one capacitor
XCK pb kick cap_cmim w=17.7u l=17.7u                    ; 0.48 pF, 12 fF a load unit
XCKB kick vss cparasitic c=48f                          ; its bottom plate
* power-down park
XGNP vgp pd vcm vss sg13_lv_nmos w=1u l=0.13u
XGPP vgp pdb vcm vdd sg13_lv_pmos w=1u l=0.13u
XGNN vgn pd vcm vss sg13_lv_nmos w=1u l=0.13u
XGPN vgn pdb vcm vdd sg13_lv_pmos w=1u l=0.13u

* wire load
XWVP vgp vss cparasitic c=5f
XWVN vgn vss cparasitic c=5f
XWFP fbp vss cparasitic c=5f
XWFN fbn vss cparasitic c=5f
.ends int1

* INT2
* x2p - x2n = -(1/(s R21 Cz))(x1p - x1n), with R21 = 150 kOhm and Cz = 0.6 pF
.subckt int2 x1p x1n vgp vgn x2p x2n fbp fbn vcm65 ib hold holdb pd pdb vdd vss
XOTA vgn vgp x2p x2n fbp fbn vcm65 ib pb hold holdb pd pdb vdd vss otaint size=3 miller=1.4  ; 33 uA, more Miller for the lighter R21 load

* input resistors
* R21 is 150 kOhm. With the integrators' 40 MHz loops, 50 kOhm gave the
* modulator too little phase margin and it limit-cycled.
XRIP1 x1p rip1 vss rppd w=0.5u l=48.96u                 ; 6 x 25 kOhm
XRIP2 rip1 rip2 vss rppd w=0.5u l=48.96u
XRIP3 rip2 rip3 vss rppd w=0.5u l=48.96u
XRIP4 rip3 rip4 vss rppd w=0.5u l=48.96u
XRIP5 rip4 rip5 vss rppd w=0.5u l=48.96u
XRIP6 rip5 vgp vss rppd w=0.5u l=48.96u
XRIN1 x1n rin1 vss rppd w=0.5u l=48.96u
XRIN2 rin1 rin2 vss rppd w=0.5u l=48.96u
XRIN3 rin2 rin3 vss rppd w=0.5u l=48.96u
XRIN4 rin3 rin4 vss rppd w=0.5u l=48.96u
XRIN5 rin4 rin5 vss rppd w=0.5u l=48.96u
XRIN6 rin5 vgn vss rppd w=0.5u l=48.96u

* capacitors
XCZP vgp fbp cap_cmim w=19.95u l=19.95u                  ; 0.60 pF
XCZN vgn fbn cap_cmim w=19.95u l=19.95u
XCBP fbp vss cparasitic c=12f
XCBN fbn vss cparasitic c=12f

* reset on hold
* The reset is differential, so the input common mode stays with the input
* resistors and the output common mode with the CMFB. A short across each
* capacitor with a park on the CMFB reference drew the output stage's
* imbalance from the divider tap.
XSDN vgp hold vgn vss sg13_lv_nmos w=2u l=0.13u                ; a few kOhm is ample for a 250 ns hold
XSDP vgp holdb vgn vdd sg13_lv_pmos w=2u l=0.13u
XSON fbp hold fbn vss sg13_lv_nmos w=2u l=0.13u
XSOP fbp holdb fbn vdd sg13_lv_pmos w=2u l=0.13u
* power-down park
XGNP vgp pd vcm65 vss sg13_lv_nmos w=1u l=0.13u
XGPP vgp pdb vcm65 vdd sg13_lv_pmos w=1u l=0.13u
XGNN vgn pd vcm65 vss sg13_lv_nmos w=1u l=0.13u
XGPN vgn pdb vcm65 vdd sg13_lv_pmos w=1u l=0.13u

* wire load
XWVP vgp vss cparasitic c=5f
XWVN vgn vss cparasitic c=5f
XWFP fbp vss cparasitic c=5f
XWFN fbn vss cparasitic c=5f
.ends int2
