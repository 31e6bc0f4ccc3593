"""Far-end crosstalk on a quiet victim against a made-up far end.

The victim moves between 20 and 570 mV with raised-cosine edges of 150 ps, 37 ps after the
nominal boundaries t0 + n*UI. Each aggressor edge adds a Gaussian pulse of sigma 20 ps centred
on the moved boundary, of height A_left or A_right times the edge's sign (+1 rising), so one
aggressor edge gives A and two edges the same way give twice it. A push, where asked, raises
a high victim by a step for the bit into which an aggressor rises, with raised-cosine edges of
100 ps on the bit's boundaries.
"""
import json
from pathlib import Path

import numpy as np
import pytest

from huixt import crosstalk, prbs

CASES = Path(__file__).resolve().parent / "cases"
UI = 625e-12
T0 = 1e-9
SHIFT = 37e-12
LOW, HIGH = 0.02, 0.57
LEVEL = 0.5 * (LOW + HIGH)
N = 128


def streams():
    return prbs.prbs7(N, prbs.SEED_VICTIM), prbs.prbs9(N, prbs.SEED_AGGR_L), \
        prbs.prbs11(N, prbs.SEED_AGGR_R)


def ramp(t, tb, edge):
    x = np.clip((t - tb) / edge + 0.5, 0.0, 1.0)
    return 0.5 * (1 - np.cos(np.pi * x))


def far_end(victim, left, right, a_left, a_right, a_low=None, push=0.0, step=2e-12):
    """a_low, where given, is the pulse of both aggressors while the victim is low."""
    t = np.arange(0.0, T0 + (len(victim) + 2) * UI, step)
    v = np.full(t.size, LOW if victim[0] == 0 else HIGH)
    for n in range(1, len(victim)):
        tb = T0 + n * UI + SHIFT
        if victim[n] != victim[n - 1]:
            v += (HIGH - LOW) * (victim[n] - victim[n - 1]) * ramp(t, tb, 150e-12)
        pulse = np.exp(-0.5 * ((t - tb) / 20e-12) ** 2)
        if a_low is not None and victim[n] == 0:
            v += a_low * (left[n] - left[n - 1] + right[n] - right[n - 1]) * pulse
        else:
            v += (a_left * (left[n] - left[n - 1]) + a_right * (right[n] - right[n - 1])) * pulse
        rising = int(left[n] > left[n - 1]) + int(right[n] > right[n - 1])
        if push and victim[n] == 1 and rising:
            v += push * rising * (ramp(t, tb, 100e-12) - ramp(t, tb + UI, 100e-12))
    return t, v


def measure(t, v, victim, left, right, hold=None):
    return crosstalk.quiet_victim(t, v, T0, UI, victim, left, right, LEVEL, hold=hold)


# ---- known answer
def test_equal_coupling_known_answer():
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, 0.012, 0.012)
    got = measure(t, v, vb, al, ar)
    assert got["per_edge"] == pytest.approx(0.012, abs=3e-4)
    assert got["worst"] == pytest.approx(0.012, abs=3e-4)
    assert got["phase"] == pytest.approx(SHIFT, abs=2e-12)
    assert abs(got["quiet"]) < 5e-4
    assert got["edges"] >= 20


def test_no_coupling_reads_near_zero():
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, 0.0, 0.0)
    got = measure(t, v, vb, al, ar)
    assert abs(got["per_edge"]) < 5e-4 and abs(got["worst"]) < 5e-4


def test_victim_levels_apart():
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, 0.012, 0.012, a_low=0.030)
    assert measure(t, v, vb, al, ar, hold=1)["per_edge"] == pytest.approx(0.012, abs=3e-4)
    assert measure(t, v, vb, al, ar, hold=0)["per_edge"] == pytest.approx(0.030, abs=3e-4)
    assert measure(t, v, vb, al, ar)["worst"] == pytest.approx(0.030, abs=3e-4)


def test_push_step_and_its_end():
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, -0.012, -0.012, push=0.030)
    high = measure(t, v, vb, al, ar, hold=1)
    assert high["worst"] == pytest.approx(0.030, abs=1e-3)
    assert high["quiet"] == pytest.approx(-0.030, abs=1e-3)
    low = measure(t, v, vb, al, ar, hold=0)
    assert low["per_edge"] == pytest.approx(-0.012, abs=3e-4)
    assert abs(low["quiet"]) < 5e-4


# ---- swapped sign and edge
def test_opposite_coupling_reads_negative():
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, -0.012, -0.012)
    assert measure(t, v, vb, al, ar)["per_edge"] == pytest.approx(-0.012, abs=3e-4)


def test_swapped_aggressor_edges_swap_the_sign():
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, 0.012, 0.012)
    got = measure(t, v, vb, [1 - b for b in al], [1 - b for b in ar])
    assert got["per_edge"] == pytest.approx(-0.012, abs=3e-4)


# ---- worst of unequal aggressors, both orders
@pytest.mark.parametrize("a_left, a_right", [(0.008, 0.015), (0.015, 0.008)])
def test_worst_is_the_stronger_aggressor(a_left, a_right):
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, a_left, a_right)
    got = measure(t, v, vb, al, ar)
    assert got["worst"] == pytest.approx(0.015, abs=3e-4)
    assert 0.008 < got["per_edge"] < 0.015


@pytest.mark.parametrize("a_left, a_right", [(0.010, -0.020), (-0.020, 0.010)])
def test_worst_keeps_its_sign(a_left, a_right):
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, a_left, a_right)
    assert measure(t, v, vb, al, ar)["worst"] == pytest.approx(-0.020, abs=3e-4)


# ---- missing or garbled input
def test_garbled_bits_fail():
    case = json.loads((CASES / "crosstalk_garbled.json").read_text())
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, 0.012, 0.012)
    for bad in case["bits"]:
        with pytest.raises(crosstalk.CrosstalkError):
            measure(t, v, bad["victim"], bad["left"], bad["right"])


def test_garbled_waveform_fails():
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, 0.012, 0.012)
    v[5000] = np.nan
    with pytest.raises(crosstalk.CrosstalkError):
        measure(t, v, vb, al, ar)
    with pytest.raises(crosstalk.CrosstalkError):
        measure(t[::-1], v[::-1], vb, al, ar)
    with pytest.raises(crosstalk.CrosstalkError):
        measure(t[:10], v[:11], vb, al, ar)


def test_waveform_shorter_than_the_bits_fails():
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, 0.012, 0.012)
    keep = t < T0 + 64 * UI
    with pytest.raises(crosstalk.CrosstalkError):
        measure(t[keep], v[keep], vb, al, ar)


def test_quiet_aggressors_or_victim_fail():
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, 0.012, 0.012)
    with pytest.raises(crosstalk.CrosstalkError):
        measure(t, v, vb, [0] * N, [0] * N)
    flat = np.full(t.size, LOW)
    with pytest.raises(crosstalk.CrosstalkError):
        measure(t, flat, [0] * N, al, ar)


def test_bad_ui_window_or_hold_fails():
    vb, al, ar = streams()
    t, v = far_end(vb, al, ar, 0.012, 0.012)
    with pytest.raises(crosstalk.CrosstalkError):
        crosstalk.quiet_victim(t, v, T0, -UI, vb, al, ar, LEVEL)
    with pytest.raises(crosstalk.CrosstalkError):
        crosstalk.quiet_victim(t, v, T0, UI, vb, al, ar, LEVEL, window=0.6)
    with pytest.raises(crosstalk.CrosstalkError):
        crosstalk.quiet_victim(t, v, T0, UI, vb, al, ar, LEVEL, hold=2)
