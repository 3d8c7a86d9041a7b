"""Slicer I offset before and after trim over fixed mismatch seeds, trim found by offset_cal's search."""
import argparse
import ctypes
import math
import os
import pathlib
import re
import sys
import time

import numpy

from benches import corner_inputs as corner_source
from benches.blocks import slicer_threshold

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEEDS = 40
TRIM_MAX = 31
RESOLUTION = 1e-4
# bracket guess a code, widened until the decision changes side
STEP_GUESS = 4e-3
INPUT_LIMIT = 0.3
RESOLVED = 0.3
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NODE = re.compile(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*([-+0-9.eE]+)\s*$")
# gmin and source stepping print "failed" on the way to a solution, so only their end counts
PROBLEM = re.compile(r"^\s*error\b|fatal|timestep too small|aborted|interrupted|iteration limit|"
                     r"source stepping failed|no such vector|out of interval", re.I)
PAUSED = re.compile(r"^\s*tran simulation interrupted\s*$", re.I)

# The first cycle after the operating point reads about 0.25 mV off the later ones, so
# each run decides on its second cycle, after one cycle at the same input.
CLOCK_DELAY = 10e-12
CLOCK_PERIOD = 160e-12
DECIDING_RISE = CLOCK_DELAY + CLOCK_PERIOD
SAMPLE_AFTER = 80e-12
LATE_SAMPLE_AFTER = 127.5e-12

# StrongARM output difference after the deciding edge, kept to estimate the next level
WAVE_TIMES = DECIDING_RISE + numpy.arange(0.0, SAMPLE_AFTER + 1e-15, 0.5e-12)
REGENERATION_START = 0.05
REGENERATION_LEVEL = 0.3


class BenchError(Exception):
    pass


# ngspice in this process

class Ngspice:
    """libngspice driven by commands; each command's output is kept for the log."""

    _library = None

    def __init__(self, log_path):
        self.log_path = log_path
        self.output = []
        self.exited = False
        self.loaded = False
        Ngspice._active = self
        if Ngspice._library is None:
            Ngspice._library = self._start()

    @staticmethod
    def _start():
        library = ctypes.CDLL("libngspice.so")
        text_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        exit_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                         ctypes.c_int, ctypes.c_void_p)
        thread_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

        def text(line, _identity, _user):
            Ngspice._active.output.append(line.decode(errors="replace"))
            return 0

        def status(_line, _identity, _user):
            return 0

        def leave(code, _unload, _quit, _identity, _user):
            Ngspice._active.exited = True
            Ngspice._active.output.append(f"stderr ngspice exit {code}")
            return 0

        def thread(_running, _identity, _user):
            return 0

        # callbacks must outlive the library
        Ngspice._callbacks = (text_callback(text), text_callback(status), exit_callback(leave),
                              thread_callback(thread))
        library.ngSpice_Init(Ngspice._callbacks[0], Ngspice._callbacks[1], Ngspice._callbacks[2],
                             None, None, Ngspice._callbacks[3], None)
        return library

    def command(self, text, pausing=False):
        """Run one command; pausing expects an analysis stopped by a stop condition, and nothing else."""
        self.output = []
        result = Ngspice._library.ngSpice_Command(text.encode())
        lines = [re.sub(r"^(stdout|stderr) ?", "", line) for line in self.output]
        with open(self.log_path, "a") as log:
            log.write(f"ngspice -> {text}\n" + "".join(line + "\n" for line in lines))
        paused = [line for line in lines if PAUSED.search(line)]
        problems = [line for line in lines if PROBLEM.search(line) and not (pausing and PAUSED.search(line))]
        if pausing and not paused:
            problems.append("the analysis did not stop where asked")
        if result != 0 or self.exited or problems:
            raise BenchError(f"ngspice: {text}: " + "; ".join(problems[:3] or [f"returned {result}"]))
        return lines

    def load(self, deck):
        if self.loaded:
            self.command("remcirc")
        self.command(f"source {deck}")
        self.loaded = True


