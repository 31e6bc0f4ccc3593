import json
import os
from collections import deque

import cocotb
from cocotb.triggers import RisingEdge, Timer

from logic_env import CORE_NS, Bench
from logic_lane import LATENCY_BITS, field

LIMIT_CLOCKS = 20_000       # step 1's sideband round trips and 2 x 32 calibration codes fit well inside


class DecisionTable:
    """A lane whose calibrating slicer answers from the transistor decisions recorded at each
    trim code; a slicer not in CAL delivers the sent bits, which no count of step 2 reads."""

    def __init__(self, dut, table):
        self.dut = dut
        self.vref_code = int(table["vref_code"])
        self.decisions = [[int(d) for d in row] for row in table["decisions"]]
        if len(self.decisions) != 2 or any(len(row) != 32 for row in self.decisions):
            raise ValueError("the decision table needs 32 codes for each of two slicers")
        self.line = deque([0] * LATENCY_BITS)
        self.cal_last = [0, 0]
        self.cal_ends = []              # (slicer, trim) as CAL falls
        self.asked = [[], []]           # trim codes each slicer was asked for, in order
        self.wrong_vref = []
        self.running = True

    async def run(self):
        dut = self.dut
        tick = RisingEdge(dut.lane_clk)
        while self.running:
            await tick
            text = str(dut.lane_in.value).lower().replace("x", "0").replace("z", "0")
            value = int(text, 2)
            words = field(value, "tx_words")
            self.line.extend((words >> i) & 1 for i in range(16))
            sent = [self.line.popleft() for _ in range(16)]
            cal = (field(value, "cal0"), field(value, "cal1"))
            trims = (field(value, "trim0"), field(value, "trim1"))
            vref_code = field(value, "vref_code")
            pair = 0
            for i in range(16):
                k = i % 2
                bit = sent[i]
                if cal[k]:
                    bit = self.decisions[k][trims[k]]
                pair |= bit << i
            dut.lane_pair.value = pair
            for k in (0, 1):
                if cal[k]:
                    if not self.asked[k] or self.asked[k][-1] != trims[k]:
                        self.asked[k].append(trims[k])
                    if vref_code != self.vref_code:
                        self.wrong_vref.append(vref_code)
                if self.cal_last[k] and not cal[k]:
                    self.cal_ends.append((k, trims[k]))
            self.cal_last = list(cal)


@cocotb.test()
async def calibrate(dut):
    with open(os.environ["SLICER_CAL_TABLE"]) as f:
        table = json.load(f)
    lane = DecisionTable(dut, table)
    bench = Bench(dut)
    bench.idle_drives()
    task = cocotb.start_soon(lane.run())
    await bench.reset()

    outcome = "timeout"
    for _ in range(LIMIT_CLOCKS // 10):
        await Timer(10 * CORE_NS, "ns")
        if int(dut.error.value) == 1:
            outcome = "error"
            break
        if any(k == 1 for k, _ in lane.cal_ends):
            outcome = "done"
            break
    lane.running = False
    task.cancel()

    codes = await bench.codes()
    result = {"outcome": outcome, "trim0": codes["trim0"], "trim1": codes["trim1"],
              "vref_code": codes["vref_code"], "err_code": await bench.rx_read("ERR_CODE"),
              "cal_ends": lane.cal_ends, "asked": lane.asked,
              "wrong_vref": sorted(set(lane.wrong_vref))}
    with open(os.environ["SLICER_CAL_OUT"], "w") as f:
        json.dump(result, f)
