#!/usr/bin/env python3
"""Kazmon layout figures."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch, Rectangle

import kazmon_core as core
import kazmon_kit as kit

# Drawn blocks, in the order of the combined figure
BLOCKS = ["kazmon_core", "kazmon_switches", "kazmon_ota", "kazmon_latch", "kazmon_bias"]

# Layers drawn, bottom first, with their colours
LAYERS = [
    (kit.NWELL, "#d8d0a0", "n-well"),
    (kit.DIFF, "#3fa34d", "diffusion"),
    (kit.POLY, "#c0392b", "poly"),
    (kit.MET1, "#5b7fd1", "met1"),
    (kit.MET2, "#a05bd1", "met2"),
    (kit.MET3, "#8fb3c9", "met3"),
    (kit.CAPM, "#f0a030", "capm"),
    (kit.MET4, "#2c3e50", "met4"),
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


def draw_layers(axes, cell, dx=0.0, dy=0.0, legend=True):
    polygons = cell.get_polygons()
    for (layer, datatype), colour, name in LAYERS:
        shapes = [p.points + (dx, dy) for p in polygons if p.layer == layer and p.datatype == datatype]
        alpha = 0.9 if layer == kit.MET4[0] else 0.6
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha,
                                           label=name if legend else None))


def layout_figure(gds, output, name):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    width = 9 if x1 - x0 > y1 - y0 else 7
    figure, axes = plt.subplots(figsize=(width, 8), dpi=110)

    # Draw each layer as one collection
    draw_layers(axes, cell)
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name} as drawn by layout/{name}.py")
    axes.legend(loc="upper right", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def blocks_figure(gds_files, output):
    figure, axes = plt.subplots(figsize=(11, 4.4), dpi=110)

    # Place the blocks left to right at one scale, bottoms aligned
    x = 0.0
    top = 0.0
    for index, (name, gds) in enumerate(gds_files):
        cell = gdstk.read_gds(str(gds)).top_level()[0]
        (x0, y0), (x1, y1) = cell.bounding_box()
        draw_layers(axes, cell, x - x0, -y0, legend=index == 0)
        axes.text(x + (x1 - x0) / 2, -6, name, ha="center", va="top", fontsize=8)
        top = max(top, y1 - y0)
        x += x1 - x0 + 15
    axes.set_xlim(-5, x - 10)
    axes.set_ylim(-16, top + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("The drawn blocks at one scale")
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
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    out = Path(args.out)

    # Draw each block from its built GDS
    gds_files = [(name, Path(args.build) / f"{name}.gds") for name in BLOCKS]
    missing = [str(gds) for _, gds in gds_files if not gds.is_file()]
    if missing:
        raise SystemExit(f"figures: missing {', '.join(missing)}: run make layout first")
    for name, gds in gds_files:
        print(f"figures: {name} from {gds}")
        layout_figure(gds, out / f"{name}_layout.png", name)
    print("figures: all blocks")
    blocks_figure(gds_files, out / "kazmon_blocks_layout.png")

    # Draw the allocation from the core script's own map
    print("figures: unit allocation")
    allocation_figure(out / "kazmon_core_allocation.png")
    print(f"figures: wrote the layout figures in {out}")


if __name__ == "__main__":
    main()
