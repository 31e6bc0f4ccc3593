import json
import random
import sys
from pathlib import Path

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent.parent))
from huixt import model  # noqa: E402

NOTE = ("Decisions of model.DecisionLane on the provisional typ parameters and the product "
        "channel, a stream of calls through data, Vref near the rails, calibration and a stuck "
        "slicer, as a known answer for the decision model. Written by "
        "tests/cases/decision_stream.py.")
SEED = 29


def calls():
    rng = random.Random(SEED)
    out = []
    for n in range(48):
        size = rng.choice([16, 16, 32, 64, 7])
        bits = [rng.getrandbits(1) for _ in range(size)]
        following = [rng.getrandbits(1) for _ in range(2)]
        kind = n % 6
        vref = {0: 48, 1: rng.choice([2, 3, 4, 95, 96, 97]), 2: rng.randrange(128)}.get(kind, 48)
        cal = [1, 0] if kind == 3 else [0, 1] if kind == 4 else [0, 0]
        out.append({"bits": bits, "sgn": rng.getrandbits(1), "mag": rng.randrange(16),
                    "phase": rng.randrange(-32, 33), "vref": vref,
                    "trims": [rng.randrange(32), rng.randrange(32)] if kind in (3, 4) else [16, 16],
                    "cal": cal, "following": following})
    return out


def record(link):
    streams = []
    for first, stuck in ((0, None), (1, (1, 0))):
        lane = model.DecisionLane(link, seed=SEED, first_slicer=first)
        if stuck is not None:
            lane.stuck[stuck[0]] = stuck[1]
        decisions = []
        for c in calls():
            got = lane.decide(c["bits"], c["sgn"], c["mag"], c["phase"], c["vref"], c["trims"],
                              c["cal"], following=c["following"])
            decisions.append("".join(str(int(d)) for d in got))
        streams.append({"first_slicer": first, "stuck": stuck, "decisions": decisions})
    return streams


def main():
    link = model.Link(model.load_params(HERE / "params_provisional_typ.json"))
    text = json.dumps({"note": NOTE, "seed": SEED, "streams": record(link)}, indent=1)
    (HERE / "decision_stream.json").write_text(text + "\n")


if __name__ == "__main__":
    main()
