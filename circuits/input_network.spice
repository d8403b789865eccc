* ----------------------------------------------------------------------------
* input_network.spice  application input between 50 ohm port and RFIN
* ----------------------------------------------------------------------------

.subckt input_network port rfin vss lb=0.62n
xlb     port  board        board_coil  l={lb}
xbond   board rfin         bondwire    l=500p
xpad    rfin  vss          cparasitic  c=60f
.ends input_network
