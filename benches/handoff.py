from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from huixt import clockpath, spice  # noqa: E402
from clkrx import (T, MeasureError, crossings, pwl_clock, channel_text,  # noqa: E402
                   energy_per_cycle_pj, _check)

CELLS = ["rx_slicer", "clk_rx", "clk_split", "rx_des", "rx_term", "io_pad"]
T_START = 2e-9           # first rising edge of the bench clock
N_CYC = 30               # clock periods after the start: 60 bits
DATA_DELAY = clockpath.DELAY["typ"]     # clock-source edge to CKP falling at the slicers at typ
VREF_SRC = 0.60          # VREF source into 50 ohm + rx_term: about 0.30 V
SMALL = 0.04             # small bits: source VREF_SRC +- 40 mV, +- 20 mV at the slicer
FIRST_WORD = 4           # words before this (divider and shifts filling) are not compared
T_WIN = 0.5e-9           # window deck: the clock source's first rising edge
WIN_PERIODS = 3          # window deck: the capture is on the last CKP falling edge, the path settled


# ---------------------------------------------------------------- measurements
def pattern(n: int) -> tuple[np.ndarray, np.ndarray]:
    """Bits (PRBS7, x^7 + x^6 + 1, seed 0x5A) and a small/large class per bit (PRBS7, seed 0x13,
    small where it is 1): fixed, so every corner sees the same sequence."""
    def prbs7(seed, k):
        s, out = seed & 0x7F, []
        for _ in range(k):
            b = ((s >> 6) ^ (s >> 5)) & 1
            s = ((s << 1) | b) & 0x7F
            out.append(b)
        return np.array(out, int)
    return prbs7(0x5A, n), prbs7(0x13, n)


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


def data_pwl(vdd: float, bits, small, t_first: float, ui: float, edge: float = 40e-12) -> str:
    def level(b, sm):
        if sm:
            return VREF_SRC + (SMALL if b else -SMALL)
        return 0.95 * vdd if b else 0.0
    pts = [(0.0, 0.0)]
    for n, (b, sm) in enumerate(zip(bits, small)):
        a = t_first + n * ui - ui / 2            # bit n spans a .. a + ui, centred on t_first + n ui
        v = level(b, sm)
        pts += [(a - edge / 2, pts[-1][1]), (a + edge / 2, v)]
    return "PWL(" + " ".join(f"{x:.6e} {y:.4g}" for x, y in pts) + ")"


def handoff_deck(vdd: float, bits, small) -> str:
    ch_text, ch_inst = channel_text()
    t_first = T_START + T / 2 + DATA_DELAY      # bit 0: slicer 0's first decision (CKP falling)
    return "\n".join([
        "* handoff bench: forwarded clock and data into clk_rx, two rx_slicer, rx_des",
        spice.header_text(), spice.netlist_text(CELLS),
        (ROOT / "lane" / "clkload.spice").read_text(),
        ch_text,
        "VDD vdd 0 {vdd}\nVSS VSS 0 0",
        f"VCK src 0 {pwl_clock(vdd, T_START, N_CYC + 2, T, 60e-12)}",
        "RCK src cpn 50",
        "XPN cpn cne vdd VSS io_pad",
        ch_inst,
        "XPF cfe cin vdd VSS io_pad",
        "XCTERM cin vdd VSS rx_term",
        "XCKRX cin ck vdd VSS clk_rx",
        "XFAN ck vdd VSS clk_fanout15",
        "XSPL ck ckp ckn vdd VSS clk_split",
        f"VD sd 0 {data_pwl(vdd, bits, small, t_first, T / 2)}",
        "RD sd dpn 50",
        "XPD dpn din vdd VSS io_pad",
        "XDTERM din vdd VSS rx_term",
        f"VR sr 0 {VREF_SRC}\nRR sr vpn 50",
        "XPR vpn vref vdd VSS io_pad",
        "XRTERM vref vdd VSS rx_term",
        "CVREF vref 0 2p         ; bench decoupling, as rx_vref's",
        "XSLA din vref ckp VSS VSS VSS VSS VSS vdd qe qeb vdd VSS rx_slicer",
        "XSLB din vref ckn VSS VSS VSS VSS VSS vdd qo qob vdd VSS rx_slicer",
        "VDDD vddd 0 {vdd}       ; rx_des supply alone (energy)",
        "XDES qe qo ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 wclk vddd VSS rx_des",
        "* route as in lane/lane.spice (bench parts)",
        "CCK ck 0 4f\nCCKP ckp 0 24f\nCCKN ckn 0 24f\nCCIN cin 0 10f\nCDIN din 0 16f\nCQE qe 0 6f\nCQO qo 0 6f",
        "CQEB qeb 0 1f\nCQOB qob 0 1f",
        *[f"CD{i} d{i} 0 10f" for i in range(8)], "CWCLK wclk 0 10f",
        ".control",
        f"tran 1p {T_START + (N_CYC + 1) * T:.6e} 0 10p",
        "wrdata handoff.txt v(ckp) v(ckn) v(qe) v(qo) v(wclk) "
        + " ".join(f"v(d{i})" for i in range(8)) + " i(VDDD)",
        ".endc", ".end", ""])


def main(argv: list[str]) -> int:
    vdd = spice.corner_vdd()
    try:
        dw = spice.run_dir("handoff_window")
        t_su = bisect_window(vdd, True, -60e-12, 140e-12, dw)
        t_h = bisect_window(vdd, False, -100e-12, 100e-12, dw)
        bits, small = pattern(2 * N_CYC)
        d = spice.run_dir("handoff")
        spice.run(handoff_deck(vdd, bits, small), d, name="handoff")
        names = ["ckp", "ckn", "qe", "qo", "wclk"] + [f"d{i}" for i in range(8)] + ["i"]
        w = spice.read_wrdata(d / "handoff.txt", names)
        t = w["time"]
        lvl = vdd / 2
        t0 = T_START + T                         # after the first decisions
        res = []
        for q, ck in (("qe", "ckp"), ("qo", "ckn")):
            tq = crossings(t, w[q], lvl, True)
            tq = np.sort(np.concatenate([tq, crossings(t, w[q], lvl, False)]))
            edges = crossings(t, w[ck], lvl, False)
            tq = tq[(tq >= t0) & (tq < edges[-1])]     # changes with a capture edge in the run
            res.append(margins_ps(tq, edges, T, t_su, t_h))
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
