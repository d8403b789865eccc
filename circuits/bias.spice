* ----------------------------------------------------------------------------
* bias.spice  bias reference and fast-charge bypass
* ----------------------------------------------------------------------------

.subckt bias vref base enp enb vdd vss

* ----------------------------------------------------------------------------
* reference and compensation
* ----------------------------------------------------------------------------

* one unit at 200 uA runs at Q1's 0.2 mA per emitter unit
xqref     vref     qbase    qemit    vss   npn13G2       Nx=1

* 26.0 ohm, 30 times the 0.87 ohm DC resistance of Le
xremit    qemit    vss      vss            rppd          w=20u    l=1.75u

* Rb, 17.1 kohm, at the 17 kohm floor of the noise budget
xrb       vref     base     vss            rppd          w=0.5u   l=33u

* compensation, 30 units of Rb. It is rppd like Rb because an rhigh chain,
* at -2300 ppm/K, moved Q1 by +31 % at ss_cold and -21 % at ff_hot.
xrc01     vref     comp01   vss            rppd          w=0.5u   l=33u
xrc02     comp01   comp02   vss            rppd          w=0.5u   l=33u
xrc03     comp02   comp03   vss            rppd          w=0.5u   l=33u
xrc04     comp03   comp04   vss            rppd          w=0.5u   l=33u
xrc05     comp04   comp05   vss            rppd          w=0.5u   l=33u
xrc06     comp05   comp06   vss            rppd          w=0.5u   l=33u
xrc07     comp06   comp07   vss            rppd          w=0.5u   l=33u
xrc08     comp07   comp08   vss            rppd          w=0.5u   l=33u
xrc09     comp08   comp09   vss            rppd          w=0.5u   l=33u
xrc10     comp09   comp10   vss            rppd          w=0.5u   l=33u
xrc11     comp10   comp11   vss            rppd          w=0.5u   l=33u
xrc12     comp11   comp12   vss            rppd          w=0.5u   l=33u
xrc13     comp12   comp13   vss            rppd          w=0.5u   l=33u
xrc14     comp13   comp14   vss            rppd          w=0.5u   l=33u
xrc15     comp14   comp15   vss            rppd          w=0.5u   l=33u
xrc16     comp15   comp16   vss            rppd          w=0.5u   l=33u
xrc17     comp16   comp17   vss            rppd          w=0.5u   l=33u
xrc18     comp17   comp18   vss            rppd          w=0.5u   l=33u
xrc19     comp18   comp19   vss            rppd          w=0.5u   l=33u
xrc20     comp19   comp20   vss            rppd          w=0.5u   l=33u
xrc21     comp20   comp21   vss            rppd          w=0.5u   l=33u
xrc22     comp21   comp22   vss            rppd          w=0.5u   l=33u
xrc23     comp22   comp23   vss            rppd          w=0.5u   l=33u
xrc24     comp23   comp24   vss            rppd          w=0.5u   l=33u
xrc25     comp24   comp25   vss            rppd          w=0.5u   l=33u
xrc26     comp25   comp26   vss            rppd          w=0.5u   l=33u
xrc27     comp26   comp27   vss            rppd          w=0.5u   l=33u
xrc28     comp27   comp28   vss            rppd          w=0.5u   l=33u
xrc29     comp28   comp29   vss            rppd          w=0.5u   l=33u
xrc30     comp29   comp     vss            rppd          w=0.5u   l=33u

* beta correction, 2.7 units of Rb. Qref's base current across it returns
* the 31/beta that the mirror loses (11 % at ss_hot, where beta is 263).
xrbeta    comp     qbase    vss            rppd          w=0.5u   l=89u

* 24 fF across the chain stops the diode loop ringing near 40 MHz while
* Cdec is off VREF. More slows the settling after the one-shot.
xcff      vref     comp                    cap_cmim      w=4u     l=4u

* ----------------------------------------------------------------------------
* decoupling
* ----------------------------------------------------------------------------

* Cdec, 14.7 pF, 8.2 times Cin plus the base, as two MIMs of under 8 pF
xcdec1    store    vss                     cap_cmim      w=70u    l=70u
xcdec2    store    vss                     cap_cmim      w=70u    l=70u

