from __future__ import annotations

import numpy as np

LANES_PER_CLOCK = 16


class EnergyError(ValueError):
    """Waveforms or a window that can't give an energy."""


def energy(t, v, i, t0: float, t1: float) -> float:
    """Energy in joules delivered over [t0, t1] by a supply at voltage v with current i."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape or i.shape != t.shape:
        raise EnergyError("time, voltage and current must be 1-D arrays of one length (>= 2)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise EnergyError("a waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise EnergyError("time is not strictly increasing")
    if not (t1 > t0):
        raise EnergyError(f"empty window [{t0}, {t1}]")
    if t0 < t[0] or t1 > t[-1]:
        raise EnergyError(f"window [{t0:.4g}, {t1:.4g}] s is outside the waveform "
                          f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    p = v * i
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    pp = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    return float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)))


def per_bit(e_lane: float, e_clock: float, bits: int, lanes_per_clock: int = LANES_PER_CLOCK) -> float:
    """Energy per bit in joules: (E_lane + E_clock / lanes_per_clock) / bits."""
    for name, e in (("lane", e_lane), ("clock", e_clock)):
        if not np.isfinite(e):
            raise EnergyError(f"{name} energy is not finite")
    if e_lane <= 0 or e_clock < 0:
        raise EnergyError(f"a supply that gives back energy (lane {e_lane:.4g} J, clock {e_clock:.4g} J): "
                          "check the current's sign")
    if not isinstance(bits, (int, np.integer)) or bits <= 0:
        raise EnergyError(f"bit count must be a positive integer, not {bits!r}")
    return (e_lane + e_clock / lanes_per_clock) / bits
