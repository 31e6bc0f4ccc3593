"""Tests of the clock path deck text (huixt/clockpath.py)."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt import clockpath  # noqa: E402

P = 1.25e-9


def points(text):
    words = text.removeprefix("PWL(").removesuffix(")").split()
    a = np.array([float(w) for w in words if w != "+"]).reshape(-1, 2)
    return a[:, 0], a[:, 1]


def test_source_rests_at_mean_then_clocks():
    t, v = points(clockpath.source_text(1.2, 1e-9, 3, P))
    assert np.all(np.diff(t) >= 0)
    assert v[0] == pytest.approx(0.6) and np.interp(0.99e-9, t, v) == pytest.approx(0.6)
    # the first rising edge passes the mean at t_first, then a 60 ps edge every half period
    assert np.interp(1e-9 + 15e-12, t, v) == pytest.approx(0.9)         # the slope of a 60 ps edge
    assert np.interp(1e-9 + 30e-12, t, v) == pytest.approx(1.2)
    assert np.interp(1e-9 + P / 2, t, v) == pytest.approx(0.6)         # falling, 50 % at T / 2
    assert np.interp(1e-9 + P, t, v) == pytest.approx(0.6)             # rising, 50 % at T
    assert np.interp(1e-9 + 0.75 * P, t, v) == pytest.approx(0.0)
    assert np.interp(1e-9 + 1.25 * P, t, v) == pytest.approx(1.2)
    assert v[-1] == pytest.approx(0.0) and t[-1] == pytest.approx(1e-9 + 2.5 * P + 30e-12)


@pytest.mark.parametrize("args", [(1.2, 1e-9, 0, P), (1.2, 10e-12, 3, P)])
def test_source_refuses_bad_arguments(args):
    with pytest.raises(ValueError):
        clockpath.source_text(*args)


def test_deck_holds_the_path_and_ends_on_the_nodes():
    d = clockpath.clock_path(1.2, 1e-9, 4, ckp="cka", ckn="ckb")
    assert ".subckt chan1 " in d and ".subckt clk_fanout15 " in d
    for cell in ("io_pad", "rx_term", "clk_rx", "clk_split", "clk_fanout15", "chan1"):
        assert re.search(rf"^X\S+ .* {cell}\s*$", d, re.M), cell
    assert re.search(r"^XCPSP cpck cka ckb vddc 0 clk_split$", d, re.M)
    assert set(clockpath.CELLS) >= {"io_pad", "rx_term", "clk_rx", "clk_split"}
    assert "RCPCK cpsrc cpnear 50" in d
    # rx_des pin stand-ins on both phases unless the deck carries rx_des
    assert len(re.findall(r"^XCPD[NP][PN] ", d, re.M)) == 4
    assert not re.findall(r"^XCPD[NP][PN] ", clockpath.clock_path(1.2, 1e-9, 4, des_pins=False), re.M)


def test_delay_known_for_every_corner():
    assert set(clockpath.DELAY) == {"typ", "slow", "fast"}
    assert clockpath.DELAY["fast"] < clockpath.DELAY["typ"] < clockpath.DELAY["slow"]
