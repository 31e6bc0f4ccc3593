"""Receiver front-end bench: rx_term, rx_vref and rx_slicer at one corner, with io_pad.

    python3 benches/rxfront.py        (corner from SIGNOFF_CORNER, default typ)
    signoff sim signoff/huixt.toml rxfront --corner typ
    python3 benches/rxfront.py --plots FOLDER   (PNG plots from the last runs at the corner)

Every figure is computed here from printed operating points or `wrdata` waveforms (no .meas).
Bench sources: data and code pins are PWL sources through 50 ohm with 40 ps linear edges on
the bench time base (CK800 period 1.25 ns); IN comes from a 50 ohm source into io_pad with
rx_term behind it, as at the far end of the line. The slicers take CKP and CKN from the lane's
clock path with the 16-lane load (huixt/clockpath.py: bench clock, clock line, clk_rx,
clk_split), CK high = slicer reset first.
Q and QB of each slicer are loaded by an inverter (Wn 1 um / Wp 2 um) like rx_des's input.

Runs (two ngspice at a time, one thread each):
  term    op, 0.3 V across rx_term:                 term_ohm
  vdc     dc sweep of all 128 codes (bits from the sweep by bench B-sources, outside the
          cell), rx_vref alone:                     vref_min_v, vref_max_v, vref_min_frac,
                                                    vref_max_frac, vref_step_max_mv,
                                                    vref_step_min_mv, vref_monotonic,
                                                    vref_power_uw
  settle  tran, rx_vref loading two slicers held in reset, code steps 0 -> 127, 127 -> 0,
          63 -> 64 (every bit changes): the time after the code edge from which VREF stays
          within half a step of its dc value for that code, worst step:  vref_settle_ns
  lane    tran, rx_vref at the code nearest 0.3 V feeding two slicers clocked on opposite
          phases (CKP, CKN), IN = VREF +20 mV / -20 mV in alternate cycles (held through the
          decision), trim code 16:
            resolve_ps     CKP falling at 50 % to the first SR-latch output that reaches its
                           valid level (QB to 10 % for a one, Q to 10 % for a zero), worst of
                           both signs
            q_valid_ps     CKP falling at 50 % to Q itself valid (90 % for a one, 10 % for a
                           zero), worst of both signs: the clock-to-Q that rx_des captures
            energy_fj      VDD energy of one slicer per decision (its own supply source)
            vref_ripple_mv peak-to-peak VREF over the decisions (kick-back of both slicers)
  trim    threshold search, VREF = 0.3 V from a bench source through 50 ohm, one slicer
          (the stiff VREF sees no other slicer's kick-back): for each of the
          trim codes 0 1 7 8 15 16 17 23 24 31 the slicer decides once per cycle on an IN level
          stepped between cycles; round 1 tests 8 levels from -90 to +90 mV around VREF (both
          ends must decide 0 and 1), rounds 2 and 3 test 7 levels inside the bracketing pair
          (a multi-point bisection, 0.4 mV final bracket); the threshold is the bracket's
          centre. Q is read just before the next CK fall (1.2 ns after the decision); the
          two cycles after each trim-code change are not read.
            offset_mv            threshold at code 16 (IN - VREF), the design's own offset
            trim_range_mv_pos    threshold(code 0) - threshold(code 16): the upward reach
            trim_range_mv_neg    threshold(code 31) - threshold(code 16): the downward reach
            trim_step_max_mv     largest threshold step between adjacent codes among the
                                 pairs 0-1, 7-8, 15-16, 16-17, 23-24 (every carry of the DAC)
                                 and the mean step (0 -> 31) / 31
            trim_step_min_mv     smallest of those steps (> 0 when monotonic)
            trim_monotonic       1 when the threshold falls with every measured code step
  kick    the same search at trim code 16 with VREF from rx_vref (code nearest 0.3 V, both
          slicers clocked):  vref_kick_mv = threshold with the ladder - threshold with the
          stiff VREF (the kick-back of the ladder's own impedance, which offset calibration in
          CAL mode does not see)

A failed run, a missing or garbled waveform, an output that is not valid when read or a
threshold outside the search window raises BenchError: the script then prints the reason
on stderr, no figure, and exits 1.
"""
from __future__ import annotations

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt import clockpath, spice, wave  # noqa: E402

