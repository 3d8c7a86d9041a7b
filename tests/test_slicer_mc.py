"""slicer_mc: offset_cal's trim search, thresholds and figures on stand-in slicers of known thresholds."""

import math
import pathlib
import re
import sys

import numpy
import pytest

from benches import slicer_mc
from benches.blocks import slicer_threshold

LSB = 2.5e-3
# the bisection ends on a bracket of one resolution, so the midpoint is within half of it
HALF = slicer_mc.RESOLUTION / 2 + 1e-9


class StandIn:
    """Decisions of a slicer whose threshold at each trim code is known, kept in order."""

    def __init__(self, offset, steps=None):
        steps = steps if steps is not None else [LSB] * 31
        self.levels = {0: offset}
        for magnitude in range(1, 32):
            self.levels[magnitude] = self.levels[magnitude - 1] + steps[magnitude - 1]
            self.levels[-magnitude] = offset - (self.levels[magnitude] - offset)
        self.decisions = []

    def decide(self, vdiff, code):
        self.decisions.append((vdiff, code))
        return vdiff > self.levels[code]


def expected_code(levels):
    """Brute force: the code next to the crossing that the search ends on."""
    if levels[0] < 0:
        return max(code for code in range(32) if levels[code] < 0)
    return -max(magnitude for magnitude in range(32) if levels[-magnitude] > 0)


# trim search

def test_search_positive_side_trace():
    # threshold -7.3 mV: the count at 0 is all ones, so the trim goes positive
    slicer = StandIn(-7.3e-3)
    code, failed, counts = slicer_mc.search_trim(slicer.decide)
    assert [count[0] for count in counts] == [0, 16, 8, 4, 2, 3, 2]
    assert [count[1] for count in counts] == [True, False, False, False, True, False, True]
    assert code == 2 and not failed
    assert all(vdiff == 0.0 for vdiff, _ in slicer.decisions)


def test_search_negative_side_trace():
    slicer = StandIn(7.3e-3)
    code, failed, counts = slicer_mc.search_trim(slicer.decide)
    assert [count[0] for count in counts] == [0, -16, -8, -4, -2, -3, -2]
    assert [count[1] for count in counts] == [False, True, True, True, False, True, False]
    assert code == -2 and not failed


@pytest.mark.parametrize("offset", [-0.1e-3, 0.1e-3, -12.6e-3, 12.6e-3, -40.1e-3, 40.1e-3, -76.0e-3, 76.0e-3])
def test_search_ends_next_to_the_crossing(offset):
    slicer = StandIn(offset)
    code, failed, _ = slicer_mc.search_trim(slicer.decide)
    assert code == expected_code(slicer.levels)
    assert abs(slicer.levels[code]) < LSB and not failed


@pytest.mark.parametrize("seed", range(6))
def test_search_on_uneven_steps(seed):
    # steps of 0.5 to 6 mV, as mismatch leaves them; a wide step at the major carry 15 to 16
    generator = numpy.random.default_rng(seed)
    steps = list(generator.uniform(0.5e-3, 6e-3, 31))
    steps[15] = 9e-3
    for offset in (-generator.uniform(0, 0.1), generator.uniform(0, 0.1)):
        slicer = StandIn(offset, steps)
        code, _, _ = slicer_mc.search_trim(slicer.decide)
        assert code == expected_code(slicer.levels)


@pytest.mark.parametrize("offset, code", [(-0.1, 31), (0.1, -31)])
def test_saturated_code_fails_calibration(offset, code):
    found, failed, counts = slicer_mc.search_trim(StandIn(offset).decide)
    assert found == code and failed
    assert counts[-1] == (code, offset < 0)


@pytest.mark.parametrize("offset, code", [(-76.0e-3, 30), (76.0e-3, -30)])
def test_code_30_is_no_failure(offset, code):
    found, failed, _ = slicer_mc.search_trim(StandIn(offset).decide)
    assert found == code and not failed


# thresholds

@pytest.mark.parametrize("truth, inside, guess", [(7.3e-3, 0.0, 4e-3), (-41.7e-3, 0.0, -3e-3), (2.04e-3, 0.0, 8e-3),
                                                   (-0.06e-3, 0.0, -8e-3), (0.25, 0.0, 1e-3)])
