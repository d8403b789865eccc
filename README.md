# lamband

lamband is a duty-cycled, two-gain-mode low-noise amplifier for the UWB receiver of an automotive digital key, covering 7.125 to 8.4 GHz on IHP SG13G2. The radio powers it only for each ranging burst, so it wakes from power-down in under 200 ns and then holds its gain, noise figure and match. An npn13G2 cascode with inductive emitter degeneration sets the noise and the input match, a current-steering pair gives a 14 dB gain step, and a diode-connected reference with a self-timed fast-charge path sets the bias. The core is drawn by a KLayout script from the kit's PCells and is simulated from its extracted layout.

## 1 Block diagram

The signal path and the bias are shown below. Everything inside the dashed box is the drawn core `lna_core`.

```
 50 ohm   Lb 0.70 nH   bond wire   pad            Cin 1.4 pF   +------------ lna_core -------------+
 port ---- (Q 40) ----- 500 pH ---- 60 fF --+-- RFIN ---||---- | Q1 3 x Nx=10 --- Q2 2 x Nx=10 --+--|-- Lout 0.97 nH -- VDD
                                            |                  |  | emitter             Q3 9 x Nx=10 | |   C1 634 fF -- RFOUT
                                            610 ohm            |  Le 155 pH            (to VDD, LG)  |     C2 152 fF, 10/500 ohm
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

The table below gives the worst figure of each row over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, where the row asks for it, over 20 fixed-seed mismatch samples at tt. It was printed by `python3 doc/tables.py readme CONFIG build/signoff/NAME/spec/values.csv` from the `.ci/run` of a fresh clone of commit 58e2213, whose `signoff run signoff/lna.toml` and `signoff run signoff/lna_core.toml` both ended SIGNOFF PASS, and whose last row is the drawn core's own NF row. Every bench simulates the core from its extracted layout (capacitance only), with the coils, Cin, the input shunt and the output tap as the schematic's lumped parts around it, so the source column says extracted core. The two model rows come from the Verilog-A model fitted to the extracted core at each corner. The datasheet, `doc/datasheet.rst`, gives both modes at every corner from the same run.

| Row | Limit | Worst figure | Where | Source | Typical |
|-----|-------|--------------|-------|--------|---------|
| High-gain S21, least across 7.125 to 8.4 GHz | 12 dB or more | 15.032 dB | ss_hot | extracted core | 17.513 |
| High-gain NF from .noise, 50 ohm source at 290 K, greatest across the band | 4 dB or less | 2.5478 dB | ss_hot | extracted core | 1.7405 |
| High-gain S11, greatest across the band | -8 dB or less | -9.9878 dB | ss_hot | extracted core | -11.713 |
| Low-gain S11, greatest across the band | -8 dB or less | -9.3582 dB | ff_cold | extracted core | -10.844 |
| High-gain S21 less low-gain S21 at 7.7 GHz | 12 to 18 dB | 14.162 dB | ss_hot | extracted core | 14.43 |
| High-gain stability factor mu, least from 0.1 to 30 GHz | 1 or more | 1.0048  | ss_cold | extracted core | 1.0049 |
| Low-gain stability factor mu, least from 0.1 to 30 GHz | 1 or more | 1.0048  | ss_cold | extracted core | 1.0049 |
| From a 100 ps enable edge until a -40 dBm 7.7 GHz tone is within 1 dB of its settled output, every wake of the burst | 300 ns or less | 206.68 ns | ss_hot | extracted core | 165.65 |
| Transient tone gain at 7.7 GHz in high gain, whole circuit from enable, typical corner | 12 dB or more | 17.519 dB | tt | extracted core |  |
| Transient tone gain at 7.7 GHz in high gain, whole circuit from enable, every corner | 12 dB or more | 15.043 dB | ss_hot | extracted core | 17.519 |
| Active supply power with the bias reference current included, both modes | 16 mW or less | 9.4647 mW | tt | extracted core |  |
| Greatest collector-emitter voltage of any HBT with signal swing, both modes | 1.6 V or less | 1.5125 V | ff_cold | extracted core | 1.2783 |
| Gain step over 20 fixed-seed mismatch samples at the typical corner | 12 to 18 dB | 13.555 dB | tt sample 4 | extracted core |  |
| High-gain S21 over 20 fixed-seed mismatch samples at the typical corner | 12 dB or more | 17.403 dB | tt sample 12 | extracted core |  |
| Model S21 at 7.7 GHz against the transistors, both modes, at each corner | 0.5 dB or less | 0.017866 dB | ff_cold | model, fitted to the extracted core | 0.011529 |
| Supply current with enable low (stretch) | 1 uA or less | 0.31356 uA | ff_hot | extracted core |  |
| High-gain input third-order intercept from a two-tone transient (stretch) | -12 dBm or more | -7.4938 dBm | tt | extracted core |  |
| Least collector-emitter voltage of Q1 through the burst, the model's floor | 0.4 V or more | 0.51277 V | ss_cold | extracted core | 0.6601 |
| Least collector-emitter voltage of Q1 at input compression, both modes | 0.4 V or more | 0.45143 V | ss_cold | extracted core | 0.58982 |
| Change of the swing Vce figures between the last two 4 ns windows of any level, both modes | 10 mV or less | 5.9484 mV | ss_cold | extracted core | 5.3741 |
| Emitter current of Q1 against N times IREF, both modes | 20 % or less | 7.0822 % | ss_cold | extracted core | 5.8278 |
| Gain step of the behavioural model at 7.7 GHz, fitted at each corner | 12 to 18 dB | 14.164 dB | ss_hot | model, fitted to the extracted core | 14.42 |
| High-gain NF of the extracted core with its coils, greatest across 7.125 to 8.4 GHz | 4 dB or less | 2.5478 dB | ss_hot | extracted core | 1.7405 |

The targets for the worst extracted figures are 14 dB of S21, 2.9 dB of NF, -9 dB of S11 and 1.55 V of Vce. The least stability factor of both modes is the source-side mu' near 27 GHz, where the input network is nearly lossless and mu' tends to 1/abs(S11). Where abs(S21) is above 0 dB the least mu is 1.093 in high gain and 1.677 in low gain, both at ff_cold (`mu_gain_min` of the same run). `signoff/pending` is empty, and CI prints it. Commit f797b51, after that run, reads the model bench's band S11 with the sparam benches' band-edge rule. In the 58e2213 run the model bench took S11 on its own sweep points only, so the transistor S11 in brackets in the datasheet's model table reads up to 0.3 dB lower than the sparam benches' figures of section 4 (at tt -11.99 against -11.71 dB in high gain, where `signoff sim signoff/lna.toml model --corner tt` of f797b51 gives -11.71 dB).

The Verilog-A model `model/lna.va` (`make model`) is fitted at each corner by the `model` command bench (`benches/model/model.py`, fit in `lamband/fit.py`) to short `.sp`, `.noise`, two-tone and wake runs of the extracted core, then run in the same decks. In the 58e2213 run its S21 at 7.7 GHz agreed with the transistors within 0.018 dB, its S11 within 0.06 dB and its NF within 0.02 dB at every corner, and the fault that draws three Q2 and eight Q3 moved its gain step below 12 dB. That fault (`tests/cases/faults/steering_count.patch`) was first a slip in the layout script alone; it now enters the same slip in `circuits/cascode.spice` as well, so that it is a circuit fault drawn as entered, and the fault part of `signoff run signoff/lna.toml --only faults` with it read the same model step, 11.10 to 11.65 dB over the corners (that run was stopped before its clean reference run finished). Its IIP3 is that of tones 350 MHz apart and its compression is that of its input stage alone (doc/failures.rst, notes 23 and 26). `make records` writes the model's compression, IIP3 against level, and gain and NF from 6 to 9.5 GHz at every corner to `doc/model_records.csv` and `doc/model_compression.png`; the committed records were made from the model cards of a `signoff sim signoff/lna.toml model` run before commit 29318a9 with the same fit. `doc/datasheet.py` (`make datasheet`) writes `doc/datasheet.rst` with `doc/sparam.png`, `doc/noise.png` and `doc/burst.png` from a sign-off run and the records; the committed datasheet was written from the build folder of the 58e2213 clean-clone run.

## 4 Choice of the input shunt, Lb and Le

`design/input_match.py` (`make circles`) simulates the extracted core from RFIN to RFOUT with ngspice `.sp` and `donoise`, which gives NFmin, the optimum source point and Rn, and computes the source point that Lb, the bond wire and the pad present at RFIN. It sweeps the rppd input shunt and Le, and for each pair finds the Lb with the smallest worst S11 over both gain modes and all five corners. Among the choices that hold S11 at -9 dB it keeps the least worst-case NF, and of those within 0.05 dB the most gain. The trade table is `doc/input_match.txt`.

Without the shunt the noise optimum and the conjugate match lie 0.15 apart in reflection coefficient, but the base-emitter capacitance of Q1 moves by 17 % over the HBT corners and the best worst-case S11 is -6.7 dB on the extracted core. The shunt lowers the input Q so the match holds at every corner, at the cost of NF. A larger shunt needs a larger Le to hold -9 dB, and Le costs gain: the largest shunt that holds -9 dB, 789 ohm with Le of 195 pH, gives 1.85 dB of NF and 14.53 dB of gain, against 1.88 dB and 15.14 dB for the chosen 610 ohm with Le of 155 pH and Lb of 0.70 nH, so 0.03 dB of NF would cost 0.6 dB of gain (`make circles` at commit 6928b4a, NF from the noise parameters at RFIN, without the loss of Lb). The Smith chart shows the noise circles and available-gain circles of the high-gain mode at 7.7 GHz with the chosen source point.

![Source plane at 7.7 GHz](doc/input_match.png)

## 5 Layout of the core

`layout/lna_core.py` (`make gds`) places the kit's PCells in rows and wires them to horizontal Metal3 tracks in the channels between the rows, with Metal4 trunks in a gutter on the left for nets that reach several channels. Q1's three instances share a row with Qref between them at the same orientation. Q2 and Q3 are one row in the common-centroid order Q3 Q3 Q3 Q3 Q2 Q3 Q2 Q3 Q3 Q3 Q3. Rb, the 30 compensation units and the beta-correction units form one rppd array with a shorted dummy at each end, and the two bypass transmission gates sit side by side, each gate of the Rb bypass drawn as four fingers. Substrate ties ring both HBT rows. The core measures 296.2 um by 219.0 um, 64,868 um² (`make gds` and the `lna_core.area_um2` figure of `signoff run signoff/lna_core.toml`), and its wiring adds 1.11 pF, of which 118 fF sit on the cascode node and 41 fF on the base of Q1 (the `lna_core.wiring_fF` figure, and the capacitors on each net in `build/extracted/lna_core.spice` of `signoff extract`). The GDS is built into `build/` and never committed.

The script also measures two kit rules on its own geometry with `lamband/rules.py` (`make rules`, which fails on a miss): the largest distance from N+ outside a well to a contacted substrate tie (LU.b, 20 um or less) and the least space beside a wide line on Metal1 to Metal5 and TopMetal2. The figures of `make gds` on this revision are listed below. The measurement samples N+ on a 0.1 um grid and at every vertex, and holds the rule to the figure plus 0.07 um.

| Rule | Limit | Figure |
|------|-------|--------|
| LU.b, N+ outside a well to a substrate tie | 20 um or less | 6.71 um |
| Metal1 wider than 0.3 um, run above 1 um | 0.22 um or more | 1.15 um |
| Metal2 wider than 0.39 um, run above 1 um | 0.24 um or more | 1.33 um |
| Metal3 wider than 0.39 um, run above 1 um | 0.24 um or more | 0.60 um |
| Metal4 wider than 0.39 um, run above 1 um | 0.24 um or more | 0.60 um |
| Metal5 wider than 0.39 um, run above 1 um | 0.24 um or more | 1.00 um |
| Metal5 wider than 10 um, run above 10 um | 0.6 um or more | 4.80 um |
| Metal1 to Metal4 wider than 10 um | 0.6 um or more | no such line |
| TopMetal2 wider than 5 um, run above 50 um | 5 um or more | no such line |

![Layout of lna_core](doc/lna_core.png)

## 6 Use

The commands below set up and check the design on a fresh machine with the kit under `$PDK_ROOT`.

| Command | What it does |
|---------|--------------|
| `make sim` | runs every bench at one corner (`CORNER=tt` by default) and prints its figures |
| `make check` | what CI runs: the pytest cases, the layout and its kit-rule figures, then `signoff run` whole on each configuration in `signoff/` |
| `make gds` | draws the core into `build/gds/lna_core.gds`, and with `PNG=1` writes `doc/lna_core.png` |
| `make rules` | measures LU.b and the wide-metal spacing of the drawn core |
| `make circles` | repeats the choice of the input shunt, Lb and Le on the extracted core |
| `make crossings` | runs the short benches at the crossing corners, outside CI (`doc/crossings.rst`) |
| `make model` | compiles `model/lna.va` into `build/lna.osdi` with OpenVAF |
| `make records` | fits the model at every corner and writes the long model records |
| `make datasheet` | writes `doc/datasheet.rst` and its plots from the last sign-off run and the records |

Each first installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, klayout) with pip. `.ci/run` checks that the tools and the kit are there, prints `signoff/pending` and runs `make check`. `make signoff` took 18.1 minutes on 8 cores at commit 6928b4a, nearly all of it the burst, swing and two-tone transients on the extracted core, which start first. With the model bench and its fault it took 27 minutes at commit 29318a9, 8 of them the fault, which runs the model bench at five corners four at a time. With the wake deck at reltol 1e-3 (commit 2bf58b8), `.ci/run` on a fresh clone of commit 58e2213 with an empty HOME took 26.2 minutes on 8 cores, of which `signoff run signoff/lna.toml` took 20.4 minutes for its rows and 5.1 minutes for its faults.

The project needs `signoff`, the sign-off command installed on every machine, with ngspice 45, KLayout and Magic, and the kit's OSDI models. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 7 Files

The files of the design are listed below.

| Path | Content |
|------|---------|
| `circuits/cascode.spice` | Q1, the cascode Q2 and the steering device Q3 |
| `circuits/bias.spice` | Qref, Rb and its compensation, Cdec, the one-shot and the fast-charge bypass |
| `circuits/control.spice` | enable and gain-select inverters, IREF switch, base pull-down, gain-select switches |
| `circuits/lna_core.spice` | the drawn core |
| `circuits/lna.spice` | core, Le, Lout, Cin, C1, C2, input shunt and output loss |
| `circuits/coils.spice` | lumped spiral, board inductor and bond wire |
| `circuits/input_network.spice` | Lb, bond wire and pad |
| `layout/lna_core.py` | KLayout script of the core |
| `benches/` | ngspice decks of each row, and the bench mirror for IREF |
| `lamband/` | measurement code: S-parameters, mu, NF, settling time, IIP3, compression, circles, kit rules, model fit |
| `model/` | Verilog-A model and its long records |
| `benches/model/` | model bench: transistor and model decks and the fit driver |
| `signoff/lna.toml` | sign-off of every row, with the locked limits included |
| `signoff/lna_core.toml` | sign-off of the drawn core: DRC, LVS, extraction and its NF row |
| `crossings/crossings.toml` | the crossing corners, outside CI |
| `tests/cases/faults/` | planted faults, each a patch applied to a copy |
| `doc/` | datasheet and its generator, design review, design failures, crossings, input match, model records, layout |
