import json
import pathlib

import pytest

from benches import plot_margin_scan as scan
from benches.plot_training import read_trace

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "margin_scan"
THREE_CODES = CASES / "three_codes.csv"
# word counts of the hand-written trace, far shorter than the controller's
SMALL = {"SETTLE_WORDS": 1, "ADAPT_WORDS": 3, "STEP_LIMIT": 4, "CODE_LIMIT": 30}


def margins_of(path, constants=SMALL, count=3):
    return scan.code_margins(read_trace(path), constants, count)


def write_trace(path, rows):
    lines = ["word,phase,pole,mix,tap,margin"]
    lines += [f"{word},{phase},{pole},{mix},0,{margin}" for word, (phase, pole, mix, margin) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")


def full_scan(verticals, lead=1088):
    """Rows of a 32-code scan at the controller's word counts, each code with upper v // 2."""
    rows = [("calibration", 0, 4, 0)] * 3 + [("scan", 0, 4, 0)]
    for code, vertical in enumerate(verticals):
        upper = vertical // 2
        lower = upper - vertical
        steps = [value for value in range(upper + 1) for _ in range(3)]
        steps += [value for value in range(0, lower - 1, -1) for _ in range(3)]
        rows += [("scan", code // 8, code % 8, value) for value in [5] * lead + steps]
    rows += [("scan", 3, 7, 9)] + [("calibration", 0, 3, 0)] * 2 + [("done", 0, 3, 0)]
    return rows


# word counts

def test_constants_are_read_from_the_rtl():
    constants = scan.scan_constants(scan.SCAN_SOURCE.read_text())
    assert constants == {"SETTLE_WORDS": 64, "ADAPT_WORDS": 1024, "STEP_LIMIT": 256, "CODE_LIMIT": 4096}


def test_missing_constant_fails():
    text = scan.SCAN_SOURCE.read_text().replace("STEP_LIMIT", "STEP_WORDS_MAX")
    with pytest.raises(scan.ScanError):
        scan.scan_constants(text)


# per-code margins

def test_known_margins_of_a_hand_written_trace():
    margins = margins_of(THREE_CODES)
    found = [(m.name, m.upper, m.lower, m.vertical, m.failure) for m in margins]
    assert found == [("p0m0", 3, -2, 5, ""), ("p0m1", 4, -3, 7, ""), ("p0m2", 6, -2, 8, "step timed out")]
    assert [m.first_word for m in margins] == [3, 19, 39]


def test_picked_code_skips_the_timed_out_one():
    best = scan.picked(margins_of(THREE_CODES))
    assert (best.pole, best.mix, best.vertical) == (0, 1, 7)


def margin(code, vertical, failure=""):
    return scan.CodeMargin(pole=code // 8, mix=code % 8, upper=vertical - 10, lower=-10,
                           first_word=0, words=100, failure=failure)


def test_pick_in_either_order_and_first_of_a_tie():
    small, large = margin(0, 30), margin(1, 45)
    assert scan.picked([small, large]) is large
    assert scan.picked([large, small]) is large
    twin = margin(2, 45)
    assert scan.picked([large, twin]) is large
    assert scan.picked([twin, large]) is twin
    assert scan.picked([small, margin(3, 90, "code timed out")]) is small
    assert scan.picked([margin(3, 90, "step timed out")]) is None


def test_upper_edge_at_zero_and_upper_time_out(tmp_path):
    rows = [("calibration", 0, 4, 0), ("scan", 0, 4, 0)]
    rows += [("scan", 0, 0, value) for value in [0, 0, 1, 2] + [0, 0, 0, -1, -1, -2]]
    rows += [("scan", 0, 1, value) for value in [2, 0, 1, 1] + [0, 0, 1, 1, 2, 2, 3, 3]]
    rows += [("calibration", 0, 0, 0)]
    path = tmp_path / "trace.csv"
    write_trace(path, rows)
    closed, open_ended = margins_of(path, count=2)
    assert (closed.upper, closed.lower, closed.vertical, closed.valid) == (0, -2, 2, True)
    assert (open_ended.upper, open_ended.failure) == (3, "upper edge timed out")


def test_code_time_out(tmp_path):
    rows = [("calibration", 0, 4, 0), ("scan", 0, 4, 0)]
    rows += [("scan", 0, 0, value) for value in [0] * 4 + [0, 0, 1, 1, 2] + [0, 0, 0] + [-1] * 20]
    rows += [("calibration", 0, 0, 0)]
    path = tmp_path / "trace.csv"
    write_trace(path, rows)
    (only,) = margins_of(path, count=1)
    assert only.failure == "code timed out"


# against the controller's result

def test_result_check():
    margins = margins_of(THREE_CODES)
    scan.check_against_result(margins, {"pole": 0, "mix": 1, "scan_margin": 7, "scan_fail": 0})
    for wrong in ({"pole": 0, "mix": 2, "scan_margin": 7, "scan_fail": 0},
                  {"pole": 0, "mix": 1, "scan_margin": 8, "scan_fail": 0},
                  {"pole": 0, "mix": 1, "scan_margin": 7, "scan_fail": 1},
                  {"scan_fail": 0}):
        with pytest.raises(scan.ScanError):
            scan.check_against_result(margins, wrong)


# garbled traces

def broken(tmp_path, edit):
    lines = THREE_CODES.read_text().splitlines()
    path = tmp_path / "trace.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    pytest.param(lambda lines: lines[:10] + lines[11:], id="skipped word"),
    pytest.param(lambda lines: lines[:30], id="ends in the scan"),
    pytest.param(lambda lines: [line.replace(",scan,0,1,", ",scan,0,3,") for line in lines], id="code order"),
    pytest.param(lambda lines: lines[:8] + ["7,scan,0,0,0,1"] + lines[9:], id="steps not from 0"),
    pytest.param(lambda lines: lines[:15] + ["14,scan,0,0,0,2"] + lines[16:], id="not a staircase"),
    pytest.param(lambda lines: [line.replace(",scan,", ",final,") for line in lines], id="no scan"),
])
def test_garbled_trace_fails(tmp_path, edit):
    with pytest.raises(scan.ScanError):
        margins_of(broken(tmp_path, edit))


def test_unreadable_trace_fails(tmp_path):
    path = broken(tmp_path, lambda lines: lines[:20] + [lines[20].replace(",2", ",two")] + lines[21:])
    with pytest.raises(ValueError):
        margins_of(path)


# the command

@pytest.fixture
def model_dir(tmp_path):
    # the picked code runs to both end codes, +127 and -127
    verticals = [40 + code % 5 for code in range(32)]
    verticals[13] = 254
    write_trace(tmp_path / "trace.csv", full_scan(verticals))
    (tmp_path / "codes.json").write_text(json.dumps({"pole": 1, "mix": 5, "scan_margin": 254, "scan_fail": 0}))
    (tmp_path / "params.json").write_text(json.dumps({"margin_mv_per_lsb": 2.0}))
    return tmp_path


def test_command_draws_and_prints(model_dir, capsys):
    png = model_dir / "scan.png"
    assert scan.main([str(model_dir), str(png), "--title", "case"]) == 0
    assert png.read_bytes()[:4] == b"\x89PNG"
    lines = capsys.readouterr().out.splitlines()
    assert "p1m5 127 -127 254 508.0 picked" in lines
    assert "p0m0 20 -20 40 80.0 valid" in lines
    assert len(lines) == 33


@pytest.mark.parametrize("name", ["trace.csv", "codes.json", "params.json"])
def test_command_fails_without_an_input(model_dir, name):
    (model_dir / name).unlink()
    assert scan.main([str(model_dir), str(model_dir / "scan.png")]) == 1
    assert not (model_dir / "scan.png").exists()


def test_command_fails_when_the_result_disagrees(model_dir):
    (model_dir / "codes.json").write_text(json.dumps({"pole": 1, "mix": 4, "scan_margin": 254, "scan_fail": 0}))
    assert scan.main([str(model_dir), str(model_dir / "scan.png")]) == 1


def test_command_fails_on_a_bad_dac_step(model_dir):
    (model_dir / "params.json").write_text(json.dumps({"margin_mv_per_lsb": 0}))
    assert scan.main([str(model_dir), str(model_dir / "scan.png")]) == 1
