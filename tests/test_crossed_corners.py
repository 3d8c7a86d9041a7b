import importlib.util
import sys
import threading
import time
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("crossed_corners", ROOT / "scripts" / "crossed_corners.py")
crossed = importlib.util.module_from_spec(_spec)
sys.modules["crossed_corners"] = crossed
_spec.loader.exec_module(crossed)

Row, Outcome, Bench = crossed.Row, crossed.Outcome, crossed.Bench

BOOST = Row("ctle_ac", "boost_db", "ctle_boost", "min", 8.0, "dB")
SETTLE = Row("dfe_settle", "settle_ps", "dfe_settle", "max", 80.0, "ps")
RECORDED = Row("clk_buf", "skew_ps")


def ran(bench, status="ok", **figures):
    return Outcome("ss_hot_low_rc", bench, status, figures={name: list(values) for name, values in figures.items()})


# row judging

def test_min_row_met_and_missed():
    assert crossed.judge(BOOST, ran("ctle_ac", boost_db=["15.2"])) == crossed.Verdict(15.2, "15.2, met", True)
    assert crossed.judge(BOOST, ran("ctle_ac", boost_db=["8"])).met is True
    missed = crossed.judge(BOOST, ran("ctle_ac", boost_db=["7.99"]))
    assert missed.met is False and missed.text == "7.99, missed"
    # half the limit, as a gain read in the wrong unit would give
    assert crossed.judge(BOOST, ran("ctle_ac", boost_db=["4"])).met is False


def test_max_row_met_and_missed():
    assert crossed.judge(SETTLE, ran("dfe_settle", settle_ps=["62.5"])).met is True
    assert crossed.judge(SETTLE, ran("dfe_settle", settle_ps=["80"])).met is True
    assert crossed.judge(SETTLE, ran("dfe_settle", settle_ps=["80.1"])).met is False
    assert crossed.judge(SETTLE, ran("dfe_settle", settle_ps=["160"])).met is False


def test_negative_value_against_min_fails():
    assert crossed.judge(BOOST, ran("ctle_ac", boost_db=["-15.2"])).met is False


@pytest.mark.parametrize("printed", [["9.5", "7.5"], ["7.5", "9.5"]])
def test_min_row_takes_lowest_in_either_order(printed):
    verdict = crossed.judge(BOOST, ran("ctle_ac", boost_db=printed))
    assert verdict.value == 7.5 and verdict.met is False


@pytest.mark.parametrize("printed", [["70", "90"], ["90", "70"]])
def test_max_row_takes_highest_in_either_order(printed):
    verdict = crossed.judge(SETTLE, ran("dfe_settle", settle_ps=printed))
    assert verdict.value == 90 and verdict.met is False


def test_missing_figure_fails():
    verdict = crossed.judge(BOOST, ran("ctle_ac", best_pole=["0"]))
    assert verdict == crossed.Verdict(None, "figure missing", False)


@pytest.mark.parametrize("printed", [["1.2.3"], ["nan"], ["inf"], ["15.2", "x"]])
def test_garbled_figure_fails(printed):
    verdict = crossed.judge(BOOST, ran("ctle_ac", boost_db=printed))
    assert verdict.met is False and verdict.text.startswith("figure garbled")


def test_failed_run_fails_even_with_a_good_figure():
    verdict = crossed.judge(BOOST, ran("ctle_ac", "run failed", boost_db=["15.2"]))
    assert verdict.met is False and verdict.text == "15.2 (run failed)"
    verdict = crossed.judge(BOOST, ran("ctle_ac", "timed out"))
    assert verdict == crossed.Verdict(None, "timed out", False)


def test_missing_bench_and_no_run_fail():
    assert crossed.judge(SETTLE, ran("dfe_settle", "not run: bench missing")).text == "not run: bench missing"
    assert crossed.judge(SETTLE, ran("dfe_settle", "not run: bench missing")).met is False
    assert crossed.judge(SETTLE, None) == crossed.Verdict(None, "not run", False)


def test_recorded_row_has_no_verdict_but_must_be_there():
    assert crossed.judge(RECORDED, ran("clk_buf", skew_ps=["1.25"])) == crossed.Verdict(1.25, "1.25", None)
    assert crossed.judge(RECORDED, ran("clk_buf")).met is False
    assert crossed.judge(RECORDED, ran("clk_buf", skew_ps=["1.25", "3"])).met is False
    assert crossed.judge(RECORDED, ran("clk_buf", "run failed", skew_ps=["1.25"])).met is False


def test_figures_parsed_from_output():
    text = "boost_db = 15.2\nnoise line\n  best_pole = 1\nbest_mix=7\nboost_db = 14\nlabel = high pass\n"
    assert crossed.parse_figures(text) == {"boost_db": ["15.2", "14"], "best_pole": ["1"], "best_mix": ["7"]}


