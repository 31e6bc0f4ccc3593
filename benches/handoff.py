from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from huixt import clockpath, prbs, spice  # noqa: E402
from clkrx import T, MeasureError, crossings, energy_per_cycle_pj, _check  # noqa: E402

CELLS = ["rx_slicer", "rx_vref", "clk_rx", "clk_split", "rx_des", "rx_term", "io_pad"]
T_START = 2e-9           # the bench clock's first rising edge
N_CYC = 64               # clock periods after the start: 128 bits
FIRST_WORD = 4           # words before this (divider and shifts filling) are not compared
T_WIN = 0.5e-9           # window deck: the clock source's first rising edge
WIN_PERIODS = 3          # window deck: the capture is on the last CKP falling edge, the path settled

# The lane's operating point: rx_vref at the trained code of each corner and both slicers at the
# trim the slicer bench calibrates (17 at every corner); the line's far end as in the lane.
VREF_CODE = {"typ": 48, "slow": 48, "fast": 47}
TRIM = 17
# Data edges at the source, 0 to 100 %: the transmitter's 10-90 % pad edges (txdrv bench: 52 / 66 /
# 40 ps) over 0.8, as the lane's aggressor sources take them.
DATA_EDGE = {"typ": 65e-12, "slow": 82.5e-12, "fast": 50e-12}
# The lane's forwarded clock lags its data by a quarter CK800 period less the deck's constant
# (benches/lane.py, CLK_SHIFT_CONST), which centres the slicers' instants in the eye at typ.
CLOCK_LAG = 1.25e-9 / 4 - 220.3e-12
# VREF stays within 1 mV of its mean kick-back level from about 15 ns on (lane bench).
VREF_FROM = 15e-9


# ---------------------------------------------------------------- measurements
def pattern(n: int) -> np.ndarray:
    """PRBS7 bits from the fixed seed 0x5A, so every corner sees the same sequence."""
    return np.array(prbs.prbs7(n, 0x5A), int)


def decisions(t, q, instants, delay: float, vdd: float) -> np.ndarray:
    """A slicer's decision at each instant: its SR-latch output read `delay` later. An output
    between 20 and 80 % of VDD at the read, or a read past the waveform, raises."""
    t, q = _check(t, q)
    reads = np.asarray(instants, float) + delay
    if reads.size == 0:
        raise MeasureError("no sampling instant to read a decision at")
    if reads.min() < t[0] or reads.max() > t[-1]:
        raise MeasureError("a decision is read outside the waveform")
    level = np.interp(reads, t, q)
    if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
        raise MeasureError("the slicer output is mid-rail where its decision is read")
    return (level > 0.5 * vdd).astype(int)


