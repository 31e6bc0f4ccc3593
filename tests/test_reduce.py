import re
import subprocess
import sys
from pathlib import Path

import pytest

from huixt.reduce import ReduceError, reduce, value

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "reduce_fingers.spice"


def devices(text):
    out = {}
    for line in text.splitlines():
        t = line.split()
        if t and t[0].startswith("XM"):
            p = dict(x.split("=") for x in t[6:])
            params = {k: value(v) if k != "pre_layout" else v for k, v in p.items()}
            out[(*t[1:6], round(params["l"] * 1e9))] = params
    return out


def test_parallel_fingers_become_one_device_with_their_totals():
    text, before, after = reduce(CASE.read_text())
    assert (before, after) == (6, 4)
    m1 = devices(text)[("VSS", "A", "Y", "VSS", "sg13_lv_nmos", 130)]
    assert m1["m"] == 3 and m1["w"] == pytest.approx(2e-6) and m1["l"] == pytest.approx(0.13e-6)
    # VSS sorts before Y, so the group's drain is VSS: the first two fingers are turned round
    # (their AS, 1p, faces VSS), the third is not (its AD, 1p, faces VSS)
    assert m1["ad"] == pytest.approx(1e-12)
    assert m1["as"] == pytest.approx((3 + 3 + 6) / 3 * 1e-12)
    assert m1["pd"] == pytest.approx(2e-6)
    assert m1["ps"] == pytest.approx((4 + 4 + 10) / 3 * 1e-6)


def test_other_length_gate_or_model_stay_apart():
    dev = devices(reduce(CASE.read_text())[0])
    assert dev[("VSS", "A", "Y", "VSS", "sg13_lv_nmos", 130)]["m"] == 3
    assert dev[("VSS", "A", "Y", "VSS", "sg13_lv_nmos", 260)]["m"] == 1
    assert dev[("VSS", "B", "Y", "VSS", "sg13_lv_nmos", 130)]["m"] == 1
    assert dev[("VDD", "A", "Y", "VDD", "sg13_lv_pmos", 130)]["m"] == 1


def test_capacitors_and_ports_pass_unchanged():
    text = reduce(CASE.read_text())[0]
    assert "Cw0 A Y 1.5e-16" in text and "Cw1 Y VSS 2e-15" in text
    assert ".subckt cell A B Y VDD VSS" in text and text.rstrip().endswith(".ends cell")


def test_values_with_suffixes():
    assert value("57f") == pytest.approx(57e-15)
    assert value("0.204p") == pytest.approx(0.204e-12)
    assert value("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(ReduceError):
        value("3x")


@pytest.mark.parametrize("bad", [
    "X0 Y A VSS VSS sg13_lv_nmos ad=3p pd=4u ps=2u w=2u l=0.13u",          # no AS
    "X0 Y A VSS VSS sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=2u l=0.13u m=2",  # already multiplied
    "X0 Y A VSS VSS sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=2u stray l=0.13u",
])
def test_garbled_device_lines_fail(bad):
    with pytest.raises(ReduceError):
        reduce(f".subckt c Y A VSS\n{bad}\n.ends c\n")


def test_structure_errors_fail():
    line = "X0 Y A VSS VSS sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=2u l=0.13u"
    for text in (line + "\n", f".subckt c Y\n{line}\n", f".subckt c Y\n{line}\n+ m=2\n.ends c\n",
                 ".ends c\n"):
        with pytest.raises(ReduceError):
            reduce(text)


def test_command_writes_the_reduced_netlist_and_fails_on_a_missing_file(tmp_path):
    out = tmp_path / "r.spice"
    r = subprocess.run([sys.executable, "-m", "huixt.reduce", str(CASE), str(out)], cwd=ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert re.match(r"\* reduce_fingers\.spice with parallel fingers merged .*6 devices -> 4",
                    out.read_text())
    r = subprocess.run([sys.executable, "-m", "huixt.reduce", str(tmp_path / "none.spice"),
                        str(out)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "reduce:" in r.stderr


def test_fingers_on_a_kept_net_stay_as_drawn():
    text, before, after = reduce(CASE.read_text(), keep=["y"])
    assert (before, after) == (6, 6)                     # every device has its drain on Y
    assert "X2 VSS A Y VSS sg13_lv_nmos ad=1p" in text and "XM" not in text
    text, before, after = reduce(CASE.read_text(), keep=["B"])
    assert (before, after) == (6, 4)
    assert "X4 Y B VSS VSS sg13_lv_nmos" in text
    assert devices(text)[("VSS", "A", "Y", "VSS", "sg13_lv_nmos", 130)]["m"] == 3


def test_command_keeps_the_nets_named(tmp_path):
    out = tmp_path / "r.spice"
    r = subprocess.run([sys.executable, "-m", "huixt.reduce", str(CASE), str(out), "--keep", "A"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "6 devices -> 6" in r.stdout                   # X4 on gate B alone is not kept
    r = subprocess.run([sys.executable, "-m", "huixt.reduce", str(CASE), str(out), "--keep"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2
