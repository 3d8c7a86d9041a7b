"""Statistical eye of the lane with its one-tap DFE."""

import argparse
import dataclasses
import sys

import numpy
import scipy.special

from model import params as lane_params
from model import pulse

RJ_RMS_S = 0.5e-12
DJ_PP_S = 4e-12
BER = 1e-12
COUNT_PRE = 4
COUNT_POST = 40
PHASE_STEP_S = 0.5e-12
VOLTAGE_STEP_MV = 0.1
WINDOW_UI = 1.5                     # phases searched, centred on the pulse peak
RJ_SPAN = 8.0                       # Gaussian kept to this many sigma


@dataclasses.dataclass
class EyeResult:
    width_ui: float
    height_mv: float
    centre_s: float                 # transmitter time of bit 0's main cursor
    phase_s: numpy.ndarray          # bathtub
    ber: numpy.ndarray
    ber_target: float
    skew_s: float
    rj_rms_s: float
    dj_pp_s: float
    noise_rms_mv: float
    main_mv: float = float("nan")   # at the centre
    residual_h1_mv: float = float("nan")

    def assumptions(self):
        return (f"random jitter {self.rj_rms_s * 1e12:g} ps rms, dual-Dirac deterministic jitter "
                f"{self.dj_pp_s * 1e12:g} ps peak to peak, noise {self.noise_rms_mv:g} mV rms at the summer "
                f"output, BER {self.ber_target:g}")


# distributions

