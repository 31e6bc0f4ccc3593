import random
from collections import deque

from cocotb.triggers import RisingEdge

from huixt import model
from huixt.logiccheck import PayloadChecker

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
BATCH_TICKS = 4               # core words decided in one model call
LATENCY_BITS = 56             # fixed part of the lane's delay, on top of the start offset


def field(value, name):
    lsb, width = FIELDS[name]
    return (value >> lsb) & ((1 << width) - 1)


def word_codes(codes12):
    sgn = codes12 & 1
    mag = (codes12 >> 1) & 0xF
    phase = (codes12 >> 5) & 0x7F
    if phase >= 64:
        phase -= 128
    return sgn, mag, phase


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
    about five core clocks, inside the 12 that the sequence waits after one."""

    def __init__(self, dut, link, seed, offset=0, stuck=None, tally=None):
        if not 0 <= offset < 16:
            raise ValueError(f"start offset must be 0..15 bits, not {offset}")
        self.dut = dut
        self.offset = offset
        self.decider = model.DecisionLane(link, seed, first_slicer=0)
        if stuck is not None:
            self.decider.stuck[stuck[0]] = stuck[1]
        self.ahead = link.pre
        if LATENCY_BITS - 16 * (BATCH_TICKS - 1) < self.ahead:
            raise ValueError(f"the lane's delay leaves fewer than the model's {self.ahead} "
                             f"bits of look-ahead")
        rng = random.Random(seed ^ 0x5EED)
        self.bits = [rng.getrandbits(1) for _ in range(LATENCY_BITS + offset)]
        self.codes = [0] * len(self.bits)   # {phase, xt_mag, xt_sgn} each bit was sent with
        self.pairs = deque()
        self.tally = tally
        self.payload = PayloadChecker()
        self.cal_ends = []                  # (slicer, trim, vref_code) as CAL falls
        self.cal_last = (0, 0)
        self.unknown_ticks = 0
        self.ticks = 0
        self.running = True

    async def run(self):
        dut = self.dut
        lane_in = dut.lane_in
        lane_pair = dut.lane_pair
        tick = RisingEdge(dut.lane_clk)
        bits = self.bits
        codes = self.codes
        while self.running:
            await tick
            # The binary string is read whole: a per-bit LogicArray check costs more than the
            # rest of the tick.
            text = str(lane_in.value)
            try:
                value = int(text, 2)
            except ValueError:
                value = int(text.lower().replace("x", "0").replace("z", "0"), 2)
                if str(dut.tx_rst_n.value) == "1" and str(dut.rx_rst_n.value) == "1":
                    self.unknown_ticks += 1
            self.ticks += 1

            words = field(value, "tx_words")
            sent = field(value, "tx_codes")
            bits.extend([(words >> i) & 1 for i in range(16)])
            codes.extend([sent & 0xFFF] * 8 + [sent >> 12] * 8)

            cal = (field(value, "cal0"), field(value, "cal1"))
            trims = (field(value, "trim0"), field(value, "trim1"))
            vref_code = field(value, "vref_code")
            for k in range(2):
                if self.cal_last[k] and not cal[k]:
                    self.cal_ends.append((k, trims[k], vref_code))
            self.cal_last = cal

            if not self.pairs:
                n = 16 * BATCH_TICKS
                decisions = self.decide(bits[:n + self.ahead], codes[:n],
                                        (vref_code, trims, cal))
                del bits[:n]
                del codes[:n]
                for t in range(BATCH_TICKS):
                    pair = 0
                    for i, d in enumerate(decisions[16 * t:16 * t + 16]):
                        pair |= d << i
                    self.pairs.append(pair)
            lane_pair.value = self.pairs.popleft()

            if value >> FIELDS["rx_valid"][0] & 1:
                self.payload.take(field(value, "rx_word"), field(value, "payload_sent"))

    def decide(self, bits, codes, rx):
        """Decisions of the first len(codes) bits; the bits after them are the look-ahead."""
        vref_code, trims, cal = rx
        decisions = []
        start = 0
        n = len(codes)
        while start < n:
            end = start + 1
            while end < n and codes[end] == codes[start]:
                end += 1
            sgn, mag, phase = word_codes(codes[start])
            chunk = bits[start:end]
            got = [int(g) for g in self.decider.decide(chunk, sgn, mag, phase, vref_code, trims,
                                                       cal, following=bits[end:end + self.ahead])]
            if self.tally is not None:
                errors = sum(g != b for g, b in zip(got, chunk))
                self.tally.add((sgn, mag, phase, vref_code, trims, cal), len(chunk), errors)
            decisions.extend(got)
            start = end
        return decisions
