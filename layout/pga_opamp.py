#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pga_opamp.py  layout of the stage-1 op-amp
# ---------------------------------------------------------------------------
import argparse
import collections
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
# Devices are drawn as units of the schematic's finger width, which LVS
# merges back. The units of a pair sit on a common centroid around their
# reference. No transistor is mirrored, so every unit has its source and
# drain in the same order.

#   name        cell    w       l      ng  drain   gate    source
MOS = {
    # bias, tails and loads from the IB diode
    "mp0":     ("pmos",   4.0,  0.50,  1, "IB",   "IB",   "VDD"),
    "mpb1":    ("pmos",   4.0,  0.50,  1, "vbnc", "IB",   "VDD"),
    "mpb2":    ("pmos",   4.0,  0.50,  1, "pbx",  "pbx",  "VDD"),
    "mplp_a":  ("pmos",   8.0,  0.50,  1, "tp",   "IB",   "VDD"),
    "mplp_b":  ("pmos",   8.0,  0.50,  1, "tp",   "IB",   "VDD"),
    "mpln_a":  ("pmos",   8.0,  0.50,  1, "tn",   "IB",   "VDD"),
    "mpln_b":  ("pmos",   8.0,  0.50,  1, "tn",   "IB",   "VDD"),
    "mpcta":   ("pmos",  24.0,  0.50,  3, "ctsa", "IB",   "VDD"),
    "mpctb":   ("pmos",  24.0,  0.50,  3, "ctsb", "IB",   "VDD"),
    "mpt_a":   ("pmos",  32.0,  0.50,  4, "ts",   "IB",   "VDD"),
    "mpt_b":   ("pmos",  32.0,  0.50,  4, "ts",   "IB",   "VDD"),
    "mpcp_a":  ("pmos",   8.0,  0.50,  1, "xp",   "pbc",  "tp"),
    "mpcp_b":  ("pmos",   8.0,  0.50,  1, "xp",   "pbc",  "tp"),
    "mpcn_a":  ("pmos",   8.0,  0.50,  1, "xn",   "pbc",  "tn"),
    "mpcn_b":  ("pmos",   8.0,  0.50,  1, "xn",   "pbc",  "tn"),
    # input pair, dummies tied to the tail
    "mp1p_a":  ("pmos",  32.0,  0.18,  4, "fp",   "INP",  "ts"),
    "mp1p_b":  ("pmos",  32.0,  0.18,  4, "fp",   "INP",  "ts"),
    "mp1n_a":  ("pmos",  32.0,  0.18,  4, "fn",   "INN",  "ts"),
    "mp1n_b":  ("pmos",  32.0,  0.18,  4, "fn",   "INN",  "ts"),
    "dum_l":   ("pmos",   8.0,  0.18,  1, "ts",   "ts",   "ts"),
    "dum_r":   ("pmos",   8.0,  0.18,  1, "ts",   "ts",   "ts"),
    # CMFB pair in split tail wells
    "mpcs_a":  ("pmos",  24.0,  0.26,  3, "vcmc", "sns",  "ctsa"),
    "mpcs_b":  ("pmos",  24.0,  0.26,  3, "vcmc", "sns",  "ctsa"),
    "mpcr_a":  ("pmos",  24.0,  0.26,  3, "vcr",  "VCM",  "ctsb"),
    "mpcr_b":  ("pmos",  24.0,  0.26,  3, "vcr",  "VCM",  "ctsb"),
    # folding cascodes, CMFB mirror input and its dummy
    "mnkp":    ("nmos",  24.0,  0.75,  2, "xp",   "vbnc", "fp"),
    "mnkn":    ("nmos",  24.0,  0.75,  2, "xn",   "vbnc", "fn"),
    "mnkr":    ("nmos",  36.0,  0.75,  3, "vcmc", "vbnc", "vcd"),
    "mncr":    ("nmos",  12.24, 0.50,  3, "vcr",  "vcr",  "VSS"),
    "mncd":    ("nmos",  12.24, 0.50,  3, "vcd",  "vcmc", "VSS"),
    # folding sinks around their references
    "mncp_1":  ("nmos",   4.0,  0.50,  1, "fp",   "vcmc", "VSS"),
    "mncp_2":  ("nmos",   4.0,  0.50,  1, "fp",   "vcmc", "VSS"),
    "mncp_3":  ("nmos",   4.0,  0.50,  1, "fp",   "vcmc", "VSS"),
    "mncp_4":  ("nmos",   4.0,  0.50,  1, "fp",   "vcmc", "VSS"),
    "mncp_5":  ("nmos",   4.0,  0.50,  1, "fp",   "vcmc", "VSS"),
    "mncn_1":  ("nmos",   4.0,  0.50,  1, "fn",   "vcmc", "VSS"),
    "mncn_2":  ("nmos",   4.0,  0.50,  1, "fn",   "vcmc", "VSS"),
    "mncn_3":  ("nmos",   4.0,  0.50,  1, "fn",   "vcmc", "VSS"),
    "mncn_4":  ("nmos",   4.0,  0.50,  1, "fn",   "vcmc", "VSS"),
    "mncn_5":  ("nmos",   4.0,  0.50,  1, "fn",   "vcmc", "VSS"),
    "mnb0":    ("nmos",   2.0,  0.50,  1, "vbn",  "vbn",  "VSS"),
    "mnb2":    ("nmos",   2.0,  0.50,  1, "pbc",  "vbn",  "VSS"),
    "mnsp_a":  ("nmos",   2.0,  0.50,  1, "fp",   "vbn",  "VSS"),
    "mnsp_b":  ("nmos",   2.0,  0.50,  1, "fp",   "vbn",  "VSS"),
    "mnsn_a":  ("nmos",   2.0,  0.50,  1, "fn",   "vbn",  "VSS"),
    "mnsn_b":  ("nmos",   2.0,  0.50,  1, "fn",   "vbn",  "VSS"),
    # output stage, 600 uA a side
    "mp2p_a":  ("pmos", 120.0,  0.50, 15, "OUTP", "IB",   "VDD"),
    "mp2p_b":  ("pmos", 120.0,  0.50, 15, "OUTP", "IB",   "VDD"),
    "mp2n_a":  ("pmos", 120.0,  0.50, 15, "OUTN", "IB",   "VDD"),
    "mp2n_b":  ("pmos", 120.0,  0.50, 15, "OUTN", "IB",   "VDD"),
    "mn2p":    ("nmos",  24.0,  0.18,  4, "OUTP", "xp",   "VSS"),
    "mn2n":    ("nmos",  24.0,  0.18,  4, "OUTN", "xn",   "VSS"),
}
HEAVY = {"mp2p_a", "mp2p_b", "mp2n_a", "mp2n_b", "mn2p", "mn2n"}

