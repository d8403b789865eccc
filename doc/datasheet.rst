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

Figures of the extracted core come from ``make signoff`` at commit 58e2213 (2026-12-24 14:55 UTC, lna PASS, lna_core PASS). The drawn core is
simulated from its layout with capacitance extracted, and the coils, Cin,
the input shunt and the output tap around it are the schematic's lumped
parts. Model figures come from the Verilog-A model, fitted by the model
bench at each corner of that run, and the longer model records from
model/records.py at 2026-12-24 10:08 UTC from commit 884b0f8 with local changes, model cards of /work/main/build/signoff/lna.sim.model/spec/model.

::

 50 ohm   Lb 0.70 nH   bond wire   pad          Cin 1.4 pF   +----------- lna_core ------------+
 port ---- (Q 40) ----- 500 pH ---- 60 fF --+-- RFIN --||--- | Q1 3 x Nx=10 -- Q2 2 x Nx=10 --+-|-- Lout 0.97 nH -- VDD
                                            |                | emitter        Q3 9 x Nx=10    | |  C1 634 fF -- RFOUT
                                            610 ohm          | Le 155 pH      (to VDD, LG)    |    C2 152 fF, 10/500 ohm
                                            to GND           | Rb <- VREF <- Qref <- IREF      |
                                                             | one-shot bypass, Cdec 14.7 pF   |
                                                             | power-down, gain-select switches|
                                                             +---------------------------------+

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
     - 17.51
     - 17.90
     - 15.03
     - 18.61
     - 16.78
     - extracted core, sparam
   * - S21 at 7.7 GHz
     - dB
     - 17.81
     - 18.15
     - 15.36
     - 19.02
     - 17.19
     - extracted core, sparam
   * - NF, greatest in the band
     - dB
     - 1.74
     - 1.43
     - 2.55
     - 1.31
     - 2.22
     - extracted core, noise_hg
   * - S11, greatest in the band
     - dB
     - -11.71
     - -11.97
     - -9.99
     - -10.35
     - -10.99
     - extracted core, sparam
   * - S22, greatest in the band
     - dB
     - -6.84
     - -6.59
     - -6.39
     - -6.87
     - -6.75
     - extracted core, sparam
   * - mu, least from 0.1 to 30 GHz
     - 
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - extracted core, sparam
   * - Input 1 dB compression
     - dBm
     - -17.0
     - -17.2
     - -17.4
     - -16.0
     - -16.3
     - extracted core, swing
   * - IIP3, tones 350 MHz apart at -25 dBm
     - dBm
     - -2.2
     - -3.5
     - -1.6
     - -3.4
     - -1.9
     - extracted core, model bench
   * - IIP3, tones 10 MHz apart at -30 dBm
     - dBm
     - -7.5
     - 
     - 
     - 
     - 
     - extracted core, linearity
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 166
     - 198
     - 206
     - 123
     - 140
     - extracted core, burst
   * - Active power, IREF included
     - mW
     - 9.05
     - 8.57
     - 7.26
     - 9.53
     - 9.69
     - extracted core, supply
   * - Greatest HBT Vce at input compression
     - V
     - 1.28
     - 1.35
     - 1.08
     - 1.51
     - 1.19
     - extracted core, swing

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
     - 3.06
     - 3.61
     - 0.94
     - 3.98
     - 2.22
     - extracted core, sparam
   * - S21 at 7.7 GHz
     - dB
     - 3.38
     - 3.84
     - 1.20
     - 4.38
     - 2.66
     - extracted core, sparam
   * - NF, greatest in the band
     - dB
     - 6.34
     - 6.24
     - 7.60
     - 5.70
     - 6.85
     - extracted core, model bench
   * - S11, greatest in the band
     - dB
     - -10.84
     - -10.76
     - -10.38
     - -9.36
     - -10.42
     - extracted core, sparam
   * - S22, greatest in the band
     - dB
     - -7.28
     - -7.15
     - -6.61
     - -7.41
     - -7.00
     - extracted core, sparam
   * - mu, least from 0.1 to 30 GHz
     - 
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - 1.005
     - extracted core, sparam
   * - Input 1 dB compression
     - dBm
     - -17.8
     - -18.1
     - -18.2
     - -16.8
     - -16.8
     - extracted core, swing
   * - IIP3, tones 350 MHz apart at -25 dBm
     - dBm
     - -3.0
     - -4.5
     - -0.8
     - -4.4
     - -1.0
     - extracted core, model bench
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 166
     - 197
     - 207
     - 122
     - 140
     - extracted core, burst
   * - Active power, IREF included
     - mW
     - 9.46
     - 9.03
     - 7.40
     - 10.10
     - 10.21
     - extracted core, supply
   * - Greatest HBT Vce at input compression
     - V
     - 0.94
     - 1.01
     - 1.08
     - 0.91
     - 0.98
     - extracted core, swing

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
     - 14.43
     - 14.32
     - 14.16
     - 14.63
     - 14.54
     - extracted core, gain_step
   * - Power-down current, IREF included
     - uA
     - 0.011
     - 0.005
     - 0.056
     - 0.018
     - 0.314
     - extracted core, supply

