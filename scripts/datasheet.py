#!/usr/bin/env python3
"""Kazmon datasheet writer."""

import argparse
import csv
import json
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.benches import NotMeasured, decisions, digital_level, flag_edges, mark_time  # noqa: E402
from measure.waves import Waves, WaveError  # noqa: E402

TYPICAL = "tt_27C_1v80"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_IN_RUN = "not in this run"
BLOCKS = [("bias", "kazmon_bias"), ("ota", "kazmon_ota"), ("switch", "kazmon_switches"),
          ("latch", "kazmon_latch"), ("seq", "kazmon_seq"), ("delay", "kazmon_delay")]
CORNER_COLOURS = {"tt": "#1f77b4", "ss": "#2ca02c", "ff": "#d62728"}
FIGURE_DPI = 90
PHASES = [
    ("t_float_ns", "phi_r falls to phi_c rises"),
    ("t_held_ns", "phi_h rises to phi_c rises"),
    ("t_no_ns", "phi_c rises to phi_cb rises"),
    ("t_sample_ns", "phi_b falls to phi_cb falls"),
    ("t_no_fall_ns", "phi_cb falls to phi_c falls"),
    ("t_reset_ns", "phi_c falls to phi_r rises"),
    ("plates_up_ns", "prail rises to pbp falls"),
    ("plates_down_ns", "pbp rises to prail falls"),
]

# Sources of the command benches, which keep no netlist of their own in the run
COMMAND_SOURCES = (("model", "model"), ("logic", "RTL in Icarus"), ("flow", "routed sequencer"))


class DatasheetError(Exception):
    """A run or configuration that the datasheet cannot be made from."""


@dataclass
class Value:
    corner: str
    condition: str
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    """One sign-off run folder with the configuration that made it."""
    key: str
    name: str
    folder: Path
    rows: list
    benches: dict
    corners: list
    values: dict
    report: dict
    config: str


def say(message):
    print(f"datasheet: {message}", flush=True)


# Configuration

def read_config(path):
    """Rows, benches and corners of a configuration, the included files' rows first."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: configuration is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not valid TOML ({error})") from None
    rows, benches, corners = [], {}, []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        included = read_config(ROOT / name)
        rows += included[0]
        benches.update(included[1])
        corners += included[2]
    rows += data.get("spec", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, benches, corners


# Run folder

def read_values(path, corners):
    """Figures of values.csv by row name. A missing, garbled or empty file is an error."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the run wrote no figures")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: header is {header}, expected {VALUES_HEADER}")
        for line, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{line}: expected {len(VALUES_HEADER)} fields, found {len(fields)}")
            row, where, text, unit, netlist = fields
            corner, _, condition = where.partition(" ")
            if corner not in corners:
                raise DatasheetError(f"{path}:{line}: unknown corner '{corner}'")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: '{text}' is not a number") from None
            if value != value:
                raise DatasheetError(f"{path}:{line}: the figure is not a number (nan)")
            found.setdefault(row, []).append(Value(corner, condition.strip(), value, unit, netlist))
    if not found:
        raise DatasheetError(f"{path}: no figures in the file")
    return found


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the run wrote no report")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not valid JSON ({error})") from None


def open_run(key, name, folder, config):
    folder, config = Path(folder), Path(config).resolve()
    say(f"reading {key} run '{name}' from {folder}")
    rows, benches, corners = read_config(config)
    if not corners:
        raise DatasheetError(f"{config}: no corner in the configuration")
    values = read_values(folder / "spec" / "values.csv", corners)
    report = read_report(folder / "report.json")
    label = config.relative_to(ROOT).as_posix() if config.is_relative_to(ROOT) else str(config)
    return Run(key, name, folder, rows, benches, corners, values, report, label)


def read_figures(path):
    """Figures printed as 'name = number' in a run's log. A missing log is an error."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def bench_runs(folder, bench, corners):
    """Run folders of a bench without mismatch samples, as {(corner, code): folder}; code is None without one."""
    pattern = re.compile(rf"^({'|'.join(map(re.escape, corners))})(?:_code_(\d+)(?:\.0+)?)?$")
    found = {}
    parent = Path(folder) / "spec" / bench
    if not parent.is_dir():
        return found
    for path in sorted(parent.iterdir()):
        match = pattern.match(path.name)
        if match and path.is_dir():
            code = int(match.group(2)) if match.group(2) is not None else None
            found[(match.group(1), code)] = path
    return found


# Netlist of each figure

def subcircuits(path):
    """Text of each .subckt in a SPICE file, by name."""
    found, name, lines = {}, None, []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), [line]
        elif name:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                found[name] = "\n".join(lines)
                name = None
    return found


def extracted_cells(run):
    """Cells whose netlist in the run was extracted from a layout, with the subcircuit's text."""
    cells = {}
    for path in sorted((run.folder / "netlists").glob("*.spice")):
        if ".schematic." not in path.name:
            cells.update(subcircuits(path))
    return cells


def figure_source(run, row, values, extracted):
    """Netlist that a row's figures come from, read from its runs rather than from signoff's label."""
    bench = row["figure"].split(".")[0]
    labels = {value.netlist for value in values}
    if "command" in run.benches.get(bench, {}):
        for prefix, source in COMMAND_SOURCES:
            if bench.startswith(prefix):
                return source
        return ", ".join(sorted(labels))
    if labels == {"layout"}:
        return "extracted layout"
    if labels == {"model"}:
        return "model"

    # Compare each run's copy of a drawn cell with its extracted netlist
    used = set()
    for folder in bench_runs(run.folder, bench, run.corners).values():
        cells_file = folder / "cells.spice"
        if cells_file.is_file():
            for name, text in subcircuits(cells_file).items():
                if extracted.get(name) == text:
                    used.add(name)
    if used:
        return "extracted " + ", ".join(sorted(used)) + ", other blocks schematic"
    return ", ".join(sorted(labels))


# Numbers

def number(value, digits=3):
    if value is None:
        return ""
    if value != value:
        return "not measured"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:#.{digits}g}"
    if "e" in text:
        text = f"{value:.{digits}f}"
    return text.rstrip(".")


