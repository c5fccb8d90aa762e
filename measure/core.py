"""Gate couplings of the extracted core and the trip shift they predict"""

import argparse
import re
import sys
from pathlib import Path

GATES = ("fgr", "fgf")
PLATES = ("prail", "pbp", "pref", "pc0", "pc1", "pc2", "pc3", "phys")
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Unit of 1.5 um x 1.5 um by the kit's equation 2 fF/um2 x (w + 0.15 um) x (l + 0.15 um)
UNIT_FF = 2.0 * 1.65 * 1.65
BIAS_UNITS = 80


class NetlistError(ValueError):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?", text)
    if not match:
        raise NetlistError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_all_couplings(text):
    """Capacitance between every two nets, in fF, keyed both ways."""
    couplings = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise NetlistError(f"line {number}: capacitor with no value: {line!r}")
        a, b = fields[1], fields[2]
        if a == b:
            continue
        value = farads(fields[3]) * 1e15
        for key in ((a, b), (b, a)):
            couplings[key] = couplings.get(key, 0.0) + value
    return couplings


def read_couplings(text):
    """Sum of the capacitors between each gate and each other net, in fF."""
    couplings = {key: value for key, value in read_all_couplings(text).items() if key[0] in GATES}
    for gate in GATES:
        if not any(key[0] == gate for key in couplings):
            raise NetlistError(f"no capacitor on {gate}")
    return couplings


def trip_shifts(couplings, code, vref=1.2, unit_ff=UNIT_FF):
    """Shift of the falling trip point by each gate-to-plate coupling, in mV, with the flag clear."""
    if not 0 <= code <= 15:
        raise ValueError(f"code out of range: {code}")
    threshold = vref * (100 + code) / BIAS_UNITS
    bias = BIAS_UNITS * unit_ff

    # Move of each plate at the trip, and the side of the balance that each gate sits on
    move = {"prail": threshold, "pbp": -threshold, "pref": vref, "phys": 0.0}
    for bit in range(4):
        move[f"pc{bit}"] = vref if code >> bit & 1 else 0.0
    side = {"fgr": -1.0, "fgf": 1.0}

    shifts = {}
    for gate in GATES:
        for plate in PLATES:
            shifts[(gate, plate)] = side[gate] * move[plate] * couplings.get((gate, plate), 0.0) / bias * 1e3
    return shifts


def table(couplings, codes):
    header = ["Gate", "Plate", "Coupling (fF)"] + [f"Shift, code {code} (mV)" for code in codes]
    shifts = {code: trip_shifts(couplings, code) for code in codes}
    rows = []
    for gate in GATES:
        for plate in PLATES:
            rows.append([gate, plate, f"{couplings.get((gate, plate), 0.0):.3f}"]
                        + [f"{shifts[code][(gate, plate)] + 0.0:+.2f}" for code in codes])
    rows.append(["both", "sum", ""] + [f"{sum(shifts[code].values()):+.2f}" for code in codes])
    widths = [max(len(row[i]) for row in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    lines += ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)) for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted kazmon_core netlist")
    parser.add_argument("--codes", default="0,8,15")
    args = parser.parse_args(argv)
    codes = [int(code) for code in args.codes.split(",")]

    # Read the netlist; a missing or garbled file is an error
    try:
        couplings = read_couplings(Path(args.netlist).read_text())
    except (OSError, NetlistError) as error:
        print(f"measure.core: {error}", file=sys.stderr)
        return 2
    print(f"measure.core: {args.netlist}, tt unit {UNIT_FF:.3f} fF, flag clear")
    print(table(couplings, codes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
