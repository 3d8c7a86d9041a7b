"""Slicer E threshold at every margin code, and the range and step figures of margin_dac."""
import argparse
import math
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

from benches import corner_inputs as corner_source
from benches import margin_summer
from benches.blocks.slicer_threshold import code_bits, write_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = 127
MAGNITUDE_BITS = 7
CODES = list(range(-TOP, TOP + 1))
ORDER = list(range(0, TOP + 1)) + list(range(-1, -TOP - 1, -1))

# clock timing of sa_slicer_threshold.sp: rising source edges at 92.5 ps + k * 160 ps.
# Codes and levels change at the start of reset, 195 ps + k * 160 ps. Changed 30 ps before the
# rising edge instead, the first cycle's threshold was off by a millivolt or more.
PERIOD = 160e-12
FIRST_CHANGE = 195e-12
EDGE_DELAY = 65e-12
SPLIT_DELAYS_PS = [70, 65, 60, 55, 50, 45, 40, 35, 30, 25, 20, 15]

NOMINAL_STEP_MV = 2.4
PRIME_MV = 20.0
PRIME_TRIES = 4
PROBE_LOW_MV = 0.3
PROBE_HIGH_MV = 0.1
REFINE_MV = 0.08
QUICK_WINDOW_MV = 0.2
SLOPE_SPAN_MV = 0.08
REFINE_TRIES = 4
REACH_MV = 1.5
OUTLIER_MV = 5.0
SECANT_REACH_MV = 20.0
DELAY_SLACK_PS = 10
# two cycles a prime: near the top of the ss_hot range slicer E still remembers the decision
# before last, and with one the top steps scattered by up to 1.5 mV
PRIME_CYCLES = 2
MAX_STEP_PS = 2
BRACKET_MV = 0.05
COARSE_MV = 1.0
LINEAR_LIMIT = 0.15
WARMUP_ROUNDS = 10
COARSE_TRIES = 10
BRACKET_STEPS = 24
CYCLES_PER_CODE = ((PRIME_CYCLES * PRIME_TRIES + 1) * (1 + REFINE_TRIES) + 4 * COARSE_TRIES
                   + (PRIME_CYCLES * PRIME_TRIES + 1) * BRACKET_STEPS)

# Corners whose top codes are measured again on the I summer (benches/margin_summer.py). At
# ss_hot slicer E's threshold depends on its history at the top codes, and the search below,
# on an ideal source with its quick roots, did not see it.
SUMMER_CORNERS = ("ss_hot",)

COUNT_LINES = {"transient_points": re.compile(r"^Transient timepoints\s*=\s*(\d+)\s*$", re.M),
               "newton_iterations": re.compile(r"^Transient iterations\s*=\s*(\d+)\s*$", re.M)}
THRESHOLD_LINE = re.compile(r"^margin_threshold\s+(-?\d+)\s+(\S+)\s*$")
UNRESOLVED_LINE = re.compile(r"^margin_unresolved\s+(-?\d+)\s*$")
DONE_LINE = "margin_search_done"


class BenchError(Exception):
    pass


def label(code):
    return f"p{code}" if code >= 0 else f"m{-code}"


def cycle(level):
    """Control lines for one clock cycle at an input level (a nutmeg expression, volts)."""
    lines = [f"let level = {level}", "let half_level = level / 2", "alter vdp = $&half_level",
             "alter vdn = $&half_level", "let edge = tnext", f"let tnext = tnext + {PERIOD:.4e}",
             "delete all", "stop when time > $&tnext", "resume",
             "let split = v(xdut.outp) - v(xdut.outn)"]
    for delay in SPLIT_DELAYS_PS:
        lines += [f"let tmeasure = edge + {EDGE_DELAY + delay * 1e-12:.4e}",
                  f"meas tran split{delay} find split at=$&tmeasure"]
    lines.append("let decision = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]")
    return "\n".join(lines) + "\n"


