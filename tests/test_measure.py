import json
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.measure import MeasureError  # noqa: E402

UI = 80e-12
VDD = 0.7
T0 = 160e-12
SENT_BITS = 224
FIRST_COMPARED = 48
RAMP = 10e-12
HOLD = 15e-12
FIRST_WORD_SLOT = 7
CLOCK_PHASE = 0.55


def prbs7(count):
    state, bits = 0x7F, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


SENT = np.array(prbs7(SENT_BITS))


@dataclass
class Lane:
    """A lane whose figures are known: every signal is piecewise linear, so the table holds it exactly."""

    latency: int = 37
    # odd, so that the even data bits of the words (latency 37) are the I samples, as in the lane
    sum_latency: int = 21
    cin_latency: int = 19
    height_i: float = 0.100
    height_q: float = 0.070
    isi: float = 0.010
    cin_offset: float = 0.003
    cin_swing: float = 0.050
    cin_isi: tuple = ()
    vdd_current: float = 10e-3
    iref_voltage: float = 0.5
    iref_current: float = 1e-3
    cm_error_start: float = -0.008
    cm_error_slope: float = 1e6
    e_threshold_mv: float = 0.0
    ck_ib_ramp: float = RAMP
    word_phase: float = 0.5
    word_jitter: float = 0.0
    first_compared: int = FIRST_COMPARED
    pairs: dict = field(default_factory=lambda: {"pair_ctle": (0.120, 0.300), "pair_dfe_i": (-0.140, 0.050)})

    def run(self):
        return measure.Run(ui=UI, vdd=VDD, sent=SENT.copy(), t0=T0, first_compared_bit=self.first_compared,
                           e_threshold_mv=self.e_threshold_mv)

    def description(self):
        return {"ui_s": UI, "vdd": VDD, "sent": SENT.tolist(), "t0_s": T0, "first_compared_bit": self.first_compared,
                "e_threshold_mv": self.e_threshold_mv}

    @property
    def end(self):
        return T0 + (SENT_BITS + 2) * UI

    def word_slots(self):
        return np.arange(FIRST_WORD_SLOT, SENT_BITS - 8, 16)

    def word_times(self):
        slots = self.word_slots()
        jitter = self.word_jitter * (-1) ** np.arange(slots.size)
        return T0 + (slots + self.word_phase + jitter) * UI

    def expected_words(self):
        words = []
        for slot in self.word_slots():
            index = slot - 15 + np.arange(16) - self.latency
            valid = (index >= 0) & (index < SENT_BITS)
            words.append(np.where(valid, SENT[np.clip(index, 0, SENT_BITS - 1)], 0))
        return np.array(words)

    def sent_bit(self, index):
        return SENT[index] if 0 <= index < SENT_BITS else 0

    def knots(self):
        signals = {}
        signals["word_clk"] = clock_knots(self.word_times(), 8 * UI)
        words = self.expected_words()
        changes = self.word_times() - 8 * UI
        for bit in range(16):
            signals[f"data{bit}"] = step_knots(changes, VDD * words[:, bit])
        for bit in range(8):
            signals[f"err{bit}"] = step_knots(changes, VDD * words[:, 2 * bit])

        slots = np.arange(SENT_BITS + 2)
        times = T0 + (slots + CLOCK_PHASE) * UI
        signals["ck_i"] = clock_knots(times[0::2], UI)
        signals["ck_ib"] = clock_knots(times[1::2], UI, self.ck_ib_ramp)

        def level(slot, latency):
            return 2 * self.sent_bit(slot - latency) - 1

        def summer(height, own_parity):
            values = []
            for slot in slots:
                now, before = level(slot, self.sum_latency), level(slot - 1, self.sum_latency)
                if slot % 2 == own_parity:
                    values.append(height * now + self.isi * before)
                else:
                    # the other phase's instant: a closed eye, so a sample taken on the wrong edge shows
                    values.append(0.2 * height * now + 0.5 * height * before)
            return held_knots(times, values)

        signals["sum_i"] = summer(self.height_i, 0)
        signals["sum_q"] = summer(self.height_q, 1)
        signals["cin"] = held_knots(
            times, [self.cin_offset + self.cin_swing * level(slot, self.cin_latency)
                    + sum(tap * level(slot - lag, self.cin_latency) for lag, tap in enumerate(self.cin_isi, 1))
                    for slot in slots]
        )

        # common-mode error: a straight line, so its value at any instant is known
        signals["cin_cm_error"] = (np.array([0.0, self.end]),
                                   np.array([self.cm_error_start, self.cm_error_start + self.cm_error_slope * self.end]))
        signals["v_vdd"] = constant_knots(VDD)
        signals["i_vdd"] = constant_knots(self.vdd_current)
        signals["v_iref"] = constant_knots(self.iref_voltage)
        signals["i_iref"] = constant_knots(self.iref_current)

        # each pair: a peak after the first compared bit and a larger one before it, which must be ignored
        start = T0 + self.first_compared * UI
        for name, (late, early) in self.pairs.items():
            signals[name] = (
                np.array([start - 40 * UI, start - 30 * UI, start - 20 * UI, start + 30 * UI, start + 40 * UI, start + 50 * UI]),
                np.array([0.0, early, 0.0, 0.0, late, 0.0]),
            )
        return signals

    def columns(self):
        signals = self.knots()
        grid = {0.0, self.end}
        for times, _ in signals.values():
            grid.update(times[(times > 0) & (times < self.end)].tolist())
        time = np.array(sorted(grid))
        columns = {"time": time}
        for name, (times, values) in signals.items():
            columns[name] = np.interp(time, times, values)
        return columns

    def table(self):
        return measure.Table(self.columns())


