#!/usr/bin/env python3
"""Kazmon preamplifier layout."""

import argparse
from pathlib import Path

import gdstk

from kazmon_kit import (DNWELL, LI, MET1, MET2, MET3, MET4, NWELL, SD, Trunks, finger_row, label, li_via, mim,
                        rect, res_high_po, res_via, tap, via1, via_stack)

# Trunks: one met3 column a net, left of the devices, innermost first
TRUNKS = ["out", "gate", "d1", "d2", "rest", "phi_h", "phi_hb", "vss", "vdd"]
TRUNK_X0 = -1.5
TRUNK_STEP = 0.8
TRUNK_HALF = 0.2
TRUNK = Trunks(TRUNKS, TRUNK_X0, TRUNK_STEP)

# Rows
STAGE_Y = 1.5
ISO_Y = 7.0
LOAD_TAP_Y = 19.0
CLAMP_WELL_Y = 23.4
DIODE_TAP_Y = 31.6
PMOS_Y = 37.0
RING = 1.6
D2_RISER_X = 8.3

# Miller capacitor beside the second stage
RES_X = 15.5
MIM_X = 18.5
MIM_SIDE = 7.5
MIM_PITCH = 8.5



# Wiring

def head_contact(cell, row, side, level=1):
    """Bring a row's head li up to met1 (or met2) left of the row; returns the point."""
    x, y = row.x0 - 0.55, row.heads[side]
    li_via(cell, x, y)
    if level == 2:
        via1(cell, x, y)
    return x, y


def strap(cell, row, indices, y, net=None, end=None):
    """Drop the listed strips onto a met2 strap at y, then run it to the trunk or to x = end."""
    xs = [row.strips[k] for k in indices]
    for x in xs:
        via1(cell, x, y)
    if net is not None:
        TRUNK.join(cell, net, max(xs), y)
    else:
        rect(cell, MET2, min(xs) - 0.16, y - 0.16, end, y + 0.16)


def sink(cell, row, indices, y):
    """Extend the listed strips' met1 columns to a tap strip at y."""
    for k in indices:
        x = row.strips[k]
        rect(cell, MET1, x - 0.16, min(y, row.y0), x + 0.16, max(y, row.y1))


def substrate_tap(cell, x0, x1, y):
    """A p-tap strip on vss, tied to the vss trunk on met1."""
    tap(cell, x0, y - 0.25, x1, y + 0.25, "p")
    tx = TRUNK.x("vss")
    rect(cell, MET1, tx - 0.55, y - 0.17, x0, y + 0.17)
    via_stack(cell, tx, y, 1, 3)


# Blocks

def draw_stage(cell):
    """Second stage: 16 fingers of 4 um, sources on the substrate tap below."""
    substrate_tap(cell, 0.0, 13.6, 0.0)
    row = finger_row(cell, 0.0, STAGE_Y, "n", 4.0, 0.5, ["top"] * 16)
    sink(cell, row, range(0, 17, 2), 0.0)
    strap(cell, row, range(1, 17, 2), STAGE_Y + 2.0, "out")
    TRUNK.join(cell, "gate", *head_contact(cell, row, "top"), level=1)
    return row