def measured(figures, name, digits=3):
    return number(figures[name], digits) if name in figures else "not measured"


def span(values, digits=3):
    low, high = min(values), max(values)
    if number(low, digits) == number(high, digits):
        return number(low, digits)
    return f"{number(low, digits)} to {number(high, digits)}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = "none"
    if row.get("statistic") == "3sigma":
        text = f"mean and 3 sigma within {text}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def conditions(values, corners):
    """Corners and swept parameters of a row's figures, in words."""
    used = sorted({value.corner for value in values}, key=corners.index)
    parts = ["every corner" if len(used) == len(corners) and len(corners) > 1 else ", ".join(used)]
    sweeps, samples = {}, set()
    for value in values:
        for item in value.condition.split(","):
            item = item.strip()
            if "=" in item:
                key, _, setting = item.partition("=")
                sweeps.setdefault(key.strip(), set()).add(setting.strip())
            match = re.search(r"of (\d+) samples", item)
            if match:
                samples.add(match.group(1))
    for key, settings in sweeps.items():
        ordered = sorted(settings, key=lambda s: float(s) if re.fullmatch(r"-?[\d.]+", s) else 0)
        parts.append(f"{key} {', '.join(ordered)}")
    if samples:
        parts.append(f"{', '.join(sorted(samples))} mismatch samples")
    return ", ".join(parts)


def summarize(row, values):
    """Least, typical and greatest figure, and the mismatch mean and 3 sigma where the row has them."""
    if row.get("statistic") == "3sigma":
        bounds = {}
        for value in values:
            bounds.setdefault((value.corner, value.condition), []).append(value.value)
        means, sigmas = [], []
        for where, pair in bounds.items():
            if len(pair) != 2:
                raise DatasheetError(f"row {row['name']}: {len(pair)} bounds at '{' '.join(where)}', expected 2")
            low, high = sorted(pair)
            means.append((low + high) / 2)
            sigmas.append((high - low) / 2)
        return {
            "min": number(min(v.value for v in values)),
            "typ": "",
            "max": number(max(v.value for v in values)),
            "mean": span(means),
            "sigma": number(max(sigmas)),
        }
    typical = [value.value for value in values if value.corner == TYPICAL]
    return {
        "min": number(min(value.value for value in values)),
        "typ": number(statistics.median_low(typical)) if typical else "",
        "max": number(max(value.value for value in values)),
        "mean": "",
        "sigma": "",
    }


def status(run, row):
    """Verdict of a row as the run's report gives it."""
    items = {item["name"]: item for item in run.report.get("checks", {}).get("spec", {}).get("items", [])}
    item = items.get(row["name"])
    if item:
        if item["status"] == "pass":
            return "met"
        return "open" if item.get("pending") else "not met"
    for note in run.report.get("checks", {}).get("spec", {}).get("notes", []):
        match = re.match(rf"stretch row {re.escape(row['name'])}, (met|not met)\b", note)
        if match:
            return f"{match.group(1)} (stretch)"
    return ""


# Tables

def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    out.append("")
    return out


def characteristics(runs, noise):
    """Lines of the characteristics table, the number of rows that the runs hold, and the rows that signoff
    labels schematic although their runs hold an extracted cell."""
    header = ["Row", "Description", "Conditions", "Min", "Typ", "Max", "Mean", "3 sigma", "Limit", "Status",
              "Run and netlist"]
    lines, present, mislabelled = [], 0, []
    for run in runs:
        extracted = extracted_cells(run)

        # Keep a row that the run holds and the configuration does not
        known = {row["name"] for row in run.rows}
        extra = [{"name": name, "figure": name, "about": f"{name}, a row that the configuration does not name"}
                 for name in run.values if name not in known]
        for row in run.rows + extra:
            values = run.values.get(row["name"])
            unit = row.get("unit") or (values[0].unit if values else "")
            about = row.get("about", row["name"])
            description = about[0].upper() + about[1:] + (f" ({unit})" if unit else "")
            label = f"``{row['name']}``" + ("" if run is runs[0] else f" ({run.report.get('name', run.key)})")
            if not values:
                say(f"row {row['name']}: {NOT_IN_RUN}")
                lines.append([label, description, "", NOT_IN_RUN, "", "", "", "", limit_text(row),
                              status(run, row) or NOT_IN_RUN, run.key])
                continue
            present += 1
            figures = summarize(row, values)
            source = figure_source(run, row, values, extracted)
            if source.startswith("extracted ") and {value.netlist for value in values} == {"schematic"}:
                mislabelled.append(row["name"])
            source = f"{run.key}, {source}"
            lines.append([label, description, conditions(values, run.corners), figures["min"],
                          figures["typ"], figures["max"], figures["mean"], figures["sigma"], limit_text(row),
                          status(run, row), source])
    lines.append(noise)
    return list_table(header, lines, widths=[10, 20, 12, 6, 6, 6, 7, 6, 9, 6, 12]), present, mislabelled


