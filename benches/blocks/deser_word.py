"""Word check of the deserialiser: slicer-like PWL inputs in, every word compared with the sent bits."""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.prbs import prbs  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "deser_word.sp"
PERIOD = 160e-12
FIRST_EDGE = 100e-12
EDGE = 10e-12
SLICER_DELAYS = (20e-12, 45e-12)
DELAY_SEED = 11
EDGES = 100
SETTLE = 2.5e-9
WORD_SPAN = 8 * PERIOD
OUTPUTS = tuple(f"d{bit}" for bit in range(16)) + tuple(f"e{bit}" for bit in range(8))


class CheckError(Exception):
    """An input from which no verdict can be given."""


@dataclass(frozen=True)
class Sent:
    i_bits: np.ndarray
    q_bits: np.ndarray
    e_bits: np.ndarray


def sent_bits(edges: int = EDGES) -> Sent:
    """Bits of each slicer, one per slicer edge: the stream is PRBS7 with the I sample first."""
    stream = prbs(7, 2 * edges)
    return Sent(i_bits=stream[0::2], q_bits=stream[1::2], e_bits=prbs(9, edges))


def pwl(name: str, node: str, bits: np.ndarray, delays: np.ndarray, first_edge: float, shift: str) -> str:
    """PWL source that changes to bits[n] at first_edge + n*PERIOD + delays[n], 10 ps ramps centred there."""
    points = ["0 0"]
    previous = 0
    for index, (bit, delay) in enumerate(zip(bits, delays)):
        if bit == previous:
            continue
        centre = first_edge + index * PERIOD + delay
        start, stop = centre - EDGE / 2, centre + EDGE / 2
        low, high = ("0", "{vdd}") if bit else ("{vdd}", "0")
        points.append(f"{start * 1e12:.3f}p {low} {stop * 1e12:.3f}p {high}")
        previous = bit
    body = "\n+ ".join(points)
    return f"{name} {node} 0 pwl(\n+ {body}\n+ ) td={{{shift}}}\n"


def stimulus(sent: Sent, seed: int = DELAY_SEED) -> str:
    """Slicer outputs: I and E on the I edges, Q half a period later, each 20 or 45 ps after its edge."""
    rng = np.random.default_rng(seed)
    count = len(sent.i_bits)
    delay_i = rng.choice(SLICER_DELAYS, count)
    delay_e = rng.choice(SLICER_DELAYS, count)
    delay_q = rng.choice(SLICER_DELAYS, count)
    return (
        "* slicer outputs written by deser_word.py\n"
        + pwl("vdi", "di", sent.i_bits, delay_i, FIRST_EDGE, "tdi")
        + pwl("vde", "de", sent.e_bits, delay_e, FIRST_EDGE, "tdi")
        + pwl("vdq", "dq", sent.q_bits, delay_q, FIRST_EDGE + PERIOD / 2, "tdib")
    )


def read_waves(path: Path) -> dict:
    """wrdata table with one time column and a header of vector names."""
    if not path.is_file():
        raise CheckError(f"{path}: no waveform table")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise CheckError(f"{path}: garbled table ({error})") from error
    if rows.size == 0 or rows.shape[1] != len(header):
        raise CheckError(f"{path}: {rows.shape[1] if rows.size else 0} columns for {len(header)} names")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header]
    return dict(zip(names, rows.T))


def crossings(time: np.ndarray, signal: np.ndarray, level: float, rising: bool | None = None) -> np.ndarray:
    above = signal >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass(frozen=True)
class Verdict:
    words: int
    word_errors: int
    bit_errors: int
    bits: int
    latency: float
    setup: float
    hold: float
    tcq_min: float
    tcq_max: float


