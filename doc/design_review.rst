.. ---------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ---------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan was reviewed before any circuit existed, and the first cut of the
schematic added findings of its own. The table below holds each failing case,
its severity, the fix or the reason for none, and the bench or run that covers
it. Rows DR-1 to DR-8 come from the review of the plan, and their figures are
first-order estimates worked by hand from the kit's model cards. Rows DR-9
onwards were found while the first cut was simulated on the schematic, with
figures from runs of the bench named in their last column, and change the
architecture, so they are listed here for the same review. Rows DR-15 to DR-19
come from the review of the first cut, which worked its cases on copies of the
first-cut netlists at all five corners. Their fixes were then built and run on
the extracted core. Rows DR-20 to DR-22 come from the review of the
behavioural model and its bench, with figures from the run of the model bench
in ``make signoff`` of commit 29318a9. Rows DR-23 to DR-33 come from the
review of the signed-off design, which put the inductances that the
capacitance-only extraction cannot see back by hand into copies of the
extracted typical-corner S-parameter decks of commit 9533c4d, swept from 0.1
to 100 GHz, and from a second review of the repairs that it planned, on the
same decks at tt, ss_hot and ff_cold with ideal added parts. Their figures
are the reviews' own. DR-23 to DR-33 are repaired, with the runs named in
their last column. Rows DR-34 to DR-42 come from the review of the design in
its environment, on copies of the extracted decks of commit 5ae7cc3, and from
a second review of the protected input and the modes that it proposed. Rows
DR-43 to DR-46 were found while the protected input was built, with figures
from the runs named in ``doc/failures.rst``, notes 47 to 59. DR-47 to DR-51
were found while the mid-gain mode and the drawn RF path were built, with
figures from the runs named in ``doc/failures.rst``, notes 61 to 74.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Every wake at tt and ss_hot. A bypass of Rb alone left the base of Q1
       IB1 times Rb high, so Q1 tried to run 11 to 28 mA.
     - The one-shot also bypasses the N times Rb resistor of Qref through a
       switch of 1/30 width.
     - ``burst`` prints the peak VDD current and the peak current per emitter
       of Q2 in each wake.
   * - DR-2
     - high
     - Single-emitter Q2 and Q3 ran 3 mA per emitter, left Q1 0.35 V at
       ss_cold and moved the cascode node impedance between modes.
     - Q2 and Q3 are 2 and 9 instances of Nx = 10. Lb and Le are chosen over
       both modes.
     - ``sparam_lg`` and ``gain_step`` at every corner, least Vce of Q1 in
       ``burst`` and ``swing`` (project rows ``vce_q1_burst``,
       ``vce_q1_swing``).
   * - DR-3
     - high
     - ss_cold at 1.425 V. Switches in the DC bias path dropped IB1 and an NMOS
       bypass could not lift the base.
     - No switch between Qref and Rb. Cdec sits on a branch that carries no
       DC current. Every switch at VREF level is a transmission gate.
     - ``supply`` prints the emitter current of Q1 against 30 times IREF
       (project row ``q1_bias``).
   * - DR-4
     - medium
     - Cold start at ss_cold. The one-shot ended before IREF had charged Cdec,
       and a short power-down did not re-arm it.
     - The RC node is discharged while EN is low. The pulse is at least 1.3
       times the ss_cold charge time.
     - ``burst`` at every corner, with a 30 ns power-down.
   * - DR-5
     - medium
     - The planned burst had no warm high-gain wake and only long
       power-downs.
     - Burst sequence of cold, warm and low-gain wakes with short and long
       power-downs.
     - ``burst`` itself.
   * - DR-6
     - medium
     - mu tends to 1 at the sweep ends with a lossless output.
     - rppd shunt of 500 ohm and series rppd of 10 ohm at RFOUT.
     - ``sparam_hg`` and ``sparam_lg`` from 0.1 to 30 GHz, both ends included.
   * - DR-7
     - low
     - Shunting IREF in power-down hid 200 uA from the power-down current.
     - Series switch in the IREF path. Both figures count the IREF pin.
     - ``supply`` prints ``i_off_ua`` as VDD plus IREF pin current.
   * - DR-8
     - low
     - Le's series resistance dropped a voltage that Qref did not see.
     - Qref's emitter carries 30 times the DC resistance of Le (23.6 ohm for
       195 pH at a Q of 12).
     - ``supply``, as DR-3.
   * - DR-9
     - high
     - Warm wake at ss_hot with Cdec on VREF for all of EN. Cdec held VREF plus
       the compensation drop, Qref shed the excess at each wake and Q1 reached
       3.4 times its current. Wakes took up to 282 ns.
     - The branch switch of Cdec closes only during the one-shot, so Cdec
       holds the bypassed VREF that the next wake needs.
     - ``burst`` peak currents and wake times at every corner.
   * - DR-10
     - high
     - An rhigh compensation chain (-2300 ppm/K against +170 ppm/K of Rb) moved
       Q1 by +31 % at ss_cold and -21 % at ff_hot.
     - The chain is 30 rppd units equal to Rb, with a 24 fF MIM across it
       against ringing, and a beta correction of 2.7 units.
     - ``supply`` (``q1_bias``) at every corner.
   * - DR-11
     - high
     - S11 at the HBT corners. Cje moves by 17 % and fT with it, so the input
       reactance ran from -88 to -136 ohm and S11 reached -7.2 dB at ss_hot
       and -7.8 dB in low gain at ff_cold with Lb and Le chosen at tt.
     - A 600 ohm rppd shunt at RFIN lowers the input Q. Lb and Le are chosen
       on the worst S11 over both modes and all five corners. High-gain NF
       at tt rises from 0.8 dB to 1.95 dB, and is 2.76 dB at ss_hot.
     - ``sparam_hg``, ``sparam_lg`` and ``noise_hg`` at every corner;
       ``design/input_match.py``.
   * - DR-12
     - high
     - Swing at tt. A 140 ohm tank let Q2's collector swing 1.1 V above its
       0.8 V operating point before the gain compressed, so Vce reached 1.89 V.
     - The tap presents 60 ohm (Lout 0.97 nH, C1 790 fF, C2 70 fF), for
       about 2 dB of S21.
     - ``swing`` at every corner (row ``vce``).
   * - DR-13
     - medium
     - Gain select while active at ss_cold. Closing the low-gain switch at
       once let the cascode base charge the base decap of Q3 and pulled Q1 to
       0.21 V.
     - The low-gain switch closes late, after q3b has been filled from VDD
       through 2.4 kohm.
     - ``burst`` (GSEL change at 810 ns).
   * - DR-14
     - medium
     - Gain step at tt of 13.6 dB. Q3's 1 pF base decap, divided by its small
       RF beta, doubled Q3's emitter impedance.
     - 4.5 pF on the base of Q3.
     - ``gain_step`` at every corner and over 20 mismatch samples.
   * - DR-15
     - high
     - S11 without the input shunt. With Lb and Le chosen again over both
       modes and five corners the best worst-case S11 was -7.3 dB on the
       schematic, and -6.7 dB on the extracted core.
     - The shunt stays. ``make circles`` sweeps shunt, Le and Lb on the
       extracted core and takes the least NF that holds S11 at -9 dB in both
       modes at every corner, and within 0.05 dB of it the most gain: 610 ohm,
       Le 155 pH, Lb 0.70 nH. The largest shunt that holds -9 dB, 789 ohm,
       needs Le of 195 pH and gives 0.03 dB less NF for 0.6 dB less gain. The
       trade table is ``doc/input_match.txt``.
     - ``sparam_hg``, ``sparam_lg`` and ``noise_hg`` at every corner on the
       extracted core; ``make circles``.
   * - DR-16
     - medium
     - Every wake lasts as long as the one-shot. The bypass loads the RF base,
       so the tone sits 1.2 to 2.5 dB low during the pulse, and at ss_hot it
       dips 1.66 dB after the pulse while VREF takes up the compensation drop.
     - No circuit change. The wake stays near 200 ns, with 100 ns of margin
       to the 300 ns limit.
     - ``burst`` prints, for each wake, the tone level in the pulse
       (``tone_in_pulse_db``) and the least level in the 40 ns after it
       (``tone_after_pulse_db``), both against the settled level.
   * - DR-17
     - medium
     - ``swing`` read Vce 12 ns after an operating point, before the base
       bias had settled under the large signal, so the 60 ohm tank was chosen
       on a figure 0.19 V too high and gave up S21.
     - Each input level is held 30 ns in one transient, and the movement of
       the figures between the last two 4 ns windows is judged. The tap was
       chosen again: 86 ohm at ss_hot and 90 ohm at ff_cold.
     - ``swing`` at every corner (rows ``vce``, ``vce_q1_swing``,
       ``vce_settled``).
   * - DR-18
     - low
     - ``supply`` measured the power-down current only from a cold start, so
       the leakage of the nodes that power-down holds was never exercised.
     - A second power-down follows both gain modes, and both currents are
       printed under one name.
     - ``supply`` at ff_hot (stretch row ``powerdown``).
   * - DR-19
     - low
     - mu is 1.0048 near 27 GHz at every corner in both modes, set by the
       self-resonance of Lb where the input network is nearly lossless, so
       the row says nothing about the core.
     - None needed. The S-parameter benches also print the least mu where
       abs(S21) is above 0 dB (``mu_gain_min``).
     - ``sparam_hg`` and ``sparam_lg`` at every corner.
   * - DR-20
     - medium
     - The model's IIP3 comes from two tones 350 MHz apart over an 8 ns
       record, -2.2 dBm in high gain at tt on the extracted core, while the
       linearity bench with tones 10 MHz apart gives -7.5 dBm. A record of
       IIP3 on the model would overstate narrow-spacing linearity by 5 dB.
     - None in the model, which has no bias path that a beat frequency can
       reach. The IIP3 row stays on the linearity bench, and the datasheet
       names the spacing of every IIP3 figure.
     - ``model`` and ``linearity``, datasheet sections 4 and 8.
   * - DR-21
     - medium
     - CI time. The model bench runs a 340 ns wake and two 11 ns two-tone
       transients of the extracted core at every corner, about 4 minutes at
       tt, and its fault runs it again at all five corners after drawing a
       copy of the core.
     - The wake is a single wake, run at reltol 1e-3, which reads the wake
       time within 0.13 ns of reltol 1e-4 at tt and ss_cold in a third of
       the time. The two-tone records are short, read by a fit that lets the
       tones drift (failure note 23), and stay at reltol 1e-6, because 1e-4
       moved the IIP3 by 0.85 dB at tt.
     - The time of ``.ci/run`` on a fresh clone, 26.2 minutes at commit
       58e2213; section 6 of the design notes gives the later runs.
   * - DR-22
     - low
     - The model compresses 5 dB later than the circuit (P1dB -11.6 against
       -17.0 dBm in high gain at tt), because only its input stage limits.
     - None. The datasheet gives the compression of the extracted core, and
       the model record is labelled as the model's (failure note 26).
     - ``make records``, datasheet section 9.

   * - DR-23
     - high
     - The cascode base was decoupled by one 36 um MIM about 100 um of
       0.6 um track from Q2's bases. With an inductance in series with it
       high gain was unstable at tt: 25 pH gave abs(S11) 1.013 at 79 GHz,
       100 pH abs(S11) 1.11 at 42 GHz, 200 pH abs(S22) 2.06 at 29.9 GHz. The
       extraction sees no inductance and the mu row stops at 30 GHz.
     - The decaps of the cascode base and of Q3's base are split into one
       unit drawn over each Q2 and each Q3, each returning through its own
       rppd (failure notes 27 and 28). The layout script prints the drawn
       length and estimated inductance of each AC-ground connection, about
       11 pH for each base unit.
     - ``environment`` at every corner (project row ``env_mu``, 0.1 to
       100 GHz in both modes, twice each estimate and at least 30 pH), and
       the planted case ``cb_decap_block.patch``, caught by ``env_mu``.
   * - DR-24
     - high
     - No supply decoupling inside the IP. With VDD through 1 nH and 0.3 ohm
       high-gain S21 fell to 10.5 dB at tt and the gain step almost vanished,
       as Q3's and the tank's currents met in the supply's inductance.
     - A local VDD decoupling block (``circuits/decoupling.spice``): 8.4 pF,
       and 8.4 pF through 10 ohm that damps its resonance with the supply,
       drawn in the top row of the core on the VDD and ground tracks.
     - ``environment`` with VDD through 1 nH and 0.5 ohm at every corner
       (rows ``env_s21``, ``env_s11``, ``env_step``, ``env_mu``); the landed
       design's figures in that bench are failure note 27.
   * - DR-25
     - medium
     - ngspice treats a node named gnd as ground, so no bench could put an
       inductance in the IP's ground. With it renamed in a copy, 50 pH of
       shared ground gave mu 0.65 at 11.2 GHz in high gain at tt.
     - The ground node is vss in every subcircuit, the model and the layout
       labels (commit d2728d2). The largest shared ground inductance at
       which every environment row holds is found by ``make ground`` and
       stated in the datasheet: 40 pH (failure note 34).
     - ``environment`` with ``ground_ph`` of ``signoff/lna.toml`` (40 pH) in
       the IP's ground; ``make ground`` outside CI.
   * - DR-26
     - high
     - Electromigration. 2 um Metal3 tracks carried 3 mA/um against the
       process specification's 2 mA/um, and each collector stub of Q2 took
       0.5 mA a via against 0.4 mA. Nothing checked current density.
     - Tracks are widened and vias added. ``lamband.rules`` measures every
       wire and via group that carries bias current against the process
       specification's Maximum Current Densities, from operating points of
       the extracted core (failure notes 31 to 33).
     - ``density`` at every corner (project row ``current_density``),
       ``make rules``, and the known-answer and garbled-input cases of
       ``tests/test_density.py``.
   * - DR-27
     - medium
     - The model's linearity is that of tones 350 MHz apart: with tones
       10 MHz apart it is 2.9 to 6.3 dB optimistic in IIP3, and it
       compresses at -11.6 dBm against -17.0 dBm.
     - Q1's junction drives a base node through its base current, with the
       node's impedance from a run of the base pin less the share that the
       emitter resistance takes off the junction; the output current has a
       scale fitted at 350 MHz and a swing limit fitted to one level step
       (failure notes 37 to 39). At tt the model is within 0.43 dB of the
       extracted core at 40 MHz and within 0.64 dB at 10 MHz, and at 10 MHz
       it misses 1 dB only in low gain at ss_hot (1.91 dB).
     - ``model_close`` at tt in CI (row ``model_iip3_close``) and
       ``make linearity-check`` at every corner outside CI.
   * - DR-28
     - low
     - The committed model records name an absolute build path and a tree
       with local changes, so no revision can reproduce them.
     - ``make records``, ``make linearity-check`` and ``make datasheet``
       export a named commit with ``git archive`` and run there, and each
       record names that commit.
     - The committed records, linearity check and datasheet.
   * - DR-29
     - high
     - A fixed base stopper cannot hold both the 100 GHz bench and S11 while
       the decaps stay where they were: with 100 pH, 20 ohm left mu -0.78
       at 42 GHz at ff_cold, 30 ohm took high-gain S11 to -7.52 dB at
       ss_hot.
     - No stopper in the base. The inductance comes down first, by the
       split decaps of DR-23, and the damping sits in series with each
       decap unit, where it costs 0.44 dB of high-gain S11 at ss_hot on the
       schematic (failure note 28). The bench takes twice each drawn
       estimate with a 30 pH floor.
     - ``environment`` at every corner with rows ``env_s11`` and ``env_mu``.
   * - DR-30
     - high
     - One local decap shared by Lout and Q3's collectors brings DR-24 back:
       with 100 pH to it the step at tt was 11.87 dB.
     - Q3's collectors return to nine MIMs of their own (net vq3), fed from
       VDD through a 14 ohm rppd, and the bench puts a separate inductance
       in each return (failure note 29).
     - ``environment`` at every corner (row ``env_step``) and the mismatch
       step of ``gain_step``.
   * - DR-31
     - medium
     - Feedback from the output side to the base matches high gain far
       better than low gain; it would trade the gain step and low-gain S11
       for high-gain S11.
     - The trade table of the input candidates carries the gain step over
       the corners and over mismatch, high-gain S21 and low-gain S11 as
       columns. Feedback alone left low-gain S11 at -6.59 dB (failure note
       51), so the built input adds a shunt switched in for low gain
       (DR-43).
     - ``make circles`` (``doc/input_match.txt``); ``sparam_lg``,
       ``gain_step`` and its mismatch row.
   * - DR-32
     - medium
     - A transistor two-tone at 40 MHz spacing at every corner in both modes
       would more than double the model bench's time and CI would pass
       25 minutes.
     - The model bench keeps its short transistor runs (a 350 MHz two-tone,
       one level step and a small-signal run of the base node), and the
       fault aims at its gain step. The 40 MHz comparison is the bench
       ``model_close``, at tt only.
     - CI time of a fresh clone's ``.ci/run`` (Design notes, section 6).
   * - DR-33
     - medium
     - A ratio judged against the 105 C table at the highest-current corner
       passes tracks at twice their rating at 125 C, and one gain mode hides
       the other's currents.
     - Each corner's currents, in both modes, against that corner's rating,
       derated by Black's law from 105 C (halved at 125 C).
     - ``density`` at every corner in both modes, ``make rules``, and the
       derating cases of ``tests/test_density.py``.
   * - DR-34
     - medium
     - The crossing record was of commit 6928b4a, before the split decaps,
       the local decoupling and Q3's own return; run again on 5ae7cc3 its
       worst NF was 2.83 dB at slow transistors and fast passives at 125 C,
       above every sign-off corner.
     - ``make crossings`` runs after every change of the core, with the
       low-gain S-parameters and the environment bench among its benches,
       and its record names the commit.
     - ``make crossings`` on commit 90ed4f9 (``doc/crossings.rst``): every
       row held, worst NF 2.60 dB at passive_bcs_ss_hot.
   * - DR-35
     - low
     - abs(S22) is about 0.7 from 1 to 100 GHz (-4.68 dB in the band at
       ss_hot in high gain); a resistor that brings it to -10 dB costs
       about 3.5 dB of S21.
     - No row, because the output drives the on-chip second stage. The
       datasheet gives S22 in both modes at every corner, and the trade
       table carries it.
     - Datasheet sections 4 and 5; ``doc/input_match.txt``.
   * - DR-36
     - medium
     - In the environment at ff_cold mu' is 1.0045 at 18.2 GHz; any change
       at the input that lowers it can break the mu rows without touching
       the band.
     - The trade table carries the least mu and mu' from 10 to 25 GHz, with
       the ideal supply and in the environment. The built input keeps
       1.0045 there; with Lb of 0.40 or 0.56 nH it fell to 0.998 and 1.0027
       (failure note 53).
     - ``doc/input_match.txt``; ``environment`` rows at every corner.
   * - DR-37
     - high
     - RFIN had no ESD protection. The kit's 2 kV diodes on the signed-off
       input took high-gain S11 to -6.05 dB and the worst NF to 2.91 dB at
       ss_hot.
     - ``circuits/protection.spice`` puts ``diodevdd_2kv`` and
       ``diodevss_2kv`` at RFIN, outside the drawn core, and the input is
       chosen with them in place (failure notes 47 to 53). The datasheet
       states the cells, their rating and the supply clamp that the chip
       must provide.
     - Every bench that includes the top level; ``make circles``.
   * - DR-38
     - medium
     - A bypass mode needs a switch on both RF pins, whose off state costs
       high-gain S11 and whose on state cannot be matched.
     - Not built (DR-41).
     - None; no bypass is built.
   * - DR-39
     - high
     - The diodes on the IP's ground with 40 pH in it made high gain
       unstable at ff_cold (mu 0.937 at 16.6 GHz; 0.965 at 17.0 GHz with
       the shunt already on its own return).
     - The diodes and the input's parts at RFIN return to VSSIO, a ground
       pin of its own. The environment bench puts 40 pH in VSS and runs
       VSSIO at 40 and 500 pH.
     - ``environment`` rows in both modes at every corner.
   * - DR-40
     - medium
     - With the diodes and no shunt the worst NF is 1.96 dB at ss_hot with
       S11 of -5.2 dB, so an aim of 2.0 dB left nothing for the element that
       holds the match.
     - The aim is 2.3 dB with S11 of -10 dB in every mode and S21 of 14 dB,
       with the floor as the first row of the trade table. The built input
       gives 2.59 dB, -10.6 and -9.3 dB and 13.1 dB, and misses all three
       aims (failure note 53).
     - ``doc/input_match.txt``; ``noise_hg`` and the S-parameter benches.
   * - DR-41
     - medium
     - A bypass cannot be matched through Lb, the bond wire and the pad (S11
       of about -4 dB even through an ideal link), and its off state costs
       high-gain S11.
     - The bypass is not built: the UWB signals stay far below compression,
       and out-of-band blockers have to be amplified with the wanted signal.
     - None; no bypass is built.
   * - DR-42
     - medium
     - The planted case proposed for the bypass moved high-gain S21 by only
       0.13 to 0.38 dB, so no row would catch it.
     - With the bypass gone the case goes too.
     - None; no bypass is built.
   * - DR-43
     - medium
     - Feedback from the tank holds high gain, but the steering pair sits
       inside its loop, so low gain keeps about a fifth of the feedback and
       its S11 stays at -6.6 dB at ss_hot.
     - A 280 ohm shunt at RFIN to VSSIO through a 10 um NMOS, switched in by
       GSEL low through an inverter at the top level, holds low gain, where
       no row judges the NF. Off, the switch leaves a few fF at RFIN. It
       also lowers low-gain S21 to below 0 dB at the hot corners, so the
       S-parameter post leaves out its least mu over the frequencies with
       gain where there are none (failure note 54).
     - ``sparam_lg``, ``gain_step`` and its mismatch row, ``burst`` (the
       change to low gain), ``environment``.
   * - DR-44
     - medium
     - Without the shunt's damping, high gain in the environment has a mode
       near 19 GHz at ff_cold with 40 pH in VSSIO: mu 0.925 with no shunt and
       0.945 with feedback alone.
     - Le and Lb are chosen with the environment's mu and mu' from 10 to
       25 GHz as a column of the trade table: 215 pH and 0.62 nH.
     - ``environment`` at every corner; ``make crossings``.
   * - DR-45
     - medium
     - The model's input fit could not take an input whose match a feedback
       from the tank sets: the model bench stopped at tt, the corner it was
       run at, so the model rows had no figure (failure note 55).
     - The model's reverse path is a branch of series r_f and c_f from a
       copy of the tank voltage into RFIN, and the input is fitted to all of
       Y11 with the branch in it.
     - ``model`` and ``model_full`` at every corner (``model_agreement``,
       ``model_step``, ``model_iip3``); the fit case of 1.2 kohm and 70 fF
       in ``tests/test_fit.py``.
   * - DR-46
     - medium
     - With the feedback input the step is 15.2 to 15.7 dB, and a steering
       pair of 3 against 8 gives 12.5 to 13.1 dB, which the 12 to 18 dB
       rows pass, so the planted steering case caught nothing (failure
       note 59).
     - The model's step row holds the design target of 14.8 +/- 1.5 dB.
     - ``model_step`` at every corner; the faults check of
       ``signoff/lna.toml``.
   * - DR-47
     - medium
     - The mid step is not the 20 log(4/2) = 6.0 dB of two Q3 units. The
       feedback from the tank compresses every step, so two units give 4.9
       to 5.1 dB on the schematic, and the extracted core raises both steps
       by about 0.7 dB, where three units give 7.35 dB at tt and 8.01 dB in
       the worst mismatch sample (failure notes 61 and 65).
     - Two units, chosen on the extracted core.
     - The mid-step rows at every corner and over mismatch.
   * - DR-48
     - medium
     - Mid gain keeps only part of the feedback's match, because the loop
       gain falls with the tank's share of the signal current: mid-gain S11
       is -7.53 dB at ss_hot on the extracted core (failure note 71).
     - A mid-gain shunt at RFIN that reuses the low-gain shunt's resistor,
       with a second resistor and a 6 um switch of its own to VSSIO, about
       515 ohm at ss_hot. Its off capacitance costs 0.14 dB of high-gain NF
       at ss_hot.
     - ``s11_mg``, ``env_s11`` in every mode, ``noise_hg``.
   * - DR-49
     - high
     - Drawn into the core, the RF path carries more capacitance than the
       estimated wire loads: 192 fF on the collector against 122 fF, so the
       high-gain peak fell to 7.15 GHz at ss_hot and S21 to 12.43 dB, and
       37 fF from the base to the substrate; high-gain S11 rose from -10.62
       to -9.01 dB there (failure note 68).
     - C1 and C2 trimmed to 17 and 9.5 um, Cin nearer the base track on one
       narrow stub, Rlg against its switch.
     - The S-parameter and noise rows on the extracted core.
   * - DR-50
     - high
     - RFIN's own wiring lands on the substrate, which is VSS, and so closes
       the loop through the shared ground that DR-39 found with the diodes.
     - RFIN is drawn short on TopMetal1 over a Metal4 plate on VSSIO, and
       every part at RFIN returns to VSSIO, which taps no substrate; the
       resistor bodies leave 5.9 fF from RFIN to VSS in the extraction.
     - ``env_mu`` in every mode, with the RF path's returns under their own
       inductances.
   * - DR-51
     - medium
     - The burst with every change of mode and the mid-gain wake simulated
       2170 ns in one deck, and at ss_hot on a loaded machine it ran past
       the sign-off's 30-minute time-out, which leaves the wake-up rows
       without a value (failure note 74).
     - The specification's burst and a ``burst_modes`` deck with the other
       changes and the mid-gain wake run side by side.
     - ``wake_up``, ``function``, ``vce_q1_burst``, ``wake_up_modes`` and
       ``vce_q1_modes`` at every corner.
   * - DR-52
     - medium
     - The documents claimed conditions that the benches never ran: the
       pad's capacitance on VSSIO, a stiffer supply, 200 uA of IREF at
       ss_hot.
     - The datasheet, README and design notes state them as run.
     - No bench; datasheet section 3.