# rppd, w 1 um, in the schematic's series segments; one segment has an end
# at each side, and a lifted one brings its lower end up beside it
#   name     segment  count  end a   end b
RES = {
    "rsp":   (19.185,  8,    "OUTP", "sns"),
    "rsn":   (19.185,  8,    "OUTN", "sns"),
    "rb1":   (19.17,   4,    "vbnc", "vbn"),
    "rb2":   (19.19,   6,    "pbx",  "pbc"),
    "rcd":   (1.0,     1,    "ctsa", "ctsb"),
    "rzp":   (8.3,     1,    "xp",   "zp"),
    "rzn":   (8.3,     1,    "xn",   "zn"),
}
LIFTED = {"rcd"}

# cmim, square; the plate on an output runs straight to that output's strap
#   name    side  top plate  bottom plate  other plate leaves
CAP = {
    "ccp":  (16.0,  "zp",   "OUTP",  "down"),
    "ccn":  (16.0,  "zn",   "OUTN",  "down"),
    "cfp":  (8.1,   "OUTP", "INN",   "up"),
    "cfn":  (8.1,   "OUTN", "INP",   "up"),
    "csp":  (8.0,   "OUTP", "sns",   "down"),
    "csn":  (8.0,   "OUTN", "sns",   "down"),
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# Rows from the top. The core is centred on the axis with the p side on the
# left; the output stages and their capacitors stand in columns outside the
# lanes, left for OUTP and right for OUTN, next to their output straps. A
# number in a list is an empty gap, a leading "~" mirrors a resistor or
# capacitor. Ports of the nets listed with a row leave it upwards, all
# others downwards, unless the device's own end fixes the side.

#   row     nets that leave upwards
#           groups: place, well, tap, tap net, guard ring, devices
ROWS = [
    ("pmos", {"VDD", "IB", "pbx", "vbnc"}, [
        ("left",  "VDD",  "ntap1", "VDD",  False, ["mp2p_a"]),
        ("core",  "VDD",  "ntap1", "VDD",  False, ["mpb2", "mpcta", "mplp_a", "mpln_a", "mp0",
                                                   "mpln_b", "mplp_b", "mpctb", "mpb1"]),
        ("right", "VDD",  "ntap1", "VDD",  False, ["mp2n_a"]),
    ]),
    ("casc", {"VDD", "IB", "tp", "tn"}, [
        ("left",  "VDD",  "ntap1", "VDD",  False, ["mp2p_b"]),
        ("core",  "VDD",  "ntap1", "VDD",  False, ["mpt_a", "mpcp_a", "mpcn_a", 2.0,
                                                   "mpcn_b", "mpcp_b", "mpt_b"]),
        ("right", "VDD",  "ntap1", "VDD",  False, ["mp2n_b"]),
    ]),
    ("pair", {"ts", "xp", "xn"}, [
        ("left",  None,   "ptap1", "VSS",  False, ["mn2p"]),
        ("core",  "ts",   "ntap1", "ts",   True,  ["dum_l", "mp1p_a", "mp1n_a", 2.0,
                                                   "mp1n_b", "mp1p_b", "dum_r"]),
        ("right", None,   "ptap1", "VSS",  False, ["mn2n"]),
    ]),
    ("cmfb", {"INP", "INN"}, [
        ("left",  None,   None,    None,   False, ["csp", "cfp"]),
        ("core",  "ctsa", "ntap1", "ctsa", False, ["mpcs_a"]),
        ("core",  "ctsb", "ntap1", "ctsb", False, ["mpcr_a", "mpcr_b"]),
        ("core",  "ctsa", "ntap1", "ctsa", False, ["mpcs_b"]),
        ("right", None,   None,    None,   False, ["~cfn", "~csn"]),
    ]),
    ("ncas", {"vbnc", "xp", "xn", "vcmc", "vcr"}, [
        ("left",  None,   None,    None,   False, ["rzp", "ccp"]),
        ("core",  None,   "ptap1", "VSS",  False, ["mnkp", "mnkr", "mncr", "mnkn"]),
        ("right", None,   None,    None,   False, ["~ccn", "~rzn"]),
    ]),
    ("sink", {"vcmc", "vcd"}, [
        ("core",  None,   "ptap1", "VSS",  False, ["mncp_1", "mncn_1", "mncn_2", "mncp_2", "mncp_3", "mncd",
                                                   "mncn_3", "mncn_4", "mncp_4", "mncn_5", "mncp_5"]),
    ]),
    ("bias", {"fp", "fn", "VSS"}, [
        ("core",  None,   "ptap1", "VSS",  False, ["mnsp_a", "mnsn_a", "mnb0", "mnb2", "mnsn_b", "mnsp_b"]),
    ]),
    ("res", {"OUTP", "OUTN", "sns", "vbnc", "vbn", "ctsa", "ctsb", "pbx", "pbc"}, [
        ("left",  None,   None,    None,   False, ["~rsp"]),
        ("core",  None,   None,    None,   False, ["rb1", "rcd", "rb2"]),
        ("right", None,   None,    None,   False, ["rsn"]),
    ]),
]

# Metal4 tracks of the channel above each row, from the top. A name is a
# shared net, centred on the axis, and a name with a number one of that
# width. A pair puts its first net left of the
# axis and its second right of it, at one height. A crossed pair ("x")
# swaps its two heights on the axis, so each net runs half its length on
# each: it serves the nets of a common-centroid group, which have ports on
# both sides. Ports from above take a net's top track, ports from below its
# bottom one.
CHANNELS = [
    ["VDD", "IB", "pbx", "vbnc"],
    [("ctsa", "ctsb"), ("tp", "tn", "x"), "IB", "VDD"],
    ["pbc", ("xp", "xn", "x"), "ts", ("OUTP", "OUTN")],
    [("VSS", 1.0), ("fp", "fn", "x"), ("INP", "INN", "x")],
    ["sns", "VCM", "ctsa", "ctsb", "vcr", "vcmc", "vbnc", ("xp", "xn")],
    [("VSS", 0.6), ("fp", "fn"), ("zp", "zn"), "vcd", "vcmc"],
    [("VSS", 0.6), ("fp", "fn", "x"), ("VSS", 0.6)],
    ["vbn", "pbc", "pbx", "vbnc", "ctsa", "ctsb", "sns", ("OUTP", "OUTN")],
]

# vertical Metal3 lanes on both sides of the core, from the inside out; a
# lane holds nets of disjoint heights, the left one the first net of a
# pair and the right one its second
LANES = [
    [("IB", "IB"), ("fp", "fn")],
    [("VDD", "VDD"), ("vcmc", "vcmc")],
    [("xp", "xn")],
    [("ctsa", "ctsb")],
    [("sns", "sns")],
    [("pbc", "pbc")],
    [("vbnc", "vbnc")],
    [("pbx", "pbx")],
    [("VSS", "VSS")],
]
STRAP = ("OUTP", "OUTN")

# every port on the cell's edge
#   port    edge      channel  x
PINS = [
    ("VDD",  "top",     0,       0.0),
    ("IB",   "top",     0,       6.0),
    ("VSS",  "bottom",  None,    0.0),
    ("INP",  "left",    3,       None),
    ("INN",  "right",   3,       None),
    ("VCM",  "left",    4,       None),
    ("OUTP", "left",    2,       None),
    ("OUTN", "right",   2,       None),
]

# widths for about 1 mA/um or less
TRACK_WIDTH = {"VDD": 1.6, "VSS": 1.6, "OUTP": 1.0, "OUTN": 1.0}
LANE_WIDTH = {"VDD": 1.6, "VSS": 1.6}
STRAP_WIDTH = 1.2
HEAVY_STRAP = 1.0
HEAVY_DROP = 0.8

# spacing
DEVICE_GAP = 1.0
GROUP_GAP = 3.2
CHANNEL_MARGIN = 0.8
TRACK = 0.3
TRACK_SPACE = 0.5
CROSS_HALF = 0.45
LANE_START = 1.2
LANE_SPACE = 0.5
GUARD_GAP = 1.2
STRAP_GAP = 1.0
COLUMN_GAP = 1.2
RING_GAP = 1.2
SLOT = 0.8
RES_PITCH = 2.2
GUARD_SPACE = 0.6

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
SPACE = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.21, TOPMETAL1: 1.64}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
# Every routing shape carries its net, so that the script itself can refuse
# a short or a spacing error before Magic sees the layout.
class Art:
    def __init__(self):
        self.shapes = []   # (layer, x0, y0, x1, y1, net)
        self.refs = []     # (cell, x, y, mirrored)
        self.labels = []   # (net, x, y, layer)

    def box(self, layer, x0, y0, x1, y1, net):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append((layer, x0, y0, x1, y1, net))

    def square(self, layer, x, y, size, net):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def vias(self, via, x0, y0, x1, y1, net):
        """Fills a rectangle of both metals with vias, at least one."""
        size, inset = 0.19, 0.05
        counts = []
        for low, high in ((x0, x1), (y0, y1)):
            room = abs(high - low) - 2 * inset - size
            counts.append(max(1, int(room / 0.41 + 1e-6) + 1))
        pitch = [0.41, 0.48 if min(counts) > 3 else 0.41]
        for axis in (0, 1):
            low, high = sorted((x0, x1) if axis == 0 else (y0, y1))
            while counts[axis] > 1 and (counts[axis] - 1) * pitch[axis] + size + 2 * inset > high - low + 1e-6:
                counts[axis] -= 1
        xs = [snap((x0 + x1) / 2 + (index - (counts[0] - 1) / 2) * pitch[0]) for index in range(counts[0])]
        ys = [snap((y0 + y1) / 2 + (index - (counts[1] - 1) / 2) * pitch[1]) for index in range(counts[1])]
        for x in xs:
            for y in ys:
                self.square(via, x, y, size, net)

    def stack(self, x0, y0, x1, y1, low, high, net):
        """Vias from metal index low to high over one rectangle, pads between."""
        for level in range(low, high):
            self.vias(VIAS[level], x0, y0, x1, y1, net)
            if level > low:
                self.pad(METALS[level], x0, y0, x1, y1, net)

    def pad(self, layer, x0, y0, x1, y1, net):
        xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
        half_x, half_y = max(abs(x1 - x0) / 2, 0.2), max(abs(y1 - y0) / 2, 0.2)
        self.box(layer, xm - half_x, ym - half_y, xm + half_x, ym + half_y, net)

    def bounds(self):
        boxes = [(x0, y0, x1, y1) for _, x0, y0, x1, y1, _ in self.shapes]
        for cell, x, y, mirrored in self.refs:
            (a0, b0), (a1, b1) = cell.bounding_box()
            boxes.append((x - a1, y + b0, x - a0, y + b1) if mirrored else (x + a0, y + b0, x + a1, y + b1))
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))


