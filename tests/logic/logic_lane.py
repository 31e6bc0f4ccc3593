import os
import random

import numpy as np
from cocotb.triggers import RisingEdge

from huixt import model
from huixt.logiccheck import PayloadChecker

# The bench names a folder of its run in which each channel fit is made once for all of its
# simulators.
if os.environ.get("LOGIC_FIT_DIR"):
    model.keep_fits(os.environ["LOGIC_FIT_DIR"])

# ---- LANE_IN FIELDS (lsb, width) ----
FIELDS = {
    "tx_words": (0, 16),
    "tx_codes": (16, 24),
    "vref_code": (40, 7),
    "trim0": (47, 5),
    "trim1": (52, 5),
    "cal0": (57, 1),
    "cal1": (58, 1),
    "rx_word": (59, 16),
    "rx_valid": (75, 1),
    "payload_sent": (76, 16),
}
LANE_IN_BITS = 92
TICK_BITS = LANE_IN_BITS + 2      # {tx_rst_n, rx_rst_n, lane_in}
KEPT_BITS = TICK_BITS + 8         # with the tick count above them
TICKS_BITS = 4 * KEPT_BITS + TICK_BITS   # lane_ticks: three past ticks, lane_seen, lane_now
LANE_IN_MASK = (1 << LANE_IN_BITS) - 1
TICK_MASK = (1 << TICK_BITS) - 1
KEPT_MASK = (1 << KEPT_BITS) - 1
BATCH_TICKS = 4               # core words decided in one model call
BATCH_BITS = 16 * BATCH_TICKS
LATENCY_BITS = 56             # fixed part of the lane's delay, on top of the start offset


def field(value, name):
    lsb, width = FIELDS[name]
    return (value >> lsb) & ((1 << width) - 1)


def lane_fields(value):
    """(tx_words, tx_codes, vref_code, (trim0, trim1), (cal0, cal1), rx_valid, rx_word,
    payload_sent) of a lane_in value, as field() reads them, in one step."""
    return (value & 0xFFFF, value >> 16 & 0xFFFFFF, value >> 40 & 0x7F,
            (value >> 47 & 0x1F, value >> 52 & 0x1F), (value >> 57 & 1, value >> 58 & 1),
            value >> 75 & 1, value >> 59 & 0xFFFF, value >> 76 & 0xFFFF)


def word_codes(codes12):
    sgn = codes12 & 1
    mag = (codes12 >> 1) & 0xF
    phase = (codes12 >> 5) & 0x7F
    if phase >= 64:
        phase -= 128
    return sgn, mag, phase


class Tick:
    """One lane tick as the bench top kept it."""

    __slots__ = ("count", "value", "unknown", "in_reset")

    def __init__(self, count, text):
        self.count = count
        self.in_reset = text[:2] != "11"
        try:
            self.value = int(text[2:], 2)
            self.unknown = False
        except ValueError:
            self.value = int(text[2:].lower().replace("x", "0").replace("z", "0"), 2)
            self.unknown = True

    @classmethod
    def known(cls, count, bits):
        """A tick of no unknown bit from {tx_rst_n, rx_rst_n, lane_in} as an integer."""
        tick = cls.__new__(cls)
        tick.count = count
        tick.in_reset = bits >> LANE_IN_BITS != 3
        tick.value = bits & LANE_IN_MASK
        tick.unknown = False
        return tick


def read_ticks(text):
    """The three past ticks (oldest first), lane_seen and lane_now of a lane_ticks string.
    lane_now has no count of its own: it is the tick after the newest past one."""
    if len(text) != TICKS_BITS:
        raise ValueError(f"lane_ticks must be {TICKS_BITS} bits, not {len(text)}")
    if not text.strip("01"):
        # No unknown bit: one conversion, and the fields by shifts
        whole = int(text, 2)
        now = whole & TICK_MASK
        kept = []
        for k in range(3, -1, -1):
            part = whole >> (TICK_BITS + k * KEPT_BITS) & KEPT_MASK
            kept.append(Tick.known(part >> TICK_BITS, part & TICK_MASK))
        past = kept[:3]
        return past, kept[3], Tick.known((past[-1].count + 1) & 0xFF, now)
    if text.strip("01xzXZ"):
        raise ValueError(f"lane_ticks is not a binary string: {text[:40]}...")
    kept = []
    for k in range(4):
        part = text[k * KEPT_BITS:(k + 1) * KEPT_BITS]
        try:
            count = int(part[:8], 2)
        except ValueError:
            raise ValueError(f"unknown tick count in lane_ticks: {part[:8]}") from None
        kept.append(Tick(count, part[8:]))
    past = kept[:3]
    return past, kept[3], Tick((past[-1].count + 1) & 0xFF, text[4 * KEPT_BITS:])


