"""Transistor lane bench: PRBS7 through the channel and the whole lane in ngspice."""
import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib
import resource

from benches import corner_inputs as corner_source
from model.prbs import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 80e-12
RUN_UI = 208
IDLE_UI = 8
MARGIN_END_CODE = 127
LEVELS_ABOVE = ["ctle.sp", "dfe.sp", "deser.sp", "rx_lane.sp"]

# transmitter: 800 mVppd into 100 ohm, so 1.6 V open circuit
TX_SWING = 0.4
TX_CM = 0.35
TX_EDGE_2080 = 20e-12
CLOCK_EDGE_2080 = 15e-12
DATA_LOAD = 1e-15
# The lane never solves its operating point at the corner: at ss and 25 C or colder Newton
# runs off through nodes that only leakage defines, and whether it converges differs from
# machine to machine (doc/failures/lane-ss-cold-operating-point.md). The transient starts
# from the same deck solved at this temperature instead, every node held at that value while
# ngspice solves the devices' internal nodes. With uic those internal nodes started at 0 V and
# charged from the coupled CTLE input, which keeps the charge for 184 ns
# (doc/failures/ctle_input-cm-error-junctions.md).
SEED_TEMPERATURE_C = 35.0
# Bias nodes that settle over tens of ns (vbn 20 ns, vcm_in 28 ns, the coupled CTLE input
# 41 ns) start from a bias_gen operating point at the corner itself.
SLOW_NODES = {
    "xlane.vbn": "vbn",
    "xlane.vcm_in": "vcm_in",
    "xlane.vcm_sum": "vcm_sum",
    "xlane.xctle.xinput.coupledp": "vcm_in",
    "xlane.xctle.xinput.coupledn": "vcm_in",
    "xlane.xctle.cinp": "vcm_in",
    "xlane.xctle.cinn": "vcm_in",
}


def signed_to_sign_magnitude(value, bits):
    magnitude = abs(int(value))
    if magnitude >= 1 << (bits - 1):
        raise ValueError(f"code {value} does not fit {bits} bits of sign and magnitude")
    return magnitude | ((1 << (bits - 1)) if value < 0 else 0)


def code_bits(settings):
    """Lane code pins and their logic levels, from the signed settings."""
    fields = {
        "pole": (settings["pole"], 2, False),
        "mix": (settings["mix"], 3, False),
        "tap": (settings["tap"], 6, True),
        "trim_i": (settings["trim_i"], 6, True),
        "trim_q": (settings["trim_q"], 6, True),
        "trim_e": (settings["trim_e"], 6, True),
        "m": (settings["margin"], 8, True),
    }
    pins = {}
    for name, (value, bits, signed) in fields.items():
        code = signed_to_sign_magnitude(value, bits) if signed else int(value)
        if not 0 <= code < (1 << bits):
            raise ValueError(f"{name} code {value} out of range")
        for bit in range(bits):
            pins[f"{name}{bit}"] = (code >> bit) & 1
    pins["cal_en"] = int(settings.get("cal_en", 0))
    return pins


def margin_headroom_pct(code):
    """Share of the margin DAC's range left above the adapted data level, in %."""
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > MARGIN_END_CODE:
        raise ValueError(f"margin code {code!r} is not an integer within +/-{MARGIN_END_CODE}")
    return 100.0 * (1.0 - abs(code) / MARGIN_END_CODE)


def nrz_pwl(bits, start, level_high, level_low, rest, edge_2080, run_ui=RUN_UI):
    """Points of a linear-edged NRZ leg that rests at `rest` until `start`."""
    ramp = edge_2080 / 0.6
    points = [(0.0, rest)]
    previous = rest
    for index, bit in enumerate(bits):
        level = level_high if bit else level_low
        edge = start + index * UI
        if level != previous:
            points.append((edge - ramp / 2, previous))
            points.append((edge + ramp / 2, level))
            previous = level
    points.append((start + len(bits) * UI + run_ui * UI, previous))
    return points


