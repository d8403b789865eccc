* ----------------------------------------------------------------------------
* lna.spice  low-noise amplifier with its coils and DC blocks
* ----------------------------------------------------------------------------

.subckt lna rfin rfout vdd gnd iref en gsel

* ============================================================================
* Input
* ============================================================================
* 31 x 31 um, 1.4 pF, small beside the base impedance yet within Cdec / 8
xcin    rfin  base         cap_cmim    w=31u    l=31u
* Le and Lb from the worst S11 over both modes and every corner
xle     emit  gnd   gnd    spiral      l=195p

* 600 ohm lowers the input Q, so S11 holds as Cje and fT move over the HBT
* corners, for 1.1 dB of NF at tt
xrin    rfin  gnd   gnd    rppd        w=1u     l=2.1u

xcore   base emit coll vdd gnd iref en gsel    lna_core

* ============================================================================
* Output tank and tap
* ============================================================================
xlout   vdd   coll  gnd    spiral      l=0.97n
* 790 fF and 70 fF tap 50 ohm up to a 60 ohm tank. A higher tank let Q2
* swing past 1.6 V at the input compression point.
xc1     coll  tap          cap_cmim    w=22.9u  l=22.9u
xc2     tap   gnd          cap_cmim    w=6.8u   l=6.8u

* Port loss keeps abs(S22) under 0.83 at every frequency, so mu stays above 1
* at both ends of the sweep.
xrser   tap   rfout gnd    rppd        w=20u    l=0.5u
xrsh    rfout gnd   gnd    rppd        w=2u     l=3.6u

* ============================================================================
* Estimated wire loads outside the core
* ============================================================================
xwrfin  rfin  gnd          cparasitic  c=15f
xwcoll  coll  gnd          cparasitic  c=20f
xwtap   tap   gnd          cparasitic  c=10f
xwrfout rfout gnd          cparasitic  c=15f

.ends lna
