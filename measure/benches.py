"""Figures of the Kazmon benches"""

from measure.waves import WaveError

RAIL = "v(vdd_pin)"
FLAG = "v(flag_out)"
CLOCK = "v(clk)"
MARK = "v(mark)"
LOW_RAIL = 1.45
DEEP_RAIL = 1.5
RELEASE_MARGIN = 1e-9
REGISTER_MARGIN = 1e-9
SPURIOUS_CURRENT = 1e-3


class NotMeasured(Exception):
    """A figure that this run cannot give."""


def digital_level(waves):
    """Half the digital domain's swing, from the clock's highest value."""
    return 0.5 * max(waves[CLOCK])


def mark_time(waves, level=1):
    """Instant at which the marker first reaches a level: 1 starts the bench's measurement window,
    and 2 and 3 start and end the hysteresis bench's up-ramp."""
    edges = waves.crossings(MARK, level - 0.5, rising=True)
    if not edges:
        raise WaveError(f"the marker never reaches {level}")
    return edges[0]


def operating_point(waves, log):
    """Levels of the bias at the first clock edge. ngspice falls back to a transient operating point
    when its own fails and says so only in a note in its log, so such a run gives no figure."""
    if log is None or "Transient op started" in log:
        raise WaveError("the DC operating point did not converge (ngspice started a transient one)")

    # Void a spurious operating point, which shows as a crowbar current at the first time point
    drawn = -waves.columns["i(vrail)"][0]
    if abs(drawn) > SPURIOUS_CURRENT:
        raise WaveError(f"the DC operating point draws {drawn * 1e3:.3g} mA from the rail, so it is not the circuit's")

    edges = waves.crossings(CLOCK, digital_level(waves), rising=True)
    if not edges:
        raise WaveError("the clock never rises")
    first = edges[0]
    return {
        "ready_v": waves.at("v(xdut.ready)", first),
        "vaz_v": waves.at("v(xdut.vaz)", first),
        "iref_ua": waves.at("i(v.xdut.viref)", first) * 1e6,
    }


def flag_edges(waves):
    """Assertions and clearances of the flag, as (time, asserted) pairs; brownout_n is active low."""
    level = digital_level(waves)
    asserts = [(t, True) for t in waves.crossings(FLAG, level, rising=False)]
    clears = [(t, False) for t in waves.crossings(FLAG, level, rising=True)]
    return sorted(asserts + clears)


def flag_asserted(waves, when):
    return waves.at(FLAG, when) < digital_level(waves)


def decisions(waves, start=0.0):
    """Each decision as (latch instant, rail there, high), high when dec, valid and ready are all
    high at the clock edge that registers it. A decision whose edge the run does not pass by
    REGISTER_MARGIN is left out, along with every later one, so a run stopped too early lacks it."""
    clock_level = digital_level(waves)
    clock_edges = waves.crossings(CLOCK, clock_level, rising=True)
    releases = waves.crossings("v(xdut.latch)", 0.5, rising=False, start=start, reference=RAIL)
    result = []
    for instant in waves.crossings("v(xdut.latch)", 0.5, rising=True, start=start, reference=RAIL):
        following = [t for t in clock_edges if t > instant]
        if not following or following[0] > waves.time[-1] - REGISTER_MARGIN:
            break
        edge = following[0]
        half = 0.5 * waves.at(RAIL, edge)
        high = all(waves.at(name, edge) > half for name in ("v(xdut.dec)", "v(xdut.valid)", "v(xdut.ready)"))

        # Void a decision that the latches lost after the comparator released
        # Check only the decisions taken with ready high. The others count as low whatever the latches
        # hold, and near 1.1 V at ss, where the phases lose their order, valid falls inside this window.
        release = next((t for t in releases if instant < t < edge), None)
        if release is not None and waves.at("v(xdut.ready)", edge) > half:
            for name in ("v(xdut.dec)", "v(xdut.valid)"):
                before = waves.at(name, release - RELEASE_MARGIN) > 0.5 * waves.at(RAIL, release)
                if before != (waves.at(name, edge) > half):
                    raise NotMeasured(f"{name} changed between the latch's release at {release * 1e9:.1f} ns "
                                      f"and the clock edge that registers it")
        result.append((instant, waves.at(RAIL, instant), high))
    return result


def falling_trip(waves):
    """Rail at the first low decision of the falling ramp that starts at the marker."""
    start = mark_time(waves)
    if flag_asserted(waves, start):
        raise NotMeasured("the flag is asserted where the ramp starts")
    ramp = decisions(waves, start)
    if not ramp:
        raise NotMeasured("no decision after the ramp starts")
    if not ramp[0][2]:
        raise NotMeasured("the first decision of the ramp is already low: the trip point lies above its start")
    for instant, rail, high in ramp:
        if not high:
            return instant, rail
    raise NotMeasured(f"no low decision registered on the ramp before the run ends at "
                      f"{waves.time[-1] * 1e6:.3f} us")


