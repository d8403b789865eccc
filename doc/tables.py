# ----------------------------------------------------------------------------
# tables.py  result tables from a sign-off run's values
# ----------------------------------------------------------------------------
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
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


def main():
    parser = argparse.ArgumentParser(description="Tables from spec/values.csv of a sign-off run.")
    parser.add_argument("kind", choices=["readme", "corners"])
    parser.add_argument("config")
    parser.add_argument("values")
    args = parser.parse_args()
    {"readme": readme, "corners": corners}[args.kind](args.config, args.values)


if __name__ == "__main__":
    sys.exit(main())
