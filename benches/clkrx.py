from __future__ import annotations

import resource
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt import clockpath, spice  # noqa: E402

T = 1.25e-9          # forwarded clock period (800 MHz)
T_START = 1e-9       # first rising edge of the bench clock
N_CYC = 8            # periods after the start: the source rests at its mean before it, so the bias
                     # settles within about 2 periods; the last 4 are measured
EDGE = 60e-12        # bench clock edges (0 to 100 %)
CELLS = ["clk_rx", "clk_split", "rx_term", "io_pad", "rx_slicer", "rx_des"]
BUS_SHARE = 128e-15 / 15     # clk_fanout15 carries the whole bus route for its 15 lanes


class MeasureError(ValueError):
    """A waveform from which a figure cannot be measured."""


# ---------------------------------------------------------------- measurements
def _check(t, *vs):
    t = np.asarray(t, float)
    if t.ndim != 1 or t.size < 3:
        raise MeasureError("waveform too short")
    out = [t]
    for v in vs:
        v = np.asarray(v, float)
        if v.shape != t.shape:
            raise MeasureError("time and value arrays differ in length")
        if not np.all(np.isfinite(v)):
            raise MeasureError("waveform has non-finite values")
        out.append(v)
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("time is not finite and increasing")
    return out


def crossings(t, v, level: float, rising: bool) -> np.ndarray:
    """Times where v crosses level (linear interpolation), rising or falling."""
    t, v = _check(t, v)
    s = v - level
    if rising:
        i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[i] / (s[i] - s[i + 1])
    return t[i] + f * (t[i + 1] - t[i])


def duty_cycles_pct(t, v, level: float, t_from: float) -> tuple[np.ndarray, np.ndarray]:
    """Per-cycle duty error in % (high time / period - 50 %), with each cycle's rising edge.
    A cycle runs from one rising crossing after t_from to the next."""
    r = crossings(t, v, level, True)
    f = crossings(t, v, level, False)
    r = r[r >= t_from]
    if r.size < 3:
        raise MeasureError(f"fewer than 2 whole cycles after t = {t_from:.3g} s")
    starts, errs = [], []
    for a, b in zip(r[:-1], r[1:]):
        fall = f[(f > a) & (f < b)]
        if fall.size != 1:
            raise MeasureError(f"cycle at {a:.4g} s has {fall.size} falling crossings")
        errs.append(100.0 * ((fall[0] - a) / (b - a) - 0.5))
        starts.append(a)
    return np.array(starts), np.array(errs)


def worst(x) -> float:
    """The entry of largest magnitude, with its sign."""
    x = np.asarray(x, float)
    if x.size == 0:
        raise MeasureError("nothing to take a worst of")
    return float(x[np.argmax(np.abs(x))])


def duty_err_pct(t, v, level: float, t_from: float) -> float:
    """Worst per-cycle duty error (signed, %) over the whole cycles after t_from."""
    return worst(duty_cycles_pct(t, v, level, t_from)[1])


def skew_ps(t, p, n, level: float, t_from: float, period: float, edges=(True, False)) -> float:
    """Worst (signed) time from each CKP edge after t_from to the opposite CKN edge
    (CKP rising to CKN falling, CKP falling to CKN rising): positive when CKN is late.
    edges picks the CKP edges: (True,) rising only, (False,) falling only, both by default."""
    t, p, n = _check(t, p, n)
    out = []
    for rising in edges:
        ep = crossings(t, p, level, rising)
        en = crossings(t, n, level, not rising)
        ep = ep[ep >= t_from]
        if ep.size == 0 or en.size == 0:
            raise MeasureError("no clock edges to compare")
        for e in ep:
            j = np.argmin(np.abs(en - e))
            d = en[j] - e
            if abs(d) > period / 4:
                raise MeasureError(f"no CKN edge within a quarter period of the CKP edge at {e:.4g} s")
            out.append(d)
    return worst(out) * 1e12


