"""The channel description, its analytic network (channel/rlgc.py), the ladder generator
(channel/gen_ladder.py) and the check's file readers (channel/check.py)."""
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from channel import check, gen_ladder, rlgc  # noqa: E402


@pytest.fixture(scope="module")
def line():
    return rlgc.load()[0]


def lossless(line, **kw):
    return dataclasses.replace(line, r_dc=0.0, k_skin=0.0, tan_delta=0.0, **kw)


def test_matched_lossless_line_is_a_pure_delay(line):
    ln = lossless(line, c=line.l / 50.0 ** 2)            # exactly 50 ohm
    f = np.array([1e8, 1e9, 5e9])
    s = rlgc.network(f, n=1, line=ln).s
    td = ln.length * np.sqrt(ln.l * ln.c)
    assert np.allclose(np.abs(s[:, 1, 0]), 1.0, atol=1e-9)
    assert np.allclose(np.abs(s[:, 0, 0]), 0.0, atol=1e-9)
    assert np.allclose(s[:, 1, 0], np.exp(-2j * np.pi * f * td), atol=1e-6)


def test_dc_limit_is_the_series_resistance(line):
    s = rlgc.network([1e3], n=1, line=line, temp=line.t_ref).s[0]
    r = line.r_dc * line.length
    assert s[1, 0].real == pytest.approx(100 / (100 + r), rel=1e-3)
    hot = rlgc.network([1e3], n=1, line=line, temp=line.t_ref + 100).s[0]
    r_hot = r * (1 + 100 * line.tc_r)
    assert hot[1, 0].real == pytest.approx(100 / (100 + r_hot), rel=1e-3)


def test_fext_vanishes_without_inductive_excess(line):
    f = np.array([2e9])
    # kl == kc (outer coupling off): nearly TEM (L C = L0 C0 (1 - K^2)), almost no FEXT
    s = rlgc.network(f, n=3, line=lossless(line, kl=0.1, kc=0.1, kl_outer=0.0)).s[0]
    assert abs(s[4, 0]) < 1e-4
    # kl > kc: forward coupling of the far-end kind, symmetric L and R
    s = rlgc.network(f, n=3, line=line).s[0]
    assert abs(s[4, 0]) > 0.02
    assert s[4, 0] == pytest.approx(s[4, 2], rel=1e-9)
    assert s[4, 0] != pytest.approx(s[3, 0], rel=0.1)


@pytest.mark.parametrize("kl,kc,p", [(0.5, 0.1, -1), (0.1, 0.3, +1)])
def test_fext_sign_follows_the_coupling(line, kl, kc, p):
    """Inductive excess: a rising aggressor pulls the victim down; capacitive: up."""
    ln = dataclasses.replace(line, kl=kl, kc=kc, kl_outer=0.0)
    b = rlgc.load()[1]["bench"]
    w = check.rlgc_fext(ln, 25.0, b)
    rise, fall = check.FEXT_EDGES["l"]
    from channel import measure
    pr = measure.fext_pulse(w["t"], w["fv"], rise - 0.1e-9, rise + 2.5e-9)
    pf = measure.fext_pulse(w["t"], w["fv"], fall - 0.1e-9, fall + 2.5e-9)
    assert measure.fext_sign(pr["peak"], pf["peak"]) == p


def test_network_is_reciprocal_and_passive(line):
    s = rlgc.network(np.logspace(7, 10, 7), n=3, pad=150e-15, line=line).s
    assert np.allclose(s, np.transpose(s, (0, 2, 1)), atol=1e-9)
    assert np.all(np.linalg.svd(s, compute_uv=False) <= 1 + 1e-9)


def test_bad_descriptions_fail():
    with pytest.raises(rlgc.ChannelError):
        rlgc.load(CASES / "channel_missing_key.toml")
    with pytest.raises(rlgc.ChannelError):
        rlgc.load(CASES / "channel_kl_too_big.toml")
    with pytest.raises(rlgc.ChannelError):
        rlgc.load(CASES / "no_such_description.toml")
    with pytest.raises(rlgc.ChannelError):
        rlgc.network([0.0, 1e9], n=1)
    with pytest.raises(rlgc.ChannelError):
        rlgc.network([1e9], n=2)


