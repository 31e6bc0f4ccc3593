from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from huixt import wave


class BitsError(ValueError):
    """Waveforms that can't be read as bits, or bits that don't line up with those sent."""


def crossings(t, v, level: float, edge: str) -> np.ndarray:
    """Times where v crosses level ('rise', 'fall' or 'both'), linearly interpolated."""
    t, v = wave.checked(t, v, BitsError)
    above = v > level
    i = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[i + 1]
    if edge == "rise":
        i = i[rising]
    elif edge == "fall":
        i = i[~rising]
    elif edge != "both":
        raise BitsError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    f = (level - v[i]) / (v[i + 1] - v[i])
    return t[i] + f * (t[i + 1] - t[i])


def sample(t, v, instants) -> np.ndarray:
    """v at the given instants, linearly interpolated; every instant must lie inside t."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    x = np.asarray(instants, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BitsError("a waveform needs matching 1-D time and value arrays")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(x))):
        raise BitsError("non-finite waveform value or sampling instant")
    if x.size and (x.min() < t[0] or x.max() > t[-1]):
        raise BitsError("a sampling instant lies outside the waveform")
    return np.interp(x, t, v)


def logic(values, vdd: float, band: float = 0.25) -> list[int]:
    """Logic levels of sampled CMOS outputs: 1 above (1 - band) VDD, 0 below band VDD.
    A sample in between is no logic level and raises."""
    x = np.asarray(values, float)
    lo, hi = band * vdd, (1.0 - band) * vdd
    bad = np.nonzero((x > lo) & (x < hi))[0]
    if bad.size:
        raise BitsError(f"{bad.size} samples between {lo:.3g} V and {hi:.3g} V "
                        f"(first {x[bad[0]]:.3g} V at sample {bad[0]}): not a logic level")
    return [int(b) for b in (x >= hi)]


def words_from_waveforms(t, dout: list, wclk, vdd: float, edge: str = "fall",
                         delay: float = 0.0, t_from: float = 0.0) -> tuple[list[list[int]], np.ndarray]:
    """The words DOUT0..DOUT7 sampled at each `edge` of WCLK (plus `delay`) after t_from.
    Returns the words and their sampling instants."""
    if len(dout) != 8:
        raise BitsError(f"rx_des has 8 outputs, {len(dout)} given")
    wclk = np.asarray(wclk, float)
    tk = crossings(t, wclk, 0.5 * vdd, edge) + delay
    tk = tk[(tk >= t_from) & (tk <= np.asarray(t, float)[-1])]
    if tk.size == 0:
        raise BitsError("no WCLK edge to sample the words on")
    cols = [logic(sample(t, d, tk), vdd) for d in dout]
    words = [[cols[j][k] for j in range(8)] for k in range(tk.size)]
    return words, tk


def serial(words: list[list[int]]) -> list[int]:
    """The serial stream of 8-bit words, DOUT0 of the first word first."""
    out = []
    for w in words:
        if len(w) != 8 or any(b not in (0, 1) for b in w):
            raise BitsError(f"not an 8-bit word: {w!r}")
        out.extend(int(b) for b in w)
    return out


def swap_pairs(bits: list[int]) -> list[int]:
    """Swap bits 2k and 2k+1: the other pairing of the even and odd slicers."""
    if len(bits) % 2:
        raise BitsError("pairs need an even bit count")
    out = list(bits)
    out[0::2], out[1::2] = bits[1::2], bits[0::2]
    return out


@dataclass
class Comparison:
    errors: int
    bits: int
    offset: int      # index into the sent bits of the first received bit (line order)
    swapped: bool    # True when the even/odd pairs were swapped to line up


def compare(received: list[int], sent: list[int], min_bits: int = 127,
            max_error_frac: float = 0.2) -> Comparison:
    """Line the received stream up with the sent one and count errors.

    Every received bit is compared: the search runs over each offset o with
    received[i] against sent[o + i] for all i, in both pairings (as received, and with
    each pair swapped). The alignment with the fewest errors wins (the smaller offset,
    then the unswapped pairing, on a tie). Fewer than min_bits received bits, a sent
    sequence shorter than the received one, or a best alignment with more than
    max_error_frac of the bits in error (no plausible alignment) raises BitsError.
    """
    r = np.asarray(received)
    s = np.asarray(sent)
    for name, a in (("received", r), ("sent", s)):
        if a.ndim != 1 or not np.all((a == 0) | (a == 1)):
            raise BitsError(f"{name} bits must be a flat list of 0 and 1")
    n = r.size
    if n < min_bits:
        raise BitsError(f"only {n} received bits, {min_bits} needed")
    if n % 2:
        raise BitsError("received bits come in even/odd pairs: the count must be even")
    if s.size < n:
        raise BitsError(f"{s.size} sent bits cannot cover {n} received bits")
    best = None
    for swapped in (False, True):
        rr = np.asarray(swap_pairs(list(r))) if swapped else r
        for o in range(s.size - n + 1):
            e = int(np.count_nonzero(rr != s[o:o + n]))
            if best is None or e < best.errors:
                best = Comparison(e, n, o, swapped)
    if best.errors > max_error_frac * n:
        raise BitsError(f"no plausible alignment: best has {best.errors} errors in {n} bits "
                        f"(offset {best.offset}, pairs {'swapped' if best.swapped else 'as received'})")
    return best


def quiet_delay(t, dout: list, wclk, vdd: float, edge: str = "rise") -> float:
    """The delay after each WCLK `edge` at the middle of the widest gap between DOUT
    transitions (all outputs folded onto one word period): the safest sampling instant.
    Raises when WCLK has fewer than two edges or no DOUT ever changes."""
    tw = crossings(t, wclk, 0.5 * vdd, edge)
    if tw.size < 2:
        raise BitsError("WCLK has fewer than two edges: no word period")
    period = float(np.median(np.diff(tw)))
    ph = []
    for d in dout:
        for tc in crossings(t, d, 0.5 * vdd, "both"):
            if tw[0] <= tc:
                ph.append((tc - tw[0]) % period)
    if not ph:
        raise BitsError("no DOUT output ever changes: nothing to place the sampling on")
    ph = np.sort(np.asarray(ph))
    gaps = np.diff(np.concatenate((ph, [ph[0] + period])))
    k = int(np.argmax(gaps))
    return float((ph[k] + 0.5 * gaps[k]) % period)
