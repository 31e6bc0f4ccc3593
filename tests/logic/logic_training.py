import json
import os

import cocotb

from logic_env import Bench, link_for
from logic_lane import Tally

TRAIN_CLOCKS = 400_000
SETTINGS = {"W_SCAN": 16, "W_FLUSH": 4}


@cocotb.test()
async def train(dut):
    channel = os.environ.get("LOGIC_TRAIN_CHANNEL") or None
    link, _ = link_for(os.environ["LOGIC_TRAIN_PARAMS"], channel,
                       fit=os.environ.get("LOGIC_TRAIN_FIT") or None)
    tally = Tally()
    bench = Bench(dut)
    await bench.start(link, int(os.environ["LOGIC_TRAIN_SEED"]), tally=tally, settings=SETTINGS)
    outcome = await bench.wait_done(TRAIN_CLOCKS)
    result = {"outcome": outcome, "clocks": TRAIN_CLOCKS, "settings": SETTINGS}
    if outcome != "timeout":
        result["err_code"] = await bench.rx_read("ERR_CODE")
        result["codes"] = await bench.codes()
        result.update(await bench.windows())
        result["tie_errors"] = await bench.rx_read("TIE_ERR") & 0x3FFFF
    bench.stop_lane()
    result["trace"] = [[list(key[:4]), bits, errors] + [list(key[4]), list(key[5])]
                       for key, bits, errors in tally.runs]
    with open(os.environ["LOGIC_TRAIN_OUT"], "w") as out:
        json.dump(result, out)
