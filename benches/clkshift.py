from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt import spice  # noqa: E402

# ---- time base ---------------------------------------------------------------------------------
T = 1250e-12            # CK800 period
UI = T / 2
EDGE = 40e-12           # every bench source edge, 0 to 100 %
RSRC = 50.0             # every bench source's impedance
QUARTER = T / 4         # the forwarded clock's nominal shift
# t_DE, DE/DO after the launching CK800 rising edge (doc/interfaces.md, TX logic timing, the
# middle of each corner's range); tx_final retimes them, so they only need its latch windows.
T_DE = {"typ": 224e-12, "slow": 315e-12, "fast": 163e-12}

# ---- bits --------------------------------------------------------------------------------------
PATTERN = "1100101000110111"   # isolated ones and zeros, runs of two and three
PAIR0 = 2               # pairs 0, 1 low: the pattern's first pair is launched at 7.5 ns
ZEROS_BEFORE = 2        # low bits judged before the pattern
ZEROS_AFTER = 2         # and after it
L0 = 0.77e-9            # estimate of the source edge to slicer decision latency (t_f, pre-driver
                        # and driver, chan1, clk_rx: 0.55 .. 1.0 ns over the corners); a decision
                        # finds its source phase for any latency within L0 +- UI/2
N_BASE = 9              # n = p - N_BASE + o (see the module text)
READ_AFTER = 0.8 * T    # Q read this long after its deciding edge: valid from clock-to-Q (<= 0.6 ns
                        # at slow) to the next decision's (>= 1.4 ns)
OFFSETS = range(-1, 2)  # offsets o tried by the judge: the window's and its neighbours'

# ---- sweep -------------------------------------------------------------------------------------
STEP = 25e-12
D_FIRST = -150e-12      # sweep start; the window centre is expected near 312.5 - 150 ps
N_FIRST = 26            # 25 steps: one UI
N_EXTEND = 12           # at most this many 25 ps steps more on either side
N_BISECT = 3            # 25 -> 3.1 ps
JOBS = 2                # ngspice runs at once

VREF_CODE = 48          # the lane's Vref code (0.239 VDD, the middle of the far-end swing)
# VREF: a bench source of rx_vref's value at code 48 through 50 ohm. rx_vref is a ratio ladder,
# VREF = VDD (4 + code) / 218 at every corner (cells/rx_vref.spice); its 526 transistors would
# add 40 % to each run's cost (1348 transistors without it).
VREF_BENCH = True
TRIM = 16               # offset binary: code 16 adds no trim
TMAX = 50e-12           # largest time step and tolerances as the lane deck (benches/lane.py): against
TSTEP = 2.5e-12         # 5 ps steps, edges of CKP and of the data at the slicer both move ~22 ps
                        # later, their difference by 4 ps at most; a run costs half
CELLS = ["tx_final", "tx_pdrv", "tx_driver", "io_pad", "rx_term", "clk_rx", "clk_split", "rx_slicer",
         "rx_vref", "rx_des"]
VECS = ["v(ckp)", "v(ckn)", "v(qe)", "v(qo)", "v(din)", "v(vref)"]


class MeasureError(ValueError):
    """A waveform or input from which the judge cannot decide."""


# ---------------------------------------------------------------- judge
def _check(t, *vs):
    t = np.asarray(t, float)
    if t.ndim != 1 or t.size < 3:
        raise MeasureError("waveform too short")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time is not finite and increasing")
    out = [t]
    for v in vs:
        v = np.asarray(v, float)
        if v.shape != t.shape:
            raise MeasureError("time and value arrays differ in length")
        if not np.all(np.isfinite(v)):
            raise MeasureError("waveform has non-finite values")
        out.append(v)
    return out


def falling_edges(t, v, level: float) -> np.ndarray:
    """Times where v falls through level (linear interpolation)."""
    t, v = _check(t, v)
    s = v - level
    i = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[i] / (s[i] - s[i + 1])
    return t[i] + f * (t[i + 1] - t[i])


