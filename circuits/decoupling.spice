* ----------------------------------------------------------------------------
* decoupling.spice  local supply decoupling at the tank
* ----------------------------------------------------------------------------

.subckt decoupling vdd vss

* 8.4 pF carries the tank's signal current on chip
xcmain  vdd   vss            cap_cmim w=75u l=75u

* 8.4 pF through 10 ohm, about sqrt(1 nH / 8.4 pF), damps the resonance of the
* decoupling with the supply's inductance
xcdamp  vdd   damp           cap_cmim w=75u l=75u
xrdamp  damp  vss   vss      rppd     w=20u l=0.5u

.ends decoupling
