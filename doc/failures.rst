.. ---------------------------------------------------------------------------
.. failures.rst  design failures met while building
.. ---------------------------------------------------------------------------

================
Design failures
================

Each note gives what failed, its cause and the fix. Figures are from the
schematic, from ``signoff sim signoff/lna.toml BENCH`` runs of the bench that
each note names, on the revision where the failure was met. Notes 3 to 6 come
from transient runs of the bias and control blocks around the cascode, timed
on Q1's collector current.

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
