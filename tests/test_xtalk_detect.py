"""The push detector of benches/xtalk.py on pad waveforms with known answers."""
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
_spec = importlib.util.spec_from_file_location("xtalk_bench", ROOT / "benches" / "xtalk.py")
xb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(xb)

UI = xb.UI
BASE, HALF = 0.60, 0.09          # high level and one half's push at the pad, V
SWING = 0.60


def pad_wave(pushes, t_first=1e-9, shift=0.0, edge=30e-12):
    """Pad waveform with one level per UI: BASE + HALF * pushes[k] in UI k, UI k starting at
    t_first + k * UI + shift, linear edges of `edge` centred on the UI boundaries."""
    t, v = [0.0], [BASE]
    lvl = BASE
    for k, p in enumerate(pushes):
        new = BASE + HALF * p
        tb = t_first + k * UI + shift
        if new != lvl:
            t += [tb - edge / 2, tb + edge / 2]
            v += [lvl, new]
            lvl = new
    t_end = t_first + (len(pushes) + 2) * UI
    t.append(t_end)
    v.append(lvl)
    return np.array(t), np.array(v)


def starts(n, t_first=1e-9):
    return t_first + np.arange(n) * UI


# ---- push equations ----------------------------------------------------------------------------

PAT = [0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1, 0, 0]


def eq(al, ar=None, v=None, sgn=1, pden=0):
    n = len(al)
    return xb.expected_pushes(al, ar if ar is not None else [0] * n, v if v is not None else [1] * n,
                              [sgn] * n, [pden] * n)


def test_equations_push_up_on_the_signed_edge():
    up1 = eq(PAT, sgn=1)
    assert list(np.nonzero(up1)[0]) == [3, 10] and set(up1[[3, 10]]) == {1}
    up0 = eq(PAT, sgn=0)
    assert list(np.nonzero(up0)[0]) == [7, 14] and set(up0[[7, 14]]) == {1}


def test_equations_pull_down_only_with_pden_and_only_on_a_high_victim():
    e = eq(PAT, sgn=1, pden=1)
    assert e[3] == 1 and e[7] == -1 and e[10] == 1 and e[14] == -1
    v = [1] * 16
    v[7] = 0                                  # victim low in the falling UI: no pull-down there
    assert eq(PAT, v=v, sgn=1, pden=1)[7] == 0


def test_equations_add_the_two_neighbours():
    both = eq(PAT, ar=PAT, sgn=1, pden=1)
    assert both[3] == 2 and both[7] == -2


@pytest.mark.parametrize("bad", [
    dict(al=[0, 1, 2, 0]),                    # not a bit
    dict(al=[0, 1, 1]),                       # length differs from the others
])
def test_equations_refuse_garbled_streams(bad):
    al = bad["al"]
    with pytest.raises(xb.BenchError):
        xb.expected_pushes(al, [0, 0, 0, 0], [1, 1, 1, 1], [1, 1, 1, 1], [0, 0, 0, 0])


# ---- classification and counting ---------------------------------------------------------------

def test_count_known_cases():
    e = [0, 1, 0, -1, 0]
    assert xb.count_misplaced(e, [0, 1, 0, -1, 0]) == 0
    assert xb.count_misplaced(e, [1, 0, 0, -1, 0]) == 2       # a push one UI early: extra + missing
    assert xb.count_misplaced(e, [0, 0, 0, -1, 0]) == 1       # a missing push
    assert xb.count_misplaced(e, [0, -1, 0, -1, 0]) == 2      # wrong way: extra + missing
    assert xb.count_misplaced(e, [0, 1, 0, -1, 1]) == 1       # one push too many


def test_count_refuses_unequal_lengths():
    with pytest.raises(xb.BenchError):
        xb.count_misplaced([0, 1, 0], [0, 1])


def test_classify_threshold_both_ways():
    s = xb.classify([0.60, 0.65, 0.55, 0.62, 0.58], 0.60, 0.03)
    assert list(s) == [0, 1, -1, 0, 0]
    with pytest.raises(xb.BenchError):
        xb.classify([0.6, np.nan], 0.6, 0.03)
    with pytest.raises(xb.BenchError):
        xb.classify([0.6, 0.6], 0.6, 0.0)


# ---- the detector on pad waveforms -------------------------------------------------------------

def test_pushes_in_place_count_zero():
    e = eq(PAT, sgn=1, pden=1)
    t, v = pad_wave(e)
    count, seen, levels = xb.misplaced_in(t, v, starts(len(e)), e, BASE, SWING)
    assert count == 0
    assert list(seen) == list(np.sign(e))
    assert levels[3] == pytest.approx(BASE + HALF)


def test_swapped_slot_is_caught():
    # every push of the even slot moved into the odd slot before it (the DR4 fault)
    e = eq(PAT, sgn=1)
    moved = np.zeros_like(e)
    for k in np.nonzero(e)[0]:
        moved[k - 1 if k % 2 == 0 else k] = e[k]
    t, v = pad_wave(moved)
    count, _, _ = xb.misplaced_in(t, v, starts(len(e)), e, BASE, SWING)
    assert count == 2                         # bit 10 (even): one early push, one missing


