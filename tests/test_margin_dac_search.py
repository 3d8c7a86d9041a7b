"""margin_dac search logic run in ngspice against a model slicer with a known threshold."""
import itertools
import subprocess

import pytest

from benches import margin_dac
from benches.margin_dac import BenchError, parse_log

CODE = 96


def model_cycle(level):
    """One cycle of a model slicer: decision by the sign of level - truth, and at every delay a
    split linear in it, steeper at later delays (0.15 V at 0.15 mV at 70 ps, at 3.3 mV at 15 ps).
    With soft set, the splits up to 40 ps saturate at 0.1 V instead, over about 5 mV, so far from
    the threshold they still look linear but their secant lands hundreds of millivolts off."""
    lines = [f"let level = {level}", "if level gt truth", "  let decision = 0.66", "else",
             "  let decision = -0.66", "end", "if stuck gt 0", "  let decision = 0.66", "end",
             "let cycles = cycles + 1"]
    for delay in margin_dac.SPLIT_DELAYS_PS:
        lines.append(f"let split{delay} = {gain(delay):.5e} * (level - truth) + stuck")
        if delay <= SOFT_DELAY:
            lines += ["if soft gt 0", f"  let split{delay} = 0.1 * tanh((level - truth) / 5e-3)", "end"]
    return "\n".join(lines) + "\n"


SOFT_DELAY = 40


def gain(delay):
    return 1000.0 * (delay / 70) ** 2


