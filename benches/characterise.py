"""Block simulations that give the lane model its parameters at one corner."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time as clock

import numpy
import scipy.interpolate

from benches import corner_inputs as corner_source
from benches import lane
from model import params as model_params
from model import pulse as model_pulse

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 80e-12
TX_CM = lane.TX_CM
TX_EDGE = 20e-12 / 0.6
GRID_STEP = model_params.GRID_STEP_HZ
GRID_POINTS = int(round(model_params.GRID_STOP_HZ / GRID_STEP))
# The .ac and .noise sweeps are logarithmic, and a cubic spline in log frequency fills in the
# grid. Against the whole grid at tt the spline was within 7e-8 of the peak response, and the
# noise within 2e-8 of its rms. The front end has a pole and zero below 100 MHz, where a
# linear step would need every grid point.
AC_PER_DECADE = 100
NOISE_PER_DECADE = 50
SPLINE_LIMIT = 1e-5
DC_HZ = 1e8
NYQUIST_HZ = 6.25e9
NOISE_POINTS = 1000
CPU_BUDGET_S = 200.0
JOBS = 2
END_MARK = "characterise_end"

# ngspice log lines that mean a run or one of its analyses failed
LOG_PROBLEM = re.compile(
    r"error|fatal|abort|interrupt|timestep too small|no such vector|not found|"
    r"can't|cannot|unknown|no convergence|failed to converge|nan\b", re.I)

TAP_CODES = (0, 16, 31, -16)
SLICER_CASES = {
    # name: slicer, trim code, margin code
    "i_0": ("i", 0, 0), "i_p16": ("i", 16, 0), "i_m16": ("i", -16, 0),
    "e_0": ("e", 0, 0), "e_margin_p16": ("e", 0, 16), "e_margin_m16": ("e", 0, -16),
    "e_trim_p16": ("e", 16, 0), "e_trim_m16": ("e", -16, 0),
}
TRIM_GUESS_MV = 2.8
MARGIN_GUESS_MV = 2.1
THRESHOLD_WIDTH = 0.008
THRESHOLD_RESOLUTION = 5e-4

# large-signal pulses: bit start, run length after it, baseline window
PULSE_START = 50e-12
PULSE_RUN = 3.0e-9
BASELINE_END = 1.0e-9
AMPLITUDES = (0.8, 0.4)

CLOCK_PHASE = 100e-12
CLOCK_EDGES = 2
# the run ends where the source falls after the last measured rise, as every figure comes before it
CLOCK_STOP = CLOCK_PHASE + (2 * CLOCK_EDGES - 1) * UI

# decks that do not solve below this temperature are solved or checked here instead
SEED_TEMPERATURE_C = 35.0


class CharacteriseError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    header: pathlib.Path
    cells: pathlib.Path
    run_dir: pathlib.Path
    vdd: float
    temp_c: float
    res_scale: float
    cap_scale: float
    wire_scale: float


# corner inputs

def header_figures(text):
    """.temp, the .param numbers and the process of a corner header."""
    temperatures = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M | re.I)
    if len(temperatures) != 1:
        raise CharacteriseError(f"the corner header has {len(temperatures)} .temp lines, not one")
    figures = {"temp": float(temperatures[0])}
    for line in re.findall(r"^\.param\s+(.*)$", text, re.M | re.I):
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line):
            figures[name.lower()] = float(value)
    models = re.findall(r"7nm_(\w+)\.pm", text, re.I)
    if models:
        figures["process"] = models[0].lower()
    return figures


def corner_setup(name, work_dir=None):
    """Header, leaves and run folder: signoff's when it runs us, else the project's build."""
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if work_dir:
        run_dir = pathlib.Path(work_dir)
    elif signoff:
        run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "characterise"
    else:
        run_dir = None
    try:
        found = corner_source.read(name, run_dir, "characterise")
    except corner_source.CornerError as error:
        raise CharacteriseError(str(error)) from None
    figures = header_figures(found.header.read_text())

    def scale(key):
        variable = os.environ.get(f"SIGNOFF_{key.upper()}")
        if signoff and variable:
            return float(variable)
        if key not in figures:
            raise CharacteriseError(f"the corner header sets no {key}")
        return figures[key]

    process = os.environ.get("SIGNOFF_PROCESS") if signoff else None
    process = process or figures.get("process")
    if not process:
        raise CharacteriseError("the corner header names no process model")
    # decks run inside the run folder, so every path they include must be absolute
    return Corner(name=found.name, process=process, header=found.header.resolve(),
                  cells=found.cells.resolve(), run_dir=found.run_dir, vdd=found.vdd,
                  temp_c=figures["temp"], res_scale=scale("res_scale"), cap_scale=scale("cap_scale"),
                  wire_scale=scale("wire_scale"))


def warm_copy(corner):
    """The corner with its header at 35 C, for node sets where the corner itself does not solve."""
    header = corner.run_dir / "warm_header.spice"
    header.write_text(lane.header_at(corner.header.read_text(), SEED_TEMPERATURE_C))
    return dataclasses.replace(corner, header=header, temp_c=SEED_TEMPERATURE_C)


# ngspice runs

DECK_CPU = {}
# Newton iterations and time points of every deck, which unlike its CPU time do not depend on the machine's load
DECK_COUNTS = {}
COUNT_REQUEST = "rusage totiter tranpoints"
SLOTS = threading.BoundedSemaphore(JOBS)
INIT_LOCK = threading.Lock()


def log_problems(text):
    return [line for line in text.splitlines() if LOG_PROBLEM.search(line)]


def run_deck(corner, name, text, outputs):
    """Run one deck in the corner's folder; any error line, a missing end mark or output fails."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharacteriseError("PDK_ROOT is not set")
    folder = corner.run_dir
    init = f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
    # decks start side by side, so never rewrite the file while another ngspice may read it
    with INIT_LOCK:
        path = folder / ".spiceinit"
        if not path.exists() or path.read_text() != init:
            temporary = folder / ".spiceinit.new"
            temporary.write_text(init)
            temporary.replace(path)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    counted = f"\necho {END_MARK}\n" in text
    if counted:
        text = text.replace(f"\necho {END_MARK}\n", f"\n{COUNT_REQUEST}\necho {END_MARK}\n")
    (folder / f"{name}.sp").write_text(text)
    with SLOTS, open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    DECK_CPU[name] = usage.ru_utime + usage.ru_stime
    log_text = (folder / f"{name}.log").read_text()
    problems = log_problems(log_text)
    missing = [output for output in outputs if not (folder / output).exists()]
    if process.returncode != 0 or problems or END_MARK not in log_text or missing:
        detail = "; ".join(problems[:5]) or (f"missing {', '.join(missing[:3])}" if missing else "no end mark")
        raise CharacteriseError(f"ngspice failed on {folder / name}.sp (exit {process.returncode}): {detail}")
    if counted:
        DECK_COUNTS[name] = deck_counts(log_text, f"{folder / name}.log")
    return log_text


def deck_counts(log_text, where):
    """Newton iterations and transient time points from the log of a deck that asked for them."""
    iterations = re.findall(r"^Total iterations = (\d+)\s*$", log_text, re.M)
    points = re.findall(r"^Transient timepoints = (\d+)\s*$", log_text, re.M)
    if len(iterations) != 1 or len(points) != 1:
        raise CharacteriseError(f"{where}: no single count of iterations and time points")
    return int(iterations[0]), int(points[0])


def counts_by_group(counts):
    """Iterations and time points summed over the decks of each group (slicer, pulse, ...)."""
    groups = {}
    for name, (iterations, points) in counts.items():
        group = re.match(r"slicer|pulse|[a-z_]+", name).group(0)
        total = groups.get(group, (0, 0))
        groups[group] = (total[0] + iterations, total[1] + points)
    return groups


# output parsers

