"""Channel model inputs that must fail, each next to the nearest one that must not."""

import dataclasses
import math
import pathlib
import sys

import numpy
import pytest
import skrf

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

UI = 80e-12
EDGE = 20e-12


@pytest.fixture(scope="module")
def small_network():
    return channel.network(channel.frequency_grid(1e9, 10e6))


@pytest.fixture(scope="module")
def full_network():
    return channel.network()


def grid(points):
    return skrf.Frequency.from_f(numpy.asarray(points, dtype=float), unit="Hz")


# pulse spectrum

@pytest.mark.parametrize("edge", [0.0, -EDGE, UI * (1 + 1e-9), 2 * UI, math.nan])
def test_pulse_spectrum_rejects_bad_edge(edge):
    with pytest.raises(ValueError, match="edge"):
        channel.pulse_spectrum(numpy.array([0.0, 1e9]), UI, edge)


def test_pulse_spectrum_takes_edge_of_one_ui():
    spectrum = channel.pulse_spectrum(numpy.array([0.0, 1e9]), UI, UI)
    assert spectrum[0] == pytest.approx(UI)


def test_pulse_spectrum_rejects_negative_ui():
    with pytest.raises(ValueError, match="edge"):
        channel.pulse_spectrum(numpy.array([0.0, 1e9]), -UI, EDGE)


# pulse response

def test_pulse_response_needs_dc():
    shifted = channel.network(grid(numpy.arange(1, 102) * 10e6))
    with pytest.raises(ValueError, match="uniform frequency grid from DC"):
        channel.pulse_response(single_ended=shifted)


def test_pulse_response_needs_uniform_grid():
    points = numpy.arange(101) * 10e6
    points[50] += 1e6
    with pytest.raises(ValueError, match="uniform frequency grid from DC"):
        channel.pulse_response(single_ended=channel.network(grid(points)))


def test_pulse_response_time_step_limit(small_network):
    # 101 points to 1 GHz need 200 samples of 500 ps, so 505 ps is too coarse
    time, _ = channel.pulse_response(single_ended=small_network, time_step=500e-12)
    assert len(time) == 200
    with pytest.raises(ValueError, match="time step too coarse"):
        channel.pulse_response(single_ended=small_network, time_step=505e-12)


def test_pulse_response_of_the_full_grid_at_12_5_ps(full_network):
    time, _ = channel.pulse_response(single_ended=full_network, time_step=12.5e-12)
    assert len(time) == 8000
    with pytest.raises(ValueError, match="time step too coarse"):
        channel.pulse_response(single_ended=full_network, time_step=12.6e-12)


# figures

@pytest.mark.parametrize("nyquist", [6.2e9, channel.NYQUIST + 2.0, channel.NYQUIST - 2.0])
def test_figures_need_6_25_ghz(nyquist):
    with pytest.raises(ValueError, match="misses 6.25 GHz"):
        channel.figures(channel.network(grid([0.0, nyquist])))


def test_figures_take_6_25_ghz_within_one_hertz():
    figures = channel.figures(channel.network(grid([0.0, channel.NYQUIST + 0.5])))
    assert figures["sdd21_db"] == pytest.approx(channel.TARGET_SDD21_DB, abs=0.3)


# modal form

def test_modes_reject_a_transform_that_does_not_diagonalise(monkeypatch):
    # a solver that hands back the conductor basis unchanged
    def identity(a, b):
        return numpy.ones(len(a)), numpy.eye(len(a))

    monkeypatch.setattr(channel.scipy.linalg, "eigh", identity)
    with pytest.raises(ArithmeticError, match="does not diagonalise"):
        channel.modes(channel.host_trace())


def test_modes_of_uncoupled_conductors_pass_the_check(monkeypatch):
    # 10 m apart at 0.1 mm over the plane, the coupling is below the check's 1e-9
    far_apart = dataclasses.replace(channel.host_trace(), positions=(0.0, 10.0, 20.0, 30.0))

    def identity(a, b):
        return numpy.ones(len(a)), numpy.eye(len(a))

    monkeypatch.setattr(channel.scipy.linalg, "eigh", identity)
    transform, _, _ = channel.modes(far_apart)
    assert numpy.array_equal(transform, numpy.eye(4))


