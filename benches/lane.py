#!/usr/bin/env python3
from __future__ import annotations

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import blocks                          # noqa: E402
from huixt import agreement as ag      # noqa: E402
from huixt import bits as hb           # noqa: E402
from huixt import crosstalk as xt      # noqa: E402
from huixt import elements, eye, model, prbs, spice   # noqa: E402
from huixt import energy as en         # noqa: E402

# ---- time base ------------------------------------------------------------------------------
UI = 625e-12            # 1.6 Gb/s
TCK = 2 * UI            # CK800 period
TWORD = 8 * UI          # CK200 period, one 8-bit word
EDGE = 40e-12           # bench clock and data edges, 0-100 %
RSRC = 50.0             # every bench source's impedance

# ---- bits ----------------------------------------------------------------------------------------
# The codes are static from t = 0, so VREF moves only by the slicers' kick-back (up 10 mV at typ,
# within 1 mV of its final level by 15 ns), and clk_rx's coupling node has settled by 6 ns. Bit 16
# is sampled at about 18 ns.
N_SETTLE = 16           # settling bits
N_LAST = 152            # bits [N_SETTLE, N_LAST) hold the compared whole words: >= 16 words, 128 bits
N_TAIL = 16             # bits sent after N_LAST so the last compared word leaves rx_des
N_SENT = N_LAST + N_TAIL
N_HISTORY = 16          # victim and aggressor bits kept before the first decided one in the agreement file

# ---- deck constants ------------------------------------------------------------------------------
# Forwarded clock: CK800 shifted by a quarter period less CLK_SHIFT_CONST, set once at typ from
# the slicers' pass window with clk_rx and clk_split in front (architecture: clocking; design
# review DR7): benches/clkshift.py at typ found the window from -210.9 to +395.3 ps of clock-lane
# delay (606.3 ps wide, both aggressors quiet, no noise, extracted slicer), centre 92.2 ps, so the
# constant is 312.5 - 92.2 = 220.3 ps. A constant of the deck: never set per corner.
CLK_SHIFT_CONST = 220.3e-12
# Serialiser timing (doc/interfaces.md, TX logic timing, from benches/tx_logic.py): CK400 and
# CK200 delayed by 500 and 1000 ps against the time base, and the words D[7:0] changing at
# 2250 + 5000 w ps, so each stage's input changes half-way between its closing edges.
WORD_DELAY = 2250e-12
CK400_DELAY = 500e-12
CK200_DELAY = 1000e-12
PDEN = 0                # pull-down pushes built but off by default (architecture)

# ---- trained codes -------------------------------------------------------------------------------
CODE_RANGE = {"vref_code": 128, "trim0": 32, "trim1": 32, "xt_sgn": 2, "xt_mag": 16}

SEED_V, SEED_L, SEED_R = prbs.SEED_VICTIM, prbs.SEED_AGGR_L, prbs.SEED_AGGR_R

CELLS = ["tx_ser8to2", "tx_xtd", "tx_final", "tx_pdrv", "tx_driver", "io_pad",
         "rx_term", "rx_vref", "rx_slicer", "rx_des", "clk_rx", "clk_split"]
PARTS = {"clk_fanout15": ROOT / "lane" / "clkload.spice",
         "chan3": ROOT / "channel" / "chan3.spice",
         "chan1": ROOT / "channel" / "chan1.spice"}

TMAX = 50e-12           # largest time step: edges at 10 ps give the same timing within 8 ps
                        # (a common shift) at half the time points
TSTEP = 2.5e-12         # output grid (interpolated), fine enough for ps edge timing


class BenchError(RuntimeError):
    pass


# ---- netlist parts -------------------------------------------------------------------------------
def cell_text(cells_from: Path | None) -> str:
    if os.environ.get("SIGNOFF_NETLIST") or cells_from is None:
        return spice.netlist_text(CELLS)
    parts = []
    for c in CELLS:
        p = ROOT / "cells" / f"{c}.spice"
        if not p.exists():
            p = cells_from / f"{c}.spice"
        if not p.exists():
            raise BenchError(f"no netlist for cell {c} in cells/ or {cells_from}")
        parts.append(p.read_text())
    return "\n".join(parts)


def design_text() -> str:
    """The IP cells' own netlists (cells/CELL.spice)."""
    missing = [c for c in CELLS if not (ROOT / "cells" / f"{c}.spice").exists()]
    if missing:
        raise BenchError(f"no netlist for cell(s) {', '.join(missing)} in cells/")
    return "\n".join((ROOT / "cells" / f"{c}.spice").read_text() for c in CELLS)


def part_text(name: str, cells_from: Path | None) -> str:
    p = PARTS[name]
    if not p.exists() and cells_from is not None:
        p = cells_from / f"{name}.spice"
    if not p.exists():
        raise BenchError(f"missing {PARTS[name].relative_to(ROOT)} (subcircuit {name})")
    return p.read_text()


# ---- sources ------------------------------------------------------------------------------------
def _pwl(points: list[tuple[float, str]]) -> str:
    body = " ".join(f"{t:.6e} {v}" for t, v in points)
    # ngspice reads long lines, but keep the deck readable: wrap with continuations
    words = body.split(" ")
    lines, cur = [], []
    for k in range(0, len(words), 2):
        cur.append(words[k] + " " + words[k + 1])
        if len(cur) == 8:
            lines.append(" ".join(cur))
            cur = []
    if cur:
        lines.append(" ".join(cur))
    return "PWL(" + "\n+ ".join(lines) + ")"


def level(b: int) -> str:
    return "{vdd}" if b else "0"


def pwl_edges(first: int, edges: list[tuple[float, int]], tr: float,
              tf: float | None = None) -> str:
    """A level `first` from t = 0, then linear edges centred at each (time, new level) where
    the level changes: tr (0-100 %) rising, tf falling (tr when None)."""
    tf = tr if tf is None else tf
    pts = [(0.0, level(first))]
    cur = first
    for t, b in edges:
        if b == cur:
            continue
        span = tr if b else tf
        t0 = t - span / 2
        if t0 <= pts[-1][0]:
            raise BenchError(f"source edges closer than their rise time at {t:.4g} s")
        pts.append((t0, level(cur)))
        pts.append((t + span / 2, level(b)))
        cur = b
    return _pwl(pts)


def clock(period: float, tstop: float, invert: bool = False, shift: float = 0.0) -> str:
    """A clock rising at shift + k*period (k >= 1 where shift <= 0), low before its first rise."""
    edges = []
    k = 1 if shift <= EDGE else 0
    while True:
        tr = shift + k * period
        if tr > tstop:
            break
        edges += [(tr, 1), (tr + period / 2, 0)]
        k += 1
    if invert:
        return pwl_edges(1, [(t, 1 - b) for t, b in edges], EDGE)
    return pwl_edges(0, edges, EDGE)


def source(name: str, node: str, pwl: str) -> str:
    """A bench source through RSRC into node."""
    return f"V{name} {node}_s 0 {pwl}\nR{name} {node}_s {node} {RSRC:g}\n"


