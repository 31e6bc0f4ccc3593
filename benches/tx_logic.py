from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt import spice  # noqa: E402
from huixt.spice import SpiceError  # noqa: E402

# ---- time base (ps); doc/interfaces.md, TX logic timing ----------------------------------
UI = 625.0
T800 = 1250.0                  # CK800 period; rises at k * T800
T_CK400 = 500.0                # bench delay of CK400/CK400B against the time base
T_CK200 = 1000.0               # bench delay of CK200/CK200B against the time base
T_WORD = 5000.0
T_D = 2250.0                   # D[7:0] of word w change at w * T_WORD + T_D
T_LAUNCH0 = 5000.0             # CK800 rising edge that launches pair m = 0 (word 0, bits 0 and 1)
T_AL = 225.0                   # ALE..ARO change T_AL after the CK800 rising edge (DE/DO at typ)
EDGE = 40.0                    # source edge, 0 to 100 %
RSRC = 50.0                    # source impedance, ohm

N_WORDS = 6                    # words sent
N_SKIP = 1                     # words not compared (pipeline filling)
TSTEP, TMAX = 1.0, 50.0         # ps: print step and largest time step of the transient
HALF_PERIOD = {"ser1": 2500.0, "ser2": 1250.0, "ser3": 625.0, "xtd": 625.0, "final": 625.0}


# ---- measurement (pure functions, tested in tests/test_tx_logic_measure.py) ---------------

class MeasureError(ValueError):
    """An input the measurement cannot judge."""


def _check_wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform: time and value must be equal 1-D arrays of 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasureError("waveform time is not monotonic")
    return t, v


def crossings(t, v, level, direction=0):
    """Times where v crosses level (linear interpolation); direction +1 rising, -1 falling,
    0 both. Returns (times, directions)."""
    t, v = _check_wave(t, v)
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    tc = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    d = np.where(v1 > v0, 1, -1)
    if direction:
        keep = d == direction
        return tc[keep], d[keep]
    return tc, d


