"""Slicer threshold search on a stand-in slicer of known thresholds, and on garbled ngspice logs."""

import importlib.util
import pathlib
import re
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "blocks" / "slicer_threshold.py"

_spec = importlib.util.spec_from_file_location("slicer_threshold", SCRIPT)
slicer_threshold = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(slicer_threshold)

VDD = 0.7
TRIM_LSB = 3.2e-3
MARGIN_LSB = 2.35e-3


def sign_magnitude(bits):
    magnitude = sum(bit << k for k, bit in enumerate(bits[:-1]))
    return -magnitude if bits[-1] else magnitude


def log_line(name, value):
    return f"{name:<20}=  {value:.6e}\n"


class StandIn:
    """Takes the place of run_deck.sh: reads the deck's level and codes, writes the log ngspice would.

    The threshold is offset + trim(code) + margin(code), and q = 1 above it
    (below it when `inverted`). A mismatch include holds its offset as
    `* offset VOLTS`.
    """

    def __init__(self, trim=None, margin=None, offset=0.0, inverted=False):
        self.trim = trim or (lambda code: TRIM_LSB * code)
        self.margin = margin or (lambda code: MARGIN_LSB * code)
        self.offset = offset
        self.inverted = inverted
        self.decks = []

    def threshold(self, deck_text):
        params = {}
        for line in deck_text.splitlines():
            if line.startswith(".param "):
                params.update((name, float(value)) for name, value in re.findall(r"(\w+)=(\S+)", line))
        trim = sign_magnitude([int(params[f"t{k}"]) for k in range(6)])
        margin = sign_magnitude([int(params[f"m{k}"]) for k in range(8)])
        offset = self.offset
        include = re.search(r"^\.include (\S+)", deck_text, re.M)
        if include:
            offset = float(re.search(r"^\* offset (\S+)", pathlib.Path(include.group(1)).read_text(), re.M).group(1))
        has_margin = re.search(r"^xmargin ", deck_text, re.M) is not None
        return params["vdiff"], offset + self.trim(trim) + (self.margin(margin) if has_margin else 0.0)

    def log(self, deck_text):
        vdiff, threshold = self.threshold(deck_text)
        one = (vdiff > threshold) != self.inverted
        q, qb = (VDD, 0.0) if one else (0.0, VDD)
        return "".join(log_line(f"q{cycle}", q) + log_line(f"qb{cycle}", qb) for cycle in slicer_threshold.CYCLES)

    def run(self, command, capture_output, text, env):
        deck = pathlib.Path(command[1])
        self.decks.append(deck.read_text())
        (pathlib.Path(env["RUN_DIR"]) / "run.log").write_text(self.log(self.decks[-1]))
        return subprocess.CompletedProcess(command, 0, "", "")


class Runner:
    """Module stand-in for subprocess with the given run."""

    def __init__(self, run):
        self.run = run


def bench(tmp_path, monkeypatch, runner, slicer="e"):
    monkeypatch.setattr(slicer_threshold, "subprocess", Runner(runner))
    return slicer_threshold.Bench("tt", slicer, tmp_path / "run")


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# code bits and deck

@pytest.mark.parametrize("code, bits", [
    (0, [0, 0, 0, 0, 0, 0]), (5, [1, 0, 1, 0, 0, 0]), (-5, [1, 0, 1, 0, 0, 1]),
    (31, [1, 1, 1, 1, 1, 0]), (-31, [1, 1, 1, 1, 1, 1]), (-16, [0, 0, 0, 0, 1, 1]),
])
def test_code_bits_sign_last(code, bits):
    assert slicer_threshold.code_bits(code, 5) == bits


@pytest.mark.parametrize("code, magnitude_bits", [(32, 5), (-32, 5), (64, 6), (-64, 6)])
def test_code_bits_out_of_range(code, magnitude_bits):
    with pytest.raises(ValueError):
        slicer_threshold.code_bits(code, magnitude_bits)


