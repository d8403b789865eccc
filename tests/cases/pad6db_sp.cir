* pad6db_sp.cir  6 dB matched 50 ohm pi pad by .sp
* wrs2p needs a vector Rbase for the reference resistance, and .sp makes none.
v1 in 0 dc 0 ac 1 portnum 1 z0 50
rp1 in 0 150.476
rser in out 37.3519
rp2 out 0 150.476
v2 out 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 27 7e9 8.5e9
let Rbase = 50
wrs2p pad6db.s2p
unlet Rbase
.endc
.end
