"""Closed loop of rx_ctrl in Icarus around the lane model, one word per word_clk cycle."""
import gc

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, ValueChange, with_timeout
from cocotb.types import LogicArray

from benches.logic.hooks import HookedLane

WORD_CLOCK_PS = 1280
BATCH_WORDS = 64                    # rx_ctrl_bench.sv's BATCH_WORDS
BATCH_GUESS = 17                    # words worked out ahead; the margin steps take 10
RESET_CODES = {"pole": 0, "mix": 4, "tap": 0, "trim_i": 0, "trim_q": 0, "trim_e": 0,
               "margin": 0, "cal_en": 0}
FLAG_PORTS = ["train_done", "cal_fail", "scan_fail", "prbs_lock"]

# lane_out of rx_ctrl_bench.sv from bit 0 up: name, port, width, sign and magnitude
LANE_OUT = [("prbs_lock", "prbs_lock", 1, False), ("scan_fail", "scan_fail", 1, False),
            ("cal_fail", "cal_fail", 1, False), ("train_done", "train_done", 1, False),
            ("cal_en", "cal_en", 1, False), ("margin", "margin", 8, True),
            ("trim_e", "trim_e", 6, True), ("trim_q", "trim_q", 6, True),
            ("trim_i", "trim_i", 6, True), ("tap", "dfe_tap", 6, True),
            ("mix", "ctle_mix", 3, False), ("pole", "ctle_pole", 2, False)]

# The model's short-lived lists would run the cycle collector every few words, and a run
# makes few cycles, so it runs far less often and leaves the imported modules alone.
gc.set_threshold(100_000, 50, 100)
gc.freeze()

# register map
CONTROL, STATUS, CTLE, TAP, TRIM_I, TRIM_Q, TRIM_E, MARGIN = range(8)
PRBS_COUNT_LO, PRBS_COUNT_HI, SCAN_MARGIN, SCAN_CODE, LMS_SHIFT = range(8, 13)
CAL_WORDS_LO, CAL_WORDS_HI, ID = range(13, 16)
START, OVERRIDE, LMS_RUN, PRBS_CLEAR = 1, 2, 4, 8
STATUS_BITS = ["train_done", "cal_done", "cal_fail", "scan_done", "scan_fail", "prbs_lock", "busy"]


def to_sign_magnitude(value, bits):
    magnitude = abs(int(value))
    if magnitude >= 1 << (bits - 1):
        raise ValueError(f"{value} does not fit {bits} bits of sign and magnitude")
    return magnitude | ((1 << (bits - 1)) if value < 0 else 0)


def from_sign_magnitude(raw, bits):
    magnitude = raw & ((1 << (bits - 1)) - 1)
    return -magnitude if raw >> (bits - 1) else magnitude


def unpack_lane_out(raw):
    """Codes and flags from the packed lane_out vector."""
    fields = {}
    for name, _, bits, signed in LANE_OUT:
        value = raw & ((1 << bits) - 1)
        fields[name] = from_sign_magnitude(value, bits) if signed else value
        raw >>= bits
    return fields


def decode_status(raw):
    return {name: (raw >> bit) & 1 for bit, name in enumerate(STATUS_BITS)}


_clock = None

# A batch that ends leaves us at a falling edge that no word has used yet. batch_load keeps
# its value from one test to the next, so its toggle count lives here too.
_edge_pending = False
_loads = 0


class UnknownOutput(AssertionError):
    pass


