"""Controller bench cases, run by cocotb in Icarus around the lane model."""
import functools
import json
import os

import cocotb

from benches.logic import harness as bus
from benches.logic import reference
from benches.logic.harness import Harness
from benches.logic.hooks import Chatter, MarginGlitch, OffsetFunction, Stream, StuckSlicer

# word limits
CAL_LIMIT = 3 * 4096
TRAIN_LIMIT = 32 * 4096 + 3 * 4096 + 2048
SHORT_TRAIN_LIMIT = 3 * 4096 + 2048 + 256
LMS_WORDS = 4096
PRBS_WORDS = 256
TRAIN_SEED = 11

# rules
TAP_TOLERANCE_LSB = 2
SCAN_TOP = 3

_clean_training = {}


def record_line(record):
    path = os.environ.get("LOGIC_BENCH_DETAILS")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(record) + "\n")


def bench_case(function):
    """A cocotb test that collects every failed check and writes one record."""

    @functools.wraps(function)
    async def wrapper(dut):
        record = {"case": function.__name__, "notes": [], "failures": []}
        try:
            await function(dut, record)
        except AssertionError as error:
            record["failures"].append(str(error))
        except Exception as error:
            record["failures"].append(f"{type(error).__name__}: {error}")
            record["passed"] = False
            record_line(record)
            raise
        record["passed"] = not record["failures"]
        record_line(record)
        assert not record["failures"], "; ".join(record["failures"])

    return cocotb.test()(wrapper)


def check(record, condition, text):
    if not condition:
        record["failures"].append(text)
    return condition


def note(record, text):
    record["notes"].append(text)


def params():
    if not os.environ.get("LOGIC_BENCH_PARAMS"):
        raise RuntimeError("no parameter file in LOGIC_BENCH_PARAMS; the bench's cases run on a characterisation")
    return reference.bench_params()


def lane(seed, **options):
    return functools.partial(reference.make_lane, params(), seed, **options)


async def train(harness, limit=TRAIN_LIMIT):
    await harness.reset()
    return await harness.run_until(lambda h: h.flags["train_done"], limit, batched=True)


async def restart(harness, limit):
    """Writes start and runs until training is over again; False at the limit."""
    await control_write(harness, bus.START)
    dropped = await harness.run_until(lambda h: not h.flags["train_done"], 4)
    return dropped and await harness.run_until(lambda h: h.flags["train_done"], limit, batched=True)


async def control_write(harness, bits):
    """Sets bits of control on top of its present value (start and prbs_clear self-clear)."""
    value = await harness.read(bus.CONTROL)
    await harness.write(bus.CONTROL, value | bits)


async def clean_training(dut):
    """Training on the model alone, once per simulation."""
    if "summary" not in _clean_training:
        harness = Harness(dut, lane(TRAIN_SEED))
        done = await train(harness)
        words = harness.words
        summary = await harness.read_summary()
        summary["words"] = words
        summary["reached"] = done
        _clean_training["summary"] = summary
    return _clean_training["summary"]


# offset calibration

@bench_case
async def calibration(dut, record):
    offsets = {"i": 17.3, "q": -23.9, "e": 9.6}
    harness = Harness(dut, lane(3), offsets_mv=offsets)
    await harness.reset()
    ended = await harness.run_until(lambda h: h.status["cal_done"] or h.status["cal_fail"],
                                    CAL_LIMIT, poll_status=True)
    check(record, ended, f"calibration did not end in {CAL_LIMIT} words")
    check(record, not harness.status["cal_fail"], "cal_fail set")
    codes = harness.codes
    for slicer, offset in offsets.items():
        lsb = params().trim_mv_per_lsb[slicer]
        trim = codes[f"trim_{slicer}"]
        residual = reference.residual_mv(offset, trim, lsb)
        note(record, f"trim_{slicer} = {trim} residual {residual:+.2f} mV")
        check(record, abs(residual) <= lsb,
              f"trim_{slicer} = {trim} leaves {residual:+.2f} mV of {offset} mV, over one LSB ({lsb} mV)")
    note(record, f"cal_words = {await harness.read(bus.CAL_WORDS_LO) | await harness.read(bus.CAL_WORDS_HI) << 8}")


