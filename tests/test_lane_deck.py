"""Lane bench deck read back as text: transmitters, aggressor, clocks, code pins and supply probes."""

import pathlib
import re
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from model.prbs import prbs  # noqa: E402

VDD = 0.7
PHASE = 37e-12
SKEW = 13e-12
CODES = {"pole": 2, "mix": 5, "tap": -3, "trim_i": 1, "trim_q": 0, "trim_e": -31, "margin": -100, "cal_en": 1}
T0 = lane.IDLE_UI * lane.UI
STOP = lane.RUN_UI * lane.UI
# half the 1 ps grid of the PWL times past 10 ns, with room for rounding
RESOLUTION = 0.501e-12
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


# deck reading

def deck_text(phase=PHASE, codes=CODES, skew=SKEW, vdd=VDD):
    text, _ = lane.build_deck("tt", "header.spice", "cells.spice", ["ctle.sp"], vdd, phase, codes, skew)
    return text


def logical_lines(text):
    """Lines with their `+` continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def elements(text):
    """Circuit elements by lower-case name: the tokens after the name, PWL bodies kept whole."""
    found = {}
    for line in logical_lines(text):
        if line.lower().startswith(".control"):
            break
        if line.startswith("."):
            continue
        name, rest = line.split(None, 1)
        if name.lower() in found:
            raise ValueError(f"element {name} appears twice")
        found[name.lower()] = rest
    return found


def nodes(element):
    return element.split()


def pwl(element):
    """Corner points of a PWL V source, or of a B source written as v = pwl(time, ...)."""
    match = re.fullmatch(r"(\S+) (\S+) pwl\(([^)]*)\)", element)
    behavioural = re.fullmatch(r"(\S+) (\S+) v = pwl\(time, ([^)]*)\)", element)
    if match:
        values = [float(value) for value in match.group(3).split()]
    elif behavioural:
        values = [float(value) for value in behavioural.group(3).split(",")]
    else:
        raise ValueError(f"not a PWL source: {element}")
    if len(values) % 2:
        raise ValueError("odd count of PWL values")
    points = numpy.array(values).reshape(-1, 2)
    if numpy.any(numpy.diff(points[:, 0]) <= 0):
        raise ValueError("PWL time does not increase")
    return points


def level(points, time):
    return numpy.interp(time, points[:, 0], points[:, 1])


def crossings(points, threshold, rising=True):
    """Times where a PWL crosses `threshold`, interpolated within each segment."""
    times = []
    for (t1, v1), (t2, v2) in zip(points[:-1], points[1:]):
        if (v1 < threshold <= v2) if rising else (v1 > threshold >= v2):
            times.append(t1 + (threshold - v1) * (t2 - t1) / (v2 - v1))
    return numpy.array(times)


def ramps(points):
    """Mid-times of the PWL's ramps."""
    moving = points[1:, 1] != points[:-1, 1]
    return 0.5 * (points[1:, 0] + points[:-1, 0])[moving]


def edge_times(bits, start):
    """Where an NRZ leg that rests between levels until `start` must change level."""
    changes = numpy.flatnonzero(numpy.diff(numpy.concatenate([[-1], bits])) != 0)
    return start + changes * lane.UI


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def controls(text):
    """`let` expressions of the control block, by name."""
    found = {}
    for line in logical_lines(text):
        match = re.fullmatch(r"let (\w+) = (.+)", line)
        if match:
            found[match.group(1)] = match.group(2).replace(" ", "")
    return found


def lane_connections(found):
    """Lane port name to the bench net on it."""
    instance = nodes(found["xlane"])
    ports = lane.lane_ports()
    if instance[-1] != "rx_lane" or len(instance) - 1 != len(ports):
        raise ValueError("xlane does not match the rx_lane ports")
    return dict(zip(ports, instance[:-1]))


def channel_connections(found):
    instance = nodes(found["xchannel"])
    return dict(zip(["vin_p", "vin_n", "ain_p", "ain_n", "vout_p", "vout_n", "aout_p", "aout_n"], instance[:-1]))


@pytest.fixture(scope="module")
def deck():
    return elements(deck_text())


def bit_centres(count, start):
    return start + (numpy.arange(count) + 0.5) * lane.UI


# transmitters

def test_victim_polarity_after_t0(deck):
    sent = prbs(7, lane.RUN_UI - lane.IDLE_UI)
    positive, negative = pwl(deck["btx_vp"]), pwl(deck["btx_vn"])
    centres = bit_centres(len(sent), T0)
    high, low = lane.TX_CM + lane.TX_SWING, lane.TX_CM - lane.TX_SWING
    assert level(positive, centres) == pytest.approx(numpy.where(sent == 1, high, low))
    assert level(negative, centres) == pytest.approx(numpy.where(sent == 1, low, high))
    assert sent[0] == 0 and 1 in sent[:8]


