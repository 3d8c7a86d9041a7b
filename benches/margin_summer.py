"""Slicer E's threshold at the top margin codes, on the I summer that drives it in the lane."""
import math
import pathlib
import re
import subprocess

from benches.blocks.slicer_threshold import code_bits

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "margin_summer.sp"
MAGNITUDE_BITS = 7

# The deck's clock source rises at 92.5 ps + k * 160 ps and reaches the slicers through clk_buf
# about 40 ps later. Levels and codes change at 215 ps + k * 160 ps, just after ck_i falls, so
# that a decision near the threshold has the whole evaluation half cycle to resolve before the
# SR latch is read at the next change.
PERIOD = 160e-12
FIRST_CHANGE = 215e-12
MAX_STEP_PS = 2

# Both ends of the code range, each twice from its own start code and so with its own history
RUNS = {"up": list(range(112, 128)), "down": list(range(127, 111, -1)),
        "neg_up": list(range(-112, -128, -1)), "neg_down": list(range(-127, -111))}

# The operating point is taken at each run's first code. Started from code 0, the run from
# -112 read its first six codes 2.5 to 3 mV off for about 15 ns after its change of sign.
WARMUP_CYCLES = 10
PRIME_MV = 20.0
PRIME_CYCLES = 2
PRIME_TRIES = 4
FIRST_GUESS_MV_PER_CODE = 1.2
FIRST_STRIDE_MV = 4.0
STRIDE_MV = 0.3
RESOLUTION_MV = 0.08
MAX_DECISIONS = 24

THRESHOLD_LINE = re.compile(r"^margin_summer_threshold\s+(\S+)\s+(-?\d+)\s+(\S+)\s+(\S+)\s+(\d+)\s*$")
LOG_PROBLEM = re.compile(r"^\s*error\b|fatal|timestep too small|aborted|no such vector|syntax error|failed",
                         re.I | re.M)
STOP_MET = re.compile(r"condition met: stop", re.I)
STOP_NOTE = re.compile(r"^\s*(tran )?simulation interrupted\s*$", re.I | re.M)
DONE_LINE = "margin_summer_done"


class SummerError(Exception):
    pass


def log_problem(text):
    """What is wrong with a stopped-and-resumed ngspice log, or None: an error line, or an
    interruption other than the search's own stops."""
    problems = [line for line in text.splitlines() if LOG_PROBLEM.search(line)]
    if problems:
        return f"ngspice reported: {problems[0].strip()}"
    if len(STOP_NOTE.findall(text)) != len(STOP_MET.findall(text)) or "interrupted" in STOP_NOTE.sub("", text):
        return "the transient was interrupted other than at the search's stops"
    return None


def cycle(level, sample=False):
    """Control lines for one clock cycle at a CTLE-side level (a nutmeg expression, volts). With
    SAMPLE, the summer's differential output at slicer E's clock crossing goes into `sample`."""
    lines = [f"let level = {level}", "let half_level = level / 2", "alter vdp = $&half_level",
             "alter vdn = $&half_level", "let edge = tnext", f"let tnext = tnext + {PERIOD:.4e}",
             "delete all", "stop when time > $&tnext", "resume",
             "let decision = v(de)[length(v(de)) - 1] - v(deb)[length(v(deb)) - 1]"]
    if sample:
        # a failed meas keeps its old value, so both are cleared first and checked after
        lines += ["let crossing = 0", "let sample = 1",
                  "meas tran crossing when v(ck_i)=$&half_vdd rise=1 td=$&edge",
                  "let summer = v(sum_p) - v(sum_n)",
                  "meas tran sample find summer at=$&crossing",
                  f"""if (crossing le edge) or (crossing ge tnext)
  echo "margin_summer_no_crossing $&edge"
  let failures = failures + 1
end"""]
    return "\n".join(lines) + "\n"