def delay_ps(t, vin, vout, level_out: float, t_from: float, period: float) -> tuple[float, float]:
    """Mean delay (ps) from IN's 50 % crossing (the middle of its swing after t_from) to the next
    crossing of vout at level_out in the same direction: (rising edges, falling edges)."""
    t, vin, vout = _check(t, vin, vout)
    m = t >= t_from
    if m.sum() < 3:
        raise MeasureError("no samples after t_from")
    mid = 0.5 * (vin[m].max() + vin[m].min())
    res = []
    for rising in (True, False):
        ei = crossings(t, vin, mid, rising)
        eo = crossings(t, vout, level_out, rising)
        ei = ei[ei >= t_from]
        ds = []
        for e in ei:
            nxt = eo[eo > e]
            if nxt.size == 0:
                continue
            if nxt[0] - e > period / 2:
                raise MeasureError(f"output edge more than half a period after the input edge at {e:.4g} s")
            ds.append(nxt[0] - e)
        if not ds:
            raise MeasureError("no input edge followed by an output edge")
        res.append(float(np.mean(ds)) * 1e12)
    return res[0], res[1]


def settle_ns(t, v, level: float, t_start: float, tol_pct: float = 1.0, n_final: int = 4) -> float:
    """Time (ns) from t_start to the first cycle from which every cycle's duty is within tol_pct
    of the final duty (mean of the last n_final cycles)."""
    starts, errs = duty_cycles_pct(t, v, level, t_start)
    if errs.size < n_final + 2:
        raise MeasureError("too few cycles to judge settling")
    final = float(np.mean(errs[-n_final:]))
    bad = np.nonzero(np.abs(errs - final) > tol_pct)[0]
    if bad.size and bad[-1] >= errs.size - n_final:
        raise MeasureError("duty still moving in the final cycles: not settled")
    k = 0 if bad.size == 0 else bad[-1] + 1
    return (starts[k] - t_start) * 1e9


def energy_per_cycle_pj(t, i_supply, vdd: float, t0: float, n_cycles: int, period: float) -> float:
    """Energy (pJ) a supply source delivers per cycle over n_cycles from t0. ngspice's source
    current is positive into the source's + node, so delivered power is -vdd * i."""
    t, i_supply = _check(t, i_supply)
    t1 = t0 + n_cycles * period
    if n_cycles < 1 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError("energy window outside the waveform")
    grid = np.linspace(t0, t1, 20 * n_cycles * 50 + 1)
    e = -vdd * np.trapezoid(np.interp(grid, t, i_supply), grid)
    return e / n_cycles * 1e12


def charge_per_edge(t, i_src, t_edges, period: float) -> np.ndarray:
    """Charge (C) a source delivers in the half period after each edge time in t_edges."""
    t, i_src = _check(t, i_src)
    q = []
    for e in t_edges:
        a, b = e - 0.1 * period, e + 0.4 * period
        if a < t[0] or b > t[-1]:
            raise MeasureError("edge window outside the waveform")
        g = np.linspace(a, b, 2001)
        q.append(-np.trapezoid(np.interp(g, t, i_src), g))
    return np.array(q)


def rail_gap_pct(t, vs, vdd: float, t_from: float, period: float) -> float:
    """Worst distance of the waveforms from both rails, as % of VDD: per whole period after
    t_from, VDD less its highest point and its lowest point above 0. A waveform that passes
    a rail (ringing, kick-back) is at 0 from it."""
    if not vs:
        raise MeasureError("no waveform to judge")
    gaps = []
    for v in vs:
        t, v = _check(t, v)[:2]
        n = int((t[-1] - t_from) / period + 1e-9)
        if n < 1:
            raise MeasureError("no whole period after t_from")
        for k in range(n):
            m = (t >= t_from + k * period) & (t <= t_from + (k + 1) * period)
            if m.sum() < 3:
                raise MeasureError("too few samples in a period")
            gaps += [vdd - v[m].max(), v[m].min()]
    return 100.0 * max(0.0, max(gaps)) / vdd


