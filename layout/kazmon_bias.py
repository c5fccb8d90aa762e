#!/usr/bin/env python3
"""Kazmon bias layout."""

import argparse
from pathlib import Path

import gdstk

from kazmon_kit import (LI, MET1, MET2, MET3, MET4, NWELL, RPM, PSDM, NPC, Trunks, finger_row, label, li_via,
                        mim, rect, res_high_po, res_via, tap, via1, via_stack)

# Trunks: one met3 column a net, left of the devices
TRUNKS = ["vss", "vdd", "nbias", "pgate", "ntop", "nsource", "iref", "pbias", "vaz", "arep", "start",
          "sense", "readyb", "ready", "rtail", "rsource", "rhys"]
TRUNK_X0 = -1.5
TRUNK_STEP = 0.8
TRUNK = Trunks(TRUNKS, TRUNK_X0, TRUNK_STEP)

TRACK_PITCH = 0.5
ISLAND_GAP = 1.6

# Resistors: segments of about 20 um in one array, a dummy at each end of every resistor
SEGMENT_PITCH = 1.5
RESISTORS = [("xrc", 13, 20.0, "ntop", "nbias"), ("xrr", 20, 20.0, "rtail", "rsource"),
             ("xrm", 6, 19.165, "arep", "vaz"), ("xrb", 3, 20.665, "nsource", "iref")]
DUMMY_LENGTH = 20.0

# NMOS row on the substrate: (kind, w, l, strip nets, gate)
# The mirror units put xm1 between two pairs of xm2 units, with the vaz and ready replicas beside.
NMOS = [
    ("n", 1.0, 1.0, ["vaz", "vss", "vaz", "vss"], "nbias"),
    ("n", 1.0, 1.0, ["nsource", "pgate", "nsource"], "nbias"),
    ("n", 1.0, 1.0, ["vss", "nbias"], "nbias"),
    ("n", 1.0, 1.0, ["nsource", "pgate", "nsource"], "nbias"),
    ("n", 1.0, 1.0, ["sense", "rstack", "vss"], "nbias"),
    ("n", 1.0, 1.0, ["pbias", "vss", "pbias"], "nbias"),
    ("n", 1.0, 1.0, ["start", "vss"], "nbias"),
    ("n", 1.0, 1.0, ["vaz", "vdd", "vaz", "vdd"], "ntop"),
    ("n", 0.42, 1.0, ["pgate", "vss", "sense"], "start"),
    ("n", 0.5, 20.0, ["rhys", "rhys2", "vss"], "nbias"),
    ("n", 0.42, 0.15, ["sense", "rhys"], "readyb"),
    ("n", 0.42, 0.15, ["ready", "vss"], "readyb"),
    ("n", 0.42, 1.0, ["readyb", "vss"], "sense"),
]

# PMOS row in the vdd well: xm4 (pgate) and xm3 (ntop) in pairs, ABBA over 20 pairs
MIRROR = ["vdd"]
for side in ["pgate", "ntop", "ntop", "pgate"] * 5:
    MIRROR += [side, "vdd"]
PMOS = [
    ("p", 5.0, 1.0, MIRROR, "pgate"),
    ("p", 2.0, 1.0, ["rtail", "vdd", "pbias", "vdd"], "pbias"),
    ("p", 6.0, 0.5, ["vdd", "arep"] * 10 + ["vdd"], "arep"),
    ("p", 0.42, 1.0, ["readyb", "vdd"], "sense"),
    ("p", 0.84, 0.15, ["ready", "vdd"], "readyb"),
    ("p", 0.42, 20.0, ["start", "pull1", "pull2", "pull3", "vdd"], "vss"),
]

# The ready replica's pair device in a well of its own on rsource
PAIR = [("p", 5.0, 0.5, ["sense", "rsource"] * 4 + ["sense"], "vaz")]

# vaz's accumulation capacitors in a well on vss, as fingers of 15 um so that the well taps above and
# below stay within latch-up reach of every point of the diffusion
HOLD = [("p", 15.0, 20.0, ["vss"] * 5, "vaz")]



