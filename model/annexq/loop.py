"""Bit-exact copy of the clock-recovery loop (rx_loop), the vote rule of rx_mmpd and rx_seq's lock and ready."""

from collections import deque

FRACTION_BITS = 16
CODE_BITS = 6
ACCUMULATOR_MASK = (1 << (CODE_BITS + FRACTION_BITS)) - 1

# a word's vote in quarter units: the sum of its symbols' votes over 8, clipped to +-2
VOTE_LIMIT = 8
VOTES = tuple(range(-VOTE_LIMIT, VOTE_LIMIT + 1))

# rx_loop's gears: wide to pull in and quiet through the boost scan take the vote's sign alone
# (1/2 and 1/512 code, 1/16 and 1/4096 code); tracking, once the lane is ready, takes each quarter
# unit (5/32 and 3/1024 code a unit). A select of True is the tracking gear, False the wide one.
WIDE, TRACK, QUIET = 0, 1, 2
PROPORTIONAL = {WIDE: 32768, TRACK: 2560, QUIET: 4096}
INTEGRAL_STEP = {WIDE: 128, TRACK: 48, QUIET: 16}
INTEGRAL_LIMIT = 32767      # half a code a word, so a word moves the code by one at most

# From the word's samples to the code at rx_pi: the word register of rx_deser, the vote register of
# rx_mmpd and the accumulator of rx_loop. A vote made of word n moves the phase of word n + 3.
LATENCY_WORDS = 3

VOTE_RULE = ("clipped sum: the sum over the word's error samples on +3 symbols (on -3 symbols while E "
             "sits at dLow) of sign(y_k - E) x (d_{k-1} - d_{k+1}), halved and clipped to -8..8 quarter "
             "units; 0 in calibration, in a boost window, on the word of a jump of E and on every word with "
             "E at a level stopped at its full scale (dLev with top_high, dLow with bottom_low)")

# rx_seq's lock check and the eye check once ready
LOCK_WINDOW = 256
LOCK_TIMEOUT = 8192
LEVEL_STEADY = 1
INTEGRAL_STEADY = 1024
INTEGRAL_PINNED = 31744
READY_MARGIN = 4
READY_MISSES = 2
# the votes' correlation from word to word must stay under one part in this of their power
CORRELATION_SHARE = 5


def filter_step(integral, accumulator, vote, gear=WIDE):
    """One clk500 edge of rx_loop: (integral, accumulator) after a vote."""
    gear = int(gear)
    if gear not in PROPORTIONAL:
        raise ValueError(f"filter_step: gear must be {WIDE}, {TRACK} or {QUIET}, got {gear}")
    if gear != TRACK:
        vote = (vote > 0) - (vote < 0)
    integral = min(max(integral + INTEGRAL_STEP[gear] * vote, -INTEGRAL_LIMIT), INTEGRAL_LIMIT)
    accumulator = (accumulator + PROPORTIONAL[gear] * vote + integral) & ACCUMULATOR_MASK
    return integral, accumulator


def gray(code):
    return code ^ (code >> 1)


def vote_from_sum(total):
    """A word's vote from the sum of its symbols' votes (always even)."""
    if total % 2:
        raise ValueError(f"vote_from_sum: the symbols' votes are even, so their sum is too, got {total}")
    return min(max(total // 2, -VOTE_LIMIT), VOTE_LIMIT)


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
    return vote_from_sum(total)


def votes_at(top_high, at_low, bottom_low=False):
    """Whether E's place lets a word vote: at dLev without top_high, at dLow without bottom_low."""
    return not bottom_low if at_low else not top_high


def check_vote(vote):
    if isinstance(vote, bool) or not isinstance(vote, int) or not -VOTE_LIMIT <= vote <= VOTE_LIMIT:
        raise ValueError(f"the vote must be an integer in -{VOTE_LIMIT}..{VOTE_LIMIT}, got {vote!r}")
    return vote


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

    def update(self, vote, gear=WIDE):
        """Take one word's vote and return the binary PI code for the next word.

        gear is rx_loop's gain select at the edge that adds the vote made
        LATENCY_WORDS - 1 words before (True for the tracking gear).
        """
        self._pending.append(check_vote(vote))
        self._integral, self._accumulator = filter_step(self._integral, self._accumulator,
                                                        self._pending.popleft(), gear)
        return self.code


class Sequence:
    """rx_seq from the end of the boost choice: the lock check, READY, the fall back and the lock time-out.

    word() is one clk500 edge, given the vote, dLev, dLow and integral that
    rx_seq samples at it. ready selects rx_loop's tracking gear.
    """

    LOCK, READY, STOPPED = "lock", "ready", "stopped"

    def __init__(self):
        self.step = self.LOCK
        self.ready = False
        self.timer = 0
        self.last = (0, 0, 0)
        self.at_lock = (0, 0)
        self._clear()

    def _clear(self):
        self.window = 0
        self.balance = 0
        self.weight = 0
        self.power = 0
        self.correlation = 0
        self.vote_last = 0
        self.have_last = False
        self.settled = False
        self.locked = False
        self.misses = 0

    def word(self, vote, dlev, dlow, integral):
        check_vote(vote)
        dlev_last, dlow_last, integral_last = self.last
        balanced = self.weight >= LOCK_WINDOW // 4 and 4 * abs(self.balance) <= self.weight
        uncorrelated = CORRELATION_SHARE * self.correlation <= self.power
        levels_steady = (self.have_last and abs(dlev - dlev_last) <= LEVEL_STEADY
                         and abs(dlow - dlow_last) <= LEVEL_STEADY)
        integral_steady = self.have_last and abs(integral - integral_last) <= INTEGRAL_STEADY
        pinned = abs(integral) >= INTEGRAL_PINNED
        steady = balanced and uncorrelated and levels_steady and integral_steady and not pinned
        eye_failed = (abs(dlev - self.at_lock[0]) > READY_MARGIN or abs(dlow - self.at_lock[1]) > READY_MARGIN
                      or (pinned and abs(integral_last) >= INTEGRAL_PINNED and self.have_last))
        lost = self.step == self.READY and self.misses >= READY_MISSES
        timed_out = self.step == self.LOCK and self.timer >= LOCK_TIMEOUT - 1
        locked = self.locked

        # lock detector, on the registers as they stood before this edge
        if self.step not in (self.LOCK, self.READY) or lost:
            self._clear()
        elif self.window == LOCK_WINDOW - 1:
            self.window, self.balance, self.weight, self.power, self.correlation = 0, 0, 0, 0, 0
            self.vote_last = vote
            self.have_last = True
            self.last = (dlev, dlow, integral)
            if self.step == self.LOCK:
                if steady and self.settled:
                    self.at_lock = (dlev, dlow)
                self.locked = steady and self.settled
                self.settled = steady
            elif not eye_failed:
                self.misses = 0
            elif self.misses < READY_MISSES:
                self.misses += 1
        else:
            self.window += 1
            self.balance += vote
            self.weight += abs(vote)
            self.power += vote * vote
            self.correlation += vote * self.vote_last
            self.vote_last = vote

        # steps
        self.timer = (self.timer + 1) & 0xFFFF
        if timed_out:
            self.step = self.STOPPED
        elif self.step == self.LOCK and locked:
            self.ready = True
            self.step = self.READY
        elif lost:
            self.ready = False
            self.timer = 0
            self.step = self.LOCK
        return self.ready
