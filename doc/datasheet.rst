.. ---------------------------------------------------------------------------
.. datasheet.rst  written by doc/datasheet.py, do not edit
.. ---------------------------------------------------------------------------

=================================
lamband UWB low-noise amplifier
=================================

1 Description
=============

lamband is a duty-cycled low-noise amplifier with three gain modes for the
UWB receiver of an automotive digital key, covering 7.125 to 8.4 GHz on IHP
SG13G2. An npn13G2 cascode with inductive emitter degeneration sets the
noise and the 50 ohm input match. A current-steering pair, 2 against 9
emitter units, gives the gain step of low gain. Three of the nine steering
units have a base of their own, which GMID ties to the cascode base in high
gain for a mid-gain step of about 6.5 dB. A diode-connected reference fed from
IREF biases the input device through an rppd resistor, which a self-timed
fast-charge path bypasses at enable. Power-down switches cut the bias and
hold the DC-blocked nodes. The kit's 2 kV HBM diodes protect RFIN and return
to a ground pin of their own, VSSIO. Feedback from the tank to the base of
the input device holds the high-gain match, and a shunt at RFIN switched in
by GSEL holds the low-gain match.

Figures of the extracted core come from run A. The drawn core is simulated
from its layout with capacitance extracted, and the coils and the RFIN diodes
around it are the schematic's lumped parts. Model
figures come from the Verilog-A model, fitted by the model bench at each
corner of run A, and the longer model records from run C.

::

 50 ohm   Lb 0.62 nH   bond wire   pad             +------------------------------ lna_core ------------------------------+
 port ---- (Q 40) ----- 500 pH ---- 60 fF --+-- RFIN --| Cin 1.4 pF to the base of Q1 3 x Nx=10                              |-- COLL -- Lout 0.97 nH -- VDD
                                            |          | 5 kohm to VSSIO, 280 ohm in low gain, 490 ohm in mid gain          |-- EMIT -- Le 215 pH -- VSS
                                            | RFIN     | Q2 2 x Nx=10 on Q1, Q3 9 x Nx=10: 2 take the current in mid gain,  |-- RFOUT
                                            | diodes   |   all 9 in low gain                                                |
                                                       | feedback: Q2 collector, 1.2 kohm, 70 fF, base of Q1                |
                                                       | output tap: C1 437 fF from the collector, C2 137 fF to VSS,        |
                                                       |   10 ohm to RFOUT, 500 ohm from RFOUT to VSS                       |
                                                       | base of Q2: 500 ohm to VDD, 2 x (0.98 pF, 10 ohm)                  |
                                                       | base of Q3: 9 x (0.49 pF, 17 ohm)                                  |
                                                       | collectors of Q3: 9 x 0.98 pF, 14 ohm to VDD                       |
                                                       | local VDD decoupling: 8.4 pF, and 8.4 pF through 10 ohm            |
                                                       | Rb 17 kohm <- VREF <- Qref <- IREF                                 |
                                                       | one-shot bypass, Cdec 14.7 pF                                      |
                                                       | power-down and gain-select switches                                |
                                                       +--------------------------------------------------------------------+

Every figure of this datasheet comes from one of the runs below, made by ``make datasheet REV=42581e3`` in the export of commit 42581e3 (42581e39cb34b8dfc3b39ddb3efccee51e5e8e3c). Folders are those of the export. Each table names the run and the bench of its figures. The words are written by ``doc/datasheet.py`` of the commit that holds this file.

.. list-table::
   :header-rows: 1
   :widths: 6 44 30 20

   * - Run
     - Command
     - Output
     - Outcome
   * - A
     - ``signoff run signoff/lna.toml``
     - ``build/signoff/lna``
     - OPEN
   * - B
     - ``signoff run signoff/lna_core.toml``
     - ``build/signoff/lna_core``
     - PASS
   * - C
     - make records, signoff sim signoff/lna.toml model_full and model/records.py at commit 22a33f2
     - ``doc/model_records.csv``
     - 1 failures
   * - D
     - ``make gds``
     - ``build/gds/lna_core.gds``
     - GDS and rule figures

