from __future__ import annotations

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt import spice  # noqa: E402

T = 1.25e-9          # forwarded clock period (800 MHz)
T_START = 2e-9       # first rising edge of the bench clock
N_CYC = 12           # periods after the start: the bias settles in ~4 ns, the last 4 are measured
EDGE = 60e-12        # bench clock edges (0 to 100 %)
CELLS = ["clk_rx", "rx_term", "io_pad", "rx_slicer", "rx_des"]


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


def main_deck(vdd: float) -> str:
    ch_text, ch_inst = channel_text()
    return "\n".join([
        "* clkrx bench: forwarded clock -> io_pad -> chan1 -> io_pad + rx_term -> clk_rx -> loads",
        spice.header_text(),
        spice.netlist_text(CELLS),
        (ROOT / "lane" / "clkload.spice").read_text(),
        ch_text,
        "VDDK vddk 0 {vdd}       ; clk_rx supply alone (energy)",
        "VDDR vddr 0 {vdd}       ; pads, slicers, rx_des, fan-out",
        "VSS VSS 0 0",
        f"VCK src 0 {pwl_clock(vdd, T_START, N_CYC, T, EDGE)}",
        "RCK src cpn 50          ; bench source impedance",
        "XPN cpn cne vddr VSS io_pad",
        ch_inst,
        "XPF cfe cin vddr VSS io_pad",
        "XTERM cin vddr VSS rx_term",
        "XCKRX cin ckp ckn vddk VSS clk_rx",
        "XFAN ckp ckn vddr VSS clk_fanout15",
        "* this lane's slicers (inputs held: IN 0.40 V, VREF 0.30 V, trim code 16, CAL 0)",
        "VIN din 0 0.40\nVREF vref 0 0.30",
        "XSLA din vref ckp VSS VSS VSS VSS VSS vddr qe qeb vddr VSS rx_slicer",
        "XSLB din vref ckn VSS VSS VSS VSS VSS vddr qo qob vddr VSS rx_slicer",
        "XDES qe qo ckp ckn d0 d1 d2 d3 d4 d5 d6 d7 wclk vddr VSS rx_des",
        "* route as in lane/lane.spice (bench parts)",
        "CCKP ckp 0 24f\nCCKN ckn 0 24f\nCCIN cin 0 10f\nCQE qe 0 6f\nCQO qo 0 6f",
        *[f"CD{i} d{i} 0 10f" for i in range(8)], "CWCLK wclk 0 10f",
        "* 1 pS from every node to ground: at ss, 1.14 V and -40 C the operating point failed every",
        "* stepping without it",
        ".options rshunt=1e12",
        ".control",
        f"tran 1p {T_START + N_CYC * T:.6e} 0 5p",
        "wrdata clkrx.txt v(cin) v(ckp) v(ckn) i(VDDK)",
        ".endc", ".end", ""])


def load_deck(vdd: float) -> str:
    """One lane's real clock pins against 1/15 of clk_fanout15, both from 50 ohm, 40 ps edges."""
    n = 5
    return "\n".join([
        "* clkrx bench, load check: one lane's clock pins against clk_fanout15",
        spice.header_text(),
        spice.netlist_text(CELLS),
        (ROOT / "lane" / "clkload.spice").read_text(),
        "VDD vdd 0 {vdd}\nVSS VSS 0 0",
        f"VPL spl 0 {pwl_clock(vdd, 1e-9, n, T, 40e-12)}\nRPL spl pl 50",
        f"VNL snl 0 {pwl_clock(vdd, 1e-9, n, T, 40e-12, invert=True)}\nRNL snl nl 50",
        f"VPF spf 0 {pwl_clock(vdd, 1e-9, n, T, 40e-12)}\nRPF spf pf 50",
        f"VNF snf 0 {pwl_clock(vdd, 1e-9, n, T, 40e-12, invert=True)}\nRNF snf nf 50",
        "VIN din 0 0.40\nVREF vref 0 0.30",
        "XSLA din vref pl VSS VSS VSS VSS VSS vdd qe qeb vdd VSS rx_slicer",
        "XSLB din vref nl VSS VSS VSS VSS VSS vdd qo qob vdd VSS rx_slicer",
        "XDES qe qo pl nl d0 d1 d2 d3 d4 d5 d6 d7 wclk vdd VSS rx_des",
        "XFAN pf nf vdd VSS clk_fanout15",
        ".control",
        f"tran 1p {1e-9 + n * T:.6e} 0 5p",
        "wrdata load.txt i(VPL) i(VPF)",
        ".endc", ".end", ""])


def measure_main(w: dict, vdd: float) -> dict:
    t = w["time"]
    t_last = T_START + (N_CYC - 5) * T          # the last 4 whole periods
    lvl = vdd / 2
    dp = duty_err_pct(t, w["ckp"], lvl, t_last)
    dn = duty_err_pct(t, w["ckn"], lvl, t_last)
    dr, df = delay_ps(t, w["cin"], w["ckp"], lvl, t_last, T)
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
        "delay_ps": 0.5 * (dr + df),
        "delay_rise_ps": dr,
        "delay_fall_ps": df,
        "settle_ns": settle_ns(t, w["ckp"], lvl, T_START),
        "pj_per_cycle": energy_per_cycle_pj(t, w["i"], vdd, rp[0], 3, T),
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
    for k, lab in (("cin", "IN (far-end pad)"), ("ckp", "CKP"), ("ckn", "CKN")):
        ax.plot((t[m] - a) * 1e9, w[k][m], label=lab)
    ax.axhline(vdd / 2, color="0.7", lw=0.8)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"clk_rx, {spice.corner_name()}: settled periods")
    ax.legend(fontsize=7, loc="right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv: list[str]) -> int:
    vdd = spice.corner_vdd()
    try:
        d1 = spice.run_dir("clkrx")
        spice.run(main_deck(vdd), d1, name="clkrx")
        w = spice.read_wrdata(d1 / "clkrx.txt", ["cin", "ckp", "ckn", "i"])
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
