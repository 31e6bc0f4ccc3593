import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import lane  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI = lane.UI
FIRST = {"vref_code": 48, "trim0": 16, "trim1": 16, "xt_sgn": 1, "xt_mag": 10}


def levels(text: str) -> dict:
    """Static source levels of a bench text: node -> 1 ({vdd}) or 0."""
    out = {}
    for m in re.finditer(r"^V(\w+) \w+_s 0 (\{vdd\}|0)$", text, re.M):
        out[m.group(1)] = 1 if m.group(2) == "{vdd}" else 0
    return out


def pwl_times(text: str, name: str) -> list[float]:
    m = re.search(rf"^V{name} \S+ 0 PWL\((.*?)\)", text, re.M | re.S)
    assert m, name
    nums = re.sub(r"\n\+", " ", m.group(1)).split()
    return [float(x) for x in nums[0::2]]


# ---- codes
def test_codes_file_loads():
    assert lane.load_codes(CASES / "lane_codes_first.json") == FIRST


def test_codes_file_garbled_or_missing_fails():
    with pytest.raises(lane.BenchError):
        lane.load_codes(CASES / "lane_codes_garbled.json")
    with pytest.raises(lane.BenchError):
        lane.load_codes(CASES / "lane_codes_no_such_file.json")


@pytest.mark.parametrize("change", [
    {"vref_code": 128}, {"trim0": -1}, {"trim1": 32}, {"xt_sgn": 2}, {"xt_mag": 16},
    {"xt_sgn": True}, {"vref_code": 48.0}, {"vref_code": "48"}])
def test_codes_out_of_range_fail(change):
    with pytest.raises(lane.BenchError):
        lane.check_codes({**FIRST, **change})


def test_codes_missing_or_unknown_fail():
    short = dict(FIRST)
    del short["trim1"]
    with pytest.raises(lane.BenchError):
        lane.check_codes(short)
    with pytest.raises(lane.BenchError):
        lane.check_codes({**FIRST, "pden": 1})
    with pytest.raises(lane.BenchError):
        lane.check_codes([48, 16, 16, 1, 10])


def test_code_sources_bits():
    lv = levels(lane.code_sources(FIRST))
    assert [lv[f"vc{i}"] for i in range(7)] == [0, 0, 0, 0, 1, 1, 0]      # 48
    assert [lv[f"xm{i}"] for i in range(4)] == [0, 1, 0, 1]               # 10
    assert lv["sgn"] == 1 and lv["pden"] == 0 and lv["cala"] == 0 and lv["calb"] == 0


def test_code_sources_trims_in_both_orders():
    lv = levels(lane.code_sources({**FIRST, "trim0": 3, "trim1": 28}))
    assert [lv[f"ta{i}"] for i in range(5)] == [1, 1, 0, 0, 0]
    assert [lv[f"tb{i}"] for i in range(5)] == [0, 0, 1, 1, 1]
    lv = levels(lane.code_sources({**FIRST, "trim0": 28, "trim1": 3}))
    assert [lv[f"ta{i}"] for i in range(5)] == [0, 0, 1, 1, 1]
    assert [lv[f"tb{i}"] for i in range(5)] == [1, 1, 0, 0, 0]


