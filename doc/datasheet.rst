.. ---------------------------------------------------------------------------
.. datasheet.rst  written by doc/datasheet.py, do not edit
.. ---------------------------------------------------------------------------

=================================
lamband UWB low-noise amplifier
=================================

1 Description
=============

lamband is a duty-cycled low-noise amplifier with two gain modes for the
UWB receiver of an automotive digital key, covering 7.125 to 8.4 GHz on IHP
SG13G2. An npn13G2 cascode with inductive emitter degeneration sets the
noise and the 50 ohm input match. A current-steering pair, 2 against 9
emitter units, gives the gain step. A diode-connected reference fed from
IREF biases the input device through an rppd resistor, which a self-timed
fast-charge path bypasses at enable. Power-down switches cut the bias and
hold the DC-blocked nodes. The kit's 2 kV HBM diodes protect RFIN and return
to a ground pin of their own, VSSIO. Feedback from the tank to the base of
the input device holds the high-gain match, and a shunt at RFIN switched in
by GSEL holds the low-gain match.

Figures of the extracted core come from run A. The drawn core is simulated
from its layout with capacitance extracted, and the coils, Cin, the feedback,
the low-gain shunt, the RFIN diodes and the output tap around it are the
schematic's lumped parts. Model
figures come from the Verilog-A model, fitted by the model bench at each
corner of run A, and the longer model records from run C.

::

 50 ohm   Lb 0.62 nH   bond wire   pad            Cin 1.4 pF   +--------------------------- lna_core ---------------------------+
 port ---- (Q 40) ----- 500 pH ---- 60 fF --+-- RFIN ---||---- | Q1 3 x Nx=10 --- Q2 2 x Nx=10 --------------------------------+|-- Lout 0.97 nH -- VDD
                                            |                  |  | emitter        Q3 9 x Nx=10, takes the current in low gain ||     C1 634 fF -- RFOUT
                                            | RFIN diodes      |  Le 215 pH                                                     |     C2 152 fF, 10/500 ohm
                                            | 5 kohm to VSSIO  | base of Q1 <- 70 fF, 1.2 kohm <- Q2 collector (feedback)       |
                                            | 280 ohm to VSSIO | base of Q2: 500 ohm to VDD, 2 x (0.98 pF, 10 ohm)              |
                                            |  in low gain     | base of Q3: 9 x (0.49 pF, 17 ohm)                              |
                                                               | collectors of Q3: 9 x 0.98 pF, 14 ohm to VDD                   |
                                                               | local VDD decoupling: 8.4 pF, and 8.4 pF through 10 ohm        |
                                                               | Rb 17 kohm <- VREF <- Qref <- IREF                             |
                                                               | one-shot bypass, Cdec 14.7 pF                                  |
                                                               | power-down and gain-select switches                            |
                                                               +----------------------------------------------------------------+

Every figure of this datasheet comes from one of the runs below, made by ``make datasheet REV=fbe9d73`` in the export of commit fbe9d73 (fbe9d73cdfd4043c93ef191c04547e2d6767b1b4). Folders are those of the export. Each table names the run and the bench of its figures.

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
     - PASS
   * - B
     - ``signoff run signoff/lna_core.toml``
     - ``build/signoff/lna_core``
     - PASS
   * - C
     - make records, signoff sim signoff/lna.toml model_full and model/records.py at commit c07229a
     - ``doc/model_records.csv``
     - 2 failures
   * - D
     - ``make gds``
     - ``build/gds/lna_core.gds``
     - GDS and rule figures

The model records of run C were made on commit c07229a (c07229a810086dca4db1c2618f36181973923621), not on commit fbe9d73.

2 Pins
======

The IP has eight pins. Logic levels are 0 V and VDD.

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
     - Return of the RFIN diodes and of everything at RFIN, bonded apart from VSS
   * - IREF
     - bias
     - 200 uA into the pin from a PMOS mirror
   * - EN
     - input
     - 1 is active, 0 is power-down
   * - GSEL
     - input
     - 1 is high gain, 0 is low gain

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
and a 60 fF pad. The load is a 50 ohm port. IREF is 200 uA from a PMOS mirror
on its own 1.5 V supply. The band is 7.125 to 8.4 GHz.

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
supply pads must provide. Everything at RFIN (the diodes, the 5 kohm DC path and the
low-gain shunt) returns to VSSIO, because capacitance from RFIN into the ground that
Le's return shares makes high gain unstable: with the diodes on VSS and 40 pH in it,
mu is 0.965 at 17.0 GHz at ff_cold (failure note 47). The diodes' leakage is counted in the power-down
current of section 6, and their DC current at the swing bench's highest level, leakage and
rectification together, in sections 4 and 5.