The model records of run C were made on commit 22a33f2 (22a33f2fec7564e42a68fa3eb04bb0b0ff4ba26a), not on commit 42581e3.

2 Pins
======

The IP has nine pins. Logic levels are 0 V and VDD.

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Pin
     - Kind
     - Description
   * - RFIN
     - RF in
     - Chip side of the bond wire, DC blocked by Cin, protected by the RFIN diodes
   * - RFOUT
     - RF out
     - Capacitive tap of the output tank, 50 ohm
   * - VDD
     - supply
     - 1.425 to 1.575 V
   * - VSS
     - ground
     - Substrate and emitter return (GND of the specification)
   * - VSSIO
     - ground
     - Return of the RFIN diodes, the DC path and the input shunts, bonded apart from VSS
   * - IREF
     - bias
     - 200 uA into the pin from a PMOS mirror
   * - EN
     - input
     - 1 is active, 0 is power-down
   * - GSEL
     - input
     - 1 is high or mid gain, 0 is low gain
   * - GMID
     - input
     - With GSEL high, 1 is mid gain and 0 is high gain

The gain mode follows EN, GSEL and GMID as listed below. Tied low, GMID leaves the two modes of the specification.

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 50

   * - EN
     - GSEL
     - GMID
     - Mode
   * - 0
     - x
     - x
     - power-down
   * - 1
     - 1
     - 0
     - high gain
   * - 1
     - 1
     - 1
     - mid gain, about 6.5 dB below high gain
   * - 1
     - 0
     - x
     - low gain, 12 to 18 dB below high gain

3 Operating conditions
======================

Every figure holds for the conditions below. The five corners move the MOS process, the rppd and MIM models and the HBT model together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives and HBT
   * - tt
     - tt
     - 1.5
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.425
     - -40
     - wcs
   * - ss_hot
     - ss
     - 1.425
     - 125
     - wcs
   * - ff_cold
     - ff
     - 1.575
     - -40
     - bcs
   * - ff_hot
     - ff
     - 1.575
     - 125
     - bcs

The source is a 50 ohm port through Lb (0.62 nH, Q of 40), a 500 pH bond wire
and a 60 fF pad, whose capacitance returns to the board's ground. The load is a
50 ohm port. IREF comes from a PMOS mirror on its own 1.5 V supply, set for
200 uA. At ss_hot, where the pin sits highest, the mirror runs short of headroom
and delivers less, and the ss_hot figures are at that current. The band is 7.125
to 8.4 GHz.

RFIN is protected by the kit's ESD cells below, placed beside the pad and outside the drawn core. Their rating is the one that the kit's names give them. No discharge is simulated.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 30

   * - Cell
     - Between
     - Rating
     - Discharge it takes
   * - diodevdd_2kv
     - RFIN to VDD
     - 2 kV HBM
     - positive, into VDD
   * - diodevss_2kv
     - VSSIO to RFIN
     - 2 kV HBM
     - negative, from VSSIO

A positive discharge reaches VSS only through a VDD-to-VSS clamp, which the chip's
supply pads must provide. The diodes, the 5 kohm DC path and the low-gain and mid-gain
shunts return to VSSIO, because capacitance from RFIN into the ground that
Le's return shares makes high gain unstable: with the diodes on VSS and 40 pH in it,
mu is 0.965 at 17.0 GHz at ff_cold (failure note 47). The diodes' leakage is counted in the power-down
current of section 6, and their DC current at the swing bench's highest level, leakage and
rectification together, in sections 4 and 5.

The amplifier holds the rows of section 8 in the environment below, which the benches of the other sections leave ideal.

