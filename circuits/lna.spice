* ----------------------------------------------------------------------------
* lna.spice  low-noise amplifier with its coils and ESD diodes
* ----------------------------------------------------------------------------

.subckt lna rfin rfout vdd vss vssio iref en gsel gmid

* ============================================================================
* Input
* ============================================================================
* 215 pH with Lb of 0.62 nH holds mu and mu' at 1.0045 or more from 10 to 25 GHz
* in the environment; less of either lets a mode near 19 GHz through
xle     emit  vss   vss    spiral      l=215p

* ESD diodes at the pad, outside the drawn core
xesd    rfin  vdd   vssio  protection

xcore   rfin rfout emit coll vdd vss vssio iref en gsel gmid    lna_core

* ============================================================================
* Output tank
* ============================================================================
* 0.97 nH resonates with the tap and the collector near 7.7 GHz
xlout   vdd   coll  vss    spiral      l=0.97n

.ends lna
