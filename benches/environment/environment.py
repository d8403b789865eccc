#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# environment.py  extracted core with supply, ground and decap inductance
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)

from lamband import sparam                      # noqa: E402
from lamband.band import REL_TOL                # noqa: E402
from lamband.errors import MeasurementError     # noqa: E402
from lamband.io import TwoPort, read_s2p        # noqa: E402
from lamband.post import format_figure          # noqa: E402

CELL      = "lna_core"
GROUND    = "vss"
DECK      = os.path.join(HERE, "environment.sp")
WIRES     = os.path.join(ROOT, "build", "gds", "lna_core.wires.json")
BAND      = (7.125e9, 8.4e9)
F_STEP    = 7.7e9
SWEEP     = (100e6, 100e9)
FLOOR_PH  = 30.0
MODES     = ("hg", "mg", "lg")
SWEEPS    = ("wide", "top", "band", "spot")
OP_RETRIES = ("", "rshunt=1e10")
OP_FAILED = "operating point could not be simulated"

# Terminals of each device kind that may carry a return, by position on its
# instance line; an rppd's third terminal is the substrate and a MOS gate or
# body never returns a signal.
RETURN_TERMINALS = {"cap_cmim": (0, 1), "rppd": (0, 1), "sg13_lv_nmos": (0, 2)}


class BenchError(Exception):
    """A file, a netlist or a simulation of the bench that failed."""


def log(text: str) -> None:
    print(f"environment: {text}", file=sys.stderr, flush=True)


# ============================================================================
# Geometry file
# ============================================================================
def read_acground(path: str, cell: str = CELL) -> dict[tuple[str, str, str], float]:
    """Largest ``inductance_ph`` of each AC-ground connection kind, in file order.

    A plain entry serves every decap of its net and is keyed (net, "", "").
    An entry with ``return`` and ``device`` serves the devices of that kind
    between its net and the ground it names, keyed (net, return, device).
    """
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file (make gds writes it)")
    try:
        with open(path, encoding="utf-8") as fh:
            data = json.load(fh)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise BenchError(f"{path}: garbled: {exc}") from None

    if not isinstance(data, dict):
        raise BenchError(f"{path}: garbled: the top level is not an object")
    if data.get("cell") != cell:
        raise BenchError(f"{path}: cell is {data.get('cell')!r}, expected {cell!r}")
    entries = data.get("acground")
    if not isinstance(entries, list):
        raise BenchError(f"{path}: garbled: no 'acground' list")
    if not entries:
        raise BenchError(f"{path}: the 'acground' list is empty")

    largest: dict[tuple[str, str, str], float] = {}
    for number, entry in enumerate(entries, start=1):
        where = f"{path}: acground entry {number}"
        if not isinstance(entry, dict):
            raise BenchError(f"{where}: garbled: not an object")
        net = entry.get("net")
        value = entry.get("inductance_ph")
        if not isinstance(net, str) or not net.strip():
            raise BenchError(f"{where}: garbled: 'net' is not a name")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"{where}: garbled: 'inductance_ph' is not a number")
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{where}: 'inductance_ph' is {value}, expected a positive number")
        returns = entry.get("return", "")
        device = entry.get("device", "")
        if not isinstance(returns, str) or not isinstance(device, str) or bool(returns) != bool(device):
            raise BenchError(f"{where}: garbled: 'return' and 'device' must be given together as names")
        if device and device not in RETURN_TERMINALS:
            raise BenchError(f"{where}: device {device!r} is not one of {', '.join(RETURN_TERMINALS)}")
        key = (net, returns, device)
        largest[key] = max(largest.get(key, 0.0), float(value))
    return largest


def inductance_ph(largest_ph: float) -> float:
    """Inductance put in series with each decap of a net."""
    return max(2.0 * largest_ph, FLOOR_PH)


