# ----------------------------------------------------------------------------
# tables.py  result tables from a sign-off run's values
# ----------------------------------------------------------------------------
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lamband import records  # noqa: E402
from lamband.errors import MeasurementError  # noqa: E402
from lamband.io import read_s2p  # noqa: E402
# signoff names the netlist of a cell simulated from its configured layout
# "configured", and the cell's own extraction "layout"
SOURCE = {"layout": "extracted core", "configured": "extracted core", "schematic": "schematic"}
# the model bench fits the model to the extracted core and prints its figures
MODEL_SOURCE = "model, fitted to the extracted core"


def source(spec, record):
    if spec.get("figure", "").split(".")[0] in ("model", "model_full", "model_close"):
        return MODEL_SOURCE
    return SOURCE.get(record["netlist"], record["netlist"])


def limits(config):
    """Rows of a configuration and the files it includes, by name."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = {}
    if "include" in data:
        rows.update(limits(data["include"]))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def corners_of(config):
    data = tomllib.loads((ROOT / config).read_text())
    if data.get("corner"):
        return [corner["name"] for corner in data["corner"]]
    return corners_of(data["include"]) if "include" in data else []


def read_values(path):
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise SystemExit(f"{path}: not a values table of a sign-off run")
    return records


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"{spec['min']:g}{unit} or more"
    return f"{spec['max']:g}{unit} or less"


def worst(spec, values):
    # the side that a lone or upper bound judges, else the nearer edge
    if "max" in spec and "min" not in spec:
        return max(values, key=lambda record: float(record["value"]))
    if "min" in spec and "max" not in spec:
        return min(values, key=lambda record: float(record["value"]))
    middle = (spec["min"] + spec["max"]) / 2
    return max(values, key=lambda record: abs(float(record["value"]) - middle))


def readme(config, path):
    rows = limits(config)
    records = read_values(path)
    print("| Row | Limit | Worst figure | Where | Source | Typical |")
    print("|-----|-------|--------------|-------|--------|---------|")
    for name, spec in rows.items():
        found = [record for record in records if record["row"] == name]
        label = spec.get("about", name) + (" (stretch)" if spec.get("stretch") else "")
        if not found:
            print(f"| {label} | {limit_text(spec)} | not measured | | | |")
            continue
        low = worst(spec, found)
        typical = [record for record in found if record["where"] == "tt"]
        shown = f"{float(worst(spec, typical)['value']):.5g}" if typical and len(found) > len(typical) else ""
        print(f"| {label} | {limit_text(spec)} | {float(low['value']):.5g} {low['unit']} | "
              f"{low['where']} | {source(spec, low)} | {shown} |")


def corners(config, path):
    rows = limits(config)
    names = corners_of(config)
    records = read_values(path)
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - Row")
    print("     - Limit")
    for name in names:
        print(f"     - {name}")
    for row, spec in rows.items():
        found = {}
        for record in records:
            if record["row"] == row:
                found.setdefault(record["where"], []).append(record)
        if not found:
            continue
        print(f"   * - {spec.get('about', row)} ({spec.get('unit', '')})".replace(" ()", ""))
        print(f"     - {limit_text(spec)}")
        for name in names:
            # the worst of the values printed at this corner (modes, wakes, phases)
            print(f"     - {float(worst(spec, found[name])['value']):.5g}" if name in found else "     - ")


# ============================================================================
# Figures of each gain mode in a run folder
# ============================================================================
MODES = {"hg": "high gain", "mg": "mid gain", "lg": "low gain"}
BAND = (7.125e9, 8.4e9)
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")
# figure name that reads S22 from the bench's band.s2p
S22 = "s22 of band.s2p"


class Source(NamedTuple):
    """Where a figure is printed: bench, name, which of its values, and at which corners."""
    bench: str
    name: str
    # values in the order printed, the greatest taken; empty takes the greatest of all
    indexes: tuple = ()
    # the corners where the bench runs; empty is every corner
    corners: tuple = ()


def printed(folder):
    """Figures printed in one run folder, in order, by name."""
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = Path(folder) / name
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = LINE.match(line)
            if match:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


class Export:
    """Printed figures and sweeps of a sign-off run folder, such as build/signoff/lna."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"

    def figure(self, bench, corner, name, index=None, pick=max):
        folder = self.spec / bench / corner
        values = printed(folder).get(name)
        if not values:
            raise SystemExit(f"{folder}: no figure {name}")
        if index is None:
            return pick(values)
        if index >= len(values):
            raise SystemExit(f"{folder}: figure {name} printed {len(values)} times, no value {index + 1}")
        return values[index]

    def sweep(self, bench, corner, name="band.s2p"):
        path = self.spec / bench / corner / name
        if not path.is_file():
            raise SystemExit(f"{path}: no such sweep")
        return read_s2p(path)

    def value(self, source, corner):
        """The figure of ``source`` at ``corner``, or None where its bench does not run."""
        if source.corners and corner not in source.corners:
            return None
        if source.name == S22:
            tp = self.sweep(source.bench, corner)
            try:
                return records.s22_max_db(tp, *BAND)
            except MeasurementError as exc:
                raise SystemExit(f"{tp.path}: {exc}")
        if source.indexes:
            return max(self.figure(source.bench, corner, source.name, k) for k in source.indexes)
        return self.figure(source.bench, corner, source.name)


