"""Time points of the whole circuit with blocks held still, one copy at a time"""

import argparse
import collections
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/profile.toml"
CORNER = "tt_27C_1v80"

BLOCKS = {
    "kazmon_bias": "spice/kazmon_bias.spice",
    "kazmon_ota": "spice/kazmon_ota.spice",
    "kazmon_switches": "spice/kazmon_switches.spice",
    "kazmon_latch": "spice/kazmon_latch.spice",
    "kazmon_delay": "spice/kazmon_delay.spice",
    "kazmon_seq": "build/kazmon_seq.spice",
}

# Phase levels that hold a block in its reset state
SWITCHES_STILL = {"phi_r": "vdd", "phi_c": "vss", "phi_cb": "vss", "phi_a": "vdd", "phi_b": "vss",
                  "en_c0": "vss", "en_c1": "vss", "en_c2": "vss", "en_c3": "vss", "en_hys": "vss"}
LATCH_STILL = {"latch": "vss", "clr": "vss"}
OTA_STILL = {"phi_h": "vss", "phi_g": "vss"}
CLOCK_STOPPED = {"clk": "vss"}

COPIES = {
    "as_built": ("Everything as built", {}),
    "latch_still": ("Latch held still", {"kazmon_latch": LATCH_STILL}),
    "ota_still": ("Preamplifier's hold and restore held still", {"kazmon_ota": OTA_STILL}),
    "switches_still": ("Switch block held still", {"kazmon_switches": SWITCHES_STILL}),
    "no_delay_caps": ("Delay capacitors removed", {"kazmon_delay": "no_caps"}),
    "analog_still": ("Switch block, preamplifier and latch held still, sequencer clocking",
                     {"kazmon_switches": SWITCHES_STILL, "kazmon_latch": LATCH_STILL, "kazmon_ota": OTA_STILL}),
    "analog_still_no_delay_caps": ("The same without the delay capacitors",
                                   {"kazmon_switches": SWITCHES_STILL, "kazmon_latch": LATCH_STILL,
                                    "kazmon_ota": OTA_STILL, "kazmon_delay": "no_caps"}),
    "clock_stopped": ("Everything held still, clock stopped",
                      {"kazmon_switches": SWITCHES_STILL, "kazmon_latch": LATCH_STILL,
                       "kazmon_ota": OTA_STILL, "kazmon_seq": CLOCK_STOPPED}),
}

# Windows after each clock edge, and the quiet rest
CLOCK_PERIOD = 200e-9
RISING_EDGE = 50e-9
FALLING_EDGE = 150e-9
EDGE_WINDOW = 30e-9
SETTLED_FROM = 1.0e-6
MOVING_VOLTS = 1e-3

# Clock and delay taps, whose edges start each cluster of edges
TAPS = ["clk", "start", "k1", "k2", "k3", "k4", "k5"]

# Node groups, by the block whose edge moves them
GROUPS = {
    "clock and delay line": ["clk", "start", "xdelay.ramp0", "xdelay.ramp1", "xdelay.ramp2", "xdelay.ramp3",
                             "xdelay.ramp4", "k1", "k2", "k3", "k4", "k5"],
    "phase decode": ["phi_r", "phi_c", "phi_cb", "phi_a", "phi_b", "phi_h", "phi_g", "latch", "clr",
                     "en_c3", "en_hys"],
    "switch block and plates": ["xswitch.phi_cn", "xswitch.phi_cbn", "xswitch.pbp_up", "xswitch.phi_an",
                                "xswitch.phi_bn", "prail", "pref", "pc3", "pbp", "phys", "fgr", "fgf", "a", "b"],
    "preamplifier": ["out", "d1", "d2", "tail", "xota.gate", "xota.phi_hb"],
    "latch": ["xlatch.latchb", "xlatch.outa", "xlatch.outb", "xlatch.q", "xlatch.qb", "xlatch.resolved",
              "dec", "valid"],
    "decision filter": ["xseq.decision", "xseq.last_0", "xseq.flag", "brownout_n"],
    "none moving": ["none moving"],
}


def held(netlist, name, levels):
    """Tie the named ports of a subcircuit to a supply inside it, leaving the port itself open"""
    out = []
    inside = header = False
    for line in netlist.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and tokens[1] == name:
            inside = header = True
        elif header and line.startswith("+"):
            pass
        elif tokens and tokens[0].lower() == ".ends":
            inside = header = False
        elif inside and tokens and not line.startswith("*"):
            header = False
            body, _, comment = line.partition("$")
            words = [levels.get(word, word) for word in body.split()]
            line = " ".join(words) + (f" ${comment}" if comment else "")
        out.append(line)
    text = "\n".join(out) + "\n"
    for port in levels:
        pattern = re.compile(rf"(^\.subckt {name}\b[^\n]*(?:\n\+[^\n]*)*)", re.M)
        header = pattern.search(text)
        if not header or not re.search(rf"\s{port}\b", header.group(1)):
            raise ValueError(f"{name} has no port {port}")
        text = text[:header.start()] + re.sub(rf"(\s){port}\b", rf"\1{port}_held", header.group(1), count=1) \
            + text[header.end():]
    return text


