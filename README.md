# lamband

lamband is a duty-cycled low-noise amplifier for the UWB receiver of an automotive digital key, covering 7.125 to 8.4 GHz on IHP SG13G2, with the specification's two gain modes and a mid-gain mode beyond them. The radio powers it only for each ranging burst, so it wakes from power-down in under 220 ns and then holds its gain, noise figure and match. An npn13G2 cascode with inductive emitter degeneration sets the noise, feedback from the tank to the input device's base holds the high-gain match, shunts switched in at RFIN hold the low-gain and mid-gain matches, and a current-steering pair gives a 15 dB gain step, or about 6 dB in mid gain through a group of its units with a base of their own. A diode-connected reference with a self-timed fast-charge path sets the bias. The kit's ESD diodes protect RFIN and return to a ground pin of their own. The core, with the RF path around it, is drawn by a KLayout script from the kit's PCells, is simulated from its extracted layout, and has a LEF abstract for the chip's floorplan.

## 1 Block diagram

Everything inside the dashed box is the drawn core `lna_core`; the parts around it are the schematic's lumped parts.

```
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
```

The RFIN diodes (`diodevdd_2kv` to VDD, `diodevss_2kv` from VSSIO), the 5 kohm DC path and the low-gain and mid-gain shunts return to VSSIO, because capacitance from RFIN into the ground that Le shares makes high gain unstable. `doc/design_notes.rst` describes the input, the model, the environment, the current density and the layout, and `doc/failures.rst` every design failure met.

## 2 Pins

The IP has nine pins: the specification's seven, the ground of the RFIN protection and the mode pin beyond the specification.

| Pin   | Kind   | Description |
|-------|--------|-------------|
| RFIN  | RF in  | Chip side of the bond wire, DC blocked by Cin, protected by the RFIN diodes |
| RFOUT | RF out | Capacitive tap of the output tank, 50 ohm |
| VDD   | supply | 1.425 to 1.575 V |
| VSS   | ground | Substrate and emitter return (GND of the specification) |
| VSSIO | ground | Return of the RFIN diodes, the DC path and the input shunts, bonded apart from VSS |
| IREF  | bias   | 200 uA into the pin from a PMOS mirror |
| EN    | input  | 1 is active, 0 is power-down (logic levels 0 V and VDD) |
| GSEL  | input  | 1 is high gain, 0 is low gain |
| GMID  | input  | With GSEL high, 1 selects mid gain; tied low, the IP is the specification's |

The modes follow from the three control pins, which are static during a burst.

| EN | GSEL | GMID | Mode |
|----|------|------|------|
| 0  | x    | x    | power-down |
| 1  | 1    | 0    | high gain |
| 1  | 1    | 1    | mid gain, about 6 dB below high gain |
| 1  | 0    | x    | low gain, about 15 dB below high gain |

A positive discharge at RFIN goes into VDD, from which a VDD-to-VSS clamp that the chip must provide returns it; a negative one comes from VSSIO. No ESD event is simulated. The design holds its rows with VDD through 1 nH and 0.5 ohm, up to 40 pH in VSS and 10 to 1000 pH in VSSIO, with the pad's capacitance on the board's ground (datasheet, section 3; the sign-off runs VSSIO at 40 and 500 pH).

## 3 Results

The table gives the worst figure of each row over the five corners and, where the row asks for it, over 20 fixed-seed mismatch samples at tt. It was printed by `python3 doc/tables.py readme CONFIG build/signoff/NAME/spec/values.csv` from `signoff run signoff/lna.toml` and `signoff/lna_core.toml` in the `.ci/run` of a fresh clone of commit 42581e3 with the lock compared: `signoff/lna_core.toml` ended SIGNOFF PASS and `signoff/lna.toml` SIGNOFF OPEN, because its one missed row, `model_iip3_close`, stands in `signoff/pending`. Every bench simulates the core, with the RF path drawn in it, from its extracted layout (capacitance only), with the coils and the RFIN diodes as lumped parts. The datasheet, `doc/datasheet.rst`, gives every mode at every corner from the same runs.

