* step.sp  tone switched on at a large level in each gain mode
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
* -16 dBm available in high gain, -13 dBm in mid gain, -10 dBm in low gain
* ============================================================================
* The tone starts at full level. The bias moves under it, so the model's
* base node must follow over the same window, and the fit reads 8 to 12 ns
* against the small-signal S21.
vtone   tone  0            sin(0 0.1002 7.7e9)
rtone   tone  port1        50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
rload   rfout 0            50

.save v(rfout) v(vdd)
.tran 5p 12n 0 5p

.control
set wr_singlescale
set wr_vecnames
run
wrdata step_hg.dat v(rfout)
let level = v(vdd)[0]
set supply = $&level
alter @vtone[sin] = [ 0 0.1416 7.7e9 ]
alter vgmid dc=$supply
run
wrdata step_mg.dat v(rfout)
alter @vtone[sin] = [ 0 0.2 7.7e9 ]
alter vgmid dc=0
alter vgsel dc=0
run
wrdata step_lg.dat v(rfout)
.endc
.end
