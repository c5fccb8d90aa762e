"""Couplings of mirrored net pairs"""

import pytest

from measure.core import NetlistError, read_all_couplings
from measure.pairs import main, pair_rows

NETLIST = """* pair test
C0 fgr phi_r 0.07f
C1 phi_r fgf 0.07f
C2 fgr vaz 0.35f
C3 fgf out 0.37f
C4 a phi_a 0.65f
C5 b phi_b 0.66f
C6 a b 0.1f
"""


def test_couplings_add_up_in_either_node_order():
    couplings = read_all_couplings("C0 x y 1f\nC1 y x 2f\n")
    assert couplings[("x", "y")] == pytest.approx(3.0)
    assert couplings[("y", "x")] == pytest.approx(3.0)


def test_shared_net_cancels():
    rows = {row[0]: row for row in pair_rows(read_all_couplings(NETLIST), "fgr", "fgf", {"vaz": "out"})}
    assert rows["phi_r"][4] == pytest.approx(0.0)


def test_mirrored_nets_are_compared_with_each_other():
    rows = {row[0]: row for row in pair_rows(read_all_couplings(NETLIST), "fgr", "fgf", {"vaz": "out"})}
    assert rows["vaz"][2] == "out"
    assert rows["vaz"][4] == pytest.approx(0.35 - 0.37)


def test_sample_phases_compare_across_the_pair():
    rows = {row[0]: row for row in pair_rows(read_all_couplings(NETLIST), "a", "b", {"phi_a": "phi_b"})}
    assert rows["phi_a"][4] == pytest.approx(-0.01)


def test_pair_without_capacitors_fails():
    with pytest.raises(NetlistError):
        pair_rows(read_all_couplings(NETLIST), "outa", "outb", {})


def test_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), "--pair", "a:b"]) == 2
    assert "measure.pairs" in capsys.readouterr().err
