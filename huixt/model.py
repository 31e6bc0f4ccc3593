from __future__ import annotations

import argparse
import fcntl
import hashlib
import json
import math
import os
import sys
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import as_strided

from channel import fit as channel_fit
from channel import rlgc
from huixt import prbs

BER = 1e-12
CODES = 16
VREF_CODES = 128
TRIM_CODES = 32
PHASE_STEPS = 64                # training phase offset: 1/64 UI a step
VREF_CAL_CODE = 48              # the sequencer's reset VREF_CAL

# time records of the responses
DT = 1e-12
N_RECORD = 1 << 17
N_LEAD = 400                    # samples ahead of the source edge, for the band limit's pre-ringing
EDGE_SPAN = 1000                # samples (ps) an edge record may hold; the blocks bench writes 400 to 440
N_PUSH = 1 << 12
TAPER = (40e9, channel_fit.F_MAX)

# statistical eye
PHASES = 512
BIN = 1e-4
WINDOW = 0.06
CURSOR_FLOOR = 5e-5
SLOPE_STEP = 0.5e-12            # s, either side of an instant for a contribution's slope
NEAR_CURSORS = 24               # cursors of a decision summed first, the newest
SUM_ROUNDING = 1e-9             # V, far above the rounding of a decision's sums
FAST = dict(phases=128, bin=2e-4, window=0.04, floor=1e-2)


class ModelError(ValueError):
    """A parameter file, a channel or a request the model cannot use."""


# PARAMETERS

SCALARS = ["vdd", "temp", "ui", "vref_ripple_pp", "noise_rms", "rj_rms"]
TX_SCALARS = ["r_up", "r_down", "v_high", "v_low", "edge_dt", "push_skew", "latency"]
POSITIVE = {"vdd", "ui", "tx.r_up", "tx.r_down", "tx.edge_dt", "rx.r_term"}
NOT_NEGATIVE = {"vref_ripple_pp", "pad.c_tx", "pad.c_rx", "slicer.resolve"}
# The assumed noise and jitter. At their tops the 1e-12 eye (14 sigma) is closed on any swing
# and UI of this lane, and 100 ps is about three times the largest clock spread read in the lane
# (CKN's period, 30 to 35 ps peak to peak), so a value past them is a unit slip.
BOUNDS = {"noise_rms": (0.0, 50e-3, "V"), "rj_rms": (0.0, 50e-12, "s"),
          "dj_pp": (0.0, 100e-12, "s")}


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    base = name.split("[")[0] + ("." + name.split(".")[-1] if "[" in name else "")
    if base in POSITIVE and value <= 0:
        raise ModelError(f"{name} must be positive: {value!r}")
    if base in NOT_NEGATIVE and value < 0:
        raise ModelError(f"{name} must not be negative: {value!r}")
    if base in BOUNDS:
        low, high, unit = BOUNDS[base]
        if not low <= value <= high:
            raise ModelError(f"{name} = {value!r} {unit} is outside {low:g} to {high:g} {unit}")
    return float(value)


def check_ranges(p: dict) -> None:
    """Bounds and edge records of checked parameters, which a caller may have changed."""
    for key in BOUNDS:
        _number(p[key], key)
    for name in ("edge_rise", "edge_fall"):
        span = (p["tx"][name].size - 1) * p["tx"]["edge_dt"]
        if span > EDGE_SPAN * DT * (1 + 1e-9):
            raise ModelError(f"tx.{name} runs {span * 1e12:.0f} ps, longer than the model's edge "
                             f"span of {EDGE_SPAN * DT * 1e12:.0f} ps")


def _vector(value, name, length=None, min_length=2):
    if not isinstance(value, list):
        raise ModelError(f"{name} is not a list")
    if length is not None and len(value) != length:
        raise ModelError(f"{name} holds {len(value)} values, not {length}")
    if len(value) < min_length:
        raise ModelError(f"{name} holds {len(value)} values, fewer than {min_length}")
    return np.array([_number(v, f"{name}[{i}]") for i, v in enumerate(value)])


def _get(d, path):
    node = d
    for part in path.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ModelError(f"missing key {path}")
        node = node[part]
    return node


def check_params(raw: dict) -> dict:
    """The parameters as numbers and arrays, or ModelError naming the first fault."""
    if not isinstance(raw, dict):
        raise ModelError("the parameter file does not hold an object")
    p = {"corner": _get(raw, "corner"), "process": _get(raw, "process"),
         "origin": _get(raw, "origin")}
    for key in ("corner", "process"):
        if not isinstance(p[key], str) or not p[key]:
            raise ModelError(f"{key} must be a name")
    if p["origin"] not in ("schematic", "extracted"):
        raise ModelError(f"origin must be schematic or extracted, not {p['origin']!r}")
    for key in SCALARS:
        p[key] = _number(_get(raw, key), key)
    # deterministic clock jitter, a dual Dirac of this peak-to-peak; parameter files written
    # before it was carried hold none, which is none assumed
    p["dj_pp"] = _number(raw["dj_pp"], "dj_pp") if "dj_pp" in raw else 0.0
    tx = {key: _number(_get(raw, f"tx.{key}"), f"tx.{key}") for key in TX_SCALARS}
    tx["edge_rise"] = _vector(_get(raw, "tx.edge_rise"), "tx.edge_rise")
    tx["edge_fall"] = _vector(_get(raw, "tx.edge_fall"), "tx.edge_fall")
    tx["push_r"] = _vector(_get(raw, "tx.push_r"), "tx.push_r", CODES)
    if tx["v_high"] <= tx["v_low"]:
        raise ModelError("tx.v_high must be above tx.v_low")
    if np.any(tx["push_r"] <= 0):
        raise ModelError("tx.push_r must be positive")
    for name, start, end in (("edge_rise", 0.0, 1.0), ("edge_fall", 1.0, 0.0)):
        e = tx[name]
        if abs(e[0] - start) > 0.1 or abs(e[-1] - end) > 0.1:
            raise ModelError(f"tx.{name} must run from {start:g} to {end:g}")
    p["tx"] = tx
    p["pad"] = {key: _number(_get(raw, f"pad.{key}"), f"pad.{key}") for key in ("c_tx", "c_rx")}
    p["rx"] = {"r_term": _number(_get(raw, "rx.r_term"), "rx.r_term")}
    volts = _vector(_get(raw, "vref.volts"), "vref.volts", VREF_CODES)
    if np.any(np.diff(volts) < 0):
        raise ModelError("vref.volts must not fall with the code")
    p["vref"] = {"volts": volts}
    slicers = _get(raw, "slicer")
    if not isinstance(slicers, list) or len(slicers) != 2:
        raise ModelError("slicer must be a list of two entries")
    p["slicer"] = []
    for k, s in enumerate(slicers):
        if not isinstance(s, dict):
            raise ModelError(f"slicer[{k}] is not an object")
        entry = {}
        for key in ("offset", "resolve"):
            if key not in s:
                raise ModelError(f"missing key slicer[{k}].{key}")
            entry[key] = _number(s[key], f"slicer[{k}].{key}")
        for key in ("trim_cal", "trim_mid"):
            if key not in s:
                raise ModelError(f"missing key slicer[{k}].{key}")
            entry[key] = _vector(s[key], f"slicer[{k}].{key}", TRIM_CODES)
        p["slicer"].append(entry)
    p["timing"] = {"sample": _vector(_get(raw, "timing.sample"), "timing.sample", 2)}
    p["vref_kick"] = _vector(_get(raw, "vref_kick"), "vref_kick", 2)
    if np.any(np.abs(p["timing"]["sample"]) > 2 * p["ui"]):
        raise ModelError("timing.sample lies more than two UIs from the UI start")
    check_ranges(p)
    return p