def static(name: str, node: str, b: int) -> str:
    return f"V{name} {node}_s 0 {level(b)}\nR{name} {node}_s {node} {RSRC:g}\n"


def clocks(tstop: float) -> str:
    s = ""
    for name, per, dly in (("ck800", TCK, 0.0), ("ck400", 2 * TCK, CK400_DELAY),
                           ("ck200", 4 * TCK, CK200_DELAY)):
        s += source(name, name, clock(per, tstop, shift=dly))
        s += source(name + "b", name + "b", clock(per, tstop, invert=True, shift=dly))
    return s


def words_sources(vbits: list[int]) -> str:
    """D0..D7 of each word w from w*TWORD + WORD_DELAY (D0 first on the line)."""
    s = ""
    nw = len(vbits) // 8
    for j in range(8):
        col = [vbits[8 * w + j] for w in range(nw)]
        edges = [(w * TWORD + WORD_DELAY, col[w]) for w in range(1, nw)]
        s += source(f"d{j}", f"d{j}", pwl_edges(col[0], edges, EDGE))
    return s


def code_bits(value: int, n: int) -> list[int]:
    if not 0 <= value < 2 ** n:
        raise BenchError(f"code {value} does not fit {n} bits")
    return [(value >> i) & 1 for i in range(n)]


def check_codes(codes) -> dict:
    """The lane's codes as plain ints; a missing, unknown or out-of-range code raises BenchError."""
    if not isinstance(codes, dict):
        raise BenchError("codes must be a mapping of " + ", ".join(CODE_RANGE))
    missing = sorted(set(CODE_RANGE) - set(codes))
    unknown = sorted(set(codes) - set(CODE_RANGE))
    if missing or unknown:
        raise BenchError(f"codes: missing {missing}, unknown {unknown}")
    out = {}
    for name, span in CODE_RANGE.items():
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < span:
            raise BenchError(f"code {name} = {value!r} is not an integer in 0..{span - 1}")
        out[name] = value
    return out


def load_codes(path: Path) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise BenchError(f"cannot read the codes file {path}: {e}") from e
    return check_codes(data)


def code_sources(codes: dict) -> str:
    codes = check_codes(codes)
    s = ""
    for i, b in enumerate(code_bits(codes["xt_mag"], 4)):
        s += static(f"xm{i}", f"xm{i}", b)
    s += static("sgn", "sgn", codes["xt_sgn"]) + static("pden", "pden", PDEN)
    for i, b in enumerate(code_bits(codes["vref_code"], 7)):
        s += static(f"vc{i}", f"vc{i}", b)
    for i, b in enumerate(code_bits(codes["trim0"], 5)):
        s += static(f"ta{i}", f"ta{i}", b)
    for i, b in enumerate(code_bits(codes["trim1"], 5)):
        s += static(f"tb{i}", f"tb{i}", b)
    s += static("cala", "cala", 0) + static("calb", "calb", 0)
    return s


def aggressor_ends(side: str) -> str:
    """Near-end pad (driven by the line source), far-end pad and termination of one aggressor."""
    return (f"XPN{side} n{side} n{side}c vdda 0 io_pad\n"
            f"XPF{side} f{side} f{side}c vdda 0 io_pad\n"
            f"XTF{side} f{side}c vdda 0 rx_term\n")


def driver_edges(tx: dict) -> tuple[float, float]:
    """10-90 % times of the transmitter's open-circuit rising and falling edges, from the
    normalised edge shapes of the blocks bench's TX run (tx.edge_rise, tx.edge_fall on the
    tx.edge_dt grid)."""
    try:
        dt = float(tx["edge_dt"])
        shapes = {"rise": np.asarray(tx["edge_rise"], float),
                  "fall": 1.0 - np.asarray(tx["edge_fall"], float)}
    except (KeyError, TypeError, ValueError) as e:
        raise BenchError(f"the TX run's edge shapes can't be read: {e}") from e
    if not dt > 0:
        raise BenchError(f"TX edge grid step {dt} is not positive")
    out = []
    for name, s in shapes.items():
        if s.ndim != 1 or s.size < 4 or not np.all(np.isfinite(s)):
            raise BenchError(f"TX {name} edge: not a finite shape of at least 4 samples")
        if abs(s[0]) > 0.05 or abs(s[-1] - 1.0) > 0.05:
            raise BenchError(f"TX {name} edge runs from {s[0]:.3f} to {s[-1]:.3f} of its swing")
        t = np.arange(s.size) * dt
        t10 = hb.crossings(t, s, 0.1, "rise")
        t90 = hb.crossings(t, s, 0.9, "rise")
        if t10.size == 0 or t90.size == 0:
            raise BenchError(f"TX {name} edge never crosses 10 % and 90 %")
        out.append(float(t90[0] - t10[0]))
    return out[0], out[1]


def aggressor_ramps(tx: dict) -> tuple[float, float]:
    """0-100 % rising and falling ramps of the aggressor line sources with the driver's 10-90 %
    edges. The source's own 50 ohm stands for the driver's output resistance."""
    rise, fall = driver_edges(tx)
    return rise / 0.8, fall / 0.8


def line_source(side: str, abits: list[int], t_edge0: float, ramps: tuple[float, float]) -> str:
    """Aggressor line source: bit n's edge centred at t_edge0 + n*UI, 50 ohm."""
    edges = [(t_edge0 + n * UI, abits[n]) for n in range(1, len(abits))]
    return source(f"a{side}", f"n{side}", pwl_edges(abits[0], edges, *ramps))


def stream_sources(abits: list[int], side: str, pairs: int, d_stream: float) -> str:
    """Even/odd streams of one aggressor, with the victim's DE/DO at tx_xtd: pair m changes
    at (m + pairs)*TCK + d_stream on both streams."""
    ev, od = prbs.split_even_odd(abits)
    s = source(f"a{side}e", f"a{side}e", pwl_edges(
        ev[0], [((m + pairs) * TCK + d_stream, ev[m]) for m in range(1, len(ev))], EDGE))
    s += source(f"a{side}o", f"a{side}o", pwl_edges(
        od[0], [((m + pairs) * TCK + d_stream, od[m]) for m in range(1, len(od))], EDGE))
    return s