def without_caps(netlist):
    """Drop every MIM capacitor of the delay block"""
    kept = [line for line in netlist.splitlines() if "cap_mim_m3_1" not in line]
    if len(kept) == len(netlist.splitlines()):
        raise ValueError("the delay block has no capacitor to remove")
    return "\n".join(kept) + "\n"


def write_copies(out, names):
    for copy in names:
        _, changes = COPIES[copy]
        folder = out / copy
        folder.mkdir(parents=True, exist_ok=True)
        for block, source in BLOCKS.items():
            netlist = (ROOT / source).read_text()
            change = changes.get(block)
            if change == "no_caps":
                netlist = without_caps(netlist)
            elif change:
                netlist = held(netlist, block, change)
            (folder / f"{block}.spice").write_text(netlist)
        print(f"profile: wrote {folder}")


def run_copy(out, copy):
    runs = out / "runs" / copy
    if runs.exists():
        shutil.rmtree(runs)
    command = ["signoff", "sim", CONFIG, "profile", "-D", f"copy={copy}", "--corner", CORNER,
               "--at", "code=8", "--out", str(runs)]
    print(f"profile: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{copy}.txt").write_text(result.stdout + result.stderr)
    logs = list(runs.glob("spec/profile/*/run.log"))
    if result.returncode != 0 or len(logs) != 1:
        raise RuntimeError(f"{copy}: signoff sim failed, see {out / (copy + '.txt')}")
    return logs[0]


def figures(log):
    text = log.read_text()
    found = {}
    for key, pattern in (("points", r"Transient timepoints\s*=\s*(\d+)"),
                         ("transient_s", r"Transient analysis time\s*=\s*([\d.]+)"),
                         ("elapsed_s", r"Total elapsed time.*?=\s*([\d.]+)")):
        match = re.search(pattern, text)
        if not match:
            raise ValueError(f"{log}: no '{key}' in the ngspice log")
        found[key] = float(match.group(1))
    for key, pattern in (("accepted", r"Accepted timepoints\s*=\s*(\d+)"),
                         ("rejected", r"Rejected timepoints\s*=\s*(\d+)")):
        match = re.search(pattern, text)
        found[key] = float(match.group(1)) if match else None
    return found


