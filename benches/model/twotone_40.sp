* twotone_40.sp  two tones 40 MHz apart in both gain modes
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
* Two tones of -30 dBm available each, 40 MHz apart
* ============================================================================
* 20 ns let the base node settle, then 50 ns hold two periods of the
* spacing, on which both tones complete whole cycles.
vtone1  tone1 0            sin(0 20m 7.7e9)
vtone2  tone  tone1        sin(0 20m 7.74e9)
rtone   tone  port1        50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
rload   rfout 0            50

.save v(rfout)
.options reltol=1e-6 vntol=1e-10 abstol=1e-14
.tran 4p 70n 0 4p

.control
set wr_singlescale
set wr_vecnames
run
wrdata twotone_40_hg.dat v(rfout)
alter vgsel dc=0
run
wrdata twotone_40_lg.dat v(rfout)
.endc
.end
