* ----------------------------------------------------------------------------
* lna_core.spice  drawn core of the low-noise amplifier
* ----------------------------------------------------------------------------

.subckt lna_core base emit coll vdd vss iref en gsel gmid
xcascode  base emit coll cb q3b q3m vdd vss                cascode
xbias     vref base enp enb vdd vss                        bias
xcontrol  iref vref base en gsel gmid cb q3b q3m enp enb vdd vss  control
xdecoup   vdd vss                                          decoupling
.ends lna_core
