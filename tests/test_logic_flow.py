"""Parsers of the flow bench on trimmed reports of a real run."""
import json
import pathlib
import shutil

import pytest

from benches import logic_flow
from benches.logic_flow import FlowError

CASES = pathlib.Path(__file__).parent / "cases" / "logic_flow"


def case(name):
    return (CASES / name).read_text()


def path_block(corner, kind, slack):
    return (f"Startpoint: a\nEndpoint: b\nPath Group: word_clk\nPath Type: {kind}\nCorner: {corner}\n\n"
            f"  (path trimmed)\n\n        {slack}   slack (MET)\n")


def every_path(extra=""):
    blocks = [path_block(corner, kind, 500.0) for corner in ("slow", "fast") for kind in ("max", "min")]
    return "\n".join(blocks) + extra


# time unit
def test_unit_to_ns():
    assert logic_flow.unit_to_ns("1ps") == pytest.approx(1e-3)
    assert logic_flow.unit_to_ns("ns") == pytest.approx(1.0)
    assert logic_flow.unit_to_ns("10ps") == pytest.approx(1e-2)


@pytest.mark.parametrize("unit", ["", "1 parsec", "1pS", "ms"])
def test_unit_unknown(unit):
    with pytest.raises(FlowError):
        logic_flow.unit_to_ns(unit)


# corner slack
def test_corner_slack_known():
    slack = logic_flow.parse_corner_slack(case("corner_slack.rpt"))
    assert slack["slow"]["setup"] == pytest.approx(-0.577275)
    assert slack["slow"]["hold"] == pytest.approx(0.023121)
    assert slack["fast"]["setup"] == pytest.approx(0.048105)
    assert slack["fast"]["hold"] == pytest.approx(0.018358)


def test_corner_slack_unit_scales():
    text = case("corner_slack.rpt").replace("time unit 1ps", "time unit 1ns")
    assert logic_flow.parse_corner_slack(text)["slow"]["setup"] == pytest.approx(-577.275)


def test_corner_slack_sections_in_either_order():
    text = case("corner_slack.rpt")
    head, rest = text.split("corner slow\n")
    slow, fast = rest.split("corner fast\n")
    swapped = head + "corner fast\n" + fast + "corner slow\n" + slow
    slack = logic_flow.parse_corner_slack(swapped)
    assert slack["slow"]["setup"] == pytest.approx(-0.577275)
    assert slack["fast"]["setup"] == pytest.approx(0.048105)


@pytest.mark.parametrize("first, second", [("-12.5", "40.0"), ("40.0", "-12.5")])
def test_corner_slack_repeated_line_keeps_worst(first, second):
    text = ("time unit 1ps\ncorner slow\nworst slack max " + first + "\nworst slack max " + second
            + "\nworst slack min 3\ncorner fast\nworst slack max 7\nworst slack min 4\n")
    assert logic_flow.parse_corner_slack(text)["slow"]["setup"] == pytest.approx(-0.0125)


def test_corner_slack_missing_corner():
    text = case("corner_slack.rpt").split("corner fast")[0]
    with pytest.raises(FlowError, match="fast"):
        logic_flow.parse_corner_slack(text)


def test_corner_slack_missing_hold():
    text = case("corner_slack.rpt").replace("worst slack min 23.121\n", "")
    with pytest.raises(FlowError, match="hold"):
        logic_flow.parse_corner_slack(text)


def test_corner_slack_missing_unit():
    text = case("corner_slack.rpt").replace("time unit 1ps\n", "")
    with pytest.raises(FlowError, match="unit"):
        logic_flow.parse_corner_slack(text)


def test_corner_slack_garbled():
    text = case("corner_slack.rpt").replace("-577.275", "-57x.275")
    with pytest.raises(FlowError):
        logic_flow.parse_corner_slack(text)


def test_corner_slack_stray_line():
    text = case("corner_slack.rpt").replace("corner fast\n", "corner fast\nworst slack -3\n")
    with pytest.raises(FlowError, match="unparsed"):
        logic_flow.parse_corner_slack(text)


# path report
def test_path_slack_known():
    worst = logic_flow.parse_path_slack(case("corner_paths.rpt"), 1e-3)
    assert worst[("slow", "setup")] == pytest.approx(-0.57728)
    assert worst[("slow", "hold")] == pytest.approx(0.02312)
    assert worst[("fast", "setup")] == pytest.approx(0.04811)
    assert worst[("fast", "hold")] == pytest.approx(0.01836)


@pytest.mark.parametrize("first, second", [(-20.0, 35.0), (35.0, -20.0)])
def test_path_slack_worst_in_either_order(first, second):
    text = every_path("\n" + path_block("fast", "min", first) + "\n" + path_block("fast", "min", second))
    worst = logic_flow.parse_path_slack(text, 1e-3)
    assert worst[("fast", "hold")] == pytest.approx(-0.020)
    assert worst[("slow", "hold")] == pytest.approx(0.5)


