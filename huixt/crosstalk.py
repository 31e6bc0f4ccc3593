from __future__ import annotations

import numpy as np

from huixt import wave

WINDOW = 0.25           # half-width of the look about each bit boundary, in UI
MIN_EDGES = 4


class CrosstalkError(ValueError):
    """A waveform or bit lists that can't give the far-end crosstalk."""


def _bits(name: str, bits, n: int | None) -> np.ndarray:
    b = np.asarray(bits)
    if b.ndim != 1 or (n is not None and b.size != n):
        raise CrosstalkError(f"{name} bits must be one list as long as the victim's")
    if not np.all((b == 0) | (b == 1)):
        raise CrosstalkError(f"{name} bits must be 0 or 1")
    return b.astype(int)


def boundary_phase(t, v, t0: float, ui: float, victim, level: float) -> float:
    """Median offset of the victim's own crossings of level from the nominal bit boundaries
    t0 + n*ui, each looked for within half a UI of its boundary."""
    t, v = wave.checked(t, v, CrosstalkError)
    b = _bits("victim", victim, None)
    offsets = []
    for n in range(1, b.size):
        if b[n] == b[n - 1]:
            continue
        tb = t0 + n * ui
        inside = (t >= tb - ui / 2) & (t <= tb + ui / 2)
        tt, vv = t[inside], v[inside]
        above = vv > level
        k = np.nonzero(above[1:] != above[:-1])[0]
        k = k[above[k + 1] == bool(b[n])]
        if k.size == 0:
            continue
        i = k[np.argmin(np.abs(tt[k] - tb))]
        f = (level - vv[i]) / (vv[i + 1] - vv[i])
        offsets.append(tt[i] + f * (tt[i + 1] - tt[i]) - tb)
    if not offsets:
        raise CrosstalkError(f"the victim never crosses {level * 1e3:.1f} mV near its own edges")
    return float(np.median(offsets))


def quiet_victim(t, v, t0: float, ui: float, victim, left, right, level: float,
                 hold: int | None = None, window: float = WINDOW) -> dict:
    """Far-end crosstalk on the victim while it holds its bit (hold: only while it holds that
    bit). Bit n of the lists spans t0 + n*ui onwards, and the boundaries are moved to where
    the victim's own edges cross level. At each boundary n where the victim holds the same bit
    over n-2, n-1 and n, the largest excursion from the level at window*ui before the boundary
    is taken up to window*ui after it. Signed by the aggressors' net edge (positive when the
    victim moves with the aggressor) and divided by the number of edges, it is the crosstalk of
    one aggressor edge. Boundaries where neither aggressor moves give `quiet`, and those where
    the two move opposite ways are left out. Volts and seconds."""
    t, v = wave.checked(t, v, CrosstalkError)
    if not (ui > 0) or not (0 < window < 0.5) or not np.isfinite(t0) or not np.isfinite(level):
        raise CrosstalkError("UI, window, start and level must be finite, with 0 < window < 0.5")
    if hold not in (None, 0, 1):
        raise CrosstalkError(f"hold must be 0, 1 or None, not {hold!r}")
    vb = _bits("victim", victim, None)
    lb = _bits("left", left, vb.size)
    rb = _bits("right", right, vb.size)
    if vb.size < 4:
        raise CrosstalkError("the crosstalk needs at least 4 bits")
    phase = boundary_phase(t, v, t0, ui, vb, level)

    values, quiet = [], []
    for n in range(2, vb.size):
        if not vb[n] == vb[n - 1] == vb[n - 2] or (hold is not None and vb[n] != hold):
            continue
        step_l, step_r = lb[n] - lb[n - 1], rb[n] - rb[n - 1]
        net = step_l + step_r
        if net == 0 and step_l != 0:
            continue
        tb = t0 + n * ui + phase
        ta, tc = tb - window * ui, tb + window * ui
        if ta < t[0] or tc > t[-1]:
            raise CrosstalkError(f"the look about the boundary at {tb * 1e9:.3f} ns lies outside the waveform")
        inside = (t > ta) & (t < tc)
        excursion = np.concatenate((v[inside], [np.interp(tc, t, v)])) - np.interp(ta, t, v)
        x = float(excursion[np.argmax(np.abs(excursion))])
        if net == 0:
            quiet.append(x)
        else:
            values.append(x * np.sign(net) / abs(net))

    if len(values) < MIN_EDGES:
        raise CrosstalkError(f"{len(values)} aggressor edges on a quiet victim, fewer than {MIN_EDGES}")
    if not quiet:
        raise CrosstalkError("no boundary with the victim and both aggressors quiet")
    values, quiet = np.asarray(values), np.asarray(quiet)
    return {"per_edge": float(np.mean(values)),
            "worst": float(values[np.argmax(np.abs(values))]),
            "edges": int(values.size),
            "quiet": float(quiet[np.argmax(np.abs(quiet))]), "phase": phase}
