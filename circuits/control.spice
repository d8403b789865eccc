* ----------------------------------------------------------------------------
* control.spice  power-down and gain-select switches
* ----------------------------------------------------------------------------

.subckt control iref vref base en gsel gmid cb q3b q3m midb enp enb vdd vss

* ----------------------------------------------------------------------------
* power-down
* ----------------------------------------------------------------------------

* enable buffers, 0.1 pF of switch gates
xnen1     enb      en       vss      vss   sg13_lv_nmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xpen1     enb      en       vdd      vdd   sg13_lv_pmos  w=2u     l=0.13u         as=0.6p   ad=0.6p   ps=4.6u   pd=4.6u
xnen2     enp      enb      vss      vss   sg13_lv_nmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xpen2     enp      enb      vdd      vdd   sg13_lv_pmos  w=2u     l=0.13u         as=0.6p   ad=0.6p   ps=4.6u   pd=4.6u

* IREF series switch, 85 mV at ss_hot. L of 0.2 um cuts its ff_hot leakage
* by four.
xniref    iref     enp      vref     vss   sg13_lv_nmos  w=2u     l=0.13u         as=0.6p   ad=0.6p   ps=4.6u   pd=4.6u
xpiref    iref     enb      vref     vdd   sg13_lv_pmos  w=10u    l=0.2u   ng=2   as=3p     ad=3p     ps=20.6u  pd=20.6u

* base pull-down, 1 kohm into Cin, under 1 fF on the RF input
xnpull    base     enb      vss      vss   sg13_lv_nmos  w=0.5u   l=0.13u         as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u

* ----------------------------------------------------------------------------
* gain select
* ----------------------------------------------------------------------------

* gselp falls fast and rises slowly, so the high-gain switch lets go of q3b
* at once and closes only after the low-gain switch has opened
xngsel1   gselb    gsel     vss      vss   sg13_lv_nmos  w=0.5u   l=0.13u         as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xpgsel1   gselb    gsel     vdd      vdd   sg13_lv_pmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xngsel2   gselp    gselb    vss      vss   sg13_lv_nmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xpgsel2   gselp    gselb    vdd      vdd   sg13_lv_pmos  w=0.15u  l=1u            as=0.045p ad=0.045p ps=0.9u   pd=0.9u

* lowgate opens the low-gain switch at once and closes it 17 to 54 ns late,
* once q3b has been filled from VDD. Closed at once, it let the cascode
* base charge the q3b decap and pulled Q1 to 0.21 V at ss_cold.
xnlow     lowgate  gselb    vss      vss   sg13_lv_nmos  w=0.15u  l=3u            as=0.045p ad=0.045p ps=0.9u   pd=0.9u
xplow     lowgate  gselb    vdd      vdd   sg13_lv_pmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xclow     lowgate  vss                     cap_cmim      w=20u    l=20u

* high gain, holds q3b at ground
xnhigh    q3b      gselp    vss      vss   sg13_lv_nmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u

* low gain, 85 ohm keeps Q3's base current drop under 2 mV, 0.3 dB of the
* step. L of 0.2 um holds its ff_hot leakage to about 0.1 uA.
xpcb      q3b      lowgate  cb       vdd   sg13_lv_pmos  w=30u    l=0.2u   ng=6   as=9p     ad=9p     ps=60.6u  pd=60.6u

* q3b fill, 2.4 kohm, about 8 ns into its 3.4 pF
xpfill    fill     gselp    vdd      vdd   sg13_lv_pmos  w=0.5u   l=0.13u         as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xrfill    fill     q3b      vss            rppd          w=0.5u   l=4.6u

* ----------------------------------------------------------------------------
* mid gain
* ----------------------------------------------------------------------------
* The mid group diverts whenever GSEL is low or GMID is high: midb is
* NAND(gsel, gmidb), and also switches in the mid-gain shunt at RFIN. Its
* switches copy those of q3b, so it is filled from VDD before it is tied to
* the cascode base, and let go of at once.
xngmid    gmidb    gmid     vss      vss   sg13_lv_nmos  w=0.5u   l=0.13u         as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xpgmid    gmidb    gmid     vdd      vdd   sg13_lv_pmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xnnand1   midb     gsel     nand1    vss   sg13_lv_nmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xnnand2   nand1    gmidb    vss      vss   sg13_lv_nmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xpnand1   midb     gsel     vdd      vdd   sg13_lv_pmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xpnand2   midb     gmidb    vdd      vdd   sg13_lv_pmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u

* midp falls fast and rises slowly, as gselp does
xnmid2    midp     midb     vss      vss   sg13_lv_nmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xpmid2    midp     midb     vdd      vdd   sg13_lv_pmos  w=0.15u  l=1u            as=0.045p ad=0.045p ps=0.9u   pd=0.9u

* midgate closes the mid switch 17 to 54 ns late, as lowgate does
xnmlow    midgate  midb     vss      vss   sg13_lv_nmos  w=0.15u  l=3u            as=0.045p ad=0.045p ps=0.9u   pd=0.9u
xpmlow    midgate  midb     vdd      vdd   sg13_lv_pmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xcmlow    midgate  vss                     cap_cmim      w=20u    l=20u

* holds q3m at ground outside mid and low gain
xnmhigh   q3m      midp     vss      vss   sg13_lv_nmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u

* mid switch, a third of the low-gain switch for the base current of the
* mid group's 2 units; in mid gain it drops 0.75 mV at tt and 2.4 mV at ss_hot
xpcbm     q3m      midgate  cb       vdd   sg13_lv_pmos  w=10u    l=0.2u   ng=2   as=3p     ad=3p     ps=20.6u  pd=20.6u

* q3m fill, 2.4 kohm into the mid group's 1.0 pF, about 2.4 ns
xpfillm   fillm    midp     vdd      vdd   sg13_lv_pmos  w=0.5u   l=0.13u         as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xrfillm   fillm    q3m      vss            rppd          w=0.5u   l=4.6u

.ends control