class Band:
    """A row of device islands with a strip channel below and a gate channel above."""

    def __init__(self, cell, x0, y0, devices, tap_net, tap_kind):
        height = max(d[1] for d in devices)
        strip_nets = sorted({n for d in devices for n in d[3] if n in TRUNKS and n != tap_net},
                            key=TRUNKS.index)
        gate_nets = sorted({d[4] for d in devices}, key=TRUNKS.index)
        self.lower = {net: y0 - 0.8 - TRACK_PITCH * i for i, net in enumerate(strip_nets)}
        self.tap_y = y0 - 0.8 - TRACK_PITCH * len(strip_nets) - 0.3
        top = y0 + height + 0.55
        self.upper = {net: top + 0.8 + TRACK_PITCH * i for i, net in enumerate(gate_nets)}
        self.top = top + 0.8 + TRACK_PITCH * len(gate_nets)
        self.reach = {}

        # Place the islands left to right, each strip down to its track and its gate up to its track
        x = x0
        for kind, w, l, nets, gate in devices:
            row = finger_row(cell, x, y0, kind, w, l, ["top"] * (len(nets) - 1))
            for strip, net in zip(row.strips, nets):
                if net == tap_net:
                    rect(cell, MET1, strip - 0.16, self.tap_y, strip + 0.16, y0 + 0.1)
                elif net in self.lower:
                    y = self.lower[net]
                    rect(cell, MET1, strip - 0.16, y, strip + 0.16, y0 + 0.1)
                    via1(cell, strip, y)
                    self.reach[("lower", net)] = max(self.reach.get(("lower", net), strip), strip)
            head_x = x + 0.33 + l / 2
            head_y = row.heads["top"]
            y = self.upper[gate]
            li_via(cell, head_x, head_y)
            rect(cell, MET1, head_x - 0.16, head_y, head_x + 0.16, y)
            via1(cell, head_x, y)
            self.reach[("upper", gate)] = max(self.reach.get(("upper", gate), head_x), head_x)
            x = row.x1 + ISLAND_GAP
        self.x1 = x - ISLAND_GAP

        # Run every track left to its trunk, and tap the band along its whole length
        for (channel, net), reach in self.reach.items():
            y = (self.lower if channel == "lower" else self.upper)[net]
            TRUNK.join(cell, net, reach, y)
        tap(cell, x0, self.tap_y - 0.25, self.x1, self.tap_y + 0.25, tap_kind)
        TRUNK.join(cell, tap_net, x0, self.tap_y, level=1)


# Resistor array

def draw_resistors(cell, x0, y0):
    """All four resistors as one array of series segments, with vss dummies between them."""
    segments = []
    for name, count, length, first, last in RESISTORS:
        segments.append(("dummy", DUMMY_LENGTH))
        segments += [(name, length)] * count
    segments.append(("dummy", DUMMY_LENGTH))

    heads = []
    for k, (name, length) in enumerate(segments):
        heads.append(res_high_po(cell, x0 + k * SEGMENT_PITCH, y0, length))
    x1 = x0 + (len(segments) - 1) * SEGMENT_PITCH + 0.35
    top = y0 + max(length for _, length in segments)
    rect(cell, RPM, x0 - 0.46, y0 - 2.36, x1 + 0.46, top + 2.36)
    rect(cell, PSDM, x0 - 0.11, y0 - 2.27, x1 + 0.11, top + 2.27)
    rect(cell, NPC, x0 - 0.095, y0 - 2.255, x1 + 0.095, top + 2.255)

    # Join each resistor's segments alternately at the top and the bottom
    terminals = []
    k = 0
    for name, count, length, first, last in RESISTORS:
        k += 1
        members = list(range(k, k + count))
        for i, (a, b) in enumerate(zip(members, members[1:])):
            end = 1 if i % 2 == 0 else 0
            (xa, ya), (xb, yb) = heads[a][end], heads[b][end]
            rect(cell, LI, xa, ya - 0.5, xb, ya + 0.5)
        last_end = 0 if count % 2 == 0 else 1
        terminals.append((first, heads[members[0]][0], "bottom"))
        terminals.append((last, heads[members[-1]][last_end], "bottom" if last_end == 0 else "top"))
        k += count

    # Short every dummy and tie it to the substrate tap below
    tap_y = y0 - 2.36 - 0.8 - TRACK_PITCH * 8
    for k, (name, _) in enumerate(segments):
        if name != "dummy":
            continue
        (xb, yb), (xt, yt) = heads[k]
        res_via(cell, xb, yb)
        res_via(cell, xt, yt)
        rect(cell, MET1, xb - 0.16, tap_y, xb + 0.16, yt)
    tap(cell, x0 - 0.5, tap_y - 0.25, x1 + 0.5, tap_y + 0.25, "p")
    TRUNK.join(cell, "vss", x0 - 0.5, tap_y, level=1)

    # Bring each terminal to its own track, below or above the array
    below = y0 - 2.36 - 0.8
    above = top + 2.36 + 0.8
    for net, (x, y), side in terminals:
        res_via(cell, x, y)
        if side == "bottom":
            track = below
            below -= TRACK_PITCH
        else:
            track = above
            above += TRACK_PITCH
        rect(cell, MET1, x - 0.16, min(y, track), x + 0.16, max(y, track))
        via1(cell, x, track)
        TRUNK.join(cell, net, x, track)
    return above