Over 20 fixed-seed mismatch samples at tt the gain step lies between 13.55 and 15.06 dB (extracted core, gain_step).

7 Behavioural model
===================

The Verilog-A model ``model/lna.va`` is compiled by OpenVAF. At each corner the
model bench fits its input network, transconductance, output tank, reverse
coupling, three noise sources, tanh limit and wake-up time constant to short
runs of the extracted core, then runs the model in the same decks. The
two-tone runs use tones 350 MHz apart and an 8 ns record, read by a fit that
lets the tones drift while the base bias moves, so the model's IIP3 is that
of a wide spacing. The linearity bench, with tones 10 MHz apart, gives a lower
IIP3 at tt (section 4), which the model, having no bias network, does not
show. The model has a single pole of wake-up,
while the circuit is held low for the fast-charge pulse and then rises, so
only the time to within 1 dB is matched.

Model figures are listed below, with the extracted core's from the same bench in brackets.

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
     - 17.79 (17.81)
     - 18.14 (18.15)
     - 15.36 (15.36)
     - 19.00 (19.02)
     - 17.18 (17.19)
   * - NF, greatest in the band, high gain
     - dB
     - 1.74 (1.74)
     - 1.43 (1.43)
     - 2.54 (2.55)
     - 1.31 (1.31)
     - 2.22 (2.22)
   * - S11, greatest in the band, high gain
     - dB
     - -12.02 (-11.99)
     - -12.23 (-12.20)
     - -10.01 (-9.99)
     - -10.68 (-10.62)
     - -11.31 (-11.28)
   * - IIP3, tones 350 MHz apart, high gain
     - dBm
     - -2.3 (-2.2)
     - -3.6 (-3.5)
     - -1.8 (-1.6)
     - -3.4 (-3.4)
     - -2.1 (-1.9)
   * - S21 at 7.7 GHz, low gain
     - dB
     - 3.37 (3.38)
     - 3.83 (3.84)
     - 1.20 (1.20)
     - 4.38 (4.38)
     - 2.66 (2.66)
   * - NF, greatest in the band, low gain
     - dB
     - 6.35 (6.34)
     - 6.24 (6.24)
     - 7.62 (7.60)
     - 5.71 (5.70)
     - 6.87 (6.85)
   * - S11, greatest in the band, low gain
     - dB
     - -11.10 (-11.10)
     - -10.99 (-10.98)
     - -10.39 (-10.38)
     - -9.58 (-9.58)
     - -10.70 (-10.69)
   * - IIP3, tones 350 MHz apart, low gain
     - dBm
     - -3.1 (-3.0)
     - -4.6 (-4.5)
     - -1.0 (-0.8)
     - -4.4 (-4.4)
     - -1.1 (-1.0)
   * - Gain step at 7.7 GHz
     - dB
     - 14.42
     - 14.31
     - 14.16
     - 14.62
     - 14.53
   * - Wake-up time constant
     - ns
     - 81.2
     - 109.5
     - 120.1
     - 56.1
     - 65.3
   * - Wake-up, -40 dBm tone within 1 dB
     - ns
     - 165 (166)
     - 196 (198)
     - 205 (206)
     - 122 (123)
     - 139 (140)
   * - S21 error at 7.7 GHz, worse mode
     - dB
     - 0.012
     - 0.010
     - 0.002
     - 0.018
     - 0.011

