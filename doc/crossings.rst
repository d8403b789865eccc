.. ---------------------------------------------------------------------------
.. crossings.rst  shortest benches at the crossing corners
.. ---------------------------------------------------------------------------

================
Crossing corners
================

1 Corners
=========

The five sign-off corners move the MOS process, the rppd and MIM models and
the HBT model together. The specification also asks, before the corners count
as closed, for each block's shortest testbench to run once at the crossings
that its supply and temperature ranges allow. These runs are kept out of CI in
a configuration of their own, which ``make crossings`` runs with two
simulations at a time.

The crossing corners are listed below. The first coincides with the sign-off
corner ss_cold and is run again so that the crossing record stands on one
commit.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 16 10 12

   * - Corner
     - MOS
     - HBT
     - rppd and MIM
     - VDD (V)
     - Temp (C)
   * - ss_cold
     - ss
     - wcs
     - wcs
     - 1.425
     - -40
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - 1.425
     - 125
   * - passive_wcs_ff_cold
     - ff
     - bcs
     - wcs
     - 1.425
     - -40
   * - passive_wcs_ff_hot
     - ff
     - bcs
     - wcs
     - 1.425
     - 125
   * - passive_bcs_ss_cold
     - ss
     - wcs
     - bcs
     - 1.425
     - -40
   * - passive_bcs_ss_hot
     - ss
     - wcs
     - bcs
     - 1.425
     - 125

Every crossing runs at 1.425 V. The collector-emitter voltage of Q1 follows
VDD through the cascode base, and the fast-charge and power-down switches lose
gate overdrive at low supply, so the whole-circuit rows of the burst
(function, wake-up and least Vce of Q1) have their least margin there. The
figures that grow with supply (Vce with swing, power-down current) are judged
at 1.575 V on the ff sign-off corners, and active power is stated at tt.
Section 5 reruns the short testbenches of the first cut at 1.575 V to check the choice.

2 Benches and rows
==================

Each block is judged on the testbenches below, with the limits of the
specification and the project's own rows. Active power and power-down current
are stated by the specification at tt and ff_hot only, so they are printed as
stretch rows here and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 14 18 40 28

   * - Block
     - Testbench
     - Row
     - Limit
   * - Cascode
     - ``sparam_hg``
     - High-gain S21, least in 7.125 to 8.4 GHz
     - 12 dB or more
   * -
     - ``sparam_hg``
     - High-gain S11, greatest in the band
     - -8 dB or less
   * -
     - ``sparam_hg``
     - mu, least from 0.1 to 30 GHz
     - 1 or more
   * -
     - ``sparam_lg``
     - Low-gain S11, greatest in the band
     - -8 dB or less
   * -
     - ``sparam_lg``
     - Low-gain mu, least from 0.1 to 30 GHz
     - 1 or more
   * -
     - ``sparam_mg``
     - Mid-gain S11, greatest in the band
     - -8 dB or less
   * -
     - ``sparam_mg``
     - Mid-gain mu, least from 0.1 to 30 GHz
     - 1 or more
   * -
     - ``noise_hg``
     - High-gain NF, greatest in the band
     - 4.0 dB or less
   * - Control
     - ``gain_step``
     - High-gain less low-gain S21 at 7.7 GHz
     - 12 to 18 dB
   * -
     - ``gain_step``
     - High-gain less mid-gain S21 at 7.7 GHz
     - 4 to 8 dB
   * -
     - ``supply``
     - Power-down current (stretch)
     - 1 uA or less
   * - Bias
     - ``supply``
     - Q1 emitter current against 30 times IREF, both modes
     - 20 % or less
   * -
     - ``supply``
     - Active power, both modes (stretch)
     - 16 mW or less
   * -
     - ``burst``
     - Wake-up, every wake
     - 300 ns or less
   * -
     - ``burst``
     - Tone gain at 7.7 GHz in high gain
     - 12 dB or more
   * -
     - ``burst``
     - Least Vce of Q1 through the burst
     - 0.4 V or more
   * - Whole IP
     - ``environment``
     - mu from 0.1 to 100 GHz in every gain mode, high-gain S21, S11 in
       every gain mode and both gain steps, with VDD through 1 nH and 0.5 ohm, 40 pH in
       VSS and 40 and 500 pH in VSSIO
     - as the environment rows of ``signoff/lna.toml``

3 Results on the extracted core
===============================

