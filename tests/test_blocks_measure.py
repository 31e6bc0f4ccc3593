from __future__ import annotations

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from huixt import blockmeas as bm
from huixt.prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("blocks_bench", ROOT / "benches" / "blocks.py")
blocks = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(blocks)

VDD = 1.2


def ramp(t, t_mid, lo, hi, width):
    return lo + (hi - lo) * np.clip((t - t_mid) / width + 0.5, 0.0, 1.0)


# THEVENIN

def load_point(voc, r, r_load, v_load):
    """Voltage and current of a source (voc, r) into r_load to v_load."""
    i = (voc - v_load) / (r + r_load)
    return voc - r * i, i


def test_thevenin_of_a_divider_from_two_loads():
    # 1.2 V through 30 ohm, 200 ohm to ground: 1.0435 V behind 26.087 ohm
    voc, r = 1.2 * 200 / 230, 30 * 200 / 230
    a = load_point(voc, r, 50.0, 0.0)
    b = load_point(voc, r, 50.0, 0.12)
    got_voc, got_r = bm.thevenin(*a, *b)
    assert got_voc == pytest.approx(1.04348, abs=1e-5)
    assert got_r == pytest.approx(26.087, abs=1e-3)
    assert bm.thevenin(*b, *a) == pytest.approx((got_voc, got_r))


def test_thevenin_refuses_equal_currents():
    with pytest.raises(bm.MeasureError):
        bm.thevenin(0.5, 0.01, 0.6, 0.01)


def test_thevenin_refuses_a_negative_resistance():
    with pytest.raises(bm.MeasureError):
        bm.thevenin(0.5, 0.01, 0.6, 0.02)
    with pytest.raises(bm.MeasureError):
        bm.thevenin(0.5, float("nan"), 0.6, 0.02)


def test_parallel_part():
    assert bm.parallel_part(100.0 / 3.0, 50.0) == pytest.approx(100.0)
    assert bm.parallel_part(50.0, 50.0) == 1e9
    with pytest.raises(bm.MeasureError):
        bm.parallel_part(60.0, 50.0)
    with pytest.raises(bm.MeasureError):
        bm.parallel_part(-1.0, 50.0)


# EDGES

def test_open_circuit_edge_of_a_known_ramp():
    t = np.arange(0, 3e-9, 1e-12)
    voc = ramp(t, 1.03e-9, 0.0, 1.2, 60e-12) - ramp(t, 2.03e-9, 0.0, 1.2, 80e-12)
    r, r_load = 50.0, 50.0
    i = voc / (r + r_load)
    v = voc - r * i
    back = bm.open_circuit(v, i, r)
    assert np.max(np.abs(back - voc)) < 1e-12
    dt = 2e-12
    rise = bm.normalise_edge(bm.edge_samples(t, back, [0.8e-9], 0.0, 1.2, dt, 300), True)
    fall = bm.normalise_edge(bm.edge_samples(t, back, [1.8e-9], 0.0, 1.2, dt, 300), False)
    start, r_trim, f_trim = bm.trim_edges(rise, fall, tol=0.01)
    grid = 0.8e-9 + (start + np.arange(r_trim.size)) * dt
    # 50 % of the rise at the ramp's centre, 20-80 % in 0.6 of its 60 ps
    assert np.interp(0.5, r_trim, grid) == pytest.approx(1.03e-9, abs=0.5e-12)
    t20, t80 = np.interp([0.2, 0.8], r_trim, grid)
    assert t80 - t20 == pytest.approx(36e-12, abs=1e-12)
    # the fall is slower (80 ps) and starts later on the same grid
    f80, f20 = np.interp([0.8, 0.2], f_trim[::-1], grid[::-1])
    assert f20 - f80 == pytest.approx(48e-12, abs=1e-12)
    assert np.interp(0.5, f_trim[::-1], grid[::-1]) == pytest.approx(1.03e-9, abs=0.5e-12)


