"""Coupled RLGC channel of the host trace and connector, with its SPICE form."""

import argparse
import dataclasses
import math
import os
import sys
import warnings

# Batched 4 x 4 algebra gains nothing from BLAS threads, so keep to one core.
for _variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

import numpy
import scipy.linalg
import skrf
import skrf.vectorFitting

SPEED_OF_LIGHT = 299792458.0
VACUUM_PERMEABILITY = 4e-7 * math.pi
REFERENCE_OHM = 50.0
REFERENCE_FREQUENCY = 1e9
NYQUIST = 6.25e9

# dielectric pole band of the wideband Debye model
DEBYE_LOW = 1e3
DEBYE_HIGH = 1e12

PORTS = ("vin_p", "vin_n", "ain_p", "ain_n", "vout_p", "vout_n", "aout_p", "aout_n")


@dataclasses.dataclass(frozen=True)
class Section:
    """One uniform stretch of four coupled conductors over a return plane.

    Conductors are ordered victim p, victim n, aggressor p, aggressor n. The
    inductance matrix is that of round wires at `positions` and `height` over
    the plane; the capacitance matrix follows from it with one effective
    permittivity for the capacitance to the plane and a lower one for the
    capacitance between conductors, whose field runs partly in air.
    """

    name: str
    length: float                   # m
    positions: tuple                # m, conductor centres across the board
    height: float                   # m, centre above the return plane
    radius: float                   # m, round wire of the same inductance as the strip
    permittivity_self: float        # effective, to the plane
    permittivity_mutual: float      # effective, between conductors
    resistance_dc: float = 0.0      # ohm/m per conductor
    resistance_1ghz: float = 0.0    # ohm/m per conductor, skin term at 1 GHz
    loss_tangent: float = 0.0       # at 1 GHz

    @property
    def lossless(self):
        return self.resistance_dc == 0 and self.resistance_1ghz == 0 and self.loss_tangent == 0


# Loss and crosstalk knobs. TRACE_LENGTH sets |Sdd21| at 6.25 GHz and
# PAIR_PITCH (victim n to aggressor p, centre to centre) sets the FEXT;
# `python -m model.channel --tune` solves both for the targets below.
TARGET_SDD21_DB = -14.0
TARGET_FEXT_DB = -28.0
TRACE_LENGTH = 0.33404
PAIR_PITCH = 0.29819e-3
INNER_PITCH = 0.2e-3


def host_trace(length=TRACE_LENGTH, pair_pitch=PAIR_PITCH):
    """Edge-coupled microstrip pairs, 90 µm by 17.5 µm copper on a lossy laminate."""
    return Section(
        name="trace",
        length=length,
        positions=(0.0, INNER_PITCH, INNER_PITCH + pair_pitch, 2 * INNER_PITCH + pair_pitch),
        height=0.1e-3,
        radius=30e-6,
        permittivity_self=3.4,
        permittivity_mutual=2.6,
        resistance_dc=10.9,
        resistance_1ghz=85.0,
        loss_tangent=0.025,
    )


CONNECTOR = Section(
    name="connector",
    length=8e-3,
    positions=(0.0, 1.0e-3, 2.0e-3, 3.0e-3),
    height=0.35e-3,
    radius=0.15e-3,
    permittivity_self=3.3,
    permittivity_mutual=3.3,
)


def channel_sections(length=TRACE_LENGTH, pair_pitch=PAIR_PITCH):
    """Sections from the transmitter (vin, ain) to the receiver (vout, aout)."""
    return (host_trace(length, pair_pitch), CONNECTOR)


# per-unit-length parameters

def inductance(section):
    """External inductance matrix (H/m)."""
    positions = numpy.asarray(section.positions)
    distance = numpy.abs(positions[:, None] - positions[None, :])
    numpy.fill_diagonal(distance, 1.0)
    matrix = VACUUM_PERMEABILITY / (4 * math.pi) * numpy.log1p((2 * section.height / distance) ** 2)
    numpy.fill_diagonal(matrix, VACUUM_PERMEABILITY / (2 * math.pi) * math.log(2 * section.height / section.radius))
    return matrix