The crossings were run on the protected input, with the RFIN diodes on
VSSIO, the feedback from the tank, the low-gain shunt, Le of 215 pH and Lb of
0.62 nH, by ``make crossings`` (``signoff run crossings/crossings.toml -j 2``)
on commit 90ed4f9, whose circuits are those of the sign-off run of the
README. Every testbench simulates the core from its extracted layout. The
verdict was SIGNOFF PASS, with all 15 binding rows and both stretch rows met,
in 25.0 minutes on 8 cores shared with a sign-off run.

The table below gives each row's worst figure at each corner, over both gain
modes, every wake, both power-down phases and both VSSIO inductances. It was
printed by ``python3 doc/tables.py corners crossings/crossings.toml
build/signoff/crossings/spec/values.csv`` from that run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - passive_wcs_ff_cold
     - passive_wcs_ff_hot
     - passive_bcs_ss_cold
     - passive_bcs_ss_hot
   * - High-gain S21, least across 7.125 to 8.4 GHz (dB)
     - 12 dB or more
     - 15.733
     - 14.334
     - 16.412
     - 14.976
     - 15.04
     - 13.08
   * - High-gain S11, greatest across the band (dB)
     - -8 dB or less
     - -13.978
     - -18.294
     - -13.024
     - -12.885
     - -20.973
     - -13.812
   * - Low-gain S11, greatest across the band (dB)
     - -8 dB or less
     - -11.662
     - -13
     - -12.687
     - -10.905
     - -14.12
     - -10.857
   * - Low-gain stability factor mu, least from 0.1 to 30 GHz
     - 1 or more
     - 1.0051
     - 1.0052
     - 1.0051
     - 1.0051
     - 1.0052
     - 1.0052
   * - High-gain stability factor mu, least from 0.1 to 30 GHz
     - 1 or more
     - 1.005
     - 1.0051
     - 1.005
     - 1.005
     - 1.005
     - 1.0051
   * - High-gain NF from .noise, 50 ohm source at 290 K, greatest across the band (dB)
     - 4 dB or less
     - 1.3461
     - 1.9989
     - 1.0459
     - 1.9428
     - 1.3811
     - 2.5965
   * - High-gain S21 less low-gain S21 at 7.7 GHz (dB)
     - 12 to 18 dB
     - 15.541
     - 15.169
     - 15.561
     - 15.467
     - 15.215
     - 15.092
   * - Supply current with enable low (uA)
     - 1 uA or less
     - 0.0068971
     - 0.541
     - 0.01694
     - 0.54049
     - 0.0068232
     - 0.064664
   * - Emitter current of Q1 against N times IREF, both modes (%)
     - 20 % or less
     - 7.9873
     - 7.1357
     - 11.889
     - 8.9611
     - 5.2335
     - 4.9448
   * - Active supply power with the bias reference current included, both modes (mW)
     - 16 mW or less
     - 9.0947
     - 9.259
     - 9.6554
     - 9.3776
     - 8.9202
     - 7.719
   * - From a 100 ps enable edge until a -40 dBm 7.7 GHz tone is within 1 dB of its settled output, every wake of the burst (ns)
     - 300 ns or less
     - 184.34
     - 130.07
     - 182.72
     - 190.66
     - 126.32
     - 142.1
   * - Transient tone gain at 7.7 GHz in high gain, whole circuit from enable (dB)
     - 12 dB or more
     - 15.682
     - 14.359
     - 16.452
     - 14.899
     - 15.109
     - 13.018
   * - Least collector-emitter voltage of Q1 through the burst, the model's floor (V)
     - 0.4 V or more
     - 0.51225
     - 0.68672
     - 0.53398
     - 0.68519
     - 0.50595
     - 0.65428
   * - Stability factor mu, least from 0.1 to 100 GHz in both modes, with VDD through 1 nH and 0.5 ohm, the stated VSS and VSSIO inductances and twice the estimated inductance of each on-chip AC-ground connection (at least 30 pH)
     - 1 or more
     - 1.0025
     - 1.0025
     - 1.0024
     - 1.0025
     - 1.0026
     - 1.0027
   * - High-gain S21, least across 7.125 to 8.4 GHz, in the environment (dB)
     - 12 dB or more
     - 15.037
     - 13.726
     - 15.703
     - 14.326
     - 14.356
     - 12.488
   * - S11 in both modes, greatest across the band, in the environment (dB)
     - -8 dB or less
     - -11.995
     - -13.369
     - -12.111
     - -11.209
     - -14.56
     - -11.065
   * - High-gain S21 less low-gain S21 at 7.7 GHz, in the environment (dB)
     - 12 to 18 dB
     - 14.884
     - 14.677
     - 14.879
     - 14.882
     - 14.644
     - 14.615