def decisions(t, ck, q, vdd: float, read_after: float = READ_AFTER):
    """One slicer's decisions: [(time of its CK falling edge, bit or None)], the bit read from Q
    read_after later (None when Q sits between 0.2 and 0.8 VDD: undecided). Edges whose read
    time is past the waveform's end are left out."""
    t, ck, q = _check(t, ck, q)
    if vdd <= 0:
        raise MeasureError("supply must be positive")
    out = []
    for e in falling_edges(t, ck, 0.5 * vdd):
        tr = e + read_after
        if tr > t[-1]:
            break
        v = float(np.interp(tr, t, q))
        out.append((float(e), 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None))
    return out


def line_bits(pattern: str = PATTERN, pair0: int = PAIR0) -> list[int]:
    """The bits on the line from n = 0 (the first DE bit, from 5625 ps + t_f): low before and
    after the pattern, which starts at n = 2 * pair0."""
    if not pattern or set(pattern) - {"0", "1"}:
        raise MeasureError(f"pattern must be bits: {pattern!r}")
    return [0] * (2 * pair0) + [int(c) for c in pattern] + [0] * 8


def judge(dec0, dec1, d: float, bits: list[int], first: int, last: int,
          offsets=OFFSETS, l0: float = L0) -> dict[int, int]:
    """Errors of both slicers together for each offset o that covers every bit n in
    [first, last]: {o: errors}. An offset that leaves a bit of that range undecided by both
    slicers is left out. dec0/dec1: decisions() of slicer 0 (CKP) and slicer 1 (CKN); d: the
    clock-lane delay. A decision whose source phase has the wrong parity for its slicer (the
    wrong clock edge, or a latency outside L0 +- UI/2) raises MeasureError."""
    if not (0 <= first <= last < len(bits)):
        raise MeasureError("judged bit range outside the sent bits")
    if not dec0 or not dec1:
        raise MeasureError("a slicer made no decision")
    offsets = list(offsets)
    p_lo, p_hi = first + N_BASE - max(offsets), last + N_BASE - min(offsets)
    ph = []
    for s, decs in ((0, dec0), (1, dec1)):
        for te, b in decs:
            x = (te - d - l0) / UI
            p = int(round(x))
            if not p_lo <= p <= p_hi:
                continue                    # outside the judged bits (clk_rx settling, tail)
            if abs(x - p) > 0.45:
                raise MeasureError(f"decision at {te:.4g} s sits between two source phases")
            if p % 2 != s:
                raise MeasureError(f"slicer {s} decided at {te:.4g} s on a source "
                                   f"{'rising' if p % 2 == 0 else 'falling'} edge")
            ph.append((p, b))
    res = {}
    for o in offsets:
        seen, err = set(), 0
        for p, b in ph:
            n = p - N_BASE + o
            if first <= n <= last:
                seen.add(n)
                if b != bits[n]:
                    err += 1
        if len(seen) == last - first + 1:
            res[o] = err
    return res


def passing(res: dict[int, int]) -> list[int]:
    """Offsets with no error."""
    return sorted(o for o, e in res.items() if e == 0)


def window(ds, runs, offset: int | None = None) -> tuple[int, int, int]:
    """The longest run of consecutive sweep points that pass with one offset.
    ds: ascending delays; runs: for each, the list of passing offsets. Returns (offset,
    index of the first pass, index of the last pass); ties go to the earlier run. Raises
    MeasureError when nothing passes."""
    ds = np.asarray(ds, float)
    if ds.ndim != 1 or ds.size != len(runs) or ds.size == 0:
        raise MeasureError("delays and results differ in length")
    if np.any(np.diff(ds) <= 0):
        raise MeasureError("delays are not ascending")
    best = None
    offs = sorted({o for r in runs for o in r}) if offset is None else [offset]
    for o in offs:
        i = 0
        while i < len(runs):
            if o in runs[i]:
                j = i
                while j + 1 < len(runs) and o in runs[j + 1]:
                    j += 1
                if best is None or j - i > best[2] - best[1]:
                    best = (o, i, j)
                i = j + 1
            else:
                i += 1
    if best is None:
        raise MeasureError("no clock-lane delay passes")
    return best


