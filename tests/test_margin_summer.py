"""margin_summer figures, log parser and deck, from known thresholds and made-up logs."""
import pytest

from benches import margin_summer
from benches.margin_summer import SummerError, figures, parse_log, steps

UP = margin_summer.RUNS["up"]
DOWN = margin_summer.RUNS["down"]
HEADER = "/nokit/header.spice"
CELLS = "/nokit/cells.spice"


def rising(codes, step=2.0, offset=0.4):
    return {code: offset + step * code for code in codes}


def raise_from(thresholds, code, amount):
    for later in thresholds:
        if later >= code:
            thresholds[later] += amount
    return thresholds


def log_for(run, thresholds_mv, extra="", failures=0, unprimed=0):
    lines = ["Circuit: margin_summer: slicer E's threshold at the I summer output",
             "Doing analysis at TEMP = 27.000000"]
    lines += [f"margin_summer_threshold {run} {code} {value * 1e-3:.6e} {value * 1.1e-3:.6e} 9"
              for code, value in thresholds_mv.items()]
    lines += [f"margin_summer_failures {failures}", f"margin_summer_unprimed {unprimed}"]
    return "\n".join(lines) + "\n" + extra + margin_summer.DONE_LINE + "\n"


def before_failures(line):
    return lambda text: text.replace("margin_summer_failures", f"{line}\nmargin_summer_failures")


def code_block(deck, run, code):
    block = deck[deck.index(f"* {run} code {code}\n"):]
    following = block.find(f"\n* {run} code ")
    return block[:following + 1] if following > 0 else block


def test_uniform_steps():
    result = figures({"up": rising(UP), "down": rising(DOWN)}, 1.5)
    assert result["top_step_max_mv"] == pytest.approx(2.0)
    assert result["top_step_error_mv"] == pytest.approx(0.5)
    assert result["top_up_step_error_mv"] == pytest.approx(0.5)
    assert result["top_down_step_error_mv"] == pytest.approx(0.5)
    assert result["top_run_spread_mv"] == pytest.approx(0.0, abs=1e-9)


def test_falling_thresholds_show_as_negative_steps():
    result = figures({"up": rising(UP, step=-2.0), "down": rising(DOWN, step=-2.0)}, 1.5)
    assert result["top_step_max_mv"] == pytest.approx(-2.0)
    assert result["top_step_error_mv"] == pytest.approx(3.5)


@pytest.mark.parametrize("large_run, small_run", [("up", "down"), ("down", "up")])
def test_worst_step_in_either_run(large_run, small_run):
    runs = {"up": rising(UP), "down": rising(DOWN)}
    raise_from(runs[large_run], 120, 3.0)
    raise_from(runs[small_run], 116, 1.0)
    result = figures(runs, 1.5)
    assert result["top_step_max_mv"] == pytest.approx(5.0)
    assert result["top_step_max_from_code"] == 119
    assert result["top_step_error_mv"] == pytest.approx(3.5)
    assert result["top_step_error_from_code"] == 119
    assert result[f"top_{large_run}_step_error_mv"] == pytest.approx(3.5)
    assert result[f"top_{small_run}_step_error_mv"] == pytest.approx(1.5)
    assert result["top_run_spread_mv"] == pytest.approx(2.0)