def edges_ps(t, v, t_from: float, rising: bool, period: float) -> np.ndarray:
    """10-90 % times (ps) of every edge after t_from, between the waveform's own lowest and
    highest levels there (the rail gap judges those levels)."""
    t, v = _check(t, v)
    m = t >= t_from
    if m.sum() < 3:
        raise MeasureError("no samples after t_from")
    lo, hi = float(v[m].min()), float(v[m].max())
    if hi - lo < 0.1:
        raise MeasureError(f"swing of {hi - lo:.3f} V: no clock edges")
    a, b = lo + 0.1 * (hi - lo), lo + 0.9 * (hi - lo)
    first, last = (a, b) if rising else (b, a)
    starts = crossings(t, v, first, rising)
    ends = crossings(t, v, last, rising)
    starts = starts[starts >= t_from]
    out = []
    for s in starts:
        e = ends[ends > s]
        if e.size == 0:
            continue
        if e[0] - s > period / 2:
            raise MeasureError(f"edge at {s:.4g} s takes more than half a period")
        out.append(e[0] - s)
    if not out:
        raise MeasureError("no whole edge after t_from")
    return np.array(out) * 1e12


def edge_ps(t, vs, t_from: float, period: float) -> float:
    """The slowest 10-90 % edge of the waveforms, both directions (ps)."""
    if not vs:
        raise MeasureError("no waveform to judge")
    return max(float(edges_ps(t, v, t_from, r, period).max()) for v in vs for r in (True, False))


def edge_match_pct(t, p, n, t_from: float, period: float) -> float:
    """The two phases' edges against each other, each direction: the slower phase's slowest
    edge over the faster phase's, less 1, in %; the worse direction."""
    out = []
    for rising in (True, False):
        ep = float(edges_ps(t, p, t_from, rising, period).max())
        en = float(edges_ps(t, n, t_from, rising, period).max())
        out.append(100.0 * (max(ep, en) / min(ep, en) - 1.0))
    return max(out)


# ---------------------------------------------------------------- decks
def pwl_clock(vdd: float, t_start: float, n: int, period: float, edge: float, invert=False) -> str:
    lo, hi = (vdd, 0.0) if invert else (0.0, vdd)
    pts = [(0.0, lo)]
    for k in range(n):
        a = t_start + k * period
        pts += [(a - edge / 2, lo), (a + edge / 2, hi),
                (a + period / 2 - edge / 2, hi), (a + period / 2 + edge / 2, lo)]
    return "PWL(" + " ".join(f"{x:.6e} {y:.4g}" for x, y in pts) + ")"


def channel_text() -> tuple[str, str]:
    """The clock line: channel/chan1.spice (near end N, far end F) when it exists."""
    p = ROOT / "channel" / "chan1.spice"
    if p.exists():
        return p.read_text(), "XCH cne cfe 0 chan1"
    return "", "RCH cne cfe 0.001   ; no channel file: pads joined directly"


def lane_clock_loads(ck: str, ckp: str, ckn: str, vdd_split: str, vdd_node: str) -> str:
    """This lane's splitter and the clock pins behind it: slicers (inputs held: IN 0.40 V,
    VREF 0.30 V, trim code 16, CAL 0), rx_des and the routes as in lane/lane.spice."""
    return "\n".join([
        f"XSPL {ck} {ckp} {ckn} {vdd_split} VSS clk_split",
        f"XSLA din vref {ckp} VSS VSS VSS VSS VSS {vdd_node} qe qeb {vdd_node} VSS rx_slicer",
        f"XSLB din vref {ckn} VSS VSS VSS VSS VSS {vdd_node} qo qob {vdd_node} VSS rx_slicer",
        f"XDES qe qo {ckp} {ckn} d0 d1 d2 d3 d4 d5 d6 d7 wclk {vdd_node} VSS rx_des",
        f"CCK {ck} 0 4f\nCCKP {ckp} 0 24f\nCCKN {ckn} 0 24f",
        "CQE qe 0 6f\nCQO qo 0 6f",
        *[f"CD{i} d{i} 0 10f" for i in range(8)], "CWCLK wclk 0 10f"])