def prime_lines(reference):
    """Cycles below REFERENCE until two in a row decide 0, each pair twice as deep."""
    return f"""let depth = {PRIME_MV * 1e-3:.4e}
let primed = 0
repeat {PRIME_TRIES}
{cycle(f"{reference} - depth") * PRIME_CYCLES}if decision lt 0
  let primed = 1
  break
end
let depth = depth * 2
end
if primed eq 0
  let unprimed = unprimed + 1
end
"""


def code_lines(run, code, vdd, first, direction):
    """Control lines that bisect one code's threshold on decisions, each after its prime."""
    lines = [f"* {run} code {code}"]
    lines += [f"alter vmg{k} = {bit * vdd:.4f}" for k, bit in enumerate(code_bits(code, MAGNITUDE_BITS))]
    if first:
        lines += [cycle("0") * WARMUP_CYCLES,
                  f"let trial = {code * FIRST_GUESS_MV_PER_CODE * 1e-3:.4e}",
                  f"let stride = {FIRST_STRIDE_MV * 1e-3:.4e}"]
    else:
        lines += ["let trial = found + step_guess", f"let stride = {STRIDE_MV * 1e-3:.4e}"]
    lines.append(f"""let low_set = 0
let high_set = 0
let decisions = 0
let closed = 0
while decisions lt {MAX_DECISIONS}
{prime_lines("trial")}{cycle("trial", sample=True)}let decisions = decisions + 1
if decision lt 0
  let low = trial
  let sample_low = sample
  let low_set = 1
else
  let high = trial
  let sample_high = sample
  let high_set = 1
end
if (low_set gt 0) and (high_set gt 0)
  if (high - low) lt {RESOLUTION_MV * 1e-3:.4e}
    let closed = 1
    break
  end
  let trial = (low + high) / 2
else
  if low_set gt 0
    let trial = low + stride
  else
    let trial = high - stride
  end
  let stride = stride * 2
end
end
if closed gt 0
  let threshold_summer = (sample_low + sample_high) / 2
  let threshold_input = (low + high) / 2
  echo "margin_summer_threshold {run} {code} $&threshold_summer $&threshold_input $&decisions"
else
  echo "margin_summer_unresolved {run} {code}"
  let failures = failures + 1
  let threshold_input = trial
end""")
    if first:
        lines.append(f"let step_guess = {direction * FIRST_GUESS_MV_PER_CODE * 1e-3:.4e}")
    else:
        lines.append("let step_guess = threshold_input - found")
    lines.append("let found = threshold_input")
    return "\n".join(lines)


