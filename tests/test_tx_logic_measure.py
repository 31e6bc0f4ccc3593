"""Measurements of benches/tx_logic.py on signals with known answers."""
from __future__ import annotations

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("tx_logic_bench", ROOT / "benches" / "tx_logic.py")
tb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tb)
sys.path.insert(0, str(ROOT))
from huixt import spice  # noqa: E402


def square(edges, t_end, vdd=1.2, ramp=20.0, start=0, step=1.0):
    """Ideal logic waveform on a ps grid: toggles at each edge time (ramp centred on it)."""
    t = np.arange(0.0, t_end, step)
    v = np.full(t.shape, float(start) * vdd)
    level = start
    for e in edges:
        level = 1 - level
        lo, hi = e - ramp / 2, e + ramp / 2
        frac = np.clip((t - lo) / (hi - lo), 0, 1)
        v = np.where(t >= lo, (1 - level) * vdd + (2 * level - 1) * vdd * frac, v)
    return t, v


def bits_wave(bits, t0, ui, delay, t_end, vdd=1.2, ramp=20.0):
    """Waveform of a bit stream, bit k from t0 + k ui + delay."""
    edges, prev = [], 0
    for k, b in enumerate(bits):
        if b != prev:
            edges.append(t0 + k * ui + delay)
            prev = b
    return square(edges, t_end, vdd, ramp)


# ---- crossings ------------------------------------------------------------------------------

def test_crossings_times_and_directions():
    t, v = square([100.0, 400.0, 900.0], 1200.0)
    tc, d = tb.crossings(t, v, 0.6)
    assert np.allclose(tc, [100.0, 400.0, 900.0], atol=0.01)
    assert list(d) == [1, -1, 1]
    r, _ = tb.crossings(t, v, 0.6, 1)
    f, _ = tb.crossings(t, v, 0.6, -1)
    assert np.allclose(r, [100.0, 900.0], atol=0.01)
    assert np.allclose(f, [400.0], atol=0.01)


def test_crossings_off_centre_level():
    # a 20 ps ramp from 0 to 1.2 V centred at 100 ps reaches 0.9 V at 105 ps
    t, v = square([100.0], 300.0)
    tc, _ = tb.crossings(t, v, 0.9)
    assert tc[0] == pytest.approx(105.0, abs=0.01)


@pytest.mark.parametrize("t,v", [
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0])),
])
def test_crossings_rejects_garbled_wave(t, v):
    with pytest.raises(tb.MeasureError):
        tb.crossings(t, v, 0.5)


# ---- sampling and counting ------------------------------------------------------------------

def test_sample_bits_levels_and_undecided():
    t = np.array([0.0, 100.0, 200.0, 300.0])
    v = np.array([0.0, 1.2, 0.6, 1.2])
    got = tb.sample_bits(t, v, [0.0, 100.0, 200.0, 10.0], 1.2)
    assert list(got) == [0, 1, -1, 0]        # 10 ps: 0.12 V, below 0.3 vdd
    with pytest.raises(tb.MeasureError):
        tb.sample_bits(t, v, [400.0], 1.2)


def test_count_errors():
    assert tb.count_errors([1, 0, 1], [1, 0, 1]) == 0
    assert tb.count_errors([1, -1, 0], [1, 0, 1]) == 2      # undecided counts
    with pytest.raises(tb.MeasureError):
        tb.count_errors([1, 0], [1, 0, 1])


# ---- timing windows -------------------------------------------------------------------------

def test_window_margins_known_and_unordered():
    close = [0.0, 1000.0, 2000.0, 3000.0]
    s, h = tb.window_margins([200.0, 1900.0], close)      # setup 800 / 100, hold 200 / 900
    assert (s, h) == (100.0, 200.0)
    s2, h2 = tb.window_margins([1900.0, 200.0], close[::-1])
    assert (s2, h2) == (s, h)
    # setup and hold are not swapped: data late in the window -> small setup
    s3, h3 = tb.window_margins([2950.0], close)
    assert s3 == pytest.approx(50.0) and h3 == pytest.approx(950.0)


def test_window_margins_rejects():
    with pytest.raises(tb.MeasureError):
        tb.window_margins([], [0.0, 1000.0])
    with pytest.raises(tb.MeasureError):
        tb.window_margins([500.0], [0.0])


# ---- skew -----------------------------------------------------------------------------------

def test_edge_skew_worst_per_direction_both_orders():
    clocks = np.arange(0.0, 5000.0, 625.0)
    a = (np.array([230.0, 855.0, 1480.0]), np.array([1, -1, 1]))
    b = (np.array([233.0, 862.0, 2105.0]), np.array([1, -1, -1]))
    r, f, n = tb.edge_skew({"a": a, "b": b}, clocks)
    assert r == pytest.approx(3.0) and f == pytest.approx(7.0) and n == 2
    r2, f2, _ = tb.edge_skew({"b": b, "a": a}, clocks)
    assert (r2, f2) == (r, f)
    # the larger skew on the other edge direction is found too
    c = (np.array([241.0]), np.array([1]))
    r3, f3, _ = tb.edge_skew({"a": a, "b": b, "c": c}, clocks)
    assert r3 == pytest.approx(11.0) and f3 == pytest.approx(7.0)


def test_edge_skew_ignores_other_slots_and_rejects():
    clocks = np.arange(0.0, 5000.0, 625.0)
    a = (np.array([230.0]), np.array([1]))
    b = (np.array([855.0]), np.array([1]))             # next clock edge: not a pair
    with pytest.raises(tb.MeasureError):
        tb.edge_skew({"a": a, "b": b}, clocks)
    with pytest.raises(tb.MeasureError):
        tb.edge_skew({"a": a}, clocks)


