import numpy as np
import pytest

from huixt import energy as en


def test_constant_power():
    t = np.array([0.0, 0.3e-9, 0.35e-9, 1.0e-9, 2.0e-9])         # uneven points
    v = np.full(t.size, 1.2)
    i = np.full(t.size, 10e-3)
    assert en.energy(t, v, i, 0.0, 1e-9) == pytest.approx(12e-12, rel=1e-12)


def test_ramp_on_uneven_points_and_partial_window():
    # i = 1 mA/ns * t on uneven points, v = 1 V: E over [a, b] = (b^2 - a^2)/2 * 1e-3/1e-9
    t = np.sort(np.concatenate(([0.0, 4e-9], np.random.default_rng(1).uniform(0, 4e-9, 37))))
    i = t * 1e6
    v = np.ones_like(t)
    a, b = 0.7e-9, 3.1e-9
    assert en.energy(t, v, i, a, b) == pytest.approx(0.5 * 1e6 * (b * b - a * a), rel=1e-9)


def test_window_picks_its_part_in_either_order():
    # 1 mW for the first ns, 3 mW for the second: each window sees only its own part
    t = np.array([0.0, 1e-9 - 1e-15, 1e-9, 2e-9])
    p = np.array([1e-3, 1e-3, 3e-3, 3e-3])
    v = np.ones(4)
    first = en.energy(t, v, p, 0.0, 0.9e-9)
    second = en.energy(t, v, p, 1.05e-9, 1.95e-9)
    assert first == pytest.approx(0.9e-12, rel=1e-6)
    assert second == pytest.approx(2.7e-12, rel=1e-6)


def test_per_bit_divides_only_the_clock_by_16():
    assert en.per_bit(160e-12, 320e-12, 10) == pytest.approx(18e-12)
    assert en.per_bit(320e-12, 160e-12, 10) == pytest.approx(33e-12)


@pytest.mark.parametrize("case", ["len", "nan", "outside", "empty", "backwards"])
def test_bad_waveforms_fail(case):
    t = np.linspace(0, 1e-9, 11)
    v = np.ones(11)
    i = np.ones(11)
    w = (0.0, 1e-9)
    if case == "len":
        i = i[:-1]
    elif case == "nan":
        v[3] = np.nan
    elif case == "outside":
        w = (0.0, 2e-9)
    elif case == "empty":
        w = (0.5e-9, 0.5e-9)
    elif case == "backwards":
        t = t[::-1].copy()
    with pytest.raises(en.EnergyError):
        en.energy(t, v, i, *w)


@pytest.mark.parametrize("args", [(1e-12, 1e-12, 0), (1e-12, 1e-12, 2.5), (-1e-12, 1e-12, 4),
                                  (1e-12, float("nan"), 4)])
def test_bad_per_bit_fails(args):
    with pytest.raises(en.EnergyError):
        en.per_bit(*args)
