"""Tests of the clkrx bench's measurements (benches/clkrx.py) on signals with known answers."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import clkrx  # noqa: E402
from clkrx import MeasureError  # noqa: E402
from huixt import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
P = 1.25e-9
DT = 0.5e-12


def square(t, rises, falls, lo=0.0, hi=1.2, edge=40e-12, start_hi=False):
    """A trapezoid wave from explicit edge centres (linear edges of `edge` 0-100 %)."""
    ev = sorted([(r, 1) for r in rises] + [(f, 0) for f in falls])
    v = np.full_like(t, hi if start_hi else lo)
    for tc, up in ev:
        ramp = np.clip((t - (tc - edge / 2)) / edge, 0, 1)
        a, b = (lo, hi) if up else (hi, lo)
        m = t >= tc - edge / 2
        v[m] = a + (b - a) * ramp[m]
    return v


def clock(t, n, duty=0.5, delay=0.0, **kw):
    rises = [1e-9 + k * P + delay for k in range(n)]
    falls = [r + duty * P for r in rises]
    return square(t, rises, falls, **kw)


def test_crossings_linear_ramp():
    t = np.linspace(0, 1e-9, 1001)
    v = t / 1e-9                                   # 0..1 V over 1 ns
    r = clkrx.crossings(t, v, 0.3, True)
    assert r.size == 1 and r[0] == pytest.approx(0.3e-9, abs=1e-15)
    assert clkrx.crossings(t, v, 0.3, False).size == 0


@pytest.mark.parametrize("duty,expect", [(0.45, -5.0), (0.55, 5.0), (0.5, 0.0)])
def test_duty_known(duty, expect):
    t = np.arange(0, 8e-9, DT)
    v = clock(t, 5, duty=duty)
    assert clkrx.duty_err_pct(t, v, 0.6, 0.9e-9) == pytest.approx(expect, abs=0.05)


def test_duty_worst_either_order():
    t = np.arange(0, 6e-9, DT)
    r = [1e-9 + k * P for k in range(4)]
    # cycle duties +1 % then -3 %, and the other way round: worst is -3 % both times
    for d in ([0.51, 0.47, 0.5], [0.47, 0.51, 0.5]):
        f = [a + x * P for a, x in zip(r, d + [0.5])]
        v = square(t, r, f)
        errs = clkrx.duty_cycles_pct(t, v, 0.6, 0.9e-9)[1]
        assert errs[:2] == pytest.approx([100 * (d[0] - 0.5), 100 * (d[1] - 0.5)], abs=0.05)
        assert clkrx.worst(errs) == pytest.approx(-3.0, abs=0.05)


def test_skew_sign_and_worst():
    t = np.arange(0, 7e-9, DT)
    r = [1e-9 + k * P for k in range(4)]
    f = [a + P / 2 for a in r]
    p = square(t, r, f)
    # CKN falls 7 ps after each CKP rise and rises 3 ps before each CKP fall: worst +7 ps
    n = square(t, [x - 3e-12 for x in f], [x + 7e-12 for x in r], start_hi=True)
    assert clkrx.skew_ps(t, p, n, 0.6, 0.9e-9, P) == pytest.approx(7.0, abs=0.05)
    # the other way round: CKN 7 ps early at CKP falling, 3 ps late at CKP rising: worst -7 ps
    n = square(t, [x - 7e-12 for x in f], [x + 3e-12 for x in r], start_hi=True)
    assert clkrx.skew_ps(t, p, n, 0.6, 0.9e-9, P) == pytest.approx(-7.0, abs=0.05)
    assert clkrx.skew_ps(t, p, n, 0.6, 0.9e-9, P, (True,)) == pytest.approx(3.0, abs=0.05)
    assert clkrx.skew_ps(t, p, n, 0.6, 0.9e-9, P, (False,)) == pytest.approx(-7.0, abs=0.05)


def test_skew_same_phase_fails():
    t = np.arange(0, 6e-9, DT)
    p = clock(t, 4)
    with pytest.raises(MeasureError):       # CKN equal to CKP: no opposite edge nearby
        clkrx.skew_ps(t, p, p.copy(), 0.6, 0.9e-9, P)


def test_delay_rise_fall_not_swapped():
    t = np.arange(0, 7e-9, DT)
    r = [1e-9 + k * P for k in range(4)]
    f = [a + P / 2 for a in r]
    vin = square(t, r, f, lo=0.05, hi=0.50)       # far-end pad swing, middle 0.275 V
    vout = square(t, [x + 80e-12 for x in r], [x + 60e-12 for x in f])
    dr, df = clkrx.delay_ps(t, vin, vout, 0.6, 0.9e-9, P)
    assert dr == pytest.approx(80.0, abs=0.1)
    assert df == pytest.approx(60.0, abs=0.1)


def test_settle_known():
    t = np.arange(0, 16e-9, DT)
    r = [1e-9 + k * P for k in range(12)]
    duty = [0.30, 0.40, 0.48, 0.495] + [0.50] * 8       # within 1 % of final from cycle 3 on
    f = [a + d * P for a, d in zip(r, duty)]
    v = square(t, r, f)
    assert clkrx.settle_ns(t, v, 0.6, 1e-9) == pytest.approx(3 * P * 1e9, abs=1e-3)


def test_settle_not_settled_fails():
    t = np.arange(0, 12e-9, DT)
    r = [1e-9 + k * P for k in range(9)]
    duty = [0.50] * 6 + [0.40, 0.42]                    # moving at the end
    f = [a + d * P for a, d in zip(r, duty + [0.5])]
    with pytest.raises(MeasureError):
        clkrx.settle_ns(t, square(t, r, f), 0.6, 1e-9)


def test_energy_known_and_sign():
    t = np.linspace(0, 5e-9, 501)
    i = np.full_like(t, -1e-3)                   # 1 mA out of the source's + node
    assert clkrx.energy_per_cycle_pj(t, i, 1.2, 1e-9, 2, P) == pytest.approx(1.5, rel=1e-6)
    assert clkrx.energy_per_cycle_pj(t, -i, 1.2, 1e-9, 2, P) == pytest.approx(-1.5, rel=1e-6)
    with pytest.raises(MeasureError):
        clkrx.energy_per_cycle_pj(t, i, 1.2, 1e-9, 4, P)   # window past the end


def test_charge_per_edge():
    t = np.linspace(0, 4e-9, 4001)
    i = np.where((t > 1.0e-9) & (t < 1.1e-9), -1e-3, 0.0)   # 100 fC delivered at 1 ns
    q = clkrx.charge_per_edge(t, i, [1.0e-9, 2.0e-9], P)
    assert q[0] == pytest.approx(100e-15, rel=0.01) and abs(q[1]) < 1e-18


def edged(t, n, rise, fall, lo=0.0, hi=1.2):
    """A clock of n periods from 1 ns with linear edges: rise and fall 0-100 % in seconds."""
    v = np.full_like(t, lo)
    for k in range(n):
        a = 1e-9 + k * P
        b = a + P / 2
        up = (t >= a - rise / 2) & (t < b - fall / 2)
        v[up] = np.clip(lo + (hi - lo) * (t[up] - (a - rise / 2)) / rise, lo, hi)
        dn = (t >= b - fall / 2) & (t < a + P - rise / 2)
        v[dn] = np.clip(hi - (hi - lo) * (t[dn] - (b - fall / 2)) / fall, lo, hi)
    return v


def test_edges_known_not_swapped():
    t = np.arange(0, 7e-9, DT)
    v = edged(t, 5, 50e-12, 25e-12)
    assert clkrx.edges_ps(t, v, 0.9e-9, True, P) == pytest.approx([40.0] * 5, abs=0.2)
    assert clkrx.edges_ps(t, v, 0.9e-9, False, P) == pytest.approx([20.0] * 5, abs=0.2)
    # between the waveform's own levels: a 0.2 to 1.0 V swing gives the same times
    w = edged(t, 5, 50e-12, 25e-12, lo=0.2, hi=1.0)
    assert clkrx.edges_ps(t, w, 0.9e-9, True, P) == pytest.approx([40.0] * 5, abs=0.2)


def test_edge_worst_either_order():
    t = np.arange(0, 7e-9, DT)
    a = edged(t, 5, 50e-12, 25e-12)           # slowest edge 40 ps (rise)
    b = edged(t, 5, 30e-12, 100e-12)          # slowest edge 80 ps (fall)
    assert clkrx.edge_ps(t, [a, b], 0.9e-9, P) == pytest.approx(80.0, abs=0.3)
    assert clkrx.edge_ps(t, [b, a], 0.9e-9, P) == pytest.approx(80.0, abs=0.3)
    assert clkrx.edge_ps(t, [a], 0.9e-9, P) == pytest.approx(40.0, abs=0.3)


def test_edge_match_known_either_order():
    t = np.arange(0, 7e-9, DT)
    p = edged(t, 5, 50e-12, 40e-12)
    n = edged(t, 5, 40e-12, 40e-12)           # rises 40 against 32 ps: 25 %; falls equal
    assert clkrx.edge_match_pct(t, p, n, 0.9e-9, P) == pytest.approx(25.0, abs=0.5)
    assert clkrx.edge_match_pct(t, n, p, 0.9e-9, P) == pytest.approx(25.0, abs=0.5)
    m = edged(t, 5, 40e-12, 80e-12)           # falls 64 against 32 ps: 100 %
    assert clkrx.edge_match_pct(t, p, m, 0.9e-9, P) == pytest.approx(100.0, abs=1.0)


def test_rail_gap_known_either_order():
    t = np.arange(0, 7e-9, DT)
    a = edged(t, 5, 40e-12, 40e-12, lo=0.03, hi=1.14)     # 60 mV under VDD: 5 %
    b = edged(t, 5, 40e-12, 40e-12, lo=0.09, hi=1.2)      # 90 mV over VSS: 7.5 %
    assert clkrx.rail_gap_pct(t, [a], 1.2, 0.9e-9, P) == pytest.approx(5.0, abs=0.01)
    assert clkrx.rail_gap_pct(t, [a, b], 1.2, 0.9e-9, P) == pytest.approx(7.5, abs=0.01)
    assert clkrx.rail_gap_pct(t, [b, a], 1.2, 0.9e-9, P) == pytest.approx(7.5, abs=0.01)
    c = edged(t, 5, 40e-12, 40e-12, lo=-0.02, hi=1.22)    # past both rails: 0
    assert clkrx.rail_gap_pct(t, [c], 1.2, 0.9e-9, P) == 0.0


def test_rail_gap_one_short_period():
    t = np.arange(0, 7e-9, DT)
    v = edged(t, 5, 40e-12, 40e-12)
    m = (t > 1e-9 + 2 * P) & (t < 1e-9 + 3 * P)
    v[m] = np.minimum(v[m], 1.08)                          # one period peaks 120 mV short: 10 %
    assert clkrx.rail_gap_pct(t, [v], 1.2, 0.9e-9, P) == pytest.approx(10.0, abs=0.01)


def test_edges_and_gap_garbled_fail():
    t = np.arange(0, 7e-9, DT)
    with pytest.raises(MeasureError):                       # no swing: no edges
        clkrx.edges_ps(t, np.full_like(t, 0.6), 0.9e-9, True, P)
    with pytest.raises(MeasureError):
        clkrx.edge_ps(t, [], 0.9e-9, P)
    with pytest.raises(MeasureError):
        clkrx.rail_gap_pct(t, [], 1.2, 0.9e-9, P)
    v = edged(t, 5, 40e-12, 40e-12)
    v[3000] = np.nan
    with pytest.raises(MeasureError):
        clkrx.rail_gap_pct(t, [v], 1.2, 0.9e-9, P)
    with pytest.raises(MeasureError):
        clkrx.edge_match_pct(t, v, edged(t, 5, 40e-12, 40e-12), 0.9e-9, P)
    with pytest.raises(MeasureError):                       # no whole period after t_from
        clkrx.rail_gap_pct(t, [edged(t, 5, 40e-12, 40e-12)], 1.2, 6.5e-9, P)


@pytest.mark.parametrize("bad", ["nan", "short", "length", "time"])
def test_garbled_waveforms_fail(bad):
    t = np.arange(0, 6e-9, DT)
    v = clock(t, 4)
    if bad == "nan":
        v[100] = np.nan
    elif bad == "short":
        t, v = t[:2], v[:2]
    elif bad == "length":
        v = v[:-1]
    else:
        t = t[::-1].copy()
    with pytest.raises(MeasureError):
        clkrx.duty_err_pct(t, v, 0.6, 0.9e-9)


def test_no_cycles_fails():
    t = np.arange(0, 3e-9, DT)
    with pytest.raises(MeasureError):
        clkrx.duty_err_pct(t, np.zeros_like(t), 0.6, 0.0)


def test_wrdata_garbled_and_missing(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "rxclk_garbled.txt", ["cin", "ckp", "ckn", "i"])
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "none.txt", ["cin"])


def test_bench_fails_on_missing_cell(tmp_path):
    """A netlist without clk_rx: the bench exits non-zero and prints no figure."""
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "rxclk_missing_cell.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="typ")
    env.pop("SIGNOFF_HEADER", None)
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "clkrx.py")], env=env,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode != 0
    assert " = " not in r.stdout
    assert "clkrx:" in r.stderr