def corner_inputs(corner, run_dir):
    """Corner name, header and leaf netlist: signoff's when it runs us, else the project's build."""
    try:
        found = corner_source.read(corner, run_dir, "slicer_mc")
    except corner_source.CornerError as error:
        raise BenchError(str(error)) from None
    return found.name, found.header, found.cells.resolve()


def osdi_path():
    pdk = os.environ.get("PDK_ROOT")
    if pdk:
        return f"{pdk}/asap7/models/osdi/bsimcmg.osdi"
    spiceinit = ROOT / "build" / "spiceinit"
    found = re.findall(r"^osdi\s+(\S+)", spiceinit.read_text(), re.M) if spiceinit.exists() else []
    if not found:
        raise BenchError("no OSDI model: set PDK_ROOT or make build/spiceinit")
    return found[0]


def write_deck(path, header, cells, mismatch, code, nodesets=None):
    """The threshold deck for slicer I on its mismatch copies at one trim code, with no analysis."""
    slicer_threshold.write_deck(path, 0.0, code, 0, "i", mismatch)
    lines = path.read_text().splitlines()
    start = lines.index(".control")
    lines = lines[:1] + [f".include {header}", f".include {cells}"] + lines[1:start]
    clock = [index for index, line in enumerate(lines) if line.startswith("vck ")]
    if len(clock) != 1:
        raise BenchError("the threshold deck has no single vck source")
    lines[clock[0]] = re.sub(r"pulse\(0 \{vdd\} \S+ ", f"pulse(0 {{vdd}} {CLOCK_DELAY * 1e12:g}p ",
                             lines[clock[0]])
    lines.append(".options noinit")
    if nodesets:
        lines += [f".nodeset v({node})={value:.6e}" for node, value in sorted(nodesets.items())]
    path.write_text("\n".join(lines + [".end"]) + "\n")


def read_figure(lines, name):
    """One printed number; missing, repeated or unreadable is an error."""
    values = [match.group(2) for match in map(FIGURE.match, lines) if match and match.group(1) == name]
    if len(values) != 1:
        raise BenchError(f"{len(values)} values of {name} in the ngspice output")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"unreadable {name} = {values[0]}") from None
    if not numpy.isfinite(value):
        raise BenchError(f"{name} = {values[0]}")
    return value


