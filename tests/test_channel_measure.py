"""Measurements of the channel checks (channel/measure.py) on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import measure  # noqa: E402
from channel.measure import MeasureError  # noqa: E402

T = np.arange(0, 4e-9, 1e-12)


def gauss(t0, amp, fwhm):
    s = fwhm / (2 * np.sqrt(2 * np.log(2)))
    return amp * np.exp(-0.5 * ((T - t0) / s) ** 2)


def test_fext_pulse_known_dip():
    v = gauss(1e-9, -0.045, 60e-12)
    p = measure.fext_pulse(T, v, 0.5e-9, 2e-9)
    assert p["peak"] == pytest.approx(-0.045, rel=1e-6)
    assert p["t_peak"] == pytest.approx(1e-9, abs=1e-12)
    assert p["width"] == pytest.approx(60e-12, rel=0.01)


def test_fext_pulse_baseline_and_sign_swap():
    v = 0.2 + gauss(1e-9, 0.03, 120e-12)
    p = measure.fext_pulse(T, v, 0.5e-9, 2e-9, baseline=0.2)
    assert p["peak"] == pytest.approx(0.03, rel=1e-6)
    assert p["width"] == pytest.approx(120e-12, rel=0.01)
    q = measure.fext_pulse(T, 0.4 - v, 0.5e-9, 2e-9, baseline=0.2)
    assert q["peak"] == pytest.approx(-0.03, rel=1e-6)


@pytest.mark.parametrize("first,second", [(-0.05, 0.02), (0.02, -0.05)])
def test_fext_pulse_takes_the_larger_in_either_order(first, second):
    v = gauss(1.0e-9, first, 50e-12) + gauss(1.5e-9, second, 50e-12)
    p = measure.fext_pulse(T, v, 0.5e-9, 2.5e-9)
    assert p["peak"] == pytest.approx(-0.05, rel=1e-3)
    assert p["t_peak"] == pytest.approx(1.0e-9 if first == -0.05 else 1.5e-9, abs=1e-12)


def test_fext_pulse_window_that_cuts_the_pulse_fails():
    v = gauss(1e-9, -0.045, 60e-12)
    with pytest.raises(MeasureError):
        measure.fext_pulse(T, v, 1.0e-9, 2e-9)


@pytest.mark.parametrize("t,v", [
    (T, np.zeros_like(T)),                              # no pulse
    (T[::-1], gauss(1e-9, -0.04, 60e-12)),              # time running backwards
    (T, np.where(T > 1e-9, np.nan, 0.0)),               # garbled samples
    (T[:2], np.zeros(2)),                               # too short
])
def test_fext_pulse_garbled_input_fails(t, v):
    with pytest.raises(MeasureError):
        measure.fext_pulse(t, v, 0.0, 3e-9)


def test_fext_sign():
    assert measure.fext_sign(-0.045, 0.044) == -1
    assert measure.fext_sign(0.045, -0.044) == 1
    with pytest.raises(MeasureError):
        measure.fext_sign(-0.045, -0.044)         # both edges pull the same way
    with pytest.raises(MeasureError):
        measure.fext_sign(float("nan"), 0.04)


def _step_input(n=1024, dt=1e-12):
    t = np.arange(n) * dt
    return t, np.clip((t - 100e-12) / 60e-12, 0, 1) - np.clip((t - 500e-12) / 60e-12, 0, 1)


def test_fft_response_known_delay_and_gain():
    t, x = _step_input()
    n, dt = x.size, 1e-12
    df = 1 / (n * dt)
    f = np.arange(1, n // 2 + 1) * df
    tau = 50e-12                                  # 50 samples
    y = measure.fft_response(x, dt, 0.5, f, 0.5 * np.exp(-2j * np.pi * f * tau))
    assert np.max(np.abs(y - 0.5 * np.roll(x, 50))) < 1e-9
    # the same delay the other way round is not the same answer
    z = measure.fft_response(x, dt, 0.5, f, 0.5 * np.exp(+2j * np.pi * f * tau))
    assert np.max(np.abs(z - 0.5 * np.roll(x, 50))) > 0.4


def test_fft_response_off_grid_or_garbled_fails():
    t, x = _step_input()
    n, dt = x.size, 1e-12
    df = 1 / (n * dt)
    f = np.arange(1, 101) * df
    with pytest.raises(MeasureError):
        measure.fft_response(x, dt, 1.0, f * 1.01, np.ones(100))
    with pytest.raises(MeasureError):
        measure.fft_response(x, dt, 1.0, f, np.ones(99))
    h = np.ones(100, complex)
    h[3] = np.nan
    with pytest.raises(MeasureError):
        measure.fft_response(x, dt, 1.0, f, h)


def test_worst_diff_pct_both_orders():
    t = np.linspace(0, 1e-9, 201)
    b = np.sin(2 * np.pi * t / 1e-9)
    a = b.copy()
    a[50] += 0.03
    a[150] -= 0.07
    assert measure.worst_diff_pct(t, a, t, b) == pytest.approx(7.0, rel=1e-6)
    a2 = b.copy()
    a2[50] -= 0.07
    a2[150] += 0.03
    assert measure.worst_diff_pct(t, a2, t, b) == pytest.approx(7.0, rel=1e-6)
    # referred to the second argument's peak: a doubled reference halves the share
    assert measure.worst_diff_pct(t, 2 * b + (a - b) * 2, t, 2 * b) == pytest.approx(7.0, rel=1e-6)


def test_worst_diff_pct_no_overlap_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.worst_diff_pct(t, t, t + 2e-9, t)