# ---------------------------------------------------------------- deck
def _pwl(pts) -> str:
    return "PWL(" + " ".join(f"{x:.6e} {y}" for x, y in pts) + ")"


def pwl_edges(first: int, edges, tr: float = EDGE) -> str:
    """Level `first` (0 or 1, in units of vdd) from t = 0, then linear edges of tr (0-100 %)
    centred at each (time, new level) where the level changes."""
    lv = {0: "0", 1: "{vdd}"}
    pts = [(0.0, lv[first])]
    cur = first
    for t, b in edges:
        if b == cur:
            continue
        t0 = t - tr / 2
        if t0 <= pts[-1][0]:
            raise MeasureError(f"source edges closer than their rise time at {t:.4g} s")
        pts += [(t0, lv[cur]), (t + tr / 2, lv[b])]
        cur = b
    return _pwl(pts)


def clock_edges(tstop: float, shift: float = 0.0, invert: bool = False):
    """A CK800 copy rising at shift + k T (every k >= 0 whose edge starts after t = 0), low
    before its first rise; complement with invert."""
    edges, k = [], 0
    while shift + k * T - EDGE <= 0:
        k += 1
    while shift + k * T < tstop:
        edges += [(shift + k * T, 1), (shift + k * T + UI, 0)]
        k += 1
    if invert:
        return 1, [(t, 1 - b) for t, b in edges]
    return 0, edges


def source(name: str, node: str, first: int, edges) -> str:
    return f"V{name} {node}_s 0 {pwl_edges(first, edges)}\nR{name} {node}_s {node} {RSRC:g}\n"


def data_edges(bits: list[int], t_de: float, even: bool):
    """DE (even) or DO bits of each pair m, changing t_de after the launching CK800 rising edge
    at 5000 + 1250 m ps."""
    sl = bits[0::2] if even else bits[1::2]
    return [(5000e-12 + m * T + t_de, b) for m, b in enumerate(sl)]


def t_stop(bits_last: int, d: float) -> float:
    """Past the read of the last decision the judge may need (bit bits_last, smallest offset),
    for a latency up to L0 + UI/2."""
    p = bits_last + N_BASE - min(OFFSETS)
    return p * UI + d + L0 + UI / 2 + READ_AFTER + 50e-12


