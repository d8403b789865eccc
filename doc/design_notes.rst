.. ---------------------------------------------------------------------------
.. design_notes.rst  input, model, environment, layout and run-time records
.. ---------------------------------------------------------------------------

============
Design notes
============

1 Input network
===============

RFIN carries the pad's 60 fF to the board's ground, the two RFIN diodes' 60 fF
at 0 V to VSSIO and about 8 fF of its own drawn wiring, ahead of Cin and Q1. Only Lb is off chip, so this
capacitance bounds the real part that the port can see, and the signed-off
610 ohm shunt, which added its noise in full, no longer held the match with
the diodes in place (failure notes 47 and 49). The built input holds it in
three parts:

- feedback of 1.2 kohm and 70 fF from the tank to Q1's base, whose noise is
  divided by the loop gain. The 70 fF blocks DC; a larger block takes mu below
  1 near 10 GHz at ff_cold (failure note 51);
- a 280 ohm shunt from RFIN to VSSIO through a 10 um NMOS that an inverter
  from GSEL turns on in low gain, where the steering pair leaves about a fifth
  of the feedback's loop gain; off, it leaves a few fF at RFIN;
- a 5 kohm DC path from RFIN to VSSIO, which holds RFIN and the diodes at
  0 V and damps a mode near 0.75 GHz.

Le is 215 pH and Lb 0.62 nH: the Lb of the best S11 (0.38 to 0.40 nH) leaves
the environment's mu' from 10 to 25 GHz at 0.998 to 1.0002, and 0.62 nH holds
it at 1.0045, the margin of the signed-off design, at the cost of about
0.25 dB of S21 (failure note 53).

``design/input_match.py`` (``make circles``) made the trade table
``doc/input_match.txt``. It first simulates the extracted core from RFIN to
RFOUT with ngspice ``.sp`` and ``donoise`` for each candidate and Le, in both
modes at the five corners, takes the source point that Lb, the bond wire and
the pad present at RFIN, and picks for each the Lb of the best worst S11. Each
family's pick of least NF among those with S11 of -10 dB (or, with none, the
best S11), the signed-off shunt, the floor with no shunt and the built input
are then run through the sign-off's own benches (``sparam_hg``, ``sparam_lg``,
``noise_hg``, ``gain_step`` over the corners and 20 mismatch samples, and
``environment``) on a copy with the candidate. Its second table, from the
run on commit 35f06e2, gives (worst over the five corners, extracted core):

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 9 12

   * - Candidate (Lb, Le)
     - NF (dB)
     - S11 hg (dB)
     - S11 lg (dB)
     - S21 (dB)
     - env mu
   * - Signed-off 610 ohm shunt with the diodes (0.70 nH, 155 pH)
     - 2.91
     - -6.05
     - -6.19
     - 13.72
     - 1.0024
   * - Floor, no shunt (0.70 nH, 155 pH)
     - 1.96
     - -5.17
     - -5.10
     - 14.40
     - 0.9434
   * - Kit spiral of 5 nH with 600 fF (0.52 nH, 155 pH)
     - 3.32
     - -10.74
     - -9.94
     - 13.80
     - 1.0030
   * - Shielded spiral of 3.5 nH with 600 fF (0.78 nH, 185 pH)
     - 2.39
     - -7.69
     - -6.88
     - 14.05
     - -0.8510
   * - 80 fF base-emitter MIM, 1 kohm shunt (0.42 nH, 195 pH)
     - 2.75
     - -7.07
     - -6.84
     - 12.61
     - 1.0022
   * - Feedback of 1 kohm alone (0.50 nH, 200 pH)
     - 2.45
     - -12.62
     - -7.35
     - 13.23
     - 0.9877
   * - Feedback of 1 kohm, 220 ohm in low gain (0.38 nH, 215 pH)
     - 2.49
     - -11.20
     - -10.64
     - 12.90
     - 1.0002
   * - Built: 1.2 kohm, 280 ohm in low gain (0.62 nH, 215 pH)
     - 2.59
     - -10.62
     - -9.31
     - 13.07
     - 1.0025