def read_wave(path):
    """A wrdata file of one vector, interpolated onto WAVE_TIMES; short, garbled or missing is an error."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable waveform {path.name}: {error}") from None
    if data.shape[1] != 2 or len(data) < 2 or not numpy.isfinite(data).all():
        raise BenchError(f"waveform {path.name} is not one finite vector against time")
    time, value = data[:, 0], data[:, 1]
    if (numpy.diff(time) <= 0).any() or time[0] > WAVE_TIMES[0] or time[-1] < WAVE_TIMES[-1]:
        raise BenchError(f"waveform {path.name} does not cover the deciding cycle in order")
    return numpy.interp(WAVE_TIMES, time, value)


def regeneration_time(wave, level=REGENERATION_LEVEL, start=REGENERATION_START):
    """When the difference first reaches the level (interpolated in its log) and its growth rate there."""
    size = numpy.abs(wave)
    above = numpy.nonzero(size >= level)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    end = above[0]
    growing = numpy.nonzero(size[:end] < start)[0]
    first = growing[-1] + 1 if len(growing) else 0
    if end - first < 2:
        return None
    times = WAVE_TIMES[first:end + 1]
    logs = numpy.log(size[first:end + 1])
    rate = numpy.polyfit(times, logs, 1)[0]
    if rate <= 0:
        return None
    time = times[-2] + (math.log(level) - logs[-2]) / (logs[-1] - logs[-2]) * (times[-1] - times[-2])
    return time, rate


def crossing_estimate(near, near_wave, far, far_wave):
    """Input between two levels decided either way, from how soon each regenerated.

    The time to regenerate grows with the log of the distance from the threshold, at the
    rate the difference grows, so the distances are in the ratio exp(rate * (t_far - t_near)).
    A level that has not regenerated by the end of the wave is taken as next to the threshold.
    """
    near_time, far_time = regeneration_time(near_wave), regeneration_time(far_wave)
    if near_time is None and far_time is None:
        return None
    # a level still unresolved at the read lies next to the threshold
    if near_time is None:
        return near + 1e-3 * (far - near)
    if far_time is None:
        return far - 1e-3 * (far - near)
    if near_wave[-1] * far_wave[-1] >= 0:
        return None
    rate = 0.5 * (near_time[1] + far_time[1])
    ratio = math.exp(min(max(rate * (far_time[0] - near_time[0]), -50.0), 50.0))
    return near + (far - near) * ratio / (1 + ratio)


# one seed's slicer in the session

class Slicer:
    """One seed's slicer. Each trim code has its own deck, with node sets from its own operating point."""

    def __init__(self, ngspice, deck, header, cells, mismatch, nodesets, step_ps):
        self.ngspice = ngspice
        self.deck = deck
        self.inputs = (header, cells, mismatch)
        self.nodesets = nodesets
        self.step_ps = step_ps
        self.code = None
        self.cache = {}
        self.waves = {}
        self.runs = 0
        self.late = 0

    def set_code(self, code):
        if code == self.code:
            return
        if code not in self.nodesets:
            write_deck(self.deck, *self.inputs, code)
            self.nodesets[code] = operating_point(self.ngspice, self.deck)
        write_deck(self.deck, *self.inputs, code, self.nodesets[code])
        self.ngspice.load(self.deck)
        self.code = code

    def read(self, at):
        q = read_figure(self.ngspice.command(f"meas tran q_out find v(q) at={at:.4e}"), "q_out")
        qb = read_figure(self.ngspice.command(f"meas tran qb_out find v(qb) at={at:.4e}"), "qb_out")
        return q - qb

    def decide(self, vdiff, code):
        """q = 1 on the second cycle at this input and trim code."""
        key = (code, round(vdiff, 9))
        if key in self.cache:
            return self.cache[key]
        self.set_code(code)
        self.ngspice.command(f"alter vdp dc={vdiff / 2:.9e}")
        self.ngspice.command(f"alter vdn dc={vdiff / 2:.9e}")

        # The run is set up for the late read and stopped just after the first. Up to the
        # first read it takes the same time points as a run that ends there, and resuming
        # it saves a second run when the late read is needed.
        at = DECIDING_RISE + SAMPLE_AFTER
        late = DECIDING_RISE + LATE_SAMPLE_AFTER
        self.ngspice.command(f"stop when time > {at:.4e}")
        self.ngspice.command(f"tran {self.step_ps:g}p {(late * 1e12) + 2:.1f}p", pausing=True)
        self.runs += 1
        difference = self.read(at)
        path = self.deck.with_name("regeneration.txt")
        path.unlink(missing_ok=True)
        self.ngspice.command("let regeneration = v(xdut.outp) - v(xdut.outn)")
        self.ngspice.command(f"wrdata {path} regeneration")
        wave = read_wave(path)
        self.waves[key] = wave
        self.ngspice.command("delete all")

        # Until the StrongARM resolves, the SR latch still shows the first cycle's
        # decision, so an unresolved StrongARM is read again too.
        if abs(difference) < RESOLVED or abs(wave[-1]) < RESOLVED:
            # still regenerating: read the latch after the clock has fallen
            self.late += 1
            self.ngspice.command("resume")
            difference = self.read(late)
        self.ngspice.command("destroy all")
        self.cache[key] = difference > 0
        return self.cache[key]

    def estimate(self, code, near, far):
        """Crossing between two decided levels, from their regeneration."""
        near_wave = self.waves.get((code, round(near, 9)))
        far_wave = self.waves.get((code, round(far, 9)))
        if near_wave is None or far_wave is None:
            return None
        return crossing_estimate(near, near_wave, far, far_wave)


# controller's search and the thresholds

def signed_code(negative, magnitude):
    return -magnitude if negative else magnitude


