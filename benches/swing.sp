* swing.sp  HBT voltages at input compression in both gain modes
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
* Input levels
* ============================================================================
* The available power steps up in one transient, so every level starts from
* the bias that the level below it left. The base bias under drive settles
* with a time constant of about 11 ns (Rb and Cin, then the Qref loop), so a
* hold of 30 ns leaves the Vce figures within a few mV of settled. The post
* reads the last 4 ns window of each hold and the one before it. The
* compression point lies between -15.96 and -12.9 dBm at the corners in both
* modes with the feedback input, and the post reads the figures at compression
* between the two levels around it, -17 to -11 dBm; -11 dBm is the top level.
.param hold = 30n
.param ramp = 0.4n
.param step = {hold + ramp}
bpin    pin   0            v = pwl(time,
+ {0*step},  -40,  {0*step + hold},  -40,
+ {1*step},  -24,  {1*step + hold},  -24,
+ {2*step},  -21,  {2*step + hold},  -21,
+ {3*step},  -19,  {3*step + hold},  -19,
+ {4*step},  -17,  {4*step + hold},  -17,
+ {5*step},  -15,  {5*step + hold},  -15,
+ {6*step},  -13,  {6*step + hold},  -13,
+ {7*step},  -11,  {7*step + hold},  -11)

* EMF of the 50 ohm source, twice the peak of the available wave
btone   tone  0            v = 2 * sqrt(0.1 * pow(10, v(pin) / 10)) * sin(2 * pi * 7.7e9 * time)
rtone   tone  port1        50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
rload   rfout 0            50

* flattened names of the extracted core
.save v(pin) v(rfout) v(xdut.xcore.xcascode_vq3) v(xdut.coll) v(xdut.emit) v(xdut.xcore.xcascode_casc) v(xdut.xcore.vref)
.save v(rfin) @d.xdut.xesd.xesdvdd.diodevdd_2kv[id] @d.xdut.xesd.xesdvss.diodevss_2kv[id]
+ @d.xdut.xesd.xesdvdd.diodevdd_2kv[capcur] @d.xdut.xesd.xesdvss.diodevss_2kv[capcur]
.tran 5p {8*step - ramp} 0 5p

* ============================================================================
* Both gain modes
* ============================================================================
.control
set wr_singlescale
set wr_vecnames
foreach gain 1 0
  set mode = hg
  if $gain = 0
    alter vgsel dc=0
    set mode = lg
  end
  run
  let vce_q1  = v(xdut.xcore.xcascode_casc) - v(xdut.emit)
  let vce_q2  = v(xdut.coll) - v(xdut.xcore.xcascode_casc)
  let vce_q3  = v(xdut.xcore.xcascode_vq3) - v(xdut.xcore.xcascode_casc)
  let vce_ref = v(xdut.xcore.vref)
  let pin_dbm = v(pin)
  wrdata swing_{$mode}.dat v(rfout) vce_q1 vce_q2 vce_q3 vce_ref pin_dbm

  * RFIN diodes at the top level, -11 dBm. A diode's id holds its junction's
  * displacement current as well, so capcur is taken off it, and the mean of
  * what is left over the last 20 ns of the level (154 cycles) is its DC
  * current, leakage and rectification together.
  let esd_vdd = @d.xdut.xesd.xesdvdd.diodevdd_2kv[id] - @d.xdut.xesd.xesdvdd.diodevdd_2kv[capcur]
  let esd_vss = @d.xdut.xesd.xesdvss.diodevss_2kv[id] - @d.xdut.xesd.xesdvss.diodevss_2kv[capcur]
  meas tran rfin_high max v(rfin) from=212.8n to=242.8n
  meas tran rfin_low min v(rfin) from=212.8n to=242.8n
  meas tran esd_vdd_mean avg esd_vdd from=222.8n to=242.8n
  meas tran esd_vss_mean avg esd_vss from=222.8n to=242.8n
  let rfin_peak_v = max(rfin_high, -rfin_low)
  let esd_dc_pa = max(abs(esd_vdd_mean), abs(esd_vss_mean)) * 1e12
  print rfin_peak_v esd_dc_pa
end
.endc
.end
