* ----------------------------------------------------------------------------
* protection.spice  RFIN ESD diodes beside the pad
* ----------------------------------------------------------------------------

* The kit's 2 kV HBM pair, about 30 fF each at 0 V. A positive discharge goes
* into VDD, which the chip's supply clamp returns, and a negative one comes
* from VSSIO. Both return to VSSIO, never to the core's ground: capacitance
* from RFIN into the ground that Le shares closes a loop through Q1's emitter.
.subckt protection rfin vdd vssio
xesdvdd  vdd rfin vssio    diodevdd_2kv
xesdvss  vdd rfin vssio    diodevss_2kv
.ends protection