No block stops working at a crossing and no row is missed. The worst NF is
2.60 dB at passive_bcs_ss_hot, where slow HBTs at 125 C meet low-resistance
passives, against 2.59 dB at the sign-off corner ss_hot; the crossing record
of the design before the protected input gave 2.71 dB there (commit 6928b4a)
and, run again on commit 5ae7cc3, 2.83 dB. High-gain S21 is least there too,
13.08 dB, and 12.49 dB in the environment. The least mu in the environment
is 1.0024 at passive_wcs_ff_cold. The Q1 bias error reaches 11.9 % at
passive_wcs_ff_cold, against its row of 20 %. The longest wake is
191 ns at passive_wcs_ff_hot. The power-down current reaches 0.54 uA at the
two fast, hot corners, with the RFIN diodes' leakage in it; its row is a
stretch row of 1 uA.

4 Results on the first cut
==========================

The figures of this section come from the schematic with its estimated wire loads, at commit
7577928 (the first cut), because the core is not yet drawn at that commit. They
were made by ``signoff run crossings/crossings.toml -j 2``, the command of
``make crossings``, in a clean clone of that commit with the crossing
configuration added. The verdict was SIGNOFF PASS. All 9 binding rows and both
stretch rows were met, in 1192 s of simulation on two cores.

The table below gives each row's worst figure at each corner. A row printed
for both gain modes or for every wake shows its worse value.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 10 10 10

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - passive_wcs_ff_cold
     - passive_wcs_ff_hot
     - passive_bcs_ss_cold
     - passive_bcs_ss_hot
   * - S21 high gain (dB)
     - >= 12
     - 16.12
     - 15.51
     - 17.42
     - 15.66
     - 15.96
     - 13.60
   * - S11 high gain (dB)
     - <= -8
     - -15.41
     - -14.34
     - -11.63
     - -13.86
     - -16.37
     - -13.29
   * - mu
     - >= 1
     - 1.0048
     - 1.0048
     - 1.0048
     - 1.0048
     - 1.0048
     - 1.0048
   * - NF high gain (dB)
     - <= 4.0
     - 1.60
     - 2.49
     - 1.35
     - 2.27
     - 1.75
     - 2.95
   * - Gain step (dB)
     - 12 to 18
     - 14.28
     - 14.51
     - 14.57
     - 14.49
     - 14.31
     - 14.14
   * - Q1 bias error (%)
     - <= 20
     - 3.34
     - 2.21
     - 4.37
     - 2.93
     - 2.51
     - 4.40
   * - Active power (mW)
     - <= 16
     - 8.73
     - 8.85
     - 9.03
     - 8.89
     - 8.70
     - 7.58
   * - Power-down current (uA)
     - <= 1
     - 0.0015
     - 0.503
     - 0.0046
     - 0.502
     - 0.0015
     - 0.056
   * - Wake-up (ns)
     - <= 300
     - 172.9
     - 121.8
     - 172.8
     - 180.8
     - 116.7
     - 130.3
   * - Tone gain high gain (dB)
     - >= 12
     - 16.15
     - 15.45
     - 17.32
     - 15.64
     - 15.97
     - 13.68
   * - Least Vce of Q1 (V)
     - >= 0.4
     - 0.514
     - 0.683
     - 0.534
     - 0.684
     - 0.510
     - 0.657

The same run printed the figures below, which no row judges. The peak
currents are the greatest over the three wakes.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 11 11 11

   * - Figure
     - ss_cold
     - ff_hot_low
     - passive_wcs_ff_cold
     - passive_wcs_ff_hot
     - passive_bcs_ss_cold
     - passive_bcs_ss_hot
   * - S21 high gain at 7.7 GHz (dB)
     - 16.43
     - 15.68
     - 17.56
     - 15.89
     - 16.23
     - 13.95
   * - S21 low gain at 7.7 GHz (dB)
     - 2.15
     - 1.18
     - 2.99
     - 1.40
     - 1.91
     - -0.19
   * - NF at 7.7 GHz (dB)
     - 1.47
     - 2.32
     - 1.25
     - 2.10
     - 1.62
     - 2.73
   * - Tone gain low gain (dB)
     - 1.88
     - 0.96
     - 2.76
     - 1.16
     - 1.67
     - -0.44
   * - Peak VDD current (mA)
     - 9.49
     - 7.06
     - 7.66
     - 6.99
     - 10.29
     - 7.50
   * - Peak current per Q2 emitter (mA)
     - 0.369
     - 0.352
     - 0.373
     - 0.343
     - 0.409
     - 0.321