def deck(d: float, corner: str, bits: list[int], tstop: float) -> str:
    t_de = T_DE.get(corner, T_DE["typ"])
    code = [(VREF_CODE >> i) & 1 for i in range(7)]
    trim = [(TRIM >> i) & 1 for i in range(5)]
    rail = {0: "VSS", 1: "vdd"}
    s = [f"* clkshift bench: clock-lane delay {d * 1e12:.2f} ps, corner {corner}",
         spice.header_text(), spice.netlist_text(CELLS),
         (ROOT / "lane" / "clkload.spice").read_text(),
         (ROOT / "channel" / "chan3.spice").read_text(),
         (ROOT / "channel" / "chan1.spice").read_text(),
         "VDD vdd 0 {vdd}", "VSS VSS 0 0",
         "* ---- bench sources, 50 ohm, 40 ps edges, one time base",
         source("ck800", "ck800", *clock_edges(tstop)),
         source("ck800b", "ck800b", *clock_edges(tstop, invert=True)),
         source("de", "de", 0, data_edges(bits, t_de, True)),
         source("do", "do", 0, data_edges(bits, t_de, False)),
         source("ckc", "ckc", *clock_edges(tstop, shift=d)),
         source("ckcb", "ckcb", *clock_edges(tstop, shift=d, invert=True)),
         source("al", "nl", 0, []), source("ar", "nr", 0, []),
         "* ---- data path: tx_final -> tx_pdrv (code 0) -> tx_driver -> io_pad -> chan3 victim",
         "XFIN de do VSS VSS VSS VSS VSS VSS VSS VSS ck800 ck800b d pul pur pdl pdr vdd VSS tx_final",
         "XPDRV d pul pur pdl pdr VSS VSS VSS VSS gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3",
         "+ gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3 vdd VSS tx_pdrv",
         "XDRV gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3 gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3"
         " out vdd VSS tx_driver",
         "XPAD txpad out vdd VSS io_pad",
         "XCH3 nl txpad nr fl rxpad fr 0 chan3",
         "XPNL nl nlc vdd VSS io_pad   ; aggressor near-end pads, held low by their sources",
         "XPNR nr nrc vdd VSS io_pad",
         "XPFL fl flc vdd VSS io_pad   ; aggressor far ends: pad and termination",
         "XTFL flc vdd VSS rx_term",
         "XPFR fr frc vdd VSS io_pad",
         "XTFR frc vdd VSS rx_term",
         "* ---- receiver: io_pad, rx_term, rx_vref (code 48), two slicers (trim 16), rx_des",
         "XRPAD rxpad din vdd VSS io_pad",
         "XTERM din vdd VSS rx_term",
         (f"Vvref vref_s 0 {{vdd*{4 + VREF_CODE}/218}}\nRvref vref_s vref {RSRC:g}"
          if VREF_BENCH else "XVREF " + " ".join(rail[c] for c in code) + " vref vdd VSS rx_vref"),
         "XSLA din vref ckp VSS " + " ".join(rail[c] for c in trim) + " qe qeb vdd VSS rx_slicer",
         "XSLB din vref ckn VSS " + " ".join(rail[c] for c in trim) + " qo qob vdd VSS rx_slicer",
         "XDES qe qo ckp ckn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wclk vdd VSS rx_des",
         "* ---- clock lane: tx_final (DE 1, DO 0) -> tx_pdrv (code 0) -> tx_driver -> io_pad -> chan1",
         "XCFIN vdd VSS VSS VSS VSS VSS VSS VSS VSS VSS ckc ckcb cd cpul cpur cpdl cpdr vdd VSS tx_final",
         "XCPDRV cd cpul cpur cpdl cpdr VSS VSS VSS VSS cgm cgpl0 cgpl1 cgpl2 cgpl3 cgnl0 cgnl1",
         "+ cgnl2 cgnl3 cgpr0 cgpr1 cgpr2 cgpr3 cgnr0 cgnr1 cgnr2 cgnr3 vdd VSS tx_pdrv",
         "XCDRV cgm cgpl0 cgpl1 cgpl2 cgpl3 cgnl0 cgnl1 cgnl2 cgnl3 cgpr0 cgpr1 cgpr2 cgpr3 cgnr0"
         " cgnr1 cgnr2 cgnr3 cout vdd VSS tx_driver",
         "XCPAD ctxpad cout vdd VSS io_pad",
         "XCH1 ctxpad crxpad 0 chan1",
         "XCRPAD crxpad cin vdd VSS io_pad",
         "XCTERM cin vdd VSS rx_term",
         "XCKRX cin ck vdd VSS clk_rx",
         "XFAN ck vdd VSS clk_fanout15        ; the bus's other 15 lanes' splitters on this clock",
         "XSPL ck ckp ckn vdd VSS clk_split   ; this lane's phase splitter",
         "* ---- wire loads between the blocks (estimates of lane/lane.spice, 0.2 fF/um)",
         "XWCK ck800 VSS cparasitic c=24f   ; CK800 along the TX column, ~120 um",
         "XWCKB ck800b VSS cparasitic c=24f ; ~120 um",
         "XWDE de VSS cparasitic c=8f       ; half-rate bits into the final stage, ~40 um",
         "XWDO do VSS cparasitic c=8f       ; ~40 um",
         "XWD d VSS cparasitic c=4f         ; final stage -> pre-driver, ~20 um",
         *[f"XW{n} {n} VSS cparasitic c=1f  ; unused push bit, local"
           for n in ("pul", "pur", "pdl", "pdr", "cpul", "cpur", "cpdl", "cpdr")],
         "XWGM gm VSS cparasitic c=6f       ; pre-driver -> main switch bus, ~30 um",
         *[f"XW{p}{n} {p}{n} VSS cparasitic c=1f  ; leg held off, local"
           for p in ("", "c") for n in ("gpl0", "gpl1", "gpl2", "gpl3", "gnl0", "gnl1", "gnl2",
                                        "gnl3", "gpr0", "gpr1", "gpr2", "gpr3", "gnr0", "gnr1",
                                        "gnr2", "gnr3")],
         "XWOUT out VSS cparasitic c=8f     ; driver -> pad strap, ~40 um",
         "XWCKC ckc VSS cparasitic c=16f    ; forwarded phase from the die's clock edge, ~80 um",
         "XWCKCB ckcb VSS cparasitic c=16f  ; ~80 um",
         "XWCD cd VSS cparasitic c=4f       ; as the data lane's d, ~20 um",
         "XWCGM cgm VSS cparasitic c=6f     ; as the data lane's gm, ~30 um",
         "XWCOUT cout VSS cparasitic c=8f   ; as the data lane's out, ~40 um",
         "XWDIN din VSS cparasitic c=16f    ; pad strap -> termination and both slicers, ~80 um",
         "XWVREF vref VSS cparasitic c=12f  ; ladder -> both slicers, ~60 um",
         "XWQE qe VSS cparasitic c=6f       ; slicer 0 -> rx_des, ~30 um",
         "XWQO qo VSS cparasitic c=6f       ; slicer 1 -> rx_des, ~30 um",
         "XWQEB qeb VSS cparasitic c=1f     ; unused complement, local",
         "XWQOB qob VSS cparasitic c=1f     ; unused complement, local",
         "XWBUS ck VSS cparasitic c=4f      ; bus tap -> clk_split, ~20 um",
         "XWCKP ckp VSS cparasitic c=24f    ; clk_split -> slicer 0 and rx_des, ~120 um",
         "XWCKN ckn VSS cparasitic c=24f    ; clk_split -> slicer 1 and rx_des, ~120 um",
         "XWCIN cin VSS cparasitic c=10f    ; clock pad strap -> termination and clk_rx, ~50 um",
         *[f"XWD{k} dout{k} VSS cparasitic c=10f ; word to the RX logic, ~50 um" for k in range(8)],
         "XWWCLK wclk VSS cparasitic c=10f  ; ~50 um",
         # gear: trapezoidal integration rings on the channel's skin-effect R-L ladder
         ".options method=gear reltol=2e-3 trtol=20",
         f".save {' '.join(VECS)}",
         ".control",
         f"tran {TSTEP:.3g} {tstop:.6e} 0 {TMAX:.3g}",
         f"wrdata clkshift.txt {' '.join(VECS)}",
         "quit", ".endc", ".end", ""]
    return "\n".join(s)


