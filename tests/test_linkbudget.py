import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT))

from huixt import linkbudget as lb  # noqa: E402
from huixt.runfiles import RunError  # noqa: E402

BITS = lb.BITS

# STAND-IN PULSES
# Contributions of one UI's state at cursor m, summed linearly: victim v h[m], aggressor L
# a[m], aggressor R b[m]. The oldest cursor comes first and the decided one is index 2.
H = np.array([0.010, -0.030, 0.400, 0.060, -0.020])
A = np.array([0.000, 0.004, -0.012, 0.003, 0.000])
B = np.array([0.001, -0.002, 0.007, -0.005, 0.000])
DECIDED = 3


def stand_in(h=H, a=A, b=B, push=None):
    q = np.zeros((h.size, 8, 8))
    v, left, right = BITS[:, 0], BITS[:, 1], BITS[:, 2]
    for m in range(h.size):
        q[m] = (h[m] * v + a[m] * left + b[m] * right)[None, :]
        if push is not None:
            # a push on a victim one whose neighbour L rises into this UI
            rising = (BITS[:, 1][:, None] == 0) & (left[None, :] == 1) & (v[None, :] == 1)
            q[m] += push[m] * rising
    return q


def test_quiet_height_is_the_main_cursor_less_every_other():
    q = stand_in()
    low, high = lb.noiseless(q, DECIDED, lb.QUIET)
    assert low - high == pytest.approx(0.400 - (0.010 + 0.030 + 0.060 + 0.020), abs=1e-12)
    assert lb.isolated_one(q, DECIDED) == pytest.approx(0.400, abs=1e-12)


def test_each_aggressor_closes_its_own_sum():
    v = lb.voltage_budget(stand_in(), stand_in(), DECIDED, swing=0.5, band=0.01, height=0.2)
    assert v.crosstalk["code0"]["left"] == pytest.approx(np.abs(A).sum(), abs=1e-12)
    assert v.crosstalk["code0"]["right"] == pytest.approx(np.abs(B).sum(), abs=1e-12)
    assert v.crosstalk["code0"]["both"] == pytest.approx(np.abs(A).sum() + np.abs(B).sum(),
                                                         abs=1e-12)
    assert v.main == pytest.approx(0.400) and v.swing == 0.5
    assert v.quiet == pytest.approx(0.280, abs=1e-12)


def transition_stand_in(fext, push=None):
    """Aggressor L's far-end crosstalk as fext[m] times its step into the UI (rising +1,
    falling -1), victim alone otherwise; push[m] on a victim one when L rises."""
    q = stand_in(a=np.zeros(H.size), b=np.zeros(H.size))
    step = BITS[None, :, 1] - BITS[:, None, 1]            # [s_prev, s]
    one = BITS[None, :, 0] == 1
    for m in range(H.size):
        q[m] += fext[m] * step
        if push is not None:
            q[m] += push[m] * ((step == 1) & one)
    return q


FEXT = np.array([0.0, 0.0, -0.012, 0.0, 0.0])


def test_transition_crosstalk_closes_both_levels():
    v = lb.voltage_budget(transition_stand_in(FEXT), transition_stand_in(FEXT), DECIDED,
                          0.5, 0.0, 0.2)
    # a rising L pulls a one down 12 mV, a falling L lifts a zero 12 mV
    assert v.crosstalk["code0"]["left"] == pytest.approx(0.024, abs=1e-12)
    assert v.crosstalk["code0"]["right"] == pytest.approx(0.0, abs=1e-12)


def test_a_push_that_cancels_lifts_the_ones_side_only():
    push = np.array([0.0, 0.0, 0.010, 0.0, 0.0])
    v = lb.voltage_budget(transition_stand_in(FEXT), transition_stand_in(FEXT, push), DECIDED,
                          0.5, 0.0, 0.2)
    assert v.crosstalk["trained"]["left"] == pytest.approx(0.024 - 0.010, abs=1e-12)
    assert v.trained_noiseless == pytest.approx(v.quiet - v.crosstalk["trained"]["both"])


def test_a_push_of_the_wrong_sign_closes_the_eye():
    push = np.array([0.0, 0.0, -0.010, 0.0, 0.0])
    v = lb.voltage_budget(transition_stand_in(FEXT), transition_stand_in(FEXT, push), DECIDED,
                          0.5, 0.0, 0.2)
    assert v.crosstalk["trained"]["left"] == pytest.approx(0.024 + 0.010, abs=1e-12)


