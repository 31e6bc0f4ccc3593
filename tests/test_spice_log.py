import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt import spice  # noqa: E402

CLEAN = """Circuit: * lane bench, run 2: the lane
Using KLU as Direct Linear Solver
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 45211
"""


def test_clean_klu_log_passes():
    assert spice.log_failures(CLEAN) == []


def test_klu_singular_lines_fail():
    for line in ("Warning (ReFactor): KLU Matrix is SINGULAR",
                 "  Singular Node: 1234",
                 "Error: LU Decomposition Failed - SINGULAR"):
        assert spice.log_failures(CLEAN + line + "\n") == [line]


def test_sparse_and_run_failures_fail():
    for line in ("Warning: singular matrix:  check node xlane.xrx.n1",
                 "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
                 "Error: no such vector v(foo)",
                 "ngspice.c: simulation(s) aborted"):
        assert spice.log_failures(CLEAN + line + "\n") == [line]


def test_listed_expected_failure_is_kept_out():
    line = "Error: measure  tdel  :  no such vector"
    assert spice.log_failures(CLEAN + line + "\n", may_fail=("tdel",)) == []
    assert spice.log_failures(CLEAN + line + "\n") == [line]
