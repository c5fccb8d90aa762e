#!/usr/bin/env python3
"""Kazmon switch block layout."""

import argparse
from pathlib import Path

import gdstk

from kazmon_kit import (LI, MET1, MET2, MET3, MET4, label, li_via, mim, mos, rect, res_high_po, res_via,
                        tap, via1, via_stack, well)

# Rows: each half is drawn above the axis, and the fgf half is placed as its mirror image
ROW_Y0 = 2.0
NTAP_Y = 1.25
GAP = 1.2
GROUP_GAP = 1.0
L = 0.15
SD = 0.33
RES_SLOT = 1.5

# Gap right of the sample switches: the hold capacitor's via, the out crossing and the phi_r crossing
RESET_GAP = 3.6

# Channel tracks on met2 above each row, and the hold capacitors beyond them
TRACK0 = 7.3
TRACK_PITCH = 0.6
TRACK_HALF = 0.15
HOLD = 8.5
MIM_Y0 = TRACK0 + 24 * TRACK_PITCH + 1.0
STUB_Y = (0.5, 1.3)
STUB_END = 0.8

# Track of each net, index 0 nearest the row. The sample nets take the same index in both halves, and
# vss under each hold capacitor takes the outermost one.
TRACKS_R = {"vaz": 0, "out": 0, "a": 1, "phi_a": 2, "phi_an": 3, "prail": 4, "phi_c": 5, "phi_cn": 6,
            "pref": 7, "vss": 23}
TRACKS_F = {"out": 0, "b": 1, "phi_b": 2, "phi_bn": 3, "pbp": 4, "phi_cb": 5, "phi_cbn": 6, "pbp_up": 7,
            "en_c0": 8, "en_cn0": 9, "pc0": 10, "en_c1": 11, "en_cn1": 12, "pc1": 13,
            "en_c2": 14, "en_cn2": 15, "pc2": 16, "en_c3": 17, "en_cn3": 18, "pc3": 19,
            "en_hys": 20, "en_hysn": 21, "phys": 22, "vss": 23}

# Devices from the right edge leftwards: (name, kind, finger w, fingers, drain, gate, source).
# The gate reset switch comes first, the sample switches next, each at the same place in both halves.
ROW_FGR = [
    ("n", [("Xreset_r", "n", 2, 1, "fgr", "phi_r", "vaz")]),
    ("n", [("blank", "blank", 0.5, 1, None, None, None),
           ("Xsample_an", "n", 0.84, 1, "a", "phi_a", "out"),
           ("Xphi_an", "n", 0.42, 1, "phi_an", "phi_a", "vss")]),
    ("vdd", [("Xsample_ap", "p", 0.84, 1, "a", "phi_an", "out"),
             ("Xphi_ap", "p", 0.84, 1, "phi_an", "phi_a", "vdd"),
             ("Xrail_in_p", "p", 3.36, 2, "phi_cn", "phi_c", "vdd"),
             ("Xrail_p", "p", 4, 4, "prail", "phi_cn", "vdd")]),
    ("n", [("Xrail_in_n", "n", 3.36, 1, "phi_cn", "phi_c", "vss"),
           ("Xrail_n", "n", 4, 1, "prail", "phi_cn", "vss"),
           ("Xref_n", "n", 4, 1, "pref", "phi_cn", "vss")]),
    ("vref", [("Xref_p", "p", 4, 14, "pref", "phi_cn", "vref")]),
]

