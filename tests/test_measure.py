"""Measurement library on synthetic waveforms with known answers"""

import pytest

from measure.benches import (NotMeasured, collapse, current, decisions, deep_step, function, hysteresis, ripple,
                             step, trip)
from measure.waves import Waves, WaveError

PERIOD = 200e-9
STEP = 1e-9


def clock(t):
    return 1.8 if 50e-9 <= t % PERIOD < 150e-9 else 0.0


def latch_high(t):
    return 155e-9 <= t % PERIOD < 170e-9


def build(stop, rail, flag, decide=None, mark=None, expect=None, rail_current=-60e-6, gates=(0.2, 0.2)):
    """Waveforms of a run: decide(rail) gives the comparator's decision at each latch instant."""
    decide = decide or (lambda level: True)
    names = ["time", "v(vdd_pin)", "v(clk)", "v(mark)", "v(thr)", "v(expect)", "v(flag_out)", "v(xdut.latch)",
             "v(xdut.dec)", "v(xdut.valid)", "v(xdut.ready)", "v(xdut.fgr)", "v(xdut.fgf)", "i(vrail)",
             "i(v.xdut.vbias)", "i(v.xdut.vota)", "i(v.xdut.vswitch)", "i(v.xdut.vlatch)", "i(v.xdut.vseq)"]
    columns = {name: [] for name in names}
    held = True
    for n in range(int(stop / STEP) + 1):
        t = n * STEP
        level = rail(t)
        if latch_high(t) and not latch_high(t - STEP):
            held = decide(level)
        values = [t, level, clock(t), (mark or (lambda t: 0.0))(t), 1.62, (expect or (lambda t: 0.0))(t),
                  0.0 if flag(t) else 1.8, level if latch_high(t) else 0.0, level if held else 0.0, level, level,
                  gates[0], gates[1], rail_current, 10e-6, 30e-6, 12e-6, 3e-6, 5e-6]
        for name, value in zip(names, values):
            columns[name].append(value)
    return Waves(columns)


def ramp(start, top, slope):
    return lambda t: top if t < start else top - slope * (t - start)


def test_trip_known_answer_and_sign():
    waves = build(5e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: v > 1.625,
                  mark=lambda t: float(t > 0.5e-6))
    figures = trip(waves)
    assert 3.0 < figures["error_mv"] <= 5.01
    assert figures["trip_v"] == pytest.approx(1.62 + figures["error_mv"] / 1e3)


def test_trip_below_threshold_is_negative():
    waves = build(6e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: v > 1.611,
                  mark=lambda t: float(t > 0.5e-6))
    assert -11.01 < trip(waves)["error_mv"] <= -9.0


def test_trip_gate_minimum_in_both_orders():
    for gates in ((-0.05, 0.1), (0.1, -0.05)):
        waves = build(3e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: v > 1.625,
                      mark=lambda t: float(t > 0.5e-6), gates=gates)
        figures = trip(waves)
        assert (figures["min_fgr_v"], figures["min_fgf_v"]) == gates


def test_trip_void_when_flag_asserted_at_ramp():
    waves = build(5e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: True, decide=lambda v: v > 1.625,
                  mark=lambda t: float(t > 0.5e-6))
    with pytest.raises(NotMeasured, match="asserted"):
        trip(waves)


def test_trip_void_when_first_decision_low():
    waves = build(5e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: False,
                  mark=lambda t: float(t > 0.5e-6))
    with pytest.raises(NotMeasured, match="above its start"):
        trip(waves)


def test_hysteresis_known_answer():
    def rail(t):
        return 1.642 - 1e4 * t if t < 4e-6 else 1.602 + 1e4 * (t - 4e-6)
    state = {"flag": False}

    def decide(level):
        # The rising trip is 30 mV above the falling one while the flag is asserted
        return level > (1.655 if state["flag"] else 1.625)

    def flag(t):
        state["flag"] = 2.5e-6 < t < 9.5e-6
        return state["flag"]
    waves = build(10e-6, rail, flag=flag, decide=decide, mark=lambda t: float(t > 0.2e-6))
    assert 28.0 <= hysteresis(waves)["hysteresis_mv"] <= 34.0


def test_step_delay_known_answer():
    waves = build(3e-6, lambda t: 1.65 if t < 1e-6 else 1.45, flag=lambda t: t > 1.65e-6,
                  mark=lambda t: float(t >= 1e-6))
    figures = step(waves)
    assert figures["assert_ns"] == pytest.approx(650, abs=2)
    assert figures["flag_at_step"] == 0


