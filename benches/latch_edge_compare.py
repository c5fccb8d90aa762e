"""Trip shift from the latch edge, read at the latch instants"""

import argparse
import pathlib
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure.benches import CLOCK, RAIL, decisions, digital_level, falling_trip, mark_time  # noqa: E402
from measure.waves import Waves  # noqa: E402

VARIANTS = ("nominal", "late", "early")
NEAR = 5


def instants(waves, start):
    latch = "v(xdut.latch)"
    rising = waves.crossings(latch, 0.5, rising=True, start=start, reference=RAIL)
    falling = waves.crossings(latch, 0.5, rising=False, start=start, reference=RAIL)
    return rising, falling


def differences(waves, times):
    """Rail and B - A at each latch instant, and the gate difference at the falling clock edge before it,
    where sample B is taken. At the latch instant itself the plates are moving."""
    clock_falls = waves.crossings(CLOCK, digital_level(waves), rising=False)
    rail, gate, sample = [], [], []
    for t in times:
        held = [c for c in clock_falls if c < t][-1]
        rail.append(waves.at(RAIL, t))
        gate.append(waves.at("v(xdut.fgr)", held) - waves.at("v(xdut.fgf)", held))
        sample.append(waves.at("v(xdut.b)", t) - waves.at("v(xdut.a)", t))
    return rail, gate, sample


def median(values):
    return statistics.median(values)


def slope(x, y):
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    return sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)


def compare(folders):
    waves = {name: Waves.read(folder / "waves.txt") for name, folder in folders.items()}
    nominal = waves["nominal"]
    start = mark_time(nominal)
    rise, fall = instants(nominal, start)

    # Refer the gate and sample differences to the rail by their slope along the ramp
    ramp = [t for t, _, _ in decisions(nominal, start)]
    rail, gate, sample = differences(nominal, ramp)
    gate_per_volt, sample_per_volt = slope(rail, gate), slope(rail, sample)
    print(f"nominal: {len(ramp)} decisions on the ramp, gates {gate_per_volt:.4f} V/V, B - A {sample_per_volt:.3f} V/V")

    # Compare at the decisions where B - A is closest to zero
    near = sorted(sorted(zip(ramp, sample), key=lambda pair: abs(pair[1]))[:NEAR])
    near = [t for t, _ in near]
    _, gate_reference, sample_reference = differences(nominal, near)

    rows = []
    for name in VARIANTS:
        run = waves[name]
        trip_v = falling_trip(run)[1]
        run_rise, run_fall = instants(run, start)
        rise_shift = [b - a for a, b in zip(rise, run_rise)]
        fall_shift = [b - a for a, b in zip(fall, run_fall)]
        _, gate_near, sample_near = differences(run, near)
        gate_mv = -sum(g - r for g, r in zip(gate_near, gate_reference)) / len(near) / gate_per_volt * 1e3
        sample_mv = -sum(g - r for g, r in zip(sample_near, sample_reference)) / len(near) / sample_per_volt * 1e3
        rows.append((name, trip_v, median(rise_shift), median(fall_shift), min(fall_shift), max(fall_shift), gate_mv, sample_mv))

    print("variant   trip (V)  latch rise shift, median (ns)  latch fall shift, median and range (ns)"
          "  trip shift from gates (mV)  from B - A (mV)")
    for name, trip_v, rise_ns, fall_ns, fall_low, fall_high, gate_mv, sample_mv in rows:
        print(f"{name:8s}  {trip_v:.4f}    {rise_ns * 1e9:+.3f}                        "
              f"{fall_ns * 1e9:+.3f} ({fall_low * 1e9:+.3f} to {fall_high * 1e9:+.3f})"
              f"                    {gate_mv:+.3f}                      {sample_mv:+.3f}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="folder holding build/latch_edge/VARIANT")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    for corner in args.corners:
        print(f"latch_edge_compare: {corner}")
        folders = {}
        for name in VARIANTS:
            found = sorted((args.runs / name / "spec" / "trip").glob(f"{corner}_code_8*"))
            if len(found) != 1:
                raise SystemExit(f"latch_edge_compare: expected one trip run of {name} at {corner}, found {len(found)}")
            folders[name] = found[0]
        compare(folders)
    return 0


if __name__ == "__main__":
    sys.exit(main())
