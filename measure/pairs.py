"""Couplings of mirrored net pairs in an extracted block"""

import argparse
import sys
from pathlib import Path

from measure.core import NetlistError, read_all_couplings


def pair_rows(couplings, first, second, mirror):
    """(net, coupling to first, its mirror net, coupling to second, unmatched) for every net either touches."""
    partner = dict(mirror)
    partner.update({b: a for a, b in mirror.items()})
    partner[first], partner[second] = second, first
    nets = {b for (a, b) in couplings if a == first} | {partner.get(b, b) for (a, b) in couplings if a == second}
    if not any(a in (first, second) for a, _ in couplings):
        raise NetlistError(f"no capacitor on {first} or {second}")
    rows = []
    for net in sorted(nets - {first, second}):
        other = partner.get(net, net)
        to_first = couplings.get((first, net), 0.0)
        to_second = couplings.get((second, other), 0.0)
        rows.append((net, to_first, other, to_second, to_first - to_second))
    rows.append((f"{second} (across)", couplings.get((first, second), 0.0), f"{first} (across)",
                 couplings.get((first, second), 0.0), 0.0))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist")
    parser.add_argument("--pair", action="append", required=True, help="two mirrored nets, as fgr:fgf")
    parser.add_argument("--mirror", action="append", default=[],
                        help="nets that play the same part on each side, as phi_a:phi_b")
    args = parser.parse_args(argv)

    # Read the netlist; a missing or garbled file is an error
    try:
        couplings = read_all_couplings(Path(args.netlist).read_text())
        mirror = dict(item.split(":") for item in args.mirror)
        for pair in args.pair:
            first, second = pair.split(":")
            print(f"measure.pairs: {args.netlist}, {first} against {second} (fF)")
            for net, to_first, other, to_second, unmatched in pair_rows(couplings, first, second, mirror):
                print(f"  {net:16s} {to_first:8.3f}   {other:16s} {to_second:8.3f}   unmatched {unmatched:+8.3f}")
    except (OSError, NetlistError, ValueError) as error:
        print(f"measure.pairs: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