| Row | Limit | Worst figure | Where | Source | Typical |
|-----|-------|--------------|-------|--------|---------|
| High-gain S21, least across 7.125 to 8.4 GHz | 12 dB or more | 12.95 dB | ss_hot | extracted core | 15.535 |
| High-gain NF from .noise, 50 ohm source at 290 K, greatest across the band | 4 dB or less | 2.7452 dB | ss_hot | extracted core | 1.6859 |
| High-gain S11, greatest across the band | -8 dB or less | -9.6388 dB | ss_hot | extracted core | -13.881 |
| Low-gain S11, greatest across the band | -8 dB or less | -8.971 dB | ss_hot | extracted core | -11.958 |
| High-gain S21 less low-gain S21 at 7.7 GHz | 12 to 18 dB | 15.815 dB | ss_cold | extracted core | 15.637 |
| High-gain stability factor mu, least from 0.1 to 30 GHz | 1 or more | 1.005  | ss_cold | extracted core | 1.005 |
| Low-gain stability factor mu, least from 0.1 to 30 GHz | 1 or more | 1.0051  | ss_cold | extracted core | 1.0051 |
| From a 100 ps enable edge until a -40 dBm 7.7 GHz tone is within 1 dB of its settled output, every wake of the burst | 300 ns or less | 210.29 ns | ss_hot | extracted core | 169.01 |
| Transient tone gain at 7.7 GHz in high gain, whole circuit from enable, typical corner | 12 dB or more | 15.545 dB | tt | extracted core |  |
| Transient tone gain at 7.7 GHz in high gain, whole circuit from enable, every corner | 12 dB or more | 13.418 dB | ss_hot | extracted core | 15.545 |
| Active supply power with the bias reference current included, both modes | 16 mW or less | 9.1637 mW | tt | extracted core |  |
| Greatest collector-emitter voltage of any HBT with signal swing, both modes | 1.6 V or less | 1.5611 V | ff_cold | extracted core | 1.3115 |
| Gain step over 20 fixed-seed mismatch samples at the typical corner | 12 to 18 dB | 16.881 dB | tt sample 13 | extracted core |  |
| High-gain S21 over 20 fixed-seed mismatch samples at the typical corner | 12 dB or more | 15.427 dB | tt sample 10 | extracted core |  |
| Model S21 at 7.7 GHz against the transistors, both modes, at each corner | 0.5 dB or less | 0.16172 dB | ss_cold | model, fitted to the extracted core | 0.097682 |
| Supply current with enable low (stretch) | 1 uA or less | 0.46043 uA | ff_hot | extracted core |  |
| High-gain input third-order intercept from a two-tone transient (stretch) | -12 dBm or more | -4.5611 dBm | tt | extracted core |  |
| From a 100 ps enable edge until a -40 dBm 7.7 GHz tone is within 1 dB of its settled output, the mid-gain wake of the mode-change burst | 300 ns or less | 210.07 ns | ss_hot | extracted core | 169.01 |
| Least collector-emitter voltage of Q1 through every change of gain mode, the model's floor | 0.4 V or more | 0.48553 V | ss_cold | extracted core | 0.61882 |
| Model IIP3 against the transistors, tones 40 MHz apart at -30 dBm, both modes | 1 dB or less | 1.0507 dB | tt | model, fitted to the extracted core |  |
| Model IIP3 against the transistors, tones 350 MHz apart at -25 dBm, high, mid and low gain, at each corner | 0.5 dB or less | 0.012257 dB | tt | model, fitted to the extracted core | 0.012257 |
| Least collector-emitter voltage of Q1 through the burst, the model's floor | 0.4 V or more | 0.50813 V | ss_cold | extracted core | 0.65564 |
| Least collector-emitter voltage of Q1 at input compression, both modes | 0.4 V or more | 0.43459 V | ss_cold | extracted core | 0.57318 |
| Change of the swing Vce figures between the last two 4 ns windows of any level, both modes | 10 mV or less | 3.0644 mV | ss_cold | extracted core | 2.1717 |
| Emitter current of Q1 against N times IREF, both modes | 20 % or less | 4.9773 % | ss_hot | extracted core | 2.2775 |
| Gain step of the behavioural model at 7.7 GHz, fitted at each corner, against the target of 14.8 +/- 1.5 dB | 13.3 to 16.3 dB | 15.963 dB | ss_cold | model, fitted to the extracted core | 15.721 |
| Model mid-gain S21 at 7.7 GHz against the transistors, at each corner | 0.5 dB or less | 0.050721 dB | ss_hot | model, fitted to the extracted core | 0.032347 |
| High-gain S21 less mid-gain S21 at 7.7 GHz | 4 to 8 dB | 7.0329 dB | ss_cold | extracted core | 6.8558 |
| Mid-gain step over 20 fixed-seed mismatch samples at the typical corner | 4 to 8 dB | 7.5424 dB | tt sample 13 | extracted core |  |
| Mid-gain S11, greatest across the band | -8 dB or less | -9.5468 dB | ss_hot | extracted core | -13.456 |
| Mid-gain stability factor mu, least from 0.1 to 30 GHz | 1 or more | 1.005  | ss_cold | extracted core | 1.0051 |
| Greatest current against the process rating over wires and vias that carry bias current, every gain mode, rating halved at 125 C | 1 or less | 0.86476  | ff_hot | extracted core | 0.42472 |
| Stability factor mu, least from 0.1 to 100 GHz in every gain mode, in the environment bench: VDD through 1 nH and 0.5 ohm, the stated VSS and VSSIO inductances, AC grounds at twice their estimate | 1 or more | 1.0022  | ff_cold | extracted core | 1.0023 |
| High-gain S21, least across 7.125 to 8.4 GHz, in the environment bench: VDD through 1 nH and 0.5 ohm, the stated VSS and VSSIO inductances, AC grounds at twice their estimate | 12 dB or more | 12.434 dB | ss_hot | extracted core | 14.855 |
| S11 in every gain mode, greatest across the band, in the environment bench: VDD through 1 nH and 0.5 ohm, the stated VSS and VSSIO inductances, AC grounds at twice their estimate | -8 dB or less | -9.1533 dB | ss_hot | extracted core | -12.346 |
| High-gain S21 less low-gain S21 at 7.7 GHz, in the environment bench: VDD through 1 nH and 0.5 ohm, the stated VSS and VSSIO inductances, AC grounds at twice their estimate | 12 to 18 dB | 14.779 dB | ff_cold | extracted core | 15.063 |
| High-gain S21 less mid-gain S21 at 7.7 GHz, in the environment bench: VDD through 1 nH and 0.5 ohm, the stated VSS and VSSIO inductances, AC grounds at twice their estimate | 4 to 8 dB | 6.6655 dB | ss_cold | extracted core | 6.5378 |
| High-gain NF of the extracted core with its coils, greatest across 7.125 to 8.4 GHz | 4 dB or less | 2.7452 dB | ss_hot | extracted core | 1.6859 |

