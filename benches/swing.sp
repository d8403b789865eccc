* swing.sp  HBT voltages at input compression in both gain modes
.include circuits/coils.spice
.include circuits/input_network.spice
.include circuits/lna.spice
.include benches/fixture.spice

vdd     vdd   0            {vdd}
xiref   iref               bench_iref
ven     en_drive   0       {vdd}
ren     en_drive   en      1k
vgsel   gsel_drive 0       {vdd}
rgsel   gsel_drive gsel    1k

vtone   tone  0            sin(0 1m 7.7e9)
rtone   tone  port1        50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 iref en gsel  lna
rload   rfout 0            50

.save v(rfout) v(vdd) v(xdut.coll) v(xdut.emit) v(xdut.xcore.xcascode.casc) v(xdut.xcore.vref)

* Steps of available input power from -40 to 0 dBm in each gain mode. The
* EMF is twice the peak of the available wave into 50 ohm.
.control
set wr_singlescale
set wr_vecnames
foreach gain 1 0
  set mode = hg
  if $gain = 0
    alter vgsel dc=0
    set mode = lg
  end
  let index = 0
  foreach level -40 -30 -24 -20 -18 -16 -14 -12 -10 -7 -4 0
    let emf = 2 * sqrt(2 * 50 * 1e-3 * 10^($level / 10))
    alter @vtone[sin] = [ 0 $&emf 7.7e9 ]
    tran 5p 12n 0 5p
    let vce_q1 = v(xdut.xcore.xcascode.casc) - v(xdut.emit)
    let vce_q2 = v(xdut.coll) - v(xdut.xcore.xcascode.casc)
    let vce_q3 = v(vdd) - v(xdut.xcore.xcascode.casc)
    let vce_ref = v(xdut.xcore.vref)
    let pin_dbm = 0 * time + $level
    wrdata swing_{$mode}_{$&index}.dat v(rfout) vce_q1 vce_q2 vce_q3 vce_ref pin_dbm
    let index = index + 1
  end
end
.endc
.end
