"""Kazmon sizing from gm/ID tables"""

import argparse
import math
from pathlib import Path

from sizing.gmid import load

# Capacitor array
UNIT_W = 1.5
UNIT_L = 1.5
RAIL_UNITS = 80
BASE_UNITS = 100
GATE_UNITS = 197
VREF = 1.2
CLOCK = 5e6

# Input pair and OTA
PAIR_W = 100.0
PAIR_L = 0.5
PAIR_ID = 2.5e-6
TAIL_MARGIN = 0.15
SECOND_L = 0.5
SECOND_GM_ID = 15.0
GBW = 15e6
PHASE_MARGIN = 65.0
SAMPLE_CAP = 0.15e-12
SWITCH_CAP = 2e-15

CORNERS = ["tt_27C", "ss_m40C", "ff_125C"]


def mim_unit_cap(width, length):
    """cap_mim_m3_1 by the kit's model: 2 fF/um2 on (w + 0.15 um) x (l + 0.15 um)."""
    return 2e-15 * (width + 0.15) * (length + 0.15)


def threshold(code, flag=False):
    """Falling trip point set by the capacitor ratio, or the rising one while the flag is asserted."""
    return (BASE_UNITS + code + 2 * flag) / RAIL_UNITS * VREF


def plate_current(vdd, unit=None):
    """Rail current that charges three 80-unit plate groups every cycle."""
    unit = mim_unit_cap(UNIT_W, UNIT_L) if unit is None else unit
    return 3 * RAIL_UNITS * unit * vdd * CLOCK


def size(tables, corner):
    """Work out the gate capacitance, coupling and OTA sizes at one corner."""
    unit = mim_unit_cap(UNIT_W, UNIT_L)
    pair = load(tables, "pfet", PAIR_L, corner).at_density(PAIR_ID / PAIR_W)
    gate_cap = pair["cgg_per_um"] * PAIR_W
    total = GATE_UNITS * unit + gate_cap + SWITCH_CAP
    k1 = RAIL_UNITS * unit / total
    gm1 = pair["gm_id"] * PAIR_ID

    # Miller capacitor for the unity-gain frequency; second stage for the phase margin
    miller = gm1 / (2 * math.pi * GBW)
    load_cap = total + SAMPLE_CAP
    pole = GBW / math.tan(math.radians(90 - PHASE_MARGIN))
    gm2 = 2 * math.pi * pole * load_cap
    second = load(tables, "nfet", SECOND_L, corner)
    second_id = gm2 / SECOND_GM_ID
    return {
        "corner": corner,
        "unit_fF": unit * 1e15,
        "pair_vsg_V": pair["vgs"],
        "pair_gm_id": pair["gm_id"],
        "pair_cgg_fF": gate_cap * 1e15,
        "ct_pF": total * 1e12,
        "k1": k1,
        "gate_max_at_1v45_V": 1.45 - pair["vgs"] - TAIL_MARGIN,
        "miller_pF": miller * 1e12,
        "miller_units": miller / unit,
        "gm2_uS": gm2 * 1e6,
        "second_uA": second_id * 1e6,
        "second_w_um": second_id / second.density_at_gm_id(SECOND_GM_ID),
        "plates_uA": plate_current(1.8, unit) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    parser.add_argument("--out", default="build/sizing.md", help="report to write")
    args = parser.parse_args(argv)

    # Size at each corner and tabulate
    results = [size(args.tables, corner) for corner in CORNERS]
    keys = list(results[0])
    lines = ["| " + " | ".join(keys) + " |", "|" + "---|" * len(keys)]
    for result in results:
        lines.append("| " + " | ".join(f"{v:.4g}" if isinstance(v, float) else str(v) for v in result.values()) + " |")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    for result in results:
        print("size_kazmon: " + ", ".join(f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in result.items()), flush=True)
    print(f"size_kazmon: wrote {args.out}")


if __name__ == "__main__":
    main()
