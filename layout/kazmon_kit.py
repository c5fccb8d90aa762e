"""Kazmon layout kit: SKY130 layers, rules and devices."""

import gdstk

# Kit layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
DNWELL = (64, 18)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Device rules used below (um)
SD = 0.33              # source or drain strip: licon 0.17 and 0.08 to each gate
GATE_EXTENSION = 0.13  # poly past diffusion
HEAD = 0.35            # poly head that joins the fingers, one licon high
HEAD_GAP = 0.2         # diffusion edge to the head
LICON_PITCH = 0.34
MCON_PITCH = 0.36
IMPLANT = 0.125        # implant past diffusion or tap
WELL = 0.18            # n-well past p+ diffusion
STRIP_METAL = 0.32     # met1 over a contact column, room for a via1


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (round(x, 3), round(y, 3)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# Vias

def via_stack(cell, x, y, bottom, top):
    """Vias from metal level bottom up to top, each cut 0.35 um right of the one below."""
    cuts = {1: (VIA1, 0.075), 2: (VIA2, 0.1), 3: (VIA3, 0.1)}
    pads = {1: (MET1, 0.17), 2: (MET2, 0.19), 3: (MET3, 0.19), 4: (MET4, 0.17)}
    cut_x = {level: x + 0.35 * (level - 2) for level in cuts}
    for level in range(bottom, top + 1):
        touched = [cut_x[k] for k in (level - 1, level) if bottom <= k < top]
        layer, half = pads[level]
        rect(cell, layer, min(touched) - half, y - half, max(touched) + half, y + half)
    for level in range(bottom, top):
        cut, half = cuts[level]
        square(cell, cut, cut_x[level], y, half)


def via1(cell, x, y):
    """One via1 with its met1 and met2 pads."""
    square(cell, VIA1, x, y, 0.075)
    rect(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def li_via(cell, x, y):
    """One mcon with its li and met1 pads."""
    square(cell, MCON, x, y, 0.085)
    rect(cell, LI, x - 0.085, y - 0.18, x + 0.085, y + 0.18)
    rect(cell, MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


# Contacts

def contact_strip(cell, x0, x1, y):
    """A tap's li and met1 strip, contacted every 0.5 um."""
    rect(cell, LI, x0, y - 0.17, x1, y + 0.17)
    rect(cell, MET1, x0, y - 0.17, x1, y + 0.17)
    x = x0 + 0.3
    while x < x1 - 0.3:
        square(cell, LICON, x, y, 0.085)
        square(cell, MCON, x, y, 0.085)
        x += 0.5


def contact_column(cell, x, y0, y1):
    """Licons and mcons up a source or drain strip from y0 to y1, with li and a met1 column."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / LICON_PITCH) + 1)
    first = (y0 + y1) / 2 - (count - 1) * LICON_PITCH / 2
    for k in range(count):
        square(cell, LICON, x, first + k * LICON_PITCH, 0.085)
    low = min(first - 0.165, (y0 + y1) / 2 - 0.18)
    high = max(first + (count - 1) * LICON_PITCH + 0.165, (y0 + y1) / 2 + 0.18)
    rect(cell, LI, x - 0.085, low, x + 0.085, high)

    cuts = max(1, int((high - low - 0.17) / MCON_PITCH) + 1)
    first = (low + high) / 2 - (cuts - 1) * MCON_PITCH / 2
    for k in range(cuts):
        square(cell, MCON, x, first + k * MCON_PITCH, 0.085)
    rect(cell, MET1, x - STRIP_METAL / 2, low, x + STRIP_METAL / 2, high)
    return low, high


# Transistors

class Mos:
    """A drawn MOS: source and drain columns, and the poly head that joins its gates."""

    def __init__(self, sd, head, x0, y0, x1, y1):
        self.sd = sd
        self.head = head
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    def source(self):
        return self.sd[0::2]

    def drain(self):
        return self.sd[1::2]


def mos(cell, x0, y0, kind, w, l, fingers=1, head="top", gate_contacts=None):
    """Draw a MOS of fingers of width w and length l from its lower left corner (x0, y0).

    Source and drain strips alternate from the left, source first. The gates join on a poly head
    above (head="top") or below ("bottom") with a licon and li over each finger, or at the listed
    finger indices only. kind is "n" or "p". No well or tap is drawn.
    """
    x1 = x0 + SD + fingers * (l + SD)
    y1 = y0 + w
    rect(cell, DIFF, x0, y0, x1, y1)
    rect(cell, NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)

    # Draw the fingers and the head
    if head == "top":
        head_low, head_high = y1 + HEAD_GAP, y1 + HEAD_GAP + HEAD
        finger_low, finger_high = y0 - GATE_EXTENSION, head_high
    else:
        head_low, head_high = y0 - HEAD_GAP - HEAD, y0 - HEAD_GAP
        finger_low, finger_high = head_low, y1 + GATE_EXTENSION
    gate_x = [x0 + SD + k * (l + SD) for k in range(fingers)]
    for x in gate_x:
        rect(cell, POLY, x, finger_low, x + l, finger_high)
    head_y = (head_low + head_high) / 2
    contacts = range(fingers) if gate_contacts is None else gate_contacts
    centres = [gate_x[k] + l / 2 for k in contacts]
    rect(cell, POLY, min(gate_x[0], min(centres) - 0.165), head_low,
         max(gate_x[-1] + l, max(centres) + 0.165), head_high)
    for x in centres:
        square(cell, LICON, x, head_y, 0.085)
    rect(cell, NPC, min(centres) - 0.185, head_y - 0.185, max(centres) + 0.185, head_y + 0.185)
    rect(cell, LI, min(centres) - 0.165, head_y - 0.085, max(centres) + 0.165, head_y + 0.085)

    # Contact every source and drain strip
    sd = [x0 + SD / 2 + k * (l + SD) for k in range(fingers + 1)]
    for x in sd:
        contact_column(cell, x, y0, y1)
    return Mos(sd, (min(centres), max(centres), head_y), x0, y0, x1, y1)


class Row:
    """A diffusion strip of fingers with its source/drain columns and gate heads."""

    def __init__(self, strips, heads, x0, y0, x1, y1):
        self.strips = strips
        self.heads = heads
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1


def finger_row(cell, x0, y0, kind, w, l, sides):
    """Draw one finger per entry of sides, each joined to a head on its "top" or "bottom" side.

    Adjacent fingers on one side share a poly head. Each side's heads are joined by one li strip,
    which runs 0.8 um past the left end of the row for its contact. Returns a Row whose heads map
    side to the head's centre height.
    """
    count = len(sides)
    x1 = x0 + SD + count * (l + SD)
    y1 = y0 + w
    rect(cell, DIFF, x0, y0, x1, y1)
    rect(cell, NSDM if kind == "n" else PSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    gate_x = [x0 + SD + k * (l + SD) for k in range(count)]
    spans = {"top": (y1 + HEAD_GAP, y1 + HEAD_GAP + HEAD), "bottom": (y0 - HEAD_GAP - HEAD, y0 - HEAD_GAP)}

    # Draw the fingers out to their heads
    for x, side in zip(gate_x, sides):
        low, high = spans[side]
        if side == "top":
            rect(cell, POLY, x, y0 - GATE_EXTENSION, x + l, high)
        else:
            rect(cell, POLY, x, low, x + l, y1 + GATE_EXTENSION)

    # Join each run of fingers on one side with a head, then every head of a side in li
    heads = {}
    for side in ("top", "bottom"):
        members = [k for k in range(count) if sides[k] == side]
        if not members:
            continue
        low, high = spans[side]
        middle = (low + high) / 2
        runs = []
        for k in members:
            if runs and runs[-1][-1] == k - 1:
                runs[-1].append(k)
            else:
                runs.append([k])
        for run in runs:
            centres = [gate_x[k] + l / 2 for k in run]
            rect(cell, POLY, min(gate_x[run[0]], centres[0] - 0.165), low,
                 max(gate_x[run[-1]] + l, centres[-1] + 0.165), high)
            for x in centres:
                square(cell, LICON, x, middle, 0.085)
            rect(cell, NPC, centres[0] - 0.185, middle - 0.185, centres[-1] + 0.185, middle + 0.185)
        last = gate_x[members[-1]] + l / 2
        rect(cell, LI, x0 - 0.8, middle - 0.085, last + 0.165, middle + 0.085)
        heads[side] = middle

    # Contact every source and drain strip
    # The column's end mcons can sit 0.01 um inside its met1 on some widths, so pad the met1.
    strips = [x0 + SD / 2 + k * (l + SD) for k in range(count + 1)]
    for x in strips:
        low, high = contact_column(cell, x, y0, y1)
        rect(cell, MET1, x - 0.16, low - 0.03, x + 0.16, high + 0.03)
    return Row(strips, heads, x0, y0, x1, y1)


class Trunks:
    """Vertical met3 trunks on the left of a block, one a net, innermost first."""

    def __init__(self, names, x0, step):
        self.names, self.x0, self.step = names, x0, step

    def x(self, net):
        return self.x0 - self.step * self.names.index(net)

    def join(self, cell, net, x, y, level=2):
        """Run met2 (or met1) from (x, y) left to the net's trunk and climb to met3 there."""
        tx = self.x(net)
        if level == 2:
            rect(cell, MET2, tx, y - 0.16, x, y + 0.16)
        else:
            rect(cell, MET1, tx - 0.55, y - 0.16, x, y + 0.16)
        via_stack(cell, tx, y, level, 3)


def gate_via(cell, device, x):
    """Bring a device's gate head up to met1 at x, over one of its finger contacts."""
    y = device.head[2]
    square(cell, MCON, x, y, 0.085)
    rect(cell, MET1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)


def well(cell, x0, y0, x1, y1):
    rect(cell, NWELL, x0, y0, x1, y1)


def tap(cell, x0, y0, x1, y1, kind):
    """A substrate (kind "p") or well ("n") tap strip, contacted along its length."""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, PSDM if kind == "p" else NSDM, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    contact_strip(cell, x0, x1, (y0 + y1) / 2)


# Capacitors

def mim(cell, x0, y0, w, l):
    """A cap_mim_m3_1 of w by l: capm with its met3 bottom plate and met4 top plate.

    The met3 plate reaches 0.2 um past capm on every side; connect the bottom plate beyond that.
    """
    rect(cell, CAPM, x0, y0, x0 + w, y0 + l)
    rect(cell, MET3, x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    rect(cell, MET4, x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    columns = int((w - 0.7 - 0.2) / 0.4) + 1
    rows = int((l - 0.7 - 0.2) / 0.4) + 1
    cx = x0 + w / 2 - (columns - 1) * 0.2
    cy = y0 + l / 2 - (rows - 1) * 0.2
    for i in range(columns):
        for j in range(rows):
            square(cell, VIA3, cx + 0.4 * i, cy + 0.4 * j, 0.1)


# Resistors

RES_WIDTH = 0.35
RES_HEAD = 2.16        # contact head of a precision poly resistor
RES_SLOT = (0.19, 2.0)


def res_high_po(cell, x0, y0, length):
    """A vertical res_high_po_0p35 of body length, its heads below y0 and above y0 + length.

    Returns the centres of its two li head strips. The implants and markers reach past the poly by
    the kit's margins.
    """
    x1 = x0 + RES_WIDTH
    bottom, top = y0 - RES_HEAD, y0 + length + RES_HEAD
    rect(cell, POLY, x0, bottom, x1, top)
    rect(cell, POLYRES, x0, y0, x1, y0 + length)
    rect(cell, RPM, x0 - 0.46, bottom - 0.2, x1 + 0.46, top + 0.2)
    rect(cell, PSDM, x0 - 0.11, bottom - 0.11, x1 + 0.11, top + 0.11)
    rect(cell, NPC, x0 - 0.095, bottom - 0.095, x1 + 0.095, top + 0.095)
    heads = []
    for low in (bottom + 0.08, y0 + length + 0.08):
        x = (x0 + x1) / 2
        rect(cell, LICON, x - RES_SLOT[0] / 2, low, x + RES_SLOT[0] / 2, low + RES_SLOT[1])
        rect(cell, LI, x - 0.17, low - 0.08, x + 0.17, low + RES_SLOT[1] + 0.08)
        heads.append((x, low + RES_SLOT[1] / 2))
    return heads


def res_via(cell, x, y):
    """Bring a resistor head up to met1 at its centre."""
    for dy in (-0.6, 0.0, 0.6):
        square(cell, MCON, x, y + dy, 0.085)
    rect(cell, MET1, x - 0.16, y - 0.8, x + 0.16, y + 0.8)


