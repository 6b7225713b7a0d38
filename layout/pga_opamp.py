#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pga_opamp.py  layout of the stage-1 op-amp
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Finger widths follow the schematic, so mirror ratios see the same
# narrow-width effects. Each input transistor is split in two for the ABBA
# array, and the dummies at its ends are tied to the tail node.

#   name        cell    w       l      ng  drain   gate    source
MOS = {
    "mp0":     ("pmos",   4.0,  0.50,  1, "IB",   "IB",   "VDD"),
    "mpb1":    ("pmos",   4.0,  0.50,  1, "vbnc", "IB",   "VDD"),
    "mpb2":    ("pmos",   4.0,  0.50,  1, "pbx",  "pbx",  "VDD"),
    "mpt":     ("pmos",  64.0,  0.50,  8, "ts",   "IB",   "VDD"),
    "mplp":    ("pmos",  16.0,  0.50,  2, "tp",   "IB",   "VDD"),
    "mpln":    ("pmos",  16.0,  0.50,  2, "tn",   "IB",   "VDD"),
    "mpcp":    ("pmos",  16.0,  0.50,  2, "xp",   "pbc",  "tp"),
    "mpcn":    ("pmos",  16.0,  0.50,  2, "xn",   "pbc",  "tn"),
    "mp2p":    ("pmos", 240.0,  0.50, 30, "OUTP", "IB",   "VDD"),
    "mp2n":    ("pmos", 240.0,  0.50, 30, "OUTN", "IB",   "VDD"),
    "mpcta":   ("pmos",  24.0,  0.50,  3, "ctsa", "IB",   "VDD"),
    "mpctb":   ("pmos",  24.0,  0.50,  3, "ctsb", "IB",   "VDD"),
    "mp1p_a":  ("pmos",  32.0,  0.18,  4, "fp",   "INP",  "ts"),
    "mp1p_b":  ("pmos",  32.0,  0.18,  4, "fp",   "INP",  "ts"),
    "mp1n_a":  ("pmos",  32.0,  0.18,  4, "fn",   "INN",  "ts"),
    "mp1n_b":  ("pmos",  32.0,  0.18,  4, "fn",   "INN",  "ts"),
    "dum_l":   ("pmos",   8.0,  0.18,  1, "ts",   "ts",   "ts"),
    "dum_r":   ("pmos",   8.0,  0.18,  1, "ts",   "ts",   "ts"),
    "mpcs":    ("pmos",  96.0,  0.26, 12, "vcmc", "sns",  "ctsa"),
    "mpcr":    ("pmos",  96.0,  0.26, 12, "vcr",  "VCM",  "ctsb"),
    "mnb0":    ("nmos",   2.0,  0.50,  1, "vbn",  "vbn",  "VSS"),
    "mnb2":    ("nmos",   2.0,  0.50,  1, "pbc",  "vbn",  "VSS"),
    "mnsp":    ("nmos",   4.0,  0.50,  2, "fp",   "vbn",  "VSS"),
    "mnsn":    ("nmos",   4.0,  0.50,  2, "fn",   "vbn",  "VSS"),
    "mncp":    ("nmos",  20.0,  0.50,  5, "fp",   "vcmc", "VSS"),
    "mncn":    ("nmos",  20.0,  0.50,  5, "fn",   "vcmc", "VSS"),
    "mnkp":    ("nmos",  24.0,  0.75,  2, "xp",   "vbnc", "fp"),
    "mnkn":    ("nmos",  24.0,  0.75,  2, "xn",   "vbnc", "fn"),
    "mn2p":    ("nmos",  24.0,  0.18,  4, "OUTP", "xp",   "VSS"),
    "mn2n":    ("nmos",  24.0,  0.18,  4, "OUTN", "xn",   "VSS"),
    "mncd":    ("nmos",  12.24, 0.50,  3, "vcd",  "vcmc", "VSS"),
    "mnkr":    ("nmos",  36.0,  0.75,  3, "vcmc", "vbnc", "vcd"),
    "mncr":    ("nmos",  12.24, 0.50,  3, "vcr",  "vcr",  "VSS"),
}