def run_block(tmp_path, monkeypatch, truth_mv, guess_mv, stuck=False, bracket=False, soft=False):
    monkeypatch.setattr(margin_dac, "cycle", model_cycle)
    sources = "\n".join(f"vmg{bit} mg{bit} 0 dc 0\nrmg{bit} mg{bit} 0 1k" for bit in range(8))
    control = [".control", "op", f"let truth = {truth_mv * 1e-3:.6e}", f"let stuck = {0.6 if stuck else 0}", f"let soft = {int(soft)}",
               "let cycles = 0", "let decision = 0", "let root = 0", "let typical = 70"]
    control += [f"let slope{delay} = {20.0 if soft and delay <= SOFT_DELAY else gain(delay):.5e}"
                for delay in margin_dac.SPLIT_DELAYS_PS]
    control.append(margin_dac.code_block(CODE, 0.7, False, f"{guess_mv * 1e-3:.6e}", bracket))
    control += ['echo "model_cycles $&cycles"', f'echo "{margin_dac.DONE_LINE}"', ".endc", ".end"]
    deck = tmp_path / "search.sp"
    deck.write_text("search model\n" + sources + "\n" + "\n".join(control) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def search_line(text):
    return next(line.split() for line in text.splitlines() if line.startswith("margin_search"))


def cycles(text):
    return int(float(next(line.split()[1] for line in text.splitlines() if line.startswith("model_cycles"))))


def test_guess_close_to_the_threshold_closes_on_the_first_cycle(tmp_path, monkeypatch):
    text = run_block(tmp_path, monkeypatch, truth_mv=150.0, guess_mv=150.05)
    found = parse_log(text, [CODE])
    assert found[CODE] == pytest.approx(150.0, abs=1e-3)
    assert search_line(text)[2] == "quick"
    assert cycles(text) == margin_dac.PRIME_CYCLES + 1


@pytest.mark.parametrize("offset_mv", [13.0, -13.0, 40.0])
@pytest.mark.parametrize("bracket", [False, True])
def test_decision_search_reaches_a_guess_far_off(tmp_path, monkeypatch, offset_mv, bracket):
    # the code after a faulty carry: no delay has a root within REACH_MV of the guess
    text = run_block(tmp_path, monkeypatch, truth_mv=150.0, guess_mv=150.0 + offset_mv, bracket=bracket)
    found = parse_log(text, [CODE])
    assert found[CODE] == pytest.approx(150.0, abs=margin_dac.BRACKET_MV)
    assert search_line(text)[2] == "full"
    assert cycles(text) <= margin_dac.CYCLES_PER_CODE


@pytest.mark.parametrize("offset_mv", [14.0, -14.0])
@pytest.mark.parametrize("bracket", [False, True])
def test_decision_search_rejects_a_wild_secant(tmp_path, monkeypatch, offset_mv, bracket):
    # at 14 mV the soft splits give a secant root about 340 mV off, beyond the bracket's reach
    text = run_block(tmp_path, monkeypatch, truth_mv=150.0, guess_mv=150.0 + offset_mv, bracket=bracket, soft=True)
    found = parse_log(text, [CODE])
    assert found[CODE] == pytest.approx(150.0, abs=margin_dac.BRACKET_MV)
    line = search_line(text)
    assert line[2] == "full" and float(line[5]) > 0
    assert cycles(text) <= margin_dac.CYCLES_PER_CODE


def test_slicer_without_a_threshold_stays_unresolved(tmp_path, monkeypatch):
    text = run_block(tmp_path, monkeypatch, truth_mv=150.0, guess_mv=150.0, stuck=True)
    assert f"margin_unresolved {CODE}" in text
    with pytest.raises(BenchError, match=f"no threshold at code {CODE}"):
        parse_log(text, [CODE])
    assert cycles(text) <= margin_dac.CYCLES_PER_CODE


def test_secant_reach_only_in_the_decision_search():
    reach = f"abs(root - level) gt {margin_dac.SECANT_REACH_MV * 1e-3:.4e}"
    assert reach not in margin_dac.probe_pair()
    assert reach in margin_dac.probe_pair(margin_dac.SECANT_REACH_MV)
    assert reach in margin_dac.full_search(1)
    deck = margin_dac.search_deck([0, 1], 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    warmup = deck[deck.index("* code 0\n"):deck.index("* code 1\n")]
    assert reach not in warmup[:warmup.index("let first_level")]
    # a rejected pair leaves the slopes as they were
    pair = margin_dac.probe_pair(margin_dac.SECANT_REACH_MV)
    assert pair.index("let update = 0") < pair.index("if (update gt 0)")


def nutmeg(expression):
    return expression.replace(" gt ", " > ").replace(" or ", " or ")


def evaluate(lines, values):
    scope = dict(values)
    for line in lines:
        name, expression = line.removeprefix("let ").split(" = ", 1)
        scope[name] = eval(nutmeg(expression), {"abs": abs}, scope)
    return scope


NAMES = ["recent1", "recent2", "recent3", "recent4"]


@pytest.mark.parametrize("values, median", [
    ((1.5, -13.0, 1.4, 1.6), 1.45),
    ((2.0, 2.0, 2.0, 2.0), 2.0),
    ((-1.1, -1.3, -9.0, -1.2), -1.25),
    ((1.0, 2.0, 3.0, 40.0), 2.5),
])
def test_median_in_any_order(values, median):
    for order in itertools.permutations(values):
        scope = evaluate(margin_dac.median_lines("median_step", NAMES), dict(zip(NAMES, order)))
        assert scope["median_step"] == pytest.approx(median)


def test_median_needs_all_four_steps():
    with pytest.raises(NameError):
        evaluate(margin_dac.median_lines("median_step", NAMES), {"recent1": 1.0, "recent2": 1.0, "recent3": 1.0})


@pytest.mark.parametrize("values, outlier", [
    ((1.5e-3, -13e-3, 1.4e-3, 1.6e-3), True),
    ((1.5e-3, 14.6e-3, 1.4e-3, 1.6e-3), True),
    ((0.6e-3, 3.5e-3, 1.4e-3, 4.9e-3), False),
    ((-1.1e-3, -1.3e-3, -9.0e-3, -1.2e-3), True),
    ((-1.1e-3, -1.3e-3, -5.0e-3, -1.2e-3), False),
])
def test_outlier_needs_a_step_far_from_the_median(values, outlier):
    for order in itertools.permutations(values):
        scope = evaluate(margin_dac.median_lines("median_step", NAMES), dict(zip(NAMES, order)))
        assert eval(nutmeg(margin_dac.outlier_test("median_step", NAMES)), {"abs": abs}, scope) == outlier


def test_median_agrees_in_ngspice(tmp_path):
    control = [".control", "op"] + [f"let {name} = {value}" for name, value in zip(NAMES, (1.5e-3, -13e-3, 1.4e-3, 1.7e-3))]
    control += margin_dac.median_lines("median_step", NAMES)
    control += [f"if {margin_dac.outlier_test('median_step', NAMES)}", '  echo "outlier"', "end",
                'echo "median $&median_step"', ".endc", ".end"]
    deck = tmp_path / "median.sp"
    deck.write_text("median\nr1 a 0 1k\nv1 a 0 dc 1\n" + "\n".join(control) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    line = next(line for line in result.stdout.splitlines() if line.startswith("median "))
    assert float(line.split()[1]) == pytest.approx(1.45e-3)
    assert "outlier" in result.stdout.splitlines()


def test_trend_is_the_mean_unless_a_step_is_an_outlier():
    deck = margin_dac.search_deck(list(range(0, 8)), 0.7, "/nokit/header.spice", "/nokit/cells.spice")
    before = deck[deck.index("* code 3\n"):deck.index("* code 4\n")]
    after = deck[deck.index("* code 4\n"):deck.index("* code 5\n")]
    # mean since the first code over the first three steps, then over the last four
    assert "let mean_step = (center - first) / 3" in before
    assert "median_step" not in before
    assert after.index("let recent1 = (center - last) / 1") < after.index("let mean_step = (center - back3) / 4")
    assert after.index("let mean_step = (center - back3) / 4") < after.index("let mean_step = median_step")
    assert after.index("let recent2 = recent1") < after.index("let recent1 = (center - last)")
