* gain_step.sp  S21 at 7.7 GHz in mid, high and low gain
.include circuits/coils.spice
.include circuits/input_network.spice
.include circuits/lna.spice
.include circuits/protection.spice
.include benches/fixture.spice

vdd     vdd   0            {vdd}
xiref   iref               bench_iref
ven     en_drive   0       {vdd}
ren     en_drive   en      1k
vgsel   gsel_drive 0       {vdd}
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       {vdd}
rgmid   gmid_drive gmid    1k

vport1  port1 0            dc 0 ac 1 portnum 1 z0 50
vport2  rfout 0            dc 0 ac 1 portnum 2 z0 50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna

.control
let Rbase = 50
sp lin 5 7.6e9 7.8e9
wrs2p mid.s2p
alter vgmid dc=0
sp lin 5 7.6e9 7.8e9
wrs2p high.s2p
alter vgsel dc=0
sp lin 5 7.6e9 7.8e9
wrs2p low.s2p
.endc
.end
