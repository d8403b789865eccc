# lamband

lamband is a duty-cycled, two-gain-mode low-noise amplifier for the UWB receiver of an automotive digital key, covering 7.125 to 8.4 GHz on IHP SG13G2. The radio powers it only for each ranging burst, so it wakes from power-down in under 200 ns and then holds its gain, noise figure and match. An npn13G2 cascode with inductive emitter degeneration sets the noise and the input match, a current-steering pair gives a 14 dB gain step, and a diode-connected reference with a self-timed fast-charge path sets the bias. The core is drawn by a KLayout script from the kit's PCells and is simulated from its extracted layout.

## 1 Block diagram

The signal path and the bias are shown below. Everything inside the dashed box is the drawn core `lna_core`.

```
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
```

Each base decap is split into one unit drawn over the device whose base it holds, and each unit returns to ground through its own rppd, so that the inductance of its connection is damped (failure notes 27 and 28). Q3's collectors return to MIMs of their own, fed from VDD through 14 ohm, so that the current that Q3 diverts in low gain shares no impedance with the tank's cold end, and the local decoupling carries the tank's current on chip (note 29). The environment that the design holds is in section 3.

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

The table below gives the worst figure of each row over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and, where the row asks for it, over 20 fixed-seed mismatch samples at tt. It was printed by `python3 doc/tables.py readme CONFIG build/signoff/NAME/spec/values.csv` from the `.ci/run` of a fresh clone of commit f1d710b with an empty HOME, whose `signoff run signoff/lna.toml` and `signoff run signoff/lna_core.toml` both ended SIGNOFF PASS with the lock compared, and whose last row is the drawn core's own NF row. Every bench simulates the core from its extracted layout (capacitance only), with the coils, Cin, the input shunt and the output tap as the schematic's lumped parts around it, so the source column says extracted core. The model rows come from the Verilog-A model fitted to the extracted core at each corner. The datasheet, `doc/datasheet.rst`, gives both modes at every corner from the same run: its sign-off runs A and B are those of that `.ci/run`, copied into the export of f1d710b before `make datasheet REV=f1d710b`, which then made no run of its own, so its sentence that `make datasheet` made them is not exact for this revision.