def load_params(path) -> dict:
    """Reads and checks one corner's parameter file (JSON)."""
    try:
        raw = json.loads(Path(path).read_text())
    except OSError as e:
        raise ModelError(f"cannot read {path}: {e}") from e
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ModelError(f"{path} is not JSON: {e}") from e
    try:
        return check_params(raw)
    except ModelError as e:
        raise ModelError(f"{path}: {e}") from e


# WAVEFORM HELPERS

def resample_edge(samples: np.ndarray, step: float, n: int) -> np.ndarray:
    """An edge shape on the DT grid, n samples, held at its last value."""
    t = np.arange(samples.size) * step
    return np.interp(np.arange(n) * DT, t, samples)


def step_input(edge: np.ndarray, n: int, start: int) -> np.ndarray:
    x = np.zeros(n)
    end = min(n, start + edge.size)
    x[start:end] = edge[:end - start]
    x[end:] = edge[-1]
    return x


def response(h: np.ndarray, x: np.ndarray) -> np.ndarray:
    """Response of a spectrum h (on x's rfft grid) to a signal x that starts at 0 and
    ends at a constant. The difference of x is filtered, then summed, so the record
    need not be periodic."""
    d = np.diff(x, prepend=0.0)
    return np.cumsum(np.fft.irfft(np.fft.rfft(d) * h, x.size))


def taper(f: np.ndarray) -> np.ndarray:
    lo, hi = TAPER
    w = np.where(f <= lo, 1.0, 0.5 + 0.5 * np.cos(np.pi * (f - lo) / (hi - lo)))
    return np.where(f >= hi, 0.0, w)


_SAMPLE_INDEX: dict[int, np.ndarray] = {}


@dataclass
class Waveform:
    """Samples on tau = (n - N_LEAD) * DT, tau from the source edge's start."""
    v: np.ndarray

    def at(self, tau) -> np.ndarray:
        # The sample index is kept as floats, since interp would convert a fresh integer
        # range of the whole record on every call. The instants go in ascending order, so
        # that interp's search starts next to the last one rather than across the record.
        size = self.v.size
        if size not in _SAMPLE_INDEX:
            _SAMPLE_INDEX[size] = np.arange(size, dtype=float)
        x = np.asarray(tau, float) / DT + N_LEAD
        flat = x.ravel()
        order = np.argsort(flat, kind="stable")
        out = np.empty_like(flat)
        out[order] = np.interp(flat[order], _SAMPLE_INDEX[size], self.v)
        return out.reshape(x.shape)


# STATE SPACE OF ONE UI

# s = 4 v + 2 l + r: victim bit and the two aggressor bits
STATES = 8
BITS = np.array([[(s >> 2) & 1, (s >> 1) & 1, s & 1] for s in range(STATES)])


def pushed(previous: np.ndarray, current: np.ndarray, sgn: int) -> np.ndarray:
    """1 where a neighbour makes the transition whose FEXT is negative (rising for
    SGN = 1, falling for SGN = 0)."""
    if sgn:
        return (previous == 0) & (current == 1)
    return (previous == 1) & (current == 0)


# STATISTICAL ENGINE

def _shifted(f: np.ndarray, shift: np.ndarray, bins: int) -> np.ndarray:
    """g[p, i] = f[p, i - shift[p]] for i < bins, zero outside f; shift >= 0 per row."""
    rows, size = f.shape
    # The zeros on either side are only as wide as the shifts need, since this copy takes
    # most of the statistical eye's time.
    left = min(max(int(shift.max()), 0), bins)
    right = max(0, bins - size + min(max(-int(shift.min()), 0), size))
    width = left + size + right
    padded = np.empty((rows, width))
    padded[:, :left] = 0.0
    padded[:, left:left + size] = f
    padded[:, left + size:] = 0.0
    step = padded.strides[1]
    windows = np.ndarray((rows, width - bins + 1, bins), padded.dtype, padded, 0,
                         (padded.strides[0], step, step))
    start = np.minimum(np.maximum(bins - shift, 0), size + bins) - bins + left
    return windows[np.arange(rows), start]


def lower_tail(q: np.ndarray, prob: np.ndarray, width: int):
    """Distribution of Y = sum over steps of q[m, s_prev, s, p] along a chain of i.i.d.
    states with probabilities prob[m] (prob[0] for the state before the first step),
    per column p, in integer bins. Returns base (P,) and hist (P, width + 1) with
    hist[p, i] = P(Y = base + i) exactly; base is the smallest reachable Y.

    Each state keeps a window from its smallest partial sum up to the largest one that
    can still end within width of the smallest total, so the oldest steps (small
    cursors) run on narrow windows."""
    steps, _, _, n = q.shape
    allowed = prob > 0
    big = np.iinfo(np.int64).max // 4
    ones = np.ones((1, n), np.int64)
    lo = [np.where(allowed[0][:, None], 0, big) * ones]
    hi = [np.where(allowed[0][:, None], 0, -big) * ones]
    for m in range(steps):
        mask = allowed[m][:, None, None] & allowed[m + 1][None, :, None]
        lo.append(np.where(mask, lo[-1][:, None, :] + q[m], big).min(axis=0))
        hi.append(np.where(mask, hi[-1][:, None, :] + q[m], -big).max(axis=0))
    rem = [None] * (steps + 1)
    rem[steps] = np.where(allowed[steps][:, None], 0, big) * ones
    for m in range(steps - 1, -1, -1):
        mask = allowed[m][:, None, None] & allowed[m + 1][None, :, None]
        rem[m] = np.where(mask, q[m] + rem[m + 1][None, :, :], big).min(axis=1)
    base = lo[steps].min(axis=0)
    cap = base + width

    def span(m):
        live = allowed[m]
        top = np.minimum(hi[m][live], cap - rem[m][live]) - lo[m][live]
        return int(np.clip(top.max(), 0, width)) + 1

    bins = span(0)
    f = np.zeros((STATES, n, bins))
    for s in np.nonzero(allowed[0])[0]:
        f[s, :, 0] = prob[0][s]
    for m in range(steps):
        new_bins = span(m + 1)
        index = np.arange(new_bins)
        new = np.zeros((STATES, n, new_bins))
        sources = np.nonzero(allowed[m])[0]
        for s in np.nonzero(allowed[m + 1])[0]:
            shifts = lo[m][sources] + q[m, sources, s] - lo[m + 1][s]
            groups: dict[bytes, list] = {}
            for sp, shift in zip(sources, shifts):
                groups.setdefault(shift.tobytes(), [shift, []])[1].append(sp)
            acc = new[s]
            for shift, members in groups.values():
                if np.all(shift >= new_bins):
                    continue
                src = f[members[0]]
                if len(members) > 1:
                    # Members added one after another, as a sum over the first axis adds
                    # them, without copying them out first
                    src = src + f[members[1]]
                    for sp in members[2:]:
                        src += f[sp]
                acc += _shifted(src, shift, new_bins)
            acc *= prob[m + 1][s]
            limit = cap - rem[m + 1][s] - lo[m + 1][s]
            acc[index[None, :] > limit[:, None]] = 0.0
        f = new

    hist = np.zeros((n, width + 1))
    for s in np.nonzero(allowed[steps])[0]:
        hist += _shifted(f[s], lo[steps][s] - base, width + 1)
    return base, hist


def gaussian_kernel(sigma: float, step: float, reach: float = 8.5) -> np.ndarray:
    if sigma <= 0:
        return np.ones(1)
    half = int(math.ceil(reach * sigma / step))
    x = np.arange(-half, half + 1) * step
    k = np.exp(-0.5 * (x / sigma) ** 2)
    return k / k.sum()


