"""Slicer E threshold at every margin code, and the range and step figures of margin_dac."""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

from benches.blocks.slicer_threshold import code_bits, write_deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = list(range(-63, 64))
GROUPS = {"positive": list(range(0, 64)), "negative": list(range(-1, -64, -1))}

# clock timing of sa_slicer_threshold.sp: rising source edges at 92.5 ps + k * 160 ps
PERIOD = 160e-12
FIRST_CHANGE = 225e-12
EDGE_DELAY = 35e-12
SPLIT_DELAYS_PS = [60, 55, 50, 45, 40, 35, 30, 25, 20, 15]

NOMINAL_STEP_MV = 2.4
PRIME_MV = 3.0
PRIME_TRIES = 4
PROBE_LOW_MV = 0.3
PROBE_HIGH_MV = 0.1
BRACKET_MV = 0.05
COARSE_MV = 1.0
LINEAR_LIMIT = 0.15
WARMUP_ROUNDS = 8
COARSE_TRIES = 10
BRACKET_STEPS = 24
CYCLES_PER_CODE = 3 * COARSE_TRIES + (PRIME_TRIES + 1) * BRACKET_STEPS

LOG_PROBLEM = re.compile(r"^\s*error\b|fatal|timestep too small|aborted|no such vector|syntax error|failed",
                         re.I | re.M)
STOP_MET = re.compile(r"condition met: stop", re.I)
STOP_NOTE = re.compile(r"^\s*(tran )?simulation interrupted\s*$", re.I | re.M)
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


