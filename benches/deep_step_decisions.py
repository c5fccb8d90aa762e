"""High decisions of the deep step runs and where dec rose"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.benches import DEEP_RAIL, RAIL, decisions, mark_time  # noqa: E402
from measure.waves import Waves  # noqa: E402


def high_decisions(waves):
    """High decisions once the rail is below 1.5 V, each with the instant at which dec rose and whether
    that was between phi_r rising and latch falling, when sample A is open and the latch still enabled."""
    start = mark_time(waves)
    latch_falls = waves.crossings("v(xdut.latch)", 0.5, rising=False, start=start, reference=RAIL)
    reset_starts = waves.crossings("v(xdut.phi_r)", 0.5, rising=True, start=start, reference=RAIL)
    dec_rises = waves.crossings("v(xdut.dec)", 0.5, rising=True, start=start, reference=RAIL)
    found = []
    for instant, rail, high in decisions(waves, start):
        if not high or rail >= DEEP_RAIL:
            continue
        fall = next(t for t in latch_falls if t > instant)
        reset = next(t for t in reset_starts if t > instant)
        rises = [t for t in dec_rises if instant - 5e-9 < t < fall + 2e-9]
        late = bool(rises) and reset <= rises[-1]
        gap = waves.at("v(xdut.b)", fall - 0.3e-9) - waves.at("v(xdut.a)", fall - 0.3e-9)
        found.append((instant, rises[-1] if rises else None, reset, fall, late, gap))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="folder of the bench's runs, one folder each")
    args = parser.parse_args()
    for folder in sorted(args.runs.iterdir(), key=lambda path: (len(path.name), path.name)):
        found = high_decisions(Waves.read(folder / "waves.txt"))
        late = sum(1 for entry in found if entry[4])
        print(f"{folder.name}: {len(found)} high decisions below {DEEP_RAIL} V, {late} set after phi_r rose")
        for instant, rise, reset, fall, _, gap in found:
            when = f"{rise * 1e9:.1f}" if rise is not None else "before"
            print(f"  latch {instant * 1e9:.1f} ns, dec rose {when} ns, phi_r rose {reset * 1e9:.1f} ns, "
                  f"latch fell {fall * 1e9:.1f} ns, B - A before the fall {gap * 1e3:+.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
