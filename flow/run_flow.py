"""Kazmon sequencer through the stock flow"""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v44.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_100C_1v95.lib"


class ReportError(Exception):
    pass


def count_route_violations(report_text, log_text):
    """Violations left by the detailed router, from its DRC report and its log, which must agree."""
    in_report = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise ReportError("the detailed-route log gives no violation count")
    in_log = int(counts[-1])
    if in_log != in_report:
        raise ReportError(f"the detailed-route log gives {in_log} violations and its report {in_report}")
    return in_report


def kept_cells(netlist_text):
    """Cell of every instance that the RTL names (u_...), from a Verilog netlist."""
    cells = {}
    pattern = r"^\s*(sky130_fd_sc_hd__\w+)\s+\\?(\S+)\s*\("
    for cell, name in re.findall(pattern, netlist_text, re.MULTILINE):
        if re.search(r"(^|\.)u_\w+$", name):
            cells[name] = cell
    if not cells:
        raise ReportError("the netlist names no kept cell")
    return cells


def compare_kept(synthesised, final):
    """Kept cells that the flow removed, added or resized."""
    changes = []
    for name in sorted(set(synthesised) | set(final)):
        if synthesised.get(name) != final.get(name):
            changes.append(f"{name}: {synthesised.get(name, 'absent')} -> {final.get(name, 'absent')}")
    return changes


def read_figures(text, prefix):
    """Every 'prefix.name = number' line of an OpenROAD log."""
    figures = {}
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(prefix)}\.(\S+)\s*=\s*(\S+)\s*$", line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ReportError(f"unreadable figure: {line.strip()}") from error
        if not math.isfinite(value):
            raise ReportError(f"figure is not a number: {line.strip()}")
        figures[match.group(1)] = value
    return figures


def worst_slack(figures):
    """Worst setup or hold slack over the slow and fast corners."""
    names = [f"{corner}.{check}_ns" for corner in ("slow", "fast") for check in ("setup", "hold")]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    slacks = [figures[name] for name in names]
    if any(abs(slack) > 1e20 for slack in slacks):
        raise ReportError("a corner has no constrained path")
    return min(slacks)


def count(figures, name):
    """A count from the final timing run."""
    if name not in figures:
        raise ReportError(f"no count of {name.replace('_', ' ')}")
    return int(figures[name])


def run_logged(command, log_path, env, label):
    """Run a command into a log, printing each stage of the flow as it starts."""
    print(f"flow: {label}, log in {log_path}", flush=True)
    start = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = re.match(r"^Running \S+, stage (\S+)", line)
            if match:
                print(f"flow:   stage {match.group(1)}", flush=True)
        status = process.wait()
    print(f"flow: {label} took {time.time() - start:.0f} s", flush=True)
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    args = parser.parse_args()

    # Find the flow and the kit
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"flow: {name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            sys.exit(f"flow: {tool} is missing")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    liberty = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for lib in (SLOW_LIB, FAST_LIB):
        if not (liberty / lib).is_file():
            sys.exit(f"flow: {liberty / lib} is missing")

    # Start from an empty work folder outside the flow's own tree
    if args.out:
        work = (ROOT / args.out).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    if work == flow_home or flow_home.resolve() in work.parents:
        sys.exit(f"flow: {work} is inside {flow_home}")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Run the stock flow
    env = dict(os.environ, NUM_CORES=str(args.cores))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={args.cores}"]
    cpu_before = os.times()
    if run_logged(command, work / "flow.log", env, f"stock flow on {args.cores} cores") != 0:
        sys.exit("flow: the stock flow failed")
    results = work / "results/sky130hd/kazmon_seq/base"
    reports = work / "reports/sky130hd/kazmon_seq/base"
    logs = work / "logs/sky130hd/kazmon_seq/base"
    if not (results / "6_final.odb").is_file():
        sys.exit("flow: the flow wrote no 6_final.odb")

    # Time the final database at both corners
    sta_env = dict(env, KAZMON_RESULTS=str(results), KAZMON_SDC=str(FLOW / "kazmon_seq.sdc"),
                   KAZMON_SLOW_LIB=str(liberty / SLOW_LIB), KAZMON_FAST_LIB=str(liberty / FAST_LIB),
                   PLATFORM_DIR=str(flow_home / "platforms/sky130hd"))
    sta_log = work / "final_sta.log"
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "final_sta.tcl")]
    if run_logged(command, sta_log, sta_env, "timing and antennas on 6_final.odb") != 0:
        sys.exit("flow: the final timing run failed")
    cpu_after = os.times()
    cpu = (cpu_after.children_user + cpu_after.children_system
           - cpu_before.children_user - cpu_before.children_system)

    # Read the figures
    try:
        figures = read_figures(sta_log.read_text(), "sta")
        for name in sorted(figures):
            print(f"flow: {name.replace('.', ' ').replace('_', ' ')} {figures[name]:g}")
        drc_text = (reports / "5_route_drc.rpt").read_text()
        route = count_route_violations(drc_text, (logs / "5_2_route.log").read_text())
        antennas = count(figures, "antenna_nets")
        open_pins = count(figures, "open_supply_pins")
        slack = worst_slack(figures)
        synthesised = kept_cells((results / "1_2_yosys.v").read_text())
        changes = compare_kept(synthesised, kept_cells((results / "6_final.v").read_text()))
    except (ReportError, OSError) as error:
        sys.exit(f"flow: {error}")
    if open_pins:
        sys.exit(f"flow: {open_pins} supply pins are open in the final database")
    if changes:
        print("\n".join(f"flow: kept cell changed, {change}" for change in changes))
        sys.exit("flow: the flow changed kept cells")
    print(f"flow: {len(synthesised)} kept cells unchanged from synthesis to the final netlist")
    print(f"flow: detailed-route violations {route}, antenna nets {antennas}")
    print(f"flow: CPU time of the flow and the timing run {cpu:.0f} s")
    print(f"route_violations = {route + antennas}")
    print(f"worst_slack_ns = {slack:.4f}")


if __name__ == "__main__":
    main()