def jitter_kernel(rj: float, dj: float, step: float, reach: float = 8.5) -> np.ndarray:
    """Weights of sampling-instant offsets on a grid of `step`: random jitter of rj rms
    about each of two equal Diracs at +-dj / 2 (the dual-Dirac model of deterministic
    jitter). A Dirac between two grid points is split between them."""
    if dj <= 0:
        return gaussian_kernel(rj, step, reach)
    half = int(math.ceil((reach * rj + dj / 2) / step)) + 1
    x = np.arange(-half, half + 1) * step
    k = np.zeros(x.size)
    for centre in (-dj / 2, dj / 2):
        if rj > 0:
            k += np.exp(-0.5 * ((x - centre) / rj) ** 2)
        else:
            pos = centre / step + half
            i = int(math.floor(pos))
            k[i] += i + 1 - pos
            k[i + 1] += pos - i
    return k / k.sum()


def tail_cdf(base: np.ndarray, hist: np.ndarray, kernel: np.ndarray, width: int, grid: np.ndarray):
    """P(Y + noise < g) for each absolute bin g of grid (per row), from a lower-tail
    histogram. Thresholds above the exact window read 1."""
    half = kernel.size // 2
    noisy = np.apply_along_axis(np.convolve, 1, hist, kernel) if half else hist
    cdf = np.cumsum(noisy, axis=1) - 0.5 * noisy
    start = base - half                                   # absolute bin of column 0
    idx = grid[None, :] - start[:, None]
    top = width                                          # last exact column
    out = np.take_along_axis(cdf, np.clip(idx, 0, cdf.shape[1] - 1), axis=1)
    out = np.where(idx < 0, 0.0, out)
    return np.where(idx > top, 1.0, out)


@dataclass
class Eye:
    sgn: int
    mag: int
    aggressors: str
    height: float               # V, 1e-12 at the best phase, at most 0 when closed
    width: float                # UI, widest line of the 1e-12 contour
    margin: float               # UI, at the real sampling instants, smaller side, worst slicer
    best_phase: float           # s after the UI start
    threshold: float            # V, the line of the widest opening
    margins: list               # UI, per slicer
    thresholds: list            # V, per slicer: centre of the 1e-12 opening at its instant
    noiseless_height: float     # V, worst pattern, no noise or jitter, best phase
    noise_rms: float
    rj_rms: float
    vref_band: float            # V, VREF ripple plus both kicks, taken off the height
    phases: np.ndarray = field(repr=False)       # s after the UI start
    volts: np.ndarray = field(repr=False)        # contour thresholds
    log_ber: np.ndarray = field(repr=False)      # (phases, volts)
    bathtub: np.ndarray = field(repr=False)      # log10 BER at `threshold` per phase
    heights: np.ndarray = field(repr=False)      # 1e-12 opening per phase, V
    ui: float = 625e-12
    dj_pp: float = 0.0          # s, deterministic jitter, dual Dirac

    @property
    def assumed(self) -> str:
        dj = f", DJ {self.dj_pp * 1e12:.1f} ps dual Dirac" if self.dj_pp > 0 else ""
        return (f"estimate, noise {self.noise_rms * 1e3:.1f} mV rms, RJ {self.rj_rms * 1e12:.1f} ps "
                f"rms{dj}, VREF band {self.vref_band * 1e3:.1f} mV")

    def summary(self) -> str:
        code = f"SGN {self.sgn}, magnitude {self.mag}, aggressors {self.aggressors}"
        return (f"{code}: height {self.height * 1e3:.1f} mV at 1e-12, width {self.width:.3f} UI, "
                f"margin {self.margin:.3f} UI ({self.assumed}); noiseless {self.noiseless_height * 1e3:.1f} mV")


def quantize(values: np.ndarray, bin_v: float, decided: int) -> np.ndarray:
    """Integer bins of values[m, ...], rounded on running sums outward from the decided
    step, so a long run of small cursors keeps its sum to within one bin rather than
    rounding each cursor to nothing."""
    q = np.empty(values.shape, np.int64)
    for steps in (np.arange(decided - 1, -1, -1), np.arange(decided - 1, values.shape[0])):
        if steps.size == 0:
            continue
        total = np.rint(np.cumsum(values[steps], axis=0) / bin_v).astype(np.int64)
        q[steps] = np.diff(total, axis=0, prepend=np.zeros((1,) + total.shape[1:], np.int64))
    return q


def statistical_eye(values_at, prob_fn, points: int, ui: float, noise: float, rj: float,
                    band: float, sample, decided: int, bin_v: float = BIN,
                    window: float = WINDOW, meta: dict | None = None, dj: float = 0.0) -> Eye:
    """The 1e-12 eye at `points` phases across one UI. values_at(phases) gives the
    contributions [m, s_prev, s, phase] (V); step m moves the chain into the state
    probabilities prob_fn(bit)[m + 1], and step decided - 1 holds the decided UI.
    The phases run past both ends of the UI by the jitter's reach, so the mixture over
    jitter sees the neighbouring UIs' edges rather than a wrapped copy of its own."""
    step = ui / points
    jk = jitter_kernel(rj, dj, step)
    reach = jk.size // 2
    wide = (np.arange(points + 2 * reach) - reach) * step
    phases = wide[reach:reach + points]

    width = int(round(window / bin_v))
    q = quantize(values_at(wide), bin_v, decided)
    b1, h1 = lower_tail(q, prob_fn(1), width)
    b0, h0 = lower_tail(-q, prob_fn(0), width)
    noiseless = ((b1 + b0) * bin_v)[reach:reach + points]      # min ones - max zeros

    kernel = gaussian_kernel(noise, bin_v)
    grid = np.arange(int(np.min(-b0)) - width, int(np.max(b1)) + width + 1)
    t1 = tail_cdf(b1, h1, kernel, width, grid)                    # P(one < g)
    t0 = tail_cdf(b0, h0, kernel, width, -grid[::-1])[:, ::-1]    # P(zero > g)

    # jitter moves the sampling instant: a mixture over phase
    t1 = mix(t1, jk, points)
    t0 = mix(t0, jk, points)

    # VREF band: the threshold may sit anywhere in it
    nb = int(round(band / 2 / bin_v))
    if nb:
        t1 = np.concatenate([t1[:, nb:], np.ones((t1.shape[0], nb))], axis=1)
        t0 = np.concatenate([np.ones((t0.shape[0], nb)), t0[:, :-nb]], axis=1)

    volts = grid * bin_v
    v1 = boundary(t1 / 2, volts, rising=True)
    v0 = boundary(t0 / 2, volts, rising=False)
    heights = v1 - v0
    best = int(np.argmax(heights))
    height = float(heights[best])
    # Where the ones or the zeros never reach 1e-12 on the grid, the phase reads -inf. When no
    # phase reads better, the closed eye is held at the grid's own span (a bound on its
    # height, below zero) so that it comes back with finite values rather than inf and NaN.
    if not math.isfinite(height):
        v1 = np.where(np.isfinite(v1), v1, volts[0])
        v0 = np.where(np.isfinite(v0), v0, volts[-1])
        heights = v1 - v0
        best = int(np.argmax(heights))
        height = float(heights[best])

    # widest line of the contour
    if height > 0:
        lines = np.linspace(np.min(v0[heights > 0]), np.max(v1[heights > 0]), 300)
        widths = np.array([open_run(v1, v0, v, None)[0] for v in lines]) * step / ui
        k = int(np.argmax(widths))
        threshold, eye_width = float(lines[k]), float(widths[k])
    else:
        threshold, eye_width = float(0.5 * (v1[best] + v0[best])), 0.0

    margins, centres = [], []
    for t in np.asarray(sample, float):
        pos = t / step
        i = int(np.clip(round(pos), 0, points - 1))
        centre = 0.5 * (v1[i] + v0[i]) if heights[i] > 0 else threshold
        centres.append(float(centre))
        margins.append(float(sample_margin(v1, v0, centre, pos) * step / ui))

    log_ber = np.log10(np.clip(0.5 * (t1 + t0), 1e-300, 1.0))
    col = int(np.argmin(np.abs(volts - threshold)))
    m = meta or {}
    return Eye(sgn=m.get("sgn", 0), mag=m.get("mag", 0), aggressors=m.get("aggressors", "prbs"),
               height=height, width=eye_width, margin=min(margins), best_phase=float(phases[best]),
               threshold=threshold, margins=margins, thresholds=centres,
               noiseless_height=float(np.max(noiseless)), noise_rms=noise, rj_rms=rj,
               vref_band=band, phases=phases, volts=volts, log_ber=log_ber,
               bathtub=log_ber[:, col], heights=heights, ui=ui, dj_pp=dj)


