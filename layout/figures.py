#!/usr/bin/env python3
"""Kazmon core layout figures."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch, Rectangle

import kazmon_core as core

# Layers drawn, bottom first, with their colours
LAYERS = [
    (core.NWELL, "#d8d0a0", "n-well"),
    (core.DIFF, "#3fa34d", "diffusion"),
    (core.POLY, "#c0392b", "poly"),
    (core.MET1, "#5b7fd1", "met1"),
    (core.MET2, "#a05bd1", "met2"),
    (core.MET3, "#8fb3c9", "met3"),
    (core.CAPM, "#f0a030", "capm"),
    (core.MET4, "#2c3e50", "met4"),
]

GROUPS = {
    "prail": ("#d62728", "rail (prail)"),
    "pbp": ("#1f77b4", "bias (pbp)"),
    "vss": ("#7f7f7f", "fill (vss)"),
    "pref": ("#2ca02c", "reference (pref)"),
    "pc0": ("#ff7f0e", "code 0 (pc0)"),
    "pc1": ("#e377c2", "code 1 (pc1)"),
    "pc2": ("#bcbd22", "code 2 (pc2)"),
    "pc3": ("#9467bd", "code 3 (pc3)"),
    "phys": ("#17becf", "hysteresis (phys)"),
    "dummy": ("#e0e0e0", "dummy (vss)"),
}


def layout_figure(gds, output):
    library = gdstk.read_gds(str(gds))
    cell = library.top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(9, 8), dpi=110)

    # Draw each layer as one collection
    for (layer, datatype), colour, name in LAYERS:
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        alpha = 0.9 if layer == core.MET4[0] else 0.6
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("kazmon_core as drawn by layout/kazmon_core.py")
    axes.legend(loc="upper right", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def allocation_figure(output):
    rail, reference = core.allocate()
    figure, axes = plt.subplots(figsize=(7, 8), dpi=110)

    # Colour every site by its plate net
    def site(x, y, key):
        half = core.CAPM_HALF
        axes.add_patch(Rectangle((x - half, y - half), 2 * half, 2 * half, facecolor=GROUPS[key][0], edgecolor="none"))

    for gate, block in (("fgr", rail), ("fgf", reference)):
        for r in range(core.ROWS):
            for c in range(core.COLUMNS):
                x, y = core.site_xy(gate, r, c)
                site(x, y, block.get((r, c), "dummy"))
        x, y = core.site_xy(gate, *core.CENTRE)
        axes.add_patch(Rectangle((x - 1.2, y - 1.2), 2.4, 2.4, fill=False, edgecolor="black", linewidth=0.8))
    for x, y in core.ring_sites():
        site(x, y, "dummy")

    axes.set_xlim(-6, core.COLUMNS * core.PITCH + 3)
    axes.set_ylim(-42, 42)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("Unit allocation: fgr block above, fgf below, centres outlined")
    handles = [Patch(facecolor=colour, label=name) for colour, name in GROUPS.values()]
    axes.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/kazmon_core.gds")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    out = Path(args.out)

    # Draw the layout from the built GDS
    print(f"figures: layout from {args.gds}")
    layout_figure(args.gds, out / "kazmon_core_layout.png")

    # Draw the allocation from the script's own map
    print("figures: unit allocation")
    allocation_figure(out / "kazmon_core_allocation.png")
    print(f"figures: wrote {out}/kazmon_core_layout.png and {out}/kazmon_core_allocation.png")


if __name__ == "__main__":
    main()
