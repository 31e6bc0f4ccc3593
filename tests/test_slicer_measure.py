import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import slicer as sl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
T = sl.T

HEADER = """* typ
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1
.temp 25
"""


# CORNER HEADER

def test_mismatch_header_swaps_five_libraries_and_sets_the_seed():
    out = sl.mismatch_header(HEADER, 7)
    assert "mos_tt_mismatch" in out and "res_typ_mismatch" in out and "hbt_typ_mismatch" in out
    assert out.count("_mismatch") == 5
    assert "dio_tt\n" in out
    assert ".option seed=7" in out and ".option seed=1\n" not in out


def test_mismatch_header_of_a_mismatch_header_is_unchanged():
    once = sl.mismatch_header(HEADER, 3)
    assert sl.mismatch_header(once, 3) == once


@pytest.mark.parametrize("garble", [
    lambda h: h.replace(".option seed=1\n", ""),
    lambda h: h.replace(".lib /kit/models/cornerCAP.lib cap_typ\n", ""),
    lambda h: "",
])
def test_mismatch_header_refuses_a_garbled_header(garble):
    with pytest.raises(sl.BenchError):
        sl.mismatch_header(garble(HEADER), 2)


# DECISIONS

def q_wave(levels, step=T):
    """Q holding each level for one period, 40 ps edges."""
    t, v = [0.0], [levels[0] * VDD]
    for i, lv in enumerate(levels[1:], 1):
        t += [i * step - 20e-12, i * step + 20e-12]
        v += [v[-1], lv * VDD]
    t.append(len(levels) * step)
    v.append(v[-1])
    return np.array(t), np.array(v)


def test_read_decisions_known_answer():
    t, q = q_wave([0, 1, 1, 0])
    assert sl.read_decisions(t, q, [0.5 * T, 1.5 * T, 2.5 * T, 3.5 * T], VDD) == [0, 1, 1, 0]


def test_read_decisions_refuses_a_level_between_the_rails():
    t, q = q_wave([0, 0.5, 1])
    with pytest.raises(sl.BenchError):
        sl.read_decisions(t, q, [1.5 * T], VDD)


def test_read_decisions_refuses_an_instant_outside_the_wave():
    t, q = q_wave([0, 1])
    with pytest.raises(sl.BenchError):
        sl.read_decisions(t, q, [5 * T], VDD)


def test_first_one():
    assert sl.first_one([0, 0, 1, 1]) == 2
    assert sl.first_one([0, 0, 0]) == 32
    assert sl.first_one([1, 0]) == 0


# PAIR THRESHOLD

def imbalance_wave(edges, inputs, threshold, gain=-8.0, tau=60e-12):
    """OP - ON after each clock edge: gain * (x - threshold) growing with tau, zero before
    the edge and again 0.6 ns after it."""
    t = np.arange(0, edges[-1] + 1e-9, 1e-12)
    d = np.zeros_like(t)
    for e, x in zip(edges, inputs):
        m = (t >= e) & (t < e + 0.6e-9)
        d[m] = gain * (x - threshold) * np.exp((t[m] - e) / tau)
    return t, d


@pytest.mark.parametrize("threshold", [3e-3, -4.5e-3])
def test_pair_threshold_known_answer(threshold):
    edges = [0.625e-9, 1.875e-9]
    inputs = [-10e-3, 16e-3]
    t, d = imbalance_wave(edges, inputs, threshold)
    assert sl.pair_threshold(t, d, edges, inputs) == pytest.approx(threshold, abs=0.05e-3)


def test_pair_threshold_reads_past_a_common_clock_bump():
    # both decisions start with the same -90 mV bump, which alone would reach READ_MV first
    edges = [0.625e-9, 1.875e-9]
    inputs = [0.0, 6e-3]
    t = np.arange(0, 3e-9, 1e-12)
    d = np.zeros_like(t)
    for e, x in zip(edges, inputs):
        m = (t >= e) & (t < e + 0.6e-9)
        d[m] = -8.0 * (x - 3e-3) * np.expm1((t[m] - e) / 60e-12) - 0.09 * np.exp(-(t[m] - e) / 8e-12)
    assert sl.pair_threshold(t, d, edges, inputs) == pytest.approx(3e-3, abs=0.1e-3)