def test_a_push_past_its_crosstalk_closes_the_eye_again():
    push = np.array([0.0, 0.0, 0.030, 0.0, 0.0])
    v = lb.voltage_budget(transition_stand_in(FEXT), transition_stand_in(FEXT, push), DECIDED,
                          0.5, 0.0, 0.2)
    # the one is lifted 18 mV, which closes nothing, so only the zeros' 12 mV is left
    assert v.crosstalk["trained"]["left"] == pytest.approx(0.012, abs=1e-12)


def test_worst_pattern_over_phases():
    q = np.stack([stand_in(), stand_in(h=0.5 * H)], axis=-1)
    low, high = lb.noiseless(q, DECIDED, lb.QUIET)
    assert low - high == pytest.approx([0.280, 0.140], abs=1e-12)


def test_opening_of_a_diamond():
    x = np.arange(101.0)
    low_one = 1.0 - np.abs(x - 50) / 40
    high_zero = -low_one
    # open where |x - 50| < 40 (1 - 0.25) = 30 at line 0.25
    assert lb.opening(low_one, high_zero, 0.25) == pytest.approx(60.0, abs=1e-9)
    assert lb.opening(low_one, high_zero, 0.0) == pytest.approx(80.0, abs=1e-9)
    assert lb.opening(low_one, high_zero, 1.5) == 0.0


def test_open_around_a_bathtub():
    tub = np.array([-3, -8, -13, -15, -14, -12.5, -9, -2.0])
    assert lb.open_around(tub, 3.2) == (2.0, 5.0)
    assert lb.open_around(tub, 0.0) is None


# RUN FILES

def test_slicer_offsets_pick_the_worst_in_both_orders():
    spec = CASES / "run" / "huixt" / "spec"
    typ = lb.slicer_offsets(spec, "typ")
    slow = lb.slicer_offsets(spec, "slow")
    assert typ["offset_residual"] == 5.0 and slow["offset_residual"] == 6.0
    assert typ["offset_raw"] == -9.0 and slow["offset_raw"] == -8.0
    assert typ["samples"] == 2


def test_missing_blocks_run_raises(tmp_path):
    with pytest.raises(RunError, match="codes.json"):
        lb.corner_budget(tmp_path, "slow")


def test_garbled_codes_raise(tmp_path):
    folder = tmp_path / "blocks" / "slow" / "blocks"
    folder.mkdir(parents=True)
    (folder / "codes.json").write_text('{"vref_code": 47, ')
    with pytest.raises(RunError, match="not JSON"):
        lb.corner_budget(tmp_path, "slow")


def test_garbled_blocks_log_raises(tmp_path):
    folder = tmp_path / "blocks" / "slow"
    (folder / "blocks").mkdir(parents=True)
    (folder / "blocks" / "codes.json").write_text(json.dumps({"vref_code": 47}))
    (folder / "command.log").write_text((CASES / "command_garbled.log").read_text())
    with pytest.raises(RunError, match="not a number"):
        lb.corner_budget(tmp_path, "slow")


def test_garbled_parameter_file_raises(tmp_path):
    folder = tmp_path / "blocks" / "slow"
    (folder / "blocks").mkdir(parents=True)
    (folder / "blocks" / "codes.json").write_text(json.dumps({"xt_sgn": 0, "xt_mag": 2}))
    (folder / "command.log").write_text("eye_height_mv = 421.025\n")
    (folder / "blocks" / "params.json").write_text((ROOT / "tests" / "cases" /
                                                    "params_garbled.json").read_text())
    with pytest.raises(RunError, match="model on"):
        lb.corner_budget(tmp_path, "slow")


