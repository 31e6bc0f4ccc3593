"""Tests of the clkshift bench's judge and window search (benches/clkshift.py) on signals with
known answers."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import clkshift as cs  # noqa: E402
from clkshift import MeasureError  # noqa: E402
from huixt import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
DT = 1e-12
UI = cs.UI
T = cs.T
LAT = 0.7e-9            # source edge to decision in the synthetic runs


def ramp_wave(t, first, edges, edge=40e-12, hi=VDD):
    """Trapezoid from explicit (centre, new level 0/1) edges."""
    v = np.full_like(t, hi * first)
    cur = first
    for tc, b in edges:
        if b == cur:
            continue
        r = np.clip((t - (tc - edge / 2)) / edge, 0, 1)
        a, z = hi * cur, hi * b
        m = t >= tc - edge / 2
        v[m] = a + (z - a) * r[m]
        cur = b
    return v


def synth(d, bits, o=0, flip=None, lat=LAT, mid=None, tstop=None):
    """CKP/CKN as clk_rx would give them for clock-lane delay d, and slicer outputs QE/QO that
    decide line bit n = p - 9 + o at each deciding edge (p the source phase), 300 ps later.
    flip: a set of n whose bit is decided wrong; mid: a set of n left at VDD/2 (undecided)."""
    flip, mid = flip or set(), mid or set()
    tstop = tstop or (len(bits) + 12) * UI + d + 2e-9
    t = np.arange(0, tstop, DT)
    ckp_e, ckn_e, qe_e, qo_e = [], [], [], []
    qmid = {0: [], 1: []}
    for p in range(1, int(tstop / UI)):
        te = d + lat + p * UI          # the deciding edge: CKP falls on even p, CKN on odd p
        if te + UI > tstop:
            break
        if p % 2 == 0:
            ckp_e += [(te - UI, 1), (te, 0)]
        else:
            ckn_e += [(te - UI, 1), (te, 0)]
        n = p - cs.N_BASE + o
        b = bits[n] if 0 <= n < len(bits) else 0
        if n in flip:
            b = 1 - b
        (qe_e if p % 2 == 0 else qo_e).append((te + 300e-12, b))
        if n in mid:
            qmid[p % 2].append(te + 300e-12)
    ckp = ramp_wave(t, 0, sorted(ckp_e))
    ckn = ramp_wave(t, 1, sorted(ckn_e))
    qe = ramp_wave(t, 0, qe_e)
    qo = ramp_wave(t, 0, qo_e)
    for s, q in ((0, qe), (1, qo)):
        for tm in qmid[s]:
            q[(t >= tm) & (t < tm + T)] = 0.5 * VDD   # until the next decision
    return t, ckp, ckn, qe, qo


BITS = cs.line_bits()
FIRST = 2 * cs.PAIR0 - cs.ZEROS_BEFORE
LAST = 2 * cs.PAIR0 + len(cs.PATTERN) - 1 + cs.ZEROS_AFTER


def run_judge(t, ckp, ckn, qe, qo, d):
    d0 = cs.decisions(t, ckp, qe, VDD)
    d1 = cs.decisions(t, ckn, qo, VDD)
    return cs.judge(d0, d1, d, BITS, FIRST, LAST)


def test_line_bits_known():
    b = cs.line_bits("101", 1)
    assert b[:5] == [0, 0, 1, 0, 1] and set(b[5:]) == {0}
    with pytest.raises(MeasureError):
        cs.line_bits("10x1")
    with pytest.raises(MeasureError):
        cs.line_bits("")


def test_decisions_read_known_bits():
    t = np.arange(0, 5e-9, DT)
    ck = ramp_wave(t, 0, [(0.5e-9, 1), (1.0e-9, 0), (1.75e-9, 1), (2.25e-9, 0)])
    q = ramp_wave(t, 0, [(1.3e-9, 1), (2.55e-9, 0)])
    dec = cs.decisions(t, ck, q, VDD)
    assert [b for _, b in dec] == [1, 0]
    assert dec[0][0] == pytest.approx(1.0e-9, abs=1e-13)
    assert dec[1][0] == pytest.approx(2.25e-9, abs=1e-13)


def test_decisions_undecided_is_none():
    t = np.arange(0, 3e-9, DT)
    ck = ramp_wave(t, 1, [(1.0e-9, 0)])
    q = np.full_like(t, 0.5 * VDD)
    assert cs.decisions(t, ck, q, VDD) == [(pytest.approx(1.0e-9, abs=1e-13), None)]


def test_judge_known_answer_offset_zero():
    for d in (100e-12, 300e-12):
        res = run_judge(*synth(d, BITS, o=0), d)
        assert cs.passing(res) == [0]
        assert res[1] > 0 and res[-1] > 0


def test_judge_known_answer_offset_one():
    d = 200e-12
    res = run_judge(*synth(d, BITS, o=1), d)
    assert cs.passing(res) == [1]


def test_judge_counts_a_wrong_bit_of_either_slicer():
    d = 200e-12
    for n in (FIRST + 4, FIRST + 5):          # one decided by each slicer
        res = run_judge(*synth(d, BITS, flip={n}), d)
        assert res[0] == 1 and cs.passing(res) == []


def test_judge_undecided_is_an_error():
    d = 200e-12
    res = run_judge(*synth(d, BITS, mid={FIRST + 7}), d)
    assert res[0] == 1


def test_judge_swapped_clocks_fail():
    """Slicer 0 on CKN (the other edge) is a wrong clock: the judge refuses the run."""
    d = 200e-12
    t, ckp, ckn, qe, qo = synth(d, BITS)
    with pytest.raises(MeasureError):
        cs.judge(cs.decisions(t, ckn, qo, VDD), cs.decisions(t, ckp, qe, VDD), d, BITS,
                 FIRST, LAST)


def test_judge_rising_edge_read_fails():
    """Reading the slicers at CK rising (an inverted CK) puts decisions half a UI off."""
    d = 200e-12
    t, ckp, ckn, qe, qo = synth(d, BITS)
    with pytest.raises(MeasureError):
        run_judge(t, VDD - ckp, VDD - ckn, qe, qo, d)


def test_judge_wrong_delay_moves_the_offset():
    """The same waveform judged as if taken one UI later decides bits one earlier."""
    d = 200e-12
    w = synth(d, BITS)
    with pytest.raises(MeasureError):                       # parity: the slicers swap
        run_judge(*w, d + UI)
    t, ckp, ckn, qe, qo = w
    res = cs.judge(cs.decisions(t, ckp, qe, VDD), cs.decisions(t, ckn, qo, VDD), d + T, BITS,
                   FIRST, LAST, offsets=range(-3, 4))
    assert cs.passing(res) == [2]


def test_judge_short_run_does_not_cover():
    d = 200e-12
    t, ckp, ckn, qe, qo = synth(d, BITS)
    m = t < 12e-9
    res = run_judge(t[m], ckp[m], ckn[m], qe[m], qo[m], d)
    assert res == {}


def test_judge_no_decisions_fails():
    with pytest.raises(MeasureError):
        cs.judge([], [(1e-9, 1)], 0.0, BITS, FIRST, LAST)
    with pytest.raises(MeasureError):
        cs.judge([(1e-9, 1)], [(1.6e-9, 1)], 0.0, BITS, FIRST, len(BITS) + 3)


@pytest.mark.parametrize("bad", ["nan", "short", "length", "time"])
def test_decisions_garbled_input_fails(bad):
    t = np.arange(0, 3e-9, DT)
    ck = ramp_wave(t, 1, [(1.0e-9, 0)])
    q = np.zeros_like(t)
    if bad == "nan":
        q[10] = np.nan
    elif bad == "short":
        t, ck, q = t[:2], ck[:2], q[:2]
    elif bad == "length":
        q = q[:-1]
    else:
        t = t[::-1].copy()
    with pytest.raises(MeasureError):
        cs.decisions(t, ck, q, VDD)


def test_window_known():
    ds = [0, 25, 50, 75, 100, 125, 150]
    runs = [[], [0], [0], [0], [], [1], [1]]
    assert cs.window(ds, runs) == (0, 1, 3)
    # a longer run of offset 1 wins, whichever comes first
    assert cs.window(ds, [[1], [1], [1], [], [0], [0], []]) == (1, 0, 2)
    assert cs.window(ds, [[0], [0], [], [1], [1], [1], []]) == (1, 3, 5)
    assert cs.window(ds, runs, offset=1) == (1, 5, 6)


def test_window_none_or_garbled_fails():
    with pytest.raises(MeasureError):
        cs.window([0, 25], [[], []])
    with pytest.raises(MeasureError):
        cs.window([0, 25, 50], [[0], [0]])
    with pytest.raises(MeasureError):
        cs.window([25, 0], [[0], [0]])


class FakeSweep(cs.Sweep):
    """A sweep whose runs pass for offset 0 between lo and hi (ps), without ngspice."""

    def __init__(self, lo, hi):
        super().__init__("typ", VDD)
        self.lo, self.hi = lo, hi

    def run(self, ds):
        for d in ds:
            x = d * 1e12
            self.res[round(x, 2)] = {0: 0 if self.lo <= x <= self.hi else 3, 1: 5}


@pytest.mark.parametrize("lo,hi", [(-10.0, 333.0), (40.0, 600.0)])
def test_find_window_bisects_both_edges(lo, hi):
    f = cs.find_window(FakeSweep(lo, hi))
    assert abs(f["window_lo_ps"] - lo) <= 2.0 and abs(f["window_hi_ps"] - hi) <= 2.0
    assert f["centre_ps"] == pytest.approx(0.5 * (f["window_lo_ps"] + f["window_hi_ps"]))
    assert f["shift_const_ps"] == pytest.approx(312.5 - f["centre_ps"])
    assert f["window_ps"] == pytest.approx(f["window_hi_ps"] - f["window_lo_ps"])


def test_find_window_extends_past_the_first_sweep():
    f = cs.find_window(FakeSweep(-300.0, 100.0))
    assert abs(f["window_lo_ps"] + 300.0) <= 2.0


def test_find_window_never_closing_fails():
    with pytest.raises(MeasureError):
        cs.find_window(FakeSweep(-1e4, 1e4))


def test_clock_edges_shifted_copy():
    d = 123e-12
    ed = cs.clock_edges(5e-9, shift=d)
    assert ed[0] == 0 and ed[1][0] == (pytest.approx(d), 1)
    assert ed[1][1] == (pytest.approx(d + UI), 0)
    edb = cs.clock_edges(5e-9, shift=d, invert=True)
    assert edb[0] == 1 and edb[1][0] == (pytest.approx(d), 0)
    neg = cs.clock_edges(5e-9, shift=-100e-12)
    assert neg[1][0][0] == pytest.approx(T - 100e-12)


def test_deck_sources_through_50_ohm():
    """Every bench voltage source but the supplies drives its node through 50 ohm; the clock
    lane's source carries the swept delay."""
    d = 123e-12
    deck = cs.deck(d, "typ", BITS, 20e-9)
    lines = deck.splitlines()
    srcs = [ln.split()[0] for ln in lines if ln[:1] == "V"]
    assert set(srcs) - {"VDD", "VSS"}
    for v in srcs:
        if v in ("VDD", "VSS"):
            continue
        node = next(ln.split()[1] for ln in lines if ln.startswith(v + " "))
        rs = [ln for ln in lines if ln.startswith("R" + v[1:] + " ")]
        assert len(rs) == 1 and rs[0].split()[1] == node and rs[0].split()[3] == "50"
    vckc = next(ln for ln in lines if ln.startswith("Vckc "))
    assert f"{d - cs.EDGE / 2:.6e}" in vckc


def test_data_edges_follow_tx_logic_timing():
    e = cs.data_edges([1, 0, 0, 1], 224e-12, True)
    assert e == [(pytest.approx(5224e-12), 1), (pytest.approx(6474e-12), 0)]
    o = cs.data_edges([1, 0, 0, 1], 224e-12, False)
    assert [b for _, b in o] == [0, 1]


def test_garbled_waveform_file_fails():
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "clkshift_garbled.txt", ["ckp", "ckn", "qe", "qo", "din", "vref"])
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "clkshift_missing.txt", ["ckp"])


def test_bench_fails_without_figures_on_a_broken_kit(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "PDK_ROOT": str(tmp_path / "nokit"),
           "SIGNOFF_DIR": str(tmp_path)}
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "clkshift.py")], env=env,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert " = " not in r.stdout
    assert "clkshift:" in r.stderr