def search_trim(decide):
    """offset_cal's successive approximation on decisions at a shorted input.

    Returns the final code, whether it is saturated and still unbalanced (cal_fail),
    and the (code, q) of each count.
    """
    negative, magnitude = False, 0
    counts = []
    for step in range(6):
        code = signed_code(negative, magnitude)
        up = decide(0.0, code)
        counts.append((code, up))
        if step == 0:
            negative, magnitude = not up, 16
            continue
        tested = 16 >> (step - 1)
        if up == negative:
            magnitude &= ~tested
        if step < 5:
            magnitude |= tested >> 1

    code = signed_code(negative, magnitude)
    up = decide(0.0, code)
    counts.append((code, up))
    failed = magnitude == TRIM_MAX and up != negative
    return code, failed, counts


def next_level(near, far, resolution, estimate):
    """The next level to decide: on the grid of the resolution from near, strictly between near and far.

    An estimate of the crossing picks the grid level nearest to it, otherwise the middle is taken.
    """
    cells = round(abs(far - near) / resolution)
    if estimate is not None and min(near, far) < estimate < max(near, far):
        steps = min(max(round(abs(estimate - near) / resolution), 1), cells - 1)
    elif cells & (cells - 1) == 0:
        return 0.5 * (near + far)
    else:
        steps = cells // 2
    return near + math.copysign(steps * resolution, far - near)


def threshold(decide, code, inside, guess, resolution=RESOLUTION, estimate=None):
    """Input where q turns to 1, by bisection from a decided level towards a guess beyond it.

    The guess itself is decided only if the bisection never moved away from it. Every level
    decided lies on the grid of the resolution from the inside level, so the bracket that is
    left, and the threshold returned, do not depend on which levels were tried. Once both ends
    are decided, estimate(code, near, far) may name a level to try instead of the middle. After
    two tries in a row that do not halve the bracket, the middle is tried once.
    """
    inside_up = decide(inside, code)
    near, outside = inside, guess
    for _ in range(12):
        if abs(outside) > INPUT_LIMIT:
            break
        far, far_decided = outside, False
        misses = 0
        while abs(far - near) > resolution * (1 + 1e-9):
            crossing = estimate(code, near, far) if estimate and far_decided and misses < 2 else None
            width = abs(far - near)
            middle = next_level(near, far, resolution, crossing)
            if decide(middle, code) == inside_up:
                near = middle
            else:
                far, far_decided = middle, True
            halved = abs(far - near) <= 0.5 * width * (1 + 1e-9)
            misses = 0 if crossing is None or halved else misses + 1
        if far_decided or decide(far, code) != inside_up:
            if (far < near) != inside_up:
                raise BenchError(f"q falls as the input rises at trim code {code}")
            return 0.5 * (near + far)
        near, outside = outside, inside + 2 * (outside - inside)
    raise BenchError(f"no change of decision within {INPUT_LIMIT} V at trim code {code}")


def guess(span):
    """A bracket of RESOLUTION times a power of two that covers span, so that no halving is wasted."""
    return RESOLUTION * 2 ** math.ceil(math.log2(max(abs(span), RESOLUTION) / RESOLUTION))


def seed_offsets(decide, estimate=None):
    """Offset before trim, the trim code, offset after trim (V) and cal_fail for one slicer."""
    code, failed, counts = search_trim(decide)
    up_at_zero = counts[0][1]
    before = threshold(decide, 0, 0.0, guess(STEP_GUESS * (abs(code) + 1)) * (-1 if up_at_zero else 1),
                       estimate=estimate)
    if code == 0:
        return before, code, before, failed
    # the search leaves at most about one step, which mismatch makes anything from 1.5 to 6 mV
    step = max(abs(before) / abs(code), STEP_GUESS / 2)
    up_at_code = counts[-1][1]
    after = threshold(decide, code, 0.0, guess(1.5 * step) * (-1 if up_at_code else 1), estimate=estimate)
    return before, code, after, failed


