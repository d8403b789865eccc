# lamband

lamband is a duty-cycled, two-gain-mode low-noise amplifier for the UWB receiver of an automotive digital key, covering 7.125 to 8.4 GHz on IHP SG13G2. The radio powers it only for each ranging burst, so it wakes from power-down in under 200 ns and then holds its gain, noise figure and match. An npn13G2 cascode with inductive emitter degeneration sets the noise and the input match, a current-steering pair gives a 14 dB gain step, and a diode-connected reference with a self-timed fast-charge path sets the bias.

## 1 Block diagram

The signal path and the bias are shown below. Everything inside the dashed box is the core `lna_core`, which is the part that will be drawn.

```
 50 ohm   Lb 0.92 nH   bond wire   pad            Cin 1.4 pF   +------------ lna_core -------------+
 port ---- (Q 40) ----- 500 pH ---- 60 fF --+-- RFIN ---||---- | Q1 3 x Nx=10 --- Q2 2 x Nx=10 --+--|-- Lout 0.97 nH -- VDD
                                            |                  |  | emitter             Q3 9 x Nx=10 | |   C1 790 fF -- RFOUT
                                            600 ohm            |  Le 195 pH            (to VDD, LG)  |     C2 70 fF, 10/500 ohm
                                            to GND             |  Rb 17 kohm <- VREF <- Qref <- IREF |
                                                               |  one-shot bypass, Cdec 14.7 pF    |
                                                               |  power-down and gain-select switches
                                                               +-----------------------------------+
```

## 2 Pins

The IP has seven pins, listed below. Logic levels are 0 V and VDD.

| Pin   | Kind   | Description |
|-------|--------|-------------|
| RFIN  | RF in  | Chip side of the bond wire, DC blocked by Cin |
| RFOUT | RF out | Capacitive tap of the output tank, 50 ohm |
| VDD   | supply | 1.425 to 1.575 V |
| GND   | ground | Substrate and emitter return |
| IREF  | bias   | 200 uA into the pin from a PMOS mirror |
| EN    | input  | 1 is active, 0 is power-down |
| GSEL  | input  | 1 is high gain, 0 is low gain |

## 3 Results

The table below gives the worst figure of each row over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, where the row asks for it, over 20 fixed-seed mismatch samples at tt. Every figure comes from the run `signoff run signoff/lna.toml` of this revision, on the schematic with estimated wire loads. The core is not drawn yet, so no figure comes from an extracted core.

| Row | Limit | Worst figure | Where | Typical |
|-----|-------|--------------|-------|---------|
| High-gain S21, 7.125 to 8.4 GHz | 12 dB or more | 13.5 dB | ss_hot | 15.9 dB |
| High-gain NF, 7.125 to 8.4 GHz | 4.0 dB or less | 2.76 dB | ss_hot | 1.95 dB |
| High-gain S11 | -8 dB or less | -10.8 dB | ss_hot | -15.2 dB |
| Low-gain S11 | -8 dB or less | -10.1 dB | ff_cold | -13.4 dB |
| Gain step at 7.7 GHz | 12 to 18 dB | 14.1 dB | ss_hot | 14.4 dB |
| Gain step, 20 mismatch samples | 12 to 18 dB | 13.3 dB | tt | |
| High-gain S21, 20 mismatch samples | 12 dB or more | 15.5 dB | tt | |
| mu, 0.1 to 30 GHz, both modes | above 1 | 1.0048 | every corner | 1.0048 |
| Wake-up, every wake of the burst | 300 ns or less | 193 ns | ss_hot | 144 ns |
| Tone gain of the whole circuit, high gain | 12 dB or more | 13.6 dB | ss_hot | 15.9 dB |
| Active power, both modes | 16 mW or less | 9.19 mW | tt | 9.19 mW |
| Greatest HBT Vce with swing, both modes | 1.6 V or less | 1.57 V | ff_cold | 1.24 V |
| Least Vce of Q1, burst and swing | 0.4 V or more | 0.42 V | ss_cold | 0.56 V |
| Q1 emitter current against 30 times IREF | within 20 % | 4.2 % | ss_hot | 2.5 % |
| Power-down current (stretch) | 1 uA or less | 0.31 uA | ff_hot | |
| High-gain IIP3 (stretch) | -12 dBm or better | -6.3 dBm | tt | -6.3 dBm |
| Model S21 against the transistors | within 0.5 dB | not measured | | |

