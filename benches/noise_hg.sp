* noise_hg.sp  high-gain noise figure across the band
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
vgsel   gsel_drive 0       {vdd}
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       0
rgmid   gmid_drive gmid    1k

* ============================================================================
* Source at 290 K, noiseless load
* ============================================================================
* ngspice 45 puts a resistor's thermal noise at its temp plus TNOM (27 C)
* in kelvin, so temp=16.85 gives 317 K. temp=-10.15 gives 290 K at every
* corner, as tests/test_noise.py shows on a resistive pad.
vsource source 0           dc 0 ac 1
rsource source port1       50 temp=-10.15
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
rload   rfout 0            50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vsource lin 27 7.125e9 8.4e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