def worst(values):
    """The value of largest magnitude, with its sign, and its index."""
    if not values:
        raise BenchError("no values")
    index = max(range(len(values)), key=lambda k: abs(values[k]))
    return values[index], index


def summary(rows):
    """Figures over the seeds from (seed, before, code, after, failed) rows in volts."""
    before = [row[1] for row in rows]
    after = [row[3] for row in rows]
    worst_after, index = worst(after)
    steps = [(row[3] - row[1]) / row[2] for row in rows if row[2] != 0]
    figures = {
        "offset_after_trim_mv": abs(worst_after) * 1e3,
        "offset_after_worst_seed": rows[index][0],
        "offset_before_trim_mv": abs(worst(before)[0]) * 1e3,
    }
    if len(rows) > 1:
        figures["offset_before_sigma_mv"] = float(numpy.std(before, ddof=1)) * 1e3
    # mean step over the seeds that trimmed, from their own two thresholds
    if steps:
        figures["trim_lsb_mv"] = float(numpy.mean(steps)) * 1e3
    figures["seeds"] = len(rows)
    figures["saturated_seeds"] = sum(abs(row[2]) == TRIM_MAX for row in rows)
    figures["cal_fail_seeds"] = sum(bool(row[4]) for row in rows)
    return figures


def operating_point(ngspice, deck):
    """Node voltages of the deck's operating point, for node sets."""
    ngspice.load(deck)
    ngspice.command("op")
    voltages = {}
    for line in ngspice.command("print all"):
        match = NODE.match(line)
        if match:
            voltages[match.group(1)] = float(match.group(2))
    ngspice.command("destroy all")
    if not voltages:
        raise BenchError("no node voltages from the operating point")
    return voltages


def run(corner, seeds, run_dir, step_ps):
    run_dir.mkdir(parents=True, exist_ok=True)
    corner, header, cells = corner_inputs(corner, run_dir)
    log = run_dir / "ngspice.log"
    log.unlink(missing_ok=True)
    ngspice = Ngspice(log)
    ngspice.command("set num_threads=1")
    ngspice.command(f"osdi {osdi_path()}")

    deck = run_dir / "slicer_mc.sp"
    nodesets = {}
    rows = []
    table = ["seed,offset_before_mv,trim_code,offset_after_mv,cal_fail,runs"]
    for seed in seeds:
        mismatch = run_dir / f"mismatch_{seed}.spice"
        slicer_threshold.write_mismatch(mismatch, seed, "i", source=cells)
        slicer = Slicer(ngspice, deck, header, cells, mismatch, nodesets, step_ps)
        before, code, after, failed = seed_offsets(slicer.decide, slicer.estimate)
        rows.append((seed, before, code, after, failed))
        table.append(f"{seed},{before * 1e3:.3f},{code},{after * 1e3:.3f},{int(failed)},{slicer.runs}")
        (run_dir / "seeds.csv").write_text("\n".join(table) + "\n")
        sys.stderr.write(f"slicer_mc {corner} seed {seed}: {before * 1e3:.3f} mV, code {code}, "
                         f"{after * 1e3:.3f} mV, {slicer.runs} runs ({slicer.late} late)\n")
    return corner, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a header of build/corners when not run by signoff")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds 1 to N of numpy's default_rng")
    parser.add_argument("--run-dir")
    parser.add_argument("--step-ps", type=float, default=2.0, help="transient step")
    args = parser.parse_args()
    if not 1 <= args.seeds <= SEEDS:
        parser.error(f"--seeds takes 1 to {SEEDS}")

    if args.run_dir:
        run_dir = pathlib.Path(args.run_dir)
    elif os.environ.get("SIGNOFF_DIR"):
        run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        run_dir = ROOT / "build" / "runs" / f"slicer_mc-{args.corner}"
    started = time.process_time()
    try:
        corner, rows = run(args.corner, range(1, args.seeds + 1), run_dir.resolve(), args.step_ps)
        figures = summary(rows)
    except (BenchError, OSError) as error:
        sys.exit(f"slicer_mc: {error}")
    figures["cpu_s"] = time.process_time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
