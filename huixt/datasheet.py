from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from huixt import runfiles
from huixt.runfiles import CORNERS, Row, RunError

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("huixt", "huixt_slicer")
PNG_LIMIT = 80_000

# Each pin of the lane's top level (lane/lane.spice), in groups. A port missing here stops the
# datasheet.
LANE_PINS = [
    ("D0..D7", "in", "word from huixt_tx, D0 first on the line (tx_ser8to2)"),
    ("CK200 CK200B CK400 CK400B CK800 CK800B", "in", "serialiser clocks and complements, 200, 400 and 800 MHz"),
    ("ALE ALO ARE ARO", "in", "neighbour L and R bit streams, even and odd slots (tx_xtd)"),
    ("SGN", "in", "crosstalk sign, from xt_sgn"),
    ("PDEN", "in", "pull-down pushes enable, from pden (low in the lane)"),
    ("XM0..XM3", "in", "crosstalk magnitude, from xt_mag"),
    ("CKC CKCB", "in", "the clock lane's CK800 and complement, shifted by the forwarded phase"),
    ("TXPAD", "pad", "victim line, near end"),
    ("CTXPAD", "pad", "forwarded clock line, near end"),
    ("RXPAD", "pad", "victim line, far end (rx_term)"),
    ("CRXPAD", "pad", "forwarded clock line, far end (rx_term, clk_rx)"),
    ("VC0..VC6", "in", "rx_vref code, from vref_code"),
    ("CALA TA0..TA4", "in", "slicer 0 calibration and trim, from cal0 and trim0"),
    ("CALB TB0..TB4", "in", "slicer 1 calibration and trim, from cal1 and trim1"),
    ("DOUT0..DOUT7", "out", "deserialised byte to huixt_rx din, DOUT0 earliest (slicer 0)"),
    ("WCLK", "out", "word clock, CKP divided by 4 (200 MHz), to huixt_rx wclk"),
    ("VDDL", "supply", "the lane: transmitter, receive data path with its clk_split, rx_vref"),
    ("VDDC", "supply", "the clock lane, shared by 16 lanes: its transmitter, both clock pads, clk_rx"),
    ("VSS", "ground", ""),
]

MODES = [
    ("PRBS", "TX MODE 0 (reset). huixt_tx sends PRBS7 and huixt_rx checks it. Training runs in this mode."),
    ("MARKER", "TX MODE 1. huixt_tx sends the marker word 0x0F35, by which huixt_rx aligns the word boundary."),
    ("PAYLOAD", "TX MODE 2. The marker once, then the payload words, which rx_valid marks at the RX end."),
    ("bring-up", "huixt_rx runs steps 1 to 6 after reset or CTRL.RESTART: reset, offset calibration, Vref and "
                 "crosstalk-code scan, calibration again, word alignment, PRBS check, then PAYLOAD and ready."),
    ("calibration", "CAL ties a slicer's data input to VREF (steps 2 and 4, or CODES written over APB)."),
    ("pull-down pushes", "PDEN enables them. They are built and measured, and off by default."),
]


# TAGS

def bench_tag(run: Path, config: str, row: Row, corner: str) -> tuple[str, str]:
    """(tag, source) of a row's figure at one corner: model, schematic or extracted layout,
    from what the bench's run folder simulated."""
    bench = row.bench
    if bench in ("logic", "logic_cal"):
        return "model", f"RTL in Icarus on the model, {bench} bench"
    if bench == "flow":
        return "routed layout", "the logic's stock OpenROAD flow and its own extraction, flow bench"
    spec = run / config / "spec" / bench
    # every corner of a bench simulates the same netlists, so another corner's folder will do
    folders = sorted(spec.glob(f"{corner}*")) + sorted(spec.glob("*")) if spec.is_dir() else []
    folders = [f for f in folders if (f / "cells.spice").exists()]
    if not folders and bench != "blocks":
        return "missing", f"no {bench} run"
    origin = runfiles.slicer_origin(folders[0] / "cells.spice") if folders else None
    if bench == "blocks":
        cells = "schematic cells with the extracted slicer" if origin == "extracted" \
            else "schematic cells"
        return "model", f"block runs of {cells}, blocks bench"
    if row.figure == "lane.agreement_pct":
        return "model, schematic with the extracted slicer" if origin == "extracted" else \
            "model, schematic", "model against the transistor lane, lane bench"
    if origin is None:
        return "schematic", f"{bench} bench"
    if bench == "slicer" and origin == "extracted":
        where = "alone" if config == "huixt_slicer" else "on the schematic clock path"
        return "extracted layout", f"extracted slicer {where}, {bench} bench"
    if origin == "extracted":
        return "schematic with the extracted slicer", f"{bench} bench"
    return "schematic", f"{bench} bench"


