"""Lane model parameters: the file that characterisation writes and the model reads."""

import argparse
import dataclasses
import json
import math
import pathlib
import sys

import numpy

SCHEMA = 2
POLES = range(4)
MIXES = range(8)
CODES = [(pole, mix) for pole in POLES for mix in MIXES]
GRID_STEP_HZ = 10e6
GRID_STOP_HZ = 40e9
SLICERS = ("i", "q", "e")


class ParamsError(ValueError):
    pass


def code_key(pole, mix):
    if pole not in POLES or mix not in MIXES:
        raise ValueError(f"no lane code pole {pole} mix {mix}")
    return f"p{pole}m{mix}"


KEYS = [code_key(pole, mix) for pole, mix in CODES]


@dataclasses.dataclass
class PadLoad:
    ohm_per_side: float
    farad_per_side: float


@dataclasses.dataclass
class FrontEnd:
    freq_hz: numpy.ndarray          # uniform, first point one step above DC
    pad_load: PadLoad
    response: dict                  # code key -> complex array, V(summer I diff) / V(pad diff)


@dataclasses.dataclass
class TapWave:
    time_s: numpy.ndarray           # from the deciding slicer's clock crossing, rising
    fraction: numpy.ndarray         # of the settled tap step

    def at(self, time_s):
        """Fraction at the times given, held at the first and last entries outside the table."""
        return numpy.interp(time_s, self.time_s, self.fraction)


def settled_tap():
    """A tap that is settled at every instant, the model's tap before the waveform was measured."""
    return TapWave(numpy.array([0.0, 1e-12]), numpy.ones(2))


@dataclasses.dataclass
class Params:
    corner: str
    process: str
    vdd: float
    temp_c: float
    res_scale: float
    cap_scale: float
    wire_scale: float
    ui_s: float
    front_end: FrontEnd
    large_signal: list
    tap_mv_per_lsb: float
    trim_mv_per_lsb: dict
    margin_mv_per_lsb: float
    clock_delay_s: float
    noise_rms_mv: dict
    noise_input_rms_uv: dict
    tap_wave: TapWave
    schema: int = SCHEMA
    origin: str = ""                # optional free text, kept by load and save

    def response(self, pole, mix):
        return self.front_end.response[code_key(pole, mix)]

    def noise_mv(self, pole, mix):
        return self.noise_rms_mv[code_key(pole, mix)]


# validation helpers

def _lookup(data, key, where):
    if not isinstance(data, dict):
        raise ParamsError(f"{where}: expected an object")
    if key not in data:
        raise ParamsError(f"{where}: missing key '{key}'")
    return data[key]


