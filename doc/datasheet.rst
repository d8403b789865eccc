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
hold the DC-blocked nodes.

Figures of the extracted core come from run A. The drawn core is simulated
from its layout with capacitance extracted, and the coils, Cin, the input
shunt and the output tap around it are the schematic's lumped parts. Model
figures come from the Verilog-A model, fitted by the model bench at each
corner of run A, and the longer model records from run C.

::

 50 ohm   Lb 0.70 nH   bond wire   pad            Cin 1.4 pF   +--------------------------- lna_core ---------------------------+
 port ---- (Q 40) ----- 500 pH ---- 60 fF --+-- RFIN ---||---- | Q1 3 x Nx=10 --- Q2 2 x Nx=10 --------------------------------+|-- Lout 0.97 nH -- VDD
                                            |                  |  | emitter        Q3 9 x Nx=10, takes the current in low gain ||     C1 634 fF -- RFOUT
                                            610 ohm            |  Le 155 pH                                                     |     C2 152 fF, 10/500 ohm
                                            to GND             | base of Q2: 500 ohm to VDD, 2 x (0.98 pF, 10 ohm)              |
                                                               | base of Q3: 9 x (0.49 pF, 17 ohm)                              |
                                                               | collectors of Q3: 9 x 0.98 pF, 14 ohm to VDD                   |
                                                               | local VDD decoupling: 8.4 pF, and 8.4 pF through 10 ohm        |
                                                               | Rb 17 kohm <- VREF <- Qref <- IREF                             |
                                                               | one-shot bypass, Cdec 14.7 pF                                  |
                                                               | power-down and gain-select switches                            |
                                                               +----------------------------------------------------------------+

Every figure of this datasheet comes from one of the runs below, made by ``make datasheet REV=f1d710b`` in the export of commit f1d710b (f1d710bfa7207d1a92cfe64d09fa1a51a9bd16cc). Folders are those of the export. Each table names the run and the bench of its figures.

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
     - make records, signoff sim signoff/lna.toml model_full and model/records.py at commit 0dfb9f1
     - ``doc/model_records.csv``
     - no failure
   * - D
     - ``make gds``
     - ``build/gds/lna_core.gds``
     - GDS and rule figures

The model records of run C were made on commit 0dfb9f1 (0dfb9f1bc3b0b21a3fb8416f4c6f533873f415e2), not on commit f1d710b.

2 Pins
======

The IP has seven pins. Logic levels are 0 V and VDD.

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Pin
     - Kind
     - Description
   * - RFIN
     - RF in
     - Chip side of the bond wire, DC blocked by Cin
   * - RFOUT
     - RF out
     - Capacitive tap of the output tank, 50 ohm
   * - VDD
     - supply
     - 1.425 to 1.575 V
   * - GND
     - ground
     - Substrate and emitter return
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

The source is a 50 ohm port through Lb (0.70 nH, Q of 40), a 500 pH bond wire
and a 60 fF pad. The load is a 50 ohm port. IREF is 200 uA from a PMOS mirror
on its own 1.5 V supply. The band is 7.125 to 8.4 GHz.

The amplifier holds the rows of section 7 in the environment below, which the benches of the other sections leave ideal.

