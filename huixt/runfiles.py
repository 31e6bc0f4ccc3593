from __future__ import annotations

import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CORNERS = ("typ", "slow", "fast")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RunError(ValueError):
    """A sign-off run's file that is missing, garbled or at odds with itself."""


# RUN FILES

def read_report(path) -> dict:
    path = Path(path)
    report = read_json(path)
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise RunError(f"{path} has no {key}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise RunError(f"{path} has no spec items")
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) \
                or item.get("status") not in ("pass", "fail"):
            raise RunError(f"{path}: a spec item without a name or a pass/fail status: {item!r}")
    return report


def spec_status(report: dict) -> dict:
    """Each judged row's status as signoff gave it: pass or fail."""
    return {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}


@dataclass
class Value:
    row: str
    corner: str
    value: float
    unit: str
    netlist: str
    sample: int | None = None
    statistic: str | None = None
    at: str = ""


def parse_where(where: str) -> tuple[str, int | None, str | None, str]:
    """(corner, sample, statistic, conditions) of a values.csv 'where' such as
    'typ', 'fast sample 10', 'slow, sigma of 16 samples' or 'typ temp=-40 vdd=1.14'."""
    text = where.strip()
    m = re.fullmatch(r"(\w+), (\w+) of (\d+) samples", text)
    if m:
        return m.group(1), None, m.group(2), ""
    m = re.fullmatch(r"(\w+) sample (\d+)", text)
    if m:
        return m.group(1), int(m.group(2)), None, ""
    m = re.fullmatch(r"(\w+)((?: \w+=\S+)*)", text)
    if m:
        return m.group(1), None, None, m.group(2).strip()
    raise RunError(f"values.csv: cannot read where {where!r}")


def read_values(path) -> list[Value]:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise RunError(f"cannot read {path}: {e}") from e
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise RunError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    out = []
    for n, cells in enumerate(rows[1:], start=2):
        if len(cells) != len(VALUES_HEADER):
            raise RunError(f"{path} line {n}: {len(cells)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = cells
        try:
            number = float(value)
        except ValueError as e:
            raise RunError(f"{path} line {n}: {value!r} is not a number") from e
        if not math.isfinite(number):
            raise RunError(f"{path} line {n}: {value!r} is not finite")
        if not row:
            raise RunError(f"{path} line {n}: no row name")
        corner, sample, statistic, at = parse_where(where)
        out.append(Value(row, corner, number, unit, netlist, sample, statistic, at))
    if not out:
        raise RunError(f"{path} holds no values")
    return out


def read_printed(path) -> dict:
    """A bench's printed figures (name = number) from its command.log."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise RunError(f"cannot read {path}: {e}") from e
    figures = {}
    for line in lines:
        m = PRINTED.match(line)
        if not m:
            continue
        try:
            number = float(m.group(2))
        except ValueError as e:
            raise RunError(f"{path}: {line.strip()!r} is not a number") from e
        if not math.isfinite(number):
            raise RunError(f"{path}: {line.strip()!r} is not finite")
        figures[m.group(1)] = number
    if not figures:
        raise RunError(f"{path} holds no printed figures")
    return figures


def read_json(path) -> dict:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as e:
        raise RunError(f"cannot read {path}: {e}") from e
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise RunError(f"{path} is not JSON: {e}") from e
    if not isinstance(data, dict):
        raise RunError(f"{path} does not hold an object")
    return data


# LIMITS

@dataclass
class Row:
    name: str
    figure: str
    about: str
    locked: bool
    low: float | None = None
    high: float | None = None
    unit: str = ""
    corners: list = field(default_factory=lambda: list(CORNERS))
    samples: int = 0
    statistic: str | None = None
    stretch: bool = False

    @property
    def bench(self) -> str:
        return self.figure.split(".")[0]

    def limit_text(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f">= {self.low:g}{unit}"
        if self.high is not None:
            return f"<= {self.high:g}{unit}"
        return "none"


def read_toml(path) -> dict:
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as e:
        raise RunError(f"cannot read {path}: {e}") from e
    except tomllib.TOMLDecodeError as e:
        raise RunError(f"{path} is not TOML: {e}") from e


def read_rows(config, locked: bool) -> list[Row]:
    data = read_toml(config)
    corners = [c["name"] for c in data.get("corner", [])] or list(CORNERS)
    out = []
    for spec in data.get("spec", []):
        try:
            out.append(Row(name=spec["name"], figure=spec["figure"], about=spec.get("about", ""),
                           locked=locked, low=spec.get("min"), high=spec.get("max"),
                           unit=spec.get("unit", ""), corners=list(spec.get("corners", corners)),
                           samples=int(spec.get("samples", 0)), statistic=spec.get("statistic"),
                           stretch=bool(spec.get("stretch", False))))
        except KeyError as e:
            raise RunError(f"{config}: a [[spec]] without {e}") from e
    return out


def read_corners(config) -> list[dict]:
    corners = read_toml(config).get("corner", [])
    if not corners:
        raise RunError(f"{config} names no corner")
    return corners


# VERDICTS AND WORST CASES

def margin(row: Row, value: float) -> float:
    """How far a figure lies inside its limits (negative outside), in the row's unit."""
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides) if sides else math.inf


def worst(row: Row, values: list[float]) -> float:
    """The figure nearest to or furthest past the row's limits; with no limit, the largest
    magnitude (a raw offset is judged by its size)."""
    if not values:
        raise RunError(f"{row.name}: no values to pick from")
    if row.low is None and row.high is None:
        return max(values, key=abs)
    return min(values, key=lambda v: margin(row, v))


def verdict(row: Row, value: float | None) -> str:
    if value is None:
        return "missing"
    if row.low is None and row.high is None:
        return "measured"
    return "met" if margin(row, value) >= 0 else "missed"


# WHAT A BENCH SIMULATES

def slicer_origin(cells: Path) -> str | None:
    """extracted or schematic for the rx_slicer in a run folder's cells.spice, None without
    one. signoff's extracted netlists carry no estimated wire loads."""
    try:
        low = Path(cells).read_text().lower()
    except OSError as e:
        raise RunError(f"cannot read {cells}: {e}") from e
    a = low.find(".subckt rx_slicer ")
    if a < 0:
        return None
    b = low.find(".ends", a)
    return "schematic" if "cparasitic" in low[a:b] else "extracted"
