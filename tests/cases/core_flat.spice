* flat core as the extraction writes it, with a continued line
.subckt lna_core base emit coll vdd vss iref en gsel gmid
x1 casc base emit vss npn13G2 nx=10
x2 casc base
+ emit vss npn13G2 nx=10
x3 coll cb casc vss npn13G2 nx=10
x4 vq3 q3b casc vss npn13G2 nx=10
x5 cb vss cap_cmim w=22u l=30u
.ends lna_core