def probe_pair():
    """Settle well below, then two cycles below the centre; a secant root at the latest delay
    whose split is still small on both."""
    lines = [cycle(f"center - {PRIME_MV * 1e-3:.4e}"), "let settle_decision = decision",
             cycle(f"center - {PROBE_LOW_MV * 1e-3:.4e}")]
    lines += [f"let first{delay} = split{delay}" for delay in SPLIT_DELAYS_PS]
    lines += ["let first_decision = decision", cycle(f"center - {PROBE_HIGH_MV * 1e-3:.4e}"),
              "let linear = 0"]
    spacing = (PROBE_LOW_MV - PROBE_HIGH_MV) * 1e-3
    for delay in SPLIT_DELAYS_PS:
        lines.append(f"""if (linear eq 0) and (abs(first{delay}) lt {LINEAR_LIMIT}) and (abs(split{delay}) lt {LINEAR_LIMIT}) and (split{delay} gt first{delay})
  let root = center - {PROBE_HIGH_MV * 1e-3:.4e} - split{delay} * {spacing:.4e} / (split{delay} - first{delay})
  let linear = {delay}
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


def code_block(code, vdd, first):
    bits = code_bits(code, 6)
    lines = [f"* code {code}"]
    lines += [f"alter vmg{k} = {bit * vdd:.4f}" for k, bit in enumerate(bits)]
    lines.append(f"let coarse = {2 * COARSE_MV * 1e-3:.4e}\nlet coarse_sign = 0")
    if first:
        lines.append(f"let center = {code * NOMINAL_STEP_MV * 1e-3:.4e}")
        lines.append(f"repeat {WARMUP_ROUNDS}\n{probe_pair()}end")
    else:
        lines.append("let center = last + mean_step")

    lines.append(f"""let tries = 0
while tries lt {COARSE_TRIES}
{probe_pair()}if linear gt 0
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
let window = center""")

    # Test either side of the root, widen until bracketed, then halve. Every decision that
    # counts follows a 0 (a prime after each 1), because the latch remembers the last decision.
    width = BRACKET_MV * 1e-3
    lines.append(f"""let found = 0
let steps = 0
let stride = {width:.4e}
while steps lt {BRACKET_STEPS}
if (have_low gt 0) and (have_high gt 0) and ((high - low) lt {1.01 * width:.4e})
  let found = 1
  break
end
if last_decision gt 0
let depth = {PRIME_MV * 1e-3:.4e}
repeat {PRIME_TRIES}
{cycle("window - depth")}if decision lt 0
  break
end
let depth = depth * 2
end
if decision gt 0
  break
end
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
  echo "margin_search {code} $&tries $&steps $&linear $&root"
else
  echo "margin_unresolved {code}"
end""")
    return "\n".join(lines)


def group_control(codes, vdd, stop_time):
    """The .control section that finds every code of one group in a single transient."""
    step_sign = 1 if codes[-1] > codes[0] else -1
    parts = [".control",
             "save v(q) v(qb) v(xdut.outp) v(xdut.outn)",
             f"stop when time > {FIRST_CHANGE:.4e}",
             f"tran 2p {stop_time:.4e}",
             f"let tnext = {FIRST_CHANGE:.4e}",
             f"let mean_step = {step_sign * NOMINAL_STEP_MV * 1e-3:.4e}",
             "let decision = 0"]
    for index, code in enumerate(codes):
        parts.append(code_block(code, vdd, index == 0))
        # guess from the mean of the last four steps, which follows the DAC's bow
        if index == 0:
            parts.append("let first = center")
        elif index < 4:
            parts.append(f"let mean_step = (center - first) / {index}")
        else:
            parts.append("let mean_step = (center - back3) / 4")
        if index >= 2:
            parts.append("let back3 = back2")
        if index >= 1:
            parts.append("let back2 = back1")
        parts.append("let back1 = last" if index else "let back1 = center")
        parts.append("let last = center")
    parts += [f"echo \"{DONE_LINE}\"", "rusage time", ".endc", ".end"]
    return "\n".join(parts) + "\n"


def group_deck(codes, vdd, header, cells):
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
    stop_time = FIRST_CHANGE + PERIOD * (3 * WARMUP_ROUNDS + len(codes) * CYCLES_PER_CODE + 2)
    return (f"{title}\n.include {header}\n.include {cells}\n{rest}"
            + group_control(codes, vdd, stop_time))


def parse_log(text, codes):
    """Thresholds in mV by code from one group's log; any problem line, gap or garble fails."""
    problems = [line for line in text.splitlines() if LOG_PROBLEM.search(line)]
    if problems:
        raise BenchError(f"ngspice reported: {problems[0].strip()}")
    # each stop of the search prints one interruption; any other is a failed run
    if len(STOP_NOTE.findall(text)) != len(STOP_MET.findall(text)) or "interrupted" in STOP_NOTE.sub("", text):
        raise BenchError("the transient was interrupted other than at the search's stops")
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
        if code in found:
            raise BenchError(f"code {code} found twice")
        found[code] = 1e3 * value
    missing = [code for code in codes if code not in found]
    if missing:
        raise BenchError(f"no threshold at codes {missing}")
    extra = sorted(set(found) - set(codes))
    if extra:
        raise BenchError(f"thresholds for codes outside the group: {extra}")
    return found


def figures(thresholds):
    """Range and step figures over codes -63..63 in order, thresholds in mV."""
    missing = [code for code in CODES if code not in thresholds]
    if missing:
        raise BenchError(f"no threshold at codes {missing}")
    steps = [(thresholds[code + 1] - thresholds[code], code) for code in CODES[:-1]]
    mean = (thresholds[63] - thresholds[-63]) / len(steps)
    largest, largest_code = max(steps)
    error, error_code = max((abs(step - mean), code) for step, code in steps)
    return {
        "range_pos_mv": thresholds[63] - thresholds[0],
        "range_neg_mv": thresholds[0] - thresholds[-63],
        "step_max_mv": largest,
        "step_error_mv": error,
        "step_mean_mv": mean,
        "step_min_mv": min(steps)[0],
        "step_max_from_code": largest_code,
        "step_max_to_code": largest_code + 1,
        "step_error_from_code": error_code,
        "step_error_to_code": error_code + 1,
        "threshold_m63_mv": thresholds[-63],
        "threshold_p0_mv": thresholds[0],
        "threshold_p63_mv": thresholds[63],
    }


def corner_inputs(corner, run_dir):
    """Header, cells, vdd, run folder and .spiceinit lines: signoff's, else the project's build."""
    if os.environ.get("SIGNOFF_HEADER"):
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = pathlib.Path(run_dir or os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        spiceinit = f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
    else:
        if not corner:
            raise BenchError("no corner: give --corner outside signoff")
        header = ROOT / "build" / "corners" / f"{corner}.spice"
        if not header.exists():
            raise BenchError(f"no corner header {header} (make corners)")
        match = re.search(r"^\.param vdd=([0-9.]+)", header.read_text(), re.M)
        if not match:
            raise BenchError(f"{header} sets no vdd")
        vdd = float(match.group(1))
        folder = pathlib.Path(run_dir or ROOT / "build" / "runs" / f"margin_dac-{corner}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        leaves = sorted((ROOT / "build" / "xschem").glob("*.spice"))
        if not leaves:
            raise BenchError("no leaf netlists in build/xschem (make netlists)")
        cells = folder / "cells.spice"
        cells.write_text("\n".join(leaf.read_text() for leaf in leaves) + "\n")
        spiceinit = (ROOT / "build" / "spiceinit").read_text()
    for path in (header, cells):
        if not path.exists():
            raise BenchError(f"missing input {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, cells, vdd, folder, spiceinit


def run_groups(header, cells, vdd, folder, spiceinit):
    """Both groups side by side, one ngspice each; thresholds in mV and the CPU seconds."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    running = {}
    for name, codes in GROUPS.items():
        work = folder / name
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text(spiceinit)
        (work / "margin.sp").write_text(group_deck(codes, vdd, header, cells))
        log = work / "margin.log"
        log.unlink(missing_ok=True)
        with open(log, "w") as stream:
            running[name] = subprocess.Popen(["ngspice", "-b", "margin.sp"], cwd=work,
                                             stdout=stream, stderr=subprocess.STDOUT)
    thresholds, failures = {}, []
    for name, process in running.items():
        if process.wait() != 0:
            failures.append(f"{name}: ngspice exited {process.returncode}")
            continue
        try:
            thresholds.update(parse_log((folder / name / "margin.log").read_text(), GROUPS[name]))
        except BenchError as error:
            failures.append(f"{name}: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    if failures:
        raise BenchError("; ".join(failures))
    return thresholds, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner header build/corners/NAME.spice (outside signoff)")
    parser.add_argument("--run-dir", help="run folder (default $SIGNOFF_DIR or build/runs/margin_dac-CORNER)")
    args = parser.parse_args(argv)
    try:
        header, cells, vdd, folder, spiceinit = corner_inputs(args.corner, args.run_dir)
        thresholds, cpu = run_groups(header, cells, vdd, folder, spiceinit)
        results = figures(thresholds)
    except BenchError as error:
        print(f"margin_dac: {error}", file=sys.stderr)
        return 1

    (folder / "thresholds.txt").write_text(
        "".join(f"threshold_{label(code)}_mv = {thresholds[code]:.4f}\n" for code in CODES))
    for name, value in results.items():
        print(f"{name} = {value}" if name.endswith("_code") else f"{name} = {value:.3f}")
    print(f"codes_measured = {len(thresholds)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