@bench_case
async def calibration_saturation(dut, record):
    offsets = {"i": 120.0, "q": 0.0, "e": 0.0}
    harness = Harness(dut, lane(4), offsets_mv=offsets)
    done = await train(harness, SHORT_TRAIN_LIMIT)
    check(record, done, f"no train_done in {SHORT_TRAIN_LIMIT} words, so the scan was not skipped")
    summary = await harness.read_summary()
    check(record, summary["cal_fail"], "cal_fail not set")
    check(record, summary["trim_i"] == -31, f"trim_i = {summary['trim_i']}, not saturated at -31")
    check(record, not summary["scan_done"], "scan ran after cal_fail")
    note(record, f"words = {harness.words}, cal_words = {summary['cal_words']}, trim_i = {summary['trim_i']}")


@bench_case
async def calibration_timeout(dut, record):
    # slicer I's null at trim +16, where it jumps by +/-10 mV every 8 words under 5 mV of noise
    lsb = params().trim_mv_per_lsb
    offsets = {"i": -16 * lsb["i"], "q": -12.0, "e": 9.6}
    harness = Harness(dut, lane(5, noise_rms_mv=5.0), offsets_mv=offsets, hooks=[Chatter("i", 10.0, period=8)])
    done = await train(harness, SHORT_TRAIN_LIMIT)
    check(record, done, f"no train_done in {SHORT_TRAIN_LIMIT} words")
    summary = await harness.read_summary()
    check(record, summary["cal_fail"], "cal_fail not set")
    check(record, not summary["scan_done"], "scan ran after cal_fail")
    check(record, 4095 <= summary["cal_words"] <= 4096 + 8,
          f"cal_words = {summary['cal_words']}, not ended by the time-out of 4096 words")
    note(record, f"cal_words = {summary['cal_words']}, trims {summary['trim_i']}, {summary['trim_q']}, "
                 f"{summary['trim_e']}, tap {summary['tap']}, margin {summary['margin']}")

    # I never finished, so its trim is back at 0; Q and E finished at their own nulls
    check(record, summary["trim_i"] == 0, f"trim_i = {summary['trim_i']}, not returned to 0 after the time-out")
    for slicer in "qe":
        trim = summary[f"trim_{slicer}"]
        residual = reference.residual_mv(offsets[slicer], trim, lsb[slicer])
        check(record, trim != 0 and abs(residual) <= lsb[slicer],
              f"trim_{slicer} = {trim} leaves {residual:+.2f} mV of {offsets[slicer]} mV, stranded in its search")
    codes = (summary["pole"], summary["mix"], summary["tap"], summary["margin"])
    check(record, codes == (0, 4, 0, 0), f"pole, mix, tap and margin {codes}, not the reset codes (0, 4, 0, 0)")


# tap and scan

@bench_case
async def tap_adaptation(dut, record):
    harness = Harness(dut, lane(TRAIN_SEED))
    done = await train(harness)
    check(record, done, f"no train_done in {TRAIN_LIMIT} words")
    await harness.run(LMS_WORDS)
    codes = harness.codes
    target = reference.tap_target(params(), codes)
    note(record, f"pole {codes['pole']} mix {codes['mix']} tap {codes['tap']} against h1/tap_lsb = {target:+.2f} "
                 f"after {LMS_WORDS} words of LMS past train_done")
    check(record, abs(codes["tap"] - target) <= TAP_TOLERANCE_LSB,
          f"tap {codes['tap']} is more than {TAP_TOLERANCE_LSB} LSB from h1/tap_lsb = {target:+.2f}")

    # the model's own PRBS7 through the checker at the trained codes
    await control_write(harness, bus.PRBS_CLEAR)
    await harness.run(PRBS_WORDS)
    count = await harness.read(bus.PRBS_COUNT_LO) | await harness.read(bus.PRBS_COUNT_HI) << 8
    note(record, f"PRBS7 count {count} and lock {harness.flags['prbs_lock']} over {PRBS_WORDS} words after training")
    check(record, count == 0 and harness.flags["prbs_lock"], "the checker does not lock cleanly on the trained lane")


