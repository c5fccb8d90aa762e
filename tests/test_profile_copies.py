"""Profiling copies: held ports, removed capacitors and the step count by node"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from profile_copies import held, read_nodes, steps_by_node, without_caps  # noqa: E402

SUBCIRCUIT = """* block
.subckt block vdd vss in
+ phi phi_n
Xa out phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ phi here stays
Xb out phi_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends block
"""


def test_held_port_is_tied_inside_and_left_open_outside():
    print("test: phi tied to vdd on a continued header")
    text = held(SUBCIRCUIT, "block", {"phi": "vdd"})
    assert "+ phi_held phi_n" in text
    assert "Xa out vdd vss vss" in text
    assert "Xb out phi_n vdd vdd" in text
    assert "$ phi here stays" in text


def test_held_port_that_is_not_there_fails():
    print("test: a missing port")
    with pytest.raises(ValueError):
        held(SUBCIRCUIT, "block", {"clk": "vss"})


def test_delay_block_without_capacitors_fails():
    print("test: nothing to remove")
    with pytest.raises(ValueError):
        without_caps(SUBCIRCUIT)


def test_steps_are_booked_to_the_node_that_moves(tmp_path):
    print("test: phi_c jumps at each clock edge and prail ramps 1 ns later")
    rows = ["time v(xdut.phi_c) v(xdut.prail)"]
    for index in range(4000, 12000):
        time = index * 0.25e-9
        phase = (time - 50e-9) % 200e-9
        phi_c = 1.8 if phase < 100e-9 else 0.0
        since = phase if phase < 100e-9 else phase - 100e-9
        ramp = min(1.0, max(0.0, (since - 1e-9) / 2e-9))
        prail = 1.8 * ramp if phase < 100e-9 else 1.8 * (1 - ramp)
        rows.append(f"{time:.6e} {phi_c:.6f} {prail:.6f}")
    path = tmp_path / "profile_nodes.txt"
    path.write_text("\n".join(rows) + "\n")
    cycles, by_window, by_node, short = steps_by_node(path)
    assert cycles == pytest.approx(10, abs=0.01)
    assert by_node[("rising", "v(xdut.prail)")] == pytest.approx(8 * cycles, abs=1)
    assert by_node[("falling", "v(xdut.prail)")] == pytest.approx(8 * cycles, abs=1)
    assert by_node[("rising", "v(xdut.phi_c)")] == pytest.approx(cycles, abs=1)
    assert ("quiet", "v(xdut.prail)") not in by_node
    assert sum(by_window.values()) == sum(by_node.values())


def test_garbled_node_table_fails(tmp_path):
    print("test: a row with a missing column")
    path = tmp_path / "profile_nodes.txt"
    path.write_text("time v(a) v(b)\n0 1\n")
    with pytest.raises(ValueError):
        read_nodes(path)
