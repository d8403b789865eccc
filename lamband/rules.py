# ----------------------------------------------------------------------------
# rules.py  latch-up and wide-metal figures of a drawn cell
# ----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
import klayout.db as db

from .errors import MeasurementError

__all__ = ["RuleError", "Figure", "lu_b_distance", "wide_spacing", "figures", "report", "measure", "measure_file", "main"]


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


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lamband.rules")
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