def mix(t: np.ndarray, kernel: np.ndarray, points: int) -> np.ndarray:
    """Rows reach..reach + points of t mixed over the kernel's phase offsets."""
    reach = kernel.size // 2
    out = np.zeros((points,) + t.shape[1:])
    for j, w in enumerate(kernel):
        out += w * t[j:j + points]
    return out


def boundary(tail: np.ndarray, volts: np.ndarray, rising: bool) -> np.ndarray:
    """Per row, the threshold where a monotonic tail crosses BER (log-interpolated):
    the highest volts with tail <= BER for a rising tail (ones), the lowest for a falling
    one (zeros). Rows that never pass read -inf (ones) or +inf (zeros)."""
    logt = np.log10(np.clip(tail, 1e-300, 1.0))
    target = math.log10(BER)
    ok = logt <= target
    out = np.full(tail.shape[0], -np.inf if rising else np.inf)
    for p in range(tail.shape[0]):
        idx = np.nonzero(ok[p])[0]
        if idx.size == 0:
            continue
        if rising:
            i = idx[-1]
            if i + 1 >= volts.size:
                out[p] = volts[i]
                continue
            a, b = logt[p, i], logt[p, i + 1]
            frac = (target - a) / (b - a) if b > a else 0.0
            out[p] = volts[i] + frac * (volts[i + 1] - volts[i])
        else:
            i = idx[0]
            if i == 0:
                out[p] = volts[0]
                continue
            a, b = logt[p, i], logt[p, i - 1]
            frac = (target - a) / (b - a) if b > a else 0.0
            out[p] = volts[i] - frac * (volts[i] - volts[i - 1])
    return out


def open_runs(v1: np.ndarray, v0: np.ndarray, v: float) -> list:
    """Phase intervals (in steps, ends interpolated) where v lies inside the opening."""
    d = np.minimum(v1 - v, v - v0)
    is_open = d > 0
    runs = []
    i, n = 0, d.size
    while i < n:
        if not is_open[i]:
            i += 1
            continue
        j = i
        while j + 1 < n and is_open[j + 1]:
            j += 1
        start = i - d[i] / (d[i] - d[i - 1]) if i > 0 and np.isfinite(d[i - 1]) else float(i)
        stop = j + d[j] / (d[j] - d[j + 1]) if j + 1 < n and np.isfinite(d[j + 1]) else float(j)
        runs.append((start, stop))
        i = j + 1
    return runs


def open_run(v1, v0, v, pos):
    """Length (phase steps) of the longest open run at threshold v, or of the run that
    holds phase pos, with its ends."""
    runs = open_runs(v1, v0, v)
    if pos is not None:
        runs = [r for r in runs if r[0] <= pos <= r[1]]
    if not runs:
        return 0.0, None, None
    a, b = max(runs, key=lambda r: r[1] - r[0])
    return b - a, a, b


def sample_margin(v1, v0, v, pos) -> float:
    """Phase steps from pos to the nearer end of its open run at v; negative (the
    distance to the nearest open run) when pos is closed."""
    _, a, b = open_run(v1, v0, v, pos)
    if a is not None:
        return min(pos - a, b - pos)
    runs = open_runs(v1, v0, v)
    if not runs:
        return -float(v1.size)
    return -min(min(abs(pos - a), abs(pos - b)) for a, b in runs)


# LINK

# CHANNEL FITS KEPT FOR A RUN
_FIT_FOLDER: list[Path] = []


def keep_fits(folder) -> None:
    """From now on each channel fit is saved in folder, and a link whose channel and
    temperature already have a fit there takes it rather than fitting again (None: every
    link fits its own)."""
    _FIT_FOLDER[:] = [Path(folder)] if folder else []


