# ---------------------------------------------------------------------------
# fill.py  density fill of the routed block's GDS
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

import pya

KIT_MACROS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" \
    / "tech" / "macros"
GRID = 0.005
FILLER = 22

# the kit's filler macros, with the inset of their seal frame from the die edge
KIT_GROUPS = {
    "ActGatP":  (0.40, ["Activ", "GatPoly"]),
    "TopMetal": (1.50, ["TopMetal1", "TopMetal2"]),
}

# Metal2 and Metal3 carry most of the core's routing, so their tiles are
# larger and closer to make up the density in the margins. Metal4 and Metal5
# are nearly empty and get a sparser pattern, to stay well below 60 %.
# layer           number  slit  filler space  tile sizes (um)
LAYERS = {
    "Activ":     (1,   None, 0.42, [3.4, 1.0]),
    "GatPoly":   (5,   None, 0.80, []),
    "Metal1":    (8,   24,   0.60, [3.0, 1.5, 1.0]),
    "Metal2":    (10,  24,   0.50, [4.5, 2.0, 1.0]),
    "Metal3":    (30,  24,   0.50, [4.5, 2.0, 1.0]),
    "Metal4":    (50,  24,   0.90, [3.0, 1.5, 1.0]),
    "Metal5":    (67,  24,   0.90, [3.0, 1.5, 1.0]),
    "TopMetal1": (126, 24,   3.00, [5.0]),
    "TopMetal2": (134, 24,   3.00, [5.0]),
}

# spacing of filler to drawn shapes of its own layer (the deck's AFil.c1,
# GFil.d, MxFil.c and TMxFil.c)
CLEARANCE = {"Activ": 0.42, "GatPoly": 1.10, "Metal": 0.42, "TopMetal": 3.00}


def fail(message):
    print(f"fill.py: {message}", file=sys.stderr)
    sys.exit(1)


if not globals().get("out_gds"):
    fail("-rd out_gds=... is not given")

view = pya.CellView.active()
if view is None or not view.is_valid():
    fail("no layout given")
layout = view.layout()
top = layout.top_cell()
die = top.bbox()
dbu = layout.dbu


def units(value):
    return int(round(value / dbu))


def shapes(number, datatype):
    region = pya.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
    region.merge()
    return region


def band(region, distance):
    return region.sized(units(distance)) - region.sized(-units(distance))


def inside(inset):
    return pya.Region(die.enlarged(-units(inset), -units(inset)))


def clearance(name):
    return CLEARANCE["TopMetal" if name.startswith("TopMetal") else
                     "Metal" if name.startswith("Metal") else name]


# ---------------------------------------------------------------------------
# the kit's filler
# ---------------------------------------------------------------------------
# The kit's macros fill only the inside of the seal ring (EdgeSeal holes),
# and a block has no seal ring, so on their own they leave the GDS as it was.
# A temporary frame on EdgeSeal around the die stands in for the ring while
# they run, inset from the die edge by half the filler space to keep the
# fill clear of any neighbour.
seal = layout.layer(39, 0)
if not shapes(39, 0).is_empty():
    fail("the block already holds EdgeSeal shapes")
kit_tiles = {}
for group, (inset, names) in KIT_GROUPS.items():
    macro = KIT_MACROS / f"sg13g2_filler_{group}.lym"
    if not macro.is_file():
        fail(f"{macro}: missing")
    before = {name: shapes(LAYERS[name][0], FILLER).count() for name in names}
    frame = pya.Region(die.enlarged(units(10), units(10))) - inside(inset)
    frame_shapes = [top.shapes(seal).insert(polygon) for polygon in frame.each()]
    pya.Macro(str(macro)).run()

    # KLayout erases shapes only in editable mode (klayout -e)
    for shape in frame_shapes:
        top.shapes(seal).erase(shape)
    for name in names:
        kit_tiles[name] = shapes(LAYERS[name][0], FILLER).count() - before[name]
        if kit_tiles[name] <= 0:
            fail(f"the kit's {group} filler placed nothing on {name}")
if not shapes(39, 0).is_empty():
    fail("the temporary EdgeSeal frame is still there")

# block prefix, so the fill cells never merge with a chip's own
for cell in list(layout.each_cell()):
    if cell.name.endswith("_FILL_CELL"):
        cell.name = f"{top.name}_{cell.name}"


# ---------------------------------------------------------------------------
# free space of each layer
# ---------------------------------------------------------------------------
trans = shapes(26, 0)
no_metal_fill = shapes(160, 0)


def free_activ():
    """The kit's own exclusions for Activ and GatPoly filler, and its filler."""
    drawn = shapes(1, 0)
    gatpoly, contact = shapes(5, 0), shapes(6, 0)
    implant = shapes(14, 0) + shapes(7, 21) + shapes(28, 0)
    keep = (gatpoly + contact + drawn + implant + trans).sized(units(1.1))
    keep += drawn.sized(units(0.42)) + band(shapes(31, 0), 1.1) + band(shapes(46, 21), 1.5)
    keep += shapes(1, 23) + shapes(5, 23)
    keep += (shapes(1, FILLER) + shapes(5, FILLER)).sized(units(LAYERS["Activ"][2]))
    return inside(KIT_GROUPS["ActGatP"][0]) - keep