def test_edge_direction_is_checked():
    t = np.arange(0, 1e-9, 1e-12)
    v = ramp(t, 0.5e-9, 1.2, 0.0, 60e-12)                 # a fall
    s = bm.edge_samples(t, v, [0.3e-9], 0.0, 1.2, 2e-12, 200)
    with pytest.raises(bm.MeasureError):
        bm.normalise_edge(s, True)
    with pytest.raises(bm.MeasureError):
        bm.trim_edges(s, s)
    with pytest.raises(bm.MeasureError):
        bm.edge_samples(t, v, [0.9e-9], 0.0, 1.2, 2e-12, 200)   # window past the end


# SLICER DECISIONS

def test_threshold_from_a_pair_and_from_one_decision():
    th, g = 3.44e-3, -9.5                               # V, V of imbalance per V of input
    x1, x2 = -3.2e-3, 6.7e-3
    d1, d2 = g * (x1 - th), g * (x2 - th)
    assert bm.zero_of_line(x1, d1, x2, d2, -1) == pytest.approx(th, abs=1e-9)
    assert bm.zero_of_line(x2, d2, x1, d1, -1) == pytest.approx(th, abs=1e-9)
    assert bm.threshold_single(5e-3, g * (5e-3 - th), g) == pytest.approx(th, abs=1e-9)
    with pytest.raises(bm.MeasureError):
        bm.zero_of_line(x1, -d1, x2, -d2, -1)          # the decision moved the wrong way
    with pytest.raises(bm.MeasureError):
        bm.zero_of_line(x1, d1, x1, d2)
    with pytest.raises(bm.MeasureError):
        bm.threshold_single(5e-3, 0.01, 9.5)


def test_read_index_takes_the_larger_trace_in_either_order():
    tau = np.arange(0, 300) * 1e-12
    small = 1e-3 * np.exp(tau / 30e-12)
    large = -3e-3 * np.exp(tau / 30e-12)
    k = bm.read_index([small, large], 0.06)
    assert k == bm.read_index([large, small], 0.06)
    assert tau[k] == pytest.approx(30e-12 * np.log(20), abs=1.5e-12)
    with pytest.raises(bm.MeasureError):
        bm.read_index([small[:50], large[:50]], 0.06)


def feedthrough_pair(th, xa, xb):
    """Two decisions of a drawn slicer: an early clock feed-through bump of -65 mV common
    to both, then regeneration of the input against threshold th."""
    tau = np.arange(0, 500) * 1e-12
    bump = -0.065 * np.exp(-tau / 40e-12) * (1 - np.exp(-tau / 5e-12))
    grow = 0.4 * np.exp(tau / 50e-12)
    return bump - grow * (xa - th), bump - grow * (xb - th), grow


def test_pair_read_once_the_input_has_separated_it():
    th = -20e-3
    xa, xb = -7e-3, 17e-3                               # both above the threshold
    a, b, grow = feedthrough_pair(th, xa, xb)
    k = bm.separation_index(a, b, 0.06)
    assert k == bm.separation_index(b, a, 0.06)
    assert k == int(np.argmax(grow * 0.024 >= 0.06))
    assert bm.zero_of_line(xa, a[k], xb, b[k], -1) == pytest.approx(th, abs=3e-3)
    assert bm.zero_of_line(xb, b[k], xa, a[k], -1) == pytest.approx(th, abs=3e-3)

    # the largest imbalance reaches 60 mV on the bump, where the zero is far off
    early = bm.read_index([a, b], 0.06)
    assert early < k
    assert abs(bm.zero_of_line(xa, a[early], xb, b[early], -1) - th) > 20e-3


def test_pair_that_never_separates_fails():
    a, b, _ = feedthrough_pair(-20e-3, 5e-3, 5e-3)
    with pytest.raises(bm.MeasureError):
        bm.separation_index(a, b, 0.06)
    with pytest.raises(bm.MeasureError):
        bm.separation_index(a, b[:-1], 0.06)
    bad = a.copy()
    bad[7] = np.nan
    with pytest.raises(bm.MeasureError):
        bm.separation_index(bad, b, 0.06)


