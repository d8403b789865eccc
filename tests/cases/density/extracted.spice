* lna_core, extracted by Magic
.subckt lna_core base emit coll vdd vss iref en gsel
X1 xcascode_casc base emit vss npn13g2 nx=10
X2 coll cb xcascode_casc vss npn13g2 nx=10
X3 cb vdd vss rppd l=1.6u w=1u b=0
X4 q3b enb vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p
+ ps=2.68u w=1u l=0.13u pre_layout=0
X5 cb vss cap_cmim l=36u w=36u
Cw0 base cb 1.2791e-16
Rfloat0 net_103_81_1 0 1e15
.ends lna_core
