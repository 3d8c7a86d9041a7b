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
    "sum_i", "sum_q", "cin", "v_vdd", "i_vdd", "v_iref", "i_iref",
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

    return Run(ui=ui, vdd=vdd, sent=np.array(sent, dtype=int), t0=t0, first_compared_bit=first)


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


def received_words(table: Table, run: Run) -> Words:
    table.require(("word_clk", *DATA_COLUMNS))
    threshold = run.vdd / 2
    times = rising_crossings(table.time, table["word_clk"], threshold)
    if times.size == 0:
        raise MeasureError(f"{table.source}: word_clk never rises through vdd/2")
    bits = np.column_stack(
        [np.interp(times, table.time, table[name]) >= threshold for name in DATA_COLUMNS]
    ).astype(int)
    return Words(times=times, slots=unit_slots(times, run), bits=bits)


@dataclass(frozen=True)
class BitErrors:
    bit_errors: int
    bits_checked: int
    latency_ui: int
    word_times: np.ndarray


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
    return BitErrors(bit_errors=errors, bits_checked=checked, latency_ui=latency, word_times=words.times[whole])


@dataclass(frozen=True)
class EyeHeight:
    eye_height_mv: float
    eye_height_i_mv: float
    eye_height_q_mv: float


def eye_height(table: Table, run: Run) -> EyeHeight:
    table.require(("ck_i", "ck_ib", "sum_i", "sum_q"))
    i_times, i_values = _clock_samples(table, run, "ck_i", "sum_i")
    q_times, q_values = _clock_samples(table, run, "ck_ib", "sum_q")

    # one phase reference for both clocks keeps I and Q slots interleaved
    slots = unit_slots(np.concatenate([i_times, q_times]), run)
    heights = []
    for phase, phase_slots, values in (("I", slots[: i_times.size], i_values), ("Q", slots[i_times.size :], q_values)):
        latency = sample_latency(phase_slots, values, run)
        index = phase_slots - latency
        inside = _sent_index_range(run, index)
        bits = run.sent[index[inside]]
        chosen = values[inside]
        if not np.any(bits == 1) or not np.any(bits == 0):
            raise MeasureError(f"the compared {phase} samples don't hold both bit values")
        heights.append(float(1e3 * (chosen[bits == 1].min() - chosen[bits == 0].max())))

    return EyeHeight(eye_height_mv=min(heights), eye_height_i_mv=heights[0], eye_height_q_mv=heights[1])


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

    errors = bit_errors(table, run)
    eye = eye_height(table, run)
    peak, peak_column = pair_peak(table, run)
    return {
        "bit_errors": errors.bit_errors,
        "bits_checked": errors.bits_checked,
        "latency_ui": errors.latency_ui,
        "eye_height_mv": eye.eye_height_mv,
        "eye_height_i_mv": eye.eye_height_i_mv,
        "eye_height_q_mv": eye.eye_height_q_mv,
        "energy_pj_per_bit": energy_per_bit(table, run, errors),
        "ctle_in_mean_mv": ctle_input_baseline(table, run),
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