def mismatch_table(run):
    """Mean, sigma and bounds of each mismatch row at each condition."""
    lines = []
    for row in run.rows:
        values = run.values.get(row["name"])
        if row.get("statistic") != "3sigma" or not values:
            continue
        bounds = {}
        for value in values:
            bounds.setdefault((value.corner, value.condition), []).append(value.value)
        for (corner, condition), pair in bounds.items():
            low, high = sorted(pair)
            lines.append([f"``{row['name']}``", f"{corner} {condition}", number((low + high) / 2),
                          number((high - low) / 6), number(low), number(high)])
    if not lines:
        return []
    return list_table(["Row", "Condition", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma"], lines)


def noise_row(record, corners):
    """The noise estimate as a table line, from its record."""
    description = "Trip point noise at the rail, estimate from .noise (mV rms)"
    limit = "none (error budget 0.3)"
    if record is None:
        say(f"noise estimate: {NOT_IN_RUN}")
        return ["noise estimate", description, "", NOT_IN_RUN, "", "", "", "", limit, "estimate", ""], None
    rows, name = read_record(Path(record), NOISE_RECORD)
    estimates = {}
    for row in rows:
        if row["corner"] not in corners:
            raise DatasheetError(f"{record}: unknown corner '{row['corner']}'")
        estimates[row["corner"]] = row["estimate_rail_uv"] / 1e3
    say("noise estimate: " + ", ".join(f"{c} {v:.3f} mV" for c, v in estimates.items()))
    used = sorted(estimates, key=corners.index)
    line = ["noise estimate", description, ", ".join(used) if len(used) < len(corners) else "every corner, code 8",
            number(min(estimates.values())), number(estimates.get(TYPICAL)), number(max(estimates.values())),
            "", "", limit, "estimate", f"noise, {name}"]
    return line, name


def write_characteristics(path, runs, noise_record):
    noise, noise_name = noise_row(noise_record, runs[0].corners)
    table, present, mislabelled = characteristics(runs, noise)
    total = sum(len(run.rows) for run in runs)
    lines = [
        f".. Generated by scripts/datasheet.py from the run '{runs[0].name}'. Edit the script, not this file.",
        "",
        f"The run holds {present} of the {total} rows of the configurations. A row that the run does not hold "
        f"reads \"{NOT_IN_RUN}\". Min and Max are taken over every corner and condition that the row names, "
        f"and Typ is the median figure at {TYPICAL}.",
        "",
        *table,
        "The runs are:",
        "",
    ]
    for run in runs:
        lines.append(f"* {run.key}: {run.name}, configuration ``{run.config}``")
    lines.append(f"* noise: {noise_name or NOT_IN_RUN}, configuration ``crossings/review.toml``, bench noise")
    lines.append("")
    if mislabelled:
        say(f"{len(mislabelled)} rows labelled schematic by signoff hold an extracted cell")
        lines += [
            f"signoff's own table and values.csv call the figures of {len(mislabelled)} rows \"schematic\", "
            "although their runs simulate an extracted cell with the other blocks as schematics. The netlist in "
            "the last column is therefore read from the runs: a drawn cell counts as extracted where its copy in "
            "a run's cells is the same text as its extracted netlist in the run. The tool's fault is listed in "
            "signoff/pending as signoff_netlist_label.",
            "",
        ]
    lines += [
        "Devices are silent in an ngspice transient, so the noise row is an estimate. It adds the spectrum that "
        "the auto-zero freezes on the gates (the OTA in unity feedback and the reset switches' kT/C), the "
        "preamplifier's open-loop noise weighted by the compare window, and the kT/C of samples A and B, with "
        "the part that the auto-zero cancels taken off, all from .noise runs of the extracted core at code 8. "
        "The StrongARM's own noise is not included. The specification sets no limit on it, and the figure "
        "stands against the 0.3 mV rms of the error budget.",
        "",
    ]
    mismatch = mismatch_table(runs[0])
    if mismatch:
        lines += ["The mismatch rows at each condition:", "", *mismatch]
    path.write_text("\n".join(lines))
    say(f"wrote {path} ({present} of {total} rows in the run)")


# Curves

def save(figure, path, run_name):
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": "scripts/datasheet.py", "Source": run_name})
    plt.close(figure)
    say(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def corner_colour(corner):
    return CORNER_COLOURS.get(corner.split("_")[0], "#444444")


def trip_points(folder, corners):
    """Trip point and error of each code at each corner from the trip bench's measurement logs."""
    points, missing = {}, []
    for (corner, code), path in bench_runs(folder, "trip", corners).items():
        if code is None:
            continue
        figures = read_figures(path / "post.log")
        if "trip_v" not in figures or "error_mv" not in figures:
            missing.append(f"{corner} code {code}")
            continue
        points[(corner, code)] = (figures["trip_v"], figures["error_mv"])
    if not points:
        raise DatasheetError(f"{folder}: no trip point in the trip bench's runs")
    return points, missing


def read_record(path, header):
    """Rows of a recorded CSV as dictionaries, with the run that made them. Lines starting with # are notes."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    if next(reader, None) != header:
        raise DatasheetError(f"{path}: header is not {','.join(header)}")
    rows = []
    for fields in reader:
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: expected {len(header)} fields in '{','.join(fields)}'")
        row = dict(zip(header, fields))
        for name in header[2:]:
            try:
                row[name] = float(row[name])
            except ValueError:
                raise DatasheetError(f"{path}: '{row[name]}' is not a number") from None
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no figures in the record")
    names = {row["run"] for row in rows}
    if len(names) != 1:
        raise DatasheetError(f"{path}: figures from {len(names)} runs")
    return rows, names.pop()


def write_record(path, header, rows, name):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Recorded by scripts/datasheet.py from the run '{name}'.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows([name] + list(row) for row in rows)
    say(f"wrote {path} ({len(rows)} figures of '{name}')")


TRIP_RECORD = ["run", "corner", "code", "trip_v", "error_mv"]
NOISE_RECORD = ["run", "corner", "estimate_rail_uv"]
VREF_RECORD = ["run", "corner", "source_ohms", "pin_farads", "trip_v", "error_mv", "min_fgf_v"]
VREF_FLOOR_MV = -25


def recorded_trip_points(path, corners):
    rows, name = read_record(path, TRIP_RECORD)
    points = {}
    for row in rows:
        if row["corner"] not in corners:
            raise DatasheetError(f"{path}: unknown corner '{row['corner']}'")
        points[(row["corner"], int(row["code"]))] = (row["trip_v"], row["error_mv"])
    return points, name


def noise_estimates(folder, corners):
    """Noise estimate at the rail of each corner, in mV, from a run of the noise bench."""
    runs = bench_runs(folder, "noise", corners)
    if not runs:
        raise DatasheetError(f"{folder}: no run of the noise bench")
    estimates = {}
    for (corner, _), path in runs.items():
        figures = read_figures(path / "run.log")
        if "estimate_rail_uv" not in figures:
            raise DatasheetError(f"{path / 'run.log'}: no estimate_rail_uv")
        estimates[corner] = figures["estimate_rail_uv"]
    return estimates


def run_parameters(path):
    """Parameters that signoff set for one run, from the lines above the first .include of its deck."""
    parameters = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
        if match:
            parameters[match.group(1).lower()] = match.group(2)
        elif line.lower().startswith(".include cells.spice"):
            break
    return parameters


def vref_source_points(folders, corners):
    """Trip error of each corner, series resistor and pin capacitor from trip runs at code 8. A run whose
    ramp ended with no low decision gives NaN, because its trip lies below the ramp's end."""
    rows, missing = [], []
    for folder in folders:
        parent = Path(folder) / "spec" / "trip"
        if not parent.is_dir():
            raise DatasheetError(f"{folder}: no run of the trip bench")
        for path in sorted(parent.iterdir()):
            corner = next((c for c in corners if path.name.startswith(c + "_")), None)
            if corner is None or not (path / "run.sp").is_file():
                continue
            parameters = run_parameters(path / "run.sp")
            if float(parameters.get("code", "nan")) != 8:
                raise DatasheetError(f"{path}: not a run at code 8")
            resistor = float(parameters.get("source_ohms", "1000"))
            capacitor = float(parameters.get("pin_farads", "0"))
            log = (path / "post.log").read_text(errors="replace") if (path / "post.log").is_file() else ""
            figures = read_figures(path / "post.log")
            if "trip_v" in figures and "error_mv" in figures:
                rows.append([corner, resistor, capacitor, figures["trip_v"], figures["error_mv"],
                             figures.get("min_fgf_v", float("nan"))])
            elif "no low decision registered on the ramp" in log:
                rows.append([corner, resistor, capacitor, float("nan"), float("nan"), float("nan")])
            else:
                missing.append(path.name)
    if missing:
        raise DatasheetError(f"no trip figure and no ramp without a low decision in {', '.join(missing)}")
    if not rows:
        raise DatasheetError(f"{', '.join(map(str, folders))}: no trip run at code 8")
    return sorted(rows, key=lambda row: (corners.index(row[0]), row[2], row[1]))


def recorded_vref_source(path, corners):
    rows, name = read_record(path, VREF_RECORD)
    for row in rows:
        if row["corner"] not in corners:
            raise DatasheetError(f"{path}: unknown corner '{row['corner']}'")
    return rows, name


def plot_vref_source(rows, corners, run_name, path, limit_mv, floor_mv):
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    axes.axhspan(-limit_mv, limit_mv, color="#bbbbbb", alpha=0.5, label=f"+/-{number(limit_mv)} mV")
    axes.axhline(0, color="black", linewidth=0.8)
    axes.axvline(1.0, color="#777777", linestyle=":", linewidth=0.8)

    # Draw each corner's resistor sweep, a trip below the ramp at its floor
    for index, corner in enumerate(corners):
        sweep = sorted((row["source_ohms"] / 1e3, row["error_mv"]) for row in rows
                       if row["corner"] == corner and row["pin_farads"] == 0)
        if not sweep:
            continue
        colour, marker = corner_colour(corner), "os^Dv"[index % 5]
        measured_points = [(r, e) for r, e in sweep if e == e]
        if measured_points:
            axes.plot(*zip(*measured_points), marker + "-", color=colour, markersize=4, linewidth=0.8,
                      label=corner)
        below = [r for r, e in sweep if e != e]
        if below:
            axes.plot(below, [floor_mv] * len(below), "v", color=colour, markersize=6, fillstyle="none")

    # Mark the runs with a capacitor at the pin
    for row in rows:
        if row["pin_farads"] > 0:
            error = row["error_mv"] if row["error_mv"] == row["error_mv"] else floor_mv
            axes.plot([row["source_ohms"] / 1e3], [error], "*", color=corner_colour(row["corner"]),
                      markersize=9, label=f"{row['corner']}, {number(row['pin_farads'] * 1e12)} pF at the pin")

    # Name the floor once, since its triangles share one level
    if any(row["error_mv"] != row["error_mv"] for row in rows):
        axes.plot([], [], "v", color="#444444", fillstyle="none", label=f"below {number(floor_mv)} mV")

    resistors = sorted({row["source_ohms"] / 1e3 for row in rows})
    axes.set_xscale("log")
    axes.set_xticks(resistors, [f"{r:g}" for r in resistors])
    axes.minorticks_off()
    axes.set_xlabel("Series resistance of the reference (kOhm)")
    axes.set_ylabel("Trip error at code 8 (mV)")
    axes.set_ylim(floor_mv - 5, limit_mv + 5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    save(figure, path, run_name)


def plot_trip(points, corners, run_name, path, limit_mv, stretch_mv):
    codes = list(range(16))
    ideal = [1.5 + 0.015 * code for code in codes]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})

    # Draw the ideal line and its band
    top.plot(codes, ideal, color="black", linewidth=1, label="1.500 V + 15 mV x code")
    top.fill_between(codes, [v - limit_mv / 1e3 for v in ideal], [v + limit_mv / 1e3 for v in ideal],
                     color="#bbbbbb", alpha=0.5, label=f"+/-{number(limit_mv)} mV")
    bottom.axhspan(-limit_mv, limit_mv, color="#bbbbbb", alpha=0.5)
    if stretch_mv:
        for level in (-stretch_mv, stretch_mv):
            bottom.axhline(level, color="#777777", linestyle="--", linewidth=0.8)
    bottom.axhline(0, color="black", linewidth=0.8)

    # Mark the measured points
    # Shift each corner a little along the code axis, because the corners' points would hide each other.
    for index, corner in enumerate(corners):
        found = sorted((code, trip, error) for (c, code), (trip, error) in points.items() if c == corner)
        if not found:
            continue
        code_list, trips, errors = zip(*found)
        shifted = [code + 0.2 * (index - (len(corners) - 1) / 2) for code in code_list]
        colour, marker = corner_colour(corner), "os^Dv"[index % 5]
        top.plot(shifted, trips, marker, color=colour, markersize=4, label=corner)
        bottom.plot(shifted, errors, marker + "-", color=colour, markersize=4, linewidth=0.8)

    top.set_ylabel("Falling trip point (V)")
    top.legend(fontsize=7, loc="upper left")
    top.grid(alpha=0.3)
    bottom.set_ylabel("Trip error (mV)")
    bottom.set_xlabel("Code")
    bottom.set_xticks(codes)
    bottom.set_ylim(-1.2 * limit_mv, 1.2 * limit_mv)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path, run_name)


def decision_marks(waves, start=0.0):
    try:
        return decisions(waves, start)
    except NotMeasured as error:
        raise DatasheetError(f"decisions cannot be read: {error.args[0]}") from None


def plot_function(waves, run_name, path):
    times = [t * 1e6 for t in waves.time]
    level = digital_level(waves)
    rail = waves["v(vdd_pin)"]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 1.2, 2]})

    # Draw the rail and the threshold
    top.plot(times, rail, color="black", linewidth=1, label="rail (vdd)")
    top.plot(times, waves["v(thr)"], color="#777777", linestyle="--", linewidth=1, label="threshold")
    top.set_ylabel("Rail (V)")
    top.legend(fontsize=7, loc="lower right")
    top.grid(alpha=0.3)

    # Mark each decision
    marks = decision_marks(waves)
    middle.plot([t * 1e6 for t, _, high in marks if high], [1] * sum(1 for m in marks if m[2]), "^",
                color="#2ca02c", markersize=3)
    middle.plot([t * 1e6 for t, _, high in marks if not high], [0] * sum(1 for m in marks if not m[2]), "v",
                color="#d62728", markersize=3)
    middle.set_yticks([0, 1], ["low", "high"], fontsize=7)
    middle.set_ylim(-0.5, 1.5)
    middle.set_ylabel("Decision", fontsize=8)
    middle.grid(alpha=0.3)

    # Stack the logic signals
    # ready counts as low until the rail is up, because half of a rail near 0 V says nothing.
    traces = [
        ("rst_n", [1.0 if v > level else 0.0 for v in waves["v(rst_n)"]], "#777777"),
        ("ready", [1.0 if r > 0.5 * v and v > 0.5 else 0.0 for r, v in zip(waves["v(xdut.ready)"], rail)],
         "#9467bd"),
        ("flag asserted", [1.0 if v < level else 0.0 for v in waves["v(flag_out)"]], "#d62728"),
    ]
    for index, (name, trace, colour) in enumerate(traces):
        bottom.plot(times, [1.5 * index + 0.9 * v for v in trace], color=colour, linewidth=1.2)
    bottom.set_yticks([1.5 * index + 0.45 for index in range(len(traces))], [name for name, _, _ in traces],
                      fontsize=7)
    bottom.set_xlabel("Time (us)")
    bottom.grid(alpha=0.3, axis="x")
    figure.tight_layout()
    save(figure, path, run_name)


