import json
import re
from pathlib import Path

PLATFORM = "ihp-sg13g2"
CHECKS = ("setup", "hold")
# Each end's own checks beside the design's worst setup and hold
END_CHECKS = {"huixt_rx": CHECKS + ("din_hold",),
              "huixt_tx": CHECKS + ("gearbox_setup", "gearbox_hold")}
GEARBOX_CLOCKS = ("clk", "clk_word")
CORNERS = ("slow", "fast")
RC_VARIANTS = ("typical", "scaled")
STAGES = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")
DERATE_KINDS = ("cell", "net")


class FlowReportError(ValueError):
    """A flow report that is missing, incomplete or not in the expected form."""


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no report {path}")
    return path.read_text()


def report_folder(work, end, kind):
    return Path(work) / kind / PLATFORM / end / "base"


# ---- SLACK AT EACH CORNER ----

def read_corners(path, checks=CHECKS):
    """Slack of flow/corners.tcl's report by (check, corner, rc); every combination of the checks
    given must be there, and no other check."""
    lines = [line.strip() for line in _text(path).splitlines() if line.strip()]
    if not lines or lines[0] != "# check corner rc slack_ns":
        raise FlowReportError(f"{path}: no header line '# check corner rc slack_ns'")
    slacks = {}
    for line in lines[1:]:
        fields = line.split()
        if (len(fields) != 4 or fields[0] not in checks or fields[1] not in CORNERS
                or fields[2] not in RC_VARIANTS):
            raise FlowReportError(f"{path}: unparsed line '{line}'")
        try:
            value = float(fields[3])
        except ValueError:
            raise FlowReportError(f"{path}: unparsed slack in '{line}'") from None
        if value != value or abs(value) == float("inf"):
            raise FlowReportError(f"{path}: slack not a number in '{line}'")
        key = tuple(fields[:3])
        if key in slacks:
            raise FlowReportError(f"{path}: '{' '.join(key)}' given twice")
        slacks[key] = value
    missing = [" ".join((c, k, r)) for r in RC_VARIANTS for k in CORNERS for c in checks
               if (c, k, r) not in slacks]
    if missing:
        raise FlowReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    """The smallest slack of one check over every corner and RC variant, with its key."""
    keys = [key for key in slacks if key[0] == check]
    if not keys:
        raise FlowReportError(f"no {check} slack")
    key = min(keys, key=lambda k: slacks[k])
    return slacks[key], key


# ---- DERATE AS TIMED ----

_DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-clock", "-data",
                 "-rise", "-fall"}


def read_derate(path):
    """Derate margin in percent by (early or late, cell or net) from OpenSTA's write_sdc.

    The smallest margin over clock and data, rise and fall is kept. A kind that no line sets has
    a factor of 1, so a margin of 0. Without a kind flag a line sets cells and nets, as OpenSTA
    writes it when both are equal. A derate on named objects is not taken as the design's own.
    """
    margins = {(edge, kind): None for edge in ("early", "late") for kind in DERATE_KINDS}
    for line in _text(path).splitlines():
        fields = line.split()
        if not fields or fields[0] != "set_timing_derate":
            continue
        flags = set(fields[1:-1])
        if not flags <= _DERATE_FLAGS or len(fields) < 3:
            raise FlowReportError(f"{path}: unparsed line '{line.strip()}'")
        try:
            factor = float(fields[-1])
        except ValueError:
            raise FlowReportError(f"{path}: unparsed factor in '{line.strip()}'") from None
        edges = [e for e in ("early", "late") if f"-{e}" in flags]
        if len(edges) != 1:
            raise FlowReportError(f"{path}: neither or both of -early and -late in '{line.strip()}'")
        edge = edges[0]
        if "-cell_check" in flags:
            continue
        kinds = [k for k in DERATE_KINDS if f"-{k}_delay" in flags] or list(DERATE_KINDS)
        margin = 100.0 * ((1.0 - factor) if edge == "early" else (factor - 1.0))
        for kind in kinds:
            old = margins[(edge, kind)]
            margins[(edge, kind)] = margin if old is None else min(old, margin)
    return {key: round(0.0 if value is None else value, 6) for key, value in margins.items()}


# ---- CLOCK UNCERTAINTY AS TIMED ----

_UNCERTAINTY = re.compile(
    r"^set_clock_uncertainty\s+-(?:rise_|fall_)?from\s+\[get_clocks\s+\{(\S+)\}\]\s+"
    r"-(?:rise_|fall_)?to\s+\[get_clocks\s+\{(\S+)\}\]\s+-(setup|hold)\s+(\S+)$")


def read_uncertainty(path, first, second):
    """Inter-clock uncertainty between two clocks, either way, by check (setup, hold) in ns from
    OpenSTA's write_sdc. The smallest over directions and edges is kept; a check that no line sets
    between the two clocks fails."""
    found = {}
    for line in _text(path).splitlines():
        line = line.strip()
        if not line.startswith("set_clock_uncertainty") or "from" not in line:
            continue
        match = _UNCERTAINTY.match(line)
        if not match:
            raise FlowReportError(f"{path}: unparsed line '{line}'")
        source, target, check, value = match.groups()
        if {source, target} != {first, second}:
            continue
        try:
            value = float(value)
        except ValueError:
            raise FlowReportError(f"{path}: unparsed uncertainty in '{line}'") from None
        if value != value or abs(value) == float("inf") or value < 0:
            raise FlowReportError(f"{path}: uncertainty not a size in '{line}'")
        found[check] = min(found.get(check, value), value)
    missing = [check for check in CHECKS if check not in found]
    if missing:
        raise FlowReportError(f"{path}: no {' or '.join(missing)} uncertainty between {first} "
                              f"and {second}")
    return found