# rppd, w 1 um, as series segments of nearly equal length
#   name     length  segments  end a   end b
RES = {
    "rb1":   (77.5,   4, "vbnc", "vbn"),
    "rb2":   (116.5,  6, "pbx",  "pbc"),
    "rzp":   (8.3,    1, "xp",   "zp"),
    "rzn":   (8.3,    1, "xn",   "zn"),
    "rcd":   (1.0,    1, "ctsa", "ctsb"),
    "rsp":   (155.4,  8, "OUTP", "sns"),
    "rsn":   (155.4,  8, "OUTN", "sns"),
}

# cmim, square
#   name    side  top plate  bottom plate
CAP = {
    "ccp":  (16.0,  "zp",   "OUTP"),
    "ccn":  (16.0,  "zn",   "OUTN"),
    "cfp":  (8.1,   "OUTP", "INN"),
    "cfn":  (8.1,   "OUTN", "INP"),
    "csp":  (8.0,   "OUTP", "sns"),
    "csn":  (8.0,   "OUTN", "sns"),
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Rows from the top. Each group shares one well and one tap stripe; a name
# with a leading "~" is drawn mirrored about the vertical axis.

#   row       well     tap      tap net  devices
ROWS = [
    ("pmos",  [("VDD",  "ntap1", "VDD",  ["mp2p", "mplp", "mpcp", "mpcta", "mpb1", "mp0", "mpt", "mpb2",
                                          "~mpctb", "~mpcn", "~mpln", "~mp2n"])]),
    ("pair",  [("ctsa", "ntap1", "ctsa", ["mpcs"]),
               ("ts",   "ntap1", "ts",   ["dum_l", "mp1p_a", "mp1n_a", "~mp1n_b", "~mp1p_b", "~dum_r"]),
               ("ctsb", "ntap1", "ctsb", ["~mpcr"])]),
    ("nmos",  [(None,   "ptap1", "VSS",  ["mn2p", "mnkp", "mncp", "mnsp", "mnb0", "mncd", "mnkr", "mncr", "mnb2",
                                          "~mnsn", "~mncn", "~mnkn", "~mn2n"])]),
    ("res",   [(None,   None,    None,   ["rsp", "rzp", "rb1", "rcd", "rb2", "~rzn", "~rsn"])]),
    ("cap",   [(None,   None,    None,   ["ccp", "cfp", "csp", "~csn", "~cfn", "~ccn"])]),
]

PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IB"]

# vertical Metal3 spines, left and right, from the core outwards; nets not
# listed share the outer places
SPINES = [("VSS", "VSS"), ("VDD", "VDD"), ("OUTP", "OUTN"), ("xp", "xn"), ("zp", "zn"),
          ("fp", "fn"), ("tp", "tn"), ("INP", "INN"), ("ctsa", "ctsb")]
WIDE = {"VDD": 1.0, "VSS": 1.0}

# spacing
DEVICE_GAP = 1.0
GROUP_GAP = 3.2
ROW_GAP = 1.2
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.5
SPINE_PITCH = 0.9
SLOT = 0.8
RES_PITCH = 2.2

# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL, PSD = (125, 0), (126, 0), (31, 0), (14, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
PIN = {METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL3: (30, 25), METAL4: (50, 25)}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low, high):
    """Vias from metal index low to high at one point, with pads between."""
    for level in range(low, high):
        square(cell, VIAS[level], x, y, 0.19)
        if level > low:
            square(cell, METALS[level], x, y, 0.4)


# ---------------------------------------------------------------------------
# Kit devices
# ---------------------------------------------------------------------------
def device_name(kind, params):
    text = "_".join(f"{key}{value}" for key, value in params.items())
    return f"{kind}_{text}".replace(".", "p")


def draw_devices(requests, path):
    """One PCell per variant through KLayout, written as plain cells."""
    os.environ["KLAYOUT_PATH"] = str(KIT)
    sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    work = pya.Layout()
    work.technology_name = "sg13g2"
    out = pya.Layout()
    out.dbu = work.dbu
    for name, (kind, params) in sorted(requests.items()):
        cell = work.create_cell(kind, "SG13_dev", {key: f"{value}u" if key in "wl" else str(value) for key, value in params.items()})
        if cell is None or cell.bbox().empty():
            sys.exit(f"pga_opamp.py: the PCell {kind} {params} was not drawn")
        wanted = {"nmos": (1, 0), "pmos": (1, 0), "rppd": (128, 0), "cmim": (36, 0), "ptap1": (1, 0), "ntap1": (1, 0)}[kind]
        if cell.bbox_per_layer(work.layer(*wanted)).empty():
            sys.exit(f"pga_opamp.py: the PCell {kind} {params} has no layer {wanted}")
        out.create_cell(name).copy_tree(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(path))