def test_aperture_from_a_known_step():
    # the slicer integrates the input over 10..30 ps after its clock edge
    def imbalance(ts):
        w = np.linspace(10e-12, 30e-12, 201)
        return float(np.mean(np.where(w >= ts, -1.0, 1.0)))
    steps = [-40e-12, 0.0, 40e-12]
    d = [imbalance(s) for s in steps]
    assert bm.zero_crossing(steps, d, 1) == pytest.approx(20e-12, abs=0.2e-12)
    with pytest.raises(bm.MeasureError):
        bm.zero_crossing(steps, [-x for x in d], 1)    # a step that lowers the imbalance
    with pytest.raises(bm.MeasureError):
        bm.zero_crossing(steps, [-1.0, 1.0, -1.0], 1)  # not one crossing
    with pytest.raises(bm.MeasureError):
        bm.zero_crossing(steps[::-1], d[::-1], 1)


def test_resolve_time_on_q():
    t = np.arange(0, 2.5e-9, 1e-12)
    ck = ramp(t, 0.625e-9, VDD, 0.0, 40e-12)
    q = ramp(t, 0.95e-9, 0.0, VDD, 50e-12)              # Q at 90 % 345 ps after the edge
    qb = ramp(t, 0.87e-9, VDD, 0.0, 50e-12)             # QB at 10 % 265 ps after it, not timed
    assert bm.resolve_time(t, ck, q, VDD, 0.625e-9, True, 0.75e-9) == \
        pytest.approx(345e-12, abs=1e-12)
    assert bm.resolve_time(t, ck, qb, VDD, 0.625e-9, False, 0.75e-9) == \
        pytest.approx(265e-12, abs=1e-12)
    with pytest.raises(bm.MeasureError):
        bm.resolve_time(t, ck, q, VDD, 0.625e-9, False, 0.75e-9)   # expected a zero
    with pytest.raises(bm.MeasureError):
        bm.resolve_time(t, ck, q, VDD, 0.625e-9, True, 0.2e-9)     # Q later than the span


# CLOCK PATH DELAY

PERIOD = 1.25e-9
FIRST = 1.25e-9
EARLY = [-20e-12, -8e-12, -3e-12, -1e-12, 0.0, 0.0, 0.0, 0.0]   # the path settling


def phase_wave(t, delay, phase, early):
    """A clock that falls `delay` after each source edge at FIRST + (k + phase) PERIOD, plus its
    k-th settling error, and rises half a period later; 20 ps edges."""
    v = np.full(t.size, VDD)
    for k, e in enumerate(early):
        fall = FIRST + (k + phase) * PERIOD + delay + e
        v = np.minimum(v, ramp(t, fall, VDD, 0.0, 20e-12) + ramp(t, fall + PERIOD / 2, 0.0, VDD, 20e-12))
    return v


def path_waves(ckp_delay=300e-12, ckn_delay=290e-12, early=EARLY, stop=FIRST + 8.2 * PERIOD):
    t = np.arange(0.0, stop, 1e-12)
    return t, phase_wave(t, ckp_delay, 0.5, early), phase_wave(t, ckn_delay, 0.0, early)


def test_path_delay_known_answer():
    t, ckp, ckn = path_waves()
    assert bm.path_delay(t, ckp, ckn, VDD, FIRST, 8, PERIOD) == pytest.approx(295e-12, abs=0.5e-12)
    t, ckp, ckn = path_waves(330e-12, 250e-12)
    assert bm.path_delay(t, ckp, ckn, VDD, FIRST, 8, PERIOD) == pytest.approx(290e-12, abs=0.5e-12)


def test_path_delay_with_swapped_phases_fails():
    # CKN's wave read as CKP falls half a period late, and its last edge never comes
    t, ckp, ckn = path_waves(stop=FIRST + 9 * PERIOD)
    with pytest.raises(bm.MeasureError, match="CKP does not fall"):
        bm.path_delay(t, ckn, ckp, VDD, FIRST, 8, PERIOD)