def test_path_slack_missing_corner():
    text = "\n".join(path_block("slow", kind, 1.0) for kind in ("max", "min"))
    with pytest.raises(FlowError, match="fast"):
        logic_flow.parse_path_slack(text, 1e-3)


def test_path_slack_garbled():
    text = every_path().replace("500.0   slack", "5OO.0   slack", 1)
    with pytest.raises(FlowError):
        logic_flow.parse_path_slack(text, 1e-3)


# derate
def test_derate_known():
    assert logic_flow.parse_derate(case("applied.sdc")) == pytest.approx(5.0)


@pytest.mark.parametrize("early, late, expected", [("0.9500", "1.0200", 2.0), ("0.9800", "1.0500", 2.0)])
def test_derate_smaller_side(early, late, expected):
    text = f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n"
    assert logic_flow.parse_derate(text) == pytest.approx(expected)


@pytest.mark.parametrize("lines", [
    ["set_timing_derate -late -cell_delay 1.0500", "set_timing_derate -late -net_delay 1.0100"],
    ["set_timing_derate -late -net_delay 1.0100", "set_timing_derate -late -cell_delay 1.0500"],
])
def test_derate_worst_in_either_order(lines):
    text = "set_timing_derate -early 0.9500\n" + "\n".join(lines) + "\n"
    assert logic_flow.parse_derate(text) == pytest.approx(1.0)


def test_derate_half_percent():
    text = case("applied.sdc").replace("0.9500", "0.9950").replace("1.0500", "1.0050")
    assert logic_flow.parse_derate(text) == pytest.approx(0.5)


def test_derate_missing_late():
    text = case("applied.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(FlowError, match="late"):
        logic_flow.parse_derate(text)


def test_derate_garbled():
    text = case("applied.sdc").replace("1.0500", "1.o500")
    with pytest.raises(FlowError):
        logic_flow.parse_derate(text)


# routing
def test_route_violations_last_count():
    assert logic_flow.parse_route_violations(case("route.log")) == 0


def test_route_violations_left():
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = 31.")
    assert logic_flow.parse_route_violations(text) == 31


def test_route_unfinished():
    text = case("route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError, match="complete"):
        logic_flow.parse_route_violations(text)


def test_route_missing_count():
    with pytest.raises(FlowError):
        logic_flow.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_route_garbled():
    text = case("route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(FlowError):
        logic_flow.parse_route_violations(text)


# area and cells
def test_metrics_known():
    figures = logic_flow.parse_metrics(case("report.json"))
    assert figures == {"core_area_um2": pytest.approx(934.155), "design_area_um2": pytest.approx(507.034),
                       "std_cells": 4489, "flops": 329}


def test_metrics_missing_key():
    metrics = json.loads(case("report.json"))
    del metrics["finish__design__core__area"]
    with pytest.raises(FlowError, match="core__area"):
        logic_flow.parse_metrics(json.dumps(metrics))


def test_metrics_not_json():
    with pytest.raises(FlowError):
        logic_flow.parse_metrics(case("report.json")[:-20])


# whole run folder
def run_folder(root):
    reports = root / "reports" / logic_flow.STAGE
    logs = root / "logs" / logic_flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "corner_paths.rpt", reports / "6_corner_paths.rpt")
    shutil.copy(CASES / "applied.sdc", reports / "6_applied.sdc")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    return reports, logs


def test_collect_known(tmp_path):
    run_folder(tmp_path)
    figures = logic_flow.collect(tmp_path)
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.577275)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.018358)
    assert figures["route_violations"] == 0
    assert figures["derate_percent"] == pytest.approx(5.0)


def test_collect_summary_and_paths_disagree(tmp_path):
    reports, _ = run_folder(tmp_path)
    summary = reports / "6_corner_slack.rpt"
    summary.write_text(summary.read_text().replace("worst slack max 48.105", "worst slack max 148.105"))
    with pytest.raises(FlowError, match="setup slack at fast"):
        logic_flow.collect(tmp_path)


def test_collect_missing_report(tmp_path):
    reports, _ = run_folder(tmp_path)
    (reports / "6_applied.sdc").unlink()
    with pytest.raises(FlowError, match="missing"):
        logic_flow.collect(tmp_path)


def test_main_fails_without_reports(tmp_path, capsys):
    assert logic_flow.main(["--reuse", "--work", str(tmp_path)]) == 1
    assert "missing report" in capsys.readouterr().err


def test_failed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo 'flow: ORFS failed' >&2\nexit 1\n")
    monkeypatch.setattr(logic_flow, "SCRIPT", script)
    assert logic_flow.main(["--work", str(tmp_path / "flow")]) == 1