# ---------------------------------------------------------------------------
# Macros: one device with its straps, each terminal ending on Metal3
# ---------------------------------------------------------------------------
class Macro:
    def __init__(self, name):
        self.cell = gdstk.Cell("m_" + name)
        self.ports = []  # (net, x, y) where a Metal3 drop starts and runs down
        self.top = 0.0

    def bounds(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def rects(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(found))


def mos_macro(name, spec, cells):
    kind, width, length, fingers, drain, gate, source = spec
    finger = width / fingers
    device = cells[device_name(kind, {"w": width, "l": length, "ng": fingers})]
    macro = Macro(name)
    cell = macro.cell
    cell.add(gdstk.Reference(device))

    strips = sorted({(x0 + x1) / 2 for x0, y0, x1, y1 in rects(device, METAL1) if abs(y1 - y0 - finger) < 1e-3})
    gates = sorted({(x0, x1) for x0, y0, x1, y1 in rects(device, GATPOLY) if y1 - y0 > finger})
    if len(strips) != fingers + 1 or len(gates) != fingers:
        sys.exit(f"pga_opamp.py: {name} has {len(strips)} contact strips and {len(gates)} gates")
    active = max(x1 for x0, y0, x1, y1 in rects(device, ACTIV))

    # drop slots: gate, source, drain, then more source and drain pairs
    count = max(3, int((active - 0.5) / SLOT) + 1)
    slots = {"g": [0.25], "s": [0.25 + SLOT], "d": [0.25 + 2 * SLOT]}
    for index in range(5, count - 1, 4):
        slots["s"].append(0.25 + index * SLOT)
        slots["d"].append(0.25 + (index + 1) * SLOT)

    # source and drain straps on Metal2
    levels = {"s": 0.3 * finger, "d": 0.7 * finger}
    for role, y in levels.items():
        xs = [x for index, x in enumerate(strips) if (index % 2 == 0) == (role == "s")]
        for x in xs:
            box(cell, METAL1, x - 0.105, y - 0.155, x + 0.105, y + 0.155)
            square(cell, VIA1, x, y, 0.19)
        span = xs + slots[role]
        box(cell, METAL2, min(span) - 0.2, y - 0.15, max(span) + 0.2, y + 0.15)
        for x in slots[role]:
            square(cell, VIA2, x, y, 0.19)
            macro.ports.append((source if role == "s" else drain, x, y))

    # gate bar: poly across the finger ends, contacts, Metal1
    x0, x1 = gates[0][0], gates[-1][1]
    if x1 - x0 < 0.3:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.15, middle + 0.15
    base = finger + 0.18
    box(cell, GATPOLY, x0, base, x1, base + 0.3)
    contacts = int((x1 - x0 - 0.3) / 0.36) + 1
    start = (x0 + x1) / 2 - (contacts - 1) * 0.36 / 2
    for index in range(contacts):
        square(cell, CONT, start + index * 0.36, base + 0.15, 0.16)
    xg = slots["g"][0]
    box(cell, METAL1, min(x0, xg - 0.2), base + 0.04, max(x1, xg + 0.2, x0 + 0.5), base + 0.26)
    square(cell, VIA1, xg, base + 0.15, 0.19)
    square(cell, METAL2, xg, base + 0.15, 0.4)
    square(cell, VIA2, xg, base + 0.15, 0.19)
    macro.ports.append((gate, xg, base + 0.15))
    macro.top = base + 0.35
    return macro


def res_macro(name, spec, cells):
    length, segments, end_a, end_b = spec
    piece = snap(length / segments)
    device = cells[device_name("rppd", {"w": 1.0, "l": piece, "b": 0})]
    macro = Macro(name)
    cell = macro.cell
    low, high = -0.28, piece + 0.28
    for index in range(segments):
        cell.add(gdstk.Reference(device, (index * RES_PITCH, 0)))
        if index + 1 < segments:
            y = high if index % 2 == 0 else low
            box(cell, METAL1, index * RES_PITCH + 0.02, y - 0.15, (index + 1) * RES_PITCH + 0.98, y + 0.15)
    last = (segments - 1) * RES_PITCH + 0.5
    for net, x, y in ((end_a, 0.5, low), (end_b, last, low if segments % 2 == 0 else high)):
        square(cell, VIA1, x, y, 0.19)
        square(cell, METAL2, x, y, 0.4)
        if y == high:
            # the drop from the top end must clear the bottom end of a single segment
            box(cell, METAL2, x - 0.2, y - 0.15, x + SLOT + 0.2, y + 0.15)
            x += SLOT
        square(cell, VIA2, x, y, 0.19)
        macro.ports.append((net, x, y))
    macro.top = piece + 0.61
    return macro


def cap_macro(name, spec, cells):
    side, top_net, bottom_net = spec
    device = cells[device_name("cmim", {"w": side, "l": side})]
    macro = Macro(name)
    cell = macro.cell
    cell.add(gdstk.Reference(device))

    # top plate: TopMetal1 tab out of the plate, down to Metal3
    xt, yt = 0.3 * side, -3.4
    box(cell, TOPMETAL1, xt - 0.82, 1.0, xt + 0.82, yt - 0.7)
    square(cell, TOPVIA1, xt, yt, 0.42)
    square(cell, METAL5, xt, yt, 0.7)
    square(cell, VIA4, xt, yt, 0.19)
    square(cell, METAL4, xt, yt, 0.5)
    square(cell, VIA3, xt, yt, 0.19)
    macro.ports.append((top_net, xt, yt))

    # bottom plate: Metal5 tab
    xb, yb = 0.75 * side, -2.2
    box(cell, METAL5, xb - 0.5, -0.3, xb + 0.5, yb - 0.4)
    square(cell, VIA4, xb, yb, 0.19)
    square(cell, METAL4, xb, yb, 0.5)
    square(cell, VIA3, xb, yb, 0.19)
    macro.ports.append((bottom_net, xb, yb))
    macro.top = side + 0.6
    return macro


# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------
# Stripes are rows of 4 um tap cells 0.3 um apart, joined on Metal1. A long
# single tap cell would need its size known before the floorplan exists.
TILE = 4.0
TILE_PITCH = 4.3
TAP_MARGIN = 1.6
TILES = {
    "ptap1_h": ("ptap1", {"w": TILE, "l": 1.0}),
    "ptap1_v": ("ptap1", {"w": 1.0, "l": TILE}),
    "ntap1_h": ("ntap1", {"w": TILE, "l": 1.0}),
}


def stripe(cell, kind, x0, y0, length, vertical=False):
    """Tap cells along one side, at least length long; returns the length drawn."""
    count = max(1, math.ceil((length + 0.3) / TILE_PITCH - 1e-6))
    name = f"{kind}_{'v' if vertical else 'h'}"
    for index in range(count):
        offset = index * TILE_PITCH
        cell.add(gdstk.Reference(name, (x0, y0 + offset) if vertical else (x0 + offset, y0)))
    end = count * TILE_PITCH - 0.3
    if vertical:
        box(cell, METAL1, x0 + 0.1, y0 + 0.1, x0 + 0.9, y0 + end - 0.1)
    else:
        box(cell, METAL1, x0 + 0.1, y0 + 0.1, x0 + end - 0.1, y0 + 0.9)
    if kind == "ptap1":
        # one implant over the whole stripe, so the gaps between cells leave no pSD notch
        if vertical:
            box(cell, PSD, x0 - 0.03, y0 - 0.03, x0 + 1.03, y0 + end + 0.03)
        else:
            box(cell, PSD, x0 - 0.03, y0 - 0.03, x0 + end + 0.03, y0 + 1.03)
    return end


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------
def requests():
    wanted = {name: spec for name, spec in TILES.items()}
    for kind, width, length, fingers, *_ in MOS.values():
        params = {"w": width, "l": length, "ng": fingers}
        wanted[device_name(kind, params)] = (kind, params)
    for length, segments, *_ in RES.values():
        params = {"w": 1.0, "l": snap(length / segments), "b": 0}
        wanted[device_name("rppd", params)] = ("rppd", params)
    for side, *_ in CAP.values():
        params = {"w": side, "l": side}
        wanted[device_name("cmim", params)] = ("cmim", params)
    return wanted


def make_macro(name, cells):
    if name in MOS:
        return mos_macro(name, MOS[name], cells)
    if name in RES:
        return res_macro(name, RES[name], cells)
    return cap_macro(name, CAP[name], cells)


def place_row(top, groups, cells, library, ceiling):
    """Places one row under ceiling; returns its ports, its lowest y and its groups' spans."""
    placed = []
    for well, tap, tap_net, names in groups:
        built = []
        for entry in names:
            macro = make_macro(entry.lstrip("~"), cells)
            library.add(macro.cell)
            built.append((macro, entry.startswith("~")))
        placed.append((well, tap, tap_net, built))

    # group widths; a tapped group is widened to whole tap cells
    inners, widths = [], []
    for well, tap, tap_net, built in placed:
        inner = sum(m.bounds()[2] - m.bounds()[0] for m, _ in built) + DEVICE_GAP * (len(built) - 1)
        width = inner
        if tap:
            width = math.ceil((inner + 2 * TAP_MARGIN + 0.3) / TILE_PITCH) * TILE_PITCH - 0.3
        inners.append(inner)
        widths.append(width)
    total = sum(widths) + GROUP_GAP * (len(placed) - 1)
    device_top = max(m.top for *_, built in placed for m, _ in built)
    device_bottom = min(m.bounds()[1] for *_, built in placed for m, _ in built)
    tap_y = device_top + 0.7
    tapped = any(tap for _, tap, _, _ in placed)
    base = ceiling - (tap_y + 1.6 if tapped else device_top)

    ports, spans = [], []
    x = -total / 2
    for (well, tap, tap_net, built), width, inner in zip(placed, widths, inners):
        left, right = x, x + width
        cursor = left + (width - inner) / 2
        for macro, mirrored in built:
            bx0, _, bx1, _ = macro.bounds()
            if mirrored:
                origin = cursor + bx1
                top.add(gdstk.Reference(macro.cell, (origin, base), rotation=math.pi, x_reflection=True))
                ports += [(net, origin - px, base + py) for net, px, py in macro.ports]
            else:
                origin = cursor - bx0
                top.add(gdstk.Reference(macro.cell, (origin, base)))
                ports += [(net, origin + px, base + py) for net, px, py in macro.ports]
            cursor += bx1 - bx0 + DEVICE_GAP
        if tap:
            stripe(top, tap, left, base + tap_y, width)
            for xt in (left + 0.5, right - 0.5):
                stack(top, xt, base + tap_y + 0.5, 0, 2)
                ports.append((tap_net, xt, base + tap_y + 0.5))
        if well:
            box(top, NWELL, left - 0.4, base + device_bottom - 0.1, right + 0.4, base + tap_y + 1.4)
        spans.append((left, right))
        x = right + GROUP_GAP
    return ports, base + device_bottom, spans


def track_order(net):
    """Supplies first, then the two sides of each pair mirrored about the shared nets."""
    if net in WIDE:
        return (0, net)
    for index, (left, right) in enumerate(SPINES):
        if net == left:
            return (1, index)
        if net == right:
            return (3, -index)
    return (2, net)


def build(devices_gds):
    placed = [entry.lstrip("~") for _, groups in ROWS for *_, names in groups for entry in names]
    missing = sorted((set(MOS) | set(RES) | set(CAP)) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    unknown = sorted(set(placed) - set(MOS) - set(RES) - set(CAP))
    if missing or twice or unknown:
        sys.exit(f"pga_opamp.py: floorplan misses {missing}, repeats {twice}, names unknown {unknown}")

    source = gdstk.read_gds(str(devices_gds))
    cells = {cell.name: cell for cell in source.cells}
    library = gdstk.Library("pga_opamp")
    for cell in source.cells:
        library.add(cell)
    top = gdstk.Cell("pga_opamp")
    library.add(top)

    lines = {}  # net: [[y, x0, x1]] of Metal4 tracks
    ceiling = 0.0
    extent = [0.0, 0.0]
    for row, groups in ROWS:
        ports, floor, spans = place_row(top, groups, cells, library, ceiling)
        extent = [min(extent[0], spans[0][0]), max(extent[1], spans[-1][1])]

        # channel of Metal4 tracks under the row, one per net
        nets = sorted({net for net, _, _ in ports}, key=track_order)
        y = floor - ROW_GAP
        for net in nets:
            half = WIDE.get(net, TRACK_WIDTH) / 2
            y -= half
            xs = [px for n, px, _ in ports if n == net]
            lines.setdefault(net, []).append([snap(y), min(xs), max(xs)])
            for n, px, py in ports:
                if n == net:
                    box(top, METAL3, px - 0.15, py + 0.2, px + 0.15, y - 0.2)
                    square(top, VIA3, px, y, 0.19)
            y -= half + TRACK_SPACE
        ceiling = y + TRACK_SPACE - ROW_GAP

    # Metal3 spines join the channels of one net; pairs sit at mirrored places
    spines = {}
    needed = [net for net in lines if len(lines[net]) > 1 or net in WIDE]
    pairs = [(left, right) for left, right in SPINES if left in needed or right in needed]
    singles = [net for net in sorted(needed) if not any(net in pair for pair in SPINES)]
    pairs += [tuple(singles[index:index + 2]) + (None,) * (index + 2 > len(singles)) for index in range(0, len(singles), 2)]
    left_x, right_x = extent[0] - 1.0, extent[1] + 1.0
    for pair in pairs:
        width = max(WIDE.get(net, TRACK_WIDTH) for net in pair if net)
        if pair[0] in needed:
            spines.setdefault(pair[0], []).append(left_x - width / 2)
        if pair[1] in needed:
            spines.setdefault(pair[1], []).append(right_x + width / 2)
        left_x -= width + SPINE_PITCH - TRACK_WIDTH
        right_x += width + SPINE_PITCH - TRACK_WIDTH
    for net, places in spines.items():
        ys = [line[0] for line in lines[net]]
        width = WIDE.get(net, TRACK_WIDTH)
        for xs in places:
            reach = width / 2 + 0.1
            box(top, METAL3, xs - width / 2, min(ys) - reach, xs + width / 2, max(ys) + reach)
            for line in lines[net]:
                line[1], line[2] = min(line[1], xs), max(line[2], xs)
                for dy in ((-0.25, 0.25) if width > 0.5 else (0,)):
                    for dx in ((-0.25, 0.25) if width > 0.5 else (0,)):
                        square(top, VIA3, xs + dx, line[0] + dy, 0.19)
    for net, found in lines.items():
        half = WIDE.get(net, TRACK_WIDTH) / 2
        for y, x0, x1 in found:
            box(top, METAL4, x0 - half - 0.15, y - half, x1 + half + 0.15, y + half)

    # substrate ring, tied to the VSS spines
    x0, y0 = left_x - 1.5, ceiling - 1.5
    across = stripe(top, "ptap1", x0, y0, right_x + 1.5 - x0)
    height = stripe(top, "ptap1", x0, y0 + 1.3, 1.5 - y0 - 2.6, vertical=True)
    x1, y1 = x0 + across, y0 + height + 2.6
    stripe(top, "ptap1", x1 - 1.0, y0 + 1.3, height, vertical=True)
    stripe(top, "ptap1", x0, y1 - 1.0, across)
    for side in (x0, x1 - 1.0):
        box(top, METAL1, side + 0.1, y0 + 0.1, side + 0.9, y1 - 0.1)
        box(top, PSD, side - 0.03, y0 - 0.03, side + 1.03, y1 + 0.03)
    for xs in spines["VSS"]:
        box(top, METAL3, xs - 0.5, y0 + 0.1, xs + 0.5, y1 - 0.1)
    for y in (y0 + 0.5, y1 - 0.5):
        box(top, METAL4, x0 + 0.1, y - 0.4, x1 - 0.1, y + 0.4)
        for xs in spines["VSS"]:
            square(top, VIA3, xs, y, 0.19)
        for xs in (x0 + 0.5, x1 - 0.5):
            stack(top, xs, y, 0, 3)

    # ports
    for net in PORTS:
        if net in spines:
            xs = spines[net][0]
            ys = [line[0] for line in lines[net]]
            y, layer = (min(ys) + max(ys)) / 2, METAL3
        elif net in lines:
            y, xa, xb = lines[net][0]
            xs, layer = (xa + xb) / 2, METAL4
        else:
            sys.exit(f"pga_opamp.py: the port {net} is not drawn")
        box(top, PIN[layer], xs - 0.15, y - 0.15, xs + 0.15, y + 0.15)
        top.add(gdstk.Label(net, (snap(xs), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gds/pga_opamp.gds"))
    parser.add_argument("--devices", default=str(ROOT / "build/layout/pga_opamp_devices.gds"))
    args = parser.parse_args()

    devices = Path(args.devices)
    draw_devices(requests(), devices)
    library = build(devices)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
