import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
RUN = CASES / "run"
sys.path.insert(0, str(ROOT))

from huixt import datasheet, runfiles  # noqa: E402
from huixt.runfiles import Row, RunError  # noqa: E402


def row(name, low=None, high=None, unit="mV", figure=None, corners=("typ", "slow", "fast"), **kw):
    return Row(name=name, figure=figure or f"blocks.{name}", about=name, locked=True, low=low,
               high=high, unit=unit, corners=list(corners), **kw)


def values():
    return runfiles.read_values(RUN / "huixt" / "spec" / "values.csv")


def judged(r, status=None, figures=None):
    return datasheet.judge(r, "huixt", values(), status or {}, figures or {}, RUN)


# WORST OF

@pytest.mark.parametrize("order", [[3.0, 5.0], [5.0, 3.0]])
def test_worst_of_an_upper_limit_is_the_largest(order):
    assert runfiles.worst(row("r", high=12), order) == 5.0


@pytest.mark.parametrize("order", [[448.3, 421.0], [421.0, 448.3]])
def test_worst_of_a_lower_limit_is_the_smallest(order):
    assert runfiles.worst(row("r", low=180), order) == 421.0


@pytest.mark.parametrize("order", [[-7.0, 6.5], [6.5, -7.0]])
def test_worst_of_two_sides_is_the_nearest_bound(order):
    assert runfiles.worst(row("r", low=-10, high=10), order) == -7.0


@pytest.mark.parametrize("order", [[-9.0, 4.0], [4.0, -9.0]])
def test_worst_without_a_limit_is_the_largest_magnitude(order):
    assert runfiles.worst(row("r"), order) == -9.0


def test_samples_pick_their_worst_in_both_orders():
    j = judged(row("offset_residual", high=12, figure="slicer.residual_mv"))
    # typ holds 3 then 5, slow 6 then 2
    assert j.figures["typ"] == 5.0 and j.where["typ"] == "sample 2"
    assert j.figures["slow"] == 6.0 and j.where["slow"] == "sample 1"
    assert j.worst == 6.0 and j.verdict == "met"


def test_raw_offset_is_judged_by_its_size():
    j = judged(row("offset_raw", figure="slicer.raw_mv", corners=("typ", "slow")))
    assert j.figures == {"typ": -9.0, "slow": -8.0}
    assert j.verdict == "measured"


def test_statistic_row_takes_its_own_line():
    j = judged(row("offset_raw_sigma", figure="slicer.raw_mv", corners=("typ",),
                   statistic="sigma"))
    assert j.figures == {"typ": 6.5}


# KNOWN FIGURE, CORNER AND TAG

def test_known_figure_lands_in_its_row_corner_and_tag():
    j = judged(row("eye_height", low=180, figure="blocks.eye_height_mv"),
               {"eye_height": "pass"}, {"spec.eye_height": {"value": 421.025}})
    assert j.figures == {"typ": 448.292, "slow": 421.025, "fast": 476.921}
    assert j.worst == 421.025 and j.verdict == "met"
    tag, source = j.tags["slow"]
    assert tag == "model" and "extracted slicer" in source and "blocks bench" in source


def test_tags_follow_what_the_bench_simulated():
    xtalk = row("xtalk_span", figure="xtalk.span_pct")
    slicer = row("offset_residual", figure="slicer.residual_mv")
    lane = row("prbs_typ", figure="lane.errors")
    logic = row("logic_bench", figure="logic.failures")
    drawn = row("slicer_resolve_drawn", figure="slicer.resolve_ps")
    assert datasheet.bench_tag(RUN, "huixt", xtalk, "typ")[0] == "schematic"
    assert datasheet.bench_tag(RUN, "huixt", slicer, "typ")[0] == "extracted layout"
    # the lane's cells.spice here holds a schematic slicer (with its wire loads)
    assert datasheet.bench_tag(RUN, "huixt", lane, "typ")[0] == "schematic"
    assert datasheet.bench_tag(RUN, "huixt", logic, "typ")[0] == "model"
    assert datasheet.bench_tag(RUN, "huixt_slicer", drawn, "slow")[0] == "extracted layout"
    # a corner without its own folder takes another corner's netlists; no folder at all is missing
    assert datasheet.bench_tag(RUN, "huixt", xtalk, "fast")[0] == "schematic"
    clock = row("clk_edge", figure="clkrx.edge_ps")
    assert datasheet.bench_tag(RUN, "huixt", clock, "typ")[0] == "missing"
    flow = row("flow_setup", figure="flow.setup_slack_ns")
    assert datasheet.bench_tag(RUN, "huixt", flow, "typ")[0] == "routed layout"


def test_two_sided_row_and_conditions():
    j = judged(row("clk_fanout_skew", low=-10, high=10, unit="ps", figure="clkrx.skew_ps"))
    assert j.figures == {"typ": -7.0, "slow": 3.0, "fast": 6.5} and j.worst == -7.0
    cold = judged(row("clk_fanout_skew_cold", low=-10, high=10, unit="ps",
                      figure="clkrx.skew_ps", corners=("typ",)))
    assert cold.figures == {"typ": -2.5} and cold.where["typ"] == "temp=-40 vdd=1.14"


# MISSING ROWS

def test_absent_row_is_missing_never_met():
    j = judged(row("xtalk_span", low=20, unit="%", figure="xtalk.span_pct"))
    assert j.verdict == "missing" and set(j.figures.values()) == {None}