def isi_distribution(levels_mv, step_mv, base=None):
    """Distribution of the sum of +/- each level, equally likely and independent.

    Levels are rounded to the voltage grid. The sum starts from base, an
    earlier result on the same grid, if given. Returns the grid value of the
    first bin and the probabilities.
    """
    shifts = numpy.abs(numpy.rint(numpy.asarray(levels_mv, dtype=float) / step_mv).astype(int))
    shifts = sorted(shifts[shifts > 0].tolist(), reverse=True)
    probability = numpy.ones(1) if base is None else base[1]
    length = len(probability)
    total = length + 2 * sum(shifts)

    # Each step adds the distribution to itself moved by two shifts, in place, and the halving
    # of every step is taken once at the end. Scaling by a power of two commutes with rounding,
    # so the result is the same to the last bit as halving at each step.
    sums = numpy.empty(total)
    sums[:length] = probability
    for shift in shifts:
        moved = 2 * shift
        if moved < length:
            sums[length:length + moved] = sums[length - moved:length]
            sums[moved:length] += sums[:length - moved]
        else:
            sums[length:moved] = 0.0
            sums[moved:moved + length] = sums[:length]
        length += moved
    return -(length // 2) * step_mv, sums[:length] * 0.5 ** len(shifts)


def _support(start_mv, probability, step_mv):
    """Values and probabilities of the bins that can occur."""
    occupied = numpy.flatnonzero(probability)
    return start_mv + step_mv * occupied, probability[occupied]


def _below(threshold_mv, values_mv, probability, noise_rms_mv):
    """P(X + noise < threshold) for the discrete X given and Gaussian noise."""
    distance = threshold_mv - values_mv
    if noise_rms_mv > 0:
        weight = scipy.special.ndtr(distance / noise_rms_mv)
    else:
        weight = numpy.where(distance > 0, 1.0, numpy.where(distance < 0, 0.0, 0.5))
    return float(weight @ probability)


def jitter_weights(step_s, rj_rms_s, dj_pp_s):
    """Dual-Dirac times Gaussian on the phase grid, as offsets in steps and their masses."""
    reach = int(numpy.ceil((dj_pp_s / 2 + RJ_SPAN * rj_rms_s) / step_s)) + 1
    offsets = numpy.arange(-reach, reach + 1)
    if rj_rms_s > 0:
        edges = (numpy.arange(-reach, reach + 2) - 0.5) * step_s / rj_rms_s
        gaussian = numpy.diff(scipy.special.ndtr(edges))
    else:
        gaussian = (offsets == 0).astype(float)

    # each Dirac split linearly between its neighbouring steps
    dirac = numpy.zeros(len(offsets))
    for position in (-dj_pp_s / 2 / step_s, dj_pp_s / 2 / step_s):
        low = int(numpy.floor(position))
        fraction = position - low
        dirac[low + reach] += 0.5 * (1 - fraction)
        if fraction > 0:
            dirac[low + 1 + reach] += 0.5 * fraction
    weights = numpy.convolve(dirac, gaussian)[reach:reach + len(offsets)]
    keep = weights > 0
    return offsets[keep], weights[keep] / weights.sum()


# eye

def _crossing(phase, log_ber, index, target, direction):
    """Phase where log BER crosses the target between index and its neighbour in direction."""
    other = index + direction
    if other < 0 or other >= len(phase):
        return phase[index]
    fraction = (log_ber[index] - target) / (log_ber[index] - log_ber[other])
    return phase[index] + direction * fraction * (phase[1] - phase[0])


def eye_from_cursors(phase_s, main_mv, isi_mv, noise_rms_mv, ui_s, *, rj_rms_s=RJ_RMS_S, dj_pp_s=DJ_PP_S,
                     ber=BER, voltage_step_mv=VOLTAGE_STEP_MV, skew_s=0.0, base=None, height=True):
    """Eye from the main cursor and every other term at each phase of a uniform grid.

    Every column of isi_mv is one independent term of +/- its value (the
    residual first post-cursor, the other cursors, the aggressor's cursors),
    added to base, the distributions of further terms at each phase, if given.
    Noise is Gaussian at the summer output. Jitter moves the sampling
    instant: the bathtub without jitter is convolved in time with the
    dual-Dirac and Gaussian jitter, and the height at the centre is read from
    the same mixture of distributions. height=False leaves the height out
    (NaN) where only the width and centre are wanted.
    """
    result, measure_height = _eye(phase_s, main_mv, isi_mv, noise_rms_mv, ui_s, rj_rms_s=rj_rms_s, dj_pp_s=dj_pp_s,
                                  ber=ber, voltage_step_mv=voltage_step_mv, skew_s=skew_s, base=base)
    if height:
        result.height_mv = measure_height()
    return result


def _eye(phase_s, main_mv, isi_mv, noise_rms_mv, ui_s, *, rj_rms_s, dj_pp_s, ber, voltage_step_mv, skew_s, base):
    """eye_from_cursors() without its height, and a function that measures the height."""
    phase_s = numpy.asarray(phase_s, dtype=float)
    main_mv = numpy.asarray(main_mv, dtype=float)
    isi_mv = numpy.asarray(isi_mv, dtype=float)
    if isi_mv.ndim == 1:
        isi_mv = isi_mv[:, None]
    count = len(phase_s)
    if count < 3 or main_mv.shape != (count,) or isi_mv.shape[0] != count:
        raise ValueError("phase, main cursor and ISI arrays do not match")
    step = phase_s[1] - phase_s[0]
    if step <= 0 or numpy.max(numpy.abs(numpy.diff(phase_s) - step)) > 1e-6 * step:
        raise ValueError("phase grid is not uniform")
    if not 0 < ber < 0.5:
        raise ValueError("target BER must lie between 0 and 0.5")
    if noise_rms_mv < 0 or rj_rms_s < 0 or dj_pp_s < 0:
        raise ValueError("noise and jitter must not be negative")
    if not (numpy.all(numpy.isfinite(main_mv)) and numpy.all(numpy.isfinite(isi_mv))):
        raise ValueError("cursors are not finite")

    # bathtub without jitter
    if base is not None and len(base) != count:
        raise ValueError("base distributions do not match the phases")
    distributions = [_support(*isi_distribution(row, voltage_step_mv, None if base is None else base[index]),
                              voltage_step_mv) for index, row in enumerate(isi_mv)]
    clean = numpy.array([_below(-main, values, probability, noise_rms_mv)
                         for main, (values, probability) in zip(main_mv, distributions)])

    # jitter in time
    offsets, weights = jitter_weights(step, rj_rms_s, dj_pp_s)
    reach = int(numpy.max(numpy.abs(offsets)))
    if count <= 2 * reach + 2:
        raise ValueError("phase grid is shorter than the jitter's reach")
    inner = numpy.arange(reach, count - reach)
    bathtub = sum(weight * clean[inner + offset] for offset, weight in zip(offsets, weights))
    phases = phase_s[inner]

    # open region around the best phase
    floor = 1e-300
    log_ber = numpy.log10(numpy.maximum(bathtub, floor))
    target = numpy.log10(ber)
    best = int(numpy.argmin(bathtub))
    if bathtub[best] > ber:
        width, centre_index = 0.0, best
        centre = phases[best]
    else:
        left = best
        while left > 0 and bathtub[left - 1] <= ber:
            left -= 1
        right = best
        while right < len(phases) - 1 and bathtub[right + 1] <= ber:
            right += 1
        left_edge = _crossing(phases, log_ber, left, target, -1)
        right_edge = _crossing(phases, log_ber, right, target, +1)
        width = (right_edge - left_edge) / ui_s
        centre = 0.5 * (left_edge + right_edge)
        centre_index = int(numpy.argmin(numpy.abs(phases - centre)))

    # height at the centre from the jittered mixture
    where = inner[centre_index]
    members = [(weight, main_mv[where + offset], distributions[where + offset])
               for offset, weight in zip(offsets, weights)]

    def below(level):
        return sum(weight * _below(level - main, values, probability, noise_rms_mv)
                   for weight, main, (values, probability) in members)

    def measure_height():
        span = max(abs(main) + numpy.max(numpy.abs(values)) + 10 * noise_rms_mv + voltage_step_mv
                   for _, main, (values, _) in members)
        low, high = -span, span
        for _ in range(40):
            middle = 0.5 * (low + high)
            if below(middle) < ber:
                low = middle
            else:
                high = middle
        contour = 0.5 * (low + high)
        return float(2 * contour)

    result = EyeResult(width_ui=float(width), height_mv=float("nan"), centre_s=float(centre), phase_s=phases,
                       ber=bathtub, ber_target=ber, skew_s=skew_s, rj_rms_s=rj_rms_s, dj_pp_s=dj_pp_s,
                       noise_rms_mv=float(noise_rms_mv), main_mv=float(main_mv[where]))
    return result, measure_height


# from the model

def _settled(voltage):
    """Pulse in mV about its settled level far from the bit.

    The grid has no DC point, so the AC-coupled pulse sits on a small offset
    over the whole period. We take the cursors about that level, which leaves
    the coupling's baseline wander out of the eye, because the data is DC
    balanced.
    """
    millivolt = voltage * 1e3
    return millivolt - numpy.median(millivolt)


def pulses(params, pole, mix):
    """Time grid and the victim's and the aggressor's pulse responses at a code."""
    time, victim = pulse.pulse_response(params, pole, mix)
    _, aggressor = pulse.pulse_response(params, pole, mix, aggressor=True)
    return time, victim, aggressor


def settled_pulses(params, pole, mix, responses=None):
    """pulses() about their settled levels, from responses already worked out if given."""
    time, victim, aggressor = pulses(params, pole, mix) if responses is None else responses
    return time, _settled(victim), _settled(aggressor)


def cursor_table(params, pole, mix, skew_s, *, count_pre=COUNT_PRE, count_post=COUNT_POST,
                 phase_step_s=PHASE_STEP_S, margin_s=0.0, settled=None):
    """Phases, then main cursor, first post-cursor, other victim cursors and aggressor cursors (mV) at each.

    settled takes settled_pulses() of the same code, which several calls can share.
    """
    ui = params.ui_s
    time, victim, aggressor = settled_pulses(params, pole, mix) if settled is None else settled
    peak = time[numpy.argmax(victim)]
    half = WINDOW_UI * ui / 2 + margin_s
    count = int(numpy.ceil(half / phase_step_s))
    phases = peak + numpy.arange(-count, count + 1) * phase_step_s
    victim_cursors = pulse.sample(time, victim, ui, phases, count_pre, count_post)
    aggressor_cursors = pulse.sample(time, aggressor, ui, phases - skew_s, count_pre + 1, count_post)
    main = victim_cursors[:, count_pre]
    first_post = victim_cursors[:, count_pre + 1]
    others = numpy.delete(victim_cursors, [count_pre, count_pre + 1], axis=1)
    return phases, main, first_post, others, aggressor_cursors


def tap_shares(params, phases, reference_s):
    """Share of the tap that carries bit n - 1 at each phase, the rest carrying bit n - 3.

    The slicers' clock crossing for bit n is at reference_s, so the other
    slicer decided bit n - 1 one UI before it and the tap's waveform is read
    at phase - reference_s + UI. Without a reference the tap is settled.
    """
    if reference_s is None:
        return numpy.ones(len(phases))
    return params.tap_wave.at(numpy.asarray(phases) - reference_s + params.ui_s)


def _eyes(params, pole, mix, tap_mv, skews, noise_rms_mv, rj_rms_s, dj_pp_s, ber, reference_s=None, settled=None):
    """Eyes at several aggressor skews, sharing the victim's own ISI distributions.

    Each comes without its height, beside the function that measures it, since
    the height costs more than the width and not every caller wants it.

    The victim's first post-cursor carries the tap's share on bit n - 1 and
    its third post-cursor the rest, which still follows bit n - 3 until the
    tap has moved. tap_mv None cancels the first post-cursor exactly.
    """
    margin = dj_pp_s / 2 + RJ_SPAN * rj_rms_s + 2 * PHASE_STEP_S
    if settled is None:
        settled = settled_pulses(params, pole, mix)
    phases, main, first_post, others, unskewed = cursor_table(params, pole, mix, 0.0, margin_s=margin,
                                                              settled=settled)
    if noise_rms_mv is None:
        noise_rms_mv = params.noise_mv(pole, mix)
    if tap_mv is None:
        residual = numpy.zeros_like(first_post)
    else:
        share = tap_shares(params, phases, reference_s)
        residual = first_post - tap_mv * share
        # others hold the cursors from -COUNT_PRE on without the main and first post-cursors
        others = others.copy()
        others[:, COUNT_PRE + 1] -= tap_mv * (1 - share)
    victim = numpy.column_stack([residual, others])
    base = [isi_distribution(row, VOLTAGE_STEP_MV) for row in victim]

    results = []
    for skew in skews:
        if skew == 0.0:
            aggressor = unskewed
        else:
            aggressor = cursor_table(params, pole, mix, skew, margin_s=margin, settled=settled)[4]
        result, measure_height = _eye(phases, main, aggressor, noise_rms_mv, params.ui_s, rj_rms_s=rj_rms_s,
                                      dj_pp_s=dj_pp_s, ber=ber, voltage_step_mv=VOLTAGE_STEP_MV, skew_s=skew,
                                      base=base)
        result.residual_h1_mv = float(numpy.interp(result.centre_s, phases, residual))
        results.append((result, measure_height))
    return results


CENTRE_TOLERANCE_S = 0.02e-12
CENTRE_ROUNDS = 12


def centred_eyes(evaluate):
    """Eye whose centre is the slicers' own clock crossing that it was computed for.

    evaluate(reference_s) gives the eye with the tap timed from a clock
    crossing at reference_s (None for a settled tap). The lane samples at the
    eye's centre, so the crossing is the fixed point of reference -> centre,
    found by secant steps from the settled eye's centre. A later tap can only
    close the early side, so the centre moves by at most half as much as the
    reference and the search converges.

    Once two crossings bracket the fixed point the search bisects. The centre
    moves in steps where a new phase of the eye's grid opens, so the fixed
    point may sit on a step and have no crossing of its own. When the bracket
    is narrower than the tolerance we take the narrower of its two eyes.
    """
    reference = evaluate(None).centre_s
    result = evaluate(reference)
    points = [(reference, result.centre_s - reference, result)]
    for _ in range(CENTRE_ROUNDS):
        gap = points[-1][1]
        if abs(gap) <= CENTRE_TOLERANCE_S:
            return points[-1][2]
        early = [point for point in points if point[1] > 0]
        late = [point for point in points if point[1] < 0]
        if early and late:
            low = max(early, key=lambda point: point[0])
            high = min(late, key=lambda point: point[0])
            if low[0] < high[0]:
                if high[0] - low[0] <= CENTRE_TOLERANCE_S:
                    return min((low[2], high[2]), key=lambda eye: eye.width_ui)
                reference = (low[0] + high[0]) / 2
                result = evaluate(reference)
                points.append((reference, result.centre_s - reference, result))
                continue
        if len(points) >= 2 and points[-1][0] != points[-2][0]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            step = -gap / slope if -1.5 < slope < -0.2 else gap
        else:
            step = gap
        reference = points[-1][0] + step
        result = evaluate(reference)
        points.append((reference, result.centre_s - reference, result))
    # a closed eye's centre is only its least bad phase, which need not settle
    if result.width_ui == 0:
        return result
    raise ValueError(f"the eye centre and the slicers' clock crossing still differ by "
                     f"{abs(points[-1][1]) * 1e12:.2f} ps after {CENTRE_ROUNDS} rounds")


def eye(params, codes, skew_s, *, rj_rms_s=RJ_RMS_S, dj_pp_s=DJ_PP_S, ber=BER, noise_rms_mv=None,
        reference_s=None, centred=True):
    """Eye at the codes (pole, mix, tap) with the aggressor's bits skew_s after the victim's.

    The slicers' clock crossing is the eye's own centre unless reference_s is
    given; centred=False takes the tap as settled at every phase.
    """
    tap_mv = codes["tap"] * params.tap_mv_per_lsb
    settled = settled_pulses(params, codes["pole"], codes["mix"])

    def evaluate(reference):
        result, measure_height = _eyes(params, codes["pole"], codes["mix"], tap_mv, [skew_s], noise_rms_mv,
                                       rj_rms_s, dj_pp_s, ber, reference, settled)[0]
        result.height_mv = measure_height()
        return result

    if reference_s is not None or not centred:
        return evaluate(reference_s)
    return centred_eyes(evaluate)


def centre_phase(params, pole, mix, skew_s=0.0, responses=None):
    """Eye centre at a CTLE code with the first post-cursor cancelled exactly, the default sampling instant.

    responses takes pulses() of the same code when the caller has them already.
    """
    settled = settled_pulses(params, pole, mix, responses)
    result, _ = _eyes(params, pole, mix, None, [skew_s], None, RJ_RMS_S, DJ_PP_S, BER, settled=settled)[0]
    return result.centre_s


def pick_worst(results):
    """Index of the narrowest eye, the lower height breaking a tie."""
    return min(range(len(results)), key=lambda index: (results[index].width_ui, results[index].height_mv))


def worst_skew(params, codes, steps=16, *, rj_rms_s=RJ_RMS_S, dj_pp_s=DJ_PP_S, ber=BER, noise_rms_mv=None):
    """Aggressor skew of the narrowest eye and that eye, centred on the slicers' clock crossing."""
    if steps < 1:
        raise ValueError("steps must be at least 1")
    skews = [index * params.ui_s / steps for index in range(steps)]
    tap_mv = codes["tap"] * params.tap_mv_per_lsb
    settled = settled_pulses(params, codes["pole"], codes["mix"])
    chosen = {}

    def evaluate(reference):
        eyes = _eyes(params, codes["pole"], codes["mix"], tap_mv, skews, noise_rms_mv, rj_rms_s, dj_pp_s, ber,
                     reference, settled)

        # heights only for the narrowest eyes, where they can break a tie
        narrowest = min(result.width_ui for result, _ in eyes)
        tied = [index for index, (result, _) in enumerate(eyes) if result.width_ui == narrowest]
        for index in tied:
            result, measure_height = eyes[index]
            result.height_mv = measure_height()
        worst = tied[pick_worst([eyes[index][0] for index in tied])]
        chosen["skew"] = skews[worst]
        return eyes[worst][0]

    result = centred_eyes(evaluate)
    return chosen["skew"], result


def best_tap(params, pole, mix, phase_s):
    """Tap code nearest to the first post-cursor at a sampling instant."""
    first_post = pulse.cursors(params, pole, mix, phase_s, 0, 1)[1] * 1e3
    return int(numpy.clip(numpy.rint(first_post / params.tap_mv_per_lsb), -31, 31))


# bathtub plot

def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogy((result.phase_s - result.centre_s) * 1e12, numpy.maximum(result.ber, 1e-30))
    axes.axhline(result.ber_target, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("Sampling phase from the eye centre (ps)")
    axes.set_ylabel("BER")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "model/stateye.py (python -m model.stateye --plot)"})
    pyplot.close(figure)


