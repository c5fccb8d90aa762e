"""Sequencer test runner"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import run_logic  # noqa: E402


def test_figure_known():
    print("reading logic_figure.log")
    assert run_logic.read_figure((CASES / "logic_figure.log").read_text(), "failures") == 1


def test_figure_missing():
    print("a log without the figure must fail")
    with pytest.raises(run_logic.TestError):
        run_logic.read_figure("logic: running kazmon_seq_tb\n", "failures")


def test_figure_twice():
    print("a figure printed twice must fail")
    with pytest.raises(run_logic.TestError):
        run_logic.read_figure("failures = 0\nfailures = 2\n", "failures")


def test_figure_garbled():
    print("a figure that is not a count must fail")
    with pytest.raises(run_logic.TestError):
        run_logic.read_figure("unknown_outputs = x\n", "unknown_outputs")


def test_missing_kit_models_fail(tmp_path, monkeypatch):
    print("a PDK_ROOT without the kit's Verilog models must fail")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(run_logic.TestError):
        run_logic.sources(run_logic.TESTS["reset"])