def draw_miller(cell, stage):
    """Nulling resistor and the four Miller units beside the second stage."""
    bottom, top = res_high_po(cell, RES_X, 6.0, 12.0)

    # Join the resistor's lower head to the stage gate head on met1
    res_via(cell, *bottom)
    y = stage.heads["top"]
    rect(cell, LI, stage.x1 - 0.6, y - 0.085, stage.x1 + 0.6, y + 0.085)
    li_via(cell, stage.x1 + 0.4, y)
    rect(cell, MET1, stage.x1 + 0.24, y - 0.16, bottom[0] + 0.16, y + 0.16)
    rect(cell, MET1, bottom[0] - 0.16, bottom[1], bottom[0] + 0.16, y + 0.16)

    # Place the units on one out bottom plate, fed from the stage's out strap
    for i in range(2):
        for j in range(2):
            mim(cell, MIM_X + i * MIM_PITCH, 1.0 + j * MIM_PITCH, MIM_SIDE, MIM_SIDE)
    span = MIM_PITCH + MIM_SIDE
    rect(cell, MET3, MIM_X - 1.4, 0.8, MIM_X + span + 0.2, 1.0 + span + 0.2)
    out_y = STAGE_Y + 2.0
    via_stack(cell, MIM_X - 0.9, out_y, 2, 3)
    rect(cell, MET2, stage.strips[15], out_y - 0.16, MIM_X - 0.7, out_y + 0.16)

    # Join the top plates and bring miller over to the resistor's upper head
    gap = MIM_X + MIM_SIDE - 0.5
    rect(cell, MET4, gap, 1.5, gap + MIM_PITCH - MIM_SIDE + 1.0, 1.0 + span - 0.5)
    rect(cell, MET4, MIM_X + 0.5, 1.0 + MIM_SIDE - 0.5, MIM_X + span - 0.5, 1.0 + MIM_PITCH + 0.5)
    res_via(cell, *top)
    via_stack(cell, top[0] + 0.35, top[1], 1, 4)
    rect(cell, MET1, top[0] - 0.16, top[1] - 0.17, top[0] + 0.55, top[1] + 0.17)
    rect(cell, MET4, top[0] + 0.5, top[1] - 0.3, MIM_X + 1.1, top[1] + 0.3)
    rect(cell, MET4, MIM_X + 0.5, 1.0 + span - 1.0, MIM_X + 1.1, top[1] + 0.3)
    label(cell, MET4, "miller", MIM_X + 0.8, top[1])


def isolated_well(cell, x0, y0, width, height):
    """A deep n-well with its n-well ring, tied to vdd along the ring's lower side.

    Returns the lower left corner of the p-well hole inside the ring.
    """
    x1, y1 = x0 + width, y0 + height
    rect(cell, DNWELL, x0 + 0.4, y0 + 0.4, x1 - 0.4, y1 - 0.4)
    rect(cell, NWELL, x0, y0, x1, y0 + RING)
    rect(cell, NWELL, x0, y1 - RING, x1, y1)
    rect(cell, NWELL, x0, y0, x0 + RING, y1)
    rect(cell, NWELL, x1 - RING, y0, x1, y1)
    tap(cell, x0 + 0.5, y0 + 0.55, x1 - 0.5, y0 + 1.05, "n")
    tx = TRUNK.x("vdd")
    rect(cell, MET1, tx - 0.55, y0 + 0.8 - 0.17, x0 + 0.5, y0 + 0.8 + 0.17)
    via_stack(cell, tx, y0 + 0.8, 1, 3)
    return x0 + RING, y0 + RING


def draw_isolated(cell):
    """Pass switch and its charge-cancelling dummy in a p-well isolated on the gate node."""
    hole_x, hole_y = isolated_well(cell, 0.0, ISO_Y, 2 * RING + 5.0, 2 * RING + 7.6)

    # Tap the isolated well onto the gate node
    well_tap_y = hole_y + 0.8
    tap(cell, hole_x + 1.0, well_tap_y - 0.25, hole_x + 4.0, well_tap_y + 0.25, "p")

    # Draw the pass device, then its half-size dummy above it
    pass_row = finger_row(cell, hole_x + 1.5, hole_y + 1.6, "n", 2.0, 0.15, ["top"])
    sink(cell, pass_row, [1], well_tap_y)
    strap(cell, pass_row, [0], pass_row.y0 + 0.5, "d1")
    strap(cell, pass_row, [1], pass_row.y0 + 1.5, "gate")
    TRUNK.join(cell, "phi_hb", *head_contact(cell, pass_row, "top"), level=1)

    dummy_row = finger_row(cell, hole_x + 1.5, pass_row.y1 + 1.2, "n", 1.0, 0.15, ["top"])
    strap(cell, dummy_row, [0, 1], dummy_row.y0 + 0.5, "gate")
    TRUNK.join(cell, "phi_h", *head_contact(cell, dummy_row, "top"), level=1)


