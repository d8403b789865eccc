.. ---------------------------------------------------------------------------
.. failures.rst  design failures met while building
.. ---------------------------------------------------------------------------

================
Design failures
================

Each note gives what failed, its cause and the fix. Figures of notes 1 to 13
are from the schematic, from ``signoff sim signoff/lna.toml BENCH`` runs of the
bench that each note names, on the revision where the failure was met. Notes 3
to 6 come from transient runs of the bias and control blocks around the
cascode, timed on Q1's collector current. Notes 14 to 18 come from the
extracted core, from ``signoff run signoff/lna_core.toml``, ``make circles``
and ``signoff sim`` runs on the revision where each was met. Notes 21 to 26
come from ``signoff sim signoff/lna.toml model`` runs of the model bench on the
extracted core, at the corners that each names, while the model was built on
commit 884b0f8. Notes 27 to 35 come from the environment and density
benches (``signoff sim signoff/lna.toml environment`` and ``density``), from
``make ground``, from ``signoff run signoff/lna_core.toml --only drc,lvs`` and
from fault runs by hand, all on the extracted core, while the split base
decaps, the local decoupling and Q3's own return were built on commit
d2728d2, which renamed the ground node to vss. Note 36 comes from the
model bench in the ``.ci/run`` of a fresh clone of commit ce4db19. Notes 47 to
54 come from ``signoff sim`` runs of the benches that each names on the
extracted core with the RFIN diodes in place, on the commit or on copies of
the commit that each names, and note 52 from the schematic. Notes 55 to 74
name their own runs.

1 Bench reference current three times too high
==============================================

The first ``supply`` run at tt drew 26.9 mW, with 568 uA in the IREF pin and
17.4 mA in Q1. The bench PMOS mirror had its junction areas written as ``6u``
(square metres), so its drain junctions were enormous. The areas are now
``6p``, and IREF is 193 uA.

2 Operating point lost in mismatch samples
==========================================

Five of twenty mismatch samples of ``sparam_hg`` stopped with "The operating
point could not be simulated", after gmin and source stepping. The nominal
circuit converged. ``rshunt=1e11`` in the simulator options gives every node a
10 pS path to ground, and all samples converge. It adds well under 1 nA to the
power-down current.

3 Cdec kept the wrong voltage between bursts
============================================

With the branch switch of Cdec closed for all of EN, Cdec held VREF plus the
compensation drop. At each warm wake the one-shot put that voltage on the base
of Q1, which reached 3.4 times its current at ss_hot, and IREF then had to
rebuild Cdec after the one-shot, so wakes took up to 282 ns. The branch now
closes only during the one-shot (DR-9).

4 Compensation chain drifted with temperature
=============================================

An rhigh chain for the N times Rb resistor moved Q1 by +31 % at ss_cold and
-21 % at ff_hot, because rhigh and rppd have temperature coefficients of
opposite sign. The chain is rppd like Rb, in 30 equal units. Its 96 fF of
distributed capacitance made the diode loop ring near 40 MHz, which a 24 fF
MIM across the chain damps (DR-10).

5 Mirror lost its base currents at ss_hot
=========================================

Q1 ran 11 % below 30 times IREF at ss_hot, where beta is 263, because the
reference lost 31 base currents. A beta correction resistor of 2.7 units of Rb
in the base of Qref returns them, and Q1 lands within 5 % at every corner.

6 Gain select collapsed the cascode
===================================

Switching to low gain while active let the cascode base charge the base decap
of Q3 through the low-gain switch, and Q1's Vce fell to 0.21 V at ss_cold. The
low-gain switch now closes late, after the decap has been filled from VDD
(DR-13).

7 Collector swing above 1.6 V
=============================

``swing`` measured the collector-emitter voltage of Q2 at the input 1 dB
compression point in high gain. With a 140 ohm tank it reached 1.89 V at tt.
The tank turned the full current swing of Q1 into more than 0.9 V, so Q2
saturated on one side and overshot on the other before the gain fell by 1 dB.
A 95 ohm tank gave 1.67 V at tt and 1.95 V at ff_cold, and a 68 ohm tank
1.64 V at ff_cold, where Vbe and the compression point are highest. The tap
now presents 60 ohm, which gives 1.57 V at ff_cold for about 2 dB less S21
(DR-12). The figure is read at the compression point, between the two input
levels around it.

8 Input match lost at the HBT corners
=====================================

With Lb and Le chosen at typical, S11 was -11.7 dB at tt but -7.2 dB at ss_hot
and -7.8 dB in low gain at ff_cold. The base-emitter capacitance of Q1 moves by
17 % over the HBT corners, and fT with it. A 600 ohm rppd shunt at RFIN lowers
the input Q, and ``design/input_match.py`` now chooses Lb and Le on the worst
S11 over both modes and all five corners (DR-11).

9 Gain step at the low end of its window
========================================

The step at tt was 13.6 dB against the 14.8 dB that the 2:9 emitter ratio
gives. At 7.7 GHz Q3 runs at 0.05 mA per emitter, where its RF beta is small,
so the 20 ohm reactance of its 1 pF base decap nearly doubled its emitter
impedance. A 4.5 pF decap gives 14.5 dB (DR-14).

10 Noise source at the wrong temperature
========================================

ngspice 45 puts the thermal noise of a resistor with ``temp=16.85`` at 317 K,
not 290 K (the instance temperature plus TNOM in kelvin). A resistive pad read
3.39 dB for a 3 dB loss. The noise bench writes ``temp=-10.15`` on its source
resistor, which gives 290 K at every corner, and ``tests/test_noise.py`` holds
both cases.

11 Swing read before the bias settled
=====================================

``swing`` read Vce 12 ns after an operating point, before the base bias had
settled under drive, which it does with a time constant of about 11 ns (Rb and
Cin, then the Qref loop). The first-cut tank then read 1.57 V at ff_cold, but
1.385 V once settled. The bench now runs one transient for each gain mode with
every input level held 30 ns, and prints how far the Vce figures moved between
the last two 4 ns windows of each level (row ``vce_settled``, 10 mV). A top
level of -6 dBm, far above compression, still moved 7 to 9.5 mV, so the levels
stop at -9 dBm, about 6 dB above the input compression point of every corner
(DR-17).

12 Tank above 90 ohm overstressed Q2
====================================

With the settled ``swing`` bench the tap was chosen again. Q2's swing at the
compression point grows by about 6.4 mV for each ohm of tank. A 97 ohm tank
gave 1.585 V at ff_cold and a 143 ohm tank 1.88 V. The tap is now 634 fF and
152 fF, a tank of 86 ohm at ss_hot and 90 ohm at ff_cold, with 1.535 V at
ff_cold on the schematic and 1 dB more S21 at ss_hot than the first cut.

13 Burst post refused the one-shot pulse
========================================

The first burst run with the pulse figures stopped with "pulse already high at
20 ns". The one-shot output idles high through power-down, because its ramp is
held empty, so the pulse has no rising edge inside the wake. A pulse that is
high at the enable edge is now taken to begin there.

14 MIM top plate left open
==========================

LVS found the top plate of the 20 um low-gain delay MIM as a net of its own.
At that size the cmim PCell draws its TopMetal1 plate 0.55 um inside the MIM
edge, while at 10 um it overhangs by 0.04 um, so a TopMetal1 tab that stopped
0.5 um inside the edge missed the plate. The tab now runs 2 um into the plate.

15 Cascode node and base capacitance
====================================

