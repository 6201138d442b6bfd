"""The loop copy closed around the model's own Mueller-Muller detector, and jitter tolerance."""

import bisect
from dataclasses import dataclass

import numpy as np

from annexq import statmodel
from annexq.loop import QUIET, TRACK, WIDE, votes_at
from annexq.statmodel import LEVELS, ModelError

WORD_SECONDS = 2e-9
WORD_SYMBOLS = 32
CODES_PER_UI = 32
CODES = 64
# E samplers sit on ck0 and ck180, so each takes 8 of a word's 32 symbols
E_SAMPLES = 8
# the wide half of rx_boost's settle at the kept setting, ahead of the lock check
PULL_IN_WORDS = 1024


SLOPES = np.arange(-6, 7)
# a word's vote in quarter units, as rx_mmpd casts it
VOTE_LIMIT = 8
VOTES = np.arange(-VOTE_LIMIT, VOTE_LIMIT + 1)
# a mean vote smaller than this, in quarter units, is zero
BALANCE_FLOOR = 1e-9


def sample_votes(response, index, threshold, level=3):
    """Distribution of one error sample's term in the word's sum, given an outer symbol at the sample.

    The term is sign(y_k - E) (d(k-1) - d(k+1)), with E at dLev on a top
    symbol (level 3) or at dLow on a bottom one (level -3) and the
    neighbours decided correctly, so it takes the even values -6..6.
    Returned as probabilities over SLOPES.
    """
    if level not in (3, -3):
        raise ModelError(f"sample_votes: rx_mmpd votes on level 3 or -3, not {level}")
    taps = list(response.taps)
    for needed in (-1, 0, 1):
        if needed not in taps:
            raise ModelError(f"sample_votes: the response needs tap {needed}")
    start, pdf = response.rest_pdf(index)
    values = start + response.step * np.arange(pdf.size)
    cumulative = np.cumsum(pdf)
    outer = response.levels(index)[list(LEVELS).index(level)]
    post = response.cursors[index, taps.index(1)]
    pre = response.cursors[index, taps.index(-1)]

    terms = np.zeros(SLOPES.size)
    for before in LEVELS:
        for after in LEVELS:
            slope = before - after
            mean = outer + post * before + pre * after
            below = float(np.interp(threshold - mean, values, cumulative, left=0.0, right=1.0))
            terms[slope + 6] += (1 - below) / 16
            terms[-slope + 6] += below / 16
    return terms


def smooth(values, step_ui, sigma_ui=statmodel.RJ_UI):
    """A curve on an even offset grid convolved with Gaussian jitter, edges held."""
    reach = int(np.ceil(5 * sigma_ui / step_ui))
    kernel = statmodel.gaussian(np.arange(-reach, reach + 1) * step_ui, sigma_ui)
    padded = np.concatenate([np.full(reach, values[0]), values, np.full(reach, values[-1])])
    return np.convolve(padded, kernel, mode="valid")


def word_vote(terms_by_phase, samples=E_SAMPLES):
    """Probabilities of a word's vote over VOTES: the sum of its error samples' terms, halved and clipped.

    terms_by_phase holds, for each E phase, one sample's term distribution
    given a top symbol. A sample sees a top symbol one time in four and adds
    nothing otherwise. The same holds for bottom symbols with E at dLow.
    """
    total = np.array([1.0])
    for terms in terms_by_phase:
        single = np.asarray(terms, dtype=float) / 4
        single[6] += 0.75
        for _ in range(samples):
            total = np.convolve(total, single)
    middle = total.size // 2
    sums = np.arange(total.size) - middle
    votes = np.zeros(VOTES.size)
    # odd sums never occur, since every term is even
    even = sums % 2 == 0
    np.add.at(votes, vote_of_sums(sums[even]) + VOTE_LIMIT, total[even])
    return votes


