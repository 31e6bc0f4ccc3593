from __future__ import annotations

# order -> the tap of the polynomial other than x^order
TAPS = {7: 6, 9: 5, 11: 9}

# Fixed seeds: the victim on all ones (the usual reset of a PRBS generator); the two
# aggressors on other, fixed non-zero seeds so that no run starts them in step.
SEED_VICTIM = 0x7F
SEED_AGGR_L = 0x0A5
SEED_AGGR_R = 0x2D3


def prbs(order: int, nbits: int, seed: int | None = None) -> list[int]:
    """`nbits` bits of PRBS`order` (7, 9 or 11) from `seed` (default all ones)."""
    if order not in TAPS:
        raise ValueError(f"no PRBS{order}: orders are {sorted(TAPS)}")
    if not isinstance(nbits, int) or nbits < 0:
        raise ValueError(f"bit count must be a non-negative integer, not {nbits!r}")
    mask = (1 << order) - 1
    state = mask if seed is None else seed
    if not isinstance(state, int) or state <= 0 or state > mask:
        raise ValueError(f"PRBS{order} seed must be 1..{mask}, not {seed!r}")
    tap = TAPS[order]
    out = []
    for _ in range(nbits):
        # bit order-1 of the register is b[n-order], bit tap-1 is b[n-tap]
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        out.append(new)
    return out


def prbs7(nbits: int, seed: int | None = None) -> list[int]:
    return prbs(7, nbits, seed)


def prbs9(nbits: int, seed: int | None = None) -> list[int]:
    return prbs(9, nbits, seed)


def prbs11(nbits: int, seed: int | None = None) -> list[int]:
    return prbs(11, nbits, seed)


def period(bits: list[int]) -> int:
    """The smallest p with bits[i] == bits[i + p] for every i in range (0 if none)."""
    n = len(bits)
    for p in range(1, n):
        if all(bits[i] == bits[i + p] for i in range(n - p)):
            return p
    return 0


def split_even_odd(bits: list[int]) -> tuple[list[int], list[int]]:
    """Even and odd bits of a serial stream (bit 0 is even), as tx_ser8to2's DE and DO."""
    if len(bits) % 2:
        raise ValueError("a serial stream splits into pairs only with an even bit count")
    return list(bits[0::2]), list(bits[1::2])


def words8(bits: list[int]) -> list[list[int]]:
    """8-bit words D0..D7 of a serial stream, D0 first on the line."""
    if len(bits) % 8:
        raise ValueError("a serial stream splits into 8-bit words only with a multiple of 8 bits")
    return [list(bits[i:i + 8]) for i in range(0, len(bits), 8)]
