"""Block runs that give the model its parameters at one corner"""

import math

from model.spice import SpiceError, levels, pwl

PERIOD = 200e-9
HALF = 100e-9
UNIT = 1e-9
RAIL_STEP = 0.02
BALANCE_WINDOW = 0.005
BITS = 4

# Phases that the sequencer drives into the front end, with their top-level wire loads
PHASES = {
    "phi_r": 8, "phi_c": 8, "phi_cb": 8, "phi_a": 5, "phi_b": 5, "phi_h": 5, "phi_g": 5,
    "en_c0": 3, "en_c1": 3, "en_c2": 3, "en_c3": 3, "en_hys": 3,
}


def threshold(code):
    return 1.500 + 0.015 * code


def delay_step(corner, rail):
    """Rising and falling step of the delay line, from the sequencer and kazmon_delay on the bias. Each
    is a quarter of the time from the clock pin to k4, so the clock buffer is shared among the steps."""
    body = f"""
* Clock the sequencer with its delay line on a steady rail
vsupply vdd 0 {rail}
vclk clk_src 0 pulse(0 {rail} 50n 1n 1n 99n 200n)
rclk clk_src clk 50
xbias vdd 0 pbias nbias vaz ready 0 kazmon_bias
xseq vdd 0 clk vdd 0 0 0 0 vdd vdd vdd phi_r phi_c phi_cb phi_a phi_b phi_h latch clr
+ en_c0 en_c1 en_c2 en_c3 en_hys brownout_n start k1 k2 k3 k4 k5 phi_g kazmon_seq
xdelay vdd 0 pbias nbias start k1 k2 k3 k4 k5 kazmon_delay

* Time four steps from the clock pin on both edges of the first cycle
.tran 1n 200n
.meas tran rise_clk when v(clk)={rail / 2} rise=1
.meas tran rise_k4 when v(k4)={rail / 2} rise=1
.meas tran fall_clk when v(clk)={rail / 2} fall=1
.meas tran fall_k4 when v(k4)={rail / 2} fall=1
.meas tran t_rise param='(rise_k4 - rise_clk)/4'
.meas tran t_fall param='(fall_k4 - fall_clk)/4'
"""
    figures = corner.run("delay", body)
    for name in ("t_rise", "t_fall"):
        if not 0.5e-9 < figures.get(name, 0) < 20e-9:
            raise SpiceError(f"delay: {name} = {figures.get(name)} s is not a delay step")
    return {"t_no": figures["t_rise"] * 1e9, "t_no_fall": figures["t_fall"] * 1e9}


def cycles(code):
    """Compare cycles of the front-end run, each as (name, code, flag, plates, rail offset, step)."""
    table = [
        ("release", code, 0, False, 0, False),
        ("above", code, 0, True, RAIL_STEP, False),
        ("below", code, 0, True, -RAIL_STEP, False),
        ("step", code, 0, True, 0, True),
    ]
    for bit in range(BITS):
        table.append((f"code{bit}", code ^ (1 << bit), 0, True, 0, False))
    table.append(("hysteresis", code, 1, True, 0, False))
    return table


