"""Figures of the counter's logic bench and flow"""

import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow")
logic = load("logic")


def flow_tree(tmp_path, drc_text="", drc_errors=0, antenna=0, setup=36.27, hold=0.107,
              worst_text=36.27):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc_text)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc_errors,
        "detailedroute__antenna__violating__nets": antenna}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    (reports / "6_finish.rpt").write_text(
        "finish report_worst_slack\n------\nworst slack max %g\n" % worst_text)
    return reports, logs


# Route violations
def test_route_violations_of_a_known_report(tmp_path):
    drc = (CASES / "route_drc_two.rpt").read_text()
    reports, logs = flow_tree(tmp_path, drc_text=drc, drc_errors=2, antenna=1)
    assert flow.route_violations(reports, logs) == 3


def test_route_violations_take_the_larger_count(tmp_path):
    drc = (CASES / "route_drc_two.rpt").read_text()
    reports, logs = flow_tree(tmp_path / "listed", drc_text=drc, drc_errors=0)
    assert flow.route_violations(reports, logs) == 2
    reports, logs = flow_tree(tmp_path / "counted", drc_text="", drc_errors=5)
    assert flow.route_violations(reports, logs) == 5


def test_route_violations_clean(tmp_path):
    reports, logs = flow_tree(tmp_path)
    assert flow.route_violations(reports, logs) == 0


def test_route_violations_without_the_report_fail(tmp_path):
    reports, logs = flow_tree(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.route_violations(reports, logs)


def test_route_violations_from_garbled_metrics_fail(tmp_path):
    reports, logs = flow_tree(tmp_path)
    (logs / "5_2_route.json").write_text("{detailedroute")
    with pytest.raises(flow.FlowError):
        flow.route_violations(reports, logs)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(reports, logs)


# Slacks
def test_slacks_take_the_worse_setup_in_both_orders(tmp_path):
    reports, logs = flow_tree(tmp_path / "a", setup=1.5, worst_text=-0.25, hold=0.2)
    assert flow.slacks(reports, logs) == pytest.approx((-0.25, 0.2))
    reports, logs = flow_tree(tmp_path / "b", setup=-0.25, worst_text=1.5, hold=-0.05)
    assert flow.slacks(reports, logs) == pytest.approx((-0.25, -0.05))


def test_slacks_without_the_text_figure_fail(tmp_path):
    reports, logs = flow_tree(tmp_path)
    (reports / "6_finish.rpt").write_text("finish report_tns\ntns max 0.00\n")
    with pytest.raises(flow.FlowError):
        flow.slacks(reports, logs)


def test_slacks_without_the_hold_metric_fail(tmp_path):
    reports, logs = flow_tree(tmp_path)
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 1.0}))
    with pytest.raises(flow.FlowError):
        flow.slacks(reports, logs)


# Logic bench
def test_logic_without_its_figure_fails(tmp_path):
    assert logic.simulate("silent", CASES / "logic_silent_tb.sv", "failures", tmp_path) is None


def test_logic_that_does_not_compile_fails(tmp_path):
    assert logic.simulate("broken", CASES / "logic_broken_tb.sv", "failures", tmp_path) is None


def test_logic_reset_test_reads_its_figure(tmp_path):
    testbench = ROOT / "tb" / "osc_counter_reset_tb.sv"
    assert logic.simulate("reset", testbench, "reset_unknowns", tmp_path) == 0
