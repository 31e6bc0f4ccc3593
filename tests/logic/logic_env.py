import copy
import json
import os

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from huixt import model
from logic_lane import Lane

CORE_NS = 10

# ---- REGISTERS ----
RX = {
    "CTRL": 0x00, "STATUS": 0x04, "STICKY": 0x08, "ERR_CODE": 0x0C, "CODES": 0x10,
    "XT_CODE": 0x14, "PHASE": 0x18, "ALIGN": 0x1C, "ERR_COUNT": 0x20, "SB_DROP": 0x24,
    "SB_RETRY": 0x28, "VREF_WIN": 0x2C, "PHASE_WIN": 0x30, "TIE_ERR": 0x34,
    "MIN_WINDOW": 0x38, "MIN_PHASE": 0x3C, "VREF_CAL": 0x40, "W_SCAN": 0x44, "W_FLUSH": 0x48,
    "N_CHECK": 0x4C, "T_ACK": 0x50, "T_STEP1": 0x54, "T_STEP2": 0x58, "T_STEP3": 0x5C,
    "T_STEP4": 0x60, "T_STEP5": 0x64, "T_STEP6": 0x68, "MIN_SIDE": 0x6C, "SCAN_CODES": 0x70,
}
TX = {
    "CTRL": 0x00, "STATUS": 0x04, "STICKY": 0x08, "CODES": 0x10, "PHASE": 0x14, "MODE": 0x18,
    "PDEN": 0x1C, "SB_APPLIED": 0x20, "SB_DROP": 0x24, "SB_RETRY": 0x28, "T_ACK": 0x50,
}
STEP_READY = 7
STICKY_SIDEBAND = 1 << 1

# Scan settings of the bench: short counts that still cover the lane's delay and the settling.
FAST_SCAN = {"W_SCAN": 8, "W_FLUSH": 2, "N_CHECK": 64}


def signed7(value):
    value &= 0x7F
    return value - 128 if value >= 64 else value


def decode_windows(vref_win, phase_win):
    """Scan results from VREF_WIN and PHASE_WIN."""
    return {
        "vref_pass1": {"start": vref_win & 0x7F, "width": (vref_win >> 8) & 0xFF},
        "vref_final": {"start": (vref_win >> 16) & 0x7F, "width": (vref_win >> 24) & 0xFF},
        "phase_win": {"left": signed7(phase_win), "right": signed7(phase_win >> 8),
                      "width": (phase_win >> 16) & 0x7F, "margin": (phase_win >> 24) & 0x3F},
    }


# ---- MODEL LINKS ----
_links = {}
# Parameters that only the decisions read, not the link's responses or tables
DECISION_ONLY = ("slicer.", "vref.", "vref_ripple_pp")


def link_for(params_path, channel=None, change=None, fit=None):
    """A model Link for a parameter file, optionally with some parameters changed; kept for
    later cases, since building one fits the channel (unless fit names a saved fit). A change
    to parameters that only the decisions read gives a copy of the unchanged link with the
    changed parameters, rather than a second fit of the same channel."""
    key = (str(params_path), str(channel), json.dumps(change, sort_keys=True), str(fit))
    if key not in _links:
        params = model.load_params(params_path)
        if change:
            params = copy.deepcopy(params)
            for path, value in change.items():
                node = params
                *head, last = path.split(".")
                for part in head:
                    node = node[int(part)] if isinstance(node, list) else node[part]
                if isinstance(node, list):
                    node[int(last)] = value
                else:
                    node[last] = value
        if change and all(path.startswith(DECISION_ONLY) for path in change):
            model.check_ranges(params)
            link = copy.copy(link_for(params_path, channel, fit=fit)[0])
            link.params = params
        else:
            link = model.Link(params, channel, fit=fit) if channel else model.Link(params, fit=fit)
        _links[key] = (link, params)
    return _links[key]


