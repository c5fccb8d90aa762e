#!/usr/bin/env python3
"""Simulation cost of a sign-off run, bench by bench."""

import argparse
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([\d.]+)")
POINTS = re.compile(r"Transient timepoints = (\d+)")


def bench_cost(bench_dir):
    """Sum ngspice's own time and time points over every log of one bench, counting each run folder
    with any ngspice time as one run."""
    runs, seconds, points = 0, 0.0, 0
    for folder in sorted(path for path in bench_dir.iterdir() if path.is_dir()):
        texts = [log.read_text(errors="replace") for log in sorted(folder.glob("*.log"))]
        found = [float(value) for text in texts for value in ELAPSED.findall(text)]
        if not found:
            continue
        runs += 1
        seconds += sum(found)
        points += sum(int(value) for text in texts for value in POINTS.findall(text))
    return runs, seconds, points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a sign-off run folder, such as build/signoff/kazmon")
    args = parser.parse_args()

    spec = args.run / "spec"
    if not spec.is_dir():
        sys.exit(f"run_cost: no spec folder in {args.run}")

    # Tabulate each bench
    total = 0.0
    print("| Bench | Runs | ngspice time (s) | Time points |")
    print("|---|---|---|---|")
    for bench_dir in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs, seconds, points = bench_cost(bench_dir)
        if seconds == 0.0:
            print(f"| {bench_dir.name} | {runs} | no ngspice time in its logs | |")
            continue
        total += seconds
        print(f"| {bench_dir.name} | {runs} | {seconds:,.0f} | {points:,} |")
    print(f"| Sum | | {total:,.0f} | |")


if __name__ == "__main__":
    main()