# ============================================================================
# Netlist
# ============================================================================
def logical_lines(text: str) -> list[str]:
    """Lines with their '+' continuations joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def element_nets(tokens: list[str]) -> list[str]:
    """Nets of one element line of the extracted netlist."""
    kind = tokens[0][0].lower()
    if kind == "x":
        params = [k for k, tok in enumerate(tokens) if "=" in tok]
        end = params[0] if params else len(tokens)
        if end < 3:
            raise BenchError(f"unparsed subcircuit line: {' '.join(tokens)}")
        return tokens[1:end - 1]
    if kind in "rcl":
        if len(tokens) < 4:
            raise BenchError(f"unparsed element line: {' '.join(tokens)}")
        return tokens[1:3]
    raise BenchError(f"element kind {kind!r} is not read: {' '.join(tokens)}")


def find_cell(lines: list[str], cell: str):
    """First and last line of ``.subckt cell``, its ports and every net inside."""
    start = end = None
    for k, line in enumerate(lines):
        tokens = line.split()
        if start is None:
            if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
                start = k
        elif tokens and tokens[0].lower() == ".ends":
            end = k
            break
    if start is None:
        raise BenchError(f"no .subckt {cell} in the netlist")
    if end is None:
        raise BenchError(f".subckt {cell} has no .ends")

    ports = lines[start].split()[2:]
    nets = set(ports)
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].startswith("."):
            raise BenchError(f"unparsed control line inside {cell}: {line}")
        nets.update(element_nets(tokens))
    return start, end, ports, nets


def map_net(name: str, nets: set[str]) -> str:
    """Extracted net of a layout net: the same name, or the one net ending in _name."""
    if name in nets:
        return name
    found = sorted(net for net in nets if net.endswith("_" + name))
    if not found:
        raise BenchError(f"layout net {name!r} has no net in the extracted netlist")
    if len(found) > 1:
        raise BenchError(f"layout net {name!r} matches several extracted nets: {', '.join(found)}")
    return found[0]


def ground_decaps(text: str, acground: dict[str, float], cell: str = CELL):
    """Netlist with an inductor in series with each decap of an AC-ground net.

    A decap is a cap_cmim with one plate on the net; the inductor goes
    between its other plate and whatever that plate was wired to (the
    ground, a damping resistor or the supply). Returns the new text and a
    list of (layout net, extracted net, instance, inductance in pH).
    """
    lines = logical_lines(text)
    start, end, ports, nets = find_cell(lines, cell)
    if GROUND not in ports:
        raise BenchError(f".subckt {cell} has no port {GROUND}")

    # layout nets to extracted nets, decaps and device returns apart
    wanted: dict[str, tuple[str, float]] = {}
    returns: dict[tuple[str, str, str], tuple[str, float]] = {}
    for (layout_net, ground, device), largest in acground.items():
        net = map_net(layout_net, nets)
        if ground:
            if ground not in ports:
                raise BenchError(f".subckt {cell} has no port {ground} for the return of {layout_net!r}")
            returns[(net, ground, device)] = (layout_net, inductance_ph(largest))
            continue
        if net == GROUND:
            raise BenchError(f"layout net {layout_net!r} is the ground itself")
        value = inductance_ph(largest)
        if net in wanted:
            value = max(value, wanted[net][1])
        wanted[net] = (layout_net, value)

    placed = []
    out = lines[:start + 1]
    for line in lines[start + 1:end]:
        tokens = line.split()
        found = device_return(tokens, returns, nets)
        if found:
            edited, inductor, entry = found
            out += [edited, inductor]
            placed.append(entry)
            continue
        if len(tokens) < 4 or tokens[0][0].lower() != "x" or tokens[3].lower() != "cap_cmim":
            out.append(line)
            continue
        plates = tokens[1:3]
        served = [plate for plate in plates if plate in wanted]
        if len(served) != 1 or plates[0] == plates[1]:
            if len(served) == 2:
                raise BenchError(f"{tokens[0]} joins two AC-ground nets: {line}")
            out.append(line)
            continue
        net = served[0]
        other = plates[1] if plates[0] == net else plates[0]
        layout_net, value = wanted[net]
        node = f"{tokens[0].lower()}_acground"
        if node in nets:
            raise BenchError(f"node {node} is already in the netlist")
        tokens[1:3] = [node if plate == other else plate for plate in plates]
        out.append(" ".join(tokens))
        out.append(f"L{node} {node} {other} {value:.6g}p")
        placed.append((layout_net, net, tokens[0], other, value, ""))
    out += lines[end:]

    # every AC-ground net and return must have been found
    for net, (layout_net, _) in wanted.items():
        if not any(entry[1] == net and not entry[5] for entry in placed):
            raise BenchError(f"layout net {layout_net!r} ({net}) has no cap_cmim in the netlist")
    for (net, ground, device), (layout_net, _) in returns.items():
        if not any(entry[1] == net and entry[5] == ground for entry in placed):
            raise BenchError(f"layout net {layout_net!r} ({net}) has no {device} returning to {ground}")
    return "\n".join(out) + "\n", placed


def device_return(tokens: list[str], returns: dict, nets: set[str]):
    """An instance between a net and its return ground, with an inductor in the return.

    Returns the edited line, the inductor line and the placed entry, or None.
    """
    if len(tokens) < 4 or tokens[0][0].lower() != "x":
        return None
    terminals = element_nets(tokens)
    device = tokens[len(terminals) + 1].lower()
    if device not in RETURN_TERMINALS:
        return None
    for (net, ground, kind), (layout_net, value) in returns.items():
        if kind != device:
            continue
        ends = [terminals[k] for k in RETURN_TERMINALS[kind]]
        if sorted(ends) != sorted([net, ground]):
            continue
        node = f"{tokens[0].lower()}_acground"
        if node in nets:
            raise BenchError(f"node {node} is already in the netlist")
        position = RETURN_TERMINALS[kind][ends.index(ground)] + 1
        edited = list(tokens)
        edited[position] = node
        return (" ".join(edited), f"L{node} {node} {ground} {value:.6g}p",
                (layout_net, net, tokens[0], ground, value, ground))
    return None


# ============================================================================
# Simulation
# ============================================================================
def ground_token(value_ph: float) -> str:
    return f"{value_ph:g}".replace(".", "p")


def parse_ground(text: str, flag: str = "--ground-ph") -> list[float]:
    """Inductances in pH from '30' or '10,20,30'."""
    values = []
    for word in text.split(","):
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{flag} {text!r}: {word!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{flag} {text!r}: every value must be above 0 pH")
        values.append(value)
    if len(set(values)) != len(values):
        raise BenchError(f"{flag} {text!r}: a value is repeated")
    return values


def write_deck(path: str, header: str, netlist: str, ground_ph: float, vssio_ph: float, option: str = "") -> None:
    with open(DECK) as fh:
        lines = fh.read().splitlines()
    added = [f".include {header}", f".include {netlist}", f".param l_ground={ground_ph:g}p",
             f".param l_vssio={vssio_ph:g}p"] + ([f".option {option}"] if option else [])
    with open(path, "w") as fh:
        fh.write("\n".join([lines[0]] + added + lines[1:]) + "\n")


def simulate(run_dir: str, header: str, netlist: str, ground_ph: float, vssio_ph: float) -> str:
    """Folder holding the S-parameter files of one ground and one VSSIO inductance."""
    folder = os.path.join(run_dir, f"ground_{ground_token(ground_ph)}ph", f"vssio_{ground_token(vssio_ph)}ph")
    os.makedirs(folder, exist_ok=True)
    outputs = [f"{kind}_{mode}.s2p" for mode in MODES for kind in SWEEPS]
    for name in outputs:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    # With the RFIN diodes the operating point fails now and then from every
    # start (ss_cold, ff_hot) with the sign-off's 1e11 ohm node shunts, so a
    # failed one is tried again with 1e10 ohm, which moves Q1's base by 0.5 mV.
    deck = os.path.join(folder, "environment.sp")
    log_path = os.path.join(folder, "environment.log")
    for option in OP_RETRIES:
        write_deck(deck, header, netlist, ground_ph, vssio_ph, option)
        with open(log_path, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=fh, stderr=subprocess.STDOUT).returncode
        with open(log_path) as fh:
            text = fh.read()
        errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
        if not (errors and OP_FAILED in text) or option == OP_RETRIES[-1]:
            break
        log(f"operating point failed at ground {ground_ph:g} pH, VSSIO {vssio_ph:g} pH; again with {OP_RETRIES[-1]}")
    if rc != 0 or errors:
        raise BenchError(f"{log_path}: ngspice exit {rc}" + (f", {errors[0]}" if errors else ""))
    missing = [name for name in outputs if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise BenchError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return folder


# ============================================================================
# Figures
# ============================================================================
def stability(sweeps: list[TwoPort]) -> tuple[float, float]:
    """Least mu or mu' over the sweeps, and the frequency where it lies."""
    f = np.concatenate([tp.f for tp in sweeps])
    s = np.concatenate([tp.s for tp in sweeps])
    low, high = SWEEP
    if f.min() > low * (1 + REL_TOL) or f.max() < high * (1 - REL_TOL):
        raise MeasurementError(f"sweeps span {f.min():.6g} to {f.max():.6g} Hz, short of {low:g} to {high:g} Hz")
    least = sparam.mu_min(s)
    each = np.minimum(sparam.mu(s), sparam.mu_prime(s))
    return least, float(f[int(np.argmin(each))])


