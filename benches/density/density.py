#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# density.py  wire and via current against the process rating
# ----------------------------------------------------------------------------
from __future__ import annotations

import csv
import json
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from lamband import rules                 # noqa: E402
from lamband.errors import MeasurementError  # noqa: E402

GEOMETRY = os.path.join(ROOT, "build", "gds", "lna_core.wires.json")
# GSEL and GMID of each gain mode
MODES    = {"hg": (True, False), "lg": (False, False), "mg": (True, True)}
INCLUDES = ["circuits/coils.spice", "circuits/input_network.spice", "circuits/lna.spice", "circuits/protection.spice",
            "benches/fixture.spice"]

# Extraction ties each floating net to ground through 1e15 ohm (Rfloat). Such
# a resistor carries under a picoampere and is left unprobed; any resistor
# below this is a real path and stops the bench.
LEAKER_OHM = 1e12

# Terminal currents of one device must sum to zero within this.
KCL_ABS_A = 1e-9
KCL_REL   = 1e-3

# The probed operating point must agree with the plain one at every node.
# Both stop at the header's reltol of 1e-4, so two converged solutions of
# the same ~1 V node may part by about 0.1 mV (0.13 mV seen at iref); 1 mV
# is ten times that and still moves a diode's current by under 4 %.
AGREE_V = 1e-3
# The sources' currents agree within 1 %. The HBTs' thermal nodes stop
# within the solver's tolerance at slightly different temperatures in the
# two runs (9 mK apart on a 3.7 K rise at ff_cold), which moves vref by
# 0.15 mV and the supply current by 0.24 %.
AGREE_REL = 1e-2

# A terminal above this carries a bias current; below it, leakage.
BIAS_A = 1e-6

# both grounds of the core are node 0 of this deck
GROUNDS = ("vss", "vssio")


class BenchError(Exception):
    """A simulation or a file of the bench that failed."""


def log(text: str) -> None:
    print(f"density: {text}", file=sys.stderr, flush=True)


