"""The eye against an analytic single-pole RC response of NRZ bits.

Bits of 0/1 V with ideal steps at k*T through tau = T/2 (a = exp(-T/tau) = exp(-2)). The
pattern 8 zeros, 1, 8 zeros, 8 ones, 0, 8 ones (repeated) holds an isolated one after a
long zero run and an isolated zero after a long one run; the history beyond 8 UIs is
below 1e-7. At a time s into the bit:
    worst one  = 1 - exp(-s/tau),  worst zero = exp(-s/tau)   ->  H(s) = 1 - 2 exp(-s/tau)
and a time x past the bit's end:
    H = 2 (1 - a) exp(-x/tau) - 1
so the eye opens at s = tau ln 2 and closes at x = tau ln(2 (1 - a)):
    width = T + tau ln(1 - a).
"""
import numpy as np
import pytest

from huixt import eye

T = 625e-12
TAU = T / 2
A = np.exp(-T / TAU)
PATTERN = [0] * 8 + [1] + [0] * 8 + [1] * 8 + [0] + [1] * 8


def rc_wave(pattern, periods=4, npts_ui=1000):
    bits = pattern * periods
    t = np.sort(np.concatenate((np.linspace(0, len(bits) * T, len(bits) * npts_ui),
                                np.random.default_rng(2).uniform(0, len(bits) * T, 999))))
    t = np.unique(t)
    v = np.zeros_like(t)
    prev = 0
    for k, b in enumerate(bits):
        if b != prev:
            d = t - k * T
            v += (b - prev) * np.where(d > 0, 1 - np.exp(-np.clip(d, 0, None) / TAU), 0.0)
            prev = b
    return t, v, bits


def centres(bits, s):
    """Instants s into each bit, for the bits after the first period (settled)."""
    n0 = len(PATTERN)
    k = np.arange(n0, len(bits) - 1)
    return k * T + s, [bits[i] for i in k]


def test_height_at_analytic_value():
    t, v, bits = rc_wave(PATTERN)
    for s in (0.5 * T, 0.8 * T):
        x, b = centres(bits, s)
        assert eye.height(t, v, x, b) == pytest.approx(1 - 2 * np.exp(-s / TAU), abs=2e-6)


def test_height_picks_the_worst_in_either_order():
    # the same pattern reversed puts the isolated zero first: the worst is found either way
    t, v, bits = rc_wave(PATTERN[::-1])
    x, b = centres(bits, 0.6 * T)
    assert eye.height(t, v, x, b) == pytest.approx(1 - 2 * np.exp(-0.6 * T / TAU), abs=2e-6)
    # unequal worst levels: isolated ones only (weak zeros after them), then isolated zeros only
    e = np.exp(-0.6 * T / TAU)
    for pat in ([0] * 8 + [1], [1] * 8 + [0]):
        t2, v2, bits2 = rc_wave(pat * 4)
        x2, b2 = centres(bits2, 0.6 * T)
        # the isolated bit reaches 1 - e from the far level; the bit after it starts (1 - a) away
        assert eye.height(t2, v2, x2, b2) == pytest.approx(1 - e - (1 - A) * e, abs=2e-6)


def test_width_at_analytic_value_and_sign_of_edges():
    t, v, bits = rc_wave(PATTERN)
    x, b = centres(bits, 0.8 * T)
    assert eye.width(t, v, x, b, T, step=T / 200) == pytest.approx(T + TAU * np.log(1 - A), rel=2e-3)
    # offsets: opening side early, closing side late
    h = eye.heights(t, v, x, b, [TAU * np.log(2) - 0.8 * T + 5e-12, TAU * np.log(2) - 0.8 * T - 5e-12])
    assert h[0] > 0 > h[1]


def test_closed_eye_is_negative_and_has_no_width():
    t, v, bits = rc_wave(PATTERN)
    x, b = centres(bits, 0.2 * T)                    # before the eye opens (s < tau ln 2)
    assert eye.height(t, v, x, b) == pytest.approx(1 - 2 * np.exp(-0.2 * T / TAU), abs=2e-6)
    assert eye.height(t, v, x, b) < 0
    assert eye.width(t, v, x, [1 - q for q in b], T) == 0.0     # bits inverted: closed


def test_fold_wraps_at_two_ui_from_the_phase():
    t = np.linspace(0, 20 * T, 4001)
    v = np.sin(2 * np.pi * t / (2 * T))
    x, y = eye.fold(t, v, T, phase=0.25 * T)
    ok = ~np.isnan(x)
    assert np.nanmin(x) >= 0 and np.nanmax(x) < 2 * T
    assert np.count_nonzero(~ok) == 10                          # one break per new trace
    assert y[ok] == pytest.approx(np.sin(2 * np.pi * (x[ok] + 0.25 * T) / (2 * T)), abs=1e-9)


def test_threshold_bits():
    t, v, bits = rc_wave(PATTERN)
    x, b = centres(bits, 0.8 * T)
    assert eye.threshold_bits(t, v, x, 0.5) == b


def test_plot_writes_a_small_png(tmp_path):
    t, v, bits = rc_wave(PATTERN)
    p = eye.plot(t, v, T, 0.3 * T, tmp_path / "eye.png", t0=len(PATTERN) * T, sample_at=0.5 * T,
                 vref=0.5, title="RC")
    data = p.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000


@pytest.mark.parametrize("case", ["len", "ones", "nan", "outside", "notbits"])
def test_bad_inputs_fail(case):
    t, v, bits = rc_wave(PATTERN, periods=2)
    x, b = centres(bits, 0.5 * T)
    if case == "len":
        b = b[:-1]
    elif case == "ones":
        b = [1] * len(b)
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "outside":
        x = x + 10 * len(bits) * T
    elif case == "notbits":
        b = [2] + b[1:]
    with pytest.raises(eye.EyeError):
        eye.height(t, v, x, b)