def test_threshold_within_resolution(truth, inside, guess):
    slicer = StandIn(truth)
    found = slicer_mc.threshold(slicer.decide, 0, inside, guess)
    assert found == pytest.approx(truth, abs=HALF)


def test_threshold_at_a_trim_code():
    slicer = StandIn(9.0e-3)
    assert slicer_mc.threshold(slicer.decide, -3, 0.0, 8e-3) == pytest.approx(1.5e-3, abs=HALF)
    assert {code for _, code in slicer.decisions} == {-3}


def test_threshold_beyond_the_input_range_fails():
    with pytest.raises(slicer_mc.BenchError, match="no change of decision"):
        slicer_mc.threshold(StandIn(0.35).decide, 0, 0.0, 5e-3)


def test_inverted_slicer_fails():
    # q = 1 below the threshold: the bracket never closes on a rising decision
    def decide(vdiff, code):
        return vdiff < 5e-3

    with pytest.raises(slicer_mc.BenchError):
        slicer_mc.threshold(decide, 0, 0.0, 8e-3)


def test_guess_is_decided_only_when_the_bisection_never_left_it():
    slicer = StandIn(3.23e-3)
    slicer_mc.threshold(slicer.decide, 0, 0.0, 6.4e-3)
    assert (6.4e-3, 0) not in slicer.decisions and len(slicer.decisions) == 1 + 6

    slicer = StandIn(9.03e-3)
    assert slicer_mc.threshold(slicer.decide, 0, 0.0, 6.4e-3) == pytest.approx(9.03e-3, abs=HALF)
    assert (6.4e-3, 0) in slicer.decisions and len(slicer.decisions) == 1 + 6 + 1 + 6


@pytest.mark.parametrize("span, bracket", [(5e-3, 6.4e-3), (-0.3e-3, 0.4e-3), (0.0, 0.1e-3), (70e-3, 102.4e-3)])
def test_guess_is_a_power_of_two_of_the_resolution(span, bracket):
    assert slicer_mc.guess(span) == pytest.approx(bracket)


@pytest.mark.parametrize("offset", [-17.2e-3, 17.2e-3, 0.4e-3])
def test_seed_offsets(offset):
    slicer = StandIn(offset)
    before, code, after, failed = slicer_mc.seed_offsets(slicer.decide)
    assert before == pytest.approx(offset, abs=HALF)
    assert code == expected_code(slicer.levels)
    assert after == pytest.approx(slicer.levels[code], abs=HALF)
    assert not failed


# figures over the seeds

@pytest.mark.parametrize("values, picked", [([3.0, -5.0], (-5.0, 1)), ([-5.0, 3.0], (-5.0, 0)),
                                            ([-3.0, 5.0], (5.0, 1)), ([5.0, -3.0], (5.0, 0))])
def test_worst_keeps_sign_in_both_orders(values, picked):
    assert slicer_mc.worst(values) == picked


def test_worst_of_nothing_fails():
    with pytest.raises(slicer_mc.BenchError):
        slicer_mc.worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_summary(order):
    rows = [(1, 12.0e-3, -4, 2.0e-3, False), (2, -20.0e-3, 8, -3.5e-3, False), (3, 0.5e-3, 0, 0.5e-3, False),
            (4, -90e-3, 31, -12.0e-3, True)][::order]
    figures = slicer_mc.summary(rows)
    assert figures["offset_after_trim_mv"] == pytest.approx(12.0)
    assert figures["offset_after_worst_seed"] == 4
    assert figures["offset_before_trim_mv"] == pytest.approx(90.0)
    assert figures["offset_before_sigma_mv"] == pytest.approx(numpy.std([12.0, -20.0, 0.5, -90.0], ddof=1))
    assert figures["trim_lsb_mv"] == pytest.approx(numpy.mean([2.5, 2.0625, 78.0 / 31]))
    assert figures["seeds"] == 4
    assert figures["saturated_seeds"] == 1
    assert figures["cal_fail_seeds"] == 1


def test_summary_of_one_untrimmed_seed_prints_no_spread_or_step():
    figures = slicer_mc.summary([(9, -1.5e-3, 0, -1.5e-3, False)])
    assert figures["offset_after_trim_mv"] == pytest.approx(1.5)
    assert "offset_before_sigma_mv" not in figures and "trim_lsb_mv" not in figures


