"""huixt.wave.checked: the waveform checks shared by the measurements."""
import numpy as np
import pytest

from huixt.wave import checked


class Bad(RuntimeError):
    pass


def test_good_waveform_comes_back_as_floats():
    t, v = checked([0, 1, 2], [0, 1, 0], Bad)
    assert t.dtype == float and v.tolist() == [0.0, 1.0, 0.0]


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),               # unequal lengths
    ([0], [0]),                        # too short
    ([[0, 1], [2, 3]], [[0, 1], [2, 3]]),  # not 1-D
    ([0, 1, 2], [0, np.nan, 1]),       # not finite
    ([0, 2, 1], [0, 1, 2]),            # time runs backwards
])
def test_garbled_waveform_raises_the_callers_error(t, v):
    with pytest.raises(Bad):
        checked(t, v, Bad)


def test_standing_time_is_refused_only_when_strict():
    checked([0, 1, 1, 2], [0, 1, 1, 0], Bad, strict=False)
    with pytest.raises(Bad):
        checked([0, 1, 1, 2], [0, 1, 1, 0], Bad)


def test_min_points():
    with pytest.raises(Bad):
        checked([0, 1], [0, 1], Bad, min_points=3)
