"""Stock flow reports"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_route_violations_known():
    print("counting flow_route_two.rpt against its log")
    assert run_flow.count_route_violations(read("flow_route_two.rpt"), read("flow_route_two.log")) == 2


def test_route_clean_report():
    print("counting an empty report against a final count of zero")
    log = "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert run_flow.count_route_violations("", log) == 0


def test_route_report_and_log_disagree():
    print("an empty report against a final count of two must fail")
    with pytest.raises(run_flow.ReportError):
        run_flow.count_route_violations("", read("flow_route_two.log"))


def test_route_log_without_count():
    print("a route log with no count must fail")
    with pytest.raises(run_flow.ReportError):
        run_flow.count_route_violations("", read("flow_route_uncounted.log"))


def test_worst_slack_known():
    print("reading flow_sta.log")
    figures = run_flow.read_figures(read("flow_sta.log"), "sta")
    assert run_flow.worst_slack(figures) == pytest.approx(0.2802)
    assert run_flow.count(figures, "antenna_nets") == 0
    assert run_flow.count(figures, "open_supply_pins") == 0


def test_worst_slack_in_both_orders():
    print("picking the worst of unequal slacks, each corner worst in turn")
    base = {"slow.setup_ns": 3.0, "slow.hold_ns": 2.0, "fast.setup_ns": 4.0, "fast.hold_ns": 1.0}
    assert run_flow.worst_slack(base) == 1.0
    swapped = dict(base, **{"slow.hold_ns": -0.5})
    assert run_flow.worst_slack(swapped) == -0.5
    setup = dict(base, **{"fast.setup_ns": -2.0})
    assert run_flow.worst_slack(setup) == -2.0


def test_unconstrained_corner_fails():
    print("a corner with no constrained path must fail")
    figures = {"slow.setup_ns": 1e30, "slow.hold_ns": 1.0, "fast.setup_ns": 2.0, "fast.hold_ns": 1.0}
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slack(figures)


def test_missing_hold_fails():
    print("reading flow_sta_no_hold.log, which lacks the fast hold slack")
    figures = run_flow.read_figures(read("flow_sta_no_hold.log"), "sta")
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slack(figures)


def test_garbled_figure_fails():
    print("reading flow_sta_garbled.log")
    with pytest.raises(run_flow.ReportError):
        run_flow.read_figures(read("flow_sta_garbled.log"), "sta")


def test_missing_antenna_count_fails():
    print("a timing log with no antenna count must fail")
    with pytest.raises(run_flow.ReportError):
        run_flow.count({"slow.setup_ns": 1.0}, "antenna_nets")


def test_kept_cells_compared():
    print("comparing the kept cells of two netlists")
    synthesised = run_flow.kept_cells(read("flow_kept_synth.v"))
    final = run_flow.kept_cells(read("flow_kept_final.v"))
    assert synthesised == {"u_clk_buf": "sky130_fd_sc_hd__buf_2",
                           "g_step[0].u_drive": "sky130_fd_sc_hd__nand3_1"}
    assert run_flow.compare_kept(synthesised, final) == [
        "g_step[0].u_drive: sky130_fd_sc_hd__nand3_1 -> sky130_fd_sc_hd__nand3_2"]
    removed = dict(final)
    del removed["u_clk_buf"]
    assert run_flow.compare_kept(synthesised, removed)[-1] == "u_clk_buf: sky130_fd_sc_hd__buf_2 -> absent"


def test_netlist_without_kept_cells_fails():
    print("a netlist with no kept cell must fail")
    with pytest.raises(run_flow.ReportError):
        run_flow.kept_cells("module kazmon_seq ();\nendmodule\n")


def test_nan_figure_fails():
    print("a slack of nan must fail")
    with pytest.raises(run_flow.ReportError):
        run_flow.read_figures("sta.fast.hold_ns = nan\n", "sta")
