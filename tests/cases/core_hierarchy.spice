* core with its devices one level down, Q2's collector on a port named out
.subckt pair base emit out cb q3b vss
xq1a casc base emit vss npn13G2 Nx=10
xq2a out  cb   casc vss npn13G2 Nx=10
xq2b out  cb   casc vss npn13G2 Nx=10
xq3a vq3  q3b  casc vss npn13G2 Nx=10
.ends pair
.subckt lna_core base emit coll vdd vss iref en gsel gmid
xpair base emit coll cb q3b vss pair
xq1z coll base emit vss npn13G2 Nx=10
.ends lna_core