def front_end(corner, code, step_ns, rail):
    """Gate moves, preamplifier output and samples over one compare cycle for each plate group,
    with the rail near the balance."""
    t = step_ns * UNIT
    start = HALF
    table = cycles(code)
    edges = {name: [] for name in PHASES}
    rail_points = [(0.0, rail)]
    measures = []

    for index, (name, cycle_code, flag, plates, offset, step) in enumerate(table):
        begin = start + index * PERIOD

        # Decode one cycle of the sequencer
        edges["phi_r"] += [(begin, 0), (begin + HALF + 4 * t, 1)]
        edges["phi_h"] += [(begin + t, 1), (begin + 5 * t, 0)]
        edges["phi_a"] += [(begin + 2 * t, 0), (begin + HALF + 5 * t, 1)]
        edges["phi_b"] += [(begin + 2 * t, 1), (begin + HALF, 0)]
        edges["phi_g"] += [(begin + HALF + 4 * t, 1), (begin + HALF + 5 * t, 0)]
        if plates:
            edges["phi_c"] += [(begin + 2 * t, 1), (begin + HALF + 3 * t, 0)]
            edges["phi_cb"] += [(begin + 3 * t, 1), (begin + HALF + 2 * t, 0)]
            for bit in range(BITS):
                if cycle_code >> bit & 1:
                    edges[f"en_c{bit}"] += [(begin + 2 * t, 1), (begin + HALF + 3 * t, 0)]
            if flag:
                edges["en_hys"] += [(begin + 2 * t, 1), (begin + HALF + 3 * t, 0)]

        # Move the rail in the reset phase before the cycle, or in its compare phase
        settle = begin - HALF + 4 * t + 4e-9
        rail_points.append((settle, rail + offset))
        if step:
            rail_points.append((begin + HALF / 2, rail + RAIL_STEP))

        # Read the gates, the output and the samples
        window = begin + 5 * t
        measures += [
            f".meas tran {name}_r0 find v(fgr) at={begin - 1e-9:.6g}",
            f".meas tran {name}_f0 find v(fgf) at={begin - 1e-9:.6g}",
            f".meas tran {name}_r1 find v(fgr) at={begin + HALF - 1e-9:.6g}",
            f".meas tran {name}_f1 find v(fgf) at={begin + HALF - 1e-9:.6g}",
            f".meas tran {name}_rm find v(fgr) at={begin + HALF / 2 - 2e-9:.6g}",
            f".meas tran {name}_fm find v(fgf) at={begin + HALF / 2 - 2e-9:.6g}",
            f".meas tran {name}_om find v(out) at={window + (begin + HALF - window) / 2:.6g}",
            f".meas tran {name}_oe find v(out) at={begin + HALF - 0.2e-9:.6g}",
            f".meas tran {name}_a find v(a) at={begin + HALF + t - 0.3e-9:.6g}",
            f".meas tran {name}_b find v(b) at={begin + HALF + t - 0.3e-9:.6g}",
        ]
    stop = start + len(table) * PERIOD
    first = start + PERIOD

    sources = []
    for name, load in PHASES.items():
        level = 1 if name in ("phi_r", "phi_a") else 0
        sources.append(f"v{name} {name}_src 0 pwl({pwl(edges[name], rail, level)})")
        sources.append(f"r{name} {name}_src {name}_in 50")
        sources.append(f"xdrive_{name} {name}_in 0 0 rail rail {name} sky130_fd_sc_hd__buf_2")
        sources.append(f"cw_{name} {name} 0 {load}f")

    body = "\n".join([
        "",
        "* Rail through 1 Ohm and the reference through 1 kOhm",
        f"vrail rail_src 0 pwl({levels(rail_points)})",
        "rrail rail_src rail 1",
        f"vreference vref_src 0 {corner.vref}",
        "rreference vref_src vref 1k",
        "",
        "* Phases from kit buffers on the rail, with real edges",
        *sources,
        "",
        "* Front end with the extracted core, the latch idle as the samples' load",
        "vlatch latch 0 0",
        "vclr clr 0 0",
        "xbias rail 0 pbias nbias vaz ready 0 kazmon_bias",
        "xcore rail 0 fgr fgf tail d1 d2 prail pref pc0 pc1 pc2 pc3 phys pbp kazmon_core",
        "xota rail 0 pbias tail d1 d2 out phi_h phi_g kazmon_ota",
        "xswitch rail 0 vref vaz out fgr fgf a b prail pref pc0 pc1 pc2 pc3 phys pbp",
        "+ phi_r phi_c phi_cb phi_a phi_b en_c0 en_c1 en_c2 en_c3 en_hys kazmon_switches",
        "xlatch rail 0 a b latch clr dec valid kazmon_latch",
        "cw_out out 0 8f",
        "cw_a a 0 2f",
        "cw_b b 0 2f",
        "cw_vaz vaz 0 4f",
        "cw_pbias pbias 0 10f",
        "",
        "* Show that the bias started",
        f".tran 2n {stop:.6g}",
        f".meas tran ready_v find v(ready) at={first - 1e-9:.6g}",
        f".meas tran vaz_v find v(vaz) at={first - 1e-9:.6g}",
        "",
        "* Read every cycle",
        *measures,
    ])
    figures = corner.run("front_end", body)

    # Void a run whose bias did not start
    if figures["ready_v"] < 0.5 * rail:
        raise SpiceError(f"front_end: ready is {figures['ready_v']:.3f} V on a {rail:.3f} V rail, so the bias did not start")
    if not 0.05 < figures["vaz_v"] < 0.9:
        raise SpiceError(f"front_end: vaz is {figures['vaz_v']:.3f} V, so the bias did not start")
    return table, figures