def vref_split(t, vref, instants, decided, min_each: int = 4) -> float:
    """VREF at the instants that decided a one, less VREF at those that decided a zero (means,
    volts). Fewer than min_each of either raises."""
    t, vref = _check(t, vref)
    x = np.asarray(instants, float)
    d = np.asarray(decided, int)
    if x.shape != d.shape:
        raise MeasureError("one decision is needed for each instant")
    if x.size and (x.min() < t[0] or x.max() > t[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    ones, zeros = x[d == 1], x[d == 0]
    if ones.size < min_each or zeros.size < min_each:
        raise MeasureError(f"{ones.size} ones and {zeros.size} zeros: need {min_each} of each")
    return float(np.mean(np.interp(ones, t, vref)) - np.mean(np.interp(zeros, t, vref)))


def worst_split(splits) -> float:
    """The split of largest magnitude, its sign kept."""
    if len(splits) == 0:
        raise MeasureError("no VREF split to judge")
    return float(max(splits, key=abs))


def launch_capture(tq: np.ndarray, edges: np.ndarray, period: float):
    """For each output change at tq, the last clock edge before it (launch) and the next edge one
    period after that launch (capture). Raises when a change has no launching edge or the
    edges are not one period apart."""
    edges = np.sort(np.asarray(edges, float))
    out = []
    for t in np.asarray(tq, float):
        before = edges[edges < t]
        if before.size == 0:
            raise MeasureError(f"output change at {t:.4g} s before any clock edge")
        la = before[-1]
        after = edges[edges > la]
        if after.size == 0:
            raise MeasureError(f"no capture edge after the launch at {la:.4g} s")
        ca = after[0]
        if abs((ca - la) - period) > 0.1 * period:
            raise MeasureError(f"clock edges at {la:.4g} and {ca:.4g} s are not a period apart")
        out.append((la, ca))
    return np.array(out).reshape(-1, 2)


def margins_ps(tq, edges, period: float, t_su: float, t_h: float):
    """(setup margin, hold margin, tcq max, tcq min) in ps over the changes tq of one slicer
    output against its clock's falling edges."""
    tq = np.asarray(tq, float)
    if tq.size == 0:
        raise MeasureError("the slicer output never changed")
    lc = launch_capture(tq, edges, period)
    tcq = tq - lc[:, 0]
    setup = lc[:, 1] - tq - t_su
    hold = tq - lc[:, 0] - t_h
    return (float(setup.min()) * 1e12, float(hold.min()) * 1e12,
            float(tcq.max()) * 1e12, float(tcq.min()) * 1e12)


def words_at(t, dout: list, wclk, level: float, t_from: float) -> np.ndarray:
    """DOUT0..7 read at each falling WCLK crossing after t_from, as a bit stream (DOUT0 first)."""
    t, wclk = _check(t, wclk)
    if len(dout) != 8:
        raise MeasureError("need the 8 DOUT waveforms")
    fw = crossings(t, wclk, level, False)
    fw = fw[fw >= t_from]
    if fw.size == 0:
        raise MeasureError("no WCLK edge to read DOUT at")
    bits = []
    for e in fw:
        for d in dout:
            d = np.asarray(d, float)
            if d.shape != t.shape:
                raise MeasureError("DOUT waveform length differs")
            bits.append(int(np.interp(e, t, d) > level))
    return np.array(bits, int)


def compare(rx: np.ndarray, sent: np.ndarray, min_bits: int = 16) -> tuple[int, int, int]:
    """Errors, bits compared and offset: the whole received stream against the sent bits at the
    best even offset (an odd one would pair a QO bit with the QE bit after it)."""
    rx = np.asarray(rx, int)
    sent = np.asarray(sent, int)
    n = rx.size
    if n < min_bits or n > sent.size:
        raise MeasureError(f"{n} received bits: need {min_bits} to {sent.size}")
    best = None
    for off in range(0, sent.size - n + 1, 2):
        e = int(np.sum(rx != sent[off:off + n]))
        if best is None or e < best[0]:
            best = (e, n, off)
    if best is None:
        raise MeasureError("no even offset leaves room for the received bits")
    return best


# ---------------------------------------------------------------- decks
def window_capture() -> float:
    """The planned capture instant of the window deck: its last CKP falling edge."""
    return T_WIN + (WIN_PERIODS - 0.5) * T + clockpath.DELAY.get(spice.corner_name(),
                                                                   clockpath.DELAY["typ"])


def window_deck(vdd: float, s: float, setup: bool) -> str:
    """rx_des alone, clocked through the lane's clock path; QE changes s before (set-up) or after
    (hold) the planned capture edge."""
    tcap = window_capture()
    tq = tcap - s if setup else tcap + s
    v0, v1 = (0.0, vdd) if setup else (vdd, 0.0)
    return "\n".join([
        "* handoff bench: rx_des capture window",
        spice.header_text(), spice.netlist_text(CELLS),
        "VDD vdd 0 {vdd}\nVSS VSS 0 0",
        clockpath.clock_path(vdd, T_WIN, WIN_PERIODS, T, des_pins=False),
        f"VQ sq 0 PWL(0 {v0} {tq - 20e-12:.6e} {v0} {tq + 20e-12:.6e} {v1})\nRQ sq qe 50",
        "VQO qo 0 0",
        "XD qe qo ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 wclk vdd VSS rx_des",
        "* gear: trapezoidal integration rings on the clock line's skin-effect R-L ladder",
        ".options method=gear",
        ".control",
        f"tran 1p {tcap + T / 2:.6e} 0 10p",
        "wrdata win.txt v(xd.ec) v(ckp) v(qe)",
        ".endc", ".end", ""])


def window_point(vdd: float, s: float, setup: bool, folder: Path) -> tuple[bool, float]:
    """Run one window deck; return (passed, s measured between the pin crossings)."""
    spice.run(window_deck(vdd, s, setup), folder, name="win")
    w = spice.read_wrdata(folder / "win.txt", ["ec", "ckp", "qe"])
    t = w["time"]
    fe = crossings(t, w["ckp"], vdd / 2, False)
    fe = fe[np.abs(fe - window_capture()) < T / 4]
    if fe.size != 1:
        raise MeasureError("window deck: no CKP falling edge at the planned capture")
    got_one = w["ec"][-1] > 0.8 * vdd          # mid-rail (still resolving) counts as a failure
    qx = crossings(t, w["qe"], vdd / 2, setup)
    if qx.size != 1:
        raise MeasureError("window deck: QE did not switch once")
    s_pin = (fe[0] - qx[0]) if setup else (qx[0] - fe[0])
    return bool(got_one), s_pin


def bisect_window(vdd: float, setup: bool, lo: float, hi: float, folder: Path,
                  res: float = 2e-12) -> float:
    """Least s (at the pins) that passes: fails at lo, passes at hi, halves until res."""
    ok_lo, _ = window_point(vdd, lo, setup, folder)
    ok_hi, s_hi = window_point(vdd, hi, setup, folder)
    if ok_lo or not ok_hi:
        raise MeasureError(f"window search not bracketed ({'set-up' if setup else 'hold'}: "
                           f"{lo * 1e12:.0f} ps passes={ok_lo}, {hi * 1e12:.0f} ps passes={ok_hi})")
    while hi - lo > res:
        mid = 0.5 * (lo + hi)
        ok, s_mid = window_point(vdd, mid, setup, folder)
        if ok:
            hi, s_hi = mid, s_mid
        else:
            lo = mid
    return s_hi


def data_pwl(vdd: float, bits, t_first: float, ui: float, edge: float) -> str:
    """Bit n from t_first + (n - 1) ui to t_first + n ui (bit 0 from t = 0), 0 or VDD, with linear
    edges of `edge` centred on the boundaries."""
    pts = [(0.0, vdd * bits[0])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            x = t_first + (n - 1) * ui
            pts += [(x - edge / 2, vdd * bits[n - 1]), (x + edge / 2, vdd * bits[n])]
    body = " ".join(f"{x:.6e} {y:.4g}" for x, y in pts)
    words = body.split(" ")
    return "PWL(" + "\n+ ".join(" ".join(words[k:k + 16]) for k in range(0, len(words), 16)) + ")"


def code_pins(value: int, count: int, high: str = "vdd", low: str = "VSS") -> str:
    if not 0 <= value < 2 ** count:
        raise MeasureError(f"code {value} does not fit {count} bits")
    return " ".join(high if (value >> i) & 1 else low for i in range(count))


def handoff_deck(vdd: float, bits, corner: str) -> str:
    """Two slicers on the lane's line and VREF ladder, clocked through the real clock path,
    into rx_des. The data source is the transmitter's Thevenin equivalent (0 or VDD through
    50 ohm) on the victim line of chan3, with both aggressor lines held low."""
    t_first = T_START - CLOCK_LAG + T         # CKP's first falling edge decides bit 0
    trim = code_pins(TRIM, 5)
    return "\n".join([
        "* handoff bench: PRBS7 over the victim line, rx_vref, two rx_slicer, rx_des",
        spice.header_text(), spice.netlist_text(CELLS),
        (ROOT / "channel" / "chan3.spice").read_text(),
        "VDD vdd 0 {vdd}\nVSS VSS 0 0",
        clockpath.clock_path(vdd, T_START, N_CYC + 1, T, des_pins=False),
        f"VD sd 0 {data_pwl(vdd, bits, t_first, T / 2, DATA_EDGE[corner])}",
        "RD sd dnear 50",
        "VAGG sagg 0 0\nRAGL sagg lnear 50\nRAGR sagg rnear 50",
        "XPNV dnear nv vdd VSS io_pad\nXPNL lnear nl vdd VSS io_pad\nXPNR rnear nr vdd VSS io_pad",
        "XCH nl nv nr fl fv fr 0 chan3",
        "XPFV fv din vdd VSS io_pad\nXTFV din vdd VSS rx_term",
        "XPFL fl flc vdd VSS io_pad\nXTFL flc vdd VSS rx_term",
        "XPFR fr frc vdd VSS io_pad\nXTFR frc vdd VSS rx_term",
        f"XVREF {code_pins(VREF_CODE[corner], 7)} vref vdd VSS rx_vref",
        f"XSLA din vref ckp VSS {trim} qe qeb vdd VSS rx_slicer",
        f"XSLB din vref ckn VSS {trim} qo qob vdd VSS rx_slicer",
        "VDDD vddd 0 {vdd}       ; rx_des supply alone (energy)",
        "XDES qe qo ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 wclk vddd VSS rx_des",
        "* routes as in lane/lane.spice (bench parts)",
        "CDIN din 0 16f\nCVREF vref 0 12f\nCQE qe 0 6f\nCQO qo 0 6f\nCQEB qeb 0 1f\nCQOB qob 0 1f",
        *[f"CD{i} d{i} 0 10f" for i in range(8)], "CWCLK wclk 0 10f",
        "* gear: trapezoidal integration rings on the lines' skin-effect R-L ladders",
        ".options method=gear",
        ".control",
        f"tran 1p {T_START + (N_CYC + 1) * T:.6e} 0 10p",
        "wrdata handoff.txt v(ckp) v(ckn) v(qe) v(qo) v(wclk) "
        + " ".join(f"v(d{i})" for i in range(8)) + " i(VDDD) v(vref) v(din)",
        ".endc", ".end", ""])


def main(argv: list[str]) -> int:
    vdd = spice.corner_vdd()
    corner = spice.corner_name()
    try:
        if corner not in VREF_CODE:
            raise MeasureError(f"no trained VREF code for the corner {corner!r}")
        dw = spice.run_dir("handoff_window")
        t_su = bisect_window(vdd, True, -60e-12, 140e-12, dw)
        t_h = bisect_window(vdd, False, -100e-12, 100e-12, dw)
        bits = pattern(2 * N_CYC + 8)
        d = spice.run_dir("handoff")
        spice.run(handoff_deck(vdd, bits, corner), d, name="handoff")
        names = ["ckp", "ckn", "qe", "qo", "wclk"] + [f"d{i}" for i in range(8)] + ["i", "vref", "din"]
        w = spice.read_wrdata(d / "handoff.txt", names)
        t = w["time"]
        lvl = vdd / 2
        t0 = T_START + T                         # after the first decisions
        res, splits = [], []
        for q, ck in (("qe", "ckp"), ("qo", "ckn")):
            tq = crossings(t, w[q], lvl, True)
            tq = np.sort(np.concatenate([tq, crossings(t, w[q], lvl, False)]))
            edges = crossings(t, w[ck], lvl, False)
            tq = tq[(tq >= t0) & (tq < edges[-1])]     # changes with a capture edge in the run
            res.append(margins_ps(tq, edges, T, t_su, t_h))
            instants = edges[(edges >= VREF_FROM) & (edges + 0.8 * T <= t[-1])]
            splits.append(vref_split(t, w["vref"], instants,
                                     decisions(t, w[q], instants, 0.8 * T, vdd)))
        rx = words_at(t, [w[f"d{i}"] for i in range(8)], w["wclk"], lvl,
                      T_START + FIRST_WORD * 4 * T)
        errors, nbits, _ = compare(rx, bits)
        fw = crossings(t, w["wclk"], lvl, True)
        fw = fw[fw >= t0]
        if fw.size < 4:
            raise MeasureError("fewer than 2 whole word periods for the energy")
        des_pj = energy_per_cycle_pj(t, w["i"], vdd, fw[0], fw.size - 2, 4 * T) / 8.0
    except (spice.SpiceError, MeasureError, OSError) as e:
        print(f"handoff: {e}", file=sys.stderr)
        return 1
    spice.emit("setup_margin_ps", min(r[0] for r in res))
    spice.emit("hold_margin_ps", min(r[1] for r in res))
    spice.emit("tcq_max_ps", max(r[2] for r in res))
    spice.emit("tcq_min_ps", min(r[3] for r in res))
    spice.emit("des_tsu_ps", t_su * 1e12)
    spice.emit("des_th_ps", t_h * 1e12)
    spice.emit("des_pj_per_bit", des_pj)
    spice.emit("errors", errors)
    spice.emit("bits", nbits)
    spice.emit("vref_split_slicer0_mv", splits[0] * 1e3)
    spice.emit("vref_split_slicer1_mv", splits[1] * 1e3)
    spice.emit("vref_split_mv", worst_split(splits) * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
