import pytest

from huixt import prbs

# PRBS7 (x^7 + x^6 + 1) from all ones: its first period, as commonly tabulated.
PRBS7_PERIOD = ("0000001000001100001010001111001000101100111010100111110100001110"
                "001001001101101011011110110001101001011101110011001010101111111")


def test_prbs7_known_period_bits():
    assert "".join(map(str, prbs.prbs7(127))) == PRBS7_PERIOD


@pytest.mark.parametrize("order,length", [(7, 127), (9, 511), (11, 2047)])
def test_period_and_balance(order, length):
    b = prbs.prbs(order, 2 * length + 5)
    assert prbs.period(b) == length
    assert sum(b[:length]) == (length + 1) // 2        # one more one than zeros


@pytest.mark.parametrize("order,tap", [(7, 6), (9, 5), (11, 9)])
def test_recurrence_from_polynomial(order, tap):
    b = prbs.prbs(order, 300, seed=0x5)
    assert all(b[n] == b[n - order] ^ b[n - tap] for n in range(order, 300))


def test_prbs9_and_prbs11_first_bits():
    # all-ones seed: the register's ones run out first, so the first zeros number order - tap
    assert prbs.prbs9(12) == [0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1]
    assert prbs.prbs11(12) == [0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0]


def test_fixed_seeds_differ_and_repeat():
    a = prbs.prbs9(200, prbs.SEED_AGGR_L)
    assert a == prbs.prbs9(200, prbs.SEED_AGGR_L)
    assert a != prbs.prbs9(200)


@pytest.mark.parametrize("args", [(8, 10, None), (7, 10, 0), (7, 10, 0x80), (7, -1, None), (9, 10, "1")])
def test_bad_arguments_fail(args):
    with pytest.raises(ValueError):
        prbs.prbs(*args)


def test_split_and_words_keep_line_order():
    bits = [1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]
    e, o = prbs.split_even_odd(bits)
    assert e == [1, 0, 1, 0, 0, 1, 0, 1] and o == [0, 0, 1, 1, 1, 1, 0, 0]
    assert prbs.words8(bits) == [bits[:8], bits[8:]]
    with pytest.raises(ValueError):
        prbs.split_even_odd(bits[:-1])
    with pytest.raises(ValueError):
        prbs.words8(bits[:-2])
