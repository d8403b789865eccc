# ----------------------------------------------------------------------------
# rules.py  latch-up, wide-metal and current-density figures of a drawn cell
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import glob
import json
import math
import os
import sys
import tomllib
from dataclasses import dataclass

import numpy as np
import klayout.db as db

from .errors import MeasurementError

__all__ = [
    "RuleError", "Figure", "lu_b_distance", "wide_spacing", "figures", "report", "measure", "measure_file",
    "partial_inductance_h", "derating", "wire_rating_a", "via_rating_a", "load_geometry", "load_currents",
    "write_currents", "map_net", "net_current_a", "density", "main",
]


class RuleError(MeasurementError):
    """A layout is missing, empty or cannot be measured."""


# ============================================================================
# Layers and rules
# ============================================================================
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_MAX_UM = 20.0
GRID_UM     = 0.1

# name, layer, (wider than, run above, space) for each rule of the layer
WIDE_RULES = [
    ("Metal1",    (8, 0),   [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("Metal2",    (10, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal3",    (30, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal4",    (50, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal5",    (67, 0),  [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

# Spaces are searched this far beyond each rule, so a figure well clear of
# the rule is still printed rather than left out.
SEARCH_UM = 5.0


@dataclass
class Figure:
    name: str
    value: float | None
    limit: float | None
    met: bool
    note: str

    def line(self) -> str:
        shown = "none" if self.value is None else f"{self.value:.3f}"
        verdict = "met" if self.met else "MISSED"
        return f"{self.name:<32} {shown:>9}  {verdict:<6}  {self.note}"


# ============================================================================
# Regions
# ============================================================================
def _region(layout: db.Layout, cell: db.Cell, layer) -> db.Region:
    index = layout.find_layer(layer[0], layer[1])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _check_cell(layout, cell) -> db.Cell:
    if layout is None or cell is None:
        raise RuleError("no layout or no cell given")
    if isinstance(cell, str):
        found = layout.cell(cell)
        if found is None:
            raise RuleError(f"cell {cell!r} is not in the layout")
        cell = found
    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name!r} holds no shapes")
    return cell


def _um(layout: db.Layout, value: float) -> int:
    return int(round(value / layout.dbu))


# ============================================================================
# LU.b, N+ outside a well to the nearest substrate tie
# ============================================================================
def _nplus_and_ties(layout, cell):
    activ = _region(layout, cell, ACTIV)
    nsd   = _region(layout, cell, NSD)
    block = _region(layout, cell, NSD_BLOCK) + _region(layout, cell, PSD)
    wells = _region(layout, cell, NWELL) + _region(layout, cell, PWELL_BLOCK)

    # N+ where nSD is drawn or where no implant is drawn at all
    nplus = (activ & nsd) + (activ - block)
    nplus.merge()
    pplus = activ - nplus

    nplus_out = nplus - wells
    ties = (pplus - wells).interacting(_region(layout, cell, CONT))
    return nplus_out, ties


def _points(region: db.Region, dbu: float, grid_um: float) -> np.ndarray:
    """Every vertex and every grid point inside the region, in um."""
    points = []
    step = max(1, int(round(grid_um / dbu)))
    for polygon in region.each():
        for point in polygon.each_point_hull():
            points.append((point.x, point.y))
        box = polygon.bbox()
        xs = np.arange(box.left, box.right + 1, step)
        ys = np.arange(box.bottom, box.top + 1, step)
        if polygon.is_box():
            gx, gy = np.meshgrid(xs, ys)
            points.extend(zip(gx.ravel().tolist(), gy.ravel().tolist()))
            continue
        for y in ys:
            for x in xs:
                if polygon.inside(db.Point(int(x), int(y))):
                    points.append((int(x), int(y)))
    return np.asarray(points, dtype=float) * dbu


def _edges(region: db.Region, dbu: float) -> np.ndarray:
    edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges().each()]
    return np.asarray(edges, dtype=float).reshape(-1, 4) * dbu


def _distance_to_edges(points: np.ndarray, edges: np.ndarray, chunk: int = 2048) -> np.ndarray:
    ax, ay, bx, by = edges.T
    dx, dy = bx - ax, by - ay
    length2 = np.maximum(dx * dx + dy * dy, 1e-30)
    out = np.empty(len(points))
    for start in range(0, len(points), chunk):
        px = points[start:start + chunk, 0:1]
        py = points[start:start + chunk, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        cx = ax + t * dx - px
        cy = ay + t * dy - py
        out[start:start + chunk] = np.sqrt(np.min(cx * cx + cy * cy, axis=1))
    return out


def lu_b_distance(layout: db.Layout, cell, grid_um: float = GRID_UM) -> Figure:
    """Largest distance from N+ outside a well to a contacted substrate tie.

    Every vertex and a grid of ``grid_um`` inside the N+ area are measured,
    so the true largest distance is at most grid_um / sqrt(2) above the one
    found. That bound is what is held to the rule.
    """
    cell = _check_cell(layout, cell)
    nplus, ties = _nplus_and_ties(layout, cell)
    if nplus.is_empty():
        return Figure("lu_b_distance_um", 0.0, LU_B_MAX_UM, True,
                      "LU.b, no N+ area outside a well")
    if ties.is_empty():
        return Figure("lu_b_distance_um", None, LU_B_MAX_UM, False,
                      "LU.b, N+ outside a well and no substrate tie")

    points = _points(nplus, layout.dbu, grid_um)
    distance = _distance_to_edges(points, _edges(ties, layout.dbu))

    worst = int(np.argmax(distance))
    bound = float(distance[worst]) + grid_um / math.sqrt(2)
    x, y = points[worst]
    return Figure("lu_b_distance_um", float(distance[worst]), LU_B_MAX_UM, bound <= LU_B_MAX_UM,
                  f"LU.b, {LU_B_MAX_UM:g} um or less, farthest N+ point at ({x:.2f}, {y:.2f}) um, "
                  f"grid {grid_um:g} um")


# ============================================================================
# Space beside wide lines
# ============================================================================
def _wide_part(layout, region: db.Region, width_um: float) -> db.Region:
    # an opening by half the width keeps only what is wider
    half = _um(layout, width_um / 2) + 1
    return region.sized(-half).sized(half) & region


def _least_space(layout, wide: db.Region, region: db.Region, run_um: float, search_um: float):
    # Unshielded, because the wide part lies on the layer itself and its own
    # edges would otherwise hide every neighbour.
    pairs = wide.separation_check(region, _um(layout, search_um), False, db.Metrics.Projection,
                                  None, _um(layout, run_um) + 1, None, False)
    least = None
    for pair in pairs.each():
        space = pair.distance() * layout.dbu
        if space <= 0:
            continue
        least = space if least is None else min(least, space)
    return least


def wide_spacing(layout: db.Layout, cell) -> list[Figure]:
    """Least space beside every wide line, one figure for each layer and rule."""
    cell = _check_cell(layout, cell)
    figures = []
    for name, layer, rules in WIDE_RULES:
        region = _region(layout, cell, layer)
        for width, run, space in rules:
            key = f"wide_space_{name.lower()}_{str(width).replace('.', 'p')}_um"
            wide = _wide_part(layout, region, width)
            if wide.is_empty():
                figures.append(Figure(key, None, space, True,
                                      f"{name}, no line wider than {width:g} um"))
                continue
            least = _least_space(layout, wide, region, run, space + SEARCH_UM)
            if least is None:
                figures.append(Figure(key, None, space, True,
                                      f"{name}, wider than {width:g} um, nothing within "
                                      f"{space + SEARCH_UM:g} um over a run above {run:g} um"))
                continue
            figures.append(Figure(key, least, space, least >= space - 1e-6,
                                  f"{name}, wider than {width:g} um over a run above {run:g} um, "
                                  f"rule {space:g} um or more"))
    return figures


# ============================================================================
# Whole cell
# ============================================================================
def figures(layout: db.Layout, cell) -> list[Figure]:
    return [lu_b_distance(layout, cell)] + wide_spacing(layout, cell)


def report(measured: list[Figure]) -> list[str]:
    lines = [f"{'figure':<32} {'um':>9}  {'rule':<6}  about"]
    lines += [figure.line() for figure in measured]
    missed = sum(not figure.met for figure in measured)
    lines.append(f"kit rules measured: {len(measured) - missed} met, {missed} missed")
    return lines


def measure(layout: db.Layout, cell) -> list[str]:
    """Lines of the two measured rules, a figure each, for printing."""
    return report(figures(layout, cell))


def measure_file(path: str, cell_name: str) -> tuple[list[str], bool]:
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # klayout raises RuntimeError with the reason
        raise RuleError(f"cannot read {path}: {error}") from error
    measured = figures(layout, _check_cell(layout, cell_name))
    return report(measured), all(figure.met for figure in measured)


# ============================================================================
# Inductance of a straight bar
# ============================================================================
# Metal thickness, SG13G2 Process Specification, Layer Thickness Values
THICKNESS_UM = {
    "Metal1":    0.42,
    "Metal2":    0.49,
    "Metal3":    0.49,
    "Metal4":    0.49,
    "Metal5":    0.49,
    "TopMetal1": 2.0,
    "TopMetal2": 3.0,
}


def partial_inductance_h(length_um: float, width_um: float, thickness_um: float) -> float:
    """Partial self-inductance of a straight bar, in henry."""
    for name, value in (("length", length_um), ("width", width_um), ("thickness", thickness_um)):
        if not _is_number(value) or value <= 0:
            raise RuleError(f"bar {name} must be a positive number, not {value!r}")
    length = length_um * 1e-6
    section = (width_um + thickness_um) * 1e-6
    return 2e-7 * length * (math.log(2 * length / section) + 0.5 + 0.2235 * section / length)


# ============================================================================
# Current ratings
# ============================================================================
# SG13G2 Process Specification, Maximum Current Densities, 11 years at 105 C.
# layer: mA per um of width, (at or below this width, fixed mA), least width
WIRE_RATINGS = {
    "Metal1":    (1.0,  (0.36, 0.36), None),
    "Metal2":    (2.0,  (0.30, 0.60), 0.20),
    "Metal3":    (2.0,  (0.30, 0.60), 0.20),
    "Metal4":    (2.0,  (0.30, 0.60), 0.20),
    "Metal5":    (2.0,  (0.30, 0.60), 0.20),
    "TopMetal1": (15.0, None,         None),
    "TopMetal2": (16.0, None,         None),
}

# mA a cut
VIA_RATINGS = {
    "Cont":    0.3,
    "Via1":    0.4,
    "Via2":    0.4,
    "Via3":    0.4,
    "Via4":    0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}

RATED_TEMP_C   = 105.0
ACTIVATION_EV  = 0.9
CURRENT_POWER  = 2
BOLTZMANN_EV_K = 8.617333262e-5
KELVIN         = 273.15

DEVICE_TERMINALS = {
    "npn13g2":      ("c", "b", "e", "s"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd":         ("a", "b", "body"),
}

CURRENT_COLUMNS = ("mode", "device", "kind", "terminal", "net", "current_a", "size")


def device_size(kind: str, params: dict) -> str:
    """Size of a resistor as the layout names it ("w=24 l=1", in um), else ""."""
    if kind != "rppd":
        return ""
    try:
        return "w={:g} l={:g}".format(*(round(_length_um(params[key]), 4) for key in ("w", "l")))
    except KeyError as error:
        raise RuleError(f"rppd without {error.args[0]}") from None


def _length_um(text) -> float:
    if _is_number(text):
        return float(text)
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    value = str(text).strip().lower()
    try:
        if value and value[-1] in scale:
            return float(value[:-1]) * scale[value[-1]]
        return float(value) * 1e6
    except ValueError:
        raise RuleError(f"length {text!r} not understood") from None


def derating(temp_c: float) -> float:
    """Share of the 105 C rating that gives the same life at temp_c (Black's law)."""
    if not _is_number(temp_c) or temp_c <= -KELVIN:
        raise RuleError(f"temperature must be a number above absolute zero, not {temp_c!r}")
    exponent = ACTIVATION_EV / (CURRENT_POWER * BOLTZMANN_EV_K)
    factor = math.exp(exponent * (1 / (temp_c + KELVIN) - 1 / (RATED_TEMP_C + KELVIN)))
    return min(1.0, factor)


def wire_rating_a(layer: str, width_um: float, temp_c: float) -> float:
    if layer not in WIRE_RATINGS:
        raise RuleError(f"no current rating for wire layer {layer!r}")
    if not _is_number(width_um) or width_um <= 0:
        raise RuleError(f"{layer} width must be a positive number, not {width_um!r}")
    per_um, narrow, least = WIRE_RATINGS[layer]
    if least is not None and width_um < least - 1e-9:
        raise RuleError(f"{layer} {width_um:g} um is below the least rated width of {least:g} um")
    if narrow is not None and width_um <= narrow[0] + 1e-9:
        rating_ma = narrow[1]
    else:
        rating_ma = per_um * width_um
    return rating_ma * 1e-3 * derating(temp_c)


def via_rating_a(layer: str, count: int, temp_c: float) -> float:
    if layer not in VIA_RATINGS:
        raise RuleError(f"no current rating for via layer {layer!r}")
    if not _is_count(count):
        raise RuleError(f"{layer} count must be a whole number of at least 1, not {count!r}")
    return VIA_RATINGS[layer] * count * 1e-3 * derating(temp_c)


# ============================================================================
# Geometry and currents files
# ============================================================================
def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _is_count(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def _field(entry: dict, key: str, where: str):
    if not isinstance(entry, dict):
        raise RuleError(f"{where} is not an object")
    if key not in entry:
        raise RuleError(f"{where} has no {key!r}")
    return entry[key]


def _positive(entry: dict, key: str, where: str) -> float:
    value = _field(entry, key, where)
    if not _is_number(value) or value <= 0:
        raise RuleError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def _name(entry: dict, key: str, where: str) -> str:
    value = _field(entry, key, where)
    if not isinstance(value, str) or not value.strip():
        raise RuleError(f"{where}: {key} must be a name, not {value!r}")
    return value


def _carries(entry: dict, where: str):
    carries = _field(entry, "carries", where)
    if carries == "net":
        return "net"
    if not isinstance(carries, dict):
        raise RuleError(f"{where}: carries must be \"net\" or a device terminal, not {carries!r}")
    kind = _name(carries, "device", f"{where} carries")
    if kind not in DEVICE_TERMINALS:
        raise RuleError(f"{where}: unknown device kind {kind!r}")
    terminal = _name(carries, "terminal", f"{where} carries")
    if terminal not in DEVICE_TERMINALS[kind]:
        raise RuleError(f"{where}: {kind} has no terminal {terminal!r}")
    paths = carries.get("paths", 1)
    if not _is_count(paths):
        raise RuleError(f"{where}: paths must be a whole number of at least 1, not {paths!r}")
    size = carries.get("size", "")
    if not isinstance(size, str):
        raise RuleError(f"{where}: size must be a text such as \"w=24 l=1\", not {size!r}")
    return {"device": kind, "terminal": terminal, "paths": paths, "size": size}


def _items(data: dict, key: str, path: str) -> list:
    items = _field(data, key, path)
    if not isinstance(items, list):
        raise RuleError(f"{path}: {key} is not a list")
    return items


def load_geometry(path: str) -> dict:
    """Wires, via groups and AC-ground bars of a drawn cell, checked."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise RuleError(f"geometry file not found: {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"geometry file {path} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise RuleError(f"{path} does not hold an object")

    cell = _name(data, "cell", path)

    wires = []
    for index, entry in enumerate(_items(data, "wires", path)):
        where = f"{path}: wires[{index}]"
        layer = _name(entry, "layer", where)
        if layer not in WIRE_RATINGS:
            raise RuleError(f"{where}: unknown wire layer {layer!r}")
        wires.append({
            "net":       _name(entry, "net", where),
            "layer":     layer,
            "width_um":  _positive(entry, "width_um", where),
            "length_um": _positive(entry, "length_um", where),
            "carries":   _carries(entry, where),
        })

    vias = []
    for index, entry in enumerate(_items(data, "vias", path)):
        where = f"{path}: vias[{index}]"
        layer = _name(entry, "layer", where)
        if layer not in VIA_RATINGS:
            raise RuleError(f"{where}: unknown via layer {layer!r}")
        count = _field(entry, "count", where)
        if not _is_count(count):
            raise RuleError(f"{where}: count must be a whole number of at least 1, not {count!r}")
        vias.append({
            "net":     _name(entry, "net", where),
            "layer":   layer,
            "count":   count,
            "carries": _carries(entry, where),
        })

    acground = []
    for index, entry in enumerate(data.get("acground", [])):
        where = f"{path}: acground[{index}]"
        layer = _name(entry, "layer", where)
        if layer not in THICKNESS_UM:
            raise RuleError(f"{where}: unknown wire layer {layer!r}")
        acground.append({
            "name":          _name(entry, "name", where),
            "net":           _name(entry, "net", where),
            "layer":         layer,
            "length_um":     _positive(entry, "length_um", where),
            "width_um":      _positive(entry, "width_um", where),
            "thickness_um":  _positive(entry, "thickness_um", where),
            "inductance_ph": _positive(entry, "inductance_ph", where),
        })

    if not wires and not vias:
        raise RuleError(f"{path} lists no wire and no via")
    return {"cell": cell, "wires": wires, "vias": vias, "acground": acground}


@dataclass(frozen=True)
class Terminal:
    mode: str
    device: str
    kind: str
    terminal: str
    net: str
    current_a: float
    size: str = ""


def write_currents(path: str, terminals: list[Terminal]) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CURRENT_COLUMNS)
        for item in terminals:
            writer.writerow([item.mode, item.device, item.kind, item.terminal, item.net,
                             f"{item.current_a:.9e}", item.size])


def load_currents(path: str) -> list[Terminal]:
    """Terminal currents of every device, in A into the terminal, checked."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise RuleError(f"currents file not found: {path}") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise RuleError(f"currents file {path} cannot be read: {error}") from None
    if not rows or tuple(rows[0]) != CURRENT_COLUMNS:
        raise RuleError(f"{path}: first line must be {','.join(CURRENT_COLUMNS)}")

    terminals = []
    seen = set()
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path}:{number}"
        if len(row) != len(CURRENT_COLUMNS):
            raise RuleError(f"{where}: {len(row)} fields, not {len(CURRENT_COLUMNS)}")
        mode, device, kind, terminal, net, text, size = (field.strip() for field in row)
        if not (mode and device and net):
            raise RuleError(f"{where}: empty mode, device or net")
        if kind not in DEVICE_TERMINALS:
            raise RuleError(f"{where}: unknown device kind {kind!r}")
        if terminal not in DEVICE_TERMINALS[kind]:
            raise RuleError(f"{where}: {kind} has no terminal {terminal!r}")
        try:
            current = float(text)
        except ValueError:
            raise RuleError(f"{where}: current {text!r} is not a number") from None
        if not math.isfinite(current):
            raise RuleError(f"{where}: current {text!r} is not finite")
        key = (mode, device, terminal)
        if key in seen:
            raise RuleError(f"{where}: {device} {terminal} is listed twice in mode {mode}")
        seen.add(key)
        terminals.append(Terminal(mode, device, kind, terminal, net, current, size))
    if not terminals:
        raise RuleError(f"{path} lists no terminal current")
    return terminals


# ============================================================================
# Current against rating
# ============================================================================
@dataclass(frozen=True)
class Loading:
    mode: str
    item: str
    net: str
    layer: str
    size: str
    source: str
    current_a: float
    rating_a: float

    @property
    def ratio(self) -> float:
        return self.current_a / self.rating_a

    def line(self) -> str:
        return (f"{self.mode} {self.item}, net {self.net}, {self.layer} {self.size}, {self.source}: "
                f"{self.current_a * 1e3:.4g} mA against {self.rating_a * 1e3:.4g} mA, "
                f"ratio {self.ratio:.4g}")


def map_net(name: str, nets) -> str:
    """Extracted net of a layout net name: exactly that name, or the one ending in _name."""
    nets = set(nets)
    if name in nets:
        return name
    found = sorted(net for net in nets if net.endswith("_" + name))
    if len(found) != 1:
        what = "no extracted net" if not found else f"several extracted nets ({', '.join(found)})"
        raise RuleError(f"layout net {name!r} maps to {what}")
    return found[0]


def net_current_a(terminals: list[Terminal]) -> float:
    """Whole current of a net from the device terminals on it.

    Half the sum of every terminal's magnitude is what flows through the net
    between its devices; the magnitude of the sum is what leaves by the pin.
    """
    currents = [item.current_a for item in terminals]
    return 0.5 * (sum(abs(value) for value in currents) + abs(sum(currents)))


def _carried(carries, net: str, terminals: list[Terminal], where: str) -> tuple[float, str]:
    on_net = [item for item in terminals if item.net == net]
    if carries == "net":
        return net_current_a(on_net), "whole net"

    kind, terminal, paths = carries["device"], carries["terminal"], carries["paths"]
    # the two ends of a resistor carry one current, and the extraction may
    # name either end a
    ends = ("a", "b") if kind == "rppd" and terminal in ("a", "b") else (terminal,)
    matches = [item for item in on_net if item.kind == kind and item.terminal in ends]
    # a size, where the layout gives one, picks that device among those of its kind
    size = carries.get("size", "")
    if size:
        matches = [item for item in matches if item.size == size]
    if not matches:
        sized = f" of size {size}" if size else ""
        raise RuleError(f"{where}: no {kind}{sized} has its {terminal} terminal on {net}")
    worst = max(matches, key=lambda item: abs(item.current_a))
    source = f"{kind} {worst.device} {terminal}"
    if paths > 1:
        source += f", one of {paths} paths"
    return abs(worst.current_a) / paths, source


def density(geometry: dict, terminals: list[Terminal], temp_c: float) -> tuple[list[Loading], Loading]:
    """Every wire and via group against its rating at temp_c, in each mode, and the worst."""
    modes = sorted({item.mode for item in terminals})
    if not modes:
        raise RuleError("no terminal currents given")

    loadings = []
    for mode in modes:
        in_mode = [item for item in terminals if item.mode == mode]
        nets = {item.net for item in in_mode}
        for group, entries in (("wire", geometry["wires"]), ("via", geometry["vias"])):
            for index, entry in enumerate(entries):
                where = f"{group} {index} ({entry['net']}, {entry['layer']})"
                net = map_net(entry["net"], nets)
                current, source = _carried(entry["carries"], net, in_mode, where)
                if group == "wire":
                    rating = wire_rating_a(entry["layer"], entry["width_um"], temp_c)
                    size = f"{entry['width_um']:g} um wide"
                else:
                    rating = via_rating_a(entry["layer"], entry["count"], temp_c)
                    size = f"{entry['count']} cuts"
                loadings.append(Loading(mode, f"{group} {index}", net, entry["layer"], size, source,
                                        current, rating))

    if not loadings:
        raise RuleError("the geometry lists no wire and no via")
    return loadings, max(loadings, key=lambda loading: loading.ratio)


# ============================================================================
# Corners of a sign-off run
# ============================================================================
DENSITY_LIMIT  = 1.0
DENSITY_RESULT = "density.json"


def corner_names(limits_path: str) -> list[str]:
    try:
        with open(limits_path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"cannot read the corners of {limits_path}: {error}") from None
    names = [corner.get("name") for corner in data.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise RuleError(f"{limits_path} names no corners")
    return names


def _corner_result(run_dir: str, corner: str) -> dict:
    path = os.path.join(run_dir, "spec", "density", corner, DENSITY_RESULT)
    try:
        with open(path) as handle:
            result = json.load(handle)
    except FileNotFoundError:
        raise RuleError(f"no {DENSITY_RESULT} in {os.path.dirname(path)}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"{path} cannot be read: {error}") from None
    if not isinstance(result, dict) or result.get("corner") != corner:
        raise RuleError(f"{path} is not the result of corner {corner}")
    if not _is_number(result.get("ratio")) or not _is_number(result.get("temp_c")):
        raise RuleError(f"{path} holds no ratio or temperature")
    if not isinstance(result.get("item"), str):
        raise RuleError(f"{path} names no item")
    return result


def density_report(run_dir: str, corners: list[str]) -> tuple[list[str], bool]:
    """Greatest ratio at each corner from the bench's result files."""
    lines = [f"{'corner':<10} {'temp C':>7} {'ratio':>8}  {'rule':<6}  item"]
    missed = 0
    for corner in corners:
        try:
            result = _corner_result(run_dir, corner)
        except RuleError as error:
            lines.append(f"{corner:<10} {'':>7} {'none':>8}  {'MISSED':<6}  {error}")
            missed += 1
            continue
        met = result["ratio"] <= DENSITY_LIMIT
        missed += not met
        lines.append(f"{corner:<10} {result['temp_c']:>7g} {result['ratio']:>8.4f}  "
                     f"{'met' if met else 'MISSED':<6}  {result['item']}")
    lines.append(f"current density, {DENSITY_LIMIT:g} or less: {len(corners) - missed} corners met, {missed} missed")
    return lines, missed == 0


def density_main(argv) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lamband.rules density")
    parser.add_argument("run_dir", help="--out folder of signoff sim ... density")
    parser.add_argument("--limits", default="signoff/lna.limits.toml", help="file that names the corners")
    args = parser.parse_args(argv)
    try:
        lines, met = density_report(args.run_dir, corner_names(args.limits))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if met else 1


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["density"]:
        return density_main(argv[1:])

    parser = argparse.ArgumentParser(prog="python3 -m lamband.rules",
                                     epilog="python3 -m lamband.rules density RUN_DIR reads the current-density runs")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        lines, met = measure_file(args.gds, args.cell)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