def test_limits_without_the_eye_rows_raise(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "energy"\nfigure = "lane.energy_pj"\nmax = 16\n')
    with pytest.raises(RunError, match="eye_height"):
        lb.limits_of(limits)
    assert lb.limits_of(ROOT / "signoff" / "huixt.limits.toml") == {"eye_height": 180,
                                                                     "eye_width": 0.55}


def test_missing_run_fails_the_command(tmp_path):
    out = tmp_path / "budget.md"
    assert lb.main([str(tmp_path), "--name", "x", "--out", str(out)]) == 1
    assert not out.exists()


# DOCUMENT

def fake_corner(name, height):
    phases = np.arange(64) * 625e-12 / 64
    tub = np.where((phases > 50e-12) & (phases < 575e-12), -14.0, -3.0)
    eye = SimpleNamespace(best_phase=300e-12, height=height, width=0.84, margins=[0.30, 0.25],
                          thresholds=[0.25, 0.26], heights=np.full(64, height), phases=phases,
                          ui=625e-12, bathtub=tub, threshold=0.25)
    volts = np.linspace(0.02, 0.7, 128)
    voltage = lb.Voltage(swing=0.57, main=0.52, quiet=0.47,
                         crosstalk={"code0": {"left": 0.003, "right": 0.002, "both": 0.005},
                                    "trained": {"left": 0.004, "right": 0.001, "both": 0.005}},
                         trained_noiseless=0.465, band=0.016, height=height)
    return lb.Corner(
        name=name,
        params={"tx": {"v_high": 1.2, "v_low": 0.0}, "vref": {"volts": volts},
                "timing": {"sample": [300e-12, 310e-12]}, "noise_rms": 1e-3, "rj_rms": 2e-12,
                "vref_ripple_pp": 0.6e-3, "vref_kick": [6e-3, -8e-3]},
        measured={"aperture": [47e-12, 46e-12]}, codes={"vref_code": 49, "trim0": 8, "trim1": 15,
                                                        "xt_sgn": 1, "xt_mag": 10},
        printed={}, voltage=voltage, widths={"quiet": 0.95, "code0": 0.91, "trained": 0.92},
        eye=eye, level_low=0.0, zero=eye, quiet_eye=eye, fext_peak=[0.08, 0.08],
        vref_step=5.3e-3, lane_instants=[280e-12, 290e-12], lane_margins=[0.3, None],
        slicer={"offset_residual": 4.5, "offset_raw": -14.8, "samples": 16},
        xtalk={"swing_mv": 600.0, "lsb_mv": 10.7, "span_pct": 26.9},
        clock={"delay_ps": 156.0, "duty_err_pct": 0.26, "skew_ps": -3.7},
        tags={"blocks": "schematic with the extracted slicer"})


def test_document_puts_each_corner_in_its_column():
    corners = [fake_corner("typ", 0.4483), fake_corner("slow", 0.4210)]
    text = lb.render(corners, "the test run", {"eye_height": 180, "eye_width": 0.55})
    lines = text.splitlines()
    height = next(line for line in lines if "eye height at 1e-12 (eye_height)" in line)
    cells = [c.strip() for c in height.strip("|").split("|")]
    assert cells[1:3] == ["448.3", "421.0"] and cells[3] == "model"
    margin = next(line for line in lines if line.startswith("| **margin**"))
    assert "268.3" in margin and "241.0" in margin
    offset = next(line for line in lines if line.startswith("| residual offset"))
    assert "-4.5" in offset and "slicer bench" in offset
    raw = next(line for line in lines if line.startswith("| raw offset"))
    assert "14.8" in raw
    left = next(line for line in lines if "left for the threshold" in line)
    # 448.3 / 2 - 4.5 - 5.3 / 2 - |VREF(49) - 0.25 or 0.26|
    vref = np.linspace(0.02, 0.7, 128)[49]
    expected = 448.3 / 2 - 4.5 - 2.65 - abs(vref - 0.25) * 1e3
    assert f"{expected:.1f}" in left
    isi = next(line for line in lines if line.startswith("| ISI of the other bits, worst pattern (%"))
    assert "| 8.8 % | 8.8 % |" in isi           # (520 - 470) / 570
    lane = next(line for line in lines if line.startswith("| margin of the lane's instants"))
    assert "0.300 / closed UI" in lane
    assert "the test run" in lines[2] and "Generated" in lines[2]


def test_statistical_note_takes_the_sign_of_the_step():
    # noiseless 465 less band 16 is 449: a 1e-12 height above it gives back, below it costs
    above = lb.statistical_note([fake_corner("typ", 0.4510), fake_corner("slow", 0.4500)])
    below = lb.statistical_note([fake_corner("typ", 0.4440)])
    assert "gives back 1.0 to 2.0 mV" in above
    assert "costs at most 5.0 mV" in below


def test_jitter_note_compares_the_loss_with_the_jitter_reach():
    wide = fake_corner("typ", 0.448)          # noiseless 0.92 UI, 1e-12 width 0.84 UI
    assert "loses more" in lb.jitter_note([wide])
    wide.eye.width = 0.90
    assert "loses less" in lb.jitter_note([wide])
