from __future__ import annotations

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt import spice, wave  # noqa: E402

UI = 625e-12
T800 = 1250e-12
T_DATA = 250e-12          # data and aggressor bits change this long after the launching CK800 edge
T_XM = 450e-12            # code change after the CK800 falling edge that launches the unpushed bit 0
T0 = 2500e-12             # launch edge of pair 0
EDGE = 40e-12
TMAX = 10e-12           # largest transient step
RSRC = 50.0
CELLS = ["tx_xtd", "tx_final", "tx_pdrv", "tx_driver", "io_pad", "rx_term"]
PUSH_THRESHOLD = 0.04     # a push is a mid-UI departure of more than 4 % of the main swing
CENTRE_TOL = 0.25         # UI: an isolated push's centre must lie this close to its UI's centre
PREAMBLE = [0, 0, 0, 0, 1, 1, 1, 0, 0, 1, 1, 1, 0, 0, 1, 1]   # edges: 4 E rise, 7 O fall, 9 O rise, 12 E fall, 14 E rise


class BenchError(RuntimeError):
    """A measurement that cannot be trusted: the bench prints no figure."""


# ---------------------------------------------------------------------------------------------
# push equations and the push detector (product code, tested in tests/test_xtalk_detect.py)

def expected_pushes(al, ar, v, sgn, pden):
    """Expected push of every serial bit from the interface equations, in halves: +1 for each
    neighbour pushing up (PU), -1 for each pulling down (PD). al, ar, v: serial bits (0/1);
    sgn, pden: one value per bit (the pair's setting). Bit 0 has no previous aggressor bit and
    is returned as 0 (no push can be judged there)."""
    arrs = [np.asarray(x) for x in (al, ar, v, sgn, pden)]
    n = arrs[0].shape
    for a in arrs:
        if a.shape != n or a.ndim != 1 or a.size < 2:
            raise BenchError("push equations: streams differ in length or are too short")
        if not np.all((a == 0) | (a == 1)):
            raise BenchError("push equations: streams must hold 0 and 1 only")
    al, ar, v, sgn, pden = (a.astype(int) for a in arrs)
    out = np.zeros(al.size, dtype=int)
    for a in (al, ar):
        prev = np.concatenate(([a[0]], a[:-1]))
        rising = (prev == 0) & (a == 1)
        falling = (prev == 1) & (a == 0)
        up = np.where(sgn == 1, rising, falling)
        down = np.where(sgn == 1, falling, rising)
        out += ((v == 1) & up).astype(int)
        out -= ((v == 1) & down & (pden == 1)).astype(int)
    out[0] = 0
    return out


def classify(levels, base, threshold):
    """Push seen in each UI from its mid-UI level: +1 above base + threshold, -1 below
    base - threshold, else 0."""
    lv = np.asarray(levels, dtype=float)
    if lv.ndim != 1 or not np.all(np.isfinite(lv)):
        raise BenchError("classify: levels must be a finite 1-D array")
    if not (threshold > 0 and np.isfinite(base)):
        raise BenchError("classify: threshold must be positive and base finite")
    return np.where(lv > base + threshold, 1, np.where(lv < base - threshold, -1, 0))


def count_misplaced(expected, seen):
    """Pushes in a UI where the equations want none or the other way (one count each), plus
    pushes the equations want that are not seen (one count each): a push one UI off counts 2."""
    e = np.sign(np.asarray(expected, dtype=int))
    s = np.asarray(seen, dtype=int)
    if e.shape != s.shape:
        raise BenchError("expected and seen pushes differ in length")
    extra = np.count_nonzero((s != 0) & (s != e))
    missing = np.count_nonzero((e != 0) & (s != e))
    return int(extra + missing)


def _check(t, v):
    return wave.checked(t, v, BenchError)


def crossings(t, v, level):
    """All times where v crosses level (either way), linearly interpolated."""
    t, v = _check(t, v)
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero(((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0)))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (level - v[idx]) / (v[idx + 1] - v[idx])


