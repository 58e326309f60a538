.subckt counterflop x b clk clear vdd vss

* A true single-phase-clock flop whose output x is fed back as its input, so it
* toggles on every rising clk edge. x is high after a clear and clocks the next
* stage. Nodes a, b and x each float in one clock phase, for at most half a
* period of the stage's clock (62.5 ns in the fifth stage), in which leakage at
* ff_hot moves them by about 20 mV. clear holds b low, and with it every other
* node, whether clk is high or low.
* Devices are minimum size: each node carries only a few gate loads.

* INPUT STAGE
XP1 ap x vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XP2 a clk ap vdd sg13_lv_pmos w=0.15u l=0.13u
XN1 a x vss vss sg13_lv_nmos w=0.15u l=0.13u

* PRECHARGE STAGE
XP3 bp clear vdd vdd sg13_lv_pmos w=0.15u l=0.13u                ; cuts the precharge while clear is high
XP4 b clk bp vdd sg13_lv_pmos w=0.15u l=0.13u
XN2 b a bn vss sg13_lv_nmos w=0.15u l=0.13u
XN3 bn clk vss vss sg13_lv_nmos w=0.15u l=0.13u
XN4 b clear vss vss sg13_lv_nmos w=0.15u l=0.13u

* CLEAR OF THE SERIES NODES
* Every stage's clock is high while clear is high, so ap and bp sit between two
* off PMOS. Without these the power-down operating point failed at ss_cold.
XN7 ap clear vss vss sg13_lv_nmos w=0.15u l=0.13u
XN8 bp clear vss vss sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT STAGE
XP5 x b vdd vdd sg13_lv_pmos w=0.3u l=0.13u                      ; twice minimum, x rises fast as the next stage's clock
XN5 x clk xn vss sg13_lv_nmos w=0.15u l=0.13u
XN6 xn b vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends counterflop