def probe_pair(reach_mv=None):
    """Two cycles below the centre, each after a cycle well below; a secant root at the latest delay
    whose split is still small on both. With REACH_MV, a root further than that from the upper
    cycle counts as nothing linear, and the pair leaves the slopes alone."""
    lines = [cycle(f"center - {PRIME_MV * 1e-3:.4e}"), "let settle_decision = decision",
             cycle(f"center - {PROBE_LOW_MV * 1e-3:.4e}")]
    lines += [f"let first{delay} = split{delay}" for delay in SPLIT_DELAYS_PS]
    lines += ["let first_decision = decision", cycle(f"center - {PRIME_MV * 1e-3:.4e}"),
              cycle(f"center - {PROBE_HIGH_MV * 1e-3:.4e}"), "let linear = 0"]
    spacing = (PROBE_LOW_MV - PROBE_HIGH_MV) * 1e-3
    for delay in SPLIT_DELAYS_PS:
        lines.append(f"""if (linear eq 0) and (abs(first{delay}) lt {LINEAR_LIMIT}) and (abs(split{delay}) lt {LINEAR_LIMIT}) and (split{delay} gt first{delay})
  let root = center - {PROBE_HIGH_MV * 1e-3:.4e} - split{delay} * {spacing:.4e} / (split{delay} - first{delay})
  let linear = {delay}
end""")

    # Far from the threshold an early delay can still look linear, and its secant then lands
    # anywhere (600 mV off at ss_hot with the circuit fault), with a slope that is wrong too.
    # From further than REACH_MV the bracket cannot climb back within its steps, so the coarse
    # steps move the centre instead.
    update = "let update = 1"
    if reach_mv is not None:
        update += f"""
if (linear gt 0) and (abs(root - level) gt {reach_mv * 1e-3:.4e})
  let linear = 0
  let update = 0
end"""
    lines.append(update)
    for delay in SPLIT_DELAYS_PS:
        lines.append(f"""if (update gt 0) and (abs(first{delay}) lt {LINEAR_LIMIT}) and (abs(split{delay}) lt {LINEAR_LIMIT}) and (split{delay} gt first{delay})
  let slope{delay} = (split{delay} - first{delay}) / {spacing:.4e}
end""")

    # nothing linear: a coarse step towards the threshold, doubled while the decision holds
    lines.append(f"""if linear eq 0
  if (decision * coarse_sign) gt 0
    let coarse = coarse * 2
  else
    let coarse = coarse / 2
  end
  let coarse_sign = decision / abs(decision)
  let center = center - coarse * coarse_sign
else
  let center = root
end""")
    return "\n".join(lines) + "\n"


def code_block(code, vdd, first, guess, bracket):
    """Control lines that find one code's threshold from a guess (a nutmeg expression)."""
    bits = code_bits(code, MAGNITUDE_BITS)
    lines = [f"* code {code}"]
    lines += [f"alter vmg{k} = {bit * vdd:.4f}" for k, bit in enumerate(bits)]
    lines.append(f"let coarse = {2 * COARSE_MV * 1e-3:.4e}\nlet coarse_sign = 0")
    if first:
        lines.append(f"let center = {code * NOMINAL_STEP_MV * 1e-3:.4e}")
        lines.append(f"repeat {WARMUP_ROUNDS}\n{probe_pair()}end")
    else:
        lines.append(f"let center = {guess}")

    # Quick: one cycle just below the guess, then cycles just below the last root until one
    # lands within QUICK_WINDOW_MV of its own root. Each root comes from the split at the
    # latest delay still small, through that delay's slope. Close to the threshold that delay
    # is late, where the split's own offset is small (at 40 ps and earlier it moves the root by
    # 0.1 to 1 mV). Slopes are taken wherever two cycles of a code stay small at one delay.
    # Every measured cycle follows a prime, whatever the last decision was.
    lines += [prime_lines("center"), cycle(f"center - {PROBE_HIGH_MV * 1e-3:.4e}")]
    lines += [f"let first{delay} = split{delay}" for delay in SPLIT_DELAYS_PS]
    lines += ["let first_level = level", "let first_decision = decision", "let quick = 0"]
    lines += [root_lines("first", "first_delay")]
    lines.append(f"""let refines = 0
if (first_delay gt 0) and (first_delay ge (typical - {DELAY_SLACK_PS})) and (abs(root - level) lt {QUICK_WINDOW_MV * 1e-3:.4e})
  let quick = first_delay
  let refines = {REFINE_TRIES}
end
if first_delay gt 0
  let center = root
end
while refines lt {REFINE_TRIES}
{prime_lines("center")}
{cycle(f"center - {REFINE_MV * 1e-3:.4e}")}{root_lines("split", "quick")}""")
    for delay in SPLIT_DELAYS_PS:
        lines.append(f"""if (abs(first{delay}) lt {LINEAR_LIMIT}) and (abs(split{delay}) lt {LINEAR_LIMIT}) and (abs(level - first_level) gt {SLOPE_SPAN_MV * 1e-3:.4e})
  if ((split{delay} - first{delay}) / (level - first_level)) gt 0
    let slope{delay} = (split{delay} - first{delay}) / (level - first_level)
  end
end""")
    # A root from a delay well before the last code's carries the early split's offset: it
    # only moves the next cycle.
    lines.append(f"""let accept = quick
if quick lt (typical - {DELAY_SLACK_PS})
  let accept = 0
end
if (accept gt 0) and (abs(root - level) lt {QUICK_WINDOW_MV * 1e-3:.4e})
  break
end
let refound = quick
let quick = 0
if refound gt 0
  let center = root
end
let refines = refines + 1
end""")
    if bracket:
        lines.append("let quick = 0")
    lines.append(f"""if quick gt 0
  let center = root
  let typical = quick
  echo "margin_threshold {code} $&center"
  echo "margin_search {code} quick $&first_delay $&quick $&refines"
else
echo "margin_quick_missed {code} $&quick $&root $&level"
{full_search(code)}
end""")
    return "\n".join(lines)


