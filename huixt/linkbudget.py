from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from huixt import runfiles
from huixt.runfiles import CORNERS, RunError

ROOT = Path(__file__).resolve().parent.parent
Q_BER = 7.034                   # one-sided Gaussian reach at 1e-12
STATES = 8
BITS = np.array([[(s >> 2) & 1, (s >> 1) & 1, s & 1] for s in range(STATES)])
QUIET = (BITS[:, 1] == 0) & (BITS[:, 2] == 0)
MASKS = {"quiet": QUIET, "left": BITS[:, 2] == 0, "right": BITS[:, 1] == 0,
         "both": np.ones(STATES, bool)}


# WORST PATTERNS

def chain_extreme(q: np.ndarray, allowed: np.ndarray, decided: int, bit: int) -> np.ndarray:
    """Lowest sum over every chain of states (bit 1) or highest (bit 0) of q[m, s_prev, s, ...],
    with the state after step decided - 1 holding that victim bit. Exact, with no bins."""
    sign = 1.0 if bit else -1.0
    cur = np.where(allowed, 0.0, np.inf)[(slice(None),) + (None,) * (q.ndim - 3)]
    cur = np.broadcast_to(cur, (STATES,) + q.shape[3:]).copy()
    for m in range(q.shape[0]):
        ok = allowed & (BITS[:, 0] == bit) if m == decided - 1 else allowed
        step = (cur[:, None] + sign * q[m]).min(axis=0)
        cur = np.where(ok[(slice(None),) + (None,) * (q.ndim - 3)], step, np.inf)
    return sign * cur.min(axis=0)


