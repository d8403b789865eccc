#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check.py  model IIP3 against the transistors at 10 MHz spacing
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from lamband import records                        # noqa: E402
from lamband.errors import MeasurementError        # noqa: E402
from lamband.io import read_wrdata, real_column    # noqa: E402

CORNERS  = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MODES    = ("hg", "lg")
BENCH    = {"hg": "linearity", "lg": "linearity_lg"}
DECK     = os.path.join("benches", "linearity.sp")
LG_DECK  = os.path.join("build", "linearity_check", "linearity_lg.sp")
AIM_DB   = 1.0

# as the post line of the linearity bench
F1       = 7.7e9
SPACING  = 10e6
PIN_DBM  = -30.0
SETTLE   = 20e-9

FIGURE = re.compile(r"^\s*iip3_dbm\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")


def relative(path: str) -> str:
    """``path`` relative to the project's root, which it must lie in."""
    rel = os.path.relpath(os.path.abspath(path), ROOT)
    if rel.startswith(".."):
        raise SystemExit(f"check: {path} is not inside the project")
    return rel


# ============================================================================
# Transistors
# ============================================================================
def write_decks() -> int:
    with open(os.path.join(ROOT, DECK)) as fh:
        text = fh.read()
    title = "* linearity_lg.sp  low-gain two-tone at 7.7 GHz, written by check.py from linearity.sp"
    try:
        deck = records.low_gain_deck(text, title)
    except MeasurementError as exc:
        print(f"check: {DECK}: {exc}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.join(ROOT, LG_DECK)), exist_ok=True)
    with open(os.path.join(ROOT, LG_DECK), "w") as fh:
        fh.write(deck)
    print(f"check: {LG_DECK} written")
    return 0


def transistor_iip3(run: str, corner: str, mode: str) -> float:
    """IIP3 that the bench's post line printed at one corner."""
    log = os.path.join(run, "spec", BENCH[mode], corner, "post.log")
    if not os.path.isfile(log):
        raise MeasurementError(f"no run of {BENCH[mode]} at {corner}")
    with open(log) as fh:
        found = [float(m.group(1)) for m in map(FIGURE.match, fh) if m]
    if len(found) != 1:
        raise MeasurementError(f"{BENCH[mode]} at {corner} printed {len(found)} iip3_dbm figures")
    return found[0]


# ============================================================================
# Model
# ============================================================================
def model_iip3(model_run: str, work: str, corner: str, mode: str) -> float:
    """IIP3 of the model card of one corner in the linearity deck."""
    cards = os.path.join(model_run, "spec", "model_full", corner)
    for name in ("lna_model.spice", "lna.osdi", "header.spice", "command.log"):
        if not os.path.isfile(os.path.join(cards, name)):
            raise MeasurementError(f"no {name} of the model bench at {corner}")

    # A card is written before the bench's last runs, so it can outlive a failed bench.
    with open(os.path.join(cards, "command.log")) as fh:
        log = fh.read()
    if "model: error" in log or not re.search(r"^[a-z_0-9]+ = \S+$", log, re.M):
        raise MeasurementError(f"the model bench did not finish at {corner}")
    with open(os.path.join(ROOT, DECK)) as fh:
        text = fh.read()
    if mode == "lg":
        text = records.low_gain_deck(text, "* low gain")
    lines = [".control", f"pre_osdi {os.path.join(cards, 'lna.osdi')}", ".endc",
             f".include {os.path.join(cards, 'header.spice')}",
             f".include {os.path.join(cards, 'lna_model.spice')}"]
    title = f"* model_{mode}.sp  two-tone of the model at {corner}, written by check.py from linearity.sp"
    deck = records.model_deck(text, lines, title)

    folder = os.path.join(work, f"{corner}_{mode}")
    os.makedirs(folder, exist_ok=True)
    data = os.path.join(folder, "tran.dat")
    if os.path.exists(data):
        os.remove(data)
    with open(os.path.join(folder, "model.sp"), "w") as fh:
        fh.write(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(model_run, "spice"))
    with open(os.path.join(folder, "model.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    if rc != 0 or not os.path.isfile(data):
        raise MeasurementError(f"ngspice exit {rc} on the model at {corner}, {mode}")
    tab = read_wrdata(data, min_rows=4)
    return records.iip3_at_spacing(tab["time"], real_column(tab, "v(rfout)", data), F1, SPACING,
                                   PIN_DBM, SETTLE)


# ============================================================================
# Record
# ============================================================================
def write_record(args) -> int:
    args.run, args.model = os.path.abspath(args.run), os.path.abspath(args.model)
    pairs = [(corner, mode) for corner in CORNERS for mode in MODES]
    work = os.path.join(ROOT, "build", "linearity_check", "model")

    def one(pair):
        corner, mode = pair
        out = {}
        for side, measure in (("transistor", lambda: transistor_iip3(args.run, corner, mode)),
                              ("model", lambda: model_iip3(args.model, work, corner, mode))):
            try:
                out[side] = measure()
            except (MeasurementError, OSError) as exc:
                out[side] = exc
        return out

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(pairs, pool.map(one, pairs)))

    rows, failures, misses = [], [], []
    for corner, mode in pairs:
        found = results[corner, mode]
        row = [corner, mode, "", "", "", "not measured"]
        for side, column in (("transistor", 2), ("model", 3)):
            if isinstance(found[side], Exception):
                failures.append(f"{corner} {mode} {side}: {found[side]}")
            else:
                row[column] = f"{found[side]:.3f}"
        if row[2] and row[3]:
            delta, within = records.difference(found["model"], found["transistor"], AIM_DB)
            row[4] = f"{delta:+.3f}"
            row[5] = "yes" if within else "no"
            if not within:
                misses.append(f"{corner} {mode}")
        rows.append(row)

    with open(args.out, "w", newline="") as fh:
        fh.write(f"# linearity check of commit {args.commit}, written by benches/linearity_check/check.py\n"
                 f"# transistors: extracted core in the linearity bench, GSEL low for lg, tones of "
                 f"{PIN_DBM:g} dBm available at {F1 / 1e9:g} and {(F1 + SPACING) / 1e9:g} GHz, IIP3 from "
                 f"{SETTLE * 1e9:g} to {(SETTLE + 2 / SPACING) * 1e9:g} ns, run {relative(args.run)} of "
                 f"signoff sim benches/linearity_check/linearity_check.toml linearity linearity_lg\n"
                 f"# model: Verilog-A model card of each corner, run {relative(args.model)} of signoff sim "
                 f"signoff/lna.toml model_full, in the same deck and record\n"
                 f"# aim: model IIP3 within {AIM_DB:g} dB of the transistors\n")
        for line in failures:
            fh.write(f"# failed: {line}\n")
        writer = csv.writer(fh)
        writer.writerow(["corner", "mode", "transistor_iip3_dbm", "model_iip3_dbm", "difference_db",
                         "within_1db"])
        writer.writerows(rows)

    for row in rows:
        print("check: " + "  ".join(f"{cell:>12}" for cell in row))
    for line in failures:
        print(f"check: failed: {line}", file=sys.stderr)
    if misses:
        print(f"check: model more than {AIM_DB:g} dB from the transistors at {', '.join(misses)}",
              file=sys.stderr)
    print(f"check: {os.path.basename(args.out)} written, {len(failures)} failures, {len(misses)} misses")
    return 1 if failures or misses else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Model IIP3 against the transistors at 10 MHz spacing.")
    sub = parser.add_subparsers(dest="step", required=True)
    sub.add_parser("decks", help="write the low-gain deck")
    record = sub.add_parser("record", help="write the record")
    record.add_argument("run", help="run folder of the transistor two-tones")
    record.add_argument("model", help="run folder of signoff sim signoff/lna.toml model_full")
    record.add_argument("--commit", required=True, help="commit of this export")
    record.add_argument("--out", required=True, help="record to write")
    record.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if args.step == "decks":
        return write_decks()
    problem = records.export_problem(ROOT, args.commit)
    if problem:
        print(f"check: {problem}, so the record would name no commit (make linearity-check REV=...)",
              file=sys.stderr)
        return 2
    return write_record(args)


if __name__ == "__main__":
    sys.exit(main())
