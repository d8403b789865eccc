* supply.sp  power-down current, active power and bias accuracy
.include circuits/coils.spice
.include circuits/input_network.spice
.include circuits/lna.spice
.include circuits/protection.spice
.include benches/fixture.spice

* ============================================================================
* Supply, bias and pins
* ============================================================================
* Power-down until 300 ns, high gain until 700 ns, low gain until 900 ns,
* then power-down again with GSEL left low.
vdd     vdd   0            {vdd}
xiref   iref_source        bench_iref
viref   iref_source iref   0
ven     en_drive   0       pwl(0 0 300n 0 300.1n {vdd} 900n {vdd} 900.1n 0)
ren     en_drive   en      1k
vgsel   gsel_drive 0       pwl(0 {vdd} 700n {vdd} 700.1n 0)
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       0
rgmid   gmid_drive gmid    1k

rport1  port1 0            50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
rport2  rfout 0            50

.save i(vdd) i(viref) v(vdd) @l.xdut.xle.lcoil[i]
.tran 0.2n 1900n

* i(vdd) is negative for current drawn from the supply. Each figure is
* printed once for each gain mode, or each power-down, and judged at its
* worse. The second power-down is read from 900 ns after EN falls, because
* the held nodes settle slowly. At ff_hot the current is then within about
* 1 % of its value 4 us after the edge.
.control
run
let ie1 = @l.xdut.xle.lcoil[i]
meas tran supply     avg v(vdd)   from=200n to=300n
meas tran ivdd_off   avg i(vdd)   from=200n to=300n
meas tran iref_off   avg i(viref) from=200n to=300n
meas tran ivdd_high  avg i(vdd)   from=600n to=700n
meas tran iref_high  avg i(viref) from=600n to=700n
meas tran ie1_high   avg ie1      from=600n to=700n
meas tran ivdd_low   avg i(vdd)   from=800n to=900n
meas tran iref_low   avg i(viref) from=800n to=900n
meas tran ie1_low    avg ie1      from=800n to=900n
meas tran ivdd_hold  avg i(vdd)   from=1800n to=1900n
meas tran iref_hold  avg i(viref) from=1800n to=1900n

let i_off_ua = (-ivdd_off + iref_off) * 1e6
print i_off_ua
let i_off_ua = (-ivdd_hold + iref_hold) * 1e6
print i_off_ua
let p_active_mw = supply * (-ivdd_high + iref_high) * 1e3
print p_active_mw
let p_active_mw = supply * (-ivdd_low + iref_low) * 1e3
print p_active_mw
let q1_bias_error_pct = 100 * abs(ie1_high / (30 * iref_high) - 1)
print q1_bias_error_pct
let q1_bias_error_pct = 100 * abs(ie1_low / (30 * iref_low) - 1)
print q1_bias_error_pct
.endc
.end