def control(tstop: float, vecs: list[str], out: str, op_only: bool = False) -> str:
    # gear integration: trapezoidal integration rings and diverges on the channel's skin-effect
    # R-L ladder. reltol 2e-3 and trtol 20 halve the time points of the whole lane against the
    # defaults; clock and pad edges move by under 5 ps (8 ns runs of both). The default sparse
    # solver is kept: with KLU the operating point warned of a singular matrix in tx_final's
    # latch at typ, and with noopiter as well at a PSP noise node at fast. rshunt puts 1 pS from
    # every node to ground, which the operating point at fast needed. The operating point keeps
    # ngspice's order, gmin stepping and then source stepping: source stepping alone failed at
    # fast with the crosstalk code 1 / 2 (the transmitter's pad diode), where gmin stepping
    # converged at every code. At typ gmin stepping once failed both ways before source stepping
    # (80 s against 15 s). Latches and the word-clock divider may start either way, which the
    # settling bits overwrite.
    # Trapezoidal integration damped by xmu=0.4 took 15 % fewer iterations and put the edges
    # closer to a tight run, but spread slicer 1's sampling instants over 26.5 ps at fast.
    # The saved vectors are put on a TSTEP grid (linearize) before they are written.
    options = ".options method=gear reltol=2e-3 trtol=20 rshunt=1e12\n"
    if op_only:
        return (options + ".control\n"
                f"tran {TSTEP:.4g} {OP_STOP:.4g} 0 {TSTEP:.4g}\n"
                "rusage traniter trantime\n"
                "quit\n.endc\n.end\n")
    return (options + f".save {' '.join(vecs)}\n"
            ".control\n"
            f"tran {TSTEP:.4g} {tstop:.6e} 0 {TMAX:.4g}\n"
            "rusage tranpoints traniter trantime\n"
            f"linearize {' '.join(vecs)}\n"
            f"wrdata {out} {' '.join(vecs)}\n"
            "quit\n.endc\n.end\n")


# The operating point alone: the lane deck's transient run to OP_STOP. The first source to move is
# the forwarded clock, 72 ps in, whatever the latency run gives, so the operating point depends on
# the codes and the sources' first levels alone, and these placements stand in for the latency
# run's.
OP_STOP = 20e-12
OP_PLACES = {"pad_latency": 0.0, "aggr_src_to_pad": 0.0, "pairs": 0, "d_stream": 0.0,
             "ramps": (EDGE, EDGE)}


def operating_point(codes: dict, cells_from: Path | None = None) -> float:
    """The lane deck's operating point at the corner with the given codes, and the first
    20 ps of its transient run. Returns the run's CPU seconds; SpiceError when it fails."""
    codes = check_codes(codes)
    corner = spice.corner_name()
    hdr_corner = None if os.environ.get("SIGNOFF_HEADER") else corner
    vb = prbs.prbs7(N_SENT + 64, SEED_V)
    al = prbs.prbs9(N_SENT + 64, SEED_L)
    ar = prbs.prbs11(N_SENT + 64, SEED_R)
    deck, _ = lane_deck(cells_from, hdr_corner, OP_PLACES, codes, vb, al, ar, OP_STOP,
                        op_only=True)
    name = f"op_{codes['xt_sgn']}_{codes['xt_mag']}"
    usage: dict = {}
    spice.run(deck, spice.run_dir("lane_op"), name, timeout=900, usage=usage)
    return usage["cpu_s"]


def deck_cost(log_text: str) -> tuple[float, int]:
    """Transient analysis time (s) and time points that `rusage` printed into an ngspice log. The
    time is ngspice's elapsed time, not its CPU time (149.6 s against 124.8 s of CPU for a whole
    run on the loaded machine)."""
    m_t = re.search(r"^Transient analysis time = ([0-9.eE+-]+)\s*$", log_text, re.M)
    m_p = re.search(r"^Transient timepoints = ([0-9]+)\s*$", log_text, re.M)
    if not m_t or not m_p:
        raise BenchError("the ngspice log holds no transient time or time points")
    return float(m_t.group(1)), int(m_p.group(1))


def cpu_seconds() -> float:
    """CPU time of this process and of the children it has waited for (ngspice)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def deck_head(title: str, cells_from: Path | None, corner: str | None) -> str:
    return "\n".join([f"* {title}", spice.header_text(corner), cell_text(cells_from),
                      (ROOT / "lane" / "lane.spice").read_text(),
                      part_text("chan3", cells_from), ""])


# ---- waveform helpers -----------------------------------------------------------------------------
def edge_near(t, v, lvl: float, edge: str, t0: float, t1: float) -> float:
    c = hb.crossings(t, v, lvl, edge)
    c = c[(c >= t0) & (c <= t1)]
    if c.size != 1:
        raise BenchError(f"expected one {edge} edge of the waveform in [{t0*1e9:.3f}, {t1*1e9:.3f}] ns "
                         f"at {lvl:.3f} V, found {c.size}")
    return float(c[0])


def at(t, v, x: float) -> float:
    if not t[0] <= x <= t[-1]:
        raise BenchError(f"{x*1e9:.3f} ns lies outside the waveform")
    return float(np.interp(x, t, v))


# ---- run 1: the victim's bit time at the pad --------------------------------------------------------
MARK = (16, 27)          # isolated ones: bit 16 (word 2, D0: DE of pair 8), bit 27 (word 3, D3: DO of pair 13)


def latency_run(cells_from, corner, vdd: float, codes: dict, ramps: tuple[float, float],
                reuse: bool = False) -> dict:
    nbits = 48
    vb = [0] * nbits
    for n in MARK:
        vb[n] = 1
    tstop = nbits * UI + 3e-9
    t_agg = 26e-9                                   # one aggressor L step, after the markers' edges
    d = deck_head("lane bench, run 1: TX latency", cells_from, corner)
    d += (f"VDDL vddl 0 {{vdd}}\nVDDA vdda 0 {{vdd}}\n"
          "XTX d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b "
          "ale alo are aro sgn pden xm0 xm1 xm2 xm3 txpad vddl 0 lane__tx\n"
          "XCH nl txpad nr fl rxpad fr 0 chan3\n"
          "XPFV rxpad rxc vddl 0 io_pad\nXTFV rxc vddl 0 rx_term\n"
          + aggressor_ends("l") + aggressor_ends("r"))
    d += clocks(tstop) + words_sources(vb) + code_sources(codes)
    d += source("al", "nl", pwl_edges(0, [(t_agg, 1)], *ramps))
    d += static("ar", "nr", 0)
    for s in ("ale", "alo", "are", "aro"):
        d += static(s, s, 0)
    vecs = ["v(txpad)", "v(xtx.de)", "v(xtx.do)", "v(nl)", "v(rxc)"]
    d += control(tstop, vecs, "lat.txt")
    folder = spice.run_dir("lane_latency")
    if not reuse:
        spice.run(d, folder, "lat", timeout=900)
    w = spice.read_wrdata(folder / "lat.txt", vecs)
    t = w["time"]
    pad = w["v(txpad)"]
    late = t > MARK[0] * UI                         # no marker edge before its bit is sent
    hi = float(np.max(pad[late]))
    if hi < 0.15 * vdd:
        raise BenchError(f"the marker bits never reach the near-end pad (peak {hi*1e3:.0f} mV)")
    lvl = 0.5 * hi
    rises = hb.crossings(t, pad, lvl, "rise")
    rises = rises[rises > MARK[0] * UI]
    if rises.size != len(MARK):
        raise BenchError(f"{rises.size} rising edges at the near-end pad for {len(MARK)} marker bits")
    lat = []
    for n, r in zip(MARK, rises):
        f = edge_near(t, pad, lvl, "fall", r + 0.5 * UI, r + 1.5 * UI)
        lat += [r - n * UI, f - (n + 1) * UI]
    lat = np.asarray(lat)
    if np.ptp(lat) > 40e-12:
        raise BenchError(f"victim pad latency differs between marker edges: {np.round(lat*1e12)} ps")
    # DE of pair 8 and DO of pair 13 rise once each, P pairs later (the serialiser's pipeline)
    t_de = edge_near(t, w["v(xtx.de)"], 0.5 * vdd, "rise", 2 * TWORD, tstop)
    t_do = edge_near(t, w["v(xtx.do)"], 0.5 * vdd, "rise", 2 * TWORD, tstop)
    p_e, d_e = int(t_de // TCK) - 8, t_de % TCK
    p_o, d_o = int(t_do // TCK) - 13, t_do % TCK
    if p_e != p_o or p_e < 0:
        raise BenchError(f"DE and DO disagree on the serialiser's pipeline: {p_e} and {p_o} pairs")
    agg = w["v(nl)"]
    ahi = at(t, agg, t_agg + 2e-9)
    t_a = edge_near(t, agg, 0.5 * ahi, "rise", t_agg - 0.5e-9, t_agg + 0.5e-9)
    total = float(np.mean(lat))
    d_stream = stream_instant(0.5 * (d_e + d_o))
    return {"pad_latency": total, "pipeline_ui": int(total // UI),
            "ck_to_pad": total - (total // UI) * UI, "pairs": p_e, "d_de": d_e, "d_do": d_o,
            "d_stream": d_stream, "aggr_src_to_pad": t_a - t_agg, "ramps": ramps,
            "far": (t, w["v(rxc)"])}


def stream_instant(d: float, tol: float = 5e-12) -> float:
    """Where both aggressor streams change in their CK800 period: at d on a 1 ps grid, moved by
    up to tol so that one of its source corners falls on a corner of CK800 or the forwarded
    clock. A corner close to another source's costs the simulator a second restart."""
    shift = TCK / 4 - CLK_SHIFT_CONST
    fixed = [c + s * EDGE / 2 for c in (0.0, TCK / 2, shift, shift + TCK / 2) for s in (-1, 1)]
    moves = [f + k * TCK - s * EDGE / 2 for f in fixed for s in (-1, 1) for k in (-1, 0, 1)]
    moves = [m for m in moves if abs(m - d) <= tol]
    if not moves:
        return round(d, 12)
    return min(moves, key=lambda m: abs(m - d))


