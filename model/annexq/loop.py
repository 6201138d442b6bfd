"""Bit-exact copy of the clock-recovery loop (rx_loop) and the vote rule of rx_mmpd."""

from collections import deque

FRACTION_BITS = 16
CODE_BITS = 6
ACCUMULATOR_MASK = (1 << (CODE_BITS + FRACTION_BITS)) - 1
# wide gains in training, narrow ones once the lane is ready
PROPORTIONAL = {False: 24576, True: 4096}       # 3/8 and 1/16 code
INTEGRAL_STEP = {False: 128, True: 16}          # 1/512 and 1/4096 code
INTEGRAL_LIMIT = 32767      # half a code a word, so a word moves the code by one at most

# From the word's samples to the code at rx_pi: the word register of rx_deser, the vote register of
# rx_mmpd and the accumulator of rx_loop. A vote made of word n moves the phase of word n + 3.
LATENCY_WORDS = 3

VOTE_RULE = ("sign of the sum over the word's error samples on +3 symbols (on -3 symbols while E "
             "sits at dLow) of sign(y_k - E) x (d_{k-1} - d_{k+1}); 0 on a tie, in calibration, "
             "in a boost window, on the word of a jump of E and while dLev is within 4 codes of "
             "full scale")


def filter_step(integral, accumulator, vote, narrow=False):
    """One clk500 edge of rx_loop: (integral, accumulator) after a vote."""
    narrow = bool(narrow)
    integral = min(max(integral + INTEGRAL_STEP[narrow] * vote, -INTEGRAL_LIMIT), INTEGRAL_LIMIT)
    accumulator = (accumulator + PROPORTIONAL[narrow] * vote + integral) & ACCUMULATOR_MASK
    return integral, accumulator


def gray(code):
    return code ^ (code >> 1)


def word_vote(levels, above, previous, at_low=False):
    """rx_mmpd's vote of one word.

    levels are the word's 32 decided PAM4 levels (-3, -1, 1, 3), above the error sampler's 16
    decisions (1 where y > E) on symbols 0, 2, .., 30, and previous the last level of the word
    before.
    """
    if len(levels) != 32 or len(above) != 16:
        raise ValueError(f"word_vote: need 32 levels and 16 error decisions, got {len(levels)} and {len(above)}")
    if any(level not in (-3, -1, 1, 3) for level in list(levels) + [previous]):
        raise ValueError("word_vote: levels must be -3, -1, 1 or 3")

    outer = -3 if at_low else 3
    extended = [previous] + list(levels)
    total = 0
    for i, bit in enumerate(above):
        if extended[2 * i + 1] == outer:
            slope = extended[2 * i] - extended[2 * i + 2]
            total += slope if bit else -slope
    return (total > 0) - (total < 0)


class Loop:
    """The phase accumulator behind rx_pi, with the whole pipeline latency inside update()."""

    def __init__(self, code=0):
        code = int(code)
        if not 0 <= code < 1 << CODE_BITS:
            raise ValueError(f"Loop: code must be 0..63, got {code}")
        self._integral = 0
        self._accumulator = code << FRACTION_BITS
        self._pending = deque([0] * (LATENCY_WORDS - 1))

    @property
    def code(self):
        return self._accumulator >> FRACTION_BITS

    @property
    def integral(self):
        return self._integral

    @property
    def accumulator(self):
        return self._accumulator

    def update(self, vote, narrow=False):
        """Take one word's vote and return the binary PI code for the next word.

        narrow is rx_loop's gain select at the edge that adds the vote made
        LATENCY_WORDS - 1 words before.
        """
        if isinstance(vote, bool) or vote not in (-1, 0, 1):
            raise ValueError(f"Loop.update: vote must be -1, 0 or +1, got {vote!r}")
        self._pending.append(int(vote))
        self._integral, self._accumulator = filter_step(self._integral, self._accumulator,
                                                        self._pending.popleft(), narrow)
        return self.code