No block stops working at a crossing and no row is missed. The least margins
are at passive_bcs_ss_hot, where slow HBTs at 125 C meet low-resistance
passives: high-gain S21 is 1.6 dB above its limit, and the low-gain path
has no gain at 7.7 GHz, which no row requires. Every wake lasts as long as
the one-shot, as on the sign-off corners. The longest (180.8 ns) is at
passive_wcs_ff_hot, with the rppd and MIM of the one-shot at their wcs models.

The bench mirror that feeds IREF runs from a fixed 1.5 V, which is above VDD
at these corners. The IREF pin current in power-down is 0.24 uA at
ff_hot_low against 0.02 uA at 1.575 V, and it makes up about half of the
power-down figure at both hot ff corners.

5 Supply check on the first cut
===============================

The short testbenches were run again at 1.575 V on the same clone, by
``signoff sim crossings/crossings.toml sparam_hg noise_hg gain_step supply``
with ``--at vdd=1.575`` and all six corners. At 1.575 V ff_hot_low equals the
sign-off corner ff_hot. The table below gives the figures that depend on
the supply. The stability factor mu did not change.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 11 11 11

   * - Figure at 1.575 V
     - ss_cold
     - ff_hot_low
     - passive_wcs_ff_cold
     - passive_wcs_ff_hot
     - passive_bcs_ss_cold
     - passive_bcs_ss_hot
   * - S21 high gain (dB)
     - 16.18
     - 15.57
     - 17.47
     - 15.73
     - 16.03
     - 13.68
   * - S11 high gain (dB)
     - -15.53
     - -14.07
     - -11.43
     - -13.69
     - -15.97
     - -13.77
   * - NF high gain (dB)
     - 1.59
     - 2.48
     - 1.35
     - 2.26
     - 1.75
     - 2.93
   * - Gain step (dB)
     - 14.31
     - 14.53
     - 14.59
     - 14.51
     - 14.34
     - 14.19
   * - Q1 bias error (%)
     - 3.28
     - 2.40
     - 4.74
     - 3.07
     - 2.51
     - 4.41
   * - Active power (mW)
     - 9.63
     - 9.82
     - 10.01
     - 9.86
     - 9.61
     - 8.36
   * - Power-down current (uA)
     - 0.0020
     - 0.311
     - 0.0070
     - 0.311
     - 0.0020
     - 0.046

Low supply is the harder one for S21, NF and the least gain step. High supply
is harder for S11 (by 0.2 dB at passive_wcs_ff_cold), for the Q1 bias error
(by 0.4 points there) and for active power. Every such difference is small
beside its margin, and no verdict changes, so the burst runs at 1.425 V alone.

6 Power-down after an active phase, mu where there is gain
==========================================================

The ``supply`` testbench also reads the power-down current after an active
phase, with EN low again after both gain modes and GSEL left low, and the
S-parameter testbenches print ``mu_gain_min``, the least mu where abs(S21) is
above 0 dB. Both were run on the same design (commit 7577928) by
``signoff sim crossings/crossings.toml supply sparam_hg -j 2``, with the
testbench and measurement code that print these figures. The other figures of
that run equal those of Section 4.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 11 11 11

   * - Figure
     - ss_cold
     - ff_hot_low
     - passive_wcs_ff_cold
     - passive_wcs_ff_hot
     - passive_bcs_ss_cold
     - passive_bcs_ss_hot
   * - Power-down current from start (uA)
     - 0.0015
     - 0.503
     - 0.0046
     - 0.502
     - 0.0015
     - 0.056
   * - Power-down current after active (uA)
     - 0.0042
     - 0.395
     - 0.0110
     - 0.394
     - 0.0042
     - 0.053
   * - mu where there is gain, high gain
     - 1.076
     - 1.083
     - 1.061
     - 1.081
     - 1.078
     - 1.108
