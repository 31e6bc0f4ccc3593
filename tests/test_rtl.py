"""Huixt logic: lint, synthesis and the directed loop bench (tests/rtl/huixt_loop_tb.sv)."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "huixt_loop_tb.sv"
CASES = ROOT / "tests" / "cases"
TOPS = ("huixt_tx", "huixt_rx")


class BenchError(Exception):
    pass


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed: the logic checks cannot run")
    return path


def bench_verdict(text: str) -> int:
    """Core clocks of the first bring-up; raises BenchError unless the bench ended in PASS."""
    lines = text.splitlines()
    failed = [line for line in lines if line.startswith("FAIL")]
    if failed:
        raise BenchError("; ".join(failed))
    if "PASS" not in lines:
        raise BenchError("the bench did not finish with PASS")
    found = re.search(r"^bring-up: ready (\d) error (\d) after (\d+) core clocks$", text, re.M)
    if found is None:
        raise BenchError("no bring-up line")
    return int(found.group(3))


@pytest.fixture(scope="module")
def loop_binary(tmp_path_factory) -> Path:
    iverilog = tool("iverilog")
    tool("vvp")
    out = tmp_path_factory.mktemp("rtl") / "loop.vvp"
    run = subprocess.run([iverilog, "-g2012", "-o", str(out), *map(str, RTL), str(BENCH)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return out


def run_loop(binary: Path, *plusargs: str) -> str:
    run = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                         timeout=900, cwd=binary.parent)
    assert run.returncode == 0, run.stderr
    return run.stdout


# BENCH VERDICT
def test_verdict_reads_a_passing_run():
    text = "bring-up: ready 1 error 0 after 33746 core clocks\nok ready = 1\nPASS\n"
    assert bench_verdict(text) == 33746


def test_verdict_refuses_a_failed_check():
    with pytest.raises(BenchError, match="xt_mag"):
        bench_verdict((CASES / "rtl_loop_failed.txt").read_text())


def test_verdict_refuses_a_truncated_run():
    with pytest.raises(BenchError, match="PASS"):
        bench_verdict((CASES / "rtl_loop_truncated.txt").read_text())


def test_verdict_refuses_empty_output():
    with pytest.raises(BenchError):
        bench_verdict("")


# LINT AND SYNTHESIS
@pytest.mark.parametrize("top", TOPS)
def test_lint_clean(top):
    verilator = tool("verilator")
    run = subprocess.run([verilator, "--lint-only", "-Wall", "--top-module", top, *map(str, RTL)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "%Warning" not in run.stderr and "%Error" not in run.stderr, run.stderr


@pytest.mark.parametrize("top", TOPS)
def test_synthesis_without_latches(top, tmp_path):
    yosys = tool("yosys")
    log = tmp_path / "yosys.log"
    script = (f"read_slang {' '.join(map(str, RTL))} --top {top}; synth -top {top}; "
              "select -assert-none t:$dlatch t:$_DLATCH_*; "
              "select -assert-none t:$_DFF_P_ t:$_DFF_N_ t:$_DFFE_PP_ t:$_DFFE_PN_; stat")
    run = subprocess.run([yosys, "-q", "-l", str(log), "-p", script], capture_output=True,
                         text=True, timeout=900)
    assert run.returncode == 0, run.stderr + run.stdout
    cells = re.findall(r"^\s+(\d+)\s+\$_DFFE?_PN[01]", log.read_text(), re.M)
    assert cells, "no flops with reset in the synthesised netlist"


# LOOP BENCH
@pytest.mark.parametrize("delay", [0, 3, 14])
def test_bring_up_at_bit_offsets(loop_binary, delay):
    clocks = bench_verdict(run_loop(loop_binary, f"+DELAY={delay}"))
    assert clocks < 60000


def test_reset_of_each_end_alone(loop_binary):
    text = run_loop(loop_binary, "+DELAY=9", "+RESETS=1")
    bench_verdict(text)
    assert "after TX reset: ready 1" in text and "after RX reset: ready 1" in text


def test_corrupted_frame_is_dropped_and_retried(loop_binary):
    bench_verdict(run_loop(loop_binary, "+DELAY=7", "+GLITCH=1"))


@pytest.mark.parametrize("eye", [1, 3])
def test_tie_rules(loop_binary, eye):
    bench_verdict(run_loop(loop_binary, "+DELAY=5", f"+EYE={eye}"))


def test_closed_eye_stops_with_no_eye(loop_binary):
    text = run_loop(loop_binary, "+EYE=2")
    bench_verdict(text)
    assert "ok ERR_CODE = 65" in text


@pytest.mark.parametrize("fault, code", [(1, 0x21), (2, 0x13), (3, 0x31), (4, 0x30)])
def test_faults_stop_with_their_error_code(loop_binary, fault, code):
    text = run_loop(loop_binary, f"+FAULT={fault}")
    bench_verdict(text)
    assert f"ok ERR_CODE = {code}" in text
