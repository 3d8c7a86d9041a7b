"""Batched and word-by-word closed loops of rx_ctrl in one simulation, for tests/test_logic_batch.py."""
import json
import os

import cocotb

from benches.logic import reference
from benches.logic.harness import Harness
from benches.logic.hooks import Chatter, MarginGlitch, OffsetFunction, StuckSlicer


class Record:
    """Every word's codes and flags, as the bench's trace would see them."""

    def __init__(self):
        self.rows = []

    def __call__(self, harness):
        self.rows.append([harness.words, *harness.codes.values(), *harness.flags.values()])


async def one_run(dut, batched, hooks):
    record = Record()
    params = reference.bench_params()
    harness = Harness(dut, lambda **options: reference.make_lane(params, 5, **options), hooks=hooks(),
                      offsets_mv={"i": 6.0, "q": -4.0, "e": 3.0}, trace=record)
    await harness.reset()
    limit = int(os.environ["LOGIC_BENCH_WORDS"])
    await harness.run_until(lambda h: h.flags["train_done"], limit, batched=batched)
    await harness.run(40, batched=batched)
    summary = await harness.read_summary()
    return record.rows, summary


@cocotb.test()
async def batch_against_words(dut):
    outcome = {}
    variants = (("plain", list),
                ("hooked", lambda: [StuckSlicer("e", 1, during="data"), MarginGlitch()]),
                ("steady_offsets", lambda: [OffsetFunction(reference.mix_offsets)]),
                ("moving_offsets", lambda: [Chatter("q", 3.0)]))
    for name, hooks in variants:
        batched = await one_run(dut, True, hooks)
        single = await one_run(dut, False, hooks)
        outcome[name] = {"words": len(single[0]), "same_rows": batched[0] == single[0],
                         "same_summary": batched[1] == single[1]}
    with open(os.environ["LOGIC_BENCH_RESULT"], "w") as handle:
        json.dump(outcome, handle)
