"""Sequencer netlists with the latch's falling edge moved"""

import argparse
import pathlib
import sys

PERIOD_NS = 200.0


def moved(netlist, delay_ns):
    """Feed the latch gate a copy of k5 delayed by a lossless line. Only k5's falling edge ends the latch
    pulse, and k5 rises while k1 holds the latch low, so the whole of k5 may be delayed. A line of one
    clock period less 1 ns gives the next cycle's edge 1 ns early, from the second cycle on. The line
    is ngspice's LTRA model, because its T element stops on a timestep too small with method=gear."""
    gate = "Xu_latch k1 k5 "
    if netlist.count(gate) != 1:
        raise ValueError("the sequencer netlist has no single latch gate driven by k1 and k5")
    netlist = netlist.replace(gate, "Xu_latch k1 k5_moved ")
    line = (
        "* Delay k5 for the latch gate alone\n"
        "Ek5_sense k5_sense vss k5 vss 1\n"
        "Rk5_source k5_sense k5_line 50\n"
        "Ok5_line k5_line vss k5_far vss k5_line\n"
        f".model k5_line ltra r=0 g=0 l=50n c=20p len={delay_ns:g}\n"
        "Ek5_drive k5_moved vss k5_far vss 1\n"
    )
    return netlist.replace(".ends kazmon_seq", line + ".ends kazmon_seq")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args()

    source = args.netlist.read_text()
    args.out.mkdir(parents=True, exist_ok=True)
    variants = {"nominal": source, "late": moved(source, 1.0), "early": moved(source, PERIOD_NS - 1.0)}
    for name, text in variants.items():
        path = args.out / f"kazmon_seq_{name}.spice"
        path.write_text(f"* Sequencer with the latch edge {name}, written by benches/latch_edge_netlist.py\n" + text)
        print(f"latch_edge_netlist: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