def measure(folder: str) -> list[tuple[str, float]]:
    tp = {(mode, kind): read_s2p(os.path.join(folder, f"{kind}_{mode}.s2p"))
          for mode in MODES for kind in SWEEPS}

    out = []
    mu = {}
    s11 = {}
    for mode in MODES:
        mu[mode] = stability([tp[mode, kind] for kind in SWEEPS])
        s11[mode] = sparam.s11_max_db(tp[mode, "band"], *BAND)
    for mode in MODES:
        out.append(("mu_min", mu[mode][0]))
    for mode in MODES:
        out += [(f"mu_min_{mode}", mu[mode][0]), (f"mu_min_{mode}_ghz", mu[mode][1] / 1e9)]

    out.append(("s21_min_db", sparam.s21_min_db(tp["hg", "band"], *BAND)))
    for mode in MODES:
        out.append(("s11_max_db", s11[mode]))
    for mode in MODES:
        out.append((f"s11_max_{mode}_db", s11[mode]))

    high, mid, low = tp["hg", "spot"], tp["mg", "spot"], tp["lg", "spot"]
    out += [
        ("step_db", sparam.gain_step_db(high, low, F_STEP)),
        ("step_mid_db", sparam.gain_step_db(high, mid, F_STEP)),
        ("s21_hg_7g7_db", sparam.s21_db_at(high, F_STEP)),
        ("s21_mg_7g7_db", sparam.s21_db_at(mid, F_STEP)),
        ("s21_lg_7g7_db", sparam.s21_db_at(low, F_STEP)),
    ]
    return out


