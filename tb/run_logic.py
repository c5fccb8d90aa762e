"""Kazmon sequencer tests in Icarus"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Each test's figure, its sources after the kit's models, its defines and its top
TESTS = {
    "reset": {
        "figure": "unknown_outputs",
        "kit": True,
        "sources": ["rtl/kazmon_seq.sv", "tb/kazmon_seq_reset.sv"],
        "defines": ["FUNCTIONAL", "UNIT_DELAY=#1"],
        "top": "kazmon_seq_reset",
    },
    "bench": {
        "figure": "failures",
        "kit": False,
        "sources": ["model/kazmon_cells.sv", "rtl/kazmon_seq.sv", "model/kazmon_model.sv",
                    "tb/kazmon_seq_tb.sv"],
        "defines": [],
        "top": "kazmon_seq_tb",
    },
}


class TestError(Exception):
    pass


def read_figure(text, figure):
    """The one value of a figure in a simulation's output."""
    values = re.findall(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise TestError(f"{figure} printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise TestError(f"{figure} = {values[0]} is not a count")
    return int(values[0])


def sources(test):
    """Source files in compile order, the kit's models read in place."""
    files = []
    if test["kit"]:
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / KIT_VERILOG
        files += [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    files += [ROOT / name for name in test["sources"]]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise TestError("missing " + ", ".join(missing))
    return files


def run(name, work):
    test = TESTS[name]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TestError(f"{tool} is missing")

    # Compile
    files = sources(test)
    binary = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", test["top"]]
    command += [f"-D{define}" for define in test["defines"]]
    command += [str(path) for path in files]
    print(f"logic: compiling {len(files)} files for {test['top']}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    errors = [line for line in result.stderr.splitlines() if "warning: macro" not in line]
    if errors:
        print("\n".join(errors), flush=True)
    if result.returncode != 0:
        raise TestError("compilation failed")

    # Simulate and pass its progress on
    print(f"logic: running {test['top']}", flush=True)
    output = []
    with open(work / f"{name}.log", "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(binary)], cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            output.append(line)
            if not line.startswith(test["figure"]):
                print(line, end="", flush=True)
        status = process.wait()
    text = "".join(output)
    if status != 0:
        raise TestError(f"vvp exited with {status}")
    if "$finish called" not in text:
        raise TestError("the simulation did not reach $finish")
    return test["figure"], read_figure(text, test["figure"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tests", nargs="+", choices=sorted(TESTS))
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR or build/logic)")
    args = parser.parse_args()
    work = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)

    # Run every test, then fail if one could not run
    broken = []
    for name in args.tests:
        try:
            figure, value = run(name, work)
        except TestError as error:
            print(f"logic: {name} could not run, {error}", flush=True)
            broken.append(name)
            continue
        print(f"{figure} = {value}", flush=True)
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    main()
