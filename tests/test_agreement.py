import json
from pathlib import Path

import numpy as np
import pytest

from huixt import agreement as ag

CASES = Path(__file__).parent / "cases"


class LinearLink:
    """A stand-in with a known answer: the sample is the bit's level plus a slope times its
    instant, so ones and zeros sampled at different instants differ by a known amount."""

    def __init__(self, high=0.5, low=0.0, slope=1e9, sample=(300e-12, 250e-12)):
        self.high, self.low, self.slope = high, low, slope
        self.params = {"timing": {"sample": list(sample)}}
        self.calls = []

    def noiseless_height(self, victim, left, right, sgn, mag, instants, skip=0):
        self.calls.append((sgn, mag, np.asarray(instants), skip))
        v = np.asarray(victim)[skip:]
        y = np.where(v == 1, self.high, self.low) + self.slope * np.asarray(instants)[skip:]
        return float(np.min(y[v == 1]) - np.max(y[v == 0]))


def record(**over):
    r = {"victim": [0, 1, 0, 1, 1, 0, 0, 1], "left": [0] * 8, "right": [1] * 8, "history": 2,
         "first_slicer": 1, "instants": [250e-12, 260e-12], "eye_height": 0.4,
         "codes": {"xt_sgn": 1, "xt_mag": 7}}
    r.update(over)
    return r


def test_known_answer_and_slicer_order():
    link = LinearLink()
    h, pct = ag.agreement(link, record())
    # judged bits 2..7 alternate slicers 1, 0, 1, ...: 250 ps for slicer 1, 300 ps for slicer 0
    inst = link.calls[0][2]
    assert list(inst[2:]) == [250e-12, 300e-12, 250e-12, 300e-12, 250e-12, 300e-12]
    assert list(inst[:2]) == [250e-12, 300e-12]
    # ones at 3, 4, 7 (instants 300, 250, 300 ps); zeros at 2, 5, 6 (250, 300, 250 ps)
    assert h == pytest.approx(0.5 + 0.25 - 0.3, abs=1e-12)
    assert pct == pytest.approx(abs(0.45 - 0.4) / 0.4 * 100, rel=1e-9)
    assert link.calls[0][:2] == (1, 7) and link.calls[0][3] == 2


def test_instants_swap_with_the_first_slicer():
    a, b = LinearLink(), LinearLink()
    victim = [0, 0, 1, 1, 1, 0, 0, 0]
    ha, _ = ag.agreement(a, record(first_slicer=0, victim=victim))
    hb, _ = ag.agreement(b, record(first_slicer=1, victim=victim))
    assert list(a.calls[0][2][2:4]) == [300e-12, 250e-12]
    assert list(b.calls[0][2][2:4]) == [250e-12, 300e-12]
    # ones at 2, 3, 4 and zeros at 5, 6, 7 sampled at 300/250/300 against 250/300/250 ps, and
    # the other way round
    assert ha == pytest.approx(0.5 + 0.25 - 0.30, abs=1e-12)
    assert hb == pytest.approx(0.5 + 0.25 - 0.30, abs=1e-12)
    c = LinearLink()
    hc, _ = ag.agreement(c, record(first_slicer=0, victim=[0, 0, 1, 0, 1, 0, 1, 0]))
    d = LinearLink()
    hd, _ = ag.agreement(d, record(first_slicer=1, victim=[0, 0, 1, 0, 1, 0, 1, 0]))
    assert hc == pytest.approx(0.5 + 0.30 - 0.25, abs=1e-12)
    assert hd == pytest.approx(0.5 + 0.25 - 0.30, abs=1e-12)


def test_given_instants_override_the_model():
    link = LinearLink(slope=0.0)
    h, pct = ag.agreement(link, record(), per_slicer=[100e-12, 100e-12])
    assert h == pytest.approx(0.5)
    assert pct == pytest.approx(25.0)
    assert np.all(link.calls[0][2] == 100e-12)


def test_distance_is_symmetric_in_sign():
    low = LinearLink(high=0.3, slope=0.0)
    high = LinearLink(high=0.5, slope=0.0)
    _, p_low = ag.agreement(low, record(), per_slicer=[0, 0])
    _, p_high = ag.agreement(high, record(), per_slicer=[0, 0])
    assert p_low == pytest.approx(25.0) and p_high == pytest.approx(25.0)


@pytest.mark.parametrize("over", [
    {"history": 7}, {"first_slicer": 2}, {"instants": [1e-10]}, {"instants": [1e-10, float("nan")]},
    {"eye_height": 0.0}, {"eye_height": -0.1}, {"left": [0] * 7},
])
def test_bad_records_fail(over):
    with pytest.raises(ag.AgreementError):
        ag.agreement(LinearLink(), record(**over))


def test_missing_key_and_garbled_file_fail():
    r = record()
    del r["codes"]
    with pytest.raises(ag.AgreementError):
        ag.agreement(LinearLink(), r)
    with pytest.raises(ag.AgreementError):
        ag.check_record(["not", "a", "mapping"])
    with pytest.raises(json.JSONDecodeError):
        json.loads((CASES / "lane_agreement_garbled.json").read_text())