def read_nodes(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if not rows or len(rows[0]) != len(names):
        raise ValueError(f"{path}: garbled node table")
    return names, rows


def window(time):
    phase = (time - RISING_EDGE) % CLOCK_PERIOD
    if phase < EDGE_WINDOW:
        return "rising"
    if (time - FALLING_EDGE) % CLOCK_PERIOD < EDGE_WINDOW:
        return "falling"
    return "quiet"


def steps_by_node(path):
    """Count the settled cycles' time points by clock window and by the node that moved most in each step"""
    names, rows = read_nodes(path)
    columns = names[1:]
    by_window = collections.Counter()
    by_node = collections.Counter()
    short = collections.Counter()
    start = end = None
    for previous, row in zip(rows, rows[1:]):
        time = row[0]
        if time < SETTLED_FROM:
            continue
        start = time if start is None else start
        end = time
        moves = [abs(now - before) for now, before in zip(row[1:], previous[1:])]
        biggest = max(range(len(moves)), key=moves.__getitem__)
        node = columns[biggest] if moves[biggest] > MOVING_VOLTS else "none moving"
        edge = window(time)
        by_window[edge] += 1
        by_node[(edge, node)] += 1
        if time - previous[0] < 0.1e-9:
            short[(edge, node)] += 1
    cycles = (end - start) / CLOCK_PERIOD
    return cycles, by_window, by_node, short


def print_cycle(path, start):
    """Print each accepted step of one clock cycle with the three nodes that moved most"""
    names, rows = read_nodes(path)
    for previous, row in zip(rows, rows[1:]):
        if not start <= row[0] < start + CLOCK_PERIOD:
            continue
        moves = sorted(((abs(now - before), name) for now, before, name in zip(row[1:], previous[1:], names[1:])),
                       reverse=True)[:3]
        listed = "  ".join(f"{short_name(name)} {move * 1e3:.1f} mV" for move, name in moves)
        print(f"{row[0] * 1e9:10.4f} ns  step {(row[0] - previous[0]) * 1e12:8.2f} ps  {listed}")


def steps_by_cluster(path):
    """Book each accepted point of the settled cycles to the clock or tap edge that last crossed mid-rail"""
    names, rows = read_nodes(path)
    columns = {short_name(name): index for index, name in enumerate(names)}
    events = []
    for tap in TAPS:
        index = columns[tap]
        middle = 0.5 * max(row[index] for row in rows if row[0] >= SETTLED_FROM)
        for previous, row in zip(rows, rows[1:]):
            if row[0] >= SETTLED_FROM and (previous[index] - middle) * (row[index] - middle) < 0:
                events.append((row[0], f"{tap} {'rises' if row[index] > previous[index] else 'falls'}"))
    if not events:
        raise ValueError(f"{path}: no clock edge after {SETTLED_FROM * 1e6} us")
    events.sort()
    booked = collections.Counter()
    current = 0
    for row in rows:
        if row[0] < events[0][0]:
            continue
        while current + 1 < len(events) and events[current + 1][0] <= row[0]:
            current += 1
        booked[events[current][1]] += 1
    cycles = (rows[-1][0] - events[0][0]) / CLOCK_PERIOD
    return cycles, booked


def short_name(vector):
    return re.sub(r"^v\((?:xdut\.)?(.*)\)$", r"\1", vector)


def node_table(out, copy):
    tables = list((out / "runs" / copy).glob("spec/profile/*/profile_nodes.txt"))
    if len(tables) != 1:
        raise RuntimeError(f"{copy}: no profile_nodes.txt")
    return tables[0]


def report(out, names, results):
    print()
    print("| Copy | Time points | Accepted | Rejected | Transient CPU (s) | Elapsed (s) |")
    print("|---|---|---|---|---|---|")
    for copy in names:
        found = results[copy]
        accepted = len(node_table(out, copy).read_text().splitlines()) - 1
        if found["accepted"] is not None and found["accepted"] != accepted:
            raise ValueError(f"{copy}: {found['accepted']:.0f} accepted time points but {accepted} rows saved")
        rejected = found["points"] - accepted
        print(f"| {COPIES[copy][0]} | {found['points']:,.0f} | {accepted:,} | {rejected:,.0f} | {found['transient_s']:.1f} "
              f"| {found['elapsed_s']:.1f} |")

    for copy in names:
        cycles, by_window, by_node, short = steps_by_node(node_table(out, copy))
        print()
        print(f"{copy}: time points a cycle over the last {cycles:.1f} cycles")
        print("  " + ", ".join(f"{edge} {count / cycles:.0f}" for edge, count in sorted(by_window.items())))
        for edge in ("rising", "falling", "quiet"):
            top = sorted(((count, node) for (where, node), count in by_node.items() if where == edge), reverse=True)
            listed = ", ".join(f"{short_name(node)} {count / cycles:.0f} ({short[(edge, node)] / cycles:.0f} short)"
                               for count, node in top[:10] if count / cycles >= 1)
            print(f"  {edge}: {listed}")
        group_of = {node: group for group, nodes in GROUPS.items() for node in nodes}
        by_group = collections.Counter()
        for (edge, node), count in by_node.items():
            by_group[group_of[short_name(node)]] += count
        print("  by block: " + ", ".join(f"{group} {by_group[group] / cycles:.0f}" for group in GROUPS))
        cycles, booked = steps_by_cluster(node_table(out, copy))
        order = [f"{tap} {way}" for way in ("rises", "falls") for tap in TAPS]
        print("  by the edge before: " + ", ".join(f"{edge} {booked[edge] / cycles:.0f}" for edge in order))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("copies", nargs="*", default=list(COPIES), help=f"any of {', '.join(COPIES)}")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "profile")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report-only", action="store_true", help="read the runs already in --out")
    parser.add_argument("--cycle", type=float, metavar="US", help="print every step of one cycle from this time")
    args = parser.parse_args()
    unknown = [copy for copy in args.copies if copy not in COPIES]
    if unknown:
        parser.error(f"unknown copy {', '.join(unknown)}")

    write_copies(args.out, args.copies)
    results = {}
    if args.report_only:
        for copy in args.copies:
            logs = list((args.out / "runs" / copy).glob("spec/profile/*/run.log"))
            if len(logs) != 1:
                raise RuntimeError(f"{copy}: no run in {args.out}")
            results[copy] = figures(logs[0])
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            logs = dict(zip(args.copies, pool.map(lambda copy: run_copy(args.out, copy), args.copies)))
        for copy in args.copies:
            results[copy] = figures(logs[copy])
            print(f"profile: {copy} {results[copy]['points']:,.0f} time points, "
                  f"{results[copy]['transient_s']:.1f} s", flush=True)
    report(args.out, args.copies, results)
    if args.cycle is not None:
        for copy in args.copies:
            print(f"\n{copy}: every step from {args.cycle} us")
            print_cycle(node_table(args.out, copy), args.cycle * 1e-6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
