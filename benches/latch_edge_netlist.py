"""Delay line netlists with the latch's falling edge moved"""

import argparse
import pathlib
import re
import sys

# Capacitor area of the fifth step against nominal, aimed at about 1 ns late and early at tt
SCALES = {"nominal": 1.0, "late": 1.4, "early": 0.6}
MIM_EDGE_UM = 0.15


def moved(netlist, scale):
    """Scale the capacitor of the fifth delay step. In the reset half only the latch and phi_g gates read
    k5, so the latch's falling edge (and sample A's reopening, which follows the latch) moves alone. The
    ramp node also carries the squarer's input and the switches' junctions, so the step's delay is not
    proportional to the capacitor, and the runs measure the shift that each variant gives."""
    pattern = re.compile(r"^(Xcap_4 ramp4 vss sky130_fd_pr__cap_mim_m3_1) w=([\d.]+) l=([\d.]+)$", re.M)
    match = pattern.search(netlist)
    if not match:
        raise ValueError("the delay netlist has no fifth step capacitor Xcap_4")
    side = float(match.group(2))
    new_side = ((side + MIM_EDGE_UM) * scale ** 0.5) - MIM_EDGE_UM
    return pattern.sub(f"\\1 w={new_side:.2f} l={new_side:.2f}", netlist)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args()

    source = args.netlist.read_text()
    args.out.mkdir(parents=True, exist_ok=True)
    for name, scale in SCALES.items():
        path = args.out / f"kazmon_delay_{name}.spice"
        path.write_text(f"* Delay line with the latch edge {name}, written by benches/latch_edge_netlist.py\n"
                        + moved(source, scale))
        print(f"latch_edge_netlist: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