def test_overlapping_conductors_fail():
    section = dataclasses.replace(channel.host_trace(), positions=(0.0, 1e-6, 1e-3, 1.001e-3))
    with pytest.raises(numpy.linalg.LinAlgError):
        channel.modes(section)


# vector fit

class _FakeFitting:
    poles = numpy.array([-1e9 + 0j, -2e9 + 3e9j])

    def __init__(self, network):
        self.residues = numpy.array([[1e9 + 0j, 1e8 + 1e8j]])
        self.constant_coeff = numpy.array([0.5])

    def vector_fit(self, **options):
        pass


def test_vector_fit_rejects_unstable_pole(monkeypatch):
    frequency = numpy.linspace(0, 1e9, 11)
    monkeypatch.setattr(channel.skrf.vectorFitting, "VectorFitting", _FakeFitting)
    fit, _ = channel._vector_fit(frequency, numpy.ones(11, complex), (1, 1), True, False)
    assert fit.order == 3

    class Unstable(_FakeFitting):
        poles = numpy.array([-1e9 + 0j, 2e6 + 3e9j])

    monkeypatch.setattr(channel.skrf.vectorFitting, "VectorFitting", Unstable)
    with pytest.raises(ArithmeticError, match="unstable pole"):
        channel._vector_fit(frequency, numpy.ones(11, complex), (1, 1), True, False)

    class Marginal(_FakeFitting):
        poles = numpy.array([0j, -2e9 + 3e9j])

    monkeypatch.setattr(channel.skrf.vectorFitting, "VectorFitting", Marginal)
    with pytest.raises(ArithmeticError, match="unstable pole"):
        channel._vector_fit(frequency, numpy.ones(11, complex), (1, 1), True, False)


# command line

def test_command_line_with_nothing_to_do(capsys):
    with pytest.raises(SystemExit) as stop:
        channel.main([])
    assert stop.value.code == 2
    assert "nothing to do" in capsys.readouterr().err


def test_command_line_with_unknown_option(capsys):
    with pytest.raises(SystemExit) as stop:
        channel.main(["--spcie", "x.sp"])
    assert stop.value.code == 2


def _fake_spice_form(monkeypatch, full_network, scale, dc_error=0.0):
    """SPICE form whose S-parameters are the model's times `scale`, plus `dc_error` at DC only."""
    fitted = full_network.copy()
    fitted.s = fitted.s * scale
    fitted.s[0] += dc_error
    monkeypatch.setattr(channel, "spice_fits", lambda: ["fits"])
    monkeypatch.setattr(channel, "fitted_network", lambda fits: fitted)
    monkeypatch.setattr(channel, "spice", lambda fits: "* stand-in\n")


def _largest_sdd21(full_network):
    return float(numpy.max(numpy.abs(channel.mixed_mode(full_network).s[1:, 1, 0])))


def test_spice_tolerance_check_fails_above_2e_3(monkeypatch, tmp_path, full_network):
    scale = 2.5e-3
    _fake_spice_form(monkeypatch, full_network, 1 - scale)
    output = tmp_path / "channel.sp"
    with pytest.raises(SystemExit) as stop:
        channel.main(["--spice", str(output)])
    expected = scale * _largest_sdd21(full_network)
    assert f"misses Sdd21 by {expected:.2e}" in str(stop.value.code)
    assert not output.exists()


def test_spice_tolerance_check_passes_below_2e_3(monkeypatch, tmp_path, full_network, capsys):
    scale = 1.5e-3
    _fake_spice_form(monkeypatch, full_network, 1 - scale, dc_error=0.5)
    output = tmp_path / "channel.sp"
    assert channel.main(["--spice", str(output)]) == 0
    assert output.read_text() == "* stand-in\n"
    expected = scale * _largest_sdd21(full_network)
    assert f"within {expected:.2e} of the model above DC" in capsys.readouterr().out