def test_victim_at_common_mode_before_t0(deck):
    positive, negative = pwl(deck["btx_vp"]), pwl(deck["btx_vn"])
    ramp = lane.TX_EDGE_2080 / 0.6
    before = numpy.linspace(0, T0 - ramp / 2 - 0.1e-12, 1001)
    assert level(positive, before) == pytest.approx(lane.TX_CM, abs=1e-9)
    assert level(negative, before) == pytest.approx(lane.TX_CM, abs=1e-9)
    # the first edge, a sent 0, is centred on t0
    middle = lane.TX_CM - lane.TX_SWING / 2
    assert crossings(positive, middle, rising=False)[0] == pytest.approx(T0, abs=0.01e-12)
    assert crossings(negative, lane.TX_CM + lane.TX_SWING / 2)[0] == pytest.approx(T0, abs=0.01e-12)


def test_victim_reaches_lane_positive_input(deck):
    channel = channel_connections(deck)
    for leg, port in (("p", "rxp"), ("n", "rxn")):
        source = nodes(deck[f"btx_v{leg}"])[0]
        resistor = nodes(deck[f"rtx_v{leg}"])
        assert resistor[:2] == [source, channel[f"vin_{leg}"]]
        assert value(resistor[2]) == 50
        assert lane_connections(deck)[port] == channel[f"vout_{leg}"]


def test_run_record_matches_deck():
    _, run = lane.build_deck("tt", "header.spice", "cells.spice", [], VDD, PHASE, CODES, SKEW)
    assert run["sent"] == [int(bit) for bit in prbs(7, lane.RUN_UI - lane.IDLE_UI)]
    assert run["t0_s"] == pytest.approx(T0)
    assert run["phase_s"] == PHASE and run["aggressor_skew_s"] == SKEW


# aggressor

def test_aggressor_bits_polarity_and_skew(deck):
    bits = prbs(9, lane.RUN_UI - lane.IDLE_UI + 1)
    positive, negative = pwl(deck["btx_ap"]), pwl(deck["btx_an"])
    centres = bit_centres(len(bits), T0 + SKEW)
    high, low = lane.TX_CM + lane.TX_SWING, lane.TX_CM - lane.TX_SWING
    assert level(positive, centres) == pytest.approx(numpy.where(bits == 1, high, low))
    assert level(negative, centres) == pytest.approx(numpy.where(bits == 1, low, high))
    ramp = lane.TX_EDGE_2080 / 0.6
    before = numpy.linspace(0, T0 + SKEW - ramp / 2 - 0.1e-12, 1001)
    assert level(positive, before) == pytest.approx(lane.TX_CM, abs=1e-9)
    assert level(negative, before) == pytest.approx(lane.TX_CM, abs=1e-9)


@pytest.mark.parametrize("skew", [13e-12, 40e-12, -25e-12])
def test_aggressor_edges_follow_the_skew(skew):
    deck = elements(deck_text(skew=skew))
    bits = prbs(9, lane.RUN_UI - lane.IDLE_UI + 1)
    expected = edge_times(bits, T0 + skew)
    for leg in ("p", "n"):
        edges = ramps(pwl(deck[f"btx_a{leg}"]))
        assert edges[0] == pytest.approx(T0 + skew, abs=0.01e-12)
        assert edges == pytest.approx(expected, abs=RESOLUTION)
        assert ramps(pwl(deck[f"btx_v{leg}"])) == pytest.approx(
            edge_times(prbs(7, lane.RUN_UI - lane.IDLE_UI), T0), abs=RESOLUTION)


def test_aggressor_drives_the_aggressor_pair(deck):
    channel = channel_connections(deck)
    for leg in ("p", "n"):
        resistor = nodes(deck[f"rtx_a{leg}"])
        assert resistor[:2] == [nodes(deck[f"btx_a{leg}"])[0], channel[f"ain_{leg}"]]
        far = [item for item in deck.values() if nodes(item)[:2] == [channel[f"aout_{leg}"], "0"]]
        assert len(far) == 1 and value(nodes(far[0])[2]) == 50


# clocks