def test_path_delay_refuses_an_unsettled_path():
    t, ckp, ckn = path_waves(early=EARLY[:5] + [-6e-12, -3e-12, 0.0])
    with pytest.raises(bm.MeasureError, match="not settled"):
        bm.path_delay(t, ckp, ckn, VDD, FIRST, 8, PERIOD)
    assert bm.path_delay(t, ckp, ckn, VDD, FIRST, 8, PERIOD, judged=2, settle=4e-12) == \
        pytest.approx(295e-12 - 1.5e-12, abs=0.5e-12)


def test_path_delay_bad_inputs_fail():
    t, ckp, ckn = path_waves(stop=FIRST + 7.6 * PERIOD)     # the last CKP edge cut off
    with pytest.raises(bm.MeasureError, match="CKP does not fall"):
        bm.path_delay(t, ckp, ckn, VDD, FIRST, 8, PERIOD)
    t, ckp, ckn = path_waves()
    bad = ckn.copy()
    bad[4000] = np.nan
    with pytest.raises(bm.MeasureError):
        bm.path_delay(t, ckp, bad, VDD, FIRST, 8, PERIOD)
    with pytest.raises(bm.MeasureError):
        bm.path_delay(t, ckp, ckn, VDD, FIRST, 2, PERIOD)


# SAMPLING INSTANTS AND VREF

def test_ui_offset_in_either_order_of_starts():
    starts = [2.4873e-9, 8.1155e-9]                     # even and odd isolated rising edges
    inst = [2.4873e-9 + 3 * 1.25e-9 + 0.300e-9, 8.1155e-9 - 2 * 1.25e-9 + 0.310e-9]
    off, k = bm.ui_offset(inst, starts, 1.25e-9)
    assert off == pytest.approx([0.300e-9, 0.310e-9], abs=1e-15)
    assert list(k) == [0, 1]
    off2, k2 = bm.ui_offset(inst, starts[::-1], 1.25e-9)
    assert off2 == pytest.approx(off, abs=1e-15) and list(k2) == [1, 0]
    with pytest.raises(bm.MeasureError):
        bm.ui_offset([], starts, 1.25e-9)


def vref_samples(bits, kick, follow, dc=0.287, trend=0.0, noise=0.0, first_owner=0, seed=3):
    """VREF at each instant: a kick from the decision before (by its slicer), the bit being
    sampled, a straight line in time and uniform noise."""
    q = np.asarray(bits)
    owner = (np.arange(q.size) + first_owner) % 2
    s = 2 * q - 1
    times = 2.0e-9 + 0.625e-9 * np.arange(q.size)
    v = dc + 1e-3 + follow * s + trend * (times - times[0]) / 1e-9
    v[1:] += np.asarray(kick)[owner[:-1]] * s[:-1]
    v += np.random.default_rng(seed).uniform(-noise, noise, q.size)
    return v, q, owner, times


CLOCK_BITS = prbs7(16, blocks.CLOCK_SEED)


def test_kick_fit_known_answer():
    # a one of slicer 0 lifts the next instant 6 mV above a zero: kick 3 mV, half the step
    v, q, owner, times = vref_samples(CLOCK_BITS[:12], [3e-3, 2e-3], 6e-3, trend=-1e-3)
    fit = bm.kick_and_ripple(v, q, owner, 0.287, times=times)
    assert fit["kick"] == pytest.approx([3e-3, 2e-3], abs=1e-9)
    assert fit["follow"] == pytest.approx(6e-3, abs=1e-9)
    assert fit["spread"] == pytest.approx(0.0, abs=1e-9)
    assert fit["ripple"] == pytest.approx(12e-3, abs=1e-9)