# ROWS

@dataclass
class Judged:
    row: Row
    config: str
    figures: dict               # corner -> worst figure, or None
    worst: float | None
    verdict: str
    tags: dict                  # corner -> (tag, source)
    where: dict                 # corner -> the sample or conditions of the worst


def judge(row: Row, config: str, values: list, status: dict, report_figures: dict,
          run: Path) -> Judged:
    figures, where, tags = {}, {}, {}
    for corner in row.corners:
        mine = [v for v in values if v.row == row.name and v.corner == corner]
        if row.statistic:
            mine = [v for v in mine if v.statistic == row.statistic]
        if not mine:
            figures[corner] = None
            tags[corner] = ("missing", "")
            continue
        pick = runfiles.worst(row, [v.value for v in mine])
        chosen = next(v for v in mine if v.value == pick)
        figures[corner] = pick
        spread = len({v.value for v in mine}) > 1
        where[corner] = f"sample {chosen.sample}" if chosen.sample and spread else chosen.at
        tags[corner] = bench_tag(run, config, row, corner)
    present = [f for f in figures.values() if f is not None]
    worst = runfiles.worst(row, present) if present else None
    if any(f is None for f in figures.values()):
        verdict = "missing"
    elif row.low is None and row.high is None:
        verdict = "measured"
    else:
        verdict = "met" if all(runfiles.verdict(row, f) == "met" for f in present) else "missed"

    # signoff's own verdict and worst must agree with the ones read here
    said = status.get(row.name)
    if said is not None and verdict != "missing" and (said == "pass") != (verdict in ("met", "measured")):
        raise RunError(f"{row.name}: signoff says {said}, the values read {verdict}")
    if said == "pass" and verdict == "missing":
        raise RunError(f"{row.name}: signoff says pass, but the run's values lack a corner")
    figure = report_figures.get(f"spec.{row.name}")
    if figure is not None and worst is not None and (row.low is not None or row.high is not None):
        value = figure["value"] if isinstance(figure, dict) else figure
        if not math.isclose(float(value), worst, rel_tol=1e-4, abs_tol=1e-9):
            raise RunError(f"{row.name}: signoff's worst is {value}, the values give {worst}")
    return Judged(row, config, figures, worst, verdict, tags, where)


def load_config(run: Path, config: str) -> tuple[dict, list, list[Row]]:
    report = runfiles.read_report(run / config / "report.json")
    values = runfiles.read_values(run / config / "spec" / "values.csv")
    if report["name"] != config:
        raise RunError(f"{run / config / 'report.json'} is the report of {report['name']}, "
                       f"not of {config}")
    rows = runfiles.read_rows(ROOT / "signoff" / f"{config}.limits.toml", locked=True)
    own = ROOT / "signoff" / f"{config}.toml"
    rows += runfiles.read_rows(own, locked=False) if own.exists() else []
    return report, values, rows


def judge_config(run: Path, config: str) -> tuple[dict, list[Judged]]:
    report, values, rows = load_config(run, config)
    status = runfiles.spec_status(report)
    figures = report["checks"]["spec"].get("figures", {}) or report["figures"]
    return report, [judge(r, config, values, status, figures, run) for r in rows]


# FORMATTING

def number(x: float | None, unit: str = "") -> str:
    if x is None:
        return "missing"
    if x == int(x) and abs(x) < 1e6:
        text = f"{int(x)}"
    elif abs(x) >= 100:
        text = f"{x:.1f}"
    elif abs(x) >= 1e-2:
        text = f"{x:.3g}"
    else:
        text = f"{x:.2g}"
    return f"{text} {unit}".strip()


def table(head: list[str], rows: list[list[str]]) -> list[str]:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return out


def expand(group: str) -> list[str]:
    out = []
    for word in group.split():
        m = re.fullmatch(r"([A-Z]+)(\d+)\.\.([A-Z]+)?(\d+)", word)
        if m:
            out += [f"{m.group(1)}{i}" for i in range(int(m.group(2)), int(m.group(4)) + 1)]
        else:
            out.append(word)
    return out