# ngspice output

@pytest.mark.parametrize("lines, value", [(["q_out               =  6.998e-01"], 0.6998),
                                          (["junk", "q_out = -1.2e-03", "qb_out = 0.7"], -1.2e-3)])
def test_read_figure(lines, value):
    assert slicer_mc.read_figure(lines, "q_out") == pytest.approx(value)


@pytest.mark.parametrize("lines", [[], ["qb_out = 0.7"], ["q_out = nan"], ["q_out = 7.0e-01.5"],
                                   ["q_out = 0.7", "q_out = 0.0"], ["q_out ="],
                                   ["Error: measure  q_out  (FIND) : out of interval"]])
def test_missing_or_garbled_figure_fails(lines):
    with pytest.raises(slicer_mc.BenchError):
        slicer_mc.read_figure(lines, "q_out")


def regenerating(times, overdrive, gain=4.0, tau=3.5e-12, rail=0.7):
    """A StrongARM difference that grows from the deciding edge as overdrive times exp(t / tau)."""
    after = numpy.clip(times - slicer_mc.DECIDING_RISE, 0.0, None)
    return numpy.clip(gain * overdrive * numpy.exp(after / tau) * (after > 0), -rail, rail)


class FakeNgspice:
    """Answers the bench's commands like ngspice, from a stand-in threshold."""

    def __init__(self, threshold, q_text=None):
        self.threshold = threshold
        self.q_text = q_text
        self.vdiff = 0.0
        self.commands = []
        self.loads = []

    def load(self, deck):
        self.loads.append(pathlib.Path(deck).read_text())

    def command(self, text, pausing=False):
        self.commands.append(text)
        # a run stops only where asked, and only the run is asked to
        assert pausing == text.startswith("tran ")
        found = re.match(r"alter vdp dc=(\S+)", text)
        if found:
            self.vdiff = 2 * float(found.group(1))
        if text.startswith("op"):
            return []
        if text.startswith("print all"):
            return ["xp = 6.9e-01", "xtrim.ref_1 = 2.6e-01", "vsup#branch = -2.6e-05"]
        one = self.vdiff > self.threshold
        found = re.match(r"wrdata (\S+) regeneration$", text)
        if found:
            times = numpy.arange(0.0, slicer_mc.DECIDING_RISE + slicer_mc.SAMPLE_AFTER + 2.1e-12, 1e-12)
            wave = regenerating(times, self.vdiff - self.threshold)
            pathlib.Path(found.group(1)).write_text("".join(f"{t:e} {v:e}\n" for t, v in zip(times, wave)))
            return []
        if text.startswith("meas tran q_out"):
            return [self.q_text if self.q_text is not None else f"q_out = {0.7 if one else 0.0:e}"]
        if text.startswith("meas tran qb_out"):
            return [f"qb_out = {0.0 if one else 0.7:e}"]
        return []


def fake_slicer(tmp_path, ngspice):
    leaves = tmp_path / "cells.spice"
    leaves.write_text("")
    return slicer_mc.Slicer(ngspice, tmp_path / "deck.sp", tmp_path / "header.spice", leaves,
                            tmp_path / "mismatch.spice", {}, 2.0)


def test_slicer_decides_from_the_printed_latch(tmp_path):
    ngspice = FakeNgspice(3.2e-3)
    slicer = fake_slicer(tmp_path, ngspice)
    assert slicer_mc.threshold(slicer.decide, 0, 0.0, 8e-3) == pytest.approx(3.2e-3, abs=HALF)
    assert slicer.decide(3.0e-3, 0) is False and slicer.decide(3.4e-3, 0) is True
    assert slicer.runs == sum(command.startswith("tran ") for command in ngspice.commands)
    # the deck for an operating point, then again with its node sets
    assert len(ngspice.loads) == 2 and ".nodeset" not in ngspice.loads[0]
    assert ".nodeset v(xtrim.ref_1)=2.600000e-01" in ngspice.loads[1]
    assert "vsup#branch" not in ngspice.loads[1]


