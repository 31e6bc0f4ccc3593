#!/usr/bin/env python3
"""Bench `lane`: the whole Huixt lane on transistors at one corner.

Deck: the corner header, every cell, lane/lane.spice (victim lane, clock lane, RX), the clock
fan-out load (lane/clkload.spice), the coupled channel (channel/chan3.spice, victim between
aggressors L and R) and the clock line (channel/chan1.spice). Bench parts only outside the
lane: PWL sources through 50 ohm with 40 ps edges from one time base (CK800 rises at
k * 1250 ps), the victim's words from PRBS7, the aggressors as 50 ohm line sources with 60 ps
edges on PRBS9 / PRBS11 (fixed seeds) with io_pad at both ends and rx_term at the far end,
and their even/odd streams into the lane's tx_xtd.

Two runs at the corner:
 1. a short TX run (lane__tx into the channel) with a marker pattern measures the victim's
    bit time at the near-end pad (pipeline UIs plus the CK800-to-pad latency, design review
    DR3), when DE/DO change after CK800, and the aggressor source-to-pad delay;
 2. the lane deck, the aggressors launched at the victim's bit time at the pad, their
    streams at the instants DE/DO change.

Figures: errors, bits (compared after the settling bits), energy_pj ((E_lane + E_clock/16) per
compared bit, over the compared bits' time at the pad), ideal_elements (cells, lane.spice and
the clock load), push_offset_ps (aggressor edge to push edge at the near-end pads, the worst
magnitude, signed), eye_height_mv (victim far-end eye at the slicer input at the slicers'
sampling instants). At typ it writes docs/eye_typ.png.

Run: `signoff sim signoff/huixt.toml lane --corner typ`, or `python3 benches/lane.py`
(corner from SIGNOFF_CORNER, default typ). `--cells-from DIR` takes cells (and lane/channel
parts) missing from the repository from DIR, for a dry run before every block exists;
`--reuse` measures the waveforms of the last run in the run folders again, without ngspice.
Cost: about 2300 PSP transistors; the lane run takes about 28 CPU minutes at typ and 31 at slow
(run 1 about 2), far above the 1 CPU second per bit first assumed.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huixt import bits as hb           # noqa: E402
from huixt import elements, eye, prbs, spice   # noqa: E402
from huixt import energy as en         # noqa: E402

# ---- time base ------------------------------------------------------------------------------
UI = 625e-12            # 1.6 Gb/s
TCK = 2 * UI            # CK800 period
TWORD = 8 * UI          # CK200 period, one 8-bit word
EDGE = 40e-12           # bench clock and data edges, 0-100 %
AEDGE = 60e-12          # aggressor line-source edges
RSRC = 50.0             # every bench source's impedance

# ---- bits ----------------------------------------------------------------------------------------
N_SETTLE = 40           # settling bits (25 ns): clk_rx's AC coupling (tau <= 5 ns), Vref ladder
N_LAST = 184            # bits [N_SETTLE, N_LAST) hold the compared whole words: >= 17 words, 136 bits
N_TAIL = 16             # bits sent after N_LAST so the last compared word leaves rx_des
N_SENT = N_LAST + N_TAIL

# ---- deck constants (placeholders until the blocks and the model set them) ----------------------
# Forwarded clock: CK800 shifted by a quarter period less CLK_SHIFT_CONST, set once at typ from
# the slicers' pass window with clk_rx in front (architecture: clocking; design review DR7):
# benches/clkshift.py at typ found the window from -117.2 to +495.3 ps of clock-lane delay
# (612.5 ps wide, both aggressors quiet, no noise), centre 189.1 ps, so the constant is
# 312.5 - 189.1 = 123.4 ps. A constant of the deck: never set per corner.
CLK_SHIFT_CONST = 123.4e-12
# Serialiser timing (docs/interfaces.md, TX logic timing, from benches/tx_logic.py): CK400 and
# CK200 delayed by 500 and 1000 ps against the time base, and the words D[7:0] changing at
# 2250 + 5000 w ps, so each stage's input changes half-way between its closing edges.
WORD_DELAY = 2250e-12
CK400_DELAY = 500e-12
CK200_DELAY = 1000e-12
# Vref code: the middle of the far-end swing (0 .. ~570 mV): rx_vref gives VDD * (4 + code) / 218,
# code 48 = 0.239 VDD, 286 mV at typ. Placeholder until the margin scan on the model trains it.
VREF_CODE = 48
# Slicer trims: code 16 adds no trim (offset binary). Placeholders until the calibration logic
# runs on the slicer's mismatch samples.
TRIM_A = 16
TRIM_B = 16
# Crosstalk code: 8 % FEXT per neighbour against ~12 % per half at full code (15): 15 * 8/12 = 10.
# SGN = 1: the channel's FEXT is taken as inductive (p = -1, a rising aggressor pulls the
# victim down). Placeholders until the margin scan trains sign and magnitude on the model.
XM_CODE = 10
SGN = 1
PDEN = 0                # pull-down pushes built but off by default (architecture)

SEED_V, SEED_L, SEED_R = prbs.SEED_VICTIM, prbs.SEED_AGGR_L, prbs.SEED_AGGR_R

CELLS = ["tx_ser8to2", "tx_xtd", "tx_final", "tx_pdrv", "tx_driver", "io_pad",
         "rx_term", "rx_vref", "rx_slicer", "rx_des", "clk_rx"]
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


def pwl_edges(first: int, edges: list[tuple[float, int]], tr: float) -> str:
    """A level `first` from t = 0, then linear edges of tr (0-100 %) centred at each
    (time, new level) where the level changes."""
    pts = [(0.0, level(first))]
    cur = first
    for t, b in edges:
        if b == cur:
            continue
        t0 = t - tr / 2
        if t0 <= pts[-1][0]:
            raise BenchError(f"source edges closer than their rise time at {t:.4g} s")
        pts.append((t0, level(cur)))
        pts.append((t + tr / 2, level(b)))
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


def codes() -> str:
    s = ""
    for i, b in enumerate(code_bits(XM_CODE, 4)):
        s += static(f"xm{i}", f"xm{i}", b)
    s += static("sgn", "sgn", SGN) + static("pden", "pden", PDEN)
    for i, b in enumerate(code_bits(VREF_CODE, 7)):
        s += static(f"vc{i}", f"vc{i}", b)
    for i, b in enumerate(code_bits(TRIM_A, 5)):
        s += static(f"ta{i}", f"ta{i}", b)
    for i, b in enumerate(code_bits(TRIM_B, 5)):
        s += static(f"tb{i}", f"tb{i}", b)
    s += static("cala", "cala", 0) + static("calb", "calb", 0)
    return s


def aggressor_ends(side: str) -> str:
    """Near-end pad (driven by the line source), far-end pad and termination of one aggressor."""
    return (f"XPN{side} n{side} n{side}c vdda 0 io_pad\n"
            f"XPF{side} f{side} f{side}c vdda 0 io_pad\n"
            f"XTF{side} f{side}c vdda 0 rx_term\n")


def line_source(side: str, abits: list[int], t_edge0: float) -> str:
    """Aggressor line source: bit n's edge centred at t_edge0 + n*UI, AEDGE edges, 50 ohm."""
    edges = [(t_edge0 + n * UI, abits[n]) for n in range(1, len(abits))]
    return source(f"a{side}", f"n{side}", pwl_edges(abits[0], edges, AEDGE))