# ---- THE BENCH ----
class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.lane = None
        self.lane_task = None
        self.pairing = None             # the RX end's byte pairing since its last reset

    # APB
    async def _apb(self, end, addr, data):
        dut = self.dut
        clk = dut.clk_tx if end == "tx" else dut.clk_rx
        psel, penable, pwrite = (getattr(dut, f"{end}_{n}") for n in ("psel", "penable", "pwrite"))
        paddr, pwdata, prdata = (getattr(dut, f"{end}_{n}") for n in ("paddr", "pwdata", "prdata"))
        slverr = getattr(dut, f"{end}_pslverr")
        await RisingEdge(clk)
        psel.value = 1
        penable.value = 0
        pwrite.value = 0 if data is None else 1
        paddr.value = addr
        pwdata.value = 0 if data is None else data
        await RisingEdge(clk)
        penable.value = 1
        await RisingEdge(clk)
        value = prdata.value
        error = int(slverr.value) if slverr.value.is_resolvable else 1
        psel.value = 0
        penable.value = 0
        pwrite.value = 0
        if error:
            raise RuntimeError(f"APB {end} {'read' if data is None else 'write'} at "
                               f"{addr:#04x}: pslverr")
        if data is None:
            if not value.is_resolvable:
                raise RuntimeError(f"APB {end} read at {addr:#04x}: unknown value {value}")
            return value.to_unsigned()
        return None

    async def rx_read(self, name):
        return await self._apb("rx", RX[name], None)

    async def rx_write(self, name, value):
        await self._apb("rx", RX[name], value)

    async def tx_read(self, name):
        return await self._apb("tx", TX[name], None)

    async def tx_write(self, name, value):
        await self._apb("tx", TX[name], value)

    async def configure(self, settings):
        for name, value in settings.items():
            await self.rx_write(name, value)

    # RESETS AND LANE
    def idle_drives(self):
        dut = self.dut
        for end in ("tx", "rx"):
            for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
                getattr(dut, f"{end}_{name}").value = 0
        dut.sb_tx_dead.value = 0
        dut.sb_rx_dead.value = 0
        dut.sb_tx_corrupt.value = 0
        dut.sb_rx_corrupt.value = 0

    def start_lane(self, link, seed, offset=0, stuck=None, tally=None):
        self.stop_lane()
        self.lane = Lane(self.dut, link, seed, offset=offset, stuck=stuck, tally=tally)
        self.lane_task = cocotb.start_soon(self.lane.run())
        return self.lane

    def stop_lane(self):
        if self.lane is not None:
            self.lane.running = False
        if self.lane_task is not None and not self.lane_task.done():
            self.lane_task.cancel()
        self.lane_task = None

    async def reset(self, ends=("tx", "rx"), cycles=4, pairing=0):
        """Resets released at a fixed phase of the lane's tick. The RX end's receive FIFO pairs
        din bytes from the wclk edge its reset releases on, so pairing 0 joins the two bytes of
        one lane tick into a word and pairing 1 the second byte of one tick with the first of
        the next."""
        if pairing not in (0, 1):
            raise ValueError(f"byte pairing must be 0 or 1, not {pairing}")
        dut = self.dut
        for end in ends:
            getattr(dut, f"{end}_rst_n").value = 0
        await Timer(cycles * CORE_NS, "ns")
        # Released 1 ns after the tick, or half a core clock later for the other pairing, so
        # the release is never on a wclk edge (0.2 ns and 5.2 ns after the tick).
        await RisingEdge(dut.lane_clk)
        await Timer(1 + CORE_NS // 2 * pairing, "ns")
        for end in ends:
            getattr(dut, f"{end}_rst_n").value = 1
        if "rx" in ends:
            self.pairing = pairing
        await Timer(2 * CORE_NS, "ns")

    def expected_align(self):
        """The ALIGN offset the RX end must lock at on the running lane. The lane's 56 bits of
        fixed delay and the 8 bits by which its ticks lag the TX words make whole words, so
        only the lane offset and the RX pairing remain."""
        if self.lane is None or self.pairing is None:
            raise RuntimeError("no lane or no RX reset yet, so no ALIGN offset is expected")
        return (self.lane.offset + 8 * self.pairing) % 16

    async def start(self, link, seed, offset=0, stuck=None, tally=None, settings=FAST_SCAN,
                    pairing=0):
        """Both ends from reset on a fresh lane, with the bench's scan settings."""
        self.idle_drives()
        self.start_lane(link, seed, offset=offset, stuck=stuck, tally=tally)
        await self.reset(pairing=pairing)
        await self.configure(settings)

    # WAITS
    async def wait_done(self, limit_clocks):
        """Until READY or error, or limit_clocks core clocks; returns 'ready', 'error' or
        'timeout'."""
        dut = self.dut
        if int(dut.ready.value) == 1:
            return "ready"
        if int(dut.error.value) == 1:
            return "error"
        timer = Timer(limit_clocks * CORE_NS, "ns")
        fired = await First(RisingEdge(dut.ready), RisingEdge(dut.error), timer)
        if fired is timer:
            return "timeout"
        return "ready" if int(dut.ready.value) == 1 else "error"

    async def wait_not_ready(self, limit_clocks):
        dut = self.dut
        if int(dut.ready.value) == 0:
            return True
        timer = Timer(limit_clocks * CORE_NS, "ns")
        return await First(FallingEdge(dut.ready), timer) is not timer

    async def wait_step(self, step, limit_clocks, poll_clocks=100):
        """Until STATUS.STEP reads `step`; returns False on an error or the limit."""
        waited = 0
        while waited < limit_clocks:
            status = await self.rx_read("STATUS")
            if status & 7 == step:
                return True
            if int(self.dut.error.value) == 1:
                return False
            await Timer(poll_clocks * CORE_NS, "ns")
            waited += poll_clocks + 3
        return False

    async def codes(self):
        value = await self.rx_read("CODES")
        xt = await self.rx_read("XT_CODE")
        return {"vref_code": value & 0x7F, "trim0": (value >> 8) & 0x1F,
                "trim1": (value >> 16) & 0x1F, "xt_sgn": (xt >> 4) & 1, "xt_mag": xt & 0xF}

    async def windows(self):
        return decode_windows(await self.rx_read("VREF_WIN"), await self.rx_read("PHASE_WIN"))

    async def scan_alone(self, code, limit_clocks):
        """The sequence again with one crosstalk code (16 SGN + MAG) in pass 2: that code's own
        phase window, read when the sequence ends in READY or in an error."""
        await self.rx_write("SCAN_CODES", code << 8 | code)
        await self.rx_write("STICKY", 0x7F)
        await self.rx_write("CTRL", 1)
        await Timer(5 * CORE_NS, "ns")
        outcome = await self.wait_done(limit_clocks)
        return outcome, (await self.windows())["phase_win"]

    async def payload_run(self, clocks):
        await Timer(clocks * CORE_NS, "ns")
        return self.lane.payload


class Record:
    """Checks of one case, written as one JSON line to LOGIC_RECORDS."""

    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.misses = []
        self.notes = {}

    def check(self, ok, text):
        self.checks += 1
        if not ok:
            self.misses.append(text)
            cocotb.log.warning("%s: miss: %s", self.name, text)
        return ok

    def write(self):
        path = os.environ.get("LOGIC_RECORDS")
        if not path:
            raise RuntimeError("LOGIC_RECORDS is not set")
        with open(path, "a") as out:
            out.write(json.dumps({"case": self.name, "checks": self.checks,
                                  "misses": self.misses, "notes": self.notes}) + "\n")