def test_deck_carries_level_and_codes(tmp_path):
    deck = tmp_path / "deck.sp"
    slicer_threshold.write_deck(deck, -3.25e-3, -5, 40, "e")
    text = deck.read_text()
    assert ".param vdiff=-3.250000e-03" in text.splitlines()
    assert ".param t0=1 t1=0 t2=1 t3=0 t4=0 t5=1" in text.splitlines()
    assert ".param m0=0 m1=0 m2=0 m3=1 m4=0 m5=1 m6=0 m7=0" in text.splitlines()
    slicer_threshold.write_deck(deck, 0.0, 0, -100, "e")
    assert ".param m0=0 m1=0 m2=1 m3=0 m4=0 m5=1 m6=1 m7=1" in deck.read_text().splitlines()
    assert re.search(r"^xmargin ", text, re.M)
    assert text.splitlines()[0] == slicer_threshold.DECK.read_text().splitlines()[0]

    slicer_threshold.write_deck(deck, 0.0, 0, 0, "i")
    assert not re.search(r"^xmargin ", deck.read_text(), re.M)


def test_sign_pins_are_the_leaves_sign_inputs():
    # the deck's last code source drives the pin each DAC takes as its sign
    deck = slicer_threshold.DECK.read_text()
    instances = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("x")}
    sources = {line.split()[1]: line.split()[3] for line in deck.splitlines() if line.startswith("v")}
    for instance, leaf, sign_pin, parameter in (("xtrim", "slicer_trim", "trim5", "t5"),
                                                ("xmargin", "margin_dac", "m7", "m7")):
        leaf_text = (ROOT / "build" / "xschem" / f"{leaf}.spice").read_text()
        pins = re.search(rf"^\.subckt {leaf} (.*)$", leaf_text, re.M).group(1).split()
        net = instances[instance][1 + pins.index(sign_pin)]
        assert sources[net] == f"{{{parameter}*vdd}}"
        assert re.search(rf"^N\S* sign_b {sign_pin} ", leaf_text, re.M)


def test_mismatch_deck_uses_the_copies(tmp_path):
    deck = tmp_path / "deck.sp"
    include = tmp_path / "mismatch.spice"
    slicer_threshold.write_deck(deck, 0.0, 0, 0, "e", mismatch=include)
    lines = deck.read_text().splitlines()
    assert lines[1] == f".include {include}"
    for instance, leaf in (("xdut", "sa_slicer"), ("xtrim", "slicer_trim"), ("xmargin", "margin_dac")):
        line = next(line for line in lines if line.startswith(instance + " "))
        assert line.endswith(f" {leaf}_mismatch")


def test_mismatch_draws_sigma_over_root_fins(tmp_path):
    path = tmp_path / "mismatch.spice"
    slicer_threshold.write_mismatch(path, 3, "i")
    text = path.read_text()
    assert ".subckt sa_slicer_mismatch " in text and ".subckt slicer_trim_mismatch " in text
    assert not re.search(r"^\.subckt margin_dac", text, re.M | re.I)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert devices and all(line.count("delvtrand=") == 1 for line in devices)
    fins = numpy.array([int(re.search(r"nfin=(\d+)", line).group(1)) for line in devices])
    drawn = numpy.array([float(re.search(r"delvtrand=(\S+)", line).group(1)) for line in devices])
    expected = numpy.random.default_rng(3).normal(0.0, 0.020, len(devices)) / numpy.sqrt(fins)
    assert drawn == pytest.approx(expected, rel=1e-5)
    slicer_threshold.write_mismatch(tmp_path / "again.spice", 3, "i")
    assert (tmp_path / "again.spice").read_text() == text


# decisions

def test_ones_counts_an_unresolved_cycle_as_a_half(tmp_path, monkeypatch):
    def run(command, capture_output, text, env):
        (pathlib.Path(env["RUN_DIR"]) / "run.log").write_text(
            log_line("q2", 0.7) + log_line("qb2", 0.0) + log_line("q3", 0.4) + log_line("qb3", 0.3)
            + log_line("q4", 0.0) + log_line("qb4", 0.7) + log_line("q5", 0.65) + log_line("qb5", 0.05))
        return subprocess.CompletedProcess(command, 0, "", "")

    assert bench(tmp_path, monkeypatch, run).ones(0.0, 0, 0) == 2.5


