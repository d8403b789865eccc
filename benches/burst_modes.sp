* burst_modes.sp  whole circuit through every change of gain mode
.include circuits/coils.spice
.include circuits/input_network.spice
.include circuits/lna.spice
.include circuits/protection.spice
.include benches/fixture.spice

* ============================================================================
* Sequence
* ============================================================================
* Supply up with Cdec empty and a cold high-gain wake at 20 ns, then mid gain
* at 300 ns, high gain at 420 ns, low gain at 520 ns and high gain at 670 ns,
* a 40 ns power-down from 770 ns in which GMID rises, a mid-gain wake at
* 810 ns, low gain at 1090 ns and mid gain at 1240 ns. A change to low gain
* settles up to 81 ns after its edge (ss_hot), so it is held 150 ns, and
* every other change 100 ns or more. The specification's burst runs in
* burst.sp beside this deck.
vdd     vdd   0            pwl(0 0 5n {vdd})
xiref   iref               bench_iref
ven     en_drive   0       pwl(0 0 20n 0 20.1n {vdd} 770n {vdd} 770.1n 0 810n 0 810.1n {vdd})
ren     en_drive   en      1k
vgsel   gsel_drive 0       pwl(0 {vdd} 520n {vdd} 520.1n 0 670n 0 670.1n {vdd} 1090n {vdd} 1090.1n 0 1240n 0 1240.1n {vdd})
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       pwl(0 0 300n 0 300.1n {vdd} 420n {vdd} 420.1n 0 790n 0 790.1n {vdd})
rgmid   gmid_drive gmid    1k

* ============================================================================
* Tone of -40 dBm available at 7.7 GHz, 50 ohm ports
* ============================================================================
btone   tone  0            v = 6.325m * sin(2 * pi * 7.7e9 * time)
rtone   tone  port1        50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
rload   rfout 0            50

* The core comes back flat from extraction, so its inner nets are probed by
* their flattened names (xcascode_casc, xbias_fast), which are labelled.
.save v(rfout) i(vdd) v(xdut.xcore.xcascode_casc) v(xdut.emit) v(xdut.xcore.xbias_fast) @l.xdut.xlout.lcoil[i]
* 13 points a period of the tone, which the lock-in of the post resolves
.tran 10p 1340n 0 10p

.control
set wr_singlescale
set wr_vecnames
run
let i_vdd  = -i(vdd)
let i_q2e  = @l.xdut.xlout.lcoil[i] / 20
let vce_q1 = v(xdut.xcore.xcascode_casc) - v(xdut.emit)
wrdata tran.dat v(rfout) i_vdd i_q2e vce_q1 v(xdut.xcore.xbias_fast)
.endc
.end
