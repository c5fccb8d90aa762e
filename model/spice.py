"""ngspice runs of the model's benches"""

import os
import re
import resource
import subprocess
from pathlib import Path

MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
FAILED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*failed", re.MULTILINE | re.IGNORECASE)
TROUBLE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                     r"Transient op started|Unable to open", re.MULTILINE)

# Start-up settings of signoff's own runs, so the kit's models are read the same way
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
EDGE = 1e-9


class SpiceError(Exception):
    """A simulation that failed or gave no figure."""


class Corner:
    """Header, netlist and folder that signoff gives a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(name)]
        if missing:
            raise SpiceError(f"{', '.join(missing)} not set: run this bench through signoff")
        self.header = Path(environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(environ["SIGNOFF_DIR"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path} is missing")
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.vref = float(environ.get("SIGNOFF_VREF", "1.2"))
        self.vio = float(environ.get("SIGNOFF_VIO", environ.get("SIGNOFF_VDD", "1.8")))
        code = environ.get("SIGNOFF_CODE")
        self.code = None if code in (None, "") else int(round(float(code)))
        self.cpu_seconds = {}

    def kit_cells(self, names):
        """Kit cells that the netlist lacks, read from the kit's own SPICE library."""
        defined = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.MULTILINE | re.IGNORECASE))
        wanted = [name for name in names if name not in defined]
        if not wanted:
            return ""
        library = kit_library(self.header)
        text = library.read_text()
        lines = []
        for name in wanted:
            found = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
            if not found:
                raise SpiceError(f"{name} is not in {library}")
            lines.append(found.group(0))
        return "\n".join(lines) + "\n"

    def run(self, name, body, cells=()):
        """Write a deck around the header and netlist, run ngspice on it and return its measures."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        text = [f"* Kazmon model bench {name}", f".include {self.header}", f".include {self.netlist}"]
        extra = self.kit_cells(cells)
        if extra:
            text.append(extra)
        text.append(body)
        deck.write_text("\n".join(text) + "\n.end\n")

        # Run with one thread and count the child's CPU time
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_seconds[name] = seconds
        output = log.read_text(errors="replace")
        print(f"model: {name} ran in {seconds:.1f} s of CPU", flush=True)
        return check(name, output, result.returncode)


def kit_library(header):
    """The kit's standard-cell SPICE file, beside the models that the header includes."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        found = re.search(r"^\.include\s+(\S+?)/sky130A/libs\.tech/", Path(header).read_text(), re.MULTILINE)
        if not found:
            raise SpiceError("PDK_ROOT is not set and the header names no kit")
        root = found.group(1)
    library = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise SpiceError(f"{library} is missing")
    return library


def check(name, output, returncode):
    """Measures of a run, or an error for a run that failed."""
    if returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with status {returncode}")
    trouble = TROUBLE.search(output)
    if trouble:
        line = output[trouble.start():].splitlines()[0]
        raise SpiceError(f"{name}: {line.strip()}")
    failed = FAILED.findall(output)
    if failed:
        raise SpiceError(f"{name}: measure {failed[0]} failed")
    return {key: float(value) for key, value in MEASURE.findall(output)}


def pwl(edges, high, start=0):
    """PWL points of a logic signal from a start level and a list of (time, level) edges."""
    points = [(0.0, start * high)]
    level = start
    for time, new in sorted(edges):
        if new == level:
            continue
        points.append((time, level * high))
        points.append((time + EDGE, new * high))
        level = new
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def levels(points):
    """PWL points of an analog level from (time, value) steps with 1 ns edges."""
    out = [(0.0, points[0][1])]
    for time, value in points[1:]:
        out.append((time, out[-1][1]))
        out.append((time + EDGE, value))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in out)
