"""The sizing-table generator's parser and measurements (tables/sweep.py)."""
import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("sweep", ROOT / "tables" / "sweep.py")
sw = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sw)

KNOWN = (ROOT / "tests" / "cases" / "table_known.txt").read_text()


# ---------------------------------------------------------------- parser
def test_reads_known_lines():
    t = sw.parse_table(KNOWN)
    assert len(t["rows"]) == 3
    r = t["rows"][0]
    assert r["corner"] == "typ" and r["l_um"] == 0.13
    assert r["gm_id"] == pytest.approx(10.141) and r["id_w"] == pytest.approx(2.0891e-05)
    assert t["rows"][1]["corner"] == "slow" and t["rows"][1]["gm_id"] == pytest.approx(19.417)
    p = t["rows"][2]                       # keyed by the second section's columns
    assert p["device"] == "pmos" and p["bias"] == "mid" and p["ron_w"] == pytest.approx(35258.1)
    assert t["columns"][-1] == "rds_w"


@pytest.mark.parametrize("bad", [
    KNOWN.replace("17.93", "17.93 4.0"),                 # one field too many
    KNOWN.replace("  20.98", ""),                         # one field too few
    KNOWN.replace("2.0891e-05", "2.0891e-O5"),            # letter O for zero
    KNOWN.replace("1.303", "nan"),                        # not finite
    KNOWN.replace(sw.HEADER, "# hand-written table"),     # not generated
    KNOWN.replace("# columns: corner l_um", "# corner l_um"),  # row before any column line
    sw.HEADER + "\n# columns: corner x\n",                # no rows
    "",                                                   # empty file
])
def test_garbled_tables_fail(bad):
    with pytest.raises(sw.TableError):
        sw.parse_table(bad)


# ---------------------------------------------------------------- measurements
T = np.linspace(0, 1e-9, 1001)                           # 1 ps steps


def ramp(t0, t1, v0, v1):
    return np.interp(T, [0, t0, t1, 1e-9], [v0, v0, v1, v1])


def test_crossing_known_times_and_direction():
    up = ramp(200e-12, 300e-12, 0.0, 1.2)                # 0.6 V at 250 ps
    dn = ramp(400e-12, 600e-12, 1.2, 0.0)                # 0.6 V at 500 ps
    assert sw.crossing(T, up, 0.6, rising=True) == pytest.approx(250e-12, abs=1e-15)
    assert sw.crossing(T, dn, 0.6, rising=False) == pytest.approx(500e-12, abs=1e-15)
    with pytest.raises(sw.TableError):
        sw.crossing(T, up, 0.6, rising=False)            # the wrong edge is never found
    with pytest.raises(sw.TableError):
        sw.crossing(T, up, 0.6, rising=True, after=300e-12)
    with pytest.raises(sw.TableError):
        sw.crossing(T[:10], up, 0.6, rising=True)        # garbled: lengths differ


def test_edge_delay_and_transition_of_an_inverting_stage():
    vin = ramp(100e-12, 140e-12, 0.0, 1.2)               # in rises, mid at 120 ps
    vout = ramp(150e-12, 250e-12, 1.2, 0.0)              # out falls, mid at 200 ps, 20-80 % in 60 ps
    d, tt = sw.edge(T, vin, vout, 1.2, in_rising=True)
    assert d == pytest.approx(80e-12, abs=1e-15)
    assert tt == pytest.approx(60e-12, abs=1e-15)
    with pytest.raises(sw.TableError):                   # asking for the other edge fails
        sw.edge(T, vin, vout, 1.2, in_rising=False)
    # a slower output edge in the other direction gives the larger delay, in either order
    vin2 = ramp(100e-12, 140e-12, 1.2, 0.0)
    vout2 = ramp(150e-12, 350e-12, 0.0, 1.2)             # mid at 250 ps
    d2, tt2 = sw.edge(T, vin2, vout2, 1.2, in_rising=False)
    assert d2 == pytest.approx(130e-12, abs=1e-15) and tt2 == pytest.approx(120e-12, abs=1e-15)


def test_charge_and_sweep_point():
    i = np.where((T >= 100e-12) & (T <= 300e-12), -1e-3, 0.0)   # 1 mA for 200 ps, drawn
    assert sw.charge(T, i, 0, 1e-9) == pytest.approx(-2e-16, rel=0.01)
    with pytest.raises(sw.TableError):
        sw.charge(T, i, 2e-9, 3e-9)                      # empty window
    x = np.arange(0, 0.3001, 0.05)
    assert sw.at(x, 0.3) == 6 and sw.at(x, 0.05) == 1
    with pytest.raises(sw.TableError):
        sw.at(x, 0.07)


def test_device_line_writes_its_diffusions():
    ln = sw.mos("m1", "nmos", "d", "g", "s", "b", 2.0, 0.13)
    assert "sg13_lv_nmos w=2u l=0.13u ng=1" in ln
    assert "as=0.68p ad=0.68p ps=4.68u pd=4.68u" in ln


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_decks_are_built_for_the_corner():
    dc, files = sw.deck_text("slow", 1.14, "dc")
    assert "mos_ss" in dc and ".temp 125" in dc and "dc Vgn 0 1.14" in dc
    assert set(files) == {"gmid_n", "gmid_p", "ron_n", "ron_p", "ron_nm", "ron_pm",
                          "junc_n", "junc_p"}
    tr, files = sw.deck_text("fast", 1.26, "tran")
    assert "mos_ff" in tr and "trnoise" not in tr and list(files) == ["tran"]
    assert tr.count("sg13_lv_nmos") == tr.count("sg13_lv_pmos")   # inverters and ramp devices