* The branch closes only for the one-shot, so Cdec keeps the bypassed VREF
* that the next wake needs. Closed for all of EN, it kept the compensated
* VREF, which Qref had to shed at each warm wake (Q1 reached 3.4 times its
* current at ss_hot) and IREF had to rebuild after each one-shot (wakes of
* 282 ns at ss_hot).
* PMOS fingers stay at 5 um or less, because a single finger wider than
* about 12 um loses three quarters of its conductance at VREF level.
xndec1    vref     enp      branch   vss   sg13_lv_nmos  w=4u     l=0.13u         as=1.2p   ad=1.2p   ps=8.6u   pd=8.6u
xpdec1    vref     enb      branch   vdd   sg13_lv_pmos  w=24u    l=0.13u  ng=5   as=7.2p   ad=7.2p   ps=48.6u  pd=48.6u
xndec2    branch   fast     store    vss   sg13_lv_nmos  w=4u     l=0.13u         as=1.2p   ad=1.2p   ps=8.6u   pd=8.6u
xpdec2    branch   fastb    store    vdd   sg13_lv_pmos  w=24u    l=0.13u  ng=5   as=7.2p   ad=7.2p   ps=48.6u  pd=48.6u

* ----------------------------------------------------------------------------
* one-shot
* ----------------------------------------------------------------------------

* 98 kohm and 2 pF, 115 ns at ff_cold to 179 ns at ss_hot. The shortest is
* 1.38 times the 84 ns that IREF takes at ss_cold to fill Cdec from 0 V.
xros      enp      ramp     vss            rppd          w=0.5u   l=192u
xcos      ramp     vss                     cap_cmim      w=36.5u  l=36.5u

* re-arm, empties the ramp in under 10 ns
xnarm     ramp     enb      vss      vss   sg13_lv_nmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u

* three stages square the ramp
xnstage1  stage1   ramp     vss      vss   sg13_lv_nmos  w=0.3u   l=0.13u         as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
xpstage1  stage1   ramp     vdd      vdd   sg13_lv_pmos  w=0.6u   l=0.13u         as=0.18p  ad=0.18p  ps=1.8u   pd=1.8u
xnstage2  stage2   stage1   vss      vss   sg13_lv_nmos  w=0.3u   l=0.13u         as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
xpstage2  stage2   stage1   vdd      vdd   sg13_lv_pmos  w=0.6u   l=0.13u         as=0.18p  ad=0.18p  ps=1.8u   pd=1.8u
xnfast    fast     stage2   vss      vss   sg13_lv_nmos  w=0.5u   l=0.13u         as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xpfast    fast     stage2   vdd      vdd   sg13_lv_pmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u
xnfastb   fastb    fast     vss      vss   sg13_lv_nmos  w=0.5u   l=0.13u         as=0.15p  ad=0.15p  ps=1.6u   pd=1.6u
xpfastb   fastb    fast     vdd      vdd   sg13_lv_pmos  w=1u     l=0.13u         as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u

* ----------------------------------------------------------------------------
* fast-charge bypass
* ----------------------------------------------------------------------------

* Rb bypass, 0.4 kohm, 16 fF on the base; 30 times the width of the unit below,
* drawn as 4 fingers (2.25 and 4.5 um): the drop across it is IB1 times 0.4 kohm,
* under 10 mV, so the few per cent that narrow-width effects move the 1:30 ratio
* shift Q1's base by a fraction of a mV, and 4 fingers instead of 30 keep the
* extracted core at about 60 MOS instances for the transient benches
xnrb1     vref     enp      bypass   vss   sg13_lv_nmos  w=9u     l=0.13u  ng=4   as=2.7p   ad=2.7p   ps=18.6u  pd=18.6u
xprb1     vref     enb      bypass   vdd   sg13_lv_pmos  w=18u    l=0.13u  ng=4   as=5.4p   ad=5.4p   ps=36.6u  pd=36.6u
xnrb2     bypass   fast     base     vss   sg13_lv_nmos  w=9u     l=0.13u  ng=4   as=2.7p   ad=2.7p   ps=18.6u  pd=18.6u
xprb2     bypass   fastb    base     vdd   sg13_lv_pmos  w=18u    l=0.13u  ng=4   as=5.4p   ad=5.4p   ps=36.6u  pd=36.6u

* compensation bypass, one unit, 1/30 of the Rb bypass's width
xnrc1     vref     enp      bypassq  vss   sg13_lv_nmos  w=0.3u   l=0.13u         as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
xprc1     vref     enb      bypassq  vdd   sg13_lv_pmos  w=0.6u   l=0.13u         as=0.18p  ad=0.18p  ps=1.8u   pd=1.8u
xnrc2     bypassq  fast     qbase    vss   sg13_lv_nmos  w=0.3u   l=0.13u         as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
xprc2     bypassq  fastb    qbase    vdd   sg13_lv_pmos  w=0.6u   l=0.13u         as=0.18p  ad=0.18p  ps=1.8u   pd=1.8u

.ends bias
