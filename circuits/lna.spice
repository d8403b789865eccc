* ----------------------------------------------------------------------------
* lna.spice  low-noise amplifier with its coils and DC blocks
* ----------------------------------------------------------------------------

.subckt lna rfin rfout vdd vss vssio iref en gsel

* ============================================================================
* Input
* ============================================================================
* 31 x 31 um, 1.4 pF, small beside the base impedance yet within Cdec / 8
xcin    rfin  base         cap_cmim    w=31u    l=31u
* Le, Lb and the input shunt from the extracted core, for the least NF that
* holds S11 at -9 dB over both modes and every corner
xle     emit  vss   vss    spiral      l=155p

* 610 ohm lowers the input Q, so S11 holds as Cje and fT move over the HBT
* corners. A larger shunt needs a larger Le to hold the match, which costs
* more S21 than the shunt saves in NF (0.6 dB for 0.03 dB at 789 ohm).
xrin    rfin  vssio vssio  rppd        w=1u     l=2.1u

* ESD diodes at the pad, outside the drawn core
xesd    rfin  vdd   vssio  protection

xcore   base emit coll vdd vss iref en gsel    lna_core

* ============================================================================
* Output tank and tap
* ============================================================================
* 0.97 nH resonates with the tap and the collector near 7.7 GHz
xlout   vdd   coll  vss    spiral      l=0.97n

* The tap raises the 55 ohm port load to a tank of 86 ohm at ss_hot and
* 90 ohm at ff_cold, the most for which Q2 stays under 1.55 V at input
* compression. It gives 1 dB more S21 at ss_hot than a 68 ohm tank.
* 634 fF, centres the band at ss_hot
xc1     coll  tap          cap_cmim    w=20.5u  l=20.5u
* 152 fF, sets the tap ratio
xc2     tap   vss          cap_cmim    w=10u    l=10u

* Port loss keeps abs(S22) under 0.84 at every frequency, so mu stays above 1
* at both ends of the sweep.
* 10 ohm in series
xrser   tap   rfout vss    rppd        w=20u    l=0.5u
* 500 ohm to ground
xrsh    rfout vss   vss    rppd        w=2u     l=3.6u

* ============================================================================
* Estimated wire loads outside the core
* ============================================================================
* RFIN runs over the pad ring's ground
xwrfin  rfin  vssio        cparasitic  c=15f
xwcoll  coll  vss          cparasitic  c=20f
xwtap   tap   vss          cparasitic  c=10f
xwrfout rfout vss          cparasitic  c=15f

.ends lna