class Macro(Art):
    """One device with its straps, placed by translation or mirrored."""

    def __init__(self, name):
        super().__init__()
        self.name = name
        self.ports = []    # (net, x, y, width, side, reach): a Metal3 drop starts here
        self.straps = []   # (net, x, y, half height, layer): a wide line runs to the net's strap
        self.top = 0.0

    def place(self, art, left, base, mirrored):
        x0, _, x1, _ = self.bounds()
        left, base = snap(left), snap(base)
        if mirrored:
            origin = left + x1
            move = lambda x: origin - x  # noqa: E731
        else:
            origin = left - x0
            move = lambda x: origin + x  # noqa: E731
        for layer, a0, b0, a1, b1, net in self.shapes:
            art.box(layer, move(a0), base + b0, move(a1), base + b1, net)
        for cell, x, y, flip in self.refs:
            art.refs.append((cell, move(x), base + y, flip != mirrored))
        ports = [(net, move(x), base + y, width, side, reach) for net, x, y, width, side, reach in self.ports]
        straps = [(net, move(x), base + y, half, layer) for net, x, y, half, layer in self.straps]
        return ports, straps


def rects(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(found))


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


def requests():
    wanted = dict(TILES)
    for kind, width, length, fingers, *_ in MOS.values():
        params = {"w": width, "l": length, "ng": fingers}
        wanted[device_name(kind, params)] = (kind, params)
    for piece, *_ in RES.values():
        params = {"w": 1.0, "l": piece, "b": 0}
        wanted[device_name("rppd", params)] = ("rppd", params)
    for side, *_ in CAP.values():
        params = {"w": side, "l": side}
        wanted[device_name("cmim", params)] = ("cmim", params)
    return wanted


