.subckt comp inp inn clkc rstb q qb vdd vss

* STRONGARM
* Input pair l=0.2u: this kit's NMOS threshold falls as L grows, and the pair must
* still conduct at 0.65 V input common mode at ss, 1.08 V, -20 C.
XMT tail clkc vss vss sg13_lv_nmos w=2u l=0.13u ng=2          ; tail switch
XM1 xp inp tail vss sg13_lv_nmos w=2u l=0.2u ng=2             ; input pair
XM2 xn inn tail vss sg13_lv_nmos w=2u l=0.2u ng=2
XM3 outn outp xp vss sg13_lv_nmos w=1u l=0.13u                ; NMOS cross pair
XM4 outp outn xn vss sg13_lv_nmos w=1u l=0.13u
XM5 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u               ; PMOS cross pair
XM6 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u

* precharge while clkc is low
XM7 outn clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM8 outp clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM9 xp clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM10 xn clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* SR LATCH
* The StrongARM outputs drive equal inverters, whose input load does not depend
* on the latch state. A NAND latch on the outputs directly loaded them unequally
* with the stored bit and gave more than 1 mV of hysteresis. outn falls when
* inp > inn, which sets latq.
XB1 setl outn vdd vss sg13g2_inv_1
XB2 resetl outp vdd vss sg13g2_inv_1
* rst clears the latch too. Left alone in power-down it can rest at mid-rail,
* where both NORs conduct.
XI2 rst rstb vdd vss sg13g2_inv_1
XL1 latq resetl latqb rst vdd vss sg13g2_nor3_1
XL2 latqb setl latq vss vdd vss sg13g2_nor3_1             ; third input tied low, for equal loads

* RETIMING FLOP
* The flop samples on the falling clkc edge, when the StrongARM is back in
* precharge and the latch holds, so its input is steady by half a period.
* Our own flop has 24 MOS against the kit flop's 34, and every loop run pays for
* each device instance.
XI1 clkcb clkc vdd vss sg13g2_inv_1
XF1 q qb latq clkc clkcb rst rstb vdd vss retimeflop

* wire load
XC1 outp vss cparasitic c=0.5f
XC2 outn vss cparasitic c=0.5f
XC3 latq vss cparasitic c=1f

.ends comp