On the first placement the cascode node had 184 fF of wiring and the base of
Q1 78 fF, and the extracted core missed S11 at ss_hot (-7.79 dB). The collector
bars are now tapped only under their stubs, so no Metal2 runs beside the
emitter strips, the cascode track runs next to the Q2 and Q3 row, and each
device has three straps rather than five. The base track also coupled 20 fF to
the base of Qref, its neighbour, so spacer tracks now separate base and vref,
the base takes the gutter column nearest the devices, and the bypass gates and
base pull-down come first in the MOS rows. The cascode node fell to 118 fF and
the base to 47 fF, and the high-gain NF at ss_hot from 3.04 to 2.90 dB, before
the input was chosen again (note 16).

16 Input match chosen on the largest shunt
==========================================

On the extracted core the largest input shunt that holds S11 at -9 dB over both
modes and every corner is 789 ohm, but only with Le of 225 pH. Le then costs
more than the shunt saves: 1.93 dB of NF against 1.91 dB, and 13.96 dB of
transducer gain against 14.82 dB, for 610 ohm with Le of 170 pH. ``make
circles`` therefore takes the least NF among the choices that hold -9 dB, and
the most gain among those within 0.05 dB of it. Le is 170 pH, Lb 0.72 nH, and
the emitter resistor of Qref follows Le (20.6 ohm).

17 Circle runs lost their device models
=======================================

A sweep of 350 runs on four workers stopped on one deck with "Unknown model
type pspnqs103va". Every worker rewrote the shared ``.spiceinit`` as it
started, so one read it half written and loaded no OSDI model. It is now
written aside and renamed into place.

18 Burst three times slower on the extracted core
=================================================

The burst on the extracted core took 23.7 minutes at tt against 7.4 on the
schematic. Extraction splits each multi-finger MOS into its fingers (167 MOS
instances against 38) and adds 585 capacitors. A run with the KLU solver had
not finished after 20 minutes, so it was not kept. The
sequence is now 1320 ns, with 320 ns for each wake, and the time step is 10 ps,
13 points a period of the tone.

19 Whole sign-off over its time on the extracted core
=====================================================

With the burst shortened (note 18), ``signoff run signoff/lna.toml`` on the
extracted core still took 42.5 minutes on 8 cores, more than the 30 minutes
that CI may take, and the burst and the swing took 21 minutes each at tt. A
120 ns cut of the burst deck of that tt run, run by ngspice alone, took 100 s
on the extracted core, 101 s with its 585 capacitors removed, 29 s on the
schematic and 41 s with the fingers of each extracted MOS merged back into one
instance. The time went into the PSP evaluations of the split fingers, and
120 of the 167 MOS instances were the four gates of the Rb bypass, drawn as
30 fingers of 0.3 and 0.6 um so that each finger matched the compensation
bypass. The drop across that bypass is under 10 mV, so matching by total
width is enough: each gate is now four fingers of the same total width (63
MOS instances, 65 s for the cut). A reltol of 1e-3 would have run three times
faster, but it put the high-gain tone gain of the burst 0.9 dB low at tt
(16.27 against 17.14 dB), so the tolerance stays at 1e-4. The three long
transients are now listed first in ``signoff/lna.toml`` so that they start
first. ``make signoff`` then took 18.1 minutes on 8 cores (commit 3b2a3f8).

20 Input choice moved with the four-finger bypass
=================================================

With the Rb bypass drawn as four fingers (note 19) the base of Q1 carries
41 fF of wiring and diffusion instead of 47 fF, and ``make circles`` on that
core (commit 3b2a3f8) no longer took the design's Le of 170 pH and Lb of
0.72 nH: 610 ohm with Le of 155 pH now held -9.18 dB, where it had missed by
0.05 dB, and gives 0.3 dB more gain. Le is now 155 pH and Lb 0.70 nH, the
emitter resistor of Qref follows Le (18.7 ohm, 1.17 um long), and ``make
circles`` run again on that design (commit 6928b4a) keeps the same choice.

21 Model wake started half awake
================================

The first model wake at tt settled 46 ns early (119 ns against the
transistors' 165 ns). At the operating point of the wake deck both VDD and EN
are 0 V, so the enable threshold at half of VDD put the wake state at 0.5, and
it only decayed towards 0 while the supply came up. The state's target is now
also gated by VDD above 1 V, so the amplifier starts asleep.

22 Model wake read short against a finite window
================================================

With the state starting at zero the model still settled 15 ns early (150 ns
against 165 ns at tt). The time constant was set from an endless first-order
step, t divided by ln(1/(1 - 10^(-1/20))), but the wake measurement takes its
settled level over the last 10 % of its window, where a first-order state is
still 2 % low. ``lamband.fit.wake_tau`` now solves the time constant against
the level at the middle of that span, and the model's wake at tt is 164.7 ns
against 165.7 ns.

23 Short two-tone runs did not resolve the products at the hot corners
======================================================================

The two-tone run of the model bench (tones 350 MHz apart, a 5.7 ns coherent
record after 5 ns) read IM3 only 7 to 8 dB above the FFT floor at tt, and in
low gain at ss_hot and ff_hot it did not reach the 6 dB that the reading
demands. Raising the tones from -25 to -20 dBm raised the floor with the
products. The floor was the tones themselves, whose amplitude falls by about
0.1 % a ns while the base of Q1 settles under the signal with the time
constant of Rb and Cin, which leaks into the bins beside them.
``lamband.twotone.iip3_drifting`` fits every tone and product up to the third
order with an amplitude that is linear in time, and reads the products 25 to
35 dB above their standard error at every corner, with the intercept steady to
0.2 dB as the record moves.

24 Model wake window too short at ss_cold
=========================================

With a wake window of 280 ns the transistor run at ss_cold was not settled
over the last 28 ns (the envelope moved 0.30 dB where the reading allows
0.25 dB). The window is now the burst's 320 ns.

25 Unilateral model read S11 0.8 dB low
=======================================

The first model left out the reverse transmission. Its S21 at 7.7 GHz agreed
with the transistors within 0.06 dB at tt, but its high-gain S11 read -12.8 dB
against -12.0 dB, and abs(Y21) of the fitted networks strayed by up to
0.47 dB across 6 to 9.5 GHz, because the reverse path through the tank was
fitted into the input network instead. A one-way coupling from the tank
voltage into RFIN (1.15 fF at tt in high gain) is now fitted to Y12, and the
input network is fitted to Y11 less what that coupling adds. S11 then agrees
within 0.06 dB and abs(Y21) within 0.08 dB at every corner.

26 Model compresses late
========================

The model's input 1 dB compression is -11.6 dBm in high gain at tt (``make
records``), against -17.0 dBm from the swing bench on the extracted core. The
model limits only the transconductance of the input device, by a tanh that is
fitted to the third-order products of two small tones, while the swing bench
holds each level until the bias has settled under the large tone, and the
model has no bias that moves. This is not fixed: the datasheet gives the compression of the extracted core, and the
model's compression record is read as that of its input stage alone.

27 The landed design does not survive its environment
=====================================================

The environment bench on the design of commit d2728d2 (as signed off, with
the ground renamed), with VDD through 1 nH and 0.5 ohm, 40 pH in the ground
and only the bench's 30 pH floor in series with the one decap of the cascode
base and the one of Q3's base (the layout script of that commit printed no
estimate, and its decaps sit about 100 um of 0.6 um track from the bases),
missed three of its four rows at every corner (``signoff sim
signoff/lna.toml environment`` on a copy of that commit with the bench
added). High gain was unstable, with the least mu -0.51 at 77.6 GHz at tt and
-1.14 at 75.9 GHz at ss_hot. High-gain S21 fell to 10.60 dB at tt and 7.39 dB
at ss_hot, and the gain step to 0.40 dB at tt and -0.15 dB at ss_hot, because
Q3's diverted current and the tank's current met in the supply's inductance.
Low gain stayed stable (mu 1.0044 or more), and S11 held (-10.15 dB at
ss_hot, low gain). The cause was a design that relied on an ideal supply, an
ideal ground and inductance-free decaps. The fix is in notes 28 and 29.

