"""Case hooks that wrap the lane model in the controller's closed-loop bench."""
from model.prbs import prbs

I_BITS = 0x5555
WORD_MASK = 0xFFFF
ERR_MASK = 0xFF


def i_samples(data):
    """The eight I decisions of a word (the even bits) packed into err order."""
    packed = 0
    for k in range(8):
        packed |= ((data >> (2 * k)) & 1) << k
    return packed


class Hook:
    """Passes the word through unchanged and moves no offset."""

    # offsets that follow the codes alone, so a batch at fixed codes keeps them
    steady = True

    def advance(self, codes):
        pass

    def offsets(self, codes):
        return {}

    def apply(self, codes, data, err):
        return data, err


class StuckSlicer(Hook):
    """Slicer I or E stuck at one level, on every word or on data words only (cal_en low)."""

    def __init__(self, slicer, level, during="always"):
        if slicer not in ("i", "e"):
            raise ValueError(f"no stuck hook for slicer {slicer}")
        if during not in ("always", "data"):
            raise ValueError(f"stuck during {during}?")
        self.slicer = slicer
        self.level = 1 if level else 0
        self.during = during

    def apply(self, codes, data, err):
        if self.during == "data" and codes["cal_en"]:
            return data, err
        if self.slicer == "e":
            return data, ERR_MASK if self.level else 0
        forced = I_BITS if self.level else 0
        return (data & ~I_BITS & WORD_MASK) | forced, err


class Chatter(Hook):
    """A slicer whose null jumps between +amplitude and -amplitude every few words.

    The sign restarts at each change of the slicer's trim and flips every
    `period` words after it, so back-to-back 64-sample counts at one trim land
    on opposite sides of 32 whenever the trim is within the chatter.
    """

    steady = False

    def __init__(self, slicer, amplitude_mv, period=8):
        self.slicer = slicer
        self.amplitude_mv = amplitude_mv
        self.period = period
        self.trim = None
        self.age = 0

    def advance(self, codes):
        trim = codes[f"trim_{self.slicer}"]
        if trim != self.trim:
            self.trim = trim
            self.age = 0
        else:
            self.age += 1

    def offsets(self, codes):
        sign = 1 if (self.age // self.period) % 2 == 0 else -1
        return {self.slicer: sign * self.amplitude_mv}


class OffsetFunction(Hook):
    """Slicer offsets that follow the codes, for example the mix code."""

    def __init__(self, function):
        self.function = function

    def offsets(self, codes):
        return dict(self.function(codes))


class MarginGlitch(Hook):
    """In the first word after a change of margin every E sample reads as a miss.

    A miss is err = 0 on an I sample that decided 1 and err = 1 on one that
    decided 0, so err becomes the complement of the word's I decisions.
    """

    def __init__(self):
        self.margin = None
        self.fresh = False
        self.glitched = 0

    def advance(self, codes):
        self.fresh = self.margin is not None and codes["margin"] != self.margin
        self.margin = codes["margin"]

    def apply(self, codes, data, err):
        if not self.fresh:
            return data, err
        self.glitched += 1
        return data, ~i_samples(data) & ERR_MASK


class Stream(Hook):
    """Replaces the lane's data by a plain stream: PRBS7, all zeros or all ones."""

    def __init__(self, kind, during="always"):
        if kind not in ("prbs7", "zeros", "ones"):
            raise ValueError(f"no stream {kind}")
        if during not in ("always", "data"):
            raise ValueError(f"stream during {during}?")
        self.kind = kind
        self.during = during
        self.bits = prbs(7, 127) if kind == "prbs7" else None
        self.position = 0

    def apply(self, codes, data, err):
        if self.during == "data" and codes["cal_en"]:
            return data, err
        if self.kind == "zeros":
            return 0, err
        if self.kind == "ones":
            return WORD_MASK, err
        word = 0
        for k in range(16):
            word |= int(self.bits[self.position]) << k
            self.position = (self.position + 1) % 127
        return word, err


class HookedLane:
    """A LaneSim seen through a list of hooks, one word at a time."""

    def __init__(self, make_lane, hooks=(), offsets_mv=None):
        self.hooks = list(hooks)
        self.base_offsets = {slicer: float((offsets_mv or {}).get(slicer, 0.0)) for slicer in "iqe"}
        moving = any(type(hook).offsets is not Hook.offsets for hook in self.hooks)
        if moving:
            self.lane = make_lane(offset_fn=self.offsets)
        else:
            self.lane = make_lane(offsets_mv=self.base_offsets)

    def offsets(self, codes):
        total = dict(self.base_offsets)
        for hook in self.hooks:
            for slicer, value in hook.offsets(codes).items():
                total[slicer] += value
        return total

    def word(self, codes):
        for hook in self.hooks:
            hook.advance(codes)
        data, err = self.lane.word(codes)
        for hook in self.hooks:
            data, err = hook.apply(codes, data, err)
        return data & WORD_MASK, err & ERR_MASK

    def state(self):
        return self.lane.state(), [dict(vars(hook)) for hook in self.hooks]

    def set_state(self, state):
        lane, hooks = state
        self.lane.set_state(lane)
        for hook, saved in zip(self.hooks, hooks):
            vars(hook).update(saved)

    def ahead(self, codes, count):
        """The next count words at fixed codes, and the state before each word and after the last."""
        offsets = None
        if self.lane.offset_fn is not None and all(hook.steady for hook in self.hooks):
            offsets = self.offsets(codes)
        elif self.lane.offset_fn is not None:
            words, states = [], [self.state()]
            for _ in range(count):
                words.append(self.word(codes))
                states.append(self.state())
            return words, states

        # offsets that do not move leave the lane's words free of the hooks' state
        lane_words, lane_states = self.lane.ahead(codes, count, offsets)
        words, states = [], [(lane_states[0], [dict(vars(hook)) for hook in self.hooks])]
        for (data, err), lane_state in zip(lane_words, lane_states[1:]):
            for hook in self.hooks:
                hook.advance(codes)
            for hook in self.hooks:
                data, err = hook.apply(codes, data, err)
            words.append((data & WORD_MASK, err & ERR_MASK))
            states.append((lane_state, [dict(vars(hook)) for hook in self.hooks]))
        return words, states
