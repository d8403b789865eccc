* twotone.sp  short two-tone run in both gain modes for the model fit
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
* Two tones of -25 dBm available each, 350 MHz apart, in each gain mode
* ============================================================================
* The products fall at 7.35 and 8.4 GHz. The base bias still moves under
* the tones in the 3 to 11 ns record, so the post fits each tone and product
* with an amplitude that drifts rather than reading FFT bins.
vtone1  tone1 0            sin(0 35.57m 7.7e9)
vtone2  tone  tone1        sin(0 35.57m 8.05e9)
rtone   tone  port1        50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
rload   rfout 0            50

.save v(rfout) v(vdd)
.options reltol=1e-6 vntol=1e-10 abstol=1e-14
.tran 4p 11n 0 4p

.control
set wr_singlescale
set wr_vecnames
run
wrdata twotone_hg.dat v(rfout)
let level = v(vdd)[0]
set supply = $&level
alter vgmid dc=$supply
run
wrdata twotone_mg.dat v(rfout)
alter vgmid dc=0
alter vgsel dc=0
run
wrdata twotone_lg.dat v(rfout)
.endc
.end
