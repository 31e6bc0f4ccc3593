import argparse
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from huixt.flowreport import (CHECKS, END_CHECKS, FlowReportError, din_hold, gearbox,  # noqa: E402
                              read_end, summarise)

ENDS = ("huixt_tx", "huixt_rx")


def run_dir():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "flow" if base else ROOT / "build" / "runs" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def descendants(pid):
    children = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except OSError:
            continue
        children.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    found, queue = [], [pid]
    while queue:
        for child in children.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


# signoff counts a command bench as one core, so the flow keeps to three threads while huixt_tx runs
# and two after it.
THREADS = {"huixt_rx": 2, "huixt_tx": 1}


def stop(process):
    # The flow stays in the bench's process group, so that signoff's time-out reaches OpenROAD too.
    # Here only this end's own tree is stopped.
    for pid in [process.pid, *descendants(process.pid)]:
        try:
            os.kill(pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
    process.wait()


def run_ends(folder, ends):
    """Both ends side by side, a failed end stopping the other."""
    flows = {}
    for end in ends:
        work = folder / end
        # A stale folder would let make skip stages and leave old reports to be read.
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        with open(folder / f"{end}.log", "w") as log:
            flows[end] = subprocess.Popen(["flow/run_flow.sh", end, str(work)], cwd=ROOT,
                                          stdout=log, stderr=subprocess.STDOUT,
                                          env=os.environ | {"FLOW_THREADS": str(THREADS[end])})
    failed = []
    while not failed and any(process.poll() is None for process in flows.values()):
        time.sleep(5)
        failed = [end for end, process in flows.items() if process.poll() not in (None, 0)]
    for process in flows.values():
        if process.poll() is None:
            stop(process)
    if failed:
        for end in failed:
            tail = (folder / f"{end}.log").read_text()[-2000:]
            print(f"# {end} flow log ends:\n{tail}", file=sys.stderr)
        raise FlowReportError(f"the flow of {', '.join(failed)} failed (see {folder})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Both ends of the logic through the stock flow.")
    parser.add_argument("--reports", type=Path,
                        help="read a finished folder with one subfolder an end instead of running")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        if args.reports:
            folder = args.reports.resolve()
        else:
            folder = run_dir()
            run_ends(folder, ENDS)
        ends = [read_end(folder / end, end) for end in ENDS]
        figures = summarise(ends)
        by_name = {end["end"]: end for end in ends}
        figures |= din_hold(by_name["huixt_rx"]) | gearbox(by_name["huixt_tx"])
    except (FlowReportError, OSError) as exc:
        print(f"flow bench failed: {exc}", file=sys.stderr)
        return 1

    # EACH END
    for end in ends:
        name = end["end"]
        slacks = end["slacks"]
        for check in END_CHECKS.get(name, CHECKS):
            for corner in ("slow", "fast"):
                print(f"{name}_{check}_{corner}_ns = {slacks[(check, corner, 'typical')]:.3f}")
                print(f"{name}_{check}_{corner}_scaled_rc_ns = "
                      f"{slacks[(check, corner, 'scaled')]:.3f}")
        for check, value in sorted(end.get("uncertainty", {}).items()):
            print(f"{name}_gearbox_{check}_uncertainty_ns = {value:.3f}")
        print(f"{name}_route_violations = {end['violations']}")
        print(f"{name}_antenna_nets = {end['antenna_nets']}")
        print(f"{name}_cells = {end['cells']}")
        print(f"{name}_derate_pct = {min(end['derate'].values()):.2f}")
        for stage, (cpu, _) in end["stages"].items():
            print(f"{name}_{stage}_cpu_min = {cpu / 60:.2f}")
        print(f"{name}_cpu_min = {sum(cpu for cpu, _ in end['stages'].values()) / 60:.2f}")
        print(f"{name}_wall_min = {sum(wall for _, wall in end['stages'].values()) / 60:.2f}")

    # BOTH ENDS
    print(f"# worst setup at {figures['setup_at']}, worst hold at {figures['hold_at']}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    if not args.reports:
        print(f"wall_min = {(time.time() - start) / 60:.2f}")
        print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    print(f"# din hold worst at huixt_rx {figures['din_hold_at']}")
    print(f"din_hold_ns = {figures['din_hold_ns']:.3f}")
    print(f"gearbox_hold_ns = {figures['gearbox_hold_ns']:.3f}")
    print(f"gearbox_setup_ns = {figures['gearbox_setup_ns']:.3f}")
    print(f"gearbox_clk_word_late_ns = {figures['gearbox_clk_word_late_ns']:.3f}")
    print(f"gearbox_clk_word_early_ns = {figures['gearbox_clk_word_early_ns']:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
