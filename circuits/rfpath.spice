* ----------------------------------------------------------------------------
* rfpath.spice  input coupling, feedback, low-gain shunt and output tap
* ----------------------------------------------------------------------------

.subckt rfpath rfin base coll rfout vdd vss vssio gsel midb

* ============================================================================
* Input
* ============================================================================
* 31 x 31 um, 1.4 pF, small beside the base impedance yet within Cdec / 8
xcin    rfin  base         cap_cmim    w=31u    l=31u

* ----------------------------------------------------------------------------
* Match
* ----------------------------------------------------------------------------
* Feedback from the tank holds the high-gain match, and its noise is divided
* by the loop gain, where a shunt at RFIN adds its own in full.
* 1.2 kohm
xrfb    coll  fbmid vss    rppd        w=1u     l=4.4u
* 70 fF blocks DC; a larger one takes mu below 1 near 10 GHz at ff_cold.
* The base takes its top plate, the one with less capacitance to the
* substrate; Cin gives that plate to RFIN.
xcfb    base  fbmid        cap_cmim    w=6.8u   l=6.8u

* The steering pair sits inside the loop, so low gain keeps about a fifth of
* the feedback and gets a shunt of its own, switched in by GSEL low: 280 ohm
* and the switch's few tens of ohms. Off, the switch leaves a few fF at RFIN.
* Its body and the resistors' substrate are the core's one p-substrate on
* VSS, and only the source returns to VSSIO.
xrlg    rfin  lgmid vss    rppd        w=1u     l=0.8u
xmlg    lgmid lgate vssio vss    sg13_lv_nmos  w=10u  l=0.13u  as=3p    ad=3p    ps=20.6u  pd=20.6u
xmgp    lgate gsel  vdd   vdd    sg13_lv_pmos  w=2u   l=0.13u  as=0.6p  ad=0.6p  ps=4.6u   pd=4.6u
xmgn    lgate gsel  vss   vss    sg13_lv_nmos  w=1u   l=0.13u  as=0.3p  ad=0.3p  ps=2.6u   pd=2.6u

* Mid gain keeps less loop gain than high gain and misses its match, so it
* takes a shunt of its own through Rlg, switched in by midb (high in mid and
* low gain): about 515 ohm in all at ss_hot, 465 at tt. R2 carries the larger
* share, because the switch's resistance rises with the corner. Off in high
* gain, the switch is a lossy load on RFIN that grows with its width.
* 118 ohm at ss_hot
xr2     lgmid mgmid vss    rppd        w=2u     l=0.6u
* 103 ohm at ss_hot; 8 um cost 0.04 dB more of high-gain NF there
xmmg    mgmid midb  vssio vss    sg13_lv_nmos  w=6u   l=0.13u  as=1.8p  ad=1.8p  ps=12.6u  pd=12.6u

* 5 kohm holds RFIN and the diodes at 0 V and damps a mode near 0.75 GHz
xrdc    rfin  vssio vss    rppd        w=1u     l=19.2u

* ============================================================================
* Output tap
* ============================================================================
* The tap raises the 55 ohm port load into the tank; the ratio is the most
* for which Q2 stays under 1.6 V at input compression (1.57 V at ff_cold on
* the extracted core).
* 437 fF, with the drawn collector wiring centres the band at ss_hot; its
* bottom plate is the collector's
xc1     tap   coll         cap_cmim    w=17u  l=17u
* 137 fF, sets the tap ratio
xc2     tap   vss          cap_cmim    w=9.5u   l=9.5u

* Port loss keeps abs(S22) under 0.84 at every frequency, so mu stays above 1
* at both ends of the sweep.
* 10 ohm in series
xrser   tap   rfout vss    rppd        w=20u    l=0.5u
* 500 ohm to ground
xrsh    rfout vss   vss    rppd        w=2u     l=3.6u

.ends rfpath
