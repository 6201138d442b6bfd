"""Align the lane's received 2 GHz words with the periodic pattern sent."""

from dataclasses import dataclass

import numpy as np

from annexq.prbs import bits_from_levels

WORD_BITS = 16
WORD_SYMBOLS = WORD_BITS // 2


@dataclass
class Alignment:
    offset: int
    rotation: int
    errors: int
    bits: int
    inverted: bool


def _words(words):
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_BITS:
        raise ValueError(f"find_alignment: words must be rows of {WORD_BITS} bits (q0..q15), got shape {words.shape}")
    bad = ~np.isin(words, (0, 1))
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise ValueError(f"find_alignment: word {row} bit q{column} is {words[row, column].item()!r}, not 0 or 1")
    return words.astype(np.uint8)


def find_alignment(words, sent_levels, skip_words=0):
    """Best symbol offset and word rotation of the received words.

    Each word holds 8 symbols as msb, lsb pairs. With rotation r the first in
    time is the pair at q(2r), q(2r+1). The offset is the index in sent_levels
    of the first symbol after the skipped words. Every offset, rotation and
    polarity is tried. When the inverted pattern matches best, `inverted` is
    set and `errors` still counts against the pattern as sent, so the failure
    shows in the count.
    """
    words = _words(words)
    if not 0 <= skip_words < len(words):
        raise ValueError(f"find_alignment: skip_words {skip_words} leaves none of {len(words)} words")
    period = len(sent_levels)
    sent = bits_from_levels(sent_levels).reshape(period, 2)
    inverse = sent.copy()
    inverse[:, 0] ^= 1

    pairs = words[skip_words:].reshape(-1, WORD_SYMBOLS, 2)
    count = pairs.shape[0] * WORD_SYMBOLS
    positions = np.arange(count)

    best = None
    for rotation in range(WORD_SYMBOLS):
        received = np.roll(pairs, -rotation, axis=1).reshape(count, 2)
        for offset in range(period):
            index = (offset + positions) % period
            for inverted, pattern in ((False, sent), (True, inverse)):
                errors = int(np.count_nonzero(received != pattern[index]))
                if best is None or errors < best[0]:
                    best = (errors, offset, rotation, inverted)

    _, offset, rotation, inverted = best
    received = np.roll(pairs, -rotation, axis=1).reshape(count, 2)
    errors = int(np.count_nonzero(received != sent[(offset + positions) % period]))
    return Alignment(offset, rotation, errors, 2 * count, inverted)