def clock_pwl(phase, stop, high, low, invert):
    ramp = CLOCK_EDGE_2080 / 0.6
    period = 2 * UI
    first, second = (low, high) if not invert else (high, low)
    points = [(0.0, first)]
    edge = phase
    level = first
    while edge < stop:
        target = second if level == first else first
        points.append((edge - ramp / 2, level))
        points.append((edge + ramp / 2, target))
        level = target
        edge += period / 2
    points.append((stop + period, level))
    return points


def pwl_line(name, plus, minus, points):
    body = " ".join(f"{t:.6e} {v:.5f}" for t, v in points)
    return f"{name} {plus} {minus} pwl({body})"


def behavioural_pwl_line(name, plus, minus, points, quantity="v"):
    """The same waveform as pwl_line from a B source, which sets no breakpoint at its corners.

    Past its last point the B source carries on along the last segment, so the points must
    reach past the end of the run.
    """
    body = ", ".join(f"{t:.6e}, {v:.6g}" for t, v in points)
    return f"{name} {plus} {minus} {quantity} = pwl(time, {body})"


def wrap(line, width=100):
    words = line.split(" ")
    lines, current = [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


# A PWL V source sets a breakpoint at each of its corners, and ngspice restarts after every one
# at a tenth of the step with backward Euler. The transmitters and clocks have about 820 corner
# times in a run, so where benches/lane_step.toml says so the bench drives the same waveforms
# from B sources, which set none.
STIMULUS_FORMS = {
    "behavioural": lambda stem, plus, minus, points: behavioural_pwl_line(f"b{stem}", plus, minus, points),
    "pwl": lambda stem, plus, minus, points: pwl_line(f"v{stem}", plus, minus, points),
}


def lane_ports():
    text = (ROOT / "netlist" / "rx_lane.sp").read_text()
    match = re.search(r"^\.subckt\s+rx_lane\s+(.*?)(?=^\*|^x|^c)", text, re.S | re.M | re.I)
    if not match:
        raise RuntimeError("netlist/rx_lane.sp has no rx_lane subcircuit")
    return match.group(1).replace("+", " ").split()


def build_deck(config, header, cells, levels, vdd, phase, codes, aggressor_skew,
               initial=None, operating_point_only=False, max_step=1e-12, run_ui=RUN_UI,
               stimulus="behavioural"):
    if stimulus not in STIMULUS_FORMS:
        raise ValueError(f"no stimulus form {stimulus!r}")
    source_line = STIMULUS_FORMS[stimulus]
    sent = prbs(7, run_ui - IDLE_UI)
    aggressor = prbs(9, run_ui - IDLE_UI + 1)
    t0 = IDLE_UI * UI
    stop = run_ui * UI
    lines = [f"* lane bench, {config}"]
    lines += [f".include {header}", f".include {cells}"]
    lines += [f".include {path}" for path in levels]

    lines.append("* supplies and reference")
    lines.append(f"vsupply vdd 0 {vdd}")
    lines.append("viref_sense iref_src iref 0")
    lines.append("iiref 0 iref_src 20u")
    if initial is None:
        # a bare current into a diode can leave Newton far off at ff_cold
        lines.append(".nodeset v(iref)=0.33")
    else:
        lines.append(f".include {initial}")

    lines.append("* transmitters, 50 ohm a side, zero differential until t0")
    for leg, high, low in (("p", TX_CM + TX_SWING, TX_CM - TX_SWING), ("n", TX_CM - TX_SWING, TX_CM + TX_SWING)):
        lines.append(wrap(source_line(f"tx_v{leg}", f"tx_v{leg}", "0",
                                   nrz_pwl(sent, t0, high, low, TX_CM, TX_EDGE_2080, run_ui))))
        lines.append(f"rtx_v{leg} tx_v{leg} ch_v{leg} 50")
        lines.append(wrap(source_line(f"tx_a{leg}", f"tx_a{leg}", "0",
                                   nrz_pwl(aggressor, t0 + aggressor_skew, high, low, TX_CM, TX_EDGE_2080,
                                           run_ui))))
        lines.append(f"rtx_a{leg} tx_a{leg} ch_a{leg} 50")
    lines.append("xchannel ch_vp ch_vn ch_ap ch_an rxp rxn far_ap far_an channel")
    lines.append("rfar_ap far_ap 0 50")
    lines.append("rfar_an far_an 0 50")

    lines.append("* clocks, 50 ohm a side")
    lines.append(wrap(source_line("ck_p", "ck_src_p", "0", clock_pwl(phase, stop, vdd, 0.0, False))))
    lines.append(wrap(source_line("ck_n", "ck_src_n", "0", clock_pwl(phase, stop, vdd, 0.0, True))))
    lines.append("rck_p ck_src_p ckp 50")
    lines.append("rck_n ck_src_n ckn 50")

    lines.append("* codes")
    pins = code_bits(codes)
    ports = lane_ports()
    for pin, level in pins.items():
        lines.append(f"vcode_{pin} {pin} 0 {vdd if level else 0}")
    outputs = [f"data{k}" for k in range(16)] + [f"err{k}" for k in range(8)] + ["word_clk"]
    for net in outputs:
        lines.append(f"cload_{net} {net} 0 {DATA_LOAD}")
    lines.append(wrap("xlane " + " ".join("0" if port == "vss" else port for port in ports) + " rx_lane"))

    probes = {
        "word_clk": "v(word_clk)",
        "ck_i": "v(xlane.ck_i)",
        "ck_ib": "v(xlane.ck_ib)",
        "sum_i": "v(xlane.xdfe.sum_i_p)-v(xlane.xdfe.sum_i_n)",
        "sum_q": "v(xlane.xdfe.sum_q_p)-v(xlane.xdfe.sum_q_n)",
        "cin": "v(xlane.xctle.cinp)-v(xlane.xctle.cinn)",
        "cin_cm_error": "(v(xlane.xctle.cinp)+v(xlane.xctle.cinn))/2-v(xlane.vcm_in)",
        "pair_ctle_buffer": "v(xlane.xctle.cinp)-v(xlane.xctle.cinn)",
        "pair_summer_highpass": "v(xlane.xctle.hpp)-v(xlane.xctle.hpn)",
        "pair_summer_buffer": "v(xlane.xctle.bfp)-v(xlane.xctle.bfn)",
        "pair_dfe_main": "v(xlane.ctlep)-v(xlane.ctlen)",
        "v_vdd": "v(vdd)",
        "i_vdd": "-i(vsupply)",
        "v_iref": "v(iref)",
        "i_iref": "i(viref_sense)",
    }
    probes.update({net: f"v({net})" for net in outputs if net != "word_clk"})
    saves = sorted({token for expression in probes.values()
                    for token in re.findall(r"[vi]\([^)]*\)", expression)})

    lines.append(".control")
    if operating_point_only:
        lines += ["op", f"print all > {SEED_TABLE}", ".endc", ".end"]
        return "\n".join(lines) + "\n", None
    # KLU takes about a tenth off the transient, with samples within a microvolt of the
    # default solver's. Without a shunt it stops at the start ("doAnalyses: out of memory"),
    # so every node gets 1 Tohm to ground.
    lines.insert(-1, ".options klu rshunt=1e12")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append(wrap("save " + " ".join(saves)))
    lines.append(f"tran 1p {stop:.4e} 0 {max_step:.4e}")
    # time points, rejections and iterations in the log, which machine load doesn't move
    lines.append("rusage all")
    for name, expression in probes.items():
        lines.append(f"let {name} = {expression}")
    lines.append(wrap("wrdata lane.dat " + " ".join(probes)))
    lines.append(".endc")
    lines.append(".end")

    run = {"ui_s": UI, "vdd": vdd, "t0_s": t0, "sent": [int(b) for b in sent], "max_step_s": max_step,
           "first_compared_bit": 4, "phase_s": phase, "aggressor_skew_s": aggressor_skew,
           "codes": codes}
    return "\n".join(lines) + "\n", run


SEED_TABLE = "seed_op.txt"
BIAS_TABLE = "bias_op.txt"


def header_at(header_text, temperature):
    """The corner header with its .temp line set to `temperature`."""
    text, count = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temperature:g}", header_text, flags=re.M | re.I)
    if count != 1:
        raise RuntimeError(f"the corner header has {count} .temp lines, not one")
    return text


