import argparse
import re

import numpy as np
import pytest

from benches import lane


def test_sign_magnitude():
    assert lane.signed_to_sign_magnitude(5, 6) == 5
    assert lane.signed_to_sign_magnitude(-5, 6) == 32 + 5
    assert lane.signed_to_sign_magnitude(0, 6) == 0
    with pytest.raises(ValueError):
        lane.signed_to_sign_magnitude(32, 6)


def test_code_pins():
    pins = lane.code_bits({"pole": 2, "mix": 5, "tap": -3, "trim_i": 1, "trim_q": 0,
                           "trim_e": -1, "margin": -63, "cal_en": 0})
    assert [pins[f"pole{k}"] for k in range(2)] == [0, 1]
    assert [pins[f"mix{k}"] for k in range(3)] == [1, 0, 1]
    assert [pins[f"tap{k}"] for k in range(6)] == [1, 1, 0, 0, 0, 1]
    assert [pins[f"trim_e{k}"] for k in range(6)] == [1, 0, 0, 0, 0, 1]
    assert [pins[f"m{k}"] for k in range(8)] == [1, 1, 1, 1, 1, 1, 0, 1]
    assert "m8" not in pins
    with pytest.raises(ValueError):
        lane.code_bits({"pole": 4, "mix": 0, "tap": 0, "trim_i": 0, "trim_q": 0,
                        "trim_e": 0, "margin": 0})