def vote_of_sums(sums):
    """rx_mmpd's vote for even sums of its symbols' votes: halved and clipped to +-VOTE_LIMIT quarter units."""
    return np.clip(np.asarray(sums) // 2, -VOTE_LIMIT, VOTE_LIMIT)


@dataclass
class VoteTable:
    """The word vote's distribution over VOTES at each clock offset, and the levels E sees there.

    top_codes and bottom_codes are the top and bottom level medians in line
    codes at each offset, which rx_dlev follows as dLev and dLow; they may be
    None where no lock check is run. top_high marks a table of the votes at
    dLow for a top level stopped at E's full scale, and bottom_low one of the
    votes at dLev for a bottom level stopped there (run_loop).
    """
    offsets_ui: np.ndarray
    probabilities: np.ndarray
    top_codes: np.ndarray = None
    bottom_codes: np.ndarray = None
    top_high: bool = False
    bottom_low: bool = False

    def __post_init__(self):
        self.offsets_ui = np.asarray(self.offsets_ui, dtype=float)
        self.probabilities = np.asarray(self.probabilities, dtype=float)
        if self.probabilities.shape != (self.offsets_ui.size, VOTES.size):
            raise ModelError(f"the vote table needs {VOTES.size} probabilities at each of {self.offsets_ui.size} "
                             f"offsets, got shape {self.probabilities.shape}")
        if np.any(self.probabilities < -1e-12) or np.any(np.abs(self.probabilities.sum(axis=1) - 1) > 1e-6):
            raise ModelError("the vote table's rows are not probabilities that sum to one")

    @property
    def mean(self):
        """The word's mean vote at each offset, in quarter units."""
        return self.probabilities @ VOTES

    def lock_ui(self):
        """Offset where the word's mean vote falls through zero, nearest offset 0."""
        # A balance that settles on zero, as where the pre- and post-cursor stay equal, ends a hair
        # either side of it after the convolutions, and which side depends on the machine's
        # floating point, so anything within BALANCE_FLOOR of zero counts as zero.
        balance = np.where(np.abs(self.mean) < BALANCE_FLOOR, 0.0, self.mean)
        falls = np.flatnonzero((balance[:-1] > 0) & (balance[1:] <= 0))
        if falls.size == 0:
            raise ModelError("the detector's mean vote never falls through zero: no lock")
        found = [self.offsets_ui[i] + (self.offsets_ui[i + 1] - self.offsets_ui[i])
                 * balance[i] / (balance[i] - balance[i + 1]) for i in falls]
        return float(min(found, key=abs))


def silent_table(offsets_ui):
    """A detector that never votes."""
    probabilities = np.zeros((len(offsets_ui), VOTES.size))
    probabilities[:, VOTE_LIMIT] = 1.0
    return VoteTable(np.asarray(offsets_ui), probabilities)


def vote_table(response, phase_offsets_ui, level=3):
    """Word vote probabilities against the clock's offset, for E samplers at their phases' offsets.

    The votes are cast on top symbols (level 3) with E at dLev, or on bottom
    ones (level -3) with E at dLow. rx_dlev keeps each level at its median
    wherever the loop sits, so each offset takes its own median.
    """
    offsets = response.offsets_ui
    step = offsets[1] - offsets[0]
    terms = np.array([sample_votes(response, index, statmodel.level_median(response, index, level), level)
                      for index in range(offsets.size)])
    terms = np.column_stack([smooth(terms[:, column], step) for column in range(SLOPES.size)])

    probabilities = np.zeros((offsets.size, VOTES.size))
    for index, offset in enumerate(offsets):
        by_phase = [[np.interp(offset + shift, offsets, terms[:, column]) for column in range(SLOPES.size)]
                    for shift in phase_offsets_ui]
        probabilities[index] = word_vote(by_phase)
    return VoteTable(offsets, probabilities)


class Levels:
    """rx_dlev's dLev and dLow in the loop runs: sign steps of 1/16 code toward the level at the phase.

    E dwells DWELL_WORDS at the top level and as long at the bottom one,
    and the word after each jump learns nothing, as in rx_dlev. Once parked
    (from the lock step on, at the bottom level with top_high and at the
    top one with bottom_low) E stays at that level, which learns on every
    word, and the other holds. The levels' noise is left out:
    each step goes toward the median at the word's phase error, so the
    copy's dLev is a little steadier than the logic's.
    """

    DWELL_WORDS = 64
    FRACTION = 16

    def __init__(self, top, bottom):
        self.fine = [int(round(top * self.FRACTION)), int(round(bottom * self.FRACTION))]
        self.word = 0
        # the level E is parked at: None, "top" or "bottom"
        self.parked = None

    @property
    def at_low(self):
        """E sits at the bottom level in the coming word."""
        if self.parked is not None:
            return self.parked == "bottom"
        return (self.word // self.DWELL_WORDS) % 2 == 1

    @staticmethod
    def rounded(fine):
        return (fine + 8) >> 4

    @property
    def dlev(self):
        return self.rounded(self.fine[0])

    @property
    def dlow(self):
        return self.rounded(self.fine[1])

    def update(self, top, bottom):
        turn, place = divmod(self.word, self.DWELL_WORDS)
        self.word += 1
        if self.parked is not None:
            side = int(self.parked == "bottom")
        elif place == 0:
            return
        else:
            side = turn % 2
        target = (top, bottom)[side] * self.FRACTION
        if target > self.fine[side]:
            self.fine[side] += 1
        elif target < self.fine[side]:
            self.fine[side] -= 1


def data_phase(words, ppm, sj_uipp=0.0, sj_hz=0.0, start=0):
    """Phase of the arriving data in UI at each word: a frequency offset, and sinusoidal jitter from word start."""
    n = np.arange(words)
    drift = ppm * 1e-6 * WORD_SYMBOLS * n
    since = np.maximum(n - start, 0)
    return drift + sj_uipp / 2 * np.sin(2 * np.pi * sj_hz * WORD_SECONDS * since)


def sine_cycles(words, sj_hz, first=0):
    """Phase of data_phase's sinusoid at words first .. first + words - 1, in turns."""
    return (sj_hz * WORD_SECONDS * np.arange(first, first + words)) % 1.0


def ideal_code_phases():
    """Sampling phase of each PI code in UI for an interpolator of even steps."""
    return np.arange(CODES) / CODES_PER_UI


def run_loop(make_loop, table, phases_ui, seed=1, start_code=0, narrow_from=None, code_phases_ui=None,
             make_sequence=None, states=None):
    """Phase error in UI at each word, with the loop closed around the vote table.

    The error is the sampling phase less the data phase, wrapped into one UI,
    and zero where the table's offsets are zero. The sampling phase of a code is
    code_phases_ui at that code less its value at start_code: the interpolator's
    measured phase unwrapped upward over the 64 codes, or even steps if None.
    A positive vote moves the code up, which samples later.

    With make_sequence, the loop first pulls in on the wide gear for
    PULL_IN_WORDS, as in the first half of rx_boost's settle, and then the
    gains follow a copy of rx_seq from the end of the boost choice: quiet until
    its lock check passes, the tracking gear while READY, and quiet again if
    READY falls back. dLev and dLow then follow the table's
    levels at the phase error (Levels). A table marked top_high holds the
    votes at dLow: in the pull-in the words with E at dLev cast none, and from
    the lock check on E stays at dLow, every word votes and dLev holds, as in
    rx_dlev. bottom_low does the same the other way round. Without make_sequence the loop runs on its wide gains until word
    narrow_from and on its tracking ones after, or wide throughout if
    narrow_from is None. states, if a list, receives each word's (ready,
    dlev, dlow, integral).
    """
    if code_phases_ui is None:
        code_phases_ui = ideal_code_phases()
    code_phases_ui = np.asarray(code_phases_ui, dtype=float)
    if code_phases_ui.shape != (CODES,) or not np.isfinite(code_phases_ui).all():
        raise ModelError(f"the interpolator's phase table needs {CODES} finite values, "
                         f"got shape {code_phases_ui.shape}")
    # plain floats keep the word loop fast
    sampling_ui = (code_phases_ui - code_phases_ui[start_code]).tolist()

    loop = make_loop(start_code)
    sequence = make_sequence() if make_sequence is not None else None
    if sequence is not None and (table.top_codes is None or table.bottom_codes is None):
        raise ModelError("the lock check needs the table's top and bottom levels at each offset")
    if table.top_high and table.bottom_low:
        raise ModelError("both levels are stopped at E's full scale, so no word votes and rx_seq raises beyond_reach")
    parked = "bottom" if table.top_high else "top" if table.bottom_low else None
    rng = np.random.default_rng(seed)
    draws = rng.random(len(phases_ui))
    offsets = table.offsets_ui
    first, step = offsets[0], offsets[1] - offsets[0]
    cumulative = np.cumsum(table.probabilities, axis=1)
    cumulative[:, -1] = 1.0
    cumulative = cumulative.tolist()
    values = VOTES.tolist()
    last = offsets.size - 1
    if sequence is not None:
        tops, bottoms = table.top_codes.tolist(), table.bottom_codes.tolist()
        place = min(max(int(round((-first) / step)), 0), last)
        levels = Levels(tops[place], bottoms[place])
    errors = np.empty(len(phases_ui))
    code = start_code
    for word, (target, draw) in enumerate(zip(phases_ui, draws)):
        error = (sampling_ui[code] - target + 0.5) % 1.0 - 0.5
        errors[word] = error
        place = min(max(int(round((error - first) / step)), 0), last)
        vote = values[bisect.bisect_right(cumulative[place], draw)]
        if sequence is not None and word < PULL_IN_WORDS:
            if not votes_at(table.top_high, levels.at_low, table.bottom_low):
                vote = 0
            code = loop.update(vote, WIDE)
            levels.update(tops[place], bottoms[place])
            if states is not None:
                states.append((False, levels.dlev, levels.dlow, loop.integral))
        elif sequence is not None:
            levels.parked = parked
            code = loop.update(vote, TRACK if sequence.ready else QUIET)
            sequence.word(vote, levels.dlev, levels.dlow, loop.integral)
            levels.update(tops[place], bottoms[place])
            if states is not None:
                states.append((sequence.ready, levels.dlev, levels.dlow, loop.integral))
        else:
            code = loop.update(vote, narrow_from is not None and word >= narrow_from)
        if not 0 <= code < CODES:
            raise ModelError(f"the loop copy returned PI code {code}, outside 0..63")
    return errors


def worst_rate(rates, offsets_ui, errors_ui, data_offsets_ui, cycles=None):
    """Largest estimated rate over lines and data phases for a run's phase errors.

    Without cycles the whole error gets Gaussian tails about its mean. With
    cycles, each word's phase of the sinusoidal jitter in turns, the tracking
    error's mean in each phase bin is a bounded offset, only the remainder
    gets Gaussian tails, and the rate is averaged over the words and so over
    the period. The random error that the bin means took in is added back as
    Gaussian jitter.
    """
    errors_ui = np.asarray(errors_ui, dtype=float)
    if errors_ui.size == 0:
        raise ModelError("worst_rate: no phase errors")
    if cycles is None:
        offsets, absorbed = np.full(errors_ui.size, errors_ui.mean()), 0.0
    else:
        offsets, absorbed = statmodel.tracking_offsets(errors_ui, cycles)
    centres, spread, rest, _ = statmodel.phase_spread(errors_ui - offsets)
    # the dither that the bin means took in goes back as Gaussian jitter
    total = statmodel.total_spread(centres, spread, float(np.hypot(statmodel.RJ_UI, absorbed)))
    worst = 0.0
    for rate in rates.values():
        smeared = statmodel.jittered(rate, offsets_ui, centres, total)
        for shift in data_offsets_ui:
            found = np.interp(offsets + rest + shift, offsets_ui, smeared, left=0.5, right=0.5)
            worst = max(worst, float(found.mean()))
    return worst


def tolerance(holds, ceiling, steps):
    """Largest amplitude in [0, ceiling] for which holds() is true, by bisection.

    Returns 0 if nothing holds and the ceiling if it holds there.
    """
    if not holds(0.0):
        return 0.0
    if holds(ceiling):
        return ceiling
    good, bad = 0.0, ceiling
    for _ in range(steps):
        middle = (good + bad) / 2
        if holds(middle):
            good = middle
        else:
            bad = middle
    return good
