#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py  long model records at every corner
# ----------------------------------------------------------------------------
"""Compression, IIP3 against level and tone spacing, and gain and NF from 6 to 9.5 GHz.

Reads the model cards that the model bench fitted in a ``signoff sim`` run of
an exported revision, and writes the record and its plots.
"""
from __future__ import annotations

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

import model as bench                              # noqa: E402
from lamband import noise, records, settle, twotone  # noqa: E402
from lamband.errors import MeasurementError        # noqa: E402
from lamband.io import read_wrdata, real_column    # noqa: E402
from lamband.swing import compression_point        # noqa: E402

CORNERS  = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MODES    = bench.MODES
# GSEL and GMID of each mode
PINS     = {"hg": ("{vdd}", "0"), "mg": ("{vdd}", "{vdd}"), "lg": ("0", "0")}
LEVELS   = np.arange(-40.0, 0.1, 2.5)       # available dBm, one tone
# Two tones stop at -7.5 dBm a tone: at -5 dBm the junction's exponential of
# the model, which has no series resistance, stalled the deck at ss_hot.
LEVELS_2 = np.arange(-35.0, -7.4, 2.5)      # available dBm per tone, two tones
SPOTS    = (6.0e9, 7.125e9, 7.7e9, 8.4e9, 9.5e9)
F_TONE   = 7.7e9
TONES    = bench.TONES

# Two tones at F_TONE and F_TONE plus each spacing, at the linearity bench's
# level, which lies near 18 dB below input compression, and read as that bench
# reads them: two periods of the spacing after 20 ns.
SPACINGS    = (10e6, 40e6, 350e6)
SPACING_DBM = -30.0
SETTLE      = 20e-9
PERIODS     = 2

DECK_HEAD = """* {title}, written by model/records.py
.control
pre_osdi {osdi}
.endc
.include {header}
.include circuits/coils.spice
.include circuits/input_network.spice
.include benches/fixture.spice
.include {card}
.options reltol=1e-6 vntol=1e-10 abstol=1e-14
vdd     vdd   0            {{vdd}}
ven     en_drive   0       {{vdd}}
ren     en_drive   en      1k
vgsel   gsel_drive 0       {gsel}
rgsel   gsel_drive gsel    1k
vgmid   gmid_drive 0       {gmid}
rgmid   gmid_drive gmid    1k
"""

COPY = """xiref{k}  iref{k}             bench_iref
{source}
rtone{k}  tone{k} port{k}     50
xin{k}    port{k} rfin{k} 0   input_network
xdut{k}   rfin{k} out{k} vdd 0 0 iref{k} en gsel gmid  lna
rload{k}  out{k} 0            50
"""

HEADER = """# model records of commit {commit}, written by model/records.py
# source: the Verilog-A model, fitted to the extracted core at each corner by the model bench of signoff sim signoff/lna.toml model_full (run {run} of that commit)
# mode: hg high gain (GSEL 1, GMID 0), mg mid gain (GSEL 1, GMID 1), lg low gain (GSEL 0, GMID 0)
# s21_db and nf_db: at the frequency in Hz (nf_db from .noise, 50 ohm source at 290 K)
# tone_gain_db: one tone at 7.7 GHz, at the available input in dBm; p1db_in_dbm: available input at 1 dB compression
# iip3_dbm: tones at 7.7 and 8.05 GHz, at the available input per tone in dBm, 3 to 11 ns record read with drifting tones
# iip3_spacing_dbm: tones at 7.7 GHz and 7.7 GHz plus the spacing in Hz, {level:g} dBm each, coherent record of {periods} periods of the spacing from {settle:g} ns
"""


def peak(dbm: float) -> float:
    """Source EMF peak for ``dbm`` available from 50 ohm."""
    return 2 * float(twotone.dbm_to_vpeak(dbm))


def level_deck(path, title, run_dir, mode, sources, stop, name):
    """One copy of the application circuit for each source, in one transient."""
    gsel, gmid = PINS[mode]
    text = DECK_HEAD.format(title=title, osdi=os.path.join(run_dir, "lna.osdi"),
                            header=os.path.join(run_dir, "header.spice"),
                            card=os.path.join(run_dir, "lna_model.spice"), gsel=gsel, gmid=gmid)
    for k, source in enumerate(sources):
        text += COPY.format(k=k, source=source.format(k=k))
    outputs = " ".join(f"v(out{k})" for k in range(len(sources)))
    text += (f".save {outputs}\n.tran 4p {stop} 0 4p\n.control\nset wr_singlescale\n"
             f"set wr_vecnames\nrun\nwrdata {name} {outputs}\n.endc\n.end\n")
    with open(path, "w") as fh:
        fh.write(text)


