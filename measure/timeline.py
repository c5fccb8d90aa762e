"""Print the flag's edges of a Kazmon run with the rail at each"""

import argparse
import sys

from measure.benches import RAIL, flag_edges
from measure.waves import Waves, WaveError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file of a whole-circuit run")
    args = parser.parse_args(argv)
    try:
        waves = Waves.read(args.waves)
    except WaveError as error:
        print(f"timeline: {error}", file=sys.stderr)
        return 2

    # List each edge of brownout_n with the rail there
    print(f"{'time (us)':>10}  {'rail (V)':>8}  flag")
    for when, asserted in flag_edges(waves):
        print(f"{when * 1e6:10.3f}  {waves.at(RAIL, when):8.4f}  {'asserted' if asserted else 'clear'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
