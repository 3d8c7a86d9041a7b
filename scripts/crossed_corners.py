#!/usr/bin/env python3
"""Each block's shortest bench at the crossed corners, judged against the locked limits."""
from __future__ import annotations

import argparse
import dataclasses
import datetime
import importlib.util
import json
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "benches" / "crossed_corners.toml"
LIMITS = ROOT / "signoff" / "rx_lane.limits.toml"
DOC = ROOT / "doc" / "crossed_corners.md"
RUNS = ROOT / "build" / "runs"
HEADERS = ROOT / "build" / "corners"
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
BENCH_KEYS = {"name", "title", "blocks", "needs", "command", "done", "minutes", "slots", "rows"}
ROW_KEYS = {"figure", "spec", "bound"}

_spec = importlib.util.spec_from_file_location("corner_header", ROOT / "scripts" / "corner_header.py")
corner_header = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(corner_header)


class ConfigError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    bench: str
    figure: str
    spec: str | None = None
    bound: str | None = None
    limit: float | None = None
    unit: str = ""
    stretch: bool = False


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    title: str
    blocks: str
    needs: tuple
    command: tuple
    done: str | None
    minutes: float
    slots: int
    rows: tuple


@dataclasses.dataclass
class Outcome:
    crossing: str
    bench: str
    status: str
    detail: str = ""
    figures: dict = dataclasses.field(default_factory=dict)
    command: str = ""
    finished: str = ""


@dataclasses.dataclass(frozen=True)
class Verdict:
    value: float | None
    text: str
    met: bool | None


# configuration

def spec_row(bench, entry, specs):
    unknown = set(entry) - ROW_KEYS
    if unknown:
        raise ConfigError(f"{bench}: row keys {', '.join(sorted(unknown))} are not allowed; limits come from the spec")
    figure = entry.get("figure")
    if not isinstance(figure, str) or not figure:
        raise ConfigError(f"{bench}: a row without a figure")
    if "spec" not in entry:
        if "bound" in entry:
            raise ConfigError(f"{bench}.{figure}: a bound needs a spec row to take the limit from")
        return Row(bench, figure)
    name = entry["spec"]
    if name not in specs:
        raise ConfigError(f"{bench}.{figure}: no spec row {name} in the limits file")
    spec = specs[name]
    if spec.get("figure") != f"{bench}.{figure}":
        raise ConfigError(f"spec {name} judges {spec.get('figure')}, not {bench}.{figure}")
    bounds = [key for key in ("min", "max") if key in spec]
    if len(bounds) != 1:
        raise ConfigError(f"spec {name} has {len(bounds)} bounds, not one")
    if entry.get("bound") != bounds[0]:
        raise ConfigError(f"{bench}.{figure}: bound {entry.get('bound')!r} but spec {name} is a {bounds[0]}")
    return Row(bench, figure, name, bounds[0], float(spec[bounds[0]]), spec.get("unit", ""),
               bool(spec.get("stretch", False)))


def load_config(config=CONFIG, limits=LIMITS):
    """Crossings as corners, and benches whose rows carry the locked limits."""
    try:
        with open(limits, "rb") as handle:
            locked = tomllib.load(handle)
        with open(config, "rb") as handle:
            setup = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(str(error)) from error
    corners = {entry["name"]: entry for entry in locked.get("corner", [])}
    specs = {entry["name"]: entry for entry in locked.get("spec", [])}

    crossings = []
    for entry in setup.get("crossing", []):
        try:
            corner = corner_header.load_crossing(config, entry.get("name"), corners)
        except corner_header.CornerError as error:
            raise ConfigError(str(error)) from error
        crossings.append({**corner, "from": entry["from"]})
    if not crossings:
        raise ConfigError(f"{config} lists no crossing")

    benches = []
    for entry in setup.get("bench", []):
        name = entry.get("name")
        unknown = set(entry) - BENCH_KEYS
        if unknown:
            raise ConfigError(f"bench {name}: unknown keys {', '.join(sorted(unknown))}")
        if not entry.get("command") or not entry.get("rows"):
            raise ConfigError(f"bench {name}: no command or no rows")
        benches.append(Bench(
            name=name, title=entry.get("title", name), blocks=entry.get("blocks", ""),
            needs=tuple(entry.get("needs", [])), command=tuple(entry["command"]), done=entry.get("done"),
            minutes=float(entry.get("minutes", 30)), slots=int(entry.get("slots", 1)),
            rows=tuple(spec_row(name, row, specs) for row in entry["rows"]),
        ))
    if not benches:
        raise ConfigError(f"{config} lists no bench")
    return crossings, benches


# judging

