"""Measurements of benches/txdrv.py on waveforms with known answers."""
from __future__ import annotations

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("txdrv_bench", ROOT / "benches" / "txdrv.py")
tb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(tb)

VDD = 1.2
UI = tb.UI


def ramp(t, t_mid, lo, hi, width):
    """Linear step lo -> hi of 0-100 % width centred on t_mid."""
    return lo + (hi - lo) * np.clip((t - t_mid) / width + 0.5, 0.0, 1.0)


# ---- primitives -----------------------------------------------------------------------------

def test_crossings_and_direction():
    t = np.linspace(0, 2e-9, 2001)
    v = ramp(t, 0.5e-9, 0, 1.2, 0.2e-9) - ramp(t, 1.5e-9, 0, 1.2, 0.2e-9)
    up = tb.crossings(t, v, 0.6, 1)
    dn = tb.crossings(t, v, 0.6, -1)
    assert up == pytest.approx([0.5e-9], abs=1e-13)
    assert dn == pytest.approx([1.5e-9], abs=1e-13)
    with pytest.raises(tb.BenchError):
        tb.first_crossing(t, v, 0.6, 1, 0.8e-9, 1.4e-9)       # no rising edge there


def test_edge_time_20_80_both_ways():
    t = np.linspace(0, 2e-9, 4001)
    v = ramp(t, 0.5e-9, 0, 1.2, 100e-12) - ramp(t, 1.5e-9, 0, 1.2, 50e-12)
    assert tb.edge_time(t, v, 0, 1.2, 1, 0.3e-9, 0.8e-9) == pytest.approx(60e-12, abs=0.2e-12)
    assert tb.edge_time(t, v, 0, 1.2, -1, 1.3e-9, 1.8e-9) == pytest.approx(30e-12, abs=0.2e-12)
    # 10-90 % of the same rising edge
    assert tb.edge_time(t, v, 0, 1.2, 1, 0.3e-9, 0.8e-9, (0.1, 0.9)) == pytest.approx(80e-12, abs=0.2e-12)
    with pytest.raises(tb.BenchError):
        tb.edge_time(t, v, 0, 1.2, -1, 0.3e-9, 0.8e-9)          # asks for a fall at a rise
    with pytest.raises(tb.BenchError):
        tb.edge_time(t, v, 1.2, 0, 1, 0.3e-9, 0.8e-9)           # low above high


@pytest.mark.parametrize("mangle", ["nan", "backwards", "short"])
def test_garbled_waveforms_fail(mangle):
    t = np.linspace(0, 1e-9, 101)
    v = ramp(t, 0.5e-9, 0, 1.2, 0.1e-9)
    if mangle == "nan":
        v[50] = np.nan
    elif mangle == "backwards":
        t = t[::-1]
    else:
        t, v = t[:1], v[:1]
    with pytest.raises(tb.BenchError):
        tb.crossings(t, v, 0.6, 1)


# ---- the transient measurement on a synthetic run ----------------------------------------------

def synthetic(d_main=(230e-12, 240e-12), d_push=(232e-12, 244e-12), d_pull=(236e-12, 238e-12),
              late_leg=None, pad_lat=(266e-12, 262e-12), pad_push_lat=(268e-12, 270e-12),
              i_supply=(-2e-3, -8e-3)):
    """Waveforms of the bench's schedule with known delays. d_main: D rising -> GM falling,
    D falling -> GM rising (pin at VDD/2 to gate at VDD/2); d_push / d_pull likewise for PUx ->
    GPxi and PDx -> GNxi; late_leg = (gate, extra) delays one gate more; pad_lat: pad delay of a
    rising / falling main edge; pad_push_lat: pad delay of a push turning on / off."""
    sch = tb.schedule()
    t = np.arange(0.0, sch["t_end"], 1e-12)
    w = {"time": t}
    src = {}
    for p in ("D", "PUL", "PUR", "PDL", "PDR"):
        v = np.zeros_like(t) + VDD * sch["ev"][p][0][1]
        lvl = sch["ev"][p][0][1]
        for te, new in sch["ev"][p][1:]:
            if new != lvl:
                v += (new - lvl) * ramp(t, te, 0, VDD, tb.EDGE)
                lvl = new
        src[p] = [(te, new) for te, new in sch["ev"][p][1:]]
        w[p.lower() + "_pin"] = v

    def follow(events, d_rise, d_fall, invert, lo, hi, width=60e-12, init=0):
        v = np.full(t.size, float(hi if init else lo))
        lvl = init
        for te, new in events:
            if new == lvl:
                continue
            d = d_rise if new == 1 else d_fall
            out_up = (new == 1) != invert
            v += (1 if out_up else -1) * ramp(t, te + d, 0, hi - lo, width)
            lvl = new
        return v

    ev_d = [(0.0, 0)] + src["D"]
    w["gm"] = VDD - follow(ev_d, d_main[0], d_main[1], False, 0, VDD)
    for h in "lr":
        for i in range(4):
            g = f"gp{h}{i}"
            extra = late_leg[1] if late_leg and late_leg[0] == g else 0.0
            w[g] = VDD - follow(src[f"PU{h.upper()}"], d_push[0] + extra, d_push[1] + extra, False, 0, VDD)
            g = f"gn{h}{i}"
            extra = late_leg[1] if late_leg and late_leg[0] == g else 0.0
            w[g] = follow(src[f"PD{h.upper()}"], d_pull[0] + extra, d_pull[1] + extra, False, 0, VDD)
    pad = follow(ev_d, pad_lat[0], pad_lat[1], False, 0, 0.6, width=40e-12)
    for p in ("PUL", "PUR"):
        pad += follow(src[p], pad_push_lat[0], pad_push_lat[1], False, 0, 0.09, width=40e-12)
    for p in ("PDL", "PDR"):
        pad -= follow(src[p], pad_push_lat[0], pad_push_lat[1], False, 0, 0.09, width=40e-12)
    # the pushes in phase C ride on a switching line; they are not measured at the pad
    w["pad"] = pad
    w["i(vddp)"] = np.full(t.size, i_supply[0])
    w["i(vddd)"] = np.full(t.size, i_supply[1])
    return w, sch