def balance_rail(fitted, vref, code):
    """Rail at which the plate coefficients and the release offset balance the gates."""
    k2 = fitted["k_reference"] + sum(fitted[f"k_code{bit}"] for bit in range(BITS) if code >> bit & 1)
    return (k2 * vref - fitted["release"]) / (fitted["k_rail"] - fitted["k_bias"])


def coefficients(rail, vref, code, table, figures):
    """Plate coefficients, the preamplifier's gain over the window and the ratio of its output's rise at
    the end of the window to its rise halfway, and the offsets of the output and of the gates' release."""
    def moved(name, early=False):
        if early:
            return (figures[f"{name}_rm"] - figures[f"{name}_fm"]) - (figures[f"{name}_r0"] - figures[f"{name}_f0"])
        return (figures[f"{name}_r1"] - figures[f"{name}_f1"]) - (figures[f"{name}_r0"] - figures[f"{name}_f0"])

    def sampled(name):
        return figures[f"{name}_b"] - figures[f"{name}_a"]

    result = {}
    balance = 0.5 * (moved("above") + moved("below"))
    release = moved("release")

    # Take the rail's own coefficient from the step in compare, and the bias plates' from the slope
    result["k_rail"] = (moved("step") - moved("step", early=True)) / RAIL_STEP
    slope = (moved("above") - moved("below")) / (2 * RAIL_STEP)
    result["k_bias"] = result["k_rail"] - slope

    # Take each code unit group and the hysteresis units against the balance cycle
    total = 0.0
    for bit in range(BITS):
        added = 0 if code >> bit & 1 else 1
        sign = 1 if added else -1
        value = -(moved(f"code{bit}") - balance) / (sign * vref)
        result[f"k_code{bit}"] = value
        if not added:
            total += value
    result["k_hysteresis"] = -(moved("hysteresis") - balance) / vref

    # Take the reference base from what the balance cycle leaves
    result["k_reference"] = (slope * rail - (balance - release)) / vref - total

    # Fit the preamplifier between the cycles above and below the balance
    gate = moved("above") - moved("below")
    if abs(gate) < 1e-4:
        raise SpiceError("front_end: the rail step moved the gates by less than 0.1 mV")
    gain_window = (sampled("above") - sampled("below")) / gate
    if gain_window < 1:
        raise SpiceError(f"front_end: the preamplifier's gain over the compare window is {gain_window:.3g}")
    rise_end = figures["above_oe"] - figures["below_oe"]
    rise_middle = figures["above_om"] - figures["below_om"]
    result["gain_window"] = gain_window
    result["out_offset"] = 0.5 * (sampled("above") + sampled("below")) - gain_window * balance
    result["release"] = release
    result["balance"] = balance
    result["ratio"] = rise_end / rise_middle if rise_middle else float("inf")
    return result


def preamplifier(ratio, gain_window, window_ns):
    """Single-pole gain and time constant that give the window's gain and its end-to-middle ratio.
    A ratio of 2 or more is a pure integrator over the window, kept as a pole 100 windows long."""
    if 1 < ratio < 2:
        tau = -window_ns / (2 * math.log(ratio - 1))
    else:
        tau = 100 * window_ns
    tau = min(tau, 100 * window_ns)
    gain = gain_window / (1 - math.exp(-window_ns / tau))
    return gain, tau


