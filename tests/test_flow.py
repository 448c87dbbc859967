"""Tests of the flow bench's readers."""

import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def section(corner, check, groups):
    lines = [f"slack of {corner} {check}", "Group                                  Slack",
             "--------------------------------------------"]
    lines += [f"{name:<38}{value:>7.2f}" for name, value in groups]
    return "\n".join(lines) + "\n"


def report(slow_setup, fast_setup, slow_hold, fast_hold):
    return ("[INFO ORD-0030] Using 2 thread(s).\n"
            + section("slow", "setup", slow_setup) + section("slow", "hold", slow_hold)
            + section("fast", "setup", fast_setup) + section("fast", "hold", fast_hold)
            + "slack end\n")


def test_worst_group_at_each_corner():
    text = report([("path delay", 100.55), ("fb", 809.21), ("ref", 855.46)],
                  [("path delay", 593.5), ("fb", 916.94)],
                  [("fb", 50.8), ("ref", 51.26)],
                  [("ref", 23.3), ("fb", 23.58)])
    worst = flow.slack_report(text)
    assert worst == {("slow", "setup"): 100.55, ("fast", "setup"): 593.5,
                     ("slow", "hold"): 50.8, ("fast", "hold"): 23.3}


@pytest.mark.parametrize("order", [1, -1])
def test_negative_slack_is_the_worst_in_either_order(order):
    groups = [("fb", -212.4), ("ref", 40.0)][::order]
    worst = flow.slack_report(report(groups, [("fb", 5.0)], [("fb", 1.0)], [("fb", 2.0)]))
    assert worst[("slow", "setup")] == -212.4


@pytest.mark.parametrize("swap", [False, True])
def test_figures_take_the_worst_corner_in_ns(swap):
    worst = {("slow", "setup"): 100.55, ("fast", "setup"): 593.5,
             ("slow", "hold"): 50.3, ("fast", "hold"): 22.3}
    if swap:
        worst = {(("fast" if corner == "slow" else "slow"), check): value
                 for (corner, check), value in worst.items()}
    found = flow.figures(worst, 0.0, {"setup": 100.547, "hold": 22.31})
    assert found["setup_slack_ns"] == pytest.approx(0.10055)
    assert found["hold_slack_ns"] == pytest.approx(0.0223)
    assert found["route_violations"] == 0
    slow = "fast" if swap else "slow"
    assert found[f"setup_slack_{slow}_ns"] == pytest.approx(0.10055)
    assert found[f"hold_slack_{slow}_ns"] == pytest.approx(0.0503)


def test_figures_fail_when_the_flow_disagrees():
    worst = {("slow", "setup"): -105.1, ("fast", "setup"): 300.0,
             ("slow", "hold"): 50.0, ("fast", "hold"): 23.0}
    assert flow.figures(worst, 0.0, {"setup": -105.097, "hold": 23.27})["setup_slack_ns"] == pytest.approx(-0.1051)
    with pytest.raises(flow.FlowError):
        flow.figures(worst, 0.0, {"setup": -110.0, "hold": 23.0})
    with pytest.raises(flow.FlowError):
        flow.figures(worst, 0.0, {"setup": -105.1, "hold": 25.0})


@pytest.mark.parametrize("text", [
    "",
    report([("fb", 1.0)], [("fb", 1.0)], [("fb", 1.0)], []),
    report([("fb", 1.0)], [("fb", 1.0)], [("fb", 1.0)], [("fb", 1.0)]) + section("fast", "hold", [("fb", 9.0)]),
    report([("fb", 1.0)], [("fb", 1.0)], [("fb", 1.0)], [("fb", 1.0)]).replace("1.00", "n/a", 1),
    section("slow", "setup", [("fb", 1.0)]) + "No paths found.\n",
])
def test_a_missing_or_garbled_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.slack_report(text)


def test_metric_reads_one_number(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": -105.097, "other": "x"}))
    assert flow.metric(path, "finish__timing__setup__ws") == -105.097
    with pytest.raises(flow.FlowError):
        flow.metric(path, "finish__timing__hold__ws")
    with pytest.raises(flow.FlowError):
        flow.metric(path, "other")
    with pytest.raises(flow.FlowError):
        flow.metric(tmp_path / "missing.json", "finish__timing__setup__ws")
    path.write_text("{")
    with pytest.raises(flow.FlowError):
        flow.metric(path, "finish__timing__setup__ws")


def test_failed_step_names_the_last_log_and_its_error(tmp_path):
    assert flow.failed_step(tmp_path, "flow.log") == "its start, see flow.log"
    (tmp_path / "5_1_grt.log").write_text("[INFO GRT-0001] fine\n")
    last = tmp_path / "5_2_route.log"
    last.write_text("[INFO DRT-0194] Start detail routing.\n[ERROR DRT-0305] Net clk of signal type\n")
    os.utime(tmp_path / "5_1_grt.log", (1, 1))
    assert flow.failed_step(tmp_path, "flow.log") == "5_2_route: [ERROR DRT-0305] Net clk of signal type"


def test_unmatched_sdc_names_are_found(tmp_path):
    (tmp_path / "2_1_floorplan.log").write_text(
        "[WARNING STA-1111] cell asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407/HAxp5_ASAP7_75t_R A -> SN timing "
        "group combinational not found in cell asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120/HAxp5_ASAP7_75t_R.\n"
        "read_sdc constraint.sdc\n")
    assert flow.unmatched_names(tmp_path) == []
    (tmp_path / "3_3_place_gp.log").write_text(
        "[WARNING STA-0361] net 'reference_monitor.high_clear_n' not found.\n"
        "[WARNING STA-0472] no valid objects specified for -through\n")
    found = flow.unmatched_names(tmp_path)
    assert found == ["3_3_place_gp: [WARNING STA-0361] net 'reference_monitor.high_clear_n' not found.",
                     "3_3_place_gp: [WARNING STA-0472] no valid objects specified for -through"]
