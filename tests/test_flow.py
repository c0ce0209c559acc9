"""Slack, derate and violations read from the flow's timing session and route log."""

import importlib.util
from pathlib import Path

import pytest

from tilepll import flow

CASES = Path(__file__).parent / "cases" / "flow"


def slack_lines(setup, hold):
    """Slack lines for the slow, cold and fast corners, in that order."""
    return "".join(f"worst_slack {check} {corner} {value}\n"
                   for check, values in (("setup", setup), ("hold", hold))
                   for corner, value in zip(("slow", "cold", "fast"), values))


# Slack

def test_known_report_gives_worst_of_each_check():
    slacks = flow.worst_slacks((CASES / "timing.log").read_text())
    assert slacks["setup"] == pytest.approx(-0.4210)
    assert slacks["hold"] == pytest.approx(-0.0375)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_is_picked_whichever_corner_holds_it(order):
    setup = [(0.5, 2.0, 1.1)[i] for i in order]
    hold = [(0.1, 0.3, 0.2)[i] for i in order]
    assert flow.worst_slacks(slack_lines(setup, hold)) == {"setup": 0.5, "hold": 0.1}


def test_negative_slack_wins_over_positive():
    slacks = flow.worst_slacks(slack_lines((1.2, -0.3, 0.8), (0.4, 0.1, -0.02)))
    assert slacks == {"setup": -0.3, "hold": -0.02}


def test_missing_corner_fails():
    text = slack_lines((1.0, 1.5, 2.0), (0.2, 0.3, 0.4))
    text = text.replace("worst_slack hold cold 0.3\n", "")
    with pytest.raises(flow.FlowReportError, match="hold at cold"):
        flow.worst_slacks(text)


@pytest.mark.parametrize("value", ["none", "nan", "1.2.3", "inf"])
def test_garbled_slack_fails(value):
    with pytest.raises(flow.FlowReportError):
        flow.worst_slacks(slack_lines((1.0, 1.5, 2.0), (value, 0.2, 0.3)))


def test_repeated_slack_fails():
    with pytest.raises(flow.FlowReportError, match="two setup"):
        flow.worst_slacks(slack_lines((1.0, 1.5, 2.0), (0.2, 0.3, 0.4)) + "worst_slack setup slow 3.0\n")


def test_unknown_corner_fails():
    with pytest.raises(flow.FlowReportError, match="unknown"):
        flow.worst_slacks(slack_lines((1.0, 1.5, 2.0), (0.2, 0.3, 0.4)) + "worst_slack setup typical 3.0\n")


def test_empty_report_fails():
    with pytest.raises(flow.FlowReportError):
        flow.worst_slacks("")


# Derate

def test_known_constraints_give_five_percent():
    assert flow.derate_percent((CASES / "timing_constraints.sdc").read_text()) == pytest.approx(5.0)


def test_least_of_early_and_late_in_both_orders():
    early_small = "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    late_small = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"
    assert flow.derate_percent(early_small) == pytest.approx(2.0)
    assert flow.derate_percent(late_small) == pytest.approx(2.0)


def test_least_of_rise_and_fall_in_both_orders():
    lines = ["set_timing_derate -rise -late 1.0500", "set_timing_derate -fall -late 1.0300"]
    base = "set_timing_derate -early 0.9500\n"
    assert flow.derate_percent(base + "\n".join(lines)) == pytest.approx(3.0)
    assert flow.derate_percent(base + "\n".join(reversed(lines))) == pytest.approx(3.0)


def test_derate_on_cells_alone_fails():
    text = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    with pytest.raises(flow.FlowReportError, match="net delays"):
        flow.derate_percent(text)


def test_missing_derate_fails():
    with pytest.raises(flow.FlowReportError):
        flow.derate_percent("create_clock -name ref_clk -period 20.0000 [get_ports {ref_clk}]\n")


@pytest.mark.parametrize("line", ["set_timing_derate -early zero", "set_timing_derate -early 0.95 [get_cells x]",
                                  "set_timing_derate 1.05", "set_timing_derate -early -late 1.05"])
def test_garbled_derate_fails(line):
    with pytest.raises(flow.FlowReportError):
        flow.derate_percent(line + "\nset_timing_derate -late 1.0500\nset_timing_derate -early 0.9500\n")


# Violations

def test_known_route_log_gives_last_count():
    assert flow.route_violations((CASES / "route.log").read_text()) == 2


def test_known_antenna_summary():
    assert flow.antenna_violations((CASES / "timing.log").read_text()) == 3


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowReportError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_route_count_fails():
    with pytest.raises(flow.FlowReportError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n")


@pytest.mark.parametrize("text", ["", "[INFO ANT-0002] Found x net violations.\n",
                                  "[INFO ANT-0002] Found 0 net violations.\n" * 2])
def test_missing_or_garbled_antenna_summary_fails(text):
    with pytest.raises(flow.FlowReportError):
        flow.antenna_violations(text)


# Bench

def bench():
    spec = importlib.util.spec_from_file_location("flow_bench", Path(__file__).parents[1] / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_failing_flow_stops_the_bench(tmp_path, monkeypatch):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("all:\n\t@echo stopped in synthesis\n\t@exit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(SystemExit) as stop:
        bench().run_flow(tmp_path / "run")
    assert "code 2" in str(stop.value) and "stopped in synthesis" in str(stop.value)


def test_missing_flow_home_stops_the_bench(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(SystemExit, match="FLOW_HOME"):
        bench().run_flow(tmp_path / "run")


def test_missing_routed_design_stops_the_timing(tmp_path):
    with pytest.raises(SystemExit, match="6_final.odb is missing"):
        bench().timing(tmp_path, tmp_path / "results")
