import json
import math
from pathlib import Path

PAYLOAD_FIRST = 0x1234
PAYLOAD_STEP = 0x9E37
CAL_DECISIONS = 16
CAL_ONES = 8


class CheckError(ValueError):
    """An input the logic bench's checks cannot judge."""


# ---- PAYLOAD ORDER ----

def payload_index(word):
    """Index k of the payload word PAYLOAD_FIRST + k * PAYLOAD_STEP (mod 2^16)."""
    if not isinstance(word, int) or not 0 <= word < 1 << 16:
        raise CheckError(f"payload word must be a 16-bit integer, not {word!r}")
    inverse = pow(PAYLOAD_STEP, -1, 1 << 16)
    return ((word - PAYLOAD_FIRST) * inverse) & 0xFFFF


class PayloadChecker:
    """Received payload words against the sent sequence: each must follow the one before, and
    the first must be one already sent."""

    def __init__(self):
        self.received = 0
        self.first_index = None
        self.last = None
        self.misses = []

    def take(self, word, sent):
        if self.last is None:
            self.first_index = payload_index(word)
            if self.first_index >= sent:
                self.misses.append(f"first payload word {word:#06x} (index {self.first_index}) "
                                   f"was not sent yet ({sent} sent)")
        elif word != (self.last + PAYLOAD_STEP) & 0xFFFF:
            self.misses.append(f"payload word {self.received}: {word:#06x} after {self.last:#06x}, "
                               f"expected {(self.last + PAYLOAD_STEP) & 0xFFFF:#06x}")
        self.last = word
        self.received += 1


# ---- OFFSET CALIBRATION ----

def _ones_tail(p):
    """Probability of CAL_ONES or more ones in CAL_DECISIONS decisions of probability p."""
    n = CAL_DECISIONS
    return sum(math.comb(n, k) * p ** k * (1 - p) ** (n - k) for k in range(CAL_ONES, n + 1))


def kept_trim_odds(offset, shifts, noise_rms):
    """Probability that calibration keeps each trim code, for a slicer whose threshold at code c
    is offset + shifts[c] above VREF with gaussian noise of noise_rms: code c is kept when it is
    the first to give CAL_ONES or more ones. The last entry is the chance that no code does."""
    values = [offset, noise_rms, *shifts]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise CheckError("offset, noise and trim shifts must be finite numbers")
    if noise_rms <= 0 or len(shifts) != 32:
        raise CheckError("noise must be positive and the trim table must hold 32 codes")
    if any(b > a for a, b in zip(shifts, shifts[1:])):
        raise CheckError("trim shifts must fall with the code")
    odds = []
    none_yet = 1.0
    for shift in shifts:
        p_one = 0.5 * math.erfc((offset + shift) / (noise_rms * math.sqrt(2.0)))
        tail = _ones_tail(p_one)
        odds.append(none_yet * tail)
        none_yet *= 1.0 - tail
    odds.append(none_yet)
    return odds


def expected_trim(offset, shifts, noise_rms, floor=1e-4):
    """The code the slicer implies (most likely kept) and every code kept with odds >= floor.
    A code 0 kept or no code kept is a calibration failure, reported as None."""
    odds = kept_trim_odds(offset, shifts, noise_rms)
    codes = list(range(32)) + [None]
    likely = codes[max(range(33), key=lambda i: odds[i])]
    allowed = {codes[i] for i in range(33) if odds[i] >= floor}
    if 0 in allowed:
        allowed.discard(0)
        allowed.add(None)
    if likely == 0:
        likely = None
    return likely, allowed


# ---- RESULTS ----

