"""PRBS patterns as sent by the lane logic."""

import numpy as np

# (a, b) for b[n] = b[n - a] XOR b[n - b]
TAPS = {
    "prbs7": (7, 6),
}


def order(pattern):
    try:
        return TAPS[pattern][0]
    except KeyError:
        raise ValueError(f"unknown pattern {pattern!r}, expected one of {', '.join(TAPS)}") from None


def period(pattern):
    return 2 ** order(pattern) - 1


def generate(pattern, count, seed):
    """Return `count` bits of `pattern` as uint8, first bit sent first.

    `seed` holds the register before the first bit, with the latest earlier
    bit b[-1] in bit 0 and b[-length] in bit length-1.
    """
    length = order(pattern)
    tap = TAPS[pattern][1]
    mask = (1 << length) - 1
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    if not 0 < seed <= mask:
        raise ValueError(f"{pattern} seed must be 1 to {mask}, got {seed}")

    # one period by the register, the rest by repetition
    state = seed
    first = np.empty(min(count, mask), dtype=np.uint8)
    for n in range(first.size):
        bit = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & mask
        first[n] = bit
    return np.resize(first, count)


def reference(pattern):
    """One period from the all-ones register, the reference for alignment."""
    return generate(pattern, period(pattern), (1 << order(pattern)) - 1)


def obeys(bits, pattern):
    """True at every bit n that equals b[n - a] XOR b[n - b]. The first `order` bits
    have no history and are False."""
    length = order(pattern)
    tap = TAPS[pattern][1]
    bits = np.asarray(bits, dtype=np.uint8)
    result = np.zeros(bits.size, dtype=bool)
    if bits.size > length:
        result[length:] = bits[length:] == (bits[:-length] ^ bits[length - tap:bits.size - tap])
    return result
