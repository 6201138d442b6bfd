import numpy as np
import pytest

from annexq.align import find_alignment
from annexq.prbs import bits_from_levels, lane_pattern

PATTERN = lane_pattern()


def received_words(offset, count_words, rotation=0, invert=False):
    """Words of the pattern from symbol `offset`, with the first symbol at pair `rotation`."""
    index = (offset + np.arange(8 * count_words)) % len(PATTERN)
    levels = PATTERN[index]
    if invert:
        levels = -levels
    pairs = bits_from_levels(levels).reshape(count_words, 8, 2)
    return np.roll(pairs, rotation, axis=1).reshape(count_words, 16)


def test_known_offset_and_flipped_bits():
    words = received_words(offset=41, count_words=40)
    words[:3] = 1
    flips = [(5, 0), (12, 7), (12, 8), (30, 15)]
    for word, bit in flips:
        words[word, bit] ^= 1

    result = find_alignment(words, PATTERN, skip_words=3)
    assert (result.offset, result.rotation) == ((41 + 24) % 127, 0)
    assert result.errors == len(flips)
    assert result.bits == 37 * 16
    assert not result.inverted


def test_rotated_word():
    result = find_alignment(received_words(offset=100, count_words=20, rotation=3), PATTERN)
    assert (result.offset, result.rotation, result.errors) == (100, 3, 0)


def test_inverted_lane_is_flagged_not_hidden():
    words = received_words(offset=7, count_words=20, invert=True)
    result = find_alignment(words, PATTERN)
    assert result.inverted
    assert result.offset == 7

    # one msb a symbol is wrong against the pattern as sent
    assert result.errors == 20 * 8


@pytest.mark.parametrize("words, message", [
    (np.zeros((4, 15), dtype=int), "rows of 16 bits"),
    (np.zeros(16, dtype=int), "rows of 16 bits"),
])
def test_garbled_words_fail(words, message):
    with pytest.raises(ValueError, match=message):
        find_alignment(words, PATTERN)


def test_stray_value_fails():
    words = received_words(0, 4).astype(float)
    words[2, 5] = 0.5
    with pytest.raises(ValueError, match="word 2 bit q5 is 0.5"):
        find_alignment(words, PATTERN)


def test_bad_skip_and_pattern_fail():
    words = received_words(0, 4)
    with pytest.raises(ValueError, match="skip_words"):
        find_alignment(words, PATTERN, skip_words=4)
    with pytest.raises(ValueError, match="not one of"):
        find_alignment(words, np.zeros(127, dtype=int))