@bench_case
async def scan_pick(dut, record):
    summary = await clean_training(dut)
    check(record, summary["reached"], f"no train_done in {TRAIN_LIMIT} words")
    check(record, not summary["scan_fail"] and not summary["cal_fail"], "scan_fail or cal_fail set")
    margins = reference.code_margins(params(), TRAIN_SEED)
    picked = (summary["scan_pole"], summary["scan_mix"])
    ranked = sorted(margins.values(), reverse=True)
    rank = 1 + sum(value > margins[picked] for value in ranked)
    best = max(margins, key=margins.get)
    note(record, f"rule: the picked code is among the top {SCAN_TOP} by the noiseless model's margin")
    note(record, f"picked p{picked[0]}m{picked[1]} scan_margin {summary['scan_margin']}, model margin "
                 f"{margins[picked]} LSB, rank {rank}; model best p{best[0]}m{best[1]} at {margins[best]} LSB")
    check(record, rank <= SCAN_TOP, f"picked code ranks {rank} by the model's margin, outside the top {SCAN_TOP}")
    check(record, (summary["pole"], summary["mix"]) == picked, "the codes in use are not the picked code")


@bench_case
async def slicer_e_stuck(dut, record):
    # stuck at 1 no step up misses and the first step down does, so no code is valid
    stuck = StuckSlicer("e", 1, during="data")
    harness = Harness(dut, lane(6), hooks=[stuck])
    done = await train(harness)
    check(record, done, f"E stuck on data words: no train_done in {TRAIN_LIMIT} words")
    summary = await harness.read_summary()
    check(record, summary["scan_done"], "scan_done not set")
    check(record, summary["scan_fail"], "scan_fail not set with slicer E stuck")
    check(record, not summary["cal_fail"], "cal_fail set, so the scan did not meet the fault")
    codes = (summary["pole"], summary["mix"], summary["tap"], summary["margin"])
    check(record, codes == (0, 4, 0, 0), f"pole, mix, tap and margin {codes}, not the reset codes (0, 4, 0, 0)")
    note(record, f"stuck at 1 on data words: {harness.words} words, scan_fail {summary['scan_fail']}, "
                 f"scan_margin {summary['scan_margin']}, codes {codes}")

    # stuck through calibration too
    stuck.during = "always"
    start = harness.words
    done = await restart(harness, SHORT_TRAIN_LIMIT)
    check(record, done, f"E stuck throughout: no train_done in {SHORT_TRAIN_LIMIT} words")
    check(record, harness.flags["cal_fail"], "E stuck throughout: cal_fail not set")
    note(record, f"stuck throughout: {harness.words - start} words, cal_fail {harness.flags['cal_fail']}")


@bench_case
async def slicer_i_stuck(dut, record):
    stuck = StuckSlicer("i", 0, during="data")
    harness = Harness(dut, lane(7), hooks=[stuck])
    done = await train(harness)
    check(record, done, f"I stuck on data words: no train_done in {TRAIN_LIMIT} words")
    summary = await harness.read_summary()
    check(record, summary["scan_fail"], "scan_fail not set with no ones to scan")
    check(record, (summary["pole"], summary["mix"]) == (0, 4),
          f"codes p{summary['pole']}m{summary['mix']}, not the reset codes")
    note(record, f"stuck at 0 on data words: {harness.words} words, scan_fail {summary['scan_fail']}")

    stuck.during = "always"
    start = harness.words
    done = await restart(harness, SHORT_TRAIN_LIMIT)
    check(record, done, f"I stuck throughout: no train_done in {SHORT_TRAIN_LIMIT} words")
    check(record, harness.flags["cal_fail"], "I stuck throughout: cal_fail not set")
    note(record, f"stuck throughout: {harness.words - start} words, cal_fail {harness.flags['cal_fail']}")


