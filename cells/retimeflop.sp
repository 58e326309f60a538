.subckt retimeflop q qb d clk clkb clear clearb vdd vss

* The master follows d while clk is high and the slave while clk is low, so q
* takes d on the falling clk edge. clkb comes one inverter after clk, and both
* gates of a latch conduct for that moment. d is the comparator's latch, which
* is steady for hundreds of picoseconds round each edge.

* MASTER
XTMN masterin clk d vss sg13_lv_nmos w=0.3u l=0.13u
XTMP masterin clkb d vdd sg13_lv_pmos w=0.3u l=0.13u
XMN1 master masterin mastern vss sg13_lv_nmos w=0.3u l=0.13u     ; nand with clearb
XMN2 mastern clearb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP1 master masterin vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP2 master clearb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XFMN masterfb master vss vss sg13_lv_nmos w=0.15u l=0.13u
XFMP masterfb master vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKMN masterin clkb masterfb vss sg13_lv_nmos w=0.15u l=0.13u
XKMP masterin clk masterfb vdd sg13_lv_pmos w=0.15u l=0.13u

* SLAVE
XTSN slavein clkb master vss sg13_lv_nmos w=0.3u l=0.13u
XTSP slavein clk master vdd sg13_lv_pmos w=0.3u l=0.13u
XSN1 slave slavein vss vss sg13_lv_nmos w=0.3u l=0.13u           ; nor with clear
XSN2 slave clear vss vss sg13_lv_nmos w=0.3u l=0.13u
XSP1 slavep clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u            ; two in series
XSP2 slave slavein slavep vdd sg13_lv_pmos w=0.6u l=0.13u
XFSN slavefb slave vss vss sg13_lv_nmos w=0.15u l=0.13u
XFSP slavefb slave vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKSN slavein clk slavefb vss sg13_lv_nmos w=0.15u l=0.13u
XKSP slavein clkb slavefb vdd sg13_lv_pmos w=0.15u l=0.13u

* OUTPUTS
* As strong as the kit flop's, because q and qb drive the bit lines.
XQBN qb slave vss vss sg13_lv_nmos w=0.74u l=0.13u
XQBP qb slave vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XQN q qb vss vss sg13_lv_nmos w=0.74u l=0.13u
XQP q qb vdd vdd sg13_lv_pmos w=1.12u l=0.13u

.ends retimeflop