def subckt_ports(path: Path, name: str) -> list[str]:
    try:
        text = path.read_text()
    except OSError as e:
        raise RunError(f"cannot read {path}: {e}") from e
    lines = text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise RunError(f"{path} holds no .subckt {name}")


def lane_pins(path: Path) -> list[list[str]]:
    ports = subckt_ports(path, "lane")
    described = {}
    for group, direction, text in LANE_PINS:
        for pin in expand(group):
            described[pin] = group
    missing = [p for p in ports if p not in described]
    if missing:
        raise RunError(f"{path}: lane pins without a description: {' '.join(missing)}")
    gone = sorted(set(described) - set(ports))
    if gone:
        raise RunError(f"described lane pins that {path} no longer has: {' '.join(gone)}")
    return [[group.replace("..", " to "), direction, text] for group, direction, text in LANE_PINS]


PORT = re.compile(r"^\s*(input|output|inout)\s+logic\s*(\[(\d+):0\])?\s*(\w+)", re.M)


def rtl_ports(path: Path, module: str) -> list[tuple[str, str, int]]:
    try:
        text = path.read_text()
    except OSError as e:
        raise RunError(f"cannot read {path}: {e}") from e
    m = re.search(rf"module\s+{module}\s*\((.*?)\);", text, re.S)
    if not m:
        raise RunError(f"{path} holds no module {module}")
    ports = [(p[3], p[0], int(p[2]) + 1 if p[2] else 1) for p in PORT.findall(m.group(1))]
    if not ports:
        raise RunError(f"{path}: module {module} has no ports")
    return ports


