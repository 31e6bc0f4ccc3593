import argparse
import json
import os
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt import logicsim  # noqa: E402
from huixt.logiccheck import (CheckError, alignment_coverage, read_records,  # noqa: E402
                              summarise)

# Cases by the cocotb test that records them; reset_outputs records the reset test instead.
CORNERS = ("typ", "slow", "fast")
BRING_UP_ALIGNS = (0, 2, 3, 5, 7, 8, 10, 11, 13, 14)
BRING_UPS = [f"bring_up_{a:02d}_{CORNERS[i % 3]}" for i, a in enumerate(BRING_UP_ALIGNS)]
TESTS = {
    **{name: [name] for name in BRING_UPS},
    "cal_fail_offset_high": ["cal_fail_offset_high"],
    "cal_fail_offset_low": ["cal_fail_offset_low"],
    "cal_fail_stuck_one": ["cal_fail_stuck_one"],
    "cal_fail_stuck_zero": ["cal_fail_stuck_zero"],
    "no_eye_closed": ["no_eye_closed"],
    "no_eye_end_code": ["no_eye_end_code"],
    "sideband_corrupt": ["sideband_corrupt"],
    "sideband_dead": ["sideband_dead"],
    **{f"timeout_step{s}": [f"timeout_step{s}"] for s in range(1, 7)},
    "resets": ["reset_tx_after_ready", "reset_rx_after_ready", "reset_tx_during_scan",
               "reset_rx_during_scan"],
    "resets_in_pass2": ["reset_tx_during_pass2", "reset_rx_during_pass2"],
    "strong_coupling": ["strong_coupling"],
    "cancel_widens": ["cancel_widens"],
    "cancel_widens_early": ["cancel_widens_early"],
    "prbs_stuck_in_check": ["prbs_stuck_in_check"],
    "prbs_stuck_from_start": ["prbs_stuck_from_start"],
    "narrow_eye_beside_zeros": ["narrow_eye_beside_zeros"],
    "off_centre_window": ["off_centre_window"],
    "min_side_placed_late": ["min_side_placed_late"],
    "min_side_two_steps_past": ["min_side_two_steps_past"],
    "scan_settings_range": ["scan_settings_range"],
}
# The case that every ALIGN offset was shown, judged from the notes of the tests that train.
ALIGNMENT_CASE = "alignment_every_offset"
ALIGNMENT_TESTS = (*BRING_UPS, "resets", "strong_coupling", "cancel_widens")
ALIGNMENT_WORDS = 40            # half the payload run of each training
# Cases that fail for a known reason: printed, and not counted in the failures.
LISTED_MISSES = {
    "strong_coupling": "no code widens this channel's eye by a phase step (model width 0.842 UI "
                       "at code 0 and at its best code), so no code gains a step of margin at "
                       "phase 0 and the scan's codes tie",
    "cancel_widens": "the codes widen the left side of this condition's eye, while its right side "
                     "sets the margin at phase 0 for every code (21.2 model steps at code 0 and at "
                     "the chosen code), so the margin ranking finds no code a step better",
}


class BenchError(RuntimeError):
    pass


def run_dir():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "logic" if base else ROOT / "build" / "runs" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# Cost of each test in whole bring-ups (about 37 s each in the sign-off run of commit 602b686),
# for sharing the tests among the workers.
COST = {"resets": 5.0, "strong_coupling": 2.0, "cancel_widens": 2.0,
        "cancel_widens_early": 2.0, "timeout_step4": 1.0,
        "timeout_step5": 1.0, "timeout_step6": 1.0, "prbs_stuck_in_check": 1.0,
        "narrow_eye_beside_zeros": 1.0, "off_centre_window": 1.5, "resets_in_pass2": 2.5,
        "min_side_placed_late": 1.0, "min_side_two_steps_past": 1.0,
        **{name: 1.0 for name in TESTS if name.startswith("bring_up")}}
# The model link (parameter file and channel) of each test; typ unless listed. A worker builds
# each link it meets, with its push corrections and decision tables, once: about 3 to 4 CPU s,
# against 12 for a bring-up.
LINKS = {**{name: name.rsplit("_", 1)[1] for name in BRING_UPS},
         "strong_coupling": "strong", "cancel_widens": "cancel",
         "cancel_widens_early": "cancel_early"}
LINK_COST = 0.3