def test_pair_threshold_in_both_orders():
    edges = [0.625e-9, 1.875e-9]
    t, d = imbalance_wave(edges, [16e-3, -10e-3], 2e-3)
    assert sl.pair_threshold(t, d, edges, [16e-3, -10e-3]) == pytest.approx(2e-3, abs=0.05e-3)


def test_pair_threshold_refuses_an_imbalance_that_rises_with_the_input():
    edges = [0.625e-9, 1.875e-9]
    inputs = [-10e-3, 16e-3]
    t, d = imbalance_wave(edges, inputs, 3e-3, gain=8.0)
    with pytest.raises(sl.BenchError):
        sl.pair_threshold(t, d, edges, inputs)


def test_pair_threshold_refuses_a_flat_imbalance():
    edges = [0.625e-9, 1.875e-9]
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(sl.BenchError):
        sl.pair_threshold(t, np.zeros_like(t), edges, [-10e-3, 16e-3])


def test_pair_threshold_needs_two_decisions():
    t, d = imbalance_wave([0.625e-9], [1e-3], 0.0)
    with pytest.raises(sl.BenchError):
        sl.pair_threshold(t, d, [0.625e-9], [1e-3])


# RESOLVE

def resolve_waves(delays, ones):
    """CK falling at (j + 1/2) T; after each fall Q swings linearly over 100 ps to the decision,
    90 % of the swing done `delay` after the fall; QB is its complement."""
    t = np.arange(0, (len(delays) + 1) * T, 1e-12)
    ck = np.where(np.mod(t, T) < 0.5 * T, VDD, 0.0)
    q = np.zeros_like(t)
    level = 0
    for j, (delay, one) in enumerate(zip(delays, ones)):
        tf = (j + 0.5) * T
        span = 100e-12
        start = tf + delay - 0.9 * span
        m = t >= start
        ramp = np.clip((t[m] - start) / span, 0, 1)
        new = 1 if one else 0
        q[m] = (level + (new - level) * ramp) * VDD
        level = new
    return t, ck, q, VDD - q


def test_q_resolve_known_answer_for_a_one_and_a_zero():
    t, ck, q, _ = resolve_waves([300e-12, 420e-12], [True, False])
    assert sl.q_resolve(t, ck, q, VDD, 0.5 * T, True, 0.6 * T) == pytest.approx(300e-12, abs=2e-12)
    assert sl.q_resolve(t, ck, q, VDD, 1.5 * T, False, 0.6 * T) == pytest.approx(420e-12, abs=2e-12)


def test_q_resolve_times_q_not_qb():
    # QB falls for a one, so timed on QB the one would find no rising 90 % crossing
    t, ck, q, qb = resolve_waves([300e-12], [True])
    with pytest.raises(sl.BenchError):
        sl.q_resolve(t, ck, qb, VDD, 0.5 * T, True, 0.6 * T)


def test_q_resolve_catches_a_swapped_sign():
    t, ck, q, _ = resolve_waves([300e-12, 300e-12], [True, False])
    with pytest.raises(sl.BenchError):
        sl.q_resolve(t, ck, q, VDD, 0.5 * T, False, 0.6 * T)


def test_q_resolve_catches_a_swapped_clock_edge():
    # timed from the rising clock edge, the first one's Q would come 325 ps early; the falling
    # edge is asked for, and none lies near a rising one
    t, ck, q, _ = resolve_waves([300e-12, 300e-12], [True, False])
    with pytest.raises(sl.BenchError):
        sl.q_resolve(t, VDD - ck, q, VDD, 1.0 * T, True, 0.6 * T)
    assert sl.q_resolve(t, ck, q, VDD, 0.5 * T, True, 0.6 * T) == pytest.approx(300e-12, abs=2e-12)


def test_worst_resolve_picks_the_slowest_in_both_orders():
    for delays in ([300e-12, 450e-12, 320e-12], [450e-12, 300e-12, 320e-12]):
        ones = [True, False, True]
        t, ck, q, _ = resolve_waves(delays, ones)
        got = sl.worst_resolve(t, ck, q, VDD, [(j + 0.5) * T for j in range(3)], ones)
        assert got == pytest.approx(450e-12, abs=2e-12)


def test_worst_resolve_takes_the_slower_of_a_one_and_a_zero_in_both_orders():
    ones = [True, False]
    for delays in ([250e-12, 520e-12], [520e-12, 250e-12]):
        t, ck, q, _ = resolve_waves(delays, ones)
        got = sl.worst_resolve(t, ck, q, VDD, [0.5 * T, 1.5 * T], ones)
        assert got == pytest.approx(520e-12, abs=2e-12)


