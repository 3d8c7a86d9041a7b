"""Figures of the lane testbench, taken from its ngspice wrdata table and its run description."""

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WORD_BITS = 16
PRBS7_PERIOD = 127
DATA_COLUMNS = tuple(f"data{bit}" for bit in range(WORD_BITS))
ERROR_COLUMNS = tuple(f"err{bit}" for bit in range(WORD_BITS // 2))
LANE_COLUMNS = (
    "time", "word_clk", *DATA_COLUMNS, *ERROR_COLUMNS, "ck_i", "ck_ib",
    "sum_i", "sum_q", "cin", "cin_cm_error", "v_vdd", "i_vdd", "v_iref", "i_iref",
)
PAIR_PREFIX = "pair_"


class MeasureError(Exception):
    """An input from which no figure can be trusted."""


@dataclass(frozen=True)
class Run:
    ui: float
    vdd: float
    sent: np.ndarray
    t0: float
    first_compared_bit: int
    e_threshold_mv: float


class Table:
    def __init__(self, columns: dict, source: str = "table"):
        self.source = source
        self.columns = {}
        for name, values in columns.items():
            key = name.lower()
            if key in self.columns:
                raise MeasureError(f"{source}: column {name} appears twice")
            array = np.asarray(values, dtype=float)
            if array.ndim != 1:
                raise MeasureError(f"{source}: column {name} is not a vector")
            if not np.all(np.isfinite(array)):
                raise MeasureError(f"{source}: column {name} holds NaN or infinity")
            self.columns[key] = array

        lengths = {len(values) for values in self.columns.values()}
        if len(lengths) != 1:
            raise MeasureError(f"{source}: columns of unequal length {sorted(lengths)}")
        time = self["time"]
        if len(time) < 2:
            raise MeasureError(f"{source}: fewer than two rows")
        backwards = np.nonzero(np.diff(time) < 0)[0]
        if backwards.size:
            raise MeasureError(f"{source}: time runs backwards after row {backwards[0] + 1}")
        if time[-1] <= time[0]:
            raise MeasureError(f"{source}: time does not advance")

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.columns[name]
        except KeyError:
            raise MeasureError(f"{self.source}: no column {name}") from None

    @property
    def time(self) -> np.ndarray:
        return self.columns["time"]

    @property
    def names(self) -> list:
        return list(self.columns)

    def require(self, names) -> None:
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise MeasureError(f"{self.source}: missing columns {' '.join(missing)}")


# inputs

def read_table(path) -> Table:
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read table {path}: {error}") from error

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty table")
    header_line, names = rows[0]
    for name in names:
        if _is_number(name):
            raise MeasureError(f"{path}: line {header_line} should name the columns, found {name!r}")
    body = rows[1:]
    for number, fields in body:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} values for {len(names)} columns")
    if len(body) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    flat = [field for _, fields in body for field in fields]
    try:
        values = np.array(flat, dtype=float)
    except ValueError:
        position = next(k for k, field in enumerate(flat) if not _is_number(field))
        row, column = divmod(position, len(names))
        raise MeasureError(
            f"{path}: line {body[row][0]} column {names[column]}: {flat[position]!r} is not a number"
        ) from None
    values = values.reshape(len(body), len(names))
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}: line {body[row][0]} column {names[column]} is {flat[row * len(names) + column]}")

    return Table({name: values[:, k] for k, name in enumerate(names)}, source=str(path))


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_run(path) -> Run:
    try:
        description = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read run description {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON: {error}") from error
    return run_from_description(description, source=str(path))


def run_from_description(description, source: str = "run") -> Run:
    if not isinstance(description, dict):
        raise MeasureError(f"{source}: expected a JSON object")

    def number(key, positive=False):
        if key not in description:
            raise MeasureError(f"{source}: {key} is missing")
        value = description[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{source}: {key} = {value!r} is not a finite number")
        if positive and value <= 0:
            raise MeasureError(f"{source}: {key} must be positive")
        return float(value)

    ui = number("ui_s", positive=True)
    vdd = number("vdd", positive=True)
    t0 = number("t0_s")

    sent = description.get("sent")
    if not isinstance(sent, list) or not sent:
        raise MeasureError(f"{source}: sent must be a non-empty list of bits")
    if any(isinstance(bit, bool) or bit not in (0, 1) for bit in sent):
        raise MeasureError(f"{source}: sent holds something other than 0 and 1")

    first = description.get("first_compared_bit")
    if isinstance(first, bool) or not isinstance(first, int):
        raise MeasureError(f"{source}: first_compared_bit must be an integer")
    if not 0 <= first < len(sent):
        raise MeasureError(f"{source}: first_compared_bit {first} is outside the {len(sent)} sent bits")

    threshold = number("e_threshold_mv")
    return Run(ui=ui, vdd=vdd, sent=np.array(sent, dtype=int), t0=t0, first_compared_bit=first,
               e_threshold_mv=threshold)


# sampling

def rising_crossings(time: np.ndarray, signal: np.ndarray, level: float) -> np.ndarray:
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def unit_slots(times: np.ndarray, run: Run) -> np.ndarray:
    """UI slot (counted from t0) in which each edge of a periodic clock falls.

    The slot is rounded about the clock's mean phase rather than floored, so an
    edge that sits on a UI boundary can't jitter between neighbouring slots.
    """
    position = (np.asarray(times) - run.t0) / run.ui
    angle = 2 * np.pi * position
    phase = (math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)) % 1.0
    return np.rint(position - phase).astype(int)


def _clock_samples(table: Table, run: Run, clock: str, column: str):
    times = rising_crossings(table.time, table[clock], run.vdd / 2)
    if times.size == 0:
        raise MeasureError(f"{table.source}: {clock} never rises through vdd/2")
    return times, np.interp(times, table.time, table[column])


def _sent_index_range(run: Run, index: np.ndarray, stop: int | None = None) -> np.ndarray:
    stop = len(run.sent) if stop is None else stop
    return (index >= run.first_compared_bit) & (index < stop)


def sample_latency(slots: np.ndarray, values: np.ndarray, run: Run) -> int:
    """Latency L in UI (0 <= L < 127) for which the sample in slot m belongs to sent bit m - L.

    L maximises the signed correlation of the samples with the sent bits over the
    compared bits, so a sample of inverted sign shows as a closed eye and is never
    turned round.
    """
    best = None
    for latency in range(PRBS7_PERIOD):
        index = slots - latency
        inside = _sent_index_range(run, index)
        if np.count_nonzero(inside) < 2:
            continue
        sign = 2 * run.sent[index[inside]] - 1
        chosen = values[inside]
        score = float(np.mean((chosen - chosen.mean()) * sign))
        if best is None or score > best[0]:
            best = (score, latency)
    if best is None:
        raise MeasureError("no sample falls on a compared bit")
    return best[1]


# figures

@dataclass(frozen=True)
class Words:
    times: np.ndarray
    slots: np.ndarray
    bits: np.ndarray
    errors: np.ndarray | None = None


def received_words(table: Table, run: Run) -> Words:
    table.require(("word_clk", *DATA_COLUMNS))
    threshold = run.vdd / 2
    times = rising_crossings(table.time, table["word_clk"], threshold)
    if times.size == 0:
        raise MeasureError(f"{table.source}: word_clk never rises through vdd/2")
    def sampled(names):
        return np.column_stack(
            [np.interp(times, table.time, table[name]) >= threshold for name in names]
        ).astype(int)

    errors = sampled(ERROR_COLUMNS) if all(name in table.names for name in ERROR_COLUMNS) else None
    return Words(times=times, slots=unit_slots(times, run), bits=sampled(DATA_COLUMNS), errors=errors)


@dataclass(frozen=True)
class BitErrors:
    bit_errors: int
    bits_checked: int
    latency_ui: int
    word_times: np.ndarray
    word_index: np.ndarray | None = None


def bit_errors(table: Table, run: Run, words: Words | None = None) -> BitErrors:
    """Compare the received stream with the sent bits at the best lane latency.

    Bit b of the word whose clock edge falls in UI slot n is taken as sent bit
    n - 15 + b - L. The latency L (0 <= L < 127) is the one with the fewest
    mismatches per compared bit. A word is compared only if all 16 of its bits
    land in [first_compared_bit, len(sent)).
    """
    words = words if words is not None else received_words(table, run)
    positions = words.slots[:, None] - (WORD_BITS - 1) + np.arange(WORD_BITS)

    best = None
    for latency in range(PRBS7_PERIOD):
        index = positions - latency
        whole = np.all(_sent_index_range(run, index), axis=1)
        checked = WORD_BITS * int(np.count_nonzero(whole))
        if not checked:
            continue
        errors = int(np.count_nonzero(words.bits[whole] != run.sent[index[whole]]))
        key = (errors / checked, -checked, latency)
        if best is None or key < best[0]:
            best = (key, errors, checked, latency, whole)
    if best is None:
        raise MeasureError("no whole received word falls inside the compared bits")

    _, errors, checked, latency, whole = best
    return BitErrors(bit_errors=errors, bits_checked=checked, latency_ui=latency, word_times=words.times[whole],
                     word_index=np.nonzero(whole)[0])


@dataclass(frozen=True)
class EyeHeight:
    eye_height_mv: float
    eye_height_i_mv: float
    eye_height_q_mv: float


@dataclass(frozen=True)
class PhaseSamples:
    """Summer samples of one phase at its clock's rising crossings, and the sent bit of each."""
    name: str
    times: np.ndarray
    values: np.ndarray
    sent_index: np.ndarray


def phase_samples(table: Table, run: Run, delay: float = 0.0) -> tuple:
    """I and Q summer samples `delay` after each rising vdd/2 crossing of ck_i and ck_ib.

    The latency of each phase is found on the samples at the crossing itself, so a
    sample taken later in the aperture is still matched to the same sent bit.
    """
    table.require(("ck_i", "ck_ib", "sum_i", "sum_q"))
    i_times, i_values = _clock_samples(table, run, "ck_i", "sum_i")
    q_times, q_values = _clock_samples(table, run, "ck_ib", "sum_q")

    # one phase reference for both clocks keeps I and Q slots interleaved
    slots = unit_slots(np.concatenate([i_times, q_times]), run)
    phases = []
    for name, times, column, phase_slots, values in (
        ("I", i_times, "sum_i", slots[: i_times.size], i_values),
        ("Q", q_times, "sum_q", slots[i_times.size :], q_values),
    ):
        latency = sample_latency(phase_slots, values, run)
        index = phase_slots - latency
        inside = _sent_index_range(run, index)
        if delay:
            if times[inside].max() + delay > table.time[-1]:
                raise MeasureError(f"{table.source}: the table ends inside the aperture")
            values = np.interp(times + delay, table.time, table[column])
        phases.append(PhaseSamples(name, times[inside] + delay, values[inside], index[inside]))
    return tuple(phases)


def _opening_mv(phase: PhaseSamples, run: Run) -> float:
    bits = run.sent[phase.sent_index]
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError(f"the compared {phase.name} samples don't hold both bit values")
    return float(1e3 * (phase.values[bits == 1].min() - phase.values[bits == 0].max()))


def eye_height(table: Table, run: Run, delay: float = 0.0) -> EyeHeight:
    heights = [_opening_mv(phase, run) for phase in phase_samples(table, run, delay)]
    return EyeHeight(eye_height_mv=min(heights), eye_height_i_mv=heights[0], eye_height_q_mv=heights[1])


APERTURE = 10e-12
APERTURE_STEP = 1e-12


def eye_height_aperture(table: Table, run: Run) -> EyeHeight:
    """Worst opening from each slicer clock's 50 % crossing to APERTURE after it."""
    delays = np.arange(0.0, APERTURE + APERTURE_STEP / 2, APERTURE_STEP)
    eyes = [eye_height(table, run, delay) for delay in delays]
    return EyeHeight(eye_height_mv=min(eye.eye_height_mv for eye in eyes),
                     eye_height_i_mv=min(eye.eye_height_i_mv for eye in eyes),
                     eye_height_q_mv=min(eye.eye_height_q_mv for eye in eyes))


def rise_time_ps(table: Table, run: Run, column: str, start: float) -> float:
    """Mean 10-90 % rise time of a rail-to-rail clock over its edges from `start` on."""
    low = rising_crossings(table.time, table[column], 0.1 * run.vdd)
    high = rising_crossings(table.time, table[column], 0.9 * run.vdd)
    low = low[low >= start]
    if low.size == 0:
        raise MeasureError(f"{table.source}: {column} has no rising edge after {start:.3e} s")
    after = np.searchsorted(high, low)
    if np.any(after >= high.size):
        raise MeasureError(f"{table.source}: {column} ends inside a rising edge")
    rise = high[after] - low
    period = 2 * run.ui
    if np.any(rise <= 0) or np.any(rise >= period / 2):
        raise MeasureError(f"{table.source}: {column} has a rise time outside (0, UI)")
    return float(1e12 * rise.mean())


def clock_rise_ps(table: Table, run: Run) -> float:
    """The slower of the slicer clocks' mean 10-90 % rise times, from the first compared bit on."""
    table.require(("ck_i", "ck_ib"))
    start = run.t0 + run.first_compared_bit * run.ui
    return max(rise_time_ps(table, run, "ck_i", start), rise_time_ps(table, run, "ck_ib", start))


def ctle_input_cm_error(table: Table, run: Run) -> float:
    """CTLE input common mode less vcm_in, in mV, at the I or Q sample of the first compared bit."""
    table.require(("cin_cm_error",))
    phases = phase_samples(table, run)
    first = [(phase.times[np.argmin(phase.sent_index)], phase.sent_index.min()) for phase in phases]
    time = min(first, key=lambda entry: entry[1])[0]
    return float(1e3 * np.interp(time, table.time, table["cin_cm_error"]))


ERR_GUARD = 10e-3


@dataclass(frozen=True)
class ErrCheck:
    err_errors: int
    err_compared_above: int
    err_compared_below: int


def err_check(table: Table, run: Run, words: Words, errors: BitErrors) -> ErrCheck:
    """Compare err[k] of each compared word with slicer E's expected decision on data[2k]'s I sample.

    Slicer E decides 1 when the I summer sample is above its threshold. Only samples at
    least ERR_GUARD from that threshold are compared; the rest sit where the decision
    belongs to the slicer's own offset and noise.
    """
    if words.errors is None:
        raise MeasureError(f"{table.source}: no err columns")
    if errors.word_index is None or errors.word_index.size == 0:
        raise MeasureError("no compared word for the err check")
    phase_i = phase_samples(table, run)[0]
    sample_of = dict(zip(phase_i.sent_index.tolist(), phase_i.values.tolist()))
    threshold = 1e-3 * run.e_threshold_mv

    wrong = above = below = 0
    for word in errors.word_index:
        for k in range(WORD_BITS // 2):
            sent = int(words.slots[word] - (WORD_BITS - 1) + 2 * k - errors.latency_ui)
            if sent not in sample_of:
                raise MeasureError(f"err{k} of the word at {words.times[word]:.4e} s has no I sample: "
                                   "the even data bits are not the I samples")
            value = sample_of[sent]
            if abs(value - threshold) < ERR_GUARD:
                continue
            expected = int(value > threshold)
            above += expected
            below += 1 - expected
            wrong += int(words.errors[word, k] != expected)
    if above + below == 0:
        raise MeasureError("no I sample lies outside the err guard band")
    return ErrCheck(err_errors=wrong, err_compared_above=above, err_compared_below=below)


def energy_per_bit(table: Table, run: Run, errors: BitErrors | None = None) -> float:
    """Energy in pJ/bit from vdd and iref between the first and last compared word clock edges."""
    table.require(("v_vdd", "i_vdd", "v_iref", "i_iref"))
    errors = errors if errors is not None else bit_errors(table, run)
    edges = errors.word_times
    if edges.size < 2:
        raise MeasureError("fewer than two compared words, so no span for the energy")

    start, stop = edges[0], edges[-1]
    time = table.time
    power = table["v_vdd"] * table["i_vdd"] + table["v_iref"] * table["i_iref"]
    inner = (time > start) & (time < stop)
    span_time = np.concatenate([[start], time[inner], [stop]])
    span_power = np.concatenate([[np.interp(start, time, power)], power[inner], [np.interp(stop, time, power)]])
    energy = float(np.sum(np.diff(span_time) * (span_power[1:] + span_power[:-1]) / 2))
    return 1e12 * energy / (WORD_BITS * (edges.size - 1))


def ctle_input_baseline(table: Table, run: Run) -> float:
    """Midpoint in mV between the mean cin of sent ones and of sent zeros over one PRBS7 period."""
    table.require(("ck_i", "ck_ib", "cin"))
    first = run.first_compared_bit
    stop = first + PRBS7_PERIOD
    if stop > len(run.sent):
        raise MeasureError(f"fewer than {PRBS7_PERIOD} sent bits from first_compared_bit on")

    i_times, i_values = _clock_samples(table, run, "ck_i", "cin")
    q_times, q_values = _clock_samples(table, run, "ck_ib", "cin")
    slots = unit_slots(np.concatenate([i_times, q_times]), run)
    values = np.concatenate([i_values, q_values])

    latency = sample_latency(slots, values, run)
    index = slots - latency
    window = _sent_index_range(run, index, stop)
    if not np.array_equal(np.sort(index[window]), np.arange(first, stop)):
        raise MeasureError(f"cin samples don't cover sent bits {first} to {stop - 1} once each")
    bits = run.sent[index[window]]
    chosen = values[window]
    if not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("the baseline window doesn't hold both bit values")
    return float(1e3 * (chosen[bits == 1].mean() + chosen[bits == 0].mean()) / 2)


def ctle_input_offset(table: Table, run: Run, pre: int = 2, post: int = 40) -> float:
    """Constant term in mV of cin fitted as c + sum of h_k (2 b[n - k] - 1), k = -pre..post.

    Over a PRBS7 period the midpoint of the ones' and zeros' means carries the
    ISI of the pattern, the sum of the h_k other than the main one over 126; the
    fit takes it out, so c is the input's own baseline.
    """
    table.require(("ck_i", "ck_ib", "cin"))
    i_times, i_values = _clock_samples(table, run, "ck_i", "cin")
    q_times, q_values = _clock_samples(table, run, "ck_ib", "cin")
    slots = unit_slots(np.concatenate([i_times, q_times]), run)
    values = np.concatenate([i_values, q_values])
    index = slots - sample_latency(slots, values, run)

    window = (index >= max(run.first_compared_bit, post)) & (index < len(run.sent) - pre)
    lags = np.arange(-pre, post + 1)
    if np.count_nonzero(window) < PRBS7_PERIOD or np.count_nonzero(window) < 2 * (lags.size + 1):
        raise MeasureError(f"too few cin samples ({np.count_nonzero(window)}) to fit {lags.size} cursors")
    levels = 2.0 * np.asarray(run.sent, dtype=float) - 1.0
    design = np.column_stack([np.ones(np.count_nonzero(window))] + [levels[index[window] - lag] for lag in lags])
    solution, _, rank, _ = np.linalg.lstsq(design, values[window], rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("the sent bits can't separate the cin offset from its cursors")
    return float(1e3 * solution[0])


def pair_peak(table: Table, run: Run) -> tuple:
    """Largest |v| in mV of any pair_* column from the first compared bit on, and that column."""
    names = [name for name in table.names if name.startswith(PAIR_PREFIX)]
    if not names:
        raise MeasureError(f"{table.source}: no {PAIR_PREFIX}* column")
    window = table.time >= run.t0 + run.first_compared_bit * run.ui
    if not np.any(window):
        raise MeasureError(f"{table.source}: the table ends before the first compared bit")

    peaks = [(float(np.max(np.abs(table[name][window]))), name) for name in names]
    value, name = max(peaks, key=lambda peak: peak[0])
    return 1e3 * value, name


def measure_lane(table_path, run_path) -> dict:
    run = read_run(run_path)
    table = read_table(table_path)
    table.require(LANE_COLUMNS)

    words = received_words(table, run)
    errors = bit_errors(table, run, words)
    eye = eye_height(table, run)
    aperture = eye_height_aperture(table, run)
    err = err_check(table, run, words, errors)
    peak, peak_column = pair_peak(table, run)
    return {
        "bit_errors": errors.bit_errors,
        "bits_checked": errors.bits_checked,
        "latency_ui": errors.latency_ui,
        "eye_height_mv": eye.eye_height_mv,
        "eye_height_i_mv": eye.eye_height_i_mv,
        "eye_height_q_mv": eye.eye_height_q_mv,
        "eye_height_aperture_mv": aperture.eye_height_mv,
        "eye_height_aperture_i_mv": aperture.eye_height_i_mv,
        "eye_height_aperture_q_mv": aperture.eye_height_q_mv,
        "err_errors": err.err_errors,
        "err_compared_above": err.err_compared_above,
        "err_compared_below": err.err_compared_below,
        "ck_rise_ps": clock_rise_ps(table, run),
        "energy_pj_per_bit": energy_per_bit(table, run, errors),
        "ctle_in_mean_mv": ctle_input_baseline(table, run),
        "ctle_in_offset_mv": ctle_input_offset(table, run),
        "ctle_in_cm_error_mv": ctle_input_cm_error(table, run),
        "pair_peak_mv": peak,
        "pair_peak_column": peak_column,
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m benches.measure", description=__doc__)
    parser.add_argument("table", help="wrdata table of the lane run")
    parser.add_argument("run", help="JSON run description")
    arguments = parser.parse_args(argv)

    try:
        figures = measure_lane(arguments.table, arguments.run)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, str):
            print(f"# {name} {value}")
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
