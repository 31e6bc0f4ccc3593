import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_DIR = ROOT / "tests" / "logic"
TOP = "huixt_logic_top"
RTL_TOPS = ("huixt_tx.sv", "huixt_rx.sv")


class SimError(RuntimeError):
    """The logic simulation could not be built or run."""


def rtl_sources(rtl_dir=None):
    rtl_dir = Path(rtl_dir or ROOT / "rtl")
    missing = [name for name in RTL_TOPS if not (rtl_dir / name).is_file()]
    if missing:
        raise SimError(f"RTL missing in {rtl_dir}: {', '.join(missing)}")
    return sorted(rtl_dir.glob("*.sv"))


def build(build_dir, rtl_dir=None):
    """Compile the bench top and the RTL with Icarus into a fresh build_dir."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimError("iverilog or vvp not found on PATH")
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir)
    # The runner keeps the options of an old build folder, so it is always started empty.
    if build_dir.exists():
        shutil.rmtree(build_dir)
    sources = [BENCH_DIR / f"{TOP}.sv", *rtl_sources(rtl_dir)]
    runner = get_runner("icarus")
    log = build_dir.parent / f"{build_dir.name}.log"
    build_dir.parent.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1ps"), log_file=log)
    except (SystemExit, Exception) as exc:
        raise SimError(f"Icarus build failed ({exc}); see {log}") from None


def run(build_dir, test_dir, module, testcases=None, env=None, seed=1):
    """Run cocotb tests of `module` (tests/logic) on a built bench and return {test name:
    passed}. Each call has its own runner, so calls may run side by side."""
    from cocotb_tools.runner import get_runner

    test_dir = Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    home = test_dir / "home"
    home.mkdir(exist_ok=True)
    extra = {
        "HOME": str(home),
        "PYTHONHASHSEED": "0",
        "OMP_NUM_THREADS": "1",
        "OPENBLAS_NUM_THREADS": "1",
        # cocotb hands every imported module to pytest's assertion rewriting by default, about
        # 6 CPU s a simulator; the bench modules check through their records, not assert.
        "COCOTB_REWRITE_ASSERTION_FILES": "",
    }
    extra.update(env or {})
    xml = test_dir / "results.xml"
    if xml.exists():
        xml.unlink()
    log = test_dir / "sim.log"
    # The runner hands the simulator this process's sys.path as PYTHONPATH.
    for path in (str(BENCH_DIR), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        get_runner("icarus").test(
            test_module=module, hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
            build_dir=build_dir, test_dir=test_dir, testcase=testcases, extra_env=extra,
            results_xml=str(xml), seed=seed, log_file=log)
    except (SystemExit, Exception) as exc:
        raise SimError(f"simulation of {module} failed ({exc}); see {log}") from None
    return read_results(xml)


def read_results(xml):
    xml = Path(xml)
    if not xml.is_file():
        raise SimError(f"no cocotb results at {xml}")
    try:
        tree = ET.parse(xml)
    except ET.ParseError as exc:
        raise SimError(f"unreadable cocotb results {xml}: {exc}") from None
    results = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        results[case.get("name")] = not failed and case.find("skipped") is None
    if not results:
        raise SimError(f"cocotb ran no test ({xml})")
    return results

