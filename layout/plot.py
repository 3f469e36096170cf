"""Plots the drawn cells from their GDS files: the signal chain in one row, the trim DAC and the bias cell below."""

import argparse
import pathlib
import sys

import gdstk
import matplotlib
import numpy as np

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
# rows of cells from the top, left to right; cw_detpair and cw_gain1 abut as in the receiver
ROWS = [["cw_detpair", "cw_gain1", "cw_gain2", "cw_comparator"], ["cw_trimdac", "cw_bias"]]
ABUTTED = {("cw_detpair", "cw_gain1")}
GAP = 10.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="folder of the cells' GDS files")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)

    rows = []
    for names in ROWS:
        row = []
        for name in names:
            path = args.folder / f"{name}.gds"
            if not path.is_file():
                print(f"{path} does not exist: run make gds first", file=sys.stderr)
                return 1
            row.append(next(cell for cell in gdstk.read_gds(path).cells if cell.name == name))
        rows.append(row)

    figure, axes = plt.subplots(figsize=(11, 8))
    base = 0.0
    width = 0.0
    for row in reversed(rows):
        # the tap ring's outer edge is the cell's edge, the implants reach past it
        boxes = []
        for cell in row:
            ring = np.concatenate([polygon.points for polygon in cell.polygons
                                   if (polygon.layer, polygon.datatype) == (65, 44)])
            boxes.append((ring[:, 0].min(), ring[:, 1].min(), ring[:, 0].max(), ring[:, 1].max()))
        height = max(y1 - y0 for _, y0, _, y1 in boxes)
        offset = 0.0
        previous = None
        for cell, (x0, y0, x1, y1) in zip(row, boxes):
            if previous and (previous, cell.name) not in ABUTTED:
                offset += GAP
            shift = (offset - x0, base - y0)
            for _, (layer, datatype), colour in STYLE:
                shapes = [polygon.points + shift for polygon in cell.polygons
                          if (polygon.layer, polygon.datatype) == (layer, datatype)]
                axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
            axes.text(offset + (x1 - x0) / 2, base + (y1 - y0) + 2.0, cell.name, ha="center", fontsize=9)
            offset += x1 - x0
            previous = cell.name
        width = max(width, offset)
        base += height + 2 * GAP

    axes.set_xlim(-2, width + 2)
    axes.set_ylim(-2, base)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("Drawn cells as written by layout/cw_*.py, plotted by make layout-plot", fontsize=10)
    axes.legend(handles=[Patch(color=colour, alpha=0.6, label=name) for name, _, colour in STYLE],
                loc="upper right", fontsize=8, ncol=3)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
