import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import crossed  # noqa: E402


@pytest.fixture(autouse=True)
def kit(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_header_takes_process_and_passives_apart():
    h = crossed.header_text("ss_hot_bcs").splitlines()
    assert any(ln.endswith("cornerMOSlv.lib mos_ss") for ln in h)
    assert any(ln.endswith("cornerDIO.lib dio_ss") for ln in h)
    assert any(ln.endswith("cornerRES.lib res_bcs") for ln in h)
    assert any(ln.endswith("cornerCAP.lib cap_bcs") for ln in h)
    assert ".temp 125" in h and ".param vdd=1.14" in h


def test_header_cold_fast_with_worst_passives():
    h = crossed.header_text("ff_cold_wcs")
    assert "mos_ff" in h and "res_wcs" in h and "hbt_wcs" in h
    assert ".temp -40" in h and ".param vdd=1.26" in h
    assert "mos_ss" not in h and "res_bcs" not in h


def test_unknown_crossing_fails():
    with pytest.raises(crossed.CrossedError):
        crossed.header_text("nokit_corner")


def test_figures_read_and_skip_other_lines():
    f = crossed.figures("# txdrv at ss_cold\nskew_gate_ps = 24.07\nnoise line\nerrors = 0\n")
    assert f == {"skew_gate_ps": 24.07, "errors": 0.0}


def test_garbled_figure_is_not_read():
    assert crossed.figures("span_pct = 2x.5\nsteps =\n") == {}


def test_unknown_bench_exits_non_zero():
    assert crossed.main(["nobench"]) == 2
    assert crossed.main(["txdrv", "--at", "tt_nowhere"]) == 2


CELLS = ROOT / "tests" / "cases" / "crossed_cells"


def test_drawn_netlist_takes_the_extracted_cell(tmp_path):
    text = crossed.drawn_netlist(tmp_path / "cells.spice", CELLS / "library.toml", CELLS).read_text()
    assert "R1 A Y 1k" in text                          # alpha's schematic
    assert "R1 A n1 1.9k" in text and "R1 A Y 2k" not in text
    assert text.index(".subckt alpha") < text.index(".subckt beta")


@pytest.mark.parametrize("config", ["missing.toml", "nolibrary.toml", "absent.toml"])
def test_drawn_netlist_without_every_cell_fails(tmp_path, config):
    with pytest.raises(crossed.CrossedError):
        crossed.drawn_netlist(tmp_path / "cells.spice", CELLS / config, CELLS)
    assert not (tmp_path / "cells.spice").exists()


def test_blocks_bench_runs_on_the_extracted_slicer():
    assert crossed.EXTRACTED <= set(crossed.BENCHES)
    assert "blocks" in crossed.EXTRACTED
