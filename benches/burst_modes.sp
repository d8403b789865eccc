* burst_modes.sp  whole circuit through every change of gain mode
.include circuits/coils.spice
.include circuits/input_network.spice
.include circuits/lna.spice
.include circuits/protection.spice
.include benches/fixture.spice

* ============================================================================
* Sequence
* ============================================================================
* From the low-gain operating point with GMID high: mid gain at 20 ns, low
* gain at 120 ns, high gain at 280 ns (GMID falls 10 ns before), mid gain at
* 380 ns, high gain at 500 ns, then a 40 ns power-down from 600 ns in which
* GMID rises, and a mid-gain wake at 640 ns. A change to low gain settles up
* to 81 ns after its edge (ss_hot), so it is held 150 ns, a change to mid
* gain up to 68 ns, so 120 ns, and every other change 100 ns. The
* specification's burst, with its cold and warm wakes and the change from
* high to low gain, runs in burst.sp beside this deck.
vdd     vdd   0            {vdd}
xiref   iref               bench_iref
ven     en_drive   0       pwl(0 {vdd} 600n {vdd} 600.1n 0 640n 0 640.1n {vdd})
ren     en_drive   en      1k
vgsel   gsel_drive 0       pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 280n 0 280.1n {vdd})
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       pwl(0 {vdd} 270n {vdd} 270.1n 0 380n 0 380.1n {vdd} 500n {vdd} 500.1n 0 620n 0 620.1n {vdd})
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
.tran 10p 920n 0 10p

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
