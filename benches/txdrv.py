from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt import energy as en  # noqa: E402
from huixt import prbs  # noqa: E402
from huixt import spice, wave  # noqa: E402

UI = 625e-12
EDGE = 40e-12
RSRC = 50.0
CELLS = ["tx_pdrv", "tx_driver", "io_pad", "rx_term"]
PINS = ["D", "PUL", "PUR", "PDL", "PDR", "XM0", "XM1", "XM2", "XM3"]
GATES = (["GM"] + [f"GP{h}{i}" for h in "LR" for i in range(4)]
         + [f"GN{h}{i}" for h in "LR" for i in range(4)])
PDRV_PORTS = ("D PUL PUR PDL PDR XM0 XM1 XM2 XM3 GM GPL0 GPL1 GPL2 GPL3 GNL0 GNL1 GNL2 GNL3 "
              "GPR0 GPR1 GPR2 GPR3 GNR0 GNR1 GNR2 GNR3")
DRV_PORTS = ("GM GPL0 GPL1 GPL2 GPL3 GNL0 GNL1 GNL2 GNL3 GPR0 GPR1 GPR2 GPR3 GNR0 GNR1 GNR2 GNR3")


class BenchError(RuntimeError):
    """A measurement that cannot be trusted: the bench prints no figure."""


# ---------------------------------------------------------------------------------------------
# measurements on waveforms (product code, tested in tests/test_txdrv_measure.py)

def _check(t, v):
    return wave.checked(t, v, BenchError, strict=False)


def crossings(t, v, level, direction, t0=None, t1=None):
    """Times where v crosses level going up (direction +1) or down (-1), linearly
    interpolated, inside [t0, t1]."""
    t, v = _check(t, v)
    if direction not in (1, -1):
        raise BenchError("direction must be +1 or -1")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if direction > 0 else np.nonzero((a > 0) & (b <= 0))[0]
    tc = t[idx] + (t[idx + 1] - t[idx]) * (level - v[idx]) / (v[idx + 1] - v[idx])
    lo = -np.inf if t0 is None else t0
    hi = np.inf if t1 is None else t1
    return tc[(tc >= lo) & (tc <= hi)]


