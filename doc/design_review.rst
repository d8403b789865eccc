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
in ``make signoff`` of commit 29318a9.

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
     - ``model`` and ``linearity``, datasheet sections 4 and 7.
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
       58e2213 (README section 6).
   * - DR-22
     - low
     - The model compresses 5 dB later than the circuit (P1dB -11.6 against
       -17.0 dBm in high gain at tt), because only its input stage limits.
     - None. The datasheet gives the compression of the extracted core, and
       the model record is labelled as the model's (failure note 26).
     - ``make records``, datasheet section 8.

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