@pytest.mark.parametrize("kick", [[2e-3, -0.5e-3], [-0.5e-3, 2e-3]])
@pytest.mark.parametrize("first_owner", [0, 1])
def test_kick_fit_each_slicer_in_both_orders(kick, first_owner):
    v, q, owner, times = vref_samples(CLOCK_BITS[:12], kick, 4e-3, noise=0.1e-3,
                                      first_owner=first_owner)
    fit = bm.kick_and_ripple(v, q, owner, 0.287, times=times)
    assert fit["kick"] == pytest.approx(kick, abs=0.25e-3)
    assert fit["follow"] == pytest.approx(4e-3, abs=0.25e-3)
    assert fit["ripple"] == pytest.approx(8e-3, abs=0.6e-3)


def test_kick_fit_swapped_sign():
    v, q, owner, times = vref_samples(CLOCK_BITS[:12], [3e-3, 2e-3], 5e-3)
    fit = bm.kick_and_ripple(v, q, owner, 0.287, times=times)
    flipped = bm.kick_and_ripple(v, 1 - q, owner, 0.287, times=times)
    assert flipped["kick"] == pytest.approx([-3e-3, -2e-3], abs=1e-9)
    assert flipped["follow"] == pytest.approx(-fit["follow"])


def test_kick_fit_without_times_keeps_the_trend_in_the_ripple():
    v, q, owner, times = vref_samples(CLOCK_BITS[:12], [3e-3, 2e-3], 0.0, trend=-1e-3)
    with_line = bm.kick_and_ripple(v, q, owner, 0.287, times=times)
    without = bm.kick_and_ripple(v, q, owner, 0.287)
    assert with_line["ripple"] == pytest.approx(0.0, abs=1e-9)
    assert without["ripple"] > 3e-3


def test_kick_fit_refuses_a_pattern_that_confounds_bit_and_decision():
    # 0011: the bit sampled after slicer 0 repeats its decision and after slicer 1 inverts it,
    # which once read as kicks of opposite sign
    bits = [1, 1, 0, 0] * 3
    v, q, owner, times = vref_samples(bits, [3e-3, 3e-3], 7e-3)
    with pytest.raises(bm.MeasureError, match="does not tell"):
        bm.kick_and_ripple(v, q, owner, 0.287, times=times)


def test_kick_fit_bad_inputs_fail():
    v, q, owner, times = vref_samples(CLOCK_BITS[:12], [3e-3, 2e-3], 5e-3)
    with pytest.raises(bm.MeasureError, match="both values"):
        bm.kick_and_ripple(v, np.where(owner == 0, 1, q), owner, 0.287)
    bad = v.copy()
    bad[4] = np.nan
    with pytest.raises(bm.MeasureError):
        bm.kick_and_ripple(bad, q, owner, 0.287)
    with pytest.raises(bm.MeasureError):
        bm.kick_and_ripple(v[:-1], q, owner, 0.287)
    with pytest.raises(bm.MeasureError):
        bm.kick_and_ripple(v, q, owner, 0.287, times=times[::-1])
    with pytest.raises(bm.MeasureError):
        bm.kick_and_ripple(v, q + 1, owner, 0.287)


# BENCH INPUTS

@pytest.mark.parametrize("name", ["blocks_garbled.dat", "blocks_truncated.dat", "blocks_nan.dat",
                                  "blocks_missing.dat"])
def test_bad_waveform_files_fail(name):
    with pytest.raises(blocks.BenchError):
        blocks.read(CASES, name[:-4], ["v(out)", "i(vgx)"])


def test_waveform_checks():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(bm.MeasureError):
        bm.crossings(t[::-1], t, 0.5e-9, 1)
    with pytest.raises(bm.MeasureError):
        bm.value_at(t, t, 2e-9)
    with pytest.raises(bm.MeasureError):
        bm.first_crossing(t, t * 1e9, 0.5, -1, 0, 1e-9)


def test_slicer_origin():
    drawn = ".subckt rx_slicer IN VREF CK\nXM1 a b c d sg13_lv_pmos w=1u\n.ends\n"
    schematic = drawn.replace(".ends", "XW a 0 cparasitic c=1f\n.ends")
    assert blocks.slicer_origin(schematic) == "schematic"
    assert blocks.slicer_origin(drawn) == "extracted"
    with pytest.raises(blocks.BenchError):
        blocks.slicer_origin(".subckt rx_des A B\n.ends\n")


