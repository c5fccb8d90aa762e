"""Measurement library on synthetic waveforms with known answers"""

import pytest

from measure.__main__ import main
from measure.benches import (NotMeasured, collapse, current, decisions, deep_step, function, hysteresis,
                             operating_point, ripple, step, trip)
from measure.waves import Waves, WaveError

PERIOD = 200e-9
STEP = 1e-9


def clock(t):
    return 1.8 if 50e-9 <= t % PERIOD < 150e-9 else 0.0


def latch_high(t):
    return 155e-9 <= t % PERIOD < 170e-9


def phases(t, level, no_rise):
    """Plate phases with every ordering a different length, in ns after the rising clock edge at 50 ns."""
    p = (t % PERIOD) * 1e9
    cb_rise = no_rise(int(t // PERIOD))
    high = {
        "v(xdut.phi_r)": p >= 172 or p < 51,
        "v(xdut.phi_h)": 53 <= p < 80,
        "v(xdut.phi_c)": 56 <= p < 164,
        "v(xdut.phi_cb)": 56 + cb_rise <= p < 157,
        "v(xdut.phi_b)": 56 <= p < 151,
        "v(xdut.prail)": 57 <= p < 167,
        "v(xdut.pbp)": not 67 <= p < 158,
    }
    return {name: level if on else 0.0 for name, on in high.items()}


def build(stop, rail, flag, decide=None, mark=None, expect=None, rail_current=-60e-6, gates=(0.2, 0.2),
          no_rise=lambda cycle: 4):
    """Waveforms of a run: decide(rail) gives the comparator's decision at each latch instant."""
    decide = decide or (lambda level: True)
    names = ["time", "v(vdd_pin)", "v(clk)", "v(mark)", "v(thr)", "v(expect)", "v(flag_out)", "v(xdut.latch)",
             "v(xdut.dec)", "v(xdut.valid)", "v(xdut.ready)", "v(xdut.fgr)", "v(xdut.fgf)", "i(vrail)",
             "i(v.xdut.vbias)", "i(v.xdut.vota)", "i(v.xdut.vswitch)", "i(v.xdut.vlatch)", "i(v.xdut.vseq)",
             "i(v.xdut.vdelay)", "v(xdut.vaz)", "i(v.xdut.viref)"]
    columns = {name: [] for name in names}
    held = True
    for n in range(int(stop / STEP) + 1):
        t = n * STEP
        level = rail(t)
        if latch_high(t) and not latch_high(t - STEP):
            held = decide(level)
        values = [t, level, clock(t), (mark or (lambda t: 0.0))(t), 1.62, (expect or (lambda t: 0.0))(t),
                  0.0 if flag(t) else 1.8, level if latch_high(t) else 0.0, level if held else 0.0, level, level,
                  gates[0], gates[1], rail_current, 10e-6, 30e-6, 12e-6, 3e-6, 2.5e-6, 1.2e-6, 0.15, 1.03e-6]
        for name, value in zip(names, values):
            columns[name].append(value)
        for name, value in phases(t, level, no_rise).items():
            columns.setdefault(name, []).append(value)
    return Waves(columns)


def write(waves, path):
    names = list(waves.columns)
    rows = zip(*(waves.columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.9g}" for v in row) + "\n" for row in rows))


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



def test_trip_run_stopped_after_registering_edge():
    # The first low decision is taken at 2.755 us and registered at the clock edge at 2.85 us
    def run(stop):
        return build(stop, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: v > 1.625,
                     mark=lambda t: float(t > 0.5e-6))
    whole = trip(run(5e-6))
    stopped = trip(run(2.8535e-6))
    assert stopped["trip_v"] == whole["trip_v"]
    assert stopped["error_mv"] == whole["error_mv"]


def test_trip_void_when_run_stops_at_registering_edge():
    for stop in (2.8e-6, 2.8502e-6):
        waves = build(stop, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: v > 1.625,
                      mark=lambda t: float(t > 0.5e-6))
        with pytest.raises(NotMeasured, match="no low decision registered"):
            trip(waves)

def drop(waves, names, start, stop):
    for i, t in enumerate(waves.time):
        if start <= t < stop:
            for name in names:
                waves.columns[name][i] = 0.0


def test_trip_void_when_decision_lost_after_release():
    waves = build(5e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: v > 1.625,
                  mark=lambda t: float(t > 0.5e-6))

    # Drop valid after the latch releases at 1.17 us, before the clock edge at 1.25 us
    drop(waves, ["v(xdut.valid)"], 1.180e-6, 1.255e-6)
    with pytest.raises(NotMeasured, match="release"):
        trip(waves)


def test_trip_keeps_lost_decision_with_ready_low():
    waves = build(5e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: v > 1.625,
                  mark=lambda t: float(t > 0.5e-6))

    # Drop valid and ready together in the same window, so the decision counts as low
    drop(waves, ["v(xdut.valid)", "v(xdut.ready)"], 1.180e-6, 1.255e-6)
    assert trip(waves)["trip_v"] > 1.63


def hysteresis_run(high_when_asserted, flicker=False, stop=10e-6):
    """Down-ramp from 1.642 V to 1.602 V at 4 us, then the up-ramp to 1.660 V at 9.8 us (marker 2 to 3).
    The falling trip is at 1.625 V; with flicker the decision after the first low one is high once."""
    def rail(t):
        return 1.642 - 1e4 * t if t < 4e-6 else 1.602 + 1e4 * (t - 4e-6)
    state = {"flag": False, "lows": 0}

    def decide(level):
        if state["flag"]:
            return level > high_when_asserted
        if level > 1.625:
            return True
        state["lows"] += 1
        return flicker and state["lows"] == 2

    def flag(t):
        state["flag"] = 2.5e-6 < t < 9.9e-6
        return state["flag"]

    def mark(t):
        return 0.0 if t < 0.2e-6 else 1.0 if t < 4e-6 else 2.0 if t < 9.8e-6 else 3.0
    return build(stop, rail, flag=flag, decide=decide, mark=mark)


def test_hysteresis_known_answer():
    figures = hysteresis(hysteresis_run(1.655))
    assert 28.0 <= figures["hysteresis_mv"] <= 34.0
    assert figures["rising_v"] > figures["falling_v"]


def test_hysteresis_ignores_flicker_at_falling_trip():
    waves = hysteresis_run(1.655, flicker=True)
    assert any(high for _, rail, high in decisions(waves) if rail < 1.625)
    assert 28.0 <= hysteresis(waves)["hysteresis_mv"] <= 34.0


def test_hysteresis_run_stopped_on_the_up_ramp():
    figures = hysteresis(hysteresis_run(1.640, stop=8.5e-6))
    assert 12.0 <= figures["hysteresis_mv"] <= 18.0



def test_hysteresis_run_stopped_after_registering_edge():
    # The first high decision on the up-ramp is taken at 9.355 us and registered at 9.45 us
    whole = hysteresis(hysteresis_run(1.655))
    stopped = hysteresis(hysteresis_run(1.655, stop=9.4535e-6))
    assert stopped == whole


def test_hysteresis_void_when_run_stops_at_registering_edge():
    with pytest.raises(NotMeasured, match="before the run stops"):
        hysteresis(hysteresis_run(1.655, stop=9.4502e-6))

def test_hysteresis_void_outside_up_ramp():
    with pytest.raises(NotMeasured, match="below its start"):
        hysteresis(hysteresis_run(1.59))
    with pytest.raises(NotMeasured, match="above its end"):
        hysteresis(hysteresis_run(1.70))


def test_hysteresis_void_without_up_ramp_marker():
    waves = build(6e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: t > 3e-6, decide=lambda v: v > 1.625,
                  mark=lambda t: float(t > 0.5e-6))
    with pytest.raises(WaveError, match="marker never reaches 2"):
        hysteresis(waves)


def test_phase_intervals_known_answer():
    waves = build(3e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: v > 1.625,
                  mark=lambda t: float(t > 0.5e-6))
    figures = trip(waves)
    expected = {"t_float_ns": 5, "t_held_ns": 3, "t_no_ns": 4, "t_sample_ns": 6, "t_no_fall_ns": 7,
                "t_reset_ns": 8, "plates_up_ns": 10, "plates_down_ns": 9}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_phase_intervals_take_shortest_in_both_orders():
    for no_rise in (lambda cycle: 4 if cycle % 2 else 2, lambda cycle: 2 if cycle % 2 else 4):
        waves = build(3e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: v > 1.625,
                      mark=lambda t: float(t > 0.5e-6), no_rise=no_rise)
        assert trip(waves)["t_no_ns"] == pytest.approx(2, abs=0.01)


def test_operating_point_levels_and_void():
    waves = build(1e-6, lambda t: 1.8 if t < 0.4e-6 else 1.7, flag=lambda t: True)
    figures = operating_point(waves, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert figures == {"ready_v": pytest.approx(1.8), "vaz_v": pytest.approx(0.15), "iref_ua": pytest.approx(1.03)}
    for log in (None, "Warning: source stepping failed\nNote: Transient op started\n"):
        with pytest.raises(WaveError, match="operating point"):
            operating_point(waves, log)


def test_operating_point_void_on_crowbar_current():
    waves = build(2e-6, lambda t: 1.8, flag=lambda t: False)
    waves.columns["i(vrail)"][0] = -0.122
    with pytest.raises(WaveError, match="0.122|122 mA"):
        operating_point(waves, "Note: Dynamic gmin stepping completed\n")
    waves.columns["i(vrail)"][0] = -70e-6
    assert operating_point(waves, "Note: Dynamic gmin stepping completed\n")["ready_v"] > 0


def test_main_prints_no_figure_without_operating_point(tmp_path, capsys):
    waves = build(5e-6, ramp(1e-6, 1.642, 1e4), flag=lambda t: False, decide=lambda v: v > 1.625,
                  mark=lambda t: float(t > 0.5e-6))
    write(waves, tmp_path / "waves.txt")
    (tmp_path / "run.log").write_text("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert main(["trip", str(tmp_path / "waves.txt")]) != 0
    assert " = " not in capsys.readouterr().out
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    assert main(["trip", str(tmp_path / "waves.txt")]) == 0
    printed = capsys.readouterr().out
    assert "ready_v = 1.642" in printed and "error_mv = " in printed
    (tmp_path / "run.log").unlink()
    assert main(["trip", str(tmp_path / "waves.txt")]) != 0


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


def test_deep_step_ignores_decision_of_compare_before_step():
    # The step lands at 950 ns, just before the latch instant at 954.5 ns, and the rail falls 20 ns later
    waves = build(3e-6, lambda t: 1.8 if t < 0.97e-6 else 1.45, flag=lambda t: t > 1.65e-6,
                  decide=lambda v: v > 1.6, mark=lambda t: float(t >= 0.95e-6))
    assert any(high for _, _, high in decisions(waves, 0.95e-6))
    assert deep_step(waves)["high_after_step"] == 0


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
    assert figures["seq_ua"] == pytest.approx(2.5)
    assert figures["delay_ua"] == pytest.approx(1.2)


def test_function_counts_missed_checkpoints():
    def expect(t):
        return 1.0 if t < 1e-6 else -1.0 if 2e-6 < t < 3e-6 else 0.0
    good = build(4e-6, lambda t: 1.8, flag=lambda t: t < 1.5e-6, expect=expect)
    assert function(good)["errors"] == 0
    stuck = build(4e-6, lambda t: 1.8, flag=lambda t: True, expect=expect)
    assert function(stuck)["errors"] == 2


def test_function_flag_held_before_ready():
    def expect(t):
        return 1.0 if 1.0e-6 < t < 1.15e-6 else 0.0

    def rail(t):
        return min(1.8, 1.8e6 * t)
    held = build(2e-6, rail, flag=lambda t: t < 1.5e-6, expect=expect)
    drop(held, ["v(xdut.ready)"], 0.0, 1.1e-6)
    figures = function(held)
    assert figures["ready_us"] == pytest.approx(1.1, abs=0.01)
    assert figures["clear_before_ready"] == 0
    early = build(2e-6, rail, flag=lambda t: 1.0e-6 <= t < 1.5e-6, expect=expect)
    drop(early, ["v(xdut.ready)"], 0.0, 1.1e-6)
    assert function(early)["clear_before_ready"] > 0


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