def prime_lines(reference):
    """Cycles below REFERENCE until one decides 0, each twice as deep. At the slow corners
    slicer E's last decision can hold it at 1 well below its threshold, more so at high codes,
    and even a narrow 0 leaves it in another state than a clear one."""
    return f"""let depth = {PRIME_MV * 1e-3:.4e}
repeat {PRIME_TRIES}
{cycle(f"{reference} - depth") * PRIME_CYCLES}if decision lt 0
  break
end
let depth = depth * 2
end"""


def root_lines(name, found):
    """Root from the splits in vectors NAME<delay> at the latest delay still small, through
    that delay's slope; FOUND is left at that delay, or 0. A root further than REACH_MV from
    the level is not taken."""
    lines = [f"let {found} = 0"]
    for delay in SPLIT_DELAYS_PS:
        lines.append(f"""if ({found} eq 0) and (abs({name}{delay}) lt {LINEAR_LIMIT}) and (slope{delay} gt 0)
  if abs({name}{delay} / slope{delay}) lt {REACH_MV * 1e-3:.4e}
    let root = level - {name}{delay} / slope{delay}
    let {found} = {delay}
  end
end""")
    return "\n".join(lines)


def full_search(code):
    """Settle, secant root, then decisions either side of it down to BRACKET_MV."""
    lines = [f"""let tries = 0
while tries lt {COARSE_TRIES}
{probe_pair(SECANT_REACH_MV)}if linear gt 0
  break
end
let tries = tries + 1
end
let have_low = 0
let have_high = 0
let low = -1
let high = 1
if (settle_decision lt 0) and (first_decision lt 0)
  let have_low = 1
  let low = level - {(PROBE_LOW_MV - PROBE_HIGH_MV) * 1e-3:.4e}
  if decision lt 0
    let low = level
  else
    let have_high = 1
    let high = level
  end
end
if (settle_decision lt 0) and (first_decision gt 0)
  let have_high = 1
  let high = level - {(PROBE_LOW_MV - PROBE_HIGH_MV) * 1e-3:.4e}
end
let last_decision = decision
let window = center"""]

    # Test either side of the root, widen until bracketed, then halve. Every decision that
    # counts follows a prime, because the latch remembers the last decision.
    width = BRACKET_MV * 1e-3
    lines.append(f"""let found = 0
let steps = 0
let stride = {width:.4e}
while steps lt {BRACKET_STEPS}
if (have_low gt 0) and (have_high gt 0) and ((high - low) lt {1.01 * width:.4e})
  let found = 1
  break
end
let depth = {PRIME_MV * 1e-3:.4e}
repeat {PRIME_TRIES}
{cycle("window - depth") * PRIME_CYCLES}if decision lt 0
  break
end
let depth = depth * 2
end
if decision gt 0
  break
end
if (have_low gt 0) and (have_high gt 0)
  let level = (low + high) / 2
  if ((window - {width / 2:.4e}) gt (low + {width / 8:.4e})) and ((window - {width / 2:.4e}) lt high)
    let level = window - {width / 2:.4e}
  else
    if ((window + {width / 2:.4e}) lt (high - {width / 8:.4e})) and ((window + {width / 2:.4e}) gt low)
      let level = window + {width / 2:.4e}
    end
  end
else
  if have_low gt 0
    let level = low + stride
    if (window + {width / 2:.4e}) gt level
      let level = window + {width / 2:.4e}
    end
    if (window - {width / 2:.4e}) gt (low + {width / 8:.4e})
      let level = window - {width / 2:.4e}
    else
      let stride = stride * 2
    end
  else
    let level = high - stride
    if (window - {width / 2:.4e}) lt level
      let level = window - {width / 2:.4e}
    end
    let stride = stride * 2
  end
end
let chosen = level
{cycle("chosen")}if decision lt 0
  if (have_low eq 0) or (chosen gt low)
    let low = chosen
  end
  let have_low = 1
else
  if (have_high eq 0) or (chosen lt high)
    let high = chosen
  end
  let have_high = 1
end
let last_decision = decision
let steps = steps + 1
end
if found gt 0
  let center = (low + high) / 2
  echo "margin_threshold {code} $&center"
  echo "margin_search {code} full $&tries $&steps $&linear"
else
  echo "margin_unresolved {code}"
end""")
    return "\n".join(lines)


