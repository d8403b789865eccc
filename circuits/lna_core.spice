* ----------------------------------------------------------------------------
* lna_core.spice  drawn core of the low-noise amplifier
* ----------------------------------------------------------------------------

.subckt lna_core rfin rfout emit coll vdd vss vssio iref en gsel gmid
xrfpath   rfin base coll rfout vdd vss vssio gsel midb     rfpath
xcascode  base emit coll cb q3b q3m vdd vss                cascode
xbias     vref base enp enb vdd vss                        bias
xcontrol  iref vref base en gsel gmid cb q3b q3m midb enp enb vdd vss  control
xdecoup   vdd vss                                          decoupling
.ends lna_core