def test_slicer_at_a_new_code_loads_its_deck(tmp_path):
    ngspice = FakeNgspice(0.0)
    slicer = fake_slicer(tmp_path, ngspice)
    slicer.decide(1e-3, 0)
    slicer.decide(1e-3, -5)
    slicer.decide(-1e-3, -5)
    assert len(ngspice.loads) == 4
    assert ".param t0=1 t1=0 t2=1 t3=0 t4=0 t5=1" in ngspice.loads[3].splitlines()
    assert sum(command == "op" for command in ngspice.commands) == 2


@pytest.mark.parametrize("text", ["q_out = 7.0e-01.5", "q_out = nan", "q = 0.7", ""])
def test_slicer_fails_on_a_garbled_latch(tmp_path, text):
    slicer = fake_slicer(tmp_path, FakeNgspice(0.0, q_text=text))
    with pytest.raises(slicer_mc.BenchError):
        slicer.decide(1e-3, 0)


def test_unresolved_latch_is_read_again_late(tmp_path):
    ngspice = FakeNgspice(0.0, q_text="q_out = 0.2")
    slicer = fake_slicer(tmp_path, ngspice)
    # q - qb = 0.2 both times: read twice from one run, taken as 1
    assert slicer.decide(1e-3, 0) is True
    assert slicer.late == 1 and slicer.runs == 1
    first = slicer_mc.DECIDING_RISE + slicer_mc.SAMPLE_AFTER
    late = slicer_mc.DECIDING_RISE + slicer_mc.LATE_SAMPLE_AFTER
    order = [command for command in ngspice.commands
             if command.split()[0] in ("stop", "tran", "resume", "delete") or command.startswith("meas tran q_out")]
    assert order == [f"stop when time > {first:.4e}", f"tran 2p {late * 1e12 + 2:.1f}p", f"meas tran q_out find v(q) at={first:.4e}",
                     "delete all", "resume", f"meas tran q_out find v(q) at={late:.4e}"]


def test_resolved_latch_is_read_once_from_a_stopped_run(tmp_path):
    ngspice = FakeNgspice(0.0)
    slicer = fake_slicer(tmp_path, ngspice)
    assert slicer.decide(-2e-3, 0) is False
    assert slicer.late == 0 and slicer.runs == 1
    assert "resume" not in ngspice.commands
    # the stop condition goes before the next run
    assert ngspice.commands.index("delete all") < len(ngspice.commands) - 1
    assert ngspice.commands[-1] == "destroy all"


def test_resolved_latch_over_an_unresolved_strongarm_is_read_again_late(tmp_path):
    # the latch shows a clear 1 while the StrongARM difference is still millivolts at the read
    ngspice = FakeNgspice(1e-3)
    slicer = fake_slicer(tmp_path, ngspice)
    assert slicer.decide(1e-3 + 1e-13, 0) is True
    assert slicer.late == 1 and slicer.runs == 1
    assert slicer.decide(1.5e-3, 0) is True
    assert slicer.late == 1 and slicer.runs == 2


# decks and inputs

def test_deck_carries_code_clock_and_node_sets(tmp_path):
    deck = tmp_path / "deck.sp"
    slicer_mc.write_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "mismatch.spice",
                         -21, {"xdut.outp": 0.7})
    lines = deck.read_text().splitlines()
    assert lines[0] == slicer_threshold.DECK.read_text().splitlines()[0]
    assert lines[1:4] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                          f".include {tmp_path / 'mismatch.spice'}"]
    assert ".param t0=1 t1=0 t2=1 t3=0 t4=1 t5=1" in lines
    assert next(line for line in lines if line.startswith("vck ")).startswith("vck ck_src 0 pulse(0 {vdd} 10p ")
    assert ".nodeset v(xdut.outp)=7.000000e-01" in lines
    assert not any(line.startswith(".control") or line.startswith("tran") for line in lines)
    assert not any(line.startswith("xmargin") for line in lines)
    assert next(line for line in lines if line.startswith("xdut ")).endswith(" sa_slicer_mismatch")
    assert lines[-1] == ".end"


