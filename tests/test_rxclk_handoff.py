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
    b1, s1 = handoff.pattern(300)
    b2, s2 = handoff.pattern(300)
    assert np.array_equal(b1, b2) and np.array_equal(s1, s2)
    assert np.array_equal(b1[:127], b1[127:254])          # period 127
    assert not np.array_equal(b1[:63], b1[1:64])
    assert 60 <= b1[:127].sum() <= 64                      # 64 ones per PRBS7 period
    assert not np.array_equal(b1, s1)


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
    sent, _ = handoff.pattern(96)
    rx = sent[6:38].copy()
    assert handoff.compare(rx, sent) == (0, 32, 6)
    rx[5] ^= 1
    assert handoff.compare(rx, sent)[0] == 1


def test_compare_swapped_pairing_counts_errors():
    sent, _ = handoff.pattern(96)
    rx = sent[6:38].reshape(-1, 2)[:, ::-1].ravel()       # QO bit before its QE bit
    e, n, _ = handoff.compare(rx, sent)
    assert n == 32 and e >= 8
    rx_odd = sent[7:39]                                    # an odd offset is a wrong pairing
    assert handoff.compare(rx_odd, sent)[0] >= 8


def test_compare_too_few_bits_fails():
    sent, _ = handoff.pattern(64)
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