# limits come from the locked file

LIMITS = """
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 105
params = {res_scale = 1.15, cap_scale = 1.10, wire_scale = 1.0}

[[spec]]
name = "ctle_boost"
figure = "ctle_ac.boost_db"
min = LIMIT
unit = "dB"
"""

CONFIG = """
[[crossing]]
name = "ss_hot_low_rc"
from = "ss_hot"
at = {res_scale = 0.85, cap_scale = 0.9}

[[bench]]
name = "ctle_ac"
command = ["true"]
rows = [ROW]
"""


def config(tmp_path, row, limit=8):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.replace("LIMIT", str(limit)))
    setup = tmp_path / "crossed.toml"
    setup.write_text(CONFIG.replace("ROW", row))
    return crossed.load_config(setup, limits)


@pytest.mark.parametrize("limit", [8, 9.5])
def test_limit_read_from_limits_file(tmp_path, limit):
    crossings, benches = config(tmp_path, '{figure = "boost_db", spec = "ctle_boost", bound = "min"}', limit)
    assert benches[0].rows[0].limit == limit and benches[0].rows[0].bound == "min"
    assert crossings[0]["params"]["res_scale"] == 0.85 and crossings[0]["temp"] == 105


@pytest.mark.parametrize("row, message", [
    ('{figure = "boost_db", min = 8}', "not allowed"),
    ('{figure = "boost_db", spec = "ctle_boost", bound = "min", limit = 8}', "not allowed"),
    ('{figure = "boost_db", bound = "min"}', "needs a spec"),
    ('{figure = "boost_db", spec = "ctle_boost", bound = "max"}', "is a min"),
    ('{figure = "boost_db", spec = "ctle_boost"}', "is a min"),
    ('{figure = "gain_db", spec = "ctle_boost", bound = "min"}', "not ctle_ac.gain_db"),
    ('{figure = "boost_db", spec = "nokit_boost", bound = "min"}', "no spec row nokit_boost"),
    ('{spec = "ctle_boost", bound = "min"}', "without a figure"),
])
def test_bad_rows_refused(tmp_path, row, message):
    with pytest.raises(crossed.ConfigError, match=message):
        config(tmp_path, row)


