* wake.sp  cold high-gain wake with a tone for the model fit
.include circuits/coils.spice
.include circuits/input_network.spice
.include benches/fixture.spice

* Supply up with Cdec empty and enable at 20 ns, as the first wake of the
* burst bench, which is its slowest. Its window of 320 ns is the burst's too.
vdd     vdd   0            pwl(0 0 5n {vdd})
xiref   iref               bench_iref
ven     en_drive   0       pwl(0 0 20n 0 20.1n {vdd})
ren     en_drive   en      1k
vgsel   gsel_drive 0       {vdd}
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       0
rgmid   gmid_drive gmid    1k

* -40 dBm available at 7.7 GHz
vtone   tone  0            sin(0 6.325m 7.7e9)
rtone   tone  port1        50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
rload   rfout 0            50

.save v(rfout)
* Only the wake time is used. At reltol 1e-3 it reads within 0.13 ns of 1e-4
* at tt and ss_cold in a third of the time, while the tone reads 0.9 dB low.
.options reltol=1e-3
.tran 10p 340n 0 10p

.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.dat v(rfout)
.endc
.end
