#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py  long model records at every corner
# ----------------------------------------------------------------------------
"""Compression, IIP3 against level, and gain and NF from 6 to 9.5 GHz.

Reads the model cards that the model bench fitted in a ``signoff sim`` run
folder, writes doc/model_records.csv and doc/model_compression.png.
"""
from __future__ import annotations

import csv
import datetime
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

import model as bench                              # noqa: E402
from lamband import noise, settle, twotone         # noqa: E402
from lamband.errors import MeasurementError        # noqa: E402
from lamband.io import read_wrdata, real_column    # noqa: E402

CORNERS  = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MODES    = ("hg", "lg")
LEVELS   = np.arange(-40.0, 0.1, 2.5)       # available dBm, one tone
LEVELS_2 = np.arange(-35.0, -4.9, 2.5)      # available dBm per tone, two tones
SPOTS    = (6.0e9, 7.125e9, 7.7e9, 8.4e9, 9.5e9)
F_TONE   = 7.7e9
TONES    = bench.TONES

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
"""

COPY = """xiref{k}  iref{k}             bench_iref
{source}
rtone{k}  tone{k} port{k}     50
xin{k}    port{k} rfin{k} 0   input_network
xdut{k}   rfin{k} out{k} vdd 0 iref{k} en gsel  lna
rload{k}  out{k} 0            50
"""


def peak(dbm: float) -> float:
    """Source EMF peak for ``dbm`` available from 50 ohm."""
    return 2 * float(twotone.dbm_to_vpeak(dbm))


def level_deck(path, title, run_dir, gsel, sources, stop, name):
    """One copy of the application circuit for each source, in one transient."""
    text = DECK_HEAD.format(title=title, osdi=os.path.join(run_dir, "lna.osdi"),
                            header=os.path.join(run_dir, "header.spice"),
                            card=os.path.join(run_dir, "lna_model.spice"), gsel=gsel)
    for k, source in enumerate(sources):
        text += COPY.format(k=k, source=source.format(k=k))
    outputs = " ".join(f"v(out{k})" for k in range(len(sources)))
    text += (f".save {outputs}\n.tran 4p {stop} 0 4p\n.control\nset wr_singlescale\n"
             f"set wr_vecnames\nrun\nwrdata {name} {outputs}\n.endc\n.end\n")
    with open(path, "w") as fh:
        fh.write(text)


def corner_records(run_dir: str, corner: str, work: str):
    rows, failures = [], []
    os.makedirs(work, exist_ok=True)

    # gain and NF across 6 to 9.5 GHz
    deck = bench.compose("small_signal", work,
                         bench.model_lines(run_dir, "lna_model.spice", os.path.join(run_dir, "header.spice")),
                         "small_signal.sp")
    bench.ngspice(deck, work, ["sp_hg.dat", "sp_lg.dat", "noise_hg.dat", "noise_lg.dat"])

    for mode in MODES:
        gsel = "{vdd}" if mode == "hg" else "0"
        f, app, _, inoise = bench.small_signal(work, mode)
        nf = noise.noise_figure_db(inoise)
        for spot in SPOTS:
            rows.append((corner, mode, "s21_db", spot, float(np.interp(spot, f, 20 * np.log10(abs(app[:, 1, 0]))))))
            rows.append((corner, mode, "nf_db", spot, float(np.interp(spot, f, nf))))

        # one tone against level
        sources = [f"vone{{k}}   tone{{k}} 0           sin(0 {peak(p):.6g} {F_TONE:g})" for p in LEVELS]
        name = f"tone_{mode}.dat"
        level_deck(os.path.join(work, f"tone_{mode}.sp"), f"one tone at {corner}, {mode}",
                   run_dir, gsel, sources, "6n", name)
        bench.ngspice(os.path.join(work, f"tone_{mode}.sp"), work, [name])
        tab = read_wrdata(os.path.join(work, name), min_rows=4)
        gains = []
        for k, p in enumerate(LEVELS):
            t_env, env = settle.tone_envelope(tab["time"], real_column(tab, f"v(out{k})"), F_TONE, 3e-9, 6e-9)
            gain = 20 * np.log10(float(np.mean(env)) / (peak(p) / 2))
            gains.append(gain)
            rows.append((corner, mode, "tone_gain_db", p, gain))
        gains = np.array(gains)
        drop = gains[0] - gains
        if np.any(drop >= 1.0):
            k = int(np.flatnonzero(drop >= 1.0)[0])
            p1db = float(np.interp(1.0, drop[k - 1 : k + 1], LEVELS[k - 1 : k + 1]))
            rows.append((corner, mode, "p1db_in_dbm", "", p1db))
        else:
            failures.append(f"{corner} {mode}: gain falls less than 1 dB up to {LEVELS[-1]:g} dBm")

        # two tones against level, one source each
        sources = [f"vtwo{{k}}   tone{{k}} mid{{k}}      sin(0 {peak(p):.6g} {TONES[1]:g})\n"
                   f"vone{{k}}   mid{{k}}  0           sin(0 {peak(p):.6g} {TONES[0]:g})" for p in LEVELS_2]
        name = f"twotone_{mode}.dat"
        deck = os.path.join(work, f"twotone_{mode}.sp")
        level_deck(deck, f"two tones at {corner}, {mode}", run_dir, gsel, sources, "11n", name)
        bench.ngspice(deck, work, [name])
        tab = read_wrdata(os.path.join(work, name), min_rows=4)
        for k, p in enumerate(LEVELS_2):
            try:
                value = twotone.iip3_drifting(tab["time"], real_column(tab, f"v(out{k})"), TONES[0], TONES[1],
                                     p, bench.RECORD[0], bench.RECORD[1]).iip3_dbm
                rows.append((corner, mode, "iip3_dbm", p, value))
            except MeasurementError as exc:
                failures.append(f"{corner} {mode} two tones at {p:g} dBm: {exc}")
    return rows, failures


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=False)
    for ax, mode in zip(axes, MODES):
        for corner in CORNERS:
            pts = [(r[3], r[4]) for r in rows if r[0] == corner and r[1] == mode and r[2] == "tone_gain_db"]
            if pts:
                x, y = zip(*pts)
                ax.plot(x, y, label=corner)
        ax.set_title(f"{'high' if mode == 'hg' else 'low'} gain, model")
        ax.set_xlabel("available input (dBm)")
        ax.set_ylabel("tone gain (dB)")
        ax.grid(True, alpha=0.3)
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main(argv) -> int:
    if len(argv) != 2:
        print("usage: records.py SIM_FOLDER (build/signoff/lna.sim.model/spec/model)", file=sys.stderr)
        return 2
    sim = os.path.abspath(argv[1])
    os.environ["SPICE_USERINIT_DIR"] = os.path.join(os.path.dirname(os.path.dirname(sim)), "spice")
    work = os.path.join(ROOT, "build", "records")
    rows, failures = [], []
    for corner in CORNERS:
        run_dir = os.path.join(sim, corner)
        if not os.path.isfile(os.path.join(run_dir, "lna_model.spice")):
            failures.append(f"{corner}: no fitted model card in {run_dir}")
            continue
        try:
            r, f = corner_records(run_dir, corner, os.path.join(work, corner))
        except (bench.BenchError, MeasurementError, OSError) as exc:
            failures.append(f"{corner}: {exc}")
            continue
        rows += r
        failures += f

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    with open(os.path.join(ROOT, "doc", "model_records.csv"), "w", newline="") as fh:
        fh.write(f"# model records, written by model/records.py at {stamp} from commit {commit}"
                 f"{' with local changes' if dirty else ''}, model cards of {sim}\n")
        for line in failures:
            fh.write(f"# failed: {line}\n")
        writer = csv.writer(fh)
        writer.writerow(["corner", "mode", "figure", "at", "value"])
        for row in rows:
            writer.writerow(row[:4] + (f"{row[4]:.4f}",))
    plot(rows, os.path.join(ROOT, "doc", "model_compression.png"))
    for line in failures:
        print(f"records: failed: {line}", file=sys.stderr)
    print(f"records: {len(rows)} values, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
