"""Sweep the model over rail ripple and write the false-trip boundary as doc/ripple_map.rst and
doc/ripple_map.png"""

import argparse
import math
import re
import sys
import tempfile
import textwrap
from pathlib import Path

from model.decisions import false_trips
from model.simulate import PLUSARGS, ROOT, ModelError, compile_model, run_model

CLOCK_MHZ = 5.0
RAILS = [1.70, 1.62]
CODE = 7
THRESHOLD = 1.500 + 0.015 * CODE
LARGEST = 0.200
RESOLUTION = 0.5e-3
MULTIPLES = [5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 35.0, 40.0]
BETWEEN = [1.1, 2.3, 3.3, 7.3, 12.7, 17.7, 20.3, 22.7, 27.3, 32.7, 37.3, 45.3]
PHASES = list(range(0, 360, 30))
LOCKED_DECISIONS = 20
DRIFTING_DECISIONS = 400


def read_parameters(log):
    """Model parameters that a model_ripple run printed from its block runs."""
    found = dict(re.findall(r"^model: (\w+) = (\S+)$", Path(log).read_text(), re.MULTILINE))
    missing = [name for name in PLUSARGS if name not in found]
    if missing:
        raise ModelError(f"{log} gives no {', '.join(missing)}")
    return {name: float(found[name]) for name in PLUSARGS}


def trips(binary, values, rail, frequency, phase, amplitude, decisions):
    """True when the flag asserts once the ripple has started."""
    settings = {"code": CODE, "rail_v": rail, "amplitude_v": f"{amplitude:.6f}", "frequency_mhz": frequency,
                "phase_deg": phase, "decisions": decisions, "step_ns": 0.25}
    return false_trips(run_model(binary, values, settings)) > 0


def boundary(binary, values, rail, frequency, phase, decisions):
    """Smallest ripple amplitude (peak, V) that trips the flag, or None below the largest swept."""
    if not trips(binary, values, rail, frequency, phase, LARGEST, decisions):
        return None
    low, high = 0.0, LARGEST
    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        if trips(binary, values, rail, frequency, phase, middle, decisions):
            high = middle
        else:
            low = middle
    return high


def locked(frequency):
    ratio = frequency / CLOCK_MHZ
    return abs(ratio - round(ratio)) < 1e-9


def sweep(binary, values, corner, rail):
    rows = []
    for frequency in sorted(MULTIPLES + BETWEEN):
        if locked(frequency):
            bounds = {phase: boundary(binary, values, rail, frequency, phase, LOCKED_DECISIONS) for phase in PHASES}
        else:
            bounds = {None: boundary(binary, values, rail, frequency, 0, DRIFTING_DECISIONS)}
        found = [value for value in bounds.values() if value is not None]
        worst = min(found) if found else None
        text = "none up to 400 mVpp" if worst is None else f"{2e3 * worst:.0f} mVpp"
        print(f"ripple_map: {corner}, {rail:.2f} V, {frequency:g} MHz, lowest tripping ripple {text}", flush=True)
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


