.subckt counterflop q qb clk clkb clear clearb vdd vss

* The clock phases are the previous stage's qb and q, one inverter apart, so
* both transmission gates of a latch conduct for that moment. The path from
* slavein round to masterin passes the nand, the inverter and the nor, which
* keeps the toggle from racing through. In that moment the slave's keeper
* still joins slavein to the old q while the slave gate joins it to master, so
* the keepers are long devices, weaker than the gates and than the master's
* nor, and can no longer pull master over (doc/notes on the counter's done
* stage).

* MASTER
XTMN masterin clkb q vss sg13_lv_nmos w=0.15u l=0.13u            ; takes q while clk is low
XTMP masterin clk q vdd sg13_lv_pmos w=0.15u l=0.13u
XMN1 master masterin vss vss sg13_lv_nmos w=0.15u l=0.13u        ; nor with clear
XMN2 master clear vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP1 masterp clear vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; two in series
XMP2 master masterin masterp vdd sg13_lv_pmos w=0.3u l=0.13u
XFMN masterfb master vss vss sg13_lv_nmos w=0.15u l=0.13u
XFMP masterfb master vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XKMN masterin clk masterfb vss sg13_lv_nmos w=0.15u l=0.5u      ; long, weak keeper
XKMP masterin clkb masterfb vdd sg13_lv_pmos w=0.15u l=0.5u

* SLAVE
XTSN slavein clk master vss sg13_lv_nmos w=0.15u l=0.13u
XTSP slavein clkb master vdd sg13_lv_pmos w=0.15u l=0.13u
XSN1 qb slavein slaven vss sg13_lv_nmos w=0.15u l=0.13u          ; nand with clearb
XSN2 slaven clearb vss vss sg13_lv_nmos w=0.15u l=0.13u
XSP1 qb slavein vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XSP2 qb clearb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XQN q qb vss vss sg13_lv_nmos w=0.15u l=0.13u
XQP q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u                     ; q rises as fast as it falls, for the next stage's clkb
XKSN slavein clkb q vss sg13_lv_nmos w=0.15u l=0.5u              ; long, weak keeper
XKSP slavein clk q vdd sg13_lv_pmos w=0.15u l=0.5u

.ends counterflop
