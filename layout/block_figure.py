#!/usr/bin/env python3
"""Kazmon drawn block layout figures."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

import kazmon_kit as kit
from kazmon_ota import DNWELL

# Layers drawn, bottom first, with their colours
LAYERS = [
    (DNWELL, "#f3e6c8", "deep n-well"),
    (kit.NWELL, "#d8d0a0", "n-well"),
    (kit.DIFF, "#3fa34d", "diffusion"),
    (kit.POLY, "#c0392b", "poly"),
    (kit.LI, "#b08fd0", "li"),
    (kit.MET1, "#5b7fd1", "met1"),
    (kit.MET2, "#a05bd1", "met2"),
    (kit.MET3, "#8fb3c9", "met3"),
    (kit.CAPM, "#f0a030", "capm"),
    (kit.MET4, "#2c3e50", "met4"),
]

# Blocks named on each figure
NOTES = {}
NOTES["kazmon_ota"] = [
    (6.8, -9.5, "rest units (2 x 15 um MIM)"),
    (6.8, 3.5, "second stage"),
    (26.8, 9.0, "Miller units"),
    (15.7, 21.5, "nulling\nresistor"),
    (4.1, 13.0, "pass switch\nand dummy"),
    (11.0, 20.9, "mirror load"),
    (11.0, 27.3, "clamps, restores"),
    (12.0, 33.5, "rest diode, phi_h inverter"),
    (24.0, 34.8, "tail, second-stage and rest current units"),
]
NOTES["kazmon_bias"] = [
    (36.0, 16.0, "xrc, xrr, xrm, xrb segments with dummies"),
    (40.0, 44.0, "NMOS row: vaz replica, mirror, ready replica"),
    (90.0, 62.0, "PMOS row: xm4/xm3, xp2 with xr1, xa1, start-up stack"),
    (12.0, 78.0, "xr2"),
    (42.0, 88.0, "xch1, xch2"),
    (16.0, 122.0, "xcp"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("block", choices=sorted(NOTES))
    args = parser.parse_args()
    gds = f"build/{args.block}.gds"

    # Read the built layout
    print(f"block_figure: layout from {gds}")
    cell = gdstk.read_gds(gds).top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(7.5, 7.5), dpi=100)

    # Draw each layer as one collection
    for (layer, datatype), colour, name in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        alpha = 0.9 if (layer, datatype) == kit.MET4 else 0.55
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    for x, y, text in NOTES[args.block]:
        axes.annotate(text, (x, y), fontsize=7, ha="center", va="center",
                      bbox={"boxstyle": "round", "facecolor": "white", "alpha": 0.8, "linewidth": 0})

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{args.block} as drawn by layout/{args.block}.py")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()

    output = Path(f"doc/{args.block}_layout.png")
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
    print(f"block_figure: wrote {output}")


if __name__ == "__main__":
    main()
