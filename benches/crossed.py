"""Block benches at the crossed corners that the supply, temperature, process and passive ranges
allow beyond typ, slow and fast. Run outside signoff: `make crossed`, or
`python3 benches/crossed.py [BENCH ...] [--at CROSSING ...]`. Runs go to build/crossed/."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from huixt import spice  # noqa: E402

OUT = ROOT / "build" / "crossed"
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.14, temp=-40, passives="wcs"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=125, passives="bcs"),
    "ss_hot_bcs": dict(process="ss", vdd=1.14, temp=125, passives="bcs"),
    "ff_cold_wcs": dict(process="ff", vdd=1.26, temp=-40, passives="wcs"),
}

# ngspice runs that each bench keeps going at once
BENCHES = {
    "tx_logic": (["benches/tx_logic.py"], 2),
    "txdrv": (["benches/txdrv.py"], 1),
    "xtalk": (["benches/xtalk.py"], 2),
    "clkrx": (["benches/clkrx.py"], 1),
    "handoff": (["benches/handoff.py"], 1),
    "slicer": (["benches/crossed.py", "--slicer"], 2),
    "blocks": (["benches/blocks.py"], 2),
}
# benches on the drawn cells' extracted netlists, as in the lane's sign-off configuration
EXTRACTED = {"blocks"}
CONFIG = ROOT / "signoff" / "huixt.toml"
CHANNEL_TEMPS = (-40, 125)
MAX_RUNS = 2


class CrossedError(RuntimeError):
    pass


def header_text(name: str) -> str:
    if name not in CROSSINGS:
        raise CrossedError(f"no crossing {name}")
    c = CROSSINGS[name]
    m = spice.pdk_models() / "models"
    p, q = c["process"], c["passives"]
    return "\n".join([
        f"* {name}",
        f".lib {m}/cornerMOSlv.lib mos_{p}",
        f".lib {m}/cornerMOShv.lib mos_{p}",
        f".lib {m}/cornerRES.lib res_{q}",
        f".lib {m}/cornerCAP.lib cap_{q}",
        f".lib {m}/cornerHBT.lib hbt_{q}",
        f".lib {m}/cornerDIO.lib dio_{p}",
        f".include {m}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def environment(name: str, folder: Path) -> dict:
    c = CROSSINGS[name]
    folder.mkdir(parents=True, exist_ok=True)
    head = OUT / f"{name}.lib"
    head.parent.mkdir(parents=True, exist_ok=True)
    head.write_text(header_text(name))
    env = dict(os.environ)
    env.pop("SIGNOFF_NETLIST", None)
    env.update(SIGNOFF_HEADER=str(head), SIGNOFF_CORNER=name, SIGNOFF_PROCESS=c["process"],
               SIGNOFF_VDD=f"{c['vdd']:g}", SIGNOFF_TEMP=f"{c['temp']:g}",
               SIGNOFF_DIR=str(folder), SIGNOFF_SEED="1")
    return env


def drawn_netlist(path: Path, config: Path = CONFIG, root: Path = ROOT) -> Path:
    """The library cells of a sign-off configuration in one file: a drawn cell's extracted
    netlist, every other cell's schematic."""
    try:
        with open(config, "rb") as f:
            cfg = tomllib.load(f)
        library = cfg["library"]
        drawn = {c["name"]: c["extracted"] for c in cfg.get("cell", [])}
        sources = [root / drawn.get(n, library["schematic"].format(cell=n)) for n in library["cells"]]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise CrossedError(f"cell list of {config}: {e!r}") from e
    missing = [str(p) for p in sources if not p.is_file()]
    if missing:
        raise CrossedError(f"no netlist {', '.join(missing)}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(p.read_text() for p in sources))
    return path


_FIG = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(text: str) -> dict[str, float]:
    out = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


# ---- slicer part of the rxfront bench (stiff VREF, no rx_vref) ----

def slicer_figures() -> dict[str, float]:
    import numpy as np
    import rxfront as rx
    bench = rx.Bench()
    term_ohm = bench.term()
    th = bench.search("trim", term_ohm, rx.TRIM_CODES, None)
    levels = [(rx.RESOLVE_MV if k % 2 == 0 else -rx.RESOLVE_MV) * 1e-3 for k in range(8)]
    body, n = rx.slicer_env(bench.vdd, term_ohm, levels, [16] * 9, None)
    w = bench.run(rx.deck_clocked(bench.header, bench.net, body, n, "resolve", 5e-12), "resolve",
                  ["ck", "q", "qb", "idd", "cks", "vref"])
    ks = list(range(2, 8))
    first, qv = rx.resolve_times(w["time"], w["ck"], w["q"], w["qb"], bench.vdd,
                                 [(k + 0.5) * rx.T_CK for k in ks], [levels[k] > 0 for k in ks])
    fig = {"term_ohm": term_ohm, "resolve_ps": max(first) * 1e12,
           "q_valid_ps": max(qv) * 1e12}
    fig.update(rx.trim_figures(th))
    if not all(np.isfinite(v) for v in fig.values()):
        raise rx.BenchError("a slicer figure is not finite")
    return fig


def run_one(bench: str, name: str) -> tuple[int, dict]:
    folder = OUT / name / bench
    cmd, _ = BENCHES[bench]
    env = environment(name, folder)
    if bench in EXTRACTED:
        env["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    r = subprocess.run([sys.executable, *cmd], cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "bench.out").write_text(r.stdout + "\n---- stderr\n" + r.stderr)
    return r.returncode, figures(r.stdout)


def run_channel(temp: float) -> tuple[int, dict]:
    folder = OUT / "channel"
    r = subprocess.run([sys.executable, "channel/check.py", "--run-dir", str(folder),
                        "--temp", f"{temp:g}", "--no-png"], cwd=ROOT, capture_output=True,
                       text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"t{temp:g}.out").write_text(r.stdout + "\n---- stderr\n" + r.stderr)
    return r.returncode, figures(r.stdout)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="block benches at the crossed corners")
    ap.add_argument("benches", nargs="*", help=f"of {', '.join(BENCHES)}, channel (default all)")
    ap.add_argument("--at", nargs="+", default=list(CROSSINGS), help="crossings")
    ap.add_argument("--slicer", action="store_true", help=argparse.SUPPRESS)
    a = ap.parse_args(argv)

    if a.slicer:
        import rxfront as rx
        try:
            fig = slicer_figures()
        except (rx.BenchError, spice.SpiceError) as e:
            print(f"slicer: {e}", file=sys.stderr)
            return 1
        for k, v in fig.items():
            spice.emit(k, v)
        return 0

    names = a.benches or [*BENCHES, "channel"]
    bad = [b for b in names if b not in BENCHES and b != "channel"]
    bad += [c for c in a.at if c not in CROSSINGS]
    if bad:
        print(f"crossed: unknown {', '.join(bad)}", file=sys.stderr)
        return 2
    jobs = [(b, c) for c in a.at for b in names if b != "channel"]
    if "channel" in names:
        jobs += [("channel", t) for t in CHANNEL_TEMPS]
    try:
        for b, c in jobs:
            if b in EXTRACTED:
                drawn_netlist(OUT / c / b / "cells.spice")
    except CrossedError as e:
        print(f"crossed: {e}", file=sys.stderr)
        return 1

    # job queue, never more than MAX_RUNS ngspice at once
    busy = [0]
    cond = threading.Condition()
    failed = []

    def work(bench, where):
        weight = 1 if bench == "channel" else BENCHES[bench][1]
        with cond:
            cond.wait_for(lambda: busy[0] + weight <= MAX_RUNS)
            busy[0] += weight
        try:
            rc, fig = run_channel(where) if bench == "channel" else run_one(bench, where)
        finally:
            with cond:
                busy[0] -= weight
                cond.notify_all()
        tag = f"{bench} at {where if bench != 'channel' else f'{where:g} C'}"
        if rc != 0:
            failed.append(tag)
        line = f"== {tag}: exit {rc}\n" + "".join(f"   {k} = {v:.6g}\n" for k, v in fig.items())
        with cond:
            print(line, end="", flush=True)
            with open(OUT / "summary.txt", "a") as f:
                f.write(line)

    OUT.mkdir(parents=True, exist_ok=True)
    threads = []
    for b, w in jobs:
        th = threading.Thread(target=work, args=(b, w))
        th.start()
        threads.append(th)
    for th in threads:
        th.join()
    if failed:
        print(f"crossed: failed {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