def two_tones(f1: float, f2: float, dbm: float) -> str:
    return (f"vtwo{{k}}   tone{{k}} mid{{k}}      sin(0 {peak(dbm):.6g} {f2:.6g})\n"
            f"vone{{k}}   mid{{k}}  0           sin(0 {peak(dbm):.6g} {f1:.6g})")


# ============================================================================
# One corner
# ============================================================================
def corner_records(run_dir: str, corner: str, work: str):
    rows, failures = [], []
    os.makedirs(work, exist_ok=True)

    # gain and NF across 6 to 9.5 GHz
    deck = bench.compose("small_signal", work,
                         bench.model_lines(run_dir, "lna_model.spice", os.path.join(run_dir, "header.spice")),
                         "small_signal.sp")
    bench.ngspice(deck, work, bench.outputs("sp") + bench.outputs("noise"))

    for mode in MODES:
        f, app, _, inoise = bench.small_signal(work, mode)
        nf = noise.noise_figure_db(inoise)
        for spot in SPOTS:
            rows.append((corner, mode, "s21_db", spot, float(np.interp(spot, f, 20 * np.log10(abs(app[:, 1, 0]))))))
            rows.append((corner, mode, "nf_db", spot, float(np.interp(spot, f, nf))))

        # one tone against level
        sources = [f"vone{{k}}   tone{{k}} 0           sin(0 {peak(p):.6g} {F_TONE:g})" for p in LEVELS]
        name = f"tone_{mode}.dat"
        level_deck(os.path.join(work, f"tone_{mode}.sp"), f"one tone at {corner}, {mode}",
                   run_dir, mode, sources, "6n", name)
        bench.ngspice(os.path.join(work, f"tone_{mode}.sp"), work, [name])
        tab = read_wrdata(os.path.join(work, name), min_rows=4)
        gains = []
        for k, p in enumerate(LEVELS):
            t_env, env = settle.tone_envelope(tab["time"], real_column(tab, f"v(out{k})"), F_TONE, 3e-9, 6e-9)
            gain = 20 * np.log10(float(np.mean(env)) / (peak(p) / 2))
            gains.append(gain)
            rows.append((corner, mode, "tone_gain_db", p, gain))
        p1db = compression_point(LEVELS, gains)
        if p1db is None:
            failures.append(f"{corner} {mode}: gain falls less than 1 dB up to {LEVELS[-1]:g} dBm")
        else:
            rows.append((corner, mode, "p1db_in_dbm", "", p1db))

        # two tones against level, 350 MHz apart
        sources = [two_tones(TONES[0], TONES[1], p) for p in LEVELS_2]
        name = f"twotone_{mode}.dat"
        deck = os.path.join(work, f"twotone_{mode}.sp")
        level_deck(deck, f"two tones at {corner}, {mode}", run_dir, mode, sources, "11n", name)
        bench.ngspice(deck, work, [name])
        tab = read_wrdata(os.path.join(work, name), min_rows=4)
        for k, p in enumerate(LEVELS_2):
            try:
                value = twotone.iip3_drifting(tab["time"], real_column(tab, f"v(out{k})"), TONES[0], TONES[1],
                                              p, bench.RECORD[0], bench.RECORD[1]).iip3_dbm
                rows.append((corner, mode, "iip3_dbm", p, value))
            except MeasurementError as exc:
                failures.append(f"{corner} {mode} two tones at {p:g} dBm: {exc}")

        # two tones against spacing, one copy each
        sources = [two_tones(F_TONE, F_TONE + spacing, SPACING_DBM) for spacing in SPACINGS]
        stop = max(records.spacing_record(spacing, SETTLE, PERIODS)[1] for spacing in SPACINGS)
        name = f"spacing_{mode}.dat"
        deck = os.path.join(work, f"spacing_{mode}.sp")
        level_deck(deck, f"two tones against spacing at {corner}, {mode}", run_dir, mode, sources,
                   f"{stop:.6g}", name)
        bench.ngspice(deck, work, [name])
        tab = read_wrdata(os.path.join(work, name), min_rows=4)
        for k, spacing in enumerate(SPACINGS):
            try:
                value = records.iip3_at_spacing(tab["time"], real_column(tab, f"v(out{k})"), F_TONE, spacing,
                                                SPACING_DBM, SETTLE, PERIODS)
                rows.append((corner, mode, "iip3_spacing_dbm", spacing, value))
            except MeasurementError as exc:
                failures.append(f"{corner} {mode} two tones {spacing / 1e6:g} MHz apart: {exc}")
    return rows, failures