def runs_of(codes):
    """Split a code order into runs that each start with a warm-up: at the start and wherever
    the sign flips, since the newly selected side's gate line charges from zero."""
    runs = []
    for code in codes:
        if runs and (code < 0) == (runs[-1][-1] < 0):
            runs[-1].append(code)
        else:
            runs.append([code])
    return runs


def trailing_zeros(magnitude):
    return (magnitude & -magnitude).bit_length() - 1


def median_lines(target, names):
    """Control lines that set TARGET to the median of four scalars, the mean of the middle two."""
    first, second, third, fourth = names
    return [f"let upper_a = ({first} + {second} + abs({first} - {second})) / 2",
            f"let lower_a = {first} + {second} - upper_a",
            f"let upper_b = ({third} + {fourth} + abs({third} - {fourth})) / 2",
            f"let lower_b = {third} + {fourth} - upper_b",
            "let upper = (upper_a + upper_b + abs(upper_a - upper_b)) / 2",
            "let lower = (lower_a + lower_b - abs(lower_a - lower_b)) / 2",
            f"let {target} = ({first} + {second} + {third} + {fourth} - upper - lower) / 2"]


def outlier_test(median, names):
    """Nutmeg condition, true when any of NAMES lies more than OUTLIER_MV from MEDIAN."""
    return " or ".join(f"(abs({name} - {median}) gt {OUTLIER_MV * 1e-3:.4e})" for name in names)


