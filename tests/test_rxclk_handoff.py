"""Tests of the handoff bench's measurements (benches/handoff.py) on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import handoff  # noqa: E402
from clkrx import MeasureError  # noqa: E402

P = 1.25e-9
EDGES = 1e-9 + P * np.arange(10)


def test_pattern_fixed_and_prbs7():
    b1 = handoff.pattern(300)
    assert np.array_equal(b1, handoff.pattern(300))
    assert np.array_equal(b1[:127], b1[127:254])          # period 127
    assert not np.array_equal(b1[:63], b1[1:64])
    assert b1[:127].sum() == 64                            # 64 ones per PRBS7 period


def test_launch_capture():
    tq = np.array([EDGES[2] + 400e-12])
    lc = handoff.launch_capture(tq, EDGES, P)
    assert lc[0, 0] == pytest.approx(EDGES[2]) and lc[0, 1] == pytest.approx(EDGES[3])
    with pytest.raises(MeasureError):
        handoff.launch_capture(np.array([EDGES[0] - 1e-12]), EDGES, P)
    with pytest.raises(MeasureError):                      # edges two periods apart
        handoff.launch_capture(np.array([EDGES[2] + 1e-10]), EDGES[::2], P)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_known_either_order(order):
    tq = np.array([EDGES[1] + 300e-12, EDGES[4] + 550e-12])[::order]
    su, ho, tmax, tmin = handoff.margins_ps(tq, EDGES, P, 10e-12, -30e-12)
    assert su == pytest.approx(1250 - 550 - 10, abs=1e-6)
    assert ho == pytest.approx(300 + 30, abs=1e-6)
    assert tmax == pytest.approx(550, abs=1e-6) and tmin == pytest.approx(300, abs=1e-6)


def test_margins_no_change_fails():
    with pytest.raises(MeasureError):
        handoff.margins_ps(np.array([]), EDGES, P, 0.0, 0.0)


def test_compare_even_offset_and_errors():
    sent = handoff.pattern(96)
    rx = sent[6:38].copy()
    assert handoff.compare(rx, sent) == (0, 32, 6)
    rx[5] ^= 1
    assert handoff.compare(rx, sent)[0] == 1


def test_compare_swapped_pairing_counts_errors():
    sent = handoff.pattern(96)
    rx = sent[6:38].reshape(-1, 2)[:, ::-1].ravel()       # QO bit before its QE bit
    e, n, _ = handoff.compare(rx, sent)
    assert n == 32 and e >= 8
    rx_odd = sent[7:39]                                    # an odd offset is a wrong pairing
    assert handoff.compare(rx_odd, sent)[0] >= 8


def test_compare_too_few_bits_fails():
    sent = handoff.pattern(64)
    with pytest.raises(MeasureError):
        handoff.compare(sent[:8], sent)
    with pytest.raises(MeasureError):
        handoff.compare(np.zeros(80, int), sent)


def test_words_at_reads_dout0_first():
    t = np.linspace(0, 12e-9, 12001)
    wclk = np.where((t % 5e-9) < 2.5e-9, 1.2, 0.0)        # falls at 2.5 ns and 7.5 ns
    word1 = [1, 0, 0, 0, 0, 0, 0, 1]
    word2 = [0, 1, 1, 0, 1, 0, 0, 0]
    dout = [np.where(t < 5e-9, a, b) * 1.2 for a, b in zip(word1, word2)]
    bits = handoff.words_at(t, dout, wclk, 0.6, 1e-9)
    assert list(bits[:16]) == word1 + word2


def test_words_at_garbled_fails():
    t = np.linspace(0, 12e-9, 1201)
    wclk = np.where((t % 5e-9) < 2.5e-9, 1.2, 0.0)
    with pytest.raises(MeasureError):
        handoff.words_at(t, [np.zeros_like(t)] * 7, wclk, 0.6, 1e-9)   # one DOUT missing
    bad = wclk.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        handoff.words_at(t, [np.zeros_like(t)] * 8, bad, 0.6, 1e-9)


# VREF one-minus-zero at the sampling instants
def _vref_follows(bits, step, t_instants, lag=0.2e-9):
    """A VREF that sits `step` higher from lag before each instant that samples a one."""
    t = np.linspace(0, 20e-9, 20001)
    v = np.full(t.size, 0.3)
    for x, b in zip(t_instants, bits):
        if b:
            v[(t >= x - lag) & (t < x + lag)] += step
    return t, v


def test_vref_split_known_and_sign():
    x = 1e-9 + 1.25e-9 * np.arange(12)
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0, 1])
    t, v = _vref_follows(bits, 0.010, x)
    assert handoff.vref_split(t, v, x, bits) == pytest.approx(0.010, abs=1e-5)
    assert handoff.vref_split(t, v, x, 1 - bits) == pytest.approx(-0.010, abs=1e-5)
    t, v = _vref_follows(bits, 0.004, x)
    assert handoff.vref_split(t, v, x, bits) == pytest.approx(0.004, abs=1e-5)


def test_vref_split_needs_both_bits_and_whole_input():
    x = 1e-9 + 1.25e-9 * np.arange(12)
    t, v = _vref_follows([1] * 12, 0.010, x)
    with pytest.raises(MeasureError):
        handoff.vref_split(t, v, x, np.ones(12, int))          # no zero
    bits = np.array([1, 0] * 6)
    with pytest.raises(MeasureError):
        handoff.vref_split(t, v, x, bits[:-1])                  # a decision missing
    with pytest.raises(MeasureError):
        handoff.vref_split(t, v, x + 15e-9, bits)               # instants past the waveform
    with pytest.raises(MeasureError):
        handoff.vref_split(t[:2], v[:2], x, bits)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_split_largest_magnitude_either_order(order):
    assert handoff.worst_split([0.002, -0.005][::order]) == pytest.approx(-0.005)
    assert handoff.worst_split([0.006, -0.005][::order]) == pytest.approx(0.006)
    with pytest.raises(MeasureError):
        handoff.worst_split([])


def test_decisions_read_later_and_refuse_mid_rail():
    t = np.linspace(0, 10e-9, 10001)
    q = np.where((t > 2e-9) & (t < 6e-9), 1.2, 0.0)            # a one decided at 1.5 ns
    got = handoff.decisions(t, q, [1.5e-9, 5.5e-9, 6.5e-9], 1.0e-9, 1.2)
    assert list(got) == [1, 0, 0]
    with pytest.raises(MeasureError):
        handoff.decisions(t, np.full(t.size, 0.6), [1.5e-9], 1.0e-9, 1.2)
    with pytest.raises(MeasureError):
        handoff.decisions(t, q, [9.5e-9], 1.0e-9, 1.2)


def test_data_pwl_edges_on_the_boundaries():
    pwl = handoff.data_pwl(1.2, [0, 1, 1, 0], 1e-9, 0.625e-9, 50e-12)
    values = [float(w) for w in pwl[4:-1].split() if w != "+"]
    pts = list(zip(values[::2], values[1::2]))
    assert pts[0] == (0.0, 0.0)
    assert pts[1] == pytest.approx((0.975e-9, 0.0)) and pts[2] == pytest.approx((1.025e-9, 1.2))
    assert pts[3] == pytest.approx((2.225e-9, 1.2)) and pts[4] == pytest.approx((2.275e-9, 0.0))
    assert len(pts) == 5


def test_code_pins_lsb_first_and_range():
    assert handoff.code_pins(17, 5) == "vdd VSS VSS VSS vdd"
    assert handoff.code_pins(49, 7) == "vdd VSS VSS VSS vdd vdd VSS"
    with pytest.raises(MeasureError):
        handoff.code_pins(32, 5)
