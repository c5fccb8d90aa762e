#!/usr/bin/env python3
"""Kazmon latch layout figure."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

from kazmon_kit import DIFF, MET1, MET2, NWELL, POLY, TAP

# Layers drawn, bottom first, with their colours
LAYERS = [
    (NWELL, "#d8d0a0", "n-well"),
    (DIFF, "#3fa34d", "diffusion"),
    (TAP, "#8c6d31", "tap"),
    (POLY, "#c0392b", "poly"),
    (MET1, "#5b7fd1", "met1"),
    (MET2, "#a05bd1", "met2"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/kazmon_latch.gds")
    parser.add_argument("--out", default="doc/kazmon_latch_layout.png")
    args = parser.parse_args()

    # Draw each layer as one collection
    cell = gdstk.read_gds(args.gds).top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(5.5, 9), dpi=100)
    for (layer, datatype), colour, name in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.6, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("kazmon_latch as drawn by layout/kazmon_latch.py")
    axes.legend(loc="upper right", fontsize=7, ncol=2)

    # Write the figure
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"latch_figure: wrote {args.out}")


if __name__ == "__main__":
    main()
