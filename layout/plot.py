"""Plots the drawn core cells side by side, as they abut, from their GDS files."""

import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# drawn in this order, lowest first
STYLE = [
    ("diff", (65, 20), "#2e8b57"),
    ("tap", (65, 44), "#8fbc8f"),
    ("poly", (66, 20), "#d62728"),
    ("resistor", (66, 13), "#8b0000"),
    ("met1", (68, 20), "#7b68ee"),
    ("met2", (69, 20), "#ff8c00"),
    ("met3", (70, 20), "#20b2aa"),
    ("capm", (89, 44), "#c71585"),
    ("met4", (71, 20), "#8b4513"),
]
CELLS = ["cw_detpair", "cw_gain1"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="folder of cw_detpair.gds and cw_gain1.gds")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)

    cells = []
    for name in CELLS:
        path = args.folder / f"{name}.gds"
        if not path.is_file():
            print(f"{path} does not exist: run make gds first", file=sys.stderr)
            return 1
        cells.append(next(cell for cell in gdstk.read_gds(path).cells if cell.name == name))

    figure, axes = plt.subplots(figsize=(9, 7))
    offset = 0.0
    for cell in cells:
        # the tap ring's outer edge is the cell's edge, the implants reach past it
        ring = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (65, 44)]
        x0 = min(points[:, 0].min() for points in ring)
        x1 = max(points[:, 0].max() for points in ring)
        y1 = max(points[:, 1].max() for points in ring)
        for _, (layer, datatype), colour in STYLE:
            shapes = [polygon.points + (offset - x0, 0.0) for polygon in cell.polygons
                      if (polygon.layer, polygon.datatype) == (layer, datatype)]
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
        axes.text(offset + (x1 - x0) / 2, y1 + 2.0, cell.name, ha="center", fontsize=10)
        offset += x1 - x0

    axes.set_xlim(-2, offset + 2)
    axes.set_ylim(-2, max(cell.bounding_box()[1][1] for cell in cells) + 12)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("Drawn core as written by layout/core.py, plotted by make layout-plot", fontsize=10)
    axes.legend(handles=[Patch(color=colour, alpha=0.6, label=name) for name, _, colour in STYLE],
                loc="upper right", fontsize=8, ncol=3)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
