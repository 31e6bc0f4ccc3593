import argparse
import json
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from huixt import logicsim  # noqa: E402
from huixt.logiccheck import CheckError, split_passes  # noqa: E402

CODE_KEYS = ("vref_code", "trim0", "trim1", "xt_sgn", "xt_mag")


class TrainError(RuntimeError):
    """Training did not reach READY on the model. outcome is the logic's own end state
    (an error stop or a time-out) when the simulation ran, None when it could not run."""

    def __init__(self, message, outcome=None):
        super().__init__(message)
        self.outcome = outcome


def train(params_path, workdir, seed=1, channel=None, fit=None):
    """Both logic ends in Icarus, joined by the model lane of one corner, from reset to READY.
    Returns the trained codes and the scan's windows; the lane's error trace is left in
    workdir/training.json. fit names a channel fit of that corner (channel/fit.py, save) that
    the model lane takes rather than fitting the channel again."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise TrainError(f"no parameter file {params_path}")
    workdir = Path(workdir).resolve()
    out = workdir / "training.json"
    if out.exists():
        out.unlink()
    env = {"LOGIC_TRAIN_PARAMS": str(params_path), "LOGIC_TRAIN_SEED": str(int(seed)),
           "LOGIC_TRAIN_OUT": str(out), "LOGIC_TRAIN_CHANNEL": str(channel or ""),
           "LOGIC_TRAIN_FIT": str(Path(fit).resolve()) if fit else ""}
    try:
        logicsim.build(workdir / "sim_build")
        results = logicsim.run(workdir / "sim_build", workdir / "run", "logic_training",
                               env=env, seed=seed)
    except logicsim.SimError as exc:
        raise TrainError(f"training simulation failed: {exc}") from None
    if not results.get("train") or not out.is_file():
        raise TrainError(f"training run crashed; see {workdir / 'run' / 'sim.log'}")
    result = json.loads(out.read_text())
    if result["outcome"] != "ready":
        detail = f", ERR_CODE {result['err_code']:#04x}" if "err_code" in result else ""
        raise TrainError(f"training ended in {result['outcome']}{detail} ({params_path.name})",
                         outcome=result["outcome"])
    trained = {key: result["codes"][key] for key in CODE_KEYS}
    trained["vref_window"] = {"pass1": result["vref_pass1"], "final": result["vref_final"]}
    trained["phase_window"] = result["phase_win"]
    return trained


# ---- TRAINING TRACE PLOT ----
def plot(trace_path, trained, png, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    result = json.loads(Path(trace_path).read_text())
    passes = split_passes(result["trace"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 8))

    for name, colour, window in (("pass1", "tab:blue", trained["vref_window"]["pass1"]),
                                 ("pass3", "tab:orange", trained["vref_window"]["final"])):
        points = passes[name]
        codes = sorted(points)
        rate = [points[c][1] / points[c][0] for c in codes]
        legend = "pass 1, code 0" if name == "pass1" else (
            f"pass 3, SGN {trained['xt_sgn']} MAG {trained['xt_mag']}")
        top.semilogy(codes, [max(r, 1e-4) for r in rate], ".", color=colour, label=legend)
        top.axvspan(window["start"], window["start"] + window["width"] - 1, color=colour,
                    alpha=0.15)
    top.axvline(trained["vref_code"], color="k", lw=0.8)
    top.set_xlabel("Vref code")
    top.set_ylabel("lane decision error rate (none: 1e-4)")
    top.set_xlim(0, 127)
    top.legend(loc="upper center")
    top.set_title("Vref passes (shaded: the windows the scan found)")

    for code, points in passes["pass2"].items():
        row = 16 * code[0] + code[1]
        for phase, (bits, errors) in points.items():
            bottom.plot(phase, row, "s", ms=4, color="tab:red" if errors else "tab:green")
    win = trained["phase_window"]
    best = 16 * trained["xt_sgn"] + trained["xt_mag"]
    bottom.plot([win["left"], win["right"]], [best, best], "k-", lw=2)
    bottom.set_xlim(-33, 33)
    bottom.set_ylim(-1, 32)
    bottom.set_yticks(range(0, 32, 4), [f"{c // 16}:{c % 16}" for c in range(0, 32, 4)])
    bottom.set_xlabel("training phase (1/64 UI); green error-free, red errors")
    bottom.set_ylabel("crosstalk code SGN:MAG")
    bottom.set_title("Pass 2: phase points measured per code (black: winning window)")
    settings = ", ".join(f"{k} {v}" for k, v in result["settings"].items())
    fig.suptitle(f"Margin scan of the logic (Icarus) on the model: {label}, {settings}",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the logic on the model of one corner.")
    parser.add_argument("params")
    parser.add_argument("--workdir", default="build/runs/train")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--channel")
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    try:
        trained = train(args.params, args.workdir, seed=args.seed, channel=args.channel)
        if args.plot:
            label = f"{Path(args.params).name}, seed {args.seed}"
            if args.channel:
                label += f", {Path(args.channel).name}"
            plot(Path(args.workdir) / "training.json", trained, args.plot, label)
    except (TrainError, CheckError) as exc:
        print(f"training failed: {exc}", file=sys.stderr)
        return 1
    print(json.dumps({key: trained[key] for key in CODE_KEYS}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
