* lamband test case: 6 dB matched 50 ohm pi pad, S-parameters by .sp and wrs2p
* (read by tests/test_sparam.py; S21 = -6.000 dB, mu = mu' = 1/|S21|^2 = 3.981)
* wrs2p needs a vector Rbase (the reference resistance); .sp does not make one.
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