def draw_load(cell):
    """Mirror load: A A B B B B A A between shorted end dummies."""
    substrate_tap(cell, 0.0, 9.0, LOAD_TAP_Y)
    sides = ["bottom"] + ["top"] * 8 + ["bottom"]
    row = finger_row(cell, 0.0, LOAD_TAP_Y + 1.0, "n", 1.825, 0.5, sides)

    # Tie the dummies' gates to the tap's li, and every source down to the tap
    for k in (0, 9):
        x = row.strips[k] + 0.415
        rect(cell, LI, x - 0.085, LOAD_TAP_Y, x + 0.085, row.heads["bottom"])
    sink(cell, row, [0, 1, 3, 5, 7, 9, 10], LOAD_TAP_Y)
    strap(cell, row, [2, 8], row.y0 + 0.4, "d1")
    strap(cell, row, [4, 6], row.y0 + 1.4, "d2")
    row.d2_y = row.y0 + 1.4
    rect(cell, MET2, row.strips[6], row.d2_y - 0.16, D2_RISER_X, row.d2_y + 0.16)
    via_stack(cell, D2_RISER_X, row.d2_y, 2, 3)
    TRUNK.join(cell, "d2", *head_contact(cell, row, "top"), level=1)
    return row


def draw_clamps(cell, load):
    """Hold clamps and restore switches, C1 R1 R2 C2, mirrored about the load's axis.

    Their bodies sit on rest, so they get an isolated p-well of their own.
    """
    hole_x, hole_y = isolated_well(cell, 0.4, CLAMP_WELL_Y, 2 * RING + 4.1, 2 * RING + 4.2)
    well_tap_y = hole_y + 0.8
    tap(cell, hole_x + 0.5, well_tap_y - 0.25, hole_x + 3.6, well_tap_y + 0.25, "p")

    axis = load.strips[5]
    x0 = axis - SD / 2 - 2 * (0.15 + SD)
    row = finger_row(cell, x0, hole_y + 2.1, "n", 1.0, 0.15, ["top", "bottom", "bottom", "top"])
    assert abs(row.strips[2] - axis) < 1e-9
    sink(cell, row, [0, 2, 4], well_tap_y)
    TRUNK.join(cell, "rest", hole_x + 0.5, well_tap_y, level=1)

    # Leave d1 to the left and d2 to the right at one height, so that each crosses one rest strip
    # and both see the heads alike; d2 drops to the load's d2 strap beside the well.
    y = row.y0 + 0.5
    strap(cell, row, [1], y, "d1")
    via1(cell, row.strips[3], y)
    rect(cell, MET2, row.strips[3], y - 0.16, D2_RISER_X, y + 0.16)
    via_stack(cell, D2_RISER_X, y, 2, 3)
    rect(cell, MET3, D2_RISER_X - 0.2, load.d2_y - 0.19, D2_RISER_X + 0.2, y + 0.19)
    TRUNK.join(cell, "phi_h", *head_contact(cell, row, "top"), level=1)
    x, y = head_contact(cell, row, "bottom")
    tx = TRUNK.x(TRUNKS[-1]) - 0.8
    rect(cell, MET1, tx - 0.3, y - 0.16, x, y + 0.16)
    label(cell, MET1, "phi_g", tx, y)
    return row


def draw_diode(cell):
    """Rest replica diode and the phi_h inverter's nfet on one tap."""
    substrate_tap(cell, 0.0, 8.0, DIODE_TAP_Y)
    diode = finger_row(cell, 0.0, DIODE_TAP_Y + 1.0, "n", 2.92, 0.5, ["top"])
    sink(cell, diode, [0], DIODE_TAP_Y)
    strap(cell, diode, [1], diode.y0 + 1.5, "rest")
    TRUNK.join(cell, "rest", *head_contact(cell, diode, "top"), level=1)

    inverter = finger_row(cell, 5.0, DIODE_TAP_Y + 1.0, "n", 0.42, 0.15, ["top"])
    sink(cell, inverter, [0], DIODE_TAP_Y)
    strap(cell, inverter, [1], inverter.y0 + 0.21, "phi_hb")
    TRUNK.join(cell, "phi_h", *head_contact(cell, inverter, "top", level=2))


