from __future__ import annotations

import numpy as np


class MeasureError(ValueError):
    """A waveform or response that cannot give the measurement."""


def _wave(t, v):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.size < 3 or v.shape != t.shape:
        raise MeasureError("time and value must be 1-D arrays of one length (>= 3)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _cross(t, v, i0, i1, level):
    """Time where v crosses `level` between samples i0 and i1 (linear)."""
    v0, v1 = v[i0], v[i1]
    return t[i0] + (level - v0) * (t[i1] - t[i0]) / (v1 - v0)


def fext_pulse(t, v, t_start: float, t_stop: float, baseline: float = 0.0) -> dict:
    """Peak (signed, from baseline), its time and full width at half peak, in [t_start, t_stop]."""
    t, v = _wave(t, v)
    if not t_start < t_stop:
        raise MeasureError("empty window")
    sel = np.nonzero((t >= t_start) & (t <= t_stop))[0]
    if sel.size < 3:
        raise MeasureError(f"fewer than 3 samples in [{t_start:g}, {t_stop:g}]")
    d = v[sel] - baseline
    m = int(np.argmax(np.abs(d)))
    peak = float(d[m])
    if peak == 0.0:
        raise MeasureError("no pulse in the window")
    s = np.sign(peak)
    half = abs(peak) / 2
    a = s * d                        # the pulse made positive
    lo = m
    while lo > 0 and a[lo] >= half:
        lo -= 1
    hi = m
    while hi < a.size - 1 and a[hi] >= half:
        hi += 1
    if a[lo] >= half or a[hi] >= half:
        raise MeasureError("the pulse does not fall to half its peak inside the window")
    tt = t[sel]
    t1 = _cross(tt, a, lo, lo + 1, half)
    t2 = _cross(tt, a, hi - 1, hi, half)
    return {"peak": peak, "t_peak": float(tt[m]), "width": float(t2 - t1)}


def fext_sign(peak_rise: float, peak_fall: float) -> int:
    """p: the victim's pulse sign for a rising aggressor edge (the falling edge mirrors it)."""
    if not (np.isfinite(peak_rise) and np.isfinite(peak_fall)) or peak_rise == 0:
        raise MeasureError("a crosstalk peak is zero or not finite")
    p = int(np.sign(peak_rise))
    if np.sign(peak_fall) != -p:
        raise MeasureError(f"rising-edge peak {peak_rise:g} and falling-edge peak "
                           f"{peak_fall:g} have the same sign")
    return p


def fft_response(x, dt: float, h_dc: float, f_ac, h_ac) -> np.ndarray:
    """y = irfft(rfft(x) * H) with H(0) = h_dc, H(f_k) = h_ac (f_k = k/(N dt)), 0 above."""
    x = np.asarray(x, float)
    f_ac = np.asarray(f_ac, float)
    h_ac = np.asarray(h_ac, complex)
    n = x.size
    if n < 8 or x.ndim != 1 or not np.all(np.isfinite(x)):
        raise MeasureError("input samples must be a finite 1-D array (>= 8)")
    if f_ac.ndim != 1 or f_ac.shape != h_ac.shape or f_ac.size < 2:
        raise MeasureError("ac frequencies and gains must be 1-D arrays of one length")
    if not (np.all(np.isfinite(h_ac)) and np.isfinite(h_dc)):
        raise MeasureError("the response holds a non-finite value")
    df = 1.0 / (n * dt)
    k = np.arange(1, f_ac.size + 1)
    if np.max(np.abs(f_ac - k * df)) > 1e-6 * df:
        raise MeasureError(f"ac points are not k / (N dt), k = 1..K (df = {df:g} Hz)")
    if f_ac.size > n // 2:
        raise MeasureError("more ac points than the record's spectrum")
    h = np.zeros(n // 2 + 1, complex)
    h[0] = h_dc
    h[1:f_ac.size + 1] = h_ac
    return np.fft.irfft(np.fft.rfft(x) * h, n)


def worst_diff_pct(t_a, a, t_b, b) -> float:
    """Worst |a - b| over the span both cover (a interpolated onto b's times), % of max |b|."""
    t_a, a = _wave(t_a, a)
    t_b, b = _wave(t_b, b)
    sel = (t_b >= t_a[0]) & (t_b <= t_a[-1])
    if np.count_nonzero(sel) < 3:
        raise MeasureError("the two waveforms share fewer than 3 samples")
    ref = np.max(np.abs(b[sel]))
    if ref == 0:
        raise MeasureError("reference waveform is zero")
    return float(100 * np.max(np.abs(np.interp(t_b[sel], t_a, a) - b[sel])) / ref)