def read_records(path):
    """One JSON object a line, each {"case", "checks", "misses"}; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no case records at {path}")
    records = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError as exc:
            raise CheckError(f"{path}:{n}: not a case record ({exc})") from None
        if (not isinstance(record, dict) or not isinstance(record.get("case"), str)
                or not isinstance(record.get("checks"), int) or record["checks"] < 0
                or not isinstance(record.get("misses"), list)):
            raise CheckError(f"{path}:{n}: a case record needs case, checks and misses")
        records.append(record)
    return records


def summarise(records, expected, crashed=()):
    """Bench figures from the case records. A case passes when it recorded at least one check
    and no miss; a case that crashed or left no record counts one failure."""
    by_case = {}
    for record in records:
        if record["case"] in by_case:
            raise CheckError(f"case {record['case']} recorded twice")
        by_case[record["case"]] = record
    failures = 0
    cases = 0
    misses = []
    for name in expected:
        record = by_case.get(name)
        if record is None or name in crashed:
            failures += 1
            misses.append(f"{name}: {'crashed' if name in crashed else 'no record'}")
            continue
        failures += len(record["misses"])
        misses += [f"{name}: {m}" for m in record["misses"]]
        if record["checks"] > 0 and not record["misses"]:
            cases += 1
    unexpected = sorted(set(by_case) - set(expected))
    if unexpected:
        raise CheckError(f"records of unknown cases: {', '.join(unexpected)}")
    return {"failures": failures, "cases": cases, "misses": misses}


def alignment_coverage(records, name, min_words):
    """A case record of its own from the trainings' alignment notes: each ALIGN offset 0..15
    must be locked at READY by a training whose next payload words, at least min_words of them,
    came whole and in order."""
    shown = {}
    for record in records:
        notes = record.get("notes", {})
        entries = notes.get("alignment", []) if isinstance(notes, dict) else None
        if not isinstance(entries, list):
            raise CheckError(f"case {record['case']}: alignment notes must be a list")
        for entry in entries:
            try:
                align, locked = entry["align"], entry["locked"]
                words, out_of_order = entry["words"], entry["out_of_order"]
            except (TypeError, KeyError):
                raise CheckError(f"case {record['case']}: an alignment note needs align, locked, "
                                 f"words and out_of_order") from None
            if (not isinstance(align, int) or not 0 <= align < 16 or not isinstance(locked, bool)
                    or not isinstance(words, int) or not isinstance(out_of_order, int)
                    or words < 0 or not 0 <= out_of_order <= words):
                raise CheckError(f"case {record['case']}: unreadable alignment note {entry}")
            if locked and words >= min_words and out_of_order == 0:
                shown.setdefault(align, []).append(record["case"])
    misses = [f"ALIGN {a} not locked by any training with payload words whole and in order"
              for a in range(16) if a not in shown]
    return {"case": name, "checks": 16, "misses": misses,
            "notes": {"shown": {str(a): shown[a] for a in sorted(shown)}}}


def unknown_outputs(values):
    """Outputs whose value holds an X or Z bit, from {name: binary string}."""
    unknown = []
    for name, text in values.items():
        if not isinstance(text, str) or not text or set(text.lower()) - set("01xz"):
            raise CheckError(f"output {name}: unreadable value {text!r}")
        if set(text.lower()) & set("xz"):
            unknown.append(name)
    return unknown


# ---- TRAINING TRACE ----

def _trace_entry(entry, n):
    try:
        (sgn, mag, phase, vref), bits, errors, trims, cal = entry
        values = [sgn, mag, phase, vref, bits, errors, *trims, *cal]
    except (TypeError, ValueError):
        raise CheckError(f"trace entry {n}: not [[sgn, mag, phase, vref], bits, errors, "
                         f"trims, cal]") from None
    if not all(isinstance(v, int) for v in values) or len(trims) != 2 or len(cal) != 2:
        raise CheckError(f"trace entry {n}: values must be integers")
    if bits <= 0 or not 0 <= errors <= bits or not 0 <= vref <= 127:
        raise CheckError(f"trace entry {n}: bits {bits}, errors {errors}, vref {vref}")
    return (sgn, mag), phase, vref, bits, errors, any(cal)


def split_passes(trace):
    """The lane's error trace of one training run split into the margin scan's passes: the scan
    is the first stretch after an offset calibration that visits Vref codes 0 and 127; pass 1 is
    its first Vref sweep
    (up to code 127), pass 3 the last sweep (from the last visit of code 0), pass 2 what lies
    between. Returns {"pass1": {vref: [bits, errors]}, "pass2": {(sgn, mag): {phase: [bits,
    errors]}}, "pass3": {vref: [bits, errors]}}."""
    entries = [_trace_entry(e, n) for n, e in enumerate(trace)]
    stretches = []
    current = []
    for entry in entries:
        if entry[5]:
            if current:
                stretches.append(current)
                current = []
            stretches.append(None)
        else:
            current.append(entry)
    if current:
        stretches.append(current)
    cal_marks = [i for i, s in enumerate(stretches) if s is None]
    if not cal_marks:
        raise CheckError("trace holds no offset calibration")
    scan = next((s for s in stretches[cal_marks[0] + 1:]
                 if s is not None and {0, 127} <= {e[2] for e in s}), None)
    if scan is None:
        raise CheckError("trace holds no margin scan after the first calibration")
    top = next((i for i, e in enumerate(scan) if e[2] == 127), None)
    bottom = max((i for i, e in enumerate(scan) if e[2] == 0), default=None)
    if top is None or bottom is None or bottom <= top:
        raise CheckError("trace: the scan lacks two Vref sweeps")

    def by_vref(part):
        table = {}
        for _, _, vref, bits, errors, _ in part:
            cell = table.setdefault(vref, [0, 0])
            cell[0] += bits
            cell[1] += errors
        return table

    pass2 = {}
    for code, phase, _, bits, errors, _ in scan[top + 1:bottom]:
        cell = pass2.setdefault(code, {}).setdefault(phase, [0, 0])
        cell[0] += bits
        cell[1] += errors
    return {"pass1": by_vref(scan[:top + 1]), "pass2": pass2, "pass3": by_vref(scan[bottom:])}