T_CK = 1.25e-9
EDGE = 40e-12
RSRC = 50.0
CELLS = ["rx_slicer", "rx_vref", "rx_term", "io_pad", "clk_rx", "clk_split"]
START = 2 * T_CK        # cycle 0 of the clocked decks: the clock path's source starts a period before
TRIM_CODES = [0, 1, 7, 8, 15, 16, 17, 23, 24, 31]
STEP_PAIRS = [(0, 1), (7, 8), (15, 16), (16, 17), (23, 24)]
WINDOW_MV = 90.0
RESOLVE_MV = 20.0
VREF_TARGET = 0.3
SETTLE_CYCLES = 2        # cycles after a trim-code change whose decisions are not read


class BenchError(RuntimeError):
    """A measurement that cannot be trusted: the bench prints no figure."""


# ---------------------------------------------------------------------------------------------
# measurements (product code, tested in tests/test_rxfront_measure.py)

def _check(t, v):
    return wave.checked(t, v, BenchError, strict=False)


def first_crossing(t, v, level, direction, t0, t1, what="signal"):
    """First time inside [t0, t1] where v crosses level going up (direction +1) or
    down (-1), linearly interpolated; BenchError when there is none."""
    t, v = _check(t, v)
    if direction not in (1, -1):
        raise BenchError("direction must be +1 or -1")
    m = (t >= t0) & (t <= t1)
    idx = np.nonzero(m)[0]
    if idx.size < 2:
        raise BenchError(f"{what}: no samples between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    tt, vv = t[idx], v[idx]
    a, b = vv[:-1] - level, vv[1:] - level
    hit = (a < 0) & (b >= 0) if direction > 0 else (a > 0) & (b <= 0)
    k = np.nonzero(hit)[0]
    if k.size == 0:
        kind = "rising" if direction > 0 else "falling"
        raise BenchError(f"{what}: no {kind} crossing of {level:.4g} between "
                         f"{t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    i = k[0]
    return float(tt[i] + (level - vv[i]) * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))


def value_at(t, v, when):
    """v linearly interpolated at time `when` (inside the waveform)."""
    t, v = _check(t, v)
    if not t[0] <= when <= t[-1]:
        raise BenchError(f"no sample at {when * 1e9:.3f} ns")
    return float(np.interp(when, t, v))


def logic_at(t, v, when, vdd, what="output"):
    """1 above 90 % of vdd, 0 below 10 %; BenchError in between (not a valid level)."""
    x = value_at(t, v, when)
    if x >= 0.9 * vdd:
        return 1
    if x <= 0.1 * vdd:
        return 0
    raise BenchError(f"{what} not valid at {when * 1e9:.3f} ns: {x:.3f} V")


def resolve_times(t, ck, q, qb, vdd, ck_falls, ones):
    """For each decision (CK falling inside the window given by ck_falls[i] +- 0.3 ns,
    expected value ones[i]) return (first valid SR output, Q valid), in seconds after
    CK's 50 % crossing. A one: QB falls to 10 %, Q rises to 90 %; a zero: Q falls to 10 %,
    QB rises to 90 %. The previous decision must have been the opposite value."""
    first, qv = [], []
    for tc, one in zip(ck_falls, ones):
        tf = first_crossing(t, ck, 0.5 * vdd, -1, tc - 0.3e-9, tc + 0.3e-9, "CK")
        end = tf + T_CK
        if one:
            t_qb = first_crossing(t, qb, 0.1 * vdd, -1, tf, end, "QB")
            t_q = first_crossing(t, q, 0.9 * vdd, 1, tf, end, "Q")
        else:
            t_q = first_crossing(t, q, 0.1 * vdd, -1, tf, end, "Q")
            t_qb = first_crossing(t, qb, 0.9 * vdd, 1, tf, end, "QB")
        first.append(min(t_q, t_qb) - tf)
        qv.append(t_q - tf)
    return first, qv


def settle_time(t, v, t_step, t_end, final, tol):
    """Time after t_step from which v stays within final +- tol up to t_end. BenchError if
    v is outside the band at t_end (never settled)."""
    t, v = _check(t, v)
    m = (t >= t_step) & (t <= t_end)
    if np.count_nonzero(m) < 2:
        raise BenchError("settling window outside the waveform")
    tt, vv = t[m], v[m]
    out = np.abs(vv - final) > tol
    if out[-1]:
        raise BenchError(f"VREF did not settle: {vv[-1]:.4f} V against {final:.4f} V "
                         f"+- {tol * 1e3:.2f} mV at {t_end * 1e9:.2f} ns")
    if not out.any():
        return 0.0
    k = np.nonzero(out)[0][-1]
    return float(tt[k + 1] - t_step)


def edge_charge(t, i, t0, t1):
    """Charge (C) of current i integrated over [t0, t1] (trapezoids)."""
    t, i = _check(t, i)
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise BenchError("charge window outside the waveform")
    return float(np.trapezoid(i[m], t[m]))


def ladder_figures(codes, v, vdd):
    """Figures of a code sweep of rx_vref: min, max, their fractions of vdd, largest and
    smallest step (V) and whether VREF rises with every code. codes must be 0..127."""
    codes = np.asarray(codes, dtype=float)
    v = np.asarray(v, dtype=float)
    if codes.shape != v.shape or codes.size != 128 or not np.all(np.isfinite(v)):
        raise BenchError("vref sweep: expected 128 finite points")
    if not np.allclose(codes, np.arange(128), atol=1e-6):
        raise BenchError("vref sweep: codes are not 0..127")
    d = np.diff(v)
    return {"vref_min_v": float(v[0]), "vref_max_v": float(v[-1]),
            "vref_min_frac": float(v[0] / vdd), "vref_max_frac": float(v[-1] / vdd),
            "vref_step_max_mv": float(d.max() * 1e3), "vref_step_min_mv": float(d.min() * 1e3),
            "vref_monotonic": float(np.all(d > 0))}


def search_points(lo, hi, first_round, n):
    """Test levels for one round: n levels from lo to hi inclusive in the first round,
    else n levels strictly inside (lo, hi)."""
    if not hi > lo:
        raise BenchError(f"search: empty interval {lo} .. {hi}")
    if first_round:
        return list(np.linspace(lo, hi, n))
    return list(lo + (hi - lo) * np.arange(1, n + 1) / (n + 1))


def next_bracket(lo, hi, xs, bits, first_round):
    """New (lo, hi) from decisions bits (0/1) at ascending levels xs: the last level that
    decided 0 and the first that decided 1. Decisions must rise monotonically with the
    level; in the first round both ends must be inside (a 0 at the bottom, a 1 at the top)."""
    xs = [float(x) for x in xs]
    bits = [int(b) for b in bits]
    if len(xs) != len(bits) or not xs:
        raise BenchError("search: levels and decisions differ in number")
    if any(b not in (0, 1) for b in bits):
        raise BenchError("search: decisions must be 0 or 1")
    if any(x2 <= x1 for x1, x2 in zip(xs, xs[1:])):
        raise BenchError("search: levels must ascend")
    if any(b2 < b1 for b1, b2 in zip(bits, bits[1:])):
        raise BenchError(f"search: decisions not monotonic in the input level: {bits}")
    if first_round and (bits[0] != 0 or bits[-1] != 1):
        raise BenchError(f"search: threshold outside the window {xs[0] * 1e3:.1f} .. "
                         f"{xs[-1] * 1e3:.1f} mV (decisions {bits})")
    zeros = [x for x, b in zip(xs, bits) if b == 0]
    ones = [x for x, b in zip(xs, bits) if b == 1]
    return (zeros[-1] if zeros else lo), (ones[0] if ones else hi)


def trim_figures(th):
    """Figures from thresholds th[code] (V, IN - VREF) at the trim codes measured."""
    need = {0, 16, 31} | {c for p in STEP_PAIRS for c in p}
    missing = need - set(th)
    if missing:
        raise BenchError(f"trim: no threshold for codes {sorted(missing)}")
    steps = [th[a] - th[b] for a, b in STEP_PAIRS]       # > 0: a higher code lowers it
    mean = (th[0] - th[31]) / 31
    codes = sorted(th)
    mono = all(th[a] > th[b] for a, b in zip(codes, codes[1:]))
    return {"offset_mv": th[16] * 1e3,
            "trim_range_mv_pos": (th[0] - th[16]) * 1e3,
            "trim_range_mv_neg": (th[31] - th[16]) * 1e3,
            "trim_step_max_mv": max(max(steps), mean) * 1e3,
            "trim_step_min_mv": min(min(steps), mean) * 1e3,
            "trim_monotonic": float(mono)}


# ---------------------------------------------------------------------------------------------
# sources and decks

def pwl_text(name, node, points):
    """PWL source `name` at node `node`s through RSRC into `node`."""
    pts = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"V{name} {node}_s 0 PWL({pts})\nR{name} {node}_s {node} {RSRC:g}\n"


def steps_pwl(t0_value, changes):
    """Points of a signal that starts at t0_value and changes to value v at each (t, v):
    linear edges of EDGE centred on t."""
    pts = [(0.0, t0_value)]
    for t, v in changes:
        pts += [(t - EDGE / 2, pts[-1][1]), (t + EDGE / 2, v)]
    return pts


def code_bits(code, n):
    return [(code >> b) & 1 for b in range(n)]


def loads_text(prefix, q, qb):
    """rx_des-like input inverters on Q and QB."""
    out = []
    for node in (q, qb):
        out.append(f"X{prefix}{node}N {node}_l {node} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 "
                   f"as=0.34p ad=0.34p ps=2.68u pd=2.68u")
        out.append(f"X{prefix}{node}P {node}_l {node} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 "
                   f"as=0.68p ad=0.68p ps=4.68u pd=4.68u")
    return "\n".join(out) + "\n"


def vref_code(volts, target=VREF_TARGET):
    """The code whose VREF in the sweep `volts` (codes 0..127) lies nearest target."""
    v = np.asarray(volts, dtype=float)
    if v.shape != (128,) or not np.all(np.isfinite(v)):
        raise BenchError("vref code: expected 128 finite swept values")
    return int(np.argmin(np.abs(v - target)))


def half_step(volts):
    """Half the mean step of a code sweep (the settling band)."""
    v = np.asarray(volts, dtype=float)
    if v.shape != (128,) or not np.all(np.isfinite(v)) or not v[-1] > v[0]:
        raise BenchError("vref step: expected 128 finite swept values rising overall")
    return 0.5 * float(v[-1] - v[0]) / 127


def in_source_gain(term_ohm):
    """IN at the slicer = source voltage * gain (50 ohm source into rx_term)."""
    return term_ohm / (RSRC + term_ohm)


def deck_term(header, net):
    return header + net + """
VDD vdd 0 {vdd}
VT a 0 0.3
XT a vdd 0 rx_term
.control
op
let term_v = v(a)
let term_i = -i(VT)
print term_v term_i
.endc
.end
"""


def deck_vdc(header, net, vdd):
    bsrc = "\n".join(
        f"BC{b} c{b} 0 V = {vdd} * (floor(v(code) / {2 ** b} + 0.001) - "
        f"2 * floor(v(code) / {2 ** (b + 1)} + 0.001))" for b in range(7))
    return header + net + f"""
VDD vdd 0 {{vdd}}
VCODE code 0 0
{bsrc}
XV c0 c1 c2 c3 c4 c5 c6 vref vdd 0 rx_vref
.option reltol=1e-5 vntol=1e-7 itl1=1000 itl2=1000 rshunt=1e12
.control
dc VCODE 0 127 1
wrdata vdc.dat v(vref) i(VDD)
.endc
.end
"""


SETTLE_SEQ = [(0, 0.0), (127, 1e-9), (0, 26e-9), (63, 51e-9), (64, 76e-9)]
SETTLE_END = 101e-9


def deck_settle(header, net, vdd):
    src = []
    for b in range(7):
        ch = [(t, vdd * ((c >> b) & 1)) for c, t in SETTLE_SEQ[1:]]
        src.append(pwl_text(f"C{b}", f"c{b}", steps_pwl(vdd * ((SETTLE_SEQ[0][0] >> b) & 1), ch)))
    return header + net + f"""
VDD vdd 0 {{vdd}}
{''.join(src)}
XV c0 c1 c2 c3 c4 c5 c6 vref vdd 0 rx_vref
VIN in 0 {VREF_TARGET}
XS0 in vref vdd 0 0 0 0 0 vdd q0 qb0 vdd 0 rx_slicer
XS1 in vref vdd 0 0 0 0 0 vdd q1 qb1 vdd 0 rx_slicer
{loads_text('L0', 'q0', 'qb0')}{loads_text('L1', 'q1', 'qb1')}
.option rshunt=1e12
.control
tran 0.1n {SETTLE_END:.6g}
wrdata settle.dat v(vref)
.endc
.end
"""


def slicer_env(vdd, term_ohm, levels, trim, ladder, n_extra=1, second=True, corner="typ"):
    """Common part of the clocked decks, whose slicers take CKP and CKN from the lane's clock
    path (huixt/clockpath.py), CKP falling near START + (k + 1/2) T in cycle k. levels: IN - VREF
    per cycle (V); the IN source steps 0.12 ns after each cycle starts (during reset). trim: code
    per cycle. ladder: (code, vref_dc) to use rx_vref, or None for a stiff VREF of VREF_TARGET
    through 50 ohm."""
    n = len(levels) + n_extra
    vref_dc = ladder[1] if ladder else VREF_TARGET
    g = in_source_gain(term_ohm)
    vin = [(vref_dc + x) / g for x in levels]
    ins = steps_pwl(vin[0], [(START + k * T_CK + 0.12e-9, v) for k, v in enumerate(vin) if k > 0])
    delay = clockpath.DELAY.get(corner, clockpath.DELAY["typ"])
    parts = [f"VDD vdd 0 {{vdd}}\nVDDS0 vdds0 0 {{vdd}}\n",
             clockpath.clock_path(vdd, START - T_CK - delay, n + 1, T_CK),
             pwl_text("IN", "pad", ins),
             "XP pad in vdd 0 io_pad\nXT in vdd 0 rx_term\n",
             "VCAL cal 0 0\n"]
    for b in range(5):
        ch = []
        for k in range(1, len(trim)):
            if ((trim[k] >> b) & 1) != ((trim[k - 1] >> b) & 1):
                ch.append((START + k * T_CK + 0.12e-9, vdd * ((trim[k] >> b) & 1)))
        parts.append(pwl_text(f"T{b}", f"t{b}", steps_pwl(vdd * ((trim[0] >> b) & 1), ch)))
    if ladder:
        bits = code_bits(ladder[0], 7)
        parts.append("".join(f"VC{b} c{b} 0 {vdd * bits[b]}\n" for b in range(7)))
        parts.append("XV c0 c1 c2 c3 c4 c5 c6 vref vdd 0 rx_vref\n")
    else:
        parts.append(f"VVR vref_s 0 {VREF_TARGET}\nRVR vref_s vref {RSRC:g}\n")
    parts.append("XS0 in vref ckp cal t0 t1 t2 t3 t4 q0 qb0 vdds0 0 rx_slicer\n")
    parts.append(loads_text("L0", "q0", "qb0"))
    if second:      # the other phase's slicer on the same IN and VREF
        parts.append("XS1 in vref ckn cal t0 t1 t2 t3 t4 q1 qb1 vdd 0 rx_slicer\n")
        parts.append(loads_text("L1", "q1", "qb1"))
    return "".join(parts), n


def deck_clocked(header, net, body, n, name, tstep=2e-12):
    # gear: trapezoidal integration rings on the clock line's skin-effect R-L ladder
    return header + net + "\n" + body + f"""
.option rshunt=1e12 method=gear
.control
tran {tstep:.3g} {START + n * T_CK:.6g}
wrdata {name}.dat v(ckp) v(q0) v(qb0) i(VDDS0) v(vref)
.endc
.end
"""


# ---------------------------------------------------------------------------------------------
# runs

class Bench:
    def __init__(self):
        self.corner = spice.corner_name()
        self.vdd = spice.corner_vdd()
        self.header = spice.header_text()
        self.net = spice.netlist_text(CELLS)
        self.fig: dict[str, float] = {}

    def run(self, deck, name, vectors):
        d = spice.run_dir(f"rxfront_{name}")
        try:
            spice.run(deck, d, name)
        except spice.SpiceError as e:
            raise BenchError(str(e)) from e
        try:
            return spice.read_wrdata(d / f"{name}.dat", vectors)
        except spice.SpiceError as e:
            raise BenchError(str(e)) from e

    def run_read(self, name, vectors):
        """The waveform file a previous run `name` left in its folder."""
        try:
            return spice.read_wrdata(spice.run_dir(f"rxfront_{name}") / f"{name}.dat", vectors)
        except spice.SpiceError as e:
            raise BenchError(str(e)) from e

    def term(self):
        d = spice.run_dir("rxfront_term")
        try:
            vals = spice.run(deck_term(self.header, self.net), d, "term")
        except spice.SpiceError as e:
            raise BenchError(str(e)) from e
        if "term_v" not in vals or "term_i" not in vals or not vals["term_i"] > 0:
            raise BenchError(f"term: operating point not printed ({d})")
        return vals["term_v"] / vals["term_i"]

    def vdc(self):
        w = self.run(deck_vdc(self.header, self.net, self.vdd), "vdc", ["vref", "idd"])
        f = ladder_figures(w["time"], w["vref"], self.vdd)
        f["vref_power_uw"] = float(-np.mean(w["idd"]) * self.vdd * 1e6)
        return f, w["vref"]

    def settle(self, vdc):
        w = self.run(deck_settle(self.header, self.net, self.vdd), "settle", ["vref"])
        tol = half_step(vdc)
        worst = 0.0
        times = [t for _, t in SETTLE_SEQ[1:]] + [SETTLE_END]
        for (code, t0), t1 in zip(SETTLE_SEQ[1:], times[1:]):
            worst = max(worst, settle_time(w["time"], w["vref"], t0, t1 - 0.1e-9,
                                           float(vdc[code]), tol))
        return worst * 1e9

    def lane(self, term_ohm, vdc):
        code = vref_code(vdc)
        levels = [(RESOLVE_MV if k % 2 == 0 else -RESOLVE_MV) * 1e-3 for k in range(8)]
        body, n = slicer_env(self.vdd, term_ohm, levels, [16] * 9, (code, float(vdc[code])),
                             corner=self.corner)
        w = self.run(deck_clocked(self.header, self.net, body, n, "lane", 5e-12), "lane",
                     ["ck", "q", "qb", "idd", "vref"])
        t = w["time"]
        # decisions 2..7 (each follows the opposite decision); cycle k decides near
        # START + (k + 1/2) T
        ks = list(range(2, 8))
        first, qv = resolve_times(t, w["ck"], w["q"], w["qb"], self.vdd,
                                  [START + (k + 0.5) * T_CK for k in ks],
                                  [levels[k] > 0 for k in ks])
        e = -edge_charge(t, w["idd"], START + 2 * T_CK, START + 8 * T_CK) * self.vdd / 6
        m = (t >= START + 2 * T_CK) & (t <= START + 8 * T_CK)
        return {"resolve_ps": max(first) * 1e12, "q_valid_ps": max(qv) * 1e12,
                "energy_fj": e * 1e15,
                "vref_ripple_mv": float(np.ptp(w["vref"][m]) * 1e3),
                "vref_code": float(code)}

    def search(self, name, term_ohm, codes, ladder):
        """Thresholds (V, IN - VREF) at the given trim codes by a three-round multi-point
        bisection; one deck per round holds every code (SETTLE_CYCLES code-settling cycles,
        then the test levels)."""
        br = {c: (-WINDOW_MV * 1e-3, WINDOW_MV * 1e-3) for c in codes}
        for rnd in range(3):
            first = rnd == 0
            pts = {c: search_points(*br[c], first, 8 if first else 7) for c in codes}
            levels, trim, reads = [], [], []
            for c in codes:
                for _ in range(SETTLE_CYCLES):      # code-settling cycles, decisions ignored
                    levels.append(pts[c][0])
                    trim.append(c)
                for x in pts[c]:
                    reads.append((c, x, len(levels)))
                    levels.append(x)
                    trim.append(c)
            body, n = slicer_env(self.vdd, term_ohm, levels, trim + [trim[-1]],
                                 ladder, n_extra=1, second=ladder is not None, corner=self.corner)
            w = self.run(deck_clocked(self.header, self.net, body, n, f"{name}{rnd}", 10e-12),
                         f"{name}{rnd}", ["ck", "q", "qb", "idd", "vref"])
            bits = {c: [] for c in codes}
            for c, x, k in reads:
                # decision of cycle k, read just before the next CK fall
                when = START + (k + 1.5) * T_CK - 0.05e-9
                bits[c].append(logic_at(w["time"], w["q"], when, self.vdd, f"Q (code {c})"))
            for c in codes:
                try:
                    br[c] = next_bracket(*br[c], pts[c], bits[c], first)
                except BenchError as e:
                    raise BenchError(f"{name}, trim code {c}, round {rnd + 1}: {e}") from e
        return {c: 0.5 * (lo + hi) for c, (lo, hi) in br.items()}

    def main(self):
        # two workers: never more than two ngspice at once; the main thread only waits
        with ThreadPoolExecutor(max_workers=2) as ex:
            f_term = ex.submit(self.term)
            f_vdc = ex.submit(self.vdc)
            term_ohm = f_term.result()
            f_trim = ex.submit(self.search, "trim", term_ohm, TRIM_CODES, None)
            vfig, vdc = f_vdc.result()
            code = vref_code(vdc)
            f_settle = ex.submit(self.settle, vdc)
            f_lane = ex.submit(self.lane, term_ohm, vdc)
            f_kick = ex.submit(self.search, "kick", term_ohm, [16], (code, float(vdc[code])))
            settle_ns = f_settle.result()
            lane = f_lane.result()
            th = f_trim.result()
            th_ladder = f_kick.result()
        fig = {"term_ohm": term_ohm}
        fig.update(vfig)
        fig["vref_settle_ns"] = settle_ns
        fig.update(lane)
        fig.update(trim_figures(th))
        fig["vref_kick_mv"] = (th_ladder[16] - th[16]) * 1e3
        return fig


def plots(bench: "Bench", folder: Path) -> None:
    """Small PNG plots of the last runs at this corner (datasheet figures): VREF against
    the code, its settling after the code steps, and the slicer's outputs over the
    resolve decisions. Reads the waveform files the runs left; BenchError if one is missing."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder.mkdir(parents=True, exist_ok=True)
    c = bench.corner
    w = bench.run_read("vdc", ["vref", "idd"])
    f, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.plot(w["time"], w["vref"] * 1e3, ".", ms=2)
    ax.set(xlabel="code", ylabel="VREF (mV)", title=f"rx_vref, {c}")
    ax.grid(alpha=0.3)
    f.tight_layout()
    f.savefig(folder / f"rx_vref_code_{c}.png")
    plt.close(f)
    w = bench.run_read("settle", ["vref"])
    f, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.plot(w["time"] * 1e9, w["vref"] * 1e3)
    ax.set(xlabel="time (ns)", ylabel="VREF (mV)",
           title=f"rx_vref code steps 0>127>0>63>64, {c}")
    ax.grid(alpha=0.3)
    f.tight_layout()
    f.savefig(folder / f"rx_vref_settle_{c}.png")
    plt.close(f)
    w = bench.run_read("lane", ["ck", "q", "qb", "idd", "vref"])
    f, ax = plt.subplots(figsize=(5, 3), dpi=100)
    m = (w["time"] > START + 2 * T_CK) & (w["time"] < START + 5 * T_CK)
    for k in ("ck", "q", "qb"):
        ax.plot(w["time"][m] * 1e9, w[k][m], label=k.upper())
    ax.set(xlabel="time (ns)", ylabel="V", title=f"rx_slicer +-20 mV decisions, {c}")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    f.tight_layout()
    f.savefig(folder / f"rx_slicer_resolve_{c}.png")
    plt.close(f)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        bench = Bench()
        if argv[:1] == ["--plots"] and len(argv) == 2:
            plots(bench, Path(argv[1]))
            return 0
        if argv:
            raise BenchError("usage: rxfront.py [--plots FOLDER]")
        fig = bench.main()
    except (BenchError, spice.SpiceError) as e:
        print(f"rxfront: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        spice.emit(k, v)
    return 0


if __name__ == "__main__":
    sys.exit(main())
