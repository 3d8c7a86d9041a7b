"""What the lane model expects of the controller: parameters, offsets, tap and margins."""
import functools
import os

from model import params as model_params
from model import pulse, stateye
from model.bitsim import LaneSim

MARGIN_PROBE_WORDS = 64
MARGIN_END = 127


@functools.cache
def bench_params():
    """The characterised file named by LOGIC_BENCH_PARAMS, else the synthetic example()."""
    path = os.environ.get("LOGIC_BENCH_PARAMS", "")
    return model_params.load(path) if path else model_params.example()


_phases = {}


def make_lane(params, seed, **options):
    """A LaneSim that shares the eye-centre phases of earlier ones at the same parameters."""
    lane = LaneSim(params, seed=seed, **options)
    if lane.phase_s is None and lane.skew_s == 0.0:
        # centre_phase costs about a third of a second a code, so we work it out once
        lane.phases = _phases.setdefault(id(params), {})
    return lane


def residual_mv(offset_mv, trim, lsb_mv):
    """Threshold left after trim: the slicer decides 1 above offset + trim * lsb."""
    return offset_mv + trim * lsb_mv


def mix_offsets(codes):
    """Slicer offsets (mV) that move with the CTLE code, by two to three trim LSB a mix step."""
    mix, pole = codes["mix"], codes["pole"]
    return {"i": 4.0 + 8.0 * (mix - 4) + 3.0 * pole,
            "q": -6.0 - 7.0 * (mix - 4) + 2.0 * pole,
            "e": 3.0 + 6.0 * (mix - 4) - 4.0 * pole}


def first_post_cursor_mv(params, pole, mix):
    phase = make_lane(params, 1).phase(pole, mix)
    return pulse.cursors(params, pole, mix, phase, 0, 1)[1] * 1e3


def tap_target(params, codes):
    """h1 / tap_lsb at the model's sampling instant for the code in use."""
    return first_post_cursor_mv(params, codes["pole"], codes["mix"]) / params.tap_mv_per_lsb


def _first_miss(lane, codes, direction, words):
    """Whether a qualifying sample misses at these codes: a one under E's threshold going up, a zero over it going down."""
    for _ in range(words):
        data, err = lane.word(codes)
        for k in range(8):
            one = (data >> (2 * k)) & 1
            above = (err >> k) & 1
            if direction > 0 and one and not above:
                return True
            if direction < 0 and not one and above:
                return True
    return False


def edge(lane, codes, direction, words=MARGIN_PROBE_WORDS):
    """The first margin code from 0 outwards where a sample misses, or the end code as the scan takes it."""
    low, high = 0, MARGIN_END
    if not _first_miss(lane, dict(codes, margin=direction * high), direction, words):
        return direction * high
    while low < high:
        middle = (low + high) // 2
        if _first_miss(lane, dict(codes, margin=direction * middle), direction, words):
            high = middle
        else:
            low = middle + 1
    return direction * low


def code_margins(params, seed):
    """Vertical margin (margin LSB) of every code on the noiseless model, tap at the nearest code to h1."""
    margins = {}
    lane = make_lane(params, seed, noise_rms_mv=0.0)
    for pole, mix in model_params.CODES:
        tap = stateye.best_tap(params, pole, mix, lane.phase(pole, mix))
        codes = {"pole": pole, "mix": mix, "tap": tap, "trim_i": 0, "trim_q": 0, "trim_e": 0,
                 "margin": 0, "cal_en": 0}
        margins[(pole, mix)] = edge(lane, codes, 1) - edge(lane, codes, -1)
    return margins
