from __future__ import annotations

import re
from dataclasses import dataclass, field

# Device subcircuits of the ihp-sg13g2 kit's ngspice models.
KIT_DEVICES = frozenset(s.lower() for s in (
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic", "Rparasitic",
    "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv", "nmoscl_2", "nmoscl_4",
    "dantenna", "dpantenna", "schottky_nbl1", "ntap1", "ptap1", "isolbox", "ddnwpsub", "dpwdnw",
    "npn13G2", "npn13G2l", "npn13G2v", "npn13G2_5t", "npn13G2l_5t", "npn13G2v_5t", "pnpMPA",
))


class NetlistError(ValueError):
    """Netlist text that can't be read."""


@dataclass
class Count:
    ideal: list[str] = field(default_factory=list)      # element lines that are not X
    foreign: list[str] = field(default_factory=list)    # X of an unknown subcircuit

    @property
    def total(self) -> int:
        return len(self.ideal) + len(self.foreign)


def _strip_comment(line: str) -> str:
    for mark in (";", "$ ", "\t$", "//"):
        k = line.find(mark)
        if k >= 0:
            line = line[:k]
    return line


def logical_lines(text: str) -> list[str]:
    """Lines with comments removed and '+' continuations joined, lower case."""
    if not isinstance(text, str):
        raise NetlistError("netlist text must be a string")
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        s = _strip_comment(s).strip()
        if not s:
            continue
        if s.startswith("+"):
            if not out:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return [ln.lower() for ln in out]


def _instance_target(line: str) -> str:
    """The subcircuit name of an X line: the last token that is not a parameter."""
    s = re.sub(r"\s*=\s*", "=", line)
    s = re.sub(r"\{[^}]*\}", "{}", s)
    toks = [t for t in s.split() if "=" not in t]
    if len(toks) < 2:
        raise NetlistError(f"X instance with no subcircuit: {line!r}")
    if toks[-1].lower() == "params:":
        toks = toks[:-1]
    return toks[-1]


def count(text: str) -> Count:
    lines = logical_lines(text)
    defined = set()
    for ln in lines:
        if ln.startswith(".subckt"):
            parts = ln.split()
            if len(parts) < 2:
                raise NetlistError(f".subckt with no name: {ln!r}")
            defined.add(parts[1])
    c = Count()
    depth = 0
    in_control = False
    for ln in lines:
        if in_control:
            if ln.startswith(".endc"):
                in_control = False
            continue
        if ln.startswith(".control"):
            in_control = True
            continue
        if ln.startswith(".subckt"):
            depth += 1
            continue
        if ln.startswith(".ends"):
            depth -= 1
            if depth < 0:
                raise NetlistError(".ends with no .subckt")
            continue
        if ln.startswith(".") or ln.startswith("*"):
            continue
        if not ln[0].isalpha():
            raise NetlistError(f"cannot read netlist line: {ln!r}")
        if ln[0] == "x":
            target = _instance_target(ln)
            if target not in KIT_DEVICES and target not in defined:
                c.foreign.append(ln)
        else:
            c.ideal.append(ln)
    if depth != 0:
        raise NetlistError(f"{depth} .subckt without .ends")
    if in_control:
        raise NetlistError(".control without .endc")
    return c


def ideal_elements(text: str) -> int:
    """Ideal elements plus X instances of unknown subcircuits in the IP's netlist text."""
    return count(text).total
