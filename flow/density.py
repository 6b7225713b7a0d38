# ---------------------------------------------------------------------------
# density.py  layer density of a GDS, as the kit's deck takes it
# ---------------------------------------------------------------------------
import hashlib
import os
import sys

import pya

# layer           number  slit
LAYERS = {
    "Activ":     (1,   None),
    "GatPoly":   (5,   None),
    "Metal1":    (8,   24),
    "Metal2":    (10,  24),
    "Metal3":    (30,  24),
    "Metal4":    (50,  24),
    "Metal5":    (67,  24),
    "TopMetal1": (126, 24),
    "TopMetal2": (134, 24),
}
FILLER = 22

if not globals().get("report_file"):
    print("density.py: -rd report_file=... is not given", file=sys.stderr)
    sys.exit(1)
view = pya.CellView.active()
if view is None or not view.is_valid():
    print("density.py: no layout given", file=sys.stderr)
    sys.exit(1)
layout = view.layout()
top = layout.top_cell()
extent = top.bbox()
with open(view.filename(), "rb") as handle:
    digest = hashlib.sha256(handle.read()).hexdigest()


def shapes(number, datatype):
    region = pya.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
    region.merge()
    return region


# Density is taken over the top cell's extent, drawn and filler shapes
# merged, less the slits.
area = pya.Region(extent).area()
lines = [f"gds {os.path.basename(view.filename())} sha256 {digest}",
         f"cell {top.name} extent {extent.width() * layout.dbu:.3f} x "
         f"{extent.height() * layout.dbu:.3f} um",
         "layer        drawn %  filler %  total %"]
for name, (number, slit) in LAYERS.items():
    drawn, filler = shapes(number, 0), shapes(number, FILLER)
    if slit is not None:
        drawn -= shapes(number, slit)
        filler -= shapes(number, slit)
    total = drawn + filler
    total.merge()
    lines.append(f"{name:<12} {100 * drawn.area() / area:7.2f}  {100 * filler.area() / area:8.2f}  "
                 f"{100 * total.area() / area:7.2f}")
with open(report_file, "w") as handle:
    handle.write("\n".join(lines) + "\n")