class Harness:
    """Drives rx_ctrl from a (hooked) LaneSim and its register bus.

    At each falling edge of word_clk we read the codes that the controller put
    out at the rising edge before, ask the model for the word those codes give,
    and drive data and err. The controller samples that word at the next rising
    edge, so the loop has exactly one word of latency.
    """

    def __init__(self, dut, make_lane, hooks=(), offsets_mv=None, trace=None):
        self.dut = dut
        self.lane = HookedLane(make_lane, hooks, offsets_mv)
        self.trace = trace
        self.words = 0
        self.codes = dict(RESET_CODES)
        self.flags = dict.fromkeys(FLAG_PORTS, 0)
        self.status = None
        self.raw_outputs = None

    def read_port(self, name):
        value = getattr(self.dut, name).value
        if isinstance(value, LogicArray):
            if not value.is_resolvable:
                raise UnknownOutput(f"{name} is {value} at word {self.words}")
            return value.to_unsigned()
        try:
            return int(value)
        except ValueError:
            raise UnknownOutput(f"{name} is {value} at word {self.words}") from None

    def read_outputs(self):
        """Codes and flags in one read of lane_out; an unknown bit is named by its port."""
        # The raw text skips cocotb's LogicArray, which costs more than the rest of a word.
        text = self.dut.lane_out._handle.get_signal_val_binstr()
        try:
            raw = int(text, 2)
        except ValueError:
            text = text[::-1]
            position = 0
            unknown = []
            for _, port, bits, _ in LANE_OUT:
                field = text[position:position + bits][::-1]
                if any(bit not in "01" for bit in field):
                    unknown.append(f"{port} = {field}")
                position += bits
            raise UnknownOutput(f"{', '.join(unknown)} at word {self.words}") from None
        if raw != self.raw_outputs:
            fields = unpack_lane_out(raw)
            self.codes = {name: fields[name] for name in RESET_CODES}
            self.flags = {name: fields[name] for name in FLAG_PORTS}
            self.raw_outputs = raw

    async def falling_edge(self):
        global _edge_pending
        if _edge_pending:
            _edge_pending = False
        else:
            await FallingEdge(self.dut.word_clk)

    async def reset(self, cycles=4):
        global _clock, _edge_pending
        dut = self.dut

        # one clock a test: cocotb ends the last test's, and a second harness in a test reuses it
        if _clock is None or _clock.done():
            _clock = Clock(dut.word_clk, WORD_CLOCK_PS, unit="ps", impl="gpi").start()
            _edge_pending = False
        else:
            await self.falling_edge()
        dut.rst_n.value = 0
        dut.data.value = 0
        dut.err.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        for _ in range(cycles):
            await FallingEdge(dut.word_clk)
        dut.rst_n.value = 1
        self.words = 0
        self.codes = dict(RESET_CODES)
        self.raw_outputs = None

    async def next_word(self):
        """Codes and flags at the falling edge, and the model's word for them."""
        dut = self.dut
        await self.falling_edge()
        self.read_outputs()
        data, err = self.lane.word(self.codes)
        dut.data.value = data
        dut.err.value = err
        if self.trace is not None:
            self.trace(self)
        self.words += 1

    async def step(self, address=STATUS, write=None):
        """One word with a bus cycle: a write lands at the next rising edge, a read returns reg_rdata."""
        dut = self.dut
        await self.next_word()
        dut.reg_addr.value = address
        dut.reg_write.value = 1 if write is not None else 0
        dut.reg_wdata.value = write if write is not None else 0
        if write is not None:
            return None
        await ReadOnly()
        value = self.read_port("reg_rdata")
        if address == STATUS:
            self.status = decode_status(value)
        return value

    async def quiet_step(self):
        """One word with no bus traffic, the fast path."""
        await self.next_word()
        self.dut.reg_write.value = 0

    async def run(self, words, batched=True):
        await self.run_until(lambda harness: False, words, batched=batched)

    async def run_until(self, condition, limit, poll_status=False, batched=False):
        """Words until condition(self) holds; False when the limit is reached first.

        batched plays the words in batches worked out ahead, which holds only
        for a condition on codes and flags alone.
        """
        start = self.words
        while self.words - start < limit:
            if batched:
                if await self.play(condition, limit - (self.words - start)):
                    return True
                continue
            if poll_status:
                await self.step(STATUS)
            else:
                await self.quiet_step()
            if condition(self):
                return True
        return False

    async def play(self, condition, limit):
        """Words from a batch at the present codes until lane_out moves or the batch runs out.

        The first word goes out at once and the rest one a falling edge, so
        codes and flags hold over every word played, and the trace and a
        condition on them see exactly what word-by-word steps would. The
        falling edge that ends the batch is left pending. Returns whether the
        condition held after the first word, which then plays alone.
        """
        global _edge_pending, _loads
        dut = self.dut
        await self.falling_edge()
        self.read_outputs()
        if self.trace is not None:
            self.trace(self)
        self.words += 1
        reached = condition(self)
        count = 1 if reached else min(BATCH_GUESS, BATCH_WORDS, limit)

        words, states = self.lane.ahead(self.codes, count)
        packed = 0
        for index, (data, err) in enumerate(words):
            packed |= (err << 16 | data) << (24 * index)
        dut.batch.value = packed
        dut.batch_count.value = count
        dut.reg_write.value = 0
        _loads += 1
        dut.batch_load.value = _loads & 1
        await with_timeout(ValueChange(dut.batch_end), (count + 2) * WORD_CLOCK_PS, "ps")
        _edge_pending = True

        used = int(dut.batch_used.value)
        self.lane.set_state(states[used])
        for _ in range(used - 1):
            if self.trace is not None:
                self.trace(self)
            self.words += 1
        return reached

    async def read(self, address):
        return await self.step(address)

    async def write(self, address, value):
        await self.step(address, write=value & 0xFF)

    async def read_codes_by_bus(self):
        ctle = await self.read(CTLE)
        codes = {"pole": ctle & 3, "mix": (ctle >> 2) & 7}
        for name, address, bits in (("tap", TAP, 6), ("trim_i", TRIM_I, 6), ("trim_q", TRIM_Q, 6),
                                    ("trim_e", TRIM_E, 6), ("margin", MARGIN, 8)):
            codes[name] = from_sign_magnitude(await self.read(address), bits)
        return codes

    async def read_summary(self):
        """Codes, flags and scan result as the register bus gives them."""
        summary = await self.read_codes_by_bus()
        status = decode_status(await self.read(STATUS))
        summary.update(status)
        summary["scan_margin"] = await self.read(SCAN_MARGIN)
        scan_code = await self.read(SCAN_CODE)
        summary["scan_pole"], summary["scan_mix"] = scan_code & 3, (scan_code >> 2) & 7
        summary["prbs_count"] = await self.read(PRBS_COUNT_LO) | (await self.read(PRBS_COUNT_HI)) << 8
        summary["cal_words"] = await self.read(CAL_WORDS_LO) | (await self.read(CAL_WORDS_HI)) << 8
        return summary