def test_kl_outer_law():
    assert rlgc.kl_outer_law(0.5) == pytest.approx(0.2)
    assert rlgc.kl_outer_law(0.2) < rlgc.kl_outer_law(0.5)
    with pytest.raises(rlgc.ChannelError):
        rlgc.kl_outer_law(1.0)


def test_skin_fit_follows_the_target_and_dc_is_exact(line):
    g0, g, w, err = gen_ladder.fit_skin(line.r_dc, line.k_skin, 1e7, 1e10, 5)
    assert err < 0.03
    assert 1 / (g0 + g.sum()) == pytest.approx(line.r_dc, rel=1e-4)
    f = np.array([1e8, 8e8, 5e9])
    z = 1 / (g0 + sum(gi / (1 + 1j * f / (wi / 2 / np.pi)) for gi, wi in zip(g, w)))
    zt = line.r_dc + (1 + 1j) * line.k_skin * np.sqrt(f / 1e9)
    assert np.allclose(z, zt, rtol=0.03)
    # a skin coefficient twice as large is not fitted by the same network
    assert not np.allclose(z, line.r_dc + (1 + 1j) * 2 * line.k_skin * np.sqrt(f / 1e9),
                           rtol=0.2)


def test_dielectric_fit_gives_tan_delta(line):
    c_inf, gd, tau, err = gen_ladder.fit_dielectric(0.01, 1e7, 1e10, 3)
    w = 2 * np.pi * 8e8
    y = 1j * w * c_inf + sum(g * 1j * w * t / (1 + 1j * w * t) for g, t in zip(gd, tau))
    assert y.imag / w == pytest.approx(1.0, rel=0.01)
    assert y.real / y.imag == pytest.approx(0.01, rel=0.2)


def test_generated_ladders(tmp_path):
    files = gen_ladder.generate(outdir=tmp_path)
    for p in files:
        text = p.read_text()
        assert text.splitlines()[0] == gen_ladder.HEAD
        nets = {tok.lower() for ln in text.splitlines() if ln and ln[0] in "RLCrlc"
                for tok in ln.split()[1:3]}
        assert "eq" not in nets
    t3 = (tmp_path / "chan3.spice").read_text()
    assert ".subckt chan3 NL NV NR FL FV FR REF" in t3
    assert ".subckt chan1 N F REF" in (tmp_path / "chan1.spice").read_text()
    # the committed ladders are the generator's output for the committed description
    for p in files:
        assert p.read_text() == (ROOT / "channel" / p.name).read_text(), \
            f"channel/{p.name} is stale: run make channel"


def test_check_readers_fail_on_garbled_or_missing_input(tmp_path):
    with pytest.raises(check.CheckError):
        check.wrdata(CASES / "channel_garbled.dat", ["v"])
    with pytest.raises(check.CheckError):
        check.wrdata(tmp_path / "none.dat", ["v"])
    good = tmp_path / "good.dat"
    good.write_text(" 1e-12 0.5 1e-12 0.25\n 2e-12 0.6 2e-12 0.35\n")
    d = check.wrdata(good, ["a", "b"])
    assert d["b"][1] == pytest.approx(0.35)
    with pytest.raises(check.CheckError):
        check.wrdata(good, ["a"])            # two vectors read as one
    assert check.printed("v(f2) = 5.662900e-01\n", "v(f2)") == pytest.approx(0.56629)
    with pytest.raises(check.CheckError):
        check.printed("v(f2) = \n", "v(f2)")
    with pytest.raises(check.CheckError):
        check.printed("v(f3) = 1.0\n", "v(f2)")


def test_pwl_edges_are_centred():
    txt = check.pwl([(1e-9, 1.2), (2e-9, 0.0)], 60e-12)
    nums = [float(x) for x in txt[4:-1].split()]
    assert nums[:6] == pytest.approx([0, 0, 0.97e-9, 0, 1.03e-9, 1.2])
    assert nums[6:] == pytest.approx([1.97e-9, 1.2, 2.03e-9, 0.0])
