#!/usr/bin/env python3
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

CODES = ("vref_code", "trim0", "trim1", "xt_sgn", "xt_mag")
ROWS = [
    ("errors", "errors", "{:.0f}"),
    ("bits", "bits compared", "{:.0f}"),
    ("eye_height_mv", "eye height at the slicer input (mV)", "{:.1f}"),
    ("eye_width_ui", "eye width at the slicer input (UI)", "{:.3f}"),
    ("model_height_mv", "model's eye height on the same bits (mV)", "{:.1f}"),
    ("agreement_pct", "agreement with the model (%)", "{:.2f}"),
    ("energy_pj", "energy (pJ/bit)", "{:.3f}"),
    ("fext_high_mean_mv", "victim held high: excursion per aggressor edge, mean (mV)", "{:.1f}"),
    ("fext_high_worst_mv", "victim held high: excursion per aggressor edge, worst (mV)", "{:.1f}"),
    ("fext_high_quiet_mv", "victim held high: excursion with both aggressors still, largest (mV)", "{:.1f}"),
    ("fext_high_edges", "victim held high: boundaries with aggressor edges", "{:.0f}"),
    ("fext_low_mean_mv", "victim held low: excursion per aggressor edge, mean (mV)", "{:.1f}"),
    ("fext_low_worst_mv", "victim held low: excursion per aggressor edge, worst (mV)", "{:.1f}"),
    ("fext_low_quiet_mv", "victim held low: excursion with both aggressors still, largest (mV)", "{:.1f}"),
    ("fext_low_edges", "victim held low: boundaries with aggressor edges", "{:.0f}"),
    ("cpu_s", "bench CPU (s)", "{:.0f}"),
]

_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


class TableError(ValueError):
    pass


def figures(text: str) -> dict[str, float]:
    """The `name = value` lines of a lane bench's output; a name printed twice or a value
    that is not a finite number raises TableError."""
    out = {}
    for line in text.splitlines():
        m = _FIGURE.match(line.strip())
        if not m:
            continue
        name, value = m.groups()
        try:
            number = float(value)
        except ValueError:
            raise TableError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise TableError(f"{name} = {value} is not finite")
        if name in out:
            raise TableError(f"{name} printed twice")
        out[name] = number
    return out


def read_run(path: Path) -> dict[str, float]:
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise TableError(f"cannot read the lane run's output {path}: {e}") from e
    fig = figures(text)
    missing = [name for name in (*CODES, *(row[0] for row in ROWS)) if name not in fig]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    return fig


def table(trained: dict, zero: dict) -> str:
    """Both runs side by side with their difference. The runs must differ in the crosstalk
    magnitude alone, with the trained one above zero."""
    differ = [name for name in CODES if name != "xt_mag" and trained[name] != zero[name]]
    if differ:
        raise TableError(f"the two runs differ in {', '.join(differ)} as well as the crosstalk code")
    if zero["xt_mag"] != 0 or trained["xt_mag"] == 0:
        raise TableError(f"crosstalk magnitudes {trained['xt_mag']:.0f} and {zero['xt_mag']:.0f}, "
                         "expected the trained one and 0")
    code = f"{trained['xt_sgn']:.0f} / {trained['xt_mag']:.0f}"
    lines = [f"| figure | code {code} | code {zero['xt_sgn']:.0f} / 0 | difference |",
             "|---|---|---|---|"]
    for name, label, form in ROWS:
        a, b = trained[name], zero[name]
        lines.append(f"| {label} | {form.format(a)} | {form.format(b)} | {form.format(a - b)} |")
    if "push_offset_ps" in trained:
        lines.append(f"| push to aggressor edge at the near-end pads, worst (ps) | "
                     f"{trained['push_offset_ps']:.1f} | none | |")
    return "\n".join(lines) + "\n"


def report(trained: dict, zero: dict) -> str:
    codes = ", ".join(f"{name} {trained[name]:.0f}" for name in CODES[:3])
    return (f"The transistor lane at typ, twice on the trained codes ({codes}) of one blocks bench "
            f"run: once at its trained crosstalk code and once at magnitude 0.\n\n"
            + table(trained, zero))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="The lane at its trained crosstalk code against code 0.")
    ap.add_argument("trained", type=Path, help="output of the lane bench at the trained code")
    ap.add_argument("zero", type=Path, help="output of the lane bench at magnitude 0")
    ap.add_argument("--out", type=Path, required=True, help="results table (Markdown)")
    args = ap.parse_args(argv)
    try:
        text = report(read_run(args.trained), read_run(args.zero))
    except TableError as e:
        print(f"lane_xtalk: {e}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