def latch_threshold(corner, level, step_ns, rail, vref):
    """Difference of B less A at which the StrongARM's decision turns high, through the sample switches."""
    t = step_ns * UNIT
    # Sweep far below zero, since the switch block's lift of B reaches 10 mV at the latch input
    differences = [-27e-3 + x * 1e-3 for x in range(31)]

    # Let the latch fall before the next sample; a starved step at ss lasts 12 ns
    period = max(80e-9, 45e-9 + 5 * t)
    edges = {"phi_a": [], "phi_b": [], "latch": [], "clr": []}
    out_points = [(0.0, level)]
    measures = []
    for index, difference in enumerate(differences):
        begin = 100e-9 + index * period
        edges["phi_a"] += [(begin + 3e-9, 0), (begin + 66e-9, 1)]
        edges["phi_b"] += [(begin + 3e-9, 1), (begin + 35e-9, 0)]
        edges["clr"] += [(begin + 35e-9, 1), (begin + 35e-9 + t, 0)]
        edges["latch"] += [(begin + 35e-9 + t, 1), (begin + 35e-9 + 5 * t, 0)]
        out_points += [(begin + 8e-9, level + difference), (begin + 70e-9, level)]
        measures += [
            f".meas tran held{index} find par('v(b) - v(a)') at={begin + 35e-9 + t - 0.3e-9:.6g}",
            f".meas tran dec{index} find v(dec) at={begin + 65e-9:.6g}",
            f".meas tran valid{index} find v(valid) at={begin + 65e-9:.6g}",
        ]
    stop = 100e-9 + len(differences) * period

    sources = []
    for name in ("phi_a", "phi_b", "latch", "clr"):
        level_start = 1 if name == "phi_a" else 0
        sources.append(f"v{name} {name}_src 0 pwl({pwl(edges[name], rail, level_start)})")
        sources.append(f"r{name} {name}_src {name}_in 50")
        sources.append(f"xdrive_{name} {name}_in 0 0 rail rail {name} sky130_fd_sc_hd__buf_2")
        sources.append(f"cw_{name} {name} 0 5f")

    body = "\n".join([
        "",
        "* Rail and the preamplifier's output level from sources",
        f"vrail rail 0 {rail}",
        f"vout out_src 0 pwl({levels(out_points)})",
        "rout out_src out 1k",
        "",
        "* Sample and latch phases from kit buffers",
        *sources,
        "",
        "* Hold the gates and plates still",
        f"vphi_r phi_r 0 {rail}",
        "vphi_c phi_c 0 0",
        "vphi_cb phi_cb 0 0",
        "ven_c0 en_c0 0 0",
        "ven_c1 en_c1 0 0",
        "ven_c2 en_c2 0 0",
        "ven_c3 en_c3 0 0",
        "ven_hys en_hys 0 0",
        f"vvaz vaz 0 {level}",
        f"vvref vref 0 {vref}",
        "",
        "* Samples, their switches and the latch",
        "xswitch rail 0 vref vaz out fgr fgf a b prail pref pc0 pc1 pc2 pc3 phys pbp",
        "+ phi_r phi_c phi_cb phi_a phi_b en_c0 en_c1 en_c2 en_c3 en_hys kazmon_switches",
        "xlatch rail 0 a b latch clr dec valid kazmon_latch",
        "cw_a a 0 2f",
        "cw_b b 0 2f",
        "",
        f".tran 1n {stop:.6g}",
        *measures,
    ])
    figures = corner.run("latch", body)

    held = [figures[f"held{index}"] for index in range(len(differences))]
    for index in range(len(differences)):
        if figures[f"valid{index}"] < 0.5 * rail:
            raise SpiceError(f"latch: the StrongARM did not resolve at {held[index] * 1e3:+.2f} mV")
    return decision_threshold(held, [figures[f"dec{index}"] > 0.5 * rail for index in range(len(differences))])


