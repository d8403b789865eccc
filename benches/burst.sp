* burst.sp  whole circuit through a ranging burst
.include circuits/coils.spice
.include circuits/input_network.spice
.include circuits/lna.spice
.include circuits/protection.spice
.include benches/fixture.spice

* ============================================================================
* Sequence
* ============================================================================
* Supply up with Cdec empty, cold high-gain wake at 20 ns, 30 ns power-down
* (shorter than the one-shot), warm high-gain wake at 330 ns, low gain from
* 610 ns, 240 ns power-down from 760 ns, low-gain wake at 1000 ns. Each wake
* has 280 ns, 70 ns more than the slowest wake, and the envelope is flat over
* the last 28 ns that give its settled level. A change to low gain settles up
* to 81 ns after its edge (ss_hot), so it is held 150 ns. The other changes
* of mode run in burst_modes.sp beside this deck.
vdd     vdd   0            pwl(0 0 5n {vdd})
xiref   iref               bench_iref
ven     en_drive   0       pwl(0 0 20n 0 20.1n {vdd} 300n {vdd} 300.1n 0 330n 0 330.1n {vdd} 760n {vdd} 760.1n 0 1000n 0 1000.1n {vdd})
ren     en_drive   en      1k
vgsel   gsel_drive 0       pwl(0 {vdd} 610n {vdd} 610.1n 0)
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       0
rgmid   gmid_drive gmid    1k

* ============================================================================
* Tone of -40 dBm available at 7.7 GHz, 50 ohm ports
* ============================================================================
* The tone is off through the long power-down, where no window reads it, so
* that the steps there grow to the 10 ps limit instead of the tone's 4 ps.
* It is back 20 ns before the low-gain wake, so the input network is in its
* steady state at the enable edge.
vgate   gate  0            pwl(0 1 760n 1 761n 0 979n 0 980n 1)
btone   tone  0            v = v(gate) * 6.325m * sin(2 * pi * 7.7e9 * time)
rtone   tone  port1        50
xin     port1 rfin  0      input_network
xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna
rload   rfout 0            50

* The core comes back flat from extraction, so its inner nets are probed by
* their flattened names (xcascode_casc, xbias_fast), which are labelled.
.save v(rfout) i(vdd) v(xdut.xcore.xcascode_casc) v(xdut.emit) v(xdut.xcore.xbias_fast) @l.xdut.xlout.lcoil[i]
* 13 points a period of the tone, which the lock-in of the post resolves
.tran 10p 1280n 0 10p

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