Every worst NF lies at ss_hot. The built input misses all three aims of the
input: its worst NF is 2.59 dB against 2.3 dB, its low-gain S11 -9.31 dB
against -10 dB and its S21 13.07 dB against 14 dB, while every row of the
specification holds. The floor with no shunt is already 1.96 dB, so 0.34 dB
was left for whatever holds the match over the corners with 135 fF at RFIN.
The feedback costs about 0.5 dB of it, and the shielded spiral, the one
candidate under 2.5 dB, holds no better than -7.7 dB and leaves high gain
unstable in the environment. Lossless matching cannot follow Q1's capacitance
over the corners, and every lossy element that can costs noise; the step from
2.49 to 2.59 dB buys the environment's mu back from 1.0002 to 1.0025. The
table also gives S22, the step over the corners and over mismatch, mu from
0.1 to 30 GHz and the least mu and mu' from 10 to 25 GHz, with the ideal
supply and in the environment. The 500 ohm shunt's row holds no figures: one
of its mismatch samples found no operating point.

.. figure:: input_match.png

   Noise circles and available-gain circles of the built input in high gain
   at 7.7 GHz, tt, extracted core, with the source point through Lb, the
   bond wire and the pad (``make circles`` on commit 35f06e2)

2 Behavioural model against the transistors
===========================================

The Verilog-A model ``model/lna.va`` (``make model``) is fitted at each corner to short runs of the extracted core, then run in the same decks (``benches/model/model.py``, fit in ``lamband/fit.py``). The ``model`` command bench fits its small-signal part alone, from ``.sp`` and ``.noise`` runs, and judges the agreement and the gain step; ``model_full`` fits the whole card and judges its IIP3 at 350 MHz. The reverse path is a branch of series r_f and c_f from a copy of the tank voltage into RFIN, fitted to Y12, because the feedback from the tank sets the high-gain match, and the input is fitted to all of Y11 with that branch and its loop gain in it (failure note 55). Its large-signal part follows the circuit. Q1's junction is exponential at its own scale, and the nonlinear part of its base current drives a base node whose impedance is that of a current injected at the core's base pin, less the share that Q1's emitter resistance takes off the junction. The output current is exponential at a wider scale, fitted to a two-tone 350 MHz apart, because the emitter's degeneration at RF cancels most of the junction's third order, and it falls once the tank swings below a limit fitted to one level step (failure notes 37 to 40). The following table gives the model against the extracted core at tt of the design before the protected input, from the run of commit b1e8556 (``signoff sim signoff/lna.toml model model_close --corner tt``, where ``model`` still fitted the whole card) and, for 10 MHz, the transistor runs of ``make linearity-check`` of commit fc6fc5e, whose core and model are the same.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - High gain, model
     - High gain, transistors
     - Low gain, model
     - Low gain, transistors
   * - IIP3, tones 350 MHz apart at -25 dBm
     - -2.68 dBm
     - -2.67 dBm
     - -3.13 dBm
     - -3.13 dBm
   * - IIP3, tones 40 MHz apart at -30 dBm
     - -5.54 dBm
     - -5.65 dBm
     - -6.40 dBm
     - -5.97 dBm
   * - IIP3, tones 10 MHz apart at -30 dBm
     - -7.55 dBm
     - -7.49 dBm
     - -8.58 dBm
     - -7.95 dBm
   * - Gain lost with the tone at -16 dBm (high) and -10 dBm (low)
     - 1.23 dB
     - 1.22 dB
     - 3.50 dB
     - 2.79 dB

In the five-corner run of the model bench of commit b1e8556 (``signoff sim signoff/lna.toml model -j 5``) its S21 at 7.7 GHz agreed with the transistors within 0.113 dB and its NF within 0.023 dB, and its S11 within 0.03 dB in low gain but only within 0.50 dB in high gain (failure note 36); no row judges the model's S11. The high-gain gain lost at -16 dBm agrees within 0.05 dB at every corner. In low gain the model needs no swing limit except at ss_hot and loses up to 0.71 dB more than the transistors at -10 dBm (3.50 against 2.79 dB at tt). ``make linearity-check`` of commit fc6fc5e (``doc/linearity_check.csv``) found the model's IIP3 with tones 10 MHz apart within 1 dB of the extracted core in nine of the ten cases of corner and mode, from 0.07 dB at tt in high gain to 0.85 dB at ss_cold in low gain, and 1.91 dB optimistic in low gain at ss_hot (-6.69 against -8.61 dBm), where the record marks the miss; the committed model before it was 2.8 to 7.1 dB optimistic in every case. The ``model_close`` bench fits the model at tt and runs it beside the extracted core with tones 40 MHz apart, and the project row ``model_iip3_close`` holds the difference to 1 dB; the fault that draws three Q2 and eight Q3 (``tests/cases/faults/steering_count.patch``) aims at the gain step of ``model``, the short bench (failure note 44). ``make records``, ``make linearity-check`` and ``make datasheet`` work on an export of a named commit (README, section 4), and the committed records, linearity check and datasheet name the commit whose runs made them.