ROW_FGF = [
    ("n", [("Xreset_f", "n", 2, 1, "fgf", "phi_r", "out")]),
    ("n", [("Xlift_b", "n", 0.5, 1, "b", "phi_bn", "b"),
           ("Xsample_bn", "n", 0.84, 1, "b", "phi_b", "out"),
           ("Xphi_bn", "n", 0.42, 1, "phi_bn", "phi_b", "vss")]),
    ("vdd", [("Xsample_bp", "p", 0.84, 1, "b", "phi_bn", "out"),
             ("Xphi_bp", "p", 0.84, 1, "phi_bn", "phi_b", "vdd"),
             ("Xbias_p", "p", 4, 6, "pbp", "pbp_up", "vdd"),
             ("Xbias_up_p", "p", 4, 1, "pbp_up", "phi_cbn", "vdd"),
             ("Xbias_in_p", "p", 1.68, 1, "phi_cbn", "phi_cb", "vdd"),
             ("Xen_hys_p", "p", 0.84, 1, "en_hysn", "en_hys", "vdd"),
             ("Xen_c3_p", "p", 0.84, 1, "en_cn3", "en_c3", "vdd"),
             ("Xen_c2_p", "p", 0.84, 1, "en_cn2", "en_c2", "vdd"),
             ("Xen_c1_p", "p", 0.84, 1, "en_cn1", "en_c1", "vdd"),
             ("Xen_c0_p", "p", 0.84, 1, "en_cn0", "en_c0", "vdd")]),
    ("n", [("Xbias_r", "res", 1.2, 1, "pbp_down", None, "pbp"),
           ("Xbias_n", "n", 2, 1, "pbp_down", "phi_cb", "vss"),
           ("Xbias_up_n", "n", 2, 1, "pbp_up", "phi_cbn", "vss"),
           ("Xbias_in_n", "n", 0.84, 1, "phi_cbn", "phi_cb", "vss"),
           ("Xen_hys_n", "n", 0.42, 1, "en_hysn", "en_hys", "vss"),
           ("Xhys_n", "n", 0.42, 1, "phys", "en_hysn", "vss"),
           ("Xen_c3_n", "n", 0.42, 1, "en_cn3", "en_c3", "vss"),
           ("Xcode3_n", "n", 0.42, 1, "pc3", "en_cn3", "vss"),
           ("Xen_c2_n", "n", 0.42, 1, "en_cn2", "en_c2", "vss"),
           ("Xcode2_n", "n", 0.42, 1, "pc2", "en_cn2", "vss"),
           ("Xen_c1_n", "n", 0.42, 1, "en_cn1", "en_c1", "vss"),
           ("Xcode1_n", "n", 0.42, 1, "pc1", "en_cn1", "vss"),
           ("Xen_c0_n", "n", 0.42, 1, "en_cn0", "en_c0", "vss"),
           ("Xcode0_n", "n", 0.42, 1, "pc0", "en_cn0", "vss")]),
    ("vref", [("Xhys_p", "p", 1.12, 1, "phys", "en_hysn", "vref"),
              ("Xcode3_p", "p", 2.24, 2, "pc3", "en_cn3", "vref"),
              ("Xcode2_p", "p", 2.24, 1, "pc2", "en_cn2", "vref"),
              ("Xcode1_p", "p", 1.12, 1, "pc1", "en_cn1", "vref"),
              ("Xcode0_p", "p", 0.56, 1, "pc0", "en_cn0", "vref")]),
]

PORTS = {"vaz", "out", "a", "b", "prail", "pref", "pc0", "pc1", "pc2", "pc3", "phys", "pbp", "phi_c",
         "phi_cb", "phi_a", "phi_b", "en_c0", "en_c1", "en_c2", "en_c3", "en_hys"}


def track_y(tracks, net):
    return TRACK0 + tracks[net] * TRACK_PITCH


