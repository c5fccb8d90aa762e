#!/usr/bin/env python3
"""Kazmon trip point against the reference's source impedance."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

CORNERS = ["tt_27C_1v80", "ss_m40C_1v45", "ff_125C_1v98"]
SOURCE_OHMS = ["300", "1000", "3000", "10000"]


def say(message):
    print(f"vref-source: {message}", flush=True)


def simulate(signoff, config, corners, parameters, jobs, out):
    """One signoff sim of the trip bench at code 8. A run whose trip lies below the ramp fails its row, so
    the status is not checked here: the record needs a figure or that verdict from every run."""
    command = [signoff, "sim", str(config), "trip", "--corner", ",".join(corners), "--samples", "0",
               "--at", "code=8", "-j", str(jobs), "--out", str(out)]
    for name, values in parameters.items():
        command += ["--at", f"{name}={','.join(values)}"]
    say("running " + " ".join(command))
    status = subprocess.run(command, cwd=ROOT).returncode
    say(f"signoff sim returned {status} for {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(ROOT / "signoff" / "kazmon.toml"))
    parser.add_argument("--signoff", default="signoff", help="the sign-off tool's command")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the resistor sweep")
    parser.add_argument("--ohms", default=",".join(SOURCE_OHMS), help="series resistors of the sweep")
    parser.add_argument("--capacitor", default="20e-12", help="pin capacitor of the extra run, 0 for none")
    parser.add_argument("--capacitor-ohms", default="1000", help="series resistor of the extra run")
    parser.add_argument("--capacitor-corner", default=CORNERS[0], help="corner of the extra run")
    parser.add_argument("--out", default=str(ROOT / "build" / "vref_source"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--name", required=True, help="name of the run, e.g. its commit and command")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the record and its curve")
    args = parser.parse_args(argv)
    out = Path(args.out)

    # Sweep the series resistor at every corner
    folders = []
    if args.ohms:
        folders.append(out / "resistor")
        simulate(args.signoff, args.config, args.corners.split(","), {"source_ohms": args.ohms.split(",")},
                 args.jobs, folders[-1])

    # Add the run with a capacitor at the pin
    if float(args.capacitor) > 0:
        folders.append(out / "capacitor")
        simulate(args.signoff, args.config, [args.capacitor_corner],
                 {"source_ohms": [args.capacitor_ohms], "pin_farads": [args.capacitor]}, args.jobs, folders[-1])

    # Record the trip points and draw their curve
    if not folders:
        say("nothing to run")
        return 1
    Path(args.doc).mkdir(parents=True, exist_ok=True)
    return datasheet.main(["--config", args.config, "--doc", args.doc, "--name", args.name,
                           "--record-vref-source", *map(str, folders)])


if __name__ == "__main__":
    sys.exit(main())
