* ----------------------------------------------------------------------------
* sparam.inc  S-parameter sweep shared by both gain modes
* ----------------------------------------------------------------------------
.include circuits/coils.spice
.include circuits/input_network.spice
.include circuits/lna.spice
.include circuits/protection.spice
.include benches/fixture.spice

* ============================================================================
* Supply, bias and pins
* ============================================================================
vdd     vdd   0            {vdd}
xiref   iref               bench_iref
ven     en_drive   0       {vdd}
ren     en_drive   en      1k
vgsel   gsel_drive 0       {gain_select}
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       {mid_select}
rgmid   gmid_drive gmid    1k

* ============================================================================
* Ports and device
* ============================================================================
vport1  port1 0            dc 0 ac 1 portnum 1 z0 50
vport2  rfout 0            dc 0 ac 1 portnum 2 z0 50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna

* ============================================================================
* Sweeps
* ============================================================================
* The decade sweep does not land on 30 GHz, so a short sweep adds the end.
.control
let Rbase = 50
sp dec 40 100e6 30e9
wrs2p wide.s2p
sp lin 3 29.9e9 30e9
wrs2p top.s2p
sp lin 52 7.1e9 8.42e9
wrs2p band.s2p
.endc
