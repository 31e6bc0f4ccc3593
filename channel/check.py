from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import measure, rlgc  # noqa: E402
from huixt import spice  # noqa: E402

TYP_TEMP = 25.0
_ERR = re.compile(r"^\s*(error|fatal)\b|could not find|unknown subckt|singular matrix|"
                  r"timestep too small|no such vector|simulation\(s\) aborted|"
                  r"doAnalyses: ", re.I)


class CheckError(RuntimeError):
    """A run or a waveform that cannot be trusted."""


def ngspice(deck: str, folder: Path, name: str) -> str:
    """Run one deck with one thread in `folder`; return its output, raise on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    try:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                           text=True, timeout=600)
    except FileNotFoundError as e:
        raise CheckError("ngspice is not installed") from e
    except subprocess.TimeoutExpired as e:
        raise CheckError(f"ngspice timed out on {folder / name}.sp") from e
    out = r.stdout + "\n" + r.stderr
    (folder / f"{name}.log").write_text(out)
    if r.returncode != 0:
        raise CheckError(f"ngspice exit {r.returncode} on {folder / name}.sp")
    bad = [ln for ln in out.splitlines() if _ERR.search(ln)]
    if bad:
        raise CheckError(f"ngspice failed on {folder / name}.sp: {bad[0].strip()}")
    return out


def wrdata(path: Path, names: list[str]) -> dict:
    """An ngspice wrdata file (scale, value pairs) as arrays 'x' and the names; one row is
    enough (a single ac point)."""
    try:
        out = spice.read_wrdata(path, names, min_rows=1)
    except spice.SpiceError as e:
        raise CheckError(str(e)) from e
    out["x"] = out.pop("time")
    return out


def printed(out: str, vec: str) -> float:
    """The value of `print vec` in an ngspice log."""
    m = re.search(rf"^\s*{re.escape(vec)}\s*=\s*([-+0-9.eE]+)\s*$", out, re.M | re.I)
    if not m:
        raise CheckError(f"no printed value of {vec}")
    return float(m.group(1))


def head(temp: float) -> str:
    inc = [f".include {ROOT / 'channel' / 'chan1.spice'}",
           f".include {ROOT / 'channel' / 'chan3.spice'}"]
    return "\n".join(inc + [f".temp {temp:g}", ".options sparse", ""])


def ports(tag: str, near: str, far: str, src: str, pad: float, r: float) -> str:
    """A line's bench ends: source through r, pad at each end, far end into r."""
    return (f"Rs{tag} {src} {near} {r:g}\nCpn{tag} {near} 0 {pad:g}\n"
            f"Cpf{tag} {far} 0 {pad:g}\nRl{tag} {far} 0 {r:g}\n")


def chan3_deck(tag: str, srcs: tuple[str, str, str], pad: float, r: float) -> str:
    n = [f"n{tag}{s}" for s in "lvr"]
    f = [f"f{tag}{s}" for s in "lvr"]
    txt = f"X{tag} {n[0]} {n[1]} {n[2]} {f[0]} {f[1]} {f[2]} 0 chan3\n"
    for i, s in enumerate("lvr"):
        txt += ports(f"{tag}{s}", n[i], f[i], srcs[i], pad, r)
    return txt


