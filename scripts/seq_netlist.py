#!/usr/bin/env python3
"""Kazmon sequencer netlist writer."""

import argparse
import json
import os
import re
import sys

POWER_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vdd"}
# Yosys's hilomap gives its tie cells no pin directions, and uses one output of each
TIE_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}
INTERFACES = {
    "kazmon_seq": "clk rst_n code0 code1 code2 code3 ready dec valid phi_r phi_c phi_cb phi_a phi_b phi_h "
    "latch clr en_c0 en_c1 en_c2 en_c3 en_hys brownout_n start k1 k2 k3 k4 k5 phi_g".split(),
}


class NetlistError(Exception):
    pass


def default_cell_spice():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read_cell_ports(path):
    """Return the pin order of every .subckt in a SPICE file."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell netlist {path}: {error.strerror}") from error

    # Join continuation lines before reading the headers
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError(f"no .subckt found in cell netlist {path}")
    return ports


def read_module(path, top):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read Yosys netlist {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} is not a Yosys JSON netlist (no modules)")
    module = design["modules"].get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {top}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no {key}")
    return module


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_") or "n"


def port_nets(module):
    """Name every port bit and return the port order with the bit names."""
    order = []
    names = {}
    for port, info in module["ports"].items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to the constant {bit!r}, which a subcircuit pin cannot be")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are the same net, which a subcircuit cannot express")
            names[bit] = name
            order.append(name)
    for name in order:
        if name in POWER_NETS.values():
            raise NetlistError(f"port {name} clashes with a supply net")
    return order, names


def check_interface(top, order):
    expected = INTERFACES.get(top)
    if expected is not None and order != expected:
        raise NetlistError(f"ports of {top} are {' '.join(order)}, expected {' '.join(expected)}")


def internal_nets(module, names):
    """Name the remaining bits after their public wires where Yosys kept them."""
    used = set(names.values()) | set(POWER_NETS.values())
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = sanitize(wire if len(bits) == 1 else f"{wire}_{index}")
            name = base
            suffix = 1
            while name in used:
                name = f"{base}_{suffix}"
                suffix += 1
            names[bit] = name
            used.add(name)
    return names


def net_name(bit, names):
    if isinstance(bit, int):
        return names.setdefault(bit, f"n{bit}")
    if bit in CONSTANT_NETS:
        return CONSTANT_NETS[bit]
    raise NetlistError(f"undriven or unknown bit {bit!r} in the netlist")


def build(module, top, cell_ports):
    order, names = port_nets(module)
    check_interface(top, order)
    names = internal_nets(module, names)
    lines = []
    for instance, cell in sorted(module["cells"].items()):
        kind = cell.get("type")
        if kind not in cell_ports:
            raise NetlistError(f"cell {instance} is of type {kind}, which the cell netlist does not define")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        label = "X" + sanitize(instance)
        nodes = []
        for pin in cell_ports[kind]:
            if pin in POWER_NETS:
                nodes.append(POWER_NETS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of {instance} has {len(bits)} bits, one expected")
                nodes.append(net_name(bits[0], names))
            elif directions.get(pin) == "output" or pin in TIE_OUTPUTS.get(kind, ()):
                nodes.append(f"{label}_{pin}_open")
            else:
                raise NetlistError(f"input pin {pin} of {instance} ({kind}) is not connected")
        lines.append(f"{label} {' '.join(nodes)} {kind}")
    header = f".subckt {top} vdd vss {' '.join(order)}"
    return header, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="kazmon_seq", help="module to write")
    parser.add_argument("--cells", default=None, help="SPICE file with the cell subcircuits")
    args = parser.parse_args(argv)

    cells = args.cells or default_cell_spice()
    try:
        print(f"seq_netlist: reading cell pin order from {cells}")
        cell_ports = read_cell_ports(cells)
        print(f"seq_netlist: reading {args.top} from {args.json}")
        module = read_module(args.json, args.top)
        header, lines = build(module, args.top, cell_ports)
    except NetlistError as error:
        print(f"seq_netlist: error: {error}", file=sys.stderr)
        return 1

    text = [
        f"* {args.top} as kit cells, generated by scripts/seq_netlist.py from {os.path.basename(args.json)}",
        "* The cell subcircuits are not included here.",
        header,
        *lines,
        f".ends {args.top}",
        "",
    ]
    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text))
    print(f"seq_netlist: wrote {len(lines)} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
