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


RC = """* rc
V1 a 0 PWL(0 0 1n 0 1.01n 1)
R1 a b 1k
C1 b 0 1p
.control
.endc
.end
"""


def test_session_runs_steps_on_one_circuit(tmp_path):
    with spice.Session(RC, tmp_path, "rc") as s:
        s.step(["tran 10p 3n", "wrdata first.dat v(b)", "destroy all"])
        s.step(["alter r1 = 2k", "tran 10p 3n", "wrdata second.dat v(b)", "destroy all"])
    first = spice.read_wrdata(tmp_path / "first.dat", ["b"])
    second = spice.read_wrdata(tmp_path / "second.dat", ["b"])
    # 1 ns RC against 2 ns: 1 - exp(-2) and 1 - exp(-1) at 3 ns
    assert abs(first["b"][-1] - 0.8647) < 0.01
    assert abs(second["b"][-1] - 0.6321) < 0.01


def test_session_step_with_an_error_fails(tmp_path):
    import pytest
    with spice.Session(RC, tmp_path, "rc") as s:
        with pytest.raises(spice.SpiceError):
            s.step(["tran 10p 3n", "wrdata x.dat v(nothere)"])


def test_session_on_a_broken_deck_fails(tmp_path):
    import pytest
    with pytest.raises(spice.SpiceError):
        with spice.Session(RC.replace("C1 b 0 1p", "X1 b 0 nosuchcell"), tmp_path, "rc"):
            pass


RUSAGE = """Total iterations = 7745
Transient iterations = 6538
Circuit Equations = 1388
Accepted timepoints = 1603
Rejected timepoints = 344
Total analysis time (seconds) = 59.863
"""


def test_statistics_read_the_rusage_counts():
    assert spice.statistics(CLEAN + RUSAGE) == {"iterations": 7745, "tran_iterations": 6538,
                                                "points": 1603, "rejected": 344}
    assert spice.statistics(CLEAN) == {}
    assert spice.statistics("Accepted timepoints = many\n") == {}


def test_batch_run_gives_its_own_cpu_and_counts(tmp_path):
    usage = {}
    deck = RC.replace(".control\n", ".control\ntran 10p 3n\nrusage all\n")
    spice.run(deck, tmp_path, "rc", usage=usage)
    assert usage["cpu_s"] >= 0.0
    assert usage["points"] > 100 and usage["tran_iterations"] >= usage["points"]
    assert usage["iterations"] > usage["tran_iterations"]


def test_batch_run_that_fails_or_outlasts_its_time_fails(tmp_path):
    import pytest
    with pytest.raises(spice.SpiceError, match="reported a failure"):
        spice.run(RC.replace(".control\n", ".control\ntran 10p 3n\nwrdata x.dat v(nothere)\n"),
                  tmp_path, "rc")
    with pytest.raises(spice.SpiceError, match="timed out"):
        spice.run(RC.replace(".control\n", ".control\ntran 1f 1u\n"), tmp_path, "rc", timeout=1)
