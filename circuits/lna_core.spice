* ----------------------------------------------------------------------------
* lna_core.spice  drawn core of the low-noise amplifier
* ----------------------------------------------------------------------------

.subckt lna_core base emit coll vdd gnd iref en gsel
xcascode  base emit coll cb q3b vdd gnd                    cascode
xbias     vref base enp enb vdd gnd                        bias
xcontrol  iref vref base en gsel cb q3b enp enb vdd gnd    control
.ends lna_core
