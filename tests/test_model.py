"""Tests of the model's measurements and of the model on known cases"""

import math
import shutil

import pytest

from model.blocks import RAIL_STEP, coefficients, cycles, decision_threshold, preamplifier
from model.decisions import DecisionError, falling_trip, false_trips, parse_decisions
from model.simulate import compile_model, run_model
from model.spice import SpiceError, check

KNOWN = {"k_rail": 0.34, "k_reference": 0.425, "k_code0": 0.00425, "k_code1": 0.0085, "k_code2": 0.017,
         "k_code3": 0.034, "k_hysteresis": 0.0085, "k_bias": 0.0004}
IDEAL = {"k_rail": 0.34, "k_reference": 0.425, "k_code0": 0.00425, "k_code1": 0.0085, "k_code2": 0.017,
         "k_code3": 0.034, "k_hysteresis": 0.0085, "k_bias": 0.0, "offset": 0.0, "gain": 1000.0,
         "tau": 10000.0, "v_ready": 1.25, "t_no": 4.0}


def front_end_figures(code, rail, vref, release, gain_window, out_offset, level=0.44):
    """Figures that a front-end run of known coefficients would give."""
    figures = {}
    for name, cycle_code, flag, plates, offset, step in cycles(code):
        k2 = KNOWN["k_reference"] + sum(KNOWN[f"k_code{bit}"] for bit in range(4) if cycle_code >> bit & 1)
        early = release
        if plates:
            early += (KNOWN["k_rail"] - KNOWN["k_bias"]) * (rail + offset) - k2 * vref - KNOWN["k_hysteresis"] * flag * vref
        late = early + (KNOWN["k_rail"] * RAIL_STEP if step else 0.0)
        output = gain_window * late + out_offset
        figures.update({
            f"{name}_r0": level, f"{name}_f0": level,
            f"{name}_r1": level + late / 2, f"{name}_f1": level - late / 2,
            f"{name}_rm": level + early / 2, f"{name}_fm": level - early / 2,
            f"{name}_a": level, f"{name}_b": level + output,
            f"{name}_oe": level + output, f"{name}_om": level + output / 1.8,
        })
    return figures