# ---------------------------------------------------------------------------
# Macros
# ---------------------------------------------------------------------------
def mos_macro(name, cells):
    kind, width, length, fingers, drain, gate, source = MOS[name]
    finger = width / fingers
    device = cells[device_name(kind, {"w": width, "l": length, "ng": fingers})]
    macro = Macro(name)
    macro.refs.append((device, 0.0, 0.0, False))

    strips = sorted({(x0 + x1) / 2 for x0, y0, x1, y1 in rects(device, METAL1) if abs(y1 - y0 - finger) < 1e-3})
    gates = sorted({(x0, x1) for x0, y0, x1, y1 in rects(device, GATPOLY) if y1 - y0 > finger})
    if len(strips) != fingers + 1 or len(gates) != fingers:
        sys.exit(f"pga_opamp.py: {name} has {len(strips)} contact strips and {len(gates)} gates")
    active = max(x1 for x0, y0, x1, y1 in rects(device, ACTIV))
    heavy = name in HEAVY
    strap = HEAVY_STRAP if heavy else 0.3
    drop = HEAVY_DROP if heavy else 0.3

    # drop slots: gate, source, drain, then more source and drain pairs
    count = max(3, int((active - 0.5) / SLOT) + 1)
    slots = {"g": [0.25], "s": [0.25 + SLOT], "d": [0.25 + 2 * SLOT]}
    for index in range(5, count - 1, 4):
        slots["s"].append(0.25 + index * SLOT)
        slots["d"].append(0.25 + (index + 1) * SLOT)

    # source and drain straps on Metal2; an output drain runs to its strap instead
    for role, y, net in (("s", 0.3 * finger, source), ("d", 0.7 * finger, drain)):
        xs = [x for index, x in enumerate(strips) if (index % 2 == 0) == (role == "s")]
        for x in xs:
            macro.box(METAL1, x - 0.105, y - strap / 2 - 0.06, x + 0.105, y + strap / 2 + 0.06, net)
            macro.vias(VIA1, x - 0.105, y - strap / 2, x + 0.105, y + strap / 2, net)
        if net in STRAP:
            macro.box(METAL2, min(xs) - 0.2, y - strap / 2, max(xs) + 0.2, y + strap / 2, net)
            macro.straps.append((net, (min(xs) + max(xs)) / 2, y, strap / 2, METAL2))
            continue
        span = xs + slots[role]
        macro.box(METAL2, min(span) - drop / 2 - 0.05, y - strap / 2, max(span) + drop / 2 + 0.05, y + strap / 2, net)
        for x in slots[role]:
            macro.vias(VIA2, x - drop / 2, y - strap / 2, x + drop / 2, y + strap / 2, net)
            macro.ports.append((net, x, y, drop, None, strap / 2 + 0.1))

    # gate bar: poly across the finger ends, contacts, Metal1
    x0, x1 = gates[0][0], gates[-1][1]
    if x1 - x0 < 0.3:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.15, middle + 0.15
    base = finger + 0.18
    macro.box(GATPOLY, x0, base, x1, base + 0.3, gate)
    contacts = int((x1 - x0 - 0.3) / 0.36) + 1
    start = (x0 + x1) / 2 - (contacts - 1) * 0.36 / 2
    for index in range(contacts):
        macro.square(CONT, start + index * 0.36, base + 0.15, 0.16, gate)
    xg = slots["g"][0]
    macro.box(METAL1, min(x0, xg - 0.2), base + 0.04, max(x1, xg + 0.2, x0 + 0.5), base + 0.26, gate)
    macro.square(VIA1, xg, base + 0.15, 0.19, gate)
    macro.square(METAL2, xg, base + 0.15, 0.4, gate)
    macro.square(VIA2, xg, base + 0.15, 0.19, gate)
    macro.ports.append((gate, xg, base + 0.15, 0.3, None, 0.2))
    macro.top = base + 0.35
    return macro


def res_macro(name, cells):
    piece, segments, end_a, end_b = RES[name]
    device = cells[device_name("rppd", {"w": 1.0, "l": piece, "b": 0})]
    macro = Macro(name)
    low, high = -0.28, piece + 0.28
    for index in range(segments):
        macro.refs.append((device, index * RES_PITCH, 0.0, False))

    # links alternate from the bottom, so an even count ends at the top
    for index in range(segments - 1):
        y = low if index % 2 == 0 else high
        net = f"{name}_{index + 1}"
        macro.box(METAL1, index * RES_PITCH + 0.02, y - 0.15, (index + 1) * RES_PITCH + 0.98, y + 0.15, net)

    last = (segments - 1) * RES_PITCH + 0.5
    ends = [(end_a, 0.5, high), (end_b, last, high if segments % 2 == 0 else low)]
    for net, x, y in ends:
        macro.square(VIA1, x, y, 0.19, net)
        macro.square(METAL2, x, y, 0.4, net)
        side = "up" if y == high else "down"
        if y == low and name in LIFTED:
            # the lower end's drop passes the upper end one slot aside
            macro.box(METAL2, x - 0.2, y - 0.15, x + SLOT + 0.2, y + 0.15, net)
            x, side = x + SLOT, "up"
        macro.square(VIA2, x, y, 0.19, net)
        macro.ports.append((net, x, y, 0.3, side, 0.2))
    macro.top = piece + 0.61
    return macro


def cap_macro(name, cells):
    """Drawn for the left column: the strap lies to the right."""
    side, top_net, bottom_net, other = CAP[name]
    device = cells[device_name("cmim", {"w": side, "l": side})]
    macro = Macro(name)
    macro.refs.append((device, 0.0, 0.0, False))
    middle = side / 2

    if top_net in STRAP:
        # top plate: TopMetal1 out of the right side
        macro.box(TOPMETAL1, side - 1.0, middle - 0.82, side + 0.8, middle + 0.82, top_net)
        macro.straps.append((top_net, side + 0.8, middle, 0.82, TOPMETAL1))
        # bottom plate: Metal5 tab up or down
        x = 0.3 * side
        y = side + 2.2 if other == "up" else -2.2
        edge = side + 0.3 if other == "up" else -0.3
        macro.box(METAL5, x - 0.5, edge, x + 0.5, y + (0.4 if other == "up" else -0.4), bottom_net)
        macro.stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, 2, 4, bottom_net)
        macro.ports.append((bottom_net, x, y, 0.3, other, 0.3))
        macro.top = max(side + 0.6, y + 0.4)
    else:
        # bottom plate: Metal5 out of the right side
        macro.box(METAL5, side + 0.3, middle - 0.8, side + 1.0, middle + 0.8, bottom_net)
        macro.straps.append((bottom_net, side + 1.0, middle, 0.8, METAL5))
        # top plate: TopMetal1 tab down to a via stack clear of the bottom plate
        x = 0.3 * side
        y = -1.7 if other == "down" else side + 1.7
        inner = 1.0 if other == "down" else side - 1.0
        macro.box(TOPMETAL1, x - 0.82, inner, x + 0.82, y + (-0.7 if other == "down" else 0.7), top_net)
        macro.square(TOPVIA1, x, y, 0.42, top_net)
        macro.square(METAL5, x, y, 0.7, top_net)
        macro.stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, 2, 4, top_net)
        macro.ports.append((top_net, x, y, 0.3, other, 0.3))
        macro.top = max(side + 0.6, y + 0.7)
    return macro


