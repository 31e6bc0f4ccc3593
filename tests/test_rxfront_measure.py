"""Measurement code of benches/rxfront.py on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import rxfront as rx  # noqa: E402
from huixt import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
T = rx.T_CK


def ramp(t, t0, t1, v0, v1):
    return np.interp(t, [t0, t1], [v0, v1])


# ---- crossings and levels ---------------------------------------------------------------------

def test_first_crossing_rising_and_falling():
    t = np.linspace(0, 1e-9, 1001)
    v = ramp(t, 0.2e-9, 0.4e-9, 0.0, 1.2)            # 50 % at 0.3 ns
    assert rx.first_crossing(t, v, 0.6, 1, 0, 1e-9) == pytest.approx(0.3e-9, abs=1e-13)
    w = 1.2 - v                                     # falling through 0.12 V at 0.38 ns
    assert rx.first_crossing(t, w, 0.12, -1, 0, 1e-9) == pytest.approx(0.38e-9, abs=1e-13)
    with pytest.raises(rx.BenchError):
        rx.first_crossing(t, v, 0.6, -1, 0, 1e-9)   # no falling edge on a rising ramp


def test_first_crossing_rejects_garbage():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(rx.BenchError):
        rx.first_crossing(t, np.full(10, 0.1), 0.6, 1, 0, 1e-9)
    with pytest.raises(rx.BenchError):
        rx.first_crossing(t[::-1], t, 0.5e-9, 1, 0, 1e-9)
    v = t.copy()
    v[3] = np.nan
    with pytest.raises(rx.BenchError):
        rx.first_crossing(t, v, 0.5e-9, 1, 0, 1e-9)


def test_logic_at_levels():
    t = np.array([0.0, 1e-9])
    assert rx.logic_at(t, np.array([1.15, 1.15]), 0.5e-9, VDD) == 1
    assert rx.logic_at(t, np.array([0.05, 0.05]), 0.5e-9, VDD) == 0
    with pytest.raises(rx.BenchError):
        rx.logic_at(t, np.array([0.6, 0.6]), 0.5e-9, VDD)      # not a valid level
    with pytest.raises(rx.BenchError):
        rx.logic_at(t, np.array([0.0, 0.0]), 2e-9, VDD)        # outside the waveform


# ---- resolve time -------------------------------------------------------------------------------

def latch_wave(t, tf, one, d_first, d_second):
    """CK falls at tf; the latch's first output moves at tf + d_first (10 ps edges), the
    second at tf + d_second. one: Q rises (second), QB falls (first)."""
    ck = np.where(t < tf, VDD, 0.0)
    early = ramp(t, tf + d_first - 5e-12, tf + d_first + 5e-12, 1.0, 0.0)
    late = ramp(t, tf + d_second - 5e-12, tf + d_second + 5e-12, 0.0, 1.0)
    if one:
        return ck, VDD * late, VDD * early
    return ck, VDD * early, VDD * late


def test_resolve_times_both_signs_known_answer():
    t = np.linspace(0, 2e-9, 20001)
    tf = 0.625e-9
    ck, q, qb = latch_wave(t, tf, True, 300e-12, 420e-12)
    first, qv = rx.resolve_times(t, ck, q, qb, VDD, [tf], [True])
    # QB to 10 % at 300 + 4 ps; Q to 90 % at 420 + 4 ps
    assert first[0] == pytest.approx(304e-12, abs=1e-12)
    assert qv[0] == pytest.approx(424e-12, abs=1e-12)
    ck, q, qb = latch_wave(t, tf, False, 250e-12, 380e-12)
    first, qv = rx.resolve_times(t, ck, q, qb, VDD, [tf], [False])
    assert first[0] == pytest.approx(254e-12, abs=1e-12)     # Q falls first
    assert qv[0] == pytest.approx(254e-12, abs=1e-12)


def test_resolve_times_wrong_sign_fails():
    t = np.linspace(0, 2e-9, 20001)
    ck, q, qb = latch_wave(t, 0.625e-9, True, 300e-12, 420e-12)
    with pytest.raises(rx.BenchError):
        rx.resolve_times(t, ck, q, qb, VDD, [0.625e-9], [False])


def two_decisions(t, first_is_one, d_a, d_b):
    """Decisions at 0.625 ns and 1.875 ns of opposite value; the first output of decision
    one moves after d_a, of decision two after d_b (the second output 100 ps later)."""
    tf1, tf2 = 0.625e-9, 1.875e-9
    ck = np.where(t < tf1, VDD, np.where(t < 1.25e-9, 0.0, np.where(t < tf2, VDD, 0.0)))
    e = lambda tc: ramp(t, tc - 5e-12, tc + 5e-12, 0.0, 1.0)      # 0 -> 1 step at tc
    one1 = first_is_one
    # latch starts in the opposite state of decision 1
    q0 = 0.0 if one1 else 1.0
    s1 = 1.0 if one1 else -1.0
    q = VDD * (q0 + s1 * e(tf1 + d_a + (100e-12 if one1 else 0)) - s1 * e(tf2 + d_b + (0 if one1 else 100e-12)))
    qb = VDD * ((1 - q0) - s1 * e(tf1 + d_a + (0 if one1 else 100e-12)) + s1 * e(tf2 + d_b + (100e-12 if one1 else 0)))
    return ck, q, qb, [tf1, tf2], [one1, not one1]


@pytest.mark.parametrize("first_is_one", [True, False])
def test_resolve_worst_in_both_orders(first_is_one):
    t = np.linspace(0, 3e-9, 30001)
    for d_a, d_b in ((200e-12, 350e-12), (350e-12, 200e-12)):
        ck, q, qb, tcs, ones = two_decisions(t, first_is_one, d_a, d_b)
        first, qv = rx.resolve_times(t, ck, q, qb, VDD, tcs, ones)
        assert max(first) == pytest.approx(354e-12, abs=1e-12)
        assert min(first) == pytest.approx(204e-12, abs=1e-12)
        # Q itself is 100 ps later on the decision that sets a one
        assert max(qv) == pytest.approx(max(d + (100e-12 if o else 0) for d, o in zip((d_a, d_b), ones)) + 4e-12, abs=1e-12)


# ---- settling, charge, ladder ---------------------------------------------------------------------

def test_settle_time_exponential():
    t = np.linspace(0, 30e-9, 30001)
    tau, t0 = 2e-9, 1e-9
    v = np.where(t < t0, 0.0, 0.7 * (1 - np.exp(-(t - t0) / tau)))
    tol = 0.7 * np.exp(-5.0)                      # reached 5 tau after the step
    got = rx.settle_time(t, v, t0, 29e-9, 0.7, tol)
    assert got == pytest.approx(5 * tau, rel=2e-3)
    with pytest.raises(rx.BenchError):            # not settled at the end of the window
        rx.settle_time(t, v, t0, 6e-9, 0.7, tol)


def test_edge_charge_known():
    t = np.linspace(0, 1e-9, 1001)
    i = np.where((t > 0.2e-9) & (t < 0.3e-9), 1e-3, 0.0)     # 1 mA for 100 ps = 0.1 pC
    assert rx.edge_charge(t, i, 0, 1e-9) == pytest.approx(1e-13, rel=2e-2)
    assert rx.edge_charge(t, -i, 0, 1e-9) == pytest.approx(-1e-13, rel=2e-2)


def test_ladder_figures_known_and_non_monotonic():
    v = VDD * (4 + np.arange(128)) / 218
    f = rx.ladder_figures(np.arange(128), v, VDD)
    assert f["vref_min_frac"] == pytest.approx(4 / 218)
    assert f["vref_max_frac"] == pytest.approx(131 / 218)
    assert f["vref_step_max_mv"] == pytest.approx(1200 / 218, rel=1e-9)
    assert f["vref_monotonic"] == 1.0
    w = v.copy()
    w[40], w[41] = w[41], w[40]
    g = rx.ladder_figures(np.arange(128), w, VDD)
    assert g["vref_monotonic"] == 0.0
    assert g["vref_step_min_mv"] < 0
    with pytest.raises(rx.BenchError):
        rx.ladder_figures(np.arange(127), v[:127], VDD)
    with pytest.raises(rx.BenchError):
        rx.ladder_figures(np.arange(128)[::-1], v, VDD)


# ---- threshold search ---------------------------------------------------------------------------------

def simulate_search(threshold, rounds=3):
    lo, hi = -0.09, 0.09
    for r in range(rounds):
        xs = rx.search_points(lo, hi, r == 0, 8 if r == 0 else 7)
        bits = [int(x > threshold) for x in xs]
        lo, hi = rx.next_bracket(lo, hi, xs, bits, r == 0)
    return lo, hi


@pytest.mark.parametrize("th", [-0.0513, 0.0, 0.0071, 0.0449, 0.0888])
def test_search_converges(th):
    lo, hi = simulate_search(th)
    assert lo <= th <= hi
    assert hi - lo < 0.41e-3                      # 180 mV / 7 / 8 / 8


def test_search_outside_window_and_non_monotonic():
    with pytest.raises(rx.BenchError):
        simulate_search(0.12)
    with pytest.raises(rx.BenchError):
        simulate_search(-0.12)
    with pytest.raises(rx.BenchError):
        rx.next_bracket(0, 1, [0.1, 0.2, 0.3], [0, 1, 0], False)
    with pytest.raises(rx.BenchError):
        rx.next_bracket(0, 1, [0.3, 0.2, 0.1], [0, 0, 1], False)
    with pytest.raises(rx.BenchError):
        rx.next_bracket(0, 1, [0.1, 0.2], [0, 1, 1], False)


# ---- trim figures ------------------------------------------------------------------------------------------

def thresholds(step_up, step_dn, offset=0.002):
    """Threshold per code: higher code lowers it, step_up per code below 16, step_dn above."""
    return {c: offset + (16 - c) * (step_up if c < 16 else step_dn) for c in rx.TRIM_CODES}


def test_trim_figures_known():
    f = rx.trim_figures(thresholds(3e-3, 2.5e-3))
    assert f["offset_mv"] == pytest.approx(2.0)
    assert f["trim_range_mv_pos"] == pytest.approx(48.0)
    assert f["trim_range_mv_neg"] == pytest.approx(-37.5)
    assert f["trim_step_max_mv"] == pytest.approx(3.0)
    assert f["trim_step_min_mv"] == pytest.approx(2.5)
    assert f["trim_monotonic"] == 1.0
    g = rx.trim_figures(thresholds(2.5e-3, 3e-3))   # the other order
    assert g["trim_step_max_mv"] == pytest.approx(3.0)
    assert g["trim_step_min_mv"] == pytest.approx(2.5)


def test_trim_figures_swapped_sign_and_missing():
    th = {c: -v for c, v in thresholds(3e-3, 3e-3, 0.0).items()}   # DAC moves the wrong way
    f = rx.trim_figures(th)
    assert f["trim_monotonic"] == 0.0
    assert f["trim_range_mv_pos"] < 0 < f["trim_range_mv_neg"]
    th = thresholds(3e-3, 3e-3)
    del th[16]
    with pytest.raises(rx.BenchError):
        rx.trim_figures(th)


def test_big_carry_step_is_caught():
    th = thresholds(3e-3, 3e-3)
    th[8] -= 6e-3                                  # 7 -> 8 step of 9 mV
    assert rx.trim_figures(th)["trim_step_max_mv"] == pytest.approx(9.0)


# ---- waveform files ---------------------------------------------------------------------------------------

def test_garbled_and_missing_waveform_fail():
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "rxfront_garbled.dat", ["ck", "q"])
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "rxfront_no_such_file.dat", ["ck", "q"])


def test_sources_and_codes():
    pts = rx.steps_pwl(0.0, [(1e-9, VDD), (2e-9, 0.0)])
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert rx.first_crossing(t, v, VDD / 2, 1, 0, 1.5e-9) == pytest.approx(1e-9)
    assert rx.first_crossing(t, v, VDD / 2, -1, 1.5e-9, 3e-9) == pytest.approx(2e-9)
    assert rx.code_bits(5, 7) == [1, 0, 1, 0, 0, 0, 0]
    assert rx.in_source_gain(50.0) == pytest.approx(0.5)


def test_vref_code_and_half_step():
    volts = 0.02 + 0.005 * np.arange(128)
    assert rx.vref_code(volts) == 56                # 0.300 V
    assert rx.vref_code(volts, 0.3024) == 56
    assert rx.vref_code(volts, 0.3026) == 57
    assert rx.vref_code(volts, 5.0) == 127
    assert rx.half_step(volts) == pytest.approx(2.5e-3)
    assert rx.half_step(0.02 + 0.010 * np.arange(128)) == pytest.approx(5e-3)


def test_vref_code_refuses_a_bad_sweep():
    volts = 0.02 + 0.005 * np.arange(128)
    with pytest.raises(rx.BenchError):
        rx.vref_code(volts[:127])
    bad = volts.copy()
    bad[40] = np.nan
    with pytest.raises(rx.BenchError):
        rx.vref_code(bad)
    with pytest.raises(rx.BenchError):
        rx.half_step(volts[::-1])                   # falling: not a sweep of rx_vref
