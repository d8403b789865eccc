# ----------------------------------------------------------------------------
# lna_core.py  layout of the drawn LNA core
# ----------------------------------------------------------------------------
import itertools
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [ROOT, os.path.join(KLAYOUT, "python"),
                os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

from lamband import rules  # noqa: E402

GDS = os.path.join(ROOT, "build", "gds", "lna_core.gds")
WIRES_JSON = os.path.join(ROOT, "build", "gds", "lna_core.wires.json")
PNG = os.path.join(ROOT, "doc", "lna_core.png")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")

# ============================================================================
# Layers and rules
# ============================================================================
LAYER = {name: layout.layer(number, 0) for name, number in [
    ("activ", 1), ("poly", 5), ("cont", 6), ("m1", 8), ("via1", 19), ("m2", 10),
    ("via2", 29), ("m3", 30), ("via3", 49), ("m4", 50), ("via4", 66), ("m5", 67),
    ("topvia1", 125), ("tm1", 126), ("nwell", 31)]}
LAYER_NAME = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
              "tm1": "TopMetal1", "via1": "Via1", "via2": "Via2", "via3": "Via3", "via4": "Via4",
              "topvia1": "TopVia1"}
LABEL = layout.layer(30, 25)

METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["via1", "via2", "via3", "via4"]
CUT      = 0.19
PAD      = 0.40
STUB     = 0.30
TRACK    = 0.30
SPACE    = 0.60
GUTTER   = 30.0
GRID     = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


# ============================================================================
# Wires, via groups and AC-ground connections, for the current-density and
# inductance figures
# ============================================================================
WIRES = []
VIA_GROUPS = {}
ACGROUND = []
instances = itertools.count()


def terminal(device, name, paths=1, size=""):
    """The current of one device terminal; a size picks the device among those of its kind on the net."""
    entry = {"device": device, "terminal": name, "paths": paths}
    if size:
        entry["size"] = size
    return entry


def whole(carries):
    """The same terminal, all of its paths together."""
    return dict(carries, paths=1) if isinstance(carries, dict) else carries


def wire(net, layer, width, length, carries):
    if carries is not None and length > 0:
        WIRES.append({"net": net, "layer": LAYER_NAME[layer], "width_um": round(width, 3),
                      "length_um": round(length, 3), "carries": carries})


def via_group(key, net, layer, count, carries):
    """Vias that share one current, summed under ``key``."""
    if carries is None:
        return
    group = VIA_GROUPS.setdefault((key, net, layer), {"net": net, "layer": LAYER_NAME[layer],
                                                      "count": 0, "carries": carries})
    group["count"] += count


def cuts(layer, x0, y0, x1, y1, margin=0.1):
    """Fill a box with a grid of vias, and return their count."""
    pitch = CUT + 0.22
    nx = max(1, int((x1 - x0 - 2 * margin + 0.22) / pitch))
    ny = max(1, int((y1 - y0 - 2 * margin + 0.22) / pitch))
    # an array of more than 3 by 3 needs 0.29 um between rows
    rows = pitch
    if nx > 3 and ny > 3:
        rows = CUT + 0.30
        ny = max(1, int((y1 - y0 - 2 * margin + 0.30) / rows))
    cx0 = snap((x0 + x1) / 2 - (nx - 1) * pitch / 2)
    cy0 = snap((y0 + y1) / 2 - (ny - 1) * rows / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = cx0 + i * pitch, cy0 + j * rows
            box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    return nx * ny


def stack(x, y, low, high, width=PAD, height=PAD, group=None, net=None, carries=None):
    """Vias from metal `low` up to metal `high` at one point, with pads."""
    half = max(width, PAD) / 2
    tall = max(height, PAD) / 2
    for level in range(low, high):
        box(METALS[level - 1], x - half, y - tall, x + half, y + tall)
        box(METALS[level], x - half, y - tall, x + half, y + tall)
        count = cuts(VIAS[level - 1], x - half, y - tall, x + half, y + tall, margin=0.1)
        if group is not None:
            via_group(group, net, VIAS[level - 1], count, carries)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) if not isinstance(value, int) else value
                                                 for key, value in params.items()})
    if cell is None:
        raise SystemExit(f"lna_core.py: PCell {name} did not load")
    return cell


def shapes_of(cell, layer):
    found = set()
    for shape in cell.shapes(LAYER[layer]).each():
        if not shape.is_text():
            found.add((round(shape.dbox.left, 3), round(shape.dbox.bottom, 3),
                       round(shape.dbox.right, 3), round(shape.dbox.top, 3)))
    return sorted(found)


# ============================================================================
# Pins and channels
# ============================================================================
# A pin is brought to a horizontal Metal3 track of its net in the channel
# above or below its band: on Metal2 from the band below, on Metal4 from the
# band above. Nets that reach several channels get a Metal4 trunk in the
# gutter on the left.
pins = []


def pin(net, channel, x, y, width=STUB, from_below=True, carries=None, group=None):
    pins.append((net, channel, x, y, width, from_below, carries, group))


class Placed:
    def __init__(self, x, y, mirror=False):
        self.trans = pya.DCplxTrans(1, 0, mirror, x, y)

    def at(self, x, y):
        point = self.trans * pya.DPoint(x, y)
        return point.x, point.y

    def rect(self, layer, x0, y0, x1, y1):
        ax, ay = self.at(x0, y0)
        bx, by = self.at(x1, y1)
        box(layer, ax, ay, bx, by)


def place(cell, x, y, mirror=False):
    spot = Placed(x, y, mirror)
    top.insert(pya.DCellInstArray(cell.cell_index(), spot.trans))
    return spot


# ============================================================================
# Devices
# ============================================================================
def hbt(nx, x, y, coll, base, emit, below, above, coll_stubs, emit_straps):
    """npn13G2, collector up to `above`, base and emitter down to `below`."""
    cell = pcell("npn13G2", Nx=nx)
    spot = place(cell, x, y)
    length = (nx - 1) * 1.85
    bar_top = 1.25 if nx == 1 else 1.46
    device = next(instances)
    collector = terminal("npn13g2", "c", len(coll_stubs))
    emitter = terminal("npn13g2", "e", len(emit_straps))
    # collector bar tapped only under its stubs, away from the emitter strip
    for cx, width in coll_stubs:
        spot.rect("m2", cx - width / 2, 1.02, cx + width / 2, bar_top)
        ax, ay = spot.at(cx - width / 2, 1.02)
        bx, by = spot.at(cx + width / 2, bar_top)
        via_group(device, coll, "via1", cuts("via1", ax, ay, bx, by, margin=0.0), terminal("npn13g2", "c"))
        px, py = spot.at(cx, bar_top)
        pin(coll, above, px, py, width, True, collector, (device, "c"))

    # base bar, one tap beyond its left end
    spot.rect("m1", -1.9, -1.26, -0.975, -1.02)
    spot.rect("m1", -1.9, -1.34, -1.3, -0.94)
    px, py = spot.at(-1.6, -1.14)
    stack(px, py, 1, 4, group=device, net=base, carries=terminal("npn13g2", "b"))
    pin(base, below, px, py, STUB, False, terminal("npn13g2", "b"), (device, "b"))

    # emitter strip up to Metal4 straps
    spot.rect("m3", -0.5 if nx == 1 else 0.0, -0.45, 0.5 if nx == 1 else length, 0.45)
    ax, ay = spot.at(-0.5 if nx == 1 else 0.0, -0.45)
    bx, by = spot.at(0.5 if nx == 1 else length, 0.45)
    via_group(device, emit, "via2", cuts("via2", ax, ay, bx, by), terminal("npn13g2", "e"))
    wire(emit, "m3", 0.9, abs(bx - ax), emitter)
    for cx, width in emit_straps:
        ax, ay = spot.at(cx - width / 2, -0.45)
        bx, by = spot.at(cx + width / 2, 0.45)
        via_group(device, emit, "via3", cuts("via3", ax, ay, bx, by), terminal("npn13g2", "e"))
        box("m4", ax, ay, bx, by)
        px, py = spot.at(cx, 0.0)
        pin(emit, below, px, py, width, False, emitter, (device, "e"))
    return spot