def test_known_skews_latency_edges_energy():
    w, sch = synthetic()
    f = tb.measure_tran(w, sch, VDD)
    assert f["skew_gate_ps"] == pytest.approx(4.0, abs=0.3)      # push: 232-230, 244-240 -> 4
    assert f["skew_pd_gate_ps"] == pytest.approx(6.0, abs=0.3)   # pull: 236-230, 238-240... worst 6
    assert f["latency_rise_ps"] == pytest.approx(266, abs=0.5)
    assert f["latency_fall_ps"] == pytest.approx(262, abs=0.5)
    assert f["latency_ps"] == pytest.approx(264, abs=0.5)
    # push on (pad up) against main rise 266: 2 ps; push off (pad down) against main fall 262: 8 ps
    assert f["skew_pad_ps"] == pytest.approx(8.0, abs=0.5)
    # pull on moves the pad down (vs main fall 262): 6 ps; off moves it up (vs 266): 4 ps
    assert f["skew_pd_pad_ps"] == pytest.approx(6.0, abs=0.5)
    assert f["gate_edge_min_ps"] == pytest.approx(36.0, abs=0.5)  # 60 ps 0-100 % ramp: 20-80 % = 36
    assert f["gate_edge_max_ps"] == pytest.approx(36.0, abs=0.5)
    assert f["pad_rise_ps"] == pytest.approx(24.0, abs=0.5)
    assert f["energy_pdrv_pj"] == pytest.approx(VDD * 2e-3 * UI * 1e12, rel=1e-3)
    assert f["energy_drv_pj"] == pytest.approx(VDD * 8e-3 * UI * 1e12, rel=1e-3)


@pytest.mark.parametrize("gate", ["gpl0", "gpr3"])
def test_worst_leg_is_picked_wherever_it_is(gate):
    w, sch = synthetic(d_push=(230e-12, 240e-12), late_leg=(gate, 9e-12))
    assert tb.measure_tran(w, sch, VDD)["skew_gate_ps"] == pytest.approx(9.0, abs=0.3)
    w, sch = synthetic(d_push=(230e-12, 240e-12), late_leg=(gate, -7e-12))
    assert tb.measure_tran(w, sch, VDD)["skew_gate_ps"] == pytest.approx(7.0, abs=0.3)


def test_swapped_push_direction_fails():
    w, sch = synthetic()
    # a push-up pin that pulls the pad down is refused, not measured
    t = w["time"]
    on = sch["push"]["PUL"]
    m = (t > on) & (t < on + 2 * UI)
    w["pad"] = w["pad"].copy()
    w["pad"][m] -= 0.2
    with pytest.raises(tb.BenchError):
        tb.measure_tran(w, sch, VDD)


def test_missing_gate_edge_fails():
    w, sch = synthetic()
    w["gnr2"] = np.zeros_like(w["gnr2"])                          # a gate that never moves
    with pytest.raises(tb.BenchError):
        tb.measure_tran(w, sch, VDD)


def test_bench_fails_without_a_cell():
    env = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "txdrv_missing_cell.spice"), SIGNOFF_CORNER="typ")
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "txdrv.py")], env=env,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 1
    assert "tx_pdrv" in r.stderr
    assert " = " not in r.stdout