def test_far_levels_of_the_channel():
    dc = {"v_high": 1.2, "v_low": 0.0, "r_up": 50.0, "r_down": 50.0}
    high, low = blocks.far_levels(dc, 50.0, 27.0)
    assert high == pytest.approx(1.2 * 50 / 106, rel=1e-4)
    assert low == 0.0
    hot, _ = blocks.far_levels(dc, 50.0, 125.0)
    assert hot < high


def test_trimmed_edges_end_exactly_settled():
    tau = np.arange(0, 600) * 2e-12
    rise = 1 - np.exp(-np.clip(tau - 100e-12, 0, None) / 40e-12)
    rise = bm.normalise_edge(rise, True)
    fall = bm.normalise_edge(1 - rise, False)
    start, r, f = bm.trim_edges(rise, fall, tol=0.01, tol_end=1e-3)
    assert r[-1] == 1.0 and f[-1] == 0.0
    assert abs(r[-3] - 1) <= 1e-3 and abs(r[-5] - 1) > 0.0
    # the edge leaves 1 % at sample 51 (102 ps), the cut keeps two samples before it
    assert start == 49


def test_steepest_step_picks_the_push_over_a_slow_tail():
    t = np.arange(0, 3e-9, 1e-12)
    tail = ramp(t, 0.6e-9, 0.0, 0.6, 0.8e-9)             # slow main edge, still moving
    push = ramp(t, 1.4e-9, 0.0, 0.09, 50e-12) - ramp(t, 2.025e-9, 0.0, 0.09, 50e-12)
    v = tail + push
    on = bm.steepest_step(t, v, 1, 1.0e-9, 1.9e-9, 0.1e-9, 0.1e-9)
    off = bm.steepest_step(t, v, -1, 1.6e-9, 2.5e-9, 0.1e-9, 0.1e-9)
    assert on == pytest.approx(1.4e-9, abs=3e-12)
    assert off == pytest.approx(2.025e-9, abs=3e-12)
    with pytest.raises(bm.MeasureError):
        bm.steepest_step(t, np.zeros_like(t), 1, 1.0e-9, 1.9e-9, 0.1e-9, 0.1e-9)


# RE-AIMED THRESHOLD PAIRS

def slicer_recs(threshold_mv, xs_mv, gain=-8.0, n=400):
    """Decision traces of a linear slicer whose imbalance grows with time in proportion to
    threshold - x (positive below the threshold): an unread settling decision at the first
    input, then one record per input, as Bench.pair_slots lays them out."""
    growth = np.linspace(0.0, 1.0, n)
    return [{"x": x * 1e-3, "trace": gain * (x - threshold_mv) * 1e-3 * growth * 40.0}
            for x in [xs_mv[0]] + list(xs_mv)]


def test_missed_pairs_aims_the_code_0_and_31_pairs_at_the_thresholds():
    recs = {k: slicer_recs(t, [-7.0, 17.0]) + slicer_recs(t + 30.0, [46.0, 70.0]) +
            slicer_recs(t - 33.0, [-64.0, -40.0]) for k, t in ((0, 4.0), (1, 6.0))}
    aims = blocks.Bench.missed_pairs(recs)
    assert aims[0] == pytest.approx(35e-3, abs=0.5e-3)     # mean of 34 and 36 mV
    assert aims[31] == pytest.approx(-28e-3, abs=0.5e-3)


def test_missed_pairs_leaves_pairs_that_straddle():
    recs = {k: slicer_recs(5.0, [-7.0, 17.0]) + slicer_recs(40.0, [30.0, 50.0]) +
            slicer_recs(-30.0, [-40.0, -20.0]) for k in (0, 1)}
    assert blocks.Bench.missed_pairs(recs) == {}


