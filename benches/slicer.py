from __future__ import annotations

import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import rxfront  # noqa: E402
from huixt import blockmeas as bm  # noqa: E402
from huixt import clockpath, logicsim, spice  # noqa: E402

# TIME BASE
T = rxfront.T_CK
TRIM_LEAD = 0.05e-9     # a slicer's trim changes this long into its own reset
IN_LEAD = 0.12e-9       # IN steps this long after slicer 1 decides, inside slicer 0's reset
READ_BEFORE = 0.05e-9   # a decision is read from Q this long before the slicer decides again
X_BEFORE = 30e-12       # IN - VREF is taken this long before the deciding clock edge

# CODES AND LEVELS
VREF_CAL = 48
# Mid-eye Vref codes that the blocks bench trained on the model at each corner (extracted slicer)
# (build/runs/CORNER/blocks/codes.json); the residual is judged there.
TRAINED_VREF = {"typ": 48, "slow": 48, "fast": 47}
TRIM_MID = 16
RESOLVE_MV = 20.0
RESOLVE_TOL_MV = 1.5    # the resolve inputs may miss +-20 mV from the threshold by this much
RAW_PAIR_MV = 16.0      # the raw pair lies this far either side of the guessed threshold
STEP_GUESS = 3.0e-3     # trim step used only to centre the raw pair
SEARCH_LEAN = 2         # the search's second round lies this many codes from its first, towards the step
CROSSING_MV = 20.0      # imbalance at which two CAL-mode decisions are read to aim the search
READ_MV = 60.0          # imbalance at which a pair is read, still linear in the input
TRACE_SPAN = 0.5e-9
TRACE_STEP = 1e-12
TMAX = 100e-12
# ngspice at times stops a step on a time step too small in io_pad's ESD diode (fast, mismatch sample
# 7 of the slicer with 0.3 / 0.5 um keepers); the same step with this largest time step goes through.
TMAX_RETRY = 25e-12
AT_THRESHOLD_MV = 1.0   # a single decision this close to its own threshold is checked for a double fire
TRIP_TRIES = 5
SWEEP_TRIES = 4
SWEEP_CLOSE_MV = 0.2    # a trim sweep's threshold is kept once its input lies this close to it
SEARCH_ROUNDS = 6     # settled decisions that find the step among 33 places
AIMED_ROUNDS = 4        # search rounds aimed at the expected step before bisecting
BASE_CYCLES = 8

CELLS = ["rx_slicer", "rx_vref", "rx_term", "io_pad", "clk_rx", "clk_split"]
# With --alone the slicers run without the lane's pad, termination and ladder: IN comes from the
# 50 ohm source, VREF from a source through the ladder's 4.7 kohm and 0.44 pF (rx_vref's first-cut
# capacitor; its 0.15 pF now plus the slicers' own VREF wiring hold about as much).
ALONE = "--alone" in sys.argv[1:]
# The lane's slicers take CK and CKB from the lane's clock path with the 16-lane load
# (huixt/clockpath.py), whose source rests at VDD / 2 for START from each transient's operating
# point; cycle 0, never read, then holds its first falling edge.
START = 0.0 if ALONE else T
# --trim-sweep: every trim code at one corner on the extracted slicer (make trim-sweep)
SWEEP = "--trim-sweep" in sys.argv[1:]
EXTRACTED = ROOT / "build" / "extracted" / "rx_slicer_reduced.spice"
# Its bench clock edges are no faster than clk_rx's into the 16-lane load: 150 ps from 10 to 90 %.
CLOCK_EDGE_10_90 = 150e-12
R_LADDER = "4.7k"
C_LADDER = "440f"
VECTORS = ["ck", "ckb", "din", "vref", "q0", "qb0", "q1", "qb1", "op0", "on0", "op1", "on1",
           "ss0", "rr0", "ss1", "rr1"]
PROBES = ("v(ck) v(ckb) v(din) v(vref) v(q0) v(qb0) v(q1) v(qb1) v(xs0.op) v(xs0.on) "
          "v(xs1.op) v(xs1.on) v(xs0.ss) v(xs0.rr) v(xs1.ss) v(xs1.rr)")


class BenchError(RuntimeError):
    """A run or a figure that cannot be trusted: the bench prints no figure."""


# MEASUREMENTS

def mismatch_header(text: str, seed: int) -> str:
    """A corner header turned into the kit's mismatch libraries with the given seed."""
    libs = 0

    def swap(m):
        nonlocal libs
        libs += 1
        return f"{m.group(1)}_mismatch"
    out = re.sub(r"^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+\w+?)(?:_mismatch)?$",
                 swap, text, flags=re.M)
    if libs != 5:
        raise BenchError(f"corner header: {libs} of the 5 libraries with mismatch found")
    out, n = re.subn(r"^\.option seed=\d+\s*$", f".option seed={seed}", out, flags=re.M)
    if n != 1:
        raise BenchError("corner header: no seed option")
    return out


def read_decisions(t, q, instants, vdd: float, what: str = "Q") -> list[int]:
    """Q at each instant as 1 (>= 90 % of vdd) or 0 (<= 10 %); BenchError in between."""
    try:
        return [rxfront.logic_at(t, q, when, vdd, what) for when in instants]
    except rxfront.BenchError as e:
        raise BenchError(str(e)) from e


def decision_edges(t, ck, nominal, vdd: float, what: str = "CK") -> list[float]:
    """The falling half-supply crossing of the clock near each nominal decision instant."""
    try:
        return [bm.first_crossing(t, ck, 0.5 * vdd, -1, n - 0.1e-9, n + 0.1e-9, what)
                for n in nominal]
    except bm.MeasureError as e:
        raise BenchError(str(e)) from e