def control(run, codes, vdd):
    """The .control section of one run: every code in order in one transient."""
    cycles = WARMUP_CYCLES + len(codes) * MAX_DECISIONS * (PRIME_CYCLES * PRIME_TRIES + 1)
    stop_time = FIRST_CHANGE + PERIOD * (cycles + 2)
    parts = [".control",
             "save v(de) v(deb) v(sum_p) v(sum_n) v(ck_i)",
             f"stop when time > {FIRST_CHANGE:.4e}",
             f"tran {MAX_STEP_PS}p {stop_time:.4e}",
             f"let tnext = {FIRST_CHANGE:.4e}",
             f"let half_vdd = {vdd / 2:.5f}",
             "let decision = 0", "let sample = 0", "let failures = 0", "let unprimed = 0",
             "let found = 0", "let step_guess = 0"]
    direction = 1 if codes[-1] >= codes[0] else -1
    parts += [code_lines(run, code, vdd, index == 0, direction) for index, code in enumerate(codes)]
    parts += ["echo \"margin_summer_failures $&failures\"", "echo \"margin_summer_unprimed $&unprimed\"",
              f"echo \"{DONE_LINE}\"", "rusage all", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def deck(run, codes, vdd, header, cells):
    """The summer deck with its code sources at the run's first code, and the run's .control."""
    body = DECK.read_text()
    body = body[:body.rindex(".end")]
    for bit, level in enumerate(code_bits(codes[0], MAGNITUDE_BITS)):
        source = f"vmg{bit} mg{bit} 0 0\n"
        if source not in body:
            raise SummerError(f"{DECK.name} no longer has the source vmg{bit} at 0")
        body = body.replace(source, f"vmg{bit} mg{bit} 0 {level * vdd:.4f}\n")
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {cells}\n{rest}" + control(run, codes, vdd)


def parse_log(text, run, codes):
    """Summer-output thresholds in mV by code; any problem line, gap or garble fails."""
    problem = log_problem(text)
    if problem:
        raise SummerError(f"run {run}: {problem}")
    if DONE_LINE not in text:
        raise SummerError(f"run {run} did not reach its end")
    for line in text.splitlines():
        if line.startswith("margin_summer_unresolved"):
            raise SummerError(f"run {run}: no threshold at code {line.split()[-1]}")
        if line.startswith("margin_summer_no_crossing"):
            raise SummerError(f"run {run}: no clock crossing after {line.split()[-1]}")
        if line.startswith("margin_summer_unprimed") and float(line.split()[-1]) != 0:
            raise SummerError(f"run {run}: a prime never decided 0")
        if line.startswith("margin_summer_failures") and float(line.split()[-1]) != 0:
            raise SummerError(f"run {run}: {line.split()[-1]} failures")
    found = {}
    for line in text.splitlines():
        if not line.startswith("margin_summer_threshold"):
            continue
        match = THRESHOLD_LINE.match(line)
        if not match or match.group(1) != run:
            raise SummerError(f"unparsed line: {line}")
        code = int(match.group(2))
        try:
            value, level = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise SummerError(f"unparsed threshold: {line}") from None
        if not (math.isfinite(value) and math.isfinite(level)):
            raise SummerError(f"threshold not finite: {line}")
        if code in found:
            raise SummerError(f"run {run}: code {code} found twice")
        found[code] = 1e3 * value
    missing = [code for code in codes if code not in found]
    extra = sorted(set(found) - set(codes))
    if missing or extra:
        raise SummerError(f"run {run}: no threshold at codes {missing}, unasked codes {extra}")
    return found


def start(run, codes, vdd, header, cells, folder, spiceinit):
    """Start one run's ngspice in its own folder; returns the process and its log path."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "summer.sp").write_text(deck(run, codes, vdd, header, cells))
    log = folder / "summer.log"
    log.unlink(missing_ok=True)
    stream = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", "summer.sp"], cwd=folder, stdout=stream,
                               stderr=subprocess.STDOUT)
    stream.close()
    return process, log


def finish(run, codes, process, log):
    returncode = process.wait()
    if returncode != 0:
        raise SummerError(f"ngspice exited {returncode} in run {run}")
    return parse_log(log.read_text(), run, codes)


def steps(thresholds):
    """(step, lower code) between adjacent codes, in code order."""
    codes = sorted(thresholds)
    return [(thresholds[high] - thresholds[low], low) for low, high in zip(codes, codes[1:]) if high == low + 1]


def figures(runs, mean_step):
    """Largest step and largest departure from MEAN_STEP over every run's adjacent codes, and
    the largest difference between two runs' thresholds at one code, all in mV."""
    found = [(step, code, run) for run, thresholds in runs.items() for step, code in steps(thresholds)]
    if not found:
        raise SummerError("no adjacent codes in the summer runs")
    largest = max(found)
    error = max((abs(step - mean_step), code, run) for step, code, run in found)
    result = {"top_step_max_mv": largest[0], "top_step_max_from_code": largest[1],
              "top_step_error_mv": error[0], "top_step_error_from_code": error[1]}
    for run, thresholds in runs.items():
        own = [abs(step - mean_step) for step, _ in steps(thresholds)]
        if not own:
            raise SummerError(f"run {run} has no adjacent codes")
        result[f"top_{run}_step_error_mv"] = max(own)
    names = sorted(runs)
    spreads = [abs(runs[first][code] - runs[second][code])
               for index, first in enumerate(names) for second in names[index + 1:]
               for code in set(runs[first]) & set(runs[second])]
    if spreads:
        result["top_run_spread_mv"] = max(spreads)
    return result