def sample_bits(t, v, times, vdd):
    """Logic value of v at each time: 1 above 0.7 vdd, 0 below 0.3 vdd, -1 in between."""
    t, v = _check_wave(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sample time outside the waveform")
    x = np.interp(times, t, v)
    out = np.full(times.shape, -1, dtype=int)
    out[x > 0.7 * vdd] = 1
    out[x < 0.3 * vdd] = 0
    return out


def count_errors(got, want):
    """Bits that differ; an undecided sample (-1) is an error."""
    got = np.asarray(got)
    want = np.asarray(want)
    if got.shape != want.shape:
        raise MeasureError(f"{got.size} bits sampled against {want.size} expected")
    return int(np.sum(got != want))


def window_margins(data_times, close_times):
    """For every data transition, the time to the next closing edge (setup) and from the previous
    closing edge (hold); returns the smallest of each. Transitions before the first or after the
    last closing edge only count on the side that has an edge."""
    d = np.sort(np.asarray(data_times, dtype=float))
    c = np.sort(np.asarray(close_times, dtype=float))
    if c.size < 2:
        raise MeasureError("fewer than two closing edges")
    if d.size == 0:
        raise MeasureError("no data transition")
    i = np.searchsorted(c, d)
    setup = [c[k] - x for k, x in zip(i, d) if k < c.size]
    hold = [x - c[k - 1] for k, x in zip(i, d) if k > 0]
    if not setup or not hold:
        raise MeasureError("data transitions are not between closing edges")
    return float(min(setup)), float(min(hold))


def edge_skew(edges, slot_times):
    """edges: {name: (times, directions)} of outputs that should switch together; slot_times: the
    clock edges that time them. Each output edge is given to the latest clock edge before it;
    within one slot and one direction the skew is latest minus earliest. Returns (worst rising,
    worst falling, slots compared)."""
    s = np.sort(np.asarray(slot_times, dtype=float))
    if s.size < 2:
        raise MeasureError("fewer than two clock edges")
    if len(edges) < 2:
        raise MeasureError("skew needs two outputs or more")
    groups: dict[tuple[int, int], list[float]] = {}
    for name, (tc, dirs) in edges.items():
        for x, dr in zip(np.asarray(tc, float), np.asarray(dirs, int)):
            k = int(np.searchsorted(s, x)) - 1
            if k < 0:
                continue
            groups.setdefault((k, int(dr)), []).append(float(x))
    worst = {1: 0.0, -1: 0.0}
    n = 0
    for (_, dr), xs in groups.items():
        if len(xs) >= 2:
            n += 1
            worst[dr] = max(worst[dr], max(xs) - min(xs))
    if n == 0:
        raise MeasureError("no clock edge on which two outputs switch together")
    return worst[1], worst[-1], n


def prbs(order, n, seed=1):
    """n bits of a Fibonacci PRBS: 7 (x^7+x^6+1), 9 (x^9+x^5+1), 11 (x^11+x^9+1)."""
    taps = {7: (7, 6), 9: (9, 5), 11: (11, 9)}
    if order not in taps:
        raise MeasureError(f"no PRBS of order {order}")
    a, b = taps[order]
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise MeasureError("PRBS seed must be non-zero")
    out = []
    for _ in range(n):
        bit = ((state >> (a - 1)) ^ (state >> (b - 1))) & 1
        state = ((state << 1) | bit) & mask
        out.append(bit)
    return np.array(out, dtype=int)


def push_bits(victim, aggressor, sgn, pden):
    """Interface push equations for each bit n >= 1 (bit 0 has no previous aggressor bit:
    returned as -1). pden may be a scalar or one value per bit.
      PU = v AND (SGN ? rising : falling),  PD = PDEN AND v AND (SGN ? falling : rising)"""
    v = np.asarray(victim, dtype=int)
    a = np.asarray(aggressor, dtype=int)
    if v.shape != a.shape:
        raise MeasureError("victim and aggressor streams differ in length")
    p = np.broadcast_to(np.asarray(pden, dtype=int), v.shape)
    if sgn not in (0, 1):
        raise MeasureError("SGN must be 0 or 1")
    prev = np.concatenate([[0], a[:-1]])
    rising = (prev == 0) & (a == 1)
    falling = (prev == 1) & (a == 0)
    up_edge, down_edge = (rising, falling) if sgn else (falling, rising)
    pu = (v == 1) & up_edge
    pd = (p == 1) & (v == 1) & down_edge
    pu = pu.astype(int)
    pd = pd.astype(int)
    pu[0] = pd[0] = -1
    return pu, pd


def energy_pj(t, i_supply, vdd, t0, t1):
    """Energy delivered by a supply between t0 and t1, pJ; i_supply is the current out of the
    source's + terminal into the circuit (A), t in s."""
    t, i = _check_wave(t, i_supply)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("energy window outside the waveform")
    m = (t >= t0) & (t <= t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[m], [np.interp(t1, t, i)]])
    return float(vdd * np.trapezoid(ii, tt) * 1e12)


# ---- deck -----------------------------------------------------------------------------------

def pwl(points):
    """PWL text from (time_ps, level 0/1) steps: each step a 40 ps ramp centred on its time."""
    out = [(0.0, points[0][1])]
    for tp, lv in points[1:]:
        prev = out[-1][1]
        if lv == prev:
            continue
        out.append((tp - EDGE / 2, prev))
        out.append((tp + EDGE / 2, lv))
    return " ".join(f"{tp:.1f}p {{{lv}*vdd}}" for tp, lv in out)


def clock_points(period, delay, t_end, invert=False):
    """Steps of a clock rising at delay + k * period (falling half a period later); edges
    closer to t = 0 than half a ramp are left out and set the starting level instead."""
    hi, lo = (0, 1) if invert else (1, 0)
    edges = []
    k = -1
    while True:
        tr = delay + k * period
        if tr > t_end:
            break
        edges += [(tr, hi), (tr + period / 2, lo)]
        k += 1
    edges = [e for e in edges if EDGE / 2 < e[0] <= t_end]
    start = lo if edges[0][1] == hi else hi
    return [(0.0, start)] + edges


class Stimulus:
    """Words, aggressor streams and the expected line bits of one deck."""

    def __init__(self, sgn, pden_switch_word=None):
        self.sgn = sgn
        nbits = 8 * N_WORDS
        self.victim = prbs(7, nbits, seed=0x5A)
        self.agg_l = prbs(9, nbits, seed=0x1C3)
        self.agg_r = prbs(11, nbits, seed=0x2B7)
        self.pden = np.ones(nbits, dtype=int)
        if pden_switch_word is not None:
            self.pden[8 * pden_switch_word:] = 0
        self.pden_switch_word = pden_switch_word
        self.t_end = T_LAUNCH0 + T_WORD * N_WORDS + 1000.0

    def words(self):
        return self.victim.reshape(N_WORDS, 8)

    def bit_time(self, n):
        """Start (ps, before the output delay) of line bit n at tx_final."""
        return T_LAUNCH0 + UI + UI * np.asarray(n)

    def compared(self):
        return np.arange(8 * N_SKIP, 8 * N_WORDS)