def test_missed_pairs_reaims_when_one_slicer_missed():
    recs = {0: slicer_recs(5.0, [-7.0, 17.0]) + slicer_recs(40.0, [30.0, 50.0]) +
            slicer_recs(-30.0, [-40.0, -20.0]),
            1: slicer_recs(5.0, [-7.0, 17.0]) + slicer_recs(56.0, [30.0, 50.0]) +
            slicer_recs(-30.0, [-40.0, -20.0])}
    aims = blocks.Bench.missed_pairs(recs)
    assert list(aims) == [0]
    assert aims[0] == pytest.approx(48e-3, abs=0.5e-3)


def test_pair_slots_lead_each_pair_with_a_settling_decision():
    slots = blocks.Bench.pair_slots({16: 5e-3, 0: 40e-3, 31: -30e-3})
    assert [s["code"] for s in slots] == [16] * 3 + [0] * 3 + [31] * 3
    assert [round(s["x"] * 1e3, 1) for s in slots[3:6]] == [28.0, 28.0, 52.0]


def test_profile_names_each_run_and_part():
    figs = {"runs": {"tx": {"cpu_s": 63.3, "points": 1817, "rejected": 30, "iterations": 6709,
                            "tran_iterations": 5600},
                     "vdc": {"cpu_s": 1.2}},
            "measure_cpu_s": 1.7, "cpu": {"link": 5.0, "training": 45.3, "eyes": 36.3}}
    ngspice, python = blocks.profile(figs).splitlines()
    assert ngspice == ("# ngspice cpu (s): tx 63.3 (1817+30 points, op 1109 iterations), "
                       "vdc 1.2")
    assert python == "# python cpu (s): measurements 1.7, link 5.0, training 45.3, eyes 36.3"


# TRIM SEQUENCE

@pytest.mark.parametrize("a, b, units", [(16, 0, 16), (0, 16, 16), (7, 8, 15), (24, 23, 15),
                                         (16, 31, 15), (3, 4, 7), (19, 20, 7), (0, 1, 1),
                                         (17, 15, 2), (15, 16, 1), (9, 9, 0)])
def test_units_switched(a, b, units):
    assert blocks.units_switched(a, b) == units


def test_slot_values_by_slicer():
    assert blocks.own(0.01, 0) == blocks.own(0.01, 1) == 0.01
    assert blocks.own([3, 28], 0) == 3
    assert blocks.own([3, 28], 1) == 28


def pair_records(spread_at: int):
    """Pairs at codes 16, 0 and 31 whose imbalances grow apart from spread_at ps after the
    edge (1 ps a sample), each pair 24 mV wide about its threshold, gain -5 V/V."""
    t = np.arange(500)
    grow = np.clip(t - spread_at + 1, 0, None) * 0.05
    recs = []
    for th in (0.5e-3, 33e-3, -33e-3):
        recs.append({"x": th - 12e-3, "trace": -5.0 * (-12e-3) * grow})
        for x in (th - 12e-3, th + 12e-3):
            recs.append({"x": x, "trace": -5.0 * (x - th) * grow})
    return recs


def test_read_must_come_before_the_other_slicers_trim_change():
    first = blocks.Bench.slicer_first(None, pair_records(120))
    assert first["idx"] * blocks.TRACE_STEP <= blocks.TRIM_AFTER - blocks.TRIM_GUARD
    assert first["th"][0] == pytest.approx(33e-3)
    assert first["th"][31] == pytest.approx(-33e-3)
    with pytest.raises(blocks.BenchError, match="trim change"):
        blocks.Bench.slicer_first(None, pair_records(230))


def test_slicer_run_needs_a_clock_path_delay():
    bench = object.__new__(blocks.Bench)
    bench.corner, bench.vdd, bench.header, bench.net, bench.parts = "ss_cold", 1.14, "", "", {}
    bench.delay = None
    with pytest.raises(blocks.BenchError, match="no clock path delay at ss_cold"):
        bench.slicer_run("trimcal1", 0.27, 0.5, blocks.Bench.pair_slots({16: 5e-3, 0: 30e-3, 31: -30e-3}))