def far_edge(t, v, level: float, n: int, ui: float = UI) -> float:
    """The rising crossing of `level` at the far end by the isolated one sent as bit n: the
    first one after n*UI, checked to fall again within 0.5 to 1.5 UI."""
    rise = hb.crossings(t, v, level, "rise")
    rise = rise[rise > n * ui]
    if rise.size == 0:
        raise BenchError(f"the isolated one of bit {n} never crosses {level*1e3:.1f} mV at the far end")
    r = float(rise[0])
    edge_near(t, v, level, "fall", r + 0.5 * ui, r + 1.5 * ui)
    return r


def far_levels(samples, bits) -> tuple[float, float]:
    """Far-end high and low levels: medians of the samples whose bit and the two before it are
    all ones (all zeros)."""
    s = np.asarray(samples, float)
    b = np.asarray(bits)
    if s.size != b.size or s.size < 3:
        raise BenchError("far-end levels need one bit for each of at least 3 samples")
    run1 = (b[2:] == 1) & (b[1:-1] == 1) & (b[:-2] == 1)
    run0 = (b[2:] == 0) & (b[1:-1] == 0) & (b[:-2] == 0)
    if not run1.any() or not run0.any():
        raise BenchError("no run of three ones and three zeros to take the far-end levels from")
    hi, lo = float(np.median(s[2:][run1])), float(np.median(s[2:][run0]))
    if not hi > lo:
        raise BenchError(f"far-end high level {hi*1e3:.1f} mV not above the low {lo*1e3:.1f} mV")
    return hi, lo


# The sampling instants wander by about +-6 ps at typ with the lane's supply and data; a bit
# decided in the wrong UI would be off by a whole UI.
MAX_SPREAD = 25e-12


def slicer_instants(instants, first: int, first_slicer: int, t_start: float,
                    ui: float = UI) -> tuple[list[float], list[float]]:
    """Each slicer's sampling instant after the start of the UI it decides: instants[i] decides
    bit first + i, slicer (first_slicer + i) % 2, whose UI starts at t_start + n*ui. The
    median over each slicer's instants; a spread over 25 ps or an instant outside its UI
    raises BenchError. Returns the medians and each slicer's peak-to-peak spread."""
    x = np.asarray(instants, float)
    if x.size < 4 or first_slicer not in (0, 1):
        raise BenchError("slicer instants need at least 4 instants and a first slicer of 0 or 1")
    rel = x - (t_start + (first + np.arange(x.size)) * ui)
    out, spread = [], []
    for k in (0, 1):
        r = rel[(np.arange(x.size) + first_slicer) % 2 == k]
        if np.ptp(r) > MAX_SPREAD:
            raise BenchError(f"slicer {k}'s instants spread over {np.ptp(r)*1e12:.1f} ps")
        m = float(np.median(r))
        if not 0.0 <= m < ui:
            raise BenchError(f"slicer {k} samples {m*1e12:.1f} ps after its UI start: not inside it")
        out.append(m)
        spread.append(float(np.ptp(r)))
    return out, spread


def apertures(params: dict) -> tuple[float, float]:
    """Each slicer's measured aperture, from the clock falling edge at half supply to the
    instant it samples (the blocks bench's slicer runs: measured.aperture)."""
    try:
        ap = [float(x) for x in params["measured"]["aperture"]]
    except (KeyError, TypeError, ValueError) as e:
        raise BenchError(f"the blocks run's parameters hold no slicer apertures: {e}") from e
    if len(ap) != 2 or not all(np.isfinite(ap)) or not all(abs(x) < UI / 2 for x in ap):
        raise BenchError(f"slicer apertures {ap} are not two values within half a UI")
    return ap[0], ap[1]


def sampling_instants(falls: tuple, aperture: tuple[float, float]):
    """Every sampling instant in time order with its slicer: slicer k's clock falls plus its
    aperture."""
    inst = np.concatenate([np.asarray(f, float) + a for f, a in zip(falls, aperture)])
    owner = np.concatenate([np.full(np.asarray(f).size, k) for k, f in enumerate(falls)])
    order = np.argsort(inst, kind="stable")
    return inst[order], owner[order]


