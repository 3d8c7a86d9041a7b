"""The controller rx_ctrl through the stock OpenROAD flow on asap7, figures read from the flow's own reports."""
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = pathlib.Path("asap7") / "rx_ctrl" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECONDS_PER_UNIT = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "s": 1.0}


class FlowError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    return float(text)


def unit_to_ns(text):
    """Factor from the report's time unit ('1ps', 'ns') to nanoseconds."""
    found = re.fullmatch(rf"({NUMBER})?\s*(fs|ps|ns|us|s)", text.strip())
    if not found:
        raise FlowError(f"unknown time unit '{text.strip()}'")
    scale = float(found.group(1)) if found.group(1) else 1.0
    return scale * SECONDS_PER_UNIT[found.group(2)] / 1e-9


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# corner slack
def parse_corner_slack(text):
    """{corner: {"setup": ns, "hold": ns}} from the final stage's 6_corner_slack.rpt."""
    units = re.findall(r"^time unit (.+)$", text, re.MULTILINE)
    if len(units) != 1:
        raise FlowError("corner slack report: no single 'time unit' line")
    scale = unit_to_ns(units[0])

    slack = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("time unit"):
            continue
        if line.startswith("corner "):
            corner = line.split(maxsplit=1)[1]
            slack.setdefault(corner, {})
            continue
        found = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if not found or corner is None:
            raise FlowError(f"corner slack report: unparsed line '{line}'")
        side = "setup" if found.group(1) == "max" else "hold"
        value = number(found.group(2), f"{side} slack at {corner}") * scale
        slack[corner][side] = min(value, slack[corner].get(side, value))

    for corner in CORNERS:
        for side in ("setup", "hold"):
            if side not in slack.get(corner, {}):
                raise FlowError(f"corner slack report: no {side} slack for corner {corner}")
    return slack


def parse_path_slack(text, scale):
    """{(corner, "setup" or "hold"): worst ns} over every path in 6_corner_paths.rpt."""
    worst = {}
    for block in re.split(r"\n(?=Startpoint: )", text):
        if not block.startswith("Startpoint: "):
            continue
        corner = re.search(r"^(?:Corner|Scene): (\S+)$", block, re.MULTILINE)
        kind = re.search(r"^Path Type: (max|min)$", block, re.MULTILINE)
        value = re.search(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", block, re.MULTILINE)
        if not (corner and kind and value):
            raise FlowError("corner path report: a path without corner, type or slack")
        key = (corner.group(1), "setup" if kind.group(1) == "max" else "hold")
        slack = number(value.group(1), f"path slack at {key[0]}") * scale
        worst[key] = min(slack, worst.get(key, slack))
    for corner in CORNERS:
        for side in ("setup", "hold"):
            if (corner, side) not in worst:
                raise FlowError(f"corner path report: no {side} path at corner {corner}")
    return worst


# derate
def parse_derate(text):
    """Smallest derate in percent, early or late, from set_timing_derate lines as written by the flow."""
    early, late = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        values = [word for word in words[1:] if not word.startswith("-") and not word.startswith("[")]
        if not values:
            raise FlowError(f"derate: no factor in '{line.strip()}'")
        factor = number(values[0], "derate factor")
        if "-early" in words:
            early.append((1.0 - factor) * 100)
        elif "-late" in words:
            late.append((factor - 1.0) * 100)
        else:
            raise FlowError(f"derate: neither early nor late in '{line.strip()}'")
    if not early or not late:
        raise FlowError("derate: the flow applied no early and late set_timing_derate")
    return round(min(early + late), 6)


# routing
def parse_route_violations(text):
    """Violations the detailed router left at its last iteration."""
    counts = re.findall(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    if not counts:
        raise FlowError("route log: no 'Number of violations' line")
    if "Complete detail routing" not in text.split("Number of violations")[-1]:
        raise FlowError("route log: detailed routing did not complete after its last count")
    value = number(counts[-1], "route violations")
    if value != int(value) or value < 0:
        raise FlowError(f"route log: violation count '{counts[-1]}' is not a count")
    return int(value)


# area and cells
def parse_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics: not JSON ({error})") from None
    keys = {
        "core_area_um2": "finish__design__core__area",
        "design_area_um2": "finish__design__instance__area__stdcell",
        "std_cells": "finish__design__instance__count__stdcell",
        "flops": "finish__design__instance__count__class:sequential_cell",
    }
    figures = {}
    for name, key in keys.items():
        if key not in metrics:
            raise FlowError(f"final metrics: no {key}")
        value = number(str(metrics[key]), key)
        figures[name] = int(value) if name in ("std_cells", "flops") else value
    return figures


def collect(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    corner_text = read(reports / "6_corner_slack.rpt")
    slack = parse_corner_slack(corner_text)
    scale = unit_to_ns(re.search(r"^time unit (.+)$", corner_text, re.MULTILINE).group(1))
    paths = parse_path_slack(read(reports / "6_corner_paths.rpt"), scale)
    for corner in CORNERS:
        for side in ("setup", "hold"):
            if abs(paths[(corner, side)] - slack[corner][side]) > 0.002:
                raise FlowError(f"{side} slack at {corner}: paths give {paths[(corner, side)]:.3f} ns, "
                                f"the summary {slack[corner][side]:.3f} ns")

    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack[corner]["hold"]
    figures["route_violations"] = parse_route_violations(read(logs / "5_2_route.log"))
    figures["derate_percent"] = parse_derate(read(reports / "6_applied.sdc"))
    figures.update(parse_metrics(read(logs / "6_report.json")))
    return figures


def run_flow(work):
    log = work.parent / f"{work.name}.run.log"
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=output,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh failed (exit {done.returncode}):\n{log.read_text()[-3000:]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow folder (default $SIGNOFF_DIR/flow or build/flow)")
    parser.add_argument("--reuse", action="store_true", help="read the reports of a finished run")
    args = parser.parse_args(argv)

    # no transistor corner bears on the flow, so only SIGNOFF_DIR is read
    if args.work:
        work = pathlib.Path(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    work = work if work.is_absolute() else ROOT / work

    try:
        if not args.reuse:
            run_flow(work)
        figures = collect(work)
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