# ---- deck
def test_streams_share_their_instants():
    bits = [0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    text = lane.stream_sources(bits, "l", 4, 231e-12)
    even, odd = pwl_times(text, "ale"), pwl_times(text, "alo")
    corners = set(np.round(np.array(even + odd) * 1e15))
    even_bits, odd_bits = bits[0::2], bits[1::2]
    changed = [m for m in range(1, 6) if even_bits[m] != even_bits[m - 1] or odd_bits[m] != odd_bits[m - 1]]
    assert changed == [1, 2, 3, 4, 5]
    centres = {round(((m + 4) * lane.TCK + 231e-12) * 1e15) for m in changed}
    for c in centres:                              # one edge of 40 ps about each pair's instant
        assert {c - 20000, c + 20000} <= corners
    assert corners <= {0} | {c + d for c in centres for d in (-20000, 20000)}


def test_control_keeps_the_default_solver():
    text = lane.control(10e-9, ["v(a)"], "x.txt")
    assert re.search(r"^\.options .*\brshunt=1e12\b", text, re.M)
    assert not re.search(r"\bklu\b|\bnoopiter\b", text)
    assert "method=gear" in text


# ---- agreement data
def test_far_levels_known_answer():
    bits = [0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1]
    samples = [0.05 if b == 0 else 0.55 for b in bits]
    samples[7] = 0.40                                   # an isolated one: not a level
    hi, lo = lane.far_levels(samples, bits)
    assert hi == pytest.approx(0.55) and lo == pytest.approx(0.05)


def test_far_levels_refuse_bad_input():
    with pytest.raises(lane.BenchError):
        lane.far_levels([0.1, 0.5, 0.1, 0.5], [0, 1, 0, 1])           # no runs of three
    with pytest.raises(lane.BenchError):
        lane.far_levels([0.1] * 6, [0, 0, 0, 1, 1])                  # lengths differ
    with pytest.raises(lane.BenchError):
        lane.far_levels([0.5, 0.5, 0.5, 0.1, 0.1, 0.1], [0, 0, 0, 1, 1, 1])   # upside down


def test_slicer_instants_known_answer_both_orders():
    t_start = 3e-9
    first = 10
    n = np.arange(40)
    offsets = np.where(n % 2 == 0, 300e-12, 330e-12)    # slicer 0 at 300 ps, slicer 1 at 330 ps
    inst = t_start + (first + n) * UI + offsets
    inst[4] += 6e-12                                    # slicer 0 wanders by 6 ps once
    at, spread = lane.slicer_instants(inst, first, 0, t_start)
    assert at == pytest.approx([300e-12, 330e-12]) and spread == pytest.approx([6e-12, 0.0], abs=1e-15)
    at, spread = lane.slicer_instants(inst, first, 1, t_start)
    assert at == pytest.approx([330e-12, 300e-12]) and spread == pytest.approx([0.0, 6e-12], abs=1e-15)


def test_slicer_instants_refuse_spread_or_wrong_ui():
    t_start, first = 3e-9, 10
    n = np.arange(40)
    inst = t_start + (first + n) * UI + 300e-12
    inst[6] += 30e-12
    with pytest.raises(lane.BenchError):
        lane.slicer_instants(inst, first, 0, t_start)
    inst = t_start + (first + n) * UI + 300e-12
    with pytest.raises(lane.BenchError):                # decided bits one UI off
        lane.slicer_instants(inst, first + 1, 0, t_start)
    with pytest.raises(lane.BenchError):
        lane.slicer_instants(inst[:3], first, 0, t_start)


def test_far_edge_known_answer():
    t = np.linspace(0, 20e-9, 20001)
    n = 16
    t_rise = n * UI + 7.9e-9
    v = np.interp(t, [0, t_rise - 40e-12, t_rise + 40e-12, t_rise + UI - 40e-12, t_rise + UI + 40e-12, 20e-9],
                  [0.0, 0.0, 0.5, 0.5, 0.0, 0.0])
    assert lane.far_edge(t, v, 0.25, n) == pytest.approx(t_rise, abs=1e-12)
    assert lane.far_edge(t, v, 0.125, n) == pytest.approx(t_rise - 20e-12, abs=1e-12)


def test_far_edge_refuses_a_step_or_no_edge():
    t = np.linspace(0, 20e-9, 20001)
    step = np.where(t > 17e-9, 0.5, 0.0)                # rises and never falls
    with pytest.raises(lane.BenchError):
        lane.far_edge(t, step, 0.25, 16)
    with pytest.raises(lane.BenchError):
        lane.far_edge(t, np.zeros_like(t), 0.25, 16)


def test_deck_cost_from_log():
    log = ("No. of Data Rows : 45211\n\nTransient iterations = 181000\n\n"
           "Transient timepoints = 45211\n\nTransient analysis time = 812.5\nngspice-45 done\n")
    assert lane.deck_cost(log) == (812.5, 45211)
    with pytest.raises(lane.BenchError):
        lane.deck_cost("No. of Data Rows : 45211\nngspice-45 done\n")
    with pytest.raises(lane.BenchError):
        lane.deck_cost(log.replace("= 812.5", "= lots"))


def test_cpu_seconds_adds_own_and_waited_children(monkeypatch):
    use = {lane.resource.RUSAGE_SELF: (1.5, 0.25), lane.resource.RUSAGE_CHILDREN: (100.0, 2.0)}

    class Usage:
        def __init__(self, who):
            self.ru_utime, self.ru_stime = use[who]

    monkeypatch.setattr(lane.resource, "getrusage", Usage)
    assert lane.cpu_seconds() == pytest.approx(103.75)


def test_stream_instant_shares_a_close_clock_corner():
    # forwarded clock edges at 92.2 and 717.2 ps (corners 72.2, 112.2, 697.2, 737.2), CK800 at 0, 625
    assert lane.stream_instant(134.0e-12) == pytest.approx(132.2e-12, abs=1e-15)   # 114.0 -> 112.2
    assert lane.stream_instant(49.0e-12) == pytest.approx(52.2e-12, abs=1e-15)     # 69.0 -> 72.2
    assert lane.stream_instant(668.0e-12) == pytest.approx(665.0e-12, abs=1e-15)   # 648.0 -> 645.0
    assert lane.stream_instant(2.5e-12) == pytest.approx(0.0, abs=1e-15)            # on CK800's edge


def test_stream_instant_keeps_a_lone_instant():
    assert lane.stream_instant(400.37e-12) == pytest.approx(400e-12, abs=1e-15)
    assert lane.stream_instant(142.0e-12) == pytest.approx(142e-12, abs=1e-15)     # 122.0: 9.8 ps off


def test_push_offsets_empty_without_a_push():
    codes = {"vref_code": 48, "trim0": 16, "trim1": 16, "xt_sgn": 1, "xt_mag": 0}
    assert lane.push_offsets(None, {}, [1] * 8, {"l": [0] * 8, "r": [0] * 8}, {"pad_latency": 0.0},
                             codes, 0, 8) == []
    t = np.linspace(0, 10e-9, 2001)
    flat = {"v(txpad)": np.full(t.size, 0.5), "v(nl)": np.zeros(t.size), "v(nr)": np.zeros(t.size)}
    codes["xt_mag"] = 1
    agg = {"l": [0, 0, 1, 1, 1, 1, 1, 1], "r": [0] * 8}
    # the left neighbour rises into bit 2 with the victim high, but the pad does not move
    assert lane.push_offsets(t, flat, [1] * 8, agg, {"pad_latency": 0.0}, codes, 0, 8) == []


def test_ideal_elements_are_counted_in_the_cells_own_netlists(monkeypatch):
    text = lane.design_text()
    for cell in lane.CELLS:
        assert f".subckt {cell} " in text.lower()
    monkeypatch.setattr(lane, "CELLS", lane.CELLS + ["missing_cell"])
    with pytest.raises(lane.BenchError):
        lane.design_text()


# ---- aggressor edges from the transmitter's
def ramp_shape(t1090: float, dt: float = 2e-12, n: int = 200) -> list[float]:
    t = np.arange(n) * dt
    span = t1090 / 0.8
    return list(np.clip((t - 100e-12) / span, 0.0, 1.0))


def test_driver_edges_known_answer_rise_and_fall_apart():
    tx = {"edge_dt": 2e-12, "edge_rise": ramp_shape(52e-12),
          "edge_fall": list(1.0 - np.asarray(ramp_shape(40e-12)))}
    rise, fall = lane.driver_edges(tx)
    assert rise == pytest.approx(52e-12, abs=0.1e-12) and fall == pytest.approx(40e-12, abs=0.1e-12)
    tx["edge_rise"], tx["edge_fall"] = ramp_shape(40e-12), list(1.0 - np.asarray(ramp_shape(52e-12)))
    rise, fall = lane.driver_edges(tx)
    assert rise == pytest.approx(40e-12, abs=0.1e-12) and fall == pytest.approx(52e-12, abs=0.1e-12)
    assert lane.aggressor_ramps(tx) == pytest.approx((50e-12, 65e-12), abs=0.2e-12)


@pytest.mark.parametrize("corner, rise", [("typ", 52e-12), ("slow", 66e-12), ("fast", 40e-12)])
def test_driver_edges_of_the_corners_blocks_runs(corner, rise):
    params = json.loads((CASES / f"params_{corner}.json").read_text())
    assert lane.driver_edges(params["tx"])[0] == pytest.approx(rise, abs=2e-12)


@pytest.mark.parametrize("change", [
    {"edge_dt": 0.0}, {"edge_rise": None}, {"edge_rise": [0.0, float("nan"), 1.0, 1.0, 1.0]},
    {"edge_rise": "garbled"}, {"edge_fall": ramp_shape(40e-12)}, {"edge_rise": [0.0, 0.5, 0.5, 0.5]}])
def test_driver_edges_refuse_garbled_shapes(change):
    tx = {"edge_dt": 2e-12, "edge_rise": ramp_shape(52e-12),
          "edge_fall": list(1.0 - np.asarray(ramp_shape(40e-12))), **change}
    with pytest.raises(lane.BenchError):
        lane.driver_edges(tx)
    with pytest.raises(lane.BenchError):
        lane.driver_edges({"edge_dt": 2e-12, "edge_rise": ramp_shape(52e-12)})


def test_line_source_ramps_rise_and_fall_apart():
    text = lane.line_source("l", [0, 1, 1, 0, 1], 1e-9, (80e-12, 50e-12))
    times = pwl_times(text, "al")
    # 0 -> 1 centred at 1.625 ns, 1 -> 0 at 2.875 ns, 0 -> 1 at 3.5 ns
    assert times[1:3] == pytest.approx([1.585e-9, 1.665e-9], abs=1e-15)
    assert times[3:5] == pytest.approx([2.85e-9, 2.9e-9], abs=1e-15)
    assert times[5:7] == pytest.approx([3.46e-9, 3.54e-9], abs=1e-15)


# ---- sampling instants with the slicers' apertures
def test_apertures_read_and_refused():
    params = json.loads((CASES / "params_typ.json").read_text())
    a0, a1 = lane.apertures(params)
    assert a0 == pytest.approx(params["measured"]["aperture"][0])
    assert a1 == pytest.approx(params["measured"]["aperture"][1])
    for bad in ({}, {"measured": {}}, {"measured": {"aperture": [20e-12]}},
                {"measured": {"aperture": [20e-12, float("nan")]}},
                {"measured": {"aperture": [20e-12, 400e-12]}},
                {"measured": {"aperture": ["x", 20e-12]}}):
        with pytest.raises(lane.BenchError):
            lane.apertures(bad)


def test_block_params_refuse_a_garbled_or_missing_file(tmp_path):
    (tmp_path / "params.json").write_text((CASES / "params_garbled.json").read_text())
    args = argparse.Namespace(blocks_from=tmp_path, codes=CASES / "lane_codes_first.json")
    with pytest.raises(lane.BenchError):
        lane.block_params(args)
    args.blocks_from = tmp_path / "no_such_folder"
    with pytest.raises(lane.BenchError):
        lane.block_params(args)


def test_block_params_codes_file_over_a_blocks_run(tmp_path):
    (tmp_path / "params.json").write_text((CASES / "params_typ.json").read_text())
    (tmp_path / "codes.json").write_text('{"vref_code": 50, "trim0": 1, "trim1": 2, "xt_sgn": 0, "xt_mag": 3}')
    args = argparse.Namespace(blocks_from=tmp_path, codes=None)
    assert lane.block_params(args)[1]["vref_code"] == 50
    args.codes = CASES / "lane_codes_first.json"
    assert lane.block_params(args)[1] == FIRST


def test_sampling_instants_add_each_slicers_own_aperture():
    fall_p = np.array([1.0e-9, 2.25e-9, 3.5e-9])
    fall_n = np.array([1.625e-9, 2.875e-9, 4.125e-9])
    inst, owner = lane.sampling_instants((fall_p, fall_n), (20e-12, 35e-12))
    assert list(owner) == [0, 1, 0, 1, 0, 1]
    assert inst[0] == pytest.approx(1.02e-9) and inst[1] == pytest.approx(1.66e-9)
    inst, owner = lane.sampling_instants((fall_p, fall_n), (35e-12, 20e-12))
    assert inst[0] == pytest.approx(1.035e-9) and inst[1] == pytest.approx(1.645e-9)


# ---- VREF at a one's instant against a zero's
def test_vref_data_known_answer_and_sign():
    bits = [1, 0, 0, 1, 1, 1, 0, 0] * 4
    owner = [0, 1] * 16
    vref = [0.3 + (0.004 if b and k == 0 else 0.0) - (0.002 if b and k == 1 else 0.0)
            for b, k in zip(bits, owner)]
    d0, d1 = lane.vref_data(vref, bits, owner)
    assert d0 == pytest.approx(0.004) and d1 == pytest.approx(-0.002)
    flipped = [1 - b for b in bits]
    d0, d1 = lane.vref_data(vref, flipped, owner)
    assert d0 == pytest.approx(-0.004) and d1 == pytest.approx(0.002)


def test_worst_keeps_the_sign_in_both_orders():
    assert lane.worst([0.004, -0.006]) == pytest.approx(-0.006)
    assert lane.worst([-0.006, 0.004]) == pytest.approx(-0.006)
    assert lane.worst([0.002, 0.0015]) == pytest.approx(0.002)
    assert lane.worst([0.0015, 0.002]) == pytest.approx(0.002)


def test_vref_data_refuses_bad_input():
    bits = [1, 0, 0, 1, 1, 1, 0, 0] * 4
    owner = [0, 1] * 16
    vref = [0.3] * 32
    with pytest.raises(lane.BenchError):
        lane.vref_data(vref[:-1], bits, owner)
    with pytest.raises(lane.BenchError):
        lane.vref_data([0.3] * 31 + [float("nan")], bits, owner)
    with pytest.raises(lane.BenchError):
        lane.vref_data(vref, [2] + bits[1:], owner)
    with pytest.raises(lane.BenchError):                 # slicer 1 never samples a one
        lane.vref_data(vref, [1, 0] * 16, owner)


# ---- DOUT after WCLK at rx_des's pins
def words_waves(delays: dict, period: float = 5e-9, n_words: int = 6):
    """WCLK rising at (k + 1) * period, 40 ps edges; DOUT j toggling after every edge by
    delays[j] (a negative delay changes ahead of its edge)."""
    t = np.arange(0, (n_words + 1.5) * period, 1e-12)
    tw = [(k + 1) * period for k in range(n_words)]
    wclk = np.zeros_like(t)
    for x in tw:
        wclk += np.clip((t - x + 20e-12) / 40e-12, 0, 1) - np.clip((t - x - period / 2 + 20e-12) / 40e-12, 0, 1)
    dout = []
    for j in range(8):
        v = np.zeros_like(t)
        if j in delays:
            for k, x in enumerate(tw):
                step = np.clip((t - x - delays[j] + 10e-12) / 20e-12, 0, 1)
                v = v + step if k % 2 == 0 else v - step
        dout.append(v * 1.2)
    return t, dout, wclk * 1.2


def test_dout_delays_known_answer_both_orders():
    t, dout, wclk = words_waves({0: 80e-12, 5: 30e-12})
    d = lane.dout_delays(t, dout, wclk, 1.2, 0.0)
    assert d.size == 12
    assert d.min() == pytest.approx(30e-12, abs=0.5e-12) and d.max() == pytest.approx(80e-12, abs=0.5e-12)
    t, dout, wclk = words_waves({0: 30e-12, 5: 80e-12})
    assert lane.dout_delays(t, dout, wclk, 1.2, 0.0).min() == pytest.approx(30e-12, abs=0.5e-12)


def test_dout_delays_sign_of_a_change_ahead_of_its_edge():
    t, dout, wclk = words_waves({2: -15e-12, 3: 60e-12})
    assert lane.dout_delays(t, dout, wclk, 1.2, 0.0).min() == pytest.approx(-15e-12, abs=0.5e-12)


def test_dout_delays_only_after_t_from():
    t, dout, wclk = words_waves({1: 60e-12})
    assert lane.dout_delays(t, dout, wclk, 1.2, 12e-9).size == 4


def test_dout_delays_refuse_unlaunched_or_missing_changes():
    t, dout, wclk = words_waves({4: 2.0e-9})              # changes in the middle of the word
    with pytest.raises(lane.BenchError):
        lane.dout_delays(t, dout, wclk, 1.2, 0.0)
    t, dout, wclk = words_waves({})
    with pytest.raises(lane.BenchError):
        lane.dout_delays(t, dout, wclk, 1.2, 0.0)
    with pytest.raises(lane.BenchError):
        lane.dout_delays(t, dout, np.zeros_like(t), 1.2, 0.0)


# ---- clock jitter
def test_clock_jitter_known_answer():
    k = np.arange(41)
    fall_p = 10e-9 + k * 1250e-12 + np.where(k % 2, 5e-12, 0.0)     # periods 1255, 1245, ...
    fall_n = fall_p + 625e-12 + np.where(k % 4 == 0, 12e-12, 0.0)
    j = lane.clock_jitter(fall_p, fall_n, 0.0, 1.0)
    assert j["ckp_period_pp_ps"] == pytest.approx(10.0, abs=1e-6)
    assert j["ckp_period_rms_ps"] == pytest.approx(5.0, abs=1e-6)
    assert j["ckn_period_pp_ps"] == pytest.approx(14.0, abs=1e-6)
    assert j["spacing_pp_ps"] == pytest.approx(12.0, abs=1e-6)


def test_clock_jitter_refuses_too_few_edges():
    with pytest.raises(lane.BenchError):
        lane.clock_jitter([1e-9, 2.25e-9], [1.6e-9, 2.9e-9], 0.0, 1.0)
    with pytest.raises(lane.BenchError):
        lane.clock_jitter([1e-9, 2.25e-9, 3.5e-9, 4.75e-9], [1.6e-9, 2.9e-9, 4.1e-9, 5.4e-9], 5e-9, 6e-9)


# ---- operating point alone and the crosstalk code given by hand
def test_op_only_control_stops_after_the_operating_point():
    text = lane.control(10e-9, ["v(a)"], "x.txt", op_only=True)
    assert re.search(rf"^tran \S+ {lane.OP_STOP:.4g} ", text, re.M)
    assert "wrdata" not in text and ".save" not in text
    assert "gminsteps=0" not in text and "gminsteps=0" not in lane.control(10e-9, ["v(a)"], "x.txt")


def test_op_places_move_no_source_before_the_stop():
    vb, al, ar = [0, 1] * 200, [1, 0] * 200, [1, 1, 0, 0] * 100
    for text in (lane.line_source("l", al, lane.OP_PLACES["pad_latency"] - lane.OP_PLACES["aggr_src_to_pad"],
                                  lane.OP_PLACES["ramps"]),
                 lane.stream_sources(ar, "r", lane.OP_PLACES["pairs"], lane.OP_PLACES["d_stream"]),
                 lane.words_sources(vb), lane.clocks(5e-9),
                 lane.clock(lane.TCK, 5e-9, shift=lane.TCK / 4 - lane.CLK_SHIFT_CONST)):
        for m in re.finditer(r"PWL\((.*?)\)", text, re.S):
            times = [float(x) for x in re.sub(r"\n\+", " ", m.group(1)).split()[0::2]]
            assert times[0] == 0.0 and all(x > 2 * lane.OP_STOP for x in times[1:])


def test_override_takes_sign_and_magnitude_apart():
    args = argparse.Namespace(xt_sgn=0, xt_mag=None)
    assert lane.override(FIRST, args) == {**FIRST, "xt_sgn": 0}
    args = argparse.Namespace(xt_sgn=None, xt_mag=3)
    assert lane.override(FIRST, args) == {**FIRST, "xt_mag": 3}
    args = argparse.Namespace(xt_sgn=None, xt_mag=16)
    with pytest.raises(lane.BenchError):
        lane.override(FIRST, args)
