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
FLOORPLAN_SLACK = "2_corner_slack.rpt"
CORNERS = ("slow", "fast")
CLOCK = "word_clk"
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


# floorplan check
def floorplan_setup(text):
    """{corner: worst setup ns} from 2_corner_slack.rpt, written after the floorplan's own repair."""
    slack = parse_corner_slack(text)
    return {corner: slack[corner]["setup"] for corner in CORNERS}


def collect_floorplan(work):
    """(figures, notes) of a flow that must stop after the floorplan, or None when setup passes there."""
    setup = floorplan_setup(read(work / "reports" / STAGE / FLOORPLAN_SLACK))
    if min(setup.values()) >= 0:
        return None
    figures = {f"setup_slack_{corner}_ns": setup[corner] for corner in CORNERS}
    notes = ["the flow stopped after the floorplan, whose setup slack is taken with ideal clocks and no wires; "
             "placement, routing and the final timing were not run"]
    return figures, notes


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


# clock period
def parse_period(text, scale):
    """Period of word_clk in ns from an SDC written by the flow.

    write_sdc leaves out set_units, so the times are in the timer's unit (scale to ns)
    unless the file sets its own.
    """
    text = text.replace("\\\n", " ")
    units = set()
    for found in re.finditer(r"^\s*set_units\b(.*)$", text, re.MULTILINE):
        time = re.search(r"-time\s+(\S+)", found.group(1))
        if time:
            units.add(time.group(1))
    if len(units) > 1:
        raise FlowError(f"final SDC: more than one time unit ({', '.join(sorted(units))})")
    if units:
        scale = unit_to_ns(units.pop())

    periods = {}
    for found in re.finditer(r"^\s*create_clock\b(.*)$", text, re.MULTILINE):
        arguments = found.group(1)
        name = re.search(r"-name\s+\{?([^\s}]+)", arguments)
        period = re.search(r"-period\s+(\S+)", arguments)
        if not (name and period):
            raise FlowError(f"final SDC: create_clock without -name or -period: '{found.group(0).strip()}'")
        if name.group(1) in periods:
            raise FlowError(f"final SDC: clock {name.group(1)} is created twice")
        periods[name.group(1)] = number(period.group(1), f"period of {name.group(1)}") * scale
    if CLOCK not in periods:
        raise FlowError(f"final SDC: no create_clock for {CLOCK}")
    if periods[CLOCK] <= 0:
        raise FlowError(f"final SDC: period of {CLOCK} is {periods[CLOCK]} ns")
    return periods[CLOCK]


# Liberty of each corner
def parse_liberty(text):
    """{corner: [Liberty file names]} from the read_liberty commands a stage log echoes."""
    libraries = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "read_liberty":
            continue
        if len(words) != 4 or words[1] != "-corner":
            raise FlowError(f"stage log: read_liberty without a corner and one file: '{line.strip()}'")
        libraries.setdefault(words[2], []).append(pathlib.PurePath(words[3]).name)
    for corner in CORNERS:
        if not libraries.get(corner):
            raise FlowError(f"stage log: no Liberty read for corner {corner}")
    shared = set(libraries[CORNERS[0]]).intersection(*(libraries[corner] for corner in CORNERS[1:]))
    if shared:
        raise FlowError(f"stage log: corners {' and '.join(CORNERS)} read the same Liberty ({', '.join(sorted(shared))})")
    return libraries


# design rules
RULE_LINES = {
    "max_slew_violations": "max slew violation count",
    "max_capacitance_violations": "max cap violation count",
    "max_fanout_violations": "max fanout violation count",
}


def count(text, what):
    value = number(text, what)
    if value != int(value) or value < 0:
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(value)


