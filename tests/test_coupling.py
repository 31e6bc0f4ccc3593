import ast
import subprocess
import sys
from pathlib import Path

import pytest

from huixt.coupling import PAIRS, CouplingError, couplings, pairs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "rx_slicer.spice"


def check(path):
    return subprocess.run([sys.executable, "-m", "huixt.coupling", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def rows(name):
    return {(r[0], r[1]): r[2:] for r in pairs(couplings((CASES / name).read_text()))}


def test_known_answer_sums_split_capacitors_and_reads_unit_suffixes():
    got = rows("coupling_over.spice")
    a, b, judged = got[("XP-ON", "XN-OP")]
    assert a == pytest.approx(1.147e-15) and b == pytest.approx(1.252e-15) and judged
    assert got[("XP-CK", "XN-CK")][:2] == pytest.approx((0.98e-15, 0.98e-15))
    assert got[("XP-G1", "XN-G2")][:2] == pytest.approx((0.17e-15, 0.17e-15))
    assert got[("XP-OP", "XN-ON")][:2] == pytest.approx((2.42e-15, 2.42e-15))


def test_other_subcircuits_and_couplings_within_the_pair_are_not_judged():
    got = rows("coupling_over.spice")
    assert got[("XP-ON", "XN-OP")][1] == pytest.approx(1.252e-15)
    assert not any("XN" in left and "XP" in left for left, _ in got)


def test_rails_are_printed_not_judged():
    a, b, judged = rows("coupling_over.spice")[("XP-VSS", "XN-VSS")]
    assert (a, b, judged) == (0.0, pytest.approx(2.4e-15), False)
    out = check(CASES / "coupling_under.spice").stdout
    assert "XP-VSS" in out and "rail, not judged" in out


@pytest.mark.parametrize("name", ["coupling_over.spice", "coupling_over_other_side.spice"])
def test_just_over_the_limit_fails_on_either_side(name):
    r = check(CASES / name)
    assert r.returncode == 1, r.stdout
    line = next(ln for ln in r.stdout.splitlines() if ln.startswith("XP-ON"))
    assert line.split()[-2:] == ["0.105", "FAIL"]
    assert "FAIL, 1 of" in r.stdout


def test_other_side_reads_the_same_figures_swapped():
    a, b, _ = rows("coupling_over_other_side.spice")[("XP-ON", "XN-OP")]
    assert (a, b) == pytest.approx((1.252e-15, 1.147e-15))


def test_just_under_the_limit_passes():
    r = check(CASES / "coupling_under.spice")
    assert r.returncode == 0, r.stdout + r.stderr
    line = next(ln for ln in r.stdout.splitlines() if ln.startswith("XP-ON"))
    assert line.split()[-2:] == ["0.095", "ok"]


@pytest.mark.parametrize("old, new", [
    ("Cw4 xn CK 0.98f", "Cw4 xn CK 1.09f"),
    ("Cw10 xn g2 0.17f", "Cw10 xn g1 0.17f"),
    ("Cw12 tail xn 3.8f", "Cw12 tail xn 3.65f"),
])
def test_an_asymmetry_to_the_clock_a_partner_net_or_the_tail_fails(tmp_path, old, new):
    text = (CASES / "coupling_under.spice").read_text()
    assert old in text
    path = tmp_path / "x.spice"
    path.write_text(text.replace(old, new))
    assert check(path).returncode == 1


@pytest.mark.parametrize("name", ["coupling_garbled.spice", "coupling_no_latch.spice",
                                  "coupling_absent.spice"])
def test_garbled_incomplete_or_missing_netlists_fail(name):
    r = check(CASES / name)
    assert r.returncode == 1 and r.stderr.startswith("coupling:") and not r.stdout


@pytest.mark.parametrize("text", [
    "",
    ".subckt rx_slicer CK\nCw0 xp on 1f\n",
    ".subckt rx_buffer CK\nCw0 xp on 1f\n.ends\n",
    ".subckt rx_slicer CK\nCw0 xp on 1.1x\n.ends\n",
    ".subckt rx_slicer CK\nCw0 xp on\n+ 1f\n.ends\n",
    ".subckt rx_slicer CK\nCw0 xp on -1f\n.ends\n",
])
def test_unreadable_text_raises(text):
    with pytest.raises(CouplingError):
        couplings(text)


def test_every_mirrored_pair_of_the_drawing_is_judged():
    source = (ROOT / "layout" / "rx_slicer.py").read_text()
    drawn = next(ast.literal_eval(node.value) for node in ast.walk(ast.parse(source))
                 if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "MIRROR")
    assert drawn.items() <= PAIRS.items()


# The drawn slicer's own extraction, made by make extracted before pytest.
def test_drawn_slicer_mirrored_couplings_within_limit():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: make layout extracted"
    r = check(EXTRACTED)
    assert r.returncode == 0, r.stdout + r.stderr
