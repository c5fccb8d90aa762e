"""Time points, CPU and supply charge of one delay step"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CYCLES = 20
PERIOD_NS = 200

# Corners as the sign-off configuration gives them: devices, resistors, capacitors, temperature, rail
CORNERS = {
    "tt": ("tt", "nom", "nom", 27, 1.8),
    "ss": ("ss", "high", "high", -40, 1.45),
    "ff": ("ff", "low", "low", 125, 1.98),
}

# Candidate steps between the clock buffer's output (clock) and a tap, on the step's own supply (line)
STEPS = {
    "reference": "",
    "nand3_330f": """
xdrive clock line line 0 0 line line ramp sky130_fd_sc_hd__nand3_1
xcap ramp 0 sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xsquare ramp 0 0 line line tap sky130_fd_sc_hd__inv_1
""",
    "rc_28f": """
xdrive clock 0 0 line line drive sky130_fd_sc_hd__inv_1
xresistor drive ramp 0 sky130_fd_pr__res_high_po_0p35 l=60
xcap ramp 0 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsquare ramp 0 0 line line tap sky130_fd_sc_hd__inv_1
""",
}


def starved(side):
    return f"""
xsource_p top pbias line line sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_p ramp clock top line sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch_n ramp clock bottom 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsource_n bottom nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap ramp 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xsquare ramp 0 0 line line tap sky130_fd_sc_hd__inv_1
"""


STEPS["starved_1p0"] = starved(1.0)
STEPS["starved_1p4"] = starved(1.4)


def models(corner):
    """The kit's model files for a corner, with resistors and capacitors at their own corners."""
    fet, res, cap, _, _ = CORNERS[corner]
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{fet}.spice", f"corners/{fet}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    return "\n".join(lines + [f".include {kit / name}" for name in files])


def deck(step, corner):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    tap = "tap" if STEPS[step] else "clock"
    _, _, _, temp, rail = CORNERS[corner]
    return f"""* One delay step at {corner}
{models(corner)}
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include {ROOT}/spice/kazmon_bias.spice
.option reltol=1e-4 klu method=gear
.temp {temp}

* Supply, bias and a buffered clock
vdd vdd 0 {rail}
vline vdd line 0
xbias vdd 0 pbias nbias vaz ready 0 kazmon_bias
vclk clk 0 pulse(0 {rail} 50n 1n 1n 99n 200n)
xbuffer clk 0 0 vdd vdd clock sky130_fd_sc_hd__buf_2

* Step under test
{STEPS[step]}
* Two inverters as the tap's load
xload_1 {tap} 0 0 vdd vdd load_1 sky130_fd_sc_hd__inv_1
xload_2 load_1 0 0 vdd vdd load_2 sky130_fd_sc_hd__inv_1

.tran 2n {CYCLES * PERIOD_NS}n
.meas tran line_current avg i(vline) from=200n to={CYCLES * PERIOD_NS}n
.meas tran clock_rise when v(clk)={rail / 2} rise=3
.meas tran clock_fall when v(clk)={rail / 2} fall=3
.meas tran tap_rise when v({tap})={rail / 2} rise=3
.meas tran tap_fall when v({tap})={rail / 2} fall=3
.end
"""


def run(step, corner, directory):
    path = directory / f"{step}_{corner}.sp"
    path.write_text(deck(step, corner))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, capture_output=True, text=True)
    text = result.stdout + result.stderr
    values = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", text, re.MULTILINE))
    points = re.search(r"No\. of Data Rows : (\d+)", text)
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    needed = ("line_current", "clock_rise", "clock_fall", "tap_rise", "tap_fall")
    if result.returncode or not points or not cpu or any(name not in values for name in needed):
        raise RuntimeError(f"{step}: ngspice failed, see {path.with_suffix('.log')}")
    path.with_suffix(".log").write_text(text)
    return {
        "points": int(points.group(1)),
        "cpu_s": float(cpu.group(1)),
        "line_ua": float(values["line_current"]) * 1e6,
        "rise_ns": (float(values["tap_rise"]) - float(values["clock_rise"])) * 1e9,
        "fall_ns": (float(values["tap_fall"]) - float(values["clock_fall"])) * 1e9,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("steps", nargs="*", default=list(STEPS))
    parser.add_argument("--corner", choices=list(CORNERS), default="tt")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "delay_step")
    args = parser.parse_args()

    # Run each deck on one thread
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    figures = {}
    for step in args.steps:
        print(f"delay_step_cost: running {step} at {args.corner}", flush=True)
        figures[step] = run(step, args.corner, args.out)

    # Report each step against the reference
    base = figures.get("reference")
    print("| Step | Time points | Points an edge | CPU (s) | Line current (uA) | Rise (ns) | Fall (ns) |")
    print("|---|---|---|---|---|---|---|")
    for step, row in figures.items():
        extra = "" if base is None or step == "reference" else f"{(row['points'] - base['points']) / (2 * CYCLES):.1f}"
        print(f"| {step} | {row['points']} | {extra} | {row['cpu_s']:.2f} | {row['line_ua']:.3f} "
              f"| {row['rise_ns']:.2f} | {row['fall_ns']:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
