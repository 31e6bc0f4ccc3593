import sys
from pathlib import Path

import pytest

from huixt import logicsim

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic as logic_bench  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="reset_outputs" classname="logic_cases"/>
<testcase name="bring_up_00_typ" classname="logic_cases"><failure message="crash"/></testcase>
<testcase name="sideband_dead" classname="logic_cases"><skipped/></testcase>
</testsuite></testsuites>
"""


def test_missing_rtl_fails(tmp_path):
    (tmp_path / "huixt_tx.sv").write_text("module huixt_tx; endmodule\n")
    with pytest.raises(logicsim.SimError, match="huixt_rx.sv"):
        logicsim.rtl_sources(tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logicsim.SimError, match="iverilog"):
        logicsim.build(tmp_path / "sim_build")


def test_results_read(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text(RESULTS)
    assert logicsim.read_results(xml) == {"reset_outputs": True, "bring_up_00_typ": False,
                                          "sideband_dead": False}


@pytest.mark.parametrize("text", [None, "<testsuites><testsuite", "<testsuites/>"])
def test_results_missing_or_garbled(tmp_path, text):
    xml = tmp_path / "results.xml"
    if text is not None:
        xml.write_text(text)
    with pytest.raises(logicsim.SimError):
        logicsim.read_results(xml)


def test_share_balances_and_keeps_every_test():
    tests = list(logic_bench.TESTS)
    groups = logic_bench.share(tests, 4)
    assert sorted(t for g in groups for t in g) == sorted(tests)
    loads = [sum(logic_bench.COST.get(t, 0.1) for t in g) for g in groups]
    assert max(loads) - min(loads) <= 1.0
    assert logic_bench.share(["timeout_step1"], 4) == [["timeout_step1"]]


def test_unknown_test_name_refused():
    assert logic_bench.main(["no_such_case"]) == 2


def test_listed_misses_are_bench_cases_with_reasons():
    cases = {case for names in logic_bench.TESTS.values() for case in names}
    assert logic_bench.LISTED_MISSES and set(logic_bench.LISTED_MISSES) <= cases
    assert all(len(reason) > 20 for reason in logic_bench.LISTED_MISSES.values())
    assert "cancel_widens_early" not in logic_bench.LISTED_MISSES


def test_trainings_lock_at_every_align_offset_once():
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import logic_cases

    aligns = [*logic_cases.BRING_UP_ALIGNS, *logic_cases.RESET_ALIGNS,
              *(align for align, _ in logic_cases.SCAN_ALIGNS.values())]
    assert sorted(aligns) == list(range(16))
    assert logic_bench.BRING_UP_ALIGNS == logic_cases.BRING_UP_ALIGNS
    assert logic_bench.BRING_UPS == [logic_cases.alignment_name(a)
                                     for a in logic_cases.BRING_UP_ALIGNS]
    assert set(logic_bench.ALIGNMENT_TESTS) <= set(logic_bench.TESTS)
    assert [logic_cases.lane_offset(a, 1) for a in (0, 5, 13)] == [8, 13, 5]


def test_share_keeps_a_links_tests_together(monkeypatch):
    monkeypatch.setattr(logic_bench, "COST", {"a1": 1.0, "b1": 1.0, "b2": 0.1, "a2": 0.1})
    monkeypatch.setattr(logic_bench, "LINKS", {"a1": "a", "a2": "a", "b1": "b", "b2": "b"})
    groups = logic_bench.share(["a1", "b1", "b2", "a2"], 2)
    assert sorted(sorted(g) for g in groups) == [["a1", "a2"], ["b1", "b2"]]


def test_share_of_the_calibration_bench_one_training_a_worker():
    tests = ["bring_up_00_typ", "bring_up_02_slow", "bring_up_03_fast"]
    assert sorted(logic_bench.share(tests, 3)) == [[t] for t in sorted(tests)]
