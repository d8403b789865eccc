* baseband.sp  base node impedance and input device bias for the model fit
.include circuits/coils.spice
.include circuits/input_network.spice
.include benches/fixture.spice

vdd     vdd   0            {vdd}
xiref   iref               bench_iref
ven     en_drive   0       {vdd}
ren     en_drive   en      1k
vgsel   gsel_drive 0       {vdd}
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       0
rgmid   gmid_drive gmid    1k

* ============================================================================
* Application with a 50 ohm source, current into the core's base node
* ============================================================================
rsource port  0            50
xin     port  rfin  0      input_network
xdut    rfin  rfout vdd 0 0 iref en gsel gmid  lna
rload   rfout 0            50
iinject 0     xdut.xcore.base    dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
* probes hg
set supply = $&v(vdd)
ac dec 20 1e6 1e9
let z_real = real(v(xdut.xcore.base))
let z_imag = imag(v(xdut.xcore.base))
let g_real = real(l.xdut.xle.lcoil#branch / v(xdut.xcore.base))
let g_imag = imag(l.xdut.xle.lcoil#branch / v(xdut.xcore.base))
wrdata base_hg.dat z_real z_imag g_real g_imag
alter vgmid dc=$supply
op
* probes mg
alter vgmid dc=0
alter vgsel dc=0
op
* probes lg
.endc
.end