def make_macro(name, cells):
    if name in MOS:
        return mos_macro(name, cells)
    if name in RES:
        return res_macro(name, cells)
    return cap_macro(name, cells)


# ---------------------------------------------------------------------------
# Taps and rings
# ---------------------------------------------------------------------------
# Stripes are rows of 4 um tap cells 0.3 um apart, joined on Metal1.
TILE = 4.0
TILE_PITCH = 4.3
TAP_MARGIN = 1.6
TILES = {
    "ptap1_h": ("ptap1", {"w": TILE, "l": 1.0}),
    "ptap1_v": ("ptap1", {"w": 1.0, "l": TILE}),
    "ntap1_h": ("ntap1", {"w": TILE, "l": 1.0}),
}


def tiled(length):
    """Length of the shortest stripe of whole tiles at least this long."""
    return max(1, math.ceil((length + 0.3) / TILE_PITCH - 1e-6)) * TILE_PITCH - 0.3


def stripe(art, cells, kind, x0, y0, length, net, vertical=False):
    count = max(1, math.ceil((length + 0.3) / TILE_PITCH - 1e-6))
    cell = cells[f"{kind}_{'v' if vertical else 'h'}"]
    for index in range(count):
        offset = index * TILE_PITCH
        art.refs.append((cell, x0, y0 + offset, False) if vertical else (cell, x0 + offset, y0, False))
    end = count * TILE_PITCH - 0.3
    if vertical:
        art.box(METAL1, x0 + 0.1, y0 + 0.1, x0 + 0.9, y0 + end - 0.1, net)
    else:
        art.box(METAL1, x0 + 0.1, y0 + 0.1, x0 + end - 0.1, y0 + 0.9, net)
    if kind == "ptap1":
        # one implant over the whole stripe, so the gaps between cells leave no pSD notch
        if vertical:
            art.box(PSD, x0 - 0.03, y0 - 0.03, x0 + 1.03, y0 + end + 0.03, net)
        else:
            art.box(PSD, x0 - 0.03, y0 - 0.03, x0 + end + 0.03, y0 + 1.03, net)
    return end


def ring(art, cells, x0, y0, width, height, net):
    """Substrate ring of whole tiles, outer corner at x0, y0."""
    across = stripe(art, cells, "ptap1", x0, y0, width, net)
    side = stripe(art, cells, "ptap1", x0, y0 + 1.3, height - 2.6, net, vertical=True)
    x1, y1 = x0 + across, y0 + side + 2.6
    stripe(art, cells, "ptap1", x1 - 1.0, y0 + 1.3, side, net, vertical=True)
    stripe(art, cells, "ptap1", x0, y1 - 1.0, across, net)
    for edge in (x0, x1 - 1.0):
        art.box(METAL1, edge + 0.1, y0 + 0.1, edge + 0.9, y1 - 0.1, net)
        art.box(PSD, edge - 0.03, y0 - 0.03, edge + 1.03, y1 + 0.03, net)
    return x1, y1


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
class Group:
    def __init__(self, spec, cells):
        self.place, self.well, self.tap, self.tap_net, self.guard, names = spec
        self.items = []
        for entry in names:
            if isinstance(entry, float):
                self.items.append((None, entry, False))
                continue
            macro = make_macro(entry.lstrip("~"), cells)
            x0, _, x1, _ = macro.bounds()
            self.items.append((macro, x1 - x0, entry.startswith("~")))
        self.inner = sum(width for _, width, _ in self.items) + DEVICE_GAP * (len(self.items) - 1)
        self.width = self.inner
        if self.tap:
            self.width = tiled(self.inner + 2 * TAP_MARGIN)
        macros = [macro for macro, _, _ in self.items if macro]
        self.top = max(macro.top for macro in macros)
        self.bottom = min(macro.bounds()[1] for macro in macros)
        self.tap_y = self.top + 0.7
        high = self.tap_y + (1.4 if self.well else 1.0) if self.tap else self.top
        low = self.bottom - (0.1 if self.well else 0.0)
        self.reach = [low, high]  # from the row's base
        self.margin = 0.0
        self.outer = self.width
        if self.guard:
            # a ring of whole tiles round the well, centred on it
            self.outer = tiled(self.width + 2 * (0.4 + GUARD_SPACE + 1.0))
            self.margin = (self.outer - self.width) / 2
            rise = tiled(high - low + 2 * (GUARD_SPACE + 1.0) - 2.6) + 2.6
            lift = (rise - (high - low)) / 2
            self.reach = [low - lift, high + lift]


def core_width(groups):
    core = [group for group in groups if group.place == "core"]
    if len(groups) - len(core) > len({group.place for group in groups} - {"core"}):
        sys.exit("pga_opamp.py: a row has more than one group in a column")
    return sum(group.outer for group in core) + GROUP_GAP * (len(core) - 1)


def draw_group(art, cells, group, left, base):
    ports, straps = [], []
    inner_left = left + group.margin
    cursor = inner_left + (group.width - group.inner) / 2
    for macro, width, mirrored in group.items:
        if macro:
            found, wide = macro.place(art, cursor, base, mirrored)
            ports += found
            straps += wide
        cursor += width + DEVICE_GAP
    right = inner_left + group.width
    if group.tap:
        tap_y = base + group.tap_y
        stripe(art, cells, group.tap, inner_left, tap_y, group.width, group.tap_net)
        for xt in (inner_left + 0.5, right - 0.5):
            art.stack(xt - 0.1, tap_y + 0.4, xt + 0.1, tap_y + 0.6, 0, 2, group.tap_net)
            art.square(METAL2, xt, tap_y + 0.5, 0.4, group.tap_net)
            ports.append((group.tap_net, xt, tap_y + 0.5, 0.3, None, 0.2))
    if group.well:
        art.box(NWELL, inner_left - 0.4, base + group.bottom - 0.1, right + 0.4, base + group.tap_y + 1.4, group.well)
    if group.guard:
        x0, y0 = left, base + group.reach[0]
        x1, y1 = ring(art, cells, x0, y0, group.outer, group.reach[1] - group.reach[0], "VSS")
        if x1 > left + group.outer + 1e-6 or y1 > base + group.reach[1] + 1e-6:
            sys.exit(f"pga_opamp.py: the guard ring of {group.items} is larger than its group")
        for xt in (x0 + 0.5, x1 - 0.5):
            art.stack(xt - 0.1, y0 + 0.4, xt + 0.1, y0 + 0.6, 0, 2, "VSS")
            art.square(METAL2, xt, y0 + 0.5, 0.4, "VSS")
            ports.append(("VSS", xt, y0 + 0.5, 0.3, "down", 0.2))
    return ports, straps