def input_at(t, din, vref, edges) -> np.ndarray:
    """IN - VREF X_BEFORE ahead of each clock edge."""
    try:
        return bm.value_at(t, np.asarray(din) - np.asarray(vref), np.asarray(edges) - X_BEFORE)
    except bm.MeasureError as e:
        raise BenchError(str(e)) from e


def pair_fit(t, imbalance, edges, inputs) -> tuple[float, float, int]:
    """Threshold (IN - VREF), gain (V of imbalance per V of input) and read index from
    decisions at two inputs: the line through their imbalances (OP - ON, falling as the
    input rises) read when they first stand READ_MV apart. The drawn slicer's clock
    feed-through moves both alike before the input has moved them, so the larger one alone
    says nothing."""
    if len(edges) != 2 or len(inputs) != 2:
        raise BenchError("pair: two decisions needed")
    try:
        traces = [bm.decision_trace(t, imbalance, e, TRACE_SPAN, TRACE_STEP) for e in edges]
        idx = bm.separation_index(traces[0], traces[1], READ_MV * 1e-3)
        lo, hi = sorted(range(2), key=lambda i: inputs[i])
        th = bm.zero_of_line(inputs[lo], traces[lo][idx], inputs[hi], traces[hi][idx],
                             slope_sign=-1)
    except bm.MeasureError as e:
        raise BenchError(f"pair: {e}") from e
    gain = (traces[hi][idx] - traces[lo][idx]) / (inputs[hi] - inputs[lo])
    return th, float(gain), idx


def pair_threshold(t, imbalance, edges, inputs) -> float:
    return pair_fit(t, imbalance, edges, inputs)[0]


def single_threshold(t, imbalance, edge: float, x: float, gain: float, idx: int) -> float:
    """Threshold from one decision near it, read at a pair's read index with its gain."""
    try:
        d = bm.decision_trace(t, imbalance, edge, TRACE_SPAN, TRACE_STEP)
        if not 0 <= idx < d.size:
            raise BenchError(f"single: read index {idx} outside the trace")
        return bm.threshold_single(x, float(d[idx]), gain)
    except bm.MeasureError as e:
        raise BenchError(f"single: {e}") from e


def next_aim(found, landed) -> float:
    """The next input aimed at one slicer's threshold: the mean of the thresholds its decisions
    gave, less the mean by which its inputs landed past their aims. The other slicer's decision
    kicks IN - VREF by its own sign, so one landing or one reading alone can sit a mV off."""
    found, landed = np.asarray(found, float), np.asarray(landed, float)
    if found.size == 0 or landed.size == 0 or \
            not (np.all(np.isfinite(found)) and np.all(np.isfinite(landed))):
        raise BenchError("aim: no finite thresholds or landings")
    return float(found.mean() - landed.mean())


def q_resolve(t, ck, q, vdd: float, t_fall: float, one: bool, span: float) -> float:
    """Clock falling at half supply to Q valid for the expected decision: rising through 90 %
    of vdd for a one, falling through 10 % for a zero (rx_des samples Q alone)."""
    try:
        tf = bm.first_crossing(t, ck, 0.5 * vdd, -1, t_fall - 0.2e-9, t_fall + 0.2e-9, "CK")
        c = bm.crossings(t, q, (0.9 if one else 0.1) * vdd, 1 if one else -1)
    except bm.MeasureError as e:
        raise BenchError(f"resolve: {e}") from e
    c = c[(c > tf) & (c <= tf + span)]
    if not c.size:
        raise BenchError(f"resolve: Q valid for a {'one' if one else 'zero'} not within "
                         f"{span * 1e12:.0f} ps of the clock edge at {tf * 1e9:.3f} ns")
    return float(c[0] - tf)


def worst_resolve(t, ck, q, vdd: float, nominal, ones) -> float:
    """Largest clock-to-valid-Q time over the decisions (seconds)."""
    times = [q_resolve(t, ck, q, vdd, n, one, 0.6 * T) for n, one in zip(nominal, ones)]
    if not times:
        raise BenchError("resolve: no decision")
    return max(times)


def double_fire(t, ss, rr, vdd: float, edge: float, span: float) -> bool:
    """Whether both second inverters (SS, set; RR, reset) rise past half supply within span
    of the deciding clock edge: the losing decision node crossed its first inverter too."""
    t = np.asarray(t, float)
    ss, rr = (np.asarray(v, float) for v in (ss, rr))
    if t.size < 2 or ss.shape != t.shape or rr.shape != t.shape or \
            not (np.all(np.isfinite(ss)) and np.all(np.isfinite(rr))):
        raise BenchError("double fire: garbled SS or RR")
    m = (t >= edge) & (t <= edge + span)
    if m.sum() < 2:
        raise BenchError(f"double fire: no samples within {span * 1e12:.0f} ps of {edge * 1e9:.3f} ns")
    return bool(ss[m].max() > 0.5 * vdd and rr[m].max() > 0.5 * vdd)


def loser_peak(t, op, on, edge: float, span: float) -> float:
    """Highest level the losing decision node reaches within span of the clock edge (the
    decision node that ends lower)."""
    t = np.asarray(t, float)
    m = (t >= edge) & (t <= edge + span)
    if m.sum() < 2:
        raise BenchError(f"loser peak: no samples within {span * 1e12:.0f} ps of {edge * 1e9:.3f} ns")
    op, on = np.asarray(op, float)[m], np.asarray(on, float)[m]
    loser = op if op[-1] < on[-1] else on
    return float(loser.max())