.. list-table::
   :header-rows: 1
   :widths: 50 40

   * - Condition
     - Value
   * - Supply impedance at the VDD pin
     - 1 nH in series with 0.5 ohm, or less
   * - Shared inductance in series with the GND pin
     - 40 pH or less
   * - Each on-chip AC-ground connection (base decaps, local decoupling, Q3's collector return)
     - twice the layout script's estimate, at least 30 pH

Above 40 pH of shared ground the least mu falls below 1 (0.979 at 45 pH, ff_cold,
``make ground``). Wires and vias that carry bias current are rated from the SG13G2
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
     - 17.42
     - 17.46
     - 14.49
     - 19.04
     - 17.09
     - extracted core, run A, sparam_hg
   * - S21 at 7.7 GHz
     - dB
     - 18.38
     - 18.58
     - 15.68
     - 19.79
     - 17.89
     - extracted core, run A, sparam_hg
   * - NF, greatest in the band
     - dB
     - 1.81
     - 1.50
     - 2.69
     - 1.35
     - 2.29
     - extracted core, run A, noise_hg
   * - S11, greatest in the band
     - dB
     - -11.32
     - -11.35
     - -9.17
     - -10.42
     - -10.82
     - extracted core, run A, sparam_hg
   * - S22, greatest in the band
     - dB
     - -5.19
     - -4.81
     - -4.67
     - -5.78
     - -5.64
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
     - -16.9
     - -17.0
     - -17.3
     - -16.0
     - -16.3
     - extracted core, run A, swing
   * - IIP3, tones 350 MHz apart at -25 dBm
     - dBm
     - -2.7
     - -3.7
     - -2.4
     - -3.5
     - -2.7
     - extracted core, run A, model_full
   * - IIP3, tones 10 MHz apart at -30 dBm
     - dBm
     - -7.5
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
     - 9.48
     - 9.67
     - extracted core, run A, supply
   * - Greatest HBT Vce at input compression
     - V
     - 1.27
     - 1.34
     - 1.08
     - 1.51
     - 1.18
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
     - 3.08
     - 3.23
     - 0.42
     - 4.50
     - 2.67
     - extracted core, run A, sparam_lg
   * - S21 at 7.7 GHz
     - dB
     - 3.97
     - 4.27
     - 1.52
     - 5.22
     - 3.40
     - extracted core, run A, sparam_lg
   * - NF, greatest in the band
     - dB
     - 6.71
     - 6.70
     - 7.96
     - 6.01
     - 7.11
     - extracted core, run A, model_full
   * - S11, greatest in the band
     - dB
     - -10.76
     - -10.60
     - -9.58
     - -9.54
     - -10.43
     - extracted core, run A, sparam_lg
   * - S22, greatest in the band
     - dB
     - -5.81
     - -5.47
     - -5.18
     - -6.50
     - -6.21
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
     - -17.6
     - -17.9
     - -17.9
     - -16.6
     - -16.6
     - extracted core, run A, swing
   * - IIP3, tones 350 MHz apart at -25 dBm
     - dBm
     - -3.1
     - -4.4
     - -1.3
     - -4.0
     - -1.5
     - extracted core, run A, model_full
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 153
     - 184
     - 208
     - 123
     - 129
     - extracted core, run A, burst
   * - Active power, IREF included
     - mW
     - 9.52
     - 9.09
     - 7.41
     - 10.16
     - 10.28
     - extracted core, run A, supply
   * - Greatest HBT Vce at input compression
     - V
     - 0.94
     - 1.01
     - 1.08
     - 0.91
     - 0.98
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
     - 14.40
     - 14.31
     - 14.16
     - 14.57
     - 14.48
     - extracted core, run A, gain_step
   * - Power-down current, IREF included
     - uA
     - 0.013
     - 0.007
     - 0.057
     - 0.019
     - 0.314
     - extracted core, run A, supply

Over 20 fixed-seed mismatch samples at tt the gain step lies between 13.68 and 15.46 dB (extracted core, run A, gain_step).

7 Environment and current density
=================================

With VDD through 1 nH and 0.5 ohm, 40 pH in the ground and twice the estimated inductance of each on-chip AC-ground connection (at least 30 pH), the figures at each corner are listed below, with the greatest ratio of current to the corner's rating over every wire and via group that carries bias current.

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
     - 1.004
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
     - 16.51
     - 16.63
     - 13.90
     - 17.88
     - 16.15
     - extracted core, run A, environment
   * - High-gain S11, greatest in the band
     - dB
     - -15.03
     - -15.09
     - -11.89
     - -12.35
     - -14.37
     - extracted core, run A, environment
   * - Low-gain S11, greatest in the band
     - dB
     - -11.69
     - -11.48
     - -10.11
     - -10.17
     - -11.33
     - extracted core, run A, environment
   * - Gain step at 7.7 GHz
     - dB
     - 13.54
     - 13.43
     - 13.50
     - 13.59
     - 13.70
     - extracted core, run A, environment
   * - Current against rating, high gain
     - 
     - 0.425
     - 0.425
     - 0.709
     - 0.436
     - 0.865
     - extracted core, run A, density
   * - Current against rating, low gain
     - 
     - 0.425
     - 0.425
     - 0.709
     - 0.436
     - 0.866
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
     - 18.30 (18.38)
     - 18.51 (18.58)
     - 15.64 (15.68)
     - 19.68 (19.79)
     - 17.83 (17.89)
   * - NF, greatest in the band, high gain
     - dB
     - 1.80 (1.81)
     - 1.49 (1.50)
     - 2.69 (2.69)
     - 1.34 (1.35)
     - 2.29 (2.29)
   * - S11, greatest in the band, high gain
     - dB
     - -11.70 (-11.32)
     - -11.84 (-11.34)
     - -9.40 (-9.17)
     - -10.89 (-10.42)
     - -11.07 (-10.82)
   * - IIP3, tones 350 MHz apart, high gain
     - dBm
     - -2.7 (-2.7)
     - -3.8 (-3.7)
     - -2.4 (-2.4)
     - -3.5 (-3.5)
     - -2.7 (-2.7)
   * - S21 at 7.7 GHz, low gain
     - dB
     - 3.97 (3.97)
     - 4.27 (4.27)
     - 1.52 (1.52)
     - 5.22 (5.22)
     - 3.40 (3.40)
   * - NF, greatest in the band, low gain
     - dB
     - 6.72 (6.71)
     - 6.71 (6.70)
     - 7.99 (7.96)
     - 6.02 (6.01)
     - 7.12 (7.11)
   * - S11, greatest in the band, low gain
     - dB
     - -10.79 (-10.76)
     - -10.63 (-10.60)
     - -9.60 (-9.58)
     - -9.56 (-9.54)
     - -10.45 (-10.43)
   * - IIP3, tones 350 MHz apart, low gain
     - dBm
     - -3.1 (-3.1)
     - -4.4 (-4.4)
     - -1.3 (-1.3)
     - -4.0 (-4.0)
     - -1.5 (-1.5)
   * - Gain step at 7.7 GHz
     - dB
     - 14.33
     - 14.25
     - 14.12
     - 14.46
     - 14.43
   * - Wake-up time constant
     - ns
     - 72.9
     - 95.9
     - 121.5
     - 56.7
     - 59.5
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 152 (153)
     - 183 (184)
     - 206 (207)
     - 122 (124)
     - 128 (129)
   * - S21 error at 7.7 GHz, worse mode
     - dB
     - 0.076
     - 0.069
     - 0.039
     - 0.113
     - 0.061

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
     - 17.35
     - 17.94
     - 15.05
     - 18.29
     - 16.40
   * - S21 at 7.125 GHz, high gain
     - dB
     - 18.52
     - 18.88
     - 16.05
     - 19.73
     - 17.91
   * - S21 at 8.4 GHz, high gain
     - dB
     - 17.37
     - 17.42
     - 14.46
     - 18.97
     - 17.04
   * - S21 at 9.5 GHz, high gain
     - dB
     - 15.04
     - 14.88
     - 11.80
     - 16.97
     - 14.89
   * - NF at 6 GHz, high gain
     - dB
     - 1.52
     - 1.24
     - 2.23
     - 1.13
     - 1.97
   * - NF at 9.5 GHz, high gain
     - dB
     - 2.09
     - 1.76
     - 3.16
     - 1.55
     - 2.61
   * - Input 1 dB compression, high gain
     - dBm
     - -16.0
     - -16.0
     - -16.7
     - -15.4
     - -15.7
   * - IIP3, tones 350 MHz apart at -30 dBm, high gain
     - dBm
     - -2.9
     - -4.0
     - -2.9
     - -3.8
     - -2.9
   * - IIP3, tones 350 MHz apart at -15 dBm, high gain
     - dBm
     - -5.8
     - -5.9
     - -6.2
     - -6.2
     - -6.1
   * - IIP3, tones 10 MHz apart at -30 dBm, high gain
     - dBm
     - -7.6
     - -7.6
     - -7.4
     - -5.9
     - -6.5
   * - IIP3, tones 40 MHz apart at -30 dBm, high gain
     - dBm
     - -5.6
     - -5.8
     - -6.2
     - -4.8
     - -4.7
   * - IIP3, tones 350 MHz apart at -30 dBm, high gain
     - dBm
     - -3.0
     - -4.1
     - -3.0
     - -3.8
     - -3.0
   * - S21 at 6 GHz, low gain
     - dB
     - 2.99
     - 3.71
     - 0.82
     - 3.97
     - 1.93
   * - S21 at 7.125 GHz, low gain
     - dB
     - 4.17
     - 4.61
     - 1.86
     - 5.30
     - 3.45
   * - S21 at 8.4 GHz, low gain
     - dB
     - 3.08
     - 3.22
     - 0.43
     - 4.50
     - 2.67
   * - S21 at 9.5 GHz, low gain
     - dB
     - 0.82
     - 0.76
     - -2.13
     - 2.51
     - 0.60
   * - NF at 6 GHz, low gain
     - dB
     - 5.79
     - 5.60
     - 6.83
     - 5.30
     - 6.42
   * - NF at 9.5 GHz, low gain
     - dB
     - 7.53
     - 7.63
     - 9.01
     - 6.63
     - 7.83
   * - Input 1 dB compression, low gain
     - dBm
     - -14.0
     - -13.5
     - -14.2
     - -10.4
     - -12.0
   * - IIP3, tones 350 MHz apart at -30 dBm, low gain
     - dBm
     - -3.2
     - -4.5
     - -1.3
     - -4.1
     - -1.6
   * - IIP3, tones 350 MHz apart at -15 dBm, low gain
     - dBm
     - -2.7
     - -3.9
     - -3.2
     - -3.4
     - -1.1
   * - IIP3, tones 10 MHz apart at -30 dBm, low gain
     - dBm
     - -8.6
     - -8.8
     - -6.7
     - -6.7
     - -6.8
   * - IIP3, tones 40 MHz apart at -30 dBm, low gain
     - dBm
     - -6.4
     - -6.8
     - -5.4
     - -5.2
     - -4.5
   * - IIP3, tones 350 MHz apart at -30 dBm, low gain
     - dBm
     - -3.3
     - -4.6
     - -1.6
     - -4.1
     - -1.6

The records list no failure.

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
     - 2,071 fF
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
