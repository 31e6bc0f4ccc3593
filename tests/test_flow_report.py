import importlib.util
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from huixt import flowreport as fr

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "flow"


def end(name, corners, derate="derate_equal.sdc", violations=0):
    return {"end": name, "slacks": fr.read_corners(CASES / corners),
            "derate": fr.read_derate(CASES / derate), "violations": violations}


# ---- SLACK AT EACH CORNER ----

def test_corners_known_slacks():
    slacks = fr.read_corners(CASES / "corners_slow_worse.rpt")
    assert len(slacks) == 8
    assert slacks[("setup", "slow", "typical")] == 0.530
    assert slacks[("hold", "fast", "typical")] == 0.087
    assert slacks[("setup", "slow", "scaled")] == 0.412
    assert slacks[("hold", "fast", "scaled")] == 0.091


def test_worst_slow_worse_than_fast():
    slacks = fr.read_corners(CASES / "corners_slow_worse.rpt")
    assert fr.worst_slack(slacks, "setup") == (0.412, ("setup", "slow", "scaled"))
    assert fr.worst_slack(slacks, "hold") == (0.087, ("hold", "fast", "typical"))


def test_worst_fast_worse_than_slow():
    slacks = fr.read_corners(CASES / "corners_fast_worse.rpt")
    assert fr.worst_slack(slacks, "setup") == (0.350, ("setup", "fast", "typical"))
    assert fr.worst_slack(slacks, "hold") == (0.120, ("hold", "slow", "scaled"))


def test_negative_slack_stays_negative():
    slacks = fr.read_corners(CASES / "corners_negative.rpt")
    assert fr.worst_slack(slacks, "setup") == (-0.034, ("setup", "slow", "scaled"))
    figures = fr.summarise([end("huixt_tx", "corners_slow_worse.rpt"),
                            end("huixt_rx", "corners_negative.rpt")])
    assert figures["setup_slack_ns"] == -0.034


@pytest.mark.parametrize("name", ["corners_no_scaled.rpt", "corners_garbled.rpt",
                                  "corners_no_header.rpt", "absent.rpt"])
def test_corners_incomplete_raises(name):
    with pytest.raises(fr.FlowReportError):
        fr.read_corners(CASES / name)


# ---- DIN HOLD FROM THE PIN ----

RX_CHECKS = fr.END_CHECKS["huixt_rx"]


@pytest.mark.parametrize("name, value, at", [("corners_din_slow_worse.rpt", 0.109, "slow scaled RC"),
                                             ("corners_din_fast_worse.rpt", 0.104, "fast typical RC")])
def test_din_hold_worst_in_both_orders(name, value, at):
    slacks = fr.read_corners(CASES / name, RX_CHECKS)
    assert len(slacks) == 12
    assert fr.din_hold({"end": "huixt_rx", "slacks": slacks}) == {"din_hold_ns": value,
                                                                  "din_hold_at": at}


@pytest.mark.parametrize("name", ["corners_din_missing.rpt", "corners_din_garbled.rpt",
                                  "corners_slow_worse.rpt"])
def test_din_hold_missing_or_garbled_raises(name):
    with pytest.raises(fr.FlowReportError):
        fr.read_corners(CASES / name, RX_CHECKS)


def test_check_of_another_end_raises():
    with pytest.raises(fr.FlowReportError):
        fr.read_corners(CASES / "corners_din_slow_worse.rpt")
    with pytest.raises(fr.FlowReportError):
        fr.read_corners(CASES / "corners_gearbox.rpt", RX_CHECKS)


# ---- GEARBOX TOLERANCE ----

def gearbox_end(sdc="uncertainty_gearbox.sdc"):
    return {"end": "huixt_tx",
            "slacks": fr.read_corners(CASES / "corners_gearbox.rpt", fr.END_CHECKS["huixt_tx"]),
            "uncertainty": fr.read_uncertainty(CASES / sdc, "clk", "clk_word")}


def test_uncertainty_known():
    assert fr.read_uncertainty(CASES / "uncertainty_gearbox.sdc", "clk", "clk_word") == \
        {"setup": 0.3, "hold": 0.25}
    assert fr.read_uncertainty(CASES / "uncertainty_gearbox.sdc", "clk_word", "clk") == \
        {"setup": 0.3, "hold": 0.25}


@pytest.mark.parametrize("name", ["uncertainty_mixed_forward.sdc", "uncertainty_mixed_reverse.sdc"])
def test_uncertainty_smallest_either_way(name):
    assert fr.read_uncertainty(CASES / name, "clk", "clk_word") == {"setup": 0.2, "hold": 0.15}


@pytest.mark.parametrize("name", ["uncertainty_none.sdc", "uncertainty_no_setup.sdc",
                                  "uncertainty_other_clocks.sdc", "uncertainty_garbled.sdc",
                                  "absent.sdc"])