The amplifier holds the rows of section 7 in the environment below, which the benches of the other sections leave ideal.

.. list-table::
   :header-rows: 1
   :widths: 50 40

   * - Condition
     - Value
   * - Supply impedance at the VDD pin
     - 1 nH in series with 0.5 ohm, or less
   * - Shared inductance in series with the VSS pin
     - 40 pH or less
   * - Inductance in series with the VSSIO pin
     - 40 to 500 pH
   * - Each on-chip AC-ground connection (base decaps, local decoupling, Q3's collector return)
     - twice the layout script's estimate, at least 30 pH

Above 40 pH in VSS the least mu falls below 1: 0.993 at 17.0 GHz in high gain at
ff_cold with 45 pH in VSS and 40 pH in VSSIO (``python3 benches/environment/ground.py
--values 40,45,50,60 -j 8``, the command of ``make ground``, on the extracted core of
commit 8f7237b). With 40 pH in VSS every row of section 7 held at every corner with 10 to 1000 pH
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
     - 15.15
     - 15.73
     - 13.07
     - 15.64
     - 14.37
     - extracted core, run A, sparam_hg
   * - S21 at 7.7 GHz
     - dB
     - 15.47
     - 16.01
     - 13.60
     - 16.08
     - 14.71
     - extracted core, run A, sparam_hg
   * - NF, greatest in the band
     - dB
     - 1.59
     - 1.35
     - 2.59
     - 1.09
     - 1.99
     - extracted core, run A, noise_hg
   * - S11, greatest in the band
     - dB
     - -16.61
     - -13.98
     - -10.62
     - -17.04
     - -18.70
     - extracted core, run A, sparam_hg
   * - S22, greatest in the band
     - dB
     - -7.95
     - -6.64
     - -6.30
     - -9.73
     - -9.49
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
     - -14.7
     - -15.3
     - -16.0
     - -12.9
     - -13.6
     - extracted core, run A, swing
   * - IIP3, tones 350 MHz apart at -25 dBm
     - dBm
     - -1.2
     - -2.3
     - -1.0
     - -0.8
     - -0.3
     - extracted core, run A, model_full
   * - IIP3, tones 10 MHz apart at -30 dBm
     - dBm
     - -4.2
     - 
     - 
     - 
     - 
     - extracted core, run A, linearity
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 153
     - 184
     - 207
     - 124
     - 129
     - extracted core, run A, burst
   * - Active power, IREF included
     - mW
     - 9.03
     - 8.55
     - 7.25
     - 9.46
     - 9.66
     - extracted core, run A, supply
   * - Greatest HBT Vce at input compression
     - V
     - 1.24
     - 1.30
     - 1.08
     - 1.46
     - 1.15
     - extracted core, run A, swing
   * - RFIN peak at -11 dBm
     - V
     - 0.160
     - 0.161
     - 0.155
     - 0.159
     - 0.158
     - extracted core, run A, swing
   * - Greater DC current of the two RFIN diodes at -11 dBm
     - pA
     - 1.500
     - 1.425
     - 113.218
     - 1.575
     - 116.824
     - extracted core, run A, swing

5 Low gain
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
     - -0.75
     - -0.51
     - -2.74
     - 0.18
     - -1.21
     - extracted core, run A, sparam_lg
   * - S21 at 7.7 GHz
     - dB
     - 0.10
     - 0.47
     - -1.73
     - 0.90
     - -0.49
     - extracted core, run A, sparam_lg
   * - NF, greatest in the band
     - dB
     - 9.55
     - 9.54
     - 10.47
     - 9.05
     - 9.96
     - extracted core, run A, model_full
   * - S11, greatest in the band
     - dB
     - -12.72
     - -11.66
     - -9.31
     - -16.34
     - -13.28
     - extracted core, run A, sparam_lg
   * - S22, greatest in the band
     - dB
     - -7.24
     - -6.62
     - -6.26
     - -8.35
     - -7.97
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
     - -14.3
     - -14.6
     - -15.4
     - -13.0
     - -13.6
     - extracted core, run A, swing
   * - IIP3, tones 350 MHz apart at -25 dBm
     - dBm
     - 0.2
     - -0.7
     - 0.3
     - 0.2
     - 1.8
     - extracted core, run A, model_full
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 153
     - 184
     - 207
     - 123
     - 129
     - extracted core, run A, burst
   * - Active power, IREF included
     - mW
     - 9.52
     - 9.09
     - 7.41
     - 10.15
     - 10.27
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
     - 0.149
     - 0.150
     - 0.141
     - 0.153
     - 0.148
     - extracted core, run A, swing
   * - Greater DC current of the two RFIN diodes at -11 dBm
     - pA
     - 1.500
     - 1.425
     - 90.155
     - 1.575
     - 102.101
     - extracted core, run A, swing

6 Gain step, power-down and mismatch
====================================

The gain step and the power-down current do not depend on the mode.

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
   * - Gain step at 7.7 GHz
     - dB
     - 15.37
     - 15.54
     - 15.32
     - 15.18
     - 15.19
     - extracted core, run A, gain_step
   * - Power-down current, IREF included
     - uA
     - 0.014
     - 0.007
     - 0.065
     - 0.025
     - 0.354
     - extracted core, run A, supply

Over 20 fixed-seed mismatch samples at tt the gain step lies between 14.53 and 16.21 dB (extracted core, run A, gain_step).

7 Environment and current density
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
   * - High-gain mu, least from 0.1 to 100 GHz
     - 
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - extracted core, run A, environment
   * - Low-gain mu, least from 0.1 to 100 GHz
     - 
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - extracted core, run A, environment
   * - High-gain S21, least in the band
     - dB
     - 14.50
     - 15.05
     - 12.56
     - 14.97
     - 13.77
     - extracted core, run A, environment
   * - High-gain S11, greatest in the band
     - dB
     - -16.75
     - -13.92
     - -11.60
     - -14.30
     - -20.02
     - extracted core, run A, environment
   * - Low-gain S11, greatest in the band
     - dB
     - -13.10
     - -12.00
     - -9.50
     - -17.02
     - -13.66
     - extracted core, run A, environment
   * - Gain step at 7.7 GHz
     - dB
     - 14.94
     - 15.03
     - 14.93
     - 14.80
     - 14.87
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

8 Behavioural model
===================

The Verilog-A model ``model/lna.va`` is compiled by OpenVAF. At each corner the
model bench fits its input network, transconductance, output tank, reverse
coupling, three noise sources, tanh limit and wake-up time constant to short
runs of the extracted core, then runs the model in the same decks. The
two-tone runs use tones 350 MHz apart and an 8 ns record, read by a fit that
lets the tones drift while the base bias moves. The model's IIP3 against tone
spacing is given in section 9, and the extracted core's with tones 10 MHz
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
     - 15.58 (15.47)
     - 16.16 (16.01)
     - 13.68 (13.60)
     - 16.11 (16.08)
     - 14.74 (14.71)
   * - NF, greatest in the band, high gain
     - dB
     - 1.58 (1.59)
     - 1.34 (1.35)
     - 2.58 (2.59)
     - 1.08 (1.09)
     - 1.98 (1.99)
   * - S11, greatest in the band, high gain
     - dB
     - -15.48 (-16.61)
     - -12.95 (-13.98)
     - -10.59 (-10.62)
     - -14.08 (-17.04)
     - -18.38 (-18.70)
   * - IIP3, tones 350 MHz apart, high gain
     - dBm
     - -1.2 (-1.2)
     - -2.3 (-2.3)
     - -1.1 (-1.0)
     - -0.8 (-0.8)
     - -0.3 (-0.3)
   * - S21 at 7.7 GHz, low gain
     - dB
     - 0.08 (0.10)
     - 0.44 (0.47)
     - -1.75 (-1.73)
     - 0.91 (0.90)
     - -0.48 (-0.49)
   * - NF, greatest in the band, low gain
     - dB
     - 9.39 (9.55)
     - 9.43 (9.54)
     - 10.49 (10.47)
     - 9.04 (9.05)
     - 9.84 (9.96)
   * - S11, greatest in the band, low gain
     - dB
     - -12.62 (-12.72)
     - -11.63 (-11.66)
     - -9.26 (-9.32)
     - -16.38 (-16.34)
     - -13.13 (-13.28)
   * - IIP3, tones 350 MHz apart, low gain
     - dBm
     - 0.2 (0.2)
     - -0.7 (-0.7)
     - 0.3 (0.3)
     - 0.2 (0.2)
     - 1.8 (1.8)
   * - Gain step at 7.7 GHz
     - dB
     - 15.49
     - 15.72
     - 15.42
     - 15.21
     - 15.23
   * - Wake-up time constant
     - ns
     - 72.9
     - 95.9
     - 120.9
     - 56.6
     - 59.5
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 150 (153)
     - 183 (184)
     - 206 (207)
     - 117 (124)
     - 124 (129)
   * - S21 error at 7.7 GHz, worse mode
     - dB
     - 0.107
     - 0.150
     - 0.081
     - 0.034
     - 0.038

9 Model records
===============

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
     - 13.89
     - 14.59
     - missing
     - 14.23
     - missing
   * - S21 at 7.125 GHz, high gain
     - dB
     - 15.18
     - 15.84
     - missing
     - 15.59
     - missing
   * - S21 at 8.4 GHz, high gain
     - dB
     - 15.63
     - 16.02
     - missing
     - 16.53
     - missing
   * - S21 at 9.5 GHz, high gain
     - dB
     - 14.29
     - 14.18
     - missing
     - 16.14
     - missing
   * - NF at 6 GHz, high gain
     - dB
     - 1.31
     - 1.10
     - missing
     - 0.91
     - missing
   * - NF at 9.5 GHz, high gain
     - dB
     - 1.91
     - 1.64
     - missing
     - 1.29
     - missing
   * - Input 1 dB compression, high gain
     - dBm
     - -14.7
     - -15.2
     - missing
     - -14.3
     - missing
   * - IIP3, tones 350 MHz apart at -30 dBm, high gain
     - dBm
     - -1.4
     - -2.7
     - missing
     - -1.1
     - missing
   * - IIP3, tones 350 MHz apart at -15 dBm, high gain
     - dBm
     - -6.2
     - -6.6
     - missing
     - -6.8
     - missing
   * - IIP3, tones 10 MHz apart at -30 dBm, high gain
     - dBm
     - -4.6
     - -4.4
     - missing
     - -1.4
     - missing
   * - IIP3, tones 40 MHz apart at -30 dBm, high gain
     - dBm
     - -2.7
     - -3.1
     - missing
     - -1.0
     - missing
   * - IIP3, tones 350 MHz apart at -30 dBm, high gain
     - dBm
     - -1.4
     - -2.7
     - missing
     - -1.1
     - missing
   * - S21 at 6 GHz, low gain
     - dB
     - -1.40
     - -0.59
     - missing
     - 0.47
     - missing
   * - S21 at 7.125 GHz, low gain
     - dB
     - 0.06
     - 0.58
     - missing
     - 1.15
     - missing
   * - S21 at 8.4 GHz, low gain
     - dB
     - -0.47
     - -0.32
     - missing
     - 0.10
     - missing
   * - S21 at 9.5 GHz, low gain
     - dB
     - -2.29
     - -2.44
     - missing
     - -1.99
     - missing
   * - NF at 6 GHz, low gain
     - dB
     - 8.53
     - 8.21
     - missing
     - 7.78
     - missing
   * - NF at 9.5 GHz, low gain
     - dB
     - 10.31
     - 10.50
     - missing
     - 9.99
     - missing
   * - Input 1 dB compression, low gain
     - dBm
     - -11.4
     - -11.4
     - missing
     - -10.4
     - missing
   * - IIP3, tones 350 MHz apart at -30 dBm, low gain
     - dBm
     - 0.1
     - -0.7
     - missing
     - 0.1
     - missing
   * - IIP3, tones 350 MHz apart at -15 dBm, low gain
     - dBm
     - 0.5
     - -0.1
     - missing
     - -1.0
     - missing
   * - IIP3, tones 10 MHz apart at -30 dBm, low gain
     - dBm
     - -5.1
     - -5.2
     - missing
     - -2.5
     - missing
   * - IIP3, tones 40 MHz apart at -30 dBm, low gain
     - dBm
     - -2.8
     - -3.0
     - missing
     - -1.1
     - missing
   * - IIP3, tones 350 MHz apart at -30 dBm, low gain
     - dBm
     - 0.1
     - -0.8
     - missing
     - 0.1
     - missing

The records list these failures:

* ss_hot: tone_hg: ngspice exit 1, Error: incomplete or empty netlist
* ff_hot: tone_lg: ngspice exit 1, Error: incomplete or empty netlist

Tone gain of the model against input level (run C):

.. image:: model_compression.png

IIP3 of the model against tone spacing (run C):

.. image:: model_iip3.png

10 Layout
=========

The drawn core and the two kit rules measured on it by ``lamband.rules`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Value
     - Rule
   * - Core area
     - 109,467 um2
     - 
   * - Extracted wiring capacitance
     - 2,072 fF
     - 
   * - LU.b, farthest N+ point from a substrate tie
     - 18.590 um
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

11 Curves
=========

S21 and S11 of the extracted core across the band in both modes at every corner
(run A, sparam benches):

.. image:: sparam.png

NF of the extracted core, high gain from noise_hg and low gain from the model
bench's transistor run (run A):

.. image:: noise.png

Tone at RFOUT through the burst at tt (extracted core, run A, burst):

.. image:: burst.png