# ---------------------------------------------------------------- runs
def run_one(d: float, corner: str, vdd: float) -> dict[int, int]:
    """One clock-lane delay: the judge's {offset: errors}."""
    bits = line_bits()
    first = 2 * PAIR0 - ZEROS_BEFORE
    last = 2 * PAIR0 + len(PATTERN) - 1 + ZEROS_AFTER
    tstop = t_stop(last, d)
    folder = spice.run_dir(f"clkshift_{d * 1e12:+08.2f}ps".replace("+", "p").replace("-", "m"))
    spice.run(deck(d, corner, bits, tstop), folder, name="clkshift")
    w = spice.read_wrdata(folder / "clkshift.txt", ["ckp", "ckn", "qe", "qo", "din", "vref"])
    dec0 = decisions(w["time"], w["ckp"], w["qe"], vdd)
    dec1 = decisions(w["time"], w["ckn"], w["qo"], vdd)
    return judge(dec0, dec1, d, bits, first, last)


class Sweep:
    """The results of every run, by delay (ps, rounded to 0.01)."""

    def __init__(self, corner: str, vdd: float, jobs: int = JOBS):
        self.corner, self.vdd, self.jobs = corner, vdd, jobs
        self.res: dict[float, dict[int, int]] = {}

    def run(self, ds) -> None:
        todo = [d for d in ds if round(d * 1e12, 2) not in self.res]
        with ThreadPoolExecutor(max_workers=self.jobs) as ex:
            for d, r in zip(todo, ex.map(lambda x: run_one(x, self.corner, self.vdd), todo)):
                self.res[round(d * 1e12, 2)] = r

    def ok(self, d: float, o: int) -> bool:
        return self.res[round(d * 1e12, 2)].get(o, 1) == 0

    def grid(self):
        ds = sorted(self.res)
        return ds, [passing(self.res[d]) for d in ds]