def deck_text(stim: Stimulus, netlist: str, header: str, load_pdrv: bool, wrfile: str) -> str:
    t_end = stim.t_end
    L = ["* tx_logic bench deck (benches/tx_logic.py)", header, netlist, ""]
    L.append("VDD vdd 0 {vdd}")
    L.append("VDDL vddl 0 {vdd}  ; supply of the load (next stage), not counted")
    src = []

    def source(name, pts):
        src.append(f"V{name} s_{name} 0 PWL({pwl(pts)})")
        src.append(f"R{name} s_{name} {name} {RSRC}")

    source("ck800", clock_points(T800, 0.0, t_end))
    source("ck800b", clock_points(T800, 0.0, t_end, invert=True))
    source("ck400", clock_points(2 * T800, T_CK400, t_end))
    source("ck400b", clock_points(2 * T800, T_CK400, t_end, invert=True))
    source("ck200", clock_points(4 * T800, T_CK200, t_end))
    source("ck200b", clock_points(4 * T800, T_CK200, t_end, invert=True))
    words = stim.words()
    for j in range(8):
        pts = [(0.0, 0)] + [(w * T_WORD + T_D, int(words[w, j])) for w in range(N_WORDS)]
        source(f"d{j}", pts)
    for name, a in (("al", stim.agg_l), ("ar", stim.agg_r)):
        pe = [(0.0, 0)] + [(T_LAUNCH0 + m * T800 + T_AL, int(a[2 * m])) for m in range(len(a) // 2)]
        po = [(0.0, 0)] + [(T_LAUNCH0 + m * T800 + T_AL, int(a[2 * m + 1])) for m in range(len(a) // 2)]
        source(f"{name}e", pe)
        source(f"{name}o", po)
    source("sgn", [(0.0, stim.sgn)])
    if stim.pden_switch_word is None:
        source("pden", [(0.0, 1)])
    else:
        t_sw = T_LAUNCH0 + stim.pden_switch_word * T_WORD + T_AL   # with the pair's data
        source("pden", [(0.0, 1), (t_sw, 0)])
    L += src
    L.append("Xser d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b de do vdd 0 tx_ser8to2")
    L.append("Xxtd ale alo are aro de do sgn pden ck800 ck800b pul_e pul_o pur_e pur_o pdl_e pdl_o "
             "pdr_e pdr_o vdd 0 tx_xtd")
    L.append("Xfin de do pul_e pul_o pur_e pur_o pdl_e pdl_o pdr_e pdr_o ck800 ck800b "
             "yd ypul ypur ypdl ypdr vdd 0 tx_final")
    if load_pdrv:
        L.append("* next stage: tx_pdrv at full code, its outputs open (the driver is not in this bench)")
        L.append("Vxm xm 0 {vdd}")
        L.append("Xload yd ypul ypur ypdl ypdr xm xm xm xm gm " + " ".join(
            f"g{k}" for k in range(16)) + " vddl 0 tx_pdrv")
    else:
        L.append("* next stage stand-in: tx_pdrv's input inverter, Wn = 1.5 um / Wp = 3 um")
        for k, y in enumerate(("yd", "ypul", "ypur", "ypdl", "ypdr")):
            L.append(f"XLN{k} z{k} {y} 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p "
                     "ps=3.68u pd=3.68u")
            L.append(f"XLP{k} z{k} {y} vddl vddl sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p "
                     "ps=6.68u pd=6.68u")
            L.append(f"CLZ{k} z{k} 0 5f")
    L.append(".save " + " ".join(WAVES))
    L.append(f".tran {TSTEP:g}p {t_end:.0f}p 0 {TMAX:g}p")
    L.append(".options trtol=2   ; edge times within ~1.5 ps of a 5 ps / reltol 1e-4 run (default: ~5 ps)")
    vec = WAVES
    L.append(".control")
    L.append("run")
    L.append(f"wrdata {wrfile} " + " ".join(vec))
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n"


NODES = ["yd", "ypul", "ypur", "ypdl", "ypdr", "de", "do",
         "xxtd.xl.aos", "xxtd.xl.aon", "xxtd.xr.aos", "xxtd.xr.aon",
         "pul_e", "pul_o", "pur_e", "pur_o", "pdl_e", "pdl_o", "pdr_e", "pdr_o",
         "d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7",
         "xser.q0", "xser.q1", "xser.q2", "xser.q3", "xser.em", "xser.om",
         "xser.c2p", "xser.c4p", "xser.c8p", "xxtd.kp", "xfin.ckp"]
WAVES = [f"v({n})" for n in NODES] + ["i(vdd)"]
KEYS = NODES + ["ivdd"]


# ---- analysis -------------------------------------------------------------------------------

def line_bits(stim: "Stimulus", t, w: dict, vdd: float) -> dict:
    """Output delay, and the bits of tx_final's five outputs against the words and the push
    equations, sampled at the centre of each UI at the fixed latency (t in ps)."""
    half = vdd / 2
    res: dict[str, float] = {}
    ck_all = np.arange(0.0, stim.t_end + 1, T800 / 2)
    tc, _ = crossings(t, w["yd"], half)
    if tc.size < 10:
        raise MeasureError("tx_final.D hardly switches")
    k = np.searchsorted(ck_all, tc) - 1
    d_f = float(np.median(tc - ck_all[k]))
    if not 0 < d_f < 0.8 * UI:
        raise MeasureError(f"tx_final.D edges {d_f:.0f} ps after the clock: not this pipeline")
    res["final_delay_ps"] = d_f
    n = stim.compared()
    ts = stim.bit_time(n) + d_f + UI / 2
    res["errors"] = count_errors(sample_bits(t, w["yd"], ts, vdd), stim.victim[n])
    pe = 0
    for agg, up, dn in ((stim.agg_l, "ypul", "ypdl"), (stim.agg_r, "ypur", "ypdr")):
        pu, pd = push_bits(stim.victim, agg, stim.sgn, stim.pden)
        pe += count_errors(sample_bits(t, w[up], ts, vdd), pu[n])
        pe += count_errors(sample_bits(t, w[dn], ts, vdd), pd[n])
    res["push_errors"] = pe
    return res


def analyse(stim: Stimulus, w: dict, vdd: float) -> dict:
    t = w["time"] * 1e12            # ps
    half = vdd / 2
    res = line_bits(stim, t, w, vdd)
    d_f = res["final_delay_ps"]
    n = stim.compared()
    ck_all = np.arange(0.0, stim.t_end + 1, T800 / 2)
    # skew of tx_final's five outputs, over the compared window
    t0 = stim.bit_time(n[0]) - UI
    m = t >= t0
    edges = {y: crossings(t[m], w[y][m], half) for y in ("yd", "ypul", "ypur", "ypdl", "ypdr")}
    sr, sf, _ = edge_skew(edges, ck_all)
    res["skew_rise_ps"], res["skew_fall_ps"] = sr, sf
    res["skew_ps"] = max(sr, sf)
    # DE/DO delay after the CK800 rising edge of the time base
    ck_r = np.arange(0.0, stim.t_end + 1, T800)
    dd = []
    for y in ("de", "do"):
        tc, _ = crossings(t[m], w[y][m], half)
        if tc.size == 0:
            raise MeasureError(f"{y} does not switch")
        dd.append(tc - ck_r[np.searchsorted(ck_r, tc) - 1])
    res["de_delay_ps"] = float(np.max(np.concatenate(dd)))
    res["de_delay_min_ps"] = float(np.min(np.concatenate(dd)))
    # latency: D[7:0] change of a word to its first bit's edge at D
    res["latency_ps"] = T_LAUNCH0 + UI - T_D + d_f
    # timing windows at each latch stage (closing edges at the block's buffered clock)
    def close(node, direction):
        c, _ = crossings(t, w[node], half, direction)
        return c[c > t0 - 2 * T_WORD]
    stages = {
        "ser1": [(["d0", "d1", "d2", "d3"], "xser.c2p", -1), (["d4", "d5", "d6", "d7"], "xser.c2p", 1)],
        "ser2": [(["xser.q0", "xser.q1"], "xser.c4p", -1), (["xser.q2", "xser.q3"], "xser.c4p", 1)],
        "ser3": [(["xser.em", "xser.om"], "xser.c8p", 1)],
        "xtd": [(["xxtd.xl.aos", "xxtd.xl.aon", "xxtd.xr.aos", "xxtd.xr.aon"], "xxtd.kp", 1)],
        "final": [(["de", "pul_e", "pur_e", "pdl_e", "pdr_e"], "xfin.ckp", -1),
                  (["do", "pul_o", "pur_o", "pdl_o", "pdr_o"], "xfin.ckp", 1)],
    }
    for st, groups in stages.items():
        s_min, h_min = np.inf, np.inf
        for nodes, ck, dr in groups:
            c = close(ck, dr)
            for nd in nodes:
                dt, _ = crossings(t, w[nd], half)
                dt = dt[(dt > c[0]) & (dt < c[-1])]
                if dt.size == 0:
                    continue          # a push bit that never fires in this deck
                s, h = window_margins(dt, c)
                s_min, h_min = min(s_min, s), min(h_min, h)
        if not np.isfinite(s_min):
            raise MeasureError(f"no data transition at stage {st}")
        res[f"setup_{st}_pct"] = 100 * s_min / HALF_PERIOD[st]
        res[f"hold_{st}_pct"] = 100 * h_min / HALF_PERIOD[st]
    res["ser_margin_min_pct"] = float(min(res[f"{k}_{st}_pct"] for k in ("setup", "hold")
                                          for st in ("ser1", "ser2", "ser3")))
    # energy over the compared words (whole words), deck's own supply
    ta = (stim.bit_time(8 * N_SKIP) + d_f) * 1e-12
    tb = (stim.bit_time(8 * N_WORDS) + d_f) * 1e-12
    if tb * 1e12 > t[-1]:
        tb = (stim.bit_time(8 * (N_WORDS - 1)) + d_f) * 1e-12
    e = energy_pj(w["time"], -w["ivdd"], vdd, ta, tb)
    res["pj_per_bit"] = e / ((tb - ta) * 1e12 / UI)
    return res


def run_deck(tag: str, stim: Stimulus, netlist: str, header: str, load_pdrv: bool, vdd: float):
    folder = spice.run_dir(f"tx_logic_{tag}")
    wr = "waves.txt"
    (folder / wr).unlink(missing_ok=True)
    spice.run(deck_text(stim, netlist, header, load_pdrv, wr), folder, name="tx_logic")
    w = spice.read_wrdata(folder / wr, KEYS)
    return analyse(stim, w, vdd)


def main() -> int:
    corner = spice.corner_name()
    try:
        vdd = spice.corner_vdd()
        header = spice.header_text()
        netlist = spice.netlist_text(["tx_ser8to2", "tx_xtd", "tx_final"])
        load_pdrv = ".subckt tx_pdrv " in netlist.lower()
        if not load_pdrv and (ROOT / "cells" / "tx_pdrv.spice").exists():
            netlist += "\n" + (ROOT / "cells" / "tx_pdrv.spice").read_text()
            load_pdrv = True
        decks = {"a": Stimulus(sgn=0), "b": Stimulus(sgn=1, pden_switch_word=N_SKIP + (N_WORDS - N_SKIP) // 2)}
        loads = {"a": load_pdrv, "b": False}
        with ThreadPoolExecutor(max_workers=2) as ex:
            fut = {k: ex.submit(run_deck, k, s, netlist, header, loads[k], vdd) for k, s in decks.items()}
            res = {k: f.result() for k, f in fut.items()}
    except (SpiceError, MeasureError, OSError) as e:
        print(f"tx_logic bench failed at {corner}: {e}", file=sys.stderr)
        return 1
    a, b = res["a"], res["b"]
    out = {
        "errors": a["errors"] + b["errors"],
        "push_errors": a["push_errors"] + b["push_errors"],
        "skew_ps": a["skew_ps"],
        "skew_rise_ps": a["skew_rise_ps"],
        "skew_fall_ps": a["skew_fall_ps"],
        "skew_equal_load_ps": b["skew_ps"],
    }
    for k in a:
        if k.startswith(("setup_", "hold_")) or k == "ser_margin_min_pct":
            out[k] = min(a[k], b[k])
    out["de_delay_ps"] = max(a["de_delay_ps"], b["de_delay_ps"])
    out["de_delay_min_ps"] = min(a["de_delay_min_ps"], b["de_delay_min_ps"])
    out["final_delay_ps"] = a["final_delay_ps"]
    out["latency_ps"] = a["latency_ps"]
    out["pj_per_bit"] = a["pj_per_bit"]
    out["load_is_tx_pdrv"] = 1 if load_pdrv else 0
    for k, v in out.items():
        spice.emit(k, v)
    bad = [k for k in ("errors", "push_errors") if out[k] != 0]
    if bad:
        print(f"tx_logic at {corner}: {', '.join(bad)} not zero", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