2 Budgets
=========

The budgets of the plan were recomputed on the first cut, from the run
``signoff run signoff/lna.toml`` on the schematic. Power is 9.19 mW against the
16 mW limit (``supply``, tt). The input shunt of DR-11 spends part of the NF
budget, so the high-gain NF is 1.95 dB at tt and 2.76 dB at ss_hot against the
4.0 dB limit (``noise_hg``). The output retune of DR-12 spends about 2 dB of
S21, which is 13.5 dB at ss_hot against the 12 dB limit (``sparam_hg``), so
little margin is left for the extracted core. The wake-up budget of 150 ns at
ss_cold is missed (173 ns there, 193 ns at ss_hot, from ``burst``), while the
300 ns limit holds, because the one-shot must outlast the ss_cold charge time
by 1.3 at its shortest corner and so runs longer at the slow corners.

The budgets were recomputed again on the extracted core, from the runs
``signoff run signoff/lna.toml`` and ``signoff run signoff/lna_core.toml`` of
commit 6928b4a, which draws each gate of the Rb bypass as four fingers and
takes the input chosen on that core. Extraction adds 1.11 pF of wiring, 118 fF
of it on the cascode node and 41 fF on the base of Q1. With the tap chosen
again (DR-17) and the input chosen on the extracted core (DR-15), high-gain S21
is 15.0 dB at ss_hot against the 14 dB target, the high-gain NF 2.55 dB at
ss_hot against 2.9 dB, the worst S11 -9.36 dB (low gain, ff_cold) against
-9 dB, and the greatest Vce 1.51 V at ff_cold against 1.55 V. The longest wake
is 207 ns at ss_hot, slightly over the 200 ns budget and well inside the
300 ns limit, because the extracted one-shot runs 189 ns there. Power is
9.46 mW at tt.