28 Split base decaps still ring without damping
===============================================

Splitting each base decap into units drawn against the bases (one MIM over
each Q2 and each Q3) brought each connection to about 11 pH, but the units
are nearly lossless. With the damping resistor of each cascode-base unit
shorted in a copy of the extracted core, ``signoff sim signoff/lna.toml
environment --corner tt`` held mu above 1 with 60 pH in each unit, and gave
-0.51 at 50 GHz with 100 pH and -1.0 with 200 pH. Each unit now returns to
ground through its own rppd (10 ohm for each 0.98 pF unit of the cascode
base, 17 ohm for each 0.49 pF unit of Q3's base), so that a connection
longer than drawn is damped rather than resonant. The damping of the
cascode-base units costs 0.44 dB of high-gain S11 at ss_hot
(``signoff sim signoff/lna.toml sparam_hg --corner ss_hot --schematic``:
-11.54 dB, against -11.98 dB with those two rppd shorted in a copy). The
environment bench holds mu and both S11 rows with them at all five corners
(note 34).

29 Q3's collectors need a return of their own
=============================================

A local decoupling at the tank alone, shared by Lout and Q3's collectors,
brings back the loss of gain step of note 27 as soon as its connection has
inductance, since the diverted current then flows through the impedance that
the tank's cold end sees (design review DR-30: 11.87 dB of step at tt with
100 pH to a shared 20 pF decap). Q3's collectors now return to nine
0.98 pF MIMs of their own (net vq3, one over each Q3), fed from VDD through
a 14 ohm rppd, 24 um wide for the 4.9 mA of low gain at 125 C. The local
VDD decoupling is two 75 by 75 um MIMs, the kit's largest area of 5625 um²,
one of them through 10 ohm, about the square root of 1 nH over 8.4 pF, so
that it forms no undamped resonance with the supply's inductance.

30 First draw of the repairs failed DRC and LVS
===============================================

The first draw of the split decaps, Q3's return and the local decoupling
failed ``signoff run signoff/lna_core.toml --only drc,lvs``. LVS found VDD
shorted to vss where the head pads of xrq3, the wide rppd of Q3's return,
overlapped metal of the other net. DRC found wide via arrays with the
spacing of a small array (an array of more than 3 by 3 cuts needs 0.29 um
between rows), shapes off the 5 nm grid, a decoupling MIM above the kit's
largest area of 5625 um², and Metal4 trunks that ended at the edge of their
last track, so the vias there lacked their end-of-line enclosure. The head
pads now lie clear of the other net, ``cuts`` widens the row pitch of large
arrays, every shape is snapped to the grid, the decoupling is two MIMs of 75
by 75 um, and each trunk runs past the outer edge of its widest track. Both
checks pass on the revision that carries these notes.

31 Current density read 8.06 from a device matched by its kind
==============================================================

The first density run gave a ratio of 8.06: the routine gave the via group
of a small rppd the current of a wide rppd of the same kind, because it
matched layout devices to the operating point by kind. Devices are now
matched by kind and size (``w=24 l=1`` in um), and a device that matches
none, or several of different current, is an error.

32 Density operating point singular at ss_hot
=============================================

The density bench measures the current of every terminal through probes,
486 zero-volt sources in the extracted core. From a cold start the operating
point with the probes failed at ss_hot with a singular matrix during gmin
stepping, although the same deck without probes converges. The bench now
solves the plain deck first and starts the probed deck from a ``.nodeset``
of every node of it, then checks that both agree: each source current
within 1 % and the voltage of every net that carries more than 1 uA within
1 mV. The thermal nodes of the HBTs stop 9 mK apart and VREF 0.15 mV apart.

33 Single via cuts on VREF and Qref at ff_hot
=============================================

At ff_hot, where the rating is halved, the current density reached 0.984:
single Via3 cuts where the VREF trunk crosses a Metal3 track carried
0.197 mA against 0.200 mA, and one cut of Qref's strap carried 0.19 mA at
0.95 of its rating (``signoff sim signoff/lna.toml density --corner ff_hot``).
Each crossing and the strap now have two cuts, and the worst item at every
corner is the emitter track of Q1, 0.866 at ff_hot (``make rules``).

34 Shared ground inductance above 40 pH
=======================================

``make ground`` with 30, 40, 45, 50, 60 and 80 pH in the IP's ground, at
all five corners, held every environment row up to 40 pH (least mu 1.004,
high-gain S21 13.90 dB, S11 -10.11 dB, step 13.43 dB, all at 40 pH). At
45 pH the least mu was 0.979, at 50 pH 0.942, at 60 pH 0.874 and at 80 pH
0.747, all at ff_cold between 12 and 16 GHz, where Le's return, the input
shunt and the tap share the ground. The datasheet states 40 pH as the
largest shared ground inductance, and the environment rows are judged there.

35 Planted damping short not caught
===================================

The first planted case shorted the damping resistor of each cascode-base
unit in the schematic and in the layout. With the units drawn against the
bases the bench puts the 30 pH floor in each, at which the undamped units
are stable (note 28), so the environment bench did not fail and the case
would have proved nothing. The planted case is now the slip of drawing the
cascode base's decap again as one undamped 1.96 pF block beyond the end of
the Q2 and Q3 row, 150.7 um from the bases; the layout script estimates
170 pH for it, the bench takes 340 pH, and mu falls to -1.01 at 18.6 GHz in
high gain at tt.

36 Model reads high-gain S11 low since the base decaps were split
=================================================================

In the ``.ci/run`` of commit ce4db19 the model bench's high-gain S11 of the
model lay 0.22 to 0.50 dB below that of the extracted core (-11.70 against
-11.32 dB at tt, 0.50 dB at ss_cold), where it agreed within 0.06 dB before
the repairs; S21 agrees within 0.113 dB, NF within 0.022 dB and low-gain S11
within 0.03 dB. The cause is not yet found: the base of Q2 is now held
through 10 ohm units instead of one undamped MIM, which changes the reverse
path that the model's one-way coupling from the tank is fitted to at 7.7 GHz,
and the fit may no longer hold across the band. No row judges the model's
S11, and the datasheet gives the extracted core's. Not fixed yet.


37 Model linearity: the junction's exponential alone
=====================================================

The model's output current was first made exponential in the voltage on its
input capacitance at the junction's own scale, the output device's current
over gm (36.0 mV at tt), with the base node driven by the base current. Run
at tt on the cards of the model bench, it read an IIP3 of -10.8 dBm for tones
350 MHz apart, where the extracted core reads -2.67 dBm, and moved only
0.7 dB between 350 and 10 MHz. The emitter's degeneration at RF cancels most
of the junction's third order in the transistors, which the model's linear
input network cannot do. Runs of the extracted core at tt of commit f962f9e
with Q1's self-heating switched off moved the 40 MHz intercept by 0.25 dB
only (-5.65 to -5.90 dBm), so the thermal network was left out.

38 Model linearity: one fitted scale
====================================

With the exponential's scale fitted to the 350 MHz two-tone instead (95 mV
at tt), the model read -2.97 dBm at 40 MHz and -3.16 dBm at 10 MHz in high
gain, where the transistors read -5.65 and about -7.5 dBm. A scale 2.6 times
the junction's makes the base current's difference-frequency products 7 times
smaller, so the base node hardly acts. The model now keeps the junction's
own scale for the base current and fits a wider scale for the output current
alone.

39 Model linearity: base node read at the pin
=============================================

With the base node's impedance taken as the current injected at the core's
base pin sees it, the model read -6.78 dBm at 40 MHz and -9.12 dBm at 10 MHz
in high gain at tt, 1.1 and 1.6 dB below the transistors. Q1's emitter
resistance takes part of a low-frequency base voltage off the junction: the
emitter current per base volt above the thermal pole is 0.752 of Q1's own gm
at tt. The model bench now scales the base node's impedance by that share
from the same run. In the run of commit b1e8556 at tt (`signoff sim
signoff/lna.toml model model_close --corner tt`) the model then read
-5.54 and -6.40 dBm at 40 MHz in high and low gain against -5.65 and
-5.97 dBm for the extracted core, and -7.55 dBm at 10 MHz in high gain.

