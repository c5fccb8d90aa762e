"""Icarus runs of the model"""

import subprocess
from pathlib import Path

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
SOURCES = [MODEL / "kazmon_cells.sv", ROOT / "rtl/kazmon_seq.sv", MODEL / "kazmon_model.sv", MODEL / "kazmon_model_tb.sv"]

# Parameters that the model reads as plusargs
PLUSARGS = ("k_rail", "k_reference", "k_code0", "k_code1", "k_code2", "k_code3", "k_hysteresis", "k_bias",
            "offset", "gain", "tau", "v_ready", "t_no")


class ModelError(Exception):
    """A model run that failed."""


def compile_model(folder):
    """Compile the model and its testbench into a folder and return the simulation file."""
    output = Path(folder) / "kazmon_model.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise ModelError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return output


def run_model(binary, values, settings):
    """Run the compiled model with its parameters and the testbench's settings, and return its output."""
    arguments = [f"+{name}={values[name]:.9g}" for name in PLUSARGS if name in values]
    for name, value in settings.items():
        arguments.append(f"+{name}" if value is True else f"+{name}={value}")
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"vvp failed: {result.stderr.strip() or result.stdout.strip()}")
    return result.stdout