| Row | Limit | Worst figure | Where | Source | Typical |
|-----|-------|--------------|-------|--------|---------|
| High-gain S21, least across 7.125 to 8.4 GHz | 12 dB or more | 14.487 dB | ss_hot | extracted core | 17.42 |
| High-gain NF from .noise, 50 ohm source at 290 K, greatest across the band | 4 dB or less | 2.6897 dB | ss_hot | extracted core | 1.8063 |
| High-gain S11, greatest across the band | -8 dB or less | -9.1746 dB | ss_hot | extracted core | -11.32 |
| Low-gain S11, greatest across the band | -8 dB or less | -9.5359 dB | ff_cold | extracted core | -10.761 |
| High-gain S21 less low-gain S21 at 7.7 GHz | 12 to 18 dB | 14.157 dB | ss_hot | extracted core | 14.402 |
| High-gain stability factor mu, least from 0.1 to 30 GHz | 1 or more | 1.0048  | ss_hot | extracted core | 1.0048 |
| Low-gain stability factor mu, least from 0.1 to 30 GHz | 1 or more | 1.0048  | ss_hot | extracted core | 1.0048 |
| From a 100 ps enable edge until a -40 dBm 7.7 GHz tone is within 1 dB of its settled output, every wake of the burst | 300 ns or less | 207.93 ns | ss_hot | extracted core | 153.06 |
| Transient tone gain at 7.7 GHz in high gain, whole circuit from enable, typical corner | 12 dB or more | 17.834 dB | tt | extracted core |  |
| Transient tone gain at 7.7 GHz in high gain, whole circuit from enable, every corner | 12 dB or more | 15.143 dB | ss_hot | extracted core | 17.834 |
| Active supply power with the bias reference current included, both modes | 16 mW or less | 9.5226 mW | tt | extracted core |  |
| Greatest collector-emitter voltage of any HBT with signal swing, both modes | 1.6 V or less | 1.511 V | ff_cold | extracted core | 1.2735 |
| Gain step over 20 fixed-seed mismatch samples at the typical corner | 12 to 18 dB | 13.684 dB | tt sample 17 | extracted core |  |
| High-gain S21 over 20 fixed-seed mismatch samples at the typical corner | 12 dB or more | 17.107 dB | tt sample 15 | extracted core |  |
| Model S21 at 7.7 GHz against the transistors, both modes, at each corner | 0.5 dB or less | 0.11294 dB | ff_cold | model, fitted to the extracted core | 0.07558 |
| Supply current with enable low (stretch) | 1 uA or less | 0.3138 uA | ff_hot | extracted core |  |
| High-gain input third-order intercept from a two-tone transient (stretch) | -12 dBm or more | -7.4854 dBm | tt | extracted core |  |
| Model IIP3 against the transistors, tones 40 MHz apart at -30 dBm, both modes | 1 dB or less | 0.43298 dB | tt | model, fitted to the extracted core |  |
| Model IIP3 against the transistors, tones 350 MHz apart at -25 dBm, both modes, at each corner | 0.5 dB or less | 0.01743 dB | tt | model, fitted to the extracted core | 0.01743 |
| Least collector-emitter voltage of Q1 through the burst, the model's floor | 0.4 V or more | 0.51221 V | ss_cold | extracted core | 0.65987 |
| Least collector-emitter voltage of Q1 at input compression, both modes | 0.4 V or more | 0.44661 V | ss_cold | extracted core | 0.58634 |
| Change of the swing Vce figures between the last two 4 ns windows of any level, both modes | 10 mV or less | 3.167 mV | ss_cold | extracted core | 2.5635 |
| Emitter current of Q1 against N times IREF, both modes | 20 % or less | 7.896 % | ss_cold | extracted core | 6.5055 |
| Gain step of the behavioural model at 7.7 GHz, fitted at each corner | 12 to 18 dB | 14.122 dB | ss_hot | model, fitted to the extracted core | 14.333 |
| Greatest current against the process rating over wires and vias that carry bias current, both modes, rating halved at 125 C | 1 or less | 0.8657  | ff_hot | extracted core | 0.42493 |
| Stability factor mu, least from 0.1 to 100 GHz in both modes, with VDD through 1 nH and 0.5 ohm, the stated ground inductance and twice the estimated inductance of each on-chip AC-ground connection (at least 30 pH) | 1 or more | 1.0045  | ff_cold | extracted core | 1.0049 |
| High-gain S21, least across 7.125 to 8.4 GHz, with VDD through 1 nH and 0.5 ohm, the stated ground inductance and twice the estimated inductance of each on-chip AC-ground connection (at least 30 pH) | 12 dB or more | 13.9 dB | ss_hot | extracted core | 16.512 |
| S11 in both modes, greatest across the band, with VDD through 1 nH and 0.5 ohm, the stated ground inductance and twice the estimated inductance of each on-chip AC-ground connection (at least 30 pH) | -8 dB or less | -10.106 dB | ss_hot | extracted core | -11.687 |
| High-gain S21 less low-gain S21 at 7.7 GHz, with VDD through 1 nH and 0.5 ohm, the stated ground inductance and twice the estimated inductance of each on-chip AC-ground connection (at least 30 pH) | 12 to 18 dB | 13.431 dB | ss_cold | extracted core | 13.538 |
| High-gain NF of the extracted core with its coils, greatest across 7.125 to 8.4 GHz | 4 dB or less | 2.6897 dB | ss_hot | extracted core | 1.8063 |

The targets for the worst extracted figures are 14 dB of S21, 2.9 dB of NF, -9 dB of S11 and 1.55 V of Vce; the split base decaps, the local decoupling and Q3's own return cost 0.5 dB of the worst high-gain S21, 0.14 dB of the worst NF and 0.8 dB of the worst high-gain S11 against the 58e2213 run (15.03 dB, 2.55 dB and -9.99 dB, all at ss_hot), and all three still meet their targets. The least stability factor of both modes from 0.1 to 30 GHz is the source-side mu' near 27 to 30 GHz, where the input network is nearly lossless and mu' tends to 1/abs(S11). Where abs(S21) is above 0 dB the least mu is 1.135 in high gain and 1.582 in low gain, both at ff_cold (`mu_gain_min` of the same run). `signoff/pending` holds no row, and CI prints it.