40 Level step ran away on its own source
========================================

The first level step of the model bench ramped the tone from -30 to -16 dBm
between 4 and 6 ns, with the level as a ``pwl(time, ...)`` in a behavioural
source that ended on the ramp. ngspice carries such a table on along its last
segment, so the level kept rising by 7 dB a ns, to +26 dBm at 12 ns, and the
extracted core at tt was driven far outside its supply (the base of Q1 swung
3.9 V peak to peak by 12 ns). The same ramp with a flat last segment, written
as a linear amplitude in the source, settled with the tone at -16 dBm. The
step deck now switches the tone on at full level, and the swing bench's table
ends on a hold.

41 Burst windows longer than the wakes need
===========================================

On commit f962f9e the burst took 579 to 691 s of one core at each corner,
more than any other bench, with tt the longest. Its 1320 ns ran in steps of
about 4.2 ps throughout, 30 points a period of the tone, because the
truncation error of the tone in the input network holds the step below the
10 ps limit, and it did so through the 240 ns power-down as well, where no
window is read. Every wake ends with the one-shot. The tone sits 0.6 to
2.1 dB below its settled level until the pulse ends, 123 to 190 ns after the
edge, and is within 0.1 dB of that level 40 ns later, so the 320 ns windows
ran about 110 ns past the slowest wake (207.7 ns at ss_hot). Read again from
the same runs, windows of 280 ns move no wake time by more than 0.1 ns and
no tone gain by more than 0.04 dB, and the envelope spreads 0.05 dB over the
settling span at ss_hot. At 240 ns it spreads 0.31 dB there, more than the
0.25 dB that the reading allows.

Each wake now has 280 ns, and the tone is off from the start of the long
power-down until 20 ns before the low-gain wake, so the power-down runs in
10 ps steps. The power-downs keep their lengths, and the sequence is
1200 ns. The figures and times of both commits at each corner are listed
below, before and after the change. The tone gains move by at most 0.04 dB
and the wake times by at most 0.21 ns (the low-gain wake at ss_hot, which
now starts after a power-down without the tone), and the least Vce of Q1 is
unchanged.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 16 18

   * - Corner
     - Longest wake (ns)
     - High-gain tone gain (dB)
     - Least Vce of Q1 (V)
     - CPU (s)
     - Time points
   * - tt
     - 153.07 / 153.06
     - 17.850 / 17.834
     - 0.6599 / 0.6599
     - 691 / 526
     - 283,916 / 232,480
   * - ss_cold
     - 184.35 / 184.35
     - 18.034 / 18.033
     - 0.5122 / 0.5122
     - 592 / 520
     - 283,891 / 232,287
   * - ss_hot
     - 207.72 / 207.93
     - 15.132 / 15.143
     - 0.6574 / 0.6574
     - 623 / 518
     - 284,639 / 232,895
   * - ff_cold
     - 123.56 / 123.55
     - 19.261 / 19.225
     - 0.6842 / 0.6842
     - 579 / 513
     - 283,124 / 231,969
   * - ff_hot
     - 129.14 / 129.12
     - 17.387 / 17.367
     - 0.8367 / 0.8367
     - 630 / 588
     - 283,995 / 232,626

A step limit of 100 ps, tried so that the power-down would run in still
larger steps, let the step reach 11 to 13 ps just after the enable edges
inside the windows at ss_hot, which the post refused, so the limit stays
10 ps.

42 Swing levels beyond compression
==================================

On commit f962f9e the swing took 475 to 649 s at each corner, with ss_cold
the longest, and its levels went on to -9 dBm, about 6 dB above compression
(note 11). Deep in compression the harmonics hold the step near 1.1 ps,
so the levels of -13, -11 and -9 dBm took 54 % of the time points of the
high-gain run at ss_cold, and -11 and -9 dBm alone 38 %. No figure at
compression uses those two levels. Compression lies between -17.91 and
-15.97 dBm at every corner in both modes, and the post reads P1dB and the
Vce figures between the levels on either side of it, which are -19 to
-15 dBm. The two top levels only raised the drift row, whose greatest value,
5.02 mV at ss_cold, was that of -9 dBm.

The sweep now ends at -13 dBm, one level beyond those that the figures use,
and the holds are unchanged, so each mode's transient is the first 212.4 ns
of the old one. P1dB, the greatest Vce and the least Vce of Q1 are unchanged
to the digits printed at every corner run, and the drift row now covers the
levels up to -13 dBm. A design whose compression moves above -13 dBm fails the post,
which finds no 1 dB compression. The figures and times of both commits at
each corner are listed below, before and after the change. The swing at
ss_hot was not run again, since its transient is part of the old one.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 16 16 20

   * - Corner
     - Greatest Vce (V)
     - Least Vce of Q1 (V)
     - Drift (mV)
     - CPU (s)
     - Time points
   * - tt
     - 1.2735 / 1.2735
     - 0.5863 / 0.5863
     - 4.450 / 2.564
     - 543 / 366
     - 231,884 / 144,098
   * - ss_cold
     - 1.3447 / 1.3447
     - 0.4466 / 0.4466
     - 5.019 / 3.167
     - 649 / 366
     - 238,264 / 149,989
   * - ff_cold
     - 1.5110 / 1.5110
     - 0.5924 / 0.5924
     - 2.219 / 1.980
     - 617 / 425
     - 247,574 / 156,336
   * - ff_hot
     - 1.1817 / 1.1817
     - 0.7548 / 0.7548
     - 3.438 / 1.659
     - 632 / 356
     - 217,085 / 133,193

43 Two layout builds removed each other's PCell code
====================================================

In the faults check of the ``.ci/run`` of commit 3d72dcd the planted
decap-block case failed to build: ``make gds`` stopped with
``/tmp/via_stack_code_pre.py`` missing. Signoff builds the planted cases at
once, each in its own copy, and the kit's PCell library writes each
preprocessed module under a fixed name in the temporary folder, then deletes
it, so one build deleted the file that the other was about to load. ``make
gds`` now points TMPDIR at the checkout's own ``build/tmp``.

44 Faults check of the model bench ran two corners at a time
============================================================

In the same run the steering-count case took the model bench through five
corners two at a time, about 5 minutes a corner, and the faults check took
14.8 minutes of a 35-minute ``.ci/run``. The model bench ran its transistor
decks one after another, and it fitted the large-signal part that the gain
step of the fault does not use. The bench is now two: ``model`` fits the
small-signal part alone and judges the agreement and the gain step, and
``model_full`` fits the whole card, judges its IIP3 at 350 MHz and writes the
cards that the records use. Both run their independent decks at once, each
ngspice on one thread, which brought the whole fit at tt from 240 to 133 s
and ``model_close`` from 429 to 307 s on an otherwise idle machine.

45 Model records stalled at -5 dBm a tone
=========================================

``make records`` of commit fc6fc5e failed at ss_hot: the two-tone deck of
the high-gain level sweep stopped at its first steps with a time step of
5e-24 s. The copy at -5 dBm a tone, 11 dB above the compression point, was
the cause; without it, or with a reltol of 1e-5, the deck ran. The model's
base current is exponential at the junction's own scale with nothing to
stand for the junction's series resistances, so at such a drive it asks for
amperes. The sweep of two tones now stops at -7.5 dBm a tone, and the
records give the model's IIP3 against level only up to there.

46 Model IIP3 at 10 MHz optimistic in low gain at ss_hot
========================================================