@bench_case
async def offset_follows_mix(dut, record):
    function = reference.mix_offsets
    harness = Harness(dut, lane(TRAIN_SEED), hooks=[OffsetFunction(function)])
    first = {}
    calibrated = False

    # the codes of the first word after the first calibration, seen on codes alone so that
    # the words can be played in batches
    def trained(h):
        nonlocal calibrated
        if h.codes["cal_en"]:
            calibrated = True
        elif calibrated and not first:
            first.update(h.codes)
        return h.flags["train_done"]

    await harness.reset()
    done = await harness.run_until(trained, TRAIN_LIMIT, batched=True)
    check(record, done, f"no train_done in {TRAIN_LIMIT} words")
    codes = harness.codes
    offsets = function(codes)
    summary = await harness.read_summary()
    note(record, f"picked p{codes['pole']}m{codes['mix']}, scan_margin {summary['scan_margin']}, "
                 f"cal_fail {summary['cal_fail']}, scan_fail {summary['scan_fail']}")
    check(record, (codes["pole"], codes["mix"]) != (0, 4), "picked the reset code, so the case proves nothing")
    telling = False
    for slicer in "iqe":
        lsb = params().trim_mv_per_lsb[slicer]
        residual = reference.residual_mv(offsets[slicer], codes[f"trim_{slicer}"], lsb)
        stale = reference.residual_mv(offsets[slicer], first.get(f"trim_{slicer}", 0), lsb)
        note(record, f"{slicer}: residual {residual:+.2f} mV (first trims would leave {stale:+.2f})")
        check(record, abs(residual) <= lsb, f"slicer {slicer} residual {residual:+.2f} mV, over one LSB")
        telling = telling or abs(stale) > lsb
    check(record, telling, "the first trims would pass too, so the case cannot tell")


@bench_case
async def glitch_after_margin_change(dut, record):
    reference_summary = await clean_training(dut)
    glitch = MarginGlitch()
    harness = Harness(dut, lane(TRAIN_SEED), hooks=[glitch])
    done = await train(harness)
    check(record, done, f"no train_done in {TRAIN_LIMIT} words")
    words = harness.words
    summary = await harness.read_summary()
    summary["words"] = words
    note(record, f"{glitch.glitched} words glitched; scan_margin {summary['scan_margin']} against "
                 f"{reference_summary['scan_margin']} without glitches")
    check(record, glitch.glitched > 0, "no margin change to glitch")
    for key in ("scan_pole", "scan_mix", "scan_margin", "words", "tap", "margin"):
        check(record, summary[key] == reference_summary[key],
              f"{key} {summary[key]} with glitches, {reference_summary[key]} without")


# PRBS7 checker

async def prbs_run(dut, kind, record):
    """The stream replaces the model's data once the first calibration is over."""
    harness = Harness(dut, lane(9), hooks=[Stream(kind, during="data")])
    await harness.reset()
    calibrated = await harness.run_until(lambda h: h.words > 4 and not h.codes["cal_en"], CAL_LIMIT)
    check(record, calibrated, f"calibration still running after {CAL_LIMIT} words")
    await harness.run(64)
    await control_write(harness, bus.PRBS_CLEAR)
    await harness.run(127)
    count = await harness.read(bus.PRBS_COUNT_LO) | await harness.read(bus.PRBS_COUNT_HI) << 8
    lock = harness.flags["prbs_lock"]
    note(record, f"{kind}: count {count}, lock {lock} over 16 periods after a clear")
    return count, lock


@bench_case
async def prbs7_clean(dut, record):
    count, lock = await prbs_run(dut, "prbs7", record)
    check(record, lock == 1, "no lock on a clean PRBS7")
    check(record, count == 0, f"{count} errors on a clean PRBS7")


@bench_case
async def prbs7_zeros(dut, record):
    count, lock = await prbs_run(dut, "zeros", record)
    check(record, lock == 0, "lock on all zeros")
    check(record, count > 0, "no errors on all zeros")


@bench_case
async def prbs7_ones(dut, record):
    count, lock = await prbs_run(dut, "ones", record)
    check(record, lock == 0, "lock on all ones")
    check(record, count > 0, "no errors on all ones")


# register block

