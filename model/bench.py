"""Kazmon model against the transistors, fed by same-corner block runs"""

import argparse
import resource
import sys

from measure.benches import NotMeasured, operating_point, trip
from measure.waves import WaveError, Waves
from model.blocks import parameters
from model.decisions import DecisionError, falling_trip, false_trips, parse_decisions
from model.simulate import ROOT, ModelError, compile_model, run_model
from model.spice import Corner, SpiceError

RIPPLE_CODE = 7
RIPPLE_RAIL = 1.70
RIPPLE_AMPLITUDE = 0.030
RIPPLE_FREQUENCY = 20.3
RIPPLE_DECISIONS = 10000


def transistor_trip(corner):
    """The trip bench's deck through the same header and netlist, measured as the trip bench is."""
    harness = (ROOT / "benches/harness.spice").read_text().splitlines()
    deck = (ROOT / "benches/trip.sp").read_text().splitlines()
    body = [f".include {ROOT / 'spice/kazmon.spice'}"]
    body += [line for line in harness if not line.lower().startswith(".include")]
    body += [line for line in deck[1:] if not line.lower().startswith((".include", ".end"))]
    corner.run("trip", "\n".join(body), cells=["sky130_fd_sc_hd__buf_1"])

    # Read the run as the trip bench's post-processing does
    log = (corner.folder / "trip.log").read_text(errors="replace")
    waves = Waves.read(corner.folder / "waves.txt")
    start = operating_point(waves, log)
    print(f"model: transistors ready {start['ready_v']:.3f} V, vaz {start['vaz_v']:.3f} V, "
          f"iref {start['iref_ua']:.3f} uA at the first clock edge", flush=True)
    if start["ready_v"] < 0.5 * waves.at("v(vdd_pin)", 0.0):
        raise SpiceError("trip: ready is low at the first clock edge, so the bias did not start")
    return trip(waves)["trip_v"]


def model_trip(folder, values, code, vref):
    binary = compile_model(folder)
    output = run_model(binary, values, {"ramp": True, "code": code, "vref_v": vref})
    (folder / "model_ramp.log").write_text(output)
    return falling_trip(parse_decisions(output))


def model_ripple(folder, values, vref):
    binary = compile_model(folder)
    settings = {"code": RIPPLE_CODE, "rail_v": RIPPLE_RAIL, "amplitude_v": RIPPLE_AMPLITUDE,
                "frequency_mhz": RIPPLE_FREQUENCY, "phase_deg": 0, "decisions": RIPPLE_DECISIONS, "vref_v": vref}
    output = run_model(binary, values, settings)
    (folder / "model_ripple.log").write_text(output)
    for line in output.splitlines():
        if line.startswith("model:"):
            print(line, flush=True)
    return false_trips(output)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(values, details):
    for name, value in {**values, **details}.items():
        print(f"model: {name} = {value:.6g}", flush=True)


def agreement(corner):
    if corner.code is None:
        raise SpiceError("SIGNOFF_CODE is not set")
    values, details = parameters(corner, corner.code)
    show(values, details)

    began = child_seconds()
    modelled = model_trip(corner.folder, values, corner.code, corner.vref)
    print(f"model: model trip point {modelled:.5f} V, Icarus took {child_seconds() - began:.1f} s of CPU", flush=True)

    print("model: transistor trip bench", flush=True)
    measured = transistor_trip(corner)
    total = sum(corner.cpu_seconds.values())
    print(f"model: ngspice took {total:.1f} s of CPU in all", flush=True)
    print(f"model_trip_v = {modelled:.6g}")
    print(f"transistor_trip_v = {measured:.6g}")
    print(f"trip_delta_mv = {(modelled - measured) * 1e3:.6g}")


def ripple(corner):
    values, details = parameters(corner, RIPPLE_CODE, RIPPLE_RAIL)
    show(values, details)
    began = child_seconds()
    trips = model_ripple(corner.folder, values, corner.vref)
    print(f"model: Icarus took {child_seconds() - began:.1f} s of CPU", flush=True)
    print(f"model: ngspice took {sum(corner.cpu_seconds.values()):.1f} s of CPU in all", flush=True)
    print(f"false_trips = {trips}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", default="agreement", choices=("agreement", "ripple"))
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        if args.bench == "agreement":
            agreement(corner)
        else:
            ripple(corner)
    except (SpiceError, ModelError, DecisionError, WaveError, NotMeasured) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
