import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
RISE = 240e-12            # slow pull-up
FALL = 40e-12             # fast pull-down
FALL_START = 60e-12       # pull-down held off, so falling edges cross mid-level 40 ps before rising ones
PUSH_SCALE = 0.15         # push legs about 7 times stronger than the product's
SAMPLE_EARLY = 6          # phase steps (1/64 UI) before the provisional sampling instants

NOTE = ("Test condition, not the product's transmitter: the provisional typ parameters "
        "(params_provisional_typ.json) with a slow rise, a fast late fall and strong push legs. "
        "With channel_cancel.toml, rising neighbours delay rising victim edges, which the push "
        "cancels, more than falling neighbours delay falling ones, so the crosstalk code widens "
        "the eye. The logic bench's cancel_widens case trains on it. "
        "Written by tests/cases/cancel_params.py.")
NOTE_EARLY = ("Test condition, not the product's transmitter: params_cancel.json with the sampling "
              "instants 6 phase steps earlier, so that the left side of the eye, which the "
              "crosstalk code widens, sets the margin at phase 0 that the scan ranks codes by. "
              "The logic bench's cancel_widens_early case trains on it. "
              "Written by tests/cases/cancel_params.py.")


def edge(duration, start=0.0, step=1e-12):
    t = np.arange(0.0, start + duration + 20e-12, step)
    x = np.clip((t - start) / duration, 0.0, 1.0)
    return 0.5 - 0.5 * np.cos(np.pi * x)


def params(early=0):
    p = json.loads((HERE / "params_provisional_typ.json").read_text())
    p["note"] = NOTE_EARLY if early else NOTE
    p["tx"]["edge_dt"] = 1e-12
    p["tx"]["edge_rise"] = [float(f"{v:.6g}") for v in edge(RISE)]
    p["tx"]["edge_fall"] = [float(f"{1.0 - v:.6g}") for v in edge(FALL, FALL_START)]
    p["tx"]["push_r"] = [p["tx"]["push_r"][0]] + [float(f"{r * PUSH_SCALE:.6g}")
                                                  for r in p["tx"]["push_r"][1:]]
    step = p["ui"] / 64
    if early:
        p["timing"]["sample"] = [float(f"{t - early * step:.6g}") for t in p["timing"]["sample"]]
    return p


def main():
    (HERE / "params_cancel.json").write_text(json.dumps(params(), indent=1) + "\n")
    (HERE / "params_cancel_early.json").write_text(json.dumps(params(SAMPLE_EARLY), indent=1) + "\n")


if __name__ == "__main__":
    main()