def test_row_missing_a_corner_is_missing():
    j = judged(row("slicer_resolve", high=550, unit="ps", figure="slicer.resolve_ps"),
               {"slicer_resolve": "fail"})
    assert j.figures["typ"] == 341.273 and j.figures["slow"] is None
    assert j.verdict == "missing"


def test_pass_without_values_raises():
    with pytest.raises(RunError, match="lack"):
        judged(row("slicer_resolve", high=550, unit="ps", figure="slicer.resolve_ps"),
               {"slicer_resolve": "pass"})


def test_verdict_at_odds_with_signoff_raises():
    with pytest.raises(RunError, match="signoff says pass"):
        judged(row("eye_height", low=450, figure="blocks.eye_height_mv"), {"eye_height": "pass"})


def test_worst_at_odds_with_signoff_raises():
    with pytest.raises(RunError, match="worst"):
        judged(row("eye_height", low=180, figure="blocks.eye_height_mv"), {"eye_height": "pass"},
               {"spec.eye_height": {"value": 448.292}})


def test_document_shows_figures_and_missing_rows():
    text = datasheet.build(RUN, "the test run")
    lines = text.splitlines()
    eye = next(line for line in lines if line.startswith("| eye_height:"))
    cells = [c.strip() for c in eye.strip("|").split("|")]
    assert cells[1:4] == ["448.3 mV", "421.0 mV", "476.9 mV"]
    assert cells[5] == "met" and cells[6].startswith("model")
    span = next(line for line in lines if line.startswith("| xtalk_span:"))
    assert "| missing |" in span and "| met |" not in span
    flow = next(line for line in lines if line.startswith("| flow_setup:"))
    assert "missing" in flow
    assert "the test run" in lines[2] and "generated" in lines[2].lower()
    drawn = next(line for line in lines if line.startswith("| slicer_resolve_drawn:"))
    assert "527.0 ps" in drawn and "extracted layout" in drawn


# GEARBOX SKEW

def test_gearbox_skew_states_the_flow_figures():
    text = datasheet.gearbox_skew(RUN, "the test run")
    assert "at most 0.343 ns after clk and at most 2.775 ns before it" in text
    assert "0.250 ns (hold) and 0.300 ns (setup)" in text
    assert "the test run" in text
    assert text in datasheet.build(RUN, "the test run").splitlines()


def test_gearbox_skew_without_a_flow_run_is_missing(tmp_path):
    text = datasheet.gearbox_skew(tmp_path, "x")
    assert "at most missing after clk and at most missing before it" in text


def test_gearbox_skew_garbled_raises(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    log = tmp_path / "run" / "huixt" / "spec" / "flow" / "typ" / "command.log"
    log.write_text(log.read_text().replace("gearbox_clk_word_late_ns = 0.343",
                                           "gearbox_clk_word_late_ns = 0.3.43"))
    with pytest.raises(RunError):
        datasheet.gearbox_skew(tmp_path / "run", "x")


# GARBLED AND MISSING FILES

@pytest.mark.parametrize("name", ["report_truncated.json", "report_no_items.json",
                                  "no_such_report.json"])
def test_bad_report_raises(name):
    with pytest.raises(RunError):
        runfiles.read_report(CASES / name)


@pytest.mark.parametrize("name", ["values_bad_header.csv", "values_not_a_number.csv",
                                  "values_short_line.csv", "values_nan.csv", "no_such_values.csv"])
def test_bad_values_raise(name):
    with pytest.raises(RunError):
        runfiles.read_values(CASES / name)


@pytest.mark.parametrize("name", ["command_garbled.log", "command_empty.log", "no_such.log"])
def test_bad_printed_figures_raise(name):
    with pytest.raises(RunError):
        runfiles.read_printed(CASES / name)


def test_missing_run_fails_the_command(tmp_path):
    out = tmp_path / "datasheet.md"
    assert datasheet.main([str(tmp_path / "nothing"), "--name", "x", "--out", str(out),
                           "--no-plots"]) == 1
    assert not out.exists()


def test_where_fields():
    assert runfiles.parse_where("fast sample 10") == ("fast", 10, None, "")
    assert runfiles.parse_where("slow, sigma of 16 samples") == ("slow", None, "sigma", "")
    assert runfiles.parse_where("typ temp=-40 vdd=1.14") == ("typ", None, None, "temp=-40 vdd=1.14")
    with pytest.raises(RunError):
        runfiles.parse_where("typ; sample")


# PINS AND REGISTERS

def test_every_lane_pin_is_described():
    pins = datasheet.lane_pins(ROOT / "lane" / "lane.spice")
    assert ["WCLK", "out", pins[-4][2]] == pins[-4]


def test_undescribed_lane_pin_raises(tmp_path):
    deck = tmp_path / "lane.spice"
    deck.write_text(".subckt lane D0 D1 NEWPIN\n+ VSS\n.ends\n")
    with pytest.raises(RunError, match="NEWPIN"):
        datasheet.lane_pins(deck)


def test_rtl_ports_take_the_rtl_widths():
    functions = datasheet.port_functions(ROOT / "doc" / "interfaces.md")
    rx = {r[0]: r for r in datasheet.rtl_pins("huixt_rx", functions)}
    assert rx["din"][1:3] == ["input", "8"] and rx["vref_code"][1:3] == ["output", "7"]
    assert rx["pslverr"][3]         # described by huixt_tx's APB rows


def test_registers_of_both_ends():
    regs = datasheet.registers(ROOT / "doc" / "registers.md")
    assert ["0x18", "MODE", "RW", "0"] in regs["huixt_tx"]
    assert ["0x10", "CODES", "RW", "0x0010_1030"] in regs["huixt_rx"]
