from __future__ import annotations

from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np

from huixt import wave


class EyeError(ValueError):
    """A waveform or a bit list that can't give an eye."""


def _wave(t, v):
    return wave.checked(t, v, EyeError)


def fold(t, v, ui: float, phase: float, span: int = 2, t0: float | None = None,
         t1: float | None = None):
    """Traces of `span` UIs: x = (t - phase) mod (span * ui), NaN between traces so a
    line plot breaks at each wrap. Only points in [t0, t1] (default: all)."""
    t, v = _wave(t, v)
    if not (ui > 0) or span < 1:
        raise EyeError("UI must be positive and span at least 1")
    keep = np.ones(t.size, bool)
    if t0 is not None:
        keep &= t >= t0
    if t1 is not None:
        keep &= t <= t1
    t, v = t[keep], v[keep]
    if t.size < 2:
        raise EyeError("no waveform inside the window")
    period = span * ui
    k = np.floor((t - phase) / period)
    x = (t - phase) - k * period
    wrap = x >= period                      # rounding at an exact multiple of the period
    x[wrap] -= period
    k[wrap] += 1
    brk = np.nonzero(np.diff(k) != 0)[0] + 1
    return np.insert(x, brk, np.nan), np.insert(v, brk, np.nan)


def _classes(bits, n):
    b = np.asarray(bits)
    if b.ndim != 1 or b.size != n:
        raise EyeError(f"{b.size} bits for {n} sampling instants")
    if not np.all((b == 0) | (b == 1)):
        raise EyeError("bits must be 0 or 1")
    ones, zeros = b == 1, b == 0
    if not ones.any() or not zeros.any():
        raise EyeError("an eye needs both ones and zeros")
    return ones, zeros


def heights(t, v, instants, bits, offsets) -> np.ndarray:
    """Eye height H(offset) for each offset, from samples at instants + offset."""
    t, v = _wave(t, v)
    x = np.asarray(instants, float)
    ones, zeros = _classes(bits, x.size)
    out = []
    for d in np.atleast_1d(np.asarray(offsets, float)):
        tk = x + d
        if tk.min() < t[0] or tk.max() > t[-1]:
            raise EyeError("a sampling instant lies outside the waveform")
        s = np.interp(tk, t, v)
        out.append(s[ones].min() - s[zeros].max())
    return np.asarray(out)


def height(t, v, instants, bits) -> float:
    """Eye height at the sampling instants themselves (volts; negative = closed)."""
    return float(heights(t, v, instants, bits, [0.0])[0])


def width(t, v, instants, bits, ui: float, step: float | None = None) -> float:
    """Eye width: the offsets around 0 (within +-ui/2) where H > 0, stepping by `step`
    (default ui/100) and refined by linear interpolation at each edge. 0 when H(0) <= 0."""
    if not (ui > 0):
        raise EyeError("UI must be positive")
    step = ui / 100 if step is None else step
    n = int(round(0.5 * ui / step))
    offs = np.arange(-n, n + 1) * step
    h = heights(t, v, instants, bits, offs)
    c = n
    if h[c] <= 0:
        return 0.0
    hi = c
    while hi + 1 < h.size and h[hi + 1] > 0:
        hi += 1
    lo = c
    while lo - 1 >= 0 and h[lo - 1] > 0:
        lo -= 1
    right = offs[hi] if hi + 1 == h.size else offs[hi] + step * h[hi] / (h[hi] - h[hi + 1])
    left = offs[lo] if lo == 0 else offs[lo] - step * h[lo] / (h[lo] - h[lo - 1])
    return float(right - left)


def threshold_bits(t, v, instants, vth: float) -> list[int]:
    """Bits decided from the waveform against vth at the instants (for lining them up
    with those sent; the eye itself is measured against the sent bits)."""
    t, v = _wave(t, v)
    x = np.asarray(instants, float)
    if x.size == 0 or x.min() < t[0] or x.max() > t[-1]:
        raise EyeError("sampling instants missing or outside the waveform")
    return [int(s > vth) for s in np.interp(x, t, v)]


def plot(t, v, ui: float, phase: float, path, t0: float | None = None,
         t1: float | None = None, sample_at: float | None = None, vref: float | None = None,
         title: str = "") -> Path:
    """Write a small PNG of the eye folded over two UIs; sample_at (an offset into the
    fold) and vref are marked."""
    x, y = fold(t, v, ui, phase, 2, t0, t1)
    fig, ax = plt.subplots(figsize=(4.0, 2.8), dpi=90)
    ax.plot(x * 1e12, y * 1e3, lw=0.6, color="tab:blue")
    if sample_at is not None:
        for k in (0, 1):
            ax.axvline((sample_at + k * ui) * 1e12, color="tab:red", lw=0.8, ls="--")
    if vref is not None:
        ax.axhline(vref * 1e3, color="tab:gray", lw=0.8, ls=":")
    ax.set_xlim(0, 2 * ui * 1e12)
    ax.set_xlabel("time in fold (ps)")
    ax.set_ylabel("mV")
    if title:
        ax.set_title(title, fontsize=9)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path