def draw_well(cell, band, x0, x1, y_top):
    """An n-well over a band, from below its tap to y_top."""
    rect(cell, NWELL, x0 - 1.0, band.tap_y - 0.5, x1 + 1.0, y_top)


def to_trunk_top(cell, net, x, y):
    """Run met4 from a MIM's top plate left to the net's trunk and drop to met3 there."""
    tx = TRUNK.x(net)
    rect(cell, MET4, tx - 0.3, y - 0.3, x, y + 0.3)
    via_stack(cell, tx - 0.35, y, 3, 4)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/kazmon_bias.gds")
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("kazmon_bias")

    # Draw the resistors, then the bands above them
    y = draw_resistors(cell, 1.0, 6.0)
    nmos = Band(cell, 1.0, y + 8.5, NMOS, "vss", "p")

    pmos_y = nmos.top + 2.0 + 7.0
    pmos = Band(cell, 1.0, pmos_y, PMOS, "vdd", "n")
    draw_well(cell, pmos, 1.0, pmos.x1, pmos_y + max(d[1] for d in PMOS) + 0.18)

    pair_y = pmos.top + 3.0 + 4.5
    pair = Band(cell, 1.0, pair_y, PAIR, "rsource", "n")
    draw_well(cell, pair, 1.0, pair.x1, pair_y + PAIR[0][1] + 0.18)

    hold_y = pair.top + 3.0 + 5.0
    hold = Band(cell, 1.0, hold_y, HOLD, "vss", "n")
    tap(cell, 1.0, hold.top + 0.2, hold.x1, hold.top + 0.7, "n")
    TRUNK.join(cell, "vss", 1.0, hold.top + 0.45, level=1)
    draw_well(cell, hold, 1.0, hold.x1, hold.top + 1.0)

    # Hold pbias to vdd with the MIM above the capacitor well
    cap_y = hold.top + 3.0
    mim(cell, 1.0, cap_y, 30.0, 30.0)
    rect(cell, MET3, 0.8, cap_y - 1.5, 2.0, cap_y)
    via_stack(cell, 1.5, cap_y - 1.1, 2, 3)
    rect(cell, MET2, 1.3, cap_y - 1.3, 1.7, cap_y - 0.9)
    TRUNK.join(cell, "vdd", 1.5, cap_y - 1.1)
    to_trunk_top(cell, "pbias", 2.0, cap_y + 15.0)

    # Join the trunks over the rows they serve and label the ports
    spans = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) not in ((69, 44), (70, 44)):
            continue
        (px0, py0), (px1, py1) = polygon.bounding_box()
        for net in TRUNKS:
            if abs((px0 + px1) / 2 - TRUNK.x(net)) < 0.01:
                yc = (py0 + py1) / 2
                low, high = spans.get(net, (yc, yc))
                spans[net] = (min(low, yc), max(high, yc))
    for net, (low, high) in spans.items():
        x = TRUNK.x(net)
        rect(cell, MET3, x - 0.2, low - 0.4, x + 0.2, high + 0.4)
        label(cell, MET3, net, x, high)

    output = Path(args.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"kazmon_bias: {x1 - x0:.1f} x {y1 - y0:.1f} um, wrote {output}")


if __name__ == "__main__":
    main()