def pack_quad(decisions, mark):
    """lane_quad for the decisions of four ticks in line order: bit i of the quad is
    decision i, so each tick's pair is 16 bits with its first decision in bit 0, and the
    mark goes above them."""
    decisions = np.asarray(decisions)
    if decisions.shape != (BATCH_BITS,):
        raise ValueError(f"a quad needs {BATCH_BITS} decisions, not {decisions.shape}")
    if decisions.dtype != bool and np.count_nonzero((decisions != 0) & (decisions != 1)):
        raise ValueError("decisions must be 0 or 1")
    if mark not in (0, 1):
        raise ValueError(f"the quad's mark must be 0 or 1, not {mark!r}")
    packed = np.packbits(decisions.astype(bool), bitorder="little")
    return int.from_bytes(packed.tobytes(), "little") | mark << BATCH_BITS


def line_bits(line, count):
    """The first count bits of a line held as an integer, oldest in bit 0."""
    data = (line & ((1 << count) - 1)).to_bytes((count + 7) // 8, "little")
    return np.unpackbits(np.frombuffer(data, np.uint8), bitorder="little")[:count]


class Tally:
    """Decision errors of the lane by the codes at both ends, merged over runs of equal codes."""

    def __init__(self):
        self.runs = []

    def add(self, key, bits, errors):
        if self.runs and self.runs[-1][0] == key:
            self.runs[-1][1] += bits
            self.runs[-1][2] += errors
        else:
            self.runs.append([key, bits, errors])


class Lane:
    """The model lane between the two ends: TX words in line order, the two slicers' decisions
    packed into din from slicer 0, after LATENCY_BITS + offset bits.

    The model is called once every BATCH_TICKS core clocks for the bits of the next BATCH_TICKS
    din pairs, with the RX codes of that moment. A Vref or trim change thus reaches din within
    about five core clocks, inside the 12 that the sequence waits after one.

    Python wakes only at those ticks: the bench top keeps the ticks in between and sends the
    four pairs on by itself. Whatever the lane reports between wakes (payload words, calibration
    ends, unknown ticks) first takes the ticks the top holds, as a wake on every tick would."""

    def __init__(self, dut, link, seed, offset=0, stuck=None, tally=None):
        if not 0 <= offset < 16:
            raise ValueError(f"start offset must be 0..15 bits, not {offset}")
        self.dut = dut
        self._ticks = dut.lane_ticks
        self._quad = dut.lane_quad
        self.offset = offset
        self.decider = model.DecisionLane(link, seed, first_slicer=0)
        if stuck is not None:
            self.decider.stuck[stuck[0]] = stuck[1]
        self.ahead = link.pre
        if LATENCY_BITS - 16 * (BATCH_TICKS - 1) < self.ahead:
            raise ValueError(f"the lane's delay leaves fewer than the model's {self.ahead} "
                             f"bits of look-ahead")
        rng = random.Random(seed ^ 0x5EED)
        first = [rng.getrandbits(1) for _ in range(LATENCY_BITS + offset)]
        self.line = sum(bit << i for i, bit in enumerate(first))     # oldest bit in bit 0
        self.line_size = len(first)
        self.codes = [[0, len(first)]]  # [{phase, xt_mag, xt_sgn}, bits] in runs of one code
        self.tally = tally
        self._payload = PayloadChecker()
        self._cal_ends = []             # (slicer, trim, vref_code) as CAL falls
        self.cal_last = (0, 0)
        self._unknown_ticks = 0
        self.ticks = 0
        self.rx = None                  # (vref_code, trims, cal) at the last tick taken
        self.last_count = None          # count of the last tick taken
        self.batch_count = None         # count of the last tick that decided
        self.mark = 0
        self.running = True

    # STATE SEEN BY THE CASES
    @property
    def payload(self):
        self.catch_up()
        return self._payload

    @payload.setter
    def payload(self, checker):
        self.catch_up()
        self._payload = checker

    @property
    def cal_ends(self):
        self.catch_up()
        return self._cal_ends

    @property
    def unknown_ticks(self):
        self.catch_up()
        return self._unknown_ticks

    # TICKS
    def catch_up(self):
        """Takes the ticks since the last wake from the top's copies."""
        if not self.running or self.last_count is None:
            return
        past, seen, _ = read_ticks(str(self._ticks.value))
        for tick in (*past, seen):
            if 0 < (tick.count - self.last_count) & 0xFF <= BATCH_TICKS:
                self.take(tick)

    def take(self, tick):
        value = tick.value
        if tick.unknown and not tick.in_reset:
            self._unknown_ticks += 1
        self.ticks += 1
        self.last_count = tick.count

        words, sent, vref_code, trims, cal, rx_valid, rx_word, payload_sent = lane_fields(value)
        self.line |= words << self.line_size
        self.line_size += 16
        for code in (sent & 0xFFF, sent >> 12):
            if self.codes and self.codes[-1][0] == code:
                self.codes[-1][1] += 8
            else:
                self.codes.append([code, 8])

        for k in range(2):
            if self.cal_last[k] and not cal[k]:
                self._cal_ends.append((k, trims[k], vref_code))
        self.cal_last = cal
        self.rx = (vref_code, trims, cal)

        if rx_valid:
            self._payload.take(rx_word, payload_sent)

    def wake(self):
        """At a tick: the ticks since the last wake, then the next four pairs if due."""
        past, _, now = read_ticks(str(self._ticks.value))
        if self.last_count is None:
            # A quad is new to the top when its mark differs from the last one it took.
            self.mark = self._quad.value.to_unsigned() >> BATCH_BITS
            self.take(now)
        else:
            for tick in (*past, now):
                if 0 < (tick.count - self.last_count) & 0xFF <= BATCH_TICKS:
                    self.take(tick)
        if self.batch_count is not None and (now.count - self.batch_count) & 0xFF < BATCH_TICKS:
            return
        self.batch_count = now.count

        decisions = self.decide(line_bits(self.line, BATCH_BITS + self.ahead),
                                self.next_runs(BATCH_BITS), self.rx)
        self.line >>= BATCH_BITS
        self.line_size -= BATCH_BITS
        self.mark ^= 1
        self._quad.value = pack_quad(decisions, self.mark)

    async def run(self):
        dut = self.dut
        await RisingEdge(dut.lane_clk)
        dut.lane_batched.value = 1
        self.wake()
        batch = RisingEdge(dut.lane_batch)
        while self.running:
            await batch
            self.wake()

    def next_runs(self, count):
        """The (code, bits) runs of the next count bits on the line, taken off the line's
        codes."""
        runs = []
        while count:
            run = self.codes[0]
            taken = min(run[1], count)
            runs.append((run[0], taken))
            count -= taken
            run[1] -= taken
            if not run[1]:
                del self.codes[0]
        return runs

    def decide(self, bits, runs, rx):
        """Decisions of the bits of the (code, bits) runs; the bits after them are the
        look-ahead."""
        vref_code, trims, cal = rx
        decisions = []
        start = 0
        for code, size in runs:
            end = start + size
            sgn, mag, phase = word_codes(code)
            chunk = bits[start:end]
            got = self.decider.decide_array(chunk, sgn, mag, phase, vref_code, trims, cal,
                                            following=bits[end:end + self.ahead])
            if self.tally is not None:
                errors = int(np.count_nonzero(got != chunk))
                self.tally.add((sgn, mag, phase, vref_code, trims, cal), len(chunk), errors)
            decisions.append(got)
            start = end
        return decisions[0] if len(decisions) == 1 else np.concatenate(decisions)