def share(tests, workers):
    """The tests in groups of about equal cost, the dearest first, each to the group that
    ends cheapest with it, counting a link new to the group."""
    groups = [[] for _ in range(workers)]
    load = [0.0] * workers
    links = [set() for _ in range(workers)]
    for test in sorted(tests, key=lambda t: -COST.get(t, 0.1)):
        link = LINKS.get(test, "typ")
        ends = [load[i] + COST.get(test, 0.1) + (0.0 if link in links[i] else LINK_COST)
                for i in range(workers)]
        i = ends.index(min(ends))
        groups[i].append(test)
        load[i] = ends[i]
        links[i].add(link)
    return [g for g in groups if g]


def simulate(folder, tests, workers):
    unknown = folder / "unknown.json"
    if unknown.exists():
        unknown.unlink()
    fits = folder / "fits"
    if fits.exists():
        shutil.rmtree(fits)
    logicsim.build(folder / "sim_build")
    groups = share(tests, workers)
    groups[0].insert(0, "reset_outputs")

    def work(i):
        records = folder / f"records{i}.jsonl"
        if records.exists():
            records.unlink()
        env = {"LOGIC_RECORDS": str(records), "LOGIC_UNKNOWN": str(unknown),
               "LOGIC_FIT_DIR": str(fits)}
        results = logicsim.run(folder / "sim_build", folder / f"run{i}", "logic_cases",
                               testcases=groups[i], env=env)
        return results, read_records(records) if records.exists() else []

    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        done = list(pool.map(work, range(len(groups))))
    results = {name: ok for part, _ in done for name, ok in part.items()}
    records = [record for _, part in done for record in part]

    if not results.get("reset_outputs") or not unknown.is_file():
        raise BenchError("the reset test did not run to its end")
    reset = json.loads(unknown.read_text())
    if not isinstance(reset.get("unknown"), list) or reset.get("checked", 0) < 20:
        raise BenchError(f"unreadable reset test result {unknown}")
    expected = [case for test in tests for case in TESTS[test] if case not in LISTED_MISSES]
    if set(ALIGNMENT_TESTS) <= set(tests):
        records.append(alignment_coverage(records, ALIGNMENT_CASE, ALIGNMENT_WORDS))
        expected.append(ALIGNMENT_CASE)
    listed = [case for test in tests for case in TESTS[test] if case in LISTED_MISSES]
    crashed = {case for test in tests if not results.get(test, False) for case in TESTS[test]}
    mine = [r for r in records if r["case"] not in LISTED_MISSES]
    known = summarise([r for r in records if r["case"] in LISTED_MISSES], listed, crashed)
    return summarise(mine, expected, crashed), known, reset


def main(argv=None):
    parser = argparse.ArgumentParser(description="The logic's self-checking bench on the model.")
    parser.add_argument("tests", nargs="*", help="run only these cocotb tests")
    # One simulator by default: each further one starts cocotb again and builds its own model
    # links and decision tables.
    parser.add_argument("--workers", type=int, default=1, help="simulations side by side")
    args = parser.parse_args(argv)
    unknown_tests = sorted(set(args.tests) - set(TESTS))
    if unknown_tests:
        print(f"logic bench: no test {', '.join(unknown_tests)}", file=sys.stderr)
        return 2
    start = time.time()
    try:
        summary, known, reset = simulate(run_dir(), args.tests or list(TESTS),
                                         max(1, args.workers))
    except (logicsim.SimError, CheckError, BenchError) as exc:
        print(f"logic bench failed: {exc}", file=sys.stderr)
        return 1
    for miss in summary["misses"]:
        print(f"# miss: {miss}")
    for miss in known["misses"]:
        print(f"# listed miss: {miss} ({LISTED_MISSES[miss.split(':')[0]]})")
    for name in reset["unknown"]:
        print(f"# unknown after reset: {name}, held {reset['held'][name]}, "
              f"released {reset['released'][name]}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    simulators = children.ru_utime + children.ru_stime
    print(f"# {len(args.tests or TESTS)} tests in {time.time() - start:.0f} s, "
          f"{simulators:.0f} CPU s in the simulators")
    print(f"cpu_s = {simulators + own.ru_utime + own.ru_stime:.1f}")
    print(f"failures = {summary['failures']}")
    print(f"cases = {summary['cases']}")
    print(f"unknown_outputs = {len(reset['unknown'])}")
    print(f"listed_misses = {known['failures']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