@pytest.mark.parametrize("phase", [PHASE, 120e-12])
def test_clock_phase_period_and_inversion(phase):
    deck = elements(deck_text(phase=phase))
    positive, negative = pwl(deck["bck_p"]), pwl(deck["bck_n"])
    rising = crossings(positive, VDD / 2)
    falling = crossings(positive, VDD / 2, rising=False)
    expected = phase + numpy.arange(len(rising)) * 2 * lane.UI
    assert rising[0] == pytest.approx(phase, abs=0.01e-12)
    assert rising == pytest.approx(expected, abs=RESOLUTION)
    assert (rising[-1] - rising[0]) / (len(rising) - 1) == pytest.approx(2 * lane.UI, abs=0.02e-12)
    assert falling - rising[:len(falling)] == pytest.approx(lane.UI, abs=2 * RESOLUTION)
    assert rising[-1] > STOP - 2 * lane.UI
    times = numpy.linspace(0, STOP, 200001)
    assert level(positive, times) + level(negative, times) == pytest.approx(VDD, abs=1e-9)
    assert crossings(negative, VDD / 2, rising=False) == pytest.approx(rising, abs=1e-15)


def test_edges_within_10_fs():
    deck = elements(deck_text())
    rising = crossings(pwl(deck["bck_p"]), VDD / 2)
    assert rising == pytest.approx(PHASE + numpy.arange(len(rising)) * 2 * lane.UI, abs=0.01e-12)
    edges = ramps(pwl(deck["btx_vp"]))
    assert edges == pytest.approx(edge_times(prbs(7, lane.RUN_UI - lane.IDLE_UI), T0), abs=0.01e-12)


def test_clocks_reach_their_own_pins(deck):
    pins = lane_connections(deck)
    for leg in ("p", "n"):
        resistor = nodes(deck[f"rck_{leg}"])
        assert resistor[0] == nodes(deck[f"bck_{leg}"])[0]
        assert resistor[1] == pins[f"ck{leg}"]


# code pins

def test_code_bits_known_values():
    pins = lane.code_bits(CODES)
    expected = {
        "pole": [0, 1], "mix": [1, 0, 1], "tap": [1, 1, 0, 0, 0, 1], "trim_i": [1, 0, 0, 0, 0, 0],
        "trim_q": [0] * 6, "trim_e": [1, 1, 1, 1, 1, 1], "m": [0, 0, 1, 0, 0, 1, 1, 1],
    }
    for name, bits in expected.items():
        assert [pins[f"{name}{bit}"] for bit in range(len(bits))] == bits
    assert pins["cal_en"] == 1
    assert len(pins) == 2 + 3 + 4 * 6 + 8 + 1


@pytest.mark.parametrize("field, code", [
    ("pole", 4), ("pole", -1), ("mix", 8), ("mix", -1), ("tap", 32), ("tap", -32),
    ("trim_i", 32), ("trim_q", -32), ("trim_e", 40), ("margin", 128), ("margin", -128),
])
def test_code_bits_out_of_range(field, code):
    codes = dict(CODES, **{field: code})
    with pytest.raises(ValueError):
        lane.code_bits(codes)


@pytest.mark.parametrize("field, code", [("pole", 3), ("mix", 7), ("tap", -31), ("trim_q", 31),
                                         ("margin", -127), ("margin", 127)])
def test_code_bits_at_the_ends_of_range(field, code):
    lane.code_bits(dict(CODES, **{field: code}))


def test_margin_headroom_known_answers():
    assert lane.margin_headroom_pct(0) == 100.0
    assert lane.margin_headroom_pct(100) == pytest.approx(100.0 * 27 / 127, abs=1e-9)
    assert lane.margin_headroom_pct(-100) == lane.margin_headroom_pct(100)
    assert lane.margin_headroom_pct(108) == pytest.approx(14.96, abs=0.01)
    assert lane.margin_headroom_pct(-127) == 0.0


@pytest.mark.parametrize("code", [128, -128, 63.5, True, None, "40"])
def test_margin_headroom_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        lane.margin_headroom_pct(code)


def test_code_pins_in_the_deck(deck):
    pins = lane_connections(deck)
    driven = {}
    for name, item in deck.items():
        if name.startswith("vcode_"):
            plus, minus, level_text = nodes(item)
            assert name == f"vcode_{plus}" and minus == "0"
            driven[plus] = value(level_text)
    assert driven == {pin: VDD * bit for pin, bit in lane.code_bits(CODES).items()}
    for pin in driven:
        assert pins[pin] == pin
    signals = {"rxp", "rxn", "ckp", "ckn", "iref", "vdd", "vss", "word_clk"}
    outputs = {port for port in pins if re.fullmatch(r"(data|err)\d+", port)}
    assert set(pins) - signals - outputs == set(driven)