def stream_sources(abits: list[int], side: str, pairs: int, d_e: float, d_o: float) -> str:
    """Even/odd streams of one aggressor, with the victim's DE/DO at tx_xtd: pair m changes
    at (m + pairs)*TCK + d_e (even) and + d_o (odd)."""
    ev, od = prbs.split_even_odd(abits)
    s = source(f"a{side}e", f"a{side}e", pwl_edges(
        ev[0], [((m + pairs) * TCK + d_e, ev[m]) for m in range(1, len(ev))], EDGE))
    s += source(f"a{side}o", f"a{side}o", pwl_edges(
        od[0], [((m + pairs) * TCK + d_o, od[m]) for m in range(1, len(od))], EDGE))
    return s


def control(tstop: float, vecs: list[str], out: str) -> str:
    # gear integration: trapezoidal integration rings and diverges on the channel's skin-effect
    # R-L ladder. reltol 2e-3 and trtol 20 halve the time points of the whole lane (about 2300
    # PSP transistors) against the defaults; clock and pad edges move by under 5 ps (8 ns runs of
    # both). KLU was tried: 12 % faster on a 12 ns run, but its operating point of the latency
    # run warns of a singular matrix at a PSP noise node, which the runner rightly refuses.
    # The saved vectors are put on a TSTEP grid (linearize) before they are written.
    return (".options method=gear reltol=2e-3 trtol=20\n"
            f".save {' '.join(vecs)}\n"
            ".control\n"
            f"tran {TSTEP:.4g} {tstop:.6e} 0 {TMAX:.4g}\n"
            f"linearize {' '.join(vecs)}\n"
            f"wrdata {out} {' '.join(vecs)}\n"
            "quit\n.endc\n.end\n")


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


