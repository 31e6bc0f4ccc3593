import copy
import importlib.util
import json
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr
from scipy.stats import norm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from huixt import model, prbs  # noqa: E402

UI = 625e-12
BITS = model.BITS


# ANALYTIC RC PULSE

def rc_step(t, amplitude, rc):
    return np.where(t > 0, amplitude * (1 - np.exp(-np.clip(t, 0, None) / rc)), 0.0)


def rc_case(amplitude, rc, offset):
    """Victim alone, an ideal step through an RC at each UI start, cursors m = -2..+1;
    phase 0 sits `offset` after the edge of the decided UI."""
    m = np.arange(-2, 2)

    def values_at(phases):
        tau = phases[None, :] + offset - m[:, None] * UI
        pulse = rc_step(tau, amplitude, rc) - rc_step(tau - UI, amplitude, rc)
        out = np.zeros((m.size, 8, 8, phases.size))
        out[:, :, BITS[:, 0] == 1, :] = pulse[:, None, None, :]
        return out

    base = np.where(BITS[:, 1] + BITS[:, 2] == 0, 0.5, 0.0)
    decided = 3

    def prob(bit):
        pr = np.tile(base, (m.size + 1, 1))
        keep = BITS[:, 0] == bit
        pr[decided] = np.where(keep, base, 0.0) / base[keep].sum()
        return pr
    return values_at, prob, decided


def rc_eye(amplitude, rc, offset, noise, rj, sample=(0.5 * UI, 0.5 * UI), band=0.0, dj=0.0):
    values_at, prob, decided = rc_case(amplitude, rc, offset)
    return model.statistical_eye(values_at, prob, model.PHASES, UI, noise, rj, band,
                                 np.array(sample), decided, dj=dj)


def test_rc_noise_only_closed_form():
    a, rc, sigma = 0.5, UI / 40, 5e-3
    offset = 0.0175 * UI                     # phase 0 inside the crossing, between two eyes
    eye = rc_eye(a, rc, offset, sigma, 0.0)
    z2, z4 = norm.isf(2e-12), norm.isf(4e-12)
    assert eye.height == pytest.approx(a - 2 * sigma * z2, abs=2e-4)
    width = 1 - rc / UI * math.log((a / 2 + sigma * z4) / (a / 2 - sigma * z4))
    assert eye.width == pytest.approx(width, abs=2e-3)
    assert eye.threshold == pytest.approx(a / 2, abs=5e-3)
    assert eye.noiseless_height == pytest.approx(a, abs=2e-4)


def reference_tails(amplitude, rc, offset, noise, rj, phase, bit):
    """Exact P(one < v) or P(zero > v) at a phase, by sum over the patterns of the other
    three UIs and a fine integral over jitter."""
    delta = np.linspace(-10 * rj, 10 * rj, 2001)
    w = np.exp(-0.5 * (delta / rj) ** 2)
    w /= w.sum()
    patterns = np.array([[b2, b1, bit, b3] for b2 in (0, 1) for b1 in (0, 1) for b3 in (0, 1)])
    m = np.arange(-2, 2)
    t = phase + offset + delta[:, None] - m[None, :] * UI
    pulse = rc_step(t, amplitude, rc) - rc_step(t - UI, amplitude, rc)
    y = (pulse @ patterns.T).ravel()
    weight = np.repeat(w, len(patterns)) / len(patterns)
    if bit:
        return lambda v: float(np.sum(weight * ndtr((v - y) / noise)))
    return lambda v: float(np.sum(weight * ndtr((y - v) / noise)))


def reference_bounds(amplitude, rc, offset, noise, rj, phase):
    one = reference_tails(amplitude, rc, offset, noise, rj, phase, 1)
    zero = reference_tails(amplitude, rc, offset, noise, rj, phase, 0)
    f1 = lambda v: math.log(max(one(v) / 2, 1e-300)) - math.log(1e-12)   # noqa: E731
    f0 = lambda v: math.log(max(zero(v) / 2, 1e-300)) - math.log(1e-12)  # noqa: E731
    lo, hi = -0.1, amplitude + 0.1
    v1 = brentq(f1, lo, hi) if f1(lo) < 0 < f1(hi) else -math.inf
    v0 = brentq(f0, lo, hi) if f0(hi) < 0 < f0(lo) else math.inf
    return v1, v0


