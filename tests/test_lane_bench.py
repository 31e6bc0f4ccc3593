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


def test_blocks_bench_leaves_its_stop_in_its_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lane.blocks.stopped("bench failed: no waveform")
    assert (tmp_path / "blocks" / lane.blocks.STOPPED).read_text() == "bench failed: no waveform\n"


def test_blocks_bench_clears_an_earlier_stop_before_it_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lane.blocks.stopped("training failed: an earlier run")

    class NoBench:
        def __init__(self):
            raise lane.blocks.BenchError("no kit here")
    monkeypatch.setattr(lane.blocks, "Bench", NoBench)
    with pytest.raises(lane.blocks.BenchError):
        lane.blocks.run_blocks()
    assert not (tmp_path / "blocks" / lane.blocks.STOPPED).exists()
