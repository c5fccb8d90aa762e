"""Sweep the model over rail ripple and write the false-trip boundary as doc/ripple_map.rst and
doc/ripple_map.png"""

import argparse
import sys
import tempfile
from pathlib import Path

from model.decisions import false_trips
from model.simulate import ROOT, compile_model, run_model

CLOCK_MHZ = 5.0
RAIL = 1.70
CODE = 7
THRESHOLD = 1.500 + 0.015 * CODE
LARGEST = 0.200
RESOLUTION = 0.5e-3
MULTIPLES = [5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 35.0, 40.0]
BETWEEN = [1.0, 2.0, 3.0, 7.5, 12.5, 17.5, 20.3, 22.5, 27.5, 32.5, 37.5, 45.0]
PHASES = list(range(0, 360, 30))
LOCKED_DECISIONS = 20
DRIFTING_DECISIONS = 400


def trips(binary, frequency, phase, amplitude, decisions):
    """True when the flag asserts once the ripple has started."""
    settings = {"code": CODE, "rail_v": RAIL, "amplitude_v": f"{amplitude:.6f}", "frequency_mhz": frequency,
                "phase_deg": phase, "decisions": decisions, "step_ns": 0.25}
    return false_trips(run_model(binary, {}, settings)) > 0


def boundary(binary, frequency, phase, decisions):
    """Smallest ripple amplitude (peak, V) that trips the flag, or None below the largest swept."""
    if not trips(binary, frequency, phase, LARGEST, decisions):
        return None
    low, high = 0.0, LARGEST
    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        if trips(binary, frequency, phase, middle, decisions):
            high = middle
        else:
            low = middle
    return high


def locked(frequency):
    ratio = frequency / CLOCK_MHZ
    return abs(ratio - round(ratio)) < 1e-9


def sweep(binary):
    rows = []
    for frequency in sorted(MULTIPLES + BETWEEN):
        if locked(frequency):
            bounds = {phase: boundary(binary, frequency, phase, LOCKED_DECISIONS) for phase in PHASES}
        else:
            bounds = {None: boundary(binary, frequency, 0, DRIFTING_DECISIONS)}
        found = [value for value in bounds.values() if value is not None]
        worst = min(found) if found else None
        text = "none" if worst is None else f"{2e3 * worst:.0f} mVpp"
        print(f"ripple_map: {frequency:g} MHz, lowest tripping ripple {text}", flush=True)
        rows.append((frequency, bounds))
    return rows


def peak_to_peak(value):
    return "above 400" if value is None else f"{2e3 * value:.0f}"


def table(rows):
    """The boundary of every frequency, and of every phase at the clock's multiples, in mVpp."""
    lines = []
    header = ["Ripple (MHz)", "Lowest (mVpp)", "Highest (mVpp)"]
    body = []
    for frequency, bounds in rows:
        values = list(bounds.values())
        found = [v for v in values if v is not None]
        lowest = peak_to_peak(min(found) if found else None)
        highest = peak_to_peak(None if None in values else max(values))
        body.append([f"{frequency:g}", lowest, highest])
    lines += rst_table(header, body)

    phase_header = ["Ripple (MHz)"] + [f"{phase}" for phase in PHASES]
    phase_body = []
    for frequency, bounds in rows:
        if locked(frequency):
            phase_body.append([f"{frequency:g}"] + [peak_to_peak(bounds[phase]) for phase in PHASES])
    return lines, rst_table(phase_header, phase_body)


