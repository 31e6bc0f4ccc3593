from __future__ import annotations

import re
import sys
from pathlib import Path

MOS = frozenset(("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"))
JUNCTION = ("as", "ad", "ps", "pd")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class ReduceError(ValueError):
    """A netlist that can't be reduced."""


def value(text: str) -> float:
    m = _NUMBER.fullmatch(text.strip())
    if not m:
        raise ReduceError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[(m.group(2) or "").lower()]


def _device(line: str):
    """(name, nets, model, parameters) of a MOS line, None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][0] not in "xX" or tokens[5].lower() not in MOS:
        return None
    params = {}
    for tok in tokens[6:]:
        if "=" not in tok:
            raise ReduceError(f"a MOS line with a stray word {tok!r}: {line!r}")
        k, v = tok.split("=", 1)
        params[k.lower()] = v
    missing = [k for k in ("w", "l", *JUNCTION) if k not in params]
    if missing:
        raise ReduceError(f"a MOS line without {', '.join(missing)}: {line!r}")
    if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
        raise ReduceError(f"a MOS line already multiplied: {line!r}")
    return tokens[0], tokens[1:5], tokens[5], params


def reduce(text: str, keep=()) -> tuple[str, int, int]:
    """The netlist with parallel fingers merged, and the device counts before and after.
    Magic writes every finger of a drawn transistor as a device: fingers on the same four nets
    with the same model, W and L become one device with m fingers, each of its own W and L, and
    the group's mean junction areas and perimeters, so that the totals stay those drawn. A
    finger whose drain and source face the other way is turned round first. A finger with a
    terminal on a net in keep stays as drawn: under mismatch the kit draws W, L and threshold
    once for each device line (the threshold for one finger's area, as it does not see m), so
    merged fingers move together, where drawn ones average.
    Capacitors and every other line pass unchanged."""
    keep = {k.lower() for k in keep}
    if any(ln.lstrip().startswith("+") for ln in text.splitlines()):
        raise ReduceError("continuation lines are not read; write one line per element")
    out: list[str] = []
    groups: dict[tuple, list[dict]] = {}
    order: list[tuple] = []
    inside = False
    before = after = 0
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if inside:
                raise ReduceError("a subcircuit inside a subcircuit")
            inside = True
        elif low.startswith(".ends"):
            if not inside:
                raise ReduceError(".ends with no .subckt")
            for key in order:
                out.append(_merged(after, key, groups[key]))
                after += 1
            groups.clear()
            order.clear()
            inside = False
        dev = _device(line)
        if dev is None:
            out.append(line)
            continue
        if not inside:
            raise ReduceError(f"a device outside a subcircuit: {line!r}")
        before += 1
        if keep & {net.lower() for net in dev[1]}:
            out.append(line)
            after += 1
            continue
        _, (d, g, s, b), model, p = dev
        j = {k: value(p[k]) for k in JUNCTION}
        if s < d:                                       # one orientation per group
            d, s = s, d
            j = {"as": j["ad"], "ad": j["as"], "ps": j["pd"], "pd": j["ps"]}
        rest = tuple(sorted((k, v) for k, v in p.items() if k not in JUNCTION))
        key = (model.lower(), d, g, s, b, value(p["w"]), value(p["l"]), rest)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(j)
    if inside:
        raise ReduceError("a .subckt with no .ends")
    return "\n".join(out) + "\n", before, after


def _merged(n: int, key: tuple, fingers: list[dict]) -> str:
    model, d, g, s, b, _, _, rest = key
    m = len(fingers)
    mean = {k: sum(f[k] for f in fingers) / m for k in JUNCTION}
    params = [f"{k}={v}" for k, v in rest] + [f"{k}={mean[k]:.6g}" for k in JUNCTION]
    return f"XM{n} {d} {g} {s} {b} {model} m={m} " + " ".join(params)


# python3 -m huixt.reduce EXTRACTED.spice REDUCED.spice [--keep NET,NET,...]
def main(argv: list[str]) -> int:
    keep: list[str] = []
    if len(argv) == 4 and argv[2] == "--keep" and argv[3]:
        keep = argv[3].split(",")
    elif len(argv) != 2:
        print("usage: python3 -m huixt.reduce EXTRACTED.spice REDUCED.spice [--keep NET,NET,...]",
              file=sys.stderr)
        return 2
    src, dst = Path(argv[0]), Path(argv[1])
    try:
        text, before, after = reduce(src.read_text(), keep)
    except (OSError, ReduceError) as e:
        print(f"reduce: {e}", file=sys.stderr)
        return 1
    dst.parent.mkdir(parents=True, exist_ok=True)
    tmp = dst.with_suffix(".tmp")
    tmp.write_text(f"* {src.name} with parallel fingers merged by huixt/reduce.py: "
                   f"{before} devices -> {after}\n" + text)
    tmp.replace(dst)
    print(f"reduce: {src} -> {dst}: {before} devices -> {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