def test_step_void_when_flag_asserted_at_step():
    waves = build(2e-6, lambda t: 1.65, flag=lambda t: True, mark=lambda t: float(t >= 1e-6))
    with pytest.raises(NotMeasured, match="asserted at the step"):
        step(waves)


def test_deep_step_counts_deasserts_and_high_decisions():
    # Asserts 650 ns after the step, clears at 2 us and asserts again at 2.3 us
    waves = build(3e-6, lambda t: 1.8 if t < 1e-6 else 1.45, flag=lambda t: 1.65e-6 < t < 2e-6 or t > 2.3e-6,
                  decide=lambda v: v > 1.6, mark=lambda t: float(t >= 1e-6))
    figures = deep_step(waves)
    assert figures["assert_ns"] == pytest.approx(650, abs=2)
    assert figures["deasserts"] == 1
    assert figures["high_after_step"] == 0
    assert figures["ready_decisions"] == 10


def test_deep_step_counts_high_decisions_after_step_only():
    waves = build(3e-6, lambda t: 1.8 if t < 1e-6 else 1.45, flag=lambda t: t > 1.65e-6,
                  decide=lambda v: True, mark=lambda t: float(t >= 1e-6))
    figures = deep_step(waves)
    after = [d for d in decisions(waves, 1e-6) if d[2]]
    assert figures["high_after_step"] == len(after) > 0
    assert figures["deasserts"] == 0


def test_ripple_counts_only_after_first_clear():
    # Asserted until 1 us, then trips at 2 and 3 us inside the window
    waves = build(6e-6, lambda t: 1.7, flag=lambda t: t < 1e-6 or 2e-6 < t < 2.2e-6 or 3e-6 < t < 3.2e-6)
    figures = ripple(waves)
    assert figures["false_trips"] == 2
    assert figures["first_clear_us"] == pytest.approx(1.0, abs=0.01)


def test_ripple_void_without_clear_or_short_run():
    with pytest.raises(NotMeasured, match="never clears"):
        ripple(build(2e-6, lambda t: 1.7, flag=lambda t: True))
    with pytest.raises(NotMeasured, match="ends"):
        ripple(build(3e-6, lambda t: 1.7, flag=lambda t: t < 1e-6))


def test_collapse_counts_deasserts_after_first_assertion():
    waves = build(6e-6, ramp(1e-6, 1.8, 1e5), flag=lambda t: 1e-6 < t < 1.5e-6 or 3e-6 < t,
                  decide=lambda v: v > 1.5, mark=lambda t: float(t > 0.5e-6))
    figures = collapse(waves)
    assert figures["deasserts"] == 1
    assert figures["assert_rail_v"] == pytest.approx(1.8, abs=0.01)


def test_collapse_counts_high_decisions_below_1v45():
    waves = build(6e-6, ramp(1e-6, 1.8, 1e5), flag=lambda t: t > 2e-6, decide=lambda v: True,
                  mark=lambda t: float(t > 0.5e-6))
    figures = collapse(waves)
    below = [d for d in decisions(waves, 0.5e-6) if d[1] < 1.45]
    assert figures["high_below_1v45"] == len(below) > 0


def test_current_sign_and_shares():
    waves = build(3e-6, lambda t: 1.8, flag=lambda t: False, mark=lambda t: float(1e-6 <= t < 2e-6))
    figures = current(waves)
    assert figures["idd_ua"] == pytest.approx(60.0)
    assert figures["ota_ua"] == pytest.approx(30.0)


def test_function_counts_missed_checkpoints():
    def expect(t):
        return 1.0 if t < 1e-6 else -1.0 if 2e-6 < t < 3e-6 else 0.0
    good = build(4e-6, lambda t: 1.8, flag=lambda t: t < 1.5e-6, expect=expect)
    assert function(good)["errors"] == 0
    stuck = build(4e-6, lambda t: 1.8, flag=lambda t: True, expect=expect)
    assert function(stuck)["errors"] == 2


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(WaveError, match="missing"):
        Waves.read(tmp_path / "waves.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vdd_pin)\n0 1.8\n1e-9 one\n")
    with pytest.raises(WaveError, match="garbled.txt:3"):
        Waves.read(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(vdd_pin)\n0 1.8\n1e-9\n")
    with pytest.raises(WaveError, match="columns"):
        Waves.read(short)