def operating_point(op_text):
    """Node voltages of an ngspice `print all` after `op`, branch currents left out.

    A line that isn't `name = number`, or a value that isn't finite, raises: a partial or
    failed solve must never pass for a solved one.
    """
    voltages = {}
    for raw in op_text.splitlines():
        if not raw.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", raw)
        if not match:
            raise RuntimeError(f"unparsed line in the operating point: {raw!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RuntimeError(f"no number in the operating point: {raw!r}") from None
        if not math.isfinite(value):
            raise RuntimeError(f"the operating point holds {text} at {name}")
        if "#" in name:
            # branch currents, and the devices' internal nodes, which .ic can't reach
            continue
        voltages[name.lower()] = value
    if not voltages:
        raise RuntimeError("the operating point holds no node voltage")
    return voltages


def initial_condition_lines(seed, bias):
    """.ic lines: every node of the seed solve, the slow bias nodes from the corner's bias solve."""
    voltages = dict(seed)
    for node, reference in SLOW_NODES.items():
        if node not in voltages:
            raise RuntimeError(f"the seed operating point has no node {node}")
        if reference not in bias:
            raise RuntimeError(f"the bias operating point has no node {reference}")
        voltages[node] = bias[reference]
    return [f".ic v({name})={value:.6e}" for name, value in voltages.items()]


def bias_deck(header, cells, vdd):
    """bias_gen alone at the corner, with the lane's reference current."""
    return "\n".join([
        "* bias_gen at the corner, for the lane's initial conditions",
        f".include {header}", f".include {cells}",
        f"vsupply vdd 0 {vdd}",
        "iiref 0 iref 20u",
        ".nodeset v(iref)=0.33",
        "xbias iref vbn vcm_in vcm_sum vdd 0 bias_gen",
        ".control", "op", f"print v(vbn) v(vcm_in) v(vcm_sum) > {BIAS_TABLE}", ".endc", ".end",
    ]) + "\n"


def bias_voltages(table_text):
    """vbn, vcm_in and vcm_sum from the bias deck's print, which names them v(node)."""
    found = {}
    for name, value in operating_point(table_text).items():
        match = re.fullmatch(r"v\((\w+)\)", name)
        found[match.group(1) if match else name] = value
    missing = {"vbn", "vcm_in", "vcm_sum"} - set(found)
    if missing:
        raise RuntimeError(f"the bias operating point lacks {' '.join(sorted(missing))}")
    return found


STEP_TABLE = ROOT / "benches" / "lane_step.toml"


def corner_key(corner, wire_scale):
    """The step table's name for a corner: its own name, with _wire2x for doubled wires."""
    if wire_scale == 1:
        return corner
    if wire_scale == 2:
        return f"{corner}_wire2x"
    raise RuntimeError(f"no step table entry can serve wire_scale {wire_scale}")


def max_step_for(key, table_text):
    """Maximum transient step (s) of a corner: 2 or 3 ps only where the table holds it, else 1 ps."""
    table = tomllib.loads(table_text).get("max_step_ps", {})
    step = table.get(key, 1)
    if step not in (1, 2, 3):
        raise RuntimeError(f"the step table gives {step!r} ps at {key}; only 1, 2 and 3 can be shown")
    return step * 1e-12


def stimulus_for(key, table_text):
    """Source form of a corner's transient: B sources only where the table holds them, else PWL V sources."""
    form = tomllib.loads(table_text).get("stimulus", {}).get(key, "pwl")
    if form not in STIMULUS_FORMS:
        raise RuntimeError(f"the step table gives stimulus {form!r} at {key}; only {sorted(STIMULUS_FORMS)} exist")
    return form


def corner_inputs(args):
    """Corner name, header, cells, vdd and run folder: signoff's when it runs us, else the project's build."""
    found = corner_source.read(args.corner, args.run_dir, "lane", stand_ins=args.leaves, keep=args.keep)
    return found.name, found.header, found.cells, found.vdd, found.run_dir


def run_ngspice(run_dir, deck_text, name="lane", data_name="lane.dat"):
    """Run one deck in run_dir; return the CPU seconds of ngspice. Any error line fails."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    (run_dir / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    (run_dir / f"{name}.sp").write_text(deck_text)
    data = run_dir / data_name
    if data.exists():
        data.unlink()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = used.ru_utime + used.ru_stime
    with open(run_dir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = (run_dir / f"{name}.log").read_text()
    problems = [line for line in log_text.splitlines()
                if re.search(r"^\s*error\b|fatal|timestep too small|aborted|interrupted", line, re.I)]
    if result.returncode != 0 or problems or not data.exists():
        sys.stderr.write("".join(line + "\n" for line in problems[:10]))
        raise RuntimeError(f"ngspice failed on {name}.sp in {run_dir} (exit {result.returncode})")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime - started


def check_run_length(data, run_dir, run_ui=RUN_UI):
    last = data.read_text().rstrip().rsplit("\n", 1)[-1].split()
    if not last or float(last[0]) < 0.999 * run_ui * UI:
        raise RuntimeError(f"the transient in {run_dir} stopped before the end of the run")


def sampling_phase(centre_s, clock_delay_s):
    """First rising crossing of the ckp source that puts ck_i on the model's eye centre.

    The model's time starts where bit 0's edge starts at the transmitter, half an edge
    before its 50 % crossing at t0; the clock path's delay comes off the instant.
    """
    instant = IDLE_UI * UI - TX_EDGE_2080 / 0.6 / 2 + centre_s
    phase = (instant - clock_delay_s) % (2 * UI)
    return phase + 2 * UI if phase < CLOCK_EDGE_2080 else phase


def model_summer(params, codes, run, skew, centre_s):
    """The model's summer waveform for the bench's own bits, as a function of lane time."""
    from model import pulse

    sent = run["sent"]
    aggressor = prbs(9, len(sent) + 1)
    origin = run["t0_s"] - TX_EDGE_2080 / 0.6 / 2

    def model(time):
        return pulse.waveform(params, codes, sent, aggressor, skew, time - origin, phase_s=centre_s)

    return model


def run_length(text):
    """--run-ui: a whole number of UI, never shorter than signoff's run."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of UI") from None
    if value < RUN_UI:
        raise argparse.ArgumentTypeError(f"{value} UI is shorter than the {RUN_UI} UI that signoff runs")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="a corner of build/corners when not run by signoff")
    parser.add_argument("--run-dir")
    parser.add_argument("--max-step-ps", type=float, choices=(1.0, 2.0, 3.0),
                        help="overrides the step table (benches/lane_step.toml), for the step comparison")
    parser.add_argument("--leaves", action="append", default=[], metavar="FILE",
                        help="a netlist whose subcircuits replace the leaves of the same names")
    parser.add_argument("--keep", action="append", default=[], metavar="LEAF",
                        help="a transistor leaf kept although --leaves has a stand-in for it")
    parser.add_argument("--level", action="append", default=[], metavar="FILE",
                        help="a file that replaces the level above (or channel) of the same file name")
    parser.add_argument("--stimulus", choices=sorted(STIMULUS_FORMS),
                        help="overrides the step table's form of the transmitter and clock sources, for comparison")
    parser.add_argument("--run-ui", type=run_length, default=RUN_UI, metavar="N",
                        help=f"UI simulated, {RUN_UI} or more (default {RUN_UI}, as signoff runs it)")
    args = parser.parse_args()

    from benches import agreement, training
    from benches.measure import measure_lane, read_run, read_table

    corner, header, cells, vdd, run_dir = corner_inputs(args)
    if os.environ.get("SIGNOFF_HEADER"):
        key = corner_key(corner, float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")))
    else:
        key = args.corner
    step_table = STEP_TABLE.read_text()
    if args.max_step_ps is not None:
        max_step = args.max_step_ps * 1e-12
    else:
        max_step = max_step_for(key, step_table)
    stimulus = args.stimulus or stimulus_for(key, step_table)
    print(f"max_step_ps = {max_step * 1e12:g}")
    print(f"# transmitters and clocks as {'B' if stimulus == 'behavioural' else 'PWL V'} sources")
    if args.run_ui != RUN_UI:
        print(f"run_ui = {args.run_ui}")
    params, codes, skew, eye, cpu = training.trained(run_dir / "model", args.corner)
    training.print_eye(codes, skew, eye, params)
    print(f"margin_headroom_pct = {margin_headroom_pct(codes['margin']):.6g}")
    print(f"model_cpu_s = {cpu:.1f}")
    phase = sampling_phase(eye.centre_s, params.clock_delay_s)
    print(f"clock_delay_ps = {params.clock_delay_s * 1e12:.6g}")
    print(f"sampling_phase_ps = {phase * 1e12:.6g}")
    e_threshold = training.threshold_mv(run_dir / "model", args.corner, "e", codes["trim_e"], codes["margin"])
    print(f"e_threshold_mv = {e_threshold:.6g}")
    codes = dict(codes, cal_en=0)

    own = {pathlib.Path(path).name: pathlib.Path(path) for path in args.level}
    levels = [own.get(name, ROOT / "netlist" / name) for name in LEVELS_ABOVE]
    levels.append(own.get("channel.sp", ROOT / "build" / "channel" / "channel.sp"))
    header_text = header.read_text()
    seed_header = run_dir / "seed_header.spice"
    seed_header.write_text(header_at(header_text, SEED_TEMPERATURE_C))
    # The seed solve keeps the PWL V sources. Its flops are bistable, and with the B sources
    # it settled the deserialisers' registers in other states (doc/failures/lane-seed-stimulus-form.md).
    seed_deck, _ = build_deck(corner, seed_header, cells, levels, vdd, phase, codes, skew,
                              operating_point_only=True, run_ui=args.run_ui, stimulus="pwl")
    lane_cpu = run_ngspice(run_dir, seed_deck, name="seed", data_name=SEED_TABLE)
    lane_cpu += run_ngspice(run_dir, bias_deck(header, cells, vdd), name="bias", data_name=BIAS_TABLE)
    initial = run_dir / "initial.inc"
    initial.write_text("\n".join(initial_condition_lines(
        operating_point((run_dir / SEED_TABLE).read_text()),
        bias_voltages((run_dir / BIAS_TABLE).read_text()))) + "\n")
    print(f"# transient from initial conditions: the deck solved at {SEED_TEMPERATURE_C:g} C, "
          "bias nodes from bias_gen at the corner")
    deck, run = build_deck(corner, header, cells, levels, vdd, phase, codes, skew, initial=initial,
                           max_step=max_step, run_ui=args.run_ui, stimulus=stimulus)
    run["e_threshold_mv"] = e_threshold
    (run_dir / "lane.json").write_text(json.dumps(run))
    lane_cpu += run_ngspice(run_dir, deck)
    check_run_length(run_dir / "lane.dat", run_dir, args.run_ui)

    figures = measure_lane(run_dir / "lane.dat", run_dir / "lane.json")
    for name, value in figures.items():
        if isinstance(value, (int, float)):
            print(f"{name} = {value:.6g}")
        else:
            print(f"# {name}: {value}")
    match = agreement.model_agreement(read_table(run_dir / "lane.dat"), read_run(run_dir / "lane.json"),
                                      model_summer(params, codes, run, skew, eye.centre_s),
                                      figures["eye_height_mv"])
    print(f"alignment_ps = {match.alignment_ps:.6g}")
    print(f"model_eye_height_mv = {match.model_eye_height_mv:.6g}")
    print(f"model_eye_height_i_mv = {match.model_eye_height_i_mv:.6g}")
    print(f"model_eye_height_q_mv = {match.model_eye_height_q_mv:.6g}")
    print(f"model_error_pct = {match.model_error_pct:.6g}")
    print(f"model_error_signed_pct = {match.model_error_signed_pct:.6g}")
    print(f"lane_cpu_s = {lane_cpu:.1f}")


if __name__ == "__main__":
    main()