def noiseless(q: np.ndarray, decided: int, mask: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Lowest one and highest zero of the states that mask allows."""
    return chain_extreme(q, mask, decided, 1), chain_extreme(q, mask, decided, 0)


def isolated_one(q: np.ndarray, decided: int) -> np.ndarray:
    """An isolated victim one above the all-zero level, aggressors quiet."""
    one = 4
    rise = q[decided - 1, 0, one] - q[decided - 1, 0, 0]
    if decided < q.shape[0]:
        rise = rise + q[decided, one, 0] - q[decided, 0, 0]
    return rise


def opening(low_one: np.ndarray, high_zero: np.ndarray, line: float) -> float:
    """Longest run of phases (in phase steps, ends interpolated) where line lies between
    the highest zero and the lowest one."""
    d = np.minimum(low_one - line, line - high_zero)
    best, i, n = 0.0, 0, d.size
    while i < n:
        if d[i] <= 0:
            i += 1
            continue
        j = i
        while j + 1 < n and d[j + 1] > 0:
            j += 1
        start = i - d[i] / (d[i] - d[i - 1]) if i > 0 else float(i)
        stop = j + d[j] / (d[j] - d[j + 1]) if j + 1 < n else float(j)
        best = max(best, stop - start)
        i = j + 1
    return best


def open_around(log_ber: np.ndarray, position: float) -> tuple[float, float] | None:
    """Ends (in phase steps) of the run of a bathtub under 1e-12 that holds position."""
    ok = log_ber <= -12.0
    i = int(round(position))
    if not 0 <= i < ok.size or not ok[i]:
        return None
    a = i
    while a > 0 and ok[a - 1]:
        a -= 1
    b = i
    while b + 1 < ok.size and ok[b + 1]:
        b += 1
    return float(a), float(b)


# ONE CORNER

@dataclass
class Voltage:
    swing: float                # far-end swing, DC
    main: float                 # isolated one at the best phase
    quiet: float                # noiseless eye, aggressors quiet
    crosstalk: dict             # {"code0" | "trained": {"left", "right", "both"}} eye closure, V
    trained_noiseless: float
    band: float
    height: float               # 1e-12 eye at the trained code


def voltage_budget(code0: np.ndarray, trained: np.ndarray, decided: int, swing: float,
                   band: float, height: float) -> Voltage:
    """The eye's closure item by item at one phase: tables q[m, s_prev, s] (V) at code 0 and
    at the trained code."""
    quiet = float(np.subtract(*noiseless(code0, decided, QUIET)))
    crosstalk = {}
    for name, q in (("code0", code0), ("trained", trained)):
        crosstalk[name] = {side: quiet - float(np.subtract(*noiseless(q, decided, MASKS[side])))
                           for side in ("left", "right", "both")}
    return Voltage(swing=swing, main=float(isolated_one(code0, decided)), quiet=quiet,
                   crosstalk=crosstalk, trained_noiseless=quiet - crosstalk["trained"]["both"],
                   band=band, height=height)


def widths(code0: np.ndarray, trained: np.ndarray, decided: int, line: float) -> dict:
    """Noiseless openings (phase steps) at the eye's line: q[m, s_prev, s, phase]."""
    out = {"quiet": opening(*noiseless(code0, decided, QUIET), line),
           "code0": opening(*noiseless(code0, decided, MASKS["both"]), line),
           "trained": opening(*noiseless(trained, decided, MASKS["both"]), line)}
    return out


def tables(link, sgn: int, mag: int, phases: np.ndarray) -> np.ndarray:
    m = np.arange(-link.post, link.pre + 1)
    tau = link.d50 + np.asarray(phases, float)[None, :] - m[:, None] * link.ui
    return np.moveaxis(link.contributions(tau, sgn, mag, quiet=False), 1, -1)


@dataclass
class Corner:
    name: str
    params: dict
    measured: dict              # the blocks bench's own figures beside the model's parameters
    codes: dict
    printed: dict
    voltage: Voltage
    widths: dict                # noiseless openings in UI
    eye: object
    level_low: float            # the eye's volts are above this far-end low level
    zero: object
    quiet_eye: object
    fext_peak: list
    vref_step: float
    lane_instants: list | None
    lane_margins: list | None
    slicer: dict
    xtalk: dict
    clock: dict
    tags: dict


def corner_budget(spec_dir: Path, corner: str) -> Corner:
    from huixt import model

    folder = spec_dir / "blocks" / corner
    params_path = folder / "blocks" / "params.json"
    codes = runfiles.read_json(folder / "blocks" / "codes.json")
    printed = runfiles.read_printed(folder / "command.log")
    try:
        link = model.Link(model.load_params(params_path))
        sgn, mag = int(codes["xt_sgn"]), int(codes["xt_mag"])
        eye = link.eye(sgn, mag)
        zero = eye if mag == 0 else link.eye(sgn, 0)
        quiet = link.eye(sgn, 0, aggressors="quiet")
    except KeyError as e:
        raise RunError(f"{folder}/blocks/codes.json has no {e}") from e
    except model.ModelError as e:
        raise RunError(f"model on {params_path}: {e}") from e
    p = link.params
    decided = link.post + 1

    # the eye the blocks bench printed must be the one taken apart here
    for name, value in (("eye_height_mv", eye.height * 1e3), ("eye_width_ui", eye.width),
                        ("sampling_margin_ui", eye.margin), ("code0_height_mv", zero.height * 1e3),
                        ("code0_width_ui", zero.width), ("quiet_height_mv", quiet.height * 1e3),
                        ("quiet_width_ui", quiet.width)):
        if name not in printed:
            raise RunError(f"{folder}/command.log does not print {name}")
        if not math.isclose(value, printed[name], rel_tol=1e-3, abs_tol=1e-3):
            raise RunError(f"{corner}: the model gives {name} {value:.4f}, the blocks bench "
                           f"printed {printed[name]:.4f}")

    at_best = np.array([eye.best_phase])
    voltage = voltage_budget(tables(link, sgn, 0, at_best)[..., 0],
                             tables(link, sgn, mag, at_best)[..., 0], decided,
                             link.swing, link.vref_band, eye.height)
    step = eye.ui / eye.phases.size
    opened = widths(tables(link, sgn, 0, eye.phases), tables(link, sgn, mag, eye.phases),
                    decided, eye.threshold)
    opened = {k: v * step / eye.ui for k, v in opened.items()}

    volts = p["vref"]["volts"]
    code = int(codes["vref_code"])
    vref_step = float(volts[min(code + 1, volts.size - 1)] - volts[max(code - 1, 0)]) / 2

    lane_instants = lane_margins = None
    agreement = spec_dir / "lane" / corner / "lane" / "lane_agreement.json"
    if agreement.exists():
        lane_instants = [float(t) for t in runfiles.read_json(agreement)["instants"]]
        lane_margins = []
        for t in lane_instants:
            run = open_around(eye.bathtub, t / step)
            lane_margins.append(None if run is None else
                                min(t / step - run[0], run[1] - t / step) * step / eye.ui)

    measured = runfiles.read_json(params_path).get("measured", {})
    return Corner(name=corner, params=p, measured=measured, codes=codes, printed=printed, voltage=voltage,
                  widths=opened, eye=eye, level_low=link.level_low, zero=zero, quiet_eye=quiet,
                  fext_peak=[float(x) for x in link.fext_peak], vref_step=vref_step,
                  lane_instants=lane_instants, lane_margins=lane_margins,
                  slicer=slicer_offsets(spec_dir, corner), xtalk=printed_or_empty(
                      spec_dir / "xtalk" / corner / "command.log"),
                  clock=printed_or_empty(spec_dir / "clkrx" / corner / "command.log"),
                  tags=bench_tags(spec_dir, corner))


def printed_or_empty(path: Path) -> dict:
    return runfiles.read_printed(path) if path.exists() else {}


def slicer_offsets(spec_dir: Path, corner: str) -> dict:
    """Worst residual and raw offset over the mismatch samples of the slicer bench, each the
    worse of the two slicers (values.csv), with the sample count."""
    values = runfiles.read_values(spec_dir / "values.csv")
    out = {}
    for row in ("offset_residual", "offset_raw"):
        picked = [v.value for v in values if v.row == row and v.corner == corner
                  and v.sample is not None]
        if picked:
            out[row] = max(picked, key=abs)
            out["samples"] = len(picked)
    return out


def bench_tags(spec_dir: Path, corner: str) -> dict:
    """What each bench of the run simulated at this corner, from its own cells.spice."""
    out = {}
    for bench in ("blocks", "lane", "slicer", "xtalk", "clkrx"):
        cells = spec_dir / bench / corner / "cells.spice"
        if not cells.exists():
            continue
        origin = runfiles.slicer_origin(cells)
        if origin is None:
            out[bench] = "schematic"
        elif bench == "slicer":
            out[bench] = f"{'extracted layout' if origin == 'extracted' else 'schematic'} slicer"
        else:
            out[bench] = f"schematic with the {origin} slicer"
    return out


# DOCUMENT

def mv(x: float, digits: int = 1) -> str:
    return f"{x * 1e3:.{digits}f}"


def signed_mv(x: float, digits: int = 1) -> str:
    text = f"{-x * 1e3:+.{digits}f}"
    return "0.0" if text in ("+0.0", "-0.0") else text


def ui(x: float, digits: int = 3) -> str:
    return f"{x:.{digits}f}"


def ps(x: float, digits: int = 1) -> str:
    return f"{x * 1e12:.{digits}f}"


def table(head: list[str], rows: list[list[str]]) -> list[str]:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out


def render(corners: list[Corner], run_name: str, limits: dict) -> str:
    names = [c.name for c in corners]
    head = ["item"] + names + ["source"]
    tag_model = "model"

    def row(label, fn, source):
        return [label] + [fn(c) for c in corners] + [source]

    low, width_low = limits["eye_height"], limits["eye_width"]
    lines = [
        "# Huixt lane: link budget",
        "",
        f"Generated by `python3 -m huixt.linkbudget` (`make link-budget`) from {run_name}. Every "
        "figure comes from that run. The model items are recomputed from each corner's "
        "parameter file and trained codes, which the blocks bench of the run wrote, and the "
        "generator stops when its eye differs from the one the bench printed.",
        "",
        "We carry the far-end swing down to the 1e-12 eye at the slicer input, one item at a "
        "time, at each corner's trained crosstalk code. The noiseless items are exact worst "
        "patterns of the model's pulses at the phase where the 1e-12 eye is highest. The last "
        "step is statistical, since the 1e-12 eye weighs each pattern by its probability and "
        "adds the noise, jitter and VREF band to that distribution rather than to the worst "
        "pattern, so it does not add linearly to the items above it.",
        "",
        "Trained codes (the logic trained on the model of each corner, blocks bench):",
        "",
    ]
    lines += table(["corner", "Vref code", "trim 0 / trim 1", "SGN / MAG"],
                   [[c.name, f"{int(c.codes['vref_code'])}",
                     f"{int(c.codes['trim0'])} / {int(c.codes['trim1'])}",
                     f"{int(c.codes['xt_sgn'])} / {int(c.codes['xt_mag'])}"] for c in corners])

    # VOLTAGE
    lines += ["", "## Eye height", "",
              "Figures in mV at the slicer input. A negative item closes the eye.", ""]
    v = [
        row("TX main segment open-circuit swing",
            lambda c: mv(c.params["tx"]["v_high"] - c.params["tx"]["v_low"]),
            "schematic tx_driver, blocks bench DC run"),
        row("far-end swing, DC divider of the driver, line and rx_term",
            lambda c: mv(c.voltage.swing), tag_model),
        row("loss in one UI (an isolated one at the best phase)",
            lambda c: signed_mv(c.voltage.swing - c.voltage.main), tag_model),
        row("ISI of the other bits, worst pattern",
            lambda c: signed_mv(c.voltage.main - c.voltage.quiet), tag_model),
        row("**noiseless eye, aggressors quiet**", lambda c: mv(c.voltage.quiet), tag_model),
        row("far-end crosstalk of aggressor L at code 0",
            lambda c: signed_mv(c.voltage.crosstalk["code0"]["left"]), tag_model),
        row("far-end crosstalk of aggressor R at code 0",
            lambda c: signed_mv(c.voltage.crosstalk["code0"]["right"]), tag_model),
        row("both aggressors at code 0",
            lambda c: signed_mv(c.voltage.crosstalk["code0"]["both"]), tag_model),
        row("aggressor L at the trained code",
            lambda c: signed_mv(c.voltage.crosstalk["trained"]["left"]), tag_model),
        row("aggressor R at the trained code",
            lambda c: signed_mv(c.voltage.crosstalk["trained"]["right"]), tag_model),
        row("both aggressors at the trained code",
            lambda c: signed_mv(c.voltage.crosstalk["trained"]["both"]), tag_model),
        row("**noiseless eye at the trained code**",
            lambda c: mv(c.voltage.trained_noiseless), tag_model),
        row("VREF band (ripple and twice the larger kick-back)", lambda c: signed_mv(c.voltage.band),
            f"{corners[0].tags.get('blocks', 'schematic')}, blocks bench clock run"),
        row("noise, random jitter and pattern statistics at 1e-12",
            lambda c: signed_mv(c.voltage.trained_noiseless - c.voltage.band - c.voltage.height),
            tag_model),
        row("**eye height at 1e-12 (eye_height)**", lambda c: mv(c.voltage.height), tag_model),
        row("limit", lambda c: f">= {low:g}", "signoff/huixt.limits.toml"),
        row("**margin**", lambda c: mv(c.voltage.height - low / 1e3), tag_model),
    ]
    lines += table(head, v)
    lines += [
        "",
        "Each aggressor's crosstalk is the noiseless eye it closes alone, with its worst bits, "
        "against the eye with both quiet. The two nearly add up to the pair, because the model's "
        "pulses superpose and only the pushes depend on both neighbours. The trained code "
        "pushes a victim one up against its neighbour's transition, while a victim zero has no "
        "push (the pull-down pushes are off), so the code can only move the ones' side.",
        "",
        statistical_note(corners),
        "",
        "The model counts its pulses in 0.1 mV bins over about 200 cursors, so its own worst "
        "pattern reads a few mV lower than the exact one above, while its 1e-12 height at slow "
        "moved by 0.55 mV when the bins were halved (doc/design-notes.md, Link budget).",
    ]

    lines += ["", "The 1e-12 eyes themselves, height in mV and width in UI:", ""]
    lines += table(head, [
        row("both aggressors quiet (the ceiling of any cancellation)",
            lambda c: f"{mv(c.quiet_eye.height)}, {ui(c.quiet_eye.width)}", tag_model),
        row("code 0 (segment off)", lambda c: f"{mv(c.zero.height)}, {ui(c.zero.width)}",
            tag_model),
        row("trained code", lambda c: f"{mv(c.eye.height)}, {ui(c.eye.width)}", tag_model),
    ])

    # THRESHOLD
    lines += ["", "## Threshold", "",
              "The slicer's offset, the ladder's step and VREF's place are not in the model's eye. "
              "Each takes from half of the 1e-12 opening at a slicer's own sampling instant, on "
              "the side the threshold moves to. Figures in mV, slicer 0 / slicer 1.", ""]
    t = [
        row("1e-12 eye height at the slicer's instant",
            lambda c: pair(mv(h) for h in at_instants(c)[0]), tag_model),
        row("half of it", lambda c: pair(mv(h / 2) for h in at_instants(c)[0]), tag_model),
        row("residual offset after trim, worst sample and slicer",
            lambda c: signed_mv(c.slicer["offset_residual"] / 1e3)
            if "offset_residual" in c.slicer else "missing",
            f"{corners[0].tags.get('slicer', 'slicer')}, slicer bench"),
        row("raw offset before trim, worst sample and slicer (beside it)",
            lambda c: mv(c.slicer["offset_raw"] / 1e3) if "offset_raw" in c.slicer else "missing",
            f"{corners[0].tags.get('slicer', 'slicer')}, slicer bench"),
        row("Vref quantisation, half a step at the trained code",
            lambda c: signed_mv(c.vref_step / 2, 2), "schematic rx_vref, blocks bench Vref run"),
        row("trained VREF from the opening's centre at the instant",
            lambda c: pair(signed_mv(d) for d in at_instants(c)[1]), tag_model),
        row("**left for the threshold**", lambda c: pair(mv(x) for x in threshold_left(c)), "sum"),
    ]
    lines += table(head, t)
    lines += [
        "",
        f"The residual and raw offsets are the worst of {corners[0].slicer.get('samples', 0)} "
        "values a corner (16 mismatch samples, the worse slicer of each) from the slicer "
        "bench's own calibration. The model's trained trims are not used here, since the "
        "blocks bench's trim table is not monotonic (signoff/pending, blocks_trim_table), and "
        "the trained VREF is taken as the logic chose it on the model.",
    ]

    # TIMING
    lines += ["", "## Eye width", "",
              "Figures in UI (625 ps), at the eye's widest line at the trained code.", ""]
    w = [
        row("unit interval", lambda c: ui(1.0), ""),
        row("ISI, noiseless, aggressors quiet", lambda c: signed_ui(1.0 - c.widths["quiet"]),
            tag_model),
        row("far-end crosstalk at code 0", lambda c: signed_ui(c.widths["quiet"] - c.widths["code0"]),
            tag_model),
        row("trained code against code 0",
            lambda c: signed_ui(c.widths["code0"] - c.widths["trained"]), tag_model),
        row("**noiseless opening at the trained code**", lambda c: ui(c.widths["trained"]),
            tag_model),
        row("random jitter, noise and VREF band at 1e-12",
            lambda c: signed_ui(c.widths["trained"] - c.eye.width), tag_model),
        row("**eye width at 1e-12 (eye_width)**", lambda c: ui(c.eye.width), tag_model),
        row("limit", lambda c: f">= {width_low:g}", "signoff/huixt.limits.toml"),
        row("**margin**", lambda c: ui(c.eye.width - width_low), tag_model),
    ]
    lines += table(head, w)
    lines += [
        "",
        f"The random jitter alone, {corners[0].params['rj_rms'] * 1e12:g} ps rms, reaches "
        f"{2 * Q_BER * corners[0].params['rj_rms'] * 1e12:.1f} ps "
        f"({2 * Q_BER * corners[0].params['rj_rms'] / 625e-12:.3f} UI) at 1e-12 over both edges. "
        + jitter_note(corners),
    ]

    # SAMPLING
    lines += ["", "## Sampling placement", "",
              "Instants in ps after the UI start, where an isolated rising victim edge crosses "
              "half the far-end swing at the slicer input.", ""]
    s = [
        row("highest point of the 1e-12 eye", lambda c: ps(c.eye.best_phase), tag_model),
        row("1e-12 opening at the eye's widest line",
            lambda c: opening_ps(c), tag_model),
        row("slicer 0 / 1 sampling instant",
            lambda c: " / ".join(ps(t) for t in c.params["timing"]["sample"]),
            f"{corners[0].tags.get('blocks', 'schematic')}, blocks bench clock run"),
        row("slicer 0 / 1 aperture",
            lambda c: " / ".join(ps(t, 0) for t in c.measured["aperture"]),
            f"{corners[0].tags.get('blocks', 'schematic')}, blocks bench"),
        row("**margin at those instants, slicer 0 / 1 (sampling_margin: the smaller, >= 0)**",
            lambda c: " / ".join(ui(x) for x in c.eye.margins) + " UI", tag_model),
        row("slicer 0 / 1 instant in the transistor lane",
            lambda c: " / ".join(ps(t) for t in c.lane_instants) if c.lane_instants else "missing",
            f"{corners[0].tags.get('lane', 'lane')}, lane bench"),
        row("margin of the lane's instants in the model's opening",
            lambda c: " / ".join("closed" if x is None else ui(x) for x in c.lane_margins) + " UI"
            if c.lane_margins else "missing", tag_model),
        row("clock path delay, far-end pad to the slicers' pins",
            lambda c: ps(c.clock["delay_ps"] / 1e12, 1) if "delay_ps" in c.clock else "missing",
            f"{corners[0].tags.get('clkrx', 'schematic')}, clkrx bench"),
        row("CKP/CKN duty error / skew at the slicers' pins",
            lambda c: f"{c.clock['duty_err_pct']:.2f} % / {c.clock['skew_ps']:.1f} ps"
            if "duty_err_pct" in c.clock else "missing",
            f"{corners[0].tags.get('clkrx', 'schematic')}, clkrx bench"),
    ]
    lines += table(head, s)
    delays = [c.clock["delay_ps"] for c in corners if "delay_ps" in c.clock]
    drift = f"{max(delays) - min(delays):.1f} ps" if len(delays) == len(corners) else "missing"
    lines += [
        "",
        f"The clock path's delay drifts {drift} over the corners. The forwarded clock's "
        "shift is a constant set once at typ, so that drift moves the sampling instants "
        "within the eye, and the margin row judges where they land. " + instants_note(corners),
    ]

    # CROSSTALK SEGMENT
    lines += ["", "## Crosstalk segment on transistors", ""]
    x = [
        row("main swing in the xtalk bench",
            lambda c: f"{c.xtalk['swing_mv']:.1f}" if "swing_mv" in c.xtalk else "missing",
            f"{corners[0].tags.get('xtalk', 'schematic')}, xtalk bench"),
        row("least step of the code, both halves (mV) / whole span (% of swing)",
            lambda c: f"{c.xtalk['lsb_mv']:.2f} / {c.xtalk['span_pct']:.1f} %"
            if "lsb_mv" in c.xtalk else "missing",
            f"{corners[0].tags.get('xtalk', 'schematic')}, xtalk bench"),
    ]
    lines += table(head, x)
    lines += [
        "",
        segment_note(corners),
        "",
        "## Against the architecture's budget",
        "",
        "The architecture set a first-cut budget at typ for each item, which we hold at every "
        "corner here.",
        "",
    ]
    lines += table(["item"] + names + ["budget"], [
        row("far-end swing, DC (mV)", lambda c: mv(c.voltage.swing), "about 570 at typ"),
        row("ISI of the other bits, worst pattern (% of swing)",
            lambda c: percent(c.voltage.main - c.voltage.quiet, c.voltage.swing),
            "<= 15 % after the main cursor"),
        row("far-end crosstalk peak of one aggressor at the slicer input (% of swing)",
            lambda c: f"{100 * c.fext_peak[0]:.1f} %", "8 % each, uncancelled"),
        row("crosstalk's closure at the trained code (% of swing)",
            lambda c: percent(c.voltage.crosstalk["trained"]["both"], c.voltage.swing),
            "<= 4 % on the high level"),
        row("residual slicer offset, worst sample (mV)",
            lambda c: f"{abs(c.slicer['offset_residual']):.1f}" if "offset_residual" in c.slicer
            else "missing", "<= 12 (row offset_residual)"),
        row("Vref quantisation, half a step (mV)", lambda c: mv(c.vref_step / 2, 2), "<= 3"),
        row("eye height at 1e-12 (mV)", lambda c: mv(c.voltage.height), f">= {low:g} (row)"),
    ])
    lines += [
        "",
        "Our ISI counts the cursors before the main one as well as those after it. "
        "The crosstalk's closure counts both levels (a zero lifted as well as a one pulled "
        "down) against the budget's high level alone, and it is the closure at the eye's best "
        "phase, not the crosstalk's peak.",
        "",
        "## Assumptions of the model",
        "",
    ]
    lines += table(["item"] + names + ["source"], [
        row("input-referred noise, rms", lambda c: f"{c.params['noise_rms'] * 1e3:g} mV",
            "model assumption"),
        row("random jitter, rms", lambda c: f"{c.params['rj_rms'] * 1e12:g} ps",
            "model assumption"),
        row("VREF ripple, peak to peak / kick-backs",
            lambda c: f"{mv(c.params['vref_ripple_pp'], 2)} / "
            + " / ".join(mv(k, 2) for k in c.params["vref_kick"]) + " mV",
            f"{corners[0].tags.get('blocks', 'schematic')}, blocks bench clock run"),
    ])
    return "\n".join(lines) + "\n"


def statistical_note(corners: list[Corner]) -> str:
    steps = [(c.voltage.height - (c.voltage.trained_noiseless - c.voltage.band)) * 1e3
             for c in corners]
    reach = 2 * Q_BER * corners[0].params["noise_rms"] * 1e3
    if min(steps) >= 0:
        what = f"gives back {min(steps):.1f} to {max(steps):.1f} mV"
    else:
        what = f"costs at most {-min(steps):.1f} mV"
    return (f"The statistical step {what}, against the noise's own reach at 1e-12 of "
            f"{reach:.1f} mV ({corners[0].params['noise_rms'] * 1e3:g} mV rms on both levels). "
            "The worst noiseless pattern is far rarer than 1e-12, so the 1e-12 eye is set by "
            "likelier patterns that close it less, and the noise takes only part of that back.")


def segment_note(corners: list[Corner]) -> str:
    have = [c for c in corners if "span_l_pct" in c.xtalk]
    moved = [(c.voltage.crosstalk["trained"]["both"] - c.voltage.crosstalk["code0"]["both"]) * 1e3
             for c in corners]
    text = ""
    if have:
        text = ("One half of the segment spans "
                + ", ".join(f"{c.xtalk['span_l_pct']:.1f} %" for c in have)
                + " of the main swing, against each aggressor's crosstalk peak of "
                + ", ".join(f"{100 * c.fext_peak[0]:.1f} %" for c in have)
                + f" at {', '.join(c.name for c in have)}. ")
    return text + ("The trained codes change the crosstalk's closure of the noiseless eye by "
                   + ", ".join(signed_mv(-m / 1e3) + " mV" for m in moved)
                   + " against code 0 (a positive change closes it further). The README gives the reason: the far-end crosstalk is a "
                   "short pulse on the bit boundary, and the eye's edges are set by patterns "
                   "that no push reaches.")


def instants_note(corners: list[Corner]) -> str:
    later = [c.name for c in corners if c.lane_instants
             and min(c.params["timing"]["sample"]) > max(c.lane_instants)]
    if not later:
        return "The lane's margin reads its instants against the model's bathtub at its widest line."
    return (f"At {', '.join(later)} the blocks bench's instants lie later in the UI than the "
            "transistor lane's, so the model's margin may read off on one side (signoff/pending, "
            "model_sampling_instant). The lane's margin reads the lane's instants against the "
            "model's bathtub at its widest line.")


def jitter_note(corners: list[Corner]) -> str:
    reach = 2 * Q_BER * corners[0].params["rj_rms"] / corners[0].eye.ui
    losses = [c.widths["trained"] - c.eye.width for c in corners]
    if max(losses) < reach:
        return ("The eye loses less than that with the noise and the VREF band added, because "
                "the edges of its opening are set by rare patterns.")
    return "The eye loses more than that, as the noise and the VREF band add to the jitter."


def percent(part: float, whole: float) -> str:
    return f"{100 * part / whole:.1f} %"


def signed_ui(loss: float) -> str:
    text = f"{-loss:+.3f}"
    return "0.000" if text in ("+0.000", "-0.000") else text


def opening_ps(c: Corner) -> str:
    step = c.eye.ui / c.eye.phases.size
    ok = np.nonzero(c.eye.bathtub <= -12.0)[0]
    if ok.size == 0:
        return "closed"
    return f"{ok[0] * step * 1e12:.0f} to {ok[-1] * step * 1e12:.0f}"


def pair(texts) -> str:
    return " / ".join(texts)


def at_instants(c: Corner) -> tuple[list, list]:
    """The 1e-12 height at each slicer's instant, and the trained VREF's distance from the
    centre of the opening there."""
    step = c.eye.ui / c.eye.phases.size
    vref = c.params["vref"]["volts"][int(c.codes["vref_code"])]
    heights, distances = [], []
    for t, centre in zip(c.params["timing"]["sample"], c.eye.thresholds):
        i = int(np.clip(round(t / step), 0, c.eye.heights.size - 1))
        heights.append(float(c.eye.heights[i]))
        distances.append(abs(vref - (c.level_low + centre)))
    return heights, distances


def threshold_left(c: Corner) -> list:
    offset = abs(c.slicer.get("offset_residual", math.nan)) / 1e3
    return [h / 2 - offset - c.vref_step / 2 - d for h, d in zip(*at_instants(c))]


def limits_of(path: Path) -> dict:
    rows = {r.name: r for r in runfiles.read_rows(path, locked=True)}
    try:
        return {"eye_height": rows["eye_height"].low, "eye_width": rows["eye_width"].low}
    except KeyError as e:
        raise RunError(f"{path} holds no row {e}") from e


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Link budget of the lane from a sign-off run")
    ap.add_argument("run", help="signoff's output folder (holding huixt/)")
    ap.add_argument("--name", required=True, help="words that name the run in the document")
    ap.add_argument("--out", default=str(ROOT / "doc" / "link-budget.md"))
    ap.add_argument("--limits", default=str(ROOT / "signoff" / "huixt.limits.toml"))
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    a = ap.parse_args(argv)
    spec_dir = Path(a.run) / "huixt" / "spec"
    try:
        limits = limits_of(Path(a.limits))
        if not spec_dir.is_dir():
            raise RunError(f"{spec_dir} is not a folder")
        corners = [corner_budget(spec_dir, c) for c in a.corners]
        text = render(corners, a.name, limits)
    except RunError as e:
        print(f"link budget failed: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