def plot(sweeps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    colours = ["tab:blue", "tab:orange"]
    for (rail, rows), colour in zip(sweeps, colours):
        drifting = [(f, b[None]) for f, b in rows if not locked(f) and b[None] is not None]
        axes.plot([f for f, _ in drifting], [2e3 * v for _, v in drifting], "o", color=colour,
                  label=f"{rail:.2f} V, between multiples")
        for frequency, bounds in rows:
            if locked(frequency):
                values = [2e3 * v for v in bounds.values() if v is not None]
                axes.plot([frequency] * len(values), values, "_", color=colour, markersize=12)
        axes.plot([], [], "_", color=colour, markersize=12, label=f"{rail:.2f} V, multiples, each phase")
    axes.axhline(60, color="gray", linestyle="--", linewidth=1, label="60 mVpp")
    axes.set_xlabel("Ripple frequency (MHz)")
    axes.set_ylabel("Lowest tripping ripple (mVpp)")
    axes.set_ylim(0, 2e3 * LARGEST * 1.05)
    axes.set_title(f"False-trip boundary of the model at code {CODE}, tt", fontsize=10)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def worst_of(bounds):
    found = [value for value in bounds.values() if value is not None]
    return min(found) if found else None


def paragraph(text):
    return textwrap.wrap(text, 100) + [""]


def document(results, path, image, source):
    sweeps = results[0][1]
    lines = [
        ".. Generated by model/ripple_map.py (make ripple-map), which writes this table and",
        f".. {image.name}. Do not edit by hand.",
        "",
        "Ripple map of the model",
        "=======================",
        "",
        *paragraph(
            f"The model was run at code {CODE} ({THRESHOLD:.3f} V) with a sine of ripple on the rail. The rail "
            "first clears the flag at 1.80 V for 1 us and then carries the ripple about its level. Each entry is "
            "the smallest ripple, in mV peak to peak, at which the flag asserts once the ripple has started, "
            "found by bisection to 1 mVpp. A ripple of 400 mVpp was the largest swept. The 1.70 V rail is the "
            "condition of the ripple immunity row, and the 1.62 V rail is the bottom of the rail's normal range, "
            "15 mV above the threshold."),
        *paragraph(
            "Ripple between multiples of the 5 MHz clock is sampled at a phase that walks from cycle to cycle. "
            "Each of these frequencies is n x 0.1 MHz with n sharing no factor with 50, so the sampled phase "
            f"steps through 50 values 7.2 degrees apart before it repeats, and the model ran {DRIFTING_DECISIONS} "
            "decisions at each amplitude to meet them all. Ripple at an exact multiple is sampled at the same "
            "phase every cycle and acts as a steady shift of the rail, so the model ran "
            f"{LOCKED_DECISIONS} decisions at each of {len(PHASES)} phases, taken as the ripple's phase at the "
            "rising clock edge."),
        *paragraph(source),
        f".. image:: {image.name}",
        "",
    ]
    for rail, rows in sweeps:
        summary, phases = table(rows)
        title = f"Boundary on a {rail:.2f} V rail at tt"
        lines += [title, "-" * len(title), "", *summary, "",
                  "At the multiples of the clock each column gives the ripple's phase in degrees at the rising",
                  "clock edge.", "", *phases, ""]

    if len(results) > 1:
        lines += ["Boundary at each corner", "-----------------------", ""]
        lines += paragraph("Each entry is the lowest boundary over the phases, in mVpp.")
        lines += corners_table(results) + [""]

    lines += ["Ripple locked to the clock", "--------------------------", ""]
    lines += paragraph(
        "The preamplifier integrates the gate difference from the end of the output hold to the taking of "
        "sample B, the compare phase less five delay steps, so a decision sees the ripple averaged over "
        "that window rather than its value at one instant. Ripple at an exact multiple of the clock shifts "
        "every decision by the same amount, the window's average of the ripple at that phase, and a shift "
        "below the margin to the threshold never trips the flag however long it lasts. Once the shift at "
        "the worst phase exceeds the margin, every decision is low and the flag asserts after three cycles, "
        "as it would for a rail that low.")
    shares = {}
    for rail, rows in sweeps:
        margin_mv = (rail - THRESHOLD) * 1e3
        bounds = dict(rows)
        parts, clear = [], []
        for frequency in MULTIPLES:
            worst = worst_of(bounds[frequency])
            if worst is None:
                clear.append(f"{frequency:g}")
            else:
                share = margin_mv / (1e3 * worst)
                shares.setdefault(frequency, share)
                parts.append(f"{2e3 * worst:.0f} mVpp at {frequency:g} MHz ({100 * share:.0f} %)")
        text = f"On the {rail:.2f} V rail the margin is {margin_mv:.0f} mV."
        if parts:
            text += " The worst of the 12 phases trips the flag from " + ", ".join(parts) + "."
        if clear:
            text += f" At {', '.join(clear)} MHz no phase trips it up to 400 mVpp."
        lines += paragraph(text)
    lines += paragraph(
        "The share in brackets is the margin over the ripple's peak at the boundary, which is about the "
        "part of the peak that the window's average keeps at the worst phase.")

    first_rail, first_rows = sweeps[0]
    bounds = dict(first_rows)
    if 20.0 in shares:
        lines += paragraph(
            f"A ripple of 60 mVpp at 20 MHz therefore moves the sampled rail by about {30 * shares[20.0]:.1f} mV "
            f"at its worst phase, not by its full 30 mV peak.")
    for frequency in (20.0, 20.3):
        worst = worst_of(bounds[frequency])
        if worst is None:
            lines += paragraph(f"A ripple of 60 mVpp at {frequency:g} MHz leaves the flag clear on the "
                               f"{first_rail:.2f} V rail, since no phase trips it up to 400 mVpp.")
        else:
            verdict = "asserts" if 2e3 * worst <= 60 else "stays clear"
            lines += paragraph(f"At {frequency:g} MHz on the {first_rail:.2f} V rail the flag trips from "
                               f"{2e3 * worst:.0f} mVpp at the worst phase, so with 60 mVpp it {verdict}.")
    path.write_text("\n".join(lines) + "\n")


def corners_table(results):
    """The lowest boundary over the phases at every frequency, for each corner and rail."""
    header = ["Ripple (MHz)"] + [f"{corner}, {rail:.2f} V" for corner, sweeps in results for rail, _ in sweeps]
    body = []
    for index, frequency in enumerate(sorted(MULTIPLES + BETWEEN)):
        row = [f"{frequency:g}"]
        for _, sweeps in results:
            for _, rows in sweeps:
                row.append(peak_to_peak(worst_of(rows[index][1])))
        body.append(row)
    return rst_table(header, body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", help="spec/model_ripple folder of a signoff run, one subfolder a corner; "
                                       "without it the model's own tt defaults are swept")
    parser.add_argument("--doc", default=str(ROOT / "doc/ripple_map.rst"))
    parser.add_argument("--image", default=str(ROOT / "doc/ripple_map.png"))
    args = parser.parse_args(argv)

    # Take each corner's parameters from its block runs, tt first
    corners = [("tt", {})]
    if args.runs:
        folders = sorted(Path(args.runs).iterdir(), key=lambda path: ("tt", "ss", "ff").index(path.name[:2]))
        corners = [(folder.name[:2], read_parameters(folder / "command.log")) for folder in folders]
        if not corners or corners[0][0] != "tt":
            raise ModelError(f"{args.runs} holds no tt run")

    # Check that each frequency between the multiples meets 50 phases
    for frequency in BETWEEN:
        if math.gcd(round(10 * frequency), 50) != 1 or abs(10 * frequency - round(10 * frequency)) > 1e-9:
            raise ModelError(f"{frequency} MHz meets fewer than 50 phases of the clock")

    results = []
    with tempfile.TemporaryDirectory() as folder:
        binary = compile_model(folder)
        for corner, values in corners:
            print(f"ripple_map: code {CODE}, {corner} parameters", flush=True)
            results.append((corner, [(rail, sweep(binary, values, corner, rail)) for rail in RAILS]))
    plot(results[0][1], Path(args.image))
    if args.runs:
        source = ("Each corner's parameters come from the block runs of the model_ripple bench at that corner "
                  "(signoff sim signoff/kazmon.toml model_ripple), and the plot and the tables by phase are for tt.")
    else:
        source = "The parameters are the model's own tt defaults."
    document(results, Path(args.doc), Path(args.image), source)
    print(f"ripple_map: wrote {args.doc} and {args.image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