The input was chosen for a worst NF of 2.3 dB with S11 of -10 dB in every mode and S21 of 14 dB. It gives 2.75 dB at ss_hot, 0.45 dB over that aim, with S11 of -9.64, -9.55 and -8.97 dB in high, mid and low gain and S21 of 12.95 dB, all at ss_hot, and every row of the specification holds. The diodes, pad and wire put about 135 fF at RFIN, where only Lb is off chip, and every element that holds the match over the corners costs noise: the trade table of the lumped input is `doc/input_match.txt` (`make circles` on commit 35f06e2, design notes section 1), which gave 2.59 dB. Drawing the RF path into the core cost 0.02 dB (failure note 68), and the mid-gain shunt's switch, off in high gain, 0.14 dB (failure note 71). Mid gain is about 6.6 to 7.0 dB below high gain at every corner and 6.3 to 7.5 dB over mismatch (design notes, section 7). At the crossing corners the worst NF is 2.74 dB (`make crossings` on commit 5959ebb, `doc/crossings.rst`). S22 is no row, because the output drives the on-chip second stage (datasheet). `signoff/pending` holds one project row, `model_iip3_close`: with the RF path drawn the model's low-gain fit lands on another solution and its IIP3 with tones 40 MHz apart is 1.05 dB off the transistors at tt, against 1 dB (failure note 70).

## 4 Use

The commands run with the kit under `$PDK_ROOT` and need `signoff`, the sign-off command installed on every machine, with ngspice 45, KLayout, Magic and the kit's OSDI models. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list. Each target installs its Python packages with pip and runs at most `JOBS` ngspice runs at once (8).

| Command | What it does |
|---------|--------------|
| `.ci/run` | checks the tools and the kit, makes a virtual environment of the run for the Python packages, prints `signoff/pending`, runs `make check` (pytest, layout, kit rules, `signoff run` of both configurations) |
| `make sim` | every bench at one corner (`CORNER=tt`) and the results table |
| `make gds`, `make rules` | the drawn core and its LEF abstract, its kit-rule figures, AC-ground inductances and current density |
| `make circles`, `make crossings`, `make ground` | the input trade study (it stops since the match is drawn into the core), the crossing corners and the VSS inductance sweep, outside CI |
| `make records`, `make linearity-check`, `make datasheet` | model records, the 10 MHz two-tone check of an exported commit (`REV=commit`), and the datasheet from its runs in this checkout's words |

On a fresh clone of commit 21aa19a with an empty HOME, `.ci/run` took 26.9 minutes on 8 cores, over the 25 minutes aimed at; `signoff/lna_core.toml` ended SIGNOFF PASS and `signoff/lna.toml` SIGNOFF OPEN with the lock compared, its one missed row on the pending list (design notes, section 6).

## 5 Files

`circuits/` holds one block a file (`lna_core.spice` is the drawn core, `rfpath.spice` the RF path inside it, `lna.spice` the top level with the coils and the RFIN diodes, `protection.spice` the RFIN diodes), `layout/lna_core.py` draws the core and writes its LEF abstract (`build/gds/lna_core.lef`, which the sign-off's LEF check reads), `benches/` holds the decks and the model, environment and density benches, `lamband/` the measurement code, `model/` the Verilog-A model, `design/input_match.py` the trade study, `signoff/` the two configurations and `pending`, `crossings/` the crossing corners, `tests/` the pytest cases and the planted faults, and `doc/` the datasheet, design notes, design review, failures and records.
