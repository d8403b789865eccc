* environment.sp  S-parameters with supply, ground and decap inductance
.include circuits/coils.spice
.include circuits/input_network.spice
.include circuits/lna.spice
.include circuits/protection.spice
.include benches/fixture.spice
.param gain_select={vdd} mid_on=0

* The operating point starts with gmin stepping. The plain Newton start
* failed in low gain at ff_hot with the supply inductor, and every fallback
* after it failed as well.
.option noopiter

* ============================================================================
* Supply and grounds of the IP
* ============================================================================
vdd     vdd_source 0       {vdd}
rsupply vdd_source vdd_feed 0.5
lsupply vdd_feed   vdd     1n
lground vss   0            {l_ground}
lvssio  vssio 0            {l_vssio}

* ============================================================================
* Bias and pins, on the bench ground
* ============================================================================
xiref   iref               bench_iref
ven     en_drive   0       {vdd}
ren     en_drive   en      1k
vgsel   gsel_drive 0       {gain_select}
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       {mid_on * vdd}
rgmid   gmid_drive gmid    1k

* ============================================================================
* Ports and device
* ============================================================================
vport1  port1 0            dc 0 ac 1 portnum 1 z0 50
vport2  rfout 0            dc 0 ac 1 portnum 2 z0 50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd vss vssio iref en gsel gmid  lna

* ============================================================================
* Sweeps
* ============================================================================
* The decade sweep may stop a hair short of 100 GHz, so a short sweep adds
* the end.
.control
let Rbase = 50
sp dec 100 100e6 100e9
wrs2p wide_hg.s2p
sp lin 3 99.8e9 100e9
wrs2p top_hg.s2p
sp lin 52 7.1e9 8.42e9
wrs2p band_hg.s2p
sp lin 5 7.6e9 7.8e9
wrs2p spot_hg.s2p

alterparam mid_on=1
reset
sp dec 100 100e6 100e9
wrs2p wide_mg.s2p
sp lin 3 99.8e9 100e9
wrs2p top_mg.s2p
sp lin 52 7.1e9 8.42e9
wrs2p band_mg.s2p
sp lin 5 7.6e9 7.8e9
wrs2p spot_mg.s2p

alterparam gain_select=0
alterparam mid_on=0
reset
sp dec 100 100e6 100e9
wrs2p wide_lg.s2p
sp lin 3 99.8e9 100e9
wrs2p top_lg.s2p
sp lin 52 7.1e9 8.42e9
wrs2p band_lg.s2p
sp lin 5 7.6e9 7.8e9
wrs2p spot_lg.s2p
.endc
.end