The Verilog-A model `model/lna.va` (`make model`) is fitted at each corner to short runs of the extracted core, then run in the same decks (`benches/model/model.py`, fit in `lamband/fit.py`). The `model` command bench fits its small-signal part alone, from `.sp` and `.noise` runs, and judges the agreement and the gain step; `model_full` fits the whole card and judges its IIP3 at 350 MHz. Its large-signal part follows the circuit. Q1's junction is exponential at its own scale, and the nonlinear part of its base current drives a base node whose impedance is that of a current injected at the core's base pin, less the share that Q1's emitter resistance takes off the junction. The output current is exponential at a wider scale, fitted to a two-tone 350 MHz apart, because the emitter's degeneration at RF cancels most of the junction's third order, and it falls once the tank swings below a limit fitted to one level step (failure notes 37 to 40). The following table gives the model against the extracted core at tt, from the run of commit b1e8556 (`signoff sim signoff/lna.toml model model_close --corner tt`, where `model` still fitted the whole card) and, for 10 MHz, the transistor runs of `make linearity-check` of commit fc6fc5e, whose core and model are the same.

| Figure at tt | High gain, model | High gain, transistors | Low gain, model | Low gain, transistors |
|---|---|---|---|---|
| IIP3, tones 350 MHz apart at -25 dBm | -2.68 dBm | -2.67 dBm | -3.13 dBm | -3.13 dBm |
| IIP3, tones 40 MHz apart at -30 dBm | -5.54 dBm | -5.65 dBm | -6.40 dBm | -5.97 dBm |
| IIP3, tones 10 MHz apart at -30 dBm | -7.55 dBm | -7.49 dBm | -8.58 dBm | -7.95 dBm |
| Gain lost with the tone at -16 dBm (high) and -10 dBm (low) | 1.23 dB | 1.22 dB | 3.50 dB | 2.79 dB |

In the five-corner run of the model bench of commit b1e8556 (`signoff sim signoff/lna.toml model -j 5`) its S21 at 7.7 GHz agreed with the transistors within 0.113 dB and its NF within 0.023 dB, and its S11 within 0.03 dB in low gain but only within 0.50 dB in high gain (failure note 36); no row judges the model's S11. The high-gain gain lost at -16 dBm agrees within 0.05 dB at every corner. In low gain the model needs no swing limit except at ss_hot and loses up to 0.71 dB more than the transistors at -10 dBm (3.50 against 2.79 dB at tt). `make linearity-check` of commit fc6fc5e (`doc/linearity_check.csv`) found the model's IIP3 with tones 10 MHz apart within 1 dB of the extracted core in nine of the ten cases of corner and mode, from 0.07 dB at tt in high gain to 0.85 dB at ss_cold in low gain, and 1.91 dB optimistic in low gain at ss_hot (-6.69 against -8.61 dBm), where the record marks the miss; the committed model before it was 2.8 to 7.1 dB optimistic in every case. The `model_close` bench fits the model at tt and runs it beside the extracted core with tones 40 MHz apart, and the project row `model_iip3_close` holds the difference to 1 dB; the fault that draws three Q2 and eight Q3 (`tests/cases/faults/steering_count.patch`) aims at the gain step of `model`, the short bench (failure note 44). `make records`, `make linearity-check` and `make datasheet` work on an export of a named commit (section 6), and the committed records, linearity check and datasheet name the commit whose runs made them.

### Environment

