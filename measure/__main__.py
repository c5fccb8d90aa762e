"""Print a Kazmon bench's figures from the waveforms of its run"""

import argparse
import os
import sys
from pathlib import Path

from measure.benches import BENCHES, FROM_OPERATING_POINT, NotMeasured, operating_point
from measure.waves import Waves, WaveError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("waves", nargs="?", help="wrdata file (default: waves.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.waves) if args.waves else Path(os.environ.get("SIGNOFF_DIR", ".")) / "waves.txt"

    # Read the run; a missing or garbled file is an error, never a figure
    start = {}
    try:
        waves = Waves.read(path)
        if args.bench in FROM_OPERATING_POINT:
            log = path.parent / "run.log"
            print(f"measure {args.bench}: checking the operating point in {log}")
            start = operating_point(waves, log.read_text(errors="replace") if log.is_file() else None)
        figures = BENCHES[args.bench](waves)
    except WaveError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 2
    except NotMeasured as error:
        reason, *partial = error.args
        figures = partial[0] if partial else {}
        print(f"measure {args.bench}: not measured: {reason}")
    for name, value in {**start, **figures}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