def function_events(waves):
    """Times of ready rising, the flag's first clear, its assertion in the dip and its clear afterwards."""
    rail = "v(vdd_pin)"
    edges = flag_edges(waves)
    clears = [t for t, on in edges if not on]
    asserts = [t for t, on in edges if on]
    if not clears:
        raise DatasheetError("the flag never clears in the function bench")
    ready = [t for t in waves.crossings("v(xdut.ready)", 0.5, rising=True, reference=rail) if t < clears[0]]
    dip = next((t for t in asserts if t > clears[0]), None)
    recovery = next((t for t in clears if dip is not None and t > dip), None)
    return {
        "ready": ready[-1] if ready else None,
        "clear": clears[0],
        "assert": dip,
        "recover": recovery,
        "rail_at_assert": waves.at(rail, dip) if dip is not None else None,
    }


def plot_step(runs, run_name, path):
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 4.8), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 1, 2]})
    for index, (corner, waves, assert_ns) in enumerate(runs):
        start = mark_time(waves)
        times = [(t - start) * 1e6 for t in waves.time]
        colour = corner_colour(corner)

        # Draw the rail and the first corner's decisions
        if index == 0:
            top.plot(times, waves["v(vdd_pin)"], color="black", linewidth=1, label="rail (vdd)")
            top.plot(times, waves["v(thr)"], color="#777777", linestyle="--", linewidth=1, label="threshold")
            marks = [(t - start, high) for t, _, high in decision_marks(waves) if t > start - 0.5e-6]
            middle.plot([t * 1e6 for t, high in marks if high], [1] * sum(1 for m in marks if m[1]), "^",
                        color="#2ca02c", markersize=3)
            middle.plot([t * 1e6 for t, high in marks if not high], [0] * sum(1 for m in marks if not m[1]), "v",
                        color="#d62728", markersize=3)
            middle.set_ylabel(f"Decision, {corner.split('_')[0]}", fontsize=7)

        # Stack each corner's flag
        level = digital_level(waves)
        flag = [1.5 * index + 0.9 * (v < level) for v in waves["v(flag_out)"]]
        bottom.plot(times, flag, color=colour, linewidth=1.2, label=f"{corner}, {number(assert_ns, 4)} ns")
    top.set_ylabel("Rail (V)")
    top.set_xlim(-0.4, 1.0)
    top.legend(fontsize=7, loc="upper right")
    top.grid(alpha=0.3)
    middle.set_yticks([0, 1], ["low", "high"], fontsize=7)
    middle.set_ylim(-0.5, 1.5)
    middle.grid(alpha=0.3)
    bottom.set_yticks([])
    bottom.set_ylabel("Flag asserted", fontsize=8)
    bottom.set_xlabel("Time from the step (us)")
    bottom.axvline(0, color="#777777", linewidth=0.8)
    bottom.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    save(figure, path, run_name)