def _number(value, where, positive=False, minimum=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError(f"{where}: not a finite number ({value})")
    if positive and value <= 0:
        raise ParamsError(f"{where}: must be positive, got {value}")
    if minimum is not None and value < minimum:
        raise ParamsError(f"{where}: must be at least {minimum}, got {value}")
    return value


def _text(value, where):
    if not isinstance(value, str) or not value:
        raise ParamsError(f"{where}: expected a non-empty string")
    return value


def _per_code(data, where, minimum=None):
    if not isinstance(data, dict):
        raise ParamsError(f"{where}: expected an object keyed p{{pole}}m{{mix}}")
    return {key: _number(_lookup(data, key, where), f"{where}.{key}", minimum=minimum) for key in KEYS}


def _array(values, shape, where):
    """Finite numbers of the shape given, from nested lists."""
    try:
        array = numpy.array(values)
    except ValueError as error:
        raise ParamsError(f"{where}: ragged list") from error
    if array.shape != shape:
        raise ParamsError(f"{where}: expected shape {shape}, got {array.shape}")
    if array.dtype.kind not in "iuf":
        raise ParamsError(f"{where}: expected numbers only")
    array = array.astype(float)
    if not numpy.all(numpy.isfinite(array)):
        raise ParamsError(f"{where}: holds a number that is not finite")
    return array


def _grid(values, where):
    if not isinstance(values, list) or len(values) < 2:
        raise ParamsError(f"{where}: expected a list of frequencies")
    grid = _array(values, (len(values),), where)
    step = grid[1] - grid[0]
    if step <= 0 or numpy.max(numpy.abs(numpy.diff(grid) - step)) > 1e-6 * step:
        raise ParamsError(f"{where}: frequency grid is not uniform")
    if abs(grid[0] - step) > 1e-6 * step:
        raise ParamsError(f"{where}: grid must start one step above DC, starts at {grid[0]:g} Hz")
    return grid


def _tap_wave(data):
    where = "tap_wave"
    times = _lookup(data, "time_s", where)
    fractions = _lookup(data, "fraction", where)
    if not isinstance(times, list) or not isinstance(fractions, list) or len(times) < 2:
        raise ParamsError(f"{where}: expected lists time_s and fraction of two entries or more")
    time_s = _array(times, (len(times),), f"{where}.time_s")
    fraction = _array(fractions, (len(times),), f"{where}.fraction")
    if numpy.any(numpy.diff(time_s) <= 0):
        raise ParamsError(f"{where}.time_s: times must rise")
    if time_s[0] < 0 or time_s[0] > 5e-12:
        raise ParamsError(f"{where}.time_s: must start at the clock crossing, starts at {time_s[0]:g} s")
    if numpy.any(numpy.abs(fraction - 0.5) > 1.0):
        raise ParamsError(f"{where}.fraction: entries outside -0.5 .. 1.5 of the tap step")
    if abs(fraction[-1] - 1) > 0.05:
        raise ParamsError(f"{where}.fraction: ends at {fraction[-1]:g}, not settled at 1")
    return TapWave(time_s, fraction)


def _complex_list(values, count, where):
    pairs = _array(values, (count, 2), f"{where} ([re, im] pairs)")
    return pairs[:, 0] + 1j * pairs[:, 1]


# conversion

def from_dict(data):
    """Params from the parsed JSON, or ParamsError naming the first fault."""
    if not isinstance(data, dict):
        raise ParamsError("parameters: expected a JSON object")
    schema = _lookup(data, "schema", "parameters")
    if schema != SCHEMA or isinstance(schema, bool):
        raise ParamsError(f"parameters: schema {schema!r}, this model reads schema {SCHEMA}")

    front = _lookup(data, "front_end", "parameters")
    grid = _grid(_lookup(front, "freq_hz", "front_end"), "front_end.freq_hz")
    pad = _lookup(front, "pad_load", "front_end")
    pad_load = PadLoad(_number(_lookup(pad, "ohm_per_side", "pad_load"), "pad_load.ohm_per_side", positive=True),
                       _number(_lookup(pad, "farad_per_side", "pad_load"), "pad_load.farad_per_side", minimum=0.0))
    responses = _lookup(front, "response", "front_end")
    response = {key: _complex_list(_lookup(responses, key, "front_end.response"), len(grid),
                                   f"front_end.response.{key}") for key in KEYS}

    large_signal = _lookup(data, "large_signal", "parameters")
    if not isinstance(large_signal, list):
        raise ParamsError("large_signal: expected a list")
    checked = []
    for index, entry in enumerate(large_signal):
        where = f"large_signal[{index}]"
        pole = _lookup(entry, "pole", where)
        mix = _lookup(entry, "mix", where)
        if (pole, mix) not in CODES or isinstance(pole, bool) or isinstance(mix, bool):
            raise ParamsError(f"{where}: no lane code pole {pole!r} mix {mix!r}")
        checked.append({"pole": pole, "mix": mix,
                        "ratio_800_400": _number(_lookup(entry, "ratio_800_400", where), f"{where}.ratio_800_400"),
                        "ac_vs_tran_pct": _number(_lookup(entry, "ac_vs_tran_pct", where),
                                                  f"{where}.ac_vs_tran_pct")})

    trims = _lookup(data, "trim_mv_per_lsb", "parameters")
    origin = data.get("origin", "")
    if not isinstance(origin, str):
        raise ParamsError("origin: expected a string")

    return Params(
        schema=SCHEMA,
        corner=_text(_lookup(data, "corner", "parameters"), "corner"),
        process=_text(_lookup(data, "process", "parameters"), "process"),
        vdd=_number(_lookup(data, "vdd", "parameters"), "vdd", positive=True),
        temp_c=_number(_lookup(data, "temp_c", "parameters"), "temp_c"),
        res_scale=_number(_lookup(data, "res_scale", "parameters"), "res_scale", positive=True),
        cap_scale=_number(_lookup(data, "cap_scale", "parameters"), "cap_scale", positive=True),
        wire_scale=_number(_lookup(data, "wire_scale", "parameters"), "wire_scale", positive=True),
        ui_s=_number(_lookup(data, "ui_s", "parameters"), "ui_s", positive=True),
        front_end=FrontEnd(grid, pad_load, response),
        large_signal=checked,
        tap_mv_per_lsb=_number(_lookup(data, "tap_mv_per_lsb", "parameters"), "tap_mv_per_lsb", positive=True),
        trim_mv_per_lsb={name: _number(_lookup(trims, name, "trim_mv_per_lsb"), f"trim_mv_per_lsb.{name}",
                                       positive=True) for name in SLICERS},
        margin_mv_per_lsb=_number(_lookup(data, "margin_mv_per_lsb", "parameters"), "margin_mv_per_lsb",
                                  positive=True),
        clock_delay_s=_number(_lookup(data, "clock_delay_s", "parameters"), "clock_delay_s"),
        noise_rms_mv=_per_code(_lookup(data, "noise_rms_mv", "parameters"), "noise_rms_mv", minimum=0.0),
        noise_input_rms_uv=_per_code(_lookup(data, "noise_input_rms_uv", "parameters"), "noise_input_rms_uv",
                                     minimum=0.0),
        tap_wave=_tap_wave(_lookup(data, "tap_wave", "parameters")),
        origin=origin,
    )


def to_dict(params):
    front = params.front_end
    data = {
        "schema": SCHEMA,
        "corner": params.corner, "process": params.process, "vdd": params.vdd, "temp_c": params.temp_c,
        "res_scale": params.res_scale, "cap_scale": params.cap_scale, "wire_scale": params.wire_scale,
        "ui_s": params.ui_s,
        "front_end": {
            "freq_hz": [float(value) for value in front.freq_hz],
            "pad_load": {"ohm_per_side": front.pad_load.ohm_per_side,
                         "farad_per_side": front.pad_load.farad_per_side},
            "response": {key: [[float(value.real), float(value.imag)] for value in front.response[key]]
                         for key in KEYS},
        },
        "large_signal": [dict(entry) for entry in params.large_signal],
        "tap_mv_per_lsb": params.tap_mv_per_lsb,
        "trim_mv_per_lsb": {name: params.trim_mv_per_lsb[name] for name in SLICERS},
        "margin_mv_per_lsb": params.margin_mv_per_lsb,
        "clock_delay_s": params.clock_delay_s,
        "noise_rms_mv": {key: params.noise_rms_mv[key] for key in KEYS},
        "noise_input_rms_uv": {key: params.noise_input_rms_uv[key] for key in KEYS},
        "tap_wave": {"time_s": [float(value) for value in params.tap_wave.time_s],
                     "fraction": [float(value) for value in params.tap_wave.fraction]},
    }
    if params.origin:
        data["origin"] = params.origin
    return data


def load(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"{path}: cannot read ({error.strerror})") from error
    try:
        # NaN and Infinity are not JSON, so refuse them at parse time
        data = json.loads(text, parse_constant=_refuse_constant)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: not valid JSON ({error})") from error
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from error
    try:
        return from_dict(data)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from error


def _refuse_constant(name):
    raise ParamsError(f"non-finite number {name} in the file")


def save(params, path):
    data = to_dict(params)
    from_dict(data)
    pathlib.Path(path).write_text(json.dumps(data, allow_nan=False) + "\n")


# synthetic stand-in

EXAMPLE_POLES_HZ = (1.5e9, 2.5e9, 4e9, 6e9)
EXAMPLE_SUMMER_POLE_HZ = 15e9
EXAMPLE_COUPLING_HZ = 2e6
EXAMPLE_GAIN = 1.1
EXAMPLE_CORNERS = {
    "tt": ("tt", 0.700, 25.0, 1.00, 1.00),
    "ss_hot": ("ss", 0.665, 105.0, 1.15, 1.10),
    "ss_cold": ("ss", 0.665, -10.0, 1.15, 1.10),
    "ff_cold": ("ff", 0.735, -10.0, 0.85, 0.90),
}


def example_response(frequency, pole, mix, gain=EXAMPLE_GAIN):
    """Two-path CTLE at one code: mix eighths through a high-pass at the pole, the rest flat, one summer pole."""
    s = 1j * numpy.asarray(frequency, dtype=float)
    share = mix / 8
    high_pass = s / (EXAMPLE_POLES_HZ[pole] + s)
    coupling = s / (EXAMPLE_COUPLING_HZ + s)
    return gain * ((1 - share) + share * high_pass) / (1 + s / EXAMPLE_SUMMER_POLE_HZ) * coupling


def example(corner="tt"):
    """Synthetic parameters for tests and logic bench development.

    This is a stand-in built from a textbook CTLE, not a characterisation of
    the lane. The gain puts the main cursor near 150 mV at pole 0, mix 4.
    """
    if corner not in EXAMPLE_CORNERS:
        raise ValueError(f"no corner {corner!r}; one of {', '.join(EXAMPLE_CORNERS)}")
    process, vdd, temp_c, res_scale, cap_scale = EXAMPLE_CORNERS[corner]
    count = int(round(GRID_STOP_HZ / GRID_STEP_HZ))
    frequency = numpy.arange(1, count + 1) * GRID_STEP_HZ
    response = {code_key(pole, mix): example_response(frequency, pole, mix) for pole, mix in CODES}
    noise = {key: 1.0 for key in KEYS}
    nyquist = int(round(6.25e9 / GRID_STEP_HZ)) - 1
    noise_input = {key: 1000.0 / abs(response[key][nyquist]) for key in KEYS}
    return Params(
        corner=corner, process=process, vdd=vdd, temp_c=temp_c,
        res_scale=res_scale, cap_scale=cap_scale, wire_scale=1.0,
        ui_s=80e-12,
        front_end=FrontEnd(frequency, PadLoad(50.0, 1.6e-13), response),
        large_signal=[{"pole": 0, "mix": 4, "ratio_800_400": 2.0, "ac_vs_tran_pct": 0.0}],
        tap_mv_per_lsb=3.0,
        trim_mv_per_lsb={name: 2.8 for name in SLICERS},
        margin_mv_per_lsb=2.5,
        clock_delay_s=24e-12,
        noise_rms_mv=noise,
        noise_input_rms_uv=noise_input,
        tap_wave=settled_tap(),
        origin="synthetic stand-in from model.params.example, not a characterisation",
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.params")
    parser.add_argument("--example", metavar="CORNER", help="write the synthetic stand-in of this corner")
    parser.add_argument("--check", metavar="FILE", help="load a parameters file and report its first fault")
    parser.add_argument("output", nargs="?", help="file for --example")
    arguments = parser.parse_args(argv)
    if arguments.example:
        if not arguments.output:
            parser.error("--example needs an output file")
        save(example(arguments.example), arguments.output)
        print(f"{arguments.output}: synthetic stand-in, corner {arguments.example}")
    elif arguments.check:
        try:
            params = load(arguments.check)
        except ParamsError as error:
            print(error, file=sys.stderr)
            return 1
        points = len(params.front_end.freq_hz)
        print(f"{arguments.check}: schema {params.schema}, corner {params.corner}, {points} points")
    else:
        parser.error("nothing to do")
    return 0


if __name__ == "__main__":
    sys.exit(main())