The least stability factor of both modes is the source-side mu' near 27 GHz, where the input is nearly lossless (abs(S11) is 0.995) and mu' tends to 1/abs(S11). The load-side mu is 1.44 there. The model row is open because the Verilog-A model is not built yet. `signoff/pending` lists it with every other open item, and CI prints that list.

## 4 Choice of Lb and Le

`design/input_match.py` (`make circles`) simulates the core from RFIN to RFOUT with ngspice `.sp` and `donoise`, which gives NFmin, the optimum source point and Rn, and computes the source point that Lb, the bond wire and the pad present at RFIN. It sweeps Le, and for each Le finds the Lb with the smallest worst S11 over both gain modes and all five corners, then keeps the Le whose noise optimum lies closest to the conjugate of S11 among those with 2 dB of margin on S11. The Smith chart in `doc/input_match.png` shows the noise circles and available-gain circles of the high-gain mode at 7.7 GHz with the chosen source point.

Without the input shunt the noise optimum and the conjugate match came closest, 0.15 apart in reflection coefficient at typical, for Le of 170 to 195 pH (`make circles` without the shunt), but the base-emitter capacitance of Q1 moves by 17 % over the HBT corners and S11 then reached -7.2 dB at ss_hot. A 600 ohm rppd shunt at RFIN lowers the input Q, so the match holds at every corner, at the cost of moving the noise optimum away from the match. At typical it raises the high-gain NF from 0.8 dB to 1.95 dB (`signoff sim signoff/lna.toml noise_hg --corner tt` on the schematic, without and with the shunt). The chosen source point (Le 195 pH, Lb 0.92 nH) lies between the two, and the high-gain NF is 1.95 dB at typical and 2.76 dB at ss_hot.

![Source plane at 7.7 GHz](doc/input_match.png)

## 5 Use

Two commands set up and check the design on a fresh machine with the kit under `$PDK_ROOT`:

| Command | What it does |
|---------|--------------|
| `make sim` | runs every bench at one corner (`CORNER=tt` by default) and prints its figures |
| `make check` | what CI runs: the pytest cases of the measurement code, then `signoff run` whole on each configuration in `signoff/` |

Both first install the Python packages of the measurement code (numpy, scipy, scikit-rf, matplotlib, pytest) with pip. `make circles` repeats the choice of Lb and Le. `.ci/run` checks that the tools and the kit are there, prints `signoff/pending` and runs `make check`.

The project needs `signoff`, the sign-off command installed on every machine, and ngspice 45 with the kit's OSDI models. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 6 Files

The files of the design are listed below.

| Path | Content |
|------|---------|
| `circuits/cascode.spice` | Q1, the cascode Q2 and the steering device Q3 |
| `circuits/bias.spice` | Qref, Rb and its compensation, Cdec, the one-shot and the fast-charge bypass |
| `circuits/control.spice` | enable and gain-select inverters, IREF switch, base pull-down, gain-select switches |
| `circuits/lna_core.spice` | the core, to be drawn |
| `circuits/lna.spice` | core, Le, Lout, Cin, C1, C2, input shunt and output loss |
| `circuits/coils.spice` | lumped spiral, board inductor and bond wire |
| `circuits/input_network.spice` | Lb, bond wire and pad |
| `benches/` | ngspice decks of each row, and the bench mirror for IREF |
| `lamband/` | measurement code: S-parameters, mu, NF, settling time, IIP3, compression, circles |
| `signoff/lna.toml` | sign-off configuration, with the locked limits included |
| `doc/` | design review, design failures, input match |