# ---------------------------------------------------------------------------
# Channels and lanes
# ---------------------------------------------------------------------------
def track(entry):
    """Kind, nets and width of one entry of a channel's table."""
    if isinstance(entry, str):
        return "shared", (entry,), TRACK_WIDTH.get(entry, TRACK)
    if isinstance(entry[1], float):
        return "shared", entry[:1], entry[1]
    width = max(TRACK_WIDTH.get(net, TRACK) for net in entry[:2])
    return ("pair" if len(entry) == 2 else "crossed"), entry[:2], width


def channel_height(entries):
    widths = []
    for entry in entries:
        kind, _, width = track(entry)
        widths += [width] * (2 if kind == "crossed" else 1)
    return sum(widths) + TRACK_SPACE * (len(widths) - 1) + 2 * CHANNEL_MARGIN


def lane_places(core_half):
    """x of every lane on the right; the left ones mirror them."""
    places, x, previous = [], core_half + LANE_START, 0.0
    for lane in LANES:
        width = max(LANE_WIDTH.get(net, TRACK) for pair in lane for net in pair)
        x += previous / 2 + width / 2
        places.append(x)
        x += LANE_SPACE
        previous = width
    return places, x + previous / 2


class Piece:
    """One Metal4 track of one net over one side of the axis."""

    def __init__(self, net, y, side, width, inner):
        self.net, self.y, self.side, self.width = net, y, side, width
        self.inner = inner  # fixed inner end of a crossed piece
        self.points = []    # (x, reach)
        self.drops = []     # (x, width)

    def holds(self, x):
        return self.side == "all" or (x < 0) == (self.side == "left")


def route_channel(art, index, top, entries, down, up, lanes, spines, edges, pins):
    """Tracks, crossings and drops of one channel; returns its pieces."""
    pieces, y = [], top - CHANNEL_MARGIN
    for entry in entries:
        kind, nets, width = track(entry)
        if kind == "shared":
            pieces.append(Piece(nets[0], y - width / 2, "all", width, None))
            y -= width + TRACK_SPACE
            continue
        left, right = nets
        upper = y - width / 2
        if kind == "pair":
            pieces += [Piece(left, upper, "left", width, None), Piece(right, upper, "right", width, None)]
            y -= width + TRACK_SPACE
            continue
        lower = upper - width - TRACK_SPACE
        reach = CROSS_HALF - TRACK / 2
        pieces += [Piece(left, upper, "left", width, reach), Piece(right, upper, "right", width, reach),
                   Piece(right, lower, "left", width, reach), Piece(left, lower, "right", width, reach)]
        cross(art, left, right, upper, lower, width)
        y -= 2 * width + 2 * TRACK_SPACE

    # drops from the row above land on a net's top piece, from below on its bottom one;
    # pin stubs come down from the top edge
    stubs = [(net, x, edges["top"], TRACK_WIDTH.get(net, TRACK), None, 0.0)
             for net, edge, channel, x in pins if channel == index and edge == "top"]
    for ports, from_above in ((down + stubs, True), (up, False)):
        for net, x, py, width, _, extra in ports:
            found = [piece for piece in pieces if piece.net == net and piece.holds(x)]
            if not found:
                sys.exit(f"pga_opamp.py: channel {index} has no track of {net} at x = {x:.2f}")
            piece = max(found, key=lambda p: p.y) if from_above else min(found, key=lambda p: p.y)
            if piece.inner is not None and abs(x) < CROSS_HALF + 0.5:
                sys.exit(f"pga_opamp.py: channel {index}: a drop of {net} at x = {x:.2f} is in the crossing")
            low = min(py - extra, piece.y - piece.width / 2)
            high = max(py + extra, piece.y + piece.width / 2)
            art.box(METAL3, x - width / 2, low, x + width / 2, high, net)
            band = (piece.y - piece.width / 2, piece.y + piece.width / 2)
            near = [(other, size) for other, size in piece.drops if abs(other - x) < (size + width) / 2 + 0.45]
            if near:
                # two drops of one net side by side share the first one's vias
                other, size = near[0]
                art.box(METAL3, min(x - width / 2, other - size / 2), band[0],
                        max(x + width / 2, other + size / 2), band[1], net)
            else:
                art.vias(VIA3, x - width / 2, band[0], x + width / 2, band[1], net)
            piece.drops.append((x, width))
            piece.points.append((x, width / 2 + 0.15))

    # lanes and pins
    for piece in pieces:
        for (net, side), x in lanes.items():
            if net == piece.net and (piece.side == "all" or piece.side == side):
                width = LANE_WIDTH.get(net, STRAP_WIDTH if net in STRAP else TRACK)
                piece.points.append((x, width / 2 + 0.15))
                spines[(net, side)].append((piece.y, piece.width, True))
        for net, edge, channel, x in pins:
            if channel != index or net != piece.net:
                continue
            if edge in ("left", "right") and piece.side in ("all", edge):
                piece.points.append((edges[edge], 0.0))

    # symmetric extents: a shared piece about the axis, a pair's pieces as mirror images
    for piece in pieces:
        if not piece.points:
            sys.exit(f"pga_opamp.py: channel {index}: the track of {piece.net} ({piece.side}) joins nothing")
    for piece in pieces:
        if piece.side == "all":
            outer = max(abs(x) + reach for x, reach in piece.points)
            art.box(METAL4, -outer, piece.y - piece.width / 2, outer, piece.y + piece.width / 2, piece.net)
    halves = [piece for piece in pieces if piece.side != "all"]
    for piece in halves:
        twin = [other for other in halves if other.y == piece.y and other.side != piece.side][0]
        both = piece.points + twin.points
        outer = max(abs(x) + reach for x, reach in both)
        inner = piece.inner if piece.inner is not None else min(abs(x) - reach for x, reach in both)
        if piece.inner is None and inner < TRACK:
            sys.exit(f"pga_opamp.py: channel {index}: {piece.net} and {twin.net} meet on the axis")
        sign = -1 if piece.side == "left" else 1
        art.box(METAL4, sign * inner, piece.y - piece.width / 2, sign * outer, piece.y + piece.width / 2, piece.net)
    return pieces


