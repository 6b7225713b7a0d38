#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py  small picture of a drawn cell
# ---------------------------------------------------------------------------
import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

#   layer        colour     alpha
STYLE = {
    (31, 0):   ("#c8e6c9", 0.5),   # NWell
    (1, 0):    ("#43a047", 0.8),   # Activ
    (5, 0):    ("#e53935", 0.8),   # GatPoly
    (128, 0):  ("#8d6e63", 0.8),   # PolyRes
    (8, 0):    ("#1e88e5", 0.35),  # Metal1
    (10, 0):   ("#8e24aa", 0.35),  # Metal2
    (30, 0):   ("#fb8c00", 0.35),  # Metal3
    (50, 0):   ("#00897b", 0.35),  # Metal4
    (67, 0):   ("#5d4037", 0.3),   # Metal5
    (36, 0):   ("#fdd835", 0.5),   # MIM
    (126, 0):  ("#546e7a", 0.3),   # TopMetal1
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        sys.exit(f"layout_png.py: no cell {args.cell} in {args.gds}")
    top = cells[args.cell]

    figure, axes = plt.subplots(figsize=(6, 6.5), dpi=110)
    for (layer, datatype), (colour, alpha) in STYLE.items():
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        if polygons:
            axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
    for label in top.get_labels(depth=0):
        axes.text(*label.origin, label.text, fontsize=6, ha="center", va="center")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(args.cell)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
