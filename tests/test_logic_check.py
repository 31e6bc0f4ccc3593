import math
from pathlib import Path

import pytest

from huixt.logiccheck import (PAYLOAD_FIRST, PAYLOAD_STEP, CheckError, PayloadChecker,
                              alignment_coverage, expected_trim, kept_trim_odds, payload_index,
                              read_records, split_passes, summarise, unknown_outputs)

CASES = Path(__file__).parent / "cases"
STEP = 2.5e-3
SHIFTS = [STEP * (16 - c) for c in range(32)]     # higher code, lower threshold


def sent(k):
    return (PAYLOAD_FIRST + k * PAYLOAD_STEP) & 0xFFFF


# ---- PAYLOAD ----
def test_payload_index_known():
    assert payload_index(PAYLOAD_FIRST) == 0
    assert payload_index(sent(1)) == 1
    assert payload_index(sent(1000)) == 1000


@pytest.mark.parametrize("word", [-1, 1 << 16, "0x1234", None])
def test_payload_index_garbled(word):
    with pytest.raises(CheckError):
        payload_index(word)


def test_payload_in_order():
    checker = PayloadChecker()
    for k in range(3, 40):
        checker.take(sent(k), 45)
    assert checker.misses == [] and checker.first_index == 3 and checker.received == 37


def test_payload_rotated_word_caught():
    checker = PayloadChecker()
    for k in range(10):
        word = sent(k)
        if k == 6:
            word = ((word << 3) | (word >> 13)) & 0xFFFF
        checker.take(word, 20)
    assert len(checker.misses) == 2          # the rotated word and the one after it


def test_payload_repeat_and_unsent_caught():
    checker = PayloadChecker()
    checker.take(sent(5), 3)
    checker.take(sent(6), 4)
    checker.take(sent(6), 5)
    assert len(checker.misses) == 2
    assert "not sent yet" in checker.misses[0]


# ---- OFFSET CALIBRATION ----
def test_trim_known_answers():
    assert expected_trim(0.0, SHIFTS, 1e-3)[0] in (16, 17)
    assert expected_trim(9e-3, SHIFTS, 1e-3)[0] == 20
    assert expected_trim(-9e-3, SHIFTS, 1e-3)[0] == 13
    # a trim step twice as large halves the codes needed
    assert expected_trim(9e-3, [2 * s for s in SHIFTS], 1e-3)[0] == 18


def test_trim_allowed_set_is_tight():
    # residual -1 mV at code 20 and +1.5 mV at code 19, with 1 mV of noise
    assert expected_trim(9e-3, SHIFTS, 1e-3) == (20, {20, 21})
    assert expected_trim(0.0, SHIFTS, 1e-3)[1] == {16, 17}


def test_trim_one_code_early_not_allowed():
    for offset in (-8e-3, 0.0, 4e-3, 9.5e-3):
        likely, allowed = expected_trim(offset, SHIFTS, 1e-3)
        assert likely - 1 not in allowed


def test_trim_out_of_range_both_sides():
    assert expected_trim(0.05, SHIFTS, 1e-3) == (None, {None})
    assert expected_trim(-0.05, SHIFTS, 1e-3) == (None, {None})


def test_trim_odds_sum_to_one():
    odds = kept_trim_odds(3e-3, SHIFTS, 1e-3)
    assert len(odds) == 33 and math.isclose(sum(odds), 1.0, rel_tol=1e-9)


@pytest.mark.parametrize("offset,shifts,noise", [
    (float("nan"), SHIFTS, 1e-3), (0.0, SHIFTS[:31], 1e-3), (0.0, SHIFTS, 0.0),
    (0.0, SHIFTS[::-1], 1e-3), ("0", SHIFTS, 1e-3)])
def test_trim_garbled(offset, shifts, noise):
    with pytest.raises(CheckError):
        kept_trim_odds(offset, shifts, noise)


# ---- RESULTS ----
def test_records_summary():
    records = read_records(CASES / "logic_records_good.jsonl")
    expected = ["bring_up_typ", "cal_fail_stuck_one", "no_eye_closed", "sideband_dead",
                "timeout_step1"]
    summary = summarise(records, expected, crashed={"sideband_dead"})
    # two misses, a case with no check, a crash and a missing record
    assert summary["cases"] == 1
    assert summary["failures"] == 4
    assert any("timeout_step1: no record" in m for m in summary["misses"])


def test_records_garbled_or_missing():
    with pytest.raises(CheckError):
        read_records(CASES / "logic_records_garbled.jsonl")
    with pytest.raises(CheckError):
        read_records(CASES / "no_such_records.jsonl")


def test_records_duplicate_or_unknown_case():
    record = {"case": "a", "checks": 1, "misses": []}
    with pytest.raises(CheckError):
        summarise([record, dict(record)], ["a"])
    with pytest.raises(CheckError):
        summarise([record], ["b"])