def latency_run(cells_from, corner, vdd: float, reuse: bool = False) -> dict:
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
    d += clocks(tstop) + words_sources(vb) + codes()
    d += source("al", "nl", pwl_edges(0, [(t_agg, 1)], AEDGE))
    d += static("ar", "nr", 0)
    for s in ("ale", "alo", "are", "aro"):
        d += static(s, s, 0)
    vecs = ["v(txpad)", "v(xtx.de)", "v(xtx.do)", "v(nl)"]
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
    return {"pad_latency": total, "pipeline_ui": int(total // UI),
            "ck_to_pad": total - (total // UI) * UI, "pairs": p_e, "d_de": d_e, "d_do": d_o,
            "aggr_src_to_pad": t_a - t_agg}


# ---- run 2: the lane ------------------------------------------------------------------------------
def lane_deck(cells_from, corner, lat: dict, vb, al, ar, tstop: float) -> tuple[str, list[str]]:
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
    d += clocks(tstop) + words_sources(vb) + codes()
    shift = TCK / 4 - CLK_SHIFT_CONST
    d += source("ckc", "ckc", clock(TCK, tstop, shift=shift))
    d += source("ckcb", "ckcb", clock(TCK, tstop, invert=True, shift=shift))
    t_edge0 = lat["pad_latency"] - lat["aggr_src_to_pad"]
    d += line_source("l", al, t_edge0) + line_source("r", ar, t_edge0)
    d += stream_sources(al, "l", lat["pairs"], lat["d_de"], lat["d_do"])
    d += stream_sources(ar, "r", lat["pairs"], lat["d_de"], lat["d_do"])
    vecs = (["v(txpad)", "v(nl)", "v(nr)", "v(xlane.xrx.din)", "v(xlane.xrx.vref)",
             "v(xlane.xrx.ckp)", "v(xlane.xrx.ckn)", "v(wclk)"]
            + [f"v(dout{k})" for k in range(8)] + ["i(vddl)", "i(vddc)"])
    d += control(tstop, vecs, "lane.txt")
    return d, vecs


def push_offsets(t, w, vb, agg: dict, lat: dict, first: int, last: int) -> list[float]:
    """Aggressor edge to push edge at the near-end pads, for each cancelled aggressor transition
    into a victim bit n in [first, last) where the victim holds 1 in n-1 and n and no push
    acted in n-1: the push is then the only step of the victim's pad at that bit boundary."""
    if XM_CODE == 0:
        raise BenchError("crosstalk code 0: no push to time")
    pad = w["v(txpad)"]
    L = lat["pad_latency"]

    def pushed(n):
        out = []
        for side, a in agg.items():
            if vb[n] and a[n] != a[n - 1] and (a[n] == 1) == (SGN == 1):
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
    if not offs:
        raise BenchError("no push could be timed at the near-end pad")
    return offs


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells-from", type=Path, default=None,
                    help="take cells and lane/channel parts missing from the repository from DIR")
    ap.add_argument("--reuse", action="store_true",
                    help="measure the waveforms that the last run left in the run folders again")
    args = ap.parse_args()
    corner = spice.corner_name()
    vdd = spice.corner_vdd()
    cells_from = args.cells_from
    hdr_corner = None if os.environ.get("SIGNOFF_HEADER") else corner

    lat = latency_run(cells_from, hdr_corner, vdd, args.reuse)
    print(f"# {corner}: victim bit time at the near-end pad = n*UI + {lat['pad_latency']*1e12:.1f} ps "
          f"({lat['pipeline_ui']} UI + {lat['ck_to_pad']*1e12:.1f} ps CK800-to-pad); DE/DO {lat['pairs']} "
          f"pairs after the word, {lat['d_de']*1e12:.1f} / {lat['d_do']*1e12:.1f} ps into their CK800 "
          "period; aggressor "
          f"source-to-pad {lat['aggr_src_to_pad']*1e12:.1f} ps", flush=True)

    # the sources carry 64 bits more than the run reaches, so every received bit was sent as PRBS
    vb = prbs.prbs7(N_SENT + 64, SEED_V)
    al = prbs.prbs9(N_SENT + 64, SEED_L)
    ar = prbs.prbs11(N_SENT + 64, SEED_R)
    L = lat["pad_latency"]
    tstop = N_SENT * UI + L + 1e-9
    deck, vecs = lane_deck(cells_from, hdr_corner, lat, vb, al, ar, tstop)
    folder = spice.run_dir("lane")
    if not args.reuse:
        spice.run(deck, folder, "lane", timeout=3000)
    w = spice.read_wrdata(folder / "lane.txt", vecs)
    t = w["time"]

    # ---- bits
    dout = [w[f"v(dout{k})"] for k in range(8)]
    wclk = w["v(wclk)"]
    dly = hb.quiet_delay(t, dout, wclk, vdd, "rise")
    words, tk = hb.words_from_waveforms(t, dout, wclk, vdd, edge="rise", delay=dly,
                                        t_from=N_SETTLE * UI + L)
    if len(words) < 20:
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

    # ---- ideal elements in the IP's netlists
    ip_text = cell_text(cells_from) + "\n" + (ROOT / "lane" / "lane.spice").read_text() + "\n" \
        + part_text("clk_fanout15", cells_from)
    n_ideal = elements.ideal_elements(ip_text)

    # ---- push timing at the near-end pads
    offs = push_offsets(t, w, vb, {"l": al, "r": ar}, lat, first, last)
    worst = max(offs, key=abs)

    # ---- eye at the slicer input, at the slicers' sampling instants (CKP / CKN falling)
    ckp, ckn = w["v(xlane.xrx.ckp)"], w["v(xlane.xrx.ckn)"]
    inst = np.sort(np.concatenate((hb.crossings(t, ckp, 0.5 * vdd, "fall"),
                                   hb.crossings(t, ckn, 0.5 * vdd, "fall"))))
    inst = inst[(inst >= t_a) & (inst <= t_b)]
    if inst.size < 120:
        raise BenchError(f"only {inst.size} slicer sampling instants in the compared bits")
    if inst.size % 2:
        inst = inst[:-1]
    vin = w["v(xlane.xrx.din)"]
    vref = float(np.mean(hb.sample(t, w["v(xlane.xrx.vref)"], inst)))
    dec = eye.threshold_bits(t, vin, inst, vref)
    ali = hb.compare(dec, vb, min_bits=inst.size, max_error_frac=0.25)
    sent = list(vb[ali.offset:ali.offset + inst.size])
    if ali.swapped:
        sent = hb.swap_pairs(sent)
    h = eye.height(t, vin, inst, sent)

    spice.emit("errors", cmp.errors)
    spice.emit("bits", cmp.bits)
    spice.emit("energy_pj", e_bit * 1e12)
    spice.emit("ideal_elements", n_ideal)
    spice.emit("push_offset_ps", worst * 1e12)
    spice.emit("eye_height_mv", h * 1e3)
    print(f"# {corner}: bits {first}..{last - 1} compared (pairs {'swapped' if cmp.swapped else 'as sent'}), "
          f"E_lane {e_l*1e12:.1f} pJ, E_clock {e_c*1e12:.1f} pJ over {(t_b-t_a)*1e9:.2f} ns; "
          f"{len(offs)} pushes timed; Vref {vref*1e3:.1f} mV; eye decisions {ali.errors} off", flush=True)
    if corner == "typ":
        ph = float(np.median(np.mod(inst, UI)))
        eye.plot(t, vin, UI, ph - UI / 2, ROOT / "docs" / "eye_typ.png", t0=t_a, t1=t_b,
                 sample_at=UI / 2, vref=vref,
                 title=f"lane, typ: victim at the slicer input, {cmp.bits} bits")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, hb.BitsError, en.EnergyError, eye.EyeError,
            elements.NetlistError) as e:
        print(f"lane bench failed: {e}", file=sys.stderr)
        sys.exit(1)
    except (OSError, ValueError, KeyError, IndexError) as e:
        print(f"lane bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)