def mos(kind, x, y, w, l, ng, drain, gate, source, drain_to, gate_to, source_to, mirror=False):
    """MOS with a poly gate bar, source strips tied on Metal1, drain strips on Metal2."""
    cell = pcell(kind, w=w, l=l, ng=str(ng))
    spot = place(cell, x, y, mirror)
    device = next(instances)
    model = "sg13_lv_" + kind
    strips = shapes_of(cell, "m1")
    fingers = shapes_of(cell, "poly")
    low = min(s[1] for s in strips)
    high = max(s[3] for s in strips)
    fy0 = min(f[1] for f in fingers)

    # gate bar and contact
    gx0 = fingers[0][0] - 0.75
    spot.rect("poly", gx0, fy0 - 0.33, fingers[-1][2], fy0 + 0.01)
    spot.rect("poly", gx0, fy0 - 0.6, gx0 + 0.44, fy0 + 0.01)
    gx, gy = gx0 + 0.22, fy0 - 0.38
    spot.rect("cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    spot.rect("m1", gx - 0.2, gy - 0.2, gx + 0.2, gy + 0.2)
    px, py = spot.at(gx, gy)
    stack(px, py, 1, 2)
    if gate_to is not None:
        pin_to(gate, gate_to, px, py)

    # source strips up to a Metal1 bus
    sources = strips[0::2]
    for s in sources:
        spot.rect("m1", s[0], high, s[2], high + 0.45)
    spot.rect("m1", sources[0][0] - 0.1, high + 0.45, sources[-1][2], high + 0.75)
    sx, sy = (sources[0][0] + sources[0][2]) / 2, high + 0.6
    px, py = spot.at(sx, sy)
    if source_to is not None:
        stack(px, py, 1, 2, group=device, net=source, carries=terminal(model, "s"))
        pin_to(source, source_to, px, py, terminal(model, "s"), (device, "s"))

    # drain strips down to a Metal2 bus
    drains = strips[1::2]
    dy = (low - 0.35 + high) / 2
    for s in drains:
        cx = (s[0] + s[2]) / 2
        spot.rect("m1", s[0], low - 0.35, s[2], high)
        spot.rect("m1", cx - 0.105, dy - 0.145, cx + 0.105, dy + 0.145)
        ax, ay = spot.at(cx - CUT / 2, dy - CUT / 2)
        bx, by = spot.at(cx + CUT / 2, dy + CUT / 2)
        box("via1", ax, ay, bx, by)
        via_group(device, drain, "via1", 1, terminal(model, "d"))
    dx = (drains[-1][0] + drains[-1][2]) / 2
    spot.rect("m2", (drains[0][0] + drains[0][2]) / 2 - 0.2, dy - 0.18, dx + 0.2, dy + 0.18)
    px, py = spot.at(dx, dy)
    if drain_to is not None:
        pin_to(drain, drain_to, px, py, terminal(model, "d"), (device, "d"))
    return cell.dbbox().width()


def pin_to(net, target, x, y, carries=None, group=None):
    """target is (channel, True when the channel lies above the device)."""
    channel, upward = target
    if upward:
        pin(net, channel, x, y, STUB, True, carries, group)
    else:
        stack(x, y, 2, 4, group=group, net=net, carries=carries)
        pin(net, channel, x, y, STUB, False, carries, group)


def resistor(x, y, w, l, bottom_net, top_net, below, above, pin_bottom=True, pin_top=True, stub=STUB):
    cell = pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")
    spot = place(cell, x, y)
    device = next(instances)
    carries = terminal("rppd", "a", size=f"w={round(w, 4):g} l={round(l, 4):g}")
    heads = shapes_of(cell, "m1")
    (b0, b1, b2, b3), (t0, t1, t2, t3) = heads[0], heads[-1]
    ends = {"bottom": ((b0 + b2) / 2, (b1 + b3) / 2), "top": ((t0 + t2) / 2, (t1 + t3) / 2)}
    pad = min(w, 2.0) if stub == STUB else w - 4.0
    if pin_bottom:
        px, py = spot.at(*ends["bottom"])
        stack(px, py, 1, 4, width=pad, group=(device, "bottom"), net=bottom_net, carries=carries)
        pin(bottom_net, below, px, py, stub, False, carries, (device, "bottom"))
    if pin_top:
        px, py = spot.at(*ends["top"])
        stack(px, py, 1, 2, width=pad, group=(device, "top"), net=top_net, carries=carries)
        pin(top_net, above, px, py, stub, True, carries, (device, "top"))
    return {end: spot.at(*point) for end, point in ends.items()}


def partial_inductance_ph(layer, length, width):
    return rules.partial_inductance_h(length, width, rules.THICKNESS_UM[LAYER_NAME[layer]]) * 1e12


def ac_ground(name, net, pieces, returns=None, device=None):
    """One decap's connection, as (layer, length, width) bars in series.

    A connection with `returns` is that of one `device` between `net` and
    the ground it names, rather than of every decap on `net`.
    """
    length = sum(piece[1] for piece in pieces)
    henry = sum(partial_inductance_ph(layer, run, width) for layer, run, width in pieces if run > 0)
    widest = max(pieces, key=lambda piece: piece[1])
    ACGROUND.append({"name": name, "net": net, "layer": LAYER_NAME[widest[0]], "length_um": round(length, 2),
                     "width_um": widest[2], "thickness_um": rules.THICKNESS_UM[LAYER_NAME[widest[0]]],
                     "inductance_ph": round(henry, 2)})
    if returns:
        ACGROUND[-1].update({"return": returns, "device": device})


def cmim(x, y, w, l, plate_dx, bottom_dx, up=False):
    """cap_cmim with both plates tapped down to Metal4 pads beyond one edge.

    Returns the pads of the top plate and of the bottom plate.
    """
    place(pcell("cmim", w=f"{w}u", l=f"{l}u"), x, y)
    sign, edge = (1, y + l) if up else (-1, y)
    xt, xb = x + plate_dx, x + bottom_dx
    box("tm1", xt - 1.0, edge - sign * 2.0, xt + 1.0, edge + sign * 4.4)
    box("topvia1", xt - 0.21, edge + sign * 3.48, xt + 0.21, edge + sign * 3.9)
    box("m5", xt - 0.5, edge + sign * 3.3, xt + 0.5, edge + sign * 5.2)
    box("m5", xb - 0.5, edge + sign * 0.6, xb + 0.5, edge + sign * 5.2)
    pads = []
    for cx in (xt, xb):
        py = edge + sign * 4.8
        box("via4", cx - CUT / 2, py - CUT / 2, cx + CUT / 2, py + CUT / 2)
        box("m4", cx - PAD / 2, py - 0.2, cx + PAD / 2, py + 0.2)
        pads.append((cx, py))
    return pads


def mim(x, y, side, plate, bottom, below):
    """cap_cmim, both plates tapped on its lower edge down to Metal4."""
    cell = pcell("cmim", w=f"{side}u", l=f"{side}u")
    place(cell, x, y)
    xt, xb = x + 1.5, x + side - 0.5
    box("tm1", xt - 1.0, y - 4.4, xt + 1.0, y + 2.0)
    box("topvia1", xt - 0.21, y - 3.9, xt + 0.21, y - 3.48)
    box("m5", xt - 0.5, y - 5.2, xt + 0.5, y - 3.3)
    box("m5", xb - 0.5, y - 5.2, xb + 0.5, y - 0.6)
    for cx, net in [(xt, plate), (xb, bottom)]:
        box("via4", cx - CUT / 2, y - 4.8 - CUT / 2, cx + CUT / 2, y - 4.8 + CUT / 2)
        box("m4", cx - PAD / 2, y - 5.0, cx + PAD / 2, y - 4.6)
        pin(net, below, cx, y - 4.8, STUB, False)


# ============================================================================
# Channels, bottom to top: (net, track width, tie strip under the track)
# ============================================================================
# A track with no net is a spacer that keeps RF and bias nets apart.
CHANNELS = [
    [("vss", 1.0, "ptap1"), ("qemit", TRACK, None), ("qbase", TRACK, None), ("", 0.6, None),
     ("base", TRACK, None), ("", 0.6, None), ("emit", 7.0, None)],
    [("vss", 1.0, "ptap1"), ("vref", TRACK, None), ("cb", 0.6, None), ("q3b", 0.6, None),
     ("q3m", TRACK, None), ("", 0.6, None), ("casc", 7.0, None)],
    [("vss", 1.0, "ptap1"), ("vq3", 6.0, None), ("coll", 7.0, None), ("vdd", 6.0, None), ("comp", TRACK, None),
     ("bypass", TRACK, None), ("bypassq", TRACK, None), ("", 0.6, None), ("vref", TRACK, None),
     ("", 0.6, None), ("store", TRACK, None), ("q3b", TRACK, None), ("branch", TRACK, None),
     ("ramp", TRACK, None), ("lowgate", TRACK, None), ("q3m", TRACK, None), ("nand1", TRACK, None),
     ("midgate", TRACK, None)],
    [("vss", 1.0, "ptap1"), ("vdd", 6.0, None), ("qbase", TRACK, None), ("", 0.6, None), ("vref", TRACK, None),
     ("", 0.6, None), ("base", TRACK, None), ("", 0.6, None), ("iref", TRACK, None), ("en", TRACK, None),
     ("enb", TRACK, None), ("enp", TRACK, None), ("gsel", TRACK, None), ("gselb", TRACK, None),
     ("gselp", TRACK, None), ("lowgate", TRACK, None), ("q3b", TRACK, None), ("cb", TRACK, None),
     ("fill", TRACK, None), ("branch", TRACK, None), ("ramp", TRACK, None),
     ("stage1", TRACK, None), ("stage2", TRACK, None), ("fast", TRACK, None), ("fastb", TRACK, None),
     ("bypass", TRACK, None), ("bypassq", TRACK, None), ("gmid", TRACK, None), ("gmidb", TRACK, None),
     ("nand1", TRACK, None), ("midb", TRACK, None), ("midp", TRACK, None), ("midgate", TRACK, None),
     ("q3m", TRACK, None), ("fillm", TRACK, None)],
    [("vdd", 6.0, "ntap1"), ("vss", 1.0, None), ("vref", TRACK, None), ("", 0.6, None),
     ("store", TRACK, None), ("q3b", TRACK, None), ("cb", TRACK, None), ("bypass", TRACK, None),
     ("bypassq", TRACK, None), ("branch", TRACK, None)],
]

BAND_HEIGHT = [10.0, 71.0, 38.0, 9.0, 0.0]
track_y = []
channel_span = []
y = 0.0
for tracks in CHANNELS:
    start = y
    y += SPACE
    rows = {}
    for net, width, tie in tracks:
        if net:
            rows[net] = y + width / 2
        y += width + SPACE
    track_y.append(rows)
    channel_span.append((start, y))
    y += BAND_HEIGHT[len(channel_span) - 1]

# RF channel, channel 5, under the input band below channel 0
RF_BAND = 43.0
RF_TRACKS = [("vss", 1.0, "ptap1"), ("vdd", 6.0, None), ("gsel", TRACK, None), ("lgate", TRACK, None),
             ("midb", TRACK, None), ("", 0.6, None), ("collfb", 0.6, None), ("", 0.6, None),
             ("vssio", 2.0, None)]
CHANNELS.append(RF_TRACKS)
y = -RF_BAND - sum(width + SPACE for net, width, tie in RF_TRACKS) - SPACE
rows = {}
start = y
y += SPACE
for net, width, tie in RF_TRACKS:
    if net:
        rows[net] = y + width / 2
    y += width + SPACE
track_y.append(rows)
channel_span.append((start, y))

# ============================================================================
# Bands
# ============================================================================
X0 = GUTTER + 4.0
PITCH = 23.4 + 1.2

# band 1: Q1 with Qref among its instances, and Qref's emitter resistor
base_y = channel_span[0][1] + 4.5
# Five straps and five stubs of each Nx = 10 device hold Q2's 3 mA under the
# via and Metal2 ratings at 125 C. The gap between the first two is left for
# the return of the base decap units in band 2.
emit_straps = [(0.75 + 3.79 * i, 1.5) for i in range(5)]
casc_stubs = [(-0.125 + 4.225 * i, 1.6) for i in range(5)]
x = X0 + 3.4
for device in ["q1a", "q1b", "qref", "q1c"]:
    if device == "qref":
        # a stub and a strap two cuts wide: one cut carries the reference's
        # 0.19 mA at 0.95 of its 125 C rating
        hbt(1, x, base_y, "vref", "qbase", "qemit", 0, 1, [(0.0, 0.8)], [(0.0, 1.0)])
        x += 8.0
    else:
        hbt(10, x, base_y, "casc", "base", "emit", 0, 1, casc_stubs, emit_straps)
        x += PITCH
resistor(x + 2.0, base_y - 1.0, 20, 1.75, "qemit", "vss", 0, 1)
row1_end = x + 24.0

# band 2: Q2, Q3 and Q3's mid group interleaved about the centre, each with
# its own base decap unit above it, and each Q3 with its own collector decap
# above that
row2_y = channel_span[1][1] + 4.5
order = ["q3", "q3", "q3", "mid", "q2", "q3", "q2", "mid", "q3", "q3", "q3"]
BASE = {"q2": "cb", "q3": "q3b", "mid": "q3m"}
RETURN_DX = 2.65
LINK_DX = 10.4
x = X0 + 3.4
units = {"cb": 0, "q3b": 0, "q3m": 0, "vq3": 0}
for device in order:
    coll = "coll" if device == "q2" else "vq3"
    base = BASE[device]
    hbt(10, x, row2_y, coll, base, "casc", 1, 2, casc_stubs, emit_straps)
    units[base] += 1
    name = f"{base}.{units[base]}"

    # damping rppd, its lower head on the vss strip below it
    if device == "q2":
        heads = resistor(x - 1.0, row2_y + 6.0, 20, 0.5, "", "", 1, 2, pin_bottom=False, pin_top=False)
    else:
        heads = resistor(x + 1.5, row2_y + 6.0, 12, 0.5, "", "", 1, 2, pin_bottom=False, pin_top=False)
    low_y, high_y = heads["bottom"][1], heads["top"][1]
    stack(x + RETURN_DX, low_y, 1, 3)
    box("m3", x + RETURN_DX - 0.2, row2_y + 4.6, x + RETURN_DX + 0.2, low_y)
    stack(x + LINK_DX, high_y, 1, 4)

    # base decap unit, its top plate straight above the base tap
    mim_y = row2_y + 13.0
    plate, bottom = cmim(x - 3.1, mim_y, 22, 30 if device == "q2" else 15, 1.5, LINK_DX + 3.1)
    box("m4", x - 2.1, row2_y - 1.14, x - 1.1, plate[1] + 0.2)
    box("m4", x + LINK_DX - 0.2, high_y - 0.2, x + LINK_DX + 0.2, bottom[1] + 0.2)
    ac_ground(name, base, [("m4", plate[1] - (row2_y - 1.14), 1.0), ("tm1", 6.4, 2.0), ("m5", 4.6, 1.0),
                           ("m4", bottom[1] - high_y, 0.4), ("m3", low_y - (row2_y + 4.6), 0.4)])

    # collector decap of Q3, tapped up into the channel above
    if device != "q2":
        plate, bottom = cmim(x - 3.1, row2_y + 30.0, 22, 30, 1.5, 21.5, up=True)
        for (px, py), net in [(plate, "vq3"), (bottom, "vss")]:
            stack(px, py, 2, 4)
            pin(net, 2, px, py, STUB, True)
        run = track_y[2]["vq3"] - plate[1]
        units["vq3"] += 1
        ac_ground(f"vq3.{units['vq3']}", "vq3", [("tm1", 6.4, 2.0), ("m2", run, STUB), ("m5", 4.6, 1.0),
                                                 ("m2", track_y[2]["vss"] - bottom[1], STUB)])
    x += PITCH
row2_end = x

# vss strip between the devices and the damping resistors, a track of its own
strip_y = row2_y + 4.6
box("m3", GUTTER - 1.0, strip_y - 1.0, row2_end - 2.0, strip_y)

# band 3: resistor array, the one-shot resistor, small resistors, NMOS row
res_y = channel_span[2][1] + 3.0
UNIT = 1.5
x = X0 + 2.0
array = [("vss", "vss", 33)] + [("vref", "base", 33)]
chain = ["vref"] + [f"comp{i:02d}" for i in range(1, 30)] + ["comp"]
for index in range(30):
    first, second = chain[index], chain[index + 1]
    array.append((first, second, 33) if index % 2 == 0 else (second, first, 33))
array += [("comp", "beta1", 29.665), ("beta2", "beta1", 29.665), ("beta2", "qbase", 29.665), ("vss", "vss", 33)]
EXTERNAL = ("vref", "base", "comp", "qbase", "vss")
ends = []
for bottom_net, top_net, length in array:
    dummy = bottom_net == top_net
    heads = resistor(x, res_y, 0.5, length, bottom_net, top_net, 2, 3,
                     pin_bottom=bottom_net in EXTERNAL, pin_top=top_net in EXTERNAL and not dummy)
    if dummy:
        box("m1", x + 0.02, heads["bottom"][1], x + 0.48, heads["top"][1])
    ends.append((bottom_net, top_net, heads))
    x += UNIT
for left, right in zip(ends, ends[1:]):
    for side, which in (("bottom", 0), ("top", 1)):
        if left[which] == right[which] and left[which] not in ("vss",):
            lx, ly = left[2][side]
            rx, ry = right[2][side]
            box("m1", lx - 0.2, min(ly, ry) - 0.15, rx + 0.2, max(ly, ry) + 0.15)

# one-shot resistor, 192 um as six series units
x += 3.0
ros_nets = ["enp", "ros1", "ros2", "ros3", "ros4", "ros5", "ramp"]
ros_ends = []
for index in range(6):
    a, b = ros_nets[index], ros_nets[index + 1]
    bottom_net, top_net = (b, a) if index % 2 == 0 else (a, b)
    heads = resistor(x, res_y, 0.5, 32, bottom_net, top_net, 2, 3, pin_bottom=False,
                     pin_top=top_net in ("enp", "ramp"))
    ros_ends.append((bottom_net, top_net, heads))
    x += UNIT
for left, right in zip(ros_ends, ros_ends[1:]):
    for side, which in (("bottom", 0), ("top", 1)):
        if left[which] == right[which]:
            lx, ly = left[2][side]
            rx, ry = right[2][side]
            box("m1", lx - 0.2, ly - 0.15, rx + 0.2, ry + 0.15)

x += 3.0
mim(x, res_y + 5.2, 4, "vref", "comp", 2)
x += 8.0
resistor(x, res_y + 20.0, 1, 1.6, "vdd", "cb", 2, 3)
x += 4.0
resistor(x, res_y + 20.0, 0.5, 4.6, "q3b", "fill", 2, 3)
x += 4.0
resistor(x, res_y + 20.0, 0.5, 4.6, "q3m", "fillm", 2, 3)
x += 4.0

# Q3's collector feed, 14 ohm; its 4.9 mA of low gain needs wide heads and stubs
resistor(x, res_y + 20.0, 24, 1.0, "vq3", "vdd", 2, 3, stub=6.0)
x += 27.0

# NMOS row, mirrored so that gates and drains face the channel above
NMOS = [
    ("nrb1", 9, 0.13, 4, "bypass", "enp", "vref"),
    ("nrb2", 9, 0.13, 4, "base", "fast", "bypass"),
    ("nrc1", 0.3, 0.13, 1, "bypassq", "enp", "vref"),
    ("nrc2", 0.3, 0.13, 1, "qbase", "fast", "bypassq"),
    ("npull", 0.5, 0.13, 1, "base", "enb", "vss"),
    ("nen1", 1, 0.13, 1, "enb", "en", "vss"),
    ("nen2", 1, 0.13, 1, "enp", "enb", "vss"),
    ("niref", 2, 0.13, 1, "iref", "enp", "vref"),
    ("ngsel1", 0.5, 0.13, 1, "gselb", "gsel", "vss"),
    ("ngsel2", 1, 0.13, 1, "gselp", "gselb", "vss"),
    ("nlow", 0.15, 3, 1, "lowgate", "gselb", "vss"),
    ("nhigh", 1, 0.13, 1, "q3b", "gselp", "vss"),
    ("ndec1", 4, 0.13, 1, "vref", "enp", "branch"),
    ("ndec2", 4, 0.13, 1, "branch", "fast", "store"),
    ("narm", 1, 0.13, 1, "ramp", "enb", "vss"),
    ("nstage1", 0.3, 0.13, 1, "stage1", "ramp", "vss"),
    ("nstage2", 0.3, 0.13, 1, "stage2", "stage1", "vss"),
    ("nfast", 0.5, 0.13, 1, "fast", "stage2", "vss"),
    ("nfastb", 0.5, 0.13, 1, "fastb", "fast", "vss"),
    ("ngmid", 0.5, 0.13, 1, "gmidb", "gmid", "vss"),
    ("nnand1", 1, 0.13, 1, "midb", "gsel", "nand1"),
    ("nnand2", 1, 0.13, 1, "nand1", "gmidb", "vss"),
    ("nmid2", 1, 0.13, 1, "midp", "midb", "vss"),
    ("nmlow", 0.15, 3, 1, "midgate", "midb", "vss"),
    ("nmhigh", 1, 0.13, 1, "q3m", "midp", "vss"),
]
PMOS = [
    ("prb1", 18, 0.13, 4, "bypass", "enb", "vref"),
    ("prb2", 18, 0.13, 4, "base", "fastb", "bypass"),
    ("prc1", 0.6, 0.13, 1, "bypassq", "enb", "vref"),
    ("prc2", 0.6, 0.13, 1, "qbase", "fastb", "bypassq"),
    ("pen1", 2, 0.13, 1, "enb", "en", "vdd"),
    ("pen2", 2, 0.13, 1, "enp", "enb", "vdd"),
    ("piref", 10, 0.2, 2, "iref", "enb", "vref"),
    ("pgsel1", 1, 0.13, 1, "gselb", "gsel", "vdd"),
    ("pgsel2", 0.15, 1, 1, "gselp", "gselb", "vdd"),
    ("plow", 1, 0.13, 1, "lowgate", "gselb", "vdd"),
    ("pcb", 30, 0.2, 6, "q3b", "lowgate", "cb"),
    ("pfill", 0.5, 0.13, 1, "fill", "gselp", "vdd"),
    ("pdec1", 24, 0.13, 5, "vref", "enb", "branch"),
    ("pdec2", 24, 0.13, 5, "branch", "fastb", "store"),
    ("pstage1", 0.6, 0.13, 1, "stage1", "ramp", "vdd"),
    ("pstage2", 0.6, 0.13, 1, "stage2", "stage1", "vdd"),
    ("pfast", 1, 0.13, 1, "fast", "stage2", "vdd"),
    ("pfastb", 1, 0.13, 1, "fastb", "fast", "vdd"),
    ("pgmid", 1, 0.13, 1, "gmidb", "gmid", "vdd"),
    ("pnand1", 1, 0.13, 1, "midb", "gsel", "vdd"),
    ("pnand2", 1, 0.13, 1, "midb", "gmidb", "vdd"),
    ("pmid2", 0.15, 1, 1, "midp", "midb", "vdd"),
    ("pmlow", 1, 0.13, 1, "midgate", "midb", "vdd"),
    ("pcbm", 10, 0.2, 2, "q3m", "midgate", "cb"),
    ("pfillm", 0.5, 0.13, 1, "fillm", "midp", "vdd"),
]
nmos_top = channel_span[3][0] - 2.0
mos_x0 = x
for name, w, l, ng, drain, gate, source in NMOS:
    width = mos("nmos", x + 1.0, nmos_top, f"{w}u", f"{l}u", ng, drain, gate, source,
                (3, True), (3, True), (2, False), mirror=True)
    x += width + 2.2
band3_end = x

# band 4: PMOS row in one well
pmos_y = channel_span[3][1] + 2.0
x = mos_x0
for name, w, l, ng, drain, gate, source in PMOS:
    width = mos("pmos", x + 1.0, pmos_y, f"{w}u", f"{l}u", ng, drain, gate, source,
                (3, False), (3, False), (4, True))
    x += width + 2.2
pmos_end = x
well_top = track_y[4]["vdd"] + 0.5 + 1.2
box("nwell", mos_x0 - 0.5, pmos_y - 1.6, pmos_end + 0.5, well_top)

# MIMs of the delays and the one-shot, beside the MOS rows. The one-shot's
# taps straddle the coll plate of the output block below it.
x = max(band3_end, pmos_end) + 4.0
for side, plate, bottom in [(20, "lowgate", "vss"), (20, "midgate", "vss"), (36.5, "ramp", "vss")]:
    mim(x, res_y + 3.5, side, plate, bottom, 2)
    x += side + 4.0

# band 5: Cdec and the local supply decoupling, plates tapped down into the
# last channel
mim_y = channel_span[4][1] + 7.0
x = X0
for side, plate, bottom in [(70, "store", "vss"), (70, "store", "vss")]:
    mim(x, mim_y, side, plate, bottom, 4)
    x += side + 6.0

supply_run = mim_y - 4.8 - track_y[4]["vdd"]
ground_run = mim_y - 4.8 - track_y[4]["vss"]
plate, bottom = cmim(x, mim_y, 75, 75, 1.5, 74.5)
pin("vdd", 4, *plate, 2.0, False)
pin("vss", 4, *bottom, 2.0, False)
ac_ground("vdd.1", "vdd", [("tm1", 6.4, 2.0), ("m4", supply_run, 2.0), ("m5", 4.6, 1.0), ("m4", ground_run, 2.0)])
x += 81.0

# the damped half returns through its rppd, drawn under its lower edge
plate, bottom = cmim(x, mim_y, 75, 75, 1.5, 74.5)
pin("vdd", 4, *plate, 2.0, False)
heads = resistor(x + 54.0, mim_y - 4.0, 20, 0.5, "", "", 4, 4, pin_bottom=False, pin_top=False)
stack(x + 73.5, heads["top"][1], 1, 4)
box("m4", x + 73.3, bottom[1] - 0.2, x + 74.7, heads["top"][1] + 0.2)
stack(x + 56.0, heads["bottom"][1], 1, 4)
pin("vss", 4, x + 56.0, heads["bottom"][1], 2.0, False)
ac_ground("vdd.2", "vdd", [("tm1", 6.4, 2.0), ("m4", supply_run, 2.0), ("m5", 4.6, 1.0), ("m4", 3.0, 0.4),
                           ("m4", heads["bottom"][1] - track_y[4]["vss"], 2.0)])

# substrate ring of the HBT rows, columns between the channel strips
for column_x, low, high in [(X0 - 2.0, 0, 1), (X0 - 2.0, 1, 2), (row1_end, 0, 1), (row2_end - 2.5, 1, 2)]:
    y0 = track_y[low]["vss"] + 0.89
    y1 = track_y[high]["vss"] - 0.89
    place(pcell("ptap1", w="0.78u", l=f"{y1 - y0:.2f}u"), column_x, y0)
    box("m1", column_x + 0.23, y0 - 0.6, column_x + 0.55, y1 + 0.6)

# ============================================================================
# RF path
# ============================================================================
# Nothing here carries bias current: Cin, Cfb and C1 block DC, RFIN and the
# tap sit at 0 V through Rdc and Rsh, and the switch and its inverter carry
# leakage only. The current-density entries that the helpers write for these
# wires read leakage, except the coll and vdd tracks, which carry whole nets.
PIN_TEXT = {"m3": layout.layer(30, 25), "tm1": layout.layer(126, 25)}


def label(net, layer, x, y):
    top.shapes(PIN_TEXT[layer]).insert(pya.DText(net, x, y))


def top_via(x, y):
    """Metal1 up to TopMetal1 at one point."""
    stack(x, y, 1, 5, width=1.0, height=1.0)
    box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("tm1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)


# ----------------------------------------------------------------------------
# Input band, between channel 5 and channel 0
# ----------------------------------------------------------------------------
# The inverter and the switch sit next to the channel 0 ptap strip, which
# holds their N+ within LU.b.
mos("nmos", 36.0, -6.0, "1u", "0.13u", 1, "lgate", "gsel", "vss", (5, False), (5, False), (0, True))
mos("pmos", 39.0, -7.0, "2u", "0.13u", 1, "lgate", "gsel", "vdd", (5, False), (5, False), None)
box("m1", 38.97, -4.55, 42.33, -4.25)
place(pcell("ntap1", w="1u", l="1.5u"), 41.4, -6.3)
box("m1", 41.47, -5.0, 42.33, -4.25)
box("nwell", 38.3, -7.8, 43.0, -4.2)
stack(41.9, -5.5, 1, 4)
pin("vdd", 5, 41.9, -5.5, STUB, False)

# low-gain switch, its source brought out beside it to VSSIO
mos("nmos", 45.0, -15.0, "10u", "0.13u", 1, "lgmid", "lgate", "vssio", None, (5, False), None)
box("m1", 44.97, -4.55, 47.4, -4.25)
stack(47.1, -4.4, 1, 4)
pin("vssio", 5, 47.1, -4.4, 0.6, False)
switch_return = -4.4 - track_y[5]["vssio"]

# Rlg sits against the switch's drain. lgmid reaches RFIN through 280 ohm
# only, so every fF of its wiring to a ground is a lossy shunt at the input:
# routed through channel 5, its 10 fF cost 0.16 dB of NF at ss_hot.
drain_y = -15.0 + 4.825
heads = resistor(47.9, drain_y - 1.08, 1, 0.8, "", "", 5, 0, pin_bottom=False, pin_top=False)
stack(heads["top"][0], drain_y, 1, 2, width=1.0)
box("m2", 45.46, drain_y - 0.18, heads["top"][0], drain_y + 0.18)
rlg_rfin = heads["bottom"]
RFIN_Y = -21.0

# Mid-gain shunt: R2 beside Rlg, from lgmid up to mgmid, and its switch
# mirrored right of it, drain level with R2's upper head. The switch's
# source drops onto the VSSIO plate under RFIN. Its gate climbs on Metal3
# over the low-gain switch and falls on Metal4 left of it to channel 5,
# because the way down on the right passes RFIN.
heads = resistor(50.0, drain_y + 0.28, 2, 0.6, "", "", 5, 0, pin_bottom=False, pin_top=False)
stack(heads["bottom"][0], drain_y, 1, 2, width=1.0)
box("m2", rlg_rfin[0], drain_y - 0.18, heads["bottom"][0], drain_y + 0.18)
mgmid_y = heads["top"][1]
stack(heads["top"][0], mgmid_y, 1, 2, width=1.0)
SHUNT_W = 6.0
SHUNT_X, SHUNT_Y = 53.2, mgmid_y + (SHUNT_W - 0.35) / 2
mos("nmos", SHUNT_X, SHUNT_Y, f"{SHUNT_W:g}u", "0.13u", 1, "mgmid", "midb", "vssio", None, None, None, mirror=True)
box("m2", heads["top"][0], mgmid_y - 0.18, SHUNT_X + 0.86, mgmid_y + 0.18)
source_x, source_y = SHUNT_X + 0.15, SHUNT_Y - SHUNT_W - 0.6
stack(source_x, source_y, 1, 4)
box("m4", source_x - 0.3, RFIN_Y + 3.5, source_x + 0.3, source_y + 0.2)
shunt_drop = source_y - (RFIN_Y + 3.5)
gate_x, gate_y = SHUNT_X - 0.19, SHUNT_Y + 0.56
MIDB_X, MIDB_Y = 43.3, -3.3
stack(gate_x, gate_y, 2, 3)
box("m3", gate_x - 0.15, gate_y, gate_x + 0.15, MIDB_Y + 0.15)
box("m3", MIDB_X - 0.2, MIDB_Y - 0.15, gate_x + 0.15, MIDB_Y + 0.15)
stack(MIDB_X, MIDB_Y, 3, 4)
pin("midb", 5, MIDB_X, MIDB_Y, STUB, False)

# RFIN: Cin's top plate and a TopMetal1 stub to the heads of Rlg and Rdc,
# over a Metal4 plate on VSSIO. Cin's bottom plate, with the larger
# capacitance to the substrate, is the base.
heads = resistor(50.5, RFIN_Y - 19.48, 1, 19.2, "vssio", "", 5, 0, pin_top=False)
rdc_return = heads["bottom"][1] - track_y[5]["vssio"]
for x, y in [(51.0, RFIN_Y), rlg_rfin]:
    top_via(x, y)
box("tm1", 47.4, RFIN_Y - 2.5, 56.5, RFIN_Y + 2.5)
box("tm1", 47.4, RFIN_Y, 49.4, rlg_rfin[1] + 1.0)
box("m4", 52.3, RFIN_Y - 3.5, 55.0, RFIN_Y + 3.5)
box("m4", 46.8, RFIN_Y - 3.5, 50.2, RFIN_Y + 3.5)
box("m4", 46.8, RFIN_Y, 49.4, rlg_rfin[1] - 0.8)
pin("vssio", 5, 53.6, RFIN_Y - 3.5, 1.0, False)
plate_return = RFIN_Y - 3.5 - track_y[5]["vssio"]
label("rfin", "tm1", 53.0, RFIN_Y)

CIN_X, CIN_Y, CIN = 56.0, -39.5, 31.0
place(pcell("cmim", w=f"{CIN}u", l=f"{CIN}u"), CIN_X, CIN_Y)
for x in (CIN_X + 28.0,):
    edge = CIN_Y + CIN
    box("m5", x - 0.5, edge + 0.6, x + 0.5, edge + 5.2)
    box("via4", x - CUT / 2, edge + 4.8 - CUT / 2, x + CUT / 2, edge + 4.8 + CUT / 2)
    stack(x, edge + 4.8, 2, 4)
    pin("base", 0, x, edge + 4.8, STUB, True)

# feedback, Cfb next to the base track and Rfb beside it; coll arrives on
# channel 5 from the output block
plate, bottom = cmim(91.0, -22.0, 6.8, 6.8, 1.5, 5.8, up=True)
stack(*plate, 2, 4)
pin("base", 0, *plate, STUB, True)
heads = resistor(99.0, bottom[1] - 4.68, 1, 4.4, "collfb", "", 5, 0, pin_top=False)
stack(heads["top"][0], bottom[1], 1, 4)
box("m4", bottom[0] - 0.2, bottom[1] - 0.2, heads["top"][0] + 0.2, bottom[1] + 0.2)
label("base", "m3", 60.0, track_y[0]["base"])

# ----------------------------------------------------------------------------
# Output block, right of band 2 between channel 1 and channel 2
# ----------------------------------------------------------------------------
# C1's bottom plate meets the coll track through a plate of Metal4 as wide
# as the capacitor, so the tank, C1 and Q2 share one wide node. The
# feedback leaves from its left end down to channel 5.
OUT_X = row2_end + 5.4
coll_y = track_y[2]["coll"]
vss_y = track_y[2]["vss"]
C1_SIDE = 17
c1_y = vss_y - 4.3 - C1_SIDE
place(pcell("cmim", w=f"{C1_SIDE}u", l=f"{C1_SIDE}u"), OUT_X, c1_y)
box("m5", OUT_X, c1_y + C1_SIDE, OUT_X + C1_SIDE, c1_y + C1_SIDE + 2.6)
cuts("via4", OUT_X, c1_y + C1_SIDE + 1.0, OUT_X + C1_SIDE, c1_y + C1_SIDE + 2.6)
box("m4", OUT_X - 3.7, c1_y + C1_SIDE + 0.8, OUT_X + C1_SIDE, coll_y)
pin("coll", 2, OUT_X + (C1_SIDE - 3.7) / 2, coll_y + 3.5, C1_SIDE + 3.7, False)
pin("collfb", 5, OUT_X - 3.4, c1_y + C1_SIDE + 1.0, 0.6, False)

# C2 beside C1, top plates joined on TopMetal1 as the tap, bottom plate
# up to the vss track of channel 2
C2_SIDE = 9.5
c2_x = OUT_X + C1_SIDE + 2.6
c2_y = c1_y + C1_SIDE - C2_SIDE
place(pcell("cmim", w=f"{C2_SIDE}u", l=f"{C2_SIDE}u"), c2_x, c2_y)
box("tm1", OUT_X + C1_SIDE - 1.0, c2_y, c2_x + 1.0, c2_y + C2_SIDE)
c2_return_x = c2_x + C2_SIDE - 1.0
box("m5", c2_return_x - 0.5, c2_y + C2_SIDE + 0.6, c2_return_x + 0.5, c2_y + C2_SIDE + 2.9)
box("via4", c2_return_x - CUT / 2, c2_y + C2_SIDE + 2.5 - CUT / 2, c2_return_x + CUT / 2,
    c2_y + C2_SIDE + 2.5 + CUT / 2)
stack(c2_return_x, c2_y + C2_SIDE + 2.5, 2, 4)
pin("vss", 2, c2_return_x, c2_y + C2_SIDE + 2.5, 1.0, True)
c2_return = vss_y - (c2_y + C2_SIDE)
label("tap", "tm1", c2_x + 2.0, c2_y + 2.0)

# Rsh right of C2, its vss head under the track; Rser below C2, its tap
# head up to the tap plate and its RFOUT head across to Rsh
rsh_x = c2_x + C2_SIDE + 2.0
heads = resistor(rsh_x, c2_y + C2_SIDE + 2.5 - 3.88, 2, 3.6, "", "vss", 2, 2, pin_bottom=False)
rsh_return = vss_y - heads["top"][1]
rsh_low = heads["bottom"]
rser_y = c2_y - 4.0
heads = resistor(c2_x, rser_y, 20, 0.5, "", "", 2, 2, pin_bottom=False, pin_top=False)
for x in (c2_x + 2.0, c2_x + 5.0, c2_x + 8.0):
    top_via(x, heads["top"][1])
box("tm1", c2_x, heads["top"][1] - 1.0, c2_x + C2_SIDE, c2_y + 1.0)
rfout_x = rsh_low[0] + 3.0
stack(rfout_x, heads["bottom"][1], 1, 2)
stack(rsh_low[0], rsh_low[1], 1, 2, width=2.0)
box("m2", rfout_x - 0.5, heads["bottom"][1] - 0.2, rfout_x + 0.5, rsh_low[1] + 0.2)
box("m2", rsh_low[0] - 1.0, rsh_low[1] - 0.2, rfout_x + 0.5, rsh_low[1] + 0.2)
rfout_y = (heads["bottom"][1] + rsh_low[1]) / 2
stack(rfout_x, rfout_y, 2, 3, width=1.0, height=1.0)
label("rfout", "m3", rfout_x, rfout_y)

# AC-ground returns of the RF path, each to its own ground
ac_ground("tap.c2", "tap", [("m5", 2.3, 1.0), ("m2", c2_return - 2.5, 1.0)], "vss", "cap_cmim")
ac_ground("rfout.rsh", "rfout", [("m2", rsh_return, 2.0)], "vss", "rppd")
ac_ground("rfin.rdc", "rfin", [("m4", rdc_return, STUB)], "vssio", "rppd")
ac_ground("lgmid.mlg", "lgmid", [("m1", 2.1, 0.3), ("m4", switch_return, 0.6)], "vssio", "sg13_lv_nmos")
ac_ground("mgmid.mmg", "mgmid", [("m4", shunt_drop, 0.6), ("m4", 7.0, 2.7), ("m4", plate_return, 1.0)],
          "vssio", "sg13_lv_nmos")
rf_tie_end = 105.0

# ============================================================================
# Tracks, stubs, trunks and ties
# ============================================================================
PORTS = ["rfin", "rfout", "emit", "coll", "vdd", "vss", "vssio", "iref", "en", "gsel", "gmid"]
# vref's trunk is wide enough for two cuts where it meets each track
WIDE = {"vdd": 6.0, "vss": 2.0, "vref": 0.8}
TRACK_WIDTH = [dict((n, w) for n, w, tie in tracks if n) for tracks in CHANNELS]
span = {}
for net, channel, px, py, width, from_below, carries, group in pins:
    if net not in track_y[channel]:
        raise SystemExit(f"lna_core.py: channel {channel} has no track for {net}")
    ty = track_y[channel][net]
    half = TRACK_WIDTH[channel][net] / 2
    if from_below:
        box("m2", px - width / 2, py - 0.2, px + width / 2, ty + half)
        count = cuts("via2", px - width / 2, ty - half, px + width / 2, ty + half, margin=0.05)
        wire(net, "m2", width, abs(ty - py), carries)
        via_group(group, net, "via2", count, whole(carries))
    else:
        box("m4", px - width / 2, ty - half, px + width / 2, py + 0.2)
        count = cuts("via3", px - width / 2, ty - half, px + width / 2, ty + half, margin=0.05)
        wire(net, "m4", width, abs(py - ty), carries)
        via_group(group, net, "via3", count, whole(carries))
    low, high = span.get((channel, net), (px, px))
    span[(channel, net)] = (min(low, px - width / 2), max(high, px + width / 2))

tie_end = [row1_end + 2.0, row2_end, row2_end, max(band3_end, pmos_end) + 1.0, None, rf_tie_end]
ties = []
for channel, tracks in enumerate(CHANNELS):
    net, width, tie = tracks[0]
    if tie == "ptap1":
        ties.append((channel, net, tie, GUTTER + 1.0, tie_end[channel], 0.78))
    else:
        ties.append((channel, net, tie, mos_x0 + 1.0, pmos_end - 1.0, 1.0))
    low, high = span.get((channel, net), (ties[-1][3], ties[-1][4]))
    span[(channel, net)] = (min(low, ties[-1][3]), max(high, ties[-1][4]))

channels_of = {}
for channel, net in span:
    channels_of.setdefault(net, []).append(channel)
trunk_x = {}
x = 2.0
# base, the RF input, takes the trunk nearest the devices
for net in sorted(channels_of, key=lambda n: (n == "base", -len(channels_of[n]), n)):
    if len(channels_of[net]) > 1 or net in ("vdd", "vss"):
        width = WIDE.get(net, TRACK)
        trunk_x[net] = x + width / 2
        x += width + SPACE
if x > GUTTER:
    raise SystemExit(f"lna_core.py: trunks need {x:.1f} um of gutter")

for (channel, net), (low, high) in span.items():
    tracks = dict((n, w) for n, w, tie in CHANNELS[channel])
    ty, width = track_y[channel][net], tracks[net]
    if net in trunk_x:
        low = min(low, trunk_x[net] - WIDE.get(net, TRACK) / 2)
    box("m3", low - 0.1, ty - width / 2, high + 0.1, ty + width / 2)
    wire(net, "m3", width, high - low + 0.2, "net")

# the vss strip of band 2 joins the vss trunk
box("m3", trunk_x["vss"] - 1.0, strip_y - 1.0, row2_end - 2.0, strip_y)
wire("vss", "m3", 1.0, row2_end - 1.0 - trunk_x["vss"], "net")
for net, tx in trunk_x.items():
    rows = [(track_y[c][net], TRACK_WIDTH[c][net]) for c in channels_of[net]]
    if net == "vss":
        rows.append((strip_y - 0.5, 1.0))
    width = WIDE.get(net, TRACK)
    # past the outer edge of the widest track, so its vias keep their endcap
    low = min(min(ty - w / 2 for ty, w in rows), min(ty for ty, w in rows) - 0.5) - 0.1
    high = max(max(ty + w / 2 for ty, w in rows), max(ty for ty, w in rows) + 0.5) + 0.1
    box("m4", tx - width / 2, low, tx + width / 2, high)
    wire(net, "m4", width, high - low, "net")
    for ty, track in rows:
        count = cuts("via3", tx - width / 2, ty - track / 2, tx + width / 2, ty + track / 2, margin=0.05)
        via_group(("trunk", ty), net, "via3", count, "net")

# substrate and well ties under the lowest track of each channel
for channel, net, tie, x_start, x_end, kind_width in ties:
    width = CHANNELS[channel][0][1]
    ty = track_y[channel][net]
    strip = pcell(tie, w=f"{x_end - x_start:.2f}u", l=f"{kind_width}u")
    place(strip, x_start, ty - kind_width / 2)
    crossing = [(px, w) for n, c, px, py, w, below, carries, group in pins if c == channel and below]
    tx = x_start + 1.0
    while tx < x_end - 1.0:
        if all(abs(tx - px) > w / 2 + 0.6 for px, w in crossing):
            stack(tx, ty, 1, 3)
        tx += 4.0

# The feedback's own track in channel 5 is part of coll, and carries Rfb's
# current only, not the collector's.
for entry in WIRES + list(VIA_GROUPS.values()):
    if entry["net"] == "collfb":
        entry["net"] = "coll"
        if entry["carries"] == "net":
            entry["carries"] = terminal("rppd", "a", size="w=1 l=4.4")

# ============================================================================
# Labels
# ============================================================================
INNER = ["base", "casc", "vref", "fast", "vq3"]
done = set()
for (channel, net), (low, high) in sorted(span.items()):
    if net in done or (net not in PORTS and net not in INNER):
        continue
    done.add(net)
    ty = track_y[channel][net]
    top.shapes(LABEL).insert(pya.DText(net, high - 0.2, ty))

# ============================================================================
# LEF abstract
# ============================================================================
LEF = os.path.join(ROOT, "build", "gds", "lna_core.lef")
LEF_METALS = [("m1", "Metal1"), ("m2", "Metal2"), ("m3", "Metal3"), ("m4", "Metal4"), ("m5", "Metal5"),
              ("tm1", "TopMetal1")]
PIN_KIND = {"rfin": ("INPUT", "ANALOG"), "rfout": ("OUTPUT", "ANALOG"), "emit": ("INOUT", "ANALOG"),
            "coll": ("INOUT", "ANALOG"), "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
            "vssio": ("INOUT", "GROUND"), "iref": ("INPUT", "ANALOG"), "en": ("INPUT", "SIGNAL"),
            "gsel": ("INPUT", "SIGNAL"), "gmid": ("INPUT", "SIGNAL")}


def rectangles(region):
    for piece in region.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
        rect = piece.bbox()
        yield [round(value * layout.dbu, 3) for value in (rect.left, rect.bottom, rect.right, rect.top)]


def write_lef(path):
    """Size, each port as the labelled shape of its metal, and every other piece of metal as OBS."""
    metal = {name: pya.Region(top.begin_shapes_rec(LAYER[name])).merged() for name, _ in LEF_METALS}
    pin_shapes = {}
    for layer, text_layer in PIN_TEXT.items():
        for shape in top.shapes(text_layer).each():
            net = shape.text_string
            if net not in PORTS:
                continue
            x, y = shape.text_pos.x, shape.text_pos.y
            found = metal[layer].interacting(pya.Region(pya.Box(x - 1, y - 1, x + 1, y + 1)))
            if found.is_empty():
                raise SystemExit(f"lna_core.py: label {net} is on no {LAYER_NAME[layer]}")
            pin_shapes[net] = (layer, found)
    missing = sorted(set(PORTS) - set(pin_shapes))
    if missing:
        raise SystemExit(f"lna_core.py: no label for {', '.join(missing)}")
    bbox = top.dbbox()
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", "MACRO lna_core", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN lna_core 0 0 ;",
             f"  SIZE {bbox.right:.3f} BY {bbox.top:.3f} ;", "  SYMMETRY X Y ;"]
    for net in PORTS:
        direction, use = PIN_KIND[net]
        layer, region = pin_shapes[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {LAYER_NAME[layer]} ;"]
        lines += [f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rectangles(region)]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for name, lef_name in LEF_METALS:
        region = metal[name].dup()
        for layer, pinned in pin_shapes.values():
            if layer == name:
                region -= pinned
        lines.append(f"    LAYER {lef_name} ;")
        lines += [f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in rectangles(region)]

    # no chip wiring over RFIN, the base and the collector
    bbox = top.dbbox()
    lines += ["    LAYER TopMetal2 ;", f"      RECT 0.000 0.000 {bbox.right:.3f} {bbox.top:.3f} ;"]
    lines += ["  END", "END lna_core", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    print(f"lna_core: LEF abstract, {len(pin_shapes)} pins, {path}")


# ============================================================================
# Output
# ============================================================================
# the abstract's origin is the core's lower left corner
corner = top.dbbox()
top.transform(pya.DTrans(-corner.left, -corner.bottom))
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
write_lef(LEF)
bbox = top.dbbox()
print(f"lna_core: {bbox.width():.1f} um x {bbox.height():.1f} um, {GDS}")

# klayout -rd png=1 defines png
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1200, 900)

print("\n".join(rules.measure(layout, top)))

# ============================================================================
# Wires and AC-ground connections
# ============================================================================
with open(WIRES_JSON, "w") as handle:
    json.dump({"cell": "lna_core", "generator": "layout/lna_core.py", "wires": WIRES,
               "vias": list(VIA_GROUPS.values()), "acground": ACGROUND}, handle, indent=1)
print(f"{'connection':<12} {'net':<6} {'length_um':>10} {'estimate_ph':>12}")
for entry in ACGROUND:
    print(f"{entry['name']:<12} {entry['net']:<6} {entry['length_um']:>10.1f} {entry['inductance_ph']:>12.1f}")
print(f"{len(WIRES)} wires, {len(VIA_GROUPS)} via groups, {len(ACGROUND)} AC-ground connections, {WIRES_JSON}")