# ---- ALIGNMENT COVERAGE ----
def trained(case, *aligns, locked=True, words=80, out_of_order=0):
    notes = [{"align": a, "locked": locked, "words": words, "out_of_order": out_of_order}
             for a in aligns]
    return {"case": case, "checks": 10, "misses": [], "notes": {"alignment": notes}}


def every_offset():
    """Sixteen trainings as the bench runs them: one case holding two, one holding none."""
    records = [trained(f"bring_up_{a:02d}", a) for a in range(16) if a not in (3, 6)]
    return records + [trained("resets", 3, 6), {"case": "timeout_step1", "checks": 6,
                                                 "misses": []}]


def test_alignment_every_offset_shown():
    coverage = alignment_coverage(every_offset(), "alignment_every_offset", 40)
    assert coverage["case"] == "alignment_every_offset"
    assert coverage["checks"] == 16 and coverage["misses"] == []
    assert coverage["notes"]["shown"]["6"] == ["resets"]


def test_alignment_offset_missing_caught():
    records = [r for r in every_offset() if r["case"] != "bring_up_09"]
    misses = alignment_coverage(records, "alignment_every_offset", 40)["misses"]
    assert len(misses) == 1 and misses[0].startswith("ALIGN 9 ")


@pytest.mark.parametrize("change", [{"locked": False}, {"out_of_order": 1}, {"words": 39}])
def test_alignment_without_whole_words_not_counted(change):
    records = [r for r in every_offset() if r["case"] != "bring_up_12"]
    records.append(trained("bring_up_12", 12, **change))
    misses = alignment_coverage(records, "alignment_every_offset", 40)["misses"]
    assert len(misses) == 1 and misses[0].startswith("ALIGN 12 ")


@pytest.mark.parametrize("notes", [
    {"alignment": [{"align": 16, "locked": True, "words": 80, "out_of_order": 0}]},
    {"alignment": [{"align": "3", "locked": True, "words": 80, "out_of_order": 0}]},
    {"alignment": [{"align": 3, "locked": True, "words": 80}]},
    {"alignment": [{"align": 3, "locked": True, "words": 8, "out_of_order": 9}]},
    {"alignment": {"align": 3}},
    ["align", 3],
])
def test_alignment_notes_garbled(notes):
    records = every_offset() + [{"case": "bad", "checks": 1, "misses": [], "notes": notes}]
    with pytest.raises(CheckError):
        alignment_coverage(records, "alignment_every_offset", 40)


def test_unknown_outputs():
    values = {"word": "01010101", "ready": "x", "rx_word": "000000000000z000", "error": "0"}
    assert sorted(unknown_outputs(values)) == ["ready", "rx_word"]
    assert unknown_outputs({"a": "1", "b": "0"}) == []


@pytest.mark.parametrize("text", ["", "012", None, "1 0"])
def test_unknown_outputs_garbled(text):
    with pytest.raises(CheckError):
        unknown_outputs({"word": text})


# ---- TRAINING TRACE ----
def entry(sgn, mag, phase, vref, bits, errors, cal=(0, 0)):
    return [[sgn, mag, phase, vref], bits, errors, [16, 16], list(cal)]


def test_split_passes():
    trace = [entry(0, 0, 0, 48, 160, 80)]
    trace += [entry(0, 0, 0, 48, 16, 8, cal=(1, 0)), entry(0, 0, 0, 48, 16, 8, cal=(0, 1))]
    trace += [entry(0, 0, 0, v, 64, 0 if 30 <= v <= 90 else 10) for v in range(128)]
    trace += [entry(0, 0, p, 60, 64, 0 if abs(p) < 20 else 5) for p in (0, 20, -20)]
    trace += [entry(1, 7, p, 60, 64, 0 if abs(p) < 22 else 5) for p in (21, 22, -22)]
    trace += [entry(1, 7, 0, v, 64, 0 if 28 <= v <= 92 else 10) for v in range(128)]
    trace += [entry(1, 7, 0, 60, 16, 8, cal=(1, 0))]
    passes = split_passes(trace)
    assert passes["pass1"][30] == [64, 0] and passes["pass1"][29] == [64, 10]
    assert passes["pass3"][28] == [64, 0] and passes["pass3"][27] == [64, 10]
    assert set(passes["pass2"]) == {(0, 0), (1, 7)}
    assert passes["pass2"][(1, 7)][22] == [64, 5]
    assert passes["pass2"][(0, 0)][-20] == [64, 5]


def test_split_passes_garbled():
    with pytest.raises(CheckError):
        split_passes([entry(0, 0, 0, 48, 16, 8)])                 # no calibration
    with pytest.raises(CheckError):
        split_passes([entry(0, 0, 0, 48, 16, 8, cal=(1, 0)), entry(0, 0, 0, 50, 16, 8)])
    with pytest.raises(CheckError):
        split_passes([[[0, 0, 0], 16, 8, [16, 16], [0, 0]]])
    with pytest.raises(CheckError):
        split_passes([entry(0, 0, 0, 200, 16, 8)])
