.subckt clkgen clk pd q qb pdb hold holdb clkc bit bitb bs vdd vss

* CLOCK GATE
* The first gate is a NAND with pdb, so a running bench clock draws nothing in
* power-down.
XIPD pdb pd vdd vss sg13g2_inv_2                  ; pdb to every block
XGC clkn clk pdb vdd vss sg13g2_nand2_1
XIC clkr clkn vdd vss sg13g2_inv_1

* START-UP HOLD COUNTER
* Ripple counter on the falling clk edge (rising cclk). The 32nd edge sets
* done, so every change of hold comes while clk is low. done also stops cclk.
XGK cclk clkr done vdd vss sg13g2_nor2_1

* COUNTING STAGES
* The stages are dynamic, so clear is pd or done. Once done has stopped cclk
* the stages would float for the whole conversion, and a node drifting to
* mid-rail would draw crowbar current. All five are back at zero when done
* rises, so that clear moves no node.
XCLR clear pdb holdi vdd vss sg13g2_nand2_1
XF0 c0 b0 cclk clear vdd vss counterflop
XF1 c1 b1 c0 clear vdd vss counterflop
XF2 c2 b2 c1 clear vdd vss counterflop
XF3 c3 b3 c2 clear vdd vss counterflop
XF4 c4 b4 c3 clear vdd vss counterflop

* DONE STAGE
* Two static latches that only pd clears. armed is set while c4 is low (counts
* 16 to 31). done is set while armed when b4 falls, which happens only as c4
* rises at the 32nd edge. No later edge and no clear by done can reset it.
XAS armed c4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u                ; minimum, arming has 125 ns
XAC armed pd vss vss sg13_lv_nmos w=0.15u l=0.13u                ; minimum, against the long XAKP
XAIN armedb armed vss vss sg13_lv_nmos w=0.15u l=0.13u           ; minimum, no timing
XAIP armedb armed vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XAKN armed armedb vss vss sg13_lv_nmos w=0.15u l=2u              ; long keeper, weaker than XAS
XAKP armed armedb vdd vdd sg13_lv_pmos w=0.15u l=0.5u            ; long keeper, weaker than XAC

XDS1 setp armedb vdd vdd sg13_lv_pmos w=0.6u l=0.13u             ; wide, overrides XDKN quickly for the hold lead
XDS2 done b4 setp vdd sg13_lv_pmos w=0.6u l=0.13u
XDC done pd vss vss sg13_lv_nmos w=0.3u l=0.13u                  ; twice minimum, overrides the set path until armed clears
XDIN holdi done vss vss sg13_lv_nmos w=0.5u l=0.13u              ; wide, holdi falls into XBH, XGCC and XCLR
XDIP holdi done vdd vdd sg13_lv_pmos w=0.45u l=0.13u             ; wide, hold rises within 1 ns of pd at ss_cold
XDKN done holdi vss vss sg13_lv_nmos w=0.15u l=2u                ; long keeper, weaker than the set path
XDKP done holdi vdd vdd sg13_lv_pmos w=0.15u l=0.5u              ; long keeper, weaker than XDC

XBH hold holdi vdd vss sg13g2_buf_2
XBHB holdb done vdd vss sg13g2_buf_2

* COMPARATOR CLOCK
* holdi only moves while clk is low (clkn high), so the gate passes no runt pulse.
XGCC clkc clkn holdi vdd vss sg13g2_nor2_2                ; drives comp directly, no buffer delay

* BIT DRIVERS
* The comparator's flop is cleared while holdb is low, in power-down too, so
* bit = 0 and bitb = 1 there. The moddac legs then pull against each other and
* draw nothing from the parked virtual grounds.
XDB bit qb vdd vss sg13g2_inv_2
XDBB bitb q vdd vss sg13g2_inv_2

* PAD BUFFER
* qb carries a dummy input to match the load that the pad buffer puts on q.
XBS1 bsi q vdd vss sg13g2_buf_1
XBS2 bs bsi vdd vss sg13g2_buf_4
XBSD bsdummy qb vdd vss sg13g2_buf_1

* wire load of the nets that leave the block
XC1 clkc vss cparasitic c=5f
XC2 bit vss cparasitic c=5f
XC3 bitb vss cparasitic c=5f
XC4 hold vss cparasitic c=5f
XC5 holdb vss cparasitic c=5f
XC6 pdb vss cparasitic c=5f

.ends clkgen