def test_signoff_inputs(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "netlist.spice"
    header.write_text(".temp 25\n")
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_VDD", "0.63")
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    assert slicer_mc.corner_inputs(None, tmp_path) == ("ss_hot", header.resolve(), netlist.resolve())
    netlist.unlink()
    with pytest.raises(slicer_mc.BenchError, match="missing"):
        slicer_mc.corner_inputs(None, tmp_path)


def test_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(slicer_mc.BenchError, match="no corner header"):
        slicer_mc.corner_inputs("nokit_corner", tmp_path)


# command

def run_main(monkeypatch, capsys, arguments, run):
    monkeypatch.setattr(slicer_mc, "run", run)
    monkeypatch.setattr(sys, "argv", ["slicer_mc"] + arguments)
    slicer_mc.main()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    def run(corner, seeds, run_dir, step_ps):
        assert list(seeds) == [1, 2, 3] and corner == "tt" and step_ps == 2.0
        return corner, [(1, 5e-3, -2, 1e-3, False), (2, -9e-3, 3, -2.5e-3, False), (3, 1e-3, 0, 1e-3, False)]

    figures = run_main(monkeypatch, capsys, ["--corner", "tt", "--seeds", "3", "--run-dir", str(tmp_path)], run)
    assert figures["offset_after_trim_mv"] == pytest.approx(2.5)
    assert figures["offset_before_trim_mv"] == pytest.approx(9.0)
    assert figures["seeds"] == 3 and figures["saturated_seeds"] == 0
    assert "cpu_s" in figures and "trim_lsb_mv" in figures and "offset_before_sigma_mv" in figures


def test_main_fails_when_a_run_fails(tmp_path, monkeypatch, capsys):
    def run(corner, seeds, run_dir, step_ps):
        raise slicer_mc.BenchError("ngspice: tran 2p 257.0p: timestep too small")

    with pytest.raises(SystemExit) as stopped:
        run_main(monkeypatch, capsys, ["--corner", "tt", "--run-dir", str(tmp_path)], run)
    assert stopped.value.code not in (0, None)
    assert "offset_after_trim_mv" not in capsys.readouterr().out


def test_ngspice_error_fails(tmp_path):
    ngspice = slicer_mc.Ngspice(tmp_path / "ngspice.log")
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.end\n")
    ngspice.load(deck)
    ngspice.command("op")
    ngspice.command("let tap = v(b)")
    assert slicer_mc.read_figure(ngspice.command("print tap"), "tap") == pytest.approx(0.75)
    with pytest.raises(slicer_mc.BenchError):
        ngspice.command("meas op nothing find v(zz) at=1")
    assert "ngspice -> op" in (tmp_path / "ngspice.log").read_text()


def rc_ngspice(tmp_path):
    ngspice = slicer_mc.Ngspice(tmp_path / "ngspice.log")
    deck = tmp_path / "rc.sp"
    deck.write_text("rc\nv1 a 0 pulse(0 1 10p 1p 1p 1n 2n)\nr1 a b 1k\nc1 b 0 20f\n.end\n")
    ngspice.load(deck)
    return ngspice


def test_stopped_run_resumes_as_one_run(tmp_path):
    ngspice = rc_ngspice(tmp_path)
    ngspice.command("tran 1p 100p")
    whole = slicer_mc.read_figure(ngspice.command("meas tran late find v(b) at=90p"), "late")
    ngspice.command("destroy all")
    ngspice.command("stop when time > 40p")
    ngspice.command("tran 1p 100p", pausing=True)
    early = slicer_mc.read_figure(ngspice.command("meas tran early find v(b) at=40p"), "early")
    with pytest.raises(slicer_mc.BenchError):
        ngspice.command("meas tran late find v(b) at=90p")
    ngspice.command("delete all")
    ngspice.command("resume")
    # 1 - exp(-(t - 10.5 ps) / 20 ps)
    assert early == pytest.approx(1 - numpy.exp(-29.5 / 20), abs=0.01)
    resumed = slicer_mc.read_figure(ngspice.command("meas tran late find v(b) at=90p"), "late")
    assert resumed == pytest.approx(1 - numpy.exp(-79.5 / 20), abs=0.002)
    # the steps after the stop differ a little from the whole run's
    assert resumed == pytest.approx(whole, rel=1e-4)


def test_run_that_does_not_stop_fails_when_a_stop_is_expected(tmp_path):
    ngspice = rc_ngspice(tmp_path)
    with pytest.raises(slicer_mc.BenchError, match="did not stop"):
        ngspice.command("tran 1p 100p", pausing=True)
    ngspice.command("stop when time > 40p")
    with pytest.raises(slicer_mc.BenchError, match="interrupted"):
        ngspice.command("tran 1p 100p")



# regeneration and the estimate of the next level

def wave_file(path, times, values):
    path.write_text("".join(f"{t:e} {v:e}\n" for t, v in zip(times, values)))
    return path


def test_read_wave_interpolates_onto_the_deciding_cycle(tmp_path):
    times = numpy.arange(0.0, 300e-12, 2e-12)
    wave = slicer_mc.read_wave(wave_file(tmp_path / "wave.txt", times, 1e9 * times))
    assert len(wave) == len(slicer_mc.WAVE_TIMES)
    assert wave == pytest.approx(1e9 * slicer_mc.WAVE_TIMES)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["", "0 0.1\n", "0 0.1 0.2\n1e-9 0.1 0.2\n", "0 nan\n1e-9 0.1\n",
                                  "0 0.1\n1e-9 zero\n", "0 0.1\n2e-10 0.2\n", "3e-10 0.1\n0 0.2\n"])