async def codes_by_bus_and_ports(harness):
    """(address, codes read, codes on the ports) for registers 2 to 7, each pair from one word."""
    ctle = await harness.read(bus.CTLE)
    pairs = [(bus.CTLE, {"pole": ctle & 3, "mix": (ctle >> 2) & 7},
              {"pole": harness.codes["pole"], "mix": harness.codes["mix"]})]
    for name, address, bits in (("tap", bus.TAP, 6), ("trim_i", bus.TRIM_I, 6), ("trim_q", bus.TRIM_Q, 6),
                                ("trim_e", bus.TRIM_E, 6), ("margin", bus.MARGIN, 8)):
        value = bus.from_sign_magnitude(await harness.read(address), bits)
        pairs.append((address, {name: value}, {name: harness.codes[name]}))
    return pairs


@bench_case
async def registers(dut, record):
    harness = Harness(dut, lane(10), offsets_mv={"i": 120.0})
    await harness.reset()
    check(record, await harness.read(bus.ID) == 0x5A, "id is not 0x5A")
    await harness.write(bus.ID, 0)
    check(record, await harness.read(bus.ID) == 0x5A, "id took a write")
    control = await harness.read(bus.CONTROL)
    check(record, control & bus.LMS_RUN, f"control reads {control:#04x} after reset, lms_run clear")

    shift = await harness.read(bus.LMS_SHIFT)
    await harness.write(bus.LMS_SHIFT, 9)
    check(record, await harness.read(bus.LMS_SHIFT) == 9, "lms_shift does not read back")
    await harness.write(bus.LMS_SHIFT, shift)
    note(record, f"lms_shift resets to {shift}")

    # overrides
    wanted = {"pole": 2, "mix": 5, "tap": -7, "trim_i": 3, "trim_q": -4, "trim_e": 5, "margin": -100}
    await harness.write(bus.CTLE, wanted["pole"] | wanted["mix"] << 2)
    for name, address, bits in (("tap", bus.TAP, 6), ("trim_i", bus.TRIM_I, 6), ("trim_q", bus.TRIM_Q, 6),
                                ("trim_e", bus.TRIM_E, 6), ("margin", bus.MARGIN, 8)):
        await harness.write(address, bus.to_sign_magnitude(wanted[name], bits))
    await control_write(harness, bus.OVERRIDE)
    await harness.run(2)
    ports = {name: harness.codes[name] for name in wanted}
    check(record, ports == wanted, f"override puts out {ports}, not {wanted}")
    by_bus = await harness.read_codes_by_bus()
    check(record, by_bus == wanted, f"override reads back {by_bus}, not {wanted}")

    # Calibration moves the trims while the bus is read, so each read is compared with the
    # ports of its own word.
    control = await harness.read(bus.CONTROL)
    await harness.write(bus.CONTROL, control & ~bus.OVERRIDE)
    await harness.run(2)
    for address, by_bus, ports in await codes_by_bus_and_ports(harness):
        check(record, by_bus == ports, f"without override register {address} reads {by_bus}, the ports give {ports}")

    # self-clearing bits
    await control_write(harness, bus.PRBS_CLEAR)
    await harness.run(1)
    check(record, not await harness.read(bus.CONTROL) & bus.PRBS_CLEAR, "prbs_clear does not clear itself")

    # status is read only, start restarts training
    done = await harness.run_until(lambda h: h.flags["train_done"], SHORT_TRAIN_LIMIT)
    check(record, done, "no train_done after cal_fail")
    # prbs_lock follows the data, so it is left out
    steady = 0xFF & ~(1 << bus.STATUS_BITS.index("prbs_lock"))
    before = await harness.read(bus.STATUS)
    await harness.write(bus.STATUS, ~before & 0xFF)
    after = await harness.read(bus.STATUS)
    check(record, after & steady == before & steady, f"status took a write: {before:#04x} to {after:#04x}")
    await control_write(harness, bus.START)
    await harness.run(1)
    check(record, not await harness.read(bus.CONTROL) & bus.START, "start does not clear itself")
    await harness.run(1)
    status = bus.decode_status(await harness.read(bus.STATUS))
    check(record, status["busy"] and not status["train_done"], f"start did not restart training: {status}")