``make linearity-check`` of commit fc6fc5e put the model's IIP3 with tones
10 MHz apart within 1 dB of the extracted core in nine of the ten cases of
corner and mode, and 1.91 dB above it in low gain at ss_hot (-6.69 against
-8.61 dBm). That is the one case in which the fit needed a swing limit in low
gain (0.143 V) and the widest output scale (125 mV, against 93 mV at tt), so
less of the model's third order comes from the junction that the base node
acts on. The cause is not proven, and the case stays in the record as a
miss; no row judges it.

47 RFIN diodes on the signed-off input
======================================

The kit's ``diodevdd_2kv`` and ``diodevss_2kv`` at RFIN, on the signed-off
input (610 ohm shunt, Lb 0.70 nH, Le 155 pH), took high-gain S11 to
-6.05 dB and low-gain S11 to -6.19 dB at ss_hot (-8.01 and -8.14 dB at tt),
high-gain S21 to 13.71 dB and the worst NF from 2.69 to 2.91 dB, all at
ss_hot (``signoff sim signoff/lna.toml sparam_hg sparam_lg noise_hg gain_step
environment --samples 0`` of commit 6259824, extracted core). The diodes add
about 60 fF at RFIN beside the pad's 60 fF and the wire's 15 fF. With the
diodes, the shunt and RFIN's wire load on VSSIO through 40 pH, the least mu of
the environment bench was 1.0024. With the diodes alone moved back onto VSS
(40 pH), high gain became unstable at ff_cold: mu 0.965 at 17.0 GHz with 40 pH
in VSSIO and 0.977 with 500 pH (the environment bench on a copy of commit
48d6996). The diodes, the shunt and RFIN's wiring return to VSSIO, and the
input was chosen again with the diodes in place (notes 49 to 53).

48 Environment bench lost its operating point with the diodes
=============================================================

With the diodes in place the environment bench stopped at ss_cold with
"Transient op failed, timestep too small" after gmin and source stepping,
from every start that was tried: plain Newton, more gmin and source steps,
other tolerances, and each inductor of the bench replaced by a short in turn.
With 1e10 ohm node shunts in place of the sign-off's 1e11 ohm it converged,
and Q1's base moved by 0.5 mV. A fixed 1e10 ohm then failed at ff_hot on
another candidate, so the bench now tries the sign-off's shunts first and
reruns a failed operating point once with 1e10 ohm, saying so in its log.

49 The shunt alone cannot hold the match with the diodes
========================================================

First attempt at a worst NF of 2.3 dB with S11 of -10 dB. With the rppd
shunt kept and Lb, Le and the shunt chosen again, no point held even the
specification's -8 dB: the deepest worst S11 was -7.71 dB in high gain and
-7.51 dB in low gain with 550 ohm, Le 195 pH and Lb 0.5 nH, at an NF of
2.78 dB; 700 ohm with Le 175 pH gave 2.59 dB and -6.93 dB (``signoff sim`` of
the four small-signal benches on copies of commit 48d6996 with each
candidate, five corners for the finalists). Looking into RFIN the input is
about 25 ohm in series with -60 to -94 ohm over the corners, while the pad,
the diodes and the wire, about 135 fF at RFIN, lift the source that Lb and
the bond wire present there towards 100 ohm. Only a series Lb is off chip,
so the capacitance at RFIN bounds the real part that the port can see.

50 A resonator or a base-emitter MIM costs more than it holds
=============================================================

Second attempt. A spiral of 3 to 5 nH from RFIN to VSSIO tunes out the
capacitance at RFIN, but the coil model's oxide capacitance (10 fF plus 20 fF
per nH) reaches the substrate through 300 ohm, which takes the Q of a 4 nH
coil at 7.7 GHz to about 1.4. The best resonator, 5 nH with 600 fF in series
and a 2 kohm shunt, held S11 at -11.07 and -10.42 dB at an NF of 3.42 dB, and
at the same S11 every resonator lost 0.2 to 0.3 dB of NF to the shunt (the
same copies as note 49). Over a patterned ground shield the spiral keeps the
Q of 12 of its series resistance (``spiral_shielded``), and the NF at RFIN
falls to 2.0 to 2.3 dB, but the worst S11 stays at -6.7 dB, because a
lossless network cannot hold the match over the corners (``make circles``,
``doc/input_match.txt``). A base-emitter MIM lowers Q1's effective fT: 120 fF
with no shunt gave an NF of 2.88 dB with S11 of -4.54 dB, 40 fF with 1 kohm
2.58 dB with -7.03 dB.

51 Feedback alone matches high gain only
========================================

Third attempt. Feedback of 1.2 kohm and 70 fF from the tank to the base, with
Le 155 pH and Lb 0.5 nH and a 5 kohm DC path at RFIN, gave an NF of 2.36 dB,
high-gain S11 of -10.54 dB and S21 of 14.02 dB at ss_hot, but low-gain S11 of
-6.59 dB, a step of 12.88 to 13.87 dB, and an environment mu of 0.945 at
19 GHz at ff_cold (the same copies as note 49). The steering pair sits inside
the loop, so low gain keeps about a fifth of the feedback's conductance. A
DC block of 500 fF to 1 pF took high-gain mu to 0.49 near 10 GHz at ff_cold,
and feedback from the tap or from RFOUT to 0.31 to 0.39. With only a 10 kohm
DC path at RFIN, high-gain abs(S11) passed 1 near 0.75 GHz; 5 kohm holds it.

52 A different Q1 does not help the match
=========================================

Q1 of 2, 4 or 5 instances at the same 6 mA was judged on the schematic core
against the schematic's own baseline, because each would need a new layout
(``signoff sim`` on copies of commit 48d6996 without the layout key). Four
and five instances run at a lower fT that moves more over the corners:
S11 and NF were worse and S21 at ss_hot fell by 1.5 to 2 dB. Two instances
gained 0.65 dB of high-gain S11 and S21 but lost 0.17 dB of low-gain S11 and
0.13 dB of NF, and the mirror then tracked worse (10.9 % bias error at
ff_cold). On the same core, raising Le from 155 to 200 pH took the worst S11
from -7.37 to -8.61 dB at the same NF, which the built input takes up.

53 Feedback with a low-gain shunt leaves NF 0.29 dB over the aim
================================================================

Fourth attempt, built. The feedback of note 51 holds high gain, and a 280 ohm
shunt at RFIN, switched in by GSEL low through an NMOS, holds low gain, where
no row judges the NF. With Le 200 pH and Lb 0.40 nH, the Lb of the best S11,
the environment's least mu' from 10 to 25 GHz was 0.998 at 18.6 GHz, and with
Lb 0.56 nH 1.0027, below the 1.0045 of the signed-off design (the environment
bench on copies of commit 48d6996). Le 215 pH with Lb 0.62 nH takes it back
to 1.0045 over both VSSIO inductances (``doc/input_match.txt``) at the cost of
about 0.25 dB of S21. That input
gives a worst NF of 2.59 dB at ss_hot, 0.29 dB over the aim of 2.3 dB, with
S11 of -10.6 dB in high gain and -9.3 dB in low gain and S21 of 13.1 dB
(``doc/input_match.txt``). What remains is the price of the match with the
diodes' capacitance at RFIN: the floor with no shunt is 1.96 dB and loses
the match (-5.2 dB).

Three variants at the same Lb and Le were judged afterwards by the trade
study's benches (``judge`` of ``design/input_match.py`` on commit 3668852,
extracted core, five corners): 1.2 kohm of feedback with a 220 ohm low-gain
shunt gave 2.58 dB, S11 of -10.60 and -9.49 dB and S21 of 13.08 dB; 1 kohm
with 220 ohm 2.66 dB, -11.80 and -9.58 dB and 12.89 dB; 1 kohm with 280 ohm
2.67 dB, -11.83 and -9.42 dB and 12.88 dB. None holds low-gain S11 at -10 dB,
which Lb sets: the study's pick of 1 kohm and 220 ohm at Lb 0.38 nH held
-11.20 and -10.64 dB, but left the environment's least mu at 1.0002 and S21
at 12.90 dB (``doc/input_match.txt``), so the built input keeps 1.2 kohm,
280 ohm and Lb 0.62 nH.