@pytest.mark.parametrize("code", [0, 8, 15])
def test_coefficients_known_answer(code):
    rail = 1.5 + 0.015 * code
    figures = front_end_figures(code, rail, 1.2, release=0.3e-3, gain_window=7.5, out_offset=5e-3)
    result = coefficients(rail, 1.2, code, cycles(code), figures)
    for name, value in KNOWN.items():
        assert result[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name
    assert result["gain_window"] == pytest.approx(7.5)
    assert result["out_offset"] == pytest.approx(5e-3)
    assert result["release"] == pytest.approx(0.3e-3)
    assert result["ratio"] == pytest.approx(1.8)


def test_coefficients_sign_of_the_rail():
    rail = 1.62
    figures = front_end_figures(8, rail, 1.2, release=0.0, gain_window=-7.5, out_offset=0.0)
    with pytest.raises(SpiceError):
        coefficients(rail, 1.2, 8, cycles(8), figures)


def test_coefficients_missing_figure():
    figures = front_end_figures(8, 1.62, 1.2, release=0.0, gain_window=7.5, out_offset=0.0)
    del figures["code3_r1"]
    with pytest.raises(KeyError):
        coefficients(1.62, 1.2, 8, cycles(8), figures)


def test_preamplifier_single_pole():
    tau, gain, window = 300.0, 30.0, 84.0
    gain_window = gain * (1 - math.exp(-window / tau))
    ratio = (1 - math.exp(-window / tau)) / (1 - math.exp(-window / (2 * tau)))
    found_gain, found_tau = preamplifier(ratio, gain_window, window)
    assert found_tau == pytest.approx(tau)
    assert found_gain == pytest.approx(gain)


def test_preamplifier_integrator():
    found_gain, found_tau = preamplifier(2.0, 7.5, 84.0)
    assert found_tau == pytest.approx(8400.0)
    assert found_gain * (1 - math.exp(-84.0 / found_tau)) == pytest.approx(7.5)


def test_decision_threshold_known_answer():
    held = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert decision_threshold(held, [False, False, True, True, True]) == pytest.approx(-0.5e-3)
    assert decision_threshold(held[::-1], [True, True, True, False, False]) == pytest.approx(-0.5e-3)


def test_decision_threshold_band():
    held = [-2e-3, -1e-3, 0.0, 1e-3, 2e-3]
    assert decision_threshold(held, [False, True, False, True, True]) == pytest.approx(-0.5e-3)
    with pytest.raises(SpiceError):
        decision_threshold(held, [False, True, True, True, False])
    with pytest.raises(SpiceError):
        decision_threshold(held, [False] * 5)
    with pytest.raises(SpiceError):
        decision_threshold([], [])


def test_decisions_known_answer():
    text = "model: ramp\ndecision 954.4 1.642 1 1\ndecision 1154.4 1.640 1 1\ndecision 1354.4 1.638 0 1\n"
    assert falling_trip(parse_decisions(text)) == pytest.approx(1.638)


def test_decisions_first_low():
    with pytest.raises(DecisionError):
        falling_trip(parse_decisions("decision 954.4 1.642 0 1\ndecision 1154.4 1.640 0 1\n"))


def test_decisions_garbled_or_missing():
    with pytest.raises(DecisionError):
        parse_decisions("decision 954.4 1.642 x 1\n")
    with pytest.raises(DecisionError):
        parse_decisions("decision 954.4 1.642\n")
    with pytest.raises(DecisionError):
        parse_decisions("model: the flag never cleared\n")
    with pytest.raises(DecisionError):
        falling_trip(parse_decisions("decision 954.4 1.642 1 1\n"))


def test_false_trips():
    assert false_trips("model: 10000 decisions\nfalse_trips = 3\n") == 3
    with pytest.raises(DecisionError):
        false_trips("model: the flag never cleared\n")
    with pytest.raises(DecisionError):
        false_trips("false_trips = 1\nfalse_trips = 2\n")


def test_spice_check():
    log = "Circuit: bench\nrise_k1             =  1.234e-08\nt_rise = 4.2e-09\n"
    assert check("delay", log, 0) == {"rise_k1": pytest.approx(1.234e-8), "t_rise": pytest.approx(4.2e-9)}
    with pytest.raises(SpiceError):
        check("delay", log, 1)
    with pytest.raises(SpiceError):
        check("delay", log + "t_fall = failed\n", 0)
    with pytest.raises(SpiceError):
        check("delay", "Note: Transient op started\n" + log, 0)



@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus is not installed, so the model cannot be run")
    return compile_model(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("code", [0, 8, 15])
def test_model_trip_ideal(binary, code):
    threshold = 1.5 + 0.015 * code
    trip = falling_trip(parse_decisions(run_model(binary, IDEAL, {"ramp": True, "code": code})))
    assert threshold - 0.0045 < trip < threshold


def test_model_offset_moves_the_trip(binary):
    values = dict(IDEAL, offset=-0.34 * 0.010)
    trip = falling_trip(parse_decisions(run_model(binary, values, {"ramp": True, "code": 8})))
    assert 1.630 - 0.0045 < trip < 1.630


def test_model_ripple_against_the_threshold(binary):
    settings = {"code": 7, "rail_v": 1.70, "amplitude_v": 0.03, "frequency_mhz": 20.0, "decisions": 200}
    assert false_trips(run_model(binary, IDEAL, settings)) == 0
    settings["rail_v"] = 1.59
    assert false_trips(run_model(binary, IDEAL, settings)) == 1
    settings["clear_v"] = 1.50
    assert false_trips(run_model(binary, IDEAL, settings)) == 1
