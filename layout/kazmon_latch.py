#!/usr/bin/env python3
"""Kazmon latch layout."""

import argparse
from pathlib import Path

import gdstk

from kazmon_kit import (DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, POLY, PSDM, SD, VIA1, contact_column,
                        label, rect, square, tap, well)

# Strips: one diffusion each, source and drain strips named left to right, None where two gates share
# an uncontacted node. The B side is the mirror image of the A side about x = 0.
SWAP = {"a": "b", "pa": "pb", "outa": "outb", "ia": "ib", "seta_n": "setb_n", "q": "qb"}
SWAP.update({v: k for k, v in list(SWAP.items())})

# Each row: (kind, [(x centre, w, l, gates, nets, mirrored)])
ROWS = [
    ("p", [
        (-9.2, 3.0, 0.18, ["latchb", "latchb"], ["vdd", "tail", "vdd"], True),
        (-5.4, 1.5, 0.15, ["outb", "outb"], ["pa", "outa", "pa"], True),
        # Input pair: end dummies on tail, finger pairs in ABAB order, so that the strip mirrors onto
        # itself with A and B exchanged
        (0.0, 5.5, 0.18, ["tail", "a", "a", "b", "b", "a", "a", "b", "b", "tail"],
         ["tail", "tail", "pa", "tail", "pb", "tail", "pa", "tail", "pb", "tail", "tail"], False),
    ]),
    ("p", [
        (-4.6, 0.84, 0.18, ["outa", "outa", "ib", "latch"], ["ia", "vdd", "seta_n", "vdd", "seta_n"], True),
        (0.0, 1.0, 0.18, ["latch", "latch"], ["latchb", "vdd", "latchb"], False),
    ]),
    ("p", [
        (-3.2, 0.84, 0.18, ["seta_n", "qb"], ["vdd", "q", "vdd"], True),
        (0.0, 0.84, 0.18, ["seta_n", "setb_n"], ["vdd", "resolved", "vdd"], False),
        (-8.4, 1.0, 0.18, ["qb", "vhb"], ["dec", "vdd", "valid"], False),
        (7.0, 1.68, 0.18, ["vb", "clr", "resolved", "vh"], ["vh", None, "vdd", None, "vb"], False),
        (10.2, 0.84, 0.18, ["vh"], ["vhb", "vdd"], False),
    ]),
    ("n", [
        (-5.6, 1.0, 0.5, ["outb", "outb"], ["vss", "outa", "vss"], True),
        (-2.6, 0.5, 0.15, ["latchb", "latchb"], ["pa", "vss", "outa"], True),
        (0.0, 0.5, 0.15, ["latch", "latch"], ["latchb", "vss", "latchb"], False),
    ]),
    ("n", [
        (-7.4, 0.42, 0.15, ["outa"], ["ia", "vss"], True),
        (-4.8, 0.84, 0.15, ["latch", "ib", "outa"], ["vss", None, None, "seta_n"], True),
        (-2.0, 0.84, 0.15, ["seta_n", "qb"], ["q", None, "vss"], True),
    ]),
    ("n", [
        (-0.6, 0.84, 0.15, ["seta_n", "setb_n"], ["resolved", None, "vss"], False),
        (-4.4, 0.5, 0.15, ["qb", "vhb"], ["dec", "vss", "valid"], False),
        (4.0, 0.42, 0.15, ["vh", "clr", "vb", "resolved", "vh"], ["vhb", "vss", "vh", "vss", "vb", "vss"], False),
    ]),
]

# Tracks and spines
TRACK_PITCH = 0.48
TRACK_HALF = 0.16
STUB_HALF = 0.1
SPINE_PITCH = 0.5
BOTH_SIDES = ["vdd", "vss", "latch", "latchb", "tail"]
A_SIDE = ["pa", "outa", "ia", "seta_n", "q"]
A_ORDER = ["a"] + A_SIDE
LOGIC = ["resolved", "vh", "vb", "vhb", "clr", "dec", "valid"]
PORTS = ["vdd", "vss", "a", "b", "latch", "clr", "dec", "valid"]

# Device geometry below the diffusion: gap, then a poly pad per finger
HEAD_GAP = 0.2
HEAD_HALF = 0.175
PAD_HALF = 0.135


def mirrored(strip):
    x, w, l, gates, nets, _ = strip
    flip = [SWAP.get(n, n) if n else None for n in reversed(nets)]
    return (-x, w, l, [SWAP.get(g, g) for g in reversed(gates)], flip, False)


def strip_width(l, gates):
    return SD + len(gates) * (l + SD)