def mid_levels(t, v, starts):
    """The waveform in the middle of each UI that starts at the given times."""
    t, v = _check(t, v)
    m = np.asarray(starts, dtype=float) + UI / 2
    if m.size == 0 or m.min() < t[0] or m.max() > t[-1]:
        raise BenchError("a UI centre lies outside the waveform")
    return np.interp(m, t, v)


def push_centre(t, v, start, base, level):
    """Centre time of the push around the UI starting at start: the mean of the two crossings
    of base + level/2 that bracket the UI centre, searched one UI either side."""
    half = base + level / 2
    c = crossings(t, v, half)
    mid = start + UI / 2
    before = c[(c < mid) & (c > start - UI)]
    after = c[(c > mid) & (c < start + 2 * UI)]
    if before.size == 0 or after.size == 0:
        raise BenchError(f"push at {start * 1e9:.3f} ns: no edges around its UI")
    return (before[-1] + after[0]) / 2


def misplaced_in(t, v, starts, expected, base, swing):
    """The misplaced-push count of one pad waveform: classification of every UI against the
    equations, plus the centre check of each isolated push that is seen where it is wanted."""
    levels = mid_levels(t, v, starts)
    seen = classify(levels, base, PUSH_THRESHOLD * swing)
    count = count_misplaced(expected, seen)
    e = np.sign(np.asarray(expected, dtype=int))
    for k in range(1, len(e) - 1):
        if e[k] != 0 and seen[k] == e[k] and e[k - 1] == 0 and e[k + 1] == 0:
            c = push_centre(t, v, starts[k], base, levels[k] - base)
            if abs(c - (starts[k] + UI / 2)) > CENTRE_TOL * UI:
                count += 1
    return count, seen, levels


LSB_FLOOR = 1e-3          # V: least step assumed when no push shows anywhere (a real one is ~10 mV)


def sweep_figures(push, lsb_frac=0.5):
    """From the pushes p[0..15] of one SGN value (V): mean step lsb = (p15 - p0) / 15, steps
    (code steps larger than lsb_frac mean steps), monotonic (every step up, p15 > 0)."""
    p = np.asarray(push, dtype=float)
    if p.shape != (16,) or not np.all(np.isfinite(p)):
        raise BenchError("sweep: need 16 finite pushes, codes 0..15")
    lsb = (p[15] - p[0]) / 15
    if lsb <= 0:
        return dict(lsb=lsb, steps=0, monotonic=0, zero=abs(p[0]))
    d = np.diff(p)
    steps = int(np.count_nonzero(d > lsb_frac * lsb))
    mono = int(np.all(d > 0) and p[15] > 0)
    return dict(lsb=lsb, steps=steps, monotonic=mono, zero=abs(p[0]))


def zero_in_lsb(zero, sweep_lsbs, timing_push):
    """What code 0 injects, in the segment's least step: the larger mean step of the sweeps; if
    no sweep steps up (pushes on the wrong edge), the step that the largest push of the timing
    decks implies (one half at code 15: two halves / 15); never below LSB_FLOOR."""
    lsb = max(sweep_lsbs)
    if lsb < LSB_FLOOR:
        lsb = 2 * abs(timing_push) / 15
    return abs(zero) / max(lsb, LSB_FLOOR)


# ---------------------------------------------------------------------------------------------
# time base and stimulus

def ck_edge(k):
    """Time-base CK800 edge after which serial bit k leaves tx_final."""
    m = k // 2
    return T0 + m * T800 + (UI if k % 2 == 0 else T800)


def pair_change(m):
    return T0 + m * T800 + T_DATA


def pwl(name, node, events):
    """A bench source through 50 ohm: PWL with 40 ps edges (0-100 %) centred on each event.
    events: [(t, level in units of vdd)], the first at t = 0."""
    lvl = events[0][1]
    pts = [(0.0, lvl)]
    for t, new in events[1:]:
        if new == lvl:
            continue
        if t - EDGE / 2 <= pts[-1][0]:
            raise BenchError(f"source {name}: events closer than one edge")
        pts += [(t - EDGE / 2, lvl), (t + EDGE / 2, new)]
        lvl = new
    txt = " ".join(f"{p[0] * 1e12:.2f}p {{vdd*{p[1]}}}" for p in pts)
    return f"V{name} {name}_src 0 pwl({txt})\nR{name} {name}_src {node} {RSRC}\n"


