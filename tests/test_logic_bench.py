import json
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from benches import logic_bench
from benches.logic import harness, hooks
from benches.logic.run import BenchError, read_details, read_results, rtl_sources, simulate
from model.prbs import prbs

CODES = {"pole": 0, "mix": 4, "tap": 0, "trim_i": 0, "trim_q": 0, "trim_e": 0, "margin": 0, "cal_en": 0}

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="calibration" classname="benches.logic.cases"/>
    <testcase name="registers" classname="benches.logic.cases">
      <failure message="id is not 0x5A"/>
    </testcase>
  </testsuite>
</testsuites>
"""


# results and records

def test_results_pass_and_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert read_results(path) == {"calibration": True, "registers": False}


def test_results_missing(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "results.xml")


def test_results_garbled(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:150])
    with pytest.raises(BenchError):
        read_results(path)


def test_results_without_cases(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite name="all"/></testsuites>')
    with pytest.raises(BenchError):
        read_results(path)


def test_skipped_case_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="registers"><skipped/></testcase>'
                    '</testsuite></testsuites>')
    assert read_results(path) == {"registers": False}


def test_details_garbled(tmp_path):
    path = tmp_path / "cases.jsonl"
    path.write_text(json.dumps({"case": "calibration", "notes": []}) + "\n{not json\n")
    with pytest.raises(BenchError):
        read_details(path)


def test_tally_counts_a_missing_case():
    rows = logic_bench.tally({"calibration": True}, {}, ["calibration", "registers"])
    assert rows[0][:2] == ("calibration", True)
    assert rows[1][:2] == ("registers", False)
    assert "no result" in rows[1][2]


def test_bench_fails_when_results_are_missing(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "simulate", lambda *args, **options: tmp_path / "nothing.xml")
    assert logic_bench.main([]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_bench_counts_failures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    monkeypatch.setattr(logic_bench, "simulate", lambda *args, **options: path)
    assert logic_bench.main([]) == 0
    out = capsys.readouterr().out
    assert f"failures = {len(logic_bench.CASES) - 1}" in out
    assert f"cases = {len(logic_bench.CASES)}" in out
    assert "# case calibration: pass" in out


def test_icarus_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="Icarus"):
        simulate("benches.logic.cases", tmp_path, {})


def test_rtl_without_top(tmp_path):
    (tmp_path / "regs.sv").write_text("module regs; endmodule\n")
    with pytest.raises(BenchError):
        rtl_sources(tmp_path)


def test_sign_magnitude():
    assert harness.to_sign_magnitude(-5, 6) == 0b100101
    assert harness.from_sign_magnitude(0b100101, 6) == -5
    assert harness.from_sign_magnitude(0b1000000, 7) == 0
    assert harness.to_sign_magnitude(-127, 8) == 0xFF
    assert harness.from_sign_magnitude(0xFF, 8) == -127
    assert harness.from_sign_magnitude(0x7F, 8) == 127
    assert harness.decode_status(0b1000101)["busy"] == 1
    assert harness.decode_status(0b1000101)["cal_fail"] == 1
    with pytest.raises(ValueError):
        harness.to_sign_magnitude(32, 6)
    with pytest.raises(ValueError):
        harness.to_sign_magnitude(-128, 8)


def test_lane_out_fields():
    # {pole, mix, tap, trim_i, trim_q, trim_e, margin, cal_en, train_done, cal_fail, scan_fail, prbs_lock}
    raw = (2 << 40 | 5 << 37 | 0b100111 << 31 | 3 << 25 | 0b100100 << 19 | 5 << 13 | 0b11100100 << 5
           | 1 << 4 | 1 << 3 | 0 << 2 | 1 << 1 | 0)
    assert harness.unpack_lane_out(raw) == {
        "pole": 2, "mix": 5, "tap": -7, "trim_i": 3, "trim_q": -4, "trim_e": 5, "margin": -100,
        "cal_en": 1, "train_done": 1, "cal_fail": 0, "scan_fail": 1, "prbs_lock": 0}
    assert sum(bits for _, _, bits, _ in harness.LANE_OUT) == 42


# hooks on known words

def test_i_samples_round_trip():
    assert hooks.i_samples(0b0000000000000101) == 0b11
    assert hooks.i_samples(0b1010101010101010) == 0


def test_stuck_i_forces_even_bits_only():
    stuck = hooks.StuckSlicer("i", 1)
    assert stuck.apply(CODES, 0x0000, 0x12) == (0x5555, 0x12)
    stuck = hooks.StuckSlicer("i", 0)
    assert stuck.apply(CODES, 0xFFFF, 0x12) == (0xAAAA, 0x12)


def test_stuck_e_and_data_words_only():
    stuck = hooks.StuckSlicer("e", 1, during="data")
    assert stuck.apply(CODES, 0x1234, 0x00) == (0x1234, 0xFF)
    assert stuck.apply(dict(CODES, cal_en=1), 0x1234, 0x00) == (0x1234, 0x00)
    assert hooks.StuckSlicer("e", 0).apply(dict(CODES, cal_en=1), 0x1234, 0xFF) == (0x1234, 0x00)


def test_glitch_only_after_a_margin_change():
    glitch = hooks.MarginGlitch()
    words = []
    for margin in (0, 0, 5, 5, -5):
        codes = dict(CODES, margin=margin)
        glitch.advance(codes)
        # I decisions 1, 0, 1, 1, 0, 0, 0, 1 with E agreeing on every sample
        words.append(glitch.apply(codes, 0b0100000001010001, 0b10001101))
    assert [err for _, err in words] == [0b10001101, 0b10001101, 0b01110010, 0b10001101, 0b01110010]
    assert all(data == 0b0100000001010001 for data, _ in words)
    assert glitch.glitched == 2


def test_stream_prbs7():
    stream = hooks.Stream("prbs7")
    bits = []
    for _ in range(16):
        data, err = stream.apply(CODES, 0, 0x3C)
        assert err == 0x3C
        bits += [(data >> k) & 1 for k in range(16)]
    bits = np.array(bits)
    assert np.array_equal(bits[:127], prbs(7, 127))
    assert np.array_equal(bits[127:254], bits[:127])
    assert np.all(bits[7:] == bits[:-7] ^ bits[1:-6])


def test_stream_levels_and_calibration():
    assert hooks.Stream("zeros").apply(CODES, 0x1234, 1) == (0, 1)
    assert hooks.Stream("ones").apply(CODES, 0x1234, 1) == (0xFFFF, 1)
    assert hooks.Stream("ones", during="data").apply(dict(CODES, cal_en=1), 0x1234, 1) == (0x1234, 1)


def test_chatter_flips_and_restarts_at_a_trim_change():
    chatter = hooks.Chatter("i", 10.0, period=2)
    signs = []
    for trim in (0, 0, 0, 0, 0, 3, 3, 3):
        codes = dict(CODES, trim_i=trim)
        chatter.advance(codes)
        signs.append(chatter.offsets(codes)["i"])
    assert signs == [10, 10, -10, -10, 10, 10, 10, -10]


class FakeLane:
    def __init__(self, offsets_mv=None, offset_fn=None):
        self.offsets_mv = offsets_mv
        self.offset_fn = offset_fn
        self.seen = []

    def word(self, codes):
        if self.offset_fn:
            self.seen.append(self.offset_fn(codes))
        return 0xFFFF, 0xFF


def test_hooked_lane_offsets_and_order():
    lane = hooks.HookedLane(FakeLane, [hooks.OffsetFunction(lambda codes: {"i": codes["mix"]}),
                                       hooks.StuckSlicer("i", 0)], offsets_mv={"q": 2.0})
    assert lane.word(dict(CODES, mix=6)) == (0xAAAA, 0xFF)
    assert lane.lane.seen == [{"i": 6.0, "q": 2.0, "e": 0.0}]
    plain = hooks.HookedLane(FakeLane, [], offsets_mv={"i": 120.0})
    assert plain.lane.offsets_mv == {"i": 120.0, "q": 0.0, "e": 0.0}
    assert plain.lane.offset_fn is None


# deliberate bug

def test_fault_patch_applies(tmp_path):
    root = pathlib.Path(__file__).resolve().parent.parent
    patch = root / "tests" / "faults" / "fault_logic.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    shutil.copytree(root / "rtl", tmp_path / "rtl")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