def search_control(codes, vdd, stop_time, bracket=False):
    """The .control section that finds every code in one transient.

    A step's guess is the last step that toggled the same bits (the same trailing zeros of the
    magnitude), moved by the change in the mean step since then, so the guess follows both the
    DAC's bit weights and its bow. The mean is over the last four steps, or their median when
    one of them lies more than OUTLIER_MV from it: a faulty carry (13 mV backwards at ss_hot)
    would otherwise throw the guesses of the next four codes by several millivolts."""
    parts = [".control",
             "save v(q) v(qb) v(xdut.outp) v(xdut.outn)",
             f"stop when time > {FIRST_CHANGE:.4e}",
             f"tran {MAX_STEP_PS}p {stop_time:.4e}",
             f"let tnext = {FIRST_CHANGE:.4e}",
             "let decision = 0", "let root = 0", "let typical = 0"]
    parts += [f"let slope{delay} = 0" for delay in SPLIT_DELAYS_PS]
    for run in runs_of(codes):
        step_sign = 1 if run[-1] >= run[0] else -1
        parts += [f"let {name} = {step_sign * NOMINAL_STEP_MV * 1e-3:.4e}"
                  for name in ("mean_step", "recent1", "recent2", "recent3", "recent4")]
        seen = set()
        for index, code in enumerate(run):
            adjacent = index > 0 and abs(code - run[index - 1]) == 1
            kind = trailing_zeros(abs(code)) if code else None
            if index == 0:
                guess = None
            elif adjacent and kind in seen:
                guess = f"last + step{kind} + mean_step - mean{kind}"
            else:
                guess = f"last + mean_step * {abs(code - run[index - 1])}"
            parts.append(code_block(code, vdd, index == 0, guess, bracket))
            if adjacent and kind is not None:
                parts += [f"let step{kind} = center - last", f"let mean{kind} = mean_step"]
                seen.add(kind)
            # mean of the last four steps
            if index > 0:
                parts += ["let recent4 = recent3", "let recent3 = recent2", "let recent2 = recent1",
                          f"let recent1 = (center - last) / {abs(code - run[index - 1])}"]
            if index == 0:
                parts.append("let first = center")
            elif index < 4:
                parts.append(f"let mean_step = (center - first) / {abs(code - run[0])}")
            else:
                parts.append(f"let mean_step = (center - back3) / {abs(code - run[index - 4])}")
                parts += median_lines("median_step", ["recent1", "recent2", "recent3", "recent4"])
                parts.append(f"""if {outlier_test("median_step", ["recent1", "recent2", "recent3", "recent4"])}
  let mean_step = median_step
end""")
            if index >= 2:
                parts.append("let back3 = back2")
            if index >= 1:
                parts.append("let back2 = back1")
            parts.append("let back1 = last" if index else "let back1 = center")
            parts.append("let last = center")
    parts += [f"echo \"{DONE_LINE}\"", "rusage all", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def search_deck(codes, vdd, header, cells, bracket=False):
    """The threshold deck of sa_slicer_threshold.sp, its own .control replaced by the search."""
    with tempfile.TemporaryDirectory() as scratch:
        path = pathlib.Path(scratch) / "base.sp"
        write_deck(path, 0.0, 0, codes[0], "e")
        text = path.read_text()
    body = text[:text.index(".control")]
    body = body.replace("vdp sp cm {vdiff/2}", "vdp sp cm 0").replace("vdn cm sn {vdiff/2}", "vdn cm sn 0")
    if "vdp sp cm 0" not in body or "vdn cm sn 0" not in body:
        raise BenchError("sa_slicer_threshold.sp no longer has the vdp and vdn sources this bench alters")
    title, rest = body.split("\n", 1)
    warmups = len(runs_of(codes))
    stop_time = FIRST_CHANGE + PERIOD * (3 * WARMUP_ROUNDS * warmups + len(codes) * CYCLES_PER_CODE + 2)
    return (f"{title}\n.include {header}\n.include {cells}\n{rest}"
            + search_control(codes, vdd, stop_time, bracket))


def parse_log(text, codes):
    """Thresholds in mV by code from the search log; any problem line, gap or garble fails."""
    # each stop of the search prints one interruption; any other is a failed run
    problem = margin_summer.log_problem(text)
    if problem:
        raise BenchError(problem)
    if DONE_LINE not in text:
        raise BenchError("the search did not reach its end")
    found = {}
    for line in text.splitlines():
        if line.startswith("margin_unresolved"):
            match = UNRESOLVED_LINE.match(line)
            raise BenchError(f"no threshold at code {match.group(1) if match else line}")
        if not line.startswith("margin_threshold"):
            continue
        match = THRESHOLD_LINE.match(line)
        if not match:
            raise BenchError(f"unparsed line: {line}")
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unparsed threshold: {line}") from None
        if not math.isfinite(value):
            raise BenchError(f"threshold not finite: {line}")
        if code in found:
            raise BenchError(f"code {code} found twice")
        found[code] = 1e3 * value
    missing = [code for code in codes if code not in found]
    if missing:
        raise BenchError(f"no threshold at codes {missing}")
    extra = sorted(set(found) - set(codes))
    if extra:
        raise BenchError(f"thresholds for codes outside the search: {extra}")
    return found


def solver_counts(text):
    """Time points and Newton iterations of the transient, from the log's rusage."""
    counts = {}
    for name, pattern in COUNT_LINES.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise BenchError(f"the log holds {len(found)} lines for {name}")
        counts[name] = int(found[0])
    return counts


def figures(thresholds):
    """Range and step figures over codes -127..127 in order, thresholds in mV."""
    missing = [code for code in CODES if code not in thresholds]
    if missing:
        raise BenchError(f"no threshold at codes {missing}")
    steps = [(thresholds[code + 1] - thresholds[code], code) for code in CODES[:-1]]
    mean = (thresholds[TOP] - thresholds[-TOP]) / len(steps)
    largest, largest_code = max(steps)
    error, error_code = max((abs(step - mean), code) for step, code in steps)
    return {
        "range_pos_mv": thresholds[TOP] - thresholds[0],
        "range_neg_mv": thresholds[0] - thresholds[-TOP],
        "step_max_mv": largest,
        "step_error_mv": error,
        "step_mean_mv": mean,
        "step_min_mv": min(steps)[0],
        "step_max_from_code": largest_code,
        "step_max_to_code": largest_code + 1,
        "step_error_from_code": error_code,
        "step_error_to_code": error_code + 1,
        f"threshold_m{TOP}_mv": thresholds[-TOP],
        "threshold_p0_mv": thresholds[0],
        f"threshold_p{TOP}_mv": thresholds[TOP],
    }


def corner_inputs(corner, run_dir):
    """Corner name, header, cells, vdd, run folder and .spiceinit lines: signoff's, else the project's build."""
    try:
        found = corner_source.read(corner, run_dir, "margin_dac")
    except corner_source.CornerError as error:
        raise BenchError(str(error)) from None
    return found.name, found.header, found.cells, found.vdd, found.run_dir, found.spiceinit


def merge(results, summer):
    """Sweep figures with the summer runs' top codes: the larger step and departure count."""
    merged = dict(results)
    merged["sweep_step_max_mv"] = results["step_max_mv"]
    merged["sweep_step_error_mv"] = results["step_error_mv"]
    merged.update(summer)
    for figure in ("step_max", "step_error"):
        if summer[f"top_{figure}_mv"] > results[f"{figure}_mv"]:
            merged[f"{figure}_mv"] = summer[f"top_{figure}_mv"]
            merged[f"{figure}_from_code"] = summer[f"top_{figure}_from_code"]
            merged[f"{figure}_to_code"] = summer[f"top_{figure}_from_code"] + 1
    return merged


def run_search(header, cells, vdd, folder, spiceinit, codes=ORDER, bracket=False):
    """Every code in one ngspice; thresholds in mV, the CPU seconds and the solver counts."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "margin.sp").write_text(search_deck(codes, vdd, header, cells, bracket))
    log = folder / "margin.log"
    log.unlink(missing_ok=True)
    with open(log, "w") as stream:
        returncode = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT).returncode
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    if returncode != 0:
        raise BenchError(f"ngspice exited {returncode}")
    text = log.read_text()
    return parse_log(text, codes), cpu, solver_counts(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner header build/corners/NAME.spice (outside signoff)")
    parser.add_argument("--run-dir", help="run folder (default $SIGNOFF_DIR or build/runs/margin_dac-CORNER)")
    parser.add_argument("--bracket", action="store_true",
                        help="close every code on decisions, as a reference for the quick search (slow)")
    parser.add_argument("--summer", choices=["corner", "always", "never"], default="corner",
                        help="top codes on the I summer: at the corners of SUMMER_CORNERS, at any corner, or not")
    args = parser.parse_args(argv)
    summer_runs = {}
    try:
        name, header, cells, vdd, folder, spiceinit = corner_inputs(args.corner, args.run_dir)
        summer = args.summer == "always" or (args.summer == "corner" and name in SUMMER_CORNERS)
        if summer:
            summer_runs = {run: margin_summer.start(run, codes, vdd, header, cells, folder / f"summer_{run}", spiceinit)
                           for run, codes in margin_summer.RUNS.items()}
        thresholds, cpu, counts = run_search(header, cells, vdd, folder, spiceinit, bracket=args.bracket)
        results = figures(thresholds)
        if summer:
            started = resource.getrusage(resource.RUSAGE_CHILDREN)
            tops = {run: margin_summer.finish(run, margin_summer.RUNS[run], *summer_runs[run]) for run in summer_runs}
            used = resource.getrusage(resource.RUSAGE_CHILDREN)
            summer_cpu = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
            results = merge(results, margin_summer.figures(tops, results["step_mean_mv"]))
    except (BenchError, margin_summer.SummerError) as error:
        for process, _ in summer_runs.values():
            process.kill()
        print(f"margin_dac: {error}", file=sys.stderr)
        return 1

    (folder / "thresholds.txt").write_text(
        "".join(f"threshold_{label(code)}_mv = {thresholds[code]:.4f}\n" for code in CODES))
    if summer:
        (folder / "summer_thresholds.txt").write_text("".join(
            f"summer_{run}_{label(code)}_mv = {found[code]:.4f}\n" for run, found in tops.items() for code in sorted(found)))
    for name, value in results.items():
        print(f"{name} = {value}" if name.endswith("_code") else f"{name} = {value:.3f}")
    print(f"codes_measured = {len(thresholds)}")
    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    if summer:
        print(f"summer_cpu_s = {summer_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