The sign-off extracts capacitance only and feeds the core from an ideal supply and ground, so the `environment` command bench (`benches/environment/environment.py`) copies the extracted core of each corner, puts an inductor in series with every decap of each on-chip AC-ground connection, and sweeps S-parameters from 0.1 to 100 GHz in both modes with VDD fed through 1 nH and 0.5 ohm and `ground_ph` of `signoff/lna.toml` in the IP's ground. Each inductor is twice the layout script's estimate for its net, and no less than 30 pH, the MIM's and the via stack's own inductance: 30 pH on each unit of the cascode base (estimate 11.1 pH), of Q3's base (11.1 pH) and of Q3's collector return (10.6 pH), and 42.46 pH on each half of the local decoupling (estimate 21.2 pH). The four `env_` rows of the table are its figures. `make ground` ran the bench at every corner with 30, 40, 45, 50, 60 and 80 pH of ground on the working tree of commit ce4db19 before its last change of via cuts (failure notes 33 and 34), and its 40 pH figures equal those of the ce4db19 run to the digits printed: every row held up to 40 pH, and at 45 pH the least mu was 0.979 at ff_cold, so the datasheet states 40 pH as the largest shared ground inductance. The same bench on the design as signed off before the repairs (commit d2728d2, only the 30 pH floor on its two base decaps) gave a least high-gain mu of -1.14, high-gain S21 of 7.39 dB and a gain step of -0.15 dB at ss_hot (failure note 27).

The planted case `tests/cases/faults/cb_decap_block.patch` draws the cascode base's decap again as one undamped 1.96 pF block beyond the end of the Q2 and Q3 row, in the schematic and the layout script; the layout script estimates 170.1 pH for it, and in the ce4db19 run the faults check caught it by `env_mu`, -1.04 at ff_hot.

The `density` command bench (`benches/density/density.py`) takes the operating point of each mode at each corner with a probe on every device terminal of the extracted core, and `lamband.rules` judges every drawn wire and via group that carries bias current against the process specification's Maximum Current Densities (11 years at 105 C, halved at 125 C): each track with the whole current of its net, each via group with the current of the device it serves. The worst item at every corner is Q1's 7 um Metal3 emitter track, 6.06 mA against 7.0 mA at ff_hot (0.866, `make rules`).

## 4 Choice of the input shunt, Lb and Le

`design/input_match.py` (`make circles`) simulates the extracted core from RFIN to RFOUT with ngspice `.sp` and `donoise`, which gives NFmin, the optimum source point and Rn, and computes the source point that Lb, the bond wire and the pad present at RFIN. It sweeps the rppd input shunt and Le, and for each pair finds the Lb with the smallest worst S11 over both gain modes and all five corners. Among the choices that hold S11 at -9 dB it keeps the least worst-case NF, and of those within 0.05 dB the most gain. The trade table is `doc/input_match.txt`.

Without the shunt the noise optimum and the conjugate match lie 0.15 apart in reflection coefficient, but the base-emitter capacitance of Q1 moves by 17 % over the HBT corners and the best worst-case S11 is -6.7 dB on the extracted core. The shunt lowers the input Q so the match holds at every corner, at the cost of NF. A larger shunt needs a larger Le to hold -9 dB, and Le costs gain: the largest shunt that holds -9 dB, 789 ohm with Le of 195 pH, gives 1.85 dB of NF and 14.53 dB of gain, against 1.88 dB and 15.14 dB for the chosen 610 ohm with Le of 155 pH and Lb of 0.70 nH, so 0.03 dB of NF would cost 0.6 dB of gain (`make circles` at commit 6928b4a, NF from the noise parameters at RFIN, without the loss of Lb). The Smith chart shows the noise circles and available-gain circles of the high-gain mode at 7.7 GHz with the chosen source point.

![Source plane at 7.7 GHz](doc/input_match.png)

## 5 Layout of the core

`layout/lna_core.py` (`make gds`) places the kit's PCells in rows and wires them to horizontal Metal3 tracks in the channels between the rows, with Metal4 trunks in a gutter on the left for nets that reach several channels. Q1's three instances share a row with Qref between them at the same orientation. Q2 and Q3 are one row in the common-centroid order Q3 Q3 Q3 Q3 Q2 Q3 Q2 Q3 Q3 Q3 Q3; above each device sits its own base decap unit with its damping rppd, and above each Q3 its collector decap, so each AC-ground connection is about 21 to 23 um long. Rb, the 30 compensation units and the beta-correction units form one rppd array with a shorted dummy at each end, and the two bypass transmission gates sit side by side, each gate of the Rb bypass drawn as four fingers. Cdec and the two 75 by 75 um MIMs of the local VDD decoupling form the top row, tapped down into the last channel. Substrate ties ring both HBT rows. The core measures 340.7 um by 321.3 um, 109,467 um² (`make gds` and the `lna_core.area_um2` figure of `signoff run signoff/lna_core.toml` in the ce4db19 run), and its wiring adds 2.07 pF, of which 176 fF sit on the cascode node and 55 fF on the base of Q1 (the `lna_core.wiring_fF` figure, and the capacitors on each net of `build/signoff/lna_core/netlists/lna_core.spice` of that run). The GDS is built into `build/` and never committed.