def vref_data(vref_at, bits, owner) -> tuple[float, float]:
    """Each slicer's mean VREF at the instants it samples a one, less its mean at the zeros."""
    v = np.asarray(vref_at, float)
    b = np.asarray(bits)
    k = np.asarray(owner)
    if v.shape != b.shape or v.shape != k.shape or v.ndim != 1:
        raise BenchError("VREF samples, bits and slicers differ in number")
    if not np.all(np.isfinite(v)) or not np.all((b == 0) | (b == 1)):
        raise BenchError("VREF samples must be finite and bits 0 or 1")
    out = []
    for slicer in (0, 1):
        ones = v[(k == slicer) & (b == 1)]
        zeros = v[(k == slicer) & (b == 0)]
        if ones.size < 4 or zeros.size < 4:
            raise BenchError(f"slicer {slicer} samples {ones.size} ones and {zeros.size} zeros: "
                             "too few for VREF's difference")
        out.append(float(np.mean(ones) - np.mean(zeros)))
    return out[0], out[1]


def worst(values) -> float:
    """The value of largest magnitude, sign kept."""
    return float(max(values, key=abs))


def dout_delays(t, dout: list, wclk, vdd: float, t_from: float) -> np.ndarray:
    """The delay of every DOUT change after t_from from the WCLK rising edge that launched it,
    at half supply on both. The launching edge is the nearest one, so a change ahead of its
    edge gives a negative delay; a change a quarter of a word period or more from every edge
    is no launched change and raises."""
    tw = hb.crossings(t, wclk, 0.5 * vdd, "rise")
    if tw.size < 2:
        raise BenchError("WCLK has fewer than two rising edges")
    period = float(np.median(np.diff(tw)))
    out = []
    for j, d in enumerate(dout):
        tc = hb.crossings(t, d, 0.5 * vdd, "both")
        for x in tc[tc >= t_from]:
            k = int(np.argmin(np.abs(tw - x)))
            delay = float(x - tw[k])
            if abs(delay) >= period / 4:
                raise BenchError(f"DOUT{j} changes at {x * 1e9:.3f} ns, {delay * 1e12:.0f} ps from "
                                 "the nearest WCLK edge: not launched by WCLK")
            out.append(delay)
    if not out:
        raise BenchError("no DOUT bit changes in the judged words")
    return np.asarray(out)


def interval_spread(x) -> tuple[float, float]:
    """Peak-to-peak and rms (about the mean) of a series of intervals."""
    x = np.asarray(x, float)
    if x.ndim != 1 or x.size < 3 or not np.all(np.isfinite(x)):
        raise BenchError("a spread needs at least 3 finite intervals")
    return float(np.ptp(x)), float(np.std(x))


def clock_jitter(fall_p, fall_n, t0: float, t1: float) -> dict:
    """CKP's and CKN's falling-edge periods and the spacing from each CKP fall to the next CKN
    fall, between t0 and t1: peak to peak and rms of each."""
    p = np.asarray(fall_p, float)
    n = np.asarray(fall_n, float)
    p = p[(p >= t0) & (p <= t1)]
    n = n[(n >= t0) & (n <= t1)]
    gaps = []
    for x in p:
        later = n[n > x]
        if later.size:
            gaps.append(float(later[0] - x))
    out = {}
    for name, series in (("ckp_period", np.diff(p)), ("ckn_period", np.diff(n)),
                         ("spacing", gaps)):
        out[f"{name}_pp_ps"], out[f"{name}_rms_ps"] = (1e12 * v for v in interval_spread(series))
    return out


# ---- run 2: the lane ------------------------------------------------------------------------------
def lane_deck(cells_from, corner, lat: dict, codes: dict, vb, al, ar,
              tstop: float, op_only: bool = False) -> tuple[str, list[str]]:
    d = deck_head("lane bench, run 2: the lane", cells_from, corner)
    d += part_text("chan1", cells_from) + "\n" + part_text("clk_fanout15", cells_from) + "\n"
    d += ("VDDL vddl 0 {vdd}\nVDDC vddc 0 {vdd}\nVDDA vdda 0 {vdd}\n"
          "XLANE d0 d1 d2 d3 d4 d5 d6 d7 ck200 ck200b ck400 ck400b ck800 ck800b\n"
          "+ ale alo are aro sgn pden xm0 xm1 xm2 xm3 ckc ckcb txpad ctxpad rxpad crxpad\n"
          "+ vc0 vc1 vc2 vc3 vc4 vc5 vc6 cala ta0 ta1 ta2 ta3 ta4 calb tb0 tb1 tb2 tb3 tb4\n"
          "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wclk vddl vddc 0 lane\n"
          "XCH3 nl txpad nr fl rxpad fr 0 chan3\n"
          "XCH1 ctxpad crxpad 0 chan1\n"
          + aggressor_ends("l") + aggressor_ends("r"))
    d += clocks(tstop) + words_sources(vb) + code_sources(codes)
    shift = TCK / 4 - CLK_SHIFT_CONST
    d += source("ckc", "ckc", clock(TCK, tstop, shift=shift))
    d += source("ckcb", "ckcb", clock(TCK, tstop, invert=True, shift=shift))
    t_edge0 = lat["pad_latency"] - lat["aggr_src_to_pad"]
    d += line_source("l", al, t_edge0, lat["ramps"]) + line_source("r", ar, t_edge0, lat["ramps"])
    d += stream_sources(al, "l", lat["pairs"], lat["d_stream"])
    d += stream_sources(ar, "r", lat["pairs"], lat["d_stream"])
    vecs = (["v(txpad)", "v(nl)", "v(nr)", "v(xlane.xrx.din)", "v(xlane.xrx.vref)",
             "v(xlane.xrx.ckp)", "v(xlane.xrx.ckn)", "v(wclk)"]
            + [f"v(dout{k})" for k in range(8)] + ["i(vddl)", "i(vddc)"])
    d += control(tstop, vecs, "lane.txt", op_only)
    return d, vecs


def push_offsets(t, w, vb, agg: dict, lat: dict, codes: dict, first: int, last: int) -> list[float]:
    """Aggressor edge to push edge at the near-end pads, for each cancelled aggressor transition
    into a victim bit n in [first, last) where the victim holds 1 in n-1 and n and no push
    acted in n-1: the push is then the only step of the victim's pad at that bit boundary."""
    if codes["xt_mag"] == 0:
        return []
    sgn = codes["xt_sgn"]
    pad = w["v(txpad)"]
    L = lat["pad_latency"]

    def pushed(n):
        out = []
        for side, a in agg.items():
            if vb[n] and a[n] != a[n - 1] and (a[n] == 1) == (sgn == 1):
                out.append(side)
        return out

    offs = []
    for n in range(max(first, 2), last):
        sides = pushed(n)
        if not sides or not (vb[n] and vb[n - 1]) or pushed(n - 1):
            continue
        tb = n * UI + L                                   # the bit boundary at the pad
        v0, v1 = at(t, pad, tb - 0.3 * UI), at(t, pad, tb + 0.5 * UI)
        if v1 - v0 < 0.01:                                # a push under 10 mV can't be timed here
            continue
        try:
            tp = edge_near(t, pad, 0.5 * (v0 + v1), "rise", tb - 0.5 * UI, tb + 0.5 * UI)
        except BenchError:
            continue
        for side in sides:
            a = w[f"v(n{side})"]
            lo, hi = at(t, a, tb - 0.5 * UI), at(t, a, tb + 0.5 * UI)
            ta = edge_near(t, a, 0.5 * (lo + hi), "both", tb - 0.5 * UI, tb + 0.5 * UI)
            offs.append(tp - ta)
    return offs