class Half:
    """One half of the block drawn above the axis: its row, taps, wells and channel."""

    def __init__(self, cell, tracks):
        self.cell = cell
        self.tracks = tracks
        self.taps = {}
        self.devices = {}
        self.drops = {}
        self.pull_down = None

    def drop(self, net, x):
        """Note a via1 from a met1 column up to the net's track."""
        self.drops.setdefault(net, []).append(x)

    def column(self, net, x, low, high, kind, supply):
        """Take one source or drain column to its tap strip or up to its track."""
        if net == supply:
            tap_y = 0.0 if kind == "n" else NTAP_Y
            rect(self.cell, MET1, x - 0.16, tap_y, x + 0.16, (low + high) / 2)
        elif net in self.tracks:
            rect(self.cell, MET1, x - 0.16, (low + high) / 2, x + 0.16, track_y(self.tracks, net))
            self.drop(net, x)

    def device(self, spec, x1, supply):
        name, kind, w, fingers, drain, gate, source = spec
        width = SD + fingers * (L + SD)
        x0 = x1 - width
        if kind == "blank":
            return x0
        if kind == "res":
            return self.resistor(spec, x1)
        device = mos(self.cell, x0, ROW_Y0, kind, w, L, fingers=fingers, head="top")
        self.devices[name] = device

        # Contact each column
        for k, x in enumerate(device.sd):
            net = source if k % 2 == 0 else drain
            self.column(net, x, ROW_Y0, ROW_Y0 + w, kind, supply)

        # Bring the gate out on li left of the device, then up on met1
        head_y = device.head[2]
        gate_x = x0 - 0.5
        rect(self.cell, LI, gate_x - 0.085, head_y - 0.085, device.head[0], head_y + 0.085)
        li_via(self.cell, gate_x, head_y)
        if gate in self.tracks:
            rect(self.cell, MET1, gate_x - 0.16, head_y, gate_x + 0.16, track_y(self.tracks, gate))
            self.drop(gate, gate_x)
        else:
            via1(self.cell, gate_x, head_y)
            self.crossing = (gate_x, head_y)
        return x0

    def resistor(self, spec, x1):
        """Xbias_r: pbp up to its track, pbp_down across on met2 to the bias_n drain on its left."""
        x0 = x1 - RES_SLOT - 0.35
        heads = res_high_po(self.cell, x0, ROW_Y0 + 0.2 + 2.16, spec[2])
        for x, y in heads:
            res_via(self.cell, x, y)
        (xb, yb), (xt, yt) = heads
        rect(self.cell, MET1, xt - 0.16, yt, xt + 0.16, track_y(self.tracks, spec[6]))
        self.drop(spec[6], xt)
        via1(self.cell, xb, yb)
        self.pull_down = (xb, yb)
        return x0 - RES_SLOT

    def draw(self, groups):
        """Place the groups leftwards from the right edge at x = 0."""
        cursor = 0.0
        for number, (kind, devices) in enumerate(groups):
            supply = "vss" if kind == "n" else kind
            start = cursor
            for spec in devices:
                x0 = self.device(spec, cursor, supply)
                cursor = x0 if spec[1] == "res" else x0 - GAP
            end = cursor + GAP
            if number == 1:
                self.sample_x1 = start

            # Tie the well to its supply along the group
            if kind != "n":
                tap(self.cell, end, NTAP_Y - 0.25, start, NTAP_Y + 0.25, "n")
                top = ROW_Y0 + max(spec[2] for spec in devices) + 0.4
                well(self.cell, end - 0.4, NTAP_Y - 0.55, start + 0.4, top)
                self.taps[kind] = (end, start)
            cursor -= RESET_GAP if number == 0 else GROUP_GAP
        self.left = cursor

        # Join the pull-down resistor to the bias_n drain
        if self.pull_down:
            xb, yb = self.pull_down
            drain_x = self.devices["Xbias_n"].drain()[0]
            via1(self.cell, drain_x, yb)
            rect(self.cell, MET2, drain_x - 0.16, yb - 0.16, xb + 0.16, yb + 0.16)

    def channel(self, extra):
        """Draw each net's track over the x range of its drops, and label the ports on it."""
        for net, xs in extra.items():
            self.drops.setdefault(net, []).extend(xs)
        for net, xs in self.drops.items():
            y = track_y(self.tracks, net)
            rect(self.cell, MET2, min(xs) - 0.16, y - TRACK_HALF, max(xs) + 0.16, y + TRACK_HALF)
            for x in xs:
                via1(self.cell, x, y)
            if net in PORTS:
                label(self.cell, MET2, net, min(xs), y)


def hold(cell, half, x0, net_x, vss_x):
    """Hold capacitor above the channel: top plate down to its sample net, bottom plate to vss."""
    mim(cell, x0, MIM_Y0, HOLD, HOLD)
    net = [n for n in ("a", "b") if n in half.tracks][0]
    y = track_y(half.tracks, net)
    via_stack(cell, net_x, y, 2, 4)
    rect(cell, MET4, net_x + 0.35 - 0.3, y - 0.17, net_x + 0.35 + 0.3, MIM_Y0 + 1.0)
    y = track_y(half.tracks, "vss")
    via_stack(cell, vss_x, y, 2, 3)
    rect(cell, MET3, vss_x - 0.3, y, vss_x + 0.3, MIM_Y0)