Mid gain has a parameter set of its own (prefix ``mg_``), fitted at each corner from the same decks: every model deck runs high, mid and low gain in turn, raising GMID for mid gain, and the mid-gain wake is the wake deck with GMID tied high, run beside the high-gain one. GSEL and GMID weight the three sets as the mode table of the architecture gives them (GMID counts only while GSEL is high), so with GMID low the model's equations are those of the two-mode model, and the small-signal figures of high and low gain came out unchanged to the seven printed digits at tt. The large-signal fit moves every mode's scale in the same rounds, so the exponential scales of high and low gain moved by up to 0.005 % at tt and their model IIP3 by less than 0.001 dB. The mid-gain input fit starts from the high-gain one, because Q1 is the same device, which takes it from 7.6 s to 0.02 s. Its shunt conductance starts from the default instead, because mid gain has a shunt of its own at RFIN (failure note 71). The project row ``model_mid_gain`` holds the mid-gain S21 at 7.7 GHz to 0.5 dB, and ``model_iip3`` takes mid gain into its 350 MHz comparison. The close-tone decks keep high and low gain, because their transistor run takes about 1.5 minutes a mode: ``model_close`` took 200 s at tt on the schematic with the three-mode fit beside that run, and held its row with 0.67 dB (``signoff sim signoff/lna.toml model_close --corner tt --schematic`` on commit 410a384). With mid gain the model bench took 10.6 s at tt (9.6 s before) and ``model_full`` 132 s (99 s before), on the schematic. The mid-gain figures of the model are listed below against the schematic, with the transistors' from the same bench in brackets (``signoff sim signoff/lna.toml model_full --corner CORNER --schematic`` on commit 08b5f4a). At ff_cold the high-gain input fit misses its limit on the schematic, so that column comes from a run with the limit raised (failure note 64).

.. list-table::
   :header-rows: 1

   * - Mid gain
     - tt
     - ss_hot
     - ff_cold
   * - S21 at 7.7 GHz
     - 7.50 (7.51) dB
     - 5.93 (5.91) dB
     - 8.10 (8.12) dB
   * - S11, greatest in the band
     - -11.58 (-11.28) dB
     - -10.24 (-10.27) dB
     - -10.84 (-10.55) dB
   * - NF, greatest in the band
     - 5.14 (5.14) dB
     - 5.91 (5.92) dB
     - 4.67 (4.67) dB
   * - IIP3, tones 350 MHz apart at -25 dBm
     - -1.18 (-1.18) dBm
     - -0.64 (-0.64) dBm
     - -1.53 (-1.53) dBm
   * - Gain lost at -13 dBm
     - 1.39 (1.37) dB
     - 1.93 (1.90) dB
     - 0.91 (0.94) dB
   * - Wake-up, -40 dBm tone within 1 dB
     - 139 (143) ns
     - 189 (192) ns
     - 110 (115) ns
   * - Mid-gain step, high less mid gain
     - 6.59 (6.68) dB
     - 6.80 (6.83) dB
     - 6.41 (6.49) dB

3 Environment
=============