def run_s21(run: Path, temp: float, b: dict) -> dict:
    pad, r, vs = b["pad_ff"] * 1e-15, b["port_ohm"], b["swing_v"]
    deck = ["* channel check: S21 and DC levels", head(temp),
            "Va a 0 dc 0 ac 1",
            "X1 n1 f1 0 chan1", ports("1", "n1", "f1", "a", pad, r),
            chan3_deck("3", ("0", "a", "0"), pad, r),
            f"Vd d 0 dc {vs:g}",
            "X2 n2 f2 0 chan1", ports("2", "n2", "f2", "d", pad, r),
            chan3_deck("4", ("d", "0", "0"), pad, r),
            ".control",
            "op", "print v(f2)", "print v(f4l)", "print v(f4v)",
            "ac dec 40 1e7 2e10",
            "let h1r = real(v(f1))", "let h1i = imag(v(f1))",
            "let h3r = real(v(f3v))", "let h3i = imag(v(f3v))",
            "wrdata s21_sweep.dat h1r h1i h3r h3i",
            "ac lin 1 800meg 800meg",
            "let p1r = real(v(f1))", "let p1i = imag(v(f1))",
            "let p3r = real(v(f3v))", "let p3i = imag(v(f3v))",
            "wrdata s21_800.dat p1r p1i p3r p3i",
            ".endc", ".end", ""]
    out = ngspice("\n".join(deck), run, "s21")
    sw = wrdata(run / "s21_sweep.dat", ["h1r", "h1i", "h3r", "h3i"])
    pt = wrdata(run / "s21_800.dat", ["p1r", "p1i", "p3r", "p3i"])
    if pt["x"].size != 1 or abs(pt["x"][0] - 8e8) > 1:
        raise CheckError("the 800 MHz point is missing")
    return {"f": sw["x"], "s21_1": 2 * (sw["h1r"] + 1j * sw["h1i"]),
            "s21_3": 2 * (sw["h3r"] + 1j * sw["h3i"]),
            "s21_1_800": complex(2 * (pt["p1r"][0] + 1j * pt["p1i"][0])),
            "s21_3_800": complex(2 * (pt["p3r"][0] + 1j * pt["p3i"][0])),
            "dc_high_1": printed(out, "v(f2)"), "dc_high_agg": printed(out, "v(f4l)"),
            "dc_victim": printed(out, "v(f4v)")}


def pwl(edges: list[tuple[float, float]], tr: float, v0: float = 0.0) -> str:
    """PWL text of a level that steps to each (time, level) with a linear edge tr."""
    pts, v = [(0.0, v0)], v0
    for t, lv in edges:
        pts += [(t - tr / 2, v), (t + tr / 2, lv)]
        v = lv
    return "pwl(" + " ".join(f"{t:.6g} {x:.6g}" for t, x in pts) + ")"


FEXT_EDGES = {"l": (1e-9, 4e-9), "r": (7e-9, 10e-9)}    # rise, fall edge centres
FEXT_STOP = 13e-9


def run_fext(run: Path, temp: float, b: dict) -> dict:
    pad, r, vs, tr = b["pad_ff"] * 1e-15, b["port_ohm"], b["swing_v"], b["edge_ps"] * 1e-12
    src = {s: f"V{s} a{s} 0 " + pwl([(FEXT_EDGES[s][0], vs), (FEXT_EDGES[s][1], 0.0)], tr)
           for s in "lr"}
    deck = ["* channel check: far-end crosstalk of each aggressor on the quiet victim",
            head(temp), src["l"], src["r"],
            chan3_deck("3", ("al", "0", "ar"), pad, r),
            ".control",
            f"tran 0.5p {FEXT_STOP:g} 0 0.5p",
            "wrdata fext.dat v(f3l) v(f3v) v(f3r) v(n3l)",
            ".endc", ".end", ""]
    ngspice("\n".join(deck), run, "fext")
    w = wrdata(run / "fext.dat", ["fl", "fv", "fr", "nl"])
    return {"t": w["x"], "fl": w["fl"], "fv": w["fv"], "fr": w["fr"]}


PULSE_N, PULSE_DT, PULSE_T0, PULSE_FMAX = 16384, 1e-12, 0.3e-9, 40e9


def pulse_input(b: dict) -> np.ndarray:
    """The one-UI source pulse on the FFT grid (same corners as the PWL source)."""
    t = np.arange(PULSE_N) * PULSE_DT
    tr, ui, vs = b["edge_ps"] * 1e-12, b["ui_ps"] * 1e-12, b["swing_v"]
    up = np.clip((t - (PULSE_T0 - tr / 2)) / tr, 0, 1)
    dn = np.clip((t - (PULSE_T0 + ui - tr / 2)) / tr, 0, 1)
    return vs * (up - dn)


