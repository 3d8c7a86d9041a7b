"""Parsers of the flow bench on trimmed reports of a real run."""
import json
import pathlib
import shutil

import pytest

from benches import logic_flow
from benches.logic_flow import FlowError

CASES = pathlib.Path(__file__).parent / "cases" / "logic_flow"
ROUTE_DRC_MARKERS = 6
FLOORPLAN_SETUP_SLOW = 0.073856
FLOORPLAN_SETUP_FAST = 0.304914
FAULT_SETUP_SLOW = -0.353455
FAULT_SETUP_FAST = 0.311805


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


# floorplan check
def test_floorplan_setup_known():
    setup = logic_flow.floorplan_setup(case("floorplan_slack.rpt"))
    assert setup["slow"] == pytest.approx(FLOORPLAN_SETUP_SLOW)
    assert setup["fast"] == pytest.approx(FLOORPLAN_SETUP_FAST)


def test_floorplan_passing_setup_goes_on(tmp_path):
    reports = tmp_path / "reports" / logic_flow.STAGE
    reports.mkdir(parents=True)
    shutil.copy(CASES / "floorplan_slack.rpt", reports / "2_corner_slack.rpt")
    assert logic_flow.collect_floorplan(tmp_path) is None


def test_floorplan_fault_stops(tmp_path):
    reports = tmp_path / "reports" / logic_flow.STAGE
    reports.mkdir(parents=True)
    shutil.copy(CASES / "floorplan_slack_fault.rpt", reports / "2_corner_slack.rpt")
    figures, notes = logic_flow.collect_floorplan(tmp_path)
    assert figures == {"setup_slack_slow_ns": pytest.approx(FAULT_SETUP_SLOW),
                       "setup_slack_fast_ns": pytest.approx(FAULT_SETUP_FAST)}
    assert "stopped after the floorplan" in notes[0]


@pytest.mark.parametrize("slow, fast", [(-0.5, 25.0), (25.0, -0.5)])
def test_floorplan_either_corner_stops(tmp_path, slow, fast):
    reports = tmp_path / "reports" / logic_flow.STAGE
    reports.mkdir(parents=True)
    (reports / "2_corner_slack.rpt").write_text(
        f"time unit 1ps\ncorner slow\nworst slack max {slow}\nworst slack min 40.0\n"
        f"corner fast\nworst slack max {fast}\nworst slack min -30.0\n")
    figures, _ = logic_flow.collect_floorplan(tmp_path)
    assert figures["setup_slack_slow_ns"] == pytest.approx(slow * 1e-3)
    assert figures["setup_slack_fast_ns"] == pytest.approx(fast * 1e-3)


def test_floorplan_hold_alone_goes_on(tmp_path):
    # hold is repaired only after the clock tree
    reports = tmp_path / "reports" / logic_flow.STAGE
    reports.mkdir(parents=True)
    (reports / "2_corner_slack.rpt").write_text(
        "time unit 1ps\ncorner slow\nworst slack max 10.0\nworst slack min -40.0\n"
        "corner fast\nworst slack max 0.0\nworst slack min -30.0\n")
    assert logic_flow.collect_floorplan(tmp_path) is None