def capacitance(section):
    """Maxwell capacitance matrix at the reference frequency (F/m)."""
    weight = numpy.full((4, 4), section.permittivity_mutual)
    numpy.fill_diagonal(weight, section.permittivity_self)
    return weight * numpy.linalg.inv(inductance(section)) / SPEED_OF_LIGHT ** 2


def internal_impedance(section, frequency):
    """Conductor impedance per metre, R_dc below the skin onset and (1 + j) R_1GHz sqrt(f / 1 GHz) above it."""
    if section.resistance_1ghz == 0:
        return numpy.full(numpy.shape(frequency), section.resistance_dc, dtype=complex)
    onset = 0.5 * (section.resistance_dc / section.resistance_1ghz) ** 2 * REFERENCE_FREQUENCY
    return section.resistance_dc * numpy.sqrt(1 + 1j * frequency / onset)


def permittivity(section, frequency):
    """Complex permittivity over its value at 1 GHz (wideband Debye, causal).

    The loss tangent stays within 7 % of its 1 GHz value from 10 MHz to
    40 GHz, so G rises in proportion to f, and the real part falls by about
    4 % a decade as causality requires.
    """
    if section.loss_tangent == 0:
        return numpy.ones_like(frequency, dtype=complex)
    span = math.atan(REFERENCE_FREQUENCY / DEBYE_LOW) - math.atan(REFERENCE_FREQUENCY / DEBYE_HIGH)
    step = section.loss_tangent * math.log(10) / span

    def dispersion(f):
        return step * numpy.log10((DEBYE_HIGH + 1j * f) / (DEBYE_LOW + 1j * f))

    return 1 - dispersion(REFERENCE_FREQUENCY).real + dispersion(numpy.asarray(frequency, dtype=float))