def run_pulse(run: Path, temp: float, b: dict) -> dict:
    pad, r, vs, tr = b["pad_ff"] * 1e-15, b["port_ohm"], b["swing_v"], b["edge_ps"] * 1e-12
    ui = b["ui_ps"] * 1e-12
    df = 1.0 / (PULSE_N * PULSE_DT)
    k = int(PULSE_FMAX / df)
    tstop = (PULSE_N - 1) * PULSE_DT
    deck = ["* channel check: one-UI pulse through chan1, transient and ac", head(temp),
            "Vp p 0 " + pwl([(PULSE_T0, vs), (PULSE_T0 + ui, 0.0)], tr),
            "X1 n1 f1 0 chan1", ports("1", "n1", "f1", "p", pad, r),
            "Va a 0 dc 1 ac 1",
            "X2 n2 f2 0 chan1", ports("2", "n2", "f2", "a", pad, r),
            ".control",
            "op", "print v(f2)",
            f"ac lin {k} {df:.12g} {k * df:.12g}",
            "let hr = real(v(f2))", "let hi = imag(v(f2))",
            "wrdata pulse_ac.dat hr hi",
            f"tran 0.5p {tstop:.6g} 0 0.5p",
            "wrdata pulse_tran.dat v(f1)",
            ".endc", ".end", ""]
    out = ngspice("\n".join(deck), run, "pulse")
    ac = wrdata(run / "pulse_ac.dat", ["hr", "hi"])
    tr_ = wrdata(run / "pulse_tran.dat", ["v"])
    x = pulse_input(b)
    y = measure.fft_response(x, PULSE_DT, printed(out, "v(f2)"), ac["x"],
                             ac["hr"] + 1j * ac["hi"])
    tg = np.arange(PULSE_N) * PULSE_DT
    pct = measure.worst_diff_pct(tr_["x"], tr_["v"], tg, y)
    return {"t": tr_["x"], "v": tr_["v"], "tg": tg, "y": y, "pct": pct}


def rlgc_fext(line: rlgc.Line, temp: float, b: dict) -> dict:
    """The analytic (scikit-rf) far-end waveforms of the FEXT deck's aggressor L alone:
    a driven near-end port sees a 50 ohm source, so V_far = S_far,near * V_source / 2."""
    n, dt = 32768, 0.5e-12
    t = np.arange(n) * dt
    tr, vs = b["edge_ps"] * 1e-12, b["swing_v"]
    rise, fall = FEXT_EDGES["l"]
    x = vs * (np.clip((t - (rise - tr / 2)) / tr, 0, 1) - np.clip((t - (fall - tr / 2)) / tr, 0, 1))
    df = 1.0 / (n * dt)
    fk = np.arange(1, int(PULSE_FMAX / df) + 1) * df
    kw = dict(n=3, pad=b["pad_ff"] * 1e-15, temp=temp, z0=b["port_ohm"], line=line)
    s = rlgc.network(fk, **kw).s
    s_dc = rlgc.network([1e3], **kw).s[0].real      # 1 kHz stands for DC
    out = {"t": t}
    for name, port in (("fl", 3), ("fv", 4)):
        out[name] = measure.fft_response(x, dt, s_dc[port, 0] / 2, fk, s[:, port, 0] / 2)
    out["swing"] = vs * s_dc[3, 0] / 2
    return out