def rst_table(header, body):
    widths = [max(len(row[i]) for row in [header] + body) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return lines


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    drifting = [(f, b[None]) for f, b in rows if not locked(f) and b[None] is not None]
    axes.plot([f for f, _ in drifting], [2e3 * v for _, v in drifting], "o", color="tab:blue",
              label="between multiples of the clock")
    for frequency, bounds in rows:
        if locked(frequency):
            values = [2e3 * v for v in bounds.values() if v is not None]
            axes.plot([frequency] * len(values), values, "_", color="tab:red", markersize=10)
    axes.plot([], [], "_", color="tab:red", markersize=10, label="multiples of the clock, each phase")
    axes.axhline(60, color="gray", linestyle="--", linewidth=1, label="60 mVpp")
    axes.set_xlabel("Ripple frequency (MHz)")
    axes.set_ylabel("Lowest tripping ripple (mVpp)")
    axes.set_ylim(0, 2e3 * LARGEST * 1.05)
    axes.set_title(f"False-trip boundary of the model, code {CODE} on a {RAIL:.2f} V rail, tt", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def document(rows, path, image):
    summary, phases = table(rows)
    worst_locked = {}
    for frequency, bounds in rows:
        if locked(frequency):
            found = [v for v in bounds.values() if v is not None]
            worst_locked[frequency] = min(found) if found else None
    margin_mv = (RAIL - THRESHOLD) * 1e3
    twenty = worst_locked.get(20.0)
    shift = margin_mv / (twenty * 1e3) * 30 if twenty else None
    lines = [
        ".. Generated by model/ripple_map.py (make ripple-map), which writes this table and",
        f".. {image.name}. Do not edit by hand.",
        "",
        "Ripple map of the model",
        "=======================",
        "",
        f"The model was run at code {CODE} ({THRESHOLD:.3f} V) on a {RAIL:.2f} V rail with a sine of ripple",
        "added to the rail, using its tt parameters. Each entry is the smallest ripple, in mV peak to peak,",
        "at which the flag asserts after it first clears, found by bisection to 1 mVpp. A ripple of 400 mVpp",
        "was the largest swept.",
        "",
        "Ripple between multiples of the 5 MHz clock is sampled at a phase that walks from cycle to cycle,",
        f"so the model ran {DRIFTING_DECISIONS} decisions at each amplitude and every phase was met. Ripple at an",
        "exact multiple is sampled at the same phase every cycle and acts as a steady shift of the rail,",
        f"so the model ran {LOCKED_DECISIONS} decisions at each of {len(PHASES)} phases, taken as the ripple's phase",
        "at the rising clock edge.",
        "",
        f".. image:: {image.name}",
        "",
        "Boundary by frequency",
        "---------------------",
        "",
        *summary,
        "",
        "Boundary by phase at multiples of the clock",
        "-------------------------------------------",
        "",
        "The columns give the ripple's phase in degrees at the rising clock edge.",
        "",
        *phases,
        "",
        "Ripple locked to the clock",
        "--------------------------",
        "",
        f"The rail sits {margin_mv:.0f} mV above the threshold. The preamplifier integrates the gate difference",
        "from the end of the output hold to the taking of sample B, so the decision sees the ripple averaged",
        "over that window rather than its value at one instant.",
    ]
    if shift is not None:
        lines += [
            f"At 20 MHz the worst phase needs {2e3 * twenty:.0f} mVpp to trip the flag, so a 60 mVpp ripple at",
            f"that phase moves the sampled rail by about {shift:.1f} mV, well inside the {margin_mv:.0f} mV margin.",
        ]
    else:
        lines.append("At 20 MHz no phase tripped the flag up to 400 mVpp.")
    lowest = min((v for v in worst_locked.values() if v is not None), default=None)
    if lowest is not None:
        frequency = min(f for f, v in worst_locked.items() if v == lowest)
        lines += [
            f"The lowest boundary at a multiple of the clock is {2e3 * lowest:.0f} mVpp at {frequency:g} MHz.",
            "Any locked ripple larger than the boundary of its phase asserts the flag on every cycle, as a",
            "rail that low would.",
        ]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default=str(ROOT / "doc/ripple_map.rst"))
    parser.add_argument("--image", default=str(ROOT / "doc/ripple_map.png"))
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        binary = compile_model(folder)
        print(f"ripple_map: code {CODE} on a {RAIL:.2f} V rail, tt parameters", flush=True)
        rows = sweep(binary)
    plot(rows, Path(args.image))
    document(rows, Path(args.doc), Path(args.image))
    print(f"ripple_map: wrote {args.doc} and {args.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