def test_run_spread_at_one_code():
    down = rising(DOWN)
    down[121] -= 0.7
    result = figures({"up": rising(UP), "down": down}, 2.0)
    assert result["top_run_spread_mv"] == pytest.approx(0.7)
    assert result["top_up_step_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["top_down_step_error_mv"] == pytest.approx(0.7)
    assert result["top_step_error_from_code"] in (120, 121)


@pytest.mark.parametrize("lone", [{}, {120: 144.0}, {118: 140.0, 120: 144.0}])
def test_run_without_adjacent_codes_fails(lone):
    with pytest.raises(SummerError):
        figures({"up": rising(UP), "down": lone}, 2.0)
    with pytest.raises(SummerError):
        figures({"up": lone}, 2.0)


def test_steps_in_code_order():
    assert steps({127: 10.0, 126: 8.0, 125: 7.5}) == [(0.5, 125), (2.0, 126)]
    found = steps(rising(DOWN))
    assert [code for _, code in found] == list(range(112, 127))
    assert [step for step, _ in found] == pytest.approx([2.0] * 15)


def test_no_step_across_a_gap():
    assert steps({112: 0.0, 113: 2.0, 115: 6.0, 116: 9.0}) == [(2.0, 112), (3.0, 115)]
    assert steps({112: 0.0, 114: 4.0}) == []


@pytest.mark.parametrize("run, codes", margin_summer.RUNS.items())
def test_log_parses_to_millivolts(run, codes):
    found = parse_log(log_for(run, rising(codes)), run, codes)
    sign = 1 if codes[0] > 0 else -1
    assert sorted(found) == sorted(codes) == sorted(sign * code for code in range(112, 128))
    assert found[sign * 112] == pytest.approx(0.4 + sign * 224.0)
    assert found[sign * 127] == pytest.approx(0.4 + sign * 254.0)


def test_search_stops_are_not_failures():
    stops = "1 : condition met: stop  when time > 3.85e-10\ntran simulation interrupted\n" * 3
    found = parse_log(log_for("up", rising(UP), stops), "up", UP)
    assert found[120] == pytest.approx(240.4)


@pytest.mark.parametrize("change", [
    lambda text: "\n".join(line for line in text.splitlines()
                           if not line.startswith("margin_summer_threshold up 120 ")),
    before_failures("margin_summer_threshold up 111 1.0e-01 1.1e-01 9"),
    before_failures("margin_summer_threshold up 128 1.0e-01 1.1e-01 9"),
    before_failures("margin_summer_threshold up 120 1.0e-01 1.1e-01 9"),
    lambda text: text.replace("margin_summer_threshold up 120 ", "margin_summer_threshold up 120 x"),
    lambda text: text.replace("margin_summer_threshold up 120 ", "margin_summer_threshold up 120 1.0e-01 "),
    lambda text: text.replace("margin_summer_threshold up ", "margin_summer_threshold down "),
    before_failures("margin_summer_unresolved up 120"),
    before_failures("margin_summer_no_crossing 1.2150e-09"),
    lambda text: text.replace("margin_summer_failures 0", "margin_summer_failures 1"),
    lambda text: text.replace("margin_summer_unprimed 0", "margin_summer_unprimed 2"),
    lambda text: text.replace(margin_summer.DONE_LINE, ""),
    lambda text: text.replace("Circuit", "Error: no such vector de\nCircuit"),
    lambda text: text.replace("Circuit", "doAnalyses: TRAN:  Timestep too small; time = 1e-10\nCircuit"),
    lambda text: text.replace("Circuit", "tran simulation interrupted\nCircuit"),
    lambda text: text.replace("Circuit", "1 : condition met: stop  when time > 3.85e-10\n"
                                         "tran simulation interrupted\ntran simulation interrupted\nCircuit"),
    lambda text: "",
])
def test_garbled_log_fails(change):
    text = change(log_for("up", rising(UP)))
    with pytest.raises(SummerError):
        parse_log(text, "up", UP)


def test_one_transient_over_every_code():
    for run, codes in margin_summer.RUNS.items():
        deck = margin_summer.deck(run, codes, 0.7, HEADER, CELLS)
        assert deck.count("\ntran ") == 1
        assert [int(line.split()[3]) for line in deck.splitlines() if line.startswith(f"* {run} code ")] == codes
    assert sorted(UP) == sorted(DOWN) == list(range(112, 128))


@pytest.mark.parametrize("code, high_bits", [(112, (4, 5, 6)), (127, (0, 1, 2, 3, 4, 5, 6)), (120, (3, 4, 5, 6))])
def test_code_sets_sign_and_magnitude(code, high_bits):
    deck = margin_summer.control("up", UP, 0.7)
    block = code_block(deck, "up", code)
    for bit in range(8):
        level = "0.7000" if bit in high_bits else "0.0000"
        assert f"alter vmg{bit} = {level}" in block
    assert "alter vmg8" not in deck


def test_every_tested_cycle_follows_a_prime():
    assert margin_summer.PRIME_CYCLES >= 2
    deck = margin_summer.control("down", DOWN, 0.7)
    for code in DOWN:
        block = code_block(deck, "down", code)
        assert block.count("meas tran crossing") == 1
        loop = block[block.index("while decisions lt"):block.index("meas tran crossing")]
        levels = [line for line in loop.splitlines() if line.startswith("let level = ")]
        assert levels == ["let level = trial - depth"] * margin_summer.PRIME_CYCLES + ["let level = trial"]
        assert loop.index(f"repeat {margin_summer.PRIME_TRIES}") < loop.index("let level = trial - depth")


def test_prime_depth_doubles():
    prime = margin_summer.prime_lines("trial")
    assert prime.startswith(f"let depth = {margin_summer.PRIME_MV * 1e-3:.4e}\n")
    assert prime.count("let depth = depth * 2") == 1
    assert prime.rindex("let level = trial - depth") < prime.index("let depth = depth * 2")


def test_warm_up_only_before_the_first_code():
    deck = margin_summer.control("down", DOWN, 0.7)
    warm = "let level = 0\n"
    assert code_block(deck, "down", 127).count(warm) == margin_summer.WARMUP_CYCLES
    assert all(warm not in code_block(deck, "down", code) for code in DOWN[1:])


def test_deck_includes_the_kit():
    deck = margin_summer.deck("up", UP, 0.7, HEADER, CELLS)
    lines = deck.splitlines()
    assert lines[1] == f".include {HEADER}"
    assert lines[2] == f".include {CELLS}"
    assert "xmargin xe_p xe_n mg0 mg1 mg2 mg3 mg4 mg5 mg6 mg7 vbn" in deck
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert lines.index(".control") < lines.index(".endc")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_threshold_not_finite_fails(value):
    text = log_for("up", rising(UP))
    text = "\n".join(f"margin_summer_threshold up 120 {value} 1.0e-01 9" if line.startswith("margin_summer_threshold up 120 ")
                     else line for line in text.splitlines()) + "\n"
    with pytest.raises(SummerError):
        parse_log(text, "up", UP)


@pytest.mark.parametrize("run", margin_summer.RUNS)
def test_operating_point_at_the_first_code(run):
    codes = margin_summer.RUNS[run]
    deck = margin_summer.deck(run, codes, 0.7, HEADER, CELLS)
    body = deck[:deck.index(".control")]
    for bit, level in enumerate(margin_summer.code_bits(codes[0], margin_summer.MAGNITUDE_BITS)):
        assert f"vmg{bit} mg{bit} 0 {level * 0.7:.4f}\n" in body
    assert "vmg7 mg7 0 0.7000\n" in body if codes[0] < 0 else "vmg7 mg7 0 0.0000\n" in body
    assert code_block(deck, run, codes[0]).count("let level = 0\n") == margin_summer.WARMUP_CYCLES