def port_functions(interfaces: Path) -> dict:
    """{module: {port: function}} from the port tables of doc/interfaces.md."""
    try:
        lines = interfaces.read_text().splitlines()
    except OSError as e:
        raise RunError(f"cannot read {interfaces}: {e}") from e
    out, module = {}, None
    for line in lines:
        m = re.match(r"\|\s*(huixt_\w+) port\s*\|", line)
        if m:
            module = m.group(1)
            out[module] = {}
            continue
        if module and line.startswith("|") and not line.startswith("|---"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            if len(cells) >= 4:
                for name in re.split(r"\s*,\s*", cells[0]):
                    out[module][name] = cells[3]
            continue
        if module and not line.startswith("|"):
            module = None
    return out


def rtl_pins(module: str, functions: dict) -> list[list[str]]:
    ports = rtl_ports(ROOT / "rtl" / f"{module}.sv", module)
    own = functions.get(module, {})
    tx = functions.get("huixt_tx", {})
    rows = []
    for name, direction, width in ports:
        text = own.get(name) or tx.get(name)
        if not text:
            raise RunError(f"doc/interfaces.md does not describe {module} port {name}")
        rows.append([name, direction, str(width), text])
    return rows


def registers(path: Path) -> dict:
    """{end: [[addr, name, access, reset]]} from doc/registers.md."""
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise RunError(f"cannot read {path}: {e}") from e
    out, end = {}, None
    for line in lines:
        m = re.match(r"## (\w+) end \((huixt_\w+)\)", line)
        if m:
            end = m.group(2)
            out[end] = []
            continue
        if line.startswith("## "):
            end = None
        if end and line.startswith("| 0x"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            out[end].append(cells[:4])
    if not out or not all(out.values()):
        raise RunError(f"{path} holds no register tables")
    return out


# DOCUMENT

def render(run_name: str, judged: dict, reports: dict, extras: dict) -> str:
    lines = [
        "# Huixt lane: datasheet",
        "",
        f"Generated by `python3 -m huixt.datasheet` (`make datasheet`) from signoff's report.json "
        f"and spec/values.csv of {run_name}, both configurations (signoff/huixt.toml and "
        "signoff/huixt_slicer.toml). Each figure is tagged with what it was simulated on: "
        "**model** (the statistical model built from block runs, a 1e-12 estimate, or the RTL "
        "on it), **schematic** (transistors on the kit's models with estimated wire loads) or "
        "**extracted layout** (the drawn slicer's extracted netlist). Most transistor benches "
        "run the schematic cells with the extracted slicer. The flow rows are timed on the "
        "logic's **routed layout** from the stock OpenROAD flow.",
        "",
        "Huixt is a single-ended die-to-die lane: 1.6 Gb/s NRZ with a forwarded half-rate clock, "
        "in IHP SG13G2 (sg13_lv devices, 1.2 V). The transmitter carries, beside its 50 ohm main "
        "segment, a signed crosstalk segment keyed to each neighbour's transitions. The receiver "
        "has two StrongARM slicers with offset trim, a Vref ladder and a 2:8 deserialiser. Two "
        "logic ends, huixt_tx and huixt_rx, train the codes over a sideband.",
        "",
        "## Supply and temperature",
        "",
    ]
    corners = runfiles.read_corners(ROOT / "signoff" / "huixt.limits.toml")
    lines += table(["corner", "process", "VDD (V)", "temperature (C)", "passives"],
                   [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
                     "/".join(str(c[k]) for k in ("res", "cap", "hbt") if k in c) or "typical"]
                    for c in corners])
    lines += ["", "The lane runs from 1.2 V +-5 % over -40 to 125 C. The slow and fast corners "
              "hold the extremes of both.", ""]

    lines += ["## Pins", "", "The lane's top level (lane/lane.spice, subcircuit `lane`):", ""]
    lines += table(["pins", "direction", "function"], extras["lane_pins"])
    for module in ("huixt_tx", "huixt_rx"):
        lines += ["", f"Logic end `{module}` (rtl/{module}.sv):", ""]
        lines += table(["port", "direction", "width", "function"], extras["rtl"][module])
    lines += ["", extras["gearbox"]]

    lines += ["", "## Registers", "",
              "Each end has its own APB register block. Fields, ranges and error codes are in "
              "doc/registers.md.", ""]
    for end, regs in extras["registers"].items():
        lines += [f"`{end}`:", ""]
        lines += table(["address", "name", "access", "reset"], regs)
        lines += [""]

    lines += ["## Modes", ""]
    lines += table(["mode", "what"], [[m, t] for m, t in MODES])
    lines += ["", "A simultaneous bidirectional mode is announced for later and is not built.", ""]

    lines += ["## Rows", "",
              "Every row of both configurations, with its worst figure at each corner over the "
              "mismatch samples where it has them. The locked rows come from the specification, "
              "and the project's own rows follow them. A row whose figure the run lacks reads "
              "missing, never met. signoff/pending gives the reason for each row that is "
              "missing or missed.", ""]
    for config in CONFIGS:
        report = reports[config]
        lines += [f"`{config}` (signoff verdict {report['verdict']}):", ""]
        for locked in (True, False):
            rows = [j for j in judged[config] if j.row.locked == locked]
            if not rows:
                continue
            lines += [f"{'Locked rows' if locked else 'Project rows'}:", ""]
            body = []
            for j in rows:
                cells = []
                for c in CORNERS:
                    if c not in j.figures:
                        cells.append("")
                        continue
                    text = number(j.figures[c], j.row.unit)
                    if j.where.get(c):
                        text += f" ({j.where[c]})"
                    cells.append(text)
                tags = sorted({t for t, _ in j.tags.values()})
                sources = sorted({s for t, s in j.tags.values() if s})
                verdict = j.verdict + (" (stretch)" if j.row.stretch else "")
                body.append([f"{j.row.name}: {j.row.about}", *cells, j.row.limit_text(), verdict,
                             ", ".join(tags) + (f" ({'; '.join(sources)})" if sources else "")])
            lines += table(["row", *CORNERS, "limit", "verdict", "tag (source)"], body)
            lines += [""]

    if "checks" in extras:
        lines += ["Layout checks of the drawn slicer (huixt_slicer):", ""]
        lines += table(["check", "status", "result"], extras["checks"])
        lines += [""]
    if "faults" in extras:
        lines += ["Planted faults, each of which must fail the row or check named:", ""]
        lines += table(["configuration", "fault", "status", "result"], extras["faults"])
        lines += [""]

    lines += ["## Energy per bit", "",
              "Energy of the lane with a sixteenth of the clock lane, over the compared bits of "
              "the transistor lane. The row holds at typ.", ""]
    lines += table(["", *CORNERS, "limit", "tag (source)"], [extras["energy"]])

    lines += ["", "## Trained codes", "",
              "The logic trained on the model of each corner (blocks bench). The lane bench of the "
              "same run sends PRBS7 with them.", ""]
    lines += table(["corner", "Vref code", "trim 0 / trim 1", "crosstalk SGN / MAG",
                    "lane bench ran them"], extras["codes"])

    lines += ["", "## Eye and bathtub at slow", "",
              f"From the model on the slow corner's parameter file and trained code, written by "
              f"the blocks bench of {run_name} (model, from block runs of the schematic cells "
              "with the extracted slicer).", "",
              "![1e-12 eye at slow](eye_slow.png)", "",
              "![bathtub at slow](bathtub_slow.png)", ""]
    return "\n".join(lines)


def lane_energy(run: Path, judged: list[Judged]) -> list[str]:
    cells = ["energy per bit (pJ/bit)"]
    for c in CORNERS:
        log = run / "huixt" / "spec" / "lane" / c / "command.log"
        printed = runfiles.read_printed(log) if log.exists() else {}
        cells.append(number(printed.get("energy_pj")))
    row = next((j for j in judged if j.row.name == "energy"), None)
    limit = f"{row.row.limit_text()} at {', '.join(row.row.corners)}" if row else "missing"
    tag = "missing"
    if row:
        corner = row.row.corners[0]
        tag = "{} ({})".format(*bench_tag(run, "huixt", row.row, corner))
    return cells + [limit, tag]


def trained_codes(run: Path) -> list[list[str]]:
    out = []
    for c in CORNERS:
        path = run / "huixt" / "spec" / "blocks" / c / "blocks" / "codes.json"
        if not path.exists():
            out.append([c, "missing", "missing", "missing", ""])
            continue
        codes = runfiles.read_json(path)
        try:
            keys = [int(codes[k]) for k in ("vref_code", "trim0", "trim1", "xt_sgn", "xt_mag")]
        except (KeyError, TypeError, ValueError) as e:
            raise RunError(f"{path}: {e}") from e
        log = run / "huixt" / "spec" / "lane" / c / "command.log"
        ran = "missing"
        if log.exists():
            printed = runfiles.read_printed(log)
            ran = "yes" if all(printed.get(k) == v for k, v in zip(
                ("vref_code", "trim0", "trim1", "xt_sgn", "xt_mag"), keys)) else "no"
        out.append([c, str(keys[0]), f"{keys[1]} / {keys[2]}", f"{keys[3]} / {keys[4]}", ran])
    return out


def gearbox_skew(run: Path, run_name: str) -> str:
    """The skew of clk_word against clk that huixt_tx's gearbox tolerates, from the run's flow
    bench."""
    log = run / "huixt" / "spec" / "flow" / "typ" / "command.log"
    printed = runfiles.read_printed(log) if log.exists() else {}
    late, early = (printed.get(f"gearbox_clk_word_{side}_ns") for side in ("late", "early"))
    hold, setup = (printed.get(f"huixt_tx_gearbox_{check}_uncertainty_ns")
                   for check in ("hold", "setup"))

    def number(x):
        return "missing" if x is None else f"{x:.3f} ns"

    return (f"huixt_tx's gearbox takes each word from clk on the same clk_word edge, so clk_word "
            f"must reach huixt_tx's pin at most {number(late)} after clk and at most "
            f"{number(early)} before it. These are the worst slacks between the two clocks "
            f"at slow and fast, on typical and scaled RC, plus the inter-clock uncertainty of "
            f"{number(hold)} (hold) and {number(setup)} (setup) that the flow timed them with "
            f"(routed layout, flow bench of {run_name}).")


def check_items(reports: dict) -> tuple[list, list]:
    checks, faults = [], []
    slicer = reports["huixt_slicer"]
    for name in ("drc", "lvs", "pex"):
        check = slicer["checks"].get(name)
        if not isinstance(check, dict):
            checks.append([name, "missing", ""])
            continue
        text = "; ".join(i.get("text", "") for i in check.get("items", []))
        checks.append([name, check.get("status", "missing"), text])
    area = slicer["figures"].get("rx_slicer.area_um2")
    checks.append(["area", "", f"{area:.0f} um2" if isinstance(area, (int, float)) else "missing"])
    for config, report in reports.items():
        for item in report["checks"].get("faults", {}).get("items", []):
            text = item.get("text", "")
            faults.append([config, item.get("name", ""), item.get("status", ""),
                           text if len(text) < 120 else text[:text.find(":") + 1] + " ..."])
    return checks, faults


def build(run: Path, run_name: str) -> str:
    reports, judged = {}, {}
    for config in CONFIGS:
        reports[config], judged[config] = judge_config(run, config)
    checks, faults = check_items(reports)
    extras = {"lane_pins": lane_pins(ROOT / "lane" / "lane.spice"),
              "rtl": {m: rtl_pins(m, port_functions(ROOT / "doc" / "interfaces.md"))
                      for m in ("huixt_tx", "huixt_rx")},
              "registers": registers(ROOT / "doc" / "registers.md"),
              "checks": checks, "faults": faults,
              "energy": lane_energy(run, judged["huixt"]),
              "gearbox": gearbox_skew(run, run_name),
              "codes": trained_codes(run)}
    return render(run_name, judged, reports, extras)


# FIGURES

def plots(run: Path, run_name: str, out_dir: Path, corner: str = "slow") -> list[Path]:
    """The 1e-12 eye and the bathtub at one corner from the model, as two small PNGs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from huixt import model

    folder = run / "huixt" / "spec" / "blocks" / corner / "blocks"
    codes = runfiles.read_json(folder / "codes.json")
    try:
        link = model.Link(model.load_params(folder / "params.json"))
        sgn, mag = int(codes["xt_sgn"]), int(codes["xt_mag"])
        eye = link.eye(sgn, mag)
        zero = eye if mag == 0 else link.eye(sgn, 0)
    except KeyError as e:
        raise RunError(f"{folder / 'codes.json'} has no {e}") from e
    except model.ModelError as e:
        raise RunError(f"model at {corner}: {e}") from e
    note = f"model, {corner}, {run_name}"
    x = eye.phases / eye.ui
    out_dir.mkdir(parents=True, exist_ok=True)

    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=80)
    ax.contourf(x, eye.volts * 1e3, eye.log_ber.T, levels=[-300, -12, -9, -6, -3, 0],
                cmap="Blues_r")
    ax.contour(x, eye.volts * 1e3, eye.log_ber.T, levels=[-12], colors="C3", linewidths=1.0)
    for k, t in enumerate(link.params["timing"]["sample"]):
        ax.axvline(t / eye.ui, color="k", lw=0.8, ls="--" if k else ":")
    ax.set_xlabel("phase from the UI start (UI)")
    ax.set_ylabel("slicer input (mV)")
    ax.set_title(f"1e-12 contour (red), SGN {sgn} MAG {mag}; slicer instants dashed\n"
                 f"height {eye.height * 1e3:.1f} mV, width {eye.width:.3f} UI; {note}", fontsize=7)
    fig.tight_layout()
    eye_png = out_dir / f"eye_{corner}.png"
    fig.savefig(eye_png)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(5.0, 3.0), dpi=80)
    ax.plot(x, eye.bathtub, label=f"SGN {sgn} MAG {mag}")
    ax.plot(zero.phases / zero.ui, zero.bathtub, ":", color="k", label="code 0")
    ax.axhline(-12, color="C3", lw=0.8)
    ax.set_ylim(-16, 0)
    ax.set_xlabel("phase from the UI start (UI)")
    ax.set_ylabel(f"log10 BER at {eye.threshold * 1e3:.0f} mV")
    ax.set_title(f"bathtub at the widest line; {note}", fontsize=7)
    ax.legend(fontsize=7)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    tub_png = out_dir / f"bathtub_{corner}.png"
    fig.savefig(tub_png)
    plt.close(fig)

    for png in (eye_png, tub_png):
        if png.stat().st_size > PNG_LIMIT:
            raise RunError(f"{png} is {png.stat().st_size} bytes, over {PNG_LIMIT}")
    return [eye_png, tub_png]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Datasheet of the lane from a sign-off run")
    ap.add_argument("run", help="signoff's output folder (holding huixt/ and huixt_slicer/)")
    ap.add_argument("--name", required=True, help="words that name the run in the document")
    ap.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    ap.add_argument("--no-plots", action="store_true", help="leave the PNGs as they are")
    a = ap.parse_args(argv)
    run = Path(a.run)
    try:
        text = build(run, a.name)
        if not a.no_plots:
            plots(run, a.name, Path(a.out).parent)
    except RunError as e:
        print(f"datasheet failed: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