def cross(art, left, right, upper, lower, width):
    """The left net steps over on Metal5, the right one under on Metal3."""
    g, half = CROSS_HALF, TRACK / 2
    # left net: upper track on the left to the lower one on the right
    art.box(METAL5, -g - half, upper - half, g + half, upper + half, left)
    art.box(METAL5, g - half, lower - half, g + half, upper + half, left)
    art.square(VIA4, -g, upper, 0.19, left)
    art.square(VIA4, g, lower, 0.19, left)
    art.square(METAL4, -g, upper, 0.3, left)
    art.square(METAL4, g, lower, 0.3, left)
    # right net: lower track on the left to the upper one on the right
    art.box(METAL3, -g - half, lower - half, -g + half, upper + half, right)
    art.box(METAL3, -g - half, upper - half, g + half, upper + half, right)
    art.square(VIA3, -g, lower, 0.19, right)
    art.square(VIA3, g, upper, 0.19, right)


def draw_spines(art, spines, lanes):
    for (net, side), points in spines.items():
        x = lanes[(net, side)]
        width = LANE_WIDTH.get(net, STRAP_WIDTH if net in STRAP else TRACK)
        ys = [y for y, _, _ in points]
        low = min(y - w / 2 for y, w, _ in points) - 0.15
        high = max(y + w / 2 for y, w, _ in points) + 0.15
        art.box(METAL3, x - width / 2, low, x + width / 2, high, net)
        for y, w, via in points:
            if via:
                art.vias(VIA3, x - width / 2, y - w / 2, x + width / 2, y + w / 2, net)
        if len(ys) < 2 and net not in STRAP:
            sys.exit(f"pga_opamp.py: the lane of {net} on the {side} joins one track only")


def strap_links(art, straps, lanes, spines):
    """Output drains and plates straight to their strap."""
    done = []
    for net, x, y, half, layer in straps:
        side = "left" if x < 0 else "right"
        xs = lanes[(net, side)]
        reach = STRAP_WIDTH / 2
        end = reach + (0.15 if layer == TOPMETAL1 else 0.0)
        art.box(layer, x, y - half, xs + (end if xs > x else -end), y + half, net)
        if any(abs(y - other) < half + size + 0.5 and (layer, side) == key for other, size, key in done):
            # a plate behind another one's tab shares its vias
            continue
        done.append((y, half, (layer, side)))
        x0, x1 = xs - reach, xs + reach
        if layer == METAL2:
            art.vias(VIA2, x0, y - half, x1, y + half, net)
            spines[(net, side)].append((y, 2 * half, False))
            continue
        if layer == TOPMETAL1:
            art.square(TOPVIA1, xs, y, 0.42, net)
            half = 0.6
        art.box(METAL5, x0, y - half, x1, y + half, net)
        art.vias(VIA4, x0, y - half, x1, y + half, net)
        art.box(METAL4, x0, y - half, x1, y + half, net)
        spines[(net, side)].append((y, 2 * half, True))


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def check(art):
    """Shorts, spacing and notches on the routing layers, spacing of vias."""
    errors = []
    rules = dict(SPACE)
    rules.update({via: 0.22 for via in VIAS})
    rules[TOPVIA1] = 0.42
    for layer, space in rules.items():
        shapes = sorted(set(s for s in art.shapes if s[0] == layer), key=lambda s: s[1])
        for index, (_, x0, y0, x1, y1, net) in enumerate(shapes):
            for _, a0, b0, a1, b1, other in shapes[index + 1:]:
                if a0 >= x1 + space:
                    break
                if b0 >= y1 + space or y0 >= b1 + space:
                    continue
                gap_x, gap_y = max(a0 - x1, x0 - a1), max(b0 - y1, y0 - b1)
                if gap_x > 0 and gap_y > 0 and math.hypot(gap_x, gap_y) >= space:
                    continue
                gap = max(gap_x, gap_y)
                same = other == net and layer not in rules.keys() - SPACE.keys()
                if same and 1e-6 < gap < space - 1e-6 and filled(shapes, net, (x0, y0, x1, y1), (a0, b0, a1, b1)):
                    continue
                if (same and 1e-6 < gap < space - 1e-6) or (not same and gap < space - 1e-6):
                    errors.append(f"{layer}: {net} ({x0:.3f},{y0:.3f};{x1:.3f},{y1:.3f}) and {other} ({a0:.3f},{b0:.3f};{a1:.3f},{b1:.3f})")
    if errors:
        sys.exit("pga_opamp.py: nets too close\n  " + "\n  ".join(errors[:40]) + f"\n  ({len(errors)} in all)")


def filled(shapes, net, first, second):
    """Whether one more shape of the net covers the notch between two."""
    x0 = min(max(first[0], second[0]), min(first[2], second[2]))
    x1 = max(max(first[0], second[0]), min(first[2], second[2]))
    y0 = min(max(first[1], second[1]), min(first[3], second[3]))
    y1 = max(max(first[1], second[1]), min(first[3], second[3]))
    return any(other == net and a0 <= x0 + 1e-6 and b0 <= y0 + 1e-6 and a1 >= x1 - 1e-6 and b1 >= y1 - 1e-6
               and (a0, b0, a1, b1) not in (first, second) for _, a0, b0, a1, b1, other in shapes)


def report(art):
    """Metal3 and Metal4 length and crossings of each net."""
    length = collections.defaultdict(lambda: [0.0, 0.0, 0])
    verticals = [s for s in art.shapes if s[0] == METAL3]
    tracks = [s for s in art.shapes if s[0] == METAL4]
    for layer, x0, y0, x1, y1, net in verticals + tracks:
        length[net][0 if layer == METAL3 else 1] += max(x1 - x0, y1 - y0)
    for _, x0, y0, x1, y1, net in verticals:
        for _, a0, b0, a1, b1, other in tracks:
            if other != net and x0 < a1 and a0 < x1 and y0 < b1 and b0 < y1:
                length[net][2] += 1
                length[other][2] += 1
    print(f"{'net':6s} {'Metal3 um':>10s} {'Metal4 um':>10s} {'crossings':>10s}")
    for net in sorted(length, key=str):
        metal3, metal4, crossings = length[net]
        print(f"{net:6s} {metal3:10.1f} {metal4:10.1f} {crossings:10d}")


