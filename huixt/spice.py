from __future__ import annotations

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"


class SpiceError(RuntimeError):
    """A simulation that failed or whose output cannot be trusted."""


def pdk_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    p = Path(root) / KIT / "libs.tech" / "ngspice"
    if not p.is_dir():
        raise SpiceError(f"no ngspice models at {p}")
    return p


def corners() -> dict:
    """The corners of the locked limits file, by name."""
    with open(ROOT / "signoff" / "huixt.limits.toml", "rb") as f:
        data = tomllib.load(f)
    return {c["name"]: c for c in data["corner"]}


def corner_name() -> str:
    return os.environ.get("SIGNOFF_CORNER", "typ")


def corner_vdd() -> float:
    v = os.environ.get("SIGNOFF_VDD")
    return float(v) if v else float(corners()[corner_name()]["vdd"])


def corner_temp() -> float:
    t = os.environ.get("SIGNOFF_TEMP")
    return float(t) if t else float(corners()[corner_name()]["temp"])


def header_text(corner: str | None = None) -> str:
    """The corner header: signoff's own file when run under signoff, else the same
    library lines written from the limits file."""
    h = os.environ.get("SIGNOFF_HEADER")
    if h and corner is None:
        return Path(h).read_text()
    name = corner or corner_name()
    c = corners()[name]
    m = pdk_models() / "models"
    proc = c["process"]
    res = {"tt": "typ"}.get(proc, c.get("res", "typ"))
    cap = {"tt": "typ"}.get(proc, c.get("cap", "typ"))
    hbt = {"tt": "typ"}.get(proc, c.get("hbt", "typ"))
    return "\n".join([
        f"* {name}",
        f".lib {m}/cornerMOSlv.lib mos_{proc}",
        f".lib {m}/cornerMOShv.lib mos_{proc}",
        f".lib {m}/cornerRES.lib res_{res}",
        f".lib {m}/cornerCAP.lib cap_{cap}",
        f".lib {m}/cornerHBT.lib hbt_{hbt}",
        f".lib {m}/cornerDIO.lib dio_{proc}",
        f".include {m}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


def netlist_text(cells: list[str]) -> str:
    """The cells' netlists: signoff's file when run under signoff, else cells/NAME.spice."""
    n = os.environ.get("SIGNOFF_NETLIST")
    if n:
        return Path(n).read_text()
    parts = []
    for c in cells:
        p = ROOT / "cells" / f"{c}.spice"
        if not p.exists():
            raise SpiceError(f"no netlist for cell {c}: {p}")
        parts.append(p.read_text())
    return "\n".join(parts)


def run_dir(name: str) -> Path:
    """One folder per run: under $SIGNOFF_DIR when signoff runs the bench, else build/runs/."""
    base = os.environ.get("SIGNOFF_DIR")
    d = Path(base) / name if base else ROOT / "build" / "runs" / corner_name() / name
    d.mkdir(parents=True, exist_ok=True)
    return d


def spiceinit() -> str:
    osdi = pdk_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / f}")
    return "\n".join(lines) + "\n"


# "singular" alone: KLU words it "KLU Matrix is SINGULAR" and "Singular Node", Sparse
# "singular matrix"
_ERR = re.compile(r"^\s*(error|fatal)\b|could not find|unknown subckt|singular|"
                  r"timestep too small|no such vector|simulation\(s\) aborted", re.I)
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)")


def log_failures(text: str, may_fail: tuple[str, ...] = ()) -> list[str]:
    """The lines of an ngspice log that mark a failed or untrustworthy run."""
    return [ln for ln in text.splitlines() if _ERR.search(ln)
            and not any(m in ln for m in may_fail)]


def run(deck: str, folder: Path, name: str = "deck", timeout: int = 1800,
        may_fail: tuple[str, ...] = (), usage: dict | None = None) -> dict[str, float]:
    """Write deck into folder, run ngspice in batch mode there, return the
    `name = value` lines it printed.  Raise SpiceError on any failure. A usage dict
    receives the run's own CPU time (cpu_s) and the counts of a `rusage` in the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    sp = folder / f"{name}.sp"
    sp.write_text(deck)
    log = folder / f"{name}.log"
    code, out, cpu = _batch(sp, timeout)
    log.write_text(out)
    if code != 0:
        raise SpiceError(f"ngspice exit {code} on {sp}; see {log}")
    bad = log_failures(out, may_fail)
    if bad:
        raise SpiceError(f"ngspice reported a failure on {sp}: {bad[0].strip()} (log {log})")
    if usage is not None:
        usage["cpu_s"] = cpu
        usage.update(statistics(out))
    vals: dict[str, float] = {}
    for ln in out.splitlines():
        m = _MEAS.match(ln)
        if m:
            try:
                vals[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return vals


def _batch(sp: Path, timeout: int) -> tuple[int, str, float]:
    """ngspice -b on one deck: exit code, stdout and stderr, and the CPU time of that process
    alone (os.wait4), which the children's total cannot give while two runs overlap."""
    import tempfile
    import threading
    with (tempfile.TemporaryFile("w+", errors="replace") as stdout,
          tempfile.TemporaryFile("w+", errors="replace") as stderr):
        try:
            proc = subprocess.Popen(["ngspice", "-b", sp.name], cwd=sp.parent, stdout=stdout,
                                    stderr=stderr)
        except FileNotFoundError as e:
            raise SpiceError("ngspice is not installed") from e
        expired = threading.Event()

        def stop():
            expired.set()
            proc.kill()
        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            _, status, rusage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
        if expired.is_set():
            raise SpiceError(f"ngspice timed out after {timeout} s on {sp}")
        stdout.seek(0)
        stderr.seek(0)
        text = stdout.read() + "\n" + stderr.read()
    return proc.returncode, text, rusage.ru_utime + rusage.ru_stime


