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
