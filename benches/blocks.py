#!/usr/bin/env python3
from __future__ import annotations

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import fit as channel_fit  # noqa: E402
from channel import rlgc  # noqa: E402
from huixt import blockmeas as bm  # noqa: E402
from huixt import clockpath, prbs, spice  # noqa: E402

# TIME BASE
T = 1250e-12            # CK800 period
UI = T / 2
EDGE = 40e-12           # bench source edges, 0 to 100 %
RSRC = 50.0
QUARTER = T / 4
CLK_SHIFT_CONST = 220.3e-12     # the lane deck's forwarded-clock constant, set once at typ
LAUNCH0 = 2 * T         # CK800 edge launching pair 0; the first period clears tx_final's latches
T_DE = {"typ": 224e-12, "slow": 315e-12, "fast": 163e-12}   # DE/DO after their launching edge

# CODES AND LEVELS
VREF_CAL = 48
XM_PUSH = 15            # push code of the TX run: the largest step to time
NOISE_RMS = 1e-3
RJ_RMS = 2e-12
DJ_PP = 0.0             # deterministic clock jitter the model assumes, dual Dirac, peak to peak

# TX RUN BITS
TX_BITS = [1] * 9 + [0] * 4 + [1] * 3 + [0]     # line bits from n = 0, low before
TX_PUSH = [3, 6]        # bits with PUL on (odd and even slot), three UIs after the rise
TX_RISE = [0, 13]       # isolated rising edges, even and odd slot
TX_FALL = [9, 16]
EDGE_DT = 2e-12
EDGE_BEFORE = 500e-12   # edge window around the mean latency; every edge has two quiet UIs
EDGE_AFTER = 1000e-12   # before and after it

# SLICER RUNS
SLICER_START = 2 * T    # the slots' time origin: the clock path's source starts a period before it
PAIR_MV = 12.0          # the two inputs of a threshold pair: predicted threshold +- this
READ_MV = 60.0          # a pair is read once its imbalances stand this far apart
TRACE_SPAN = 0.5e-9
TRACE_STEP = 1e-12
X_BEFORE = 30e-12       # IN - VREF is taken this long before the deciding clock edge
IN_LEAD = 0.2e-9        # IN is set this long before each decision
# A slicer's trim changes in its own reset, which is while the other slicer decides: it changes
# this long after the other slicer's clock edge, past the read of that decision (121 to 125 ps
# at typ), because a change inside it moved the other's threshold by up to 13 mV.
TRIM_AFTER = 0.25e-9
TRIM_GUARD = 50e-12     # the read must come this long before a trim change
RESOLVE_MV = 20.0
APERTURE_MV = 10.0
APERTURE_STEPS = [0.0, 40e-12, 80e-12, 120e-12]  # IN step against the clock edge (the drawn slicer samples 48 to 70 ps after it)
OFFSET_GUESS = 5e-3
# First centres of the code 0 and 31 pairs (V), both slicers' mean thresholds at VREF_CAL in the
# blocks bench of commit e160fb4. A pair that misses is aimed again, which costs a whole pair run.
REACH_GUESS = {"typ": (34.4e-3, -35.3e-3), "slow": (30.6e-3, -32.4e-3),
               "fast": (39.0e-3, -40.7e-3)}
SLOW_UNITS = 8          # a trim change that switches this many units settles over two decisions
AIM_ROUNDS = 3          # re-aimed runs of the code 0 and 31 pairs that missed the threshold
DELAY_PERIODS = 8       # clock path run at a corner that clockpath.DELAY does not hold

# CLOCK RUN
CLOCK_STOP = 10.55e-9   # the clock lane starts from rest, and with clk_split it needs a period more to settle within 3 ps
CLOCK_JUDGED = 3        # periods at the end of the clock run that are timed
KICK_PERIODS = 6        # periods at the end of the clock run whose VREF is fitted
CLOCK_SEED = 0x33       # PRBS7 seed of IN: every 12 bits of it tell the bit sampled from the one before
CLOCK_KEEP = 100e-12    # IN edges stay this far from every sampling instant: the 40 ps source edge, the pad and
                        # termination (~8 ps) and the aperture settle well inside it

CELLS = ["tx_final", "tx_pdrv", "tx_driver", "io_pad", "rx_term", "rx_vref", "rx_slicer",
         "rx_des", "clk_rx", "clk_split"]
JOBS = int(os.environ.get("BLOCKS_JOBS", "2"))   # ngspice runs at once; 1 beside another bench


class BenchError(RuntimeError):
    """A block run that failed or a figure that cannot be trusted."""


class EdgeNearInstant(BenchError):
    """The clock run's IN edges came too close to a sampling instant."""


# SOURCES

