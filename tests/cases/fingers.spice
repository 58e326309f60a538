* pair, extracted by Magic
.subckt pair inp inn outp outn tail vdd vss
X0 outp inp tail vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.2p ps=8.68u w=5u l=2u pre_layout=0
X1 tail inp outp vss sg13_lv_nmos ad=1.2p pd=8.68u as=1.7p ps=10.68u w=5u l=2u pre_layout=0
X2 outp inp tail vss sg13_lv_nmos ad=1.7p pd=10.68u
+ as=1.2p ps=8.68u w=5u l=2u pre_layout=0
X3 outn inn tail vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.2p ps=8.68u w=5u l=2u pre_layout=0
X4 outn inn tail vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.2p ps=8.68u w=5u l=1u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=71.19p ps=0.538m w=2u l=4u pre_layout=0
X6 outp vdd outp vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X7 vss vss vss rppd l=0.1571m w=0.5u
X8 outp outn vss rppd l=7.7u w=1u
X9 outp outn vss rppd l=7.7u w=1u
X10 outp vss cap_cmim l=10u w=10u
C0 outp outn 1.5e-15
C1 outp vss 2.5e-16
X11 outp inp tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X12 outn vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.9p ps=2.68u w=1u l=1u pre_layout=0
X13 outn vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=1.2p ps=2.68u w=1u l=1u pre_layout=0
Rfloat0 net_1 0 1e15
.ends pair
