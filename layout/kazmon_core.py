#!/usr/bin/env python3
"""Kazmon core layout."""

import argparse
from pathlib import Path

import gdstk

from kazmon_kit import (CAPM, DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL, POLY,
                        PSDM, TAP, VIA1, VIA2, VIA3, contact_strip, label, rect, square, via_stack)

# Array: 3.3 um sites, two mirrored gate blocks of 11 x 19 sites inside a ring of dummies
PITCH = 3.3
ROWS = 11
COLUMNS = 19
CENTRE = (5, 9)
ROW0 = 3.3

# Unit: 1.5 um capm on a 2.34 um bottom plate that also holds the via2 and the dummy's via3
CAPM_HALF = 0.75
PLATE_HALF = 1.17
STRAP_HALF = 0.4

# Plate tracks: seven met1 slots under each row, one fixed slot a net. The bias and the input
# groups take slots mirrored about the unit centre, so the gate straps see their jogs alike.
SLOTS = [-1.02 + 0.34 * k for k in range(7)]
SLOT = {"pc0": 0, "pbp": 1, "pc1": 2, "pc2": 3, "vss": 3, "pc3": 4, "pref": 5, "prail": 5, "phys": 6}

# Left buses, innermost first
BUSES = ["pbp", "prail", "vss", "pref", "pc0", "pc1", "pc2", "pc3", "phys"]
BUS_X0 = -6.0
BUS_STEP = 1.0

# Input pair: 2 dummies, 20 pairs of fingers in ABBA order, 2 dummies
FINGER_W = 5.0
FINGER_L = 0.5
SD = 0.33
PAIR_X = 74.0
PAIR_Y = -2.5
STACK_X = PAIR_X - 2.1
GATE_BUSES = {"fgr": (0.5, 1.3), "fgf": (-1.3, -0.5)}

# Gate terminals: both gate buses run out past the left buses, where the switch block abuts
GATE_END = BUS_X0 - BUS_STEP * len(BUSES)


# Allocation

def inner_dummies():
    low = {(r, 0) for r in range(ROWS) if r <= CENTRE[0]}
    high = {(r, COLUMNS - 1) for r in range(ROWS) if r >= CENTRE[0]}
    return low | high


def partner(site):
    return (2 * CENTRE[0] - site[0], 2 * CENTRE[1] - site[1])


def allocate():
    """Return the fgr and fgf maps of block site to plate net."""
    dummies = inner_dummies()
    sites = [(r, c) for r in range(ROWS) for c in range(COLUMNS) if (r, c) not in dummies]
    pairs = sorted({min(s, partner(s)) for s in sites if s != CENTRE})

    # Split the pairs: bias on the odd checkerboard, one odd pair in five kept for the inputs
    odd = [p for p in pairs if (p[0] + p[1]) % 2]
    even = [p for p in pairs if not (p[0] + p[1]) % 2]
    spare = odd[2::5][:len(odd) - 40]
    bias = [p for p in odd if p not in spare]
    inputs = sorted(even + spare, key=lambda p: (abs(p[0] - CENTRE[0]) ** 2 + abs(p[1] - CENTRE[1]) ** 2, p))
    assert len(bias) == 40 and len(inputs) == 58

    # Put the code and hysteresis pairs next to code 0, the reference base on the rest
    reference = {CENTRE: "pc0"}
    order = ["pc1"] + ["pc2"] * 2 + ["pc3"] * 4 + ["phys"]
    for pair, net in zip(inputs, order + ["pref"] * 50):
        reference[pair] = reference[partner(pair)] = net
    for pair in bias:
        reference[pair] = reference[partner(pair)] = "pbp"

    # Give the rail side its fill on the code pairs and on every fifth reference pair
    rail = {CENTRE: "vss"}
    fill = inputs[:8] + inputs[8:][2::5][:10]
    for pair in inputs:
        rail[pair] = rail[partner(pair)] = "vss" if pair in fill else "prail"
    for pair in bias:
        rail[pair] = rail[partner(pair)] = "pbp"
    return rail, reference


def centroid_offsets(block):
    """Centroid of each group from the block centre, in um."""
    offsets = {}
    for net in sorted(set(block.values())):
        members = [s for s, n in block.items() if n == net]
        row = sum(s[0] for s in members) / len(members) - CENTRE[0]
        column = sum(s[1] for s in members) / len(members) - CENTRE[1]
        offsets[net] = (len(members), column * PITCH, row * PITCH)
    return offsets


# Placement: fgr above the axis, fgf mirrored below it

def site_xy(gate, r, c):
    y = ROW0 + r * PITCH
    return c * PITCH, y if gate == "fgr" else -y


