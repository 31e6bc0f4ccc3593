from __future__ import annotations

import numpy as np

from huixt import wave

KICK_CONDITION = 10.0        # largest condition number of the kick fit's pattern


class MeasureError(ValueError):
    """A waveform or a set of points from which a block parameter cannot be taken."""


def _wave(t, v, strict=True):
    return wave.checked(t, v, MeasureError, strict=strict)


# CROSSINGS

def crossings(t, v, level: float, direction: int) -> np.ndarray:
    """Times where v crosses level rising (direction +1) or falling (-1), interpolated."""
    t, v = _wave(t, v)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    a, b = v[:-1] - level, v[1:] - level
    hit = (a < 0) & (b >= 0) if direction > 0 else (a > 0) & (b <= 0)
    i = np.nonzero(hit)[0]
    return t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i])


def first_crossing(t, v, level: float, direction: int, t0: float, t1: float,
                   what: str = "signal") -> float:
    c = crossings(t, v, level, direction)
    c = c[(c >= t0) & (c <= t1)]
    if c.size == 0:
        kind = "rising" if direction > 0 else "falling"
        raise MeasureError(f"{what}: no {kind} crossing of {level:.4g} V between "
                           f"{t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    return float(c[0])


def value_at(t, v, when) -> np.ndarray:
    t, v = _wave(t, v)
    x = np.atleast_1d(np.asarray(when, float))
    if not np.all(np.isfinite(x)) or x.min() < t[0] or x.max() > t[-1]:
        raise MeasureError("a requested instant lies outside the waveform")
    return np.interp(x, t, v)


# THEVENIN SOURCE

def thevenin(v1: float, i1: float, v2: float, i2: float) -> tuple[float, float]:
    """Open-circuit voltage and resistance of a source from two loads: voltage v and
    current i out of the source into the load at each."""
    pts = [float(x) for x in (v1, i1, v2, i2)]
    if not all(np.isfinite(pts)):
        raise MeasureError("thevenin: non-finite load point")
    if abs(i1 - i2) < 1e-9:
        raise MeasureError("thevenin: both loads draw the same current")
    r = (v1 - v2) / (i2 - i1)
    if not r > 0:
        raise MeasureError(f"thevenin: resistance {r:.4g} ohm is not positive")
    return v1 + r * i1, r


def parallel_part(r_total: float, r_known: float, largest: float = 1e9) -> float:
    """The resistance that, in parallel with r_known, gives r_total. A branch that adds
    less than 1/largest of conductance reads as largest (a branch that is off)."""
    if not (r_total > 0 and r_known > 0):
        raise MeasureError("parallel_part: resistances must be positive")
    g = 1.0 / r_total - 1.0 / r_known
    if g < -1e-6 / r_known:
        raise MeasureError(f"parallel_part: {r_total:.4g} ohm is above the {r_known:.4g} ohm "
                           "it should be in parallel with")
    return largest if g < 1.0 / largest else 1.0 / g


def open_circuit(v, i, r: float) -> np.ndarray:
    """Open-circuit voltage of a source of resistance r that gives v while delivering i."""
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    if v.shape != i.shape or not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("open_circuit: voltage and current differ in shape or are not finite")
    if not r > 0:
        raise MeasureError("open_circuit: resistance must be positive")
    return v + r * i


# EDGE SHAPES

def edge_samples(t, v, starts, lo: float, hi: float, dt: float, n: int) -> np.ndarray:
    """The mean over edges of (v - lo) / (hi - lo), sampled at start + k dt, k < n, for
    each start."""
    t, v = _wave(t, v)
    if not hi > lo:
        raise MeasureError(f"edge: high level {hi:.4g} is not above low {lo:.4g}")
    starts = np.atleast_1d(np.asarray(starts, float))
    if starts.size == 0:
        raise MeasureError("edge: no edges")
    grid = starts[:, None] + np.arange(n)[None, :] * dt
    if grid.min() < t[0] or grid.max() > t[-1]:
        raise MeasureError("edge: a window lies outside the waveform")
    return (np.interp(grid, t, v).mean(axis=0) - lo) / (hi - lo)


def trim_edges(rise, fall, tol: float = 0.01, tol_end: float = 1e-3, margin: int = 2):
    """Cut a rising (0 to 1) and a falling (1 to 0) shape on one common time grid: from
    margin samples before either leaves its start by tol, to margin samples after both are
    within tol_end of their ends. The last samples are set to exactly 1 and 0, because a
    model that holds them would otherwise carry the difference into every later bit.
    Returns (first index kept, rise, fall)."""
    rise = np.array(rise, float)
    fall = np.array(fall, float)
    if rise.shape != fall.shape or rise.ndim != 1 or rise.size < 4:
        raise MeasureError("edges: rise and fall must be 1-D arrays of one length")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise MeasureError("edges: non-finite sample")
    if abs(rise[0]) > tol or abs(rise[-1] - 1) > tol_end:
        raise MeasureError(f"edges: rise runs {rise[0]:.4f} to {rise[-1]:.4f}, not 0 to 1")
    if abs(fall[0] - 1) > tol or abs(fall[-1]) > tol_end:
        raise MeasureError(f"edges: fall runs {fall[0]:.4f} to {fall[-1]:.4f}, not 1 to 0")
    moving = (np.abs(rise) > tol) | (np.abs(fall - 1) > tol)
    settled = (np.abs(rise - 1) <= tol_end) & (np.abs(fall) <= tol_end)
    first = int(np.argmax(moving))
    unsettled = np.nonzero(~settled)[0]
    last = int(unsettled[-1]) + 1 if unsettled.size else rise.size - 1
    a = max(0, first - margin)
    b = min(rise.size, last + margin + 1)
    rise, fall = rise[a:b], fall[a:b]
    rise[-1], fall[-1] = 1.0, 0.0
    return a, rise, fall


# SLICER DECISIONS

def decision_trace(t, d, t_start: float, span: float, step: float) -> np.ndarray:
    """d on the grid t_start + k step over span (a decision's imbalance after its clock edge)."""
    n = int(round(span / step)) + 1
    return value_at(t, d, t_start + np.arange(n) * step)


def read_index(traces, level: float) -> int:
    """First grid index where the largest |imbalance| of the traces reaches level."""
    a = np.abs(np.asarray(traces, float))
    if a.ndim != 2 or not np.all(np.isfinite(a)):
        raise MeasureError("read_index: traces must be a finite 2-D array")
    big = a.max(axis=0) >= level
    if not big.any():
        raise MeasureError(f"read_index: no trace reaches {level * 1e3:.1f} mV")
    return int(np.argmax(big))


def separation_index(a, b, level: float) -> int:
    """First grid index where two decisions' imbalances stand level apart. A drawn slicer
    gives both the same early imbalance from its clock feed-through, which says nothing
    about the input, so a pair is read only once the input has moved them apart."""
    a = np.asarray(a, float)
    b = np.asarray(b, float)
    if a.ndim != 1 or a.shape != b.shape or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("separation_index: traces must be finite 1-D arrays of one length")
    apart = np.abs(b - a) >= level
    if not apart.any():
        raise MeasureError(f"separation_index: the pair never stands {level * 1e3:.1f} mV apart")
    return int(np.argmax(apart))


def zero_of_line(x1: float, y1: float, x2: float, y2: float, slope_sign: int = 0) -> float:
    """x where the line through (x1, y1) and (x2, y2) crosses zero. slope_sign, when not 0,
    is the sign the slope must have (a decision that moved the wrong way)."""
    if not all(np.isfinite([x1, y1, x2, y2])):
        raise MeasureError("zero_of_line: non-finite point")
    if x1 == x2:
        raise MeasureError("zero_of_line: both points at one x")
    slope = (y2 - y1) / (x2 - x1)
    if slope == 0 or (slope_sign and np.sign(slope) != slope_sign):
        raise MeasureError(f"zero_of_line: slope {slope:.4g} has the wrong sign")
    return x1 - y1 / slope


def resolve_time(t, ck, q, vdd: float, t_fall: float, one: bool, span: float) -> float:
    """Clock falling at half supply to Q valid for the expected decision (90 % for a one,
    10 % for a zero): rx_des takes Q alone."""
    tf = first_crossing(t, ck, 0.5 * vdd, -1, t_fall - 0.2e-9, t_fall + 0.2e-9, "CK")
    level, direction = (0.9, 1) if one else (0.1, -1)
    c = crossings(t, q, level * vdd, direction)
    c = c[(c > tf) & (c <= tf + span)]
    if not c.size:
        raise MeasureError(f"no valid {'one' if one else 'zero'} on Q within "
                           f"{span * 1e12:.0f} ps of the clock edge at {tf * 1e9:.3f} ns")
    return float(c[0] - tf)


# CLOCK PATH

def path_delay(t, ckp, ckn, vdd: float, t_first: float, periods: int, period: float,
               judged: int = 3, settle: float = 2e-12) -> float:
    """Settled delay from huixt/clockpath.py's bench source to the falling CKP and CKN edges:
    CKP follows the source's falling edges at t_first + (k + 1/2) period, CKN its rising edges
    at t_first + k period, k < periods. Each phase's last `judged` edges must agree within
    `settle`, and the delay is their mean over both phases. It must be shorter than a period."""
    if periods < judged or judged < 2:
        raise MeasureError(f"path_delay: {periods} periods cannot hold {judged} judged edges")
    delays = []
    for name, v, phase in (("CKP", ckp, 0.5), ("CKN", ckn, 0.0)):
        falls = crossings(t, v, 0.5 * vdd, -1)
        own = []
        for s in t_first + (np.arange(periods - judged, periods) + phase) * period:
            c = falls[(falls > s) & (falls < s + period)]
            if c.size == 0:
                raise MeasureError(f"path_delay: {name} does not fall within a period of the "
                                   f"source edge at {s * 1e9:.3f} ns")
            own.append(float(c[0] - s))
        if np.ptp(own) > settle:
            raise MeasureError(f"path_delay: {name} has not settled, delays "
                               f"{np.round(np.array(own) * 1e12, 1)} ps")
        delays += own
    return float(np.mean(delays))


# SAMPLING INSTANTS

def ui_offset(instants, ui_starts, period: float) -> tuple[np.ndarray, np.ndarray]:
    """For each instant, the time since the latest UI start before it, where the UIs
    start at each of ui_starts plus whole periods; and the index of that start."""
    x = np.atleast_1d(np.asarray(instants, float))
    s = np.atleast_1d(np.asarray(ui_starts, float))
    if x.size == 0 or s.size == 0 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(s))):
        raise MeasureError("ui_offset: no instants or UI starts, or a non-finite one")
    if not period > 0:
        raise MeasureError("ui_offset: period must be positive")
    d = np.mod(x[:, None] - s[None, :], period)
    k = np.argmin(d, axis=1)
    return d[np.arange(x.size), k], k