# ---- PRBS and push equations ----------------------------------------------------------------

def test_prbs_period_and_balance():
    p = tb.prbs(7, 254)
    assert np.array_equal(p[:127], p[127:])
    assert p[:127].sum() == 64
    assert tb.prbs(9, 511).sum() == 256
    with pytest.raises(tb.MeasureError):
        tb.prbs(8, 10)
    with pytest.raises(tb.MeasureError):
        tb.prbs(7, 10, seed=0)


def test_push_bits_hand_case():
    v = [1, 1, 1, 1, 0, 0]
    a = [0, 1, 0, 1, 0, 1]
    pu, pd = tb.push_bits(v, a, sgn=1, pden=1)       # SGN = 1: push up on rising
    assert list(pu) == [-1, 1, 0, 1, 0, 0]
    assert list(pd) == [-1, 0, 1, 0, 0, 0]
    pu0, pd0 = tb.push_bits(v, a, sgn=0, pden=1)     # SGN = 0: push up on falling
    assert list(pu0) == [-1, 0, 1, 0, 0, 0]
    assert list(pd0) == [-1, 1, 0, 1, 0, 0]
    _, pdoff = tb.push_bits(v, a, sgn=0, pden=0)
    assert list(pdoff) == [-1, 0, 0, 0, 0, 0]
    _, pdmix = tb.push_bits(v, a, sgn=0, pden=[1, 1, 1, 0, 0, 0])
    assert list(pdmix) == [-1, 1, 0, 0, 0, 0]
    with pytest.raises(tb.MeasureError):
        tb.push_bits([1, 0], [1], 0, 1)
    with pytest.raises(tb.MeasureError):
        tb.push_bits([1, 0], [1, 0], 2, 1)


# ---- energy ---------------------------------------------------------------------------------

def test_energy_known_and_window():
    t = np.linspace(0.0, 4e-9, 401)
    i = np.where(t < 2e-9, 1e-3, 2e-3)             # 1 mA then 2 mA
    assert tb.energy_pj(t, i, 1.2, 0.0, 1e-9) == pytest.approx(1.2, rel=1e-6)
    assert tb.energy_pj(t, i, 1.2, 2e-9, 3e-9) == pytest.approx(2.4, rel=1e-6)
    with pytest.raises(tb.MeasureError):
        tb.energy_pj(t, i, 1.2, 0.0, 5e-9)


# ---- the bench's bit check on ideal waveforms ------------------------------------------------

def ideal_outputs(stim, delay=230.0, swap_push=False, shift_ui=0, vdd=1.2):
    t_end = stim.t_end
    n = np.arange(8 * tb.N_WORDS)
    t0 = tb.T_LAUNCH0 + tb.UI + shift_ui * tb.UI
    w = {}
    t, w["yd"] = bits_wave(stim.victim, t0, tb.UI, delay, t_end, vdd)
    for agg, up, dn in ((stim.agg_l, "ypul", "ypdl"), (stim.agg_r, "ypur", "ypdr")):
        pu, pd = tb.push_bits(stim.victim, agg, stim.sgn, stim.pden)
        pu, pd = np.maximum(pu, 0), np.maximum(pd, 0)
        if swap_push:
            pu, pd = pd, pu
        _, w[up] = bits_wave(pu, t0, tb.UI, delay, t_end, vdd)
        _, w[dn] = bits_wave(pd, t0, tb.UI, delay, t_end, vdd)
    assert n.size
    return t, w


@pytest.mark.parametrize("sgn,switch", [(0, None), (1, tb.N_SKIP + 2)])
def test_line_bits_ideal_pass(sgn, switch):
    stim = tb.Stimulus(sgn=sgn, pden_switch_word=switch)
    t, w = ideal_outputs(stim)
    r = tb.line_bits(stim, t, w, 1.2)
    assert r["errors"] == 0 and r["push_errors"] == 0
    assert r["final_delay_ps"] == pytest.approx(230.0, abs=0.5)


def test_line_bits_catches_swapped_push_and_late_data():
    stim = tb.Stimulus(sgn=1)
    t, w = ideal_outputs(stim, swap_push=True)
    assert tb.line_bits(stim, t, w, 1.2)["push_errors"] > 0
    t, w = ideal_outputs(stim, shift_ui=1)          # one UI late: the latency is fixed
    r = tb.line_bits(stim, t, w, 1.2)
    assert r["errors"] > 0 and r["push_errors"] > 0
    other = tb.Stimulus(sgn=0)                      # pushes built for the other sign
    t, w = ideal_outputs(other)
    assert tb.line_bits(stim, t, w, 1.2)["push_errors"] > 0


def test_line_bits_rejects_flat_output():
    stim = tb.Stimulus(sgn=0)
    t, w = ideal_outputs(stim)
    w["yd"] = np.zeros_like(w["yd"])
    with pytest.raises(tb.MeasureError):
        tb.line_bits(stim, t, w, 1.2)


# ---- inputs that must fail ------------------------------------------------------------------

def test_garbled_and_missing_waveform_file():
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "tx_logic_garbled_waves.txt", ["a", "b"])
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "no_such_file.txt", ["a"])


def test_bench_fails_loudly_on_a_broken_netlist(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.skip("PDK_ROOT not set")
    env = dict(os.environ)
    env["SIGNOFF_NETLIST"] = str(CASES / "tx_logic_broken_netlist.spice")
    env["SIGNOFF_DIR"] = str(tmp_path)
    env.pop("SIGNOFF_HEADER", None)
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "tx_logic.py")], env=env,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode != 0
    assert " = " not in r.stdout
    assert "tx_logic bench failed" in r.stderr