def test_floorplan_report_missing(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        logic_flow.collect_floorplan(tmp_path)


@pytest.mark.parametrize("old, new", [("worst slack max ", "worst slack max x"), ("corner fast", "corner late"),
                                      ("time unit 1ps", "")])
def test_floorplan_report_garbled(tmp_path, old, new):
    reports = tmp_path / "reports" / logic_flow.STAGE
    reports.mkdir(parents=True)
    (reports / "2_corner_slack.rpt").write_text(case("floorplan_slack_fault.rpt").replace(old, new, 1))
    with pytest.raises(FlowError):
        logic_flow.collect_floorplan(tmp_path)


def fake_flow(tmp_path, floorplan_case):
    """A run.sh that makes the floorplan report, logs each call and fails on finish."""
    script = tmp_path / "run.sh"
    calls = tmp_path / "calls.txt"
    report = tmp_path / "flow" / "reports" / logic_flow.STAGE / "2_corner_slack.rpt"
    script.write_text(f"""echo "$*" >> {calls}
if [[ $1 == --continue ]]; then exit 1; fi
mkdir -p {report.parent}
cp {CASES / floorplan_case} {report}
""")
    return script, calls


def test_main_stops_after_failing_floorplan(tmp_path, monkeypatch, capsys):
    script, calls = fake_flow(tmp_path, "floorplan_slack_fault.rpt")
    monkeypatch.setattr(logic_flow, "SCRIPT", script)
    assert logic_flow.main(["--work", str(tmp_path / "flow")]) == 0
    assert calls.read_text().split() == [str(tmp_path / "flow"), "floorplan"]
    lines = capsys.readouterr().out.splitlines()
    assert f"setup_slack_slow_ns = {FAULT_SETUP_SLOW:.4f}" in lines
    assert not any(line.startswith(("hold_slack", "route_violations")) for line in lines)


def test_main_continues_after_passing_floorplan(tmp_path, monkeypatch, capsys):
    script, calls = fake_flow(tmp_path, "floorplan_slack.rpt")
    monkeypatch.setattr(logic_flow, "SCRIPT", script)
    assert logic_flow.main(["--work", str(tmp_path / "flow")]) == 1
    work = str(tmp_path / "flow")
    assert calls.read_text().splitlines() == [f"{work} floorplan", f"--continue {work} finish"]
    assert "finish failed" in capsys.readouterr().err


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


# clock period
def test_period_known():
    assert logic_flow.parse_period(case("final.sdc"), 1e-3) == pytest.approx(1.28)


def test_period_timer_unit():
    assert logic_flow.parse_period(case("final.sdc"), 1.0) == pytest.approx(1280.0)


@pytest.mark.parametrize("unit, expected", [("ns", 1280.0), ("ps", 1.28), ("10ps", 12.8)])
def test_period_own_unit(unit, expected):
    text = f"set_units -time {unit}\n" + case("final.sdc")
    assert logic_flow.parse_period(text, 1.0) == pytest.approx(expected)


def test_period_tenfold():
    text = case("final.sdc").replace("-period 1280.0000", "-period 12800.0000")
    assert logic_flow.parse_period(text, 1e-3) == pytest.approx(12.8)


def test_period_among_clocks():
    text = "create_clock -name host_clk -period 400.0000 [get_ports {host_clk}]\n" + case("final.sdc")
    assert logic_flow.parse_period(text, 1e-3) == pytest.approx(1.28)


def test_period_continued_line():
    text = case("final.sdc").replace("create_clock -name word_clk -period 1280.0000",
                                     "create_clock -name word_clk\\\n    -period 1280.0000")
    assert logic_flow.parse_period(text, 1e-3) == pytest.approx(1.28)


def test_period_missing_clock():
    text = case("final.sdc").replace("create_clock -name word_clk", "create_clock -name host_clk")
    with pytest.raises(FlowError, match="word_clk"):
        logic_flow.parse_period(text, 1e-3)


def test_period_twice():
    text = case("final.sdc") + "create_clock -name word_clk -period 640.0000 [get_ports {word_clk}]\n"
    with pytest.raises(FlowError, match="twice"):
        logic_flow.parse_period(text, 1e-3)


@pytest.mark.parametrize("old, new", [("-period 1280.0000", "-period 128O.0000"), ("-period 1280.0000 ", "")])
def test_period_garbled(old, new):
    with pytest.raises(FlowError):
        logic_flow.parse_period(case("final.sdc").replace(old, new), 1e-3)


def test_period_two_units():
    text = "set_units -time ns\nset_units -time ps\n" + case("final.sdc")
    with pytest.raises(FlowError, match="unit"):
        logic_flow.parse_period(text, 1e-3)


# Liberty of each corner
def test_liberty_known():
    libraries = logic_flow.parse_liberty(case("report.log"))
    assert len(libraries["slow"]) == 5
    assert len(libraries["fast"]) == 5
    assert "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib" in libraries["slow"]
    assert "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib" in libraries["fast"]
    assert all("_SS_" in name for name in libraries["slow"])
    assert all("_FF_" in name for name in libraries["fast"])


def test_liberty_corner_without_files():
    text = "\n".join(line for line in case("report.log").splitlines() if "-corner fast" not in line)
    with pytest.raises(FlowError, match="fast"):
        logic_flow.parse_liberty(text)


def test_liberty_same_files_at_both_corners():
    text = case("report.log").replace("_FF_", "_SS_")
    with pytest.raises(FlowError, match="same Liberty"):
        logic_flow.parse_liberty(text)


@pytest.mark.parametrize("old, new", [("-corner slow", "-corner"), ("-corner fast ", "")])
def test_liberty_garbled(old, new):
    with pytest.raises(FlowError):
        logic_flow.parse_liberty(case("report.log").replace(old, new, 1))


# design rules
def test_design_rules_known():
    assert logic_flow.parse_design_rules(case("finish.rpt")) == {
        "max_slew_violations": 0, "max_capacitance_violations": 0, "max_fanout_violations": 0}


def test_design_rules_each_count():
    text = (case("finish.rpt").replace("max slew violation count 0", "max slew violation count 3")
            .replace("max cap violation count 0", "max cap violation count 12")
            .replace("max fanout violation count 0", "max fanout violation count 1"))
    assert logic_flow.parse_design_rules(text) == {
        "max_slew_violations": 3, "max_capacitance_violations": 12, "max_fanout_violations": 1}


@pytest.mark.parametrize("line", ["max slew violation count 0", "max cap violation count 0",
                                  "max fanout violation count 0"])
def test_design_rules_missing(line):
    with pytest.raises(FlowError, match=line[:-2]):
        logic_flow.parse_design_rules(case("finish.rpt").replace(line, ""))


@pytest.mark.parametrize("value", ["O", "1.5", "-2", ""])
def test_design_rules_garbled(value):
    text = case("finish.rpt").replace("max cap violation count 0", f"max cap violation count {value}")
    with pytest.raises(FlowError):
        logic_flow.parse_design_rules(text)


def test_fanout_limit_none():
    assert logic_flow.parse_fanout_limit(case("finish.rpt")) is None


def test_fanout_limit_set():
    text = case("finish.rpt").replace("max_fanout_check_limit\n" + "-" * 74 + "\n1.0000000150474662e+30",
                                      "max_fanout_check_limit\n" + "-" * 74 + "\n32.0")
    assert logic_flow.parse_fanout_limit(text) == pytest.approx(32.0)


def test_fanout_limit_missing():
    text = case("finish.rpt").replace("finish max_fanout_check_limit", "finish max_fanout_check")
    with pytest.raises(FlowError, match="fanout"):
        logic_flow.parse_fanout_limit(text)


# antennas
def test_antennas_known():
    assert logic_flow.parse_antennas(case("route.log")) == (0, 0)


@pytest.mark.parametrize("first, last", [(("4", "6"), ("0", "0")), (("0", "0"), ("4", "6"))])
def test_antennas_last_check(first, last):
    head, tail = case("route.log").split("[INFO ANT-0002]", 1)
    checks = [f"[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found {pins} pin violations.\n"
              for nets, pins in (first, last)]
    text = head + "".join(checks)
    assert logic_flow.parse_antennas(text) == (int(last[0]), int(last[1]))


def test_antennas_missing():
    text = "\n".join(line for line in case("route.log").splitlines() if "ANT-0001" not in line)
    with pytest.raises(FlowError, match="antenna"):
        logic_flow.parse_antennas(text)


def test_antennas_before_routing_completed():
    text = case("route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowError):
        logic_flow.parse_antennas(text)


def test_antennas_garbled():
    text = case("route.log").replace("Found 0 net violations", "Found O net violations")
    with pytest.raises(FlowError):
        logic_flow.parse_antennas(text)


def test_antenna_rules(tmp_path):
    lef = tmp_path / "tech.lef"
    lef.write_text("LAYER M2\n  TYPE ROUTING ;\n  ANTENNADIFFAREARATIO 1000 ;\nEND M2\n")
    log = f"[INFO ODB-0227] LEF file: {lef}, created 30 layers, 9 vias\n"
    assert logic_flow.antenna_rules(log)
    lef.write_text("LAYER M2\n  TYPE ROUTING ;\nEND M2\n")
    assert not logic_flow.antenna_rules(log)


def test_antenna_rules_without_lef(tmp_path):
    with pytest.raises(FlowError):
        logic_flow.antenna_rules(f"[INFO ODB-0227] LEF file: {tmp_path / 'none.lef'}, created 30 layers, 9 vias\n")
    with pytest.raises(FlowError, match="LEF"):
        logic_flow.antenna_rules("[INFO ODB-0227] LEF file: cells.lef, created 212 library cells\n")


# DRC report
def test_drc_report_empty():
    assert logic_flow.parse_drc_report("") == 0


def test_drc_report_known():
    assert logic_flow.parse_drc_report(case("route_drc.rpt")) == ROUTE_DRC_MARKERS


def test_drc_report_one_marker_less():
    text = case("route_drc.rpt")
    cut = text.index("violation type:", 1)
    assert logic_flow.parse_drc_report(text[cut:]) == ROUTE_DRC_MARKERS - 1


def test_drc_report_marker_with_comment():
    text = case("route_drc.rpt").replace("\tsrcs: net:data[11]\n", "\tsrcs: net:data[11]\n\tcomment: via cut\n")
    assert logic_flow.parse_drc_report(text) == ROUTE_DRC_MARKERS


def test_drc_report_garbled():
    text = case("route_drc.rpt").replace("bbox = (", "bbox = [", 1)
    with pytest.raises(FlowError):
        logic_flow.parse_drc_report(text)


def test_drc_report_marker_without_box():
    text = "\n".join(line for line in case("route_drc.rpt").splitlines() if "on Layer V4" not in line)
    with pytest.raises(FlowError, match="box"):
        logic_flow.parse_drc_report(text)


def test_drc_report_stray_line():
    with pytest.raises(FlowError, match="unparsed"):
        logic_flow.parse_drc_report("no violations\n")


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
    shutil.copy(CASES / "floorplan_slack.rpt", reports / "2_corner_slack.rpt")
    shutil.copy(CASES / "corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "corner_paths.rpt", reports / "6_corner_paths.rpt")
    shutil.copy(CASES / "applied.sdc", reports / "6_applied.sdc")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    shutil.copy(CASES / "report.log", logs / "6_report.log")
    lef = root / "tech.lef"
    lef.write_text("LAYER M2\n  TYPE ROUTING ;\nEND M2\n")
    (logs / "1_synth.log").write_text(f"[INFO ODB-0227] LEF file: {lef}, created 30 layers, 9 vias\n")
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    results = root / "results" / logic_flow.STAGE
    results.mkdir(parents=True)
    shutil.copy(CASES / "final.sdc", results / "6_final.sdc")
    return reports, logs


def test_collect_known(tmp_path):
    run_folder(tmp_path)
    figures, notes = logic_flow.collect(tmp_path)
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.577275)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.018358)
    assert figures["period_ns"] == pytest.approx(1.28)
    assert figures["liberty_slow_count"] == 5
    assert figures["liberty_fast"][-1] == "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib"
    assert figures["max_slew_violations"] == 0
    assert figures["route_violations"] == 0
    assert figures["antenna_violations"] == 0
    assert figures["derate_percent"] == pytest.approx(5.0)
    assert any("max fanout" in note for note in notes)
    assert any("antenna rules" in note for note in notes)


def test_collect_summary_and_paths_disagree(tmp_path):
    reports, _ = run_folder(tmp_path)
    summary = reports / "6_corner_slack.rpt"
    summary.write_text(summary.read_text().replace("worst slack max 48.105", "worst slack max 148.105"))
    with pytest.raises(FlowError, match="setup slack at fast"):
        logic_flow.collect(tmp_path)


def test_collect_period_written_and_timed_disagree(tmp_path):
    reports, _ = run_folder(tmp_path)
    applied = reports / "6_applied.sdc"
    applied.write_text(applied.read_text().replace("-period 1280.0000", "-period 12800.0000"))
    with pytest.raises(FlowError, match="period"):
        logic_flow.collect(tmp_path)


def test_collect_drc_report_and_log_disagree(tmp_path):
    reports, _ = run_folder(tmp_path)
    (reports / "5_route_drc.rpt").write_text(case("route_drc.rpt"))
    with pytest.raises(FlowError, match="DRC report"):
        logic_flow.collect(tmp_path)


def test_collect_route_violations_from_report(tmp_path):
    reports, logs = run_folder(tmp_path)
    (reports / "5_route_drc.rpt").write_text(case("route_drc.rpt"))
    route = logs / "5_2_route.log"
    route.write_text(route.read_text().replace("Number of violations = 0.",
                                               f"Number of violations = {ROUTE_DRC_MARKERS}."))
    figures, _ = logic_flow.collect(tmp_path)
    assert figures["route_violations"] == ROUTE_DRC_MARKERS


def test_collect_antenna_report_without_count(tmp_path):
    reports, _ = run_folder(tmp_path)
    (reports / "drt_antennas.log").write_text("Net: n1\n")
    with pytest.raises(FlowError, match="antenna"):
        logic_flow.collect(tmp_path)


def test_collect_no_notes_with_limits(tmp_path):
    reports, logs = run_folder(tmp_path)
    (tmp_path / "tech.lef").write_text("LAYER M2\n  ANTENNAAREARATIO 300 ;\nEND M2\n")
    finish = reports / "6_finish.rpt"
    finish.write_text(finish.read_text().replace("max_fanout_check_limit\n" + "-" * 74 + "\n1.0000000150474662e+30",
                                                 "max_fanout_check_limit\n" + "-" * 74 + "\n32.0"))
    _, notes = logic_flow.collect(tmp_path)
    assert notes == []


@pytest.mark.parametrize("folder, name", [
    ("reports", "6_applied.sdc"), ("reports", "6_finish.rpt"), ("reports", "5_route_drc.rpt"),
    ("reports", "drt_antennas.log"), ("logs", "6_report.log"), ("logs", "1_synth.log"), ("results", "6_final.sdc"),
])
def test_collect_missing_report(tmp_path, folder, name):
    run_folder(tmp_path)
    (tmp_path / folder / logic_flow.STAGE / name).unlink()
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


def test_main_prints_figures(tmp_path, capsys):
    run_folder(tmp_path)
    assert logic_flow.main(["--reuse", "--work", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "period_ns = 1.2800" in lines
    assert "liberty_slow_count = 5" in lines
    assert any(line.startswith("liberty_fast = asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz ") for line in lines)
    assert "route_violations = 0" in lines
