"""One training of rx_ctrl on the lane model, for benches/train.py."""
import csv
import json
import os

import cocotb

from benches.logic import reference
from benches.logic.harness import Harness

CODE_COLUMNS = ["pole", "mix", "tap", "margin"]


class Trace:
    """Word index, training phase and codes of every word, written as CSV."""

    def __init__(self, path):
        self.handle = open(path, "w", newline="") if path else None
        self.writer = csv.writer(self.handle) if self.handle else None
        if self.writer:
            self.writer.writerow(["word", "phase"] + CODE_COLUMNS)
        self.calibrations = 0
        self.calibrating = False

    def phase(self, harness):
        # the phase follows from cal_en alone: the scan lies between the first two calibrations
        cal_en = harness.codes["cal_en"]
        if cal_en and not self.calibrating:
            self.calibrations += 1
        self.calibrating = bool(cal_en)
        if harness.flags["train_done"]:
            return "done"
        if cal_en:
            return "calibration"
        if self.calibrations == 0:
            return "start"
        return "scan" if self.calibrations == 1 else "final"

    def __call__(self, harness):
        phase = self.phase(harness)
        if self.writer:
            self.writer.writerow([harness.words, phase] + [harness.codes[name] for name in CODE_COLUMNS])

    def close(self):
        if self.handle:
            self.handle.close()


@cocotb.test()
async def training(dut):
    settings = {key[len("LOGIC_BENCH_"):].lower(): value for key, value in os.environ.items()
                if key.startswith("LOGIC_BENCH_")}
    params = reference.bench_params()
    offsets = json.loads(settings.get("offsets") or "{}")
    limit = int(settings["word_limit"])
    trace = Trace(settings.get("trace"))

    harness = Harness(dut, lambda **options: reference.make_lane(params, int(settings["seed"]), **options),
                      offsets_mv=offsets, trace=trace)
    await harness.reset()
    reached = await harness.run_until(lambda h: h.flags["train_done"], limit, batched=True)
    words = harness.words
    trace.close()
    harness.trace = None
    summary = await harness.read_summary()

    result = {name: summary[name] for name in ("pole", "mix", "tap", "trim_i", "trim_q", "trim_e", "margin",
                                               "cal_fail", "scan_fail", "scan_margin")}
    result["words"] = words
    result["train_done"] = int(reached)
    with open(settings["result"], "w") as handle:
        json.dump(result, handle)
