"""Gate couplings and trip shifts on small netlists with known answers"""

from pathlib import Path

import pytest

from measure.core import NetlistError, UNIT_FF, main, read_couplings, trip_shifts

CASES = Path(__file__).parent / "cases"
BIAS_FF = 80 * UNIT_FF


def test_couplings_add_up_in_either_node_order():
    print("test: parallel capacitors on one pair of nets")
    couplings = read_couplings((CASES / "core_couplings.spice").read_text())
    assert couplings[("fgr", "prail")] == pytest.approx(1.5)
    assert couplings[("fgf", "pref")] == pytest.approx(0.25)
    assert couplings[("fgf", "pc3")] == pytest.approx(2e-3)


def test_unmatched_rail_coupling_lowers_the_trip():
    print("test: 1 fF from fgr to prail at code 8")
    shift = trip_shifts({("fgr", "prail"): 1.0}, 8)[("fgr", "prail")]
    assert shift == pytest.approx(-1.2 * 108 / 80 / BIAS_FF * 1e3, rel=1e-6)
    assert -3.8 < shift < -3.6


def test_bias_couplings_take_opposite_signs_on_the_two_gates():
    print("test: 1 fF from each gate to pbp at code 15")
    shifts = trip_shifts({("fgr", "pbp"): 1.0, ("fgf", "pbp"): 1.0}, 15)
    assert shifts[("fgr", "pbp")] == pytest.approx(-shifts[("fgf", "pbp")])
    assert shifts[("fgr", "pbp")] == pytest.approx(1.2 * 115 / 80 / BIAS_FF * 1e3, rel=1e-6)


def test_reference_coupling_raises_the_trip_by_vref_over_the_bias_group():
    print("test: 1 fF from fgf to pref")
    assert trip_shifts({("fgf", "pref"): 1.0}, 0)[("fgf", "pref")] == pytest.approx(1.2 / BIAS_FF * 1e3)


def test_coupling_across_to_the_other_gates_plates_counts():
    print("test: 1 fF from fgr to pref and from fgf to prail at code 0")
    shifts = trip_shifts({("fgr", "pref"): 1.0, ("fgf", "prail"): 1.0}, 0)
    assert shifts[("fgr", "pref")] == pytest.approx(-1.2 / BIAS_FF * 1e3)
    assert shifts[("fgf", "prail")] == pytest.approx(1.5 / BIAS_FF * 1e3)


def test_a_code_plate_counts_only_when_its_bit_is_set():
    print("test: code plates at codes 1, 0, 8 and 7")
    couplings = {("fgf", "pc0"): 1.0, ("fgf", "pc3"): 1.0}
    assert trip_shifts(couplings, 1)[("fgf", "pc0")] > 2.7
    assert trip_shifts(couplings, 0)[("fgf", "pc0")] == 0.0
    assert trip_shifts(couplings, 8)[("fgf", "pc3")] > 2.7
    assert trip_shifts(couplings, 7)[("fgf", "pc3")] == 0.0


def test_matched_units_cancel():
    print("test: equal coupling per unit on every group at code 8")
    per_unit = 0.4
    couplings = {("fgr", "prail"): 80 * per_unit, ("fgr", "pbp"): 80 * per_unit,
                 ("fgf", "pbp"): 80 * per_unit, ("fgf", "pref"): 100 * per_unit, ("fgf", "pc3"): 8 * per_unit}
    assert sum(trip_shifts(couplings, 8).values()) == pytest.approx(0.0, abs=1e-9)


def test_garbled_value_fails():
    print("test: a capacitor value that is no number")
    with pytest.raises(NetlistError):
        read_couplings("C1 fgr prail 3.3x\nC2 fgf pref 1f\n")


def test_netlist_without_gate_capacitors_fails():
    print("test: no capacitor on fgf")
    with pytest.raises(NetlistError):
        read_couplings("C1 fgr prail 1f\n")


def test_missing_netlist_fails(tmp_path, capsys):
    print("test: missing netlist")
    assert main([str(tmp_path / "absent.spice")]) == 2