def kept_fit(temp: float, description: Path) -> channel_fit.ChannelFit:
    if not _FIT_FOLDER:
        return channel_fit.fit(temp, description)
    folder = _FIT_FOLDER[0]
    folder.mkdir(parents=True, exist_ok=True)
    description = Path(description)
    key = hashlib.sha256(b"%s\n%r\n" % (str(description.resolve()).encode(), float(temp))
                         + description.read_bytes()).hexdigest()[:20]
    path = folder / f"fit_{key}.npz"
    # Processes of one run that need the same fit at once wait for the first one's, so
    # the lock is held while fitting.
    with open(folder / f"fit_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            return channel_fit.load(path)
        result = channel_fit.fit(temp, description)
        part = folder / f"fit_{key}.part.npz"
        channel_fit.save(result, part)
        os.replace(part, path)
        return result


class Link:
    """The lane at one corner: pulses at the slicer input from the TX Thevenin source,
    the pads, the fitted three-line channel and rx_term."""

    def __init__(self, params, channel_toml=None, aggressor_shift: float = 0.0, fit=None):
        self.params = params if isinstance(params, dict) and "tx" in params and isinstance(
            params["tx"].get("push_r"), np.ndarray) else (
            check_params(params) if isinstance(params, dict) else load_params(params))
        p = self.params
        check_ranges(p)
        self.ui = p["ui"]
        self.description = Path(channel_toml) if channel_toml else rlgc.DESCRIPTION
        try:
            self.line, _ = rlgc.load(self.description)
            # a fit already made for this channel and temperature (fit.save) is taken as it is
            self.fit = kept_fit(p["temp"], self.description) if fit is None else \
                channel_fit.load(fit)
        except (rlgc.ChannelError, channel_fit.FitError) as e:
            raise ModelError(f"channel {self.description}: {e}") from e
        if self.fit.temp != p["temp"] or \
                self.fit.description.resolve() != self.description.resolve():
            raise ModelError(f"the channel fit {fit} is of {self.fit.description} at "
                             f"{self.fit.temp:g} C, not of {self.description} at {p['temp']:g} C")
        if not math.isfinite(aggressor_shift):
            raise ModelError("aggressor shift must be finite")
        self.aggressor_shift = float(aggressor_shift)
        self._push_cache: dict[int, dict] = {}
        self.decision_tables: dict = {}     # DecisionLane's tables by code, for every lane on it
        self.decision_tails: dict = {}      # and the bounds of their older cursors, by code
        self._build()

    # responses

    def _network(self, f: np.ndarray) -> np.ndarray:
        p = self.params
        y = self.fit.y(f)
        w = 2j * np.pi * f
        r_source = 0.5 * (p["tx"]["r_up"] + p["tx"]["r_down"])
        for i in range(3):
            y[:, i, i] += 1.0 / r_source + w * p["pad"]["c_tx"]
            y[:, i + 3, i + 3] += 1.0 / p["rx"]["r_term"] + w * p["pad"]["c_rx"]
        return np.linalg.inv(y)

    def _spectra(self, n: int) -> dict:
        f = np.fft.rfftfreq(n, DT)
        band = f < TAPER[1]
        z = np.zeros((f.size, 6, 6), complex)
        z[band] = self._network(f[band])
        z *= taper(f)[:, None, None]
        r_source = 0.5 * (self.params["tx"]["r_up"] + self.params["tx"]["r_down"])
        return {"far": [z[:, 4, j] / r_source for j in range(3)], "near": z[:, 1, 1] / r_source,
                "z_nn": z[:, 1, 1], "z_fn": z[:, 4, 1]}

    def _build(self):
        p = self.params
        tx = p["tx"]
        r_line = self.line.r_dc_at(p["temp"]) * self.line.length
        r_term = p["rx"]["r_term"]

        def gain(r):
            return r_term / (r + r_line + r_term)

        self.level_high = tx["v_high"] * gain(tx["r_up"])
        self.level_low = tx["v_low"] * gain(tx["r_down"])
        swing = self.level_high - self.level_low

        spectra = self._spectra(N_RECORD)
        self._spectra_big = spectra
        rise = resample_edge(tx["edge_rise"], tx["edge_dt"], EDGE_SPAN)
        fall = resample_edge(1.0 - tx["edge_fall"], tx["edge_dt"], EDGE_SPAN)
        self._edge_rise, self._edge_fall = rise, 1.0 - fall
        x_rise = step_input(rise, N_RECORD, N_LEAD)
        x_fall = step_input(fall, N_RECORD, N_LEAD)
        dc = response(spectra["far"][1], x_rise)[-1]
        if not dc > 0:
            raise ModelError("the victim's far-end step has no DC level")
        scale = swing / dc

        def wave(h, x):
            return Waveform(scale * response(h, x))

        self.victim_rise = wave(spectra["far"][1], x_rise)
        self.victim_fall = wave(spectra["far"][1], x_fall)
        self.fext_rise = [wave(spectra["far"][j], x_rise) for j in (0, 2)]
        self.fext_fall = [wave(spectra["far"][j], x_fall) for j in (0, 2)]
        self.near_rise = wave(spectra["near"], x_rise)
        near_gain = (r_line + r_term) / (tx["r_down"] + r_line + r_term)
        self.near_low = tx["v_low"] * near_gain
        self.swing = swing

        # UI start: the isolated rising edge crosses half the far-end swing
        v = self.victim_rise.v
        k = int(np.argmax(v >= 0.5 * swing))
        frac = (0.5 * swing - v[k - 1]) / (v[k] - v[k - 1])
        self.d50 = (k - 1 + frac - N_LEAD) * DT
        self.fext_peak = [float(np.max(np.abs(w.v))) / swing for w in self.fext_rise]
        self._cursor_span()

    def _cursor_span(self):
        """Past UIs whose responses have not settled within CURSOR_FLOOR at the slicer
        (and within the coarse ranking's floor), and future UIs whose responses have
        already begun."""
        waves = [self.victim_rise.v, self.victim_fall.v] + [w.v for w in self.fext_rise]
        tau = (np.arange(N_RECORD) - N_LEAD) * DT

        def settled(floor):
            post = 1
            while post < 400:
                sel = tau >= self.d50 + (post - 1) * self.ui
                if max(np.max(np.abs(w[sel] - w[-1])) for w in waves) < floor:
                    break
                post += 1
            return post
        post = settled(CURSOR_FLOOR)
        self.post_fast = settled(FAST["floor"])
        pre = 1
        while pre < 4:
            sel = tau < self.d50 + self.ui + 50e-12 - (pre + 1) * self.ui
            if not sel.any() or max(np.max(np.abs(w[sel])) for w in waves) < CURSOR_FLOOR:
                break
            pre += 1
        self.post, self.pre = post, pre

    def push(self, mag: int) -> dict:
        """Far-end push corrections for magnitude mag, keyed (previous victim bit,
        halves): one UI of push legs to VDD beside the main segment, victim high in the
        UI, its source impedance lowered for the UI. Solved as the legs' current into
        the linear network, i = g(t) (VDD - v_near), by fixed-point iteration."""
        if mag in self._push_cache:
            return self._push_cache[mag]
        p = self.params
        tx = p["tx"]
        out = {}
        if mag == 0:
            zero = Waveform(np.zeros(N_RECORD))
            out = {(a, n): zero for a in (0, 1) for n in (1, 2)}
            self._push_cache[mag] = out
            return out
        small = self._spectra(N_PUSH)
        near_scale = self.swing / response(self._spectra_big["far"][1],
                                           step_input(self._edge_rise, N_RECORD, N_LEAD))[-1]
        near_rise = near_scale * response(small["near"], step_input(self._edge_rise, N_PUSH, N_LEAD))
        near_high = self.near_low + near_rise[-1]
        skew = int(round(tx["push_skew"] / DT))
        ui_n = int(round(self.ui / DT))
        on = step_input(self._edge_rise, N_PUSH, N_LEAD + skew)
        off = step_input(1.0 - self._edge_fall, N_PUSH, N_LEAD + skew + ui_n)
        shape = np.clip(on - off, 0.0, 1.0)
        z_peak = float(np.max(np.abs(small["z_nn"])))
        for a in (0, 1):
            v0 = np.full(N_PUSH, near_high) if a else self.near_low + near_rise
            for n in (1, 2):
                g = n * shape / tx["push_r"][mag]
                drive = p["vdd"] - v0
                i = g * drive
                # Legs much stronger than the line's impedance make the plain iteration
                # overshoot, so it is damped there; below that the plain step is kept.
                loop_gain = float(np.max(g)) * z_peak
                relax = 1.0 if loop_gain < 0.8 else 1.0 / (1.0 + loop_gain)
                for _ in range(200):
                    v_push = np.fft.irfft(np.fft.rfft(i) * small["z_nn"], N_PUSH)
                    new = g * (drive - v_push)
                    step = new - i
                    i = new if relax == 1.0 else i + relax * step
                    if np.max(np.abs(step)) < 1e-12:
                        break
                else:
                    raise ModelError(f"push current at magnitude {mag} did not converge")
                current = np.zeros(N_RECORD)
                current[:N_PUSH - 400] = i[:N_PUSH - 400]
                far = np.fft.irfft(np.fft.rfft(current) * self._spectra_big["z_fn"], N_RECORD)
                out[(a, n)] = Waveform(far)
        self._push_cache[mag] = out
        return out

    # contributions

    def contributions(self, tau_ui: np.ndarray, sgn: int, mag: int, quiet: bool,
                      derivative: bool = False) -> np.ndarray:
        """Contribution of one UI's state pair (s_prev, s) to the slicer input, at
        tau_ui[j, ...] = time from that UI's source edge start: (..., 8, 8)."""
        ui = self.ui
        tau = np.asarray(tau_ui, float)
        if derivative:
            h = SLOPE_STEP
            return (self.contributions(tau + h, sgn, mag, quiet)
                    - self.contributions(tau - h, sgn, mag, quiet)) / (2 * h)
        rise = self.victim_rise.at(tau)
        fall_pulse = self.victim_fall.at(tau) - self.victim_fall.at(tau - ui)
        victim = np.zeros(tau.shape + (2, 2))
        victim[..., 1, 1] = fall_pulse
        victim[..., 0, 1] = fall_pulse + rise - self.victim_fall.at(tau)
        aggr = []
        for j in range(2):
            ta = tau - self.aggressor_shift
            fr, ff = self.fext_rise[j], self.fext_fall[j]
            pulse = ff.at(ta) - ff.at(ta - ui)
            a = np.zeros(tau.shape + (2, 2))
            if not quiet:
                a[..., 1, 1] = pulse
                a[..., 0, 1] = pulse + fr.at(ta) - ff.at(ta)
            aggr.append(a)
        corr = self.push(mag)
        push = np.zeros(tau.shape + (2, 3))
        if mag and not quiet:
            for a in (0, 1):
                for n in (1, 2):
                    push[..., a, n] = corr[(a, n)].at(tau)

        # every (s_prev, s) pair at once, flattened as 8 s_prev + s
        before, after = np.repeat(BITS, STATES, axis=0), np.tile(BITS, (STATES, 1))
        vp, lp, rp = before.T
        v, l, r = after.T
        n = np.where(v == 1, pushed(lp, l, sgn).astype(int) + pushed(rp, r, sgn).astype(int), 0)
        out = victim[..., vp, v] + aggr[0][..., lp, l] + aggr[1][..., rp, r]
        if mag and not quiet:
            on = n > 0
            out[..., on] = out[..., on] + push[..., vp[on], n[on]]
        return out.reshape(tau.shape + (STATES, STATES))

    def _check_code(self, sgn, mag):
        if sgn not in (0, 1) or isinstance(sgn, bool):
            raise ModelError(f"SGN must be 0 or 1, not {sgn!r}")
        if not isinstance(mag, (int, np.integer)) or not 0 <= mag < CODES:
            raise ModelError(f"magnitude must be 0..15, not {mag!r}")

    def _state_prob(self, quiet: bool, post: int):
        steps = post + 1 + self.pre
        decided = post + 1                            # step index of UI 0
        base = np.full(STATES, 1.0 / STATES)
        if quiet:
            base = np.where(BITS[:, 1] + BITS[:, 2] == 0, 0.5, 0.0)

        def prob(bit):
            pr = np.tile(base, (steps + 1, 1))
            keep = BITS[:, 0] == bit
            pr[decided] = np.where(keep, base, 0.0) / base[keep].sum()
            return pr
        return prob

    @property
    def vref_band(self) -> float:
        return self.params["vref_ripple_pp"] + 2 * float(np.max(np.abs(self.params["vref_kick"])))

    def eye(self, sgn: int, mag: int, aggressors: str = "prbs", fast: bool = False) -> Eye:
        """The 1e-12 statistical eye at the slicer input."""
        self._check_code(sgn, mag)
        if aggressors not in ("prbs", "quiet"):
            raise ModelError(f"aggressors must be prbs or quiet, not {aggressors!r}")
        quiet = aggressors == "quiet"
        opts = FAST if fast else dict(phases=PHASES, bin=BIN, window=WINDOW)
        post = self.post_fast if fast else self.post
        m = np.arange(-post, self.pre + 1)

        def values_at(phases):
            tau = self.d50 + phases[None, :] - m[:, None] * self.ui
            return np.moveaxis(self.contributions(tau, sgn, mag, quiet), 1, -1)

        p = self.params
        return statistical_eye(values_at, self._state_prob(quiet, post), opts["phases"], self.ui,
                               p["noise_rms"], p["rj_rms"], self.vref_band, p["timing"]["sample"],
                               decided=post + 1, bin_v=opts["bin"], window=opts["window"],
                               meta={"sgn": sgn, "mag": mag, "aggressors": aggressors},
                               dj=p["dj_pp"])

    def lift(self, sgn: int, mag: int, reference: Eye | None = None, eye: Eye | None = None) -> dict:
        """Height and width of a code against code 0."""
        base = reference or self.eye(sgn, 0)
        e = eye or self.eye(sgn, mag)
        return {"height_mv": (e.height - base.height) * 1e3,
                "height_pct": (e.height / base.height - 1.0) * 100 if base.height > 0 else float("nan"),
                "width_ui": e.width - base.width}

    def best_code(self, candidates: int = 4) -> tuple[int, int]:
        """(SGN, magnitude) with the widest 1e-12 eye in whole training phase steps
        (1/64 UI, what the margin scan resolves), then the highest, then the smallest
        magnitude. All codes are ranked on a coarse eye (fewer phases, coarser bins, the
        tail cut at 10 mV, which every code shares); the leaders again on the full eye."""
        def key(e):
            return (math.floor(e.width * PHASE_STEPS + 1e-9), round(e.height * 1e3, 1), -e.mag)
        coarse = [self.eye(s, m, fast=True) for s in (0, 1) for m in range(CODES) if m or s]
        coarse.sort(key=key, reverse=True)
        leaders = {(e.sgn, e.mag) for e in coarse[:candidates]} | {(1, 0)}
        fine = [self.eye(s, m) for s, m in sorted(leaders)]
        best = max(fine, key=key)
        return (best.sgn, best.mag) if best.mag else (1, 0)

    # exact sequences

    def sampled(self, victim, left, right, sgn: int, mag: int, instants) -> np.ndarray:
        """Noiseless slicer-input voltage of each victim bit at its sampling instant
        (s after the start of that bit's UI; one value for all bits or one per bit).
        Lines hold their first bit before the sequence and their last after it."""
        self._check_code(sgn, mag)
        seqs = [np.asarray(b) for b in (victim, left, right)]
        n = seqs[0].size
        if n < 2 or any(s.ndim != 1 or s.size != n for s in seqs):
            raise ModelError("victim, left and right must be bit lists of one length (>= 2)")
        if any(not np.all((s == 0) | (s == 1)) for s in seqs):
            raise ModelError("bits must be 0 or 1")
        inst = np.broadcast_to(np.asarray(instants, float), (n,))
        if not np.all(np.isfinite(inst)):
            raise ModelError("sampling instants must be finite")
        pad_pre, pad_post = self.post + 1, self.pre + 1
        ext = [np.concatenate([np.full(pad_pre, s[0]), s, np.full(pad_post, s[-1])]) for s in seqs]
        state = 4 * ext[0] + 2 * ext[1] + ext[2]
        out = np.empty(n)
        m = np.arange(-self.post, self.pre + 1)
        tau = self.d50 + inst[:, None] - m[None, :] * self.ui
        table = self.contributions(tau, sgn, mag, quiet=False)
        k = pad_pre + np.arange(n)[:, None] + m[None, :]
        c = np.take_along_axis(table.reshape(n, m.size, 64),
                               (state[k - 1] * 8 + state[k])[..., None], axis=2)[..., 0]
        out[:] = self.level_low + c.sum(axis=1)
        return out

    def noiseless_height(self, victim, left, right, sgn: int, mag: int, instants,
                         skip: int = 0) -> float:
        """Lowest one minus highest zero at the given instants, bits from skip on."""
        y = self.sampled(victim, left, right, sgn, mag, instants)[skip:]
        bits = np.asarray(victim)[skip:]
        if not (bits == 1).any() or not (bits == 0).any():
            raise ModelError("the judged bits need both ones and zeros")
        return float(np.min(y[bits == 1]) - np.max(y[bits == 0]))


# DECISIONS FOR THE LOGIC BENCH

_PRBS_AGGRESSORS: list = []


def prbs_aggressor_states() -> np.ndarray:
    """2 l + r of the two PRBS aggressors over their common period (511 x 2047 bits)."""
    if not _PRBS_AGGRESSORS:
        left = np.array(prbs.prbs9(511, prbs.SEED_AGGR_L))
        right = np.array(prbs.prbs11(2047, prbs.SEED_AGGR_R))
        position = np.arange(left.size * right.size)
        _PRBS_AGGRESSORS.append(2 * left[position % left.size] + right[position % right.size])
    return _PRBS_AGGRESSORS[0]


class DecisionLane:
    """Per-word slicer decisions, stateful, seeded."""

    def __init__(self, link: Link, seed: int, first_slicer: int = 0, aggressors: str = "prbs"):
        if first_slicer not in (0, 1):
            raise ModelError("first_slicer must be 0 or 1")
        if aggressors not in ("prbs", "random", "quiet"):
            raise ModelError(f"aggressors must be prbs, random or quiet, not {aggressors!r}")
        self.link = link
        self.rng = np.random.default_rng(seed)
        self.slicer = first_slicer
        self.aggressors = aggressors
        p = link.params
        self.offsets = [s["offset"] for s in p["slicer"]]
        self.stuck = [None, None]
        self.vref_cal_code = VREF_CAL_CODE
        self.history = link.post + 1
        self.span = link.post + link.pre + 1
        self.near = min(NEAR_CURSORS, self.span)
        self.states = np.zeros(self.history, np.int64)     # 4 v + 2 l + r of the last bits
        self.last_decision = 0
        self.sent = 0
        if aggressors == "prbs":
            self._aggressor_states = prbs_aggressor_states()
        elif aggressors == "random":
            left, right = self.rng.integers(0, 2, 1 << 16), self.rng.integers(0, 2, 1 << 16)
            self._aggressor_states = 2 * left + right
        else:
            self._aggressor_states = np.zeros(1, np.int64)
        self._tables = link.decision_tables
        self._tails = link.decision_tails
        self._layouts = {}
        self._shifts = {}
        self._works = {}
        self._kick = np.asarray(p["vref_kick"], float)
        self._mid = 0.5 * (link.level_high + link.level_low)

    def _table(self, sgn, mag, phase):
        """Contributions as real parts and their slopes as imaginary parts, flat over
        (cursor, slicer, state pair), so that one gather fetches both."""
        key = (sgn, mag, phase)
        if key not in self._tables:
            link = self.link
            m = np.arange(-link.post, link.pre + 1)
            when = link.params["timing"]["sample"] + phase * link.ui / PHASE_STEPS
            tau = link.d50 + when[:, None] - m[None, :] * link.ui
            table = np.empty((m.size, 2, 64), complex)
            # the instants and both neighbours of the slope in one call, as contributions
            # is taken instant by instant
            h = SLOPE_STEP
            value, above, below = link.contributions(np.stack([tau, tau + h, tau - h]), sgn,
                                                     mag, quiet=False)
            slope = (above - below) / (2 * h)
            table.real = value.reshape(2, m.size, 64).transpose(1, 0, 2)
            table.imag = slope.reshape(2, m.size, 64).transpose(1, 0, 2)
            self._tables[key] = table.ravel()
        return self._tables[key]

    def _tail(self, sgn, mag, phase):
        """Bounds of what the cursors older than the near ones can add to a bit's signal and
        to its slope, for each slicer."""
        key = (sgn, mag, phase, self.near)
        if key not in self._tails:
            old = self._table(sgn, mag, phase).reshape(self.span, 2, 64)[:self.span - self.near]
            self._tails[key] = (np.abs(old.real).max(axis=2).sum(axis=0),
                                np.abs(old.imag).max(axis=2).sum(axis=0))
        return self._tails[key]

    def _own(self, trims, vref_code):
        """Each slicer's threshold above VREF: its offset and its trim's shift."""
        key = (int(trims[0]), int(trims[1]), vref_code)
        if key not in self._shifts:
            vref = self.link.params["vref"]["volts"][vref_code]
            self._shifts[key] = [self.trim_shift(k, key[k], vref) for k in (0, 1)]
        shifts = self._shifts[key]
        return np.array([self.offsets[0] + shifts[0], self.offsets[1] + shifts[1]])

    def _work(self, n):
        """Work arrays of a call of n bits: the states, their pairs, a window of the pairs for
        each cursor (a view), and the flat table offsets of the newest cursors with their
        gathered contributions."""
        if n not in self._works:
            span = self.span
            pairs = np.empty(n + span - 1, np.int64)
            self._works[n] = {
                "state": np.empty(self.history + n + self.link.pre, np.int64), "pairs": pairs,
                "window": as_strided(pairs, (span, n), (pairs.strides[0],) * 2),
                "near": np.empty((self.near, n), np.int64),
                "gathered": np.empty((self.near, n), complex)}
        return self._works[n]

    def _layout(self, n):
        """Slicer of each of n bits from the current one, their flat table offsets by
        (cursor, bit), and the VREF kick each sees from the other slicer."""
        key = (n, self.slicer)
        if key not in self._layouts:
            slicer = (self.slicer + np.arange(n)) % 2
            offsets = (np.arange(self.span)[:, None] * 2 + slicer[None, :]) * 64
            kick = self._kick[1 - slicer]
            self._layouts[key] = (slicer, offsets, kick, -kick)
        return self._layouts[key]

    def _aggressors(self, n):
        states = self._aggressor_states
        start = self.sent % states.size
        if start + n <= states.size:
            return states[start:start + n]
        return states.take(np.arange(start, start + n), mode="wrap")

    def trim_shift(self, k: int, trim: int, vref: float) -> float:
        s = self.link.params["slicer"][k]
        volts = self.link.params["vref"]["volts"]
        v_cal = volts[self.vref_cal_code]
        span = self._mid - v_cal
        w = 0.0 if abs(span) < 1e-3 else float(np.clip((vref - v_cal) / span, 0.0, 1.0))
        return float((1 - w) * s["trim_cal"][trim] + w * s["trim_mid"][trim])

    def decide(self, bits, sgn: int, mag: int, phase: int, vref_code: int, trims, cal,
               following=None) -> list[int]:
        """Decisions of the victim bits given (line order, continuing the stream); bit i
        goes to slicer (first_slicer + i) % 2 of the stream. The bits after the last one
        given are taken from following, or as the last bit repeated."""
        return self.decide_array(bits, sgn, mag, phase, vref_code, trims, cal,
                                 following).astype(int).tolist()

    def decide_array(self, bits, sgn: int, mag: int, phase: int, vref_code: int, trims, cal,
                     following=None) -> np.ndarray:
        """As decide, as a boolean array."""
        link = self.link
        link._check_code(sgn, mag)
        bits = np.asarray(bits, np.int64)
        n = bits.size
        if bits.ndim != 1 or n == 0 or np.count_nonzero(bits >> 1):
            raise ModelError("bits must be a non-empty list of 0 and 1")
        if not isinstance(phase, (int, np.integer)) or not -32 <= phase <= 32:
            raise ModelError(f"phase must be -32..32, not {phase!r}")
        if not isinstance(vref_code, (int, np.integer)) or not 0 <= vref_code < VREF_CODES:
            raise ModelError(f"vref code must be 0..127, not {vref_code!r}")
        if len(trims) != 2 or any(not 0 <= int(t) < TRIM_CODES for t in trims):
            raise ModelError(f"trims must be two codes 0..31, not {trims!r}")
        if len(cal) != 2:
            raise ModelError("cal must hold two flags")
        ahead = link.pre
        nxt = np.asarray(following if following is not None else [], np.int64)[:ahead]
        work = self._work(n)
        state, pairs, near, gathered = work["state"], work["pairs"], work["near"], \
            work["gathered"]

        # Each bit's cursors are a window on the pairs of successive states, so the table
        # lookups of all bits are one gather, cursor by cursor, so that each row of the table
        # is fetched once. The work arrays are kept between calls, as fresh ones cost page
        # faults after every simulator step.
        history = self.history
        victim = state[history:]
        victim[:n] = bits
        victim[n:n + nxt.size] = nxt
        victim[n + nxt.size:] = bits[-1]
        victim *= 4
        victim += self._aggressors(n + ahead)
        state[:history] = self.states
        np.multiply(state[:-1], 8, out=pairs)
        pairs += state[1:]
        slicer, offsets, kick, unkick = self._layout(n)
        table = self._table(sgn, mag, int(phase))
        tail_value, tail_slope = self._tail(sgn, mag, int(phase))
        first = self.span - self.near
        np.add(work["window"][first:], offsets[first:], out=near)
        table.take(near, out=gathered)
        y = np.add.reduce(gathered.real, axis=0)
        y += link.level_low
        dy = np.add.reduce(gathered.imag, axis=0)

        p = link.params
        noise = self.rng.normal(0.0, p["noise_rms"], n)
        jitter = self.rng.normal(0.0, p["rj_rms"], n)
        if p["dj_pp"] > 0:
            jitter += p["dj_pp"] * (self.rng.integers(0, 2, n) - 0.5)
        ripple = self.rng.uniform(-0.5, 0.5, n) * p["vref_ripple_pp"]
        vref = p["vref"]["volts"][vref_code]
        threshold = self._own(trims, vref_code)[slicer] + noise
        reference = ripple
        reference += vref
        upper = reference + kick + threshold
        lower = reference + unkick + threshold

        # The newest cursors alone decide a bit whose signal clears both thresholds by more
        # than the older cursors can add. The other bits are summed over every cursor, bit by
        # bit in cursor order, so that their signal is the full sum to the last digit.
        signal = y + jitter * dy
        reach = tail_value[slicer] + np.abs(jitter) * tail_slope[slicer] + SUM_ROUNDING
        after_one = signal > upper
        after_zero = signal > lower
        close = np.nonzero((np.abs(signal - upper) <= reach) | (np.abs(signal - lower) <= reach))[0]
        if close.size:
            every = table.take(work["window"][:, close] + offsets[:, close]).T.copy()
            y_close = np.add.reduce(every.real, axis=1)
            y_close += link.level_low
            signal_close = y_close + jitter[close] * np.add.reduce(every.imag, axis=1)
            after_one[close] = signal_close > upper[close]
            after_zero[close] = signal_close > lower[close]
        if cal[0] or cal[1]:
            calibrating = np.asarray([bool(c) for c in cal])[slicer]
            after_one[calibrating] = after_zero[calibrating] = threshold[calibrating] < 0.0
        for k in (0, 1):
            if self.stuck[k] is not None:
                after_one[slicer == k] = after_zero[slicer == k] = bool(self.stuck[k])

        # The kick depends on the decision before, so only bits whose outcome it can turn are
        # resolved in order.
        q = after_zero.copy()
        for i in np.nonzero(after_one != after_zero)[0]:
            before = q[i - 1] if i else self.last_decision
            q[i] = after_one[i] if before else after_zero[i]
        self.last_decision = int(q[-1])

        self.states = state[n:n + history].copy()
        self.sent += n
        self.slicer = (self.slicer + n) % 2
        return q


# FIGURES

def plot(path: Path, eye: Eye, quiet: Eye, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(10.0, 3.8), dpi=100)
    x = eye.phases / eye.ui
    levels = [-12, -9, -6, -3]
    c = left.contourf(x, eye.volts * 1e3, eye.log_ber.T, levels=[-300] + levels + [0],
                      cmap="Blues_r")
    left.contour(x, eye.volts * 1e3, eye.log_ber.T, levels=[-12], colors="C3")
    left.contour(x, quiet.volts * 1e3, quiet.log_ber.T, levels=[-12], colors="k",
                 linestyles=":")
    left.set_xlabel("phase from the UI start (UI)")
    left.set_ylabel("slicer input (mV)")
    left.set_title("log10 BER; red 1e-12, dotted: aggressors quiet", fontsize=8)
    fig.colorbar(c, ax=left)
    right.plot(x, eye.bathtub, label=f"SGN {eye.sgn}, magnitude {eye.mag}")
    right.plot(quiet.phases / quiet.ui, quiet.bathtub, ":", color="k", label="aggressors quiet")
    right.axhline(-12, color="C3", lw=0.8)
    right.set_ylim(-16, 0)
    right.set_xlabel("phase from the UI start (UI)")
    right.set_ylabel(f"log10 BER at {eye.threshold * 1e3:.0f} mV")
    right.legend(fontsize=7)
    right.grid(True, alpha=0.3)
    fig.suptitle(title, fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def report(link: Link, code: tuple[int, int], best: bool) -> tuple[list[str], dict]:
    p = link.params
    zero = link.eye(code[0], 0)
    trained = link.eye(*code)
    quiet = link.eye(code[0], 0, "quiet")
    lift = link.lift(*code, reference=zero, eye=trained)
    lines = [f"corner = {p['corner']}", f"origin = {p['origin']}",
             f"channel = {link.description}",
             f"fext_peak_pct = {100 * link.fext_peak[0]:.2f}",
             f"far_end_swing_mv = {link.swing * 1e3:.1f}",
             f"cursors = {link.post} past, {link.pre} ahead",
             f"assumed = {zero.assumed}"]
    for name, e in (("code0", zero), ("trained", trained), ("quiet", quiet)):
        lines += [f"{name}_code = {e.sgn} {e.mag}",
                  f"{name}_eye_height_mv = {e.height * 1e3:.1f}",
                  f"{name}_eye_width_ui = {e.width:.4f}",
                  f"{name}_margin_ui = {e.margin:.4f}",
                  f"{name}_noiseless_height_mv = {e.noiseless_height * 1e3:.1f}"]
    lines += [f"lift_height_mv = {lift['height_mv']:.2f}",
              f"lift_height_pct = {lift['height_pct']:.2f}",
              f"lift_width_ui = {lift['width_ui']:.4f}",
              f"crosstalk_cost_height_mv = {(quiet.height - zero.height) * 1e3:.1f}",
              f"crosstalk_cost_width_ui = {quiet.width - zero.width:.4f}"]
    if best:
        sgn, mag = link.best_code()
        e = trained if (sgn, mag) == tuple(code) else link.eye(sgn, mag)
        b = link.lift(sgn, mag, reference=zero, eye=e)
        lines += [f"best_code = {sgn} {mag}", f"best_lift_height_mv = {b['height_mv']:.2f}",
                  f"best_lift_height_pct = {b['height_pct']:.2f}",
                  f"best_lift_width_ui = {b['width_ui']:.4f}"]
    return lines, {"trained": trained, "quiet": quiet}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="The model's 1e-12 eye at one corner")
    ap.add_argument("params")
    ap.add_argument("--channel", default=None)
    ap.add_argument("--code", nargs=2, type=int, default=[1, 10], metavar=("SGN", "MAG"))
    ap.add_argument("--best", action="store_true", help="also rank every code")
    ap.add_argument("--plot", default=None, help="PNG of the contour and bathtub")
    a = ap.parse_args(argv)
    try:
        link = Link(a.params, channel_toml=a.channel)
        lines, eyes = report(link, tuple(a.code), a.best)
    except ModelError as e:
        print(f"model failed: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if a.plot:
        e = eyes["trained"]
        plot(Path(a.plot), e, eyes["quiet"],
             f"model (huixt/model.py), {link.params['corner']}, {a.params}, {link.description.name}\n"
             f"{e.summary()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