def calibration_result(path: Path, vref_code: int) -> dict:
    """The calibration logic's outcome from its result file: the trim codes it holds, and
    whether it stopped on CAL_FAIL. BenchError when the file is missing or garbled, when the
    logic never finished step 2, or when it calibrated at another Vref code."""
    try:
        r = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise BenchError(f"calibration result {path}: {e}") from e
    try:
        outcome = r["outcome"]
        trims = [int(r["trim0"]), int(r["trim1"])]
        err = int(r["err_code"])
        asked = [[int(c) for c in a] for a in r["asked"]]
        wrong = list(r["wrong_vref"])
    except (KeyError, TypeError, ValueError) as e:
        raise BenchError(f"calibration result {path}: {e!r}") from e
    if outcome not in ("done", "error"):
        raise BenchError(f"calibration logic: {outcome} before step 2 finished")
    if wrong:
        raise BenchError(f"calibration logic ran at Vref codes {wrong}, not {vref_code}")
    if any(not 0 <= c <= 31 for c in trims):
        raise BenchError(f"calibration result: trim codes {trims} outside 0..31")
    failed = outcome == "error"
    if failed and err not in (0x30, 0x31):
        raise BenchError(f"calibration logic stopped on error {err:#04x}, not CAL_FAIL")
    if not failed and (len(asked) != 2 or any(not a or a[0] != 0 for a in asked)):
        raise BenchError(f"calibration logic did not start both slicers at code 0: {asked}")
    return {"trims": trims, "failed": failed, "slicer_failed": err - 0x30 if failed else None}


def first_one(row) -> int:
    """The first code whose decision is 1, 32 when none is."""
    return row.index(1) if 1 in row else 32


def search_code(lo: int, hi: int) -> int | None:
    """The next trim code to settle for one slicer, whose highest settled 0 is at lo and lowest
    settled 1 at hi (-1 and 32 before any); None once they are neighbours."""
    if not (isinstance(lo, int) and isinstance(hi, int) and -1 <= lo < hi <= 32):
        raise BenchError(f"search: bracket {lo}, {hi} outside -1..32")
    return None if hi - lo == 1 else (lo + hi) // 2


def search_update(lo: int, hi: int, code: int, decision: int) -> tuple[int, int]:
    """The bracket after a settled decision at code inside it."""
    if decision not in (0, 1):
        raise BenchError(f"search: decision {decision!r} is not 0 or 1")
    if not lo < code < hi:
        raise BenchError(f"search: code {code} outside the bracket {lo}, {hi}")
    return (lo, code) if decision else (code, hi)


def aimed_code(lo: int, hi: int, estimate: float) -> int | None:
    """The next trim code to settle for one slicer (bracket as search_code) when its threshold is
    expected to cross zero at the code estimate: of the two codes beside that crossing, the one
    not settled yet and nearer to it, kept inside the bracket; None once lo and hi are neighbours."""
    if search_code(lo, hi) is None:
        return None
    if not np.isfinite(estimate):
        raise BenchError(f"search: expected step {estimate!r} is not finite")
    one = int(np.floor(estimate)) + 1
    if one >= hi:
        code = hi - 1
    elif one - 1 <= lo:
        code = lo + 1
    else:
        code = one if one - estimate < estimate - (one - 1) else one - 1
    return min(max(code, lo + 1), hi - 1)


def crossing_code(codes, traces) -> float:
    """The trim code at which the CAL-mode imbalance (OP - ON, falling as the code rises, since a
    higher code lowers the threshold) crosses zero: the line through two settled decisions'
    imbalances at two codes, read when they first stand CROSSING_MV apart."""
    if len(codes) != 2 or len(traces) != 2 or codes[0] == codes[1]:
        raise BenchError(f"search: two decisions at two codes needed, not {list(codes)}")
    try:
        idx = bm.separation_index(traces[0], traces[1], CROSSING_MV * 1e-3)
        return bm.zero_of_line(codes[0], float(traces[0][idx]), codes[1], float(traces[1][idx]),
                               slope_sign=-1)
    except bm.MeasureError as e:
        raise BenchError(f"search: {e}") from e


def search_table(hi: int) -> list[int]:
    """Decisions by trim code from a finished search: 0 below its lowest 1 and 1 from there on,
    as a higher code lowers the threshold."""
    if not (isinstance(hi, int) and 0 <= hi <= 32):
        raise BenchError(f"search: lowest 1 at {hi!r}, outside 0..32")
    return [int(c >= hi) for c in range(32)]


def summary(raw, residual, resolve, trims) -> dict:
    """Figures of one sample from both slicers: worst magnitudes, and the trim code of the
    slicer with the larger residual. resolve may be None (a mismatch sample: no resolve_ps)."""
    raw, residual = (np.asarray(v, float) for v in (raw, residual))
    resolve = None if resolve is None else np.asarray(resolve, float)
    if raw.shape != (2,) or residual.shape != (2,) or len(trims) != 2 or \
            (resolve is not None and resolve.size < 1):
        raise BenchError("summary: two slicers' figures needed")
    if not (np.all(np.isfinite(raw)) and np.all(np.isfinite(residual))
            and (resolve is None or np.all(np.isfinite(resolve)))):
        raise BenchError("summary: non-finite figure")
    worst = int(np.argmax(np.abs(residual)))
    fig = {} if resolve is None else {"resolve_ps": float(resolve.max() * 1e12)}
    return {**fig, "raw_mv": float(np.abs(raw).max() * 1e3),
            "residual_mv": float(np.abs(residual).max() * 1e3),
            "trim_code": float(trims[worst])}


def trip_figures(trip: list[dict]) -> dict:
    """Double fires and the losing node's highest level over the decisions taken at the
    threshold; BenchError when there was none, as the count would then say nothing."""
    if not trip:
        raise BenchError(f"no decision within {AT_THRESHOLD_MV:g} mV of its threshold")
    try:
        doubles = [bool(d["double"]) for d in trip]
        peaks = [float(d["loser_peak"]) for d in trip]
    except (KeyError, TypeError, ValueError) as e:
        raise BenchError(f"trip figures: {e!r}") from e
    return {"double_fires": float(sum(doubles)), "at_threshold": float(len(trip)),
            "loser_peak_v": max(peaks)}