def main_deck(vdd: float) -> str:
    ch_text, ch_inst = channel_text()
    return "\n".join([
        "* clkrx bench: forwarded clock -> io_pad -> chan1 -> io_pad + rx_term -> clk_rx -> bus",
        "* -> clk_split -> slicers and rx_des",
        spice.header_text(),
        spice.netlist_text(CELLS),
        (ROOT / "lane" / "clkload.spice").read_text(),
        ch_text,
        "VDDK vddk 0 {vdd}       ; clk_rx supply alone (energy)",
        "VDDS vdds 0 {vdd}       ; this lane's splitter alone (energy)",
        "VDDR vddr 0 {vdd}       ; pads, slicers, rx_des, fan-out",
        "VSS VSS 0 0",
        f"VCK src 0 {clockpath.source_text(vdd, T_START, N_CYC, T)}",
        "RCK src cpn 50          ; bench source impedance",
        "XPN cpn cne vddr VSS io_pad",
        ch_inst,
        "XPF cfe cin vddr VSS io_pad",
        "XTERM cin vddr VSS rx_term",
        "XCKRX cin ck vddk VSS clk_rx",
        "XFAN ck vddr VSS clk_fanout15",
        "VIN din 0 0.40\nVREF vref 0 0.30",
        "* route as in lane/lane.spice (bench parts)",
        lane_clock_loads("ck", "ckp", "ckn", "vdds", "vddr"),
        "CCIN cin 0 10f",
        "* 1 pS from every node to ground: at ss, 1.14 V and -40 C the operating point failed every",
        "* stepping without it",
        ".options rshunt=1e12",
        ".control",
        f"tran 1p {T_START + N_CYC * T:.6e} 0 5p",
        "wrdata clkrx.txt v(cin) v(ck) v(ckp) v(ckn) i(VDDK) i(VDDS)",
        ".endc", ".end", ""])


def load_deck(vdd: float) -> str:
    """One lane's real splitter input (with its clock pins behind it) against 1/15 of
    clk_fanout15, both from 50 ohm, 40 ps edges."""
    n = 5
    return "\n".join([
        "* clkrx bench, load check: one lane's splitter input against clk_fanout15",
        spice.header_text(),
        spice.netlist_text(CELLS),
        (ROOT / "lane" / "clkload.spice").read_text(),
        "VDD vdd 0 {vdd}\nVSS VSS 0 0",
        f"VCL scl 0 {pwl_clock(vdd, 1e-9, n, T, 40e-12)}\nRCL scl cl 50",
        f"VCF scf 0 {pwl_clock(vdd, 1e-9, n, T, 40e-12)}\nRCF scf cf 50",
        "VIN din 0 0.40\nVREF vref 0 0.30",
        lane_clock_loads("cl", "ckp", "ckn", "vdd", "vdd"),
        f"CBUS cl 0 {BUS_SHARE:.4g}   ; a fifteenth of the bus route, which clk_fanout15 carries",
        "XFAN cf vdd VSS clk_fanout15",
        ".control",
        f"tran 1p {1e-9 + n * T:.6e} 0 5p",
        "wrdata load.txt i(VCL) i(VCF)",
        ".endc", ".end", ""])