def edges(waves, name, rising, start):
    return waves.crossings(f"v(xdut.{name})", 0.5, rising=rising, start=start, reference=RAIL)


def shortest_gap(first, then, window=50e-9):
    """Shortest time from an edge of one list to the next edge of another within a window."""
    gaps = []
    for t in then:
        earlier = [s for s in first if t - window < s <= t]
        if earlier:
            gaps.append(t - earlier[-1])
    if not gaps:
        raise WaveError("no pair of phase edges to time")
    return min(gaps)


# Orderings of the plate phases: (figure, earlier edge, later edge), edges as (net, rising)
ORDERINGS = (
    ("t_float_ns", ("phi_r", False), ("phi_c", True)),
    ("t_held_ns", ("phi_h", True), ("phi_c", True)),
    ("t_no_ns", ("phi_c", True), ("phi_cb", True)),
    ("t_sample_ns", ("phi_b", False), ("phi_cb", False)),
    ("t_no_fall_ns", ("phi_cb", False), ("phi_c", False)),
    ("t_reset_ns", ("phi_c", False), ("phi_r", True)),
    ("plates_up_ns", ("prail", True), ("pbp", False)),
    ("plates_down_ns", ("pbp", True), ("prail", False)),
)


def phase_intervals(waves, start):
    """Shortest interval of each ordering from a time on."""
    figures = {}
    for figure, (first, first_rising), (then, then_rising) in ORDERINGS:
        gap = shortest_gap(edges(waves, first, first_rising, start), edges(waves, then, then_rising, start))
        figures[figure] = gap * 1e9
    return figures


def trip(waves):
    instant, rail = falling_trip(waves)
    threshold = waves.at("v(thr)", instant)
    start = mark_time(waves)
    return {
        "trip_v": rail,
        "error_mv": (rail - threshold) * 1e3,
        "min_fgr_v": waves.minimum("v(xdut.fgr)", start),
        "min_fgf_v": waves.minimum("v(xdut.fgf)", start),
        **phase_intervals(waves, start),
    }


def hysteresis(waves):
    """Rising trip at the first high decision after the flag asserts, so that a decision flickering at
    the falling trip point is not taken for it. The up-ramp runs from marker level 2 to level 3, or to
    the end of a run that stopped once that decision was registered."""
    instant, falling = falling_trip(waves)
    asserts = [t for t, asserted in flag_edges(waves) if asserted and t > instant]
    if not asserts:
        raise NotMeasured("the flag never asserts after the falling trip")
    up_start = mark_time(waves, 2)
    finished = waves.at(MARK, waves.time[-1]) > 2.5
    up_end = mark_time(waves, 3) if finished else waves.time[-1]
    later = decisions(waves, asserts[0])
    rising = next(((t, rail) for t, rail, high in later if high), None)
    if rising is None or rising[0] > up_end:
        if not finished:
            raise NotMeasured(f"no high decision registered before the run stops on the up-ramp at "
                              f"{waves.time[-1] * 1e6:.3f} us")
        raise NotMeasured("no high decision before the up-ramp ends: the rising trip lies above its end")
    if not any(up_start <= t < rising[0] for t, _, _ in later):
        raise NotMeasured("a decision is high where the up-ramp starts: the rising trip lies below its start")
    return {"falling_v": falling, "rising_v": rising[1], "hysteresis_mv": (rising[1] - falling) * 1e3}


def step(waves):
    start = mark_time(waves)
    asserted = flag_asserted(waves, start)
    figures = {"flag_at_step": 1.0 if asserted else 0.0}
    if asserted:
        raise NotMeasured("the flag is asserted at the step", figures)
    later = [t for t, on in flag_edges(waves) if on and t > start]
    if not later:
        raise NotMeasured("the flag never asserts after the step", figures)
    figures["assert_ns"] = (later[0] - start) * 1e9
    return figures


def deep_step(waves):
    """Step far below the threshold: assertion delay, then every later deassertion and high decision."""
    figures = step(waves)
    start = mark_time(waves)
    asserted_at = start + figures["assert_ns"] * 1e-9
    figures["deasserts"] = float(sum(1 for t, on in flag_edges(waves) if not on and t > asserted_at))

    # Count high decisions taken on the low rail
    # The first latch instant after the step may still evaluate the compare phase before it.
    figures["high_after_step"] = float(sum(1 for _, rail, high in decisions(waves, start) if high and rail < DEEP_RAIL))

    # Count the decisions that the comparator made with ready high
    instants = waves.crossings("v(xdut.latch)", 0.5, rising=True, start=start, reference=RAIL)
    figures["ready_decisions"] = float(sum(1 for t in instants if waves.at("v(xdut.ready)", t) > 0.5 * waves.at(RAIL, t)))
    return figures


