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

The crossings were run on the design with the mid-gain mode and the RF path
drawn into the core (the mid group of two Q3 units, the mid-gain shunt, the
RFIN diodes on VSSIO, the feedback from the tank, the low-gain shunt, Le of
215 pH and Lb of 0.62 nH) by ``make crossings`` (``signoff run
crossings/crossings.toml -j 2``) on commit 5959ebb, whose circuits are those
of the sign-off run of the README. Every testbench simulates the core from
its extracted layout. The verdict was SIGNOFF PASS, with all 19 rows met
(two of them stretch rows), in 66 minutes on 8 cores shared with two
sign-off runs and the model records.

The table below gives each row's worst figure at each corner, over every gain
mode, every wake, both power-down phases and both VSSIO inductances. It was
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
     - 15.896
     - 14.676
     - 16.793
     - 15.12
     - 15.413
     - 13.127
   * - High-gain S11, greatest across the band (dB)
     - -8 dB or less
     - -11.906
     - -15.653
     - -10.997
     - -11.351
     - -16.177
     - -12.601
   * - Low-gain S11, greatest across the band (dB)
     - -8 dB or less
     - -11.029
     - -12.234
     - -11.907
     - -10.403
     - -13.134
     - -10.348
   * - Low-gain stability factor mu, least from 0.1 to 30 GHz
     - 1 or more
     - 1.0051
     - 1.0051
     - 1.0051
     - 1.0051
     - 1.0051
     - 1.0052
   * - High-gain stability factor mu, least from 0.1 to 30 GHz
     - 1 or more
     - 1.005
     - 1.0051
     - 1.005
     - 1.005
     - 1.005
     - 1.0051
   * - Mid-gain S11, greatest across the band (dB)
     - -8 dB or less
     - -11.997
     - -13.995
     - -12.502
     - -11.216
     - -15.336
     - -11.483
   * - Mid-gain stability factor mu, least from 0.1 to 30 GHz
     - 1 or more
     - 1.005
     - 1.0051
     - 1.005
     - 1.005
     - 1.0051
     - 1.0051
   * - High-gain NF from .noise, 50 ohm source at 290 K, greatest across the band (dB)
     - 4 dB or less
     - 1.4386
     - 2.1069
     - 1.1193
     - 2.0682
     - 1.4621
     - 2.7356
   * - High-gain S21 less low-gain S21 at 7.7 GHz (dB)
     - 12 to 18 dB
     - 15.815
     - 15.405
     - 15.802
     - 15.657
     - 15.555
     - 15.386
   * - High-gain S21 less mid-gain S21 at 7.7 GHz (dB)
     - 4 to 8 dB
     - 7.0329
     - 6.6348
     - 7.0053
     - 6.7526
     - 6.9285
     - 6.5676
   * - Supply current with enable low (uA)
     - 1 uA or less
     - 0.0075031
     - 0.63953
     - 0.022129
     - 0.63901
     - 0.007407
     - 0.070285
   * - Emitter current of Q1 against N times IREF, both modes (%)
     - 20 % or less
     - 2.936
     - 2.2526
     - 2.7397
     - 2.7302
     - 2.3099
     - 4.9787
   * - Active supply power with the bias reference current included, both modes (mW)
     - 16 mW or less
     - 8.6951
     - 8.857
     - 8.8899
     - 8.8701
     - 8.6848
     - 7.5877
   * - From a 100 ps enable edge until a -40 dBm 7.7 GHz tone is within 1 dB of its settled output, every wake of the burst (ns)
     - 300 ns or less
     - 202.16
     - 144.49
     - 183.78
     - 212.41
     - 138.2
     - 145.07
   * - Transient tone gain at 7.7 GHz in high gain, whole circuit from enable (dB)
     - 12 dB or more
     - 16.024
     - 14.775
     - 16.835
     - 15.216
     - 15.554
     - 13.329
   * - Least collector-emitter voltage of Q1 through the burst, the model's floor (V)
     - 0.4 V or more
     - 0.48535
     - 0.63363
     - 0.48101
     - 0.64345
     - 0.47646
     - 0.64297
   * - Stability factor mu, least from 0.1 to 100 GHz in every gain mode, with VDD through 1 nH and 0.5 ohm, the stated VSS and VSSIO inductances and twice the estimated inductance of each on-chip AC-ground connection (at least 30 pH)
     - 1 or more
     - 1.0022
     - 1.0023
     - 1.0022
     - 1.0024
     - 1.0022
     - 1.0025
   * - High-gain S21, least across 7.125 to 8.4 GHz, in the environment (dB)
     - 12 dB or more
     - 15.195
     - 14.049
     - 16.051
     - 14.414
     - 14.7
     - 12.581
   * - S11 in every gain mode, greatest across the band, in the environment (dB)
     - -8 dB or less
     - -11.379
     - -12.614
     - -10.547
     - -10.708
     - -13.587
     - -10.561
   * - High-gain S21 less low-gain S21 at 7.7 GHz, in the environment (dB)
     - 12 to 18 dB
     - 15.174
     - 14.83
     - 15.134
     - 15.102
     - 14.891
     - 14.841
   * - High-gain S21 less mid-gain S21 at 7.7 GHz, in the environment (dB)
     - 4 to 8 dB
     - 6.6655
     - 6.3858
     - 6.6242
     - 6.4546
     - 6.5982
     - 6.3258

No block stops working at a crossing and no row is missed. The worst NF is
2.74 dB at passive_bcs_ss_hot, where slow HBTs at 125 C meet low-resistance
passives, against 2.75 dB at the sign-off corner ss_hot; before the mid-gain
mode and the drawn RF path the record gave 2.60 dB there (commit 90ed4f9).
High-gain S21 is least there too, 13.13 dB, and 12.58 dB in the environment.
The mid step stays within 6.57 to 7.03 dB, and 6.33 to 6.67 dB in the
environment. The least mu in the environment is 1.0022, at three of the
crossings. The longest wake is 212 ns at passive_wcs_ff_hot, and the least
Vce of Q1 through the burst 0.476 V at passive_bcs_ss_cold. The power-down
current reaches 0.64 uA at the two fast, hot corners, with the RFIN diodes'
leakage in it; its row is a stretch row of 1 uA.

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