def edge_peaks(waves):
    """Peak rail current after each rising and falling clock edge in the measured window."""
    start = mark_time(waves)
    ends = waves.crossings("v(mark)", 0.5, rising=False, start=start)
    if not ends:
        raise DatasheetError("the current bench's marker never falls")
    level = digital_level(waves)
    rises = waves.crossings("v(clk)", level, rising=True)
    if len(rises) < 2:
        raise DatasheetError("the current bench's clock has fewer than two rising edges")
    period = statistics.median(b - a for a, b in zip(rises, rises[1:]))
    peaks = {}
    for rising in (True, False):
        found = []
        for edge in waves.crossings("v(clk)", level, rising=rising, start=start):
            if edge >= ends[0]:
                break
            stop = min(edge + period / 2, ends[0])
            window = [(t, -i) for t, i in zip(waves.time, waves["i(vrail)"]) if edge <= t < stop]
            when, peak = max(window, key=lambda point: point[1])
            shares = {block: waves.at(f"i(v.xdut.v{block})", when) for block, _ in BLOCKS}
            found.append((peak, when - edge, max(shares, key=shares.get)))
        if not found:
            raise DatasheetError("no clock edge inside the current bench's window")
        peaks["rising" if rising else "falling"] = max(found)
    return peaks


def plot_current(shares, waves, peaks, run_name, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.4), gridspec_kw={"width_ratios": [2, 3]})

    # Stack the blocks' shares at each code
    codes = sorted(shares)
    bottoms = [0.0] * len(codes)
    colours = ["#8c564b", "#1f77b4", "#ff7f0e", "#2ca02c", "#9467bd", "#e377c2"]
    for (block, name), colour in zip(BLOCKS, colours):
        heights = [shares[code][f"{block}_ua"] for code in codes]
        left.bar([str(code) for code in codes], heights, bottom=bottoms, color=colour, label=name.split(" ")[0])
        bottoms = [b + h for b, h in zip(bottoms, heights)]
    left.set_xlabel("Code")
    left.set_ylabel("Mean current (uA)")
    left.set_ylim(0, 1.45 * max(bottoms))
    left.legend(fontsize=6, loc="upper center", ncol=2)

    # Draw two clock periods of the rail current
    start = mark_time(waves)
    window = [(t, -i) for t, i in zip(waves.time, waves["i(vrail)"]) if start <= t <= start + 400e-9]
    right.plot([(t - start) * 1e9 for t, _ in window], [i * 1e3 for _, i in window], color="black", linewidth=0.8)
    clock = [(t, v) for t, v in zip(waves.time, waves["v(clk)"]) if start <= t <= start + 400e-9]
    peak = max(i for _, i in window) * 1e3
    scale = 0.1 * peak / max(v for _, v in clock)
    right.plot([(t - start) * 1e9 for t, _ in clock], [v * scale - 0.2 * peak for _, v in clock], color="#999999",
               linewidth=0.8, label="clk")
    for edge, (peak, delay, _) in peaks.items():
        right.annotate(f"{number(peak * 1e3)} mA", xy=(delay * 1e9 + (100 if edge == "falling" else 0), peak * 1e3),
                       fontsize=7, xytext=(5, -10), textcoords="offset points")
    right.set_xlabel("Time from a rising clock edge (ns)")
    right.set_ylabel("Rail current (mA)")
    right.legend(fontsize=7, loc="upper right")
    right.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path, run_name)