def ring_sites():
    top = ROW0 + ROWS * PITCH
    sites = []
    for c in range(-1, COLUMNS + 1):
        sites += [(c * PITCH, top), (c * PITCH, -top)]
    for r in range(ROWS):
        y = ROW0 + r * PITCH
        for c in (-1, COLUMNS):
            sites += [(c * PITCH, y), (c * PITCH, -y)]
    return sites


# Unit drawing

def unit(cell, x, y, slot):
    """Active unit: top plate to the met4 strap, bottom plate down to its met1 slot."""
    square(cell, CAPM, x, y, CAPM_HALF)
    square(cell, MET3, x, y, PLATE_HALF)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            square(cell, VIA3, x + dx, y + dy, 0.1)

    # Drop the plate through via2 and a met2 jog to the slot
    track = SLOTS[slot]
    square(cell, VIA2, x + 1.0, y, 0.1)
    rect(cell, MET2, x + 0.29, y - 0.14, x + 1.185, y + 0.14)
    rect(cell, MET2, x + 0.29, y + min(0, track), x + 0.61, y + max(0, track))
    rect(cell, MET2, x + 0.29, y + track - 0.13, x + 0.61, y + track + 0.13)
    square(cell, VIA1, x + 0.45, y + track, 0.075)
    rect(cell, MET1, x + 0.29, y + track - 0.13, x + 0.61, y + track + 0.13)


def dummy(cell, x, y):
    """Dummy unit: both plates to its own met4 pad, which joins the vss frame."""
    square(cell, CAPM, x, y, CAPM_HALF)
    square(cell, MET3, x, y, PLATE_HALF)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            square(cell, VIA3, x + dx, y + dy, 0.1)
    rect(cell, VIA3, x + 0.9, y + 0.5, x + 1.1, y + 0.7)
    rect(cell, MET4, x - STRAP_HALF, y - STRAP_HALF, x + 1.165, y + 0.765)


# Array

def draw_array(cell, rail, reference):
    blocks = {"fgr": rail, "fgf": reference}
    dummies = inner_dummies()
    nets_by_row = {}

    # Place the active and inner dummy units
    for gate, block in blocks.items():
        for r in range(ROWS):
            nets = set()
            for c in range(COLUMNS):
                x, y = site_xy(gate, r, c)
                if (r, c) in dummies:
                    dummy(cell, x, y)
                    ring_column = -PITCH if c == 0 else COLUMNS * PITCH
                    rect(cell, MET4, min(x, ring_column), y - STRAP_HALF, max(x, ring_column), y + STRAP_HALF)
                    continue
                net = block[(r, c)]
                nets.add(net)
                unit(cell, x, y, SLOT[net])
            nets_by_row[(gate, r)] = nets

    # Place the ring and join it into the vss frame
    for x, y in ring_sites():
        dummy(cell, x, y)
    top = ROW0 + ROWS * PITCH
    left, right = -PITCH, COLUMNS * PITCH
    for y in (top, -top):
        rect(cell, MET4, left - STRAP_HALF, y - STRAP_HALF, right + STRAP_HALF, y + STRAP_HALF)
    for sign in (1, -1):
        y0, y1 = sign * (ROW0 - STRAP_HALF), sign * top
        for x in (left, right):
            rect(cell, MET4, x - STRAP_HALF, min(y0, y1), x + STRAP_HALF, max(y0, y1))

    # Run each row's slots out to the left buses
    for (gate, r), nets in nets_by_row.items():
        _, y = site_xy(gate, r, 0)
        for net in nets:
            track = y + SLOTS[SLOT[net]]
            bus = BUS_X0 - BUS_STEP * BUSES.index(net)
            last = max(c for c in range(COLUMNS) if blocks[gate].get((r, c)) == net)
            rect(cell, MET1, bus - 0.16, track - 0.07, last * PITCH + 0.61, track + 0.07)
            rect(cell, MET1, bus - 0.16, track - 0.13, bus + 0.16, track + 0.13)
            square(cell, VIA1, bus, track, 0.075)

    # Draw the buses over the rows they serve
    spans = {}
    for (gate, r), nets in nets_by_row.items():
        _, y = site_xy(gate, r, 0)
        for net in nets:
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
    # Run every bus over both blocks, so that fgr and fgf cross each one alike on their way out
    for net, (low, high) in spans.items():
        reach = max(-low, high)
        spans[net] = (-reach, reach)
    spans["vss"] = (-top - 2.5, top + 2.5)
    for net, (low, high) in spans.items():
        bus = BUS_X0 - BUS_STEP * BUSES.index(net)
        rect(cell, MET2, bus - 0.25, low - 1.3, bus + 0.25, high + 1.3)
        label(cell, MET2, net, bus, high + 1.0)

    # Tie each half of the frame to the vss bus beyond the ring
    bus = BUS_X0 - BUS_STEP * BUSES.index("vss")
    for sign in (1, -1):
        y = sign * (top + 2.5)
        rect(cell, MET4, bus - 0.3, y - 0.3, left + STRAP_HALF, y + 0.3)
        rect(cell, MET4, left - STRAP_HALF, min(y, sign * top) - 0.3 * (sign < 0), left + STRAP_HALF,
             max(y, sign * top) + 0.3 * (sign > 0))
        via_stack(cell, bus + 0.35, y, 2, 4)

    # Strap each column of a gate and join the columns on the gate bus
    for gate, block in blocks.items():
        sign = 1 if gate == "fgr" else -1
        for c in range(COLUMNS):
            rows = [r for r in range(ROWS) if (r, c) in block]
            x = c * PITCH
            far = sign * (ROW0 + max(rows) * PITCH + STRAP_HALF)
            if min(rows) == 0:
                near = sign * abs(GATE_BUSES[gate][0])
            else:
                # Bridge a column cut off by inner dummies to its neighbour in the row gap
                near = sign * (ROW0 + (min(rows) - 0.5) * PITCH - STRAP_HALF)
                rect(cell, MET4, x - STRAP_HALF, min(near, near + sign * 2 * STRAP_HALF),
                     x + PITCH + STRAP_HALF, max(near, near + sign * 2 * STRAP_HALF))
            rect(cell, MET4, x - STRAP_HALF, min(near, far), x + STRAP_HALF, max(near, far))
        low, high = GATE_BUSES[gate]
        rect(cell, MET4, GATE_END, low, STACK_X + 0.65, high)
        label(cell, MET4, gate, 2.0 * PITCH, (low + high) / 2)