def first_crossing(t, v, level, direction, t0, t1, what="signal"):
    """The first crossing inside [t0, t1]; BenchError when there is none."""
    tc = crossings(t, v, level, direction, t0, t1)
    if tc.size == 0:
        kind = "rising" if direction > 0 else "falling"
        raise BenchError(f"{what}: no {kind} crossing of {level:.4g} between "
                         f"{t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    return float(tc[0])


def level_at(t, v, t0, t1):
    """Mean of v over [t0, t1] (a settled level)."""
    t, v = _check(t, v)
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise BenchError(f"no samples between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns")
    return float(np.mean(v[m]))


def edge_time(t, v, lo, hi, direction, t0, t1, frac=(0.2, 0.8), what="signal"):
    """Transition time between frac[0] and frac[1] of the step lo -> hi (lo < hi) of one
    edge inside [t0, t1]: rising for direction +1, falling for -1."""
    if not hi > lo:
        raise BenchError(f"{what}: no step (low {lo:.4g} >= high {hi:.4g})")
    a = lo + frac[0] * (hi - lo)
    b = lo + frac[1] * (hi - lo)
    if direction > 0:
        ta = first_crossing(t, v, a, 1, t0, t1, what)
        tb = first_crossing(t, v, b, 1, ta, t1, what)
    else:
        ta = first_crossing(t, v, b, -1, t0, t1, what)
        tb = first_crossing(t, v, a, -1, ta, t1, what)
    return tb - ta


# ---------------------------------------------------------------------------------------------
# stimulus

def pwl(name, node, events, vdd_expr="vdd"):
    """A 50 ohm bench source: PWL voltage with 40 ps linear edges (0-100 %) centred on the
    event times. events: [(t, level 0/1)], first at t = 0."""
    pts = []
    lvl = events[0][1]
    pts.append((0.0, lvl))
    for t, new in events[1:]:
        if new == lvl:
            continue
        pts.append((t - EDGE / 2, lvl))
        pts.append((t + EDGE / 2, new))
        lvl = new
    txt = " ".join(f"{p[0] * 1e12:.2f}p {{{vdd_expr}*{p[1]}}}" for p in pts)
    return f"V{name} {name}_src 0 pwl({txt})\nR{name} {name}_src {node} {RSRC}\n"


def schedule():
    """Bench time base of the transient run: every pin's events and the measurement windows."""
    t_a = 2e-9                       # phase A: main data pattern, segment off
    # 32 bits: 0011, then the 28 PRBS7 bits from offset 22 (14 ones, runs of 1 to 4)
    bits = [0, 0, 1, 1] + prbs.prbs7(50)[22:50]
    ev = {p: [(0.0, 0)] for p in PINS}
    for p in ("XM0", "XM1", "XM2", "XM3"):
        ev[p] = [(0.0, 1)]          # full code 15 throughout
    ev["D"] = [(0.0, 0)] + [(t_a + k * UI, b) for k, b in enumerate(bits)]
    t_a_end = t_a + len(bits) * UI
    # phase B: D high, each push pin on for 2 UI then off for 2 UI
    t_b = t_a_end + 2 * UI
    ev["D"].append((t_b - 2 * UI, 1))
    push = {}
    for k, p in enumerate(("PUL", "PUR", "PDL", "PDR")):
        on = t_b + 4 * k * UI
        ev[p] += [(on, 1), (on + 2 * UI, 0)]
        push[p] = on
    # phase C: simultaneous D and push edges (gate skew), up-legs then down-legs
    t_c = t_b + 18 * UI
    ev["D"].append((t_c - 2 * UI, 0))
    sim = {}
    for k, pair in enumerate((("PUL", "PUR"), ("PDL", "PDR"))):
        on = t_c + 4 * k * UI
        ev["D"] += [(on, 1), (on + 2 * UI, 0)]
        for p in pair:
            ev[p] += [(on, 1), (on + 2 * UI, 0)]
        sim[pair] = on
    t_end = t_c + 9 * UI
    return dict(ev=ev, bits=bits, t_a=t_a, t_a_end=t_a_end, push=push, sim=sim, t_end=t_end)


def pins_text(ev):
    return "".join(pwl(p, p.lower() + "_pin", ev[p]) for p in PINS)


def core_text(load=True):
    """Device under test and its load (none in the dc runs, where a source holds the pad);
    supplies split so the driver's energy is seen apart."""
    pins = " ".join(p.lower() + "_pin" for p in PINS)
    gates = PDRV_PORTS.split()[9:]
    return (f"Vddp VDDP 0 {{vdd}}\nVddd VDDD 0 {{vdd}}\nVddx VDDX 0 {{vdd}}\n"
            f"XPD {pins} {' '.join(gates)} VDDP 0 tx_pdrv\n"
            f"XDRV {DRV_PORTS} core VDDD 0 tx_driver\n"
            f"XPAD pad core VDDX 0 io_pad\n"
            + (f"XFAR pad farcore VDDX 0 io_pad\n{rx_term_text()}" if load else ""))


def rx_term_text():
    if "rx_term" in _have_cells():
        return "XTERM pad VDDX 0 rx_term\n"
    return "RTERM pad 0 50  ; bench termination: no rx_term cell yet\n"


def _have_cells():
    n = os.environ.get("SIGNOFF_NETLIST")
    if n:
        txt = Path(n).read_text().lower()
        return {c for c in CELLS if f".subckt {c} " in txt}
    return {c for c in CELLS if (ROOT / "cells" / f"{c}.spice").exists()}


def netlist():
    have = _have_cells()
    missing = [c for c in ("tx_pdrv", "tx_driver", "io_pad") if c not in have]
    if missing:
        raise BenchError(f"missing cells: {', '.join(missing)}")
    return spice.netlist_text([c for c in CELLS if c in have])


# ---------------------------------------------------------------------------------------------
# runs

def run_dc(head, net, folder):
    """Output impedances. Main segment: pad (beyond io_pad's strap) forced to VDD/2, the
    impedance the line sees. Each half: tx_driver's output forced to VDD/2, the change of current
    when the half joins the main segment, so it is the half's own impedance."""
    cases = {  # name: D, PUL, PUR, forced node
        "up": (1, 0, 0, "pad"), "dn": (0, 0, 0, "pad"),
        "upc": (1, 0, 0, "core"), "upl": (1, 1, 0, "core"), "upr": (1, 0, 1, "core")}
    out = {}
    for name, (d, pul, pur, node) in cases.items():
        lv = {p: 0 for p in PINS}
        lv.update(D=d, PUL=pul, PUR=pur, XM0=1, XM1=1, XM2=1, XM3=1)
        src = "".join(f"V{p} {p.lower()}_src 0 {{vdd*{lv[p]}}}\nR{p} {p.lower()}_src {p.lower()}_pin {RSRC}\n"
                      for p in PINS)
        deck = (f"* txdrv dc {name}\n{head}\n{net}\n{src}{core_text(load=False)}"
                f"Vforce {node} 0 {{vdd/2}}\n"
                ".control\nop\nlet ipad_" + name + " = i(vforce)\nprint ipad_" + name +
                "\n.endc\n.end\n")
        vals = spice.run(deck, folder, f"dc_{name}")
        key = f"ipad_{name}"
        if key not in vals:
            raise BenchError(f"dc run {name}: no pad current printed")
        out[name] = vals[key]
    vdd = spice.corner_vdd()
    # Vforce's current is positive into its + terminal: a driver pulling up pushes current into
    # it, so i > 0 when the node is pulled up.
    i_up, i_dn, i_c, i_l, i_r = out["up"], out["dn"], out["upc"], out["upl"], out["upr"]
    if not (i_up > 0 and i_dn < 0 and i_l > i_c > 0 and i_r > i_c):
        raise BenchError(f"dc currents have the wrong signs or order: {out}")
    half = vdd / 2
    return dict(main_ohm_up=half / i_up, main_ohm_dn=half / -i_dn,
                half_l_ohm=half / (i_l - i_c), half_r_ohm=half / (i_r - i_c))


def run_ac(head, net, folder):
    deck = (f"* io_pad capacitance at 0.3 V\n{head}\n{net}\n"
            "Vdd VDD 0 {vdd}\nVp PAD 0 dc 0.3 ac 1\nX1 PAD CORE VDD 0 io_pad\n"
            ".ac lin 1 100meg 100meg\n.control\nrun\n"
            "let pad_cap = -imag(i(vp))/(2*pi*100e6)\nprint pad_cap\n.endc\n.end\n")
    vals = spice.run(deck, folder, "ac_pad")
    if "pad_cap" not in vals:
        raise BenchError("ac run: no pad capacitance printed")
    return dict(pad_cap_ff=vals["pad_cap"] * 1e15)


WAVES = ["d_pin", "pul_pin", "pur_pin", "pdl_pin", "pdr_pin", "pad"] + \
        [g.lower() for g in GATES] + ["i(vddp)", "i(vddd)"]


def run_tran(head, net, folder):
    sch = schedule()
    deck = (f"* txdrv transient\n{head}\n{net}\n{pins_text(sch['ev'])}{core_text()}"
            f".tran 1p {sch['t_end'] * 1e9:.4f}n 0 5p\n"
            ".control\nrun\n"
            f"wrdata tran.dat {' '.join(WAVES)}\n"
            ".endc\n.end\n")
    spice.run(deck, folder, "tran")
    w = spice.read_wrdata(folder / "tran.dat", WAVES)
    return measure_tran(w, sch, spice.corner_vdd())


def measure_tran(w, sch, vdd):
    t = w["time"]
    half = vdd / 2
    f = {}
    # ---- phase A: main edges, latency, energy
    ev = sch["ev"]["D"]
    a_edges = [(tt, b) for tt, b in ev if sch["t_a"] <= tt < sch["t_a_end"]]
    lo = level_at(t, w["pad"], sch["t_a"] - 1.2 * UI, sch["t_a"] - 0.2 * UI)      # low before
    hi_t = [tt for tt, b in a_edges if b == 1][0]
    hi = level_at(t, w["pad"], hi_t + 0.6 * UI, hi_t + 1.8 * UI)                 # 2-UI high run
    mid = (lo + hi) / 2
    rise, fall, lat_r, lat_f = [], [], [], []
    prev = 0
    for tt, b in a_edges:
        if b == prev:
            continue
        s = 1 if b else -1
        w0, w1 = tt - 0.3 * UI, tt + 0.95 * UI
        tp = first_crossing(t, w["d_pin"], half, s, w0, w1, "D pin")
        tq = first_crossing(t, w["pad"], mid, s, tp, w1, "pad")
        e = edge_time(t, w["pad"], lo, hi, s, tp, w1, (0.2, 0.8), "pad")
        (rise if s > 0 else fall).append(e)
        (lat_r if s > 0 else lat_f).append(tq - tp)
        prev = b
    if not rise or not fall:
        raise BenchError("phase A: no pad edges")
    f["pad_rise_ps"] = max(rise) * 1e12
    f["pad_fall_ps"] = max(fall) * 1e12
    f["latency_rise_ps"] = float(np.mean(lat_r)) * 1e12
    f["latency_fall_ps"] = float(np.mean(lat_f)) * 1e12
    f["latency_ps"] = (f["latency_rise_ps"] + f["latency_fall_ps"]) / 2
    main_delay = {1: float(np.mean(lat_r)), -1: float(np.mean(lat_f))}
    nb = len(sch["bits"])
    # an ngspice source reports the current into its + terminal: the supply delivers -i
    v_s = np.full(t.size, vdd)
    e_p = en.energy(t, v_s, -w["i(vddp)"], sch["t_a"], sch["t_a"] + nb * UI)
    e_d = en.energy(t, v_s, -w["i(vddd)"], sch["t_a"], sch["t_a"] + nb * UI)
    f["energy_pdrv_pj"] = e_p / nb * 1e12
    f["energy_drv_pj"] = e_d / nb * 1e12
    f["energy_pj"] = f["energy_pdrv_pj"] + f["energy_drv_pj"]
    # ---- phase B: pushes on a high line, pad delay against the main edge of the same direction
    skew_pad, skew_pd_pad = [], []
    for p, on in sch["push"].items():
        pin = w[p.lower() + "_pin"]
        base = level_at(t, w["pad"], on - 1.0 * UI, on - 0.2 * UI)
        top = level_at(t, w["pad"], on + 1.0 * UI, on + 1.8 * UI)
        up = p.startswith("PU")
        if (top > base) != up:
            raise BenchError(f"{p}: the push moves the pad the wrong way ({base:.3f} -> {top:.3f} V)")
        m = (base + top) / 2
        for s, te in ((1, on), (-1, on + 2 * UI)):
            tp = first_crossing(t, pin, half, s, te - 0.3 * UI, te + 0.95 * UI, f"{p} pin")
            pad_dir = s if up else -s
            tq = first_crossing(t, w["pad"], m, pad_dir, tp, te + 0.95 * UI, f"pad ({p})")
            # compare with the main edge that moves the pad the same way
            d = (tq - tp) - main_delay[pad_dir]
            (skew_pad if up else skew_pd_pad).append(abs(d))
    f["skew_pad_ps"] = max(skew_pad) * 1e12
    f["skew_pd_pad_ps"] = max(skew_pd_pad) * 1e12
    # ---- phase C: gate skew on simultaneous edges; gate edge times everywhere
    skew, skew_pd, edges = [], [], []
    for pair, on in sch["sim"].items():
        up = pair[0].startswith("PU")
        for s, te in ((1, on), (-1, on + 2 * UI)):
            w0, w1 = te - 0.3 * UI, te + 0.95 * UI
            tgm = first_crossing(t, w["gm"], half, -s, w0, w1, "GM")
            edges.append(edge_time(t, w["gm"], 0, vdd, -s, w0, w1, (0.2, 0.8), "GM"))
            for h in "lr":
                for i in range(4):
                    g = f"gp{h}{i}" if up else f"gn{h}{i}"
                    gd = -s if up else s
                    tg = first_crossing(t, w[g], half, gd, w0, w1, g.upper())
                    (skew if up else skew_pd).append(abs(tg - tgm))
                    edges.append(edge_time(t, w[g], 0, vdd, gd, w0, w1, (0.2, 0.8), g.upper()))
    f["skew_gate_ps"] = max(skew) * 1e12
    f["skew_pd_gate_ps"] = max(skew_pd) * 1e12
    f["gate_edge_min_ps"] = min(edges) * 1e12
    f["gate_edge_max_ps"] = max(edges) * 1e12
    f["pad_high_v"] = hi
    f["pad_low_v"] = lo
    return f


ORDER = ["main_ohm_up", "main_ohm_dn", "half_l_ohm", "half_r_ohm", "pad_cap_ff",
         "pad_rise_ps", "pad_fall_ps", "pad_high_v", "pad_low_v", "latency_ps", "latency_rise_ps",
         "latency_fall_ps", "skew_gate_ps", "skew_pad_ps", "skew_pd_gate_ps", "skew_pd_pad_ps",
         "gate_edge_min_ps", "gate_edge_max_ps", "energy_pj", "energy_pdrv_pj", "energy_drv_pj"]


def main():
    try:
        head = spice.header_text()
        net = netlist()
        folder = spice.run_dir("txdrv")
        figs = {}
        figs.update(run_dc(head, net, folder))
        figs.update(run_ac(head, net, folder))
        figs.update(run_tran(head, net, folder))
        for k in ORDER:
            if not np.isfinite(figs[k]):
                raise BenchError(f"{k} is not finite")
    except (BenchError, spice.SpiceError, en.EnergyError, KeyError) as e:
        print(f"txdrv bench failed ({spice.corner_name()}): {e}", file=sys.stderr)
        return 1
    print(f"# txdrv at {spice.corner_name()}", flush=True)
    for k in ORDER:
        spice.emit(k, figs[k])
    return 0


if __name__ == "__main__":
    sys.exit(main())