def sweep_table(low, high) -> tuple[list[float], float]:
    """Thresholds of codes 0 to 31 from slicer 0's codes 0 to 16 and slicer 1's codes 15 to 31,
    slicer 1's moved by the mean of its difference from slicer 0 at codes 15 and 16 (the two
    slicers' clocks come from different phases); and that move."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != (17,) or high.shape != (17,) or not (np.all(np.isfinite(low))
                                                        and np.all(np.isfinite(high))):
        raise BenchError("trim sweep: 17 finite thresholds a slicer needed")
    shift = float(np.mean(low[15:17] - high[0:2]))
    return list(low) + list(high[2:] + shift), shift


def sweep_figures(thresholds) -> dict:
    """From the thresholds (V) of trim codes 0 to 31: whether every code lowers the threshold,
    the largest step between neighbouring codes, and the reach of codes 0 and 31 from code 16
    (the code with no unit on)."""
    th = np.asarray(thresholds, float)
    if th.shape != (32,) or not np.all(np.isfinite(th)):
        raise BenchError("trim sweep: 32 finite thresholds needed")
    steps = -np.diff(th)
    return {"monotonic": bool(np.all(steps > 0)), "largest_step_mv": float(np.abs(steps).max() * 1e3),
            "largest_step_code": int(np.argmax(np.abs(steps))),
            "reach_up_mv": float((th[0] - th[TRIM_MID]) * 1e3),
            "reach_down_mv": float((th[31] - th[TRIM_MID]) * 1e3)}


def calibration_logic(table: list[list[int]], folder: Path) -> dict:
    """The RX end's step 2 in Icarus, each calibrating slicer answered from the table of its
    decisions at VREF_CAL by trim code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table_path = folder / "decisions.json"
    table_path.write_text(json.dumps({"vref_code": VREF_CAL, "decisions": table}))
    out = folder / "result.json"
    if out.exists():
        out.unlink()
    env = {"SLICER_CAL_TABLE": str(table_path), "SLICER_CAL_OUT": str(out)}
    try:
        logicsim.build(folder / "sim_build")
        ok = logicsim.run(folder / "sim_build", folder / "run", "slicer_calibration", env=env)
    except logicsim.SimError as e:
        raise BenchError(f"calibration logic: {e}") from e
    if not ok.get("calibrate"):
        raise BenchError(f"calibration logic run failed; see {folder / 'run' / 'sim.log'}")
    return calibration_result(out, VREF_CAL)


# DECK

def vref_estimate(vdd: float, code: int) -> float:
    return vdd * (0.018 + 0.0046 * code)


def rx_des_input(q: str, qb: str, prefix: str) -> str:
    """rx_des's input stage on Q (its two inverters, pin wire and the lane's 6 fF route);
    QB carries only its 1 fF stub in the lane."""
    return (f"X{prefix}N1 {q}_b {q} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p "
            "ps=2.68u pd=2.68u\n"
            f"X{prefix}P1 {q}_b {q} vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p "
            "ps=4.68u pd=4.68u\n"
            f"X{prefix}N2 {q}_d {q}_b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p "
            "ps=1.68u pd=1.68u\n"
            f"X{prefix}P2 {q}_d {q}_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p "
            "ad=0.272p ps=2.28u pd=2.28u\n"
            f"X{prefix}WQ {q} 0 cparasitic c=8f\n"
            f"X{prefix}WB {q}_b 0 cparasitic c=1f\n"
            f"X{prefix}WD {q}_d 0 cparasitic c=2f\n"
            f"X{prefix}WQB {qb} 0 cparasitic c=1f\n")


def clock_points(vdd: float, n: int, invert: bool = False,
                 edge: float = CLOCK_EDGE_10_90) -> list[tuple[float, float]]:
    """A bench clock of n periods, high (reset) in the first half of each, with linear edges
    whose 10 to 90 % time is edge, centred on (k + 1/2) T and (k + 1) T."""
    ramp = edge / 0.8
    hi, lo = (0.0, vdd) if invert else (vdd, 0.0)
    points = [(0.0, hi)]
    for k in range(n):
        for centre, level in (((k + 0.5) * T, lo), ((k + 1) * T, hi)):
            points += [(centre - ramp / 2, points[-1][1]), (centre + ramp / 2, level)]
    return points


def trim_sources(prefix: str, changes: list[tuple[float, int]], vdd: float) -> str:
    """Trim pins T4..T0 of one slicer: code changes[0][1] at first, then each (t, code)."""
    out = []
    first = changes[0][1]
    for b in range(5):
        ch = [(t, vdd * ((c >> b) & 1)) for t, c in changes[1:]]
        out.append(rxfront.pwl_text(f"{prefix}{b}", f"{prefix}{b}",
                                    rxfront.steps_pwl(vdd * ((first >> b) & 1), ch)))
    return "".join(out)