# Input pair

def finger_x(index):
    return PAIR_X + SD + index * (FINGER_L + SD)


def sd_x(index):
    """Centre of source/drain region index (0 left of finger 0)."""
    return PAIR_X + SD / 2 + index * (FINGER_L + SD)



def draw_pair(cell):
    pattern = ["A", "B", "B", "A"] * 5
    gates = ["T", "T"] + [side for side in pattern for _ in (0, 1)] + ["T", "T"]
    count = len(gates)
    x0, y0 = PAIR_X, PAIR_Y
    x1 = finger_x(count - 1) + FINGER_L + SD
    y1 = y0 + FINGER_W

    # Draw the diffusion, implant and n-well
    rect(cell, DIFF, x0, y0, x1, y1)
    rect(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # Tap the well along its whole length above the tail bus, within reach of every finger
    well_tap = (y1 + 3.6, y1 + 4.1)
    rect(cell, TAP, x0, well_tap[0], x1, well_tap[1])
    rect(cell, NSDM, x0 - 0.125, well_tap[0] - 0.125, x1 + 0.125, well_tap[1] + 0.125)
    rect(cell, NWELL, x0 - 0.38, y0 - 2.0, x1 + 0.38, well_tap[1] + 0.38)
    tap_y = sum(well_tap) / 2
    contact_strip(cell, x0, x1, tap_y)

    # Draw the fingers: fgr fingers up to the top poly bus, fgf down to the bottom one
    top_bus = (y1 + 0.35, y1 + 0.95)
    bottom_bus = (y0 - 0.95, y0 - 0.35)
    for index, side in enumerate(gates):
        x = finger_x(index)
        low, high = y0 - 0.13, y1 + 0.13
        if side == "A":
            high = top_bus[1]
        elif side == "B":
            low = bottom_bus[0]
        elif index < 2:
            low = y0 - 1.8
        else:
            high = y1 + 2.1
        rect(cell, POLY, x, low, x + FINGER_L, high)
    first = {side: min(i for i, s in enumerate(gates) if s == side) for side in "AB"}
    last = {side: max(i for i, s in enumerate(gates) if s == side) for side in "AB"}
    for side, (low, high) in (("A", top_bus), ("B", bottom_bus)):
        left, right = finger_x(first[side]), finger_x(last[side]) + FINGER_L
        rect(cell, POLY, left, low, right, high)
        rect(cell, NPC, left - 0.1, low - 0.1, right + 0.1, high + 0.1)
        middle = (low + high) / 2
        for index in range(first[side], last[side] + 1):
            if gates[index] == side:
                square(cell, LICON, finger_x(index) + FINGER_L / 2, middle, 0.085)
        rect(cell, LI, STACK_X - 1.0, middle - 0.17, right, middle + 0.17)
        via_stack(cell, STACK_X, middle, 1, 4)
        square(cell, MCON, STACK_X - 0.8, middle, 0.085)
        rect(cell, MET1, STACK_X - 0.8 - 0.17, middle - 0.17, STACK_X - 0.35, middle + 0.17)
        bus = GATE_BUSES["fgr" if side == "A" else "fgf"]
        rect(cell, MET4, STACK_X + 0.05, min(bus[0], middle), STACK_X + 0.65, max(bus[1], middle))

    # Join each pair of end dummies on a poly head tied to tail, the left pair below the row
    # and the right pair above it, so that each gate bus passes one tail strip
    heads = {(0, 1): (y0 - 1.8, y0 - 1.2), (count - 2, count - 1): (y1 + 1.5, y1 + 2.1)}
    for pair, (low, high) in heads.items():
        left, right = finger_x(pair[0]), finger_x(pair[1]) + FINGER_L
        rect(cell, POLY, left, low, right, high)
        rect(cell, NPC, left - 0.1, low - 0.1, right + 0.1, high + 0.1)
        middle = (low + high) / 2
        centre = (left + right) / 2
        square(cell, LICON, centre, middle, 0.085)
        rect(cell, LI, centre - 0.3, middle - 0.17, centre + 0.3, middle + 0.17)
        square(cell, MCON, centre, middle, 0.085)
        rect(cell, MET1, centre - 0.3, middle - 0.145, centre + 0.3, middle + 0.145)

    # Contact every source and drain and drop it on its met2 bus, which runs over the row
    # so that neither drain crosses a gate bus
    buses = {"d1": (y0 + 0.9, y0 + 1.5), "d2": (y0 + 2.2, y0 + 2.8), "tail": (y0 + 3.5, y0 + 4.1)}
    sd_nets = {}
    for index in range(count + 1):
        x = sd_x(index)
        net = "tail"
        if index % 2 and gates[index - 1] == gates[index] != "T":
            net = "d1" if gates[index] == "A" else "d2"
        sd_nets[index] = net
        pair_contacts(cell, x, y0, y1)
        low, high = y0 + 0.05, y1 - 0.05
        if index == 1:
            low = heads[(0, 1)][0] + 0.155
        if index == count - 1:
            high = heads[(count - 2, count - 1)][1] - 0.155
        rect(cell, MET1, x - 0.16, low, x + 0.16, high)
        square(cell, VIA1, x, sum(buses[net]) / 2, 0.075)

    # Draw the pair's buses out to the right, and tie the well tap to tail there
    end = x1 + 2.0
    for net, (low, high) in buses.items():
        xs = [sd_x(i) for i, n in sd_nets.items() if n == net]
        rect(cell, MET2, min(xs) - 0.2, low, end, high)
        label(cell, MET2, net, end - 0.4, (low + high) / 2)
    rect(cell, MET2, x1 + 0.6, buses["tail"][0], x1 + 1.0, tap_y + 0.2)
    rect(cell, MET1, x1 - 0.5, tap_y - 0.17, x1 + 1.0, tap_y + 0.17)
    square(cell, VIA1, x1 + 0.8, tap_y, 0.075)

    # Tap the substrate below the pair and tie it to the vss frame
    sub_y = -2 * PITCH
    rect(cell, TAP, x0, sub_y - 0.25, x1, sub_y + 0.25)
    rect(cell, PSDM, x0 - 0.125, sub_y - 0.375, x1 + 0.125, sub_y + 0.375)
    contact_strip(cell, x0, x1, sub_y)
    via_stack(cell, x0 + 0.5, sub_y, 1, 4)
    frame_x = COLUMNS * PITCH
    rect(cell, MET4, frame_x - STRAP_HALF, sub_y - 0.3, x0 + 0.5 + 0.55, sub_y + 0.3)

    # Label the unused rail port on its own met1 stub
    rect(cell, MET1, x1 - 3.0, sub_y - 1.5, x1, sub_y - 1.1)
    label(cell, MET1, "vdd", x1 - 1.5, sub_y - 1.3)
    label(cell, MET1, "vss", x1 - 1.5, sub_y)


def pair_contacts(cell, x, y0, y1):
    y = y0 + 0.2
    while y + 0.085 <= y1 - 0.12:
        square(cell, LICON, x, y + 0.085, 0.085)
        y += 0.34
    rect(cell, LI, x - 0.165, y0 + 0.12, x + 0.165, y1 - 0.12)
    y = y0 + 0.2
    while y + 0.085 <= y1 - 0.12:
        square(cell, MCON, x, y + 0.085, 0.085)
        y += 0.36


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/kazmon_core.gds")
    args = parser.parse_args()

    # Allocate the units and report each group's centroid
    rail, reference = allocate()
    for gate, block in (("fgr", rail), ("fgf", reference)):
        print(f"kazmon_core: {gate} block, group centroid offsets from the block centre")
        for net, (count, dx, dy) in centroid_offsets(block).items():
            print(f"  {net:6s} {count:4d} units  dx = {dx:+.3f} um  dy = {dy:+.3f} um")

    # Draw the array and the pair in one flat cell
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("kazmon_core")
    draw_array(cell, rail, reference)
    draw_pair(cell)

    output = Path(args.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"kazmon_core: wrote {output}")


if __name__ == "__main__":
    main()
