* burst.sp  whole circuit through a ranging burst
.include circuits/coils.spice
.include circuits/input_network.spice
.include circuits/lna.spice
.include benches/fixture.spice

* ============================================================================
* Sequence
* ============================================================================
* Supply up with Cdec empty, cold high-gain wake at 20 ns, 30 ns power-down
* (shorter than the one-shot), warm high-gain wake at 430 ns, low gain from
* 810 ns, 300 ns power-down from 900 ns, low-gain wake at 1200 ns.
vdd     vdd   0            pwl(0 0 5n {vdd})
xiref   iref               bench_iref
ven     en_drive   0       pwl(0 0 20n 0 20.1n {vdd} 400n {vdd} 400.1n 0 430n 0 430.1n {vdd} 900n {vdd} 900.1n 0 1200n 0 1200.1n {vdd})
ren     en_drive   en      1k
vgsel   gsel_drive 0       pwl(0 {vdd} 810n {vdd} 810.1n 0)
rgsel   gsel_drive gsel    1k

* ============================================================================
* Tone of -40 dBm available at 7.7 GHz, 50 ohm ports
* ============================================================================
vtone   tone  0            sin(0 6.325m 7.7e9)
rtone   tone  port1        50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 iref en gsel  lna
rload   rfout 0            50

.save v(rfout) i(vdd) v(xdut.xcore.xcascode.casc) v(xdut.emit) @l.xdut.xlout.lcoil[i]
.tran 8p 1580n 0 8p

.control
set wr_singlescale
set wr_vecnames
run
let i_vdd  = -i(vdd)
let i_q2e  = @l.xdut.xlout.lcoil[i] / 20
let vce_q1 = v(xdut.xcore.xcascode.casc) - v(xdut.emit)
wrdata tran.dat v(rfout) i_vdd i_q2e vce_q1
.endc
.end
