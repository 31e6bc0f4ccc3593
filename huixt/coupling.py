from __future__ import annotations

import sys
from pathlib import Path

from huixt.reduce import ReduceError, value

CELL = "rx_slicer"
DECISION = ("XP", "XN", "OP", "ON")
LIMIT = 0.1e-15

# IN side to VREF side, as the slicer is drawn mirrored about its middle
PAIRS = {"XP": "XN", "OP": "ON", "G1": "G2", "OPB": "ONB", "RR": "SS", "Q": "QB", "QM": "QBM",
         "GP3": "GN3", "GP2": "GN2", "GP1": "GN1", "GP0": "GN0"}
PARTNER = {**PAIRS, **{b: a for a, b in PAIRS.items()}}
# Drawn across the middle, so each is its own partner. The rails are printed, not judged:
# a coupling to a rail is load, which the resolve and offset rows see.
SHARED = ("CK", "TAIL")
RAILS = ("VDD", "VSS")


class CouplingError(ValueError):
    """An extracted netlist that can't be read."""


def couplings(text: str, cell: str = CELL) -> dict[frozenset, float]:
    """Capacitance between each two nets of the cell's subcircuit, in farads, nets in capitals."""
    total: dict[frozenset, float] = {}
    inside = found = False
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head.startswith("+"):
            raise CouplingError(f"line {number}: continuation lines are not read")
        if head == ".subckt":
            if inside:
                raise CouplingError(f"line {number}: a subcircuit inside a subcircuit")
            inside = len(tokens) > 1 and tokens[1].lower() == cell.lower()
            if inside:
                if found:
                    raise CouplingError(f"line {number}: {cell} is defined twice")
                found = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head[0] != "c":
            continue
        if len(tokens) < 4:
            raise CouplingError(f"line {number}: a capacitor without two nets and a value: {line!r}")
        a, b = tokens[1].upper(), tokens[2].upper()
        try:
            farads = value(tokens[3])
        except ReduceError:
            raise CouplingError(f"line {number}: not a capacitance: {tokens[3]!r}") from None
        if farads < 0:
            raise CouplingError(f"line {number}: a negative capacitance: {line!r}")
        if a != b:
            key = frozenset((a, b))
            total[key] = total.get(key, 0.0) + farads
    if inside:
        raise CouplingError(f"the subcircuit {cell} has no .ends")
    if not found:
        raise CouplingError(f"no subcircuit {cell}")
    nets = set().union(*total) if total else set()
    missing = [n for n in DECISION + ("CK",) if n not in nets]
    if missing:
        raise CouplingError(f"no coupling capacitor on {', '.join(missing)} in {cell}")
    return total


def pairs(total: dict[frozenset, float]) -> list[tuple[str, str, float, float, bool]]:
    """(coupling, its mirror, their capacitances, judged) for every coupling of a decision node
    whose other net has a partner, the IN side's first; judged is false for the rails."""
    rows, seen = [], set()
    for node in DECISION:
        mirror = PARTNER[node]
        for key in sorted(total, key=sorted):
            if node not in key:
                continue
            other = next(iter(key - {node}))
            if other in PARTNER:
                image = PARTNER[other]
            elif other in SHARED or other in RAILS:
                image = other
            else:
                continue
            a, b = frozenset((node, other)), frozenset((mirror, image))
            if a == b or frozenset((a, b)) in seen:
                continue
            seen.add(frozenset((a, b)))
            row = ["-".join((node, other)), "-".join((mirror, image)), total[a], total.get(b, 0.0)]
            if node not in PAIRS:
                row = [row[1], row[0], row[3], row[2]]
            rows.append((*row, other not in RAILS))
    return rows


def unpaired(total: dict[frozenset, float]) -> list[tuple[str, float]]:
    out = []
    for key in sorted(total, key=sorted):
        for node in DECISION:
            other = next(iter(key - {node})) if node in key else None
            if other and other not in PARTNER and other not in SHARED + RAILS:
                out.append((f"{node}-{other}", total[key]))
    return out


# python3 -m huixt.coupling EXTRACTED.spice
def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python3 -m huixt.coupling EXTRACTED.spice", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        total = couplings(path.read_text())
    except (OSError, UnicodeDecodeError, CouplingError) as e:
        print(f"coupling: {path}: {e}", file=sys.stderr)
        return 1
    rows = pairs(total)
    print(f"coupling: {path}, mirrored couplings of {', '.join(DECISION)} (limit 0.1 fF apart)")
    print(f"{'coupling':<10} {'fF':>7}  {'mirror':<10} {'fF':>7}  {'apart':>6}")
    failed = 0
    for left, right, a, b, judged in rows:
        apart = abs(a - b)
        verdict = "rail, not judged" if not judged else ("FAIL" if apart > LIMIT else "ok")
        failed += judged and apart > LIMIT
        print(f"{left:<10} {a * 1e15:7.3f}  {right:<10} {b * 1e15:7.3f}  {apart * 1e15:6.3f}  {verdict}")
    lone = unpaired(total)
    if lone:
        print("without a partner: " + ", ".join(f"{n} {c * 1e15:.3f}" for n, c in lone))
    judged = sum(r[4] for r in rows)
    if failed:
        print(f"coupling: FAIL, {failed} of {judged} mirrored couplings more than 0.1 fF apart")
        return 1
    print(f"coupling: pass, {judged} mirrored couplings within 0.1 fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