def one_corner(run: str, corner: str):
    run_dir = os.path.join(run, "spec", "model_full", corner)
    for name in ("lna_model.spice", "lna.osdi", "header.spice", "command.log"):
        if not os.path.isfile(os.path.join(run_dir, name)):
            return [], [f"{corner}: the model bench left no {name}"]

    # A card is written before the bench's last runs, so it can outlive a failed bench.
    with open(os.path.join(run_dir, "command.log")) as fh:
        log = fh.read()
    if "model: error" in log or not re.search(r"^[a-z_0-9]+ = \S+$", log, re.M):
        return [], [f"{corner}: the model bench did not finish"]
    try:
        return corner_records(run_dir, corner, os.path.join(ROOT, "build", "records", corner))
    except (bench.BenchError, MeasurementError, OSError) as exc:
        return [], [f"{corner}: {exc}"]


# ============================================================================
# Plots
# ============================================================================
def plot(rows, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    title = {"hg": "high gain, model", "mg": "mid gain, model", "lg": "low gain, model"}

    # compression
    fig, axes = plt.subplots(1, len(MODES), figsize=(11, 3.2))
    for ax, mode in zip(axes, MODES):
        for corner in CORNERS:
            pts = [(r[3], r[4]) for r in rows if r[0] == corner and r[1] == mode and r[2] == "tone_gain_db"]
            if pts:
                x, y = zip(*pts)
                ax.plot(x, y, label=corner)
        ax.set_title(title[mode], fontsize=9)
        ax.set_xlabel("available input (dBm)")
        ax.set_ylabel("tone gain (dB)")
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "model_compression.png"), dpi=80)
    plt.close(fig)

    # IIP3 against spacing
    fig, axes = plt.subplots(1, len(MODES), figsize=(11, 3.2))
    for ax, mode in zip(axes, MODES):
        for corner in CORNERS:
            pts = [(r[3] / 1e6, r[4]) for r in rows
                   if r[0] == corner and r[1] == mode and r[2] == "iip3_spacing_dbm"]
            if pts:
                x, y = zip(*pts)
                ax.semilogx(x, y, "o-", label=corner)
        ax.set_title(f"{title[mode]}, {SPACING_DBM:g} dBm a tone", fontsize=9)
        ax.set_xlabel("tone spacing (MHz)")
        ax.set_ylabel("IIP3 (dBm)")
        ax.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(folder, "model_iip3.png"), dpi=80)
    plt.close(fig)


# ============================================================================
# Record
# ============================================================================
def relative(path: str) -> str:
    rel = os.path.relpath(os.path.abspath(path), ROOT)
    if rel.startswith(".."):
        raise SystemExit(f"records: {path} is not inside the export")
    return rel


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Long model records from the model cards of a run.")
    parser.add_argument("run", help="run folder of signoff sim signoff/lna.toml model_full")
    parser.add_argument("--commit", required=True, help="full hash of the exported commit")
    parser.add_argument("--out", required=True, help="record to write (doc/model_records.csv)")
    parser.add_argument("--plots", required=True, help="folder of the plots (doc)")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="corners at once")
    args = parser.parse_args(argv)

    problem = records.export_problem(ROOT, args.commit)
    if problem:
        print(f"records: {problem}, so the record would name no commit (make records REV=...)",
              file=sys.stderr)
        return 2
    run = os.path.abspath(args.run)
    os.environ["SPICE_USERINIT_DIR"] = os.path.join(run, "spice")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: one_corner(run, corner), CORNERS))
    rows = [row for found, _ in results for row in found]
    failures = [line for _, lost in results for line in lost]

    with open(args.out, "w", newline="") as fh:
        fh.write(HEADER.format(commit=args.commit, run=relative(run), level=SPACING_DBM,
                               periods=PERIODS, settle=SETTLE * 1e9))
        for line in failures:
            fh.write(f"# failed: {line}\n")
        writer = csv.writer(fh)
        writer.writerow(["corner", "mode", "figure", "at", "value"])
        for row in rows:
            writer.writerow(row[:4] + (f"{row[4]:.4f}",))
    plot(rows, args.plots)
    for line in failures:
        print(f"records: failed: {line}", file=sys.stderr)
    print(f"records: {len(rows)} values, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
