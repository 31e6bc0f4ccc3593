import json
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
UI = 625e-12
T_REF = 27.0
R_LINE_REF = 6.0          # 8 mm at 0.75 ohm/mm, channel/channel.toml
TC_R = 3.93e-3

NOTE = ("Provisional first-cut figures, kept as the model tests' fixed input (the blocks bench writes the measured params_CORNER.json). "
        "From README.md's block-run tables: main segment impedance, pad capacitance, one half's "
        "span (push_r is the resistance that gives that span at DC), VREF range, trim reach, "
        "resolve time, clk_rx delay (moves timing.sample from typ) and CKP/CKN skew, push skew "
        "at the pad, t_f. Estimates with no block run behind them: edge shapes (half-cosine, "
        "0-100 % in the edge time given), pre-driver delay in tx.latency, slicer offsets (0), "
        "trim_mid equal to trim_cal, vref_kick and vref_ripple_pp. "
        "Written by tests/cases/provisional_params.py.")

CORNERS = {
    "typ": dict(process="tt", vdd=1.20, temp=25.0, r_up=49.9, r_down=49.8, c_pad=149.8e-15,
                r_term=50.0, span_half=0.156, edge=60e-12, t_f=248e-12, t_pdrv=100e-12,
                skew=3.8e-12, trim=(41e-3, -47e-3), resolve=327e-12, clk_rx=85.8e-12,
                ckpn_skew=4.1e-12),
    "slow": dict(process="ss", vdd=1.14, temp=125.0, r_up=54.4, r_down=54.6, c_pad=159.1e-15,
                 r_term=56.2, span_half=0.150, edge=80e-12, t_f=349e-12, t_pdrv=140e-12,
                 skew=6.8e-12, trim=(33e-3, -39e-3), resolve=457e-12, clk_rx=129.3e-12,
                 ckpn_skew=6.2e-12),
    "fast": dict(process="ff", vdd=1.26, temp=-40.0, r_up=45.8, r_down=46.7, c_pad=140.9e-15,
                 r_term=44.6, span_half=0.163, edge=45e-12, t_f=182e-12, t_pdrv=75e-12,
                 skew=4.9e-12, trim=(53e-3, -59e-3), resolve=233e-12, clk_rx=52.2e-12,
                 ckpn_skew=2.1e-12),
}
CLK_RX_TYP = CORNERS["typ"]["clk_rx"]


def edge(t_edge, dt=1e-12):
    t = np.arange(0.0, t_edge + 20e-12, dt)
    rise = np.where(t < t_edge, 0.5 - 0.5 * np.cos(np.pi * t / t_edge), 1.0)
    return rise, 1.0 - rise


def push_resistance(c):
    # Parallel resistance that lifts the DC high level at the far end by span_half.
    r_line = R_LINE_REF * (1 + TC_R * (c["temp"] - T_REF))
    total = c["r_up"] + r_line + c["r_term"]
    r_lifted = total / (1 + c["span_half"]) - r_line - c["r_term"]
    r_full = 1.0 / (1.0 / r_lifted - 1.0 / c["r_up"])
    return [1e6] + [r_full * 15.0 / code for code in range(1, 16)]


def trim_curve(up, down):
    codes = np.arange(32)
    return np.where(codes <= 16, up * (16 - codes) / 16, down * (codes - 16) / 15).tolist()


def params(name):
    c = CORNERS[name]
    rise, fall = edge(c["edge"])
    sample = UI / 2 + c["clk_rx"] - CLK_RX_TYP
    trim = trim_curve(*c["trim"])
    slicer = {"offset": 0.0, "trim_cal": trim, "trim_mid": trim, "resolve": c["resolve"]}
    return {
        "note": NOTE,
        "corner": name, "process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
        "origin": "schematic",
        "ui": UI,
        "tx": {"r_up": c["r_up"], "r_down": c["r_down"], "v_high": c["vdd"], "v_low": 0.0,
               "edge_dt": 1e-12, "edge_rise": rise.tolist(), "edge_fall": fall.tolist(),
               "push_r": push_resistance(c), "push_skew": c["skew"],
               "latency": UI + c["t_f"] + c["t_pdrv"]},
        "pad": {"c_tx": c["c_pad"], "c_rx": c["c_pad"]},
        "rx": {"r_term": c["r_term"]},
        "vref": {"volts": np.linspace(0.018 * c["vdd"], 0.601 * c["vdd"], 128).tolist()},
        "slicer": [slicer, dict(slicer)],
        "timing": {"sample": [sample, sample + c["ckpn_skew"]]},
        "vref_kick": [0.5e-3, 0.5e-3],
        "vref_ripple_pp": 1e-3,
        "noise_rms": 1e-3, "rj_rms": 2e-12,
    }


def rounded(value):
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, list):
        return [rounded(v) for v in value]
    if isinstance(value, dict):
        return {k: rounded(v) for k, v in value.items()}
    return value


def main():
    for name in CORNERS:
        text = json.dumps(rounded(params(name)), indent=1)
        (HERE / f"params_provisional_{name}.json").write_text(text + "\n")


if __name__ == "__main__":
    main()