54 A low-gain mode without gain stopped the S-parameter post
============================================================

With the low-gain shunt, low-gain S21 stays below 0 dB at every frequency at
ss_hot and ff_hot (least in the band -2.74 dB at ss_hot and -1.21 dB at
ff_hot, in the ``sparam_lg`` runs of the sign-off of commit b46e0b6), because
high-gain S21 is 13.1 dB at ss_hot and the step 15.3 dB there. The post's least mu over the
frequencies with gain then had no frequency to take and failed the bench.
Where a mode has no gain anywhere there is nothing for the extraction to
erode, so the post leaves that figure out and says so, and prints the others.

55 The model's input fit missed the feedback input
=================================================

With the feedback from the tank, the model bench stopped at tt, the corner
it was run at: "y11: the fit misses by 0.128 rms relative to the data (at
most 0.02)"
(``signoff sim signoff/lna.toml model --corner tt`` of commit 5400d5f). The
model carried the reverse path as a capacitance from the tank into RFIN whose
load on RFIN it left to the input's shunt elements, and fitted the input to
Y11 less that path's share in turns with gm. The feedback's 1.2 kohm sets
the high-gain match, so Y11 without it is no network the input can take,
and the first turn failed. The path is now a branch of series r_f and c_f
from a copy of the tank voltage into RFIN, fitted to Y12, and the input is
fitted to all of Y11 with the branch and its loop gain in it, gm at each step
the one that gives abs(Y21) at 7.7 GHz. The fit at tt found 1.10 kohm and
51 fF against the drawn 1.2 kohm and 70 fF, missed Y11 by 0.0078 rms, and the
model's S21 at 7.7 GHz came within 0.107 dB of the transistors
(``signoff sim signoff/lna.toml model --corner tt`` of commit 5be0ef7).
In the sign-off run of commit 90ed4f9 the fit of ss_hot then stopped at the
limit of 4000 evaluations with a miss of 0.0132 rms, within its bound, while
the input's shunt conductance crept towards zero in its log; it converges in
5943, and a fit may now take 20000 (``signoff sim signoff/lna.toml model
--corner ss_hot``, S21 within 0.081 dB).

56 The diodes' mean current held their displacement current
===========================================================

The swing bench printed 165 to 299 nA as what the RFIN diodes rectify at
-13 dBm, where RFIN swings by 0.12 V and the diodes cannot conduct
(the swing bench at the five corners on commit fa32883). ngspice's ``id`` of a
diode holds its junction's displacement current, and the window began at the
level's ramp, so its mean held the change of the junction's charge across
the window. The bench now takes ``capcur`` off ``id`` and averages over
154 whole cycles of the settled level; at tt the greater of the two is
1.5 pA, the reverse leakage of ``diodevdd_2kv`` at VDD, and a test deck with
one diode pair at 0.9 V peak gave 306 uA, so the figure does see conduction
(``signoff sim signoff/lna.toml swing --corner tt`` of commit 3668852).

57 Compression above the swing bench's top level
================================================

In the sign-off run of commit 90ed4f9 the swing post found no 1 dB
compression up to -13 dBm in high gain at ff_cold, where the gain at -13 dBm
had fallen by 0.98 dB. The feedback from the tank linearises the input: the
high-gain IIP3 at tt rose from -7.49 dBm (the fresh-clone run of commit
f1d710b) to -4.19 dBm in this run. The sweep
gains a level of -11 dBm, and P1dB at ff_cold is -12.93 dBm, with the
greatest Vce 1.457 V there (``signoff sim signoff/lna.toml swing --corner
ff_cold`` with the change). The RFIN diodes' figures move to the new top level.

58 The probed operating point of the density bench needed gmin stepping
=======================================================================

In the same run the density bench stopped at ss_hot in high gain: the
operating point with 486 probed terminals, started from the plain point's
nodes, failed dynamic gmin stepping and converged by true gmin stepping,
which the bench's log check read as a failure. A rerun with 1e10 ohm node
shunts converged without stepping but moved VREF by 1.1 mV against the plain
point, beyond the bench's 1 mV check, since every probe node gains a shunt.
The probed point may now be reached by gmin stepping that ngspice notes as
completed, and is then held to the plain point, which must still converge by
itself; at ss_hot the greatest ratio is 0.709 (``signoff sim
signoff/lna.toml density --corner ss_hot`` with the change).

59 The steering fault moved the step only inside its limits
===========================================================

In the sign-off run of commit 440a3ab every row held, but the faults check
failed: the planted case that draws three Q2 and eight Q3
(``tests/cases/faults/steering_count.patch``) took the model's gain step to
12.53 to 13.13 dB over the corners, inside the 12 to 18 dB of its row, against
15.21 to 15.72 dB without it. The low-gain shunt lowers low-gain S21, so the
step rose by about 1 dB with the feedback input, and the case's loss of
2.7 dB no longer reaches 12 dB. The project row ``model_step`` now holds the
model's step to the design target of 14.8 +/- 1.5 dB (13.3 to 16.3 dB),
which the design meets at every corner with 0.58 dB to spare at ss_cold and
the case misses at every corner. The specification's row ``gain_step`` keeps
12 to 18 dB.

60 Two model records stopped at their first time step
=====================================================

``make records REV=c07229a`` fitted the model with the feedback branch at
every corner and wrote 258 values, but two one-tone transients stopped:
high gain at ss_hot and low gain at ff_hot, each with "Timestep too small" at
40 fs in the deck that runs the 17 levels from -40 to 0 dBm side by side, so
that deck's compression record is missing at those two corners. The cause is
not found; the other corners' one-tone decks, every two-tone deck and the
model's small-signal runs completed, and the sign-off's model rows, which
use their own decks, hold at every corner. ``doc/model_records.csv`` lists
both failures.

61 Two mid-group units gave a step of 5 dB
==========================================

The mid group was first two of Q3's nine units, which without feedback give
20 log(4/2) = 6.0 dB below high gain. On the schematic of commit 3b7baf3's
parent with two units, ``signoff sim signoff/lna.toml gain_step --schematic``
gave a mid step of 4.86 to 5.13 dB over the five corners and 4.39 to 5.92 dB
over the 20 mismatch samples at tt, 0.39 dB inside the 4 dB end of the
project's row. The feedback from the tank to Q1's base lowers high-gain S21
by more than mid-gain S21, because its loop gain falls with the share of the
signal current that reaches the tank, so the step is compressed as the
low-gain step is (DR-31). The mid group was made three units, 20 log(5/2) =
8.0 dB without feedback, which gave 6.49 to 6.76 dB at tt, ss_hot and ff_cold
and 5.91 to 7.52 dB over the mismatch samples on the same schematic run. The
extracted core then took it above its window, and note 65 returns it to two.
62 The model bench found no Q2 on the schematic
===============================================

``signoff sim signoff/lna.toml model --corner tt --schematic`` on commit
3b7baf3 stopped with "found 3 Q1 and 0 Q2 units". The bench looked for Q1
and Q2 by their nets in the flat extracted netlist, where Q2's collector is
``coll``. In the schematic Q2 sits in ``cascode``, whose port ``out`` the
core wires to ``coll``, so the bench could not run while the drawn core
lacked the mid group. It now follows the subcircuits down from ``lna_core``
and names each device by its path. It finds the three Q1 and two Q2 units of
the schematic, and the devices of a flat netlist such as the extracted
core's (``tests/test_model_bench.py``).