# The latency run holds both aggressors still until after the markers, so no push fires and the
# crosstalk code only sets which legs would push: at typ the pad latency was 6172.90, 6172.85 and
# 6172.84 ps at codes 0/0, 0/12 and 1/15. It runs at these codes, before training has ended.
LATENCY_CODES = {"vref_code": 48, "trim0": 16, "trim1": 16, "xt_sgn": 0, "xt_mag": 0}


def tx_latency(ramps: tuple[float, float], cells_from: Path | None = None,
               reuse: bool = False) -> dict:
    """The latency run at the corner, at LATENCY_CODES, with the aggressor ramps of the lane."""
    hdr_corner = None if os.environ.get("SIGNOFF_HEADER") else spice.corner_name()
    return latency_run(cells_from, hdr_corner, spice.corner_vdd(), LATENCY_CODES, ramps, reuse)


def run_lane(codes: dict, params: dict, cells_from: Path | None = None, reuse: bool = False,
             plot: bool = True, lat: dict | None = None, crosstalk: bool = False) -> dict:
    """The lane at the corner with the given codes and the blocks run's parameters (TX edges,
    slicer apertures), after the latency run lat (made here when None). Returns the figures
    and writes the agreement file (lane_agreement.json) into the lane's run folder. With
    crosstalk, the figures add the eye width at the slicer input and the far-end crosstalk on
    the quiet victim there."""
    codes = check_codes(codes)
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    hdr_corner = None if os.environ.get("SIGNOFF_HEADER") else corner
    aperture = apertures(params)

    if lat is None:
        lat = tx_latency(aggressor_ramps(params["tx"]), cells_from, reuse)
    print(f"# {corner}: victim bit time at the near-end pad = n*UI + {lat['pad_latency']*1e12:.1f} ps "
          f"({lat['pipeline_ui']} UI + {lat['ck_to_pad']*1e12:.1f} ps CK800-to-pad); DE/DO {lat['pairs']} "
          f"pairs after the word, {lat['d_de']*1e12:.1f} / {lat['d_do']*1e12:.1f} ps into their CK800 "
          f"period (streams at {lat['d_stream']*1e12:.0f} ps); aggressor "
          f"source-to-pad {lat['aggr_src_to_pad']*1e12:.1f} ps; aggressor sources ramp "
          f"{lat['ramps'][0]*1e12:.1f} / {lat['ramps'][1]*1e12:.1f} ps (0-100 %, rise / fall)", flush=True)

    # the sources carry 64 bits more than the run reaches, so every received bit was sent as PRBS
    vb = prbs.prbs7(N_SENT + 64, SEED_V)
    al = prbs.prbs9(N_SENT + 64, SEED_L)
    ar = prbs.prbs11(N_SENT + 64, SEED_R)
    L = lat["pad_latency"]
    tstop = N_SENT * UI + L + 1e-9
    deck, vecs = lane_deck(cells_from, hdr_corner, lat, codes, vb, al, ar, tstop)
    folder = spice.run_dir("lane")
    if not reuse:
        start = cpu_seconds()
        spice.run(deck, folder, "lane", timeout=3000)
        deck_cpu = cpu_seconds() - start
        elapsed, points = deck_cost((folder / "lane.log").read_text())
        print(f"# {corner}: lane deck {deck_cpu:.0f} CPU s, {deck_cpu / (tstop / UI):.2f} s a simulated bit "
              f"({tstop * 1e9:.1f} ns, {points} time points); ngspice's own transient analysis time "
              f"{elapsed / 60:.1f} min", flush=True)
    w = spice.read_wrdata(folder / "lane.txt", vecs)
    t = w["time"]

    # ---- bits
    dout = [w[f"v(dout{k})"] for k in range(8)]
    wclk = w["v(wclk)"]
    dly = hb.quiet_delay(t, dout, wclk, vdd, "rise")
    words, tk = hb.words_from_waveforms(t, dout, wclk, vdd, edge="rise", delay=dly,
                                        t_from=N_SETTLE * UI + L)
    if len(words) < 17:
        raise BenchError(f"only {len(words)} words out of rx_des")
    rx = hb.serial(words)
    tail = hb.compare(rx[-128:], vb, min_bits=128)
    base0 = tail.offset - (len(rx) - 128)                 # sent index of the first received bit
    sel = [k for k in range(len(words)) if base0 + 8 * k >= N_SETTLE and base0 + 8 * k + 8 <= N_LAST]
    if not sel or sel != list(range(sel[0], sel[-1] + 1)):
        raise BenchError("the compared words are not one run")
    cmp = hb.compare(hb.serial([words[k] for k in sel]), vb, min_bits=127)
    first = cmp.offset
    last = first + cmp.bits

    # ---- energy over the compared bits' time at the near-end pad
    t_a, t_b = first * UI + L, last * UI + L
    e_l = en.energy(t, np.full(t.size, vdd), -w["i(vddl)"], t_a, t_b)
    e_c = en.energy(t, np.full(t.size, vdd), -w["i(vddc)"], t_a, t_b)
    e_bit = en.per_bit(e_l, e_c, cmp.bits)

    # ---- ideal elements in the IP's netlists: the cells' own netlists, not the extracted ones,
    # whose wiring capacitors are extraction output (LVS holds a drawn cell to its netlist)
    ip_text = design_text() + "\n" + (ROOT / "lane" / "lane.spice").read_text() + "\n" \
        + part_text("clk_fanout15", cells_from)
    n_ideal = elements.ideal_elements(ip_text)

    # ---- push timing at the near-end pads
    # A trained code of a few units moves the pad by less than 10 mV, which can't be timed: the
    # figure is then left out and said so, since it holds no row.
    offs = push_offsets(t, w, vb, {"l": al, "r": ar}, lat, codes, first, last)
    push_worst = max(offs, key=abs) if offs else None

    # ---- eye at the slicer input, at the slicers' sampling instants
    # slicer 0 samples on CKP falling, slicer 1 on CKN falling, each its aperture later
    ckp, ckn = w["v(xlane.xrx.ckp)"], w["v(xlane.xrx.ckn)"]
    fall_p = hb.crossings(t, ckp, 0.5 * vdd, "fall")
    fall_n = hb.crossings(t, ckn, 0.5 * vdd, "fall")
    inst, owner = sampling_instants((fall_p, fall_n), aperture)
    keep = (inst >= t_a) & (inst <= t_b)
    inst, owner = inst[keep], owner[keep]
    if inst.size < 120:
        raise BenchError(f"only {inst.size} slicer sampling instants in the compared bits")
    if inst.size % 2:
        inst, owner = inst[:-1], owner[:-1]
    if np.any(owner[1:] == owner[:-1]):
        raise BenchError("the two slicers' sampling instants do not alternate")
    vin = w["v(xlane.xrx.din)"]
    vref_at = hb.sample(t, w["v(xlane.xrx.vref)"], inst)
    vref = float(np.mean(vref_at))
    dec = eye.threshold_bits(t, vin, inst, vref)
    ali = hb.compare(dec, vb, min_bits=inst.size, max_error_frac=0.25)
    if ali.swapped:
        raise BenchError("the decisions in time order line up only with swapped pairs")
    sent = list(vb[ali.offset:ali.offset + inst.size])
    h = eye.height(t, vin, inst, sent)

    # ---- agreement file: exact bits, both aggressors and each slicer's instant in its UI
    samples = hb.sample(t, vin, inst)
    hi, lo = far_levels(samples, sent)
    t_far, v_far = lat["far"]
    t_start = far_edge(t_far, v_far, 0.5 * (hi + lo), MARK[0]) - MARK[0] * UI
    first_slicer = int(owner[0])
    sample_at, inst_spread = slicer_instants(inst, ali.offset, first_slicer, t_start)
    model_at = [float(x) for x in params["timing"]["sample"]]
    gap = [a - m for a, m in zip(sample_at, model_at)]
    vref_diff = vref_data(vref_at, sent, owner)

    # ---- rx_des's words against WCLK at its pins, and the clocks' jitter
    delays = dout_delays(t, dout, wclk, vdd, N_SETTLE * UI + L)
    jitter = clock_jitter(fall_p, fall_n, t_a, t_b)
    start = ali.offset - N_HISTORY
    if start < 0:
        raise BenchError("fewer sent bits than the agreement file's history before the first decision")
    stop = ali.offset + inst.size
    agreement = {
        "corner": corner, "vdd": vdd, "temp": spice.corner_temp(), "origin": "schematic",
        "ui": UI, "codes": codes, "history": N_HISTORY,
        "victim": vb[start:stop], "left": al[start:stop], "right": ar[start:stop],
        "first_slicer": first_slicer, "instants": sample_at, "instant_spread": inst_spread,
        "aperture": list(aperture),
        "far_high": hi, "far_low": lo, "vref": vref, "eye_height": h,
    }
    (folder / "lane_agreement.json").write_text(json.dumps(agreement, indent=1) + "\n")

    # ---- eye width and far-end crosstalk at the slicer input, the victim held high and low
    extra = {}
    if crosstalk:
        extra["eye_width_ui"] = eye.width(t, vin, inst, sent, UI) / UI
        stop_bit = ali.offset + inst.size
        for hold, name in ((1, "high"), (0, "low")):
            fext = xt.quiet_victim(t, vin, t_start + ali.offset * UI, UI, vb[ali.offset:stop_bit],
                                   al[ali.offset:stop_bit], ar[ali.offset:stop_bit], 0.5 * (hi + lo),
                                   hold=hold)
            extra.update({f"fext_{name}_mean_mv": fext["per_edge"] * 1e3,
                          f"fext_{name}_worst_mv": fext["worst"] * 1e3,
                          f"fext_{name}_quiet_mv": fext["quiet"] * 1e3,
                          f"fext_{name}_edges": fext["edges"]})
        print(f"# {corner}: victim's own edges cross mid-level {fext['phase'] * 1e12:.1f} ps after "
              f"the far-end pad's bit boundaries", flush=True)

    print(f"# {corner}: bits {first}..{last - 1} compared (pairs {'swapped' if cmp.swapped else 'as sent'}), "
          f"E_lane {e_l*1e12:.1f} pJ, E_clock {e_c*1e12:.1f} pJ over {(t_b-t_a)*1e9:.2f} ns; "
          f"{len(offs)} pushes timed; Vref {vref*1e3:.1f} mV; eye decisions {ali.errors} off; "
          f"far end {lo*1e3:.0f} to {hi*1e3:.0f} mV", flush=True)
    print(f"# {corner}: slicers sample {sample_at[0]*1e12:.1f} / {sample_at[1]*1e12:.1f} ps into their UI "
          f"(clock falls plus apertures {aperture[0]*1e12:.1f} / {aperture[1]*1e12:.1f} ps; spread "
          f"{inst_spread[0]*1e12:.1f} / {inst_spread[1]*1e12:.1f} ps), the model at "
          f"{model_at[0]*1e12:.1f} / {model_at[1]*1e12:.1f} ps: lane less model "
          f"{gap[0]*1e12:+.1f} / {gap[1]*1e12:+.1f} ps", flush=True)
    print(f"# {corner}: VREF at a one's instant less a zero's {vref_diff[0]*1e3:+.2f} / "
          f"{vref_diff[1]*1e3:+.2f} mV (slicer 0 / 1); DOUT {delays.size} changes "
          f"{delays.min()*1e12:.1f} to {delays.max()*1e12:.1f} ps after WCLK rising", flush=True)
    print(f"# {corner}: CKP period {jitter['ckp_period_pp_ps']:.1f} ps peak to peak, "
          f"{jitter['ckp_period_rms_ps']:.2f} ps rms; CKN period {jitter['ckn_period_pp_ps']:.1f} / "
          f"{jitter['ckn_period_rms_ps']:.2f} ps; CKP to CKN spacing {jitter['spacing_pp_ps']:.1f} / "
          f"{jitter['spacing_rms_ps']:.2f} ps", flush=True)
    if plot and corner == "typ":
        ph = float(np.median(np.mod(inst, UI)))
        eye.plot(t, vin, UI, ph - UI / 2, ROOT / "doc" / "eye_typ.png", t0=t_a, t1=t_b,
                 sample_at=UI / 2, vref=vref,
                 title=f"lane, typ: victim at the slicer input, {cmp.bits} bits")
    return {"errors": cmp.errors, "bits": cmp.bits, "energy_pj": e_bit * 1e12,
            "ideal_elements": n_ideal, "eye_height_mv": h * 1e3,
            "vref_data_mv": abs(worst(vref_diff)) * 1e3,
            "dout_delay_ps": float(delays.min()) * 1e12,
            "instant_gap_ps": worst(gap) * 1e12, **jitter, **extra,
            **({"push_offset_ps": push_worst * 1e12} if push_worst is not None else {})}