def deck(header: str, net: str, vdd: float, vref_code: int, cal: int, in_levels,
         trims, name: str, control: str | None = None, per_slicer: bool = False) -> str:
    """Both slicers of the lane on one IN (50 ohm source, io_pad, rx_term) and rx_vref at
    vref_code, slicer 0 on CK and slicer 1 on CKB, each Q into rx_des's input. in_levels are
    IN source levels by cycle, or with per_slicer by half period (slicer 0's level, then slicer
    1's, as line data at one UI a bit); trims[k] are slicer k's codes by cycle. With control
    given, the code and trim pins are DC sources that its steps alter."""
    step = 0.5 * T if per_slicer else T
    n = int(np.ceil(len(in_levels) * step / T))
    ins = rxfront.steps_pwl(in_levels[0], [(START + j * step + IN_LEAD, v)
                                           for j, v in enumerate(in_levels) if j])
    parts = [f"* slicer bench, {name}\n", header, net, f"\nVDD vdd 0 {vdd}\n"]
    if ALONE:
        parts += [rxfront.pwl_text("CK", "ck", clock_points(vdd, n + 1)),
                  rxfront.pwl_text("CKB", "ckb", clock_points(vdd, n + 1, invert=True))]
    else:
        delay = clockpath.DELAY[spice.corner_name()]
        parts.append(clockpath.clock_path(vdd, START - delay, n + 1, T, ckp="ck", ckn="ckb"))
    parts.append(rxfront.pwl_text("IN", "din" if ALONE else "pad", ins))
    if ALONE:
        parts.append(f"VVREF vref_s 0 DC {vref_estimate(vdd, vref_code):.6g}\nRVREF vref_s vref {R_LADDER}\n"
                     f"XCVREF vref 0 cparasitic c={C_LADDER}\n")
    else:
        parts.append("XPAD pad din vdd 0 io_pad\nXT din vdd 0 rx_term\n")
        bits = rxfront.code_bits(vref_code, 7)
        for b in range(7):
            parts.append(dc_source(f"C{b}", f"c{b}", vdd * bits[b]))
        parts.append("XV c0 c1 c2 c3 c4 c5 c6 vref vdd 0 rx_vref\n")
    for k, prefix in ((0, "ta"), (1, "tb")):
        parts.append(dc_source(f"CAL{k}", f"cal{k}", vdd * cal))
        if control is not None:
            parts.append("".join(dc_source(f"{prefix}{b}", f"{prefix}{b}",
                                           vdd * ((trims[k][0] >> b) & 1)) for b in range(5)))
            continue
        changes = [(0.0, trims[k][0])]
        for j in range(1, n):
            if trims[k][j] != trims[k][j - 1]:
                changes.append((START + (j + 0.5 * k) * T + TRIM_LEAD, trims[k][j]))
        parts.append(trim_sources(prefix, changes, vdd))
    parts.append("XS0 din vref ck cal0 ta0 ta1 ta2 ta3 ta4 q0 qb0 vdd 0 rx_slicer\n"
                 "XS1 din vref ckb cal1 tb0 tb1 tb2 tb3 tb4 q1 qb1 vdd 0 rx_slicer\n")
    parts.append(rx_des_input("q0", "qb0", "L0") + rx_des_input("q1", "qb1", "L1"))
    parts.append("XWDIN din 0 cparasitic c=16f\nXWVREF vref 0 cparasitic c=12f\n" +
                 ("" if ALONE else "".join(f"XWC{b} c{b} 0 cparasitic c=6f\n" for b in range(7))))
    if control is None:
        control = f"tran 10p {START + (n + 1) * T:.6g} 0 {TMAX:.3g}\nwrdata {name}.dat {PROBES}\n"
    # gear: trapezoidal integration rings on the clock line's skin-effect R-L ladder
    method = "" if ALONE else " method=gear"
    parts.append(f"""
.option rshunt=1e12{method}
.control
{control}.endc
.end
""")
    return "".join(parts)


def dc_source(name: str, node: str, level: float) -> str:
    return f"V{name} {node}_s 0 DC {level:.6g}\nR{name} {node}_s {node} {rxfront.RSRC:g}\n"


def step_commands(vdd: float, name: str, cal: int, vref_code: int, trims, pwl, tstop: float,
                  tmax: float = TMAX) -> list[str]:
    """Commands of one step of the session: codes, CAL, trims and the IN waveform set, then a
    transient from its own operating point, written and dropped."""
    bits = rxfront.code_bits(vref_code, 7)
    lines = [f"alter vvref dc = {vref_estimate(vdd, vref_code):.6g}"] if ALONE else \
        [f"alter vc{b} dc = {vdd * bits[b]:.6g}" for b in range(7)]
    lines += [f"alter vcal{k} dc = {vdd * cal:.6g}" for k in (0, 1)]
    for k, prefix in ((0, "ta"), (1, "tb")):
        lines += [f"alter v{prefix}{b} dc = {vdd * ((trims[k] >> b) & 1):.6g}" for b in range(5)]
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in pwl)
    lines += [f"alter @vin[pwl] = [ {points} ]", f"tran 10p {tstop:.6g} 0 {tmax:.3g}",
              f"wrdata {name}.dat {PROBES}", "destroy all"]
    return lines


def in_points(levels, per_slicer: bool, tstop: float) -> list[tuple[float, float]]:
    """IN source points: levels by cycle, or with per_slicer by half period, held to tstop."""
    step = 0.5 * T if per_slicer else T
    points = rxfront.steps_pwl(levels[0], [(START + j * step + IN_LEAD, v)
                                           for j, v in enumerate(levels) if j])
    return points + [(tstop + T, points[-1][1])]


def decide_times(k: int, cycles) -> list[float]:
    """Nominal decision instants of slicer k (0 on CK, 1 on CKB) in the given cycles."""
    return [START + (j + 0.5 + 0.5 * k) * T for j in cycles]


# RUNS

