"""Sizing scripts"""

import shutil
from pathlib import Path

import pytest

from sizing import size_kazmon
from sizing.gmid import Table, TableError, load

CASES = Path(__file__).parent / "cases"


def test_unit_cap_follows_kit_equation():
    assert size_kazmon.mim_unit_cap(1.5, 1.5) == pytest.approx(5.445e-15, rel=1e-6)
    assert size_kazmon.mim_unit_cap(2.0, 2.0) == pytest.approx(9.245e-15, rel=1e-6)
    assert size_kazmon.mim_unit_cap(3.0, 1.5) == pytest.approx(10.395e-15, rel=1e-6)


def test_thresholds_follow_code_and_flag():
    assert size_kazmon.threshold(0) == pytest.approx(1.500)
    assert size_kazmon.threshold(8) == pytest.approx(1.620)
    assert size_kazmon.threshold(15) == pytest.approx(1.725)
    assert size_kazmon.threshold(8, flag=True) == pytest.approx(1.650)


def test_plate_current_at_typical():
    assert size_kazmon.plate_current(1.8) == pytest.approx(11.76e-6, rel=1e-3)


def test_lookup_by_density_known_answer():
    point = Table(CASES / "gmid_known.csv").at_density(3e-6)
    assert point["vgs"] == pytest.approx(0.15)
    assert point["gm_id"] == pytest.approx(65e-6 / 3e-6)
    assert point["cgg_per_um"] == pytest.approx(1.5e-15)


def test_lookup_by_gm_id_known_answer():
    assert Table(CASES / "gmid_known.csv").density_at_gm_id(17.5) == pytest.approx(6e-6)
    assert Table(CASES / "gmid_known.csv").density_at_gm_id(27.5) == pytest.approx(1.5e-6)


def test_lookup_outside_table_fails():
    with pytest.raises(TableError, match="outside"):
        Table(CASES / "gmid_known.csv").at_density(1e-3)
    with pytest.raises(TableError, match="not reached"):
        Table(CASES / "gmid_known.csv").density_at_gm_id(40)


def test_missing_table_fails_clearly(tmp_path):
    with pytest.raises(TableError, match="missing"):
        load(tmp_path, "pfet", 0.5, "tt_27C")


def test_garbled_table_fails_clearly():
    with pytest.raises(TableError, match=r"gmid_garbled.csv:3: not a number"):
        Table(CASES / "gmid_garbled.csv")


def test_headerless_table_fails(tmp_path):
    path = tmp_path / "pfet_l0.5_tt_27C.csv"
    path.write_text("0.0,1e-6,30e-6,1e-8,1e-15\n")
    with pytest.raises(TableError, match="header"):
        load(tmp_path, "pfet", 0.5, "tt_27C")


def test_size_reads_tables(tmp_path, monkeypatch):
    # The same synthetic table serves both devices, so only the arithmetic is checked
    for device, length in (("pfet", 0.5), ("nfet", 0.5)):
        shutil.copy(CASES / "gmid_known.csv", tmp_path / f"{device}_l{length:g}_tt_27C.csv")
    monkeypatch.setattr(size_kazmon, "PAIR_W", 1.0)
    result = size_kazmon.size(tmp_path, "tt_27C")
    assert result["pair_vsg_V"] == pytest.approx(0.125)
    assert result["unit_fF"] == pytest.approx(5.445)
    assert result["k1"] == pytest.approx(80 * 5.445 / (197 * 5.445 + 1.25 + 2), rel=1e-3)