GARBLED = {
    "missing_cycle": log_line("q2", 0.7) + log_line("qb2", 0.0) + log_line("q3", 0.7) + log_line("qb3", 0.0)
    + log_line("q4", 0.7) + log_line("qb4", 0.0) + log_line("q5", 0.7),
    "nan": "".join(log_line(f"q{k}", 0.7) + f"qb{k} = nan\n" for k in slicer_threshold.CYCLES),
    "failed_measure": "Error: measure  q2  (FIND) : out of interval\n",
    "empty": "",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_log_fails(name, tmp_path, monkeypatch):
    def run(command, capture_output, text, env):
        (pathlib.Path(env["RUN_DIR"]) / "run.log").write_text(GARBLED[name])
        return subprocess.CompletedProcess(command, 0, "", "")

    with pytest.raises(SystemExit):
        bench(tmp_path, monkeypatch, run).ones(0.0, 0, 0)


def test_unreadable_number_fails(tmp_path, monkeypatch):
    def run(command, capture_output, text, env):
        (pathlib.Path(env["RUN_DIR"]) / "run.log").write_text(
            "".join(f"q{k} = 7.0e-01.5\nqb{k} = 0\n" for k in slicer_threshold.CYCLES))
        return subprocess.CompletedProcess(command, 0, "", "")

    with pytest.raises(ValueError):
        bench(tmp_path, monkeypatch, run).ones(0.0, 0, 0)


def test_failed_run_fails(tmp_path, monkeypatch):
    def run(command, capture_output, text, env):
        return subprocess.CompletedProcess(command, 1, "", "run_deck: ngspice failed")

    with pytest.raises(SystemExit, match="run failed"):
        bench(tmp_path, monkeypatch, run).ones(0.0, 0, 0)


def test_missing_log_fails(tmp_path, monkeypatch):
    def run(command, capture_output, text, env):
        return subprocess.CompletedProcess(command, 0, "", "")

    with pytest.raises(OSError):
        bench(tmp_path, monkeypatch, run).ones(0.0, 0, 0)


def test_log_of_an_earlier_run_is_not_read(tmp_path, monkeypatch):
    slicer = StandIn()
    calls = []

    def run(command, capture_output, text, env):
        calls.append(command)
        if len(calls) == 1:
            return slicer.run(command, capture_output, text, env)
        return subprocess.CompletedProcess(command, 0, "", "")

    test_bench = bench(tmp_path, monkeypatch, run)
    assert test_bench.ones(0.01, 0, 0) == len(slicer_threshold.CYCLES)
    with pytest.raises(OSError):
        test_bench.ones(-0.01, 0, 0)


# threshold search

@pytest.mark.parametrize("truth, guess", [(7.3e-3, 0.0), (-41.7e-3, 0.0), (0.0, 0.0), (0.2, 0.0),
                                          (-0.35, -0.3), (2.5e-3, 0.15)])
def test_threshold_found_within_resolution(truth, guess, tmp_path, monkeypatch):
    test_bench = bench(tmp_path, monkeypatch, StandIn(offset=truth).run)
    found = test_bench.threshold(0, 0, guess)
    assert found == pytest.approx(truth, abs=0.5e-4)


def test_threshold_follows_trim_and_margin_codes(tmp_path, monkeypatch):
    test_bench = bench(tmp_path, monkeypatch, StandIn().run)
    assert test_bench.threshold(-5, 0, 0.0) == pytest.approx(-5 * TRIM_LSB, abs=0.5e-4)
    assert test_bench.threshold(0, 40, 0.0) == pytest.approx(40 * MARGIN_LSB, abs=0.5e-4)
    assert test_bench.threshold(3, -7, 0.0) == pytest.approx(3 * TRIM_LSB - 7 * MARGIN_LSB, abs=0.5e-4)


def test_threshold_on_slicer_i_ignores_margin(tmp_path, monkeypatch):
    test_bench = bench(tmp_path, monkeypatch, StandIn().run, slicer="i")
    assert test_bench.threshold(2, 40, 0.0) == pytest.approx(2 * TRIM_LSB, abs=0.5e-4)


def test_inverted_slicer_finds_no_bracket(tmp_path, monkeypatch):
    test_bench = bench(tmp_path, monkeypatch, StandIn(offset=5e-3, inverted=True).run)
    with pytest.raises(SystemExit, match="no bracket"):
        test_bench.threshold(0, 0, 0.0)


def test_threshold_beyond_input_range_fails(tmp_path, monkeypatch):
    test_bench = bench(tmp_path, monkeypatch, StandIn(offset=0.62).run)
    with pytest.raises(SystemExit, match="beyond the input range"):
        test_bench.threshold(0, 0, 0.55)


# printed figures

def run_main(tmp_path, monkeypatch, capsys, slicer, arguments):
    monkeypatch.setattr(slicer_threshold, "subprocess", Runner(slicer.run))
    monkeypatch.setattr(slicer_threshold, "ROOT", tmp_path)
    monkeypatch.setattr(sys, "argv", ["slicer_threshold.py", "tt"] + arguments)
    slicer_threshold.main()
    return printed(capsys.readouterr().out)


def test_trim_figures(tmp_path, monkeypatch, capsys):
    # a weaker negative half, so that the two sides differ
    def trim(code):
        return (3.2e-3 if code > 0 else 2.9e-3) * code

    figures = run_main(tmp_path, monkeypatch, capsys, StandIn(trim=trim, offset=0.4e-3), ["--margin-codes"])
    assert figures["threshold_trim_p0_mv"] == pytest.approx(0.4, abs=0.05)
    assert figures["threshold_trim_m31_mv"] == pytest.approx(0.4 - 31 * 2.9, abs=0.05)
    assert figures["trim_lsb_pos_mv"] == pytest.approx(3.2, abs=0.1)
    assert figures["trim_lsb_neg_mv"] == pytest.approx(2.9, abs=0.1)
    assert figures["trim_range_pos_mv"] == pytest.approx(31 * 3.2, abs=0.1)
    assert figures["trim_range_neg_mv"] == pytest.approx(31 * 2.9, abs=0.1)
    assert figures["trim_step_mean_mv"] == pytest.approx((3.2 + 2.9) / 2, abs=0.01)
    assert "range_pos_mv" not in figures


@pytest.mark.parametrize("wide_side", [1, -1])
def test_margin_figures_pick_the_widest_and_narrowest_step(wide_side, tmp_path, monkeypatch, capsys):
    # one side's step into code 64 is 0.6 mV wide, the other side's is 0.4 mV narrow
    def margin(code):
        extra = (0.6e-3 if numpy.sign(code) == wide_side else -0.4e-3) if abs(code) >= 64 else 0.0
        return numpy.sign(code) * (MARGIN_LSB * abs(code) + extra)

    figures = run_main(tmp_path, monkeypatch, capsys, StandIn(margin=margin), ["--trim-codes", "0"])
    mean = (margin(127) - margin(-127)) / 254 * 1e3
    assert figures["range_pos_mv"] == pytest.approx(margin(127) * 1e3, abs=0.1)
    assert figures["range_neg_mv"] == pytest.approx(-margin(-127) * 1e3, abs=0.1)
    assert figures["step_mean_mv"] == pytest.approx(mean, abs=0.01)
    assert figures["step_max_mv"] == pytest.approx(2.35 + 0.6, abs=0.1)
    assert figures["step_min_mv"] == pytest.approx(2.35 - 0.4, abs=0.1)
    assert figures["step_error_mv"] == pytest.approx(2.35 + 0.6 - mean, abs=0.1)
    assert figures["steps_measured"] == 6


def test_margin_sweep_measures_every_step(tmp_path, monkeypatch, capsys):
    figures = run_main(tmp_path, monkeypatch, capsys, StandIn(), ["--trim-codes", "0", "--margin-sweep"])
    assert figures["steps_measured"] == 254
    assert figures["step_max_mv"] == pytest.approx(2.35, abs=0.1)
    assert figures["step_min_mv"] == pytest.approx(2.35, abs=0.1)
    assert figures["range_pos_mv"] == pytest.approx(127 * 2.35, abs=0.1)


def test_mismatch_figures(tmp_path, monkeypatch, capsys):
    offsets = {4: 7.3e-3, 5: -4.1e-3}

    def write_mismatch(path, seed, slicer):
        path.write_text(f"* offset {offsets[seed]}\n")

    monkeypatch.setattr(slicer_threshold, "write_mismatch", write_mismatch)
    def trim(code):
        return 2.5e-3 * code

    figures = run_main(tmp_path, monkeypatch, capsys, StandIn(trim=trim), ["--mismatch-seeds", "4", "5"])
    assert figures["offset_seed4_mv"] == pytest.approx(7.3, abs=0.1)
    assert figures["trim_code_seed4"] == -3
    assert figures["residual_seed4_mv"] == pytest.approx(7.3 - 7.5, abs=0.1)
    assert figures["offset_seed5_mv"] == pytest.approx(-4.1, abs=0.1)
    assert figures["trim_code_seed5"] == 2
    assert figures["residual_seed5_mv"] == pytest.approx(-4.1 + 5.0, abs=0.1)
    assert figures["seeds"] == 2
    assert figures["offset_sigma_mv"] == pytest.approx(numpy.std([7.3, -4.1], ddof=1), abs=0.1)
    assert figures["offset_max_mv"] == pytest.approx(7.3, abs=0.1)
    assert figures["residual_max_mv"] == pytest.approx(0.9, abs=0.1)


def test_mismatch_from_a_netlist_of_every_leaf(tmp_path):
    # a sign-off netlist: leaves in one file, continuation lines, lower-case device names
    source = tmp_path / "netlist.spice"
    leaves = {leaf: (ROOT / "build" / "xschem" / f"{leaf}.spice").read_text() for leaf in ("sa_slicer", "slicer_trim")}
    trim = leaves["slicer_trim"].replace(" trim4 trim5 vbn", "\n+ trim4 trim5 vbn", 1)
    slicer = re.sub(r"^N", "n", leaves["sa_slicer"], flags=re.M)
    source.write_text(".subckt sa_slicer_spare a b\nN1 a b 0 0 nmos_lvt l=20n nfin=99\n.ends\n" + slicer + trim)
    from_netlist = tmp_path / "netlist_mismatch.spice"
    from_build = tmp_path / "build_mismatch.spice"
    slicer_threshold.write_mismatch(from_netlist, 7, "i", source=source)
    slicer_threshold.write_mismatch(from_build, 7, "i")
    text = from_netlist.read_text()
    assert re.search(r"^\.subckt sa_slicer_mismatch inp inn clk ", text, re.M)
    assert re.search(r"^\.subckt slicer_trim_mismatch xp xn trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vss", text, re.M)
    assert "nfin=99" not in text

    def draws(path):
        return [float(value) for value in re.findall(r"delvtrand=(\S+)", path.read_text())]

    assert draws(from_netlist) == draws(from_build)
    assert len(draws(from_build)) == sum(line[:1] in ("N", "n") for leaf in leaves.values() for line in leaf.splitlines())


def test_mismatch_with_no_sigma_is_nominal(tmp_path):
    path = tmp_path / "nominal.spice"
    slicer_threshold.write_mismatch(path, 0, "i", sigma=0.0)
    assert {float(value) for value in re.findall(r"delvtrand=(\S+)", path.read_text())} == {0.0}


def test_mismatch_from_a_netlist_without_the_leaf_fails(tmp_path):
    source = tmp_path / "netlist.spice"
    source.write_text((ROOT / "build" / "xschem" / "sa_slicer.spice").read_text())
    with pytest.raises(ValueError, match="slicer_trim"):
        slicer_threshold.write_mismatch(tmp_path / "mismatch.spice", 1, "i", source=source)
