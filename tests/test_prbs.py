import numpy as np
import pytest

from annexq.prbs import (GRAY_LEVELS, bits_from_levels, lane_pattern, prbs7, symbols_from_bits,
                         thermometer)


def test_prbs7_recurrence_and_period():
    bits = prbs7(400).astype(int)
    n = np.arange(7, 400)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64

    # every nonzero 7-bit window once a period
    windows = {tuple(np.roll(bits[:127], -k)[:7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_prbs7_rejects_bad_seed():
    for seed in (0, 0x80, -1):
        with pytest.raises(ValueError, match="seed"):
            prbs7(10, seed=seed)


def test_gray_map_and_inverse():
    assert GRAY_LEVELS == {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
    assert list(symbols_from_bits([0, 0, 0, 1, 1, 1, 1, 0])) == [-3, -1, 1, 3]
    bits = prbs7(254)
    assert np.array_equal(bits_from_levels(symbols_from_bits(bits)), bits)


def test_garbled_bits_and_levels_fail():
    with pytest.raises(ValueError, match="even"):
        symbols_from_bits([0, 1, 1])
    with pytest.raises(ValueError, match="0 or 1"):
        symbols_from_bits([0, 2])
    with pytest.raises(ValueError, match="index 1"):
        bits_from_levels([1, 2, 3])


def test_thermometer():
    high, middle, low = thermometer([-3, -1, 1, 3])
    assert list(high) == [0, 0, 0, 1]
    assert list(middle) == [0, 0, 1, 1]
    assert list(low) == [0, 1, 1, 1]

    # the decoder's msb = m, lsb = l and not h gives back the Gray bits
    msb = middle
    lsb = low & (1 - high)
    assert list(np.column_stack([msb, lsb]).reshape(-1)) == list(bits_from_levels([-3, -1, 1, 3]))


def test_lane_pattern():
    pattern = lane_pattern()
    assert len(pattern) == 127
    assert np.array_equal(bits_from_levels(pattern), prbs7(254))
    assert {int(level): int(np.sum(pattern == level)) for level in (-3, -1, 1, 3)} == {-3: 31, -1: 32, 1: 32, 3: 32}

    # every ordered pair of symbols occurs, so two-tap worst cases are in the pattern
    pairs = set(zip(np.roll(pattern, 1), pattern))
    assert len(pairs) == 16