def parse_design_rules(text):
    """Slew, capacitance and fanout violation counts from the final report (6_finish.rpt)."""
    figures = {}
    for name, label in RULE_LINES.items():
        lines = re.findall(rf"^{label}\b(.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"final report: {len(lines)} lines '{label}', expected one")
        figures[name] = count(lines[0].strip(), label)
    return figures


def parse_fanout_limit(text):
    """Tightest max fanout the timer checked, from the final report; None where nothing sets one."""
    found = re.search(r"^\S+ max_fanout_check_limit\n-+\n(\S+)$", text, re.MULTILINE)
    if not found:
        raise FlowError("final report: no max_fanout_check_limit section")
    limit = number(found.group(1), "max fanout limit")
    return None if limit >= 1e29 else limit


# antennas
def parse_antennas(text):
    """(nets, pins) with antenna violations at the last check of the detailed route log."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", text, re.MULTILINE)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.$", text, re.MULTILINE)
    if not nets or not pins:
        raise FlowError("route log: no antenna check after detailed routing")
    if "Complete detail routing" not in text.split("net violations")[0]:
        raise FlowError("route log: the antenna check came before detailed routing completed")
    return count(nets[-1], "antenna net violations"), count(pins[-1], "antenna pin violations")


def antenna_rules(synth_log):
    """Whether the technology LEF that the flow read (named in 1_synth.log) holds antenna rules."""
    found = re.findall(r"^\[INFO ODB-0227\] LEF file: (\S+), created \d+ layers", synth_log, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("synthesis log: no single technology LEF")
    return re.search(r"^\s*ANTENNA\w*\s", read(found[0]), re.MULTILINE) is not None


# routing
def parse_drc_report(text):
    """Markers in the detailed router's final DRC report; an empty report holds none."""
    markers = 0
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    position = 0
    while position < len(lines):
        if not re.fullmatch(r"violation type: \S.*", lines[position]):
            raise FlowError(f"DRC report: unparsed line '{lines[position]}'")
        body = lines[position + 1:position + 4]
        sources = body[:1] and body[0].startswith("srcs:")
        if body[1:2] and body[1].startswith("comment:"):
            box = body[2:3]
            step = 4
        else:
            box = body[1:2]
            step = 3
        if not (sources and box and re.fullmatch(rf"bbox = \( ?{NUMBER}, ?{NUMBER} ?\) - \( ?{NUMBER}, ?{NUMBER} ?\) on Layer \S+", box[0])):
            raise FlowError(f"DRC report: marker '{lines[position]}' without sources and a box")
        markers += 1
        position += step
    return markers


def parse_route_violations(text):
    """Violations the detailed router left at its last iteration."""
    counts = re.findall(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    if not counts:
        raise FlowError("route log: no 'Number of violations' line")
    if "Complete detail routing" not in text.split("Number of violations")[-1]:
        raise FlowError("route log: detailed routing did not complete after its last count")
    return count(counts[-1], "route violations")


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
    """(figures, notes) from the reports and logs of a finished run in work."""
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    results = work / "results" / STAGE
    notes = []

    # slack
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

    # period, as written and as timed
    applied_text = read(reports / "6_applied.sdc")
    period = parse_period(read(results / "6_final.sdc"), scale)
    timed = parse_period(applied_text, scale)
    if abs(period - timed) > 1e-6:
        raise FlowError(f"period of {CLOCK}: 6_final.sdc gives {period:.4f} ns, the final timing {timed:.4f} ns")
    figures["period_ns"] = period

    # Liberty of each corner
    libraries = parse_liberty(read(logs / "6_report.log"))
    for corner in CORNERS:
        figures[f"liberty_{corner}"] = libraries[corner]
        figures[f"liberty_{corner}_count"] = len(libraries[corner])

    # design rules
    finish = read(reports / "6_finish.rpt")
    figures.update(parse_design_rules(finish))
    if parse_fanout_limit(finish) is None:
        notes.append("neither the Liberty nor the SDC sets a max fanout, so max_fanout_violations counts against none")

    # routing and antennas
    route_log = read(logs / "5_2_route.log")
    markers = parse_drc_report(read(reports / "5_route_drc.rpt"))
    last_count = parse_route_violations(route_log)
    if markers != last_count:
        raise FlowError(f"route violations: the DRC report holds {markers}, the router's last count is {last_count}")
    figures["route_violations"] = markers
    nets, pins = parse_antennas(route_log)
    antenna_report = read(reports / "drt_antennas.log")
    if bool(antenna_report.strip()) != bool(nets + pins):
        raise FlowError(f"antennas: the route log counts {nets} nets and {pins} pins, "
                        f"the antenna report is {'not ' * bool(antenna_report.strip())}empty")
    if not antenna_rules(read(logs / "1_synth.log")):
        notes.append("the technology LEF holds no antenna rules, so antenna_violations counts against none")
    figures["antenna_violations"] = nets
    figures["antenna_pin_violations"] = pins

    figures["derate_percent"] = parse_derate(applied_text)
    figures.update(parse_metrics(read(logs / "6_report.json")))
    return figures, notes


def show(name, value):
    if isinstance(value, list):
        return f"{name} = {' '.join(value)}"
    return f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"


def run_flow(work, target, resume=False):
    log = work.parent / f"{work.name}.run.log"
    work.parent.mkdir(parents=True, exist_ok=True)
    command = ["bash", str(SCRIPT)] + ["--continue"] * resume + [str(work), target]
    with open(log, "a" if resume else "w") as output:
        done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh {target} failed (exit {done.returncode}):\n{log.read_text()[-3000:]}")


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

    # We don't place and route a netlist that fails setup before it has any wire or
    # clock tree. The flow stops after the floorplan and the rows see that slack.
    try:
        if not args.reuse:
            run_flow(work, "floorplan")
        stopped = collect_floorplan(work)
        if stopped:
            figures, notes = stopped
        else:
            if not args.reuse:
                run_flow(work, "finish", resume=True)
            figures, notes = collect(work)
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(show(name, value))
    for note in notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