def test_uncertainty_missing_or_garbled_raises(name):
    with pytest.raises(fr.FlowReportError):
        fr.read_uncertainty(CASES / name, "clk", "clk_word")


def test_gearbox_tolerance_adds_the_uncertainty():
    figures = fr.gearbox(gearbox_end())
    assert figures["gearbox_hold_ns"] == 0.103
    assert figures["gearbox_setup_ns"] == 2.475
    assert figures["gearbox_clk_word_late_ns"] == pytest.approx(0.353)
    assert figures["gearbox_clk_word_early_ns"] == pytest.approx(2.775)
    smaller = fr.gearbox(gearbox_end("uncertainty_mixed_forward.sdc"))
    assert smaller["gearbox_clk_word_late_ns"] == pytest.approx(0.253)
    assert smaller["gearbox_clk_word_early_ns"] == pytest.approx(2.675)


def test_gearbox_without_uncertainty_raises():
    end = gearbox_end()
    del end["uncertainty"]
    with pytest.raises(fr.FlowReportError):
        fr.gearbox(end)


# ---- BOTH ENDS ----

@pytest.mark.parametrize("tx, rx", [("corners_slow_worse.rpt", "corners_fast_worse.rpt"),
                                    ("corners_fast_worse.rpt", "corners_slow_worse.rpt")])
def test_worst_over_ends_in_both_orders(tx, rx):
    ends = [end("huixt_tx", tx), end("huixt_rx", rx)]
    setup_end = "huixt_tx" if tx == "corners_fast_worse.rpt" else "huixt_rx"
    hold_end = "huixt_rx" if setup_end == "huixt_tx" else "huixt_tx"
    for order in (ends, ends[::-1]):
        figures = fr.summarise(order)
        assert figures["setup_slack_ns"] == 0.350
        assert figures["setup_at"] == f"{setup_end} fast typical RC"
        assert figures["hold_slack_ns"] == 0.087
        assert figures["hold_at"] == f"{hold_end} fast typical RC"


def test_violations_summed_and_derate_smallest():
    ends = [end("huixt_tx", "corners_slow_worse.rpt", "derate_equal.sdc", 2),
            end("huixt_rx", "corners_fast_worse.rpt", "derate_late_small.sdc", 3)]
    for order in (ends, ends[::-1]):
        figures = fr.summarise(order)
        assert figures["route_violations"] == 5
        assert figures["derate_pct"] == 3.0


def test_no_end_raises():
    with pytest.raises(fr.FlowReportError):
        fr.summarise([])


# ---- DERATE AS TIMED ----

def test_derate_equal():
    margins = fr.read_derate(CASES / "derate_equal.sdc")
    assert margins == {("early", "cell"): 5.0, ("early", "net"): 5.0,
                       ("late", "cell"): 5.0, ("late", "net"): 5.0}


def test_derate_by_kind_takes_the_smallest():
    margins = fr.read_derate(CASES / "derate_split.sdc")
    assert margins == {("early", "cell"): 3.0, ("early", "net"): 5.0,
                       ("late", "cell"): 5.0, ("late", "net"): 2.0}


@pytest.mark.parametrize("name, early, late", [("derate_late_small.sdc", 10.0, 3.0),
                                                ("derate_early_small.sdc", 3.0, 8.0)])
def test_derate_early_and_late_in_both_orders(name, early, late):
    margins = fr.read_derate(CASES / name)
    assert margins[("early", "cell")] == margins[("early", "net")] == early
    assert margins[("late", "cell")] == margins[("late", "net")] == late
    figures = fr.summarise([end("huixt_tx", "corners_slow_worse.rpt", name)])
    assert figures["derate_pct"] == 3.0


def test_derate_unset_kind_is_zero():
    assert fr.read_derate(CASES / "derate_cell_only.sdc")[("late", "net")] == 0.0
    assert set(fr.read_derate(CASES / "derate_none.sdc").values()) == {0.0}


@pytest.mark.parametrize("name", ["derate_garbled.sdc", "derate_on_cells.sdc", "absent.sdc"])
def test_derate_unparsed_raises(name):
    with pytest.raises(fr.FlowReportError):
        fr.read_derate(CASES / name)


# ---- DETAILED ROUTE ----

def test_route_counts():
    assert fr.read_route(CASES / "route_clean.json", CASES / "drc_empty.rpt") == (0, 0)
    assert fr.read_route(CASES / "route_three.json", CASES / "drc_three.rpt") == (3, 1)


@pytest.mark.parametrize("metrics, drc", [("route_three.json", "drc_empty.rpt"),
                                          ("route_clean.json", "drc_three.rpt"),
                                          ("route_no_count.json", "drc_empty.rpt"),
                                          ("route_garbled.json", "drc_empty.rpt"),
                                          ("absent.json", "drc_empty.rpt"),
                                          ("route_clean.json", "absent.rpt")])
