"""gm/ID tables of the kit's core devices"""

import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import subprocess
import sys
import tempfile
from pathlib import Path

# Sign-off corners: name, model section, temperature
CORNERS = [("tt_27C", "tt", 27), ("ss_m40C", "ss", -40), ("ff_125C", "ff", 125)]
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
LENGTHS = [0.15, 0.5, 1.0, 2.0]
WIDTH = 10.0
VDS = 0.9
STEP = 0.01
COLUMNS = ["vgs", "id_per_um", "gm", "gds", "cgg"]


def deck(section, temp, device, length, out):
    """Return an ngspice deck that sweeps one device's gate at fixed drain voltage."""
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    probe = f"@m.xm1.m{model}"
    names = " ".join(f"{probe}[{p}]" for p in ("id", "gm", "gds", "cgg"))
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f"""* gm/ID sweep {device} l={length} {section} {temp}C
.lib {lib} {section}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 {model} w={WIDTH} l={length} ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}
.control
set num_threads=1
save {names}
dc vg 0 {sign * 1.8} {sign * STEP}
wrdata {out} {names}
.endc
.end
"""


def parse_wrdata(path):
    """Read ngspice wrdata columns (x, value pairs) into table rows."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 8:
            raise ValueError(f"{path}:{number}: expected 8 columns, found {len(fields)}")
        values = [float(f) for f in fields]
        vgs = abs(values[0])
        current, gm, gds, cgg = (abs(values[i]) for i in (1, 3, 5, 7))
        rows.append([vgs, current / WIDTH, gm, gds, cgg / WIDTH])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + f"  # W={WIDTH} um, |VDS|={VDS} V; gm and gds in S for W, cgg in F/um\n")
        for row in rows:
            handle.write(",".join(f"{v:.6e}" for v in row) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", help="folder for the tables")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, section, temp, device, length)
            for corner, section, temp in CORNERS for device in DEVICES for length in LENGTHS]
    with tempfile.TemporaryDirectory() as work, ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name, rows in pool.map(lambda job: sweep(job, Path(work)), jobs):
            write_table(out / f"{name}.csv", rows)
            print(f"gmid_tables: wrote {out / name}.csv ({len(rows)} points)", flush=True)


def sweep(job, work):
    """Run one gate sweep in ngspice and return its table name and rows."""
    corner, section, temp, device, length = job
    name = f"{device}_l{length:g}_{corner}"
    raw = work / f"{name}.txt"
    spice = work / f"{name}.sp"
    spice.write_text(deck(section, temp, device, length, raw))

    # Run one sweep; a failed run leaves no table
    result = subprocess.run(["ngspice", "-b", str(spice)], capture_output=True, text=True)
    if result.returncode != 0 or not raw.exists():
        sys.exit(f"gmid_tables: ngspice failed for {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return name, parse_wrdata(raw)

if __name__ == "__main__":
    main()