def find_window(sw: Sweep) -> dict:
    ds = [D_FIRST + i * STEP for i in range(N_FIRST)]
    sw.run(ds)
    for _ in range(N_EXTEND):
        g, runs = sw.grid()
        o, i, j = window(g, runs)
        more = []
        if i == 0:
            more.append(g[0] * 1e-12 - STEP)
        if j == len(g) - 1:
            more.append(g[-1] * 1e-12 + STEP)
        if not more:
            break
        sw.run(more)
    else:
        raise MeasureError("the window still touches an end of the extended sweep")
    g, runs = sw.grid()
    o, i, j = window(g, runs)
    if i == 0 or j == len(g) - 1:
        raise MeasureError("the window touches an end of the sweep")
    # bisection: pass side and fail side of each edge, both edges in one round of runs
    lo = [g[i - 1] * 1e-12, g[i] * 1e-12]       # fail, pass
    hi = [g[j] * 1e-12, g[j + 1] * 1e-12]       # pass, fail
    for _ in range(N_BISECT):
        ml, mh = 0.5 * (lo[0] + lo[1]), 0.5 * (hi[0] + hi[1])
        sw.run([ml, mh])
        lo[1 if sw.ok(ml, o) else 0] = ml
        hi[0 if sw.ok(mh, o) else 1] = mh
    w_lo, w_hi = 0.5 * (lo[0] + lo[1]), 0.5 * (hi[0] + hi[1])
    centre = 0.5 * (w_lo + w_hi)
    return {"window_lo_ps": w_lo * 1e12, "window_hi_ps": w_hi * 1e12,
            "window_ps": (w_hi - w_lo) * 1e12, "centre_ps": centre * 1e12,
            "shift_const_ps": (QUARTER - centre) * 1e12, "offset_bits": o,
            "runs": len(sw.res)}


def plot(sw: Sweep, figs: dict, path: Path) -> None:
    g, _ = sw.grid()
    o = int(figs["offset_bits"])
    err = [sw.res[d].get(o, np.nan) for d in g]
    fig, ax = plt.subplots(figsize=(5, 2.6), dpi=80)
    ax.plot(g, err, "o-", ms=3)
    ax.axvspan(figs["window_lo_ps"], figs["window_hi_ps"], color="tab:green", alpha=0.2,
               label=f"window {figs['window_ps']:.0f} ps")
    ax.axvline(figs["centre_ps"], color="tab:green", lw=1)
    ax.axvline(QUARTER * 1e12, color="0.5", ls="--", lw=1, label="quarter period")
    ax.set_xlabel("clock-lane delay against CK800 (ps)")
    ax.set_ylabel("bit errors, both slicers")
    ax.set_title(f"clkshift, {spice.corner_name()}: shift constant "
                 f"{figs['shift_const_ps']:.1f} ps", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description="clkshift bench: slicer pass window and the "
                                 "forwarded clock's shift constant")
    ap.add_argument("--plot", type=Path, help="write a small PNG of the sweep")
    a = ap.parse_args(argv)
    corner, vdd = spice.corner_name(), spice.corner_vdd()
    sw = Sweep(corner, vdd)
    try:
        figs = find_window(sw)
        if a.plot:
            plot(sw, figs, a.plot)
    except (spice.SpiceError, MeasureError, OSError, KeyError) as e:
        print(f"clkshift: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        spice.emit(k, v)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
