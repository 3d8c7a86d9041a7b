"""margin_dac figures from known threshold lists, and the search log parser."""
import pytest

from benches import margin_dac
from benches.margin_dac import BenchError, figures, parse_log

CODES = list(range(-63, 64))


def uniform(step=2.5, offset=0.3):
    return {code: offset + step * code for code in CODES}


def log_for(thresholds_mv, extra=""):
    lines = ["Circuit: margin threshold", "imbalance           =  1.2e-03"]
    lines += [f"margin_threshold {code} {value * 1e-3:.6E}" for code, value in thresholds_mv.items()]
    return "\n".join(lines) + "\n" + extra + margin_dac.DONE_LINE + "\n"


def test_uniform_steps():
    result = figures(uniform())
    assert result["range_pos_mv"] == pytest.approx(157.5)
    assert result["range_neg_mv"] == pytest.approx(157.5)
    assert result["step_mean_mv"] == pytest.approx(2.5)
    assert result["step_max_mv"] == pytest.approx(2.5)
    assert result["step_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["threshold_p0_mv"] == pytest.approx(0.3)
    assert result["threshold_m63_mv"] == pytest.approx(0.3 - 157.5)
    assert result["threshold_p63_mv"] == pytest.approx(0.3 + 157.5)


def test_one_step_of_known_error():
    thresholds = uniform()
    for code in range(32, 64):
        thresholds[code] += 3.0
    result = figures(thresholds)
    mean = (126 * 2.5 + 3.0) / 126
    assert result["step_mean_mv"] == pytest.approx(mean)
    assert result["step_max_mv"] == pytest.approx(5.5)
    assert result["step_error_mv"] == pytest.approx(5.5 - mean)
    assert (result["step_max_from_code"], result["step_max_to_code"]) == (31, 32)
    assert (result["step_error_from_code"], result["step_error_to_code"]) == (31, 32)
    assert result["range_pos_mv"] == pytest.approx(157.5 + 3.0)
    assert result["range_neg_mv"] == pytest.approx(157.5)


@pytest.mark.parametrize("low, high", [(-63, 10), (10, -63)])
def test_worst_step_in_either_order(low, high):
    thresholds = uniform()
    # a larger step at one place and a smaller excess at the other
    for code in CODES:
        if code > low:
            thresholds[code] += 2.0
        if code > high:
            thresholds[code] += 1.0
    result = figures(thresholds)
    assert result["step_max_from_code"] == low
    assert result["step_error_from_code"] == low
    assert result["step_max_mv"] == pytest.approx(4.5)


@pytest.mark.parametrize("code", [-40, 40])
def test_step_out_of_order(code):
    thresholds = uniform()
    # the threshold falls by 1 mV from the code before
    for later in range(code, 64):
        thresholds[later] -= 3.5
    result = figures(thresholds)
    mean = (126 * 2.5 - 3.5) / 126
    assert result["step_mean_mv"] == pytest.approx(mean)
    assert result["step_min_mv"] == pytest.approx(-1.0)
    assert result["step_error_mv"] == pytest.approx(mean + 1.0)
    assert result["step_error_from_code"] == code - 1
    assert result["step_max_mv"] == pytest.approx(2.5)


def test_swapped_sign_shows_as_negative_range():
    result = figures(uniform(step=-2.5))
    assert result["range_pos_mv"] == pytest.approx(-157.5)
    assert result["range_neg_mv"] == pytest.approx(-157.5)
    assert result["step_max_mv"] == pytest.approx(-2.5)


@pytest.mark.parametrize("missing", [-63, 0, 63, 17])
def test_missing_code_fails(missing):
    thresholds = uniform()
    del thresholds[missing]
    with pytest.raises(BenchError):
        figures(thresholds)


def test_search_stops_are_not_failures():
    codes = margin_dac.GROUPS["positive"]
    stops = "1 : condition met: stop  when time > 3.85e-10\ntran simulation interrupted\n" * 3
    found = parse_log(log_for({code: 2.5 * code for code in codes}, stops), codes)
    assert found[63] == pytest.approx(157.5)


def test_log_parses_to_millivolts():
    thresholds = {code: 2.5 * code for code in margin_dac.GROUPS["negative"]}
    found = parse_log(log_for(thresholds), margin_dac.GROUPS["negative"])
    assert found[-1] == pytest.approx(-2.5)
    assert found[-63] == pytest.approx(-157.5)
    assert len(found) == 63


@pytest.mark.parametrize("change", [
    lambda text: text.replace("margin_threshold 5 ", "margin_threshold 5 x"),
    lambda text: text.replace("margin_threshold 5 ", "margin_threshold 5 1.0 "),
    lambda text: text.replace(margin_dac.DONE_LINE, ""),
    lambda text: text.replace("margin_threshold 5 ", "margin_unresolved 5\nmargin_threshold 99 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("margin_threshold 5 ")),
    lambda text: text + "margin_threshold 5 1.0E-02\n",
    lambda text: text + "margin_threshold 64 1.0E-02\n",
    lambda text: text.replace("Circuit", "Error: no such vector as split\nCircuit"),
    lambda text: text.replace("Circuit", "doAnalyses: TRAN:  Timestep too small; time = 1e-10\nCircuit"),
    lambda text: "",
    lambda text: text.replace("Circuit", "tran simulation interrupted\nCircuit"),
])
def test_garbled_log_fails(change):
    codes = margin_dac.GROUPS["positive"]
    text = change(log_for({code: 2.5 * code for code in codes}))
    with pytest.raises(BenchError):
        parse_log(text, codes)


def test_deck_sets_sign_and_magnitude():
    deck = margin_dac.group_deck([-5, -6], 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    block = deck[deck.index("* code -5"):deck.index("* code -6")]
    for bit, level in zip(range(7), ["0.7000", "0.0000", "0.7000", "0.0000", "0.0000", "0.0000", "0.7000"]):
        assert f"alter vmg{bit} = {level}" in block
    assert deck.splitlines()[1] == ".include /nokit/header.spice"
    assert "vdp sp cm 0" in deck and "{vdiff/2}" not in deck
    assert "xtrim xp xn tr0" in deck and ".param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0" in deck


def test_unknown_corner_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert margin_dac.main(["--corner", "nokit", "--run-dir", str(tmp_path)]) != 0


def test_signoff_inputs_come_from_the_environment(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text(".param vdd=0.665\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    found_header, found_cells, vdd, folder, spiceinit = margin_dac.corner_inputs(None, None)
    assert (found_header, found_cells, folder) == (header, cells, tmp_path / "run")
    assert vdd == pytest.approx(0.665)
    assert "set num_threads=1" in spiceinit and "/nokit/asap7/models/osdi/bsimcmg.osdi" in spiceinit