def draw_pmos(cell):
    """phi_h inverter's pfet, then the tail, second-stage and rest source units in one row."""
    # Order the 28 units so that drains pair up: the odd tail unit and the rest unit take the
    # row's two end drains, and the tail pairs sit where the tail's centroid meets the row's.
    pairs = ["out"] * 13
    pairs[6] = pairs[9] = "tail"
    strips = ["tail", "vdd"]
    for net in pairs:
        strips += [net, "vdd"]
    strips += ["rest"]
    x0 = 3.0
    row = finger_row(cell, x0, PMOS_Y, "p", 2.0, 1.0, ["bottom"] * 28)
    assert len(row.strips) == len(strips)

    hold = finger_row(cell, 0.5, PMOS_Y, "p", 0.84, 0.15, ["bottom"])

    # Tap the well above the row and drop every source onto it
    tap_y = PMOS_Y + 2.9
    x1 = row.x1
    tap(cell, hold.x0, tap_y - 0.25, x1, tap_y + 0.25, "n")
    rect(cell, NWELL, hold.x0 - 1.4, PMOS_Y - 1.0, x1 + 0.5, tap_y + 0.5)
    sink(cell, row, [k for k, net in enumerate(strips) if net == "vdd"], tap_y)
    sink(cell, hold, [0], tap_y)
    tx = TRUNK.x("vdd")
    rect(cell, MET1, tx - 0.55, tap_y - 0.17, hold.x0, tap_y + 0.17)
    via_stack(cell, tx, tap_y, 1, 3)
    label(cell, MET1, "vdd", hold.x0 + 0.5, tap_y)

    # Strap the drains: tail out to the right, out and rest left to their trunks
    strap(cell, row, [k for k, net in enumerate(strips) if net == "tail"], PMOS_Y + 0.4, end=x1 + 1.5)
    label(cell, MET2, "tail", x1 + 1.2, PMOS_Y + 0.4)
    strap(cell, row, [k for k, net in enumerate(strips) if net == "out"], PMOS_Y + 1.0, "out")
    strap(cell, row, [k for k, net in enumerate(strips) if net == "rest"], PMOS_Y + 1.6, "rest")
    strap(cell, hold, [1], PMOS_Y + 0.42, "phi_hb")
    TRUNK.join(cell, "phi_h", *head_contact(cell, hold, "bottom"), level=1)

    # Bring pbias out at the row's right end
    y = row.heads["bottom"]
    rect(cell, LI, x1 - 0.8, y - 0.085, x1 + 0.9, y + 0.085)
    li_via(cell, x1 + 0.7, y)
    via1(cell, x1 + 0.7, y)
    rect(cell, MET2, x1 + 0.54, y - 0.16, x1 + 1.5, y + 0.16)
    label(cell, MET2, "pbias", x1 + 1.2, y)
    return row


def draw_rest_caps(cell):
    """Two 15 um rest units below the stage, bottom plates on the stage's tap, top plates on rest."""
    y0 = -17.0
    for i in range(2):
        mim(cell, 1.0 + i * 16.0, y0, 15.0, 15.0)
    rect(cell, MET3, 0.8, y0 - 0.2, 32.2, y0 + 15.2)
    rect(cell, MET3, 0.8, y0, 13.0, 0.3)
    for x in (2.0, 6.0, 10.0):
        via_stack(cell, x, 0.0, 1, 3)
    rect(cell, MET4, TRUNK.x("rest") - 0.3, y0 + 7.0, 30.0, y0 + 8.0)
    via_stack(cell, TRUNK.x("rest") - 0.35, y0 + 7.5, 3, 4)
    return y0 + 7.5


def draw_trunks(cell, spans):
    for net, (low, high) in spans.items():
        x = TRUNK.x(net)
        rect(cell, MET3, x - TRUNK_HALF, low - 0.4, x + TRUNK_HALF, high + 0.4)
        label(cell, MET3, net, x, high)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/kazmon_ota.gds")
    args = parser.parse_args()

    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("kazmon_ota")

    # Draw the blocks from the substrate up
    stage = draw_stage(cell)
    draw_miller(cell, stage)
    draw_isolated(cell)
    load = draw_load(cell)
    draw_clamps(cell, load)
    draw_diode(cell)
    draw_pmos(cell)
    rest_y = draw_rest_caps(cell)
    label(cell, MET1, "vss", 6.0, 0.0)

    # Join the trunks over the rows they serve
    spans = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != VIA2_KEY:
            continue
        (px0, py0), (px1, py1) = polygon.bounding_box()
        for net in TRUNKS:
            if abs((px0 + px1) / 2 - TRUNK.x(net)) < 0.01:
                y = (py0 + py1) / 2
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
    spans["rest"] = (rest_y, spans["rest"][1])
    draw_trunks(cell, spans)

    output = Path(args.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"kazmon_ota: {x1 - x0:.1f} x {y1 - y0:.1f} um, wrote {output}")


VIA2_KEY = (69, 44)

if __name__ == "__main__":
    main()