def check(waves: dict, sent: Sent, vdd: float, tdi: float, settle: float = SETTLE) -> Verdict:
    """Sample every output at each word_clk rise and find the one alignment that explains the words.

    Word m must hold the I, Q and E bits of slicer edges n0 + 8m to n0 + 8m + 7, with data[2k]
    from I, data[2k+1] from Q and err[k] from E. n0 is the alignment that matches the most bits
    over all words; every word that differs from it counts as an error.
    """
    missing = [name for name in ("time", "word_clk", "dck_i", "dck_ib", *OUTPUTS) if name not in waves]
    if missing:
        raise CheckError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    level = vdd / 2
    edges = crossings(time, waves["word_clk"], level, rising=True)
    edges = edges[(edges >= settle) & (edges <= time[-1] - PERIOD)]
    if edges.size < 2:
        raise CheckError("fewer than two word_clk rises after settling")
    if np.any(np.abs(np.diff(edges) - WORD_SPAN) > 5e-12):
        raise CheckError("word_clk is not periodic at eight I cycles")

    samples = np.column_stack([np.interp(edges, time, waves[name]) >= level for name in OUTPUTS]).astype(int)

    def expected(n0: int, words: int) -> np.ndarray:
        rows = np.empty((words, 24), dtype=int)
        for word in range(words):
            edge = n0 + 8 * word
            rows[word, 0:16:2] = sent.i_bits[edge:edge + 8]
            rows[word, 1:16:2] = sent.q_bits[edge:edge + 8]
            rows[word, 16:] = sent.e_bits[edge:edge + 8]
        return rows

    scores = {}
    for n0 in range(len(sent.i_bits)):
        words = min(len(edges), (len(sent.i_bits) - n0) // 8)
        if words >= 2:
            scores[n0] = (int(np.count_nonzero(expected(n0, words) == samples[:words])), words)
    if not scores:
        raise CheckError("fewer than two words fit inside the sent bits")
    best = max(score for score, _ in scores.values())
    leaders = [n0 for n0, (score, _) in scores.items() if score == best]
    if len(leaders) != 1:
        raise CheckError(f"{len(leaders)} alignments explain the words equally well")
    n0 = leaders[0]
    words = scores[n0][1]
    wrong = expected(n0, words) != samples[:words]
    latency = float(edges[0] - (FIRST_EDGE + tdi + n0 * PERIOD))

    setup = hold = np.inf
    for name in OUTPUTS:
        changes = crossings(time, waves[name], level)
        for edge in edges[:words]:
            before = changes[changes <= edge]
            after = changes[changes > edge]
            if before.size:
                setup = min(setup, edge - before[-1])
            if after.size:
                hold = min(hold, after[0] - edge)

    # clock-to-q of the enable flops: each output change after the last rise of its register clock
    clocks = {name: crossings(time, waves[name], level, rising=True) for name in ("dck_i", "dck_ib")}
    delays = []
    for index, name in enumerate(OUTPUTS):
        clock = clocks["dck_i" if index < 16 and index % 2 else "dck_ib"]
        for change in crossings(time, waves[name], level):
            if change < settle:
                continue
            earlier = clock[clock < change]
            if earlier.size:
                delays.append(change - earlier[-1])
    if not delays:
        raise CheckError("no output changed after settling")

    return Verdict(
        words=words,
        word_errors=int(np.count_nonzero(wrong.any(axis=1))),
        bit_errors=int(np.count_nonzero(wrong)),
        bits=int(wrong.size),
        latency=latency,
        setup=float(setup),
        hold=float(hold),
        tcq_min=float(min(delays)),
        tcq_max=float(max(delays)),
    )


@dataclass(frozen=True)
class LoadTiming:
    setup_i: float
    hold_i: float
    setup_q: float
    hold_q: float
    loads: int


def load_timing(waves: dict, vdd: float, settle: float = SETTLE) -> LoadTiming:
    """Worst placement of the load windows around their loading edges after settling.

    Each ld pulse must contain exactly one rising edge of the clock of its registers (dck_ib for
    ld_i, dck_i for ld_q). Setup is that edge less the pulse's rising 50 % crossing, hold is the
    falling crossing less the edge.
    """
    missing = [name for name in ("time", "dck_i", "dck_ib", "ld_i", "ld_q") if name not in waves]
    if missing:
        raise CheckError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    level = vdd / 2
    worst = {}
    counts = []
    for load, clock in (("ld_i", "dck_ib"), ("ld_q", "dck_i")):
        rises = crossings(time, waves[load], level, rising=True)
        falls = crossings(time, waves[load], level, rising=False)
        edges = crossings(time, waves[clock], level, rising=True)
        setups, holds = [], []
        for rise in rises[rises >= settle]:
            after = falls[falls > rise]
            if not after.size:
                continue
            inside = edges[(edges > rise) & (edges < after[0])]
            if inside.size != 1:
                raise CheckError(f"{load} pulse at {rise * 1e12:.1f} ps spans {inside.size} {clock} edges")
            setups.append(inside[0] - rise)
            holds.append(after[0] - inside[0])
        if not setups:
            raise CheckError(f"no whole {load} pulse after settling")
        worst[load] = (min(setups), min(holds))
        counts.append(len(setups))
    return LoadTiming(
        setup_i=float(worst["ld_i"][0]),
        hold_i=float(worst["ld_i"][1]),
        setup_q=float(worst["ld_q"][0]),
        hold_q=float(worst["ld_q"][1]),
        loads=min(counts),
    )


def figures(log: Path) -> dict:
    values = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt")
    args = parser.parse_args(argv)

    run = Path(os.environ.get("RUN_DIR", ROOT / "build" / "runs" / f"deser_word-{args.corner}"))
    run.mkdir(parents=True, exist_ok=True)
    for stale in ("deser_word.dat", "run.log"):
        (run / stale).unlink(missing_ok=True)
    sent = sent_bits()
    (run / "deser_stim.sp").write_text(stimulus(sent))

    result = subprocess.run(
        [str(ROOT / "scripts" / "run_deck.sh"), str(DECK), args.corner],
        env={**os.environ, "RUN_DIR": str(run)}, text=True, capture_output=True,
    )
    print(result.stdout, end="")
    if result.returncode != 0:
        print(result.stderr, end="", file=sys.stderr)
        return 1
    log = (run / "run.log").read_text()
    if "deser_word_done" not in log:
        print("deser_word: the transient did not finish", file=sys.stderr)
        return 1

    values = figures(run / "run.log")
    try:
        waves = read_waves(run / "deser_word.dat")
        verdict = check(waves, sent, values["vdd_v"], values["tdi_ps"] * 1e-12)
        load = load_timing(waves, values["vdd_v"])
    except (CheckError, KeyError) as error:
        print(f"deser_word: {error}", file=sys.stderr)
        return 1
    print(f"words_checked = {verdict.words}")
    print(f"word_errors = {verdict.word_errors}")
    print(f"bits_checked = {verdict.bits}")
    print(f"bit_errors = {verdict.bit_errors}")
    print(f"latency_ps = {verdict.latency * 1e12:.1f}")
    print(f"word_setup_ps = {verdict.setup * 1e12:.1f}")
    print(f"word_hold_ps = {verdict.hold * 1e12:.1f}")
    print(f"tcq_out_min_ps = {verdict.tcq_min * 1e12:.1f}")
    print(f"tcq_out_max_ps = {verdict.tcq_max * 1e12:.1f}")
    print(f"loads_timed = {load.loads}")
    print(f"ld_i_setup_ps = {load.setup_i * 1e12:.1f}")
    print(f"ld_i_hold_ps = {load.hold_i * 1e12:.1f}")
    print(f"ld_q_setup_ps = {load.setup_q * 1e12:.1f}")
    print(f"ld_q_hold_ps = {load.hold_q * 1e12:.1f}")
    return 0 if verdict.word_errors == 0 else 2


if __name__ == "__main__":
    sys.exit(main())
