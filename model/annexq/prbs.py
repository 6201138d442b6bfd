"""PRBS7 and the Gray-coded PAM4 symbols of the lane pattern."""

import numpy as np

PERIOD = 127
GRAY_LEVELS = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
LEVEL_BITS = {level: bits for bits, level in GRAY_LEVELS.items()}

# decision thresholds in symbol units
T2 = 2.0
T1 = 0.0
T0 = -2.0


def prbs7(count, seed=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1, so b[n] = b[n-6] ^ b[n-7]."""
    count = int(count)
    if count < 0:
        raise ValueError(f"prbs7: count must not be negative, got {count}")
    if not 0 < seed <= 0x7F:
        raise ValueError(f"prbs7: seed must be a nonzero 7-bit value, got {seed:#x}")

    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def _levels(levels, where):
    levels = np.asarray(levels)
    if levels.ndim != 1:
        raise ValueError(f"{where}: levels must be one-dimensional, got shape {levels.shape}")
    bad = ~np.isin(levels, list(LEVEL_BITS))
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise ValueError(f"{where}: level {levels[index].item()!r} at index {index} is not one of -3, -1, 1, 3")
    return levels.astype(int)


def symbols_from_bits(bits):
    """Gray-coded PAM4 levels from bit pairs, msb first."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) % 2:
        raise ValueError(f"symbols_from_bits: need an even count of bits in one dimension, got shape {bits.shape}")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("symbols_from_bits: bits must be 0 or 1")

    msb = bits[0::2].astype(int)
    lsb = bits[1::2].astype(int)
    table = np.array([[GRAY_LEVELS[(m, s)] for s in (0, 1)] for m in (0, 1)])
    return table[msb, lsb]


def bits_from_levels(levels):
    """Bit pairs (msb first) of Gray-coded PAM4 levels."""
    levels = _levels(levels, "bits_from_levels")
    pairs = np.array([LEVEL_BITS[level] for level in levels], dtype=np.uint8).reshape(-1, 2)
    return pairs.reshape(-1)


def thermometer(levels):
    """Decisions (h, m, l) of the T2, T1 and T0 samplers for each level."""
    levels = _levels(levels, "thermometer")
    return tuple((levels > threshold).astype(np.uint8) for threshold in (T2, T1, T0))


def lane_pattern():
    """The 127 symbols the lane carries."""
    # Two bit periods pair up into one symbol period, since 127 is odd.
    return symbols_from_bits(prbs7(2 * PERIOD))