def level_at(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def test_transmitter_leg():
    ui = lane.UI
    start = 8 * ui
    points = lane.nrz_pwl([1, 0, 0, 1], start, 0.75, -0.05, 0.35, 20e-12)
    # at rest, then each bit at its level in mid-UI
    assert level_at(points, start - ui) == pytest.approx(0.35)
    assert [level_at(points, start + (k + 0.5) * ui) for k in range(4)] == pytest.approx(
        [0.75, -0.05, -0.05, 0.75])
    # 20 to 80 % of the falling edge takes 20 ps
    edge = start + ui
    swing = np.linspace(edge - 30e-12, edge + 30e-12, 60001)
    level = level_at(points, swing)
    t80 = swing[np.argmax(level < 0.75 - 0.2 * 0.8)]
    t20 = swing[np.argmax(level < 0.75 - 0.8 * 0.8)]
    assert t20 - t80 == pytest.approx(20e-12, rel=0.01)


def test_clock_period_and_phase():
    points = lane.clock_pwl(40e-12, 2e-9, 0.7, 0.0, False)
    times = np.linspace(0, 2e-9, 200001)
    level = level_at(points, times)
    rising = times[1:][(level[:-1] < 0.35) & (level[1:] >= 0.35)]
    assert rising[0] == pytest.approx(40e-12, abs=0.1e-12)
    assert np.diff(rising) == pytest.approx(160e-12, abs=0.1e-12)
    inverted = level_at(lane.clock_pwl(40e-12, 2e-9, 0.7, 0.0, True), times)
    assert inverted + level == pytest.approx(0.7)


# initial conditions of the transient

HEADER = "* ss_cold\n.include /models/ss.pm\n.option seed=1\n.temp -10\n.param vdd=0.665\n"


def test_header_temperature_is_moved():
    warm = lane.header_at(HEADER, 35.0)
    assert ".temp 35\n" in warm
    assert warm.replace(".temp 35", ".temp -10") == HEADER


@pytest.mark.parametrize("header", ["* no temperature\n.param vdd=0.7\n", ".temp 25\n.temp 105\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(RuntimeError):
        lane.header_at(header, 35.0)


def test_operating_point_takes_node_voltages_and_skips_branches():
    text = ("iref = 3.593601e-01\nXLANE.xdfe.sum_i_p = 5.0e-01\n\nvsupply#branch = -1.2e-03\n"
            "n.xlane.xbias.n1#t = 3.5e-01\n")
    assert lane.operating_point(text) == {"iref": 0.3593601, "xlane.xdfe.sum_i_p": 0.5}


@pytest.mark.parametrize("text", [
    "iref = nan\n",
    "iref = -nan\nvdd = 0.7\n",
    "iref = 0.36\nDC solution failed -\n",
    "iref = 0.3x6\n",
    "vsupply#branch = 1e-3\n",
    "",
])
def test_garbled_or_failed_operating_point_fails(text):
    with pytest.raises(RuntimeError):
        lane.operating_point(text)


def seed_voltages():
    seed = {node: 0.5 for node in lane.SLOW_NODES}
    seed["xlane.xdfe.sum_i_p"] = 0.55
    return seed


def test_slow_nodes_start_at_the_corner_bias():
    bias = lane.bias_voltages("v(vbn) = 3.1e-01\nv(vcm_in) = 5.2e-01\nv(vcm_sum) = 5.7e-01\n")
    lines = lane.initial_condition_lines(seed_voltages(), bias)
    values = dict(line[len(".ic v("):].split(")=") for line in lines)
    assert float(values["xlane.xdfe.sum_i_p"]) == pytest.approx(0.55)
    assert float(values["xlane.vbn"]) == pytest.approx(0.31)
    assert float(values["xlane.vcm_sum"]) == pytest.approx(0.57)
    for node in ("xlane.vcm_in", "xlane.xctle.cinp", "xlane.xctle.cinn",
                 "xlane.xctle.xinput.coupledp", "xlane.xctle.xinput.coupledn"):
        assert float(values[node]) == pytest.approx(0.52)


def test_missing_bias_or_seed_node_fails():
    with pytest.raises(RuntimeError):
        lane.bias_voltages("v(vbn) = 3.1e-01\nv(vcm_in) = 5.2e-01\n")
    bias = {"vbn": 0.31, "vcm_in": 0.52, "vcm_sum": 0.57}
    seed = seed_voltages()
    del seed["xlane.xctle.cinn"]
    with pytest.raises(RuntimeError):
        lane.initial_condition_lines(seed, bias)


def test_short_transient_fails(tmp_path):
    data = tmp_path / "lane.dat"
    data.write_text(f"time v\n0 0\n{0.5 * lane.RUN_UI * lane.UI:.6e} 0\n")
    with pytest.raises(RuntimeError):
        lane.check_run_length(data, tmp_path)
    data.write_text(f"time v\n0 0\n{lane.RUN_UI * lane.UI:.6e} 0\n")
    lane.check_run_length(data, tmp_path)


# sampling phase and slicer E threshold from the model

def test_sampling_phase_puts_the_clock_on_the_model_centre():
    # bit 0 edge starts 16.67 ps before t0 = 640 ps; centre 2113.82 ps after that, less 24 ps of clock path
    phase = lane.sampling_phase(2113.82e-12, 24e-12)
    assert phase == pytest.approx((640 - 20 / 0.6 / 2 + 2113.82 - 24 - 16 * 160) * 1e-12, abs=1e-15)
    later = lane.sampling_phase(2113.82e-12 + 10e-12, 24e-12)
    assert later - phase == pytest.approx(10e-12, abs=1e-15)
    slower = lane.sampling_phase(2113.82e-12, 34e-12)
    assert phase - slower == pytest.approx(10e-12, abs=1e-15)


def test_sampling_phase_never_starts_inside_the_first_edge():
    centre = (160 * 20 - 640 + 20 / 0.6 / 2 + 24 + 5) * 1e-12
    assert lane.sampling_phase(centre, 24e-12) == pytest.approx(165e-12, abs=1e-15)


# transient step

def test_step_table_gives_a_coarse_step_only_where_listed():
    table = "[max_step_ps]\ntt = 2\nss_cold = 3\nss_hot_wire2x = 1\n"
    assert lane.max_step_for("tt", table) == 2e-12
    assert lane.max_step_for("ss_cold", table) == 3e-12
    assert lane.max_step_for("ss_hot_wire2x", table) == 1e-12
    assert lane.max_step_for("ff_cold", table) == 1e-12
    assert lane.max_step_for("tt", "") == 1e-12


@pytest.mark.parametrize("table", ["[max_step_ps]\ntt = 4\n", "[max_step_ps]\ntt = 0.5\n",
                                   "[max_step_ps]\ntt = 2.5\n", "[max_step_ps\n"])
def test_step_table_refuses_unshown_or_garbled_steps(table):
    with pytest.raises(Exception):
        lane.max_step_for("tt", table)


def test_step_table_gives_b_sources_only_where_listed():
    table = '[max_step_ps]\ntt = 3\n[stimulus]\ntt = "behavioural"\nss_hot = "pwl"\n'
    assert lane.stimulus_for("tt", table) == "behavioural"
    assert lane.stimulus_for("ss_hot", table) == "pwl"
    assert lane.stimulus_for("ff_cold", table) == "pwl"
    assert lane.stimulus_for("tt", "[max_step_ps]\ntt = 3\n") == "pwl"


@pytest.mark.parametrize("table", ['[stimulus]\ntt = "pulse"\n', "[stimulus]\ntt = 1\n", "[stimulus\n"])
def test_step_table_refuses_unknown_stimulus(table):
    with pytest.raises(Exception):
        lane.stimulus_for("tt", table)


def test_corner_key_names_doubled_wires():
    assert lane.corner_key("ss_hot", 1.0) == "ss_hot"
    assert lane.corner_key("ss_hot", 2.0) == "ss_hot_wire2x"
    with pytest.raises(RuntimeError):
        lane.corner_key("ss_hot", 1.5)


CODES = {"pole": 0, "mix": 4, "tap": 10, "trim_i": 0, "trim_q": 0, "trim_e": 0, "margin": 0, "cal_en": 0}


def deck(**options):
    return lane.build_deck("tt", "header.spice", "cells.spice", ["rx_lane.sp"], 0.7, 160e-12, CODES, 40e-12,
                           initial="initial.inc", **options)


def test_deck_carries_its_maximum_step():
    text, run = deck(max_step=2e-12)
    assert re.search(r"^tran 1p \S+ 0 2\.0000e-12$", text, re.M)
    assert run["max_step_s"] == 2e-12


def test_transient_solves_internal_nodes_from_the_initial_conditions():
    # uic would start the devices' internal nodes at 0 V (doc/failures/ctle_input-cm-error-junctions.md)
    text, _ = deck()
    assert ".include initial.inc" in text
    assert not re.search(r"^tran .*\buic\b", text, re.M)


# longer runs (--run-ui)

def test_long_transient_is_checked_against_its_own_length(tmp_path):
    data = tmp_path / "lane.dat"
    data.write_text(f"time v\n0 0\n{lane.RUN_UI * lane.UI:.6e} 0\n")
    with pytest.raises(RuntimeError):
        lane.check_run_length(data, tmp_path, 1104)
    data.write_text(f"time v\n0 0\n{1104 * lane.UI:.6e} 0\n")
    lane.check_run_length(data, tmp_path, 1104)


def test_run_length_option():
    assert lane.run_length("208") == 208
    assert lane.run_length("1104") == 1104
    for text in ("207", "100", "1104.5", "long", ""):
        with pytest.raises(argparse.ArgumentTypeError):
            lane.run_length(text)


@pytest.mark.parametrize("run_ui, compared", [(208, 144), (1104, 1040)])
def test_compared_bits_follow_the_run_length(run_ui, compared):
    from benches import measure

    # word clock slots and latency of the signoff run at tt
    _, description = lane.build_deck("tt", "header.spice", "cells.spice", [], 0.7, 37e-12,
                                     {"pole": 0, "mix": 3, "tap": 17, "trim_i": 0, "trim_q": 0,
                                      "trim_e": 0, "margin": 63}, 0.0, run_ui=run_ui)
    description["e_threshold_mv"] = 154.0
    run = measure.run_from_description(description)
    latency = 36
    slots = np.arange(-5, len(run.sent), 16)
    positions = slots[:, None] - 15 + np.arange(16) - latency
    bits = np.where((positions >= 0) & (positions < len(run.sent)),
                    run.sent[np.clip(positions, 0, len(run.sent) - 1)], 0)
    words = measure.Words(times=run.t0 + slots * run.ui, slots=slots, bits=bits)
    errors = measure.bit_errors(None, run, words)
    assert errors.latency_ui == latency and errors.bit_errors == 0
    assert errors.bits_checked == compared


def test_step_table_serves_every_signoff_case():
    table = lane.STEP_TABLE.read_text()
    for key in ("tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_wire2x", "ss_cold_wire2x"):
        assert lane.max_step_for(key, table) in (1e-12, 2e-12, 3e-12)
        assert lane.stimulus_for(key, table) in lane.STIMULUS_FORMS