def clock_knots(rising, high, ramp=RAMP):
    times, values = [0.0], [0.0]
    for edge in rising:
        times += [edge - ramp / 2, edge + ramp / 2, edge + high - ramp / 2, edge + high + ramp / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def step_knots(changes, values):
    times, levels, previous = [0.0], [0.0], 0.0
    for change, value in zip(changes, values):
        times += [change - RAMP / 2, change + RAMP / 2]
        levels += [previous, value]
        previous = value
    return np.array(times), np.array(levels)


def held_knots(centres, values):
    times, levels = [], []
    for centre, value in zip(centres, values):
        times += [centre - HOLD, centre + HOLD]
        levels += [value, value]
    return np.array(times), np.array(levels)


def constant_knots(value):
    return np.array([0.0, 1.0]), np.array([value, value])


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_lane(tmp_path, lane=None, columns=None):
    lane = lane or Lane()
    table = write_table(tmp_path / "lane.txt", columns or lane.columns())
    run = tmp_path / "run.json"
    run.write_text(json.dumps(lane.description()))
    return table, run


def errors_of(lane, columns=None):
    table = measure.Table(columns) if columns else lane.table()
    return measure.bit_errors(table, lane.run())


# words and bit errors

def test_words_are_read_at_the_word_clock_edges():
    lane = Lane()
    words = measure.received_words(lane.table(), lane.run())
    assert np.array_equal(words.bits, lane.expected_words())
    assert np.allclose(words.times, lane.word_times(), atol=1e-18, rtol=0)


@pytest.mark.parametrize("latency", [0, 37, 101])
def test_clean_stream_has_no_errors_at_its_latency(latency):
    lane = Lane(latency=latency)
    result = errors_of(lane)
    assert result.bit_errors == 0
    assert result.latency_ui == latency
    assert result.bits_checked > 0 and result.bits_checked % 16 == 0


def test_only_whole_words_inside_the_compared_bits_count():
    lane = Lane(latency=37)
    result = errors_of(lane)
    # edges in slots 7 + 16 w: a word is whole from slot 48 + 15 + 37 = 100, so words 6 to 13
    assert result.bits_checked == 8 * 16
    assert np.allclose(result.word_times, lane.word_times()[6:14], atol=1e-18, rtol=0)


def test_three_planted_errors_are_counted_exactly():
    lane = Lane()
    columns = lane.columns()
    word_times = lane.word_times()
    for word, bit in ((7, 3), (9, 10), (12, 15), (2, 5)):
        # word 2 is before the compared bits, so its error must not count
        inside = np.abs(columns["time"] - word_times[word]) < 4 * UI
        columns[f"data{bit}"][inside] = VDD - columns[f"data{bit}"][inside]
    result = errors_of(lane, columns)
    assert result.bit_errors == 3
    assert result.latency_ui == lane.latency


def test_swapped_i_and_q_in_the_word_give_errors():
    lane = Lane()
    columns = lane.columns()
    for bit in range(0, 16, 2):
        columns[f"data{bit}"], columns[f"data{bit + 1}"] = columns[f"data{bit + 1}"], columns[f"data{bit}"]
    result = errors_of(lane, columns)
    assert result.bit_errors >= result.bits_checked // 8


def test_inverted_data_is_never_a_pass():
    lane = Lane()
    columns = lane.columns()
    for bit in range(16):
        columns[f"data{bit}"] = VDD - columns[f"data{bit}"]
    result = errors_of(lane, columns)
    assert result.bit_errors >= result.bits_checked // 3


def test_word_clock_on_a_unit_boundary_keeps_one_latency():
    # edges alternate 0.16 ps either side of a UI boundary, where a plain floor would slip a bit
    lane = Lane(word_phase=0.0, word_jitter=0.002)
    result = errors_of(lane)
    assert result.bit_errors == 0
    assert result.bits_checked == 128
    # the edges sit on the boundary, so either neighbouring slot is a fair reading, but one for all words
    assert result.latency_ui in (lane.latency - 1, lane.latency)


# eye height

@pytest.mark.parametrize("height_i, height_q", [(0.100, 0.070), (0.070, 0.100)])
def test_eye_reports_the_worse_phase(height_i, height_q):
    lane = Lane(height_i=height_i, height_q=height_q)
    eye = measure.eye_height(lane.table(), lane.run())
    assert eye.eye_height_i_mv == pytest.approx(2e3 * (height_i - lane.isi), abs=1e-6)
    assert eye.eye_height_q_mv == pytest.approx(2e3 * (height_q - lane.isi), abs=1e-6)
    assert eye.eye_height_mv == pytest.approx(2e3 * (min(height_i, height_q) - lane.isi), abs=1e-6)


def test_summer_of_swapped_sign_shows_a_closed_eye():
    lane = Lane()
    columns = lane.columns()
    columns["sum_q"] = -columns["sum_q"]
    eye = measure.eye_height(measure.Table(columns), lane.run())
    assert eye.eye_height_q_mv < 0
    assert eye.eye_height_mv == eye.eye_height_q_mv
    assert eye.eye_height_i_mv == pytest.approx(180.0, abs=1e-6)


def test_sampling_on_the_falling_edge_changes_the_eye():
    lane = Lane()
    right = measure.eye_height(lane.table(), lane.run())
    columns = lane.columns()
    columns["ck_i"] = VDD - columns["ck_i"]
    columns["ck_ib"] = VDD - columns["ck_ib"]
    wrong = measure.eye_height(measure.Table(columns), lane.run())
    assert right.eye_height_i_mv == pytest.approx(180.0, abs=1e-6)
    assert right.eye_height_q_mv == pytest.approx(120.0, abs=1e-6)
    # the other instant carries 0.5 h of the bit before and 0.2 h of its own, so 2 (0.5 - 0.2) h
    assert wrong.eye_height_i_mv == pytest.approx(60.0, abs=1e-6)
    assert wrong.eye_height_q_mv == pytest.approx(42.0, abs=1e-6)


def test_sample_latency_never_turns_a_sample_round():
    run = Lane().run()
    slots = np.arange(40, SENT_BITS, 2)
    values = 0.1 * (2 * SENT[slots - 20] - 1)
    assert measure.sample_latency(slots, values, run) == 20
    assert measure.sample_latency(slots, -values, run) != 20


# energy

def test_energy_of_a_constant_supply_and_reference():
    lane = Lane(vdd_current=10e-3, iref_voltage=0.5, iref_current=1e-3)
    energy = measure.energy_per_bit(lane.table(), lane.run())
    # (0.7 V * 10 mA + 0.5 V * 1 mA) * 80 ps
    assert energy == pytest.approx(0.600, rel=1e-9)


def test_energy_takes_only_the_compared_words():
    lane = Lane(iref_current=0.0)
    columns = lane.columns()
    word_times = lane.word_times()
    # compared words are 6 to 13; double the current outside their edges
    outside = (columns["time"] < word_times[6] - 8 * UI) | (columns["time"] > word_times[13] + 8 * UI)
    columns["i_vdd"] = np.where(outside, 2 * lane.vdd_current, lane.vdd_current)
    energy = measure.energy_per_bit(measure.Table(columns), lane.run())
    assert energy == pytest.approx(VDD * lane.vdd_current * UI * 1e12, rel=1e-9)


# CTLE input baseline

def test_ctle_baseline_is_the_offset_whatever_the_pattern_balance():
    lane = Lane(cin_offset=0.003, cin_swing=0.050)
    baseline = measure.ctle_input_baseline(lane.table(), lane.run())
    assert baseline == pytest.approx(3.0, abs=1e-9)

    # a plain mean over the period would be off by the swing / 127
    window = SENT[FIRST_COMPARED : FIRST_COMPARED + 127]
    plain = 1e3 * np.mean(lane.cin_offset + lane.cin_swing * (2 * window - 1))
    assert abs(plain - baseline) > 0.3


def test_ctle_baseline_midpoint_carries_the_isi_and_the_fit_does_not():
    isi = (0.012, 0.006, -0.004, 0.003)
    lane = Lane(cin_offset=0.0005, cin_swing=0.050, cin_isi=isi)
    midpoint = measure.ctle_input_baseline(lane.table(), lane.run())
    # over one PRBS7 period the midpoint adds sum(isi) / 126
    assert midpoint - 0.5 == pytest.approx(1e3 * sum(isi) / 126, rel=0.02)
    assert measure.ctle_input_offset(lane.table(), lane.run()) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("offset", [0.002, -0.0015])
def test_ctle_offset_keeps_its_sign(offset):
    lane = Lane(cin_offset=offset, cin_isi=(-0.010, 0.004))
    assert measure.ctle_input_offset(lane.table(), lane.run()) == pytest.approx(1e3 * offset, abs=1e-6)


def test_ctle_offset_needs_enough_samples():
    lane = Lane(first_compared=SENT_BITS - 100)
    with pytest.raises(MeasureError):
        measure.ctle_input_offset(lane.table(), lane.run())


def test_ctle_baseline_needs_a_whole_period():
    lane = Lane(first_compared=SENT_BITS - 100)
    with pytest.raises(MeasureError):
        measure.ctle_input_baseline(lane.table(), lane.run())


# pair peak

def test_pair_peak_takes_the_largest_magnitude_after_the_first_compared_bit():
    lane = Lane(pairs={"pair_ctle": (0.120, 0.300), "pair_dfe_i": (-0.140, 0.050)})
    assert measure.pair_peak(lane.table(), lane.run()) == (pytest.approx(140.0), "pair_dfe_i")

    lane = Lane(pairs={"pair_ctle": (0.150, 0.010), "pair_dfe_i": (-0.140, 0.300)})
    assert measure.pair_peak(lane.table(), lane.run()) == (pytest.approx(150.0), "pair_ctle")


def test_pair_peak_needs_a_pair_column():
    lane = Lane(pairs={})
    with pytest.raises(MeasureError):
        measure.pair_peak(lane.table(), lane.run())


# whole lane from files

def test_measure_lane_from_files(tmp_path):
    figures = measure.measure_lane(*write_lane(tmp_path))
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] == 128
    assert figures["latency_ui"] == 37
    assert figures["eye_height_mv"] == pytest.approx(120.0, abs=1e-5)
    assert figures["energy_pj_per_bit"] == pytest.approx(0.600, rel=1e-6)
    assert figures["ctle_in_mean_mv"] == pytest.approx(3.0, abs=1e-5)
    assert figures["ctle_in_offset_mv"] == pytest.approx(3.0, abs=1e-5)
    assert figures["pair_peak_mv"] == pytest.approx(140.0, abs=1e-5)
    assert figures["pair_peak_column"] == "pair_dfe_i"
    assert figures["eye_height_aperture_mv"] == pytest.approx(120.0, abs=1e-5)
    assert figures["err_errors"] == 0
    assert figures["err_compared_above"] + figures["err_compared_below"] == 64
    assert figures["ck_rise_ps"] == pytest.approx(8.0, abs=1e-6)


