import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import lane  # noqa: E402
import lane_xtalk  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TRAINED = CASES / "lane_xtalk_trained.log"
ZERO = CASES / "lane_xtalk_zero.log"


def row(text: str, label: str) -> list[str]:
    line = next(ln for ln in text.splitlines() if ln.startswith(f"| {label} |"))
    return [cell.strip() for cell in line.strip("|").split("|")][1:]


# ---- table
def test_table_known_answer():
    text = lane_xtalk.table(lane_xtalk.read_run(TRAINED), lane_xtalk.read_run(ZERO))
    assert text.splitlines()[0] == "| figure | code 1 / 10 | code 1 / 0 | difference |"
    assert row(text, "eye height at the slicer input (mV)") == ["440.0", "436.0", "4.0"]
    assert row(text, "eye width at the slicer input (UI)") == ["0.800", "0.750", "0.050"]
    assert row(text, "energy (pJ/bit)") == ["6.500", "6.250", "0.250"]
    assert row(text, "victim held high: excursion per aggressor edge, mean (mV)") == ["15.0", "-43.0", "58.0"]
    assert row(text, "victim held low: excursion with both aggressors still, largest (mV)") == ["-4.5", "-4.5", "0.0"]
    assert row(text, "push to aggressor edge at the near-end pads, worst (ps)")[:2] == ["-17.0", "none"]


def test_runs_in_the_wrong_order_fail():
    with pytest.raises(lane_xtalk.TableError):
        lane_xtalk.table(lane_xtalk.read_run(ZERO), lane_xtalk.read_run(TRAINED))


def test_runs_on_other_codes_fail():
    zero = lane_xtalk.read_run(ZERO)
    with pytest.raises(lane_xtalk.TableError):
        lane_xtalk.table(lane_xtalk.read_run(TRAINED), {**zero, "vref_code": 48})


def test_garbled_missing_or_short_output_fails(tmp_path):
    with pytest.raises(lane_xtalk.TableError):
        lane_xtalk.read_run(CASES / "lane_xtalk_garbled.log")
    with pytest.raises(lane_xtalk.TableError):
        lane_xtalk.read_run(CASES / "lane_xtalk_no_such.log")
    short = tmp_path / "short.log"
    short.write_text("\n".join(ln for ln in ZERO.read_text().splitlines()
                               if not ln.startswith("fext_high_worst_mv")) + "\n")
    with pytest.raises(lane_xtalk.TableError):
        lane_xtalk.read_run(short)
    twice = tmp_path / "twice.log"
    twice.write_text(ZERO.read_text() + "errors = 3\n")
    with pytest.raises(lane_xtalk.TableError):
        lane_xtalk.read_run(twice)


def test_main_writes_the_table_and_fails_on_garbled(tmp_path):
    out = tmp_path / "result.md"
    assert lane_xtalk.main([str(TRAINED), str(ZERO), "--out", str(out)]) == 0
    assert "| errors | 0 | 0 | 0 |" in out.read_text()
    assert lane_xtalk.main([str(TRAINED), str(CASES / "lane_xtalk_garbled.log"),
                            "--out", str(tmp_path / "bad.md")]) == 1
    assert not (tmp_path / "bad.md").exists()


# ---- lane bench options
@pytest.mark.parametrize("argv", [["--xt-mag", "16"], ["--xt-mag", "-1"],
                                  ["--codes", str(CASES / "lane_codes_first.json"),
                                   "--blocks-from", str(CASES)]])
def test_lane_options_out_of_range_fail(monkeypatch, argv):
    monkeypatch.setattr(sys, "argv", ["lane.py", *argv])
    with pytest.raises(lane.BenchError):
        lane.main()