def test_project_rows_match_locked_limits():
    crossings, benches = crossed.load_config()
    with open(crossed.LIMITS, "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    judged = [row for bench in benches for row in bench.rows if row.spec]
    assert {row.spec for row in judged} >= {"ctle_boost", "dfe_settle", "slicer_offset", "margin_range_pos",
                                            "margin_range_neg", "margin_step", "margin_step_error"}
    for row in judged:
        assert row.limit == specs[row.spec][row.bound]
    assert [crossing["name"] for crossing in crossings] == [
        "ss_cold_low_rc", "ff_hot_low_vdd", "ff_hot_low_vdd_high_rc", "ss_hot_low_rc"]


# runs

def bench(tmp_path, command, needs=(), done=None, minutes=1):
    return Bench(name="probe", title="probe", blocks="", needs=tuple(needs), command=tuple(command), done=done,
                 minutes=minutes, slots=1, rows=(Row("probe", "x_mv"),))


def headers(tmp_path):
    folder = tmp_path / "corners"
    folder.mkdir(exist_ok=True)
    (folder / "ss_hot_low_rc.spice").write_text("* corner ss_hot_low_rc\n")
    return folder


def test_run_reads_figures(tmp_path):
    probe = bench(tmp_path, [sys.executable, "-c", "import os; print('x_mv = 2.5'); print('at', os.environ['RUN_DIR'])"])
    outcome = crossed.run_one("ss_hot_low_rc", probe, tmp_path / "runs", headers(tmp_path))
    assert outcome.status == "ok" and outcome.figures == {"x_mv": ["2.5"]}
    assert crossed.read_outcome("ss_hot_low_rc", "probe", tmp_path / "runs").figures == {"x_mv": ["2.5"]}


def test_run_exit_status_fails(tmp_path):
    probe = bench(tmp_path, [sys.executable, "-c", "import sys; print('x_mv = 2.5'); sys.exit(2)"])
    outcome = crossed.run_one("ss_hot_low_rc", probe, tmp_path / "runs", headers(tmp_path))
    assert outcome.status == "run failed" and outcome.detail.startswith("exit 2")
    assert crossed.judge(probe.rows[0], outcome).met is False


def test_run_without_end_mark_fails(tmp_path):
    probe = bench(tmp_path, [sys.executable, "-c", "print('x_mv = 2.5')"], done="probe_done")
    outcome = crossed.run_one("ss_hot_low_rc", probe, tmp_path / "runs", headers(tmp_path))
    assert outcome.status == "run failed"


def test_run_past_its_time_fails_and_is_ended(tmp_path):
    script = "import subprocess, sys; print('x_mv = 2.5', flush=True); subprocess.run(['sleep', '30'])"
    probe = bench(tmp_path, [sys.executable, "-c", script], minutes=0.02)
    outcome = crossed.run_one("ss_hot_low_rc", probe, tmp_path / "runs", headers(tmp_path))
    assert outcome.status == "timed out"
    assert crossed.judge(probe.rows[0], outcome) == crossed.Verdict(2.5, "2.5 (timed out)", False)


def test_missing_program_fails(tmp_path):
    probe = bench(tmp_path, [str(tmp_path / "nokit_bench")])
    assert crossed.run_one("ss_hot_low_rc", probe, tmp_path / "runs", headers(tmp_path)).status == "run failed"


def test_missing_bench_and_header_not_run(tmp_path):
    probe = bench(tmp_path, [sys.executable, "-c", "print('x_mv = 1')"], needs=["benches/nokit_bench.py"])
    outcome = crossed.run_one("ss_hot_low_rc", probe, tmp_path / "runs", headers(tmp_path))
    assert outcome.status == "not run: bench missing"
    probe = bench(tmp_path, [sys.executable, "-c", "print('x_mv = 1')"])
    outcome = crossed.run_one("nokit_hot", probe, tmp_path / "runs", headers(tmp_path))
    assert outcome.status == "not run: header missing"


def test_garbled_outcome_file_fails(tmp_path):
    folder = tmp_path / "runs" / "crossed-ss_hot_low_rc-probe"
    folder.mkdir(parents=True)
    (folder / "outcome.json").write_text("{")
    assert crossed.read_outcome("ss_hot_low_rc", "probe", tmp_path / "runs").status == "run failed"


# document

CROSSING = {"name": "ss_hot_low_rc", "from": "ss_hot", "process": "ss", "temp": 105, "vdd": 0.665,
            "params": {"res_scale": 0.85, "cap_scale": 0.9, "wire_scale": 1.0}}
STRETCH = Row("ctle_ac", "boost_db", "ctle_boost_stretch", "min", 11.0, "dB", True)
CTLE = Bench("ctle_ac", "ctle_ac", "ctle", (), ("run",), None, 1, 1, (BOOST, STRETCH))
DFE = Bench("dfe_settle", "dfe_settle", "dfe", (), ("run",), None, 1, 1, (SETTLE,))


def test_document_lists_misses_and_missing_benches():
    outcomes = {("ss_hot_low_rc", "ctle_ac"): ran("ctle_ac", boost_db=["7.5"]),
                ("ss_hot_low_rc", "dfe_settle"): ran("dfe_settle", "not run: bench missing")}
    text, failures = crossed.document([CROSSING], [CTLE, DFE], outcomes, "make crossed-corners")
    assert "generated by scripts/crossed_corners.py" in text
    assert "| ctle_ac | boost_db | ≥ 8 dB | 7.5, missed |" in text
    assert "| dfe_settle | settle_ps | ≤ 80 ps | not run: bench missing |" in text
    assert any("boost_db 7.5, missed" in failure for failure in failures)
    assert any("not run: bench missing" in failure for failure in failures)


def test_document_all_met_has_no_failures_but_a_stretch_miss():
    outcomes = {("ss_hot_low_rc", "ctle_ac"): ran("ctle_ac", boost_db=["9"]),
                ("ss_hot_low_rc", "dfe_settle"): ran("dfe_settle", settle_ps=["60"])}
    text, failures = crossed.document([CROSSING], [CTLE, DFE], outcomes, "make crossed-corners")
    assert failures == []
    assert "| ctle_ac | boost_db | ≥ 11 dB (stretch) | 9, missed |" in text
    assert "Stretch rows missed" in text


def test_document_counts_an_absent_run():
    text, failures = crossed.document([CROSSING], [DFE], {}, "make crossed-corners")
    assert "| dfe_settle | settle_ps | ≤ 80 ps | not run |" in text
    assert failures


# slots

def test_slots_never_exceed_count_and_serve_in_order():
    slots = crossed.Slots(2)
    lock = threading.Lock()
    state = {"busy": 0, "peak": 0}
    started = []

    def work(name, need):
        def body():
            with lock:
                state["busy"] += need
                state["peak"] = max(state["peak"], state["busy"])
                started.append(name)
            time.sleep(0.05)
            with lock:
                state["busy"] -= need
        return body

    plan = [("a", 1), ("b", 1), ("wide", 2), ("c", 1), ("d", 1)]
    threads = []
    for name, need in plan:
        thread = threading.Thread(target=slots.run, args=(need, work(name, need)))
        thread.start()
        threads.append(thread)
        time.sleep(0.01)
    for thread in threads:
        thread.join()
    assert state["peak"] == 2
    assert started.index("wide") < started.index("c")