def per_unit_length(section, frequency):
    """Series impedance Z and shunt admittance Y matrices (F x 4 x 4).

    The conductor loss is taken proportional to the inductance matrix, R(f) =
    r(f) L / L11, so that the loss shares the lossless modes; its mutual terms
    stand for the shared return path.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    inductance_matrix = inductance(section)
    loss = internal_impedance(section, frequency) / inductance_matrix[0, 0]
    series = (1j * omega + loss)[:, None, None] * inductance_matrix
    shunt = (1j * omega * permittivity(section, frequency))[:, None, None] * capacitance(section)
    return series, shunt


# exact line

def chain_matrix(section, frequency):
    """Chain matrix [V(l); I(l)] = Phi [V(0); I(0)] of the coupled line (F x 8 x 8)."""
    series, shunt = per_unit_length(section, frequency)
    eigenvalues, vectors = numpy.linalg.eig(series @ shunt)
    gamma = numpy.sqrt(eigenvalues)
    gamma = numpy.where(gamma.real < 0, -gamma, gamma)
    inverse = numpy.linalg.inv(vectors)
    argument = gamma * section.length
    small = numpy.abs(argument) < 1e-9
    sinh_over_gamma = numpy.where(small, section.length, numpy.sinh(argument) / numpy.where(small, 1, gamma))
    cosh = vectors @ (numpy.cosh(argument)[:, :, None] * inverse)
    sinh = vectors @ (sinh_over_gamma[:, :, None] * inverse)
    return numpy.block([
        [cosh, -sinh @ series],
        [-shunt @ sinh, numpy.swapaxes(cosh, 1, 2)],
    ])


def scattering_from_chain(chain, reference=REFERENCE_OHM):
    """S-matrix of a cascade from its chain matrix, ports 1 to 4 at z = 0 and 5 to 8 at z = l.

    Solved with voltage waves (V = a + b, Z0 I = a - b) rather than through the
    admittance matrix, which a lossless short at DC would make singular.
    """
    a, b = chain[:, :4, :4], chain[:, :4, 4:] / reference
    c, d = chain[:, 4:, :4] * reference, chain[:, 4:, 4:]
    unit = numpy.broadcast_to(numpy.eye(4), a.shape)
    left = numpy.block([[a - b, -unit], [c - d, -unit]])
    right = numpy.block([[-(a + b), unit], [-(c + d), -unit]])
    return numpy.linalg.solve(left, right)


def frequency_grid(stop=40e9, step=10e6):
    """Uniform grid from DC, as the pulse response needs."""
    count = int(round(stop / step)) + 1
    return skrf.Frequency.from_f(numpy.arange(count) * step, unit="Hz")


def _network_from_chains(chains, frequency, name):
    total = chains[0]
    for chain in chains[1:]:
        total = chain @ total
    return skrf.Network(frequency=frequency, s=scattering_from_chain(total), z0=REFERENCE_OHM, name=name,
                        port_names=list(PORTS))


def network(frequency=None, sections=None):
    """Single-ended 8-port of the channel, 50 ohm ports in the order of PORTS.

    Ports 1 to 4 are the transmitter end (victim p, n, aggressor p, n) and
    ports 5 to 8 the receiver end in the same order.
    """
    if frequency is None:
        frequency = frequency_grid()
    if sections is None:
        sections = channel_sections()
    chains = [chain_matrix(section, frequency.f) for section in sections]
    return _network_from_chains(chains, frequency, "channel")


def mixed_mode(single_ended):
    """Mixed-mode 8-port: differential victim near, victim far, aggressor near, aggressor far, then the common modes.

    Differential ports are 100 ohm and common-mode ports 25 ohm, so Sdd21 is
    s[:, 1, 0] and the FEXT (aggressor near end to victim far end) is s[:, 1, 2].
    """
    order = [0, 1, 4, 5, 2, 3, 6, 7]
    result = single_ended.copy()
    result.s = single_ended.s[:, order][:, :, order]
    result.z0 = single_ended.z0[:, order]
    result.port_names = [single_ended.port_names[i] for i in order]
    result.se2gmm(p=4)
    return result


def _db(value):
    return 20 * numpy.log10(numpy.abs(value))


def figures(single_ended=None):
    """Channel figures at 6.25 GHz and DC, from the scikit-rf network."""
    if single_ended is None:
        single_ended = network()
    mixed = mixed_mode(single_ended)
    frequency = single_ended.f
    nyquist = int(numpy.argmin(numpy.abs(frequency - NYQUIST)))
    if abs(frequency[nyquist] - NYQUIST) > 1.0:
        raise ValueError("frequency grid misses 6.25 GHz")
    through = mixed.s[:, 1, 0]
    phase = numpy.unwrap(numpy.angle(through))
    return {
        "sdd21_db": float(_db(through[nyquist])),
        "fext_db": float(_db(mixed.s[nyquist, 1, 2])),
        "next_db": float(_db(mixed.s[nyquist, 0, 2])),
        "sdd11_db": float(_db(mixed.s[nyquist, 0, 0])),
        "dc_loss_db": float(_db(through[0])),
        "flight_ns": float(-phase[nyquist] / (2 * math.pi * NYQUIST) * 1e9),
    }


# pulse response

def transfer(single_ended, source_ohm=REFERENCE_OHM, load_ohm=REFERENCE_OHM, load_farad=0.0, aggressor=False):
    """Victim far-end differential voltage per volt of open-circuit differential source.

    The driven pair (victim, or aggressor when `aggressor` is set) has a
    source of `source_ohm` per side; the other near-end pair is held by the
    same resistance. Every far-end conductor sees `load_ohm` in parallel with
    `load_farad` to ground.
    """
    frequency = single_ended.f
    reference = single_ended.z0[:, :, None]
    omega = 2 * math.pi * frequency
    impedance = numpy.empty((len(frequency), 8), dtype=complex)
    impedance[:, :4] = source_ohm
    impedance[:, 4:] = (load_ohm / (1 + 1j * omega * load_ohm * load_farad))[:, None]
    reflection = (impedance[..., None] - reference) / (impedance[..., None] + reference)
    source = numpy.zeros(8)
    first = 2 if aggressor else 0
    source[first], source[first + 1] = 0.5, -0.5

    # voltage waves: a = reflection b + incident, b = S a
    incident = source * reference[..., 0] / (reference[..., 0] + impedance)
    system = numpy.eye(8) - single_ended.s * reflection[:, None, :, 0]
    outgoing = numpy.linalg.solve(system, (single_ended.s @ incident[..., None]))[..., 0]
    voltage = outgoing + reflection[..., 0] * outgoing + incident
    return voltage[:, 4] - voltage[:, 5]


def pulse_spectrum(frequency, ui, edge):
    """Spectrum of a unit trapezoid that starts rising at t = 0, with linear 0-100 % edges and width ui at 50 %."""
    if not 0 < edge <= ui:
        raise ValueError("edge must be positive and no longer than the UI")
    return (ui * numpy.sinc(frequency * ui) * numpy.sinc(frequency * edge)
            * numpy.exp(-1j * math.pi * frequency * (ui + edge)))


def pulse_response(ui=80e-12, edge=20e-12, source_ohm=REFERENCE_OHM, load_ohm=REFERENCE_OHM, load_farad=0.0,
                   amplitude=1.0, aggressor=False, single_ended=None, time_step=0.5e-12):
    """Differential far-end response to one bit of the victim (or aggressor) transmitter.

    The bit is `amplitude` volts of open-circuit differential source for one UI
    with linear edges of `edge` (0 to 100 %), starting at t = 0. Returns time
    and voltage over one period of the network's frequency step.
    """
    if single_ended is None:
        single_ended = network()
    frequency = single_ended.f
    spacing = numpy.diff(frequency)
    if frequency[0] != 0 or not numpy.allclose(spacing, spacing[0]):
        raise ValueError("pulse response needs a uniform frequency grid from DC")
    step = spacing[0]
    spectrum = amplitude * transfer(single_ended, source_ohm, load_ohm, load_farad, aggressor)
    spectrum *= pulse_spectrum(frequency, ui, edge)
    samples = int(round(1 / (step * time_step)))
    samples += samples % 2
    if samples // 2 + 1 < len(frequency):
        raise ValueError("time step too coarse for the frequency grid")
    voltage = numpy.fft.irfft(spectrum, samples) * samples * step
    return numpy.arange(samples) / (samples * step), voltage


# modal form

def modes(section):
    """Constant modal transform of a section.

    Returns the voltage transform T (V = T Vm, I = T^-T Im, unit-norm columns)
    and the modal inductance and capacitance per metre. Because R follows L
    and G follows C, T diagonalises Z and Y at every frequency.
    """
    inductance_matrix = inductance(section)
    capacitance_matrix = capacitance(section)
    inverse = numpy.linalg.inv(inductance_matrix)
    _, vectors = scipy.linalg.eigh(inverse, capacitance_matrix)
    transform = vectors / numpy.linalg.norm(vectors, axis=0)
    transform *= numpy.sign(transform[numpy.argmax(numpy.abs(transform), axis=0), range(4)])
    transform_inverse = numpy.linalg.inv(transform)
    modal_inductance = transform_inverse @ inductance_matrix @ transform_inverse.T
    modal_capacitance = transform.T @ capacitance_matrix @ transform
    for matrix in (modal_inductance, modal_capacitance):
        off_diagonal = matrix - numpy.diag(numpy.diag(matrix))
        if numpy.max(numpy.abs(off_diagonal)) > 1e-9 * numpy.max(numpy.abs(matrix)):
            raise ArithmeticError(f"{section.name}: modal transform does not diagonalise L and C")
    return transform, numpy.diag(modal_inductance), numpy.diag(modal_capacitance)


def modal_line(section, frequency):
    """Characteristic admittance and propagation exp(-gamma l) of each mode (F x 4)."""
    frequency = numpy.asarray(frequency, dtype=float)
    transform, modal_inductance, modal_capacitance = modes(section)
    omega = 2 * math.pi * frequency
    loss = internal_impedance(section, frequency) / inductance(section)[0, 0]
    series = (1j * omega + loss)[:, None] * modal_inductance
    shunt = (1j * omega * permittivity(section, frequency))[:, None] * modal_capacitance
    gamma = numpy.sqrt(series * shunt)
    gamma = numpy.where(gamma.real < 0, -gamma, gamma)
    nonzero = numpy.abs(gamma) > 0
    admittance = numpy.where(nonzero, shunt / numpy.where(nonzero, gamma, 1), 0)
    return admittance, numpy.exp(-gamma * section.length)


def modal_chain(transform, admittance, propagation):
    """Conductor chain matrix from modal characteristic admittance and propagation (F x 8 x 8)."""
    cosh = 0.5 * (1 / propagation + propagation)
    sinh = 0.5 * (1 / propagation - propagation)
    current_transform = numpy.linalg.inv(transform).T
    voltage_back = numpy.linalg.inv(transform)
    current_back = transform.T

    def conductor(left, diagonal, right):
        return left @ (diagonal[:, :, None] * right)

    return numpy.block([
        [conductor(transform, cosh, voltage_back), conductor(transform, -sinh / admittance, current_back)],
        [conductor(current_transform, -sinh * admittance, voltage_back), conductor(current_transform, cosh, current_back)],
    ])


# rational fits for the SPICE form

@dataclasses.dataclass
class Rational:
    """d + sum r / (s - p); a complex pole stands for itself and its conjugate."""

    poles: numpy.ndarray
    residues: numpy.ndarray
    constant: float = 0.0

    def __call__(self, frequency):
        s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
        response = numpy.full(s.shape, self.constant, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            response += residue / (s - pole)
            if pole.imag != 0:
                response += numpy.conj(residue) / (s - numpy.conj(pole))
        return response

    @property
    def order(self):
        return int(sum(2 if pole.imag else 1 for pole in self.poles))


@dataclasses.dataclass
class ModalFit:
    """SPICE form of one section: modal transform, delays and fitted functions per mode."""

    name: str
    transform: numpy.ndarray
    delay: numpy.ndarray
    admittance: list          # Rational, REFERENCE_OHM * Yc
    propagation: list         # Rational, exp(-gamma l) with the delay taken out
    error: dict

    def chain(self, frequency):
        frequency = numpy.asarray(frequency, dtype=float)
        admittance = numpy.stack([fit(frequency) for fit in self.admittance], axis=1) / REFERENCE_OHM
        delay = numpy.exp(-2j * math.pi * frequency[:, None] * self.delay)
        propagation = numpy.stack([fit(frequency) for fit in self.propagation], axis=1) * delay
        return modal_chain(self.transform, admittance, propagation)


ADMITTANCE_POLES = (6, 1)       # real, complex pairs
PROPAGATION_POLES = (3, 7)
FIT_STOP = 40e9


def _vector_fit(frequency, data, poles, constant, enforce_dc):
    reference = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=data[:, None, None])
    fitter = skrf.vectorFitting.VectorFitting(reference)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=poles[0], n_poles_cmplx=poles[1], init_pole_spacing="log",
                          fit_constant=constant, enforce_dc=enforce_dc)
    fit = Rational(numpy.array(fitter.poles), numpy.array(fitter.residues[0]), float(fitter.constant_coeff[0].real))
    if numpy.any(fit.poles.real >= 0):
        raise ArithmeticError("vector fit returned an unstable pole")
    return fit, float(numpy.max(numpy.abs(fit(frequency) - data)))


def fit_section(section):
    """Fit each mode's characteristic admittance and delay-free propagation.

    The delay of each mode is scanned for the smallest error of the
    propagation fit. Delays longer than the wave front leave a non-causal
    remainder, and much shorter ones leave too much phase for the poles.
    """
    transform, modal_inductance, modal_capacitance = modes(section)
    front = section.length * numpy.sqrt(modal_inductance * modal_capacitance)
    if section.lossless:
        admittance = [Rational(numpy.zeros(0, complex), numpy.zeros(0, complex), float(REFERENCE_OHM * numpy.sqrt(c / l)))
                      for l, c in zip(modal_inductance, modal_capacitance)]
        propagation = [Rational(numpy.zeros(0, complex), numpy.zeros(0, complex), 1.0) for _ in range(4)]
        return ModalFit(section.name, transform, front, admittance, propagation, {"admittance": 0.0, "propagation": 0.0})

    low = numpy.logspace(3, 8, 50, endpoint=False)
    band = numpy.arange(0.1e9, FIT_STOP + 1, 50e6)
    admittance_data, _ = modal_line(section, numpy.concatenate([low, band]))
    frequency = numpy.concatenate([[0.0], low, band])
    _, propagation_data = modal_line(section, frequency)

    # delay at 50 GHz, then the scan
    probe = numpy.linspace(0, 50e9, 2001)[1:]
    phase = numpy.unwrap(numpy.angle(modal_line(section, probe)[1]), axis=0)[-1]
    high_delay = -phase / (2 * math.pi * probe[-1])

    delays, admittance, propagation = [], [], []
    errors = {"admittance": 0.0, "propagation": 0.0}
    for mode in range(4):
        fit, error = _vector_fit(numpy.concatenate([low, band]), REFERENCE_OHM * admittance_data[:, mode],
                                 ADMITTANCE_POLES, True, False)
        admittance.append(fit)
        errors["admittance"] = max(errors["admittance"], error)
        best = None
        for advance in numpy.arange(0, 41e-12, 5e-12):
            delay = high_delay[mode] - advance
            remainder = propagation_data[:, mode] * numpy.exp(2j * math.pi * frequency * delay)
            fit, error = _vector_fit(frequency, remainder, PROPAGATION_POLES, False, True)
            if best is None or error < best[2]:
                best = (delay, fit, error)
        delays.append(best[0])
        propagation.append(best[1])
        errors["propagation"] = max(errors["propagation"], best[2])
    return ModalFit(section.name, transform, numpy.array(delays), admittance, propagation, errors)


def spice_fits(sections=None):
    """Modal fits of every section, in order from the transmitter."""
    if sections is None:
        sections = channel_sections()
    return [fit_section(section) for section in sections]


def fitted_network(fits, frequency=None):
    """Single-ended 8-port of the SPICE form, computed from its fits."""
    if frequency is None:
        frequency = frequency_grid()
    return _network_from_chains([fit.chain(frequency.f) for fit in fits], frequency, "channel_spice")


# SPICE form

STATE_SIEMENS = 1e-3
SPICE_TOLERANCE = 2e-3          # largest |Sdd21| error of the SPICE form above DC


class _Netlist:
    def __init__(self):
        self.lines = []
        self.count = 0

    def name(self, kind):
        self.count += 1
        return f"{kind}{self.count}"

    def add(self, line):
        self.lines.append(line)

    def signal(self, node, terms):
        """Node of 1 ohm to ground carrying sum(weight * v(control))."""
        self.add(f"{self.name('R')} {node} 0 1")
        for control, weight in terms:
            if weight != 0:
                self.add(f"{self.name('G')} 0 {node} {control} 0 {weight:.10g}")

    def rational(self, prefix, source, output, fit):
        """output = fit(s) * source, built from RC states and transconductances."""
        terms = [(source, fit.constant)]
        for index, (pole, residue) in enumerate(zip(fit.poles, fit.residues)):
            magnitude = abs(pole)
            capacitance = STATE_SIEMENS / magnitude
            if pole.imag == 0:
                node = f"{prefix}s{index}"
                self.add(f"{self.name('C')} {node} 0 {capacitance:.10g}")
                self.add(f"{self.name('R')} {node} 0 {1 / STATE_SIEMENS:.10g}")
                self.add(f"{self.name('G')} 0 {node} {source} 0 {STATE_SIEMENS:.10g}")
                terms.append((node, residue.real / magnitude))
            else:
                real, imaginary = f"{prefix}s{index}r", f"{prefix}s{index}i"
                damping = -pole.real / magnitude * STATE_SIEMENS
                rotation = pole.imag / magnitude * STATE_SIEMENS
                for node in (real, imaginary):
                    self.add(f"{self.name('C')} {node} 0 {capacitance:.10g}")
                    self.add(f"{self.name('R')} {node} 0 {1 / damping:.10g}")
                self.add(f"{self.name('G')} 0 {real} {source} 0 {STATE_SIEMENS:.10g}")
                self.add(f"{self.name('G')} 0 {real} {imaginary} 0 {-rotation:.10g}")
                self.add(f"{self.name('G')} 0 {imaginary} {real} 0 {rotation:.10g}")
                terms.append((real, 2 * residue.real / magnitude))
                terms.append((imaginary, -2 * residue.imag / magnitude))
        self.signal(output, terms)


def _spice_section(netlist, prefix, fit, near, far):
    """Method of characteristics per mode: Norton admittance Yc at each end, delayed waves between them.

    Signals are voltages on internal nodes; a modal current i is carried as
    REFERENCE_OHM * i. With I = Yc V - J at each end, the wave sent is 2 Yc V - J
    and the other end's J is that wave, delayed by an ideal line and filtered.
    """
    inverse = numpy.linalg.inv(fit.transform)
    current = inverse.T
    ends = {"a": near, "b": far}
    netlist.add(f"* {fit.name}: {len(fit.delay)} modes, delays "
                + " ".join(f"{delay * 1e12:.2f}p" for delay in fit.delay))
    for end, nodes in ends.items():
        for mode in range(4):
            voltage = f"{prefix}{end}v{mode}"
            netlist.signal(voltage, [(node, inverse[mode, k]) for k, node in enumerate(nodes)])
            netlist.rational(f"{prefix}{end}y{mode}", voltage, f"{prefix}{end}y{mode}", fit.admittance[mode])
    for end, other in (("a", "b"), ("b", "a")):
        for mode in range(4):
            admittance, received = f"{prefix}{end}y{mode}", f"{prefix}{end}j{mode}"
            netlist.signal(f"{prefix}{end}w{mode}", [(admittance, 2.0), (received, -1.0)])
            netlist.add(f"{netlist.name('E')} {prefix}{end}d{mode} 0 {prefix}{end}w{mode} 0 1")
            line_end = f"{prefix}{other}t{mode}"
            netlist.add(f"{netlist.name('T')} {prefix}{end}d{mode} 0 {line_end} 0 z0={REFERENCE_OHM:g} "
                        f"td={fit.delay[mode]:.12g} rel=10")
            netlist.add(f"{netlist.name('R')} {line_end} 0 {REFERENCE_OHM:g}")
            netlist.rational(f"{prefix}{other}h{mode}", line_end, f"{prefix}{other}j{mode}", fit.propagation[mode])
    for end, nodes in ends.items():
        for mode in range(4):
            netlist.signal(f"{prefix}{end}i{mode}", [(f"{prefix}{end}y{mode}", 1.0), (f"{prefix}{end}j{mode}", -1.0)])
        for k, node in enumerate(nodes):
            for mode in range(4):
                weight = current[k, mode] / REFERENCE_OHM
                if weight != 0:
                    netlist.add(f"{netlist.name('G')} {node} 0 {prefix}{end}i{mode} 0 {weight:.10g}")


def spice(fits=None):
    """Text of the SPICE subcircuit `channel`.

    Each section is written in modal form with ideal delay lines, so a
    transient costs little. The fitted functions keep their accuracy down to
    about 10 kHz; below that the SPICE channel tends to a lossless connection,
    so its DC loss is 0 dB against the model's 0.25 dB.
    """
    if fits is None:
        fits = spice_fits()
    netlist = _Netlist()
    netlist.add("* Generated by model/channel.py (python -m model.channel --spice); do not edit.")
    netlist.add("* Coupled host trace and connector: victim and aggressor pairs, skin and dielectric loss.")
    netlist.add("* Near end vin/ain (transmitter), far end vout/aout (receiver); ground is node 0.")
    netlist.add(".subckt channel " + " ".join(PORTS))
    boundaries = [list(PORTS[:4])]
    for index in range(1, len(fits)):
        boundaries.append([f"x{index}n{k}" for k in range(4)])
    boundaries.append(list(PORTS[4:]))
    for index, fit in enumerate(fits):
        _spice_section(netlist, f"s{index}", fit, boundaries[index], boundaries[index + 1])
    netlist.add(".ends channel")
    return "\n".join(netlist.lines) + "\n"


# scaling, plot and command line

def tune():
    """Trace length and pair pitch that meet the Sdd21 and FEXT targets at 6.25 GHz."""
    import scipy.optimize
    frequency = skrf.Frequency.from_f([0.0, NYQUIST], unit="Hz")

    def measure(length, pitch):
        return figures(network(frequency, channel_sections(length, pitch)))

    def length_for(pitch):
        return scipy.optimize.brentq(lambda length: measure(length, pitch)["sdd21_db"] - TARGET_SDD21_DB,
                                     0.05, 1.0, xtol=1e-6)

    pitch = scipy.optimize.brentq(lambda pitch: measure(length_for(pitch), pitch)["fext_db"] - TARGET_FEXT_DB,
                                  0.1e-3, 2e-3, xtol=1e-8)
    return length_for(pitch), pitch


def plot(path, single_ended=None):
    """PNG of |Sdd21| and FEXT to 20 GHz with the 6.25 GHz points marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    if single_ended is None:
        single_ended = network(frequency_grid(20e9, 25e6))
    mixed = mixed_mode(single_ended)
    gigahertz = single_ended.f / 1e9
    through, crosstalk = _db(mixed.s[:, 1, 0]), _db(mixed.s[:, 1, 2])
    nyquist = int(numpy.argmin(numpy.abs(single_ended.f - NYQUIST)))

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(gigahertz[1:], through[1:], label="|Sdd21| victim")
    axes.plot(gigahertz[1:], crosstalk[1:], label="FEXT aggressor to victim")
    for values, colour in ((through, "C0"), (crosstalk, "C1")):
        axes.plot(gigahertz[nyquist], values[nyquist], "o", color=colour)
        axes.annotate(f"{values[nyquist]:.1f} dB", (gigahertz[nyquist], values[nyquist]),
                      textcoords="offset points", xytext=(6, 6))
    axes.axvline(NYQUIST / 1e9, color="0.6", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 20)
    axes.set_ylim(-70, 2)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title("Channel, 50 Ω per side")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "model/channel.py (python -m model.channel --plot)"})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.channel", description=__doc__)
    parser.add_argument("--spice", metavar="FILE", help="write the SPICE subcircuit")
    parser.add_argument("--plot", metavar="FILE", help="write the |Sdd21| and FEXT plot (PNG)")
    parser.add_argument("--figures", action="store_true", help="print the channel figures")
    parser.add_argument("--tune", action="store_true", help="solve trace length and pair pitch for the targets")
    arguments = parser.parse_args(argv)
    if not (arguments.spice or arguments.plot or arguments.figures or arguments.tune):
        parser.error("nothing to do")

    if arguments.tune:
        length, pitch = tune()
        print(f"trace_length_m = {length:.6g}")
        print(f"pair_pitch_m = {pitch:.6g}")
    if arguments.figures:
        for name, value in figures().items():
            print(f"{name} = {value:.4f}")
    if arguments.spice:
        fits = spice_fits()
        model, fitted = mixed_mode(network()), mixed_mode(fitted_network(fits))
        error = numpy.max(numpy.abs(model.s[1:, 1, 0] - fitted.s[1:, 1, 0]))
        if error > SPICE_TOLERANCE:
            raise SystemExit(f"SPICE form misses Sdd21 by {error:.2e}, more than {SPICE_TOLERANCE:g}")
        with open(arguments.spice, "w") as stream:
            stream.write(spice(fits))
        print(f"{arguments.spice}: Sdd21 of the SPICE form within {error:.2e} of the model above DC")
    if arguments.plot:
        plot(arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