# supplies
#
# ngspice gives i(V) as the current into the source's positive node, through it
# and out of its negative node, and a current source I n+ n- pushes its value
# from n+ through itself into n-.

def test_vdd_current_is_drawn_current(deck):
    plus, minus, level_text = nodes(deck["vsupply"])
    assert value(level_text) == VDD
    assert (plus, minus) == (lane_connections(deck)["vdd"], lane_connections(deck)["vss"]) == ("vdd", "0")
    assert controls(deck_text())["i_vdd"] == "-i(vsupply)"


def test_reference_current_is_sunk_current(deck):
    source_from, source_into, amount = nodes(deck["iiref"])
    assert value(amount) == pytest.approx(20e-6)
    sense_plus, sense_minus, sense_level = nodes(deck["viref_sense"])
    assert value(sense_level) == 0
    assert lane_connections(deck)["iref"] == sense_minus
    assert source_into == sense_plus and source_from == "0"
    assert controls(deck_text())["i_iref"] == "i(viref_sense)"


def test_supply_probes_are_saved_and_written():
    text = deck_text()
    lines = logical_lines(text)
    saves = next(line for line in lines if line.startswith("save "))
    written = next(line for line in lines if line.startswith("wrdata "))
    for vector in ("i(vsupply)", "i(viref_sense)", "v(vdd)", "v(iref)"):
        assert vector in saves.split()
    for probe in ("i_vdd", "i_iref", "v_vdd", "v_iref"):
        assert probe in written.split()


# the readers themselves

def test_readers_reject_garbled_text():
    with pytest.raises(ValueError):
        pwl("a 0 pwl(0 0 1e-12)")
    with pytest.raises(ValueError):
        pwl("a 0 pwl(0 0 0 1)")
    with pytest.raises(ValueError):
        pwl("a 0 0.7")
    with pytest.raises(ValueError):
        pwl("a 0 v = pwl(time, 0, 0, 1e-12)")
    with pytest.raises(ValueError):
        pwl("a 0 v = pwl(time, 0 0 1e-12 1)")
    with pytest.raises(ValueError):
        pwl("a 0 v = 0.7")
    with pytest.raises(ValueError):
        value("0.7v")
    with pytest.raises(ValueError):
        elements("va a 0 1\nva a 0 2\n")
    assert value("20u") == pytest.approx(20e-6) and value("1e-15") == 1e-15


# longer runs (--run-ui)

LONG_UI = 1104


def tran_stop(text):
    line = next(line for line in logical_lines(text) if line.startswith("tran "))
    return float(line.split()[2])


def test_default_run_is_signoff_length():
    assert lane.RUN_UI == 208
    text, run = lane.build_deck("tt", "header.spice", "cells.spice", ["ctle.sp"], VDD, PHASE, CODES, SKEW,
                                initial="initial.inc")
    explicit, explicit_run = lane.build_deck("tt", "header.spice", "cells.spice", ["ctle.sp"], VDD, PHASE,
                                             CODES, SKEW, initial="initial.inc", run_ui=lane.RUN_UI)
    assert text == explicit and run == explicit_run
    assert tran_stop(text) == pytest.approx(208 * lane.UI)
    assert len(run["sent"]) == 200


@pytest.fixture(scope="module")
def long_deck():
    return lane.build_deck("tt", "header.spice", "cells.spice", ["ctle.sp"], VDD, PHASE, CODES, SKEW,
                           run_ui=LONG_UI)


def test_long_run_stops_later_and_sends_more_bits(long_deck):
    text, run = long_deck
    assert tran_stop(text) == pytest.approx(LONG_UI * lane.UI)
    sent = prbs(7, LONG_UI - lane.IDLE_UI)
    assert run["sent"] == [int(bit) for bit in sent]
    assert len(sent) == 1096
    found = elements(text)
    positive = pwl(found["btx_vp"])
    centres = bit_centres(len(sent), T0)
    assert level(positive, centres) == pytest.approx(
        numpy.where(sent == 1, lane.TX_CM + lane.TX_SWING, lane.TX_CM - lane.TX_SWING))
    assert positive[-1, 0] > LONG_UI * lane.UI


def test_long_run_aggressor_and_clocks_reach_the_end(long_deck):
    found = elements(long_deck[0])
    bits = prbs(9, LONG_UI - lane.IDLE_UI + 1)
    edges = ramps(pwl(found["btx_ap"]))
    assert edges == pytest.approx(edge_times(bits, T0 + SKEW), abs=RESOLUTION)
    assert pwl(found["btx_an"])[-1, 0] > LONG_UI * lane.UI
    rising = crossings(pwl(found["bck_p"]), VDD / 2)
    assert rising[-1] > LONG_UI * lane.UI - 2 * lane.UI
    assert rising[-1] - rising[0] == pytest.approx((len(rising) - 1) * 2 * lane.UI, abs=0.05e-12)