8 Model records
===============

Records too long for CI come from the model at each corner, by ``make records``. Compression is read from one tone at 7.7 GHz and IIP3 from two tones 350 MHz apart.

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
     - 15.98
     - 16.63
     - 13.77
     - 16.92
     - 14.97
   * - S21 at 7.125 GHz, high gain
     - dB
     - 17.50
     - 17.96
     - 15.19
     - 18.59
     - 16.77
   * - S21 at 8.4 GHz, high gain
     - dB
     - 17.67
     - 17.88
     - 15.03
     - 19.05
     - 17.20
   * - S21 at 9.5 GHz, high gain
     - dB
     - 16.52
     - 16.52
     - 13.53
     - 18.23
     - 16.26
   * - NF at 6 GHz, high gain
     - dB
     - 1.50
     - 1.22
     - 2.20
     - 1.12
     - 1.96
   * - NF at 9.5 GHz, high gain
     - dB
     - 1.99
     - 1.65
     - 2.94
     - 1.49
     - 2.50
   * - Input 1 dB compression, high gain
     - dBm
     - -11.6
     - -12.9
     - -11.1
     - -12.5
     - -11.3
   * - IIP3 at -30 dBm a tone, high gain
     - dBm
     - -2.4
     - -3.6
     - -1.8
     - -3.5
     - -2.2
   * - IIP3 at -15 dBm a tone, high gain
     - dBm
     - -1.7
     - -2.7
     - -1.2
     - -2.6
     - -1.5
   * - S21 at 6 GHz, low gain
     - dB
     - 1.56
     - 2.29
     - -0.49
     - 2.42
     - 0.46
   * - S21 at 7.125 GHz, low gain
     - dB
     - 3.06
     - 3.62
     - 0.98
     - 3.99
     - 2.23
   * - S21 at 8.4 GHz, low gain
     - dB
     - 3.29
     - 3.62
     - 0.93
     - 4.43
     - 2.71
   * - S21 at 9.5 GHz, low gain
     - dB
     - 2.21
     - 2.32
     - -0.49
     - 3.66
     - 1.84
   * - NF at 6 GHz, low gain
     - dB
     - 5.72
     - 5.42
     - 6.85
     - 5.26
     - 6.46
   * - NF at 9.5 GHz, low gain
     - dB
     - 7.01
     - 7.01
     - 8.47
     - 6.17
     - 7.42
   * - Input 1 dB compression, low gain
     - dBm
     - -12.3
     - -13.9
     - -10.1
     - -13.6
     - -10.2
   * - IIP3 at -30 dBm a tone, low gain
     - dBm
     - -3.2
     - -4.7
     - -1.0
     - -4.5
     - -1.2
   * - IIP3 at -15 dBm a tone, low gain
     - dBm
     - -2.3
     - -3.5
     - -0.5
     - -3.4
     - -0.6

The records list no failure.

.. image:: model_compression.png

9 Layout
========

The drawn core and the two kit rules measured on it by ``lamband.rules`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Value
     - Rule
   * - Core area
     - 64,868 um2
     - 
   * - Extracted wiring capacitance
     - 1,107 fF
     - 
   * - LU.b, farthest N+ point from a substrate tie
     - 6.710 um
     - 20 um or less
   * - Least space beside a wide Metal1 line
     - 1.150 um
     - 0.22 um or more
   * - Least space beside a wide Metal2 line
     - 1.330 um
     - 0.24 um or more
   * - Least space beside a Metal5 line over 10 um
     - 4.800 um
     - 0.6 um or more

The area and wiring come from the run of ``signoff/lna_core.toml`` in the same
``make signoff``, and the rule figures from the GDS of that commit.

.. image:: lna_core.png

10 Curves
=========

S21 and S11 of the extracted core across the band in both modes at every corner
(sparam benches):

.. image:: sparam.png

NF of the extracted core, high gain from noise_hg and low gain from the model
bench's transistor run:

.. image:: noise.png

Tone at RFOUT through the burst at tt (extracted core, burst):

.. image:: burst.png