def test_command_prints_figures(tmp_path):
    table, run = write_lane(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "benches.measure", str(table), str(run)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            assert "=" not in line
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert figures["bit_errors"] == 0
    assert figures["eye_height_mv"] == pytest.approx(120.0, rel=1e-5)
    assert "# pair_peak_column pair_dfe_i" in result.stdout


def test_command_fails_on_a_missing_table(tmp_path):
    _, run = write_lane(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "benches.measure", str(tmp_path / "absent.txt"), str(run)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode != 0
    assert "=" not in result.stdout


# broken inputs

def test_missing_column_raises(tmp_path):
    columns = Lane().columns()
    del columns["i_iref"]
    with pytest.raises(MeasureError, match="i_iref"):
        measure.measure_lane(*write_lane(tmp_path, columns=columns))


def test_missing_files_raise(tmp_path):
    table, run = write_lane(tmp_path)
    with pytest.raises(MeasureError):
        measure.measure_lane(tmp_path / "absent.txt", run)
    with pytest.raises(MeasureError):
        measure.measure_lane(table, tmp_path / "absent.json")


@pytest.mark.parametrize("garbage", ["0.3x5", "nan", "NaN", "inf", "-"])
def test_garbled_number_raises(tmp_path, garbage):
    table, run = write_lane(tmp_path)
    lines = table.read_text().splitlines()
    fields = lines[40].split()
    fields[5] = garbage
    lines[40] = " ".join(fields)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 41"):
        measure.measure_lane(table, run)


def test_truncated_table_raises(tmp_path):
    table, run = write_lane(tmp_path)
    lines = table.read_text().splitlines()
    # the file stops in the middle of a row
    table.write_text("\n".join(lines[:500] + [lines[500][:60]]) + "\n")
    with pytest.raises(MeasureError, match="line 501"):
        measure.measure_lane(table, run)


def test_table_without_header_raises(tmp_path):
    table, run = write_lane(tmp_path)
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="name the columns"):
        measure.measure_lane(table, run)


def test_empty_table_raises(tmp_path):
    table, run = write_lane(tmp_path)
    table.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        measure.measure_lane(table, run)


def test_time_running_backwards_raises():
    columns = Lane().columns()
    columns["time"][10], columns["time"][11] = columns["time"][11], columns["time"][10]
    with pytest.raises(MeasureError, match="backwards"):
        measure.Table(columns)


def test_empty_compared_span_raises():
    lane = Lane(first_compared=SENT_BITS - 10)
    with pytest.raises(MeasureError, match="compared"):
        errors_of(lane)


@pytest.mark.parametrize(
    "change",
    [
        {"ui_s": None},
        {"ui_s": 0},
        {"vdd": "0.7"},
        {"sent": []},
        {"sent": [0, 1, 2]},
        {"t0_s": float("nan")},
        {"first_compared_bit": SENT_BITS},
        {"first_compared_bit": 1.5},
        {"e_threshold_mv": None},
        {"e_threshold_mv": "154"},
    ],
)
def test_bad_run_description_raises(tmp_path, change):
    description = Lane().description()
    for key, value in change.items():
        if value is None:
            del description[key]
        else:
            description[key] = value
    with pytest.raises(MeasureError):
        measure.run_from_description(description)


def test_run_description_that_is_not_json_raises(tmp_path):
    path = tmp_path / "run.json"
    path.write_text('{"ui_s": 8e-11,')
    with pytest.raises(MeasureError, match="JSON"):
        measure.read_run(path)


# aperture, slicer clocks, CTLE input common mode and slicer E

def test_aperture_takes_the_worst_opening_within_ten_ps():
    lane = Lane()
    columns = lane.columns()
    plain = measure.eye_height(measure.Table(columns), lane.run())
    times = T0 + (np.arange(SENT_BITS + 2) + CLOCK_PHASE) * UI
    # a spike that shrinks every I sample by 30 mV at 6 ps after its crossing, and one of 50 mV at 12 ps
    for delay, depth in ((6e-12, 0.030), (12e-12, 0.050)):
        for centre in times[0::2]:
            near = np.abs(columns["time"] - (centre + delay)) < 0.25e-12
            columns["sum_i"][near] -= depth * np.sign(columns["sum_i"][near])
    table = measure.Table(columns)
    grid = np.unique(np.concatenate([columns["time"], (times[0::2, None] + np.array([5.75, 6, 6.25, 11.75, 12, 12.25])[None, :] * 1e-12).ravel()]))
    dense = measure.Table({name: np.interp(grid, columns["time"], values) if name != "time" else grid
                           for name, values in lane.columns().items()})
    for delay, depth in ((6e-12, 0.030), (12e-12, 0.050)):
        for centre in times[0::2]:
            dense.columns["sum_i"][np.isclose(grid, centre + delay, atol=1e-16, rtol=0)] *= 1 - depth / 0.11
    aperture = measure.eye_height_aperture(dense, lane.run())
    at_crossing = measure.eye_height(dense, lane.run())
    assert at_crossing.eye_height_i_mv == pytest.approx(plain.eye_height_i_mv, abs=1e-6)
    assert aperture.eye_height_i_mv < at_crossing.eye_height_i_mv - 20
    assert aperture.eye_height_q_mv == pytest.approx(at_crossing.eye_height_q_mv, abs=1e-6)
    del table


@pytest.mark.parametrize("i_ramp, ib_ramp", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_clock_rise_is_the_slower_clock(i_ramp, ib_ramp):
    lane = Lane(ck_ib_ramp=ib_ramp)
    columns = lane.columns()
    slots = np.arange(SENT_BITS + 2)
    times = T0 + (slots + CLOCK_PHASE) * UI
    knots = clock_knots(times[0::2], UI, i_ramp)
    columns["ck_i"] = np.interp(columns["time"], *knots)
    grid = np.unique(np.concatenate([columns["time"], knots[0]]))
    table = measure.Table({name: grid if name == "time" else np.interp(grid, columns["time"], values)
                           for name, values in columns.items()})
    table.columns["ck_i"] = np.interp(grid, *knots)
    assert measure.clock_rise_ps(table, lane.run()) == pytest.approx(16.0, abs=1e-6)


def test_clock_without_edges_fails():
    lane = Lane()
    columns = lane.columns()
    columns["ck_ib"] = np.zeros_like(columns["ck_ib"])
    with pytest.raises(MeasureError):
        measure.clock_rise_ps(measure.Table(columns), lane.run())


def test_cm_error_is_read_at_the_first_compared_bit():
    lane = Lane()
    table = lane.table()
    phases = measure.phase_samples(table, lane.run())
    first = min((phase.sent_index.min(), phase.times[np.argmin(phase.sent_index)]) for phase in phases)[1]
    expected = 1e3 * (lane.cm_error_start + lane.cm_error_slope * first)
    assert measure.ctle_input_cm_error(table, lane.run()) == pytest.approx(expected, abs=1e-6)
    # bit 48 is sampled in slot 48 + 21 after t0: -8 mV + 1 mV/ns x 5.72 ns
    assert expected == pytest.approx(-8.0 + 1e9 * (T0 + (FIRST_COMPARED + 21 + CLOCK_PHASE) * UI), abs=1e-6)


def err_of(lane, columns=None):
    table = measure.Table(columns) if columns else lane.table()
    run = lane.run()
    words = measure.received_words(table, run)
    return measure.err_check(table, run, words, measure.bit_errors(table, run, words))


def test_err_matches_slicer_e_at_threshold_zero():
    result = err_of(Lane())
    assert result.err_errors == 0
    assert result.err_compared_above > 10 and result.err_compared_below > 10


@pytest.mark.parametrize("threshold_mv, wrong_bit", [(125.0, 1), (-125.0, 0), (100.5, None)])
def test_err_against_a_raised_or_lowered_threshold(threshold_mv, wrong_bit):
    """I samples are 90 or 110 mV either side of zero and err[k] is data[2k].

    Above every sample (125 mV) slicer E should say 0 for each 1 sent, below every
    sample each 0 sent is a miss; at 100.5 mV the 110 mV samples lie inside the guard
    band and the 90 mV ones are misses.
    """
    lane = Lane(e_threshold_mv=threshold_mv)
    table = lane.table()
    run = lane.run()
    words = measure.received_words(table, run)
    result = measure.bit_errors(table, run, words)
    expected = compared = 0
    for word in result.word_index:
        for k in range(8):
            sent = int(words.slots[word] - 15 + 2 * k - result.latency_ui)
            ones_after_zero = SENT[sent] == 1 and SENT[sent - 1] == 0
            if wrong_bit is None:
                guarded = SENT[sent] == 1 and SENT[sent - 1] == 1
                compared += not guarded
                expected += ones_after_zero
            else:
                compared += 1
                expected += SENT[sent] == wrong_bit
    assert expected > 0
    check = measure.err_check(table, run, words, result)
    assert check.err_errors == expected
    assert check.err_compared_above + check.err_compared_below == compared


def test_err_planted_flip_is_counted():
    lane = Lane()
    columns = lane.columns()
    result = errors_of(lane, columns)
    word_times = lane.word_times()
    word = int(np.argmin(np.abs(word_times - result.word_times[2])))
    inside = np.abs(columns["time"] - word_times[word]) < 4 * UI
    columns["err3"][inside] = VDD - columns["err3"][inside]
    assert err_of(lane, columns).err_errors == 1


def test_err_of_q_samples_is_caught():
    lane = Lane()
    columns = lane.columns()
    for k in range(8):
        columns[f"err{k}"] = columns[f"data{2 * k + 1}"].copy()
    check = err_of(lane, columns)
    assert check.err_errors > 10


def test_missing_err_columns_fail():
    lane = Lane()
    columns = lane.columns()
    del columns["err5"]
    table = measure.Table(columns)
    run = lane.run()
    words = measure.received_words(table, run)
    with pytest.raises(MeasureError):
        measure.err_check(table, run, words, measure.bit_errors(table, run, words))