63 The mid-gain two-tone ran in high gain
=========================================

The first ``model_full`` run with mid gain stopped at tt (schematic) with
"Error: supply: no such variable" in the transistor two-tone. The deck read
the supply for GMID with ``set supply = $&v(vdd)[0]``, which gave one value
after a 40 ps test transient but "set: too many args" after the 11 ns one,
so ngspice substitutes more than the indexed point. The alter that followed then
failed, so the mid-gain run repeated high gain, and only the error line in
the log stopped the bench. The decks now copy the value into a one-point
vector first (``let level = v(vdd)[0]``).

64 The high-gain input fit missed at ff_cold on the schematic
=============================================================

``signoff sim signoff/lna.toml model --corner ff_cold --schematic`` on commit
08b5f4a stopped in high gain with "y11: the fit misses by 0.0212 rms relative
to the data (at most 0.02)". Started from its own values, and again from the
mid-gain and the low-gain fits, the input reached the same 2.12 % rms, so the
model's input with its feedback branch does not follow the schematic's
high-gain Y11 at ff_cold within the fit's limit. Mid and low gain fit within
1.06 % and 0.46 % there. The limit is kept, because the bench judges the
extracted core, on which the two-mode model met it at every corner in the
sign-off runs. The model's figures at ff_cold in section 2 of the design notes
come from a run with the limit at 2.5 % in an uncommitted copy.
65 Three mid units put the mid step above its window
=====================================================

With the mid group of three Q3 units drawn (commit 0233ae5), the extracted
core gave a mid step of 7.35, 7.41 and 7.11 dB at tt, ss_hot and ff_cold, and
6.45 to 8.01 dB over the 20 mismatch samples at tt, beyond the 8 dB of its row
(``signoff sim signoff/lna.toml gain_step --corner tt,ss_hot,ff_cold``). The
three units had been chosen on the schematic, where the mid step was 6.68 dB
at tt, but the extracted core raises both steps by about 0.7 dB (the gain step
at tt is 15.40 dB extracted against 14.63 dB on the schematic). The mid
group is now two units, as the first plan had it, and the extracted mid step
is 5.60, 5.68 and 5.38 dB at the same corners and 4.91 to 6.29 dB over
mismatch at tt (the same command on commit 1636d70). Two units also keep
the mid-gain S11 inside its row: at ss_hot it is -8.04 dB, while the
extracted netlist of that run with a third unit moved onto the mid base gave
-7.66 dB.

66 Two planted cases no longer applied after the split of Q3
============================================================

Once Q3 was split into its two groups, ``git apply --check`` refused
``tests/cases/faults/steering_count.patch`` and ``cb_decap_block.patch``,
because the lines of the cascode netlist and of the band 2 loop of the layout
script that they rest on had changed. Both were written again against commit
1636d70. The steering case now draws the centre Q3 unit of the row as a
third Q2, which keeps the common centroid, and the model's step falls to
12.88 dB at tt, below the 13.3 dB of its row (``signoff sim signoff/lna.toml
model --corner tt`` on a patched copy). With the cascode base's decap as one
block, the environment bench gives a high-gain mu of -1.02 at tt (the same
command with ``environment``).

67 The first change to low gain was cut short by the power-down
================================================================

With the mode changes of the burst first added after its low-gain wake
(commit 4db20eb), ``signoff sim signoff/lna.toml burst --corner ss_cold``
stopped in its post: the change from high to low gain at 610 ns, read until
the power-down at 680 ns, had not settled, and its envelope moved 0.48 dB over
the last 7 ns of the window against the 0.25 dB allowed. At ss_cold low gain
is reached 61 ns after the edge, once the low-gain switch has closed. The
power-down now starts at 760 ns and the low-gain wake and every later phase
80 ns later, so that change is read for 150 ns. At ss_hot the later change
from mid to low gain took 78.6 ns of its 100 ns, so it is held 150 ns as well.
With both changes, every wake and change gives its figures at tt, ss_cold,
ss_hot and ff_hot, and the least Vce of Q1 over them is 0.502 V at ss_cold,
in the change from mid to high gain (the same command at those corners on
commit b37d556).

68 The drawn RF path detuned the tank and cost input match
=========================================================

Drawing Cin, the feedback, the low-gain shunt, the tap and the RFOUT
resistors into the core replaced the estimated wire loads with extracted
ones. On the extracted core (``signoff sim signoff/lna.toml sparam_hg
sparam_lg noise_hg --corner tt,ss_hot,ff_cold --samples 0`` on commit
3e1b19f, sizes of the lumped path) the high-gain peak fell to 7.15 GHz at
ss_hot, so the worst high-gain S21 dropped from 13.07 to 12.43 dB, high-gain
S11 rose from -10.62 to -9.01 dB, low-gain S11 from -9.31 to -8.85 dB and NF
from 2.59 to 2.75 dB, all at ss_hot. Three causes were found.

- The collector's own wiring, 192 fF in the extraction against 122 fF
  before, most of it the 7 um track out to C1 beside band 2 and the
  feedback's run down to Rfb beside Q1's base. C1 was cut from 20.5 to 17 um
  (437 fF) and C2 from 10 to 9.5 um (137 fF), which re-centres the band and
  keeps the tap ratio within the swing row. C1 of 15 um alone gave 13.50 dB
  and -10.82 dB but took Q2 to 1.73 V at ff_cold.
- lgmid routed through channel 5: its 10 fF to the grounds hang on RFIN
  through Rlg's 280 ohm as a lossy shunt and cost 0.16 dB of NF at ss_hot.
  Rlg now sits against the switch's drain.
- The base's capacitance to vss rose from 22 to 37 fF, most of it Cin's
  bottom plate. Taking 15 fF off it in the extracted netlist gave high-gain
  S11 of -11.16 dB and low-gain S11 of -9.72 dB at ss_hot. Cin was moved
  2.5 um nearer channel 0 and given one base stub of 0.3 um in place of two
  of 1 um, which leaves 35 fF.

With these mends (same command, on commit 18e75e3) the worst figures are
S21 13.19 dB, high-gain S11 -10.12 dB, low-gain S11 -8.99 dB and NF 2.60 dB,
all at ss_hot, with Q2 at 1.57 V at ff_cold. A feedback resistor of 1.04
kohm in place of 1.2 kohm gave high-gain S11 of -10.85 dB for 0.05 dB more
NF and was not taken.

69 The probed operating point of the density bench needed source stepping
==========================================================================

With the RF path drawn, ``signoff sim signoff/lna.toml density --corner
ss_hot`` stopped in high gain: true gmin stepping failed on the probed copy
of the extracted core and source stepping completed, which the bench refused
as a failed operating point. The plain operating point converges by itself
and the probed one must agree with it at every biased net, so the bench now
accepts a probed point that source stepping reached as it accepted one that
gmin stepping reached. The worst ratio is then 0.709 at ss_hot, on the
emitter track.

70 The model's close-tone IIP3 missed its row in low gain
=========================================================

On commit 4ffdaba, ``signoff sim signoff/lna.toml model_close --corner tt``
gave a model IIP3 with tones 40 MHz apart of -2.95 dBm in low gain against
-1.91 dBm from the transistors, an error of 1.04 dB against the 1 dB of the
row ``model_iip3_close``; the same run on commit 2add13e, before the RF path
was drawn, gave 0.80 dB (-2.75 against -1.95 dBm). The transistors moved by
0.04 dB. The model's low-gain two-port fit landed on another solution (gm of
38 mS against 18 mS, input inductance of 1.03 nH against 4.59 nH), and the
output exponential that is scaled to the 350 MHz two-tone then gives a
different close-tone figure. Every other model row holds at tt, ss_hot and
ff_cold. With the mid-gain shunt (run ``signoff run signoff/lna.toml`` of
commit 5959ebb) the error is 1.05 dB. Starting the low-gain input fit from
high gain's, as the mid-gain fit starts, gave the same solution and the same
1.05 dB (``signoff sim signoff/lna.toml model_close --corner tt``), so it was
not kept. The row stands in the pending list with its best figure.

