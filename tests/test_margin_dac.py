"""margin_dac figures from known threshold lists, and the search log parser."""
import pytest

from benches import margin_dac
from benches.margin_dac import BenchError, figures, parse_log

CODES = list(range(-127, 128))
POSITIVE = list(range(0, 128))
NEGATIVE = list(range(-1, -128, -1))


def uniform(step=2.5, offset=0.3):
    return {code: offset + step * code for code in CODES}


def log_for(thresholds_mv, extra=""):
    lines = ["Circuit: margin threshold", "imbalance           =  1.2e-03"]
    lines += [f"margin_threshold {code} {value * 1e-3:.6E}" for code, value in thresholds_mv.items()]
    return "\n".join(lines) + "\n" + extra + margin_dac.DONE_LINE + "\n"


def test_uniform_steps():
    result = figures(uniform())
    assert result["range_pos_mv"] == pytest.approx(317.5)
    assert result["range_neg_mv"] == pytest.approx(317.5)
    assert result["step_mean_mv"] == pytest.approx(2.5)
    assert result["step_max_mv"] == pytest.approx(2.5)
    assert result["step_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["threshold_p0_mv"] == pytest.approx(0.3)
    assert result["threshold_m127_mv"] == pytest.approx(0.3 - 317.5)
    assert result["threshold_p127_mv"] == pytest.approx(0.3 + 317.5)


def test_one_step_of_known_error():
    thresholds = uniform()
    for code in range(64, 128):
        thresholds[code] += 3.0
    result = figures(thresholds)
    mean = (254 * 2.5 + 3.0) / 254
    assert result["step_mean_mv"] == pytest.approx(mean)
    assert result["step_max_mv"] == pytest.approx(5.5)
    assert result["step_error_mv"] == pytest.approx(5.5 - mean)
    assert (result["step_max_from_code"], result["step_max_to_code"]) == (63, 64)
    assert (result["step_error_from_code"], result["step_error_to_code"]) == (63, 64)
    assert result["range_pos_mv"] == pytest.approx(317.5 + 3.0)
    assert result["range_neg_mv"] == pytest.approx(317.5)


@pytest.mark.parametrize("low, high", [(-127, 10), (10, -127), (-64, 100), (100, -64)])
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


@pytest.mark.parametrize("code", [-40, 40, 96])
def test_step_out_of_order(code):
    thresholds = uniform()
    # the threshold falls by 1 mV from the code before
    for later in range(code, 128):
        thresholds[later] -= 3.5
    result = figures(thresholds)
    mean = (254 * 2.5 - 3.5) / 254
    assert result["step_mean_mv"] == pytest.approx(mean)
    assert result["step_min_mv"] == pytest.approx(-1.0)
    assert result["step_error_mv"] == pytest.approx(mean + 1.0)
    assert result["step_error_from_code"] == code - 1
    assert result["step_max_mv"] == pytest.approx(2.5)


def test_swapped_sign_shows_as_negative_range():
    result = figures(uniform(step=-2.5))
    assert result["range_pos_mv"] == pytest.approx(-317.5)
    assert result["range_neg_mv"] == pytest.approx(-317.5)
    assert result["step_max_mv"] == pytest.approx(-2.5)


@pytest.mark.parametrize("missing", [-127, -64, 0, 63, 127, 17])
def test_missing_code_fails(missing):
    thresholds = uniform()
    del thresholds[missing]
    with pytest.raises(BenchError):
        figures(thresholds)


def test_search_stops_are_not_failures():
    codes = margin_dac.ORDER
    stops = "1 : condition met: stop  when time > 3.85e-10\ntran simulation interrupted\n" * 3
    found = parse_log(log_for({code: 2.5 * code for code in codes}, stops), codes)
    assert found[127] == pytest.approx(317.5)


def test_log_parses_to_millivolts():
    thresholds = {code: 2.5 * code for code in margin_dac.ORDER}
    found = parse_log(log_for(thresholds), margin_dac.ORDER)
    assert found[-1] == pytest.approx(-2.5)
    assert found[-127] == pytest.approx(-317.5)
    assert found[64] == pytest.approx(160.0)
    assert len(found) == 255


@pytest.mark.parametrize("change", [
    lambda text: text.replace("margin_threshold 5 ", "margin_threshold 5 x"),
    lambda text: text.replace("margin_threshold 5 ", "margin_threshold 5 1.0 "),
    lambda text: text.replace(margin_dac.DONE_LINE, ""),
    lambda text: text.replace("margin_threshold 5 ", "margin_unresolved 5\nmargin_threshold 99 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("margin_threshold 5 ")),
    lambda text: text + "margin_threshold 5 1.0E-02\n",
    lambda text: text + "margin_threshold 128 1.0E-02\n",
    lambda text: text.replace("Circuit", "Error: no such vector as split\nCircuit"),
    lambda text: text.replace("Circuit", "doAnalyses: TRAN:  Timestep too small; time = 1e-10\nCircuit"),
    lambda text: "",
    lambda text: text.replace("Circuit", "tran simulation interrupted\nCircuit"),
])
def test_garbled_log_fails(change):
    codes = margin_dac.ORDER
    text = change(log_for({code: 2.5 * code for code in codes}))
    with pytest.raises(BenchError):
        parse_log(text, codes)


def test_deck_sets_sign_and_magnitude():
    deck = margin_dac.search_deck([-5, -6, -100], 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    block = deck[deck.index("* code -5"):deck.index("* code -6")]
    levels = ["0.7000", "0.0000", "0.7000", "0.0000", "0.0000", "0.0000", "0.0000", "0.7000"]
    for bit, level in enumerate(levels):
        assert f"alter vmg{bit} = {level}" in block
    block = deck[deck.index("* code -100"):]
    levels = ["0.0000", "0.0000", "0.7000", "0.0000", "0.0000", "0.7000", "0.7000", "0.7000"]
    for bit, level in enumerate(levels):
        assert f"alter vmg{bit} = {level}" in block
    assert "alter vmg8" not in deck
    assert "xmargin xp xn mg0 mg1 mg2 mg3 mg4 mg5 mg6 mg7 vbn" in deck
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
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    name, found_header, found_cells, vdd, folder, spiceinit = margin_dac.corner_inputs(None, None)
    assert name == "ss_cold"
    assert (found_header, found_cells, folder) == (header, cells, tmp_path / "run")
    assert vdd == pytest.approx(0.665)
    assert "set num_threads=1" in spiceinit and "/nokit/asap7/models/osdi/bsimcmg.osdi" in spiceinit


def sweep_figures(step_max, step_error):
    return {"step_max_mv": step_max, "step_error_mv": step_error, "step_mean_mv": 2.5, "step_max_from_code": 63,
            "step_error_from_code": -90}


def summer_figures(step_max, step_error):
    return {"top_step_max_mv": step_max, "top_step_error_mv": step_error, "top_step_max_from_code": 119,
            "top_step_error_from_code": 121, "top_run_spread_mv": 0.4}


@pytest.mark.parametrize("sweep, summer, step_max, step_error", [
    ((4.0, 1.5), (3.0, 0.5), 4.0, 1.5),
    ((3.0, 0.5), (4.0, 1.5), 4.0, 1.5),
    ((4.0, 0.5), (3.0, 1.5), 4.0, 1.5),
    ((3.0, 1.5), (4.0, 0.5), 4.0, 1.5),
])
def test_merge_keeps_the_larger_step(sweep, summer, step_max, step_error):
    merged = margin_dac.merge(sweep_figures(*sweep), summer_figures(*summer))
    assert merged["step_max_mv"] == pytest.approx(step_max)
    assert merged["step_error_mv"] == pytest.approx(step_error)
    assert merged["sweep_step_max_mv"] == pytest.approx(sweep[0])
    assert merged["sweep_step_error_mv"] == pytest.approx(sweep[1])
    assert merged["top_step_max_mv"] == pytest.approx(summer[0])
    assert merged["top_run_spread_mv"] == pytest.approx(0.4)
    assert merged["step_mean_mv"] == pytest.approx(2.5)
    # the code pair follows the part that gave the figure
    sweep_codes = sweep_figures(*sweep)
    assert merged["step_max_from_code"] == (119 if summer[0] > sweep[0] else sweep_codes["step_max_from_code"])
    assert merged["step_error_from_code"] == (121 if summer[1] > sweep[1] else sweep_codes["step_error_from_code"])
    if summer[1] > sweep[1]:
        assert merged["step_error_to_code"] == 122


def test_merge_leaves_its_inputs():
    sweep = sweep_figures(3.0, 0.5)
    summer = summer_figures(4.0, 1.5)
    margin_dac.merge(sweep, summer)
    assert sweep == sweep_figures(3.0, 0.5) and summer == summer_figures(4.0, 1.5)


def test_one_transient_over_every_code():
    deck = margin_dac.search_deck(margin_dac.ORDER, 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    assert deck.count("\ntran ") == 1
    assert [int(line.split()[2]) for line in deck.splitlines() if line.startswith("* code ")] == margin_dac.ORDER
    assert sorted(margin_dac.ORDER) == CODES


def test_warm_up_at_the_start_and_at_the_sign_flip():
    assert margin_dac.runs_of(margin_dac.ORDER) == [POSITIVE, NEGATIVE]
    assert margin_dac.runs_of([3, 4, -4, -5, 6]) == [[3, 4], [-4, -5], [6]]
    deck = margin_dac.search_deck([0, 1, 2, -1, -2], 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    warm = f"repeat {margin_dac.WARMUP_ROUNDS}"
    blocks = {code: deck[deck.index(f"* code {code}\n"):] for code in (0, 1, 2, -1, -2)}
    for code, block in blocks.items():
        own = block[:block.index("* code", 1)] if "* code" in block[1:] else block
        assert (warm in own) == (code in (0, -1))


@pytest.mark.parametrize("magnitude, zeros", [(1, 0), (2, 1), (12, 2), (64, 6), (96, 5), (127, 0)])
def test_trailing_zeros(magnitude, zeros):
    assert margin_dac.trailing_zeros(magnitude) == zeros


def test_guess_follows_the_step_of_the_same_bits():
    deck = margin_dac.search_deck(list(range(0, 9)), 0.7, "/nokit/header.spice", "/nokit/cells.spice")

    def guess(code):
        block = deck[deck.index(f"* code {code}\n"):]
        return next(line for line in block.splitlines() if line.startswith("let center = "))

    # the first step of each kind goes on the mean step, later ones on the last of their kind
    assert guess(1) == "let center = last + mean_step * 1"
    assert guess(2) == "let center = last + mean_step * 1"
    assert guess(3) == "let center = last + step0 + mean_step - mean0"
    assert guess(6) == "let center = last + step1 + mean_step - mean1"
    assert guess(8) == "let center = last + mean_step * 1"
    block = deck[deck.index("* code 3\n"):deck.index("* code 4\n")]
    assert "let step0 = center - last" in block


def test_bracket_search_skips_the_quick_root():
    quick = margin_dac.search_deck([0, 1], 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    slow = margin_dac.search_deck([0, 1], 0.7, "/nokit/header.spice", "/nokit/cells.spice", bracket=True)
    assert "let quick = 0\nif quick gt 0" in slow
    assert "let quick = 0\nif quick gt 0" not in quick


def test_quick_root_needs_a_late_delay():
    deck = margin_dac.search_deck([0, 1], 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    block = deck[deck.index("* code 1\n"):]
    assert f"if quick lt (typical - {margin_dac.DELAY_SLACK_PS})" in block
    assert "if (accept gt 0) and (abs(root - level) lt" in block
    # the delay of each accepted code becomes the reference for the next
    assert block.index("let typical = quick") > block.index("if quick gt 0")


def test_prime_clears_the_slicer_memory():
    # the slicer's last decision shifts its threshold by up to about 10 mV at ss_hot
    assert margin_dac.PRIME_MV >= 15
    deck = margin_dac.search_deck([0, 1], 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    assert f"let level = center - {margin_dac.PRIME_MV * 1e-3:.4e}" in deck
    # the decision before last still counts near the top of the ss_hot range
    assert margin_dac.PRIME_CYCLES >= 2
    assert margin_dac.prime_lines("center").count("let level = center - depth") == margin_dac.PRIME_CYCLES


def test_every_measured_cycle_follows_a_prime():
    # a narrow 0 leaves slicer E in another state than a clear one, so the prime is unconditional
    deck = margin_dac.search_deck([0, 1, 2], 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    block = deck[deck.index("* code 1\n"):deck.index("* code 2\n")]
    prime = "let level = center - depth"
    first = f"let level = center - {margin_dac.PROBE_HIGH_MV * 1e-3:.4e}"
    refine = f"let level = center - {margin_dac.REFINE_MV * 1e-3:.4e}"
    assert block.index(prime) < block.index(first) < block.index("while refines lt")
    loop = block[block.index("while refines lt"):]
    assert loop.index(prime) < loop.index(refine)
    assert "if decision gt 0\nlet depth" not in deck
    assert "if last_decision gt 0\nlet depth" not in deck
    assert deck.count("let depth = depth * 2") > 0


def test_each_probe_follows_a_settle_cycle():
    settle = f"let level = center - {margin_dac.PRIME_MV * 1e-3:.4e}"
    low = f"let level = center - {margin_dac.PROBE_LOW_MV * 1e-3:.4e}"
    high = f"let level = center - {margin_dac.PROBE_HIGH_MV * 1e-3:.4e}"
    pair = margin_dac.probe_pair()
    assert pair.count(settle) == 2
    assert pair.index(settle) < pair.index(low) < pair.rindex(settle) < pair.index(high)


def test_first_cycle_can_close_a_code():
    deck = margin_dac.search_deck([0, 1], 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    block = deck[deck.index("* code 1\n"):]
    accept = block[block.index("let quick = first_delay"):]
    before = block[:block.index("let quick = first_delay")]
    assert f"(first_delay ge (typical - {margin_dac.DELAY_SLACK_PS}))" in before.rstrip().splitlines()[-1]
    assert f"(abs(root - level) lt {margin_dac.QUICK_WINDOW_MV * 1e-3:.4e})" in before.rstrip().splitlines()[-1]
    # the refinement is skipped, and the code still goes through the quick acceptance
    assert accept.index(f"let refines = {margin_dac.REFINE_TRIES}") < accept.index("while refines lt")


def test_solver_counts_come_from_the_log():
    text = "Transient iterations = 28954\nTransient timepoints = 8905\nAccepted timepoints = 8905\n"
    assert margin_dac.solver_counts(text) == {"transient_points": 8905, "newton_iterations": 28954}
    with pytest.raises(BenchError):
        margin_dac.solver_counts(text.replace("Transient timepoints", "Transient points"))
    with pytest.raises(BenchError):
        margin_dac.solver_counts(text + text)