# Rows of the mode tables: label, unit, digits and the source in each mode.
# A mode that no bench runs for a row has no entry, and its table leaves the
# row out; every entry that a row has must be printed.
MODE_ROWS = [
    ("S21, least in the band", "dB", 2, {m: Source(f"sparam_{m}", "s21_min_db") for m in MODES}),
    ("S21 at 7.7 GHz", "dB", 2, {m: Source(f"sparam_{m}", "s21_7g7_db") for m in MODES}),
    ("NF, greatest in the band", "dB", 2, {"hg": Source("noise_hg", "nf_max_db"),
                                           "mg": Source("model_full", "nf_mg_max_transistor_db"),
                                           "lg": Source("model_full", "nf_lg_max_transistor_db")}),
    ("S11, greatest in the band", "dB", 2, {m: Source(f"sparam_{m}", "s11_max_db") for m in MODES}),
    ("S22, greatest in the band", "dB", 2, {m: Source(f"sparam_{m}", S22) for m in MODES}),
    ("mu, least from 0.1 to 30 GHz", "", 3, {m: Source(f"sparam_{m}", "mu_min") for m in MODES}),
    ("Input 1 dB compression", "dBm", 1, {"hg": Source("swing", "p1db_in_dbm", (0,)),
                                          "lg": Source("swing", "p1db_in_dbm", (1,))}),
    ("IIP3, tones 350 MHz apart at -25 dBm", "dBm", 1,
     {m: Source("model_full", f"iip3_{m}_transistor_dbm") for m in MODES}),
    ("IIP3, tones 10 MHz apart at -30 dBm", "dBm", 1, {"hg": Source("linearity", "iip3_dbm", corners=("tt",))}),
    ("Wake-up, -40 dBm tone within 1 dB", "ns", 0, {"hg": Source("burst", "t_wake_ns", (0, 1)),
                                                    "mg": Source("model_full", "t_wake_mg_transistor_ns"),
                                                    "lg": Source("burst", "t_wake_ns", (2,))}),
    ("Active power, IREF included", "mW", 2, {"hg": Source("supply", "p_active_mw", (0,)),
                                              "lg": Source("supply", "p_active_mw", (1,))}),
    ("Greatest HBT Vce at input compression", "V", 2, {"hg": Source("swing", "vce_max_v", (0,)),
                                                       "lg": Source("swing", "vce_max_v", (1,))}),
    ("RFIN peak at -11 dBm", "V", 3, {"hg": Source("swing", "rfin_peak_v", (0,)),
                                      "lg": Source("swing", "rfin_peak_v", (1,))}),
    ("Greater DC current of the two RFIN diodes at -11 dBm", "pA", 3,
     {"hg": Source("swing", "esd_dc_pa", (0,)), "lg": Source("swing", "esd_dc_pa", (1,))}),
]

# Rows that hold every mode in one table
STEP_ROWS = [
    ("Gain step at 7.7 GHz, high less low gain", "dB", 2, Source("gain_step", "step_db")),
    ("Mid-gain step at 7.7 GHz, high less mid gain", "dB", 2, Source("gain_step", "step_mid_db")),
    ("Power-down current, IREF included", "uA", 3, Source("supply", "i_off_ua")),
]
ENVIRONMENT_ROWS = [
    *[(f"{MODES[m].capitalize()} mu, least from 0.1 to 100 GHz", "", 3, Source("environment", f"mu_min_{m}"))
      for m in MODES],
    ("High-gain S21, least in the band", "dB", 2, Source("environment", "s21_min_db")),
    *[(f"{MODES[m].capitalize()} S11, greatest in the band", "dB", 2, Source("environment", f"s11_max_{m}_db"))
      for m in MODES],
    ("Gain step at 7.7 GHz, high less low gain", "dB", 2, Source("environment", "step_db")),
    ("Mid-gain step at 7.7 GHz, high less mid gain", "dB", 2, Source("environment", "step_mid_db")),
    ("Current against rating, high gain", "", 3, Source("density", "density_ratio_hg")),
    ("Current against rating, low gain", "", 3, Source("density", "density_ratio_lg")),
]


def number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def figure_rows(export, rows, corners, where=str):
    """Table rows of (label, unit, digits, source): label, unit, a value a corner and ``where`` of the bench."""
    return [[label, unit] + [number(export.value(source, c), digits) for c in corners] + [where(source.bench)]
            for label, unit, digits, source in rows]


def mode_rows(export, mode, corners, where=str):
    """Rows of MODE_ROWS that a bench measures in ``mode``, at each corner."""
    if mode not in MODES:
        raise SystemExit(f"no gain mode {mode}")
    chosen = [(label, unit, digits, sources[mode]) for label, unit, digits, sources in MODE_ROWS if mode in sources]
    return figure_rows(export, chosen, corners, where)


def absent(mode):
    """Labels of MODE_ROWS that no bench measures in ``mode``."""
    return [label for label, _, _, sources in MODE_ROWS if mode not in sources]


def rst_table(intro, header, rows):
    out = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def modes(config, folder):
    names = corners_of(config)
    export = Export(ROOT / folder)
    header = ["Figure", "Unit"] + names + ["Bench"]
    out = []
    for mode, name in MODES.items():
        out += rst_table(f"The {name} figures at each corner are listed below.", header,
                         mode_rows(export, mode, names))
    out += rst_table("The gain steps and the power-down current at each corner are listed below.", header,
                     figure_rows(export, STEP_ROWS, names))
    print("\n".join(out))


def main():
    parser = argparse.ArgumentParser(description="Tables from spec/values.csv of a sign-off run, or of "
                                                 "each gain mode from the run's folder.")
    parser.add_argument("kind", choices=["readme", "corners", "modes"])
    parser.add_argument("config")
    parser.add_argument("values", help="spec/values.csv of the run, or with modes the run's folder")
    args = parser.parse_args()
    {"readme": readme, "corners": corners, "modes": modes}[args.kind](args.config, args.values)


if __name__ == "__main__":
    sys.exit(main())
