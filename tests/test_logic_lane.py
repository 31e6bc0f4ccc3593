import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))
import logic_lane  # noqa: E402
from logic_lane import (BATCH_BITS, FIELDS, KEPT_BITS, TICKS_BITS, lane_fields,  # noqa: E402
                        line_bits, pack_quad, read_ticks)


def lane_in(**values):
    value = 0
    for name, number in values.items():
        lsb, width = FIELDS[name]
        assert 0 <= number < 1 << width
        value |= number << lsb
    return value


def kept(count, value, resets="11"):
    return f"{count:08b}{resets}{value:092b}"


def ticks_text(counts, values, now, resets="11"):
    """lane_ticks as the top builds it: past oldest first from the top bit, lane_seen, lane_now."""
    text = "".join(kept(c, v, resets) for c, v in zip(counts, values))
    return text + f"{resets}{now:092b}"


# ---- QUAD PACKING ----
def test_quad_known_answer():
    decisions = np.zeros(BATCH_BITS, bool)
    decisions[[0, 17, 63]] = True
    assert pack_quad(decisions, 0) == 1 | 1 << 17 | 1 << 63
    assert pack_quad(decisions, 1) == 1 | 1 << 17 | 1 << 63 | 1 << 64


def test_quad_pairs_in_line_order():
    rng = random.Random(3)
    decisions = [rng.getrandbits(1) for _ in range(BATCH_BITS)]
    quad = pack_quad(decisions, 0)
    for t in range(4):
        pair = sum(d << i for i, d in enumerate(decisions[16 * t:16 * t + 16]))
        assert quad >> 16 * t & 0xFFFF == pair


def test_quad_swapped_bit_order_caught():
    decisions = [1] + [0] * (BATCH_BITS - 1)
    assert pack_quad(decisions, 0) == 1
    assert pack_quad(decisions[::-1], 0) == 1 << 63


@pytest.mark.parametrize("decisions, mark", [([0] * 63, 0), ([0] * 65, 0), ([2] + [0] * 63, 0),
                                             ([-1] + [0] * 63, 0), ([0] * 64, 2)])
def test_quad_garbled(decisions, mark):
    with pytest.raises(ValueError):
        pack_quad(decisions, mark)


# ---- TICKS KEPT BY THE TOP ----
def test_ticks_known_answer():
    values = [lane_in(tx_words=0x1111 * (k + 1), vref_code=40 + k) for k in range(4)]
    now = lane_in(tx_words=0xBEEF, cal1=1, payload_sent=77)
    past, seen, tick = read_ticks(ticks_text([5, 6, 7, 7], values, now))
    assert [t.count for t in past] == [5, 6, 7]
    assert [t.value & 0xFFFF for t in past] == [0x1111, 0x2222, 0x3333]
    assert seen.count == 7 and seen.value == values[3]
    assert tick.count == 8 and tick.value == now
    assert not any(t.unknown or t.in_reset for t in (*past, seen, tick))


def test_ticks_count_wraps_after_255():
    _, _, tick = read_ticks(ticks_text([253, 254, 255, 255], [0] * 4, 0))
    assert tick.count == 0


def test_ticks_unknown_and_reset():
    text = ticks_text([1, 2, 3, 3], [0] * 4, 0)
    text = text[:-1] + "X"
    text = text[:KEPT_BITS + 8] + "01" + text[KEPT_BITS + 10:]
    past, _, tick = read_ticks(text)
    assert tick.unknown and tick.value == 0 and not tick.in_reset
    assert past[1].in_reset and not past[0].in_reset


@pytest.mark.parametrize("change", ["short", "long", "letter", "count"])
def test_ticks_garbled(change):
    text = ticks_text([1, 2, 3, 3], [0] * 4, 0)
    text = {"short": text[:-1], "long": text + "0", "letter": text[:50] + "q" + text[51:],
            "count": "x" + text[1:]}[change]
    with pytest.raises(ValueError):
        read_ticks(text)


def test_ticks_width_is_the_tops():
    top = (ROOT / "tests" / "logic" / "huixt_logic_top.sv").read_text()
    assert f"wire [{TICKS_BITS - 1}:0] lane_ticks" in top
    assert f"reg [{KEPT_BITS - 1}:0] lane_seen" in top


# ---- FIELDS AND LINE ----
def test_fields_agree_with_field():
    rng = random.Random(7)
    names = ["tx_words", "tx_codes", "vref_code", "trim0", "trim1", "cal0", "cal1", "rx_valid",
             "rx_word", "payload_sent"]
    for _ in range(50):
        value = rng.getrandbits(92)
        got = lane_fields(value)
        flat = [got[0], got[1], got[2], *got[3], *got[4], got[5], got[6], got[7]]
        assert flat == [logic_lane.field(value, name) for name in names]


def test_fields_known_answer():
    value = lane_in(trim0=3, trim1=29, cal0=1, vref_code=127, rx_word=0xA5A5, rx_valid=1)
    assert lane_fields(value) == (0, 0, 127, (3, 29), (1, 0), 1, 0xA5A5, 0)


def test_line_bits_oldest_first():
    assert line_bits(0b1101, 4).tolist() == [1, 0, 1, 1]
    assert line_bits(1 << 70 | 1, 71).tolist() == [1] + [0] * 69 + [1]
    assert line_bits(0b1111, 2).tolist() == [1, 1]
