import numpy as np
import pytest

from huixt import bits as hb
from huixt.prbs import prbs7

VDD = 1.2
TW = 5e-9          # word period (WCLK 200 MHz)


def _square(t, period, t_first_rise, edge=40e-12):
    """A 0..VDD clock with linear edges; rises at t_first_rise + k*period."""
    ph = np.mod(t - t_first_rise + edge / 2, period)
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - period / 2) / edge, 0, 1)
    return VDD * (up - down)


def _dout_waves(words, t, t_change):
    """DOUT0..7 that change to words[k] at t_change + k*TW (40 ps edges)."""
    out = []
    for j in range(8):
        v = np.zeros_like(t)
        level = 0.0
        for k, w in enumerate(words):
            new = VDD * w[j]
            tc = t_change + k * TW
            ramp = np.clip((t - tc) / 40e-12, 0, 1)
            v = np.where(t >= tc, level + (new - level) * ramp, v)
            level = new
        out.append(v)
    return out


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 10e-9, 10001)
    c = _square(t, 2e-9, 1e-9)
    r = hb.crossings(t, c, 0.6, "rise")
    f = hb.crossings(t, c, 0.6, "fall")
    f = f[f > 0.5e-9]                                 # the clock starts mid-way down at t = 0
    assert r[:3] == pytest.approx([1e-9, 3e-9, 5e-9], abs=1e-13)
    assert f[:3] == pytest.approx([2e-9, 4e-9, 6e-9], abs=1e-13)


def test_words_sampled_on_wclk_and_serialised_dout0_first():
    sent = prbs7(64, 0x11)
    words = [sent[i:i + 8] for i in range(0, 64, 8)]
    t = np.linspace(0, 8 * TW + 2e-9, 20001)
    wclk = _square(t, TW, 0.3e-9)                    # rises 0.3 ns + k*TW, falls half a word later
    dout = _dout_waves(words, t, 0.35e-9)            # words change just after each rising edge
    got, tk = hb.words_from_waveforms(t, dout, wclk, VDD, edge="fall")
    assert got == words[:len(got)] and len(got) == 8
    assert hb.serial(got) == sent
    assert tk[0] == pytest.approx(0.3e-9 + TW / 2, abs=1e-12)


def test_sampling_on_a_changing_output_fails():
    words = [[1] * 8, [0] * 8, [1] * 8]
    t = np.linspace(0, 3 * TW, 6001)
    wclk = _square(t, TW, 0.3e-9)
    dout = _dout_waves(words, t, 0.3e-9 - 20e-12)   # outputs mid-edge at each rising edge
    with pytest.raises(hb.BitsError):
        hb.words_from_waveforms(t, dout, wclk, VDD, edge="rise")


def test_missing_or_garbled_waveforms_fail():
    t = np.linspace(0, 1e-8, 100)
    ok = np.zeros(100)
    with pytest.raises(hb.BitsError):
        hb.words_from_waveforms(t, [ok] * 7, ok, VDD)             # one DOUT missing
    with pytest.raises(hb.BitsError):
        hb.words_from_waveforms(t, [ok] * 8, ok, VDD)             # WCLK never toggles
    bad = ok.copy()
    bad[5] = np.nan
    with pytest.raises(hb.BitsError):
        hb.words_from_waveforms(t, [ok] * 8, bad, VDD)
    with pytest.raises(hb.BitsError):
        hb.serial([[0, 1, 0]])


SENT = prbs7(200)


def test_compare_finds_offset_and_counts_errors():
    rx = list(SENT[37:37 + 140])
    rx[10] ^= 1
    rx[99] ^= 1
    c = hb.compare(rx, SENT)
    assert (c.errors, c.bits, c.offset, c.swapped) == (2, 140, 37, False)


def test_compare_finds_swapped_pairing():
    rx = hb.swap_pairs(list(SENT[20:20 + 128]))
    rx[5] ^= 1
    c = hb.compare(rx, SENT)
    assert (c.errors, c.bits, c.offset, c.swapped) == (1, 128, 20, True)


def test_compare_picks_fewer_errors_in_either_search_order():
    # two candidates, one per pairing; the one with fewer errors wins whichever is searched first
    base = list(SENT[8:8 + 128])
    a = list(base)
    a[3] ^= 1
    c1 = hb.compare(a, SENT)
    assert (c1.errors, c1.swapped) == (1, False)
    b = hb.swap_pairs(base)
    b[3] ^= 1
    c2 = hb.compare(b, SENT)
    assert (c2.errors, c2.swapped) == (1, True)


def test_too_few_bits_or_no_alignment_fails():
    with pytest.raises(hb.BitsError):
        hb.compare(list(SENT[:100]), SENT)                            # fewer than 127
    noise = list(np.random.default_rng(3).integers(0, 2, 130))
    with pytest.raises(hb.BitsError):
        hb.compare(noise, SENT)
    with pytest.raises(hb.BitsError):
        hb.compare([0] * 130, SENT)                                    # a stuck output
    with pytest.raises(hb.BitsError):
        hb.compare(list(SENT[:128]) + [2, 0], SENT)                    # not a bit
    with pytest.raises(hb.BitsError):
        hb.compare(list(SENT[:129]), SENT)                             # odd count: no pairs


def test_quiet_delay_is_half_a_word_from_the_changes():
    sent = prbs7(64, 0x2B)
    words = [sent[i:i + 8] for i in range(0, 64, 8)]
    t = np.linspace(0, 8 * TW + 2e-9, 20001)
    wclk = _square(t, TW, 0.3e-9)
    dout = _dout_waves(words, t, 0.3e-9 + 1.0e-9)           # outputs change 1 ns after WCLK rises
    d = hb.quiet_delay(t, dout, wclk, VDD, edge="rise")
    assert d == pytest.approx(1.0e-9 + 20e-12 + TW / 2, abs=30e-12)
    d_fall = hb.quiet_delay(t, dout, wclk, VDD, edge="fall")  # measured from the falling edge
    assert d_fall == pytest.approx((1.0e-9 + 20e-12 + TW / 2 - TW / 2) % TW, abs=30e-12)


def test_quiet_delay_fails_without_changes():
    t = np.linspace(0, 4 * TW, 4001)
    wclk = _square(t, TW, 0.3e-9)
    with pytest.raises(hb.BitsError):
        hb.quiet_delay(t, [np.zeros_like(t)] * 8, wclk, VDD)
