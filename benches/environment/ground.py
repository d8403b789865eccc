#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ground.py  largest ground inductance that holds the environment rows
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)

from environment import BenchError, ground_token, parse_ground  # noqa: E402

CONFIG = "signoff/lna.toml"
LIMITS = "signoff/lna.limits.toml"
BENCH  = "environment"
OUT    = "build/ground"


def rows(config: str) -> list[dict]:
    """Rows of the configuration whose figure comes from the environment bench."""
    with open(os.path.join(ROOT, config), "rb") as fh:
        data = tomllib.load(fh)
    found = [row for row in data.get("spec", []) if row.get("figure", "").startswith(BENCH + ".")]
    if not found:
        raise BenchError(f"{config}: no row reads the {BENCH} bench")
    return found


def corners(limits: str) -> list[str]:
    with open(os.path.join(ROOT, limits), "rb") as fh:
        return [corner["name"] for corner in tomllib.load(fh).get("corner", [])]


def read_figures(path: str) -> dict[str, list[float]]:
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file, so that run failed")
    figures: dict[str, list[float]] = {}
    with open(path) as fh:
        for number, line in enumerate(fh, start=1):
            name, equals, value = line.partition(" = ")
            try:
                number_value = float(value)
            except ValueError:
                number_value = math.nan
            if not equals or not math.isfinite(number_value):
                raise BenchError(f"{path}:{number}: unparsed line {line.strip()!r}")
            figures.setdefault(name, []).append(number_value)
    return figures


def holds(row: dict, values: list[float]) -> bool:
    low = row.get("min", -math.inf)
    high = row.get("max", math.inf)
    return all(low <= value <= high for value in values)


def worst(row: dict, values: list[float]) -> float:
    """The value furthest outside, or nearest to, the row's limits."""
    low = row.get("min", -math.inf)
    high = row.get("max", math.inf)
    return min(values, key=lambda value: min(value - low, high - value))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="environment bench over ground inductances at every corner")
    parser.add_argument("--values", required=True, help="ground inductances in pH, comma separated")
    parser.add_argument("-j", dest="cores", default="3", help="cores for signoff sim")
    args = parser.parse_args(argv)

    try:
        grounds = sorted(parse_ground(args.values))
        table = rows(CONFIG)
        names = corners(LIMITS)

        # one signoff sim over every corner, each run holding every value
        command = ["signoff", "sim", CONFIG, BENCH, "-D", "ground_ph=" + ",".join(f"{g:g}" for g in grounds),
                   "-j", args.cores, "--out", OUT]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False)

        # figures of each value and corner
        results = {}
        for ground_ph in grounds:
            gathered: dict[str, list[float]] = {}
            for corner in names:
                path = os.path.join(ROOT, OUT, "spec", BENCH, corner, f"ground_{ground_token(ground_ph)}ph",
                                    "figures.txt")
                for name, values in read_figures(path).items():
                    gathered.setdefault(name, []).extend(values)
            results[ground_ph] = gathered
    except (BenchError, OSError, tomllib.TOMLDecodeError) as exc:
        print(f"ground: error: {exc}", file=sys.stderr)
        return 1

    # table of the worst figure of each row over the corners
    header = ["ground pH"] + [row["name"] for row in table] + ["all rows"]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    largest = None
    broken = False
    for ground_ph in grounds:
        cells = [f"{ground_ph:g}"]
        every = True
        for row in table:
            name = row["figure"].split(".", 1)[1]
            values = results[ground_ph].get(name)
            if not values:
                print(f"ground: error: no figure {name} at {ground_ph:g} pH", file=sys.stderr)
                return 1
            met = holds(row, values)
            every &= met
            cells.append(f"{worst(row, values):.4g}" + ("" if met else " (missed)"))
        cells.append("hold" if every else "missed")
        print("| " + " | ".join(cells) + " |")
        if every and not broken:
            largest = ground_ph
        broken |= not every

    if largest is None:
        print(f"No listed ground inductance holds every row at {', '.join(names)}.")
    else:
        print(f"Every row holds at {', '.join(names)} up to {largest:g} pH of ground inductance.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