The sign-off extracts capacitance only and feeds the core from an ideal supply and ground, so the ``environment`` command bench (``benches/environment/environment.py``) copies the extracted core of each corner, puts an inductor in series with every decap of each on-chip AC-ground connection, and sweeps S-parameters from 0.1 to 100 GHz in both modes with VDD fed through 1 nH and 0.5 ohm and ``ground_ph`` of ``signoff/lna.toml`` in the IP's ground. Each inductor is twice the layout script's estimate for its net, and no less than 30 pH, the MIM's and the via stack's own inductance: 30 pH on each unit of the cascode base (estimate 11.1 pH), of Q3's base (11.1 pH) and of Q3's collector return (10.6 pH), and 42.46 pH on each half of the local decoupling (estimate 21.2 pH). The four ``env_`` rows of the table are its figures. With the RF path drawn in the core, the bench also puts an inductor in the return of each of its connections: 30 pH under C2 and under RFOUT's 500 ohm shunt to VSS, and 30 pH under Rdc and 79.26 pH under the low-gain switch's source to VSSIO, so the VSSIO returns see both their own and the pin's inductance. On commit 18e75e3, ``signoff sim signoff/lna.toml environment --corner tt,ss_hot,ff_cold --samples 0`` held every row, with a least mu of 1.0022 at ff_cold, least high-gain S21 of 12.65 dB and greatest S11 of -9.20 dB, both at ss_hot. The RFIN diodes, the DC path and the input shunts return to VSSIO, which the bench feeds through ``vssio_ph`` of its own (40 and 500 pH, each a run), beside ``ground_ph`` (40 pH) in VSS. On the extracted core of commit 8f7237b, ``python3 benches/environment/ground.py --values 40,45,50,60 -j 8`` (the command of ``make ground``) held every row at 40 pH in VSS, with a least mu of 1.0025, and at 45 pH the least mu was 0.993 at 17.0 GHz in high gain at ff_cold, so the datasheet states 40 pH as the largest VSS inductance; the design before the protected input held 40 pH with 1.0045 (commit ce4db19, where 45 pH gave 0.979). With 40 pH in VSS, ``signoff sim signoff/lna.toml environment -D vssio_ph=10,20,40,100,200,500,1000,2000`` on the same commit held every row from 10 to 1000 pH in VSSIO, and with 2000 pH the least mu was 0.939 at 17.8 GHz at ff_cold. With the diodes on VSS, high gain was unstable at ff_cold (failure note 47). The same bench on the design as signed off before the repairs (commit d2728d2, only the 30 pH floor on its two base decaps) gave a least high-gain mu of -1.14, high-gain S21 of 7.39 dB and a gain step of -0.15 dB at ss_hot (failure note 27).

The planted case ``tests/cases/faults/cb_decap_block.patch`` draws the cascode base's decap again as one undamped 1.96 pF block beyond the end of the Q2 and Q3 row, in the schematic and the layout script; the layout script estimates 170.1 pH for it, and in the ce4db19 run the faults check caught it by ``env_mu``, -1.04 at ff_hot.

4 Current density
=================

The ``density`` command bench (``benches/density/density.py``) takes the operating point of each mode at each corner with a probe on every device terminal of the extracted core, and ``lamband.rules`` judges every drawn wire and via group that carries bias current against the process specification's Maximum Current Densities (11 years at 105 C, halved at 125 C): each track with the whole current of its net, each via group with the current of the device it serves. The worst item at every corner is Q1's 7 um Metal3 emitter track, 6.06 mA against 7.0 mA at ff_hot (0.866, ``make rules``).

5 Layout of the core
====================

``layout/lna_core.py`` (``make gds``) places the kit's PCells in rows and wires them to horizontal Metal3 tracks in the channels between the rows, with Metal4 trunks in a gutter on the left for nets that reach several channels. Q1's three instances share a row with Qref between them at the same orientation. Q2 and Q3 are one row in the common-centroid order Q3 Q3 Q3 M Q2 Q3 Q2 M Q3 Q3 Q3, where M is a unit of the mid group (section 7); above each device sits its own base decap unit with its damping rppd, and above each Q3 its collector decap, so each AC-ground connection is about 21 to 23 um long. Rb, the 30 compensation units and the beta-correction units form one rppd array with a shorted dummy at each end, and the two bypass transmission gates sit side by side, each gate of the Rb bypass drawn as four fingers. Cdec and the two 75 by 75 um MIMs of the local VDD decoupling form the top row, tapped down into the last channel. Substrate ties ring both HBT rows.