def measure_main(w: dict, vdd: float) -> dict:
    t = w["time"]
    t_last = T_START + (N_CYC - 5) * T          # the last 4 whole periods
    lvl = vdd / 2
    dp = duty_err_pct(t, w["ckp"], lvl, t_last)
    dn = duty_err_pct(t, w["ckn"], lvl, t_last)
    dr, df = delay_ps(t, w["cin"], w["ckp"], lvl, t_last, T)
    sr, sf = delay_ps(t, w["ck"], w["ckp"], lvl, t_last, T)
    rp = crossings(t, w["ckp"], lvl, True)
    rp = rp[rp >= t_last]
    m = t >= t_last
    return {
        "duty_err_pct": worst([dp, dn]),
        "duty_err_ckp_pct": dp,
        "duty_err_ckn_pct": dn,
        "skew_ps": skew_ps(t, w["ckp"], w["ckn"], lvl, t_last, T),
        "skew_rise_ps": skew_ps(t, w["ckp"], w["ckn"], lvl, t_last, T, (True,)),
        "skew_fall_ps": skew_ps(t, w["ckp"], w["ckn"], lvl, t_last, T, (False,)),
        "rail_gap_pct": rail_gap_pct(t, [w["ckp"], w["ckn"]], vdd, t_last, T),
        "edge_ps": edge_ps(t, [w["ckp"], w["ckn"]], t_last, T),
        "edge_ckp_ps": edge_ps(t, [w["ckp"]], t_last, T),
        "edge_ckn_ps": edge_ps(t, [w["ckn"]], t_last, T),
        "edge_bus_ps": edge_ps(t, [w["ck"]], t_last, T),
        "edge_match_pct": edge_match_pct(t, w["ckp"], w["ckn"], t_last, T),
        "delay_ps": 0.5 * (dr + df),
        "delay_rise_ps": dr,
        "delay_fall_ps": df,
        "split_delay_ps": 0.5 * (sr + sf),
        "settle_ns": settle_ns(t, w["ckp"], lvl, T_START),
        "pj_per_cycle": energy_per_cycle_pj(t, w["i"], vdd, rp[0], 3, T),
        "split_pj_per_bit": energy_per_cycle_pj(t, w["isplit"], vdd, rp[0], 3, T) / 2,
        "in_swing_mv": 1e3 * float(w["cin"][m].max() - w["cin"][m].min()),
    }


def measure_load(w: dict) -> float:
    """Worst (signed) % error of 1/15 of the fan-out's charge against one lane's, both edges."""
    edges = 1e-9 + T * np.array([3, 3.5, 4, 4.5])
    ql = charge_per_edge(w["time"], w["il"], edges, T)
    qf = charge_per_edge(w["time"], w["if"], edges, T) / 15.0
    if np.any(np.abs(ql) < 1e-16):
        raise MeasureError("no charge drawn by the lane's clock pins")
    return worst(100.0 * (qf - ql) / ql)


def plot(w: dict, vdd: float, path: Path) -> None:
    t = w["time"]
    a = T_START + (N_CYC - 3) * T
    m = (t >= a) & (t <= a + 2 * T)
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=80)
    for k, lab in (("cin", "IN (far-end pad)"), ("ck", "CK (bus)"), ("ckp", "CKP"), ("ckn", "CKN")):
        ax.plot((t[m] - a) * 1e9, w[k][m], label=lab)
    ax.axhline(vdd / 2, color="0.7", lw=0.8)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"clk_rx and clk_split, {spice.corner_name()}: settled periods")
    ax.legend(fontsize=7, loc="right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv: list[str]) -> int:
    vdd = spice.corner_vdd()
    try:
        d1 = spice.run_dir("clkrx")
        spice.run(main_deck(vdd), d1, name="clkrx")
        w = spice.read_wrdata(d1 / "clkrx.txt", ["cin", "ck", "ckp", "ckn", "i", "isplit"])
        figs = measure_main(w, vdd)
        d2 = spice.run_dir("clkrx_load")
        spice.run(load_deck(vdd), d2, name="load")
        wl = spice.read_wrdata(d2 / "load.txt", ["il", "if"])
        figs["clkload_err_pct"] = measure_load(wl)
        if "--plot" in argv:
            plot(w, vdd, Path(argv[argv.index("--plot") + 1]))
    except (spice.SpiceError, MeasureError, OSError, IndexError) as e:
        print(f"clkrx: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        spice.emit(k, v)
    own, sims = (resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    spice.emit("cpu_s", own.ru_utime + own.ru_stime + sims.ru_utime + sims.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