def decision_threshold(held, high, band=2e-3):
    """Middle of the band between the highest input that decided low and the lowest that decided high.
    Inputs within a step or two of the threshold can decide either way in a transient."""
    if len(held) != len(high) or not held:
        raise SpiceError("latch: no decisions to read")
    pattern = "".join("1" if h else "0" for _, h in sorted(zip(held, high)))
    if pattern[0] == "1" or pattern[-1] == "0":
        raise SpiceError(f"latch: decisions {pattern} do not span the threshold")
    highest_low = max(h for h, on in zip(held, high) if not on)
    lowest_high = min(h for h, on in zip(held, high) if on)
    if highest_low - lowest_high > band:
        raise SpiceError(f"latch: decisions {pattern} change over more than {band * 1e3:g} mV")
    return 0.5 * (highest_low + lowest_high)


def ready_level(corner):
    """Rail at which the bias replica drops ready on a slow fall."""
    body = """
* Let the bias start at 1.8 V, then lower the rail by 0.1 V/us
vrail rail 0 pwl(0 1.8 2u 1.8 11u 0.9)
xbias rail 0 pbias nbias vaz ready 0 kazmon_bias
bhalf half 0 v=v(rail)/2
.tran 5n 11u
.meas tran start_v find v(ready) at=1.9u
.meas tran v_ready find v(rail) when v(ready)=v(half) fall=1
"""
    figures = corner.run("ready", body)
    if figures["start_v"] < 0.9:
        raise SpiceError(f"ready: ready is {figures['start_v']:.3f} V at 1.8 V, so the bias did not start")
    return figures["v_ready"]


def parameters(corner, code, rail=None):
    """Every model parameter from the block runs at this corner, with the details that led to them.
    The delay line runs on the rail that the model will see, and the front end near the gates' balance."""
    print(f"model: block runs at {corner.name}, code {code}", flush=True)
    steps = delay_step(corner, rail if rail else threshold(code))
    centre = threshold(code)
    table, figures = front_end(corner, code, steps["t_no"], centre)
    print(f"model: ready {figures['ready_v']:.3f} V, vaz {figures['vaz_v']:.3f} V at the first compare", flush=True)
    fitted = coefficients(centre, corner.vref, code, table, figures)

    # Run the front end again at its own balance when that lies far from the threshold
    # The preamplifier's output and samples are fitted between two rails 20 mV either side of the
    # centre, and far from the balance the output leaves its linear range.
    balance = balance_rail(fitted, corner.vref, code)
    if abs(balance - centre) > BALANCE_WINDOW:
        print(f"model: the gates balance at {balance:.4f} V, {1e3 * (balance - centre):+.1f} mV from the threshold, "
              f"so the front end runs again there", flush=True)
        centre = balance
        table, figures = front_end(corner, code, steps["t_no"], centre)
        fitted = coefficients(centre, corner.vref, code, table, figures)

    level = 0.5 * (figures["above_a"] + figures["below_a"])
    latch = latch_threshold(corner, level, steps["t_no"], centre, corner.vref)
    window = 100 - 5 * steps["t_no"]
    gain, tau = preamplifier(fitted["ratio"], fitted["gain_window"], window)
    offset = fitted["release"] - (latch - fitted["out_offset"]) / fitted["gain_window"]
    v_ready = ready_level(corner)

    values = {name: fitted[name] for name in
              ("k_rail", "k_reference", "k_code0", "k_code1", "k_code2", "k_code3", "k_hysteresis", "k_bias")}
    values.update({"offset": offset, "gain": gain, "tau": tau, "v_ready": v_ready, "t_no": steps["t_no"]})
    details = {"balance_v": balance_rail(fitted, corner.vref, code), "centre_v": centre, "t_no_fall": steps["t_no_fall"], "gain_window": fitted["gain_window"], "latch_v": latch,
               "out_offset_v": fitted["out_offset"], "release_v": fitted["release"], "a_level_v": level}
    return values, details