def spread_at(values) -> float:
    v = np.asarray(values, float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("spread: fewer than two finite values")
    return float(np.ptp(v))


def normalise_edge(samples, rising: bool) -> np.ndarray:
    """An edge scaled so that it runs exactly from its first sample to its last: 0 to 1
    when rising, 1 to 0 when falling."""
    s = np.asarray(samples, float)
    if s.ndim != 1 or s.size < 10 or not np.all(np.isfinite(s)):
        raise MeasureError("edge: need at least ten finite samples")
    a, b = float(s[0]), float(s[-1])
    if (b - a) * (1 if rising else -1) <= 0:
        raise MeasureError(f"edge: runs {a:.3g} to {b:.3g}, not {'up' if rising else 'down'}")
    return (s - a) / (b - a) if rising else (s - b) / (a - b)


def zero_crossing(xs, ys, slope_sign: int) -> float:
    """x where y, sampled at ascending xs, changes sign the way slope_sign says, by linear
    interpolation between the two points around it."""
    xs = np.asarray(xs, float)
    ys = np.asarray(ys, float)
    if xs.shape != ys.shape or xs.ndim != 1 or xs.size < 2:
        raise MeasureError("zero_crossing: need matching 1-D points, two or more")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise MeasureError("zero_crossing: non-finite point")
    if np.any(np.diff(xs) <= 0):
        raise MeasureError("zero_crossing: x must ascend")
    s = np.sign(ys) * slope_sign
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    wrong = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
    if k.size != 1 or wrong.size:
        raise MeasureError(f"zero_crossing: {k.size} sign changes the right way and "
                           f"{wrong.size} the wrong way, need exactly one")
    i = int(k[0])
    return zero_of_line(xs[i], ys[i], xs[i + 1], ys[i + 1], slope_sign)


def kick_and_ripple(vref_at, decisions, owner, dc: float, times=None) -> dict:
    """VREF at each sampling instant split into the kick of the decision before and the
    bit being sampled. vref_at[i] is VREF at instant i, decisions[i] the value decided there
    (0/1) and owner[i] the slicer (0/1) that decided it. From the second instant on, VREF - dc
    is fitted as c + kick[k] s(q[i-1]) + follow s(q[i]), with s(q) = +-1 and k the slicer of
    decision i-1, plus a straight line in the instants' times when they are given (VREF still
    settling in a short run). kick[k] is half the step after a one of slicer k against a zero
    (positive when a one lifts VREF), follow half the step while a one is sampled against a
    zero. The ripple is the peak-to-peak of what the kicks and the line leave, so it holds the
    follow; spread is what the whole fit leaves."""
    v = np.asarray(vref_at, float) - dc
    q = np.asarray(decisions, int)
    o = np.asarray(owner, int)
    if not (v.shape == q.shape == o.shape) or v.ndim != 1 or not np.all(np.isfinite(v)):
        raise MeasureError("kick: values, decisions and owners must be finite 1-D of one length")
    if np.any((q != 0) & (q != 1)) or np.any((o != 0) & (o != 1)):
        raise MeasureError("kick: decisions and owners must be 0 or 1")
    before, now, by = 2 * q[:-1] - 1, 2 * q[1:] - 1, o[:-1]
    for k in (0, 1):
        if np.unique(before[by == k]).size < 2:
            raise MeasureError(f"kick: slicer {k} needs decisions of both values")
    cols = [np.ones(now.size), before * (by == 0), before * (by == 1), now]
    if times is not None:
        t = np.asarray(times, float)
        if t.shape != v.shape or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
            raise MeasureError("kick: times must be finite, ascending and one per value")
        cols.append((t[1:] - t[1:].mean()) / max(np.ptp(t[1:]), 1e-15))
    cols = np.column_stack(cols)
    cond = np.linalg.cond(cols)
    if not cond <= KICK_CONDITION:
        raise MeasureError("kick: the pattern does not tell the bit sampled from the decision "
                           f"before (condition number {cond:.3g})")
    coef, *_ = np.linalg.lstsq(cols, v[1:], rcond=None)
    rest = v[1:] - cols[:, 1:3] @ coef[1:3] - cols[:, 4:] @ coef[4:]
    return {"kick": [float(coef[1]), float(coef[2])], "follow": float(coef[3]),
            "ripple": float(np.ptp(rest)), "spread": float(np.ptp(v[1:] - cols @ coef))}


def threshold_single(x: float, d: float, gain: float) -> float:
    """Threshold from one decision at input x whose imbalance d was read where the
    imbalance falls by gain per volt of input (gain < 0: a higher input decides one)."""
    if not all(np.isfinite([x, d, gain])):
        raise MeasureError("threshold_single: non-finite input")
    if not gain < 0:
        raise MeasureError(f"threshold_single: gain {gain:.4g} must be negative")
    return x - d / gain


def steepest_step(t, v, direction: int, t0: float, t1: float, before: float,
                  after: float) -> float:
    """The 50 % time of the steepest edge of the given direction inside [t0, t1]; its
    levels are taken `before` ahead of and `after` behind the steepest point."""
    t, v = _wave(t, v)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    m = np.nonzero((t >= t0) & (t <= t1))[0]
    if m.size < 3:
        raise MeasureError(f"no samples between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    slope = np.diff(v[m]) / np.diff(t[m]) * direction
    k = int(np.argmax(slope))
    tp = 0.5 * (t[m[k]] + t[m[k] + 1])
    lo, hi = value_at(t, v, [tp - before, tp + after])
    if (hi - lo) * direction <= 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} step near "
                           f"{tp * 1e9:.3f} ns")
    return first_crossing(t, v, 0.5 * (lo + hi), direction, tp - before, tp + after, "step")