def read_waves(path, columns):
    """Waveforms of a run with the columns that a curve needs; a missing column is an error."""
    try:
        waves = Waves.read(path)
        for column in columns:
            waves[column]
    except WaveError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return waves


FUNCTION_COLUMNS = ["v(vdd_pin)", "v(thr)", "v(clk)", "v(rst_n)", "v(flag_out)", "v(xdut.latch)", "v(xdut.dec)",
                    "v(xdut.valid)", "v(xdut.ready)"]
STEP_COLUMNS = ["v(vdd_pin)", "v(thr)", "v(clk)", "v(mark)", "v(flag_out)"]
CURRENT_COLUMNS = ["v(clk)", "v(mark)", "v(flag_out)", "i(vrail)"] + [f"i(v.xdut.v{b})" for b, _ in BLOCKS]


def one_run(runs, corner, code, bench):
    folder = runs.get((corner, code))
    if folder is None:
        raise DatasheetError(f"no {bench} run at {corner} code {code}")
    return folder


def vref_source_lines(doc, record, corners, limit_mv):
    """The reference's source impedance section, with its curve, from the recorded sweep."""
    lines = ["Reference source impedance", "~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    if not record:
        return lines + [f"The trip point against the reference's series resistance (``make vref-source``) is "
                        f"{NOT_IN_RUN}.", ""]
    rows, name = recorded_vref_source(Path(record), corners)
    plot_vref_source(rows, corners, name, doc / "datasheet_vref_source.png", limit_mv, VREF_FLOOR_MV)
    lines += [".. figure:: datasheet_vref_source.png", "",
              f"   Trip error at code 8 against the series resistance between an ideal 1.2 V source and the "
              f"``vref`` pin (run: {name}). A triangle marks a trip point below the end of the trip bench's ramp, "
              f"{number(-VREF_FLOOR_MV)} mV under the threshold, and a star a run with a capacitor from the pin "
              f"to ``vss``.", ""]
    table = [[row["corner"], number(row["source_ohms"] / 1e3), number(row["pin_farads"] * 1e12),
              number(row["error_mv"]) if row["error_mv"] == row["error_mv"] else f"below {number(VREF_FLOOR_MV)}",
              number(row["min_fgf_v"])] for row in rows]
    return lines + list_table(["Corner", "Series resistance (kOhm)", "Pin capacitor (pF)", "Trip error (mV)",
                               "Lowest fgf (V)"], table)


def write_curves(path, doc, run, trip_record, limit_mv, stretch_mv, vref_record=None):
    lines = [f".. Generated by scripts/datasheet.py from the run '{run.name}'. Edit the script, not this file.", ""]
    corners = run.corners

    # Trip point against code
    if trip_record:
        (points, source_name), missing = recorded_trip_points(Path(trip_record), corners), []
    else:
        source_name = run.name
        points, missing = trip_points(run.folder, corners)
    say(f"trip points from '{source_name}'")
    plot_trip(points, corners, source_name, doc / "datasheet_trip.png", limit_mv, stretch_mv)
    codes = sorted({code for _, code in points})
    lines += ["Trip point against code", "~~~~~~~~~~~~~~~~~~~~~~~", "",
              ".. figure:: datasheet_trip.png", "",
              f"   Falling trip point at codes {codes[0]} to {codes[-1]} at every corner (run: {source_name}), "
              f"against 1.500 V + 15 mV x code. The grey band is the specification's +/-{number(limit_mv)} mV"
              + (f" and the dashed lines the stretch target of +/-{number(stretch_mv)} mV." if stretch_mv else "."),
              ""]
    if missing:
        lines += [f"The trip bench gave no figure at {', '.join(missing)}.", ""]
    table = []
    for code in codes:
        cells = [str(code), f"{1.5 + 0.015 * code:.3f}"]
        for corner in corners:
            point = points.get((corner, code))
            cells.append(number(point[1]) if point else NOT_IN_RUN)
        table.append(cells)
    lines += list_table(["Code", "Threshold (V)"] + [f"Trip error at {c} (mV)" for c in corners], table)

    # Flag through a dip
    function_runs = bench_runs(run.folder, "function", corners)
    waves = read_waves(one_run(function_runs, TYPICAL, 8, "function") / "waves.txt", FUNCTION_COLUMNS)
    plot_function(waves, run.name, doc / "datasheet_function.png")
    lines += ["Flag through a dip", "~~~~~~~~~~~~~~~~~~", "",
              ".. figure:: datasheet_function.png", "",
              f"   The function bench at {TYPICAL} and code 8 (run: {run.name}). The rail rises from 0 V to 1.8 V "
              "with rst_n low, dips below the threshold and returns. Each marker is one decision as the "
              "sequencer counts it, high only with dec, valid and ready high.", "",
              f"The flag's edges in the function bench at every corner and code (run: {run.name}), in us from the "
              "start of the rail's ramp:", ""]
    table = []
    for (corner, code), folder in sorted(function_runs.items(), key=lambda item: (corners.index(item[0][0]),
                                                                                  item[0][1] or 0)):
        events = function_events(read_waves(folder / "waves.txt", FUNCTION_COLUMNS))
        errors = read_figures(folder / "post.log").get("errors")
        table.append([corner, str(code), number(events["ready"] and events["ready"] * 1e6),
                      number(events["clear"] * 1e6), number(events["assert"] and events["assert"] * 1e6),
                      number(events["rail_at_assert"], 4), number(events["recover"] and events["recover"] * 1e6),
                      number(errors) if errors is not None else NOT_IN_RUN])
    lines += list_table(["Corner", "Code", "ready rises", "Flag clears", "Flag asserts in the dip",
                         "Rail there (V)", "Flag clears after the dip", "Missed checkpoints"], table)

    # Collapse to 1.1 V
    table = []
    for (corner, code), folder in sorted(bench_runs(run.folder, "collapse", corners).items(),
                                         key=lambda item: (corners.index(item[0][0]), item[0][1] or 0)):
        figures = read_figures(folder / "post.log")
        table.append([corner, str(code), measured(figures, "assert_rail_v", 4),
                      number(figures["ready_fall_v"]) if "ready_fall_v" in figures else "stays high",
                      measured(figures, "deasserts"), measured(figures, "high_below_1v45")])
    if table:
        lines += [f"The collapse bench ramps the rail from 1.8 V to 1.1 V in 20 us and holds 1.1 V for 2 us "
                  f"(run: {run.name}):", ""]
        lines += list_table(["Corner", "Code", "Flag asserts at (V)", "ready falls at (V)", "Deassertions",
                             "High decisions below 1.45 V"], table)
    else:
        lines += [f"Collapse to 1.1 V: {NOT_IN_RUN}.", ""]

    # Response to the step
    step_runs = bench_runs(run.folder, "step", corners)
    step_waves = []
    for corner in corners:
        folder = step_runs.get((corner, 8))
        if folder is None:
            continue
        figures = read_figures(folder / "post.log")
        if "assert_ns" not in figures:
            raise DatasheetError(f"{folder / 'post.log'}: no assert_ns")
        step_waves.append((corner, read_waves(folder / "waves.txt", STEP_COLUMNS), figures["assert_ns"]))
    if not step_waves:
        raise DatasheetError(f"{run.folder}: no run of the step bench at code 8")
    plot_step(step_waves, run.name, doc / "datasheet_step.png")
    lines += ["Response to a rail step", "~~~~~~~~~~~~~~~~~~~~~~~", "",
              ".. figure:: datasheet_step.png", "",
              f"   The step bench at code 8 (run: {run.name}). The rail steps from 1.65 V to 1.45 V in 10 ns, "
              "5 ns after a falling clock edge. The flag asserted after "
              + ", ".join(f"{number(assert_ns, 4)} ns at {corner}" for corner, _, assert_ns in step_waves)
              + ".", ""]

    # Phase timing at code 8
    table = []
    for corner in corners:
        folder = bench_runs(run.folder, "trip", corners).get((corner, 8))
        if folder is None:
            continue
        figures = read_figures(folder / "post.log")
        table.append([corner] + [number(figures.get(name)) if name in figures else NOT_IN_RUN
                                 for name, _ in PHASES])
    lines += ["Phase timing", "~~~~~~~~~~~~", ""]
    if table:
        lines += [f"The shortest interval between the phase edges that each ordering needs, in ns, in the trip bench "
                  f"at code 8 (run: {run.name}):", ""]
        lines += list_table(["Corner"] + [words for _, words in PHASES], table)
    else:
        lines += [f"Phase timing: {NOT_IN_RUN}.", ""]

    # Supply current by block
    current_runs = {code: folder for (corner, code), folder in bench_runs(run.folder, "current", corners).items()
                    if corner == TYPICAL}
    if not current_runs:
        raise DatasheetError(f"{run.folder}: no run of the current bench at {TYPICAL}")
    shares = {}
    for code, folder in current_runs.items():
        figures = read_figures(folder / "post.log")
        needed = ["idd_ua"] + [f"{block}_ua" for block, _ in BLOCKS]
        absent = [name for name in needed if name not in figures]
        if absent:
            raise DatasheetError(f"{folder / 'post.log'}: no {', '.join(absent)}")
        shares[code] = figures
    peak_code = 8 if 8 in current_runs else sorted(current_runs)[0]
    current_waves = read_waves(current_runs[peak_code] / "waves.txt", CURRENT_COLUMNS)
    peaks = edge_peaks(current_waves)
    plot_current(shares, current_waves, peaks, run.name, doc / "datasheet_current.png")
    lines += ["Supply current", "~~~~~~~~~~~~~~", "",
              ".. figure:: datasheet_current.png", "",
              f"   The current bench at {TYPICAL} (run: {run.name}): the mean current of each block over ten clock "
              f"periods with the flag clear, and the rail current through two periods at code {peak_code}.", ""]
    table = [[name] + [number(shares[code][f"{block}_ua"]) for code in sorted(shares)] for block, name in BLOCKS]
    table.append(["Whole monitor"] + [number(shares[code]["idd_ua"]) for code in sorted(shares)])
    lines += list_table(["Block"] + [f"Code {code} (uA)" for code in sorted(shares)], table)
    lines += [f"The rail current peaks at each clock edge, when the plate drivers charge the array "
              f"(run: {run.name}, code {peak_code}, the highest of ten periods):", ""]
    table = [[f"{edge.capitalize()} clock edge", number(peak * 1e3), number(delay * 1e9), dict(BLOCKS)[block]]
             for edge, (peak, delay, block) in peaks.items()]
    lines += list_table(["Edge", "Peak (mA)", "After the edge (ns)", "Block that draws most of it"], table)

    # Trip point against the reference's source
    lines += vref_source_lines(doc, vref_record, corners, limit_mv)

    # Layout and ripple map
    lines += ["Layout", "~~~~~~", ""]
    if (doc / "kazmon_blocks_layout.png").is_file():
        lines += [".. figure:: kazmon_blocks_layout.png", "   :width: 100%", "",
                  "   The five drawn blocks at one scale, written by ``make figures`` from their GDS.", ""]
    else:
        lines += [f"The layout figure ``kazmon_blocks_layout.png`` is {NOT_IN_RUN}.", ""]
    lines += ["Ripple map", "~~~~~~~~~~", ""]
    if (doc / "ripple_map.png").is_file():
        lines += [".. figure:: ripple_map.png", "   :width: 90%", "",
                  "   False trips of the model against ripple frequency and amplitude, written by "
                  "``make ripple-map``.", ""]
    else:
        lines += [f"The model's ripple map ``ripple_map.png`` (``make ripple-map``) is {NOT_IN_RUN}.", ""]
    path.write_text("\n".join(lines))
    say(f"wrote {path}")


def row_limit(rows, name):
    for row in rows:
        if row["name"] == name:
            return row.get("max")
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", help="folder of the sign-off run of the monitor, e.g. build/signoff/kazmon")
    parser.add_argument("--core", help="folder of the core's own run, e.g. build/signoff/kazmon_core")
    parser.add_argument("--name", help="name of the run, e.g. its commit and command")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "kazmon.toml"))
    parser.add_argument("--core-config", default=str(ROOT / "signoff" / "kazmon_core.toml"))
    parser.add_argument("--trip-codes", help="record of a trip run over every code")
    parser.add_argument("--noise", help="record of a run of the noise bench")
    parser.add_argument("--record-trip-codes", metavar="FOLDER", help="record a trip run over every code and stop")
    parser.add_argument("--record-noise", metavar="FOLDER", help="record a run of the noise bench and stop")
    parser.add_argument("--vref-source", help="record of the trip runs over the reference's source impedance")
    parser.add_argument("--record-vref-source", metavar="FOLDER", nargs="+",
                        help="record trip runs over the reference's source impedance, draw their curve and stop")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the tables, figures and records")
    args = parser.parse_args(argv)
    doc = Path(args.doc)

    try:
        corners = read_config(args.config)[2]

        # Record a run made outside CI
        if args.record_trip_codes or args.record_noise or args.record_vref_source:
            if not args.name:
                raise DatasheetError("a record needs the run's --name")
            if args.record_trip_codes:
                points, missing = trip_points(args.record_trip_codes, corners)
                if missing:
                    raise DatasheetError(f"no trip point at {', '.join(missing)}")
                rows = [[corner, code, *points[(corner, code)]] for corner, code in sorted(
                    points, key=lambda key: (corners.index(key[0]), key[1]))]
                write_record(doc / "datasheet_trip_codes.csv", TRIP_RECORD, rows, args.name)
            if args.record_noise:
                estimates = noise_estimates(args.record_noise, corners)
                rows = [[corner, estimates[corner]] for corner in corners if corner in estimates]
                write_record(doc / "datasheet_noise.csv", NOISE_RECORD, rows, args.name)
            if args.record_vref_source:
                rows = vref_source_points(args.record_vref_source, corners)
                write_record(doc / "datasheet_vref_source.csv", VREF_RECORD, rows, args.name)
                records, _ = recorded_vref_source(doc / "datasheet_vref_source.csv", corners)
                plot_vref_source(records, corners, args.name, doc / "datasheet_vref_source.png",
                                 row_limit(read_config(args.config)[0], "trip_error") or 20, VREF_FLOOR_MV)
            return 0
        if not args.run or not args.name:
            raise DatasheetError("give the run's folder and its --name")

        # Read the runs
        runs = [open_run("sign-off", args.name, args.run, args.config)]
        if args.core:
            runs.append(open_run("core sign-off", args.name, args.core, args.core_config))

        # Write the tables and curves
        doc.mkdir(parents=True, exist_ok=True)
        write_characteristics(doc / "datasheet_characteristics.rst", runs, args.noise)
        write_curves(doc / "datasheet_curves.rst", doc, runs[0], args.trip_codes,
                     row_limit(runs[0].rows, "trip_error") or 20, row_limit(runs[0].rows, "trip_error_stretch"),
                     args.vref_source)
    except (DatasheetError, WaveError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