The RF path is drawn in two places of its own. Cin, Cfb, Rfb, the low-gain shunt with its switch and inverter, and Rdc form an input band under channel 0, below Q1's row, over a channel of their own (channel 5); Cin's bottom plate and Cfb's top plate reach the base track of channel 0 on one 0.3 um stub each. RFIN is Cin's top plate and a TopMetal1 stub over a Metal4 plate on VSSIO, and every drawn part at RFIN returns to the VSSIO track of channel 5, which taps no substrate: the switch's body and the rppd bodies sit in the core's one p-substrate on VSS. Rlg sits against the switch's drain, because each fF on lgmid hangs on RFIN through 280 ohm (failure note 68). The mid-gain shunt's R2 and switch sit right of Rlg, the switch's source on the VSSIO plate under RFIN; its gate, midb, is taken over the low-gain switch on Metal3 and down to channel 5 on Metal4, because the way down on the right passes RFIN (failure note 71). C1, C2, Rser and Rsh form an output block beside band 2 at the end of the coll track of channel 2, which C1's bottom plate meets through a Metal4 plate as wide as the capacitor; the feedback leaves that plate on Metal4 down the right edge of the core and reaches Rfb on a track of channel 5. RFIN and the tap are labelled on TopMetal1, RFOUT on Metal3. With the RF path the core measured 351.3 um by 381.1 um, 133,880 um² (``lna_core.area_um2`` of ``signoff run signoff/lna_core.toml`` on commit 18e75e3), and the extraction puts 35 fF from the base to VSS and 192 fF on the collector. With the mid group's controls and the mid-gain shunt it measures 351.3 um by 392.8 um, 137,990 um² (the same figure in the ``.ci/run`` of commit 42581e3).

Before the RF path was drawn, the core measured 340.7 um by 321.3 um, 109,467 um² (``make gds`` and the ``lna_core.area_um2`` figure of ``signoff run signoff/lna_core.toml`` in the ce4db19 run), and its wiring adds 2.07 pF, of which 176 fF sit on the cascode node and 55 fF on the base of Q1 (the ``lna_core.wiring_fF`` figure, and the capacitors on each net of ``build/signoff/lna_core/netlists/lna_core.spice`` of that run). The GDS is built into ``build/`` and never committed.

The script measures two kit rules on its own geometry with ``lamband/rules.py`` (``make rules``, which fails on a miss): the largest distance from N+ outside a well to a contacted substrate tie (LU.b, 20 um or less) and the least space beside a wide line on Metal1 to Metal5 and TopMetal2. The figures of ``make gds`` on commit ce4db19 are listed below. The measurement samples N+ on a 0.1 um grid and at every vertex, and holds the rule to the figure plus 0.07 um.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
     - Figure
   * - LU.b, N+ outside a well to a substrate tie
     - 20 um or less
     - 18.59 um
   * - Metal1 wider than 0.3 um, run above 1 um
     - 0.22 um or more
     - 1.15 um
   * - Metal2 wider than 0.39 um, run above 1 um
     - 0.24 um or more
     - 0.25 um
   * - Metal3 wider than 0.39 um, run above 1 um
     - 0.24 um or more
     - 0.60 um
   * - Metal4 wider than 0.39 um, run above 1 um
     - 0.24 um or more
     - 0.60 um
   * - Metal5 wider than 0.39 um, run above 1 um
     - 0.24 um or more
     - 0.80 um
   * - Metal5 wider than 10 um, run above 10 um
     - 0.6 um or more
     - 0.80 um
   * - Metal1 to Metal4 wider than 10 um
     - 0.6 um or more
     - no such line
   * - TopMetal2 wider than 5 um, run above 50 um
     - 5 um or more
     - no such line

The script also writes ``build/gds/lna_core.wires.json``: every drawn wire and via group that carries bias current, with its layer, its width or cut count and the net or device terminal whose current it carries, for the density bench, and each on-chip AC-ground connection with its drawn path. For each connection it prints the drawn length and the partial self-inductance of a straight bar of that length, width and metal thickness (``lamband.rules``, with the metal thicknesses of the SG13G2 process specification), which the environment bench doubles. The RF path's five connections are those of one device to a ground of its own (``return`` and ``device`` in the file), and the bench puts its inductor in that device's return alone. On commit ce4db19, for the RF path on commit 18e75e3 and for the mid-gain switch on commit f872da7:

.. list-table::
   :header-rows: 1

   * - Connection
     - Units
     - Drawn length
     - Estimate
   * - Cascode base decap units (cb)
     - 2
     - 22.9 um
     - 11.1 pH
   * - Q3 base decap units (q3b)
     - 9
     - 22.9 um
     - 11.1 pH
   * - Q3 collector return decaps (vq3)
     - 9
     - 20.7 um
     - 10.6 pH
   * - Local VDD decoupling, plain half (vdd.1)
     - 1
     - 36.7 um
     - 19.4 pH
   * - Local VDD decoupling, damped half (vdd.2)
     - 1
     - 40.2 um
     - 21.2 pH
   * - C2's return to VSS (tap.c2)
     - 1
     - 4.1 um
     - 1.4 pH
   * - RFOUT's 500 ohm shunt to VSS (rfout.rsh)
     - 1
     - 1.8 um
     - 0.4 pH
   * - Rdc's return to VSSIO (rfin.rdc)
     - 1
     - 3.8 um
     - 2.2 pH
   * - Low-gain switch's source to VSSIO (lgmid.mlg)
     - 1
     - 42.3 um
     - 39.6 pH
   * - Mid-gain switch's source to VSSIO (mgmid.mmg)
     - 1
     - 31.8 um
     - 20.8 pH

The script also writes the core's LEF abstract, ``build/gds/lna_core.lef``, which ``signoff/lna_core.toml`` lists for the sign-off's LEF check. The macro is a block of the core's size, with its origin at the drawing's lower left corner, so the script moves the drawing there before it writes the GDS. Each of the eleven ports is the labelled shape of its net on its own metal (RFIN on TopMetal1, the others on Metal3), every other piece of metal from Metal1 to TopMetal1 is an obstruction, and TopMetal2, which the core does not use, is obstructed over the whole core, so that no chip wiring crosses RFIN, the base or the collector.

.. figure:: lna_core.png

   Layout of lna_core

6 Run times
===========

On a fresh clone of commit 21aa19a, with mid gain and the RF path drawn, ``.ci/run`` with an empty HOME took 26.9 minutes on 8 cores with nothing else running and ended with exit status 0, over the 25 minutes aimed at: ``signoff run signoff/lna.toml`` ended SIGNOFF OPEN with the lock compared, its one missed row ``model_iip3_close`` on the pending list, its benches in 1334 s and its faults check in 246 s, and ``signoff/lna_core.toml`` SIGNOFF PASS with its LEF check. The commit before, 42581e3, took 32.8 minutes, because its ``burst_modes`` deck ran 1340 ns from a cold wake and started late (failure note 74). The whole circuit's transients dominate: the burst takes 480 to 660 s a corner, ``burst_modes`` about 400 s, and the swing 335 to 525 s.

On a fresh clone of commit 459f80e, with the protected input, ``.ci/run`` with an empty HOME took 20.5 minutes on 8 cores with nothing else running and ended with exit status 0: ``signoff run signoff/lna.toml`` ended SIGNOFF PASS with the lock compared, its benches in 956 s and its faults check in 207 s, and ``signoff/lna_core.toml`` SIGNOFF PASS. The earlier runs are described below.

