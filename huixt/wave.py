from __future__ import annotations

import numpy as np


def checked(t, v, error: type[Exception] = ValueError, min_points: int = 2,
            strict: bool = True):
    """Return t and v as float arrays, or raise `error` when they can't be a waveform:
    not 1-D, of unequal length, shorter than min_points, non-finite, or with time running
    backwards (with strict, also standing still)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < min_points:
        raise error(f"waveform: time and value must be 1-D arrays of one length (>= {min_points})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise error("waveform: holds a non-finite value")
    dt = np.diff(t)
    if np.any(dt <= 0) if strict else np.any(dt < 0):
        raise error("waveform: time is not increasing")
    return t, v