def ripple(waves, window=4e-6):
    edges = flag_edges(waves)
    clears = [t for t, on in edges if not on]
    if not clears:
        raise NotMeasured("the flag never clears")
    start = clears[0]
    if waves.time[-1] < start + window:
        raise NotMeasured(f"the run ends {(start + window - waves.time[-1]) * 1e9:.0f} ns before the counting window")
    trips = [t for t, on in edges if on and start < t <= start + window]
    return {"first_clear_us": start * 1e6, "false_trips": float(len(trips))}


def collapse(waves):
    start = mark_time(waves)
    edges = [(t, on) for t, on in flag_edges(waves) if t > start]
    asserts = [t for t, on in edges if on]
    if not asserts:
        raise NotMeasured("the flag never asserts on the collapse")
    figures = {
        "assert_rail_v": waves.at(RAIL, asserts[0]),
        "deasserts": float(sum(1 for t, on in edges if not on and t > asserts[0])),
        "high_below_1v45": float(sum(1 for _, rail, high in decisions(waves, start) if high and rail < LOW_RAIL)),
    }
    ready = waves.crossings("v(xdut.ready)", 0.5, rising=False, start=start, reference=RAIL)
    if ready:
        figures["ready_fall_v"] = waves.at(RAIL, ready[0])
    return figures


def current(waves):
    start = mark_time(waves)
    ends = waves.crossings(MARK, 0.5, rising=False, start=start)
    if not ends:
        raise WaveError("the marker never falls")
    stop = ends[0]
    if any(start <= t <= stop for t, _ in flag_edges(waves)) or flag_asserted(waves, start):
        raise NotMeasured("the flag is not clear through the window")
    figures = {"idd_ua": -waves.mean("i(vrail)", start, stop) * 1e6}
    for block in ("bias", "ota", "switch", "latch", "seq", "delay"):
        figures[f"{block}_ua"] = waves.mean(f"i(v.xdut.v{block})", start, stop) * 1e6
    return figures


def function(waves):
    """Missed checkpoints: each window where v(expect) is +1 (asserted) or -1 (clear) must show that flag
    throughout, and the flag must change exactly as often as the windows' sense does."""
    expect, times = waves["v(expect)"], waves.time
    windows, current_window = [], None
    for t, value in zip(times, expect):
        sense = 1 if value > 0.5 else -1 if value < -0.5 else 0
        if current_window and sense == current_window[2]:
            current_window[1] = t
        else:
            if current_window:
                windows.append(tuple(current_window))
            current_window = [t, t, sense] if sense else None
    if current_window:
        windows.append(tuple(current_window))
    if not windows:
        raise WaveError("no checkpoint window in v(expect)")

    errors = 0
    level = digital_level(waves)
    for start, stop, sense in windows:
        flag = [v < level for t, v in zip(times, waves[FLAG]) if start <= t <= stop]
        if not all(on == (sense > 0) for on in flag):
            errors += 1
    changes = sum(1 for a, b in zip(windows, windows[1:]) if a[2] != b[2])
    edges = [t for t, _ in flag_edges(waves) if windows[0][0] <= t <= windows[-1][1]]
    errors += abs(len(edges) - changes)
    return {"errors": float(errors), "checkpoints": float(len(windows)), **before_ready(waves)}


def before_ready(waves, rail_up=1.0):
    """Power-up until ready first rises with the rail above rail_up: the flag must stay asserted, and the
    phases hold while the bias is dead, because the delay line's steps are starved by it."""
    ups = [waves.time[0]] if waves[RAIL][0] >= rail_up else waves.crossings(RAIL, rail_up, rising=True)
    if not ups:
        raise NotMeasured("the rail never rises above 1 V")
    ready = waves.crossings("v(xdut.ready)", 0.5, rising=True, start=ups[0], reference=RAIL)
    if waves.at("v(xdut.ready)", ups[0]) > 0.5 * waves.at(RAIL, ups[0]):
        ready = [ups[0]] + ready
    if not ready:
        raise NotMeasured("ready never rises")
    level = digital_level(waves)
    cleared = sum(1 for t, v in zip(waves.time, waves[FLAG]) if t <= ready[0] and v >= level)
    plates = waves.crossings("v(xdut.phi_c)", 0.5, rising=True, reference=RAIL)
    return {"ready_us": ready[0] * 1e6, "clear_before_ready": float(cleared),
            "plate_edges_before_ready": float(sum(1 for t in plates if t < ready[0]))}


# Benches that start from the DC operating point at their clearing level
FROM_OPERATING_POINT = {"trip", "hysteresis", "step", "deep_step", "ripple", "collapse", "current"}

BENCHES = {
    "trip": trip,
    "hysteresis": hysteresis,
    "step": step,
    "deep_step": deep_step,
    "ripple": ripple,
    "collapse": collapse,
    "current": current,
    "function": function,
}