# ---------------------------------------------------------------------------
# Assembly
# ---------------------------------------------------------------------------
def build(devices_gds, show):
    placed = [entry.lstrip("~") for _, _, groups in ROWS for *_, names in groups for entry in names
              if isinstance(entry, str)]
    missing = sorted((set(MOS) | set(RES) | set(CAP)) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    unknown = sorted(set(placed) - set(MOS) - set(RES) - set(CAP))
    if missing or twice or unknown or len(CHANNELS) != len(ROWS):
        sys.exit(f"pga_opamp.py: floorplan misses {missing}, repeats {twice}, names unknown {unknown}")

    source = gdstk.read_gds(str(devices_gds))
    cells = {cell.name: cell for cell in source.cells}
    rows = [(name, upward, [Group(spec, cells) for spec in specs]) for name, upward, specs in ROWS]

    # across: core, lanes, guard stripe, strap, column, ring
    core_half = max(core_width(groups) for _, _, groups in rows) / 2
    places, lanes_end = lane_places(core_half)
    guard_x = lanes_end + GUARD_GAP
    strap_x = guard_x + 1.0 + STRAP_GAP + STRAP_WIDTH / 2
    column_x = strap_x + STRAP_WIDTH / 2 + COLUMN_GAP
    column = max([group.outer for _, _, groups in rows for group in groups if group.place != "core"] + [0.0])
    across = tiled(2 * (column_x + column + RING_GAP) + 2.0)
    edge = across / 2
    lanes = {}
    for lane, x in zip(LANES, places):
        for left, right in lane:
            lanes[(left, "left")] = -x
            lanes[(right, "right")] = x
    lanes[(STRAP[0], "left")] = -strap_x
    lanes[(STRAP[1], "right")] = strap_x

    # down: ring, then channel and row in turn
    art = Art()
    y = -1.0 - RING_GAP
    channel_tops, bases = [], []
    for (name, upward, groups), entries in zip(rows, CHANNELS):
        channel_tops.append(y)
        y -= channel_height(entries)
        high = max(group.reach[1] for group in groups)
        low = min(group.reach[0] for group in groups)
        bases.append(y - high)
        y -= high - low
    bottom = y - RING_GAP - 1.0
    ring_top = ring(art, cells, -edge, bottom, across, 0.0 - bottom, "VSS")
    if abs(ring_top[0] - edge) > 1e-6:
        sys.exit("pga_opamp.py: the ring is not centred")
    top_edge = ring_top[1]
    edges = {"left": -edge, "right": edge, "top": top_edge, "bottom": bottom}

    # rows
    row_ports, straps = [], []
    for (name, upward, groups), base in zip(rows, bases):
        x = -core_width(groups) / 2
        found = []
        for group in groups:
            if group.place == "core":
                left = x
                x += group.outer + GROUP_GAP
            elif group.place == "left":
                left = -column_x - group.outer
            else:
                left = column_x
            ports, wide = draw_group(art, cells, group, left, base)
            found += ports
            straps += wide
        down = [port for port in found if (port[4] or ("up" if port[0] in upward else "down")) == "down"]
        up = [port for port in found if (port[4] or ("up" if port[0] in upward else "down")) == "up"]
        row_ports.append((down, up))

    # channels, each between the row above and its own row
    spines = collections.defaultdict(list)
    strap_links(art, straps, lanes, spines)
    for index, entries in enumerate(CHANNELS):
        down = row_ports[index - 1][0] if index else []
        up = row_ports[index][1]
        route_channel(art, index, channel_tops[index], entries, down, up, lanes, spines, edges, PINS)
    last_down = row_ports[-1][0]
    if last_down:
        sys.exit(f"pga_opamp.py: the last row has ports going down: {last_down}")

    # substrate: ring stripes on Metal4 to the VSS lanes, guard stripes between core and columns
    for y in (bottom + 0.5, top_edge - 0.5):
        art.box(METAL4, -edge + 0.1, y - 0.4, edge - 0.1, y + 0.4, "VSS")
        for xs in (-edge + 0.5, edge - 0.5, -guard_x - 0.5, guard_x + 0.5):
            art.stack(xs - 0.2, y - 0.2, xs + 0.2, y + 0.2, 0, 3, "VSS")
        for side in ("left", "right"):
            spines[("VSS", side)].append((y, 0.8, True))
    height = top_edge - bottom
    for x0 in (-guard_x - 1.0, guard_x):
        stripe(art, cells, "ptap1", x0, bottom + 1.3, height - 2.6, "VSS", vertical=True)
        art.box(METAL1, x0 + 0.1, bottom + 0.1, x0 + 0.9, top_edge - 0.1, "VSS")
        art.box(PSD, x0 - 0.03, bottom - 0.03, x0 + 1.03, top_edge + 0.03, "VSS")
    draw_spines(art, spines, lanes)

    # pins on the edge
    for net, side, channel, x in PINS:
        if side == "top":
            width = TRACK_WIDTH.get(net, TRACK)
            box, layer = (x - width / 2, top_edge - 1.0, x + width / 2, top_edge), METAL3
        elif side == "bottom":
            box, layer = (x - 0.5, bottom + 0.1, x + 0.5, bottom + 0.9), METAL4
        else:
            found = [s for s in art.shapes if s[0] == METAL4 and s[5] == net and
                     (s[1] <= -edge + 1e-6 if side == "left" else s[3] >= edge - 1e-6)]
            if not found:
                sys.exit(f"pga_opamp.py: the port {net} does not reach the {side} edge")
            _, x0, y0, x1, y1, _ = found[0]
            inside = -edge + 1.0 if side == "left" else edge - 1.0
            box, layer = (edges[side], y0, inside, y1), METAL4
        art.box(PIN[layer], *box, net)
        art.labels.append((net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, layer))

    check(art)
    if show:
        report(art)

    # write out
    library = gdstk.Library("pga_opamp")
    for cell in source.cells:
        library.add(cell)
    top = gdstk.Cell("pga_opamp")
    library.add(top)
    for layer, x0, y0, x1, y1, net in art.shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for cell, x, y, mirrored in art.refs:
        if mirrored:
            top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (snap(x), snap(y))))
    for net, x, y, layer in art.labels:
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"pga_opamp: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    return library


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gds/pga_opamp.gds"))
    parser.add_argument("--devices", default=str(ROOT / "build/layout/pga_opamp_devices.gds"))
    parser.add_argument("--report", action="store_true", help="print each net's wire lengths and crossings")
    args = parser.parse_args()

    devices = Path(args.devices)
    draw_devices(requests(), devices)
    library = build(devices, args.report)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