def draw_strip(cell, kind, x_centre, y0, w, l, gates, nets):
    """One diffusion with separately contacted gates below it. Returns gate and source/drain terminals."""
    x0 = x_centre - strip_width(l, gates) / 2
    x1 = x0 + strip_width(l, gates)
    y1 = y0 + w
    rect(cell, DIFF, x0, y0, x1, y1)
    rect(cell, NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # Draw the fingers, each with its own pad, licon and met1 landing
    head_y = y0 - HEAD_GAP - HEAD_HALF
    gate_terminals = []
    for k, net in enumerate(gates):
        gx = x0 + SD + k * (l + SD)
        centre = gx + l / 2
        half = max(PAD_HALF, l / 2)
        rect(cell, POLY, gx, head_y, gx + l, y1 + 0.13)
        rect(cell, POLY, centre - half, head_y - HEAD_HALF, centre + half, head_y + HEAD_HALF)
        square(cell, LICON, centre, head_y, 0.085)
        rect(cell, LI, centre - 0.085, head_y - 0.18, centre + 0.085, head_y + 0.18)
        square(cell, MCON, centre, head_y, 0.085)
        rect(cell, MET1, centre - 0.16, head_y - 0.145, centre + 0.16, head_y + 0.145)
        square(cell, VIA1, centre, head_y, 0.075)
        rect(cell, MET2, centre - 0.16, head_y - 0.16, centre + 0.16, head_y + 0.16)
        gate_terminals.append((centre, head_y, net))
    rect(cell, NPC, x0 + SD - 0.2, head_y - 0.185, x1 - SD + 0.2, head_y + 0.185)

    # Contact the named source and drain strips and land a via1 at each top
    sd_terminals = []
    for k, net in enumerate(nets):
        if net is None:
            continue
        x = x0 + SD / 2 + k * (l + SD)
        low, high = contact_column(cell, x, y0, y1)
        rect(cell, MET1, x - 0.16, low - 0.06, x + 0.16, high + 0.06)
        square(cell, VIA1, x, high - 0.16, 0.075)
        rect(cell, MET2, x - 0.16, high - 0.32, x + 0.16, high)
        sd_terminals.append((x, high - 0.16, net))
    return gate_terminals, sd_terminals, (x0, x1)


def expand(rows):
    expanded = []
    for kind, strips in rows:
        row = []
        for strip in strips:
            row.append(strip)
            if strip[5]:
                row.append(mirrored(strip))
        expanded.append((kind, row))
    return expanded


def group_order(nets):
    """Track order in a group, the same read from either end after A and B are exchanged.

    Paired A nets sit on top, outermost first, and their B nets mirror them at the bottom. Shared nets
    fill the middle as a palindrome, so those that appear twice get two tracks.
    """
    top = [n for n in A_ORDER if n in nets and SWAP[n] in nets]
    bottom = [SWAP[n] for n in reversed(top)]
    middle = [n for n in sorted(nets, key=shared_rank) if n not in top + bottom]
    return top + middle[:-1] + middle[-1:] + middle[-2::-1] + bottom


def shared_rank(net):
    order = BOTH_SIDES + LOGIC
    return (order.index(net) if net in order else len(order), net)


def track_for(track_y, net, x):
    """The copy of a net's track on the stub's own side of the axis."""
    ys = track_y[net]
    return ys[0] if x < 0 or len(ys) == 1 else ys[-1]


def build(cell):
    rows = expand(ROWS)
    extent = max(abs(x) + strip_width(l, g) / 2 for _, row in rows for x, w, l, g, n, _ in row)
    edge = extent + 0.8

    # Place the spines beyond both edges as mirror images, so that each A spine and its B spine are
    # crossed by the same tracks
    spine_left, spine_right = {}, {}
    order = BOTH_SIDES + A_SIDE + LOGIC
    for k, net in enumerate(order):
        spine_left[net] = -edge - k * SPINE_PITCH
        spine_right[SWAP.get(net, net)] = edge + k * SPINE_PITCH
    outer = edge + len(order) * SPINE_PITCH

    tracks = []
    tap_rows = []
    y = 0.0
    previous_kind = "p"
    for kind, row in rows:
        # Tap above every row, and close the well with an n-tap above the substrate's first p-tap
        if kind != previous_kind:
            y -= 0.2
            tap_rows.append(("n", "vdd", y))
            well_bottom = y - 0.6
            y -= 1.8
            previous_kind = kind
        tap_rows.append(("p" if kind == "n" else "n", "vss" if kind == "n" else "vdd", y))
        y -= 1.2

        # Place the row below its source/drain group
        sd_nets = sorted({n for *_, nets, _ in row for n in nets if n})
        sd_order = group_order(sd_nets)
        sd_track_y = {}
        for k, net in enumerate(sd_order):
            sd_track_y.setdefault(net, []).append(y - k * TRACK_PITCH)
        y -= len(sd_order) * TRACK_PITCH + 0.5
        tallest = max(w for _, w, *_ in row)
        y0 = y - tallest
        gate_terms, sd_terms = [], []
        for x, w, l, gates, nets, _ in row:
            g, s, _ = draw_strip(cell, kind, x, y0, w, l, gates, nets)
            gate_terms += g
            sd_terms += s

        # Stack the gate group below the pads
        gate_nets = sorted({g for *_, gates, _, _ in row for g in gates})
        gate_order = group_order(gate_nets)
        top = y0 - HEAD_GAP - 2 * HEAD_HALF - 0.6
        gate_track_y = {}
        for k, net in enumerate(gate_order):
            gate_track_y.setdefault(net, []).append(top - k * TRACK_PITCH)
        y = top - len(gate_order) * TRACK_PITCH - 0.6

        # Drop a met2 stub from each terminal to its track
        for terms, track_y in ((sd_terms, sd_track_y), (gate_terms, gate_track_y)):
            for x, ty, net in terms:
                yt = track_for(track_y, net, x)
                rect(cell, MET2, x - STUB_HALF, min(ty, yt), x + STUB_HALF, max(ty, yt))
                square(cell, VIA1, x, yt, 0.075)
                rect(cell, MET2, x - 0.16, yt - 0.16, x + 0.16, yt + 0.16)
            for net, ys in track_y.items():
                for yt in ys:
                    xs = [x for x, _, n in terms if n == net and track_for(track_y, net, x) == yt] or [0.0]
                    tracks.append((net, yt, min(xs), max(xs)))

    tap_rows.append(("p", "vss", y))
    y_bottom = y - 1.0

    # Draw the tracks out to their spines, or to the edge for a and b
    spans = {}
    for net, yt, low, high in tracks:
        if net in spine_left:
            low = min(low, spine_left[net])
        if net in spine_right:
            high = max(high, spine_right[net])
        if net == "a":
            low = -outer
        if net == "b":
            high = outer
        rect(cell, MET1, low - TRACK_HALF, yt - TRACK_HALF, high + TRACK_HALF, yt + TRACK_HALF)
        for side in (spine_left, spine_right):
            if net in side:
                square(cell, VIA1, side[net], yt, 0.075)
                rect(cell, MET2, side[net] - 0.16, yt - 0.16, side[net] + 0.16, yt + 0.16)
                lo, hi = spans.get((id(side), net), (yt, yt))
                spans[(id(side), net)] = (min(lo, yt), max(hi, yt))
        if net == "a":
            label(cell, MET1, "a", low + 0.3, yt)
        if net == "b":
            label(cell, MET1, "b", high - 0.3, yt)

    # Draw the taps
    for kind, net, ty in tap_rows:
        tap(cell, -edge + 0.3, ty - 0.25, edge - 0.3, ty + 0.25, kind)
        rect(cell, MET1, spine_left[net] - TRACK_HALF, ty - 0.17, spine_right[net] + TRACK_HALF, ty + 0.17)
        for side in (spine_left, spine_right):
            square(cell, VIA1, side[net], ty, 0.075)
            rect(cell, MET2, side[net] - 0.16, ty - 0.16, side[net] + 0.16, ty + 0.16)
            lo, hi = spans.get((id(side), net), (ty, ty))
            spans[(id(side), net)] = (min(lo, ty), max(hi, ty))

    # Draw the spines and label the ports on them
    labelled = set()
    for side in (spine_left, spine_right):
        for net, x in side.items():
            if (id(side), net) not in spans:
                continue
            lo, hi = spans[(id(side), net)]
            rect(cell, MET2, x - 0.15, lo - 0.16, x + 0.15, hi + 0.16)
            if net in PORTS and net not in labelled:
                label(cell, MET2, net, x, hi)
                labelled.add(net)

    # Cover the pfet rows and their taps with one n-well
    well(cell, -edge - 0.2, well_bottom, edge + 0.2, 0.6)
    return (-outer - 0.5, y_bottom, outer + 0.5, 1.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/kazmon_latch.gds")
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("kazmon_latch")
    x0, y0, x1, y1 = build(cell)
    print(f"kazmon_latch: {x1 - x0:.2f} x {y1 - y0:.2f} um")

    output = Path(args.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"kazmon_latch: wrote {output}")


if __name__ == "__main__":
    main()
