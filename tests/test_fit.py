import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from channel import fit, rlgc  # noqa: E402


@pytest.fixture(scope="module")
def typ():
    return fit.fit(25.0)


def test_fit_error_small(typ):
    assert typ.max_error < 0.005
    assert abs(typ.s21_error_db) < 0.02


def test_delay_is_fastest_mode():
    line, _ = rlgc.load()
    # lossless modes of the three lines: L C eigenvalues, one per mode
    modes = np.sqrt(np.linalg.eigvals(line.l_matrix(3) @ line.c_matrix(3)).real) * line.length
    assert fit.fastest_delay(line) == pytest.approx(modes.min(), rel=1e-9)
    assert 30e-12 < fit.fastest_delay(line) < line.length * np.sqrt(line.l * line.c)


def test_fitted_pulse_against_analytic_ifft(typ):
    check = fit.pulse_check(typ)
    assert check["through_pct"] < 1.0
    assert check["fext_pct"] < 2.0
    # 1 V source: the through pulse just under the far-end DC level 50 / (100 + 6), and the
    # FEXT of a rising edge negative, about 8 % of it
    assert 0.40 < check["through_peak"] < 50 / 106
    assert -0.045 < check["fext_peak"] < -0.025


def test_fit_matches_description_at_dc(typ):
    line, _ = rlgc.load()
    r = line.r_dc_at(25.0) * line.length
    s = typ.s([0.0])[0]
    assert s[4, 1].real == pytest.approx(100.0 / (100.0 + r), abs=2e-3)
    assert abs(s[4, 0]) < 2e-3


def test_fit_follows_temperature(typ):
    hot = fit.fit(125.0)
    f = np.array([800e6])
    assert abs(hot.s(f)[0, 4, 1]) < abs(typ.s(f)[0, 4, 1])


def test_missing_key_fails():
    with pytest.raises(fit.FitError):
        fit.fit(25.0, CASES / "channel_missing_key.toml")


def test_garbled_description_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[line]\nlength_mm = = 8\n")
    with pytest.raises(fit.FitError):
        fit.fit(25.0, bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit(25.0, tmp_path / "none.toml")


def test_bad_temperature_fails():
    with pytest.raises(fit.FitError):
        fit.fit(float("nan"))
    with pytest.raises(fit.FitError):
        fit.fit(400.0)


def test_saved_fit_comes_back_exactly(typ, tmp_path):
    path = tmp_path / "fit.npz"
    fit.save(typ, path)
    back = fit.load(path)
    f = np.array([0.0, 800e6, 20e9])
    assert np.array_equal(back.s(f), typ.s(f))
    assert (back.temp, back.delay, back.description) == (typ.temp, typ.delay, typ.description)


def test_missing_or_garbled_saved_fit_fails(typ, tmp_path):
    with pytest.raises(fit.FitError):
        fit.load(tmp_path / "none.npz")
    bad = tmp_path / "bad.npz"
    bad.write_bytes(b"not a fit")
    with pytest.raises(fit.FitError):
        fit.load(bad)
    short = tmp_path / "short.npz"
    np.savez(short, temp=25.0, delay=typ.delay, poles=typ.poles, residues=typ.residues[:, :3],
             constant=typ.constant, max_error=typ.max_error, s21_error_db=0.0,
             description=str(typ.description))
    with pytest.raises(fit.FitError):
        fit.load(short)


def test_link_refuses_a_fit_of_another_temperature(typ, tmp_path):
    from huixt import model
    path = tmp_path / "fit.npz"
    fit.save(typ, path)
    params = model.load_params(CASES / "params_provisional_slow.json")
    assert params["temp"] != typ.temp
    with pytest.raises(model.ModelError, match="channel fit"):
        model.Link(params, fit=path)