def test_short_garbled_or_unordered_wave_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(slicer_mc.BenchError):
        slicer_mc.read_wave(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(slicer_mc.BenchError):
        slicer_mc.read_wave(tmp_path / "none.txt")


@pytest.mark.parametrize("overdrive", [2e-3, -2e-3, 0.05e-3, -0.05e-3])
def test_regeneration_time_and_rate(overdrive):
    tau = 3.5e-12
    wave = regenerating(slicer_mc.WAVE_TIMES, overdrive, tau=tau)
    time, rate = slicer_mc.regeneration_time(wave)
    expected = slicer_mc.DECIDING_RISE + tau * math.log(slicer_mc.REGENERATION_LEVEL / (4.0 * abs(overdrive)))
    assert time == pytest.approx(expected, abs=0.1e-12)
    assert rate == pytest.approx(1 / tau, rel=0.05)


def test_no_regeneration_time_without_regeneration():
    assert slicer_mc.regeneration_time(numpy.zeros(len(slicer_mc.WAVE_TIMES))) is None
    assert slicer_mc.regeneration_time(regenerating(slicer_mc.WAVE_TIMES, 1e-13)) is None


@pytest.mark.parametrize("truth, near, far", [(3.27e-3, 0.0, 6.4e-3), (3.27e-3, 6.4e-3, 0.0), (-11.6e-3, 0.0, -12.8e-3),
                                              (0.43e-3, 0.4e-3, 3.2e-3), (0.43e-3, 3.2e-3, 0.4e-3)])
def test_crossing_estimate_from_two_sides(truth, near, far):
    near_wave = regenerating(slicer_mc.WAVE_TIMES, near - truth)
    far_wave = regenerating(slicer_mc.WAVE_TIMES, far - truth)
    found = slicer_mc.crossing_estimate(near, near_wave, far, far_wave)
    assert found == pytest.approx(truth, abs=0.02 * abs(far - near))


def test_no_crossing_estimate_from_one_side():
    near_wave = regenerating(slicer_mc.WAVE_TIMES, -1e-3)
    far_wave = regenerating(slicer_mc.WAVE_TIMES, -3e-3)
    assert slicer_mc.crossing_estimate(0.0, near_wave, 2e-3, far_wave) is None


@pytest.mark.parametrize("near, far, estimate, level", [(0.0, 6.4e-3, None, 3.2e-3), (0.0, -6.4e-3, None, -3.2e-3),
                                                        (0.0, 0.7e-3, None, 0.3e-3), (0.7e-3, 0.0, None, 0.4e-3),
                                                        (0.0, 6.4e-3, 4.13e-3, 4.1e-3), (0.0, -6.4e-3, -4.17e-3, -4.2e-3),
                                                        (1.0e-3, 6.4e-3, 1.01e-3, 1.1e-3), (1.0e-3, 6.4e-3, 6.39e-3, 6.3e-3),
                                                        (0.0, 6.4e-3, 7.0e-3, 3.2e-3), (0.0, 6.4e-3, -1e-3, 3.2e-3)])
def test_next_level_keeps_to_the_grid(near, far, estimate, level):
    assert slicer_mc.next_level(near, far, slicer_mc.RESOLUTION, estimate) == pytest.approx(level, abs=1e-12)


def decided_on_grid(decisions):
    return all(abs(vdiff / slicer_mc.RESOLUTION - round(vdiff / slicer_mc.RESOLUTION)) < 1e-6 for vdiff, _ in decisions)


def estimates_for(slicer, error):
    """An estimate off the stand-in's threshold by error times the bracket."""
    def estimate(code, near, far):
        return slicer.levels[code] + error * abs(far - near)
    return estimate


@pytest.mark.parametrize("error", [0.0, 0.03, -0.03, 0.45, -0.45, 3.0])
@pytest.mark.parametrize("truth, guess", [(29.93e-3, 51.2e-3), (-3.27e-3, -6.4e-3), (0.04e-3, 0.1e-3), (9.03e-3, 6.4e-3)])
def test_threshold_with_estimates_matches_bisection(truth, guess, error):
    plain = StandIn(truth)
    expected = slicer_mc.threshold(plain.decide, 0, 0.0, guess)
    slicer = StandIn(truth)
    found = slicer_mc.threshold(slicer.decide, 0, 0.0, guess, estimate=estimates_for(slicer, error))
    assert found == pytest.approx(expected, abs=1e-12)
    assert decided_on_grid(slicer.decisions)
    # a poor estimate costs at most one level in three more than bisection
    assert len(slicer.decisions) <= len(plain.decisions) * 4 // 3 + 1


def test_good_estimates_save_levels():
    plain = StandIn(29.93e-3)
    slicer_mc.threshold(plain.decide, 0, 0.0, 51.2e-3)
    slicer = StandIn(29.93e-3)
    slicer_mc.threshold(slicer.decide, 0, 0.0, 51.2e-3, estimate=estimates_for(slicer, 0.0))
    assert len(slicer.decisions) <= len(plain.decisions) - 4


def test_slicer_estimates_from_its_regeneration(tmp_path):
    ngspice = FakeNgspice(3.27e-3)
    slicer = fake_slicer(tmp_path, ngspice)
    assert slicer.estimate(0, 0.0, 6.4e-3) is None
    slicer.decide(0.0, 0)
    slicer.decide(6.4e-3, 0)
    assert slicer.estimate(0, 0.0, 6.4e-3) == pytest.approx(3.27e-3, abs=0.15e-3)
    assert slicer.estimate(-1, 0.0, 6.4e-3) is None
    found = slicer_mc.threshold(slicer.decide, 0, 0.0, 6.4e-3, estimate=slicer.estimate)
    assert found == pytest.approx(3.27e-3, abs=HALF)


def test_slicer_fails_on_a_missing_regeneration(tmp_path):
    class Silent(FakeNgspice):
        def command(self, text, pausing=False):
            return [] if text.startswith("wrdata") else super().command(text, pausing)

    slicer = fake_slicer(tmp_path, Silent(0.0))
    with pytest.raises(slicer_mc.BenchError, match="waveform"):
        slicer.decide(1e-3, 0)


@pytest.mark.parametrize("near, far, unresolved, level", [(0.0, 0.8e-3, "far", 0.7e-3), (0.8e-3, 0.0, "near", 0.7e-3),
                                                          (0.0, -0.8e-3, "far", -0.7e-3)])
def test_unresolved_level_is_taken_as_next_to_the_threshold(near, far, unresolved, level):
    resolved = regenerating(slicer_mc.WAVE_TIMES, 2e-3 * (1 if far > near else -1) * (-1 if unresolved == "far" else 1))
    flat = numpy.full(len(slicer_mc.WAVE_TIMES), 0.019)
    waves = {"near": flat if unresolved == "near" else resolved, "far": flat if unresolved == "far" else resolved}
    estimate = slicer_mc.crossing_estimate(near, waves["near"], far, waves["far"])
    assert slicer_mc.next_level(near, far, slicer_mc.RESOLUTION, estimate) == pytest.approx(level, abs=1e-12)
    assert slicer_mc.crossing_estimate(near, flat, far, flat) is None