def read_table(path, names):
    """wrdata table with wr_vecnames and wr_singlescale: the scale column, then `names` in order."""
    path = pathlib.Path(path)
    if not path.exists():
        raise CharacteriseError(f"missing output {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharacteriseError(f"{path} is empty")
    header = lines[0].split()
    if [token.lower() for token in header[1:]] != [name.lower() for name in names]:
        raise CharacteriseError(f"{path}: columns {header[1:]}, expected {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise CharacteriseError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: unparsed line {line!r}") from None
    table = numpy.array(rows)
    if table.size == 0 or not numpy.all(numpy.isfinite(table)):
        raise CharacteriseError(f"{path}: no rows or a non-finite value")
    return table


def read_complex(path, names):
    """Scale and one complex column per name, from a wrdata table of complex vectors."""
    table = read_table(path, [name for name in names for _ in (0, 1)])
    return table[:, 0], [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(len(names))]


def operating_point(path):
    """Every `name = number` of an ngspice `print all`, each checked as read_values does."""
    path = pathlib.Path(path)
    if not path.exists():
        raise CharacteriseError(f"missing output {path}")
    names = [line.split("=")[0].strip() for line in path.read_text().splitlines() if line.strip()]
    if not names:
        raise CharacteriseError(f"{path} holds no operating point")
    return read_values(path, names)


def read_values(path, names):
    """`name = number` lines of an ngspice print; every name must be there exactly once."""
    path = pathlib.Path(path)
    if not path.exists():
        raise CharacteriseError(f"missing output {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise CharacteriseError(f"{path}: unparsed line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"{path}: no number in {line!r}") from None
        if not math.isfinite(value) or match.group(1).lower() in values:
            raise CharacteriseError(f"{path}: bad or repeated value in {line!r}")
        values[match.group(1).lower()] = value
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise CharacteriseError(f"{path}: no value for {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


# measurements

def fit_pad_load(frequency, admittance):
    """Shunt R and C per side to ground that best match the per-side admittance (least squares)."""
    omega = 2 * math.pi * numpy.asarray(frequency)
    admittance = numpy.asarray(admittance)
    conductance = float(numpy.mean(admittance.real))
    farad = float(numpy.sum(omega * admittance.imag) / numpy.sum(omega ** 2))
    if conductance <= 0 or farad < 0:
        raise CharacteriseError(f"pad admittance fits no shunt R and C (G {conductance:g} S, C {farad:g} F)")
    model = conductance + 1j * omega * farad
    error = float(numpy.max(numpy.abs(admittance - model) / numpy.abs(model)))
    return 1 / conductance, farad, error


def value_at(frequency, response, target):
    index = int(numpy.argmin(numpy.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-3 * GRID_STEP:
        raise CharacteriseError(f"the grid has no point at {target:g} Hz")
    return response[index]


def boost_db(frequency, response):
    low = abs(value_at(frequency, response, DC_HZ))
    high = abs(value_at(frequency, response, NYQUIST_HZ))
    return 20 * math.log10(high / low), 20 * math.log10(low), 20 * math.log10(high)


def boost_extremes(boosts):
    """Codes of the largest and the smallest boost, from {code: (boost, ...)}."""
    if not boosts:
        raise CharacteriseError("no boost figures")
    ranked = sorted(boosts, key=lambda code: boosts[code][0])
    return ranked[-1], ranked[0]


def noise_rms(frequency, density):
    """Root of the trapezoid integral of a density in V/sqrt(Hz) over its grid."""
    frequency = numpy.asarray(frequency)
    density = numpy.asarray(density)
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0) or numpy.any(density < 0):
        raise CharacteriseError("noise spectrum is not a rising grid of non-negative densities")
    power = density ** 2
    return math.sqrt(float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(frequency))))


def tap_lsb(outputs):
    """Tap LSB in volts from {(code, decision): summer output}, with its sign checked.

    A positive code must move the output down when the other phase decided 1
    and up when it decided 0, so output(1) - output(0) = -2 code LSB.
    """
    codes = sorted({code for code, _ in outputs})
    if len(codes) < 2 or any((code, decision) not in outputs for code in codes for decision in (0, 1)):
        raise CharacteriseError("tap outputs need both decisions at two codes or more")
    steps = numpy.array([outputs[(code, 1)] - outputs[(code, 0)] for code in codes])
    slope, intercept = numpy.polyfit(codes, steps, 1)
    lsb = -slope / 2
    if lsb <= 0:
        raise CharacteriseError(f"tap sign reversed: output(1) - output(0) rises {slope * 1e3:+.3f} mV a code")
    worst = float(numpy.max(numpy.abs(steps - (slope * numpy.array(codes) + intercept))))
    return lsb, worst


def bisect_thresholds(evaluate, guesses, width, resolution, expansions=6, rounds=30, ends_first=False):
    """Input levels where each case's decision flips, by bisection of all cases at once.

    `evaluate` takes {key: level} and returns {key: True when the decision is 1}, where a key
    is a case, or (case, "low") and (case, "high") for the ends of its bracket; a decision
    must be 0 below the threshold and 1 above it. The bisection starts on the bracket around
    the guess without deciding its ends. An end is decided afterwards only if the bisection
    never moved from it, because a bracket that moved from both ends held. A bracket that
    did not hold is widened as far as `expansions` allows and halved again.

    With ends_first the ends of every bracket are decided before any halving, which costs
    two decisions a case where the guess is good and saves the halving of a bracket that
    does not hold where it is poor. For a decision that rises with the level, both orders
    end on the same brackets and so give the same thresholds.
    """
    known = {}

    def case_of(key):
        return key if isinstance(key, str) else key[0]

    # A level reached by halving can differ in its last bits from the same level reached by
    # widening, so levels are compared at 1e-12 V.
    def known_key(key, level):
        return case_of(key), round(level, 12)

    def decide(levels):
        wanted = {key: level for key, level in levels.items() if known_key(key, level) not in known}
        if wanted:
            decisions = evaluate(wanted)
            known.update({known_key(key, level): decisions[key] for key, level in wanted.items()})
        return {key: known[known_key(key, level)] for key, level in levels.items()}

    low = {case: guess - width for case, guess in guesses.items()}
    high = {case: guess + width for case, guess in guesses.items()}
    first_low, first_high = dict(low), dict(high)

    def halve(cases):
        for _ in range(rounds):
            pending = [case for case in cases if high[case] - low[case] > resolution]
            if not pending:
                return
            decisions = decide({case: 0.5 * (low[case] + high[case]) for case in pending})
            for case in pending:
                middle = 0.5 * (low[case] + high[case])
                if decisions[case]:
                    high[case] = middle
                else:
                    low[case] = middle
        raise CharacteriseError("bisection did not reach its resolution")

    if ends_first:
        failed = set(guesses)
    else:
        halve(list(guesses))
        ends = {(case, "low"): low[case] for case in guesses if low[case] == first_low[case]}
        ends.update({(case, "high"): high[case] for case in guesses if high[case] == first_high[case]})
        failed = {key[0] for key, decision in decide(ends).items() if decision != (key[1] == "high")}

    open_cases = set(failed)
    span = {case: width for case in failed}
    low.update({case: first_low[case] for case in failed})
    high.update({case: first_high[case] for case in failed})
    for _ in range(expansions):
        if not open_cases:
            break
        levels = {(case, "low"): low[case] for case in open_cases}
        levels.update({(case, "high"): high[case] for case in open_cases})
        decisions = decide(levels)
        for case in list(open_cases):
            below, above = decisions[(case, "low")], decisions[(case, "high")]
            if not below and above:
                open_cases.discard(case)
                continue
            if below:
                low[case] -= 2 * span[case]
            if not above:
                high[case] += 2 * span[case]
            span[case] *= 2
    if open_cases:
        raise CharacteriseError(f"no bracket for {', '.join(sorted(map(str, open_cases)))}")
    halve(sorted(failed))
    return {case: 0.5 * (low[case] + high[case]) for case in guesses}


def crossings(time, value, level, direction):
    """Interpolated instants where `value` crosses `level`, rising (+1) or falling (-1)."""
    time = numpy.asarray(time)
    above = numpy.asarray(value) - level
    index = numpy.nonzero((above[:-1] < 0) & (above[1:] >= 0) if direction > 0
                          else (above[:-1] >= 0) & (above[1:] < 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_delay(time, source, target, level, after, period):
    """Delay from the first rising crossing of `source` after `after` to the next crossing of `target`.

    The next crossing of the target must be rising and come within half a
    period: an inverted or missing edge fails instead of passing as a long delay.
    """
    starts = crossings(time, source, level, +1)
    starts = starts[starts > after]
    if not len(starts):
        raise CharacteriseError("the clock source has no rising edge to measure from")
    start = starts[0]
    rising = crossings(time, target, level, +1)
    falling = crossings(time, target, level, -1)
    rising, falling = rising[rising > start], falling[falling > start]
    if not len(rising) or (len(falling) and falling[0] < rising[0]):
        raise CharacteriseError("the clock's next edge after the source's rise is not rising")
    delay = rising[0] - start
    if delay >= period / 2:
        raise CharacteriseError(f"clock delay {delay * 1e12:.1f} ps is half a period or more")
    return float(delay)


def rise_time(time, value, low, high, middle, after):
    """Rise from `low` to `high` around the first rising crossing of `middle` after `after`.

    The start is the last crossing of `low` before the middle one, so a bump
    at the foot of the edge does not stretch the figure.
    """
    centres = crossings(time, value, middle, +1)
    centres = centres[centres > after]
    if not len(centres):
        raise CharacteriseError("no rising edge for the rise time")
    starts = crossings(time, value, low, +1)
    starts = starts[starts <= centres[0]]
    ends = crossings(time, value, high, +1)
    ends = ends[ends >= centres[0]]
    falls = crossings(time, value, middle, -1)
    falls = falls[falls > centres[0]]
    if not len(starts) or not len(ends) or (len(falls) and falls[0] < ends[0]):
        raise CharacteriseError("the rising edge does not span its levels")
    return float(ends[0] - starts[-1])


def pulse_figures(time, tran_800, tran_400, model_time, model_800):
    """Peak ratio of the two transient pulses and the worst gap to the model's, in % of its peak."""
    peak_800, peak_400 = float(numpy.max(tran_800)), float(numpy.max(tran_400))
    if peak_400 <= 0 or peak_800 <= 0:
        raise CharacteriseError("a transient pulse has no positive peak")
    model = numpy.interp(time, model_time, model_800)
    peak_model = float(numpy.max(model))
    if peak_model <= 0:
        raise CharacteriseError("the model pulse has no positive peak")
    gap = float(numpy.max(numpy.abs(tran_800 - model))) / peak_model
    return peak_800 / peak_400, 100 * gap, peak_800, peak_model


# deck pieces

def deck_head(corner, title, levels, extra=(), first_newton=True, klu=False):
    """Title, corner, leaves, supply and bias; first_newton False skips ngspice's first Newton attempt.

    Every operating point from scratch of the .ac, .noise and clock decks failed that attempt
    and was found by gmin stepping, so they skip it. Their .ac responses stayed the same to the
    last digit and the clock delay within 2e-6. The pulse decks and the tap's operating points
    keep it, as there it saved little and moved the figures by up to 2e-5.
    """
    lines = [f"* {title}, corner {corner.name} (written by benches/characterise.py)",
             f".include {corner.header}", f".include {corner.cells}"]
    if klu:
        lines.append(".options klu")
    if not first_newton:
        lines.append(".options noopiter")
    lines += [f".include {path}" for path in list(extra) + list(levels)]
    lines += [f"vsupply vdd 0 {corner.vdd}", "iiref 0 iref 20u", ".nodeset v(iref)=0.33",
              "xbias iref vbn vcm_in vcm_sum vdd 0 bias_gen"]
    lines += [f"cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}"
              for net in ("vbn", "vcm_in", "vcm_sum", "ctlep", "ctlen")]
    return lines


def dfe_without_dacs(corner):
    """The dfe level with the slicers' trim and margin DACs left off, as subcircuit dfe_bare."""
    text = (ROOT / "netlist" / "dfe.sp").read_text()
    kept, dropped = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() in ("slicer_trim", "margin_dac"):
            dropped += 1
            continue
        kept.append(line)
    if dropped != 6:
        raise CharacteriseError(f"netlist/dfe.sp: expected 6 DAC instances, found {dropped}")
    result = "\n".join(kept) + "\n"
    result, count = re.subn(r"^(\.subckt\s+)dfe\b", r"\1dfe_bare", result, flags=re.M | re.I)
    if count != 1:
        raise CharacteriseError("netlist/dfe.sp has no dfe subcircuit")
    path = corner.run_dir / "dfe_bare.sp"
    path.write_text("* generated by benches/characterise.py from netlist/dfe.sp, DACs left off\n" + result)
    return path


def front_end_lines(corner, dfe, drive):
    """CTLE and both DFE summers with their slicers, slicer clocks low, decisions and codes from sources.

    drive "ac" puts an ideal differential source on the pads (vdrive, 1 V);
    drive "channel" leaves rxp and rxn to the caller.
    """
    vdd = corner.vdd
    lines = []
    if drive == "ac":
        lines += [f"vcm cm 0 {TX_CM}", "vdrive drive 0 dc 0 ac 1",
                  "epad_p rxp cm drive 0 0.5", "epad_n rxn cm drive 0 -0.5"]
    lines.append("xterm rxp rxn 0 rx_term")
    lines.append("vcal cal_en 0 0")
    for pin in ("pole0", "pole1", "mix0", "mix1", "mix2", "tap0", "tap1", "tap2", "tap3", "tap4", "tap5"):
        lines.append(f"v{pin} {pin} 0 0")
    lines.append("xctle rxp rxn ctlep ctlen vcm_in vcm_sum vbn cal_en pole0 pole1 mix0 mix1 mix2 vdd 0 ctle")
    # Slicers held in reset, and their latched decisions forced, so that the summers
    # see a fixed linear load and a defined tap state.
    lines += ["vck_i ck_i 0 0", "vck_ib ck_ib 0 0"]
    for net, level in (("di", vdd), ("dib", 0), ("dq", vdd), ("dqb", 0), ("de", vdd), ("deb", 0)):
        lines.append(f"v{net} {net} 0 {level}")
    zeros = " ".join(["0"] * 26)
    lines.append(f"xdfe ctlep ctlen ck_i ck_ib tap0 tap1 tap2 tap3 tap4 tap5 {zeros} "
                 f"vbn di dib dq dqb de deb vdd 0 {dfe}")
    return lines


def code_alters(vdd, pole, mix):
    lines = []
    for pin, bit in (("pole0", pole & 1), ("pole1", pole >> 1 & 1), ("mix0", mix & 1),
                     ("mix1", mix >> 1 & 1), ("mix2", mix >> 2 & 1)):
        lines.append(f"alter v{pin} dc = {vdd if bit else 0}")
    return lines


def key(pole, mix):
    return model_params.code_key(pole, mix)


def ac_deck(corner, dfe_level, codes, sweep, prefix):
    lines = deck_head(corner, "front end small-signal response", [ROOT / "netlist" / "ctle.sp", dfe_level],
                      first_newton=False, klu=True)
    lines += front_end_lines(corner, "dfe_bare" if "bare" in dfe_level.name else "dfe", "ac")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    outputs = []
    for pole, mix in codes:
        name = f"{prefix}_{key(pole, mix)}.dat"
        lines += code_alters(corner.vdd, pole, mix)
        # only the vectors written below, as keeping every node took a fifth of the time
        lines += ["destroy all", "save v(xdfe.sum_i_p) v(xdfe.sum_i_n) i(epad_n) i(epad_p)", f"ac {sweep}",
                  "let h = v(xdfe.sum_i_p) - v(xdfe.sum_i_n)",
                  # per-side admittance: the pads carry +/-0.5 V, so I(p) - I(n) is Y per side
                  "let y = i(epad_n) - i(epad_p)",
                  f"wrdata {name} h y"]
        outputs.append(name)
    lines += [f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def log_sweep(per_decade, stop=model_params.GRID_STOP_HZ):
    return f"dec {per_decade} {GRID_STEP:g} {stop:g}"


def log_fill(frequency, values, grid, per_decade, what):
    """`values` on `grid` by a cubic spline in log frequency through the sweep's points.

    Returns the filled values and a spline through every other point, on the same grid,
    whose distance from the first bounds the error of the fill.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    values = numpy.asarray(values)
    decades = math.log10(grid[-1] / grid[0])
    if len(frequency) < 4 or numpy.any(numpy.diff(frequency) <= 0) or \
            abs(frequency[0] / grid[0] - 1) > 1e-6 or frequency[-1] < grid[-1] * (1 - 1e-9):
        raise CharacteriseError(f"{what}: the sweep is not a rising one from {grid[0]:g} to {grid[-1]:g} Hz")
    if len(frequency) < per_decade * decades - 1:
        raise CharacteriseError(f"{what}: {len(frequency)} points over {decades:.2f} decades, "
                                f"not {per_decade} a decade")
    position = numpy.log(frequency)
    target = numpy.log(grid)
    whole = scipy.interpolate.CubicSpline(position, values)(target)
    kept = numpy.arange(0, len(frequency), 2)
    if kept[-1] != len(frequency) - 1:
        kept = numpy.append(kept, len(frequency) - 1)
    half = scipy.interpolate.CubicSpline(position[kept], values[kept])(target)
    return whole, half


def response_on_grid(frequency, values, what):
    """An .ac response on the model grid, failing if the spline is further than SPLINE_LIMIT of its peak."""
    grid = GRID_STEP * numpy.arange(1, GRID_POINTS + 1)
    whole, half = log_fill(frequency, values, grid, AC_PER_DECADE, what)
    peak = float(numpy.max(numpy.abs(values)))
    if peak <= 0:
        raise CharacteriseError(f"{what}: the .ac response is zero at every point")
    error = float(numpy.max(numpy.abs(half - whole))) / peak
    if error > SPLINE_LIMIT:
        raise CharacteriseError(f"{what}: the .ac response is not smooth enough to fill in the grid "
                                f"({error:.2g} of its peak)")
    return whole, error


def noise_on_grid(frequency, density, what):
    """rms of a noise density filled in on NOISE_POINTS from 10 MHz to 40 GHz, by trapezoids."""
    if numpy.any(numpy.asarray(density) < 0):
        raise CharacteriseError(f"{what}: a negative noise density")
    grid = numpy.linspace(GRID_STEP, model_params.GRID_STOP_HZ, NOISE_POINTS)
    whole, half = log_fill(frequency, density, grid, NOISE_PER_DECADE, what)
    rms, check = noise_rms(grid, numpy.maximum(whole, 0)), noise_rms(grid, numpy.maximum(half, 0))
    if rms <= 0 or abs(check / rms - 1) > SPLINE_LIMIT:
        raise CharacteriseError(f"{what}: the noise density is not smooth enough to fill in the grid")
    return rms


def noise_deck(corner, dfe_level, codes):
    lines = deck_head(corner, "front end noise", [ROOT / "netlist" / "ctle.sp", dfe_level], first_newton=False)
    lines += front_end_lines(corner, "dfe_bare", "ac")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    outputs = []
    for pole, mix in codes:
        name = f"noise_{key(pole, mix)}.dat"
        lines += code_alters(corner.vdd, pole, mix)
        # after destroy all the plot numbers start again, so the spectrum is noise1 every time
        lines += ["destroy all",
                  # a .noise sweep by decades ends below its stop, so it is asked one step past 40 GHz
                  "noise v(xdfe.sum_i_p,xdfe.sum_i_n) vdrive "
                  + log_sweep(NOISE_PER_DECADE, model_params.GRID_STOP_HZ * 10 ** (1 / NOISE_PER_DECADE)),
                  "setplot noise1",
                  f"wrdata {name} onoise_spectrum inoise_spectrum"]
        outputs.append(name)
    lines += [f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def tap_deck(corner, dfe_level):
    lines = deck_head(corner, "tap step and sign", [ROOT / "netlist" / "ctle.sp", dfe_level])
    lines += front_end_lines(corner, "dfe_bare", "ac")
    lines += [".control"]
    outputs = []
    vdd = corner.vdd
    for code in TAP_CODES:
        magnitude = abs(code)
        bits = [(magnitude >> k) & 1 for k in range(5)] + [1 if code < 0 else 0]
        lines += [f"alter vtap{k} dc = {vdd if bit else 0}" for k, bit in enumerate(bits)]
        for decision in (1, 0):
            name = f"tap_{code:+d}_{decision}.txt".replace("+", "p").replace("-", "m")
            lines += [f"alter vdq dc = {vdd if decision else 0}", f"alter vdqb dc = {0 if decision else vdd}",
                      "destroy all", "op", "let out = v(xdfe.sum_i_p) - v(xdfe.sum_i_n)", f"print out > {name}"]
            outputs.append((code, decision, name))
    lines += [f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def pulse_pwl(amplitude_leg, sign):
    """One transmitter leg: rest at the common mode, one bit of +/- amplitude_leg, rest again."""
    level = TX_CM + sign * amplitude_leg
    points = [(0.0, TX_CM), (PULSE_START, TX_CM), (PULSE_START + TX_EDGE, level),
              (PULSE_START + UI, level), (PULSE_START + UI + TX_EDGE, TX_CM),
              (PULSE_START + PULSE_RUN, TX_CM)]
    return " ".join(f"{t:.5e} {v:.5f}" for t, v in points)


def pulse_deck(corner, dfe_level, channel, pole, mix, amplitude, name):
    lines = deck_head(corner, f"front end pulse through the channel, {amplitude * 1e3:.0f} mVppd",
                      [ROOT / "netlist" / "ctle.sp", dfe_level, channel])
    lines += front_end_lines(corner, "dfe_bare", "channel")
    # the open-circuit differential is the amplitude, so each leg carries half of it
    lines += [f"vtx_p tx_p 0 pwl({pulse_pwl(amplitude / 2, +1)})",
              f"vtx_n tx_n 0 pwl({pulse_pwl(amplitude / 2, -1)})",
              "rtx_p tx_p ch_p 50", "rtx_n tx_n ch_n 50",
              "rnear_ap near_ap 0 50", "rnear_an near_an 0 50",
              "xchannel ch_p ch_n near_ap near_an rxp rxn far_ap far_an channel",
              "rfar_ap far_ap 0 50", "rfar_an far_an 0 50"]
    stop = PULSE_START + PULSE_RUN
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += code_alters(corner.vdd, pole, mix)
    # a 4 ps step moved the tt pulse by 0.2 mV of 128 mV against 2 ps, at 0.4 of the CPU time
    lines += [f"tran 1p {stop:.4e} 0 4p",
              "let out = v(xdfe.sum_i_p) - v(xdfe.sum_i_n)",
              f"wrdata {name} out", f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n", [name]


def clock_deck(corner, dfe_bare):
    # The slicers' DACs hang on the integration nodes, not on the clock. With the bare dfe level
    # the delay was within 0.01 ps and the rise time within 0.4 ps of the whole level at tt.
    lines = deck_head(corner, "clock path delay at the real load", [dfe_bare, ROOT / "netlist" / "deser.sp"],
                      first_newton=False, klu=True)
    vdd = corner.vdd
    stop = CLOCK_PHASE + CLOCK_EDGES * 2 * UI
    # the summers see a fixed 50 mV so that every slicer decides the same way each cycle
    lines += [f"vin_p ctlep 0 {vdd - 0.15 + 0.025}", f"vin_n ctlen 0 {vdd - 0.15 - 0.025}"]
    for leg, invert in (("p", False), ("n", True)):
        points = lane.clock_pwl(CLOCK_PHASE, stop, vdd, 0.0, invert)
        lines.append(lane.wrap(lane.pwl_line(f"vck_{leg}", f"ck_src_{leg}", "0", points)))
    lines += ["rck_p ck_src_p ckp 50", "rck_n ck_src_n ckn 50",
              "xclk ckp ckn ck_i ck_ib dck_i dck_ib vdd 0 clk_buf"]
    zeros = " ".join(["0"] * 32)
    lines.append(f"xdfe ctlep ctlen ck_i ck_ib {zeros} vbn di dib dq dqb de deb vdd 0 dfe_bare")
    outputs = [f"data{k}" for k in range(16)] + [f"err{k}" for k in range(8)] + ["word_clk"]
    lines.append(lane.wrap("xdeser dck_i dck_ib di de dq " + " ".join(outputs) + " vdd 0 deser"))
    lines += [f"cload_{net} {net} 0 {lane.DATA_LOAD}" for net in outputs]
    lines += [f"cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}"
              for net in ("ck_i", "ck_ib", "dck_i", "dck_ib", "di", "dib", "dq", "dqb", "de", "deb")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {CLOCK_STOP:.4e} 0 2p",
              "let ckp_pad = v(ckp)", "let cki = v(ck_i)", "let ckib = v(ck_ib)",
              "wrdata clock.dat ckp_pad cki ckib", f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["clock.dat"]


def junctions(fins):
    """Junction areas and perimeters of a device, as the schematic symbols give them."""
    area = f"{{{fins} * 27n * 34n}}"
    perimeter = f"{{2 * ({fins} * 27n + 34n)}}"
    return f"asej={area} adej={area} psej={perimeter} pdej={perimeter}"


def slicer_copy(tag, slicer, trim, margin, level, vdd):
    """One slicer with its DACs, bias and clock buffer, fed from a 230 ohm summer output model."""
    def bits(code, count):
        magnitude = abs(code)
        values = [(magnitude >> k) & 1 for k in range(count - 1)] + [1 if code < 0 else 0]
        return " ".join("vdd" if value else "0" for value in values)

    lines = [f"* {tag}",
             f"iiref_{tag} 0 iref_{tag} 20u",
             f"xbias_{tag} iref_{tag} vbn_{tag} vcmi_{tag} vcms_{tag} vdd 0 bias_gen",
             f"vdp_{tag} sp_{tag} cm {level / 2:.7e}", f"vdn_{tag} cm sn_{tag} {level / 2:.7e}",
             f"rsp_{tag} sp_{tag} inp_{tag} 230", f"rsn_{tag} sn_{tag} inn_{tag} 230",
             f"rck_{tag} ck_src ckin_{tag} 50",
             f"nck1p_{tag} ckmid_{tag} ckin_{tag} vdd vdd pmos_lvt l=20n nfin=3 {junctions(3)}",
             f"nck1n_{tag} ckmid_{tag} ckin_{tag} 0 0 nmos_lvt l=20n nfin=3 {junctions(3)}",
             f"nck2p_{tag} clk_{tag} ckmid_{tag} vdd vdd pmos_lvt l=20n nfin=12 {junctions(12)}",
             f"nck2n_{tag} clk_{tag} ckmid_{tag} 0 0 nmos_lvt l=20n nfin=12 {junctions(12)}",
             f"xslicer_{tag} inp_{tag} inn_{tag} clk_{tag} q_{tag} qb_{tag} xp_{tag} xn_{tag} vdd 0 sa_slicer",
             f"xtrim_{tag} xp_{tag} xn_{tag} {bits(trim, 6)} vbn_{tag} vdd 0 slicer_trim",
             f"cwxp_{tag} xp_{tag} 0 {{0.15f*wire_scale*cap_scale}}",
             f"cwxn_{tag} xn_{tag} 0 {{0.15f*wire_scale*cap_scale}}",
             f"cq_{tag} q_{tag} 0 3f", f"cqb_{tag} qb_{tag} 0 2f"]
    if slicer == "e":
        lines.append(f"xmargin_{tag} xp_{tag} xn_{tag} {bits(margin, 8)} vbn_{tag} vdd 0 margin_dac")
    return lines


SLICER_EDGE = 20e-12
SLICER_READ = 85e-12


def slicer_tag(case, side=""):
    return f"s{list(SLICER_CASES).index(case)}{side}"


def slicer_deck(corner, levels, name, nodesets=None):
    """One decision of each slicer copy, the clock rising once from the reset state.

    levels maps (case, side) to the input level; side is "" or a letter that
    tells two copies of one case apart. Without node sets the deck only solves
    its operating point and prints it.
    """
    lines = [f"* slicer thresholds, corner {corner.name} (written by benches/characterise.py)",
             f".include {corner.header}", f".include {corner.cells}",
             f"vsupply vdd 0 {corner.vdd}", f"vcm cm 0 {corner.vdd - 0.15}",
             f"vck ck_src 0 pwl(0 0 {SLICER_EDGE:.3e} 0 {SLICER_EDGE + 25e-12:.3e} {corner.vdd})",
             ".options itl1=500"]
    if nodesets:
        lines.append(f".include {nodesets}")
    tags = {}
    for (case, side), level in levels.items():
        slicer, trim, margin = SLICER_CASES[case]
        tag = slicer_tag(case, side)
        tags[(case, side)] = tag
        lines += slicer_copy(tag, slicer, trim, margin, level, corner.vdd)
    probes = [f"d{tag}" for tag in tags.values()]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if nodesets is None:
        lines += ["op", f"print all > {name}"]
    else:
        lines += [f"tran 1p {SLICER_READ + 5e-12:.4e} 0 1p"]
        lines += [f"let d{tag} = v(xslicer_{tag}.outp) - v(xslicer_{tag}.outn)" for tag in tags.values()]
        lines += [lane.wrap(f"wrdata {name} " + " ".join(probes))]
    lines += [f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n", tags, probes


def slicer_nodesets(values, tags):
    """Node sets for every copy from the operating point of one copy a case (tags: copy -> case tag)."""
    lines = []
    for name, value in values.items():
        if "#" in name:
            continue
        found = re.search(r"_(s\d+)(?=\.|$)", name)
        if not found:
            lines.append(f".nodeset v({name})={value:.6e}")
            continue
        for copy, case in tags.items():
            if case == found.group(1):
                lines.append(f".nodeset v({name[:found.start(1)]}{copy}{name[found.end(1):]})={value:.6e}")
    return lines


# the parts

def front_end_response(corner, dfe_bare):
    text, outputs = ac_deck(corner, dfe_bare, model_params.CODES, log_sweep(AC_PER_DECADE), "ac")
    run_deck(corner, "front_end_ac", text, outputs)
    response, admittance, worst = {}, None, 0.0
    frequency = GRID_STEP * numpy.arange(1, GRID_POINTS + 1)
    for (pole, mix), output in zip(model_params.CODES, outputs):
        samples, (gain, pad) = read_complex(corner.run_dir / output, ["h", "y"])
        response[key(pole, mix)], gain_error = response_on_grid(samples, gain, output)
        pad, pad_error = response_on_grid(samples, pad, output)
        worst = max(worst, gain_error, pad_error)
        if (pole, mix) == (0, 4):
            admittance = (frequency, pad)
    return frequency, response, admittance, worst


def dac_load_check(corner, dfe_bare):
    """Worst gap between the front end with and without the slicers' DACs, on every tenth grid point.

    Below 35 C the dfe level with its DACs has no operating point, so both
    run at 35 C there (doc/failures/characterise-ss-cold-operating-point.md).
    """
    check = warm_copy(corner) if corner.temp_c < SEED_TEMPERATURE_C else corner
    gains = {}
    for prefix, level in (("full", ROOT / "netlist" / "dfe.sp"), ("bare", dfe_bare)):
        text, outputs = ac_deck(check, level, [(0, 4)], f"lin {GRID_POINTS // 10} {10 * GRID_STEP:g} "
                                f"{model_params.GRID_STOP_HZ:g}", prefix)
        run_deck(corner, f"front_end_ac_{prefix}", text, outputs)
        _, (gains[prefix], _) = read_complex(corner.run_dir / outputs[0], ["h", "y"])
    return float(numpy.max(numpy.abs(gains["full"] - gains["bare"])) / numpy.max(numpy.abs(gains["bare"]))), \
        check.temp_c


def front_end_noise(corner, dfe_bare):
    text, outputs = noise_deck(corner, dfe_bare, model_params.CODES)
    run_deck(corner, "front_end_noise", text, outputs)
    output_mv, input_uv = {}, {}
    for (pole, mix), output in zip(model_params.CODES, outputs):
        table = read_table(corner.run_dir / output, ["onoise_spectrum", "inoise_spectrum"])
        output_mv[key(pole, mix)] = 1e3 * noise_on_grid(table[:, 0], table[:, 1], output)
        input_uv[key(pole, mix)] = 1e6 * noise_on_grid(table[:, 0], table[:, 2], output)
    return output_mv, input_uv


def tap_step(corner, dfe_bare):
    text, outputs = tap_deck(corner, dfe_bare)
    run_deck(corner, "tap_step", text, [name for _, _, name in outputs])
    results = {(code, decision): read_values(corner.run_dir / name, ["out"])["out"]
               for code, decision, name in outputs}
    return results


def slicer_thresholds(corner, cases, ends_first=False):
    guesses = {}
    for case in cases:
        _, trim, margin = SLICER_CASES[case]
        guesses[case] = 1e-3 * (trim * TRIM_GUESS_MV + margin * MARGIN_GUESS_MV)

    # Each copy runs in a deck of its own, with node sets from its case solved once: at
    # ss_cold several copies in one deck found no operating point even from exact node
    # sets, and from scratch every round spent most of its time in gmin stepping. Seeds of
    # another code left ss_cold without an operating point.
    def solve(case):
        name = f"slicer_op_{slicer_tag(case)}"
        text, _, _ = slicer_deck(corner, {(case, ""): guesses[case]}, f"{name}.txt")
        run_deck(corner, name, text, [f"{name}.txt"])
        return operating_point(corner.run_dir / f"{name}.txt")

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        solved = dict(zip(guesses, pool.map(solve, guesses)))
    rounds = []

    def decide(copy, level, name):
        case, side = copy
        tag = slicer_tag(case, side)
        nodesets = corner.run_dir / f"{name}_nodeset.inc"
        nodesets.write_text("\n".join(slicer_nodesets(solved[case], {tag: slicer_tag(case)})) + "\n")
        text, _, probes = slicer_deck(corner, {copy: level}, f"{name}.dat", nodesets)
        run_deck(corner, name, text, [f"{name}.dat"])
        table = read_table(corner.run_dir / f"{name}.dat", probes)
        if table[-1, 0] < SLICER_READ:
            raise CharacteriseError(f"{name}: transient stopped at {table[-1, 0]:g} s")
        return float(numpy.interp(SLICER_READ, table[:, 0], table[:, 1])) >= 0

    def evaluate(levels):
        index = len(rounds)
        rounds.append(index)
        copies = {case: (case, "") if isinstance(case, str) else (case[0], case[1][0]) for case in levels}
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            jobs = {case: pool.submit(decide, copy, levels[case], f"slicer_{index}_{slicer_tag(*copy)}")
                    for case, copy in copies.items()}
            return {case: job.result() for case, job in jobs.items()}

    return bisect_thresholds(evaluate, guesses, THRESHOLD_WIDTH, THRESHOLD_RESOLUTION, ends_first=ends_first), \
        len(rounds)


def threshold_at(corner, slicer, trim, margin):
    """Threshold (V) of slicer I or E at one trim and margin code, by the same bisection.

    The guess is far off at large margin codes (153 mV against 104 mV at code 73 and tt),
    so the bracket's ends are decided first, which finds the same threshold in fewer decks.
    """
    case = f"{slicer}_at"
    SLICER_CASES[case] = (slicer, trim, margin)
    found, rounds = slicer_thresholds(corner, [case], ends_first=True)
    return found[case], rounds


def clock_path(corner, dfe_bare):
    text, outputs = clock_deck(corner, dfe_bare)
    run_deck(corner, "clock_path", text, outputs)
    table = read_table(corner.run_dir / "clock.dat", ["ckp_pad", "cki", "ckib"])
    time, pad, clock_i, clock_ib = table.T
    if time[-1] < 0.999 * CLOCK_STOP:
        raise CharacteriseError(f"clock transient stopped at {time[-1]:g} s")
    half = corner.vdd / 2
    period = 2 * UI
    delays = [edge_delay(time, pad, clock_i, half, CLOCK_PHASE + k * period - UI / 2, period)
              for k in (CLOCK_EDGES - 2, CLOCK_EDGES - 1)]
    if abs(delays[1] - delays[0]) > 0.5e-12:
        raise CharacteriseError(f"clock delay not settled: {delays[0] * 1e12:.2f} then {delays[1] * 1e12:.2f} ps")
    last = CLOCK_PHASE + (CLOCK_EDGES - 1) * period - UI / 2
    rise_i = rise_time(time, clock_i, 0.1 * corner.vdd, 0.9 * corner.vdd, half, last)
    rise_ib = rise_time(time, clock_ib, 0.1 * corner.vdd, 0.9 * corner.vdd, half, last - UI)
    return delays[1], rise_i, rise_ib


# tap waveform in time

TAP_WAVE_CODE = 16
TAP_WAVE_LEVEL = 0.07               # summer input for a forced decision, differential
TAP_WAVE_LEVEL_MAX = 0.3            # upper input leg at vdd, as far as the ctle_summer can pull it
# Tries after the first hold the summer's forced output at these multiples of the tap, so that
# the input's residual at the deciding sample keeps the same share of the tap whatever the
# summer's gain. The schematic forces about 2.3 times the tap with 70 mV.
TAP_WAVE_FORCE = (3.0, 6.0)
TAP_WAVE_PHASE = 100e-12            # first rising crossing of the ckp source
TAP_WAVE_STEP = 1e-12
TAP_WAVE_SPAN = 160e-12             # up to the deciding slicer's next sample
TAP_WAVE_SETTLED = (140e-12, 160e-12)
TAP_WAVE_RAMP = (45e-12, 60e-12)    # input change after the ckp crossing of the slot before
# deciding slot, slicer ("i" or "q") and its decision; the events alternate I and Q, five slots apart
TAP_WAVE_EVENTS = ((5, "q", 1), (10, "i", 1), (15, "q", 0), (20, "i", 0))


class ForcedDecisionError(CharacteriseError):
    pass


def tap_wave_levels(level=TAP_WAVE_LEVEL):
    """Summer input level of every slot and the decisions it forces.

    Around each deciding slot p the input forces the deciding slicer's
    previous decision (slot p - 2) and the other slicer's (p - 1) to the
    opposite of the decision wanted, leaves slot p at 0 so that the tap alone
    decides it, and forces the other slicer to 1 at p + 1 in every event, so
    that its kickback is the same in the two polarities. Slot p + 2 is 0.
    """
    count = max(slot for slot, _, _ in TAP_WAVE_EVENTS) + 3
    levels = [0.0] * count
    decisions = {}
    for slot, _, decision in TAP_WAVE_EVENTS:
        sign = 1 if decision else -1
        levels[slot - 2] = levels[slot - 1] = -sign * level
        levels[slot + 1] = level
        decisions.update({slot - 2: 1 - decision, slot - 1: 1 - decision, slot: decision, slot + 1: 1})
    return levels, decisions


def smooth_pwl(name, plus, minus, points, quantity="v"):
    """A B source through the points that holds the last one, without a PWL source's breakpoints.

    ngspice restarts at a small first-order step at every corner of a PWL source. The pwl()
    of a B source carries on along its last segment, so a flat one is added far past the run.
    """
    points = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
    return lane.wrap(lane.behavioural_pwl_line(name, plus, minus, points, quantity))


def tap_wave_deck(corner, code=TAP_WAVE_CODE, level=TAP_WAVE_LEVEL, name="tap_wave"):
    """The dfe level with its DACs at code 0, clocked through clk_buf, its input from behind the summer's load."""
    if not 1 <= code <= 31 or not 0 < level <= TAP_WAVE_LEVEL_MAX:
        raise CharacteriseError(f"tap waveform: no deck at tap code {code} and {1e3 * level:.1f} mV")
    lines = [f"* tap waveform in time, corner {corner.name} (written by benches/characterise.py)",
             f".include {corner.header}", f".include {corner.cells}", f".include {ROOT / 'netlist' / 'dfe.sp'}",
             # KLU took 0.72 of the CPU time of ngspice's own solver and moved the tap step by 1e-5
             ".options klu"]
    vdd = corner.vdd
    levels, _ = tap_wave_levels(level)
    stop = TAP_WAVE_PHASE + (len(levels) - 1) * UI + 60e-12

    # supply and bias from a ramp, as the dfe level has no operating point at ss_cold
    lines += [smooth_pwl("bsupply", "vdd", "0", [(0.0, 0.0), (100e-12, vdd)]),
              smooth_pwl("biref", "0", "iref", [(0.0, 0.0), (100e-12, 20e-6)], "i"),
              "xbias iref vbn vcm_in vcm_sum vdd 0 bias_gen",
              smooth_pwl("bprecharge_on", "precharge", "0", [(0.0, 1.0), (200e-12, 1.0), (210e-12, 0.0)]),
              "bprecharge vbn 0 i = 0.1*v(precharge)*(v(vbn) - v(iref))"]
    for leg, invert in (("p", False), ("n", True)):
        points = lane.clock_pwl(TAP_WAVE_PHASE, stop, vdd, 0.0, invert)
        lines.append(smooth_pwl(f"bck_{leg}", f"ck_src_{leg}", "0", points))
    lines += ["rck_p ck_src_p ckp 50", "rck_n ck_src_n ckn 50",
              "xclk ckp ckn ck_i ck_ib dck_i dck_ib vdd 0 clk_buf"]

    points = [(0.0, levels[0])]
    for slot in range(1, len(levels)):
        if levels[slot] != levels[slot - 1]:
            before = TAP_WAVE_PHASE + (slot - 1) * UI
            points += [(before + TAP_WAVE_RAMP[0], levels[slot - 1]), (before + TAP_WAVE_RAMP[1], levels[slot])]
    lines.append(smooth_pwl("bx", "x", "0", points))
    lines += [f"bctp ctp_src 0 v = {vdd - 0.15} + v(x)/2", f"bctn ctn_src 0 v = {vdd - 0.15} - v(x)/2",
              "rctp ctp_src ctlep {470*res_scale}", "rctn ctn_src ctlen {470*res_scale}"]

    bits = " ".join("vdd" if (code >> k) & 1 else "0" for k in range(5))
    zeros = " ".join(["0"] * 26)
    lines.append(f"xdfe ctlep ctlen ck_i ck_ib {bits} 0 {zeros} vbn di dib dq dqb de deb vdd 0 dfe")
    lines += [f"cw_{net} {net} 0 {{0.15f*wire_scale*cap_scale}}"
              for net in ("vbn", "vcm_in", "vcm_sum", "ctlep", "ctlen", "ck_i", "ck_ib", "dck_i", "dck_ib",
                          "di", "dib", "dq", "dqb", "de", "deb")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.4e} 0 {TAP_WAVE_STEP:.0e} uic",
              "let cki = v(ck_i)", "let ckib = v(ck_ib)",
              "let sumi = v(xdfe.sum_i_p) - v(xdfe.sum_i_n)", "let sumq = v(xdfe.sum_q_p) - v(xdfe.sum_q_n)",
              "let deci = v(di) - v(dib)", "let decq = v(dq) - v(dqb)",
              f"wrdata {name}.dat cki ckib sumi sumq deci decq", f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n", [f"{name}.dat"]


def tap_wave_from_table(table, vdd):
    """Normalised tap waveform of each direction from the deck's table, every decision checked.

    Returns {direction: fraction on the grid 0 .. TAP_WAVE_SPAN} and the tap steps in volts, where
    direction "q_to_i" is slicer Q deciding and the I summer measured.
    """
    time, clock_i, clock_ib, sum_i, sum_q, decision_i, decision_q = table.T
    half = vdd / 2
    crossings_i = crossings(time, clock_i, half, +1)
    crossings_q = crossings(time, clock_ib, half, +1)
    levels, wanted = tap_wave_levels()

    def crossing(slot):
        nominal = TAP_WAVE_PHASE + slot * UI
        found = (crossings_i if slot % 2 == 0 else crossings_q)
        found = found[(found > nominal) & (found < nominal + UI / 2)]
        if len(found) != 1:
            raise CharacteriseError(f"tap waveform: no single clock crossing for slot {slot}")
        return float(found[0])

    last = max(slot for slot, _, _ in TAP_WAVE_EVENTS)
    if time[-1] < TAP_WAVE_PHASE + last * UI + TAP_WAVE_SPAN:
        raise CharacteriseError(f"tap waveform: transient stopped at {time[-1]:g} s")
    for slot, decision in wanted.items():
        after = numpy.interp(crossing(slot) + 0.75 * UI, time, decision_i if slot % 2 == 0 else decision_q)
        if (after > half) != bool(decision) or abs(after) < half:
            raise ForcedDecisionError(f"tap waveform: slot {slot} decided {after:+.3f} V, "
                                      f"not {decision} as forced")

    grid = numpy.arange(0.0, TAP_WAVE_SPAN + TAP_WAVE_STEP / 2, TAP_WAVE_STEP)
    if time[-1] < crossing(last) + TAP_WAVE_SPAN:
        raise CharacteriseError(f"tap waveform: transient stopped at {time[-1]:g} s")
    waves, steps = {}, {}
    for deciding, measured, direction in (("q", sum_i, "q_to_i"), ("i", sum_q, "i_to_q")):
        events = {decision: crossing(slot) for slot, slicer, decision in TAP_WAVE_EVENTS if slicer == deciding}
        if set(events) != {0, 1}:
            raise CharacteriseError(f"tap waveform: {direction} needs a decision of 1 and one of 0")
        difference = (numpy.interp(events[1] + grid, time, measured)
                      - numpy.interp(events[0] + grid, time, measured))
        settled = (grid >= TAP_WAVE_SETTLED[0]) & (grid <= TAP_WAVE_SETTLED[1])
        step = float(numpy.mean(difference[settled]) - difference[0])
        # a positive code pulls the summer down after a decision of 1: a rise of the difference is a reversed tap
        if step >= 0:
            raise CharacteriseError(f"tap waveform: {direction} steps {1e3 * step:+.1f} mV, the tap is reversed")
        waves[direction] = (difference - difference[0]) / step
        steps[direction] = -step / 4
    return grid, waves, steps


def settle_times(grid, fraction, band=0.1):
    """Time to 90 % and the last entry into the band around 1."""
    above = numpy.nonzero(fraction >= 1 - band)[0]
    outside = numpy.nonzero(numpy.abs(fraction - 1) > band)[0]
    if not len(above) or not len(outside) or outside[-1] == len(grid) - 1:
        raise CharacteriseError("tap waveform does not settle within its span")
    first = above[0]
    rise = grid[first - 1] + (1 - band - fraction[first - 1]) / (fraction[first] - fraction[first - 1]) * \
        (grid[first] - grid[first - 1]) if first else grid[0]
    last = outside[-1]
    level = 1 + band if fraction[last] > 1 else 1 - band
    entry = grid[last] + (level - fraction[last]) / (fraction[last + 1] - fraction[last]) * \
        (grid[last + 1] - grid[last])
    return float(rise), float(entry)


def slower_wave(grid, waves):
    """The direction whose waveform enters its 10 % band last, and its waveform."""
    timed = {direction: settle_times(grid, wave)[1] for direction, wave in waves.items()}
    direction = max(sorted(timed), key=lambda name: timed[name])
    return direction, waves[direction]


def tap_force_deck(corner, dfe_bare):
    """Operating points of the I summer behind the tap waveform's drive, at +/- TAP_WAVE_LEVEL and both Q decisions."""
    lines = deck_head(corner, "summer gain and tap at the tap waveform's drive", [dfe_bare])
    vdd = corner.vdd
    lines += ["vx x 0 0", f"bctp ctp_src 0 v = {vdd - 0.15} + v(x)/2", f"bctn ctn_src 0 v = {vdd - 0.15} - v(x)/2",
              "rctp ctp_src ctlep {470*res_scale}", "rctn ctn_src ctlen {470*res_scale}",
              "vck_i ck_i 0 0", "vck_ib ck_ib 0 0"]
    for net, level in (("di", vdd), ("dib", 0), ("dq", vdd), ("dqb", 0), ("de", vdd), ("deb", 0)):
        lines.append(f"v{net} {net} 0 {level}")
    bits = " ".join("vdd" if (TAP_WAVE_CODE >> k) & 1 else "0" for k in range(5))
    zeros = " ".join(["0"] * 26)
    lines.append(f"xdfe ctlep ctlen ck_i ck_ib {bits} 0 {zeros} vbn di dib dq dqb de deb vdd 0 dfe_bare")
    lines += [".control"]
    outputs = []
    for sign in (1, -1):
        for decision in (1, 0):
            name = f"tap_force_{'p' if sign > 0 else 'm'}_{decision}.txt"
            lines += [f"alter vx dc = {sign * TAP_WAVE_LEVEL}", f"alter vdq dc = {vdd if decision else 0}",
                      f"alter vdqb dc = {0 if decision else vdd}", "destroy all", "op",
                      "let out = v(xdfe.sum_i_p) - v(xdfe.sum_i_n)", f"print out > {name}"]
            outputs.append((sign, decision, name))
    lines += [f"echo {END_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def summer_at_drive(outputs, level=TAP_WAVE_LEVEL):
    """Gain of the summer and its tap in volts, from {(input sign, Q decision): output} at input +/- level."""
    if set(outputs) != {(sign, decision) for sign in (1, -1) for decision in (0, 1)}:
        raise CharacteriseError("summer at the tap waveform's drive needs both inputs at both decisions")
    gain = sum(outputs[(1, decision)] - outputs[(-1, decision)] for decision in (0, 1)) / (4 * level)
    tap = sum(outputs[(sign, 0)] - outputs[(sign, 1)] for sign in (1, -1)) / 4
    if gain <= 0:
        raise CharacteriseError(f"summer gain {gain:+.4f} at the tap waveform's drive is not positive")
    if tap <= 0:
        raise CharacteriseError(f"tap at code {TAP_WAVE_CODE} is {1e3 * tap:+.2f} mV at the summer, reversed")
    return gain, tap


def tap_wave_drive(gain, tap, force):
    """Tap code and input level that make the summer's forced output `force` times the tap.

    The code stays at TAP_WAVE_CODE while the level fits under TAP_WAVE_LEVEL_MAX,
    and a summer too weak for that gets the largest code it can still overcome there.
    The waveform is normalised, so a lower code still gives its shape. The level
    never falls below TAP_WAVE_LEVEL, the first try's.
    """
    level = force * tap / gain
    if level <= TAP_WAVE_LEVEL_MAX:
        return TAP_WAVE_CODE, max(level, TAP_WAVE_LEVEL)
    lsb = tap / TAP_WAVE_CODE
    code = int(gain * TAP_WAVE_LEVEL_MAX / (force * lsb))
    if code < 1:
        raise CharacteriseError(f"tap waveform: summer gain {gain:.4f} cannot force {force:g} times one tap "
                                f"LSB ({1e3 * lsb:.2f} mV) from {1e3 * TAP_WAVE_LEVEL_MAX:.0f} mV")
    return code, max(force * code * lsb / gain, TAP_WAVE_LEVEL)


@dataclasses.dataclass
class TapDrive:
    code: int
    level: float
    tries: int
    gain: float = None
    tap: float = None


def tap_wave_tries(measure, summer, vdd):
    """Tap waveform from the first drive whose forced decisions are all taken.

    measure(code, level, name) runs the deck and returns its table. summer() gives
    the summer's gain and tap at the standard drive, and is asked only once the
    first try has failed.
    """
    failures = []
    gain = tap = None
    for attempt in range(1 + len(TAP_WAVE_FORCE)):
        if attempt == 0:
            code, level, name = TAP_WAVE_CODE, TAP_WAVE_LEVEL, "tap_wave"
        else:
            if gain is None:
                gain, tap = summer()
            try:
                code, level = tap_wave_drive(gain, tap, TAP_WAVE_FORCE[attempt - 1])
            except CharacteriseError as error:
                raise CharacteriseError(f"{error}; {'; '.join(failures)}") from None
            name = f"tap_wave_retry{attempt}"
        try:
            grid, waves, steps = tap_wave_from_table(measure(code, level, name), vdd)
        except ForcedDecisionError as error:
            failures.append(f"code {code} at {1e3 * level:.1f} mV: {error}")
            continue
        return grid, waves, steps, TapDrive(code, level, attempt + 1, gain, tap)
    raise CharacteriseError(f"tap waveform: forced decisions not taken in {len(failures)} tries; "
                            + "; ".join(failures))


def tap_force(corner, dfe_bare):
    text, outputs = tap_force_deck(corner, dfe_bare)
    run_deck(corner, "tap_force", text, [name for _, _, name in outputs])
    return summer_at_drive({(sign, decision): read_values(corner.run_dir / name, ["out"])["out"]
                            for sign, decision, name in outputs})


def tap_wave(corner, dfe_bare):
    def measure(code, level, name):
        text, outputs = tap_wave_deck(corner, code, level, name)
        run_deck(corner, name, text, outputs)
        return read_table(corner.run_dir / outputs[0], ["cki", "ckib", "sumi", "sumq", "deci", "decq"])

    return tap_wave_tries(measure, lambda: tap_force(corner, dfe_bare), corner.vdd)


def pulse_decks(corner, dfe_bare, codes):
    channel = ROOT / "build" / "channel" / "channel.sp"
    if not channel.exists():
        raise CharacteriseError(f"missing channel {channel} (make channel)")
    decks = []
    for pole, mix in codes:
        for amplitude in AMPLITUDES:
            name = f"pulse_{key(pole, mix)}_{amplitude * 1e3:.0f}"
            text, outputs = pulse_deck(corner, dfe_bare, channel, pole, mix, amplitude, f"{name}.dat")
            decks.append((name, text, outputs))
    return decks


def pulse_result(corner, name):
    table = read_table(corner.run_dir / f"{name}.dat", ["out"])
    time, out = table[:, 0], table[:, 1]
    if time[-1] < 0.999 * (PULSE_START + PULSE_RUN):
        raise CharacteriseError(f"{name}: transient stopped at {time[-1]:g} s")
    early = time <= PULSE_START + BASELINE_END
    baseline = float(numpy.mean(out[early]))
    if numpy.max(numpy.abs(out[early] - baseline)) > 2e-3:
        raise CharacteriseError(f"{name}: the output moves before the pulse can arrive")
    uniform = numpy.arange(0.0, PULSE_RUN, 0.5e-12)
    return uniform, numpy.interp(uniform + PULSE_START, time, out) - baseline


# large-signal gain

def compression_coefficient(model_peaks, transistor_peaks):
    """a of the summer's gain 1 - a p^2 against the small-signal pulse peak p (V), by least squares.

    Each measured code gives the ratio of the transistors' 800 mVppd pulse peak to the one
    that the .ac response predicts; a weak third-order compression makes that ratio fall with
    the square of the peak.
    """
    peaks = numpy.asarray(model_peaks, dtype=float)
    shortfall = 1 - numpy.asarray(transistor_peaks, dtype=float) / peaks
    if peaks.size == 0 or numpy.any(peaks <= 0):
        raise CharacteriseError("no positive pulse peak to fit the compression to")
    return float(numpy.sum(shortfall * peaks**2) / numpy.sum(peaks**4))


def compressed(response, peak, coefficient):
    """The front end's response at one code scaled by its large-signal gain at that code's pulse peak."""
    gain = 1 - coefficient * peak**2
    if not 0.5 <= gain <= 1.1:
        raise CharacteriseError(f"large-signal gain {gain:.3f} at a {1e3 * peak:.1f} mV pulse peak is "
                                "outside what a weak compression can describe")
    return response * gain


# the whole characterisation

def characterise(corner):
    started = clock.process_time()
    DECK_CPU.clear()
    DECK_COUNTS.clear()
    dfe_bare = dfe_without_dacs(corner)

    # Longest decks first, so that both ngspice slots stay busy to the end. The pool may hold
    # more threads than slots because run_deck waits for a slot.
    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        ac = pool.submit(front_end_response, corner, dfe_bare)
        tap_job = pool.submit(tap_wave, corner, dfe_bare)
        noise = pool.submit(front_end_noise, corner, dfe_bare)
        clock_job = pool.submit(clock_path, corner, dfe_bare)
        thresholds = pool.submit(slicer_thresholds, corner, list(SLICER_CASES))
        dac_job = pool.submit(dac_load_check, corner, dfe_bare)
        taps_job = pool.submit(tap_step, corner, dfe_bare)
        frequency, response, admittance, spline_error = ac.result()
        fit_band = admittance[0] <= 20e9
        ohm, farad, fit_error = fit_pad_load(admittance[0][fit_band], admittance[1][fit_band])
        boosts = {code: boost_db(frequency, response[key(*code)]) for code in model_params.CODES}
        best, least = boost_extremes(boosts)
        pulse_codes = [(0, 4)] + [code for code in (best, least) if code != (0, 4)]

        draft = draft_params(corner, frequency, ohm, farad, response)
        decks = pulse_decks(corner, dfe_bare, pulse_codes)
        pulse_jobs = [pool.submit(run_deck, corner, name, text, outputs) for name, text, outputs in decks]
        for job in pulse_jobs:
            job.result()
        dac_error, dac_temp = dac_job.result()
        taps = taps_job.result()
        delay, rise_i, rise_ib = clock_job.result()
        noise_mv, noise_uv = noise.result()
        found, rounds = thresholds.result()
        wave_grid, waves, wave_steps, drive = tap_job.result()

    figures = {}
    info = ["slicer clocks held low in the front-end decks: each StrongARM sits in reset, the state in "
            "which it loads the summer until its sampling edge, so the load is linear and fixed"]
    gain_best = boosts[best]
    info.append(f"pad load {ohm:.2f} ohm and {farad * 1e15:.1f} fF a side, fitted to 20 GHz, worst "
                f"admittance error {100 * fit_error:.1f} %")
    info.append(f".ac at {AC_PER_DECADE} points a decade, filled in on the {GRID_POINTS}-point grid by a "
                f"cubic spline in log frequency, within {spline_error:.2g} of the peak by one through half the points")
    figures["pad_ohm_per_side"] = ohm
    figures["pad_ff_per_side"] = farad * 1e15
    figures["dac_load_ac_error_pct"] = 100 * dac_error
    info.append(f"slicer DACs left off the front end: they move its response by {100 * dac_error:.2g} % "
                f"at pole 0 mix 4 and {dac_temp:g} C")
    if dac_error > 1e-3:
        raise CharacteriseError(f"the slicer DACs move the front end by {100 * dac_error:.2g} %, "
                                "too much to leave them off")
    figures["dc_gain_db"] = gain_best[1]
    figures["nyquist_gain_db"] = gain_best[2]
    figures["boost_db"] = gain_best[0]
    info.append(f"largest boost at pole {best[0]} mix {best[1]}, least at pole {least[0]} mix {least[1]} "
                f"({boosts[least][0]:.2f} dB)")
    reset = boosts[(0, 4)]
    figures["boost_db_p0m4"] = reset[0]
    figures["dc_gain_db_p0m4"] = reset[1]

    entries = []
    for pole, mix in pulse_codes:
        runs = {amplitude: pulse_result(corner, f"pulse_{key(pole, mix)}_{amplitude * 1e3:.0f}")
                for amplitude in AMPLITUDES}
        time = runs[AMPLITUDES[0]][0]
        model_time, model_v = model_pulse.pulse_response(draft, pole, mix)
        ratio, gap, peak, model_peak = pulse_figures(time, runs[0.8][1], runs[0.4][1], model_time,
                                                     model_v * AMPLITUDES[0] / model_pulse.TX_VOLT)
        entries.append({"pole": pole, "mix": mix, "ratio_800_400": ratio, "ac_vs_tran_pct": gap})
        figures[f"ratio_800_400_{key(pole, mix)}"] = ratio
        figures[f"ac_vs_tran_pct_{key(pole, mix)}"] = gap
        figures[f"pulse_peak_mv_{key(pole, mix)}"] = 1e3 * peak
        figures[f"model_peak_mv_{key(pole, mix)}"] = 1e3 * model_peak

    lsb, tap_residual = tap_lsb(taps)
    figures["compression_pct_max"] = max(100 * (1 - entry["ratio_800_400"] / 2) for entry in entries)
    info.append("large-signal pulses through build/channel/channel.sp at 800 and 400 mVppd, compared "
                "with the pulse that model.pulse forms from the .ac response and the fitted pad load")

    # the model's front end at every code is scaled to its large-signal gain
    measured_model = [figures[f"model_peak_mv_{key(pole, mix)}"] * 1e-3 for pole, mix in pulse_codes]
    measured_tran = [figures[f"pulse_peak_mv_{key(pole, mix)}"] * 1e-3 for pole, mix in pulse_codes]
    coefficient = compression_coefficient(measured_model, measured_tran)
    figures["compression_per_v2"] = coefficient
    scaled = {}
    for pole, mix in model_params.CODES:
        peak = float(numpy.max(model_pulse.pulse_response(draft, pole, mix)[1])) * AMPLITUDES[0] / model_pulse.TX_VOLT
        scaled[key(pole, mix)] = compressed(response[key(pole, mix)], peak, coefficient)
    draft = dataclasses.replace(draft, front_end=dataclasses.replace(draft.front_end, response=scaled))
    for (pole, mix), model_peak, tran_peak in zip(pulse_codes, measured_model, measured_tran):
        fitted = model_peak * (1 - coefficient * model_peak**2)
        figures[f"large_signal_fit_error_pct_{key(pole, mix)}"] = 100 * (fitted - tran_peak) / tran_peak
    info.append("front end at every code scaled by its large-signal gain 1 - a p^2, with p the code's "
                ".ac pulse peak at 800 mVppd and a fitted to the transient pulses above")

    figures["tap_mv_per_lsb"] = 1e3 * lsb
    figures["tap_fit_residual_mv"] = 1e3 * tap_residual

    threshold_mv = {case: 1e3 * value for case, value in found.items()}
    for case, value in threshold_mv.items():
        figures[f"threshold_{case}_mv"] = value
    trim_i = slope_per_lsb(threshold_mv["i_p16"], threshold_mv["i_0"], threshold_mv["i_m16"], "trim i")
    trim_e = slope_per_lsb(threshold_mv["e_trim_p16"], threshold_mv["e_0"], threshold_mv["e_trim_m16"], "trim e")
    margin = slope_per_lsb(threshold_mv["e_margin_p16"], threshold_mv["e_0"], threshold_mv["e_margin_m16"],
                           "margin")
    figures["trim_i_mv_per_lsb"] = trim_i
    figures["trim_e_mv_per_lsb"] = trim_e
    figures["margin_mv_per_lsb"] = margin
    info.append(f"slicer thresholds by {rounds} bisection rounds; slicer Q is the circuit of slicer I "
                f"(sa_slicer with slicer_trim), so its trim step is taken equal to I's")

    slower, wave = slower_wave(wave_grid, waves)
    for direction, fraction in waves.items():
        rise, entry = settle_times(wave_grid, fraction)
        figures[f"tap_wave_90_ps_{direction}"] = 1e12 * rise
        figures[f"tap_wave_settle_ps_{direction}"] = 1e12 * entry
        figures[f"tap_wave_step_mv_{direction}"] = 1e3 * wave_steps[direction]
    rise, entry = settle_times(wave_grid, wave)
    figures["tap_wave_90_ps"] = 1e12 * rise
    figures["tap_wave_settle_ps"] = 1e12 * entry
    figures["tap_wave_at_ui"] = float(numpy.interp(UI, wave_grid, wave))
    figures["tap_wave_code"] = drive.code
    figures["tap_wave_level_mv"] = 1e3 * drive.level
    figures["tap_wave_tries"] = drive.tries
    info.append(f"tap waveform at code {drive.code} from the deciding slicer's clock crossing, the other "
                f"summer's step between a decision of 1 and one of 0 with the same input after them, "
                f"decisions forced with {1e3 * drive.level:.1f} mV; "
                f"the model takes {slower.replace('_', ' ')}, the later to settle")
    if drive.gain is not None:
        figures["tap_wave_summer_gain"] = drive.gain
        figures["tap_wave_summer_tap_mv"] = 1e3 * drive.tap
        info.append(f"tap waveform: forced decisions not taken at code {TAP_WAVE_CODE} and "
                    f"{1e3 * TAP_WAVE_LEVEL:.0f} mV; summer gain {drive.gain:.4f} and tap "
                    f"{1e3 * drive.tap:.2f} mV at that drive, so try {drive.tries} forced "
                    f"{drive.level * drive.gain / (drive.tap * drive.code / TAP_WAVE_CODE):.2f} times the tap")

    figures["clock_delay_ps"] = 1e12 * delay
    figures["slicer_clock_rise_i_ps"] = 1e12 * rise_i
    figures["slicer_clock_rise_ib_ps"] = 1e12 * rise_ib
    info.append(f"noise by .noise at all 32 codes at {NOISE_PER_DECADE} points a decade, filled in on "
                f"{NOISE_POINTS} points from 10 MHz to 40 GHz and integrated by trapezoids")
    figures["noise_rms_mv_max"] = max(noise_mv.values())
    figures["noise_rms_mv_min"] = min(noise_mv.values())
    figures["noise_rms_mv_p0m4"] = noise_mv[key(0, 4)]
    figures["noise_input_rms_uv_p0m4"] = noise_uv[key(0, 4)]

    result = dataclasses.replace(
        draft,
        large_signal=entries,
        tap_mv_per_lsb=1e3 * lsb,
        trim_mv_per_lsb={"i": trim_i, "q": trim_i, "e": trim_e},
        margin_mv_per_lsb=margin,
        clock_delay_s=delay,
        noise_rms_mv=noise_mv,
        noise_input_rms_uv=noise_uv,
        tap_wave=model_params.TapWave(wave_grid, wave),
    )
    cpu = clock.process_time() - started + sum(DECK_CPU.values())
    groups = {}
    for name, seconds in DECK_CPU.items():
        group = re.match(r"slicer|pulse|[a-z_]+", name).group(0)
        groups[group] = groups.get(group, 0.0) + seconds
    info.append("CPU s by deck: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in groups.items()))
    info.append("ngspice iterations and time points by deck: " + ", ".join(
        f"{name} {iterations} and {points}" for name, (iterations, points) in counts_by_group(DECK_COUNTS).items()))
    figures["characterise_cpu_s"] = cpu
    return result, figures, info


def slope_per_lsb(plus, zero, minus, what):
    """mV per LSB from thresholds at +16, 0 and -16; a reversed or lopsided step fails."""
    upper, lower = (plus - zero) / 16, (zero - minus) / 16
    if upper <= 0 or lower <= 0:
        raise CharacteriseError(f"{what}: threshold does not rise with the code "
                                f"({upper:+.3f} and {lower:+.3f} mV a code)")
    if abs(upper - lower) > 0.25 * (upper + lower):
        raise CharacteriseError(f"{what}: steps above and below zero differ: {upper:.3f} and {lower:.3f} mV")
    return (plus - minus) / 32


def draft_params(corner, frequency, ohm, farad, response):
    keys = model_params.KEYS
    return model_params.Params(
        corner=corner.name, process=corner.process, vdd=corner.vdd, temp_c=corner.temp_c,
        res_scale=corner.res_scale, cap_scale=corner.cap_scale, wire_scale=corner.wire_scale, ui_s=UI,
        front_end=model_params.FrontEnd(numpy.asarray(frequency), model_params.PadLoad(ohm, farad), response),
        large_signal=[], tap_mv_per_lsb=1.0, trim_mv_per_lsb={"i": 1.0, "q": 1.0, "e": 1.0},
        margin_mv_per_lsb=1.0, clock_delay_s=0.0, noise_rms_mv={k: 0.0 for k in keys},
        noise_input_rms_uv={k: 0.0 for k in keys}, tap_wave=model_params.settled_tap(),
        origin=f"benches/characterise.py at corner {corner.name}, schematic leaves")


def write_params(result, path):
    """Save through a temporary file, so that a failure never leaves a partial file."""
    path = pathlib.Path(path)
    temporary = path.with_name(path.name + ".partial")
    model_params.save(result, temporary)
    model_params.load(temporary)
    temporary.replace(path)


def parse_threshold(text):
    """SLICER,TRIM,MARGIN of --threshold: slicer i or e, signed trim and margin codes in range."""
    parts = text.split(",")
    if len(parts) != 3 or parts[0] not in ("i", "e"):
        raise CharacteriseError(f"--threshold takes SLICER,TRIM,MARGIN with slicer i or e, not {text!r}")
    try:
        trim, margin = int(parts[1]), int(parts[2])
    except ValueError:
        raise CharacteriseError(f"--threshold codes must be whole numbers, not {text!r}") from None
    if not -31 <= trim <= 31 or not -127 <= margin <= 127 or (parts[0] == "i" and margin):
        raise CharacteriseError(f"--threshold codes out of range: {text!r}")
    return parts[0], trim, margin


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.characterise", description=__doc__)
    parser.add_argument("--out", help="parameter file to write (JSON)")
    parser.add_argument("--threshold", metavar="SLICER,TRIM,MARGIN",
                        help="only measure the threshold of slicer i or e at these codes")
    parser.add_argument("--corner", help="corner name, from build/corners (tt, ss_hot_wire2x, ...)")
    parser.add_argument("--run-dir", help="folder for the decks (default: build/runs/characterise-CORNER, "
                                          "or $SIGNOFF_DIR/characterise under signoff)")
    arguments = parser.parse_args(argv)
    if bool(arguments.out) == bool(arguments.threshold):
        parser.error("give either --out or --threshold")
    try:
        corner = corner_setup(os.environ.get("SIGNOFF_CORNER") if os.environ.get("SIGNOFF_HEADER")
                              else arguments.corner, arguments.run_dir)
        if arguments.threshold:
            slicer, trim, margin = parse_threshold(arguments.threshold)
            started = clock.process_time()
            DECK_CPU.clear()
            DECK_COUNTS.clear()
            value, rounds = threshold_at(corner, slicer, trim, margin)
            print(f"# slicer {slicer} at trim {trim} and margin {margin}, {rounds} bisection rounds")
            iterations, points = map(sum, zip(*DECK_COUNTS.values()))
            print(f"# ngspice: {len(DECK_COUNTS)} decks, {iterations} iterations and {points} time points")
            print(f"threshold_mv = {1e3 * value:.6g}")
            print(f"threshold_cpu_s = {clock.process_time() - started + sum(DECK_CPU.values()):.1f}")
            return 0
        result, figures, info = characterise(corner)
        for line in info:
            print(f"# {line}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if figures["characterise_cpu_s"] > CPU_BUDGET_S:
            print(f"# characterisation took more than its {CPU_BUDGET_S:g} CPU s")
        write_params(result, arguments.out)
    except (CharacteriseError, model_params.ParamsError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"# parameters written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