def test_rc_with_jitter_against_exact_sum():
    a, rc, sigma, rj = 0.5, UI / 6, 2e-3, 2e-12
    offset = 0.116 * UI
    eye = rc_eye(a, rc, offset, sigma, rj)
    best = int(np.argmax(eye.heights))
    for i in (best - 3, best, best + 3):
        v1, v0 = reference_bounds(a, rc, offset, sigma, rj, eye.phases[i])
        assert eye.heights[i] == pytest.approx(v1 - v0, abs=3e-4)

    # the two ends of the widest line, against the exact boundaries near them
    runs = model.open_runs(*exact_boundaries_near(eye, a, rc, offset, sigma, rj), eye.threshold)
    length = max(b - e for e, b in runs) * (UI / model.PHASES) / UI
    assert eye.width == pytest.approx(length, abs=2e-3)
    assert 0.92 < eye.width < 0.97


# DETERMINISTIC JITTER

def test_jitter_kernel_dual_dirac():
    step = 1e-12
    k = model.jitter_kernel(2e-12, 20e-12, step)
    x = (np.arange(k.size) - k.size // 2) * step
    assert k.sum() == pytest.approx(1.0)
    assert np.allclose(k, k[::-1])
    assert np.sum(k * x) == pytest.approx(0.0, abs=1e-18)
    assert np.sum(k * x * x) == pytest.approx((2e-12) ** 2 + (10e-12) ** 2, rel=0.01)
    peaks = x[np.argsort(k)[-2:]]
    assert sorted(np.round(peaks * 1e12)) == [-10.0, 10.0]
    assert np.array_equal(model.jitter_kernel(2e-12, 0.0, step), model.gaussian_kernel(2e-12, step))


def test_jitter_kernel_diracs_between_grid_points():
    step = 1e-12
    k = model.jitter_kernel(0.0, 3.5e-12, step)
    x = (np.arange(k.size) - k.size // 2) * step
    assert k.sum() == pytest.approx(1.0)
    assert np.sum(k * np.abs(x)) == pytest.approx(1.75e-12)
    assert np.count_nonzero(k) == 4


def test_deterministic_jitter_narrows_the_eye_by_its_peak_to_peak():
    a, rc, sigma, rj = 0.5, UI / 40, 2e-3, 2e-12
    offset = 0.0175 * UI
    plain = rc_eye(a, rc, offset, sigma, rj)
    dj = 0.05 * UI
    spread = rc_eye(a, rc, offset, sigma, rj, dj=dj)
    assert plain.width - spread.width == pytest.approx(0.05, abs=0.004)
    assert spread.height == pytest.approx(plain.height, abs=2e-4)
    assert spread.dj_pp == dj and "DJ" in spread.assumed and "DJ" not in plain.assumed


@pytest.mark.parametrize("value, words", [(-1e-12, "outside"), (1e-9, "outside"),
                                          ("9e-12", "not a number"), (float("nan"), "finite")])
def test_deterministic_jitter_garbled_is_refused(tmp_path, value, words):
    with pytest.raises(model.ModelError, match=f"dj_pp.*{words}"):
        model.load_params(write_params(tmp_path, lambda r: r.__setitem__("dj_pp", value)))


def test_deterministic_jitter_absent_is_none(tmp_path):
    p = model.load_params(write_params(tmp_path, lambda r: r.pop("dj_pp", None)))
    assert p["dj_pp"] == 0.0
    p = model.load_params(write_params(tmp_path, lambda r: r.__setitem__("dj_pp", 26e-12)))
    assert p["dj_pp"] == 26e-12


def exact_boundaries_near(eye, a, rc, offset, sigma, rj):
    """Exact v1, v0 at every phase within 12 steps of the ends of the widest line; far
    from the ends the engine's values stand (the run's length depends on its ends only)."""
    v1, v0 = eye.heights * 0 + np.nan, eye.heights * 0 + np.nan
    ones = np.array([reference_bounds(a, rc, offset, sigma, rj, p) for p in eye.phases[::16]])
    d = np.minimum(ones[:, 0] - eye.threshold, eye.threshold - ones[:, 1])
    coarse = np.nonzero(np.diff(np.sign(d)))[0] * 16
    near = set()
    for c in coarse:
        near.update(range(max(c - 12, 0), min(c + 29, eye.phases.size)))
    for i in range(eye.phases.size):
        if i in near:
            v1[i], v0[i] = reference_bounds(a, rc, offset, sigma, rj, eye.phases[i])
        else:
            v1[i], v0[i] = eye.heights[i] / 2 + eye.threshold, eye.threshold - eye.heights[i] / 2
    return v1, v0


def test_margin_is_worst_slicer_in_either_order():
    a, rc, sigma = 0.5, UI / 6, 2e-3
    early, late = 0.3 * UI, 0.75 * UI
    one = rc_eye(a, rc, 0.116 * UI, sigma, 2e-12, sample=(early, late))
    two = rc_eye(a, rc, 0.116 * UI, sigma, 2e-12, sample=(late, early))
    assert one.margins[0] != pytest.approx(one.margins[1], abs=0.01)
    assert one.margin == pytest.approx(min(one.margins))
    assert two.margin == pytest.approx(one.margin)
    assert two.margins == pytest.approx(one.margins[::-1])


def test_margin_negative_when_sampling_closed():
    eye = rc_eye(0.5, UI / 6, 0.116 * UI, 2e-3, 2e-12, sample=(0.5 * UI, 0.0))
    assert eye.margins[1] < 0 < eye.margins[0]


def assert_closed(eye):
    values = [eye.height, eye.width, eye.margin, eye.threshold, *eye.margins, *eye.thresholds]
    assert all(math.isfinite(v) for v in values)
    assert eye.height <= 0
    assert eye.width == 0
    assert eye.margin < 0
    assert "mV" in eye.summary()


@pytest.mark.parametrize("rc, noise", [(2 * UI, 0.05), (4 * UI, 2e-3)])
def test_pulse_too_slow_for_the_ui_is_a_closed_eye(rc, noise):
    """An RC of 2 UIs leaves a 4.9 mV noiseless opening against 50 mV rms of noise, so no
    phase reaches 1e-12 on either side; one of 4 UIs is closed with no noise at all."""
    eye = rc_eye(0.5, rc, 0.116 * UI, noise, 2e-12)
    assert_closed(eye)
    assert eye.height <= min(eye.noiseless_height, 0.0)


def test_vref_band_comes_off_the_height():
    plain = rc_eye(0.5, UI / 40, 0.0175 * UI, 5e-3, 0.0)
    banded = rc_eye(0.5, UI / 40, 0.0175 * UI, 5e-3, 0.0, band=4e-3)
    assert plain.height - banded.height == pytest.approx(4e-3, abs=2e-4)


# LINK ON THE PROVISIONAL TYPICAL PARAMETERS

@pytest.fixture(scope="module")
def link():
    return model.Link(model.load_params(CASES / "params_provisional_typ.json"))


def test_levels_and_time_base(link):
    p = link.params
    r_line = link.line.r_dc_at(p["temp"]) * link.line.length
    high = p["tx"]["v_high"] * p["rx"]["r_term"] / (p["tx"]["r_up"] + r_line + p["rx"]["r_term"])
    assert link.level_high == pytest.approx(high, rel=1e-9)
    steady = link.sampled([1] * 12, [0] * 12, [0] * 12, 1, 0, 0.3 * UI)
    assert steady == pytest.approx(np.full(12, high), abs=1e-4)
    step = link.sampled([0] * 6 + [1] * 6, [0] * 12, [0] * 12, 1, 0, 0.0)
    assert step[6] == pytest.approx(0.5 * link.swing, abs=1e-4)
    assert step[5] < 0.05 * link.swing


def test_fext_sign_and_size(link):
    fext = link.fext_rise[0].v
    assert fext.min() < -0.06 * link.swing
    assert fext.max() < 0.01 * link.swing


def test_push_acts_on_the_cancelled_transition_only(link):
    victim = [1] * 12
    rising = [0] * 6 + [1] * 6
    quiet = [0] * 12
    mid = 0.5 * UI
    off = link.sampled(victim, rising, rising, 1, 0, mid)[6]
    on = link.sampled(victim, rising, rising, 1, 15, mid)[6]
    one_half = link.sampled(victim, rising, quiet, 1, 15, mid)[6]
    wrong_sign = link.sampled(victim, rising, rising, 0, 15, mid)[6]
    assert on - off > 0.18 * link.swing
    assert 0.10 * link.swing < one_half - off < on - off
    assert wrong_sign == pytest.approx(off, abs=1e-4)
    zero = link.sampled([0] * 12, rising, rising, 1, 15, mid)[6]
    assert zero == pytest.approx(link.sampled([0] * 12, rising, rising, 1, 0, mid)[6], abs=1e-6)


def test_recursion_equals_brute_force_enumeration(link):
    """Every pattern of three lines over 7 UIs (6 cursor steps), with the push rule, at
    three phases: the recursion's distribution is exactly the enumeration's."""
    m = np.arange(-4, 2)
    phases = np.array([0.1, 0.5, 0.95]) * UI
    tau = link.d50 + phases[None, :] - m[:, None] * UI
    values = np.moveaxis(link.contributions(tau, 1, 15, quiet=False), 1, -1)
    plain = np.moveaxis(link.contributions(tau, 1, 0, quiet=False), 1, -1)
    assert np.max(np.abs(values - plain)) > 0.05        # the pushes are in the case
    decided = 5
    q = model.quantize(values, model.BIN, decided)
    width = 400

    for bit, sign in ((1, 1), (0, -1)):
        base = np.full(8, 1 / 8)
        prob = np.tile(base, (m.size + 1, 1))
        prob[decided] = np.where(BITS[:, 0] == bit, 0.25, 0.0)
        low, hist = model.lower_tail(sign * q, prob, width)

        shape = (8,) * (m.size + 1)
        for p in range(phases.size):
            total = np.zeros(shape, np.int64)
            for k in range(m.size):
                grid = np.ix_(*[np.arange(8)] * 2)
                pair = (sign * q[k, :, :, p])[grid]
                view = [1] * len(shape)
                view[k], view[k + 1] = 8, 8
                total = total + pair.reshape(view)
            weight = np.ones(shape) * prob[0][0]
            for k in range(1, m.size + 1):
                view = [1] * len(shape)
                view[k] = 8
                weight = weight * prob[k].reshape(view)
            live = weight > 0
            assert total[live].min() == low[p]
            rel = total[live] - low[p]
            brute = np.bincount(rel[rel <= width], weights=weight[live][rel <= width],
                                minlength=width + 1)
            assert hist[p] == pytest.approx(brute, abs=1e-15)
            assert hist[p].sum() == pytest.approx(weight[live][rel <= width].sum(), rel=1e-12)


def test_noise_over_the_swing_is_a_closed_link_eye():
    """50 mV rms of noise, the model's bound, needs 0.7 V of opening at 1e-12 against a swing
    under 0.5 V."""
    params = model.load_params(CASES / "params_provisional_typ.json")
    params["noise_rms"] = 0.05
    eye = model.Link(params).eye(1, 0, fast=True)
    assert_closed(eye)


def test_typ_eye_and_quiet_ceiling(link):
    eye = link.eye(1, 0)
    quiet = link.eye(1, 0, "quiet")
    assert 0.3 < eye.height < link.swing
    assert eye.height < quiet.height
    assert eye.width < quiet.width
    assert eye.margin > 0
    assert "1.0 mV rms" in eye.assumed and "2.0 ps rms" in eye.assumed


# PARAMETER FILES

def write_params(tmp_path, change):
    raw = json.loads((CASES / "params_provisional_typ.json").read_text())
    change(raw)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    return path


def test_provisional_files_load():
    for corner in ("typ", "slow", "fast"):
        p = model.load_params(CASES / f"params_provisional_{corner}.json")
        assert p["corner"] == corner
        assert p["tx"]["push_r"].size == 16


@pytest.mark.parametrize("change, words", [
    (lambda r: r["tx"].pop("push_skew"), "tx.push_skew"),
    (lambda r: r.pop("rj_rms"), "rj_rms"),
    (lambda r: r["slicer"][1].pop("trim_mid"), "slicer[1].trim_mid"),
    (lambda r: r["tx"].__setitem__("push_r", r["tx"]["push_r"][:15]), "15 values"),
    (lambda r: r["vref"].__setitem__("volts", r["vref"]["volts"][:127]), "127 values"),
    (lambda r: r.__setitem__("slicer", r["slicer"][:1]), "two entries"),
    (lambda r: r["vref"]["volts"].__setitem__(5, float("nan")), "finite"),
    (lambda r: r["tx"].__setitem__("r_up", float("inf")), "finite"),
    (lambda r: r["tx"].__setitem__("r_up", -50.0), "positive"),
    (lambda r: r["tx"].__setitem__("edge_rise", r["tx"]["edge_fall"]), "edge_rise"),
    (lambda r: r.__setitem__("origin", "guess"), "origin"),
    (lambda r: r["timing"].__setitem__("sample", ["late", 3e-10]), "not a number"),
])
def test_bad_parameters_fail(tmp_path, change, words):
    with pytest.raises(model.ModelError, match=words.replace("[", r"\[").replace("]", r"\]")):
        model.load_params(write_params(tmp_path, change))


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_params(CASES / "params_garbled.json")
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_params(tmp_path / "none.json")
    with pytest.raises(model.ModelError, match="missing key"):
        (tmp_path / "list.json").write_text("[1, 2]")
        model.check_params({"corner": "typ"})


def test_bad_channel_fails():
    with pytest.raises(model.ModelError, match="channel"):
        model.Link(CASES / "params_provisional_typ.json", channel_toml=CASES / "channel_missing_key.toml")


def test_channel_without_a_ladder_key_stops_naming_it():
    case = CASES / "channel_ladder_missing_key.toml"
    with pytest.raises(model.ModelError, match="ladder.* skin_branches"):
        model.Link(CASES / "params_provisional_typ.json", channel_toml=case)
    r = subprocess.run([sys.executable, "-m", "huixt.model", str(CASES / "params_provisional_typ.json"),
                        "--channel", str(case)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "skin_branches" in r.stderr and "Traceback" not in r.stderr


def padded(record, samples):
    return record + [record[-1]] * samples


@pytest.mark.parametrize("name", ["edge_rise", "edge_fall"])
def test_edge_longer_than_the_span_is_refused(tmp_path, name):
    # the provisional records hold 80 samples at 1 ps: 79 ps, then 1001 ps with 922 more
    span = model.EDGE_SPAN * model.DT * 1e12
    with pytest.raises(model.ModelError, match=f"tx.{name} runs 1001 ps, longer than .* {span:.0f} ps"):
        model.load_params(write_params(tmp_path, lambda r: r["tx"].__setitem__(
            name, padded(r["tx"][name], 922))))
    model.load_params(write_params(tmp_path, lambda r: r["tx"].__setitem__(
        name, padded(r["tx"][name], 921))))


def test_a_changed_edge_is_refused_by_the_link_too():
    params = model.load_params(CASES / "params_provisional_typ.json")
    params["tx"]["edge_fall"] = np.concatenate([params["tx"]["edge_fall"], np.zeros(1000)])
    with pytest.raises(model.ModelError, match="edge_fall runs"):
        model.Link(params)


def test_a_slow_edge_is_carried_whole():
    """A 600 ps ramp: half way at 300 ps and at its top from 600 ps on, where a cut at 400 ps
    held it at two thirds."""
    params = model.load_params(CASES / "params_provisional_typ.json")
    ramp = np.linspace(0.0, 1.0, 301)
    params["tx"].update(edge_dt=2e-12, edge_rise=ramp, edge_fall=1.0 - ramp)
    link = model.Link(params)
    assert link._edge_rise[300] == pytest.approx(0.5)
    assert link._edge_rise[600] == pytest.approx(1.0) and link._edge_rise[-1] == 1.0
    assert link._edge_fall[450] == pytest.approx(0.25) and link._edge_fall[-1] == 0.0


@pytest.mark.parametrize("key, value, words", [
    ("noise_rms", 1.0, "noise_rms = 1.0 V is outside 0 to 0.05 V"),
    ("noise_rms", -1e-3, "noise_rms = -0.001 V is outside"),
    ("rj_rms", 2e-9, "rj_rms = 2e-09 s is outside 0 to 5e-11 s"),
    ("rj_rms", -2e-12, "rj_rms = -2e-12 s is outside"),
])
def test_noise_and_jitter_out_of_bounds_are_refused(tmp_path, key, value, words):
    with pytest.raises(model.ModelError, match=words):
        model.load_params(write_params(tmp_path, lambda r: r.__setitem__(key, value)))
    params = model.load_params(CASES / "params_provisional_typ.json")
    params[key] = value
    with pytest.raises(model.ModelError, match=key):
        model.Link(params)


def test_noise_and_jitter_at_their_bounds_load(tmp_path):
    def change(r):
        r.update(noise_rms=model.BOUNDS["noise_rms"][1], rj_rms=model.BOUNDS["rj_rms"][1])
    p = model.load_params(write_params(tmp_path, change))
    assert (p["noise_rms"], p["rj_rms"]) == (0.05, 50e-12)


def test_command_refuses_a_unit_slip(tmp_path):
    path = write_params(tmp_path, lambda r: r.__setitem__("noise_rms", 1.0))
    r = subprocess.run([sys.executable, "-m", "huixt.model", str(path)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 1 and "noise_rms" in r.stderr and not r.stdout


def test_bad_requests_fail(link):
    with pytest.raises(model.ModelError):
        link.eye(2, 0)
    with pytest.raises(model.ModelError):
        link.eye(1, 16)
    with pytest.raises(model.ModelError):
        link.eye(1, 0, aggressors="loud")
    with pytest.raises(model.ModelError):
        link.sampled([1, 0, 1], [0, 1], [0, 0, 1], 1, 0, 3e-10)
    with pytest.raises(model.ModelError):
        link.noiseless_height([1, 1, 1], [0, 0, 0], [0, 0, 0], 1, 0, 3e-10)


# DECISIONS

def send(lane, bits, phase=0, trims=(16, 16), cal=(0, 0), vref=48, sgn=1, mag=0):
    errors, out = 0, []
    for w in range(len(bits) // 16 - 1):
        word = bits[16 * w:16 * w + 16]
        got = lane.decide(word, sgn, mag, phase, vref, list(trims), list(cal),
                          following=bits[16 * w + 16:16 * w + 18])
        errors += sum(int(a != b) for a, b in zip(word, got))
        out += got
    return errors, out


def test_decisions_error_free_and_fast(link):
    bits = prbs.prbs7(16 * 320)
    lane = model.DecisionLane(link, seed=7)
    lane.decide(bits[:16], 1, 0, 0, 48, [16, 16], [0, 0])
    # CPU time of this process, which other jobs on the machine barely move
    start = time.process_time()
    errors, _ = send(lane, bits[16:])
    per_call = (time.process_time() - start) / 318
    assert errors == 0
    assert per_call < 1e-3


def test_decisions_phase_moves_the_instant(link):
    bits = prbs.prbs7(16 * 40)
    assert send(model.DecisionLane(link, seed=1), bits, phase=-32)[0] > 20
    assert send(model.DecisionLane(link, seed=1), bits, phase=32)[0] > 20
    assert send(model.DecisionLane(link, seed=1), bits, phase=16)[0] == 0


def test_decisions_vref_code_moves_the_threshold(link):
    bits = prbs.prbs7(16 * 20)
    sent = np.array(bits[:-16])
    above = np.array(send(model.DecisionLane(link, seed=1), bits, vref=127)[1])
    below = np.array(send(model.DecisionLane(link, seed=1), bits, vref=0)[1])
    assert not above.any()
    assert below[sent == 1].all()


def test_calibration_mode_reads_offset_and_trim(link):
    lane = model.DecisionLane(link, seed=3)
    assert lane.decide([0, 1] * 8, 1, 0, 0, 48, [0, 0], [1, 1]) == [0] * 16
    assert lane.decide([0, 1] * 8, 1, 0, 0, 48, [31, 31], [1, 1]) == [1] * 16
    lane.offsets[0] = -0.020
    got = lane.decide([0] * 16, 1, 0, 0, 48, [16, 16], [1, 0])
    assert got[0::2] == [1] * 8
    lane.offsets = [0.5, 0.0]                 # beyond the trim range: no code turns it
    assert lane.decide([0] * 16, 1, 0, 0, 48, [31, 31], [1, 1])[0::2] == [0] * 8


def test_stuck_slicer_and_first_slicer(link):
    bits = [1, 0] * 8
    lane = model.DecisionLane(link, seed=5, first_slicer=1)
    lane.stuck[1] = 1
    got = lane.decide(bits, 1, 0, 0, 48, [16, 16], [0, 0])
    assert got[0::2] == [1] * 8               # bits 0, 2, ... go to slicer 1
    assert got[1::2] == bits[1::2]


def test_decisions_repeat_with_the_seed(link):
    # in calibration at trim 16 with no offset, noise alone decides
    bits = [0] * 16 * 10
    a = send(model.DecisionLane(link, seed=11), bits, cal=(1, 1))[1]
    b = send(model.DecisionLane(link, seed=11), bits, cal=(1, 1))[1]
    c = send(model.DecisionLane(link, seed=12), bits, cal=(1, 1))[1]
    assert a == b
    assert a != c
    assert 40 < sum(a) < 104


def test_decisions_match_the_recorded_stream(link):
    spec = importlib.util.spec_from_file_location("decision_stream", CASES / "decision_stream.py")
    stream = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stream)
    recorded = json.loads((CASES / "decision_stream.json").read_text())
    assert recorded["seed"] == stream.SEED
    got = stream.record(link)
    for mine, theirs in zip(got, recorded["streams"]):
        assert mine["decisions"] == theirs["decisions"]
    assert len(got) == len(recorded["streams"]) == 2


def test_bad_decision_requests_fail(link):
    lane = model.DecisionLane(link, seed=1)
    for args in (([2] * 16, 1, 0, 0, 48, [16, 16], [0, 0]),
                 ([1] * 16, 1, 0, 33, 48, [16, 16], [0, 0]),
                 ([1] * 16, 1, 0, 0, 128, [16, 16], [0, 0]),
                 ([1] * 16, 1, 0, 0, 48, [16, 32], [0, 0]),
                 ([1] * 16, 1, 0, 0, 48, [16], [0, 0])):
        with pytest.raises(model.ModelError):
            lane.decide(*args)


# STRONG CROSSTALK CHANNEL

@pytest.fixture(scope="module")
def strong():
    link = model.Link(model.load_params(CASES / "params_provisional_typ.json"),
                      channel_toml=CASES / "channel_strong_fext.toml")
    sgn, mag = link.best_code(candidates=2)
    return link, (sgn, mag), link.lift(sgn, mag)


@pytest.mark.xdist_group("strong_channel")
def test_strong_channel_best_code_is_not_zero(strong):
    link, (sgn, mag), lift = strong
    assert link.fext_peak[0] > 0.18
    assert mag > 0
    assert lift["height_mv"] > 1.0
    assert lift["width_ui"] > -1 / model.PHASE_STEPS


@pytest.mark.xdist_group("strong_channel")
@pytest.mark.xfail(strict=True, reason="the push acts on ones only and adds its post-cursor to "
                   "the following zeros, so on this channel every code narrows the 1e-12 eye "
                   "(best code: +3 mV height, -0.001 UI width); a channel on which the push "
                   "widens the eye has not been found")
def test_strong_channel_best_code_widens_the_eye(strong):
    assert strong[2]["width_ui"] > 0


# TEST CONDITION WHERE CANCELLATION WIDENS THE EYE

@pytest.fixture(scope="module")
def cancel():
    link = model.Link(model.load_params(CASES / "params_cancel.json"),
                      channel_toml=CASES / "channel_cancel.toml")
    sgn, mag = link.best_code()
    return link, (sgn, mag), link.lift(sgn, mag)


@pytest.mark.xdist_group("cancel_condition")
def test_cancel_condition_best_code_widens_the_eye(cancel):
    link, (sgn, mag), lift = cancel
    assert (sgn, mag) == (1, 3)
    assert lift["width_ui"] > 2 / model.PHASE_STEPS


@pytest.mark.xdist_group("cancel_condition")
def test_cancel_condition_wrong_sign_narrows_the_eye(cancel):
    link = cancel[0]
    assert link.eye(0, 4).width < link.eye(1, 0).width


# CHANNEL FITS KEPT FOR A RUN

def small_fit(temp, description):
    return model.channel_fit.ChannelFit(
        temp=float(temp), delay=1e-10, poles=np.array([-1e9 + 2e9j]),
        residues=np.full((36, 1), 1e8 + 1e7j), constant=np.linspace(0.0, 0.5, 36),
        max_error=1e-3, s21_error_db=0.01, description=Path(description))


@pytest.fixture
def fits(tmp_path, monkeypatch):
    made = []

    def fit(temp, description):
        made.append(temp)
        return small_fit(temp, description)

    monkeypatch.setattr(model.channel_fit, "fit", fit)
    model.keep_fits(tmp_path / "fits")
    yield tmp_path / "fits", made
    model.keep_fits(None)


def test_kept_fit_made_once_a_temperature(fits):
    folder, made = fits
    first = model.kept_fit(25.0, model.rlgc.DESCRIPTION)
    again = model.kept_fit(25.0, model.rlgc.DESCRIPTION)
    hot = model.kept_fit(125.0, model.rlgc.DESCRIPTION)
    assert made == [25.0, 125.0]
    assert len(list(folder.glob("fit_*.npz"))) == 2
    for name in ("poles", "residues", "constant"):
        assert np.array_equal(getattr(again, name), getattr(first, name))
    assert again.temp == 25.0 and hot.temp == 125.0
    assert again.delay == first.delay and again.description == first.description


def test_kept_fit_of_another_channel_is_its_own(fits, tmp_path):
    folder, made = fits
    other = tmp_path / "channel.toml"
    other.write_bytes(model.rlgc.DESCRIPTION.read_bytes() + b"\n# another copy\n")
    model.kept_fit(25.0, model.rlgc.DESCRIPTION)
    assert model.kept_fit(25.0, other).description == other
    assert made == [25.0, 25.0]


def test_kept_fit_garbled_fails(fits):
    folder, _ = fits
    model.kept_fit(25.0, model.rlgc.DESCRIPTION)
    for path in folder.glob("fit_*.npz"):
        path.write_bytes(b"not a fit")
    with pytest.raises(model.channel_fit.FitError):
        model.kept_fit(25.0, model.rlgc.DESCRIPTION)


def test_no_kept_fits_fits_every_time(monkeypatch):
    made = []
    monkeypatch.setattr(model.channel_fit, "fit",
                        lambda temp, description: made.append(temp) or small_fit(temp, description))
    model.keep_fits(None)
    model.kept_fit(25.0, model.rlgc.DESCRIPTION)
    model.kept_fit(25.0, model.rlgc.DESCRIPTION)
    assert made == [25.0, 25.0]


# DECISIONS FROM THE NEWEST CURSORS

def near_threshold_calls(link, count, seed):
    """Calls whose thresholds sit among the signals: Vref within 66 mV inside either level,
    where the intersymbol interference of random bits spreads them, or mid-swing, the
    sampling instant swept into the edges, slicers in and out of calibration."""
    volts = np.asarray(link.params["vref"]["volts"])
    high, low = (int(np.argmin(abs(volts - v))) for v in (link.level_high, link.level_low))
    rng = np.random.default_rng(seed)
    for k in range(count):
        n = int(rng.choice([64, 16, 7, 1]))
        code = int(rng.choice([high - rng.integers(13), low + rng.integers(13), (high + low) // 2]))
        yield (rng.integers(0, 2, n).tolist(), int(rng.integers(2)), int(rng.integers(16)),
               int(rng.choice([-32, -24, 0, 24, 32, int(rng.integers(-32, 33))])), code,
               [int(rng.integers(14, 19)), int(rng.integers(14, 19))],
               [0, 0] if k % 5 else [int(rng.integers(2)), 0], rng.integers(0, 2, 2).tolist())


@pytest.mark.parametrize("near", [2, model.NEAR_CURSORS])
def test_near_cursor_decisions_equal_the_full_sums(link, monkeypatch, near):
    # The reference lane counts every cursor as near, so that no older cursor is bounded.
    monkeypatch.setattr(model, "NEAR_CURSORS", link.post + link.pre + 1)
    full = model.DecisionLane(link, seed=17)
    monkeypatch.setattr(model, "NEAR_CURSORS", near)
    lane = model.DecisionLane(link, seed=17)
    assert (full.near, lane.near) == (full.span, near)
    ones = 0
    for call in near_threshold_calls(link, 300, seed=near):
        got, want = lane.decide(*call[:7], following=call[7]), full.decide(*call[:7],
                                                                             following=call[7])
        assert got == want
        ones += sum(got)
    assert lane.states.tolist() == full.states.tolist()
    assert 0 < ones
