#!/usr/bin/env python3
"""Plan view of a built GDS cell as a small PNG, a few layers in the kit's usual colours."""
import argparse
import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype: name, colour, opacity, drawing order
LAYERS = {
    (31, 0): ("NWell", "#9aa0ff", 0.25),
    (1, 0): ("Activ", "#2e9e2e", 0.6),
    (5, 0): ("GatPoly", "#d22d2d", 0.8),
    (128, 0): ("PolyRes", "#c060c0", 0.6),
    (8, 0): ("Metal1", "#3a6fd8", 0.35),
    (10, 0): ("Metal2", "#c8a010", 0.35),
    (30, 0): ("Metal3", "#20a0a0", 0.35),
    (50, 0): ("Metal4", "#a05020", 0.35),
    (67, 0): ("Metal5", "#606060", 0.30),
    (36, 0): ("MIM", "#f08030", 0.45),
    (126, 0): ("TopMetal1", "#e0c040", 0.30),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_layout.py")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--label", required=True, help="run that made the GDS, printed on the plot")
    args = parser.parse_args(argv)

    cells = {cell.name: cell for cell in gdstk.read_gds(args.gds).cells}
    if args.cell not in cells:
        print(f"plot_layout: error: {args.gds} has no cell {args.cell}", file=sys.stderr)
        return 1
    cell = cells[args.cell]
    polygons = cell.get_polygons()
    if not polygons:
        print(f"plot_layout: error: {args.cell} is empty", file=sys.stderr)
        return 1
    (left, bottom), (right, top) = cell.bounding_box()

    fig, ax = plt.subplots(figsize=(6.4, 6.4 * (top - bottom) / (right - left) + 0.6), dpi=110)
    for key, (name, colour, alpha) in LAYERS.items():
        shapes = [polygon.points for polygon in polygons if (polygon.layer, polygon.datatype) == key]
        if shapes:
            ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    ax.set_xlim(left, right)
    ax.set_ylim(bottom, top)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{args.label}\n{right - left:.1f} um x {top - bottom:.1f} um", fontsize=8)
    ax.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout()
    fig.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