71 Mid gain missed its input match on the extracted core
========================================================

On commit 38e32e9, ``signoff sim signoff/lna.toml gain_step sparam_mg
--corner tt,ss_hot,ff_cold`` on the extracted core gave a mid-gain S11 of
-7.53 dB at ss_hot against the row's -8 dB (-9.01 dB at tt, -9.19 dB at
ff_cold). The feedback's loop gain falls with the share of the signal
current that reaches the tank, so it holds the mid-gain match less well
than the high-gain one. The mid step was 5.83, 5.86 and 5.59 dB and
high-gain S21 at 7.7 GHz 16.02, 14.01 and 16.67 dB (tt, ss_hot, ff_cold).
An ideal resistor from RFIN to ground in the mid-gain deck of the same core
gave an S11 at ss_hot of -9.34 dB for 400 ohm, -8.90 dB for 600 ohm and
-8.51 dB for 900 ohm.

Mid gain now has a shunt of its own that reuses Rlg: R2 (rppd, 2 by 0.6 um)
from lgmid to mgmid and an NMOS switch from mgmid to VSSIO, gated by midb,
which is high in mid and low gain. R2 takes the larger share of the branch,
because the switch's resistance rises most at ss_hot. Off in high gain, the
switch is a lossy load on RFIN that grows with its width: on the schematic
(``signoff sim signoff/lna.toml noise_hg --schematic --corner ss_hot``) the
worst high-gain NF was 2.42 dB with an 8 um switch, 2.37 dB with 5 um and
2.30 dB with 0.3 um. Two sizes were drawn and run on the extracted core.

- An 8 um switch: mid-gain S11 -9.64 dB at ss_hot, mid step 6.88 dB at tt
  and 6.28 to 7.56 dB over 20 mismatch samples there, but a worst
  high-gain NF of 2.79 dB at ss_hot against 2.61 dB on commit 38e32e9
  (``signoff sim signoff/lna.toml noise_hg sparam_hg --corner
  tt,ss_hot,ff_cold`` on both).
- A 6 um switch, which is kept: the figures below.

The figures of the kept sizes come from the extracted core of commit
f872da7, and the baselines from that of commit 38e32e9.

.. list-table::
   :header-rows: 1

   * - Figure (command)
     - tt
     - ss_hot
     - ff_cold
   * - Mid-gain S11, dB (``sparam_mg``)
     - -13.46
     - -9.55
     - -16.64
   * - Mid step, dB (``gain_step``)
     - 6.86
     - 6.60
     - 6.83
   * - High-gain NF, worst, dB (``noise_hg``)
     - 1.69 (1.59)
     - 2.75 (2.61)
     - 1.15 (1.08)
   * - High-gain S11, dB (``sparam_hg``)
     - -13.88 (-13.86)
     - -9.64 (-9.93)
     - -13.46 (-12.63)
   * - High-gain S21 at 7.7 GHz, dB (``gain_step``)
     - 15.94 (16.02)
     - 13.89 (14.01)
     - 16.62 (16.67)
   * - Low-gain S11, dB (``sparam_lg``)
     - -11.96
     - -8.97
     - -14.94

Each command is ``signoff sim signoff/lna.toml BENCH --corner
tt,ss_hot,ff_cold -j 3``, with the baseline in brackets. Mid-gain mu is at
least 1.0050 at all five corners. At ss_cold and ff_hot the mid step is 7.03 and 6.65
dB and mid-gain S11 -12.00 and -14.34 dB. Over 20 mismatch samples at tt
(``signoff sim signoff/lna.toml gain_step --corner tt --samples 20``) the mid
step spans 6.27 to 7.54 dB and the gain step 15.03 to 16.88 dB. The
environment bench (``signoff sim signoff/lna.toml environment --corner
tt,ss_hot,ff_cold -j 3``) gives a worst S11 of -9.15 dB (low gain, ss_hot),
-10.28 dB in mid gain, mu of at least 1.0022, a gain step of 14.78 to 15.06
dB and a mid step of 6.28 to 6.54 dB. The mid-gain shunt costs 0.14 dB of
high-gain NF and 0.12 dB of high-gain S21 at ss_hot.

With the shunt, ``signoff sim signoff/lna.toml model --corner
tt,ss_hot,ff_cold -j 3`` stopped at tt and ff_cold: the mid-gain input fit,
started from the high-gain one, ended 0.10 rms off Y11 at tt (0.13 at
ff_cold) against the 0.02 allowed. High gain's shunt conductance g_in is
near zero (2e-12 S at tt), mid gain's now about 1.1 mS, and the fit moves
the log of an element that far only slowly. The mid-gain fit now takes g_in
from the default start and the rest from high gain; the same command then
met model_agreement (0.14 dB), model_step and model_mid_gain (0.05 dB),
all at ss_hot.

72 The density bench's probed point failed in mid gain at ff_hot
================================================================

In the run ``signoff run signoff/lna.toml`` of commit 5959ebb, with the
mid-gain shunt, the density bench stopped at ff_hot: in mid gain the probed
copy of the extracted core went through dynamic gmin stepping, true gmin
stepping and source stepping, each failing, and ngspice gave up on the
operating point. The plain point converged. A retry with every node tied to
ground through 10 Gohm failed the same way, while one with 1000 iterations
(``itl1`` and ``itl6``) in place of 100 converged by dynamic gmin stepping.
The bench now retries the probed point once with those iterations, and
still holds it to the plain point; ``signoff sim signoff/lna.toml density
--corner ff_hot`` then gave a worst ratio of 0.865.

73 The planted cb decap block shorted the collector to ground
============================================================

In the same run the faults check could not judge
``tests/cases/faults/cb_decap_block.patch``: its 1.96 pF block, drawn just
beyond band 2, landed on the output block that the drawn RF path put there,
and the patched core's collector was shorted to VSS. The block now sits
beyond the output block; on a patched copy of commit 22a33f2, LVS and DRC
pass and the environment bench gives a high-gain mu of -1.04 at tt against
its row's 1.

74 The burst with every change of mode ran past the time-out
============================================================

With the mode changes and the mid-gain wake added after the specification's
burst, the one deck simulated 2170 ns, and a corner took 13 to 14 minutes of
one core on a shared machine. In the run ``make datasheet REV=22a33f2``,
made beside the model records and the crossings, ss_hot had not finished
after the sign-off's 30 minutes, so the wake-up, function and Vce rows had no
value there. The changes now run in a deck of their own, ``burst_modes``
(1340 ns, a cold high-gain wake, every change of mode that the burst does not
make, and the mid-gain wake), beside the burst (1280 ns). ``signoff sim
signoff/lna.toml burst burst_modes --corner tt,ss_hot,ss_cold -j 6`` took
11.3 minutes for all six runs, and every row held: the longest wake was
210.3 ns at ss_hot in either deck, and the least Vce of Q1 0.486 V at
ss_cold in the change from mid to high gain. The fresh-clone ``.ci/run`` of
commit 42581e3 then took 32.8 minutes, because ``burst_modes`` started once
the locked rows' benches had started and ran 585 to 684 s a corner. It now
starts from the low-gain operating point with GMID high instead of a cold
wake and runs the five changes and the mid-gain wake in 920 ns (``signoff
sim signoff/lna.toml burst_modes -j 5``: the mid-gain wake 123.8 to 211.6 ns,
the least Vce of Q1 0.485 V at ss_cold), its rows come first among the
project rows, and ``make check`` measures the kit rules without the density
corner table, whose figure the sign-off's own row holds.