def test_swapped_sign_is_caught():
    # pushes on the other edge polarity, as with a swapped SGN inside tx_xtd
    e = eq(PAT, sgn=1)
    t, v = pad_wave(eq(PAT, sgn=0))
    count, _, _ = xb.misplaced_in(t, v, starts(len(e)), e, BASE, SWING)
    assert count == 4


def test_missing_push_is_caught():
    e = eq(PAT, sgn=1)
    got = e.copy()
    got[10] = 0
    t, v = pad_wave(got)
    count, _, _ = xb.misplaced_in(t, v, starts(len(e)), e, BASE, SWING)
    assert count == 1


def test_late_push_fails_the_centre_check():
    # every push 0.4 UI late: still seen mid-UI, but its centre is outside a quarter UI
    e = eq(PAT, sgn=1)
    t, v = pad_wave(e, shift=0.4 * UI)
    count, _, _ = xb.misplaced_in(t, v, starts(len(e)), e, BASE, SWING)
    assert count == 2
    t, v = pad_wave(e, shift=0.1 * UI)        # 0.1 UI late: in place
    assert xb.misplaced_in(t, v, starts(len(e)), e, BASE, SWING)[0] == 0


def test_detector_refuses_garbled_waveforms():
    e = eq(PAT, sgn=1)
    t, v = pad_wave(e)
    with pytest.raises(xb.BenchError):
        xb.misplaced_in(t[::-1], v, starts(len(e)), e, BASE, SWING)     # time backwards
    v2 = v.copy()
    v2[3] = np.nan
    with pytest.raises(xb.BenchError):
        xb.misplaced_in(t, v2, starts(len(e)), e, BASE, SWING)
    short = t < 1e-9 + 5 * UI                 # the waveform ends before the last UIs
    with pytest.raises(xb.BenchError):
        xb.misplaced_in(t[short], v[short], starts(len(e)), e, BASE, SWING)


# ---- code sweep ------------------------------------------------------------------------------

def test_sweep_linear():
    f = xb.sweep_figures(0.006 * np.arange(16))
    assert f["steps"] == 15 and f["monotonic"] == 1
    assert f["lsb"] == pytest.approx(0.006) and f["zero"] == pytest.approx(0.0, abs=1e-12)


def test_sweep_non_monotonic_step_and_zero_offset():
    p = 0.006 * np.arange(16) + 0.002
    p[8] = p[7] - 0.001                       # the MSB step goes backwards
    f = xb.sweep_figures(p)
    assert f["monotonic"] == 0 and f["steps"] == 14
    lsb = (p[15] - p[0]) / 15
    assert xb.zero_in_lsb(f["zero"], [f["lsb"], lsb / 2], 0.09) == pytest.approx(0.002 / lsb)
    assert xb.zero_in_lsb(f["zero"], [lsb / 2, f["lsb"]], 0.09) == pytest.approx(0.002 / lsb)


def test_zero_without_any_sweep_step_uses_the_timing_push():
    # pushes on the wrong edge: the sweeps show no step; a half's push of 90 mV at code 15
    # gives a least step of 2 * 90 / 15 = 12 mV for the whole segment
    assert xb.zero_in_lsb(0.003, [-0.0001, 0.0], 0.09) == pytest.approx(0.25)
    assert xb.zero_in_lsb(0.003, [0.0, 0.0], 0.0) == pytest.approx(3.0)     # floor of 1 mV


def test_sweep_of_the_wrong_sign_is_not_monotonic():
    f = xb.sweep_figures(-0.006 * np.arange(16))
    assert f["monotonic"] == 0 and f["steps"] == 0
    f = xb.sweep_figures(np.zeros(16))        # no push at all (pushes on the other edge)
    assert f["monotonic"] == 0 and f["steps"] == 0


@pytest.mark.parametrize("bad", [np.arange(15) * 1.0, np.r_[np.arange(15) * 1.0, np.nan]])
def test_sweep_refuses_garbled(bad):
    with pytest.raises(xb.BenchError):
        xb.sweep_figures(bad)


# ---- stimulus and the bench's failure path ------------------------------------------------------

def test_stimulus_puts_each_polarity_in_both_slots_for_both_neighbours():
    for sgn in (1, 0):
        st = xb.stimulus(sgn)
        t0, t1 = st["timing"]
        for nb in ("al", "ar"):
            a = np.array(st[nb])
            k = np.arange(t0, t1)
            rise = [i for i in k if a[i - 1] == 0 and a[i] == 1]
            fall = [i for i in k if a[i - 1] == 1 and a[i] == 0]
            assert {i % 2 for i in rise} == {0, 1}, (sgn, nb)
            assert {i % 2 for i in fall} == {0, 1}, (sgn, nb)


def test_bench_fails_without_a_cell():
    net = CASES / "xtalk_missing_cell.spice"
    env = dict(os.environ, SIGNOFF_NETLIST=str(net), SIGNOFF_CORNER="typ")
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "xtalk.py")], env=env,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 1
    assert "tx_xtd" in r.stderr
    assert " = " not in r.stdout
