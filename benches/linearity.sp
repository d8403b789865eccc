* linearity.sp  high-gain two-tone intermodulation at 7.7 GHz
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
vgmid   gmid_drive 0       0
rgmid   gmid_drive gmid    1k

* ============================================================================
* Two tones of -30 dBm available each, 10 MHz apart
* ============================================================================
vtone1  tone1 0            sin(0 20m 7.7e9)
vtone2  tone  tone1        sin(0 20m 7.71e9)
rtone   tone  port1        50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
rload   rfout 0            50

* 200 ns are two periods of the tone spacing. Tight tolerances keep the
* Newton error well under the third-order products.
.save v(rfout)
.options reltol=1e-6 vntol=1e-10 abstol=1e-14
.tran 4p 220n 0 4p

.control
set wr_singlescale
set wr_vecnames
run
wrdata tran.dat v(rfout)
.endc
.end