class Bench:
    def __init__(self):
        self.corner = spice.corner_name()
        if self.corner not in TRAINED_VREF:
            raise BenchError(f"no trained Vref code for corner {self.corner}")
        self.vdd = spice.corner_vdd()
        seed = os.environ.get("SIGNOFF_SEED")
        self.tag = f"s{int(seed)}" if seed else "nominal"
        header = spice.header_text()
        if seed and not os.environ.get("SIGNOFF_HEADER"):
            header = mismatch_header(header, int(seed))
        self.header = header
        self.net = spice.netlist_text(["rx_slicer"] if ALONE else CELLS)
        self.netlist_name = os.environ.get("SIGNOFF_NETLIST", "cells/*.spice")
        if SWEEP and not os.environ.get("SIGNOFF_NETLIST"):
            if not EXTRACTED.exists():
                raise BenchError(f"trim sweep: no {EXTRACTED.relative_to(ROOT)} (make extracted)")
            self.net = EXTRACTED.read_text() + "\n" + spice.netlist_text(CELLS[1:])
            self.netlist_name = str(EXTRACTED.relative_to(ROOT))

    def transient(self, name: str, cal: int, code: int, trims, levels, per_slicer: bool,
                  tstop: float) -> dict:
        points = in_points(levels, per_slicer, START + tstop)
        for tmax in (TMAX, TMAX_RETRY):
            try:
                self.session.step(step_commands(self.vdd, name, cal, code, trims, points,
                                                START + tstop, tmax))
                return spice.read_wrdata(self.folder / f"{name}.dat", VECTORS)
            except spice.SpiceError as e:
                if tmax == TMAX_RETRY or "Timestep too small" not in str(e):
                    raise BenchError(str(e)) from e

    def search(self) -> dict:
        """Both slicers in CAL at VREF_CAL, each trim code from its own operating point, to the
        lowest code that decides 1. A trim change kicks VREF through the trim units' gates for
        several ns, where the logic waits 13 core clocks, so every decision here is taken one
        cycle after an operating point at its code. The first round takes the bisection's first
        code and the second one SEARCH_LEAN codes towards the step; later rounds settle the codes
        beside the crossing that the last two rounds' imbalances give. Bisection takes over after
        AIMED_ROUNDS, or for a slicer whose last two rounds never stand CROSSING_MV apart."""
        vin = vref_estimate(self.vdd, VREF_CAL) / 0.5
        lo, hi = [-1, -1], [32, 32]
        seen = [[], []]
        estimate = [None, None]
        settled = [{}, {}]
        first = None
        last = AIMED_ROUNDS + SEARCH_ROUNDS
        for round_ in range(last + 1):
            todo = [search_code(lo[k], hi[k]) if estimate[k] is None or round_ >= AIMED_ROUNDS
                    else aimed_code(lo[k], hi[k], estimate[k]) for k in (0, 1)]
            if todo == [None, None]:
                break
            if round_ == last:
                raise BenchError(f"search: no step from 0 to 1 in {last} rounds: {settled}")
            codes = tuple(todo[k] if todo[k] is not None else min(hi[k], 31) for k in (0, 1))
            w = self.transient(f"search{round_}", 1, VREF_CAL, codes, [vin], False, 3 * T)
            t = w["time"]
            for k, ck in ((0, "ck"), (1, "ckb")):
                if todo[k] is None:
                    continue
                read = decide_times(k, [1])[0] + T - READ_BEFORE
                d = read_decisions(t, w[f"q{k}"], [read], self.vdd, f"slicer {k} Q")[0]
                settled[k][codes[k]] = d
                lo[k], hi[k] = search_update(lo[k], hi[k], codes[k], d)
                edge = decision_edges(t, w[ck], decide_times(k, [1]), self.vdd)[0]
                try:
                    trace = bm.decision_trace(t, w[f"op{k}"] - w[f"on{k}"], edge, TRACE_SPAN,
                                              TRACE_STEP)
                except bm.MeasureError as e:
                    raise BenchError(f"search: {e}") from e
                seen[k].append((codes[k], trace))
                if len(seen[k]) == 1:
                    estimate[k] = codes[k] + (SEARCH_LEAN if d == 0 else -SEARCH_LEAN)
                    continue
                (c0, trace0), (c1, trace1) = seen[k][-2:]
                try:
                    estimate[k] = crossing_code([c0, c1], [trace0, trace1])
                except BenchError:
                    estimate[k] = None
            first = first or w
        t = first["time"]
        edges = decision_edges(t, first["ck"], decide_times(0, [1, 2]), self.vdd)
        vref = float(np.mean(bm.value_at(t, first["vref"], np.asarray(edges) - X_BEFORE)))
        din = float(np.mean(bm.value_at(t, first["din"], np.asarray(edges) - X_BEFORE)))
        self.settled = settled
        return {"decisions": [search_table(hi[0]), search_table(hi[1])], "vref": vref,
                "gain": din / vin, "rounds": round_}

    def calibrate(self, table: list[list[int]]) -> dict:
        return calibration_logic(table, self.folder / "calibration")

    def levels(self, cycles, vref: float, gain: float) -> list[float]:
        return [(vref + v) / gain for c in cycles for v in c]

    def pair(self, name: str, code: int, trims, guess, half_mv: float, vref: float,
             gain: float) -> tuple[list, float, float]:
        """Both slicers at one input a cycle, below and then above the guessed thresholds; the
        pair fits, and VREF and the IN source's gain as measured."""
        centre = 0.5 * (guess[0] + guess[1])
        half = half_mv * 1e-3 + 0.5 * abs(guess[0] - guess[1])
        x = [centre - half, centre - half, centre + half]
        vin = [(vref + v) / gain for v in x]
        w = self.transient(name, 0, code, trims, vin, False, 3.5 * T)
        t = w["time"]
        fits = []
        for k, ck in ((0, "ck"), (1, "ckb")):
            edges = decision_edges(t, w[ck], decide_times(k, [1, 2]), self.vdd)
            xs = input_at(t, w["din"], w["vref"], edges)
            fits.append(pair_fit(t, w[f"op{k}"] - w[f"on{k}"], edges, xs))
        edges = np.asarray(decision_edges(t, w["ck"], decide_times(0, [1, 2]), self.vdd)) - X_BEFORE
        vref = float(np.mean(bm.value_at(t, w["vref"], edges)))
        gain = float(np.mean(bm.value_at(t, w["din"], edges) / np.asarray(vin[1:3])))
        return fits, vref, gain

    def single(self, name: str, code: int, trims, fits, vref: float, gain: float) -> list[float]:
        """IN at one UI a bit, each slicer at its pair's threshold, read with the pair's gain.
        A decision within AT_THRESHOLD_MV of the threshold it gives is kept in self.trip with
        whether both SS and RR fired and how high the losing decision node rose."""
        th = [fits[0][0], fits[1][0]]
        w = self.transient(name, 0, code, trims, self.levels([th, th], vref, gain), True,
                           2.5 * T)
        t = w["time"]
        out = []
        for k, ck in ((0, "ck"), (1, "ckb")):
            edges = decision_edges(t, w[ck], decide_times(k, [1]), self.vdd)
            xs = input_at(t, w["din"], w["vref"], edges)
            found = single_threshold(t, w[f"op{k}"] - w[f"on{k}"], edges[0], float(xs[0]),
                                     fits[k][1], fits[k][2])
            out.append(found)
            self.misses[k] = round((float(xs[0]) - found) * 1e3, 3)
            if abs(float(xs[0]) - found) <= AT_THRESHOLD_MV * 1e-3:
                self.trip.append({
                    "slicer": k,
                    "double": double_fire(t, w[f"ss{k}"], w[f"rr{k}"], self.vdd, edges[0], 0.5 * T),
                    "loser_peak": loser_peak(t, w[f"op{k}"], w[f"on{k}"], edges[0], 0.5 * T)})
        return out

    def landed(self, k: int, found, aimed: float) -> float:
        """How far slicer k's last input landed past its aim (the input is its threshold plus
        its miss)."""
        return float(found[k]) + self.misses[k] * 1e-3 - aimed

    def resolve(self, name: str, code: int, trims, th, vref: float, gain: float) -> list[float]:
        """IN at one UI a bit, +-RESOLVE_MV beyond each slicer's threshold: the first cycle is
        not read and the second sets the latch against the third; four read. Each decision
        kicks VREF by its own sign, so inputs that miss are aimed again once, each cycle by its
        own miss."""
        r = RESOLVE_MV * 1e-3
        signs = [1, 1, -1, 1, -1, 1]
        aim = [[th[0] + g * r, th[1] + g * r] for g in signs]
        cycles = [list(c) for c in aim]
        for attempt in (1, 2):
            w = self.transient(f"{name}{attempt}", 0, code, trims, self.levels(cycles, vref, gain),
                               True, (len(signs) + 0.5) * T)
            t = w["time"]
            out, misses = [], []
            for k, ck in ((0, "ck"), (1, "ckb")):
                edges = decision_edges(t, w[ck], decide_times(k, range(1, len(signs))), self.vdd)
                got = input_at(t, w["din"], w["vref"], edges)
                for j, x in enumerate(got, start=1):
                    cycles[j][k] += aim[j][k] - x
                drive = got[1:] - th[k]
                if np.abs(np.abs(drive) - r).max() > RESOLVE_TOL_MV * 1e-3:
                    misses.append(f"slicer {k}: resolve inputs {np.round(drive * 1e3, 2)} mV "
                                  f"from its threshold miss +-{RESOLVE_MV:g} mV")
                    continue
                out.append(worst_resolve(t, w[ck], w[f"q{k}"], self.vdd,
                                         decide_times(k, range(2, len(signs))),
                                         [g > 0 for g in signs[2:]]))
            if not misses:
                return out
        raise BenchError("; ".join(misses))

    def measure(self, search: dict, trims: list[int]) -> dict:
        """At the trained Vref code: the raw offset at trim 16 and the residual at the chosen
        trims, each from a pair around its guess and one decision at the pair's threshold; then
        the resolve of +-RESOLVE_MV at the chosen trims."""
        code = TRAINED_VREF[self.corner]
        vref = search["vref"] * vref_estimate(self.vdd, code) / vref_estimate(self.vdd, VREF_CAL)
        guess = [(first_one(search["decisions"][k]) - TRIM_MID) * STEP_GUESS for k in (0, 1)]
        mid = (TRIM_MID, TRIM_MID)
        raw_fit, vref, gain = self.pair("raw_pair", code, mid, guess, RAW_PAIR_MV, vref,
                                        search["gain"])
        raw = self.single("raw_single", code, mid, raw_fit, vref, gain)
        chosen = tuple(trims)
        residual_fit, vref, gain = self.pair("chosen_pair", code, chosen, [0.0, 0.0], RESOLVE_MV,
                                             vref, gain)
        residual = self.single("chosen_single", code, chosen, residual_fit, vref, gain)
        # decisions at the threshold for the double-fire count, until each slicer has one within
        # AT_THRESHOLD_MV: IN - VREF lands up to 2 mV from where it is aimed (kick-back, the
        # ladder), so each aim moves by its own miss
        found = [[residual[k]] for k in (0, 1)]
        landed = [[self.landed(k, residual, residual_fit[k][0])] for k in (0, 1)]
        for attempt in range(TRIP_TRIES + 1):
            if {d["slicer"] for d in self.trip} == {0, 1}:
                break
            if attempt == TRIP_TRIES:
                raise BenchError(f"no decision within {AT_THRESHOLD_MV:g} mV of its threshold in "
                                 f"{TRIP_TRIES} tries: last misses {self.misses}")
            aim = [next_aim(found[k], landed[k]) for k in (0, 1)]
            got = self.single(f"trip{attempt}", code, chosen,
                              [(aim[k], *residual_fit[k][1:]) for k in (0, 1)], vref, gain)
            for k in (0, 1):
                found[k].append(got[k])
                landed[k].append(self.landed(k, got, aim[k]))
        # the resolve row holds at the nominal devices; a mismatch sample skips it (a third of
        # a sample's simulated time)
        resolve = None if self.tag != "nominal" else self.resolve("resolve", code, chosen, residual,
                                                                   vref, gain)
        return {"raw": raw, "residual": residual, "resolve": resolve, "raw_fit": raw_fit,
                "residual_fit": residual_fit}

    def sweep(self) -> tuple[list[float], list[float]]:
        """Trim codes 0 to 16 on slicer 0 and 15 to 31 on slicer 1, at the trained Vref code:
        a pair at code 16 for each slicer's gain and read index, then at each code single
        decisions, each aim moved by the last input's miss, until each input lies within
        SWEEP_CLOSE_MV of the threshold it gives."""
        code = TRAINED_VREF[self.corner]
        vref, gain = vref_estimate(self.vdd, code), 0.5
        fits, vref, gain = self.pair("sweep_pair", code, (TRIM_MID, TRIM_MID), [0.0, 0.0],
                                     RAW_PAIR_MV, vref, gain)
        found = [[], []]
        aim = [(TRIM_MID - c) * STEP_GUESS + fits[k][0] for k, c in ((0, 0), (1, 15))]
        for j in range(17):
            trims = (j, j + 15)
            for attempt in range(SWEEP_TRIES + 1):
                if attempt == SWEEP_TRIES:
                    raise BenchError(f"trim sweep: codes {trims} still {self.misses} mV from their "
                                     f"thresholds after {SWEEP_TRIES} decisions")
                got = self.single(f"sweep{j}_{attempt}", code, trims,
                                  [(aim[k], *fits[k][1:]) for k in (0, 1)], vref, gain)
                if max(abs(m) for m in self.misses) <= SWEEP_CLOSE_MV:
                    break
                aim = [aim[k] - self.misses[k] * 1e-3 for k in (0, 1)]
            step = [got[k] - found[k][-1] if found[k] else -STEP_GUESS for k in (0, 1)]
            for k in (0, 1):
                found[k].append(got[k])
            aim = [aim[k] + step[k] for k in (0, 1)]
        return found[0], found[1]

    def main_sweep(self) -> dict:
        self.folder = spice.run_dir("slicer_trim_sweep")
        self.trip, self.misses = [], [None, None]
        text = deck(self.header, self.net, self.vdd, TRAINED_VREF[self.corner], 0,
                    [vref_estimate(self.vdd, TRAINED_VREF[self.corner]) / 0.5] * BASE_CYCLES,
                    [[TRIM_MID], [TRIM_MID]], "session", control="")
        try:
            with spice.Session(text, self.folder, "session") as self.session:
                low, high = self.sweep()
        except spice.SpiceError as e:
            raise BenchError(str(e)) from e
        th, shift = sweep_table(low, high)
        fig = {**sweep_figures(th), "slicer_shift_mv": shift * 1e3}
        (self.folder / "sweep.json").write_text(json.dumps(
            {"corner": self.corner, "netlist": self.netlist_name, "threshold_mv": [v * 1e3 for v in th],
             **fig}, indent=1))
        return {"threshold_mv": [v * 1e3 for v in th], **fig}

    def main(self) -> dict:
        self.folder = spice.run_dir(f"slicer_{self.tag}")
        self.trip, self.misses = [], [None, None]
        text = deck(self.header, self.net, self.vdd, VREF_CAL, 1,
                    [vref_estimate(self.vdd, VREF_CAL) / 0.5] * BASE_CYCLES,
                    [[TRIM_MID], [TRIM_MID]], "session", control="")
        try:
            with spice.Session(text, self.folder, "session") as self.session:
                search = self.search()
                cal = self.calibrate(search["decisions"])
                res = self.measure(search, cal["trims"])
        except spice.SpiceError as e:
            raise BenchError(str(e)) from e
        fig = summary(res["raw"], res["residual"], res["resolve"], cal["trims"])
        for k in (0, 1):
            fig[f"raw_signed_mv_{k}"] = res["raw"][k] * 1e3
            fig[f"residual_signed_mv_{k}"] = res["residual"][k] * 1e3
            fig[f"trim_code_{k}"] = float(cal["trims"][k])
            fig[f"search_code_{k}"] = float(first_one(search["decisions"][k]))
            fig[f"raw_pair_mv_{k}"] = res["raw_fit"][k][0] * 1e3
            fig[f"residual_pair_mv_{k}"] = res["residual_fit"][k][0] * 1e3
        fig["cal_failed"] = float(cal["failed"])
        fig.update(trip_figures(self.trip))
        fig["vref_cal_v"] = search["vref"]
        fig["search_rounds"] = float(search["rounds"])
        return fig