def pair_events(bits, odd):
    """Events of DE (odd=False) or DO (odd=True) from serial bits."""
    ev = [(0.0, bits[1 if odd else 0])]
    for m in range(len(bits) // 2):
        ev.append((pair_change(m), bits[2 * m + (1 if odd else 0)]))
    return ev


def per_pair_events(values):
    """Events of a per-pair setting (SGN, PDEN) given one value per serial bit."""
    ev = [(0.0, values[0])]
    for m in range(len(values) // 2):
        ev.append((pair_change(m), values[2 * m]))
    return ev


def stimulus(sgn):
    """One deck at one SGN value: preamble, the code sweep (PDEN = 0), then the timing section at
    code 15 (PDEN = 1) and, under SGN = 1, both neighbours together."""
    v, al, ar = list(PREAMBLE), [0] * len(PREAMBLE), [0] * len(PREAMBLE)
    n0 = len(v)
    pden = [0] * n0
    # sweep: per code two bits, the pushing edge in bit 1; the code changes inside bit 0
    seg = [0, 1] if sgn else [1, 0]
    for c in range(16):
        v += [1, 1]
        al += seg
        pden += [0, 0]
    sweep_at = n0
    hold = al[-1]
    v += [1, 1]
    al += [hold, hold]
    pden += [1, 1]
    ar = list(al)
    # timing: 0001111 0001111 000 on L, two bits later on R (20 bits)
    t0 = len(v)
    pat = [0, 0, 0, 1, 1, 1, 1] * 2 + [0, 0, 0]
    al += pat + [0, 0, 0]
    ar += [0, 0] + pat + [0]
    v += [1] * 20
    pden += [1] * 20
    both_at = None
    if sgn:
        both_at = len(v)
        both = [0, 0, 1, 1, 0, 0]
        al += both
        ar += both
        v += [1] * len(both)
        pden += [1] * len(both)
    t1 = len(v)
    al += [0, 0]
    ar += [0, 0]
    v += [1, 1]
    pden += [1, 1]
    n = len(v)
    xm = [(0.0, 0)] + [(ck_edge(sweep_at + 2 * c) + T_XM, c) for c in range(1, 16)]
    return dict(v=v, al=al, ar=ar, sgn=[sgn] * n, pden=pden, xm=xm, n0=n0, n=n,
                sweep_at=sweep_at, timing=(t0, t1), both_at=both_at, sgn_value=sgn)


def deck_text(head, net, st, title):
    n = st["n"]
    if n % 2:
        raise BenchError("stimulus must hold whole pairs")
    for key in ("sgn", "pden"):
        x = st[key]
        if any(x[2 * m] != x[2 * m + 1] for m in range(n // 2)):
            raise BenchError(f"{key} must hold one value per pair")
    src = []
    src.append(pwl("DE", "de", pair_events(st["v"], False)))
    src.append(pwl("DO", "do", pair_events(st["v"], True)))
    src.append(pwl("ALE", "ale", pair_events(st["al"], False)))
    src.append(pwl("ALO", "alo", pair_events(st["al"], True)))
    src.append(pwl("ARE", "are", pair_events(st["ar"], False)))
    src.append(pwl("ARO", "aro", pair_events(st["ar"], True)))
    src.append(pwl("SGN", "sgn", per_pair_events(st["sgn"])))
    src.append(pwl("PDEN", "pden", per_pair_events(st["pden"])))
    t_end = ck_edge(n - 1) + 3 * UI
    src.append(pwl("CK", "ck", _clock(t_end, 0)))
    src.append(pwl("CKB", "ckb", _clock(t_end, 1)))
    for i in range(4):
        src.append(pwl(f"XM{i}", f"xm{i}", [(t, (c >> i) & 1) for t, c in st["xm"]]))
    core = ("Vdd VDD 0 {vdd}\n"
            "XXTD ale alo are aro de do sgn pden ck ckb pul_e pul_o pur_e pur_o pdl_e pdl_o pdr_e pdr_o "
            "VDD 0 tx_xtd\n"
            "XFIN de do pul_e pul_o pur_e pur_o pdl_e pdl_o pdr_e pdr_o ck ckb d pul pur pdl pdr "
            "VDD 0 tx_final\n"
            "XPD d pul pur pdl pdr xm0 xm1 xm2 xm3 gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3 "
            "gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3 VDD 0 tx_pdrv\n"
            "XDRV gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3 gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3 "
            "core VDD 0 tx_driver\n"
            "XPAD pad core VDD 0 io_pad\n"
            "XTERM pad VDD 0 rx_term\n")
    return (f"* xtalk {title}\n{head}\n{net}\n{''.join(src)}{core}"
            f".tran 1p {t_end * 1e9:.4f}n 0 {TMAX * 1e12:g}p\n"
            ".control\nrun\nwrdata wave.dat pad d pul pur pdl pdr\n.endc\n.end\n"), t_end


def _clock(t_end, inverted):
    """CK800 (inverted = 0) rises at k * 1250 ps; CK800B is its complement."""
    ev = [(0.0, inverted)]
    k = 0
    while True:
        t = k * T800 / 2
        if t > t_end:
            break
        if k > 0:
            ev.append((t, (1 - inverted) if k % 2 == 0 else inverted))
        k += 1
    return ev


WAVES = ["pad", "d", "pul", "pur", "pdl", "pdr"]


# ---------------------------------------------------------------------------------------------
# measurement of one deck's pad waveform

def preamble_levels(t, pad, n0):
    """Low and high levels and the per-slot latency from the preamble (the victim's own edges)."""
    # bits 0-3 low, 4-6 high: these instants lie inside those runs for any latency of 0 to 1.5 UI
    lo = float(np.interp(ck_edge(2) + UI / 2, t, pad))
    hi = float(np.interp(ck_edge(5) + UI / 2, t, pad))
    if not hi - lo > 0.1:
        raise BenchError(f"preamble: no swing at the pad (low {lo:.3f} V, high {hi:.3f} V)")
    mid = (lo + hi) / 2
    lat = {0: [], 1: []}
    for k in range(1, n0):
        if PREAMBLE[k] == PREAMBLE[k - 1]:
            continue
        c = crossings(t, pad, mid)
        e = ck_edge(k)
        c = c[(c > e) & (c < e + T800)]
        if c.size == 0:
            raise BenchError(f"preamble: no pad edge after the CK800 edge of bit {k}")
        lat[k % 2].append(c[0] - e)
    if not lat[0] or not lat[1]:
        raise BenchError("preamble: edges missing in one slot")
    return lo, hi, float(np.mean(lat[0])), float(np.mean(lat[1]))


def ui_starts(n, lat_e, lat_o):
    return np.array([ck_edge(k) + (lat_e if k % 2 == 0 else lat_o) for k in range(n)])


def measure(w, st):
    """Sweep pushes, timing classification and spans of one deck."""
    t, pad = w["time"], w["pad"]
    lo, hi, le, lo_lat = preamble_levels(t, pad, st["n0"])
    swing = hi - lo
    n = st["n"]
    starts = ui_starts(n, le, lo_lat)
    lv = mid_levels(t, pad, starts)
    s0 = st["sweep_at"]
    push = [lv[s0 + 2 * c + 1] - (lv[s0 + 2 * c] + lv[s0 + 2 * c + 2]) / 2 for c in range(16)]
    sw = sweep_figures(push)
    # timing section: every UI judged against the equations, base from its unpushed UIs
    exp_all = expected_pushes(st["al"], st["ar"], st["v"], st["sgn"], st["pden"])
    exp_l = expected_pushes(st["al"], [0] * n, st["v"], st["sgn"], st["pden"])
    exp_r = expected_pushes([0] * n, st["ar"], st["v"], st["sgn"], st["pden"])
    k = np.arange(n)
    t0, t1 = st["timing"]
    sel = (k >= t0) & (k < t1)
    quiet = sel & (exp_all == 0) & (np.asarray(st["v"]) == 1)
    if np.count_nonzero(quiet) < 4:
        raise BenchError("timing: too few unpushed UIs for the base level")
    base = float(np.median(lv[quiet]))
    count, seen, _ = misplaced_in(t, pad, starts[sel], exp_all[sel], base, swing)
    es = np.sign(exp_all[sel])
    wrong_way = int(np.count_nonzero((seen != 0) & (es != 0) & (seen != es)))

    def half_push(exp_one, exp_other):
        m = sel & (exp_one == 1) & (exp_other == 0)
        if not np.any(m):
            raise BenchError("timing: no isolated push of one half")
        return lv[m] - base

    big = float(np.max(np.abs(lv[sel] - base)))
    out = dict(swing=swing, lat_e=le, lat_o=lo_lat, push=push, sweep=sw, big=big,
               span=push[15] / swing * 100, misplaced=count, wrong_way=wrong_way,
               half_l=half_push(exp_l, exp_r), half_r=half_push(exp_r, exp_l))
    if st["both_at"] is not None:
        m = sel & (exp_all == -2)
        if not np.any(m):
            raise BenchError("timing: no UI with both halves pulling down")
        out["pd_span"] = float(np.mean(base - lv[m])) / swing * 100
    return out


def combine(a1, a0):
    """The locked figures from the SGN = 1 and SGN = 0 decks."""
    swing = a1["swing"]
    return dict(
        span_pct=min(a1["span"], a0["span"]),
        span_l_pct=float(np.mean(np.concatenate([a1["half_l"], a0["half_l"]]))) / swing * 100,
        span_r_pct=float(np.mean(np.concatenate([a1["half_r"], a0["half_r"]]))) / swing * 100,
        steps=min(a1["sweep"]["steps"], a0["sweep"]["steps"]),
        monotonic=int(a1["sweep"]["monotonic"] == 1 and a0["sweep"]["monotonic"] == 1
                      and a1["wrong_way"] == 0 and a0["wrong_way"] == 0),
        zero_lsb=max(zero_in_lsb(a["sweep"]["zero"], [a1["sweep"]["lsb"], a0["sweep"]["lsb"]],
                                 max(a1["big"], a0["big"])) for a in (a1, a0)),
        misplaced_pushes=a1["misplaced"] + a0["misplaced"],
        pd_span_pct=a1["pd_span"],
        swing_mv=swing * 1e3,
        lsb_mv=min(a1["sweep"]["lsb"], a0["sweep"]["lsb"]) * 1e3,
        latency_e_ps=a1["lat_e"] * 1e12, latency_o_ps=a1["lat_o"] * 1e12)


def netlist():
    """The cells' netlist; every cell of the bench must be in it."""
    txt = spice.netlist_text(CELLS)
    low = txt.lower()
    missing = [c for c in CELLS if f".subckt {c} " not in low]
    if missing:
        raise BenchError(f"netlist lacks {', '.join(missing)}")
    return txt


def run_deck(head, net, st, name):
    folder = spice.run_dir(f"xtalk_{name}")
    deck, _ = deck_text(head, net, st, name)
    spice.run(deck, folder, name)
    return spice.read_wrdata(folder / "wave.dat", WAVES)


def main():
    try:
        head = spice.header_text()
        net = netlist()
        st1, st0 = stimulus(1), stimulus(0)
        with ThreadPoolExecutor(max_workers=2) as ex:
            f1 = ex.submit(run_deck, head, net, st1, "sgn1")
            f0 = ex.submit(run_deck, head, net, st0, "sgn0")
            w1, w0 = f1.result(), f0.result()
        figs = combine(measure(w1, st1), measure(w0, st0))
        for k, v in figs.items():
            if not np.isfinite(v):
                raise BenchError(f"{k} is not finite")
    except (BenchError, spice.SpiceError) as e:
        print(f"xtalk bench failed ({spice.corner_name()}): {e}", file=sys.stderr)
        return 1
    print(f"# xtalk at {spice.corner_name()}", flush=True)
    for k, v in figs.items():
        spice.emit(k, v)
    own, sims = (resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    spice.emit("cpu_s", own.ru_utime + own.ru_stime + sims.ru_utime + sims.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
