# ----------------------------------------------------------------------------
# datasheet.py  datasheet tables and plots from a sign-off run
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from lamband import noise, records, settle, sparam  # noqa: E402
from lamband.io import read_wrdata, real_column  # noqa: E402
from lamband.rules import measure_file  # noqa: E402
from tables import (ENVIRONMENT_ROWS, MODES, STEP_ROWS, Export, absent, figure_rows,  # noqa: E402
                    mode_rows, number)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ENV_SECTION = 8
RECORD_SECTION = 10
RECORD_HEAD = re.compile(r"^model records of commit ([0-9a-f]{40}), written by model/records\.py$")
SPACINGS = (10e6, 40e6, 350e6)

# Runs that the tables name, all in the export of the datasheet's commit
RUNS = {"A": "signoff run signoff/lna.toml",
        "B": "signoff run signoff/lna_core.toml",
        "C": "make records, signoff sim signoff/lna.toml model_full and model/records.py",
        "D": "make gds"}


def xc(bench):
    return f"extracted core, run A, {bench}"


# ============================================================================
# Sign-off run
# ============================================================================
class Run(Export):
    def __init__(self, folder):
        super().__init__(folder)
        for name in ("spec/values.csv", "report.json"):
            if not (folder / name).is_file():
                raise SystemExit(f"{relative(folder)}: no {name}, the run did not finish")
        self.values = list(csv.DictReader(open(self.spec / "values.csv", newline="")))
        self.report = json.loads((folder / "report.json").read_text())


def relative(path, export):
    """``path`` relative to the export's root, which it must lie in."""
    try:
        return str(Path(path).resolve().relative_to(export))
    except ValueError:
        raise SystemExit(f"{path} is not inside the export of the commit") from None