def pwl(first: float, changes, tr: float = EDGE) -> str:
    """A level from t = 0, then linear edges of tr centred at each (time, new level)."""
    pts = [(0.0, first)]
    for t, v in changes:
        if v == pts[-1][1]:
            continue
        if t - tr / 2 <= pts[-1][0]:
            raise BenchError(f"source edges closer than their rise time at {t:.4g} s")
        pts += [(t - tr / 2, pts[-1][1]), (t + tr / 2, v)]
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
    words = body.split(" ")
    lines = [" ".join(words[k:k + 16]) for k in range(0, len(words), 16)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def source(name: str, node: str, text: str, ref: str = "0") -> str:
    return f"V{name} {node}_s {ref} {text}\nR{name} {node}_s {node} {RSRC:g}\n"


def static(name: str, node: str, level: float, ref: str = "0") -> str:
    return source(name, node, f"{level:.6g}", ref)


def clock_changes(vdd: float, tstop: float, shift: float = 0.0, invert: bool = False):
    """A CK800 copy rising at shift + k T (edges after t = 0), low before its first rise."""
    hi, lo = (0.0, vdd) if invert else (vdd, 0.0)
    out, k = [], 0
    while shift + k * T - EDGE <= 0:
        k += 1
    while shift + k * T < tstop:
        out += [(shift + k * T, hi), (shift + k * T + UI, lo)]
        k += 1
    return (vdd if invert else 0.0), out


def units_switched(a: int, b: int) -> int:
    """Trim units that turn on or off from code a to code b (rx_slicer's sign-magnitude DAC:
    bit i holds 2^i units a side, and codes 0 to 15 add one unit on the IN side)."""
    def groups(code):
        if code >= 16:
            return {("n", i) for i in range(4) if code >> i & 1}
        return {("p", 4)} | {("p", i) for i in range(4) if not code >> i & 1}
    return sum(1 if i == 4 else 1 << i for _, i in groups(a) ^ groups(b))


def own(value, k: int):
    """A slot's value for slicer k: one for both, or a pair by slicer."""
    return value[k] if isinstance(value, (list, tuple)) else value


def bits_of(code: int, n: int) -> list[int]:
    return [(code >> i) & 1 for i in range(n)]


def control(vecs: list[str], out: str, tstop: float, tmax: float = 20e-12,
            tstep: float = 1e-12, gear: bool = False, klu: bool = True) -> str:
    # rshunt puts 1 pS from every node to ground: with the main-resistor slip the clock run's
    # operating point failed every gmin step at typ without it
    opts = ".options klu noopiter rshunt=1e12" if klu else ".options rshunt=1e12"
    if gear:
        # gear: trapezoidal integration rings on the channel's skin-effect R-L ladder
        opts += " method=gear"
    return (f"{opts}\n.save {' '.join(vecs)}\n.control\n"
            f"tran {tstep:.3g} {tstop:.6e} 0 {tmax:.3g}\nrusage all\n"
            f"linearize {' '.join(vecs)}\nwrdata {out} {' '.join(vecs)}\nquit\n.endc\n.end\n")


# WAVEFORMS

def read(folder: Path, name: str, vecs: list[str]) -> dict:
    try:
        return spice.read_wrdata(folder / f"{name}.dat", vecs)
    except spice.SpiceError as e:
        raise BenchError(str(e)) from e


class Bench:
    def __init__(self):
        self.corner = spice.corner_name()
        self.vdd = spice.corner_vdd()
        self.temp = spice.corner_temp()
        self.header = spice.header_text()
        self.delay = clockpath.DELAY.get(self.corner)
        self.delay_measured = False
        self.net = spice.netlist_text(CELLS)
        self.parts = {name: (ROOT / path).read_text() for name, path in
                      (("chan3", "channel/chan3.spice"), ("chan1", "channel/chan1.spice"),
                       ("clkload", "lane/clkload.spice"))}
        self.usage: dict[str, dict] = {}

    def run(self, deck: str, name: str) -> tuple[Path, dict]:
        folder = spice.run_dir(f"blocks_{name}")
        usage: dict = {}
        try:
            vals = spice.run(deck, folder, name, usage=usage)
        except spice.SpiceError as e:
            raise BenchError(str(e)) from e
        self.usage[name] = usage
        return folder, vals

    def head(self, title: str, *parts: str) -> str:
        return "\n".join([f"* blocks bench: {title}", self.header, self.net]
                         + [self.parts[p] for p in parts] + [""])

    # TX DRIVER, DC

    def tx_dc(self) -> dict:
        """Thevenin of the main segment up and down, and of main plus one half at each
        push code, at tx_driver's output; two loads: 50 ohm to VSS and to 0.1 VDD."""
        vdd = self.vdd
        pins = ["d", "pul", "pur", "pdl", "pdr", "xm0", "xm1", "xm2", "xm3"]
        d = self.head("tx_pdrv and tx_driver, DC")
        d += f"VDDT vddt 0 {vdd}\nVDDX vddx 0 {vdd}\n"
        d += "".join(static(p, p, 0.0) for p in pins)
        d += ("XPDRV d pul pur pdl pdr xm0 xm1 xm2 xm3 gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3\n"
              "+ gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3 vddt 0 tx_pdrv\n"
              "XDRV gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3 gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3"
              " out vddt 0 tx_driver\n"
              "XPAD pad out vddx 0 io_pad\n"
              "VL load 0 0\nRL pad load 50\n")
        cases = [("dn", 0, 0, 0)] + [("up", 1, 0, 0)] + [(f"c{c}", 1, 1, c) for c in range(16)]
        ctl = [".options klu noopiter rshunt=1e12", ".control"]
        for name, dpin, pul, code in cases:
            ctl.append(f"alter vd dc={vdd * dpin:.6g}")
            ctl.append(f"alter vpul dc={vdd * pul:.6g}")
            for i, b in enumerate(bits_of(code, 4)):
                ctl.append(f"alter vxm{i} dc={vdd * b:.6g}")
            for j, vl in enumerate((0.0, 0.1 * vdd)):
                ctl += [f"alter vl dc={vl:.6g}", "op",
                        f"let o_{name}_{j} = v(out)", f"let p_{name}_{j} = v(pad)",
                        f"print o_{name}_{j} p_{name}_{j}"]
        ctl += ["rusage all", "quit", ".endc", ".end", ""]
        _, vals = self.run(d + "\n".join(ctl), "txdc")

        def thev(name):
            pts = []
            for j, vl in enumerate((0.0, 0.1 * vdd)):
                try:
                    o, p = vals[f"o_{name}_{j}"], vals[f"p_{name}_{j}"]
                except KeyError as e:
                    raise BenchError(f"txdc: {e} not printed") from e
                pts += [o, (p - vl) / 50.0]
            return bm.thevenin(*pts)

        v_low, r_down = thev("dn")
        v_high, r_up = thev("up")
        push = []
        for c in range(16):
            _, r_c = thev(f"c{c}")
            push.append(bm.parallel_part(r_c, r_up))
        return {"r_up": r_up, "r_down": r_down, "v_high": v_high, "v_low": v_low, "push_r": push}

    # RX DC AND AC

    def rx_dc(self) -> dict:
        vdd = self.vdd
        d = self.head("rx_term, io_pad and the far-end load, DC and 100 MHz")
        d += f"VDD vdd 0 {vdd}\n"
        d += "VT t_s 0 0.6\nRT t_s tin 50\nXT tin vdd 0 rx_term\n"
        d += "VN n_s 0 dc 0.3 ac 1\nRN n_s npad 50\nXPN npad ncore vdd 0 io_pad\n"
        d += ("VF f_s 0 dc 0.6 ac 1\nRF f_s fpad 50\nXPF fpad din vdd 0 io_pad\n"
              "XTF din vdd 0 rx_term\nXWDIN din 0 cparasitic c=16f\n"
              "VCK ck_s 0 {vdd}\nRCK ck_s ck 50\nVVR vr_s 0 0.3\nRVR vr_s vref 50\n"
              "XS0 din vref ck 0 0 0 0 0 vdd q0 qb0 vdd 0 rx_slicer\n"
              "XS1 din vref ck 0 0 0 0 0 vdd q1 qb1 vdd 0 rx_slicer\n")
        d += (".options klu noopiter rshunt=1e12\n.control\nop\n"
              "let r_term = v(tin) / ((0.6 - v(tin)) / 50)\nlet g_in = v(din) / 0.6\n"
              "print r_term g_in\n"
              "ac lin 1 100meg 100meg\n"
              "let y_near = (v(n_s) - v(npad)) / 50 / v(npad)\n"
              "let y_far = (v(f_s) - v(fpad)) / 50 / v(fpad)\n"
              "let c_tx = imag(y_near) / (2 * pi * 100e6)\n"
              "let c_rx = imag(y_far) / (2 * pi * 100e6)\n"
              "print c_tx c_rx\nrusage all\nquit\n.endc\n.end\n")
        _, vals = self.run(d, "rxdc")
        try:
            out = {"r_term": vals["r_term"], "c_tx": vals["c_tx"], "c_rx": vals["c_rx"],
                   "g_in": vals["g_in"]}
        except KeyError as e:
            raise BenchError(f"rxdc: {e} not printed") from e
        if not (30 < out["r_term"] < 80 and 50e-15 < out["c_tx"] < 500e-15
                and out["c_tx"] < out["c_rx"] < 800e-15 and 0.4 < out["g_in"] < 0.6):
            raise BenchError(f"rxdc: implausible values {out}")
        return out

    # RX_VREF, ALL CODES

    def vref_dc(self) -> np.ndarray:
        vdd = self.vdd
        decode = "".join(
            f"BC{b} c{b}_s 0 V = {vdd} * (floor(v(code) / {2 ** b} + 0.001) - "
            f"2 * floor(v(code) / {2 ** (b + 1)} + 0.001))\nRC{b} c{b}_s c{b} {RSRC:g}\n"
            for b in range(7))
        d = self.head("rx_vref at every code")
        d += (f"VDD vdd 0 {vdd}\nVCODE code 0 0\n{decode}"
              "XV c0 c1 c2 c3 c4 c5 c6 vref vdd 0 rx_vref\n"
              ".option reltol=1e-5 vntol=1e-7 itl1=1000 itl2=1000 rshunt=1e12\n"
              ".control\ndc VCODE 0 127 1\nrusage all\nwrdata vdc.dat v(vref)\nquit\n.endc\n.end\n")
        folder, _ = self.run(d, "vdc")
        w = read(folder, "vdc", ["v(vref)"])
        codes, volts = w["time"], w["v(vref)"]
        if codes.size != 128 or not np.allclose(codes, np.arange(128), atol=1e-6):
            raise BenchError("vdc: the sweep did not cover codes 0..127")
        if np.any(np.diff(volts) <= 0):
            raise BenchError("vdc: VREF does not rise with every code")
        return volts

    # TX CHAIN INTO THE VICTIM LINE

    def tx_times(self):
        bits = TX_BITS
        n_pairs = (len(bits) + 1) // 2
        ref = [LAUNCH0 + UI * n for n in range(len(bits) + 4)]
        tstop = LAUNCH0 + UI * (len(bits) + 1) + 1.6e-9
        return bits, n_pairs, ref, tstop

    def tx_run(self) -> dict:
        vdd = self.vdd
        bits, n_pairs, ref, tstop = self.tx_times()
        t_de = T_DE.get(self.corner, T_DE["typ"])
        padded = bits + [0] * (2 * n_pairs - len(bits))
        push = [1 if n in TX_PUSH else 0 for n in range(len(padded))]

        def stream(seq, even):
            s = seq[0::2] if even else seq[1::2]
            return [(LAUNCH0 + m * T + t_de, vdd * b) for m, b in enumerate(s)]

        d = self.head("TX chain into the victim line", "chan3")
        d += f"VDDT vddt 0 {vdd}\nVDDX vddx gx {vdd}\nVGX gx 0 0\n"
        d += source("ck800", "ck800", pwl(*clock_changes(vdd, tstop)))
        d += source("ck800b", "ck800b", pwl(*clock_changes(vdd, tstop, invert=True)))
        d += source("de", "de", pwl(0.0, stream(padded, True)))
        d += source("do", "do", pwl(0.0, stream(padded, False)))
        d += source("pule", "pule", pwl(0.0, stream(push, True)))
        d += source("pulo", "pulo", pwl(0.0, stream(push, False)))
        d += "".join(static(f"xm{i}", f"xm{i}", vdd * b) for i, b in enumerate(bits_of(XM_PUSH, 4)))
        d += ("XFIN de do pule pulo 0 0 0 0 0 0 ck800 ck800b d pul pur pdl pdr vddt 0 tx_final\n"
              "XPDRV d pul pur pdl pdr xm0 xm1 xm2 xm3 gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3\n"
              "+ gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3 vddt 0 tx_pdrv\n"
              "XDRV gm gpl0 gpl1 gpl2 gpl3 gnl0 gnl1 gnl2 gnl3 gpr0 gpr1 gpr2 gpr3 gnr0 gnr1 gnr2 gnr3"
              " out vddt 0 tx_driver\n")
        d += tx_wires("0")
        # Everything behind tx_driver's output returns through VGX, so i(vgx) is the
        # driver's output current without a meter in the signal path.
        d += ("XPAD txpad out vddx gx io_pad\n"
              "XCH3 nl txpad nr fl rxpad fr gx chan3\n"
              + static("al", "nl", 0.0, "gx") + static("ar", "nr", 0.0, "gx") +
              "XPNL nl nlc vddx gx io_pad\nXPNR nr nrc vddx gx io_pad\n"
              "XPFL fl flc vddx gx io_pad\nXTFL flc vddx gx rx_term\n"
              "XPFR fr frc vddx gx io_pad\nXTFR frc vddx gx rx_term\n"
              "XRPAD rxpad din vddx gx io_pad\nXTERM din vddx gx rx_term\n"
              + static("ck", "ck", vdd, "gx") + static("vr", "vref", 0.25 * vdd, "gx") +
              "XS0 din vref ck gx gx gx gx gx vddx q0 qb0 vddx gx rx_slicer\n"
              "XS1 din vref ck gx gx gx gx gx vddx q1 qb1 vddx gx rx_slicer\n"
              "XWDIN din gx cparasitic c=16f\nXWVREF vref gx cparasitic c=12f\n")
        vecs = ["v(out)", "i(vgx)", "v(din)", "v(ck800)", "v(d)"]
        d += control(vecs, "tx.dat", tstop, tmax=10e-12, gear=True)
        folder, _ = self.run(d, "tx")
        w = read(folder, "tx", vecs)
        return {"w": w, "ref": ref}

    def tx_measure(self, run: dict, dc: dict, far_high: float, far_low: float) -> dict:
        w, ref = run["w"], run["ref"]
        t = w["time"]
        out, cur = w["v(out)"], w["i(vgx)"]

        def step_time(n, direction, what, a, b):
            before, after = bm.value_at(t, out, [a, b])
            if (after - before) * direction <= 0.01:
                raise BenchError(f"{what}: no step at bit {n} ({before:.3f} to {after:.3f} V)")
            return bm.first_crossing(t, out, 0.5 * (before + after), direction, a, b, what)

        # main edges: latency from each bit's launching reference
        lat = {d: [step_time(n, d, "main edge", ref[n] + 0.3e-9, ref[n] + 0.3e-9 + 2.5 * UI)
                   - ref[n] for n in edges] for d, edges in ((1, TX_RISE), (-1, TX_FALL))}
        latency = float(np.mean(lat[1] + lat[-1]))

        # open-circuit edges on one grid from each bit's reference
        n_grid = int(round((EDGE_BEFORE + EDGE_AFTER) / EDGE_DT)) + 1
        tau0 = latency - EDGE_BEFORE
        shapes = {}
        for direction, edges, r in ((1, TX_RISE, dc["r_up"]), (-1, TX_FALL, dc["r_down"])):
            voc = bm.open_circuit(out, cur, r)
            raw = bm.edge_samples(t, voc, [ref[n] + tau0 for n in edges],
                                  dc["v_low"], dc["v_high"], EDGE_DT, n_grid)
            shapes[direction] = bm.normalise_edge(raw, direction > 0)
        start, rise, fall = bm.trim_edges(shapes[1], shapes[-1], tol=0.01)

        # push edges against the main edges of the same direction
        skews = []
        for n in TX_PUSH:
            on = bm.steepest_step(t, out, 1, ref[n] + 0.3e-9, ref[n] + 0.3e-9 + 2.5 * UI,
                                  0.2e-9, 0.25e-9)
            off = bm.steepest_step(t, out, -1, on + 0.5 * UI, on + 1.5 * UI, 0.2e-9, 0.25e-9)
            skews += [on - ref[n] - float(np.mean(lat[1])),
                      off - ref[n + 1] - float(np.mean(lat[-1]))]

        # UI starts at the slicer input: isolated rising edges at half the far-end swing
        din = w["v(din)"]
        half = 0.5 * (far_high + far_low)
        starts = [bm.first_crossing(t, din, half, 1, ref[n] + latency,
                                    ref[n] + latency + 1.5 * UI, "far-end edge") for n in TX_RISE]
        return {"latency": latency, "latency_rise": float(np.mean(lat[1])),
                "latency_fall": float(np.mean(lat[-1])), "edge_rise": rise, "edge_fall": fall,
                "edge_start": tau0 + start * EDGE_DT, "push_skew": float(np.mean(skews)),
                "push_skews": skews, "ui_starts": starts}

    # SLICERS WITH A STIFF VREF

    def slicer_run(self, name: str, vref: float, gain: float, slots: list[dict]) -> dict:
        """Both slicers on one IN, clocked through the lane's clock path (huixt/clockpath.py),
        slicer 0 deciding on CKP near SLICER_START + (j + 1/2) T and slicer 1 on CKN near
        SLICER_START + (j + 1) T for slot j. A slot sets the trim code and IN - VREF (x, V), each
        one value or a pair by slicer, or a step of IN - VREF from low to high at `step` after the clock edge. Trims change in each
        slicer's own reset once the other slicer's decision has been read, IN a little before
        each decision; every figure is taken from the clock edges in the waveforms."""
        vdd = self.vdd
        n = len(slots)
        tstop = SLICER_START + (n + 1) * T + 0.2e-9
        in_changes, trims = [], {0: [], 1: []}
        for j, slot in enumerate(slots):
            for k in (0, 1):
                tf = SLICER_START + (j + 0.5 + 0.5 * k) * T
                trims[k].append((tf - UI + TRIM_AFTER, own(slot["code"], k)))
                if "step" in slot:
                    lo, hi, ts = slot["low"], slot["high"], slot["step"]
                    in_changes += [(tf - IN_LEAD, lo), (tf + ts, hi)]
                else:
                    in_changes.append((tf - IN_LEAD, own(slot["x"], k)))
        volts = [(t, (vref + x) / gain) for t, x in in_changes]
        d = self.head(f"slicers at VREF {vref * 1e3:.1f} mV, {name}")
        d += f"VDD vdd 0 {vdd}\n"
        # source periods from one before SLICER_START: CKN falls DELAY after each rising edge
        if self.delay is None:
            raise BenchError(f"{name}: no clock path delay at {self.corner}")
        d += clockpath.clock_path(vdd, SLICER_START - T - self.delay, n + 2)
        d += source("in", "pad", pwl(volts[0][1], volts[1:]))
        d += static("vr", "vref", vref)
        d += "XPAD pad din vdd 0 io_pad\nXT din vdd 0 rx_term\n"
        for k, prefix in ((0, "ta"), (1, "tb")):
            first = trims[k][0][1]
            for b in range(5):
                ch = [(t, vdd * ((c >> b) & 1)) for t, c in trims[k][1:]]
                d += source(f"{prefix}{b}", f"{prefix}{b}", pwl(vdd * ((first >> b) & 1), ch))
        d += ("XS0 din vref ckp 0 ta0 ta1 ta2 ta3 ta4 q0 qb0 vdd 0 rx_slicer\n"
              "XS1 din vref ckn 0 tb0 tb1 tb2 tb3 tb4 q1 qb1 vdd 0 rx_slicer\n"
              "XWDIN din 0 cparasitic c=16f\nXWVREF vref 0 cparasitic c=12f\n")
        d += des_input_loads(["q0", "qb0", "q1", "qb1"])
        vecs = ["v(din)", "v(vref)", "v(ckp)", "v(ckn)", "v(xs0.op)", "v(xs0.on)", "v(xs1.op)",
                "v(xs1.on)", "v(q0)", "v(q1)"]
        d += control(vecs, f"{name}.dat", tstop, tmax=20e-12, gear=True)
        folder, _ = self.run(d, name)
        w = read(folder, name, vecs)
        t = w["time"]
        x_wave = w["v(din)"] - w["v(vref)"]
        out = {0: [], 1: []}
        for k, ck, op, on in ((0, "v(ckp)", "v(xs0.op)", "v(xs0.on)"),
                              (1, "v(ckn)", "v(xs1.op)", "v(xs1.on)")):
            diff = w[op] - w[on]
            for j, slot in enumerate(slots):
                nominal = SLICER_START + (j + 0.5 + 0.5 * k) * T
                tf = bm.first_crossing(t, w[ck], 0.5 * vdd, -1, nominal - 0.1e-9, nominal + 0.1e-9,
                                       f"{name} slicer {k} clock")
                rec = {"tf": tf, "x": float(bm.value_at(t, x_wave, tf - X_BEFORE)[0]),
                       "trace": bm.decision_trace(t, diff, tf, TRACE_SPAN, TRACE_STEP)}
                if "step" in slot:
                    mid = 0.5 * (slot["low"] + slot["high"])
                    rec["step_at"] = bm.first_crossing(t, x_wave, mid, 1, tf - 0.15e-9,
                                                       tf + 0.15e-9, "IN step") - tf
                if "resolve" in slot and j and "resolve" in slots[j - 1]:
                    rec["resolve"] = bm.resolve_time(t, w[ck], w[f"v(q{k})"], vdd, nominal,
                                                     own(slot["x"], k) > 0, 0.6 * T)
                out[k].append(rec)
        return out

    def clock_delay(self, vref: float, gain: float) -> float:
        """The clock path's settled delay to both slicers' CK, on a static IN at code 16."""
        vdd = self.vdd
        t_first = SLICER_START - T
        tstop = t_first + DELAY_PERIODS * T + 0.1e-9
        d = self.head("clock path delay")
        d += f"VDD vdd 0 {vdd}\n"
        d += clockpath.clock_path(vdd, t_first, DELAY_PERIODS)
        d += static("in", "pad", (vref + RESOLVE_MV * 1e-3) / gain)
        d += static("vr", "vref", vref)
        d += ("XPAD pad din vdd 0 io_pad\nXT din vdd 0 rx_term\n"
              "XS0 din vref ckp 0 0 0 0 0 vdd q0 qb0 vdd 0 rx_slicer\n"
              "XS1 din vref ckn 0 0 0 0 0 vdd q1 qb1 vdd 0 rx_slicer\n"
              "XWDIN din 0 cparasitic c=16f\nXWVREF vref 0 cparasitic c=12f\n")
        d += des_input_loads(["q0", "qb0", "q1", "qb1"])
        vecs = ["v(ckp)", "v(ckn)"]
        d += control(vecs, "clockdelay.dat", tstop, tmax=20e-12, gear=True)
        folder, _ = self.run(d, "clockdelay")
        w = read(folder, "clockdelay", vecs)
        try:
            return bm.path_delay(w["time"], w["v(ckp)"], w["v(ckn)"], vdd, t_first,
                                 DELAY_PERIODS, T)
        except bm.MeasureError as e:
            raise BenchError(f"clockdelay: {e}") from e

    @staticmethod
    def pair_slots(guess: dict) -> list[dict]:
        """Per code 16, 0 and 31: one unread decision while the trim settles, then the pair."""
        slots = []
        for code in (16, 0, 31):
            for sign in (-1, -1, 1):
                slots.append({"code": code, "x": guess[code] + sign * PAIR_MV * 1e-3})
        return slots

    @staticmethod
    def missed_pairs(recs: dict) -> dict:
        """New centres for the code 0 and 31 pairs that did not straddle a slicer's threshold:
        from the pair's nearer point and the code-16 pair's gain, mean of both slicers."""
        aims = {}
        for i, code in ((1, 0), (2, 31)):
            estimates, missed = [], False
            for k in (0, 1):
                lo, hi = recs[k][1], recs[k][2]
                idx = bm.separation_index(lo["trace"], hi["trace"], READ_MV * 1e-3)
                g16 = (hi["trace"][idx] - lo["trace"][idx]) / (hi["x"] - lo["x"])
                a, b = recs[k][3 * i + 1], recs[k][3 * i + 2]
                da, db = a["trace"][idx], b["trace"][idx]
                missed |= not (da > 0 > db)
                near = a if abs(da) < abs(db) else b
                estimates.append(near["x"] - near["trace"][idx] / g16)
            if missed:
                aims[code] = float(np.mean(estimates))
        return aims

    def slicer_first(self, recs: list[dict]) -> dict:
        """Read index, and threshold and gain at codes 16, 0 and 31 from the pairs."""
        idx = bm.separation_index(recs[1]["trace"], recs[2]["trace"], READ_MV * 1e-3)
        if idx * TRACE_STEP > TRIM_AFTER - TRIM_GUARD:
            raise BenchError(f"a decision is read {idx * TRACE_STEP * 1e12:.0f} ps after its edge, "
                             f"too close to the other slicer's trim change at {TRIM_AFTER * 1e12:.0f} ps")
        th, gain = {}, {}
        for i, code in enumerate((16, 0, 31)):
            a, b = recs[3 * i + 1], recs[3 * i + 2]
            da, db = a["trace"][idx], b["trace"][idx]
            th[code] = bm.zero_of_line(a["x"], da, b["x"], db, slope_sign=-1)
            gain[code] = (db - da) / (b["x"] - a["x"])
        return {"idx": idx, "th": th, "gain": gain}

    @staticmethod
    def predict(first: dict, code: int) -> tuple[float, float]:
        lo, hi = (0, 16) if code <= 16 else (16, 31)
        f = (code - lo) / (hi - lo)
        th = first["th"][lo] + f * (first["th"][hi] - first["th"][lo])
        g = first["gain"][lo] + f * (first["gain"][hi] - first["gain"][lo])
        return th, g

    def slicer_level(self, name: str, vref: float, gain: float, full: bool) -> dict:
        reach = REACH_GUESS.get(self.corner, REACH_GUESS["typ"])
        guess = {16: OFFSET_GUESS, 0: reach[0], 31: reach[1]}
        recs = self.slicer_run(f"{name}1", vref, gain, self.pair_slots(guess))
        for round_ in range(AIM_ROUNDS):
            missed = self.missed_pairs(recs)
            if not missed:
                break
            guess.update(missed)
            recs = self.slicer_run(f"{name}1r{round_ + 1}", vref, gain, self.pair_slots(guess))
        first = {k: self.slicer_first(recs[k]) for k in (0, 1)}

        # Single decisions at the predicted thresholds, each read on the last decision at its
        # code: a change of several trim bits still moved the first by up to 16 mV at typ, and
        # one of SLOW_UNITS units or more the second by 2 mV at slow. As in the trim sweep,
        # slicer 0 takes codes 0 to 16 while slicer 1 takes 15 to 31, and each slicer's table
        # takes the other's shifts from its own code 16 for the codes it skips. IN swings
        # between the two slicers' thresholds, and a slicer's threshold moves with the level
        # IN left before it: 1.6 mV at code 31 against the pairing of codes 0 and 31.
        order = {0: list(range(17)) + [16], 1: list(range(15, 32)) + [16]}
        slots, read = [], []
        for i in range(len(order[0])):
            codes = [order[k][i] for k in (0, 1)]
            x = [self.predict(first[k], codes[k])[0] for k in (0, 1)]
            switched = max(units_switched(order[k][i - 1], codes[k]) for k in (0, 1)) if i else 0
            repeat = 3 if switched >= SLOW_UNITS else 2
            slots += [{"code": codes, "x": x}] * repeat
            read.append(len(slots) - 1)
        th16 = 0.5 * (first[0]["th"][16] + first[1]["th"][16])
        if full:
            # the first decision only sets the latch opposite to the next
            for sign in (-1, 1, -1):
                slots.append({"code": 16, "x": sign * RESOLVE_MV * 1e-3, "resolve": True})
            for ts in APERTURE_STEPS:
                slots.append({"code": 16, "low": th16 - APERTURE_MV * 1e-3,
                              "high": th16 + APERTURE_MV * 1e-3, "step": ts})
        recs2 = self.slicer_run(f"{name}2", vref, gain, slots)
        # The last read, both slicers at code 16 with IN near both thresholds, gives the offset.
        # The table is read where IN steps about 33 mV between the slicers before every
        # decision, which moves the thresholds alike at every code but the last (0.4 to 0.8 mV
        # at typ), so its shifts are taken from the code 16 read of the same pairing.
        th, offset = {0: {}, 1: {}}, {}
        for k in (0, 1):
            f = first[k]
            for i, c in enumerate(order[k]):
                rec = recs2[k][read[i]]
                _, g = self.predict(f, c)
                found = bm.threshold_single(rec["x"], rec["trace"][f["idx"]], g)
                if i == len(order[k]) - 1:
                    offset[k] = found
                else:
                    th[k][c] = found
        out = {}
        for k in (0, 1):
            f = first[k]
            shift = []
            for c in range(32):
                src = k if c in th[k] else 1 - k
                shift.append(th[src][c] - th[src][16])
            res = {"offset": offset[k], "shift": shift, "read_ps": f["idx"] * TRACE_STEP * 1e12}
            if full:
                rest = recs2[k][read[-1] + 1:]
                res["resolve"] = max(r["resolve"] for r in rest[1:3])
                steps = rest[3:]
                res["aperture"] = bm.zero_crossing([r["step_at"] for r in steps],
                                                   [r["trace"][f["idx"]] for r in steps], 1)
            out[k] = res
        return out

    # FORWARDED CLOCK, SAMPLING INSTANTS AND VREF KICK

    def clock_run(self, vref_cal: float, gain: float, latency: float, in_shift: float = 0.0) -> dict:
        """The clock lane from the shifted CK800 copy through chan1 and clk_rx (with the
        16-lane load) to the slicers, with rx_des behind them and rx_vref at VREF_CAL. IN
        carries PRBS7 from a bench source, between VSS and twice VREF (the far-end high level
        at typ), so that both slicers decide both values whatever the transmitter gives."""
        vdd = self.vdd
        shift = QUARTER - CLK_SHIFT_CONST
        tstop = CLOCK_STOP
        # IN edges half a UI from where the instants are expected: the clock line falls a UI
        # before the data path's latency after its copy's rising edge, then the line, clk_rx,
        # clk_split and the aperture add about 270 ps
        expect = shift + latency - UI + 270e-12
        in_phase = (expect + 0.5 * UI + in_shift) % UI
        n_bits = int((tstop - in_phase) / UI)
        pattern = prbs.prbs7(n_bits, CLOCK_SEED)
        code = bits_of(VREF_CAL, 7)
        d = self.head("forwarded clock to the slicers", "chan1", "clkload")
        d += f"VDD vdd 0 {vdd}\nVDDC vddc 0 {vdd}\n"
        d += source("ckc", "ckc", pwl(*clock_changes(vdd, tstop, shift=shift)))
        d += source("ckcb", "ckcb", pwl(*clock_changes(vdd, tstop, shift=shift, invert=True)))
        d += source("in", "rxpad", pwl(0.0, [(in_phase + n * UI, 2 * vref_cal / gain * b)
                                             for n, b in enumerate(pattern) if n]))
        d += "".join(static(f"vc{i}", f"vc{i}", vdd * b) for i, b in enumerate(code))
        d += ("XCFIN vddc 0 0 0 0 0 0 0 0 0 ckc ckcb cd cpul cpur cpdl cpdr vddc 0 tx_final\n"
              "XCPDRV cd cpul cpur cpdl cpdr 0 0 0 0 cgm cgpl0 cgpl1 cgpl2 cgpl3 cgnl0 cgnl1\n"
              "+ cgnl2 cgnl3 cgpr0 cgpr1 cgpr2 cgpr3 cgnr0 cgnr1 cgnr2 cgnr3 vddc 0 tx_pdrv\n"
              "XCDRV cgm cgpl0 cgpl1 cgpl2 cgpl3 cgnl0 cgnl1 cgnl2 cgnl3 cgpr0 cgpr1 cgpr2 cgpr3"
              " cgnr0 cgnr1 cgnr2 cgnr3 cout vddc 0 tx_driver\n"
              "XCPAD ctxpad cout vddc 0 io_pad\nXCH1 ctxpad crxpad 0 chan1\n"
              "XCRPAD crxpad cin vddc 0 io_pad\nXCTERM cin vddc 0 rx_term\n"
              "XCKRX cin ck vddc 0 clk_rx\nXFAN ck vddc 0 clk_fanout15\n"
              "XSPL ck ckp ckn vdd 0 clk_split\n"
              "XRPAD rxpad din vdd 0 io_pad\nXTERM din vdd 0 rx_term\n"
              "XVREF vc0 vc1 vc2 vc3 vc4 vc5 vc6 vref vdd 0 rx_vref\n"
              "XS0 din vref ckp 0 0 0 0 0 vdd qe qeb vdd 0 rx_slicer\n"
              "XS1 din vref ckn 0 0 0 0 0 vdd qo qob vdd 0 rx_slicer\n"
              "XDES qe qo ckp ckn dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 wclk vdd 0 rx_des\n")
        d += clock_wires()
        vecs = ["v(ckp)", "v(ckn)", "v(din)", "v(vref)"]
        # the default sparse solver: with clk_rx's 35/46 um CKN gate KLU met a singular matrix
        # in this deck's operating point at typ, as it did in the lane deck
        d += control(vecs, "clock.dat", tstop, tmax=10e-12, gear=True, klu=False)
        folder, _ = self.run(d, "clock")
        return {"w": read(folder, "clock", vecs), "in_edges": in_phase + np.arange(n_bits) * UI}

    def clock_measure(self, run: dict, aperture: list[float], vref_dc: float) -> dict:
        vdd = self.vdd
        w = run["w"]
        t = w["time"]
        judged = t[-1] - CLOCK_JUDGED * T - 0.3e-9
        fitted = t[-1] - KICK_PERIODS * T - 0.3e-9
        inst, owner, timed = [], [], []
        for k, ck in ((0, "v(ckp)"), (1, "v(ckn)")):
            falls = bm.crossings(t, w[ck], 0.5 * vdd, -1)
            falls = falls[(falls > fitted) & (falls < t[-1] - 0.1e-9)]
            last = falls[falls > judged]
            if last.size < CLOCK_JUDGED:
                raise BenchError(f"clock: slicer {k}'s clock has {last.size} falling edges "
                                 "in the judged periods")
            periods = np.diff(last)
            if np.max(np.abs(periods - T)) > 3e-12:
                raise BenchError(f"clock: slicer {k}'s clock has not settled, periods "
                                 f"{np.round(periods * 1e12, 1)} ps")
            inst += list(falls + aperture[k])
            owner += [k] * falls.size
            timed += list(falls > judged)
        order = np.argsort(inst)
        inst = np.asarray(inst)[order]
        owner = np.asarray(owner)[order]
        timed = np.asarray(timed)[order]
        gap = np.min(np.abs(inst[:, None] - run["in_edges"][None, :]))
        if gap < CLOCK_KEEP:
            raise EdgeNearInstant(f"clock: an IN edge lies {gap * 1e12:.0f} ps from a sampling instant")
        x = bm.value_at(t, w["v(din)"] - w["v(vref)"], inst)
        decided = (x > 0).astype(int)
        vref_at = bm.value_at(t, w["v(vref)"], inst)
        fit = bm.kick_and_ripple(vref_at, decided, owner, vref_dc, times=inst)
        return {"instants": inst[timed], "owner": owner[timed], "kick": fit["kick"],
                "follow": fit["follow"], "ripple": fit["ripple"], "spread": fit["spread"],
                "vref_shift": float(np.mean(vref_at[timed]) - vref_dc)}


# WIRE LOADS BETWEEN THE BLOCKS (lane/lane.spice estimates)

def tx_wires(gnd: str) -> str:
    loads = [("ck800", 24), ("ck800b", 24), ("de", 8), ("do", 8), ("pule", 4), ("pulo", 4),
             ("d", 4), ("pul", 4), ("pur", 4), ("pdl", 4), ("pdr", 4), ("gm", 6),
             ("out", 8)] + [(f"xm{i}", 6) for i in range(4)] + \
            [(f"g{p}{h}{i}", 3) for p in "pn" for h in "lr" for i in range(4)]
    return "".join(f"XW{n} {n} {gnd} cparasitic c={c}f\n" for n, c in loads)


def clock_wires() -> str:
    loads = [("ckc", 16), ("ckcb", 16), ("cd", 4), ("cgm", 6), ("cout", 8), ("din", 16),
             ("vref", 12), ("qe", 6), ("qo", 6), ("qeb", 1), ("qob", 1), ("ck", 4), ("ckp", 24),
             ("ckn", 24), ("cin", 10), ("wclk", 10)] + [(f"dout{k}", 10) for k in range(8)] + \
            [(n, 1) for n in ("cpul", "cpur", "cpdl", "cpdr")] + \
            [(f"cg{p}{h}{i}", 1) for p in "pn" for h in "lr" for i in range(4)] + \
            [(f"vc{i}", 6) for i in range(7)]
    return "".join(f"XW{n} {n} 0 cparasitic c={c}f\n" for n, c in loads)


def des_input_loads(nodes: list[str]) -> str:
    """rx_des's input on each Q (a 0.5 / 0.8 um pass gate into its latch), 6 fF of route;
    QB carries only its 1 fF stub in the lane."""
    out = []
    for node in nodes:
        if node.startswith("qb"):
            out.append(f"XW{node} {node} 0 cparasitic c=1f")
            continue
        out += [f"XL{node}N {node}_l {node} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 "
                "as=0.17p ad=0.17p ps=1.68u pd=1.68u",
                f"XL{node}P {node}_l {node} vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 "
                "as=0.272p ad=0.272p ps=2.28u pd=2.28u",
                f"XWL{node} {node}_l 0 cparasitic c=3f",
                f"XW{node} {node} 0 cparasitic c=6f"]
    return "\n".join(out) + "\n"


# PARAMETERS

def far_levels(dc: dict, r_term: float, temp: float) -> tuple[float, float]:
    """Far-end DC levels of the main segment into the line and rx_term."""
    try:
        line, _ = rlgc.load()
    except rlgc.ChannelError as e:
        raise BenchError(f"channel description: {e}") from e
    r_line = line.r_dc_at(temp) * line.length

    def gain(r):
        return r_term / (r + r_line + r_term)
    return dc["v_high"] * gain(dc["r_up"]), dc["v_low"] * gain(dc["r_down"])


def slicer_origin(netlist: str) -> str:
    """A drawn slicer comes back without the schematic's estimated wire loads."""
    low = netlist.lower()
    a = low.find(".subckt rx_slicer ")
    if a < 0:
        raise BenchError("the netlist holds no rx_slicer")
    b = low.find(".ends", a)
    return "schematic" if "cparasitic" in low[a:b] else "extracted"


def assemble(bench: Bench, dc, rx, volts, tx, cal, mid, clock, mid_code, far) -> dict:
    ui_starts = tx["ui_starts"]
    sample = []
    for k in (0, 1):
        off, _ = bm.ui_offset(clock["instants"][clock["owner"] == k], ui_starts, 2 * UI)
        if np.ptp(off) > 5e-12:
            raise BenchError(f"slicer {k}'s sampling instants spread {np.ptp(off) * 1e12:.1f} ps")
        sample.append(float(np.mean(off)))
    corner = bench.corner
    process = os.environ.get("SIGNOFF_PROCESS") or spice.corners()[corner]["process"]
    return {
        "corner": corner, "process": process, "vdd": bench.vdd, "temp": bench.temp,
        "origin": slicer_origin(bench.net), "ui": UI,
        "tx": {"r_up": dc["r_up"], "r_down": dc["r_down"], "v_high": dc["v_high"],
               "v_low": dc["v_low"], "edge_dt": EDGE_DT,
               "edge_rise": [float(x) for x in tx["edge_rise"]],
               "edge_fall": [float(x) for x in tx["edge_fall"]],
               "push_r": [float(x) for x in dc["push_r"]],
               "push_skew": tx["push_skew"], "latency": tx["latency"]},
        "pad": {"c_tx": rx["c_tx"], "c_rx": rx["c_rx"]},
        "rx": {"r_term": rx["r_term"]},
        "vref": {"volts": [float(v) for v in volts]},
        "slicer": [{"offset": cal[k]["offset"], "trim_cal": cal[k]["shift"],
                    "trim_mid": mid[k]["shift"], "resolve": cal[k]["resolve"]} for k in (0, 1)],
        "timing": {"sample": sample},
        "vref_kick": clock["kick"],
        "vref_ripple_pp": clock["ripple"],
        "noise_rms": NOISE_RMS, "rj_rms": RJ_RMS, "dj_pp": DJ_PP,
        "measured": {"latency_rise": tx["latency_rise"], "latency_fall": tx["latency_fall"],
                     "edge_start": tx["edge_start"], "push_skews": tx["push_skews"],
                     "ui_starts": ui_starts, "far_high": far[0], "far_low": far[1],
                     "mid_code": mid_code, "mid_offset": [mid[k]["offset"] for k in (0, 1)],
                     "aperture": [cal[k]["aperture"] for k in (0, 1)],
                     "read_ps": [cal[k]["read_ps"] for k in (0, 1)],
                     "vref_shift": clock["vref_shift"], "vref_follow": clock["follow"],
                     "vref_spread": clock["spread"], "in_gain": rx["g_in"]},
    }


def measure_blocks(bench: Bench) -> dict:
    """Every block run at the corner, two ngspice at a time; the parameter set."""
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        f_tx = ex.submit(bench.tx_run)
        dc = bench.tx_dc()
        rx = bench.rx_dc()
        volts = bench.vref_dc()
        far = far_levels(dc, rx["r_term"], bench.temp)
        mid_code = int(np.argmin(np.abs(volts - 0.5 * (far[0] + far[1]))))
        # The path delay of a corner that clockpath.DELAY does not hold is measured in a run of
        # its own, because typ's delay put the slicer runs' clock edges 90 ps late against their
        # IN steps and trim changes at ss, 1.14 V, -40 C.
        if bench.delay is None:
            bench.delay = bench.clock_delay(float(volts[VREF_CAL]), rx["g_in"])
            bench.delay_measured = True
        f_cal = ex.submit(bench.slicer_level, "trimcal", float(volts[VREF_CAL]), rx["g_in"], True)
        tx = bench.tx_measure(f_tx.result(), dc, *far)
        f_clock = ex.submit(bench.clock_run, float(volts[VREF_CAL]), rx["g_in"], tx["latency"])
        cal = f_cal.result()
        # at VREF_CAL itself the mid-eye run would repeat the one just made
        if mid_code != VREF_CAL:
            mid = ex.submit(bench.slicer_level, "trimmid", float(volts[mid_code]), rx["g_in"],
                            False).result()
        else:
            mid = cal
        clock_raw = f_clock.result()
    apertures = [cal[k]["aperture"] for k in (0, 1)]
    try:
        clock = bench.clock_measure(clock_raw, apertures, float(volts[VREF_CAL]))
    except EdgeNearInstant:
        # the instants lie far from where they were expected (a slow clock lane, a fault):
        # the IN edges move half a UI, once
        clock_raw = bench.clock_run(float(volts[VREF_CAL]), rx["g_in"], tx["latency"], 0.5 * UI)
        clock = bench.clock_measure(clock_raw, apertures, float(volts[VREF_CAL]))
    return assemble(bench, dc, rx, volts, tx, cal, mid, clock, mid_code, far)


# MODEL AND TRAINING

def child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def process_cpu() -> float:
    """This process and its finished children (Icarus in the training)."""
    return time.process_time() + child_cpu()


CODE_KEYS = ("vref_code", "trim0", "trim1", "xt_sgn", "xt_mag")


class TrainingFailed(BenchError):
    """The logic did not train on the model; figs holds the model's eyes at code 0."""

    def __init__(self, message: str, figs: dict):
        super().__init__(message)
        self.figs = figs


def model_figures(params_path: Path, folder: Path) -> tuple[dict, dict]:
    """Train the logic on the model of these parameters (the codes go to codes.json in folder
    at once), then the 1e-12 eyes at the trained code, at code 0 and with both aggressors quiet.
    When training fails the eyes are taken at code 0 and TrainingFailed carries them."""
    try:
        from huixt import model, train
    except ImportError as e:
        raise BenchError(f"the model or the training is missing: {e}") from e
    failure = None
    cpu = {}
    try:
        mark = process_cpu()
        link = model.Link(model.load_params(params_path))
        # the training's model lane takes this fit rather than fitting the channel again
        fit = folder / "channel_fit.npz"
        channel_fit.save(link.fit, fit)
        cpu["link"], mark = process_cpu() - mark, process_cpu()
        try:
            trained = train.train(params_path, folder / "train", fit=fit)
            codes = {k: int(trained[k]) for k in CODE_KEYS}
            write_whole(folder / "codes.json", json.dumps(codes, indent=1) + "\n")
        except train.TrainError as e:
            if e.outcome is None:
                raise BenchError(str(e)) from e
            failure, codes = str(e), {}
        cpu["training"], mark = process_cpu() - mark, process_cpu()
        sgn, mag = (codes["xt_sgn"], codes["xt_mag"]) if codes else (1, 0)
        eye = link.eye(sgn, mag)
        base = eye if mag == 0 else link.eye(sgn, 0)
        quiet = link.eye(sgn, 0, aggressors="quiet")
        cpu["eyes"] = process_cpu() - mark
    except (model.ModelError, channel_fit.FitError) as e:
        raise BenchError(str(e)) from e
    figs = {"eye_height_mv": eye.height * 1e3, "eye_width_ui": eye.width,
            "sampling_margin_ui": eye.margin,
            "cancel_lift_pct": (eye.height / base.height - 1.0) * 100.0 if base.height > 0
            else float("nan"),
            "width_lift_ui": eye.width - base.width,
            "code0_height_mv": base.height * 1e3, "code0_width_ui": base.width,
            "quiet_height_mv": quiet.height * 1e3, "quiet_width_ui": quiet.width,
            "cpu": cpu}
    figs.update({k: float(v) for k, v in codes.items()})
    if failure:
        raise TrainingFailed(failure, figs)
    return codes, figs


def write_whole(path: Path, text: str) -> None:
    """Writes a file under a temporary name and renames it, so a reader sees all or nothing."""
    tmp = path.with_name(path.name + ".part")
    tmp.write_text(text)
    tmp.replace(path)


def run_blocks(train_codes: bool = True) -> tuple[dict, dict, dict]:
    """The block runs, the parameter file and, with train_codes, the trained codes and the
    model's figures. Writes params.json and codes.json in the run folder."""
    start = time.process_time()
    bench = Bench()
    params = measure_blocks(bench)
    folder = spice.run_dir("blocks")
    path = folder / "params.json"
    write_whole(path, json.dumps(params, indent=1) + "\n")
    if not os.environ.get("SIGNOFF_DIR"):
        design = ROOT / "build" / "params" / f"{bench.corner}.json"
        design.parent.mkdir(parents=True, exist_ok=True)
        design.write_text(path.read_text())
    figs = {"ngspice_cpu_s": child_cpu(), "runs": dict(bench.usage),
            "measure_cpu_s": time.process_time() - start}
    if bench.delay_measured:
        figs["clock_delay"] = bench.delay
    codes: dict = {}
    if train_codes:
        codes, model_figs = model_figures(path, folder)      # writes codes.json
        figs.update(model_figs)
    figs["python_cpu_s"] = time.process_time() - start
    figs["total_cpu_s"] = figs["python_cpu_s"] + child_cpu()
    return params, codes, figs


def profile(figs: dict) -> str:
    """Where a corner's CPU time went: each ngspice run (its own CPU, accepted and rejected
    time points, operating point iterations), the bench's own Python, the model's link, the
    training (Icarus and the model in it) and the three eyes."""
    runs = []
    for name, u in figs["runs"].items():
        text = f"{name} {u.get('cpu_s', float('nan')):.1f}"
        if "points" in u:
            text += (f" ({u['points']}+{u.get('rejected', 0)} points, "
                     f"op {u.get('iterations', 0) - u.get('tran_iterations', 0)} iterations)")
        runs.append(text)
    lines = ["# ngspice cpu (s): " + ", ".join(runs)]
    parts = [f"measurements {figs['measure_cpu_s']:.1f}"]
    parts += [f"{k} {v:.1f}" for k, v in figs.get("cpu", {}).items()]
    lines.append("# python cpu (s): " + ", ".join(parts))
    return "\n".join(lines)


PRINTED = ["eye_height_mv", "eye_width_ui", "sampling_margin_ui", "cancel_lift_pct",
           "width_lift_ui", "code0_height_mv", "code0_width_ui", "quiet_height_mv",
           "quiet_width_ui", *CODE_KEYS]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="blocks bench: block runs, model and training")
    ap.add_argument("--no-train", action="store_true",
                    help="stop after the parameter file (no model, no training)")
    args = ap.parse_args(argv)
    try:
        params, codes, figs = run_blocks(train_codes=not args.no_train)
    except TrainingFailed as e:
        # The logic's own verdict on the model is a result, not a bench failure: the eye at
        # code 0 is printed for the eye rows and training_failed for the training row.
        for k in PRINTED:
            if k in e.figs and np.isfinite(e.figs[k]):
                spice.emit(k, e.figs[k])
        spice.emit("training_failed", 1)
        print(f"blocks: training failed ({spice.corner_name()}): {e}", file=sys.stderr)
        return 0
    except (BenchError, bm.MeasureError, spice.SpiceError, OSError) as e:
        print(f"blocks bench failed ({spice.corner_name()}): {e}", file=sys.stderr)
        return 1
    m = params["measured"]
    print(f"# blocks at {params['corner']} ({params['origin']}): latency "
          f"{params['tx']['latency'] * 1e12:.1f} ps, push skew {params['tx']['push_skew'] * 1e12:.1f} ps, "
          f"sample {params['timing']['sample'][0] * 1e12:.1f} / {params['timing']['sample'][1] * 1e12:.1f} ps, "
          f"aperture {m['aperture'][0] * 1e12:.1f} / {m['aperture'][1] * 1e12:.1f} ps, "
          f"kick {params['vref_kick'][0] * 1e3:.2f} / {params['vref_kick'][1] * 1e3:.2f} mV, "
          f"follow {m['vref_follow'] * 1e3:.2f} mV, "
          f"ripple {params['vref_ripple_pp'] * 1e3:.2f} mV, offsets "
          f"{params['slicer'][0]['offset'] * 1e3:.2f} / {params['slicer'][1]['offset'] * 1e3:.2f} mV, "
          f"mid-eye code {m['mid_code']}", flush=True)
    if "clock_delay" in figs:
        print(f"# clock path delay {figs['clock_delay'] * 1e12:.1f} ps, from the bench's own run "
              "(not in clockpath.DELAY)", flush=True)
    print(profile(figs), flush=True)
    for k in PRINTED:
        if k in figs:
            spice.emit(k, figs[k])
    if codes or not args.no_train:
        spice.emit("training_failed", 0)
    for k in ("ngspice_cpu_s", "total_cpu_s"):
        spice.emit(k, figs[k])
    return 0


if __name__ == "__main__":
    sys.exit(main())