# ---- DETAILED ROUTE ----

def read_route(json_path, drc_path):
    """The detailed router's final violation count and antenna nets, checked against its DRC report."""
    try:
        metrics = json.loads(_text(json_path))
    except json.JSONDecodeError as exc:
        raise FlowReportError(f"{json_path}: not JSON ({exc})") from None
    values = {}
    for name in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowReportError(f"{json_path}: no count {name}")
        values[name] = value
    violations = values["detailedroute__route__drc_errors"]
    markers = len(re.findall(r"^\s*violation type:", _text(drc_path), re.MULTILINE))
    if markers != violations:
        raise FlowReportError(f"{drc_path}: {markers} violations listed against {violations} "
                              f"in {json_path}")
    return violations, values["detailedroute__antenna__violating__nets"]


def read_cells(path):
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as exc:
        raise FlowReportError(f"{path}: not JSON ({exc})") from None
    cells = metrics.get("finish__design__instance__count__stdcell")
    if not isinstance(cells, int) or isinstance(cells, bool) or cells <= 0:
        raise FlowReportError(f"{path}: no cell count")
    return cells


# ---- COST OF EACH STAGE ----

def _seconds(clock):
    parts = clock.split(":")
    if not 2 <= len(parts) <= 3:
        raise ValueError(clock)
    total = 0.0
    for part in parts:
        total = 60.0 * total + float(part)
    return total


def read_time(path):
    """CPU (user and system) and wall seconds of one `/usr/bin/time -v` record."""
    found = {}
    patterns = {"user": r"User time \(seconds\): (\S+)", "system": r"System time \(seconds\): (\S+)",
                "wall": r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)",
                "exit": r"Exit status: (\S+)"}
    text = _text(path)
    for name, pattern in patterns.items():
        match = re.search(pattern, text)
        if not match:
            raise FlowReportError(f"{path}: no '{name}' line")
        try:
            found[name] = _seconds(match.group(1)) if name == "wall" else float(match.group(1))
        except ValueError:
            raise FlowReportError(f"{path}: unparsed {name} '{match.group(1)}'") from None
    if found["exit"] != 0:
        raise FlowReportError(f"{path}: stage exited with {found['exit']:g}")
    return found["user"] + found["system"], found["wall"]


# ---- ONE END AND BOTH ----

def read_end(work, end):
    """Every figure of one end's finished flow folder."""
    work = Path(work)
    reports = report_folder(work, end, "reports")
    logs = report_folder(work, end, "logs")
    slacks = read_corners(reports / "6_corners.rpt", END_CHECKS.get(end, CHECKS))
    violations, antenna_nets = read_route(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    stages = {stage: read_time(work / "time" / f"{stage}.txt") for stage in STAGES}
    figures = {
        "end": end,
        "slacks": slacks,
        "derate": read_derate(reports / "6_corners.sdc"),
        "violations": violations,
        "antenna_nets": antenna_nets,
        "cells": read_cells(logs / "6_report.json"),
        "stages": stages,
    }
    if "gearbox_hold" in END_CHECKS.get(end, ()):
        figures["uncertainty"] = read_uncertainty(reports / "6_corners.sdc", *GEARBOX_CLOCKS)
    return figures


def summarise(ends):
    """The four row figures over every end, with the end and corner that set each slack."""
    if not ends:
        raise FlowReportError("no end of the flow")
    figures = {}
    for check in CHECKS:
        value, key, end = min((*worst_slack(e["slacks"], check), e["end"]) for e in ends)
        figures[f"{check}_slack_ns"] = value
        figures[f"{check}_at"] = f"{end} {key[1]} {key[2]} RC"
    figures["route_violations"] = sum(e["violations"] for e in ends)
    figures["derate_pct"] = min(min(e["derate"].values()) for e in ends)
    return figures


def din_hold(end):
    """huixt_rx's worst hold slack from the din pins, over both corners and RC variants."""
    value, key = worst_slack(end["slacks"], "din_hold")
    return {"din_hold_ns": value, "din_hold_at": f"{key[1]} {key[2]} RC"}


def gearbox(end):
    """huixt_tx's skew of clk_word against clk that the gearbox tolerates: the worst slack
    between the two clocks with the inter-clock uncertainty that the flow took off it. A late
    clk_word eats hold, an early one setup."""
    if "uncertainty" not in end:
        raise FlowReportError(f"{end['end']}: no uncertainty between {' and '.join(GEARBOX_CLOCKS)}")
    hold, _ = worst_slack(end["slacks"], "gearbox_hold")
    setup, _ = worst_slack(end["slacks"], "gearbox_setup")
    return {"gearbox_hold_ns": hold, "gearbox_setup_ns": setup,
            "gearbox_clk_word_late_ns": hold + end["uncertainty"]["hold"],
            "gearbox_clk_word_early_ns": setup + end["uncertainty"]["setup"]}