# ============================================================================
# Tables
# ============================================================================
def table(intro, header, rows, widths=None):
    out = [intro, "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(w) for w in widths))
    out.append("")
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def model_rows(run):
    rows = []
    for mode in MODES:
        for label, name, unit, digits in [
            ("S21 at 7.7 GHz", "s21_{m}{t}_db", "dB", 2),
            ("NF, greatest in the band", "nf_{m}_max{t}_db", "dB", 2),
            ("S11, greatest in the band", "s11_{m}_max{t}_db", "dB", 2),
            ("IIP3, tones 350 MHz apart", "iip3_{m}{t}_dbm", "dBm", 1),
        ]:
            model = [run.figure("model_full", c, name.format(m=mode, t="")) for c in CORNERS]
            xtor = [run.figure("model_full", c, name.format(m=mode, t="_transistor")) for c in CORNERS]
            rows.append([f"{label}, {MODES[mode]}", unit]
                        + [f"{number(a, digits)} ({number(b, digits)})" for a, b in zip(model, xtor)])
    rows.append(["Gain step at 7.7 GHz, high less low gain", "dB"]
                + [number(run.figure("model_full", c, "step_db")) for c in CORNERS])
    rows.append(["Mid-gain step at 7.7 GHz, high less mid gain", "dB"]
                + [number(run.figure("model_full", c, "step_mid_db")) for c in CORNERS])
    for mode, suffix in (("hg", ""), ("mg", "_mg")):
        rows.append([f"Wake-up time constant, {MODES[mode]}", "ns"]
                    + [number(run.figure("model_full", c, f"tau_wake{suffix}_ns"), 1) for c in CORNERS])
        rows.append([f"Wake-up, -40 dBm tone within 1 dB, {MODES[mode]}", "ns"]
                    + [f"{number(run.figure('model_full', c, f't_wake{suffix}_ns'), 0)} "
                       f"({number(run.figure('model_full', c, f't_wake{suffix}_transistor_ns'), 0)})"
                       for c in CORNERS])
    rows.append(["S21 error at 7.7 GHz, worse of high and low gain", "dB"]
                + [number(run.figure("model_full", c, "s21_error_db"), 3) for c in CORNERS])
    rows.append(["S21 error at 7.7 GHz, mid gain", "dB"]
                + [number(run.figure("model_full", c, "s21_mg_error_db"), 3) for c in CORNERS])
    return rows


def read_records(path):
    """Commit, failures and rows of the model records."""
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    head = [line[2:] for line in lines if line.startswith("# ")]
    match = RECORD_HEAD.match(head[0]) if head else None
    if not match:
        raise SystemExit(f"{Path(path).name}: no commit on the first line, not a record of make records")
    failures = [line[len("failed: "):] for line in head if line.startswith("failed: ")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows or set(rows[0]) != {"corner", "mode", "figure", "at", "value"}:
        raise SystemExit(f"{Path(path).name}: no records")
    return match.group(1), failures, rows


def record(rows, corner, mode, figure, at=""):
    for r in rows:
        if r["corner"] == corner and r["mode"] == mode and r["figure"] == figure and (
                at == "" or math.isclose(float(r["at"]), at)):
            return float(r["value"])
    return None


def cell(value, digits=2):
    return "missing" if value is None else number(value, digits)


def record_rows(rows):
    out = []
    for mode in MODES:
        if not any(r["mode"] == mode for r in rows):
            raise SystemExit(f"the model records hold no {MODES[mode]}, so they predate it (make records)")
        for f in (6.0e9, 7.125e9, 8.4e9, 9.5e9):
            out.append([f"S21 at {f / 1e9:g} GHz, {MODES[mode]}", "dB"]
                       + [cell(record(rows, c, mode, "s21_db", f)) for c in CORNERS])
        for f in (6.0e9, 9.5e9):
            out.append([f"NF at {f / 1e9:g} GHz, {MODES[mode]}", "dB"]
                       + [cell(record(rows, c, mode, "nf_db", f)) for c in CORNERS])
        out.append([f"Input 1 dB compression, {MODES[mode]}", "dBm"]
                   + [cell(record(rows, c, mode, "p1db_in_dbm"), 1) for c in CORNERS])
        for level in (-30.0, -15.0):
            out.append([f"IIP3, tones 350 MHz apart at {level:g} dBm, {MODES[mode]}", "dBm"]
                       + [cell(record(rows, c, mode, "iip3_dbm", level), 1) for c in CORNERS])
        for spacing in SPACINGS:
            out.append([f"IIP3, tones {spacing / 1e6:g} MHz apart at -30 dBm, {MODES[mode]}", "dBm"]
                       + [cell(record(rows, c, mode, "iip3_spacing_dbm", spacing), 1) for c in CORNERS])
    return out


# ============================================================================
# Plots
# ============================================================================
def plots(run, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = dict(zip(CORNERS, ["k", "tab:blue", "tab:red", "tab:cyan", "tab:orange"]))

    # S21 and S11
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        for mode, style in (("hg", "-"), ("mg", ":"), ("lg", "--")):
            tp = run.sweep(f"sparam_{mode}", corner)
            axes[0].plot(tp.f / 1e9, sparam.s21_db(tp), style, color=colours[corner],
                         label=corner if mode == "hg" else None)
            axes[1].plot(tp.f / 1e9, sparam.s11_db(tp), style, color=colours[corner])
    axes[0].set_ylabel("S21 (dB)")
    axes[1].set_ylabel("S11 (dB)")
    for ax in axes:
        ax.set_xlabel("frequency (GHz), high gain solid, mid dotted, low dashed")
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(folder / "sparam.png", dpi=80)
    plt.close(fig)

    # NF
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        tab = read_wrdata(run.spec / "noise_hg" / corner / "noise.dat")
        nf = noise.noise_figure_db(real_column(tab, "inoise_spectrum"))
        ax.plot(tab["frequency"] / 1e9, nf, color=colours[corner], label=corner)
        for mode, style in (("mg", ":"), ("lg", "--")):
            tab = read_wrdata(run.spec / "model_full" / corner / f"xtor_noise_{mode}.dat")
            nf = noise.noise_figure_db(real_column(tab, "inoise_spectrum"))
            inside = (tab["frequency"] >= 7.1e9) & (tab["frequency"] <= 8.45e9)
            ax.plot(tab["frequency"][inside] / 1e9, nf[inside], style, color=colours[corner])
    ax.set_xlabel("frequency (GHz), high gain solid, mid dotted, low dashed")
    ax.set_ylabel("NF (dB)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(folder / "noise.png", dpi=80)
    plt.close(fig)

    # burst envelopes
    fig, axes = plt.subplots(2, 1, figsize=(8, 5))
    for ax, bench, title in zip(axes, ("burst", "burst_modes"),
                                ("burst at tt: the specification's wakes and the change to low gain",
                                 "burst_modes at tt: every other change of gain mode and the mid-gain wake")):
        tab = read_wrdata(run.spec / bench / "tt" / "tran.dat", min_rows=4)
        t_env, env = settle.tone_envelope(tab["time"], real_column(tab, "v(rfout)"), 7.7e9, 0.0,
                                          float(tab["time"][-1]), samples_per_period=13)
        step = max(1, len(t_env) // 4000)
        ax.plot(t_env[::step] * 1e9, 1e3 * env[::step], color="k")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("RFOUT tone (mV peak)")
        ax.set_title(title, fontsize=9)
        ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(folder / "burst.png", dpi=80)
    plt.close(fig)


# ============================================================================
# Document
# ============================================================================
def main():
    parser = argparse.ArgumentParser(description="doc/datasheet.rst from the runs of an exported commit.")
    parser.add_argument("--commit", required=True, help="full hash of the exported commit")
    parser.add_argument("--export", default=str(ROOT),
                        help="export of the commit in build/revision, whose runs are read; the words "
                             "are this script's")
    parser.add_argument("--run", default="build/signoff/lna", help="run of signoff/lna.toml")
    parser.add_argument("--core", default="build/signoff/lna_core", help="run of signoff/lna_core.toml")
    parser.add_argument("--records", default="doc/model_records.csv")
    parser.add_argument("--gds", default="build/gds/lna_core.gds")
    parser.add_argument("--out", required=True, help="folder of datasheet.rst and its plots")
    args = parser.parse_args()

    export = Path(args.export).resolve()
    problem = records.export_problem(str(export), args.commit)
    if problem:
        raise SystemExit(f"datasheet: {problem}, so the datasheet would name no commit "
                         "(make datasheet REV=...)")
    short = args.commit[:7]
    run = Run(export / args.run)
    if not (export / args.core / "report.json").is_file():
        raise SystemExit(f"{args.core}: no report.json, the run did not finish")
    core = json.loads((export / args.core / "report.json").read_text())
    record_commit, record_failures, record_data = read_records(export / args.records)
    rules, _ = measure_file(str(export / args.gds), "lna_core")
    rule = {line.split()[0]: line.split()[1] for line in rules[1:-1]}
    outcome = {"A": f"{run.report['verdict']}", "B": f"{core['verdict']}",
               "C": f"{len(record_failures)} failures" if record_failures else "no failure",
               "D": "GDS and rule figures"}
    folder = {key: relative(export / path, export)
              for key, path in (("A", args.run), ("B", args.core), ("C", args.records), ("D", args.gds))}
    what = dict(RUNS, C=f"{RUNS['C']} at commit {record_commit[:7]}")

    out = [
        ".. ---------------------------------------------------------------------------",
        ".. datasheet.rst  written by doc/datasheet.py, do not edit",
        ".. ---------------------------------------------------------------------------",
        "",
        "=================================",
        "lamband UWB low-noise amplifier",
        "=================================",
        "",
        "1 Description",
        "=============",
        "",
        "lamband is a duty-cycled low-noise amplifier with three gain modes for the",
        "UWB receiver of an automotive digital key, covering 7.125 to 8.4 GHz on IHP",
        "SG13G2. An npn13G2 cascode with inductive emitter degeneration sets the",
        "noise and the 50 ohm input match. A current-steering pair, 2 against 9",
        "emitter units, gives the gain step of low gain. Three of the nine steering",
        "units have a base of their own, which GMID ties to the cascode base in high",
        "gain for a mid-gain step of about 6.5 dB. A diode-connected reference fed from",
        "IREF biases the input device through an rppd resistor, which a self-timed",
        "fast-charge path bypasses at enable. Power-down switches cut the bias and",
        "hold the DC-blocked nodes. The kit's 2 kV HBM diodes protect RFIN and return",
        "to a ground pin of their own, VSSIO. Feedback from the tank to the base of",
        "the input device holds the high-gain match, and a shunt at RFIN switched in",
        "by GSEL holds the low-gain match.",
        "",
        "Figures of the extracted core come from run A. The drawn core is simulated",
        "from its layout with capacitance extracted, and the coils and the RFIN diodes",
        "around it are the schematic's lumped parts. Model",
        "figures come from the Verilog-A model, fitted by the model bench at each",
        "corner of run A, and the longer model records from run C.",
        "",
        "::",
        "",
        ' 50 ohm   Lb 0.62 nH   bond wire   pad             +------------------------------ lna_core ------------------------------+',
        ' port ---- (Q 40) ----- 500 pH ---- 60 fF --+-- RFIN --| Cin 1.4 pF to the base of Q1 3 x Nx=10                              |-- COLL -- Lout 0.97 nH -- VDD',
        '                                            |          | 5 kohm to VSSIO, 280 ohm in low gain, 490 ohm in mid gain          |-- EMIT -- Le 215 pH -- VSS',
        '                                            | RFIN     | Q2 2 x Nx=10 on Q1, Q3 9 x Nx=10: 2 take the current in mid gain,  |-- RFOUT',
        '                                            | diodes   |   all 9 in low gain                                                |',
        '                                                       | feedback: Q2 collector, 1.2 kohm, 70 fF, base of Q1                |',
        '                                                       | output tap: C1 437 fF from the collector, C2 137 fF to VSS,        |',
        '                                                       |   10 ohm to RFOUT, 500 ohm from RFOUT to VSS                       |',
        '                                                       | base of Q2: 500 ohm to VDD, 2 x (0.98 pF, 10 ohm)                  |',
        '                                                       | base of Q3: 9 x (0.49 pF, 17 ohm)                                  |',
        '                                                       | collectors of Q3: 9 x 0.98 pF, 14 ohm to VDD                       |',
        '                                                       | local VDD decoupling: 8.4 pF, and 8.4 pF through 10 ohm            |',
        '                                                       | Rb 17 kohm <- VREF <- Qref <- IREF                                 |',
        '                                                       | one-shot bypass, Cdec 14.7 pF                                      |',
        '                                                       | power-down and gain-select switches                                |',
        '                                                       +--------------------------------------------------------------------+',
        "",
    ]
    out += table(f"Every figure of this datasheet comes from one of the runs below, made by ``make "
                 f"datasheet REV={short}`` in the export of commit {short} ({args.commit}). Folders are "
                 "those of the export. Each table names the run and the bench of its figures. The words "
                 "are written by ``doc/datasheet.py`` of the commit that holds this file.",
                 ["Run", "Command", "Output", "Outcome"],
                 [[key, f"``{what[key]}``" if key != "C" else what[key], f"``{folder[key]}``", outcome[key]]
                  for key in RUNS], [6, 44, 30, 20])
    if record_commit != args.commit:
        out += [f"The model records of run C were made on commit {record_commit[:7]} "
                f"({record_commit}), not on commit {short}.", ""]
    out += ["2 Pins", "======", ""]
    out += table("The IP has nine pins. Logic levels are 0 V and VDD.",
                 ["Pin", "Kind", "Description"],
                 [["RFIN", "RF in", "Chip side of the bond wire, DC blocked by Cin, protected by the RFIN diodes"],
                  ["RFOUT", "RF out", "Capacitive tap of the output tank, 50 ohm"],
                  ["VDD", "supply", "1.425 to 1.575 V"],
                  ["VSS", "ground", "Substrate and emitter return (GND of the specification)"],
                  ["VSSIO", "ground", "Return of the RFIN diodes, the DC path and the input shunts, "
                   "bonded apart from VSS"],
                  ["IREF", "bias", "200 uA into the pin from a PMOS mirror"],
                  ["EN", "input", "1 is active, 0 is power-down"],
                  ["GSEL", "input", "1 is high or mid gain, 0 is low gain"],
                  ["GMID", "input", "With GSEL high, 1 is mid gain and 0 is high gain"]], [10, 10, 60])
    out += table("The gain mode follows EN, GSEL and GMID as listed below. Tied low, GMID leaves the "
                 "two modes of the specification.", ["EN", "GSEL", "GMID", "Mode"],
                 [["0", "x", "x", "power-down"], ["1", "1", "0", "high gain"],
                  ["1", "1", "1", "mid gain, about 6.5 dB below high gain"],
                  ["1", "0", "x", "low gain, 12 to 18 dB below high gain"]], [8, 8, 8, 50])
    out += ["3 Operating conditions", "======================", ""]
    out += table("Every figure holds for the conditions below. The five corners move the MOS "
                 "process, the rppd and MIM models and the HBT model together.",
                 ["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives and HBT"],
                 [["tt", "tt", "1.5", "27", "typical"],
                  ["ss_cold", "ss", "1.425", "-40", "wcs"],
                  ["ss_hot", "ss", "1.425", "125", "wcs"],
                  ["ff_cold", "ff", "1.575", "-40", "bcs"],
                  ["ff_hot", "ff", "1.575", "125", "bcs"]])
    out += ["The source is a 50 ohm port through Lb (0.62 nH, Q of 40), a 500 pH bond wire",
            "and a 60 fF pad, whose capacitance returns to the board's ground. The load is a",
            "50 ohm port. IREF comes from a PMOS mirror on its own 1.5 V supply, set for",
            "200 uA. At ss_hot, where the pin sits highest, the mirror runs short of headroom",
            "and delivers less, and the ss_hot figures are at that current. The band is 7.125",
            "to 8.4 GHz.", ""]
    ground_ph = run.figure("environment", "tt", "l_ground_ph")
    vssio_ph = [run.figure("environment", "tt", "l_vssio_ph", pick=pick) for pick in (min, max)]
    out += table("RFIN is protected by the kit's ESD cells below, placed beside the pad and outside the drawn "
                 "core. Their rating is the one that the kit's names give them. No discharge is simulated.",
                 ["Cell", "Between", "Rating", "Discharge it takes"],
                 [["diodevdd_2kv", "RFIN to VDD", "2 kV HBM", "positive, into VDD"],
                  ["diodevss_2kv", "VSSIO to RFIN", "2 kV HBM", "negative, from VSSIO"]], [16, 16, 12, 30])
    out += ["A positive discharge reaches VSS only through a VDD-to-VSS clamp, which the chip's",
            "supply pads must provide. The diodes, the 5 kohm DC path and the low-gain and mid-gain",
            "shunts return to VSSIO, because capacitance from RFIN into the ground that",
            "Le's return shares makes high gain unstable: with the diodes on VSS and 40 pH in it,",
            "mu is 0.965 at 17.0 GHz at ff_cold (failure note 47). The diodes' leakage is counted in the power-down",
            "current of section 6, and their DC current at the swing bench's highest level, leakage and",
            "rectification together, in sections 4 and 5.", ""]
    out += table("The amplifier holds the rows of section "
                 f"{ENV_SECTION} in the environment below, which the benches of the other sections "
                 "leave ideal.", ["Condition", "Value"],
                 [["Supply impedance at the VDD pin", "1 nH in series with 0.5 ohm"],
                  ["Shared inductance in series with the VSS pin", f"{ground_ph:g} pH or less"],
                  ["Inductance in series with the VSSIO pin", f"{vssio_ph[0]:g} to {vssio_ph[1]:g} pH"],
                  ["Each on-chip AC-ground connection (base decaps, local decoupling, "
                   "Q3's collector return)", "twice the layout script's estimate, at least 30 pH"]],
                 [50, 40])
    out += ["With the pad's capacitance on VSSIO and a VSSIO bond wire of its own, or on VSS,",
            "high gain was seen to lose unconditional stability at ff_cold. A supply connection",
            "much stiffer than the table's, with 40 pH in VSS, was seen to lose high gain's match",
            "and unconditional stability. Above 40 pH in VSS the least mu falls below 1: 0.993",
            "at 17.0 GHz in high gain at ff_cold with 45 pH in VSS and 40 pH in VSSIO",
            "(``python3 benches/environment/ground.py",
            "--values 40,45,50,60 -j 8``, the command of ``make ground``, on the extracted core of",
            "commit 8f7237b). With 40 pH in VSS every row of section "
            f"{ENV_SECTION} held at every corner with 10 to 1000 pH",
            "in VSSIO, and with 2000 pH the least mu was 0.939 at 17.8 GHz at ff_cold (``signoff sim",
            "signoff/lna.toml environment -D vssio_ph=10,20,40,100,200,500,1000,2000`` on the same",
            "commit); the sign-off runs VSSIO at 40 and 500 pH. Wires and vias that carry bias",
            "current are rated from the SG13G2",
            "process specification's Maximum Current Densities, for 11 years at 105 C, and",
            "derated by Black's law at higher temperature, which halves the rating at 125 C:", ""]
    out += table("", ["Layer", "Rating at 105 C"],
                 [["Metal1", "1 mA per um of width"],
                  ["Metal2 to Metal5", "2 mA per um of width"],
                  ["TopMetal1", "15 mA per um of width"],
                  ["Via1 to Via4", "0.4 mA a cut"]], [30, 40])[2:]

    number_of = 4
    for mode, name in MODES.items():
        title = f"{number_of} {name.capitalize()}"
        out += [title, "=" * len(title), ""]
        out += table(f"The {name} figures at each corner are listed below.",
                     ["Figure", "Unit"] + CORNERS + ["Source and bench"], mode_rows(run, mode, CORNERS, xc),
                     [28, 6, 8, 8, 8, 8, 8, 22])
        left_out = absent(mode)
        if left_out:
            out += [f"The swing, supply, linearity and burst benches do not run {name}, so its NF, IIP3 "
                    "and wake-up come from the transistor runs of the model bench (burst_modes wakes the "
                    "whole circuit once in mid gain, section 7 of the design notes), and the rows below "
                    "are not given:", ""] + [f"* {label}" for label in left_out] + [""]
        number_of += 1

    title = f"{number_of} Gain steps, power-down and mismatch"
    out += [title, "=" * len(title), ""]
    mismatch = [float(r["value"]) for r in run.values if r["row"] == "gain_step_mismatch"]
    out += table("The gain steps and the power-down current at each corner are listed below.",
                 ["Figure", "Unit"] + CORNERS + ["Source and bench"], figure_rows(run, STEP_ROWS, CORNERS, xc),
                 [28, 6, 8, 8, 8, 8, 8, 22])
    if not mismatch:
        raise SystemExit("run A holds no mismatch sample of the gain step")
    out += [f"Over {len(mismatch)} fixed-seed mismatch samples at tt the gain step lies between "
            f"{min(mismatch):.2f} and {max(mismatch):.2f} dB (extracted core, run A, gain_step).", ""]
    number_of += 1

    title = f"{number_of} Environment and current density"
    assert number_of == ENV_SECTION
    out += [title, "=" * len(title), ""]
    rows = figure_rows(run, ENVIRONMENT_ROWS, CORNERS, xc)
    out += table(f"With VDD through 1 nH and 0.5 ohm, {ground_ph:g} pH in VSS, {vssio_ph[0]:g} and "
                 f"{vssio_ph[1]:g} pH in VSSIO (the worse of the two) and twice the "
                 "estimated inductance of each on-chip AC-ground connection (at least 30 pH), the "
                 "figures at each corner are listed below, with the greatest ratio of current to "
                 "the corner's rating over every wire and via group that carries bias current.",
                 ["Figure", "Unit"] + CORNERS + ["Source and bench"], rows, [28, 6, 8, 8, 8, 8, 8, 22])
    number_of += 1

    title = f"{number_of} Behavioural model"
    out += [title, "=" * len(title), ""]
    out += ["The Verilog-A model ``model/lna.va`` is compiled by OpenVAF. At each corner the",
            "model bench fits its input network, transconductance, output tank, reverse",
            "coupling, three noise sources, tanh limit and wake-up time constant to short",
            "runs of the extracted core in each gain mode, then runs the model in the same",
            "decks. GSEL and GMID select the mode's parameters as the pins select the mode. The",
            "two-tone runs use tones 350 MHz apart and an 8 ns record, read by a fit that",
            "lets the tones drift while the base bias moves. The model's IIP3 against tone",
            f"spacing is given in section {RECORD_SECTION}, and the extracted core's with tones 10 MHz",
            "apart at tt in section 4. The model has a single pole of wake-up,",
            "while the circuit is held low for the fast-charge pulse and then rises, so",
            "only the time to within 1 dB is matched.", ""]
    out += table("Model figures of the model bench of run A are listed below, with the extracted "
                 "core's from the same bench in brackets.", ["Figure", "Unit"] + CORNERS, model_rows(run),
                 [30, 6, 12, 12, 12, 12, 12])

    number_of += 1
    title = f"{number_of} Model records"
    out += [title, "=" * len(title), ""]
    assert number_of == RECORD_SECTION
    out += table("Records too long for CI come from the model at each corner (run C). Compression is "
                 "read from one tone at 7.7 GHz. IIP3 against level comes from two tones 350 MHz apart, "
                 "and IIP3 against spacing from tones at 7.7 GHz and 7.7 GHz plus the spacing, read over "
                 "two periods of the spacing after 20 ns.", ["Figure", "Unit"] + CORNERS,
                 record_rows(record_data), [30, 6, 9, 9, 9, 9, 9])
    if record_failures:
        out += ["The records list these failures:", ""] + [f"* {line}" for line in record_failures] + [""]
    else:
        out += ["The records list no failure.", ""]
    out += ["Tone gain of the model against input level (run C):", "", ".. image:: model_compression.png", "",
            "IIP3 of the model against tone spacing (run C):", "", ".. image:: model_iip3.png", ""]

    number_of += 1
    title = f"{number_of} Layout"
    out += [title, "=" * len(title), ""]
    out += table("The drawn core and the two kit rules measured on it by ``lamband.rules`` are "
                 "listed below.", ["Figure", "Value", "Rule"],
                 [["Core area", f"{core['figures']['lna_core.area_um2']:,.0f} um2", ""],
                  ["Extracted wiring capacitance", f"{core['figures']['lna_core.wiring_fF']:,.0f} fF", ""],
                  ["LU.b, farthest N+ point from a substrate tie", f"{rule['lu_b_distance_um']} um",
                   "20 um or less"],
                  ["Least space beside a wide Metal1 line", f"{rule['wide_space_metal1_0p3_um']} um",
                   "0.22 um or more"],
                  ["Least space beside a wide Metal2 line", f"{rule['wide_space_metal2_0p39_um']} um",
                   "0.24 um or more"],
                  ["Least space beside a Metal5 line over 10 um", f"{rule['wide_space_metal5_10p0_um']} um",
                   "0.6 um or more"]], [40, 20, 20])
    out += ["The area and wiring come from run B, and the rule figures from the GDS of run D.", "",
            ".. image:: lna_core.png", ""]

    number_of += 1
    title = f"{number_of} Curves"
    out += [title, "=" * len(title), ""]
    out += ["S21 and S11 of the extracted core across the band in every mode at every corner",
            "(run A, sparam benches):", "", ".. image:: sparam.png", "",
            "NF of the extracted core, high gain from noise_hg and mid and low gain from the",
            "model bench's transistor run (run A):", "", ".. image:: noise.png", "",
            "Tone at RFOUT through the burst benches at tt (extracted core, run A, burst and burst_modes):", "",
            ".. image:: burst.png", ""]

    target = Path(args.out)
    (target / "datasheet.rst").write_text("\n".join(out))
    plots(run, target)
    print(f"datasheet: {target / 'datasheet.rst'} written from commit {short}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