def child_cpu() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--alone"], ["--trim-sweep"]):
        print("usage: slicer.py [--alone | --trim-sweep] (corner from SIGNOFF_CORNER, sample from "
              "SIGNOFF_SEED)", file=sys.stderr)
        return 2
    if argv == ["--trim-sweep"]:
        return sweep_main()
    try:
        fig = Bench().main()
    except (BenchError, spice.SpiceError) as e:
        print(f"slicer: {e}", file=sys.stderr)
        return 1
    fig["cpu_s"] = child_cpu()
    for k, v in fig.items():
        spice.emit(k, v)
    return 0


def sweep_main() -> int:
    try:
        bench = Bench()
        if bench.tag != "nominal":
            raise BenchError("trim sweep: nominal devices only (no SIGNOFF_SEED)")
        res = bench.main_sweep()
    except (BenchError, spice.SpiceError) as e:
        print(f"slicer trim sweep: {e}", file=sys.stderr)
        return 1
    print(f"trim sweep at {bench.corner}, {bench.netlist_name}, Vref code {TRAINED_VREF[bench.corner]}")
    print("code  threshold mV  step mV")
    for code, th in enumerate(res["threshold_mv"]):
        step = "" if code == 0 else f"{res['threshold_mv'][code - 1] - th:8.2f}"
        print(f"{code:4d}  {th:12.2f}  {step}")
    print(f"{bench.corner}: monotonic {'yes' if res['monotonic'] else 'NO'}, largest step "
          f"{res['largest_step_mv']:.2f} mV (codes {res['largest_step_code']} to "
          f"{res['largest_step_code'] + 1}), reach {res['reach_up_mv']:+.1f} / "
          f"{res['reach_down_mv']:+.1f} mV from code {TRIM_MID} (codes 17 to 31 on slicer 1, moved "
          f"{res['slicer_shift_mv']:+.2f} mV onto slicer 0), cpu {child_cpu():.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