def best_code(params, skew_s=0.0):
    """(pole, mix, tap) of the tallest eye at one skew, each code at its own centre and nearest tap."""
    ranked = []
    for pole, mix in lane_params.CODES:
        tap = best_tap(params, pole, mix, centre_phase(params, pole, mix, skew_s))
        result = eye(params, {"pole": pole, "mix": mix, "tap": tap}, skew_s)
        ranked.append((result.height_mv, result.width_ui, pole, mix, tap))
    _, _, pole, mix, tap = max(ranked)
    return pole, mix, tap


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.stateye")
    parser.add_argument("params", help="parameters file (JSON)")
    parser.add_argument("--pole", type=int)
    parser.add_argument("--mix", type=int)
    parser.add_argument("--tap", type=int)
    parser.add_argument("--best", action="store_true",
                        help="take the code of the tallest eye at zero skew instead of --pole, --mix and --tap")
    parser.add_argument("--steps", type=int, default=16, help="aggressor skews over one UI")
    parser.add_argument("--plot", metavar="PNG", help="bathtub at the worst skew")
    arguments = parser.parse_args(argv)
    given = [arguments.pole, arguments.mix, arguments.tap]
    if arguments.best == any(value is not None for value in given):
        parser.error("give either --best or all of --pole, --mix and --tap")
    if not arguments.best and None in given:
        parser.error("give all of --pole, --mix and --tap")
    if arguments.tap is not None and not -31 <= arguments.tap <= 31:
        parser.error("tap must lie in -31..31")
    try:
        params = lane_params.load(arguments.params)
        if not arguments.best:
            lane_params.code_key(arguments.pole, arguments.mix)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1

    if arguments.best:
        pole, mix, tap = best_code(params)
        print(f"best_pole = {pole}")
        print(f"best_mix = {mix}")
        print(f"best_tap = {tap}")
    else:
        pole, mix, tap = given
    codes = {"pole": pole, "mix": mix, "tap": tap}
    skew, result = worst_skew(params, codes, steps=arguments.steps)
    print(f"eye_width_ui = {result.width_ui:.4f}")
    print(f"eye_height_mv = {result.height_mv:.2f}")
    print(f"centre_ps = {result.centre_s * 1e12:.2f}")
    print(f"worst_skew_ps = {skew * 1e12:.2f}")
    print(f"rj_rms_ps = {result.rj_rms_s * 1e12:g}")
    print(f"dj_pp_ps = {result.dj_pp_s * 1e12:g}")
    print(f"noise_rms_mv = {result.noise_rms_mv:g}")
    if arguments.plot:
        title = (f"Bathtub, model (python -m model.stateye), corner {params.corner}, "
                 f"pole {pole} mix {mix} tap {tap}, skew {skew * 1e12:.1f} ps")
        plot(result, arguments.plot, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
