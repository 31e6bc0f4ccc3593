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
LATENCY_BENCH = ROOT / "tests" / "rtl" / "huixt_latency_tb.sv"
LADDER_CLOCKS = 3        # 20.5 ns of rx_vref settling at slow and one byte of rx_des
HISTORY_CLOCKS = 1       # the checker's seven bits of the word before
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


def latency_verdict(text: str) -> list[tuple[int, int, int, int]]:
    """(fewest, most) core clocks from a din change to the checker's last error for it and the
    FIFO's (lowest, highest) fill, one entry a run; raises BenchError on a missing or garbled
    line."""
    found = re.findall(r"^wclk phase [\d.]+ ns: latency (-?\d+) to (-?\d+) core clocks, "
                       r"fill (\d+) to (\d+) words$", text, re.M)
    if not found:
        raise BenchError("no latency line")
    return [tuple(int(v) for v in row) for row in found]


def settle_clocks(source: str) -> int:
    found = re.search(r"localparam logic \[3:0\]\s+SETTLE\s+= 4'd(\d+);", source)
    if found is None:
        raise BenchError("no SETTLE in the sequencer")
    return int(found.group(1))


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


def test_latency_verdict_reads_each_run():
    text = ("wclk phase 0.30 ns: latency 7 to 9 core clocks, fill 3 to 4 words\n"
            "wclk phase 2.90 ns: latency 8 to 10 core clocks, fill 4 to 5 words\n")
    assert latency_verdict(text) == [(7, 9, 3, 4), (8, 10, 4, 5)]


def test_latency_verdict_refuses_garbled_output():
    with pytest.raises(BenchError):
        latency_verdict("wclk phase 0.30 ns: latency seven to 9 core clocks\n")
    with pytest.raises(BenchError):
        latency_verdict("")


def test_settle_clocks_reads_the_sequencer():
    assert settle_clocks("  localparam logic [3:0]  SETTLE        = 4'd13;\n") == 13
    with pytest.raises(BenchError):
        settle_clocks("localparam int SETTLE = 13;")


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


# SETTLING WAIT
# Bytes on din switch from inverted to true PRBS7 at a core clock edge, at every reset phase and
# word offset. The wait must cover the last error the checker reports for them, plus the ladder.
@pytest.mark.parametrize("wclk_phase", ["0.3", "2.9"])
def test_settling_wait_covers_the_receive_path(tmp_path, wclk_phase):
    iverilog = tool("iverilog")
    tool("vvp")
    binary = tmp_path / "latency.vvp"
    run = subprocess.run([iverilog, "-g2012", "-o", str(binary), *map(str, RTL),
                          str(LATENCY_BENCH)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    (fewest, most, fill_low, fill_high), = latency_verdict(
        run_loop(binary, f"+WCLK_PHASE={wclk_phase}"))
    settle = settle_clocks((ROOT / "rtl" / "huixt_rx_seq.sv").read_text())
    assert fewest >= 5, "the checker reported no error for the inverted bytes"
    assert most + LADDER_CLOCKS + HISTORY_CLOCKS <= settle
    assert 3 <= fill_low <= fill_high <= 4


# LOOP BENCH
# The stand-in lane passes Vref and trim changes on 27 ns late, as the ladder and rx_des do at
# slow, so a wait that counts a word sampled at the old setting moves the window start to 31.
@pytest.mark.parametrize("delay", [0, 3, 14])
def test_bring_up_at_bit_offsets(loop_binary, delay):
    text = run_loop(loop_binary, f"+DELAY={delay}")
    clocks = bench_verdict(text)
    assert clocks < 60000
    assert "ok pass 1 window start = 30" in text and "ok trim0 = 11" in text
    assert "ok W_SCAN after a write of 4097 = 2" in text
    assert "ok MIN_SIDE after a write of 33 = 5" in text
    assert "ok RX T_ACK after a write of 63 = 256" in text
    assert "ok TX T_ACK after a write of 63 = 256" in text
    assert "ok TX T_ACK after a write of 64 = 64" in text
    waits = re.search(r"^longest ACK wait: RX end (\d+), TX end (\d+) core clocks$", text, re.M)
    assert waits and all(55 <= int(w) < 64 for w in waits.groups()), "ACK waits not printed"


def test_reset_of_each_end_alone(loop_binary):
    text = run_loop(loop_binary, "+DELAY=9", "+RESETS=1")
    bench_verdict(text)
    assert "after TX reset: ready 1" in text and "after RX reset: ready 1" in text


def test_corrupted_frame_is_dropped_and_retried(loop_binary):
    bench_verdict(run_loop(loop_binary, "+DELAY=7", "+GLITCH=1"))


@pytest.mark.parametrize("eye", [1, 3])
def test_tie_rules(loop_binary, eye):
    bench_verdict(run_loop(loop_binary, "+DELAY=5", f"+EYE={eye}"))


def test_margin_at_phase_zero_ranks_first(loop_binary):
    text = run_loop(loop_binary, "+DELAY=5", "+EYE=4")
    bench_verdict(text)
    assert "ok code 3 phase window = 33" in text and "ok xt_mag = 0" in text
    assert "ok code 3 margin = 0" in text and "ok code 0 phase window = 17" in text


def test_margin_under_min_side_stops_with_no_eye(loop_binary):
    text = run_loop(loop_binary, "+DELAY=2", "+EYE=5")
    bench_verdict(text)
    assert "ok ERR_CODE = 68" in text


def test_fifo_overflow_raises_error_and_stops_rx_valid(loop_binary):
    text = run_loop(loop_binary, "+DELAY=3", "+STALL=1")
    bench_verdict(text)
    assert "receive FIFO fill" in text
    assert "ok OVERFLOW after the held clock = 1" in text
    assert "ok error after the held clock = 1" in text
    assert "ok rx_valid cycles after the held clock = 0" in text
    assert "ok rx_valid cycles before the restart = 0" in text
    assert "after the restart: ready 1" in text


def test_closed_eye_stops_with_no_eye(loop_binary):
    text = run_loop(loop_binary, "+EYE=2")
    bench_verdict(text)
    assert "ok ERR_CODE = 65" in text


@pytest.mark.parametrize("fault, code", [(1, 0x21), (2, 0x13), (3, 0x31), (4, 0x30)])
def test_faults_stop_with_their_error_code(loop_binary, fault, code):
    text = run_loop(loop_binary, f"+FAULT={fault}")
    bench_verdict(text)
    assert f"ok ERR_CODE = {code}" in text