``make sim`` and the last three run at most ``JOBS`` ngspice runs at once (8 by default). Each first installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, klayout) with pip. ``.ci/run`` checks that the tools and the kit are there, makes a virtual environment of the run outside the checkout for the Python packages, prints ``signoff/pending`` and runs ``make check``. On a fresh clone of commit f1d710b with an empty HOME it took 18.7 minutes on 8 cores with nothing else running: 17.1 minutes for the benches of ``signoff run signoff/lna.toml``, 32 s for its faults check, under 30 s for ``signoff/lna_core.toml``, and the rest for pytest, the layout and ``make rules``. Signoff starts the benches in the order of the rows that read them, locked rows first, so the linearity bench, whose row is the last locked one, ends the run. The fresh-clone run of ce4db19 had taken 24.1 minutes. The burst and the swing were then shortened (failure notes 41 and 42): the burst took 513 to 588 s of one core at each corner at commit e68b250, against 579 to 691 s at commit f962f9e, and the swing 356 to 425 s against 475 to 649 s, in ``signoff sim`` runs three at a time on a shared machine. The model bench was split and runs its independent decks at once, because the faults check gives the steering case two cores and reruns its bench at five corners (failure note 44). The linearity bench took 474 s at tt at commit f962f9e; a reltol of 1e-5 in place of 1e-6 ran it in 288 s but moved IIP3 from -7.49 to -7.10 dBm, so its deck is unchanged. ``make sim`` runs every bench of ``signoff/lna.toml`` in one ``signoff sim`` call. On a fresh clone of commit a63754c with an empty HOME it took 8.5 minutes on 8 cores, package install and layout included, and printed every bench's figures at tt.

7 Mid gain
==========

Mid gain splits the steering device. Two of Q3's nine units (xq3h and xq3i) take their bases from a net of their own, q3m, each with its own damped 0.49 pF decap drawn against its base like every other unit, and sit in the common-centroid row beside Q2's two units. With GSEL and GMID high, the control ties q3m to the cascode base while the other seven units stay grounded, so Q2 and the mid group share the signal current and the tank loses about half of it. Low gain ties both groups, so its step is the one of nine units against two. The mid group's switches copy those of q3b: a NAND of GSEL and the inverted GMID gives midb, which is high in mid and low gain, q3m is filled from VDD through 2.4 kohm, and the 10 um PMOS to the cascode base closes 17 to 54 ns later, so that the cascode base is never pulled down.

Two units give 20 log(4/2) = 6.0 dB without feedback. The feedback from the tank compresses every step, because its loop gain falls with the tank's share, and the extraction raises both steps by about 0.7 dB, so three units, chosen on the schematic, took the extracted mid step beyond 8 dB over mismatch and two are kept (failure notes 61 and 65). For the same reason the feedback holds the mid-gain match less well than the high-gain one, and mid gain has a shunt of its own at RFIN: a second rppd of 2 by 0.6 um and a 6 um NMOS switch to VSSIO, driven by midb, hang on the low-gain shunt's inner node, so the branch is about 465 ohm at tt and 515 ohm at ss_hot. Off in high gain, the switch's capacitance hangs on RFIN through 280 ohm and costs 0.14 dB of high-gain NF at ss_hot (failure note 71).

The figures below are the worst over the five corners of ``signoff run signoff/lna.toml`` in the ``.ci/run`` of a fresh clone of commit 42581e3, on the extracted core; the mismatch figures come from 20 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Project row
     - Worst
     - Where
   * - Mid step, high less mid gain at 7.7 GHz
     - 4 to 8 dB
     - 6.60 to 7.03 dB
     - ss_hot, ss_cold
   * - Mid step over mismatch
     - 4 to 8 dB
     - 6.27 to 7.54 dB
     - tt
   * - Mid-gain S11 across the band
     - -8 dB or less
     - -9.55 dB
     - ss_hot
   * - Mid-gain mu, 0.1 to 30 GHz
     - 1 or more
     - 1.0050
     - ss_cold
   * - Mid step in the environment bench
     - 4 to 8 dB
     - 6.28 to 6.67 dB
     - ss_hot, ss_cold
   * - Model mid-gain S21 against the transistors
     - 0.5 dB or less
     - 0.051 dB
     - ss_hot

In the environment bench, mid gain's least mu is 1.0029 and its greatest S11 -10.28 dB (ss_hot). Beside the specification's burst, the ``burst_modes`` bench starts from the low-gain operating point with GMID high, changes to mid gain, to low gain, to high gain (GMID falls in low gain), to mid gain and back to high gain, and wakes once in mid gain after a 40 ns power-down in which GMID rises (failure note 74). On commit 21aa19a (``signoff sim signoff/lna.toml burst_modes -j 5``) the mid-gain wake took 123.8 to 211.6 ns, like the others, the slowest change settled in 78.5 ns (mid to low gain at ss_hot), and the least Vce of Q1 through every change was 0.485 V at ss_cold (project rows ``wake_up_modes`` and ``vce_q1_modes``).