def test_transient_runs_on_klu_with_a_shunt():
    text = deck_text()
    options = [line for line in logical_lines(text) if line.startswith(".options")]
    assert options == [".options klu rshunt=1e12"]
    assert text.index(".options klu") < text.index(".control")


def test_operating_point_deck_keeps_the_default_solver():
    text, _ = lane.build_deck("tt", "header.spice", "cells.spice", ["ctle.sp"], VDD, PHASE, CODES, SKEW,
                              operating_point_only=True)
    assert "klu" not in text.lower()


# stimulus form

STIMULUS_STEMS = ("tx_vp", "tx_vn", "tx_ap", "tx_an", "ck_p", "ck_n")


def test_stimulus_sets_no_breakpoints(deck):
    for stem in STIMULUS_STEMS:
        assert f"v{stem}" not in deck
        assert " v = pwl(time, " in deck[f"b{stem}"]
    assert not [name for name, rest in deck.items() if name.startswith("v") and "pwl(" in rest]


def test_pwl_sources_give_the_same_waveforms():
    text, run = lane.build_deck("tt", "header.spice", "cells.spice", ["ctle.sp"], VDD, PHASE, CODES, SKEW)
    plain, plain_run = lane.build_deck("tt", "header.spice", "cells.spice", ["ctle.sp"], VDD, PHASE, CODES, SKEW,
                                       stimulus="pwl")
    behavioural, sources = elements(text), elements(plain)
    assert run == plain_run
    for stem in STIMULUS_STEMS:
        expected = pwl(sources[f"v{stem}"])
        assert len(expected) > 100
        assert pwl(behavioural[f"b{stem}"]) == pytest.approx(expected, rel=0, abs=1e-18)
        assert nodes(behavioural[f"b{stem}"])[:2] == nodes(sources[f"v{stem}"])[:2]
    others = {name for name in behavioural if not name.startswith("b")}
    assert others == {name for name in sources if not name.startswith("v") or name[1:] not in STIMULUS_STEMS}
    assert all(behavioural[name] == sources[name] for name in others)


def test_unknown_stimulus_form_fails():
    with pytest.raises(ValueError):
        lane.build_deck("tt", "header.spice", "cells.spice", [], VDD, PHASE, CODES, SKEW, stimulus="pulse")


def run_sources(folder, form, points, name):
    """The lane's source line of `form` into 50 ohm and 100 fF in ngspice; the table and the log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    line = lane.STIMULUS_FORMS[form]("src", "drive", "0", points)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text("\n".join([
        f"* {form} source", lane.wrap(line), "rload drive out 50", "cload out 0 100f",
        ".control", "tran 1p 2n 0 3p", "rusage all", f"wrdata {name}.txt v(drive) v(out)", ".endc", ".end", ""]))
    result = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        pytest.fail(f"ngspice failed ({result.returncode}):\n{log[-2000:]}")
    table = numpy.loadtxt(folder / f"{name}.txt")
    points_taken = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    assert points_taken, "no time point count in the log"
    return table, int(points_taken.group(1))


def test_behavioural_source_follows_the_pwl_without_breakpoints(tmp_path):
    clock = lane.clock_pwl(37e-12, 2e-9, VDD, 0.0, False)
    behavioural, behavioural_points = run_sources(tmp_path, "behavioural", clock, "behavioural")
    plain, plain_points = run_sources(tmp_path, "pwl", clock, "plain")
    corners = numpy.array(clock)
    for table in (behavioural, plain):
        assert table[:, 1] == pytest.approx(numpy.interp(table[:, 0], corners[:, 0], corners[:, 1]), abs=1e-6)
    # the RC outputs agree, and the edges sit where the clock puts them
    settled = numpy.interp(plain[:, 0], behavioural[:, 0], behavioural[:, 3])
    assert numpy.max(numpy.abs(settled - plain[:, 3])) < 0.02 * VDD
    rising = crossings(numpy.column_stack([behavioural[:, 0], behavioural[:, 1]]), VDD / 2)
    assert rising[0] == pytest.approx(37e-12, abs=0.01e-12)
    assert rising[1] - rising[0] == pytest.approx(2 * lane.UI, abs=0.01e-12)
    # every clock corner is a breakpoint of the V source only
    assert behavioural_points < plain_points - len(clock)


def test_transient_logs_its_counts():
    lines = logical_lines(deck_text())
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines[tran + 1] == "rusage all"