# ============================================================================
# Probed netlist
# ============================================================================
def _logical_lines(text: str) -> list[str]:
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _value_ohm(token: str) -> float:
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = token.lower()
    for suffix in sorted(scale, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * scale[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"resistor value {token!r} not understood") from None


def probe_netlist(source: str, target: str) -> list[dict]:
    """Copy of the extracted netlist with a 0 V source in series with every device terminal."""
    with open(source) as handle:
        lines = _logical_lines(handle.read())

    out = []
    devices = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
            out.append(line)
            continue
        letter = tokens[0][0].lower()

        if letter == "c":
            out.append(line)
            continue

        if letter == "r":
            if len(tokens) < 4 or _value_ohm(tokens[3]) < LEAKER_OHM:
                raise BenchError(f"{source}:{number}: resistor other than a float tie: {line}")
            out.append(line)
            continue

        if letter != "x":
            raise BenchError(f"{source}:{number}: device line not understood: {line}")

        plain = [token for token in tokens[1:] if "=" not in token]
        if not plain:
            raise BenchError(f"{source}:{number}: instance without a model: {line}")
        kind, nodes = plain[-1], plain[:-1]
        if kind == "cap_cmim":
            out.append(line)
            continue
        if kind not in rules.DEVICE_TERMINALS:
            raise BenchError(f"{source}:{number}: device kind {kind!r} has no terminal list")
        terminals = rules.DEVICE_TERMINALS[kind]
        if len(nodes) != len(terminals) or tokens[1:1 + len(nodes)] != nodes:
            raise BenchError(f"{source}:{number}: {kind} needs {len(terminals)} nodes: {line}")

        name = tokens[0]
        params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        probes = []
        renamed = []
        for terminal, node in zip(terminals, nodes):
            probe_node = f"probe_{name}_{terminal}".lower()
            probe = f"vprobe_{name}_{terminal}".lower()
            renamed.append(probe_node)
            probes.append(f"{probe} {node} {probe_node} 0")
            devices.append({"device": name, "kind": kind, "terminal": terminal, "net": node, "probe": probe,
                            "size": rules.device_size(kind, params)})
        out.append(" ".join([name] + renamed + tokens[1 + len(nodes):]))
        out.extend(probes)

    if not devices:
        raise BenchError(f"{source} holds no device to probe")
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return devices


# ============================================================================
# Operating points
# ============================================================================
def write_deck(run_dir: str, mode: str, vdd: float, stage: str, options: str = "") -> str:
    """Deck of one operating point: stage "plain" runs the extracted netlist as
    it is, stage "probed" the probed copy, started from the plain one's nodes."""
    gsel, gmid = (vdd if level else 0.0 for level in MODES[mode])
    netlist = "lna_core.spice" if stage == "plain" else "probed.spice"
    start = [f".include {os.path.join(run_dir, f'nodeset_{mode}.spice')}"] if stage == "probed" else []
    lines = [
        f"* density_{mode}_{stage}  operating point"
        + (" with every device terminal probed" if stage == "probed" else " of the extracted core"),
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.path.join(run_dir, netlist)}",
        *[f".include {os.path.join(ROOT, path)}" for path in INCLUDES],
        *start,
        *([f".options {options}"] if options else []),
        "",
        f"vdd     vdd   0            {vdd:.6g}",
        "xiref   iref               bench_iref",
        f"ven     en_drive   0       {vdd:.6g}",
        "ren     en_drive   en      1k",
        f"vgsel   gsel_drive 0       {gsel:.6g}",
        "rgsel   gsel_drive gsel    1k",
        f"vgmid   gmid_drive 0       {gmid:.6g}",
        "rgmid   gmid_drive gmid    1k",
        "",
        "rport1  port1 0            50",
        "xin     port1 rfin  0      input_network",
        "xdut    rfin rfout vdd 0 0 iref en gsel gmid  lna",
        "rport2  rfout 0            50",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        f"write op_{mode}_{stage}.raw all",
        ".endc",
        ".end",
    ]
    path = os.path.join(run_dir, f"density_{mode}_{stage}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def node_voltage(values: dict[str, float], net: str) -> float:
    """Voltage of a net of the core, looked up through the levels above it.

    The core's ports carry the names of the nets of lna that they join, and
    lna's ports the names of the deck's nodes; both grounds are node 0.
    """
    for key in (f"v(xdut.xcore.{net})", f"v(xdut.{net})", f"v({net})"):
        if key in values:
            return values[key]
    if net in GROUNDS:
        return 0.0
    raise BenchError(f"net {net!r} of the core has no voltage in the operating point")


def write_nodeset(run_dir: str, mode: str, values: dict[str, float], devices: list[dict]) -> None:
    """Start of the probed operating point: every node at the plain one's value.

    The probes add a 0 V source in series with each of 486 terminals; from a
    cold start the solver's gmin stepping then meets a singular matrix at
    ss_hot, while from the plain solution it converges without stepping.
    """
    lines = [f".nodeset {key}={value:.9g}" for key, value in sorted(values.items())
             if key.startswith("v(") and key != "v(0)"]
    seen = set()
    for probe in devices:
        node = f"probe_{probe['device']}_{probe['terminal']}".lower()
        if node not in seen:
            seen.add(node)
            lines.append(f".nodeset v(xdut.xcore.{node})={node_voltage(values, probe['net']):.9g}")
    with open(os.path.join(run_dir, f"nodeset_{mode}.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(run_dir: str, mode: str, vdd: float, stage: str, options: str = "") -> dict[str, float]:
    deck = write_deck(run_dir, mode, vdd, stage, options)
    raw = os.path.join(run_dir, f"op_{mode}_{stage}.raw")
    if os.path.exists(raw):
        os.remove(raw)
    log_path = os.path.join(run_dir, f"density_{mode}_{stage}.log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, env=environment, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise BenchError(f"density_{mode}_{stage}: ngspice exit {code}")
    # The probed point may need gmin stepping (at ss_hot with the RFIN diodes,
    # even from the plain one's nodes); simulate() then holds it to the plain
    # point, which must converge by itself.
    if check_log(log_path, stepping=stage == "probed"):
        log(f"{mode}: the probed operating point was reached by gmin or source stepping")
    return read_raw(raw)


PROBED_RETRY = "itl1=1000 itl6=1000"

# the notes of ngspice when gmin or source stepping has reached the
# operating point
GMIN_DONE = "true gmin stepping completed"
SOURCE_DONE = "source stepping completed"


def check_log(path: str, stepping: bool = False) -> bool:
    """Fail unless the operating point converged by itself, or, with
    ``stepping``, by gmin or source stepping that ngspice notes as completed.

    A failed .op falls back to a transient operating point without an error,
    so the gmin and source stepping notes are read as well as the errors.
    Returns whether the point was reached by stepping.
    """
    with open(path, errors="replace") as handle:
        text = handle.read().lower()
    stepped = stepping and (GMIN_DONE in text or SOURCE_DONE in text)
    # dynamic gmin stepping that gave way to true gmin stepping, or true gmin
    # stepping that gave way to source stepping (ss_hot with the RF path
    # drawn), and the singular matrices met on the way, end in a converged
    # point that simulate() then holds to the plain one
    allowed = ("dynamic gmin stepping failed", "true gmin stepping failed", "singular matrix") if stepped else ()
    for mark in ("error", "transient op", "failed", "singular matrix", "timestep too small", "no convergence"):
        for line in text.splitlines():
            if mark in line and not any(note in line for note in allowed):
                raise BenchError(f"{os.path.basename(path)}: {line.strip()}")
    return stepped


def read_raw(path: str) -> dict[str, float]:
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    if header.get("plotname", "").lower() != "operating point":
        raise BenchError(f"{path}: plot is {header.get('plotname')!r}, not an operating point")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no variable or point count") from None
    if points != 1:
        raise BenchError(f"{path}: {points} points, not 1")

    names = [lines[index + 1 + k].split()[1].lower() for k in range(count)]
    start = index + 1 + count
    if lines[start].strip() != "Values:":
        raise BenchError(f"{path}: no values after the variables")
    values = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        try:
            values.append(float(fields[-1]))
        except (IndexError, ValueError):
            raise BenchError(f"{path}: value line not understood: {line!r}") from None
    if len(values) != count:
        raise BenchError(f"{path}: {len(values)} values for {count} variables")
    return dict(zip(names, values))


def simulate(run_dir: str, mode: str, vdd: float, devices: list[dict]) -> list[rules.Terminal]:
    plain = run_deck(run_dir, mode, vdd, "plain")
    write_nodeset(run_dir, mode, plain, devices)

    # With the mid-gain shunt, every stepping failed on the probed copy in mid
    # gain at ff_hot within ngspice's 100 iterations. The retry allows more,
    # which moves no solution, and the checks below still hold the probed
    # point to the plain one.
    try:
        values = run_deck(run_dir, mode, vdd, "probed")
    except BenchError as error:
        log(f"{mode}: {error}; probed operating point again with {PROBED_RETRY}")
        values = run_deck(run_dir, mode, vdd, "probed", PROBED_RETRY)

    # the probes must not move the circuit: the deck's sources carry the same
    # currents, and every net on which a terminal carries a bias current sits
    # at the same voltage (a net that only leakage holds, such as the store
    # node behind its off switches, settles anywhere within the tolerance)
    for key, value in plain.items():
        if key.startswith("i(") and not key.startswith("i(v.xdut"):
            if key not in values:
                raise BenchError(f"op_{mode}_probed.raw holds no {key}")
            if abs(values[key] - value) > KCL_ABS_A + AGREE_REL * abs(value):
                raise BenchError(f"{mode}: {key} is {values[key]:.6g} A probed and {value:.6g} A plain")
    biased = set()
    for probe in devices:
        key = f"i(v.xdut.xcore.{probe['probe']})"
        if abs(values.get(key, 0.0)) > BIAS_A:
            biased.add(probe["net"])
    for net in sorted(biased):
        probed, unprobed = node_voltage(values, net), node_voltage(plain, net)
        if abs(probed - unprobed) > AGREE_V:
            raise BenchError(f"{mode}: net {net} is {probed:.6g} V probed and {unprobed:.6g} V plain")

    terminals = []
    for probe in devices:
        key = f"i(v.xdut.xcore.{probe['probe']})"
        if key not in values:
            raise BenchError(f"op_{mode}_probed.raw holds no {key}")
        terminals.append(rules.Terminal(mode, probe["device"], probe["kind"], probe["terminal"],
                                        probe["net"], values[key], probe["size"]))

    # device terminals sum to zero
    by_device = {}
    for item in terminals:
        by_device.setdefault(item.device, []).append(item.current_a)
    for device, currents in by_device.items():
        residue = abs(sum(currents))
        if residue > KCL_ABS_A + KCL_REL * max(abs(value) for value in currents):
            raise BenchError(f"{mode}: terminal currents of {device} sum to {residue:.3g} A")
    return terminals


# ============================================================================
# Bench
# ============================================================================
def run(run_dir: str, corner: str, temp_c: float, vdd: float) -> list[tuple[str, float]]:
    netlist = os.path.join(run_dir, "lna_core.spice")
    shutil.copyfile(os.environ["SIGNOFF_NETLIST"], netlist)
    devices = probe_netlist(netlist, os.path.join(run_dir, "probed.spice"))
    log(f"{len({item['device'] for item in devices})} devices, {len(devices)} terminals probed")

    terminals = []
    for mode in MODES:
        log(f"operating point, {mode}")
        terminals += simulate(run_dir, mode, vdd, devices)
    currents_path = os.path.join(run_dir, "currents.csv")
    rules.write_currents(currents_path, terminals)

    geometry = rules.load_geometry(GEOMETRY)
    terminals = rules.load_currents(currents_path)
    loadings, worst = rules.density(geometry, terminals, temp_c)

    with open(os.path.join(run_dir, "loadings.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["mode", "item", "net", "layer", "size", "source", "current_a", "rating_a", "ratio"])
        for item in loadings:
            writer.writerow([item.mode, item.item, item.net, item.layer, item.size, item.source,
                             f"{item.current_a:.6e}", f"{item.rating_a:.6e}", f"{item.ratio:.6f}"])

    figures = []
    by_mode = {}
    for mode in MODES:
        in_mode = [item for item in loadings if item.mode == mode]
        by_mode[mode] = max(in_mode, key=lambda item: item.ratio)
        figures.append(("density_ratio", by_mode[mode].ratio))
    for mode in MODES:
        figures.append((f"density_ratio_{mode}", by_mode[mode].ratio))

    result = {
        "corner": corner,
        "temp_c": temp_c,
        "derating": rules.derating(temp_c),
        "ratio": worst.ratio,
        "item": worst.line(),
        "modes": {mode: {"ratio": item.ratio, "item": item.line()} for mode, item in by_mode.items()},
    }
    with open(os.path.join(run_dir, rules.DENSITY_RESULT), "w") as handle:
        json.dump(result, handle, indent=2)
    log(f"worst at {temp_c:g} C (rating x {rules.derating(temp_c):.4f}): {worst.line()}")
    return figures


def main() -> int:
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(os.environ.get(name, "")):
                raise BenchError(f"{name} does not name a file")
        result = os.path.join(run_dir, rules.DENSITY_RESULT)
        if os.path.exists(result):
            os.remove(result)
        figures = run(run_dir, corner, temp_c, vdd)
    except (KeyError, ValueError, BenchError, MeasurementError, OSError) as error:
        log(f"error: {error}")
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