The script measures two kit rules on its own geometry with `lamband/rules.py` (`make rules`, which fails on a miss): the largest distance from N+ outside a well to a contacted substrate tie (LU.b, 20 um or less) and the least space beside a wide line on Metal1 to Metal5 and TopMetal2. The figures of `make gds` on commit ce4db19 are listed below. The measurement samples N+ on a 0.1 um grid and at every vertex, and holds the rule to the figure plus 0.07 um.

| Rule | Limit | Figure |
|------|-------|--------|
| LU.b, N+ outside a well to a substrate tie | 20 um or less | 18.59 um |
| Metal1 wider than 0.3 um, run above 1 um | 0.22 um or more | 1.15 um |
| Metal2 wider than 0.39 um, run above 1 um | 0.24 um or more | 0.25 um |
| Metal3 wider than 0.39 um, run above 1 um | 0.24 um or more | 0.60 um |
| Metal4 wider than 0.39 um, run above 1 um | 0.24 um or more | 0.60 um |
| Metal5 wider than 0.39 um, run above 1 um | 0.24 um or more | 0.80 um |
| Metal5 wider than 10 um, run above 10 um | 0.6 um or more | 0.80 um |
| Metal1 to Metal4 wider than 10 um | 0.6 um or more | no such line |
| TopMetal2 wider than 5 um, run above 50 um | 5 um or more | no such line |

The script also writes `build/gds/lna_core.wires.json`: every drawn wire and via group that carries bias current, with its layer, its width or cut count and the net or device terminal whose current it carries, for the density bench, and each on-chip AC-ground connection with its drawn path. For each connection it prints the drawn length and the partial self-inductance of a straight bar of that length, width and metal thickness (`lamband.rules`, with the metal thicknesses of the SG13G2 process specification), which the environment bench doubles. On commit ce4db19:

| Connection | Units | Drawn length | Estimate |
|------------|-------|--------------|----------|
| Cascode base decap units (cb) | 2 | 22.9 um | 11.1 pH |
| Q3 base decap units (q3b) | 9 | 22.9 um | 11.1 pH |
| Q3 collector return decaps (vq3) | 9 | 20.7 um | 10.6 pH |
| Local VDD decoupling, plain half (vdd.1) | 1 | 36.7 um | 19.4 pH |
| Local VDD decoupling, damped half (vdd.2) | 1 | 40.2 um | 21.2 pH |

![Layout of lna_core](doc/lna_core.png)

## 6 Use

The commands below set up and check the design on a fresh machine with the kit under `$PDK_ROOT`.

| Command | What it does |
|---------|--------------|
| `make sim` | runs every bench of `signoff/lna.toml` at one corner (`CORNER=tt` by default) in one `signoff sim` call on `JOBS` cores (8 by default), then prints the results table |
| `make check` | what CI runs: the pytest cases, the layout and its kit-rule figures, then `signoff run` whole on each configuration in `signoff/` |
| `make gds` | draws the core into `build/gds/lna_core.gds`, and with `PNG=1` writes `doc/lna_core.png` |
| `make rules` | measures LU.b and the wide-metal spacing of the drawn core, prints each AC-ground connection's length and estimated inductance, then runs the density bench at every corner and prints the current-density table; fails on a miss or a ratio above 1 |
| `make ground` | runs the environment bench at every corner over the ground inductances in `GROUND` (pH), outside CI |
| `make circles` | repeats the choice of the input shunt, Lb and Le on the extracted core |
| `make crossings` | runs the short benches at the crossing corners, outside CI (`doc/crossings.rst`) |
| `make model` | compiles `model/lna.va` into `build/lna.osdi` with OpenVAF |
| `make records REV=commit` | exports the commit (HEAD by default) into `build/revision/`, fits the model there at every corner, and writes the model's compression, IIP3 against level and tone spacing, and gain and NF from 6 to 9.5 GHz to `doc/model_records.csv`, `doc/model_compression.png` and `doc/model_iip3.png`, and fails on any failure, which the record lists |
| `make linearity-check REV=commit` | runs the extracted core's two-tone 10 MHz apart in both modes at every corner of the exported commit, and the model cards of the same commit in the same deck, and writes both with their difference to `doc/linearity_check.csv`, outside CI. It fails on a missing figure or a difference above 1 dB |
| `make datasheet REV=commit` | writes `doc/datasheet.rst` and its plots from the sign-off runs of the exported commit, made there when it has none, and from the model records committed in it |