LANE_FIGURES = ("errors", "bits", "energy_pj", "ideal_elements", "eye_height_mv", "vref_data_mv",
                "dout_delay_ps", "instant_gap_ps", "ckp_period_pp_ps", "ckp_period_rms_ps",
                "ckn_period_pp_ps", "ckn_period_rms_ps", "spacing_pp_ps", "spacing_rms_ps")


def block_params(args) -> tuple[dict, dict]:
    """The blocks run's parameters and the codes: from --blocks-from, else from the lane's own
    block runs (trained unless --codes gives the codes). --codes overrides trained codes."""
    if args.blocks_from is not None:
        try:
            params = json.loads((args.blocks_from / "params.json").read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise BenchError(f"cannot read {args.blocks_from / 'params.json'}: {e}") from e
        if args.codes is None:
            codes = load_codes(args.blocks_from / "codes.json")
            print(f"# trained on the model by the blocks run {args.blocks_from}: "
                  + ", ".join(f"{k} {codes[k]}" for k in blocks.CODE_KEYS), flush=True)
            return params, codes
    else:
        params, codes, bfig = blocks.run_blocks(train_codes=args.codes is None)
        if args.codes is None:
            print("# trained on the model: "
                  + ", ".join(f"{k} {codes[k]}" for k in blocks.CODE_KEYS)
                  + f"; blocks CPU {bfig['total_cpu_s']:.0f} s", flush=True)
            return params, codes
    codes = load_codes(args.codes)
    print("# codes from " + str(args.codes) + ": "
          + ", ".join(f"{k} {codes[k]}" for k in blocks.CODE_KEYS), flush=True)
    return params, codes


def override(codes: dict, args) -> dict:
    """The codes with the crosstalk sign and magnitude of --xt-sgn and --xt-mag, where given."""
    out = dict(codes)
    if args.xt_sgn is not None:
        out["xt_sgn"] = args.xt_sgn
    if args.xt_mag is not None:
        out["xt_mag"] = args.xt_mag
    return check_codes(out)


def main() -> int:
    ap = argparse.ArgumentParser(description="The whole Huixt lane on transistors at one corner.")
    ap.add_argument("--codes", type=Path, default=None,
                    help="JSON file with vref_code, trim0, trim1, xt_sgn and xt_mag, in place of "
                         "the trained codes (a run by hand)")
    ap.add_argument("--cells-from", type=Path, default=None,
                    help="take cells and lane/channel parts missing from the repository from DIR")
    ap.add_argument("--reuse", action="store_true",
                    help="measure the waveforms that the last run left in the run folders again")
    ap.add_argument("--blocks-from", type=Path, default=None, metavar="DIR",
                    help="model parameters (params.json) and, without --codes, trained codes "
                         "(codes.json) from a blocks bench run folder, in place of the lane's "
                         "own block runs")
    ap.add_argument("--block-jobs", type=int, default=None, metavar="N",
                    help="ngspice runs at once in the lane's own block runs (the blocks bench's "
                         "own number when not given)")
    ap.add_argument("--xt-mag", type=int, default=None,
                    help="crosstalk magnitude in place of the trained or given one (sign kept)")
    ap.add_argument("--xt-sgn", type=int, default=None,
                    help="crosstalk sign in place of the trained or given one")
    ap.add_argument("--crosstalk", action="store_true",
                    help="print the eye width and the far-end crosstalk on the quiet victim at "
                         "the slicer input too")
    ap.add_argument("--no-plot", action="store_true", help="leave doc/eye_typ.png alone")
    ap.add_argument("--op-only", action="store_true",
                    help="the lane deck's operating point alone, at the codes of --codes with "
                         "--xt-mag in place of its magnitude when given")
    args = ap.parse_args()
    if args.xt_mag is not None and not 0 <= args.xt_mag < CODE_RANGE["xt_mag"]:
        raise BenchError(f"--xt-mag {args.xt_mag} is not in 0..{CODE_RANGE['xt_mag'] - 1}")
    if args.xt_sgn is not None and args.xt_sgn not in (0, 1):
        raise BenchError(f"--xt-sgn {args.xt_sgn} is not 0 or 1")
    if args.op_only:
        if args.codes is None:
            raise BenchError("--op-only takes its codes from --codes")
        codes = override(load_codes(args.codes), args)
        cpu = operating_point(codes, args.cells_from)
        print(f"# {spice.corner_name()}: the lane deck's operating point converged at "
              + ", ".join(f"{k} {codes[k]}" for k in blocks.CODE_KEYS) + f" ({cpu:.0f} CPU s)",
              flush=True)
        return 0
    if args.block_jobs is not None:
        if args.block_jobs < 1 or not hasattr(blocks, "JOBS"):
            raise BenchError(f"--block-jobs {args.block_jobs}: not a count the blocks bench takes")
        blocks.JOBS = args.block_jobs

    # The block runs come first, because the aggressor sources take the transmitter's edges
    # from them and the latency run times those sources.
    params, codes = block_params(args)
    lat = tx_latency(aggressor_ramps(params["tx"]), args.cells_from, args.reuse)
    if args.xt_mag is not None or args.xt_sgn is not None:
        given = override(codes, args)
        print(f"# crosstalk code {given['xt_sgn']} / {given['xt_mag']} in place of "
              f"{codes['xt_sgn']} / {codes['xt_mag']}", flush=True)
        codes = given
    fig = run_lane(codes, params, args.cells_from, args.reuse, plot=not args.no_plot, lat=lat,
                   crosstalk=args.crosstalk)
    for name in LANE_FIGURES:
        spice.emit(name, fig[name])
    if args.crosstalk:
        for name in ("eye_width_ui", *(f"fext_{level}_{part}" for level in ("high", "low")
                                       for part in ("mean_mv", "worst_mv", "quiet_mv", "edges"))):
            spice.emit(name, fig[name])
    if "push_offset_ps" in fig:
        spice.emit("push_offset_ps", fig["push_offset_ps"])
    else:
        print(f"# no push timed at the near-end pads: crosstalk code {codes['xt_sgn']}/{codes['xt_mag']} "
              "moves the pad by less than 10 mV", flush=True)
    for name in blocks.CODE_KEYS:
        spice.emit(name, codes[name])

    # model against transistors on the same bits
    record = json.loads((spice.run_dir("lane") / "lane_agreement.json").read_text())
    link = model.Link(params)
    height, pct = ag.agreement(link, record)
    _, pct_lane = ag.agreement(link, record, per_slicer=record["instants"])
    print(f"# agreement: model {height * 1e3:.1f} mV at its own sampling instants "
          f"({params['timing']['sample'][0] * 1e12:.1f} / {params['timing']['sample'][1] * 1e12:.1f} ps), "
          f"lane {record['eye_height'] * 1e3:.1f} mV at "
          f"{record['instants'][0] * 1e12:.1f} / {record['instants'][1] * 1e12:.1f} ps; "
          f"{pct_lane:.1f} % at the lane's instants", flush=True)
    spice.emit("model_height_mv", height * 1e3)
    spice.emit("agreement_pct", pct)
    spice.emit("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, hb.BitsError, en.EnergyError, eye.EyeError,
            elements.NetlistError, blocks.BenchError, blocks.bm.MeasureError, model.ModelError,
            ag.AgreementError, xt.CrosstalkError) as e:
        print(f"lane bench failed: {e}", file=sys.stderr)
        sys.exit(1)
    except (OSError, ValueError, KeyError, IndexError) as e:
        print(f"lane bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