_STATISTICS = {"Total iterations": "iterations", "Transient iterations": "tran_iterations",
               "Accepted timepoints": "points", "Rejected timepoints": "rejected"}


def statistics(text: str) -> dict[str, int]:
    """Iteration and time point counts that `rusage all` prints, by short name."""
    out = {}
    for ln in text.splitlines():
        key, _, value = ln.partition("=")
        if key.strip() in _STATISTICS:
            try:
                out[_STATISTICS[key.strip()]] = int(float(value))
            except ValueError:
                pass
    return out


def read_wrdata(path: Path, names: list[str], min_rows: int = 2):
    """Read an ngspice `wrdata` file (x y pairs per vector, one line per point) into
    a dict of numpy arrays keyed 'time' (the scale, also a frequency) and the given vector
    names. A missing or garbled file, a column count that doesn't fit the names, fewer rows
    than min_rows or a non-finite value raises SpiceError."""
    import numpy as np
    if not Path(path).exists():
        raise SpiceError(f"missing waveform file {path}")
    try:
        a = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise SpiceError(f"cannot parse waveform file {path}: {e}") from e
    if a.shape[1] != 2 * len(names) or a.shape[0] < min_rows:
        raise SpiceError(f"{path}: {a.shape[1]} columns for {len(names)} vectors, "
                         f"{a.shape[0]} rows")
    if not np.all(np.isfinite(a)):
        raise SpiceError(f"{path}: non-finite value")
    out = {"time": a[:, 0]}
    for i, n in enumerate(names):
        out[n] = a[:, 2 * i + 1]
    return out


def emit(name: str, value: float) -> None:
    """Print one figure the way signoff reads it."""
    print(f"{name} = {value:.6g}", flush=True)


class Session:
    """One ngspice process in pipe mode on a deck with an empty control block. Each step sends
    commands to the one parsed circuit and waits for its end; its output is checked as run()
    checks a whole log. Use it as a context manager so that ngspice is always stopped."""

    def __init__(self, deck: str, folder: Path, name: str = "session", timeout: int = 1800):
        import queue
        import threading
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit())
        sp = folder / f"{name}.sp"
        sp.write_text(deck)
        self.log = folder / f"{name}.log"
        self.log.write_text("")
        self.timeout = timeout
        self.count = 0
        try:
            self.proc = subprocess.Popen(["ngspice", "-p", sp.name], cwd=folder, text=True,
                                         stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                         stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError as e:
            raise SpiceError("ngspice is not installed") from e
        self.lines: queue.Queue = queue.Queue()

        def pump():
            for line in self.proc.stdout:
                self.lines.put(line)
            self.lines.put(None)
        threading.Thread(target=pump, daemon=True).start()
        try:
            self.step([])
        except SpiceError:
            self.close()
            raise

    def step(self, commands: list[str]) -> str:
        """Run the commands; SpiceError when ngspice stops, times out or reports a failure."""
        import queue
        import time
        self.count += 1
        mark = f"STEP_DONE_{self.count}"
        try:
            self.proc.stdin.write("".join(c + "\n" for c in commands) + f"echo {mark}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as e:
            raise SpiceError(f"ngspice stopped before step {self.count}; see {self.log}") from e
        out, end = [], time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, end - time.monotonic()))
            except queue.Empty:
                self._save(out)
                raise SpiceError(f"ngspice timed out after {self.timeout} s in step {self.count}")
            if line is None:
                self._save(out)
                raise SpiceError(f"ngspice stopped in step {self.count}; see {self.log}")
            out.append(line)
            if line.strip() == mark:
                break
        text = self._save(out)
        bad = log_failures(text)
        if bad:
            raise SpiceError(f"ngspice reported a failure in step {self.count}: "
                             f"{bad[0].strip()} (log {self.log})")
        return text

    def _save(self, out: list[str]) -> str:
        text = "".join(out)
        with self.log.open("a") as f:
            f.write(text)
        return text

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
                self.proc.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