def plot(path: Path, s: dict, fx: dict, ana: dict, fig_data: dict) -> None:
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=100)
    a1.semilogx(s["f"] / 1e9, 20 * np.log10(np.abs(s["s21_1"])), label="chan1 ladder")
    a1.semilogx(s["f"] / 1e9, 20 * np.log10(np.abs(s["s21_3"])), "--", label="chan3 victim")
    a1.semilogx(ana["f"] / 1e9, ana["db"], ":", color="k", label="RLGC (scikit-rf)")
    a1.semilogx(ana["f"] / 1e9, ana["db3"], ":", color="k")
    a1.plot([0.8], [20 * np.log10(abs(s["s21_1_800"]))], "o", color="C3")
    a1.set_xlabel("frequency (GHz)")
    a1.set_ylabel("S21 (dB), 150 fF pads")
    a1.set_ylim(-20, 1)
    a1.grid(True, which="both", alpha=0.3)
    a1.legend(fontsize=7)
    t0 = FEXT_EDGES["l"][0]
    sel = (fx["t"] > t0 - 0.2e-9) & (fx["t"] < t0 + 1.0e-9)
    tt = (fx["t"][sel] - t0) * 1e12
    a2.plot(tt, 1e3 * fx["fv"][sel], label="victim far end")
    a2.plot(tt, 1e3 * 0.1 * fx["fl"][sel], "--", label="aggressor L far end / 10")
    a2.set_xlabel("time from aggressor edge at the source (ps)")
    a2.set_ylabel("mV")
    a2.grid(True, alpha=0.3)
    a2.legend(fontsize=7)
    a2.set_title(fig_data["title"], fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Checks of the interposer channel ladders.")
    ap.add_argument("--run-dir", type=Path,
                    default=Path(os.environ["SIGNOFF_DIR"]) / "channel"
                    if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "channel")
    ap.add_argument("--temp", type=float, default=TYP_TEMP)
    ap.add_argument("--png", type=Path, default=ROOT / "doc" / "channel.png")
    ap.add_argument("--no-png", action="store_true")
    a = ap.parse_args(argv)
    try:
        line, cfg = rlgc.load()
        b = cfg["bench"]
        run = a.run_dir / f"t{a.temp:g}"
        s = run_s21(run, a.temp, b)
        fx = run_fext(run, a.temp, b)
        pl = run_pulse(run, a.temp, b)
        swing = s["dc_high_agg"] - s["dc_victim"]
        if swing <= 0.1:
            raise CheckError(f"aggressor far-end DC swing {swing:g} V is not a swing")
        res = {}
        for side, key in (("l", "fl"), ("r", "fr")):
            rise, fall = FEXT_EDGES[side]
            pr = measure.fext_pulse(fx["t"], fx["fv"], rise - 0.1e-9, rise + 2.5e-9)
            pf = measure.fext_pulse(fx["t"], fx["fv"], fall - 0.1e-9, fall + 2.5e-9)
            res[side] = (pr, pf, measure.fext_sign(pr["peak"], pf["peak"]))
        if res["l"][2] != res["r"][2]:
            raise CheckError("the two aggressors give crosstalk of opposite signs")
        kw = dict(pad=b["pad_ff"] * 1e-15, temp=a.temp, z0=b["port_ohm"], line=line)
        fa = np.logspace(7, np.log10(2e10), 60)
        n1s = rlgc.network(fa, n=1, **kw)
        n3s = rlgc.network(fa, n=3, **kw)
        n1 = rlgc.network([8e8], n=1, **kw)
        n3 = rlgc.network([8e8], n=3, **kw)
        an = rlgc_fext(line, a.temp, b)
        rise_l = FEXT_EDGES["l"][0]
        an_pk = measure.fext_pulse(an["t"], an["fv"], rise_l - 0.1e-9, rise_l + 2.5e-9)
        win = an["t"] < FEXT_EDGES["r"][0] - 1e-9
        fext_diff = measure.worst_diff_pct(fx["t"], fx["fv"], an["t"][win], an["fv"][win])
    except (CheckError, measure.MeasureError, rlgc.ChannelError, KeyError) as e:
        print(f"channel check failed: {e}", file=sys.stderr)
        return 2

    s21_db = 20 * np.log10(abs(s["s21_1_800"]))
    s21_3_db = 20 * np.log10(abs(s["s21_3_800"]))
    ana1 = 20 * np.log10(abs(n1.s[0, 1, 0]))
    ana3 = 20 * np.log10(abs(n3.s[0, 4, 1]))
    figs = {
        "s21_800mhz_db": s21_db,
        "s21_victim_800mhz_db": s21_3_db,
        "fext_peak_pct_l": 100 * abs(res["l"][0]["peak"]) / swing,
        "fext_peak_pct_r": 100 * abs(res["r"][0]["peak"]) / swing,
        "fext_fall_pct_l": 100 * abs(res["l"][1]["peak"]) / swing,
        "fext_sign": res["l"][2],
        "fext_width_ps": 1e12 * res["l"][0]["width"],
        "fext_peak_delay_ps": 1e12 * (res["l"][0]["t_peak"] - FEXT_EDGES["l"][0]),
        "far_high_dc_mv": 1e3 * s["dc_high_1"],
        "agg_far_swing_dc_mv": 1e3 * swing,
        "pulse_vs_fft_pct": pl["pct"],
        "pulse_peak_mv": 1e3 * float(np.max(pl["y"])),
        "fext_rlgc_pct_l": 100 * abs(an_pk["peak"]) / an["swing"],
        "fext_vs_rlgc_pct": fext_diff,
        "s21_rlgc_800mhz_db": ana1,
        "s21_victim_rlgc_800mhz_db": ana3,
        "s21_rlgc_vs_ladder_db": ana1 - s21_db,
        "s21_victim_rlgc_vs_ladder_db": ana3 - s21_3_db,
    }
    print(f"# channel check at {a.temp:g} C (runs in {run})")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    if not a.no_png:
        title = (f"FEXT {figs['fext_peak_pct_l']:.1f} % of {figs['agg_far_swing_dc_mv']:.0f} mV, "
                 f"p = {figs['fext_sign']:+d}, {figs['fext_width_ps']:.0f} ps wide "
                 f"({a.temp:g} C)")
        plot(a.png, s, fx, {"f": fa, "db": 20 * np.log10(np.abs(n1s.s[:, 1, 0])),
                            "db3": 20 * np.log10(np.abs(n3s.s[:, 4, 1]))},
             {"title": title})
    miss = []
    if a.temp == TYP_TEMP:
        if abs(s21_db - b["s21_800mhz_db"]) > b["s21_tol_db"]:
            miss.append(f"s21_800mhz_db {s21_db:.3f} not {b['s21_800mhz_db']} +- {b['s21_tol_db']}")
        for side in "lr":
            v = figs[f"fext_peak_pct_{side}"]
            if abs(v - b["fext_pct"]) > b["fext_tol_pct"]:
                miss.append(f"fext_peak_pct_{side} {v:.2f} not {b['fext_pct']} +- "
                            f"{b['fext_tol_pct']}")
        if fext_diff > b["fext_vs_rlgc_max_pct"]:
            miss.append(f"fext_vs_rlgc_pct {fext_diff:.2f} over {b['fext_vs_rlgc_max_pct']}")
        if pl["pct"] > b["pulse_vs_fft_max_pct"]:
            miss.append(f"pulse_vs_fft_pct {pl['pct']:.2f} over {b['pulse_vs_fft_max_pct']}")
        for k in ("s21_rlgc_vs_ladder_db", "s21_victim_rlgc_vs_ladder_db"):
            if abs(figs[k]) > b["rlgc_vs_ladder_max_db"]:
                miss.append(f"{k} {figs[k]:.3f} over {b['rlgc_vs_ladder_max_db']} dB")
    for m in miss:
        print(f"channel check: {m}", file=sys.stderr)
    return 1 if miss else 0


if __name__ == "__main__":
    sys.exit(main())