def test_route_unparsed_raises(metrics, drc):
    with pytest.raises(fr.FlowReportError):
        fr.read_route(CASES / metrics, CASES / drc)


# ---- COST OF EACH STAGE ----

def test_time_known():
    cpu, wall = fr.read_time(CASES / "time_cts.txt")
    assert cpu == pytest.approx(20.59)
    assert wall == pytest.approx(23.88)
    cpu, wall = fr.read_time(CASES / "time_hours.txt")
    assert cpu == pytest.approx(3730.38)
    assert wall == pytest.approx(3723.5)


@pytest.mark.parametrize("name", ["time_failed.txt", "time_garbled.txt", "absent.txt"])
def test_time_unparsed_raises(name):
    with pytest.raises(fr.FlowReportError):
        fr.read_time(CASES / name)


# ---- BENCH ON FINISHED FOLDERS ----

def bench(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--reports",
                           str(folder)], capture_output=True, text=True, cwd=ROOT)


def test_bench_known_figures():
    result = bench(CASES / "ends")
    assert result.returncode == 0, result.stderr
    lines = set(result.stdout.splitlines())
    assert {"setup_slack_ns = 0.350", "hold_slack_ns = 0.087", "route_violations = 3",
            "derate_pct = 3.00", "huixt_tx_cpu_min = 7.00", "huixt_rx_cpu_min = 56.00",
            "huixt_rx_route_cpu_min = 50.00", "huixt_rx_wall_min = 64.00",
            "huixt_tx_cells = 1442"} <= lines
    assert {"huixt_rx_din_hold_slow_ns = 0.137", "huixt_rx_din_hold_slow_scaled_rc_ns = 0.124",
            "huixt_rx_din_hold_fast_ns = 0.162", "huixt_rx_din_hold_fast_scaled_rc_ns = 0.160",
            "din_hold_ns = 0.124"} <= lines
    assert {"huixt_tx_gearbox_hold_fast_scaled_rc_ns = 0.093",
            "huixt_tx_gearbox_setup_slow_scaled_rc_ns = 2.475",
            "huixt_tx_gearbox_hold_uncertainty_ns = 0.250",
            "huixt_tx_gearbox_setup_uncertainty_ns = 0.300", "gearbox_hold_ns = 0.093",
            "gearbox_setup_ns = 2.475", "gearbox_clk_word_late_ns = 0.343",
            "gearbox_clk_word_early_ns = 2.775"} <= lines


@pytest.mark.parametrize("missing", ["huixt_rx/reports/ihp-sg13g2/huixt_rx/base/6_corners.sdc",
                                     "huixt_tx/logs/ihp-sg13g2/huixt_tx/base/5_2_route.json",
                                     "huixt_rx/time/route.txt"])
def test_bench_missing_report_fails(tmp_path, missing):
    shutil.copytree(CASES / "ends", tmp_path / "ends")
    (tmp_path / "ends" / missing).unlink()
    result = bench(tmp_path / "ends")
    assert result.returncode != 0
    assert "flow bench failed" in result.stderr
    assert "_slack_ns =" not in result.stdout


@pytest.mark.parametrize("report, drop", [
    ("huixt_rx/reports/ihp-sg13g2/huixt_rx/base/6_corners.rpt", "din_hold fast scaled"),
    ("huixt_tx/reports/ihp-sg13g2/huixt_tx/base/6_corners.rpt", "gearbox_hold slow typical"),
    ("huixt_tx/reports/ihp-sg13g2/huixt_tx/base/6_corners.sdc", "set_clock_uncertainty -")])
def test_bench_missing_line_fails(tmp_path, report, drop):
    shutil.copytree(CASES / "ends", tmp_path / "ends")
    path = tmp_path / "ends" / report
    kept = [line for line in path.read_text().splitlines() if not line.startswith(drop)]
    path.write_text("\n".join(kept) + "\n")
    result = bench(tmp_path / "ends")
    assert result.returncode != 0
    assert "flow bench failed" in result.stderr
    assert "din_hold_ns =" not in result.stdout


def test_stop_ends_the_whole_tree():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    flow_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(flow_bench)
    process = subprocess.Popen(["bash", "-c", "sleep 60 & sleep 60 & wait"])
    time.sleep(0.5)
    children = flow_bench.descendants(process.pid)
    assert len(children) == 2
    flow_bench.stop(process)
    time.sleep(0.2)
    assert process.returncode != 0
    for pid in children:
        state = Path(f"/proc/{pid}/stat")
        assert not state.exists() or state.read_text().rsplit(")", 1)[1].split()[0] == "Z"
