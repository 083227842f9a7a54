"""Plot of the drawn core from its GDS, one colour a layer."""

import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

LAYERS = [
    ((31, 0), "NWell", "#d9d2a6"),
    ((1, 0), "Activ", "#3a9d3a"),
    ((5, 0), "GatPoly", "#d03030"),
    ((8, 0), "Metal1", "#3060d0"),
    ((10, 0), "Metal2", "#b040b0"),
    ((30, 0), "Metal3", "#20a0a0"),
    ((50, 0), "Metal4", "#e08020"),
    ((67, 0), "Metal5", "#808080"),
    ((36, 0), "MIM", "#604020"),
    ((126, 0), "TopMetal1", "#c0b000"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a GDS cell into a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="ngcc_amp")
    parser.add_argument("--title", help="default: the command that made the picture")
    args = parser.parse_args(argv)
    try:
        library = gdstk.read_gds(args.gds)
    except (OSError, RuntimeError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        print(f"plot_layout: {args.gds} has no cell {args.cell}", file=sys.stderr)
        return 1
    cell = cells[args.cell]

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(9, 9 * (y1 - y0) / (x1 - x0) + 1.2))
    for (layer, datatype), name, colour in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                           edgecolors="none", alpha=0.45, label=name))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.8, "linewidth": 0})
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    title = args.title or f"python3 tools/plot_layout.py {args.gds} {args.png}"
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