.. list-table::
   :header-rows: 1
   :widths: 50 40

   * - Condition
     - Value
   * - Supply impedance at the VDD pin
     - 1 nH in series with 0.5 ohm
   * - Shared inductance in series with the VSS pin
     - 40 pH or less
   * - Inductance in series with the VSSIO pin
     - 40 to 500 pH
   * - Each on-chip AC-ground connection (base decaps, local decoupling, Q3's collector return)
     - twice the layout script's estimate, at least 30 pH

With the pad's capacitance on VSSIO and a VSSIO bond wire of its own, or on VSS,
high gain was seen to lose unconditional stability at ff_cold. A supply connection
much stiffer than the table's, with 40 pH in VSS, was seen to lose high gain's match
and unconditional stability. Above 40 pH in VSS the least mu falls below 1: 0.993
at 17.0 GHz in high gain at ff_cold with 45 pH in VSS and 40 pH in VSSIO
(``python3 benches/environment/ground.py
--values 40,45,50,60 -j 8``, the command of ``make ground``, on the extracted core of
commit 8f7237b). With 40 pH in VSS every row of section 8 held at every corner with 10 to 1000 pH
in VSSIO, and with 2000 pH the least mu was 0.939 at 17.8 GHz at ff_cold (``signoff sim
signoff/lna.toml environment -D vssio_ph=10,20,40,100,200,500,1000,2000`` on the same
commit); the sign-off runs VSSIO at 40 and 500 pH. Wires and vias that carry bias
current are rated from the SG13G2
process specification's Maximum Current Densities, for 11 years at 105 C, and
derated by Black's law at higher temperature, which halves the rating at 125 C:

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Layer
     - Rating at 105 C
   * - Metal1
     - 1 mA per um of width
   * - Metal2 to Metal5
     - 2 mA per um of width
   * - TopMetal1
     - 15 mA per um of width
   * - Via1 to Via4
     - 0.4 mA a cut

4 High gain
===========

The high gain figures at each corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 6 8 8 8 8 8 22

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source and bench
   * - S21, least in the band
     - dB
     - 15.54
     - 15.90
     - 12.95
     - 15.98
     - 14.71
     - extracted core, run A, sparam_hg
   * - S21 at 7.7 GHz
     - dB
     - 15.94
     - 16.42
     - 13.89
     - 16.62
     - 15.18
     - extracted core, run A, sparam_hg
   * - NF, greatest in the band
     - dB
     - 1.69
     - 1.44
     - 2.75
     - 1.15
     - 2.10
     - extracted core, run A, noise_hg
   * - S11, greatest in the band
     - dB
     - -13.88
     - -11.91
     - -9.64
     - -13.45
     - -15.87
     - extracted core, run A, sparam_hg
   * - S22, greatest in the band
     - dB
     - -8.29
     - -6.74
     - -6.26
     - -10.75
     - -10.38
     - extracted core, run A, sparam_hg
   * - mu, least from 0.1 to 30 GHz
     - 
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - extracted core, run A, sparam_hg
   * - Input 1 dB compression
     - dBm
     - -15.0
     - -15.5
     - -16.1
     - -13.4
     - -14.1
     - extracted core, run A, swing
   * - IIP3, tones 350 MHz apart at -25 dBm
     - dBm
     - -1.8
     - -2.7
     - -1.7
     - -1.6
     - -1.7
     - extracted core, run A, model_full
   * - IIP3, tones 10 MHz apart at -30 dBm
     - dBm
     - -4.6
     - 
     - 
     - 
     - 
     - extracted core, run A, linearity
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 169
     - 202
     - 210
     - 124
     - 143
     - extracted core, run A, burst
   * - Active power, IREF included
     - mW
     - 9.02
     - 8.54
     - 7.24
     - 9.43
     - 9.65
     - extracted core, run A, supply
   * - Greatest HBT Vce at input compression
     - V
     - 1.31
     - 1.37
     - 1.08
     - 1.56
     - 1.23
     - extracted core, run A, swing
   * - RFIN peak at -11 dBm
     - V
     - 0.161
     - 0.162
     - 0.154
     - 0.162
     - 0.159
     - extracted core, run A, swing
   * - Greater DC current of the two RFIN diodes at -11 dBm
     - pA
     - 1.500
     - 1.425
     - 113.012
     - 1.575
     - 117.942
     - extracted core, run A, swing

5 Mid gain
==========

The mid gain figures at each corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 6 8 8 8 8 8 22

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source and bench
   * - S21, least in the band
     - dB
     - 8.10
     - 8.27
     - 6.04
     - 9.04
     - 7.68
     - extracted core, run A, sparam_mg
   * - S21 at 7.7 GHz
     - dB
     - 9.08
     - 9.39
     - 7.29
     - 9.79
     - 8.53
     - extracted core, run A, sparam_mg
   * - NF, greatest in the band
     - dB
     - 5.79
     - 5.71
     - 6.53
     - 5.38
     - 6.12
     - extracted core, run A, model_full
   * - S11, greatest in the band
     - dB
     - -13.46
     - -12.00
     - -9.55
     - -16.64
     - -14.34
     - extracted core, run A, sparam_mg
   * - S22, greatest in the band
     - dB
     - -8.05
     - -7.16
     - -6.55
     - -9.94
     - -9.15
     - extracted core, run A, sparam_mg
   * - mu, least from 0.1 to 30 GHz
     - 
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - extracted core, run A, sparam_mg
   * - IIP3, tones 350 MHz apart at -25 dBm
     - dBm
     - -0.7
     - -1.1
     - -0.9
     - -0.7
     - 0.3
     - extracted core, run A, model_full
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 168
     - 199
     - 210
     - 124
     - 144
     - extracted core, run A, model_full

The swing, supply, linearity and burst benches do not run mid gain, so its NF, IIP3 and wake-up come from the transistor runs of the model bench (burst_modes wakes the whole circuit once in mid gain, section 7 of the design notes), and the rows below are not given:

* Input 1 dB compression
* IIP3, tones 10 MHz apart at -30 dBm
* Active power, IREF included
* Greatest HBT Vce at input compression
* RFIN peak at -11 dBm
* Greater DC current of the two RFIN diodes at -11 dBm

6 Low gain
==========

The low gain figures at each corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 6 8 8 8 8 8 22

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source and bench
   * - S21, least in the band
     - dB
     - -0.98
     - -0.78
     - -3.07
     - 0.02
     - -1.43
     - extracted core, run A, sparam_lg
   * - S21 at 7.7 GHz
     - dB
     - 0.30
     - 0.61
     - -1.64
     - 1.18
     - -0.24
     - extracted core, run A, sparam_lg
   * - NF, greatest in the band
     - dB
     - 9.70
     - 9.68
     - 10.64
     - 9.23
     - 10.15
     - extracted core, run A, model_full
   * - S11, greatest in the band
     - dB
     - -11.96
     - -11.03
     - -8.97
     - -14.94
     - -12.47
     - extracted core, run A, sparam_lg
   * - S22, greatest in the band
     - dB
     - -6.86
     - -6.30
     - -6.00
     - -7.85
     - -7.55
     - extracted core, run A, sparam_lg
   * - mu, least from 0.1 to 30 GHz
     - 
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - extracted core, run A, sparam_lg
   * - Input 1 dB compression
     - dBm
     - -14.2
     - -14.5
     - -15.2
     - -13.0
     - -13.4
     - extracted core, run A, swing
   * - IIP3, tones 350 MHz apart at -25 dBm
     - dBm
     - -0.2
     - -1.0
     - -0.0
     - -0.1
     - 1.3
     - extracted core, run A, model_full
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 168
     - 199
     - 210
     - 124
     - 144
     - extracted core, run A, burst
   * - Active power, IREF included
     - mW
     - 9.16
     - 8.70
     - 7.28
     - 9.77
     - 9.82
     - extracted core, run A, supply
   * - Greatest HBT Vce at input compression
     - V
     - 0.95
     - 1.02
     - 1.08
     - 0.91
     - 1.00
     - extracted core, run A, swing
   * - RFIN peak at -11 dBm
     - V
     - 0.148
     - 0.149
     - 0.140
     - 0.153
     - 0.147
     - extracted core, run A, swing
   * - Greater DC current of the two RFIN diodes at -11 dBm
     - pA
     - 1.500
     - 1.425
     - 89.903
     - 1.575
     - 101.740
     - extracted core, run A, swing

The swing, supply, linearity and burst benches do not run low gain, so its NF, IIP3 and wake-up come from the transistor runs of the model bench (burst_modes wakes the whole circuit once in mid gain, section 7 of the design notes), and the rows below are not given:

* IIP3, tones 10 MHz apart at -30 dBm

7 Gain steps, power-down and mismatch
=====================================

The gain steps and the power-down current at each corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 6 8 8 8 8 8 22

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source and bench
   * - Gain step at 7.7 GHz, high less low gain
     - dB
     - 15.64
     - 15.81
     - 15.53
     - 15.44
     - 15.42
     - extracted core, run A, gain_step
   * - Mid-gain step at 7.7 GHz, high less mid gain
     - dB
     - 6.86
     - 7.03
     - 6.60
     - 6.83
     - 6.65
     - extracted core, run A, gain_step
   * - Power-down current, IREF included
     - uA
     - 0.018
     - 0.008
     - 0.070
     - 0.034
     - 0.460
     - extracted core, run A, supply

Over 20 fixed-seed mismatch samples at tt the gain step lies between 15.03 and 16.88 dB (extracted core, run A, gain_step).

8 Environment and current density
=================================

With VDD through 1 nH and 0.5 ohm, 40 pH in VSS, 40 and 500 pH in VSSIO (the worse of the two) and twice the estimated inductance of each on-chip AC-ground connection (at least 30 pH), the figures at each corner are listed below, with the greatest ratio of current to the corner's rating over every wire and via group that carries bias current.

.. list-table::
   :header-rows: 1
   :widths: 28 6 8 8 8 8 8 22

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source and bench
   * - High gain mu, least from 0.1 to 100 GHz
     - 
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - extracted core, run A, environment
   * - Mid gain mu, least from 0.1 to 100 GHz
     - 
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - extracted core, run A, environment
   * - Low gain mu, least from 0.1 to 100 GHz
     - 
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - extracted core, run A, environment
   * - High-gain S21, least in the band
     - dB
     - 14.86
     - 15.22
     - 12.47
     - 15.28
     - 14.09
     - extracted core, run A, environment
   * - High gain S11, greatest in the band
     - dB
     - -14.25
     - -12.15
     - -10.81
     - -11.85
     - -16.80
     - extracted core, run A, environment
   * - Mid gain S11, greatest in the band
     - dB
     - -14.75
     - -12.97
     - -10.28
     - -17.86
     - -15.88
     - extracted core, run A, environment
   * - Low gain S11, greatest in the band
     - dB
     - -12.35
     - -11.38
     - -9.15
     - -15.60
     - -12.87
     - extracted core, run A, environment
   * - Gain step at 7.7 GHz, high less low gain
     - dB
     - 15.06
     - 15.17
     - 15.03
     - 14.89
     - 14.96
     - extracted core, run A, environment
   * - Mid-gain step at 7.7 GHz, high less mid gain
     - dB
     - 6.54
     - 6.67
     - 6.34
     - 6.52
     - 6.41
     - extracted core, run A, environment
   * - Current against rating, high gain
     - 
     - 0.425
     - 0.425
     - 0.709
     - 0.434
     - 0.864
     - extracted core, run A, density
   * - Current against rating, low gain
     - 
     - 0.425
     - 0.425
     - 0.709
     - 0.435
     - 0.865
     - extracted core, run A, density

9 Behavioural model
===================

The Verilog-A model ``model/lna.va`` is compiled by OpenVAF. At each corner the
model bench fits its input network, transconductance, output tank, reverse
coupling, three noise sources, tanh limit and wake-up time constant to short
runs of the extracted core in each gain mode, then runs the model in the same
decks. GSEL and GMID select the mode's parameters as the pins select the mode. The
two-tone runs use tones 350 MHz apart and an 8 ns record, read by a fit that
lets the tones drift while the base bias moves. The model's IIP3 against tone
spacing is given in section 10, and the extracted core's with tones 10 MHz
apart at tt in section 4. The model has a single pole of wake-up,
while the circuit is held low for the fast-charge pulse and then rises, so
only the time to within 1 dB is matched.

Model figures of the model bench of run A are listed below, with the extracted core's from the same bench in brackets.

.. list-table::
   :header-rows: 1
   :widths: 30 6 12 12 12 12 12

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - S21 at 7.7 GHz, high gain
     - dB
     - 16.03 (15.94)
     - 16.59 (16.43)
     - 14.03 (13.89)
     - 16.63 (16.62)
     - 15.20 (15.18)
   * - NF, greatest in the band, high gain
     - dB
     - 1.68 (1.68)
     - 1.43 (1.44)
     - 2.74 (2.74)
     - 1.14 (1.15)
     - 2.09 (2.09)
   * - S11, greatest in the band, high gain
     - dB
     - -12.90 (-13.87)
     - -10.90 (-11.90)
     - -9.46 (-9.64)
     - -11.85 (-13.45)
     - -15.23 (-15.86)
   * - IIP3, tones 350 MHz apart, high gain
     - dBm
     - -1.8 (-1.8)
     - -2.7 (-2.7)
     - -1.7 (-1.7)
     - -1.6 (-1.6)
     - -1.7 (-1.7)
   * - S21 at 7.7 GHz, mid gain
     - dB
     - 9.11 (9.08)
     - 9.43 (9.39)
     - 7.34 (7.29)
     - 9.81 (9.79)
     - 8.55 (8.53)
   * - NF, greatest in the band, mid gain
     - dB
     - 5.79 (5.79)
     - 5.70 (5.71)
     - 6.53 (6.53)
     - 5.37 (5.38)
     - 6.11 (6.12)
   * - S11, greatest in the band, mid gain
     - dB
     - -13.48 (-13.45)
     - -11.95 (-11.99)
     - -9.59 (-9.55)
     - -16.48 (-16.64)
     - -14.52 (-14.34)
   * - IIP3, tones 350 MHz apart, mid gain
     - dBm
     - -0.7 (-0.7)
     - -1.1 (-1.1)
     - -0.9 (-0.9)
     - -0.7 (-0.7)
     - 0.3 (0.3)
   * - S21 at 7.7 GHz, low gain
     - dB
     - 0.31 (0.30)
     - 0.62 (0.61)
     - -1.66 (-1.64)
     - 1.20 (1.18)
     - -0.23 (-0.24)
   * - NF, greatest in the band, low gain
     - dB
     - 9.71 (9.70)
     - 9.68 (9.68)
     - 10.50 (10.64)
     - 9.23 (9.23)
     - 10.16 (10.15)
   * - S11, greatest in the band, low gain
     - dB
     - -11.97 (-11.96)
     - -11.01 (-11.03)
     - -8.92 (-8.97)
     - -14.94 (-14.94)
     - -12.53 (-12.47)
   * - IIP3, tones 350 MHz apart, low gain
     - dBm
     - -0.2 (-0.2)
     - -1.0 (-1.0)
     - -0.0 (-0.0)
     - -0.1 (-0.1)
     - 1.3 (1.3)
   * - Gain step at 7.7 GHz, high less low gain
     - dB
     - 15.72
     - 15.96
     - 15.68
     - 15.44
     - 15.44
   * - Mid-gain step at 7.7 GHz, high less mid gain
     - dB
     - 6.92
     - 7.16
     - 6.69
     - 6.83
     - 6.66
   * - Wake-up time constant, high gain
     - ns
     - 84.6
     - 115.9
     - 126.0
     - 57.1
     - 68.1
   * - Wake-up, -40 dBm tone within 1 dB, high gain
     - ns
     - 170 (171)
     - 205 (203)
     - 212 (210)
     - 119 (124)
     - 142 (145)
   * - Wake-up time constant, mid gain
     - ns
     - 83.0
     - 110.4
     - 125.5
     - 57.0
     - 67.6
   * - Wake-up, -40 dBm tone within 1 dB, mid gain
     - ns
     - 168 (168)
     - 199 (199)
     - 210 (210)
     - 123 (124)
     - 143 (144)
   * - S21 error at 7.7 GHz, worse of high and low gain
     - dB
     - 0.098
     - 0.162
     - 0.137
     - 0.013
     - 0.026
   * - S21 error at 7.7 GHz, mid gain
     - dB
     - 0.032
     - 0.036
     - 0.051
     - 0.019
     - 0.024

10 Model records
================

Records too long for CI come from the model at each corner (run C). Compression is read from one tone at 7.7 GHz. IIP3 against level comes from two tones 350 MHz apart, and IIP3 against spacing from tones at 7.7 GHz and 7.7 GHz plus the spacing, read over two periods of the spacing after 20 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 6 9 9 9 9 9

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - S21 at 6 GHz, high gain
     - dB
     - 13.60
     - 14.36
     - missing
     - 13.84
     - 12.58
   * - S21 at 7.125 GHz, high gain
     - dB
     - 15.53
     - 16.20
     - missing
     - 15.90
     - 14.63
   * - S21 at 8.4 GHz, high gain
     - dB
     - 15.84
     - 16.13
     - missing
     - 16.98
     - 15.20
   * - S21 at 9.5 GHz, high gain
     - dB
     - 13.45
     - 13.29
     - missing
     - 15.54
     - 13.21
   * - NF at 6 GHz, high gain
     - dB
     - 1.35
     - 1.13
     - missing
     - 0.93
     - 1.72
   * - NF at 9.5 GHz, high gain
     - dB
     - 2.06
     - 1.79
     - missing
     - 1.40
     - 2.53
   * - Input 1 dB compression, high gain
     - dBm
     - -15.2
     - -15.1
     - missing
     - -14.7
     - -14.7
   * - IIP3, tones 350 MHz apart at -30 dBm, high gain
     - dBm
     - -2.2
     - -2.8
     - missing
     - -2.0
     - -2.0
   * - IIP3, tones 350 MHz apart at -15 dBm, high gain
     - dBm
     - -6.7
     - -6.1
     - missing
     - -7.0
     - -6.7
   * - IIP3, tones 10 MHz apart at -30 dBm, high gain
     - dBm
     - -4.0
     - -6.0
     - missing
     - -1.3
     - -2.4
   * - IIP3, tones 40 MHz apart at -30 dBm, high gain
     - dBm
     - -2.6
     - -4.1
     - missing
     - -1.4
     - -1.7
   * - IIP3, tones 350 MHz apart at -30 dBm, high gain
     - dBm
     - -2.2
     - -3.0
     - missing
     - -2.0
     - -2.0
   * - S21 at 6 GHz, mid gain
     - dB
     - 8.13
     - 8.87
     - missing
     - 8.44
     - 7.08
   * - S21 at 7.125 GHz, mid gain
     - dB
     - 9.35
     - 9.81
     - missing
     - 9.87
     - 8.63
   * - S21 at 8.4 GHz, mid gain
     - dB
     - 8.06
     - 8.20
     - missing
     - 9.00
     - 7.66
   * - S21 at 9.5 GHz, mid gain
     - dB
     - 5.33
     - 5.28
     - missing
     - 6.61
     - 5.10
   * - NF at 6 GHz, mid gain
     - dB
     - 4.68
     - 4.45
     - missing
     - 4.42
     - 5.16
   * - NF at 9.5 GHz, mid gain
     - dB
     - 6.70
     - 6.69
     - missing
     - 6.17
     - 6.98
   * - Input 1 dB compression, mid gain
     - dBm
     - -13.3
     - -13.4
     - missing
     - -12.8
     - -12.8
   * - IIP3, tones 350 MHz apart at -30 dBm, mid gain
     - dBm
     - -0.7
     - -1.1
     - missing
     - -0.8
     - 0.2
   * - IIP3, tones 350 MHz apart at -15 dBm, mid gain
     - dBm
     - -4.2
     - -4.6
     - missing
     - -5.0
     - -4.5
   * - IIP3, tones 10 MHz apart at -30 dBm, mid gain
     - dBm
     - -5.5
     - -5.4
     - missing
     - -2.9
     - -3.9
   * - IIP3, tones 40 MHz apart at -30 dBm, mid gain
     - dBm
     - -3.2
     - -3.2
     - missing
     - -1.7
     - -1.8
   * - IIP3, tones 350 MHz apart at -30 dBm, mid gain
     - dBm
     - -0.8
     - -1.2
     - missing
     - -0.9
     - 0.2
   * - S21 at 6 GHz, low gain
     - dB
     - -0.22
     - 0.51
     - missing
     - 0.29
     - -1.39
   * - S21 at 7.125 GHz, low gain
     - dB
     - 0.82
     - 1.26
     - missing
     - 1.58
     - 0.11
   * - S21 at 8.4 GHz, low gain
     - dB
     - -1.05
     - -0.85
     - missing
     - -0.04
     - -1.47
   * - S21 at 9.5 GHz, low gain
     - dB
     - -3.98
     - -3.89
     - missing
     - -2.82
     - -4.27
   * - NF at 6 GHz, low gain
     - dB
     - 8.27
     - 8.05
     - missing
     - 7.92
     - 8.91
   * - NF at 9.5 GHz, low gain
     - dB
     - 10.82
     - 10.89
     - missing
     - 10.22
     - 11.18
   * - Input 1 dB compression, low gain
     - dBm
     - -11.4
     - -11.5
     - missing
     - -10.5
     - -11.0
   * - IIP3, tones 350 MHz apart at -30 dBm, low gain
     - dBm
     - -0.3
     - -1.1
     - missing
     - -0.2
     - 1.3
   * - IIP3, tones 350 MHz apart at -15 dBm, low gain
     - dBm
     - 1.1
     - 0.2
     - missing
     - -0.5
     - -0.4
   * - IIP3, tones 10 MHz apart at -30 dBm, low gain
     - dBm
     - -5.2
     - -5.4
     - missing
     - -3.0
     - -3.7
   * - IIP3, tones 40 MHz apart at -30 dBm, low gain
     - dBm
     - -2.9
     - -3.2
     - missing
     - -1.3
     - -1.4
   * - IIP3, tones 350 MHz apart at -30 dBm, low gain
     - dBm
     - -0.3
     - -1.2
     - missing
     - -0.2
     - 1.2

The records list these failures:

* ss_hot: tone_hg: ngspice exit 1, Error: incomplete or empty netlist

Tone gain of the model against input level (run C):

.. image:: model_compression.png

IIP3 of the model against tone spacing (run C):

.. image:: model_iip3.png

11 Layout
=========

The drawn core and the two kit rules measured on it by ``lamband.rules`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Value
     - Rule
   * - Core area
     - 137,991 um2
     - 
   * - Extracted wiring capacitance
     - 2,585 fF
     - 
   * - LU.b, farthest N+ point from a substrate tie
     - 19.490 um
     - 20 um or less
   * - Least space beside a wide Metal1 line
     - 1.150 um
     - 0.22 um or more
   * - Least space beside a wide Metal2 line
     - 0.250 um
     - 0.24 um or more
   * - Least space beside a Metal5 line over 10 um
     - 0.800 um
     - 0.6 um or more

The area and wiring come from run B, and the rule figures from the GDS of run D.

.. image:: lna_core.png

12 Curves
=========

S21 and S11 of the extracted core across the band in every mode at every corner
(run A, sparam benches):

.. image:: sparam.png

NF of the extracted core, high gain from noise_hg and mid and low gain from the
model bench's transistor run (run A):

.. image:: noise.png

Tone at RFOUT through the burst benches at tt (extracted core, run A, burst and burst_modes):

.. image:: burst.png