def figure_name(net: str) -> str:
    return "l_" + re.sub(r"[^a-z0-9_]", "_", net.lower()) + "_ph"


# ============================================================================
# Bench
# ============================================================================
def run(run_dir: str, header: str, netlist: str, wires: str, grounds: list[float],
        vssios: list[float]) -> list[str]:
    acground = read_acground(wires)
    with open(netlist) as fh:
        text, placed = ground_decaps(fh.read(), acground)
    edited = os.path.join(run_dir, "lna_core_environment.spice")
    with open(edited, "w") as fh:
        fh.write(text)

    inductors = {}
    for layout_net, net, instance, other, value, ground in placed:
        log(f"{instance} on {net} (layout {layout_net}): {value:g} pH to {other}")
        inductors[figure_name(layout_net + ("_" + ground if ground else ""))] = value

    # the figures of every VSSIO inductance go into one file for each ground
    lines = []
    for ground_ph in grounds:
        text = []
        for vssio_ph in vssios:
            log(f"ground {ground_ph:g} pH, VSSIO {vssio_ph:g} pH")
            folder = simulate(run_dir, header, edited, ground_ph, vssio_ph)
            figures = measure(folder) + sorted(inductors.items()) + [("l_ground_ph", ground_ph),
                                                                      ("l_vssio_ph", vssio_ph)]
            text += [f"{name} = {format_figure(value)}" for name, value in figures]
        with open(os.path.join(run_dir, f"ground_{ground_token(ground_ph)}ph", "figures.txt"), "w") as fh:
            fh.write("\n".join(text) + "\n")
        lines += text
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="S-parameters of the extracted core in its environment")
    parser.add_argument("--ground-ph", required=True, help="ground inductance in pH, or a comma list")
    parser.add_argument("--vssio-ph", required=True, help="VSSIO inductance in pH, or a comma list")
    parser.add_argument("--wires", default=WIRES, help="geometry file of the layout")
    args = parser.parse_args(argv)

    try:
        grounds = parse_ground(args.ground_ph)
        vssios = parse_ground(args.vssio_ph, "--vssio-ph")
        run_dir = os.environ["SIGNOFF_DIR"]
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ.get(name, "")):
                raise BenchError(f"{name} does not name a file")
        lines = run(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.wires, grounds,
                    vssios)
    except KeyError as exc:
        log(f"error: {exc} is not set")
        return 1
    except (BenchError, MeasurementError, OSError) as exc:
        log(f"error: {exc}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