def parse_figures(text):
    """Every `name = value` line, values kept as printed; a name printed twice keeps both."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def judge(row, outcome):
    printed = outcome.figures.get(row.figure, []) if outcome else []
    values = []
    for text in printed:
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        values.append(value)

    value = None
    problem = None
    if not values:
        problem = "figure missing"
    elif any(not math.isfinite(item) for item in values):
        problem = f"figure garbled ({', '.join(printed)})"
    elif row.bound == "min":
        value = min(values)
    elif row.bound == "max":
        value = max(values)
    elif len(set(values)) > 1:
        problem = f"printed {len(values)} times with different values"
    else:
        value = values[0]

    if outcome is None or outcome.status != "ok":
        status = outcome.status if outcome else "not run"
        return Verdict(value, status if value is None else f"{value:.4g} ({status})", False)
    if problem:
        return Verdict(None, problem, False)
    if row.bound is None:
        return Verdict(value, f"{value:.4g}", None)
    met = value >= row.limit if row.bound == "min" else value <= row.limit
    return Verdict(value, f"{value:.4g}, {'met' if met else 'missed'}", met)


def limit_text(row):
    if row.bound is None:
        return "no locked row"
    sign = "≥" if row.bound == "min" else "≤"
    unit = f" {row.unit}" if row.unit else ""
    stretch = " (stretch)" if row.stretch else ""
    return f"{sign} {row.limit:g}{unit}{stretch}"


# runs

def run_folder(crossing, bench, runs=RUNS):
    return runs / f"crossed-{crossing}-{bench}"


def command_for(bench, corner, folder):
    return [part.replace("{corner}", corner).replace("{run_dir}", str(folder)) for part in bench.command]


def stamp():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run_command(outcome, bench, command, folder):
    try:
        # own session, so a time-out also ends the ngspice that a wrapper started
        process = subprocess.Popen(command, cwd=ROOT, env={**os.environ, "RUN_DIR": str(folder)},
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   start_new_session=True)
    except OSError as error:
        outcome.status, outcome.detail = "run failed", str(error)
        return
    try:
        stdout, stderr = process.communicate(timeout=bench.minutes * 60)
        timed_out = False
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        stdout, stderr = process.communicate()
        timed_out = True
    (folder / "stdout.txt").write_text(stdout)
    (folder / "stderr.txt").write_text(stderr)
    outcome.figures = parse_figures(stdout)
    logs = stdout + "".join(path.read_text(errors="replace") for path in folder.glob("*.log"))
    last = [line.strip() for line in stderr.splitlines() if line.strip()][-3:]
    if timed_out:
        outcome.status, outcome.detail = "timed out", f"after {bench.minutes:g} minutes"
    elif process.returncode != 0:
        outcome.status = "run failed"
        outcome.detail = f"exit {process.returncode}" + (f": {' / '.join(last)}" if last else "")
    elif bench.done and bench.done not in logs:
        outcome.status, outcome.detail = "run failed", f"no {bench.done} in the output or log"


def run_one(crossing, bench, runs=RUNS, headers=HEADERS):
    folder = run_folder(crossing, bench.name, runs)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = command_for(bench, crossing, folder)
    outcome = Outcome(crossing, bench.name, "ok", command=" ".join(command))

    missing = [need for need in bench.needs if not (ROOT / need).exists()]
    header = headers / f"{crossing}.spice"
    if missing:
        outcome.status, outcome.detail = "not run: bench missing", ", ".join(missing)
    elif not header.exists():
        outcome.status, outcome.detail = "not run: header missing", str(header)
    else:
        run_command(outcome, bench, command, folder)
    outcome.finished = stamp()
    (folder / "outcome.json").write_text(json.dumps(dataclasses.asdict(outcome), indent=1))
    return outcome


def read_outcome(crossing, bench, runs=RUNS):
    path = run_folder(crossing, bench, runs) / "outcome.json"
    if not path.exists():
        return None
    try:
        return Outcome(**json.loads(path.read_text()))
    except (ValueError, TypeError):
        return Outcome(crossing, bench, "run failed", detail=f"{path} is garbled")


class Slots:
    """At most `count` ngspice runs at once; a bench that runs several takes as many slots."""

    def __init__(self, count):
        self.free = count
        self.queue = []
        self.condition = threading.Condition()

    def run(self, need, work):
        # first come, first served, so a bench that needs both slots is not passed over for ever
        ticket = object()
        with self.condition:
            self.queue.append(ticket)
            self.condition.wait_for(lambda: self.queue[0] is ticket and self.free >= need)
            self.queue.pop(0)
            self.free -= need
            self.condition.notify_all()
        try:
            return work()
        finally:
            with self.condition:
                self.free += need
                self.condition.notify_all()


# document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def document(crossings, benches, outcomes, command):
    names = [crossing["name"] for crossing in crossings]
    lines = [
        "# Crossed corners",
        "",
        "<!-- generated by scripts/crossed_corners.py from benches/crossed_corners.toml; edits are overwritten -->",
        "",
        "The locked corners pair the slow process with high passives and the fast process with low passives "
        "and a high supply. The crossings below break those pairings. Each is a locked corner with some "
        "settings changed, and each block's shortest bench is run once at every crossing, outside CI. "
        "The figures are from the schematic leaves with their estimated wire loads. Limits are the spec rows "
        "of signoff/rx_lane.limits.toml. A figure without a locked row is recorded only, but its bench must "
        "still finish and print it.",
        "",
        f"This file was written by `{command}` on {stamp()}. A bench can be rerun alone, so each run's own "
        "finishing time is given under Runs.",
        "",
        "## Crossings",
        "",
    ]
    lines += table(
        ["Crossing", "From", "Process", "Temperature (°C)", "VDD (V)", "res_scale", "cap_scale", "wire_scale"],
        [[c["name"], c["from"], c["process"], c["temp"], c["vdd"], c["params"]["res_scale"],
          c["params"]["cap_scale"], c["params"]["wire_scale"]] for c in crossings],
    )

    lines += ["", "## Results", ""]
    body = []
    failures = []
    stretches = []
    for bench in benches:
        for row in bench.rows:
            cells = [bench.title, row.figure, limit_text(row)]
            for name in names:
                outcome = outcomes.get((name, bench.name))
                verdict = judge(row, outcome)
                cells.append(verdict.text)
                if verdict.met is False and outcome is not None and outcome.status == "ok":
                    entry = f"{name}, {bench.title}: {row.figure} {verdict.text} against {limit_text(row)}"
                    (stretches if row.stretch else failures).append(entry)
            body.append(cells)
    lines += table(["Bench", "Figure", "Limit", *names], body)

    lines += ["", "## Runs", ""]
    runs = []
    for bench in benches:
        for name in names:
            outcome = outcomes.get((name, bench.name))
            if outcome is None:
                runs.append([name, bench.title, "not run", "", ""])
                failures.append(f"{name}, {bench.title}: not run")
                continue
            text = outcome.status + (f" ({outcome.detail})" if outcome.detail else "")
            runs.append([name, bench.title, text, outcome.finished,
                         f"build/runs/crossed-{name}-{bench.name}"])
            if outcome.status != "ok":
                failures.append(f"{name}, {bench.title}: {text}")
    lines += table(["Crossing", "Bench", "Outcome", "Finished", "Run folder"], runs)

    lines += ["", "## Benches", ""]
    lines += table(["Bench", "Blocks", "Command"],
                   [[bench.title, bench.blocks, "`" + " ".join(command_for(bench, "CROSSING", "RUN_DIR")) + "`"]
                    for bench in benches])

    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    if stretches:
        lines += ["", "Stretch rows missed:", ""]
        lines += [f"- {entry}" for entry in stretches]
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", type=pathlib.Path, default=CONFIG)
    parser.add_argument("--limits", type=pathlib.Path, default=LIMITS)
    parser.add_argument("--doc", type=pathlib.Path, default=DOC)
    parser.add_argument("--bench", action="append", help="run only these benches; the others keep their last runs")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        crossings, benches = load_config(args.config, args.limits)
    except ConfigError as error:
        print(f"crossed_corners: {error}", file=sys.stderr)
        return 1
    known = {bench.name for bench in benches}
    chosen = set(args.bench or known)
    if chosen - known:
        print(f"crossed_corners: no bench {', '.join(sorted(chosen - known))}", file=sys.stderr)
        return 1

    slots = Slots(args.jobs)
    # longest benches first, to keep both slots busy to the end
    order = sorted((bench for bench in benches if bench.name in chosen), key=lambda bench: -bench.minutes)
    work = [(crossing["name"], bench) for bench in order for crossing in crossings]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(slots.run, min(bench.slots, args.jobs), lambda c=name, b=bench: run_one(c, b))
                   for name, bench in work]
        for future in futures:
            outcome = future.result()
            print(f"{outcome.crossing} {outcome.bench}: {outcome.status} {outcome.detail}".rstrip(), flush=True)

    outcomes = {}
    for crossing in crossings:
        for bench in benches:
            outcome = read_outcome(crossing["name"], bench.name)
            if outcome is not None:
                outcomes[(crossing["name"], bench.name)] = outcome
    command = "make crossed-corners" + (f" CROSSED_BENCHES=\"{' '.join(args.bench)}\"" if args.bench else "")
    text, failures = document(crossings, benches, outcomes, command)
    args.doc.write_text(text)
    for failure in failures:
        print(f"crossed_corners: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