`make sim` and the last three run at most `JOBS` ngspice runs at once (8 by default). Each first installs the Python packages (numpy, scipy, scikit-rf, matplotlib, pytest, klayout) with pip. `.ci/run` checks that the tools and the kit are there, prints `signoff/pending` and runs `make check`. On a fresh clone of commit f1d710b with an empty HOME it took 18.7 minutes on 8 cores with nothing else running: 17.1 minutes for the benches of `signoff run signoff/lna.toml`, 32 s for its faults check, under 30 s for `signoff/lna_core.toml`, and the rest for pytest, the layout and `make rules`. Signoff starts the benches in the order of the rows that read them, locked rows first, so the linearity bench, whose row is the last locked one, ends the run. The fresh-clone run of ce4db19 had taken 24.1 minutes. The burst and the swing were then shortened (failure notes 41 and 42): the burst took 513 to 588 s of one core at each corner at commit e68b250, against 579 to 691 s at commit f962f9e, and the swing 356 to 425 s against 475 to 649 s, in `signoff sim` runs three at a time on a shared machine. The model bench was split and runs its independent decks at once, because the faults check gives the steering case two cores and reruns its bench at five corners (failure note 44). The linearity bench took 474 s at tt at commit f962f9e; a reltol of 1e-5 in place of 1e-6 ran it in 288 s but moved IIP3 from -7.49 to -7.10 dBm, so its deck is unchanged. `make sim` runs every bench of `signoff/lna.toml` in one `signoff sim` call. On a fresh clone of commit a63754c with an empty HOME it took 8.5 minutes on 8 cores, package install and layout included, and printed every bench's figures at tt.

The project needs `signoff`, the sign-off command installed on every machine, with ngspice 45, KLayout and Magic, and the kit's OSDI models. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## 7 Files

The files of the design are listed below.

| Path | Content |
|------|---------|
| `circuits/cascode.spice` | Q1, the cascode Q2 and the steering device Q3 |
| `circuits/bias.spice` | Qref, Rb and its compensation, Cdec, the one-shot and the fast-charge bypass |
| `circuits/control.spice` | enable and gain-select inverters, IREF switch, base pull-down, gain-select switches |
| `circuits/decoupling.spice` | local VDD decoupling with its damping |
| `circuits/lna_core.spice` | the drawn core |
| `circuits/lna.spice` | core, Le, Lout, Cin, C1, C2, input shunt and output loss |
| `circuits/coils.spice` | lumped spiral, board inductor and bond wire |
| `circuits/input_network.spice` | Lb, bond wire and pad |
| `layout/lna_core.py` | KLayout script of the core |
| `benches/` | ngspice decks of each row, and the bench mirror for IREF |
| `lamband/` | measurement code: S-parameters, mu, NF, settling time, IIP3, compression, circles, kit rules, inductance estimates, current density, model fit |
| `model/` | Verilog-A model and its long records |
| `benches/model/` | model bench: transistor and model decks and the fit driver |
| `benches/environment/` | environment bench: supply, ground and AC-ground inductances on the extracted core, and `make ground` |
| `benches/density/` | density bench: operating points of both modes with every terminal current, judged by `lamband.rules` |
| `signoff/lna.toml` | sign-off of every row, with the locked limits included |
| `signoff/lna_core.toml` | sign-off of the drawn core: DRC, LVS, extraction and its NF row |
| `crossings/crossings.toml` | the crossing corners, outside CI |
| `tests/cases/faults/` | planted faults, each a patch applied to a copy |
| `doc/` | datasheet and its generator, design review, design failures, crossings, input match, model records, layout |