def test_worst_resolve_refuses_a_wrong_decision():
    ones = [True, False]
    t, ck, q, _ = resolve_waves([300e-12, 300e-12], ones)
    with pytest.raises(sl.BenchError):
        sl.worst_resolve(t, ck, q, VDD, [0.5 * T, 1.5 * T], [True, True])


def test_worst_resolve_refuses_no_decision():
    t, ck, q, _ = resolve_waves([300e-12], [True])
    with pytest.raises(sl.BenchError):
        sl.worst_resolve(t, ck, q, VDD, [], [])


def test_worst_resolve_refuses_a_garbled_wave():
    t, ck, q, _ = resolve_waves([300e-12], [True])
    with pytest.raises(sl.BenchError):
        sl.worst_resolve(t, ck, q[:-5], VDD, [0.5 * T], [True])
    q = q.copy()
    q[len(q) // 2] = np.nan
    with pytest.raises(sl.BenchError):
        sl.worst_resolve(t, ck, q, VDD, [0.5 * T], [True])


# DOUBLE FIRES AT THE THRESHOLD

def fire_waves(ss_peak, rr_peak):
    """CK falling at T/2; SS and RR each rise to their peak 200 ps later and fall back."""
    t = np.arange(0, 2 * T, 1e-12)
    bump = np.exp(-((t - 0.5 * T - 200e-12) / 60e-12) ** 2)
    return t, ss_peak * bump, rr_peak * bump


@pytest.mark.parametrize("ss_peak, rr_peak, both", [
    (VDD, VDD, True), (VDD, 0.2, False), (0.2, VDD, False), (0.62 * VDD, 0.55 * VDD, True),
    (0.62 * VDD, 0.45 * VDD, False), (0.45 * VDD, 0.62 * VDD, False)])
def test_double_fire_needs_both_past_half_supply_in_both_orders(ss_peak, rr_peak, both):
    t, ss, rr = fire_waves(ss_peak, rr_peak)
    assert sl.double_fire(t, ss, rr, VDD, 0.5 * T, 0.5 * T) is both


def test_double_fire_looks_only_after_its_own_edge():
    t, ss, rr = fire_waves(VDD, VDD)
    assert sl.double_fire(t, ss, rr, VDD, 1.2 * T, 0.5 * T) is False


def test_double_fire_refuses_garbled_waves():
    t, ss, rr = fire_waves(VDD, VDD)
    with pytest.raises(sl.BenchError):
        sl.double_fire(t, ss[:-3], rr, VDD, 0.5 * T, 0.5 * T)
    with pytest.raises(sl.BenchError):
        sl.double_fire(t, ss, rr, VDD, 3 * T, 0.5 * T)
    bad = rr.copy()
    bad[100] = np.inf
    with pytest.raises(sl.BenchError):
        sl.double_fire(t, ss, bad, VDD, 0.5 * T, 0.5 * T)


def test_loser_peak_known_answer_in_both_orders():
    t = np.arange(0, 2 * T, 1e-12)
    bump = 0.5 * np.exp(-((t - 0.5 * T - 150e-12) / 50e-12) ** 2)
    rise = np.clip((t - 0.5 * T - 100e-12) / 100e-12, 0, 1) * VDD
    assert sl.loser_peak(t, bump, rise, 0.5 * T, 0.5 * T) == pytest.approx(0.5, abs=1e-3)
    assert sl.loser_peak(t, rise, bump, 0.5 * T, 0.5 * T) == pytest.approx(0.5, abs=1e-3)


def test_trip_figures_count_double_fires():
    trip = [{"double": False, "loser_peak": 0.52}, {"double": True, "loser_peak": 0.61},
            {"double": False, "loser_peak": 0.50}]
    assert sl.trip_figures(trip) == {"double_fires": 1.0, "at_threshold": 3.0,
                                     "loser_peak_v": 0.61}


def test_trip_figures_refuse_no_decision_or_a_garbled_one():
    with pytest.raises(sl.BenchError):
        sl.trip_figures([])
    with pytest.raises(sl.BenchError):
        sl.trip_figures([{"double": False}])


# SEARCH

def run_search(step):
    lo, hi, asked = -1, 32, []
    while (code := sl.search_code(lo, hi)) is not None:
        asked.append(code)
        lo, hi = sl.search_update(lo, hi, code, int(code >= step))
    return hi, asked


@pytest.mark.parametrize("step", [0, 1, 13, 16, 17, 31, 32])
def test_search_finds_the_lowest_one_in_six_rounds(step):
    hi, asked = run_search(step)
    assert hi == step
    assert len(asked) <= sl.SEARCH_ROUNDS
    assert sl.first_one(sl.search_table(hi)) == step


def test_search_table_known_answer():
    assert sl.search_table(3)[:5] == [0, 0, 0, 1, 1]
    assert sl.search_table(0) == [1] * 32
    assert sl.search_table(32) == [0] * 32


def test_search_refuses_a_garbled_bracket_or_decision():
    for lo, hi in ((5, 5), (7, 3), (-2, 10), (0, 33)):
        with pytest.raises(sl.BenchError):
            sl.search_code(lo, hi)
    with pytest.raises(sl.BenchError):
        sl.search_update(3, 9, 12, 1)
    with pytest.raises(sl.BenchError):
        sl.search_update(3, 9, 5, 2)
    for hi in (-1, 33, None):
        with pytest.raises(sl.BenchError):
            sl.search_table(hi)


def test_in_points_hold_each_level_to_the_end():
    points = sl.in_points([0.1, 0.2, 0.3], True, sl.START + 2 * T)
    assert points[0] == (0.0, 0.1)
    assert abs(points[-2][0] - (sl.START + T + sl.IN_LEAD + 0.5 * sl.rxfront.EDGE)) < 1e-15
    assert points[-2][1] == points[-1][1] == 0.3 and points[-1][0] > sl.START + 2 * T


# CALIBRATION RESULT

def test_calibration_result_good():
    r = sl.calibration_result(CASES / "slicer_cal_good.json", 48)
    assert r["trims"] == [17, 18] and not r["failed"]


def test_calibration_result_cal_fail_is_a_result():
    r = sl.calibration_result(CASES / "slicer_cal_fail.json", 48)
    assert r["failed"] and r["slicer_failed"] == 1


@pytest.mark.parametrize("name", ["slicer_cal_garbled.json", "slicer_cal_timeout.json",
                                  "slicer_cal_wrong_vref.json", "no_such_file.json"])
def test_calibration_result_refuses_a_bad_file(name):
    with pytest.raises(sl.BenchError):
        sl.calibration_result(CASES / name, 48)


# SUMMARY

def test_summary_takes_magnitudes_and_the_worst_slicer_in_both_orders():
    a = sl.summary([3e-3, -7e-3], [1e-3, -4e-3], [300e-12, 410e-12], [17, 21])
    b = sl.summary([-7e-3, 3e-3], [-4e-3, 1e-3], [410e-12, 300e-12], [21, 17])
    for f in (a, b):
        assert f["raw_mv"] == pytest.approx(7.0)
        assert f["residual_mv"] == pytest.approx(4.0)
        assert f["resolve_ps"] == pytest.approx(410.0)
        assert f["trim_code"] == 21


def test_summary_refuses_a_missing_or_non_finite_figure():
    with pytest.raises(sl.BenchError):
        sl.summary([3e-3], [1e-3, 1e-3], [3e-10], [16, 16])
    with pytest.raises(sl.BenchError):
        sl.summary([3e-3, np.nan], [1e-3, 1e-3], [3e-10], [16, 16])


# CALIBRATION LOGIC IN ICARUS

def test_calibration_logic_keeps_the_first_code_with_ones(tmp_path):
    table = json.loads((CASES / "slicer_table_step.json").read_text())["decisions"]
    r = sl.calibration_logic(table, tmp_path)
    assert r["trims"] == [19, 13] and not r["failed"]


@pytest.mark.parametrize("name, slicer", [("slicer_table_ones.json", 0),
                                          ("slicer_table_zeros.json", 1)])
def test_calibration_logic_fails_a_slicer_out_of_range(tmp_path, name, slicer):
    table = json.loads((CASES / name).read_text())["decisions"]
    r = sl.calibration_logic(table, tmp_path)
    assert r["failed"] and r["slicer_failed"] == slicer


def test_summary_of_a_mismatch_sample_has_no_resolve():
    fig = sl.summary([3e-3, -7e-3], [1e-3, -4e-3], None, [17, 21])
    assert "resolve_ps" not in fig
    assert fig["residual_mv"] == pytest.approx(4.0)
    assert fig["trim_code"] == 21.0


# TRIM SWEEP

def sweep_line(step_mv=3.0, centre_mv=1.0):
    return [(centre_mv + (16 - c) * step_mv) * 1e-3 for c in range(32)]


def test_sweep_figures_known_answer():
    th = sweep_line()
    th[8] -= 2.0e-3  # codes 7 to 8 step 5 mV, 8 to 9 step 1 mV
    got = sl.sweep_figures(th)
    assert got["monotonic"] is True
    assert got["largest_step_mv"] == pytest.approx(5.0)
    assert got["largest_step_code"] == 7
    assert got["reach_up_mv"] == pytest.approx(48.0)
    assert got["reach_down_mv"] == pytest.approx(-45.0)


def test_sweep_figures_largest_step_in_both_orders():
    for bump, code in ((8, 7), (24, 23)):
        th = sweep_line()
        th[bump] -= 2.0e-3
        assert sl.sweep_figures(th)["largest_step_code"] == code


def test_sweep_figures_catch_a_step_the_wrong_way_and_a_swapped_sign():
    th = sweep_line()
    th[10] = th[9] + 0.5e-3
    got = sl.sweep_figures(th)
    assert got["monotonic"] is False
    rising = sl.sweep_figures(sweep_line()[::-1])
    assert rising["monotonic"] is False and rising["reach_up_mv"] < 0


def test_sweep_figures_refuse_a_short_or_garbled_sweep():
    with pytest.raises(sl.BenchError):
        sl.sweep_figures(sweep_line()[:31])
    th = sweep_line()
    th[5] = float("nan")
    with pytest.raises(sl.BenchError):
        sl.sweep_figures(th)


def test_sweep_table_joins_the_slicers_at_codes_15_and_16():
    th = sweep_line()
    low = th[:17]
    high = [v - 0.8e-3 for v in th[15:]]
    table, shift = sl.sweep_table(low, high)
    assert shift == pytest.approx(0.8e-3)
    assert table == pytest.approx(th, abs=1e-9)


def test_sweep_table_refuses_a_short_or_garbled_half():
    th = sweep_line()
    with pytest.raises(sl.BenchError):
        sl.sweep_table(th[:16], th[15:])
    bad = th[15:]
    bad[3] = float("inf")
    with pytest.raises(sl.BenchError):
        sl.sweep_table(th[:17], bad)


# BENCH CLOCK (--alone)

def test_clock_points_edges_are_150_ps_from_10_to_90_percent():
    pts = np.array(sl.clock_points(VDD, 2))
    t = np.arange(0, 2.2 * T, 0.1e-12)
    v = np.interp(t, pts[:, 0], pts[:, 1])
    fall = sl.bm.crossings(t, v, 0.1 * VDD, -1)[0] - sl.bm.crossings(t, v, 0.9 * VDD, -1)[0]
    rise = sl.bm.crossings(t, v, 0.9 * VDD, 1)[0] - sl.bm.crossings(t, v, 0.1 * VDD, 1)[0]
    assert fall == pytest.approx(150e-12, abs=0.5e-12) and rise == pytest.approx(150e-12, abs=0.5e-12)
    assert sl.bm.crossings(t, v, 0.5 * VDD, -1)[0] == pytest.approx(0.5 * T, abs=0.5e-12)
    inverted = np.array(sl.clock_points(VDD, 2, invert=True))
    assert inverted[0, 1] == 0.0 and np.interp(0.5 * T + 0.2e-9, inverted[:, 0], inverted[:, 1]) == VDD


# AIMED SEARCH

def run_aimed_search(step, estimate_error):
    """The bench's search on a slicer whose lowest 1 is at step, each round's estimate off by
    estimate_error codes."""
    lo, hi, asked = -1, 32, []
    estimate = step - 0.5 + estimate_error
    for round_ in range(sl.AIMED_ROUNDS + sl.SEARCH_ROUNDS):
        pick = sl.aimed_code if round_ < sl.AIMED_ROUNDS else lambda a, b, e: sl.search_code(a, b)
        code = pick(lo, hi, estimate)
        if code is None:
            break
        asked.append(code)
        lo, hi = sl.search_update(lo, hi, code, int(code >= step))
    return hi, asked


@pytest.mark.parametrize("step", [0, 1, 13, 16, 17, 31, 32])
def test_aimed_search_takes_two_rounds_on_a_good_estimate(step):
    hi, asked = run_aimed_search(step, 0.0)
    assert hi == step
    assert len(asked) == (1 if step in (0, 32) else 2)


@pytest.mark.parametrize("error", [-9.0, -2.2, 2.2, 9.0, 40.0])
def test_aimed_search_finds_the_step_on_a_poor_estimate(error):
    for step in (0, 5, 16, 20, 32):
        hi, asked = run_aimed_search(step, error)
        assert hi == step
        assert len(asked) <= sl.AIMED_ROUNDS + sl.SEARCH_ROUNDS


def test_aimed_code_known_answers_in_both_directions():
    assert sl.aimed_code(-1, 32, 16.3) == 16       # 16 nearer than 17
    assert sl.aimed_code(-1, 32, 16.8) == 17
    assert sl.aimed_code(16, 32, 16.3) == 17       # 16 settled at 0: its neighbour above
    assert sl.aimed_code(-1, 17, 16.8) == 16       # 17 settled at 1: its neighbour below
    assert sl.aimed_code(-1, 10, 20.5) == 9        # estimate beyond the bracket: its edge
    assert sl.aimed_code(20, 32, 3.5) == 21
    assert sl.aimed_code(16, 17, 16.5) is None


def test_aimed_code_refuses_a_garbled_estimate_or_bracket():
    with pytest.raises(sl.BenchError):
        sl.aimed_code(-1, 32, float("nan"))
    with pytest.raises(sl.BenchError):
        sl.aimed_code(7, 3, 5.0)


def cal_traces(step, codes, flip=1):
    """CAL-mode imbalances growing from a clock bump common to both, then regenerating from
    -0.8 mV a code above the step."""
    k = np.arange(501)
    bump = 0.03 * np.exp(-((k - 20) / 8.0) ** 2)
    return [bump - flip * 0.8e-3 * (c - step) * np.exp(k / 40.0) for c in codes]


@pytest.mark.parametrize("step", [13.4, 16.0, 20.7])
def test_crossing_code_known_answer_in_both_orders(step):
    assert sl.crossing_code([15, 17], cal_traces(step, [15, 17])) == pytest.approx(step, abs=1e-6)
    assert sl.crossing_code([17, 15], cal_traces(step, [17, 15])) == pytest.approx(step, abs=1e-6)


def test_crossing_code_catches_a_swapped_sign():
    with pytest.raises(sl.BenchError):
        sl.crossing_code([15, 17], cal_traces(16.3, [15, 17], flip=-1))


def test_crossing_code_refuses_one_code_or_traces_never_apart():
    with pytest.raises(sl.BenchError):
        sl.crossing_code([15, 15], cal_traces(16.0, [15, 15]))
    flat = [np.zeros(501), np.full(501, 1e-3)]
    with pytest.raises(sl.BenchError):
        sl.crossing_code([15, 17], flat)
    with pytest.raises(sl.BenchError):
        sl.crossing_code([15], cal_traces(16.0, [15]))


# AIMING AT A THRESHOLD

def test_next_aim_is_the_mean_threshold_less_the_mean_landing():
    # thresholds -3.0 and -4.0 mV read, inputs landed +1.5 and +0.5 mV past their aims
    aim = sl.next_aim([-3.0e-3, -4.0e-3], [1.5e-3, 0.5e-3])
    assert aim == pytest.approx(-4.5e-3, abs=1e-9)


def test_next_aim_follows_the_sign_of_the_landing():
    assert sl.next_aim([-3.0e-3], [-1.0e-3]) == pytest.approx(-2.0e-3, abs=1e-9)
    assert sl.next_aim([-3.0e-3], [1.0e-3]) == pytest.approx(-4.0e-3, abs=1e-9)


def test_next_aim_takes_one_reading_against_several_landings():
    # the trim sweep's latest reading with the mean of two landings, 2.0 and 1.0 mV
    assert sl.next_aim([26.0e-3], [2.0e-3, 1.0e-3]) == pytest.approx(24.5e-3, abs=1e-9)


@pytest.mark.parametrize("found, landed", [([], []), ([1e-3], []), ([1e-3], [float("inf")]),
                                           ([float("nan")], [0.0])])
def test_next_aim_refuses_missing_or_garbled_readings(found, landed):
    with pytest.raises(sl.BenchError):
        sl.next_aim(found, landed)
