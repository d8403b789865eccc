* ----------------------------------------------------------------------------
* lna_core.spice  drawn core of the low-noise amplifier
* ----------------------------------------------------------------------------

.subckt lna_core base emit coll vdd vss iref en gsel
xcascode  base emit coll cb q3b vdd vss                    cascode
xbias     vref base enp enb vdd vss                        bias
xcontrol  iref vref base en gsel cb q3b enp enb vdd vss    control
xdecoup   vdd vss                                          decoupling
.ends lna_core
