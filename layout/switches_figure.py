#!/usr/bin/env python3
"""Kazmon switch block layout figure."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

from kazmon_kit import CAPM, DIFF, MET1, MET2, MET3, MET4, NWELL, POLY, POLYRES

# Layers drawn, bottom first, with their colours
LAYERS = [
    (NWELL, "#d8d0a0", "n-well"),
    (DIFF, "#3fa34d", "diffusion"),
    (POLY, "#c0392b", "poly"),
    (POLYRES, "#ff00ff", "res_high_po body"),
    (MET1, "#5b7fd1", "met1"),
    (MET2, "#a05bd1", "met2"),
    (MET3, "#8fb3c9", "met3"),
    (CAPM, "#f0a030", "capm"),
    (MET4, "#2c3e50", "met4"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/kazmon_switches.gds")
    parser.add_argument("--out", default="doc/kazmon_switches_layout.png")
    args = parser.parse_args()

    # Read the built block
    print(f"switches_figure: layout from {args.gds}")
    cell = gdstk.read_gds(args.gds).top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(9, 7.5), dpi=100)

    # Draw each layer as one collection
    for (layer, datatype), colour, name in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        alpha = 0.8 if layer == MET4[0] else 0.55
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.axhline(0.0, color="black", linewidth=0.5, linestyle=":")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("kazmon_switches: fgr half above the axis, fgf half below, gate stubs at the right edge")
    axes.legend(loc="upper left", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(args.out)
    plt.close(figure)
    print(f"switches_figure: wrote {args.out}")


if __name__ == "__main__":
    main()