def build():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = library.new_cell("kazmon_switches")
    upper = gdstk.Cell("upper")
    lower = gdstk.Cell("lower")
    r, f = Half(upper, TRACKS_R), Half(lower, TRACKS_F)
    r.draw(ROW_FGR)
    f.draw(ROW_FGF)
    assert abs(r.sample_x1 - f.sample_x1) < 1e-9 and r.crossing == f.crossing
    left = min(r.left, f.left) - 1.5
    right = STUB_END

    # Place the hold capacitors at the right edge, their sample vias right of the sample switches
    hold_x0 = right - HOLD - 0.4
    net_x = r.sample_x1 + 0.8
    out_x = net_x + 1.6
    vss_x = hold_x0 + 1.0
    spine_vss = left + 0.3
    spine_vref = left + 1.0
    for half in (r, f):
        hold(half.cell, half, hold_x0, net_x, vss_x)
        net = "a" if "a" in half.tracks else "b"
        via_stack(half.cell, out_x, track_y(half.tracks, "out"), 2, 3)
        half.channel({net: [net_x], "out": [out_x], "vss": [vss_x, spine_vss]})

        # Extend the vref strip to its spine
        end, _ = half.taps["vref"]
        rect(half.cell, MET1, spine_vref - 0.16, NTAP_Y - 0.17, end + 0.3, NTAP_Y + 0.17)
        via1(half.cell, spine_vref, NTAP_Y)

        # Take the gate reset drain down to its met4 stub
        reset = half.devices["Xreset_r" if half is r else "Xreset_f"]
        drain_x = reset.drain()[0]
        stub_y = sum(STUB_Y) / 2
        rect(half.cell, MET1, drain_x - 0.16, stub_y, drain_x + 0.16, ROW_Y0 + 0.2)
        via_stack(half.cell, drain_x + 0.35, stub_y, 1, 4)
        rect(half.cell, MET4, drain_x + 0.7 - 0.17, STUB_Y[0], right, STUB_Y[1])

    top.add(gdstk.Reference(upper))
    top.add(gdstk.Reference(lower, x_reflection=True))
    top.flatten()

    # Tap the substrate along the axis
    tap(top, left, -0.25, right - 0.3, 0.25, "p")
    label(top, MET1, "vss", left + 2.0, 0.0)

    # Join the halves: phi_r on met2, out on met3, vdd and vref on met2, vss on met1
    gate_x, gate_y = r.crossing
    rect(top, MET2, gate_x - 0.15, -gate_y, gate_x + 0.15, gate_y)
    label(top, MET2, "phi_r", gate_x, 0.0)
    y = track_y(r.tracks, "out")
    rect(top, MET3, out_x - 0.2, -y, out_x + 0.2, y)
    vdd_x = r.devices["Xphi_ap"].x1 + GAP / 2
    for x in (vdd_x, spine_vref):
        via1(top, x, NTAP_Y)
        via1(top, x, -NTAP_Y)
        rect(top, MET2, x - 0.15, -NTAP_Y, x + 0.15, NTAP_Y)
    label(top, MET1, "vdd", vdd_x, NTAP_Y)
    label(top, MET1, "vref", spine_vref, NTAP_Y)
    y = track_y(r.tracks, "vss")
    rect(top, MET1, spine_vss - 0.16, -y, spine_vss + 0.16, y)

    # Label the gate stubs at the right edge
    label(top, MET4, "fgr", right - 0.4, sum(STUB_Y) / 2)
    label(top, MET4, "fgf", right - 0.4, -sum(STUB_Y) / 2)
    return library, top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/kazmon_switches.gds")
    args = parser.parse_args()

    # Draw the block and check that it is mirrored about the axis with the gate stubs at its edge
    library, top = build()
    (x0, y0), (x1, y1) = top.bounding_box()
    assert abs(y0 + y1) < 1e-6 and abs(x1 - STUB_END) < 1e-6
    print(f"kazmon_switches: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    print(f"kazmon_switches: fgr and fgf stubs on met4 at y = +-{sum(STUB_Y) / 2:.2f} um, "
          f"{STUB_Y[1] - STUB_Y[0]:.2f} um wide, ending at the right edge x = {x1:.2f} um")

    output = Path(args.out)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"kazmon_switches: wrote {output}")


if __name__ == "__main__":
    main()