def free_metal(name):
    number, slit, space, _ = LAYERS[name]
    top_metal = name.startswith("TopMetal")
    drawn = shapes(number, 0) + shapes(number, 2)
    keep = drawn.sized(units(clearance(name))) + trans.sized(units(4.9 if top_metal else 1.0))
    keep += shapes(number, 23) + shapes(number, slit) + no_metal_fill
    keep += shapes(number, FILLER).sized(units(space))
    return inside(KIT_GROUPS["TopMetal"][0] if top_metal else space / 2) - keep


# ---------------------------------------------------------------------------
# tiles
# ---------------------------------------------------------------------------
# Each tile is placed with a footprint of half the filler space around it,
# and footprints never overlap, so tiles from different passes and from
# neighbouring free polygons keep the full space. The search runs on the
# 5 nm grid, where each free polygon gets its own best origin.
def tiles(free, sizes, space):
    scale = units(GRID)
    margin = int(round(space / 2 / GRID))
    region = free.sized(units(space / 2)).transformed(pya.ICplxTrans(1.0 / scale)).sized(-1)
    scratch = pya.Layout()
    scratch.dbu = GRID
    host = scratch.create_cell("host")
    boxes = []
    for size in sizes:
        step = int(round(size / GRID)) + 2 * margin
        footprint = pya.Box(0, 0, step, step)
        tile = scratch.create_cell(f"tile_{size:g}")
        left = pya.Region()
        host.fill_region(region, tile.cell_index(), footprint, pya.Vector(step, 0),
                         pya.Vector(0, step), None, left, pya.Vector(0, 0), None)
        for instance in host.each_inst():
            if instance.cell_index != tile.cell_index():
                continue
            for placement in instance.cell_inst.each_trans():
                corner = placement.disp * scale
                boxes.append(pya.Box(corner.x + margin * scale, corner.y + margin * scale,
                                     corner.x + (step - margin) * scale,
                                     corner.y + (step - margin) * scale))
        region = left
    return boxes


fill_cell = layout.create_cell(f"{top.name}_density_fill")
placed = {}
for name, (number, _, space, sizes) in LAYERS.items():
    if not sizes:
        placed[name] = []
        continue
    free = free_activ() if name == "Activ" else free_metal(name)
    placed[name] = tiles(free, sizes, space)


# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------
# Tiles that break a spacing rule against the kit's filler or the drawn
# shapes, or lie off the 5 nm grid, are dropped. What is left must be clean.
def faults(name, boxes):
    number, _, space, _ = LAYERS[name]
    ours = pya.Region(boxes)
    if ours.merged().count() != len(boxes):
        fail(f"{name}: tiles touch or overlap")
    every = ours + shapes(number, FILLER)
    drawn = shapes(number, 0) + shapes(number, 2)
    markers = every.space_check(units(space)).polygons()
    markers += every.separation_check(drawn, units(clearance(name))).polygons()
    markers += every & drawn
    if name == "Activ":
        markers += ours.separation_check(shapes(5, FILLER), units(space)).polygons()
        markers += ours & shapes(5, FILLER)
    step = units(GRID)
    off_grid = [box for box in boxes
                if any(value % step for value in (box.left, box.bottom, box.right, box.top))]
    return markers, off_grid


removed = 0
for name, boxes in placed.items():
    markers, off_grid = faults(name, boxes)
    if not markers.is_empty() or off_grid:
        near = pya.Region(boxes)
        near.merged_semantics = False
        bad = {polygon.bbox() for polygon in near.interacting(markers).each()} | set(off_grid)
        boxes = [box for box in boxes if box not in bad]
        removed += len(placed[name]) - len(boxes)
        placed[name] = boxes
        markers, off_grid = faults(name, boxes)
        if not markers.is_empty() or off_grid:
            fail(f"{name}: filler still breaks a spacing rule or the grid")
    layer = layout.layer(LAYERS[name][0], FILLER)
    for box in boxes:
        fill_cell.shapes(layer).insert(box)

# ---------------------------------------------------------------------------
# fill cell
# ---------------------------------------------------------------------------
# The kit's fill cells and the tiles go under one cell, written alone. The
# flow merges it into the block as a child of the top cell.
for instance in list(top.each_inst()):
    if instance.cell.name.endswith("_FILL_CELL"):
        fill_cell.insert(instance.cell_inst)
if not fill_cell.bbox().inside(die):
    fail(f"fill extends to {fill_cell.bbox()}, outside the block's extent {die}")

options = pya.SaveLayoutOptions()
options.select_cell(fill_cell.cell_index())
layout.write(out_gds, options)

summary = ["layer        kit tiles  own tiles"]
summary += [f"{name:<12} {kit_tiles.get(name, 0):9d}  {len(placed[name]):9d}" for name in LAYERS]
summary.append(f"tiles dropped by the checks: {removed}")
print("\n".join(summary))
