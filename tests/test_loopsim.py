import numpy as np
import pytest
from scipy.special import erfc, erfinv

from annexq import loopsim
from annexq.loop import QUIET, WIDE, Sequence
from annexq.statmodel import ModelError, Response

from fakeloop import Loop

OFFSETS = np.arange(-64, 65) / 128
TAPS = np.arange(-3, 6)


def pulse_response(pre=0.0, post=0.0, main=0.05):
    """Gaussian main cursor with bumps one UI before and after it, sampled as cursors at each offset."""
    def bump(x):
        return np.exp(-0.5 * (x / 0.4) ** 2)

    def pulse(x):
        return main * bump(x) + pre * bump(x + 1) + post * bump(x - 1)

    cursors = np.array([[pulse(offset + tap) for tap in TAPS] for offset in OFFSETS])
    zeros = np.zeros(OFFSETS.size)
    return Response(OFFSETS, TAPS, cursors, zeros, zeros, zeros, np.zeros((OFFSETS.size, 1)))


def two_sided(plus, minus, value=1):
    """A vote table that votes +value and -value with the given probabilities at each offset."""
    probabilities = np.zeros((OFFSETS.size, loopsim.VOTES.size))
    probabilities[:, loopsim.VOTE_LIMIT + value] = plus
    probabilities[:, loopsim.VOTE_LIMIT - value] = minus
    probabilities[:, loopsim.VOTE_LIMIT] = 1 - np.asarray(plus) - np.asarray(minus)
    return loopsim.VoteTable(OFFSETS, probabilities)


def lock_of(response, level=3):
    return loopsim.vote_table(response, [0.0, 0.0], level).lock_ui()


@pytest.mark.parametrize("level", [3, -3])
def test_balanced_pulse_locks_at_its_peak(level):
    assert lock_of(pulse_response(), level) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("level", [3, -3])
@pytest.mark.parametrize("pre, post, direction", [
    (0.0, 0.01, +1),
    (0.01, 0.0, -1),
    (0.004, 0.012, +1),
    (0.012, 0.004, -1),
])
def test_unequal_cursors_move_the_lock(pre, post, direction, level):
    assert direction * lock_of(pulse_response(pre, post), level) > 0.02


def test_bottom_votes_lock_where_the_top_ones_do():
    response = pulse_response(0.004, 0.012)
    assert lock_of(response, -3) == pytest.approx(lock_of(response, 3), abs=0.005)


def test_votes_only_on_outer_levels():
    with pytest.raises(ModelError, match="level 3 or -3"):
        loopsim.sample_votes(pulse_response(), 64, 0.0, level=1)


def test_flipped_sign_moves_the_lock_the_other_way():
    later = lock_of(pulse_response(0.0, 0.01))
    earlier = lock_of(pulse_response(0.0, -0.01))
    assert later > 0.02 and earlier < -0.02


def test_sample_terms_follow_the_neighbours():
    # with no ISI beyond the neighbours and dLev below every top sample, the term is d(k-1) - d(k+1)
    terms = loopsim.sample_votes(pulse_response(), 64, 0.0)
    assert terms.sum() == pytest.approx(1.0)
    assert terms[6] == pytest.approx(4 / 16)
    assert terms[6 + 6] == pytest.approx(1 / 16)
    assert terms[6 - 6] == pytest.approx(1 / 16)
    assert terms[6 + 2] == pytest.approx(3 / 16)


def test_word_vote_weighs_each_term_by_its_slope():
    # one sample a phase; a +6 from one phase outweighs a -2 from the other
    votes = loopsim.word_vote([np.eye(13)[12], np.eye(13)[4]], samples=1)
    # both top (1/16): sum +4, vote 2; first top only (3/16): +6, 3; second only (3/16): -2, -1; neither: 0
    expected = dict(zip(range(-8, 9), np.zeros(17)))
    expected.update({2: 1 / 16, 3: 3 / 16, -1: 3 / 16, 0: 9 / 16})
    assert votes == pytest.approx([expected[v] for v in range(-8, 9)])
    swapped = loopsim.word_vote([np.eye(13)[4], np.eye(13)[12]], samples=1)
    assert swapped == pytest.approx(votes)


def test_word_vote_clips_a_large_sum():
    # eight samples of +6 on each phase when every symbol is a top one: a sum of 96, clipped to 8
    certain = np.eye(13)[12] * 4
    certain[6] -= 3
    votes = loopsim.word_vote([certain, certain])
    assert votes[-1] == pytest.approx(1.0)
    assert loopsim.vote_of_sums([-96, -18, -16, -14, 0, 2, 16, 40]).tolist() == [-8, -8, -8, -7, 0, 1, 8, 8]


def test_vote_table_rows_must_be_probabilities():
    with pytest.raises(ModelError, match="shape"):
        loopsim.VoteTable(OFFSETS, np.zeros((OFFSETS.size, 3)))
    with pytest.raises(ModelError, match="sum to one"):
        loopsim.VoteTable(OFFSETS, np.zeros((OFFSETS.size, loopsim.VOTES.size)))


def test_mean_vote_counts_quarter_units():
    table = two_sided(np.full(OFFSETS.size, 0.5), np.full(OFFSETS.size, 0.25), value=4)
    assert table.mean == pytest.approx(np.full(OFFSETS.size, 1.0))
    silent = loopsim.silent_table(OFFSETS)
    assert silent.mean == pytest.approx(np.zeros(OFFSETS.size))


@pytest.mark.parametrize("rest", [4e-13, -4e-13, 0.0])
def test_a_balance_that_settles_on_zero_locks_where_it_arrives(rest):
    # the mean vote falls to zero at offset 0 and stays there, a hair either side of it
    plus = np.where(OFFSETS < 0, 0.5, 0.25 + rest / 2)
    table = two_sided(plus, np.full(OFFSETS.size, 0.25))
    assert table.lock_ui() == pytest.approx(0.0, abs=OFFSETS[1] - OFFSETS[0])


def test_a_balance_just_over_the_floor_still_needs_a_fall():
    table = two_sided(np.full(OFFSETS.size, 0.25 + 1e-6), np.full(OFFSETS.size, 0.25))
    with pytest.raises(ModelError, match="no lock"):
        table.lock_ui()


def test_no_lock_without_a_falling_balance():
    table = two_sided(np.full(OFFSETS.size, 0.3), np.full(OFFSETS.size, 0.1))
    with pytest.raises(ModelError, match="no lock"):
        table.lock_ui()


@pytest.mark.parametrize("ppm", [200, -200])
def test_loop_settles_where_the_votes_balance(ppm):
    # a detector that votes later below +0.1 UI and earlier above it
    balance = np.clip(-(OFFSETS - 0.1) * 4, -0.9, 0.9)
    table = two_sided((1 + balance) / 2 * 0.9, (1 - balance) / 2 * 0.9)
    phases = loopsim.data_phase(20_000, ppm)
    errors = loopsim.run_loop(lambda code: Loop(code=code), table, phases, seed=3)
    settled = errors[5_000:]
    assert np.mean(settled) == pytest.approx(0.1, abs=0.02)
    assert np.std(settled) < 0.1


def test_data_phase_has_its_offset_and_amplitude():
    phases = loopsim.data_phase(1000, 200)
    assert phases[500] == pytest.approx(200e-6 * 32 * 500)
    swing = loopsim.data_phase(1000, 0, 0.4, 1e6)
    # 1 MHz is 500 words a period
    assert swing.max() - swing.min() == pytest.approx(0.4, rel=1e-3)
    assert swing[125] == pytest.approx(0.2, rel=1e-6)
    later = loopsim.data_phase(1000, 0, 0.4, 1e6, start=300)
    assert np.all(later[:301] == 0)
    assert later[300 + 125] == pytest.approx(0.2, rel=1e-6)


def test_tolerance_bisects_to_the_edge():
    edge = 0.37
    found = loopsim.tolerance(lambda amplitude: amplitude < edge, 1.0, 8)
    assert edge - 1 / 256 <= found < edge
    assert loopsim.tolerance(lambda amplitude: True, 1.0, 8) == 1.0
    assert loopsim.tolerance(lambda amplitude: False, 1.0, 8) == 0.0


def test_worst_rate_takes_the_worst_line_and_phase():
    offsets = np.linspace(-0.6, 0.6, 241)
    wide = np.where(np.abs(offsets) < 0.3, 0.0, 0.5)
    narrow = np.where(np.abs(offsets) < 0.05, 0.0, 0.5)
    errors = np.zeros(1000)
    assert loopsim.worst_rate({"t2": wide, "t1": wide}, offsets, errors, [0.0]) < 1e-12
    for rates in ({"t2": wide, "t1": narrow}, {"t2": narrow, "t1": wide}):
        assert loopsim.worst_rate(rates, offsets, errors, [0.0]) > 1e-7
    for phases in ([0.0, 0.25], [0.25, 0.0]):
        assert loopsim.worst_rate({"t2": wide}, offsets, errors, phases) > 1e-7


# jitter tolerance with a bounded sinusoid

def closed_outside(low, high):
    """Rate 0.5 outside [low, high] UI and 0 inside, on a 0.0005 UI grid, with its edges half a step out."""
    offsets = np.arange(-1200, 1201) / 2000
    return offsets, np.where((offsets >= low) & (offsets <= high), 0.0, 0.5), (low - 0.00025, high + 0.00025)


def sine_and_dither(mean, amplitude, sigma, words=50000, hz=1e7):
    """A sinusoidal tracking error plus Gaussian quantiles of dither, every phase of the sinusoid taking
    as many positive as negative values, so each phase's mean is the sinusoid's.
    """
    cycles = loopsim.sine_cycles(words, hz)
    period = int(round(1 / (hz * loopsim.WORD_SECONDS)))
    quantiles = np.sqrt(2) * erfinv((np.arange(words // 2) + 0.5) / (words // 2))
    dither = np.zeros(words)
    for phase in range(period):
        words_at = np.flatnonzero(np.arange(words) % period == phase)
        magnitudes = quantiles[phase::period][:words_at.size // 2]
        signs = np.concatenate([magnitudes, -magnitudes])
        dither[words_at] = np.random.default_rng(phase).permutation(signs)
    return mean + amplitude * np.sin(2 * np.pi * cycles) + sigma * dither, cycles


def rate_by_hand(mean, amplitude, sigma, edges, phases=50):
    """The rate averaged over the sinusoid's phases, its offset bounded, dither and random jitter Gaussian."""
    total = np.hypot(sigma, 0.01)
    rates = []
    for phase in range(phases):
        at = mean + amplitude * np.sin(2 * np.pi * phase / phases)
        rates.append(0.25 * (erfc((at - edges[0]) / total / np.sqrt(2)) + erfc((edges[1] - at) / total / np.sqrt(2))))
    return float(np.mean(rates))


@pytest.mark.parametrize("mean", [0.02, -0.02])
def test_sinusoid_is_a_bounded_offset_and_the_dither_keeps_its_tails(mean):
    offsets, rate, edges = closed_outside(-0.115, 0.1075)
    errors, cycles = sine_and_dither(mean, 0.04, 0.012)
    found = loopsim.worst_rate({"t2": rate}, offsets, errors, [0.0], cycles)
    expected = rate_by_hand(mean, 0.04, 0.012, edges)
    assert found == pytest.approx(expected, rel=0.2)
    # the late edge is nearer, so the late lock errs several times more
    late, early = rate_by_hand(0.02, 0.04, 0.012, edges), rate_by_hand(-0.02, 0.04, 0.012, edges)
    assert late > 4 * early
    # taken whole, the sinusoid's 0.028 UI rms gets Gaussian tails too
    assert loopsim.worst_rate({"t2": rate}, offsets, errors, [0.0]) > 2 * found


def test_without_a_sinusoid_the_rate_is_the_whole_errors():
    offsets, rate, edges = closed_outside(-0.115, 0.1075)
    errors, cycles = sine_and_dither(0.06, 0.0, 0.012)
    whole = loopsim.worst_rate({"t2": rate}, offsets, errors, [0.0])
    assert whole == pytest.approx(rate_by_hand(0.06, 0.0, 0.012, edges), rel=0.2)
    assert loopsim.worst_rate({"t2": rate}, offsets, errors, [0.0], cycles) == pytest.approx(whole, rel=0.01)


def test_worst_rate_needs_phase_errors_and_their_phases():
    offsets, rate, _ = closed_outside(-0.1, 0.1)
    with pytest.raises(ModelError, match="no phase errors"):
        loopsim.worst_rate({"t2": rate}, offsets, [], [0.0])
    with pytest.raises(ModelError, match="no phase errors"):
        loopsim.worst_rate({"t2": rate}, offsets, [], [0.0], [])
    with pytest.raises(ModelError, match="3 phases for 4 errors"):
        loopsim.worst_rate({"t2": rate}, offsets, np.zeros(4), [0.0], np.zeros(3))
    with pytest.raises(ModelError, match="hold no sample"):
        loopsim.worst_rate({"t2": rate}, offsets, np.zeros(4), [0.0], np.zeros(4))


@pytest.mark.parametrize("level", [3, -3])
def test_word_vote_matches_the_loop_copys_rule(level):
    # the word's terms of neighbouring error samples share a symbol; the model takes them as independent
    from annexq import loop

    taps = np.array([-1, 0, 1, 2])
    cursors = np.array([[0.012, 0.05, 0.02, 0.006]])
    zeros = np.zeros(1)
    response = Response(np.zeros(1), taps, cursors, zeros, zeros, zeros, np.zeros((1, 1)))
    # E a little above the top level, or a little below the bottom one
    threshold = level * 0.05 + np.sign(level) * 0.004
    terms = loopsim.sample_votes(response, 0, threshold, level)
    votes = loopsim.word_vote([terms, terms])

    rng = np.random.default_rng(5)
    levels = np.array([-3, -1, 1, 3])
    counts = np.zeros(loopsim.VOTES.size)
    words = 20_000
    for _ in range(words):
        symbols = rng.choice(levels, 35)
        y = 0.05 * symbols[2:34] + 0.02 * symbols[1:33] + 0.006 * symbols[0:32] + 0.012 * symbols[3:35]
        above = [int(bit) for bit in y[0::2] > threshold]
        word = [int(symbol) for symbol in symbols[2:34]]
        counts[loop.word_vote(word, above, int(symbols[1]), at_low=level < 0) + 8] += 1
    assert counts / words == pytest.approx(votes, abs=0.015), (counts, votes)
    assert (counts / words) @ loopsim.VOTES == pytest.approx(votes @ loopsim.VOTES, abs=0.05)


# the interpolator's phase at each code

class Stepper:
    """Moves up one code a word whatever the votes."""

    def __init__(self, code=0):
        self.code = code

    def update(self, vote, narrow=False):
        self.code = (self.code + 1) % 64
        return self.code


def circular(delta):
    return (np.asarray(delta) + 0.5) % 1.0 - 0.5


def uneven_table(wide=10, narrow=20, extra=1 / 64):
    """Even steps, except a wide one from code wide to wide+1 and a narrow one from narrow to narrow+1."""
    steps = np.full(63, 1 / 32)
    steps[wide] += extra
    steps[narrow] -= extra
    return np.concatenate([[0.0], np.cumsum(steps)])


def balanced_table(centre=0.1):
    balance = np.clip(-(OFFSETS - centre) * 4, -0.9, 0.9)
    return two_sided((1 + balance) / 2 * 0.9, (1 - balance) / 2 * 0.9)


@pytest.mark.parametrize("start", [0, 17])
def test_even_table_gives_the_default_errors_exactly(start):
    phases = loopsim.data_phase(6_000, -200, 0.3, 1e6)
    default = loopsim.run_loop(Loop, balanced_table(), phases, seed=4, start_code=start, narrow_from=1_500)
    given = loopsim.run_loop(Loop, balanced_table(), phases, seed=4, start_code=start, narrow_from=1_500,
                             code_phases_ui=np.arange(64) / 32)
    assert np.array_equal(default, given)


@pytest.mark.parametrize("start", [0, 15, 25])
def test_wide_and_narrow_steps_shift_the_codes_between_them(start):
    # the codes after the wide step and up to the narrow one sample 1/64 UI late, the rest on
    # time, and every phase counts from the start code's
    words = 150
    phases = np.zeros(words)
    even = loopsim.run_loop(Stepper, balanced_table(), phases, start_code=start)
    uneven = loopsim.run_loop(Stepper, balanced_table(), phases, start_code=start, code_phases_ui=uneven_table())

    def late(code):
        return ((code > 10) & (code <= 20)) / 64

    codes = (start + np.arange(words)) % 64
    assert circular(uneven - even) == pytest.approx(late(codes) - late(start), abs=1e-12)
    assert circular(even) == pytest.approx(circular((codes - start) / 32), abs=1e-12)


def test_an_uneven_interpolator_still_locks_where_the_votes_balance():
    # steps of half and one and a half codes in turn: the loop closes on phase, not on code
    table = np.concatenate([[0.0], np.cumsum(np.tile([0.5, 1.5], 32)[:63] / 32)])
    phases = loopsim.data_phase(20_000, 200)
    errors = loopsim.run_loop(Loop, balanced_table(), phases, seed=3, code_phases_ui=table)
    settled = errors[5_000:]
    assert np.mean(settled) == pytest.approx(0.1, abs=0.02)
    assert np.std(settled) < 0.1


@pytest.mark.parametrize("table", [np.arange(32) / 32, np.append(np.arange(63) / 32, np.nan)])
def test_a_phase_table_not_of_64_finite_codes_fails(table):
    with pytest.raises(ModelError, match="phase table"):
        loopsim.run_loop(Stepper, balanced_table(), np.zeros(10), code_phases_ui=table)


# the loop copy with rx_seq's copy and the levels E sees

def sloped_table(centre=0.0, slope=24.0, top=40.0, bend=60.0):
    """Votes of -4 and +4 whose mean falls through zero at centre, and a top level that falls away from it."""
    balance = np.clip(-(OFFSETS - centre) * slope / 4, -0.9, 0.9)
    table = two_sided((1 + balance) / 2 * 0.9, (1 - balance) / 2 * 0.9, value=4)
    table.top_codes = top - bend * (OFFSETS - centre) ** 2
    table.bottom_codes = -table.top_codes
    return table


@pytest.mark.parametrize("ppm", [200, -200])
def test_sequence_takes_the_narrow_gains_once_locked(ppm):
    from annexq.loop import Loop as CopyLoop, Sequence
    states = []
    errors = loopsim.run_loop(lambda code: CopyLoop(code=code), sloped_table(), loopsim.data_phase(6_000, ppm),
                              seed=2, make_sequence=Sequence, states=states)
    ready = np.array([state[0] for state in states])
    first = int(np.argmax(ready))
    assert ready.any() and ready[first:].all()
    assert 768 <= first < 3_000
    assert abs(np.mean(errors[first:])) < 0.02
    assert states[-1][1] == 40 and states[-1][2] == -40


def test_sequence_needs_the_levels():
    from annexq.loop import Loop as CopyLoop, Sequence
    table = sloped_table()
    table.top_codes = None
    with pytest.raises(ModelError, match="levels"):
        loopsim.run_loop(lambda code: CopyLoop(code=code), table, np.zeros(10), make_sequence=Sequence)


def test_slipping_loop_is_never_ready():
    # 1500 ppm is beyond the integral register's half a code a word
    from annexq.loop import Loop as CopyLoop, Sequence
    states = []
    loopsim.run_loop(lambda code: CopyLoop(code=code), sloped_table(), loopsim.data_phase(9_000, 1500),
                     seed=2, make_sequence=Sequence, states=states)
    assert not any(state[0] for state in states)


@pytest.mark.parametrize("sign", [1, -1])
def test_levels_step_a_sixteenth_toward_the_median_in_turn(sign):
    levels = loopsim.Levels(30, -30)
    for _ in range(64):
        levels.update(30 + sign * 10, -30)
    # 63 learning words at the top, a blank first word
    assert levels.fine[0] == 16 * 30 + sign * 63 and levels.fine[1] == -16 * 30
    for _ in range(64):
        levels.update(30 + sign * 10, -30 + sign * 10)
    assert levels.fine[0] == 16 * 30 + sign * 63 and levels.fine[1] == -16 * 30 + sign * 63
    assert levels.dlev == 30 + sign * 4


class GearLog:
    """A loop that holds its code and keeps the gear of every update."""

    def __init__(self, code=0):
        self.code, self.integral, self.gears = code, 0, []

    def update(self, vote, gear):
        self.gears.append(gear)
        return self.code


def test_the_lock_check_runs_on_the_quiet_gear_after_a_wide_pull_in():
    table = loopsim.silent_table(np.linspace(-0.5, 0.5, 33))
    table.top_codes = np.full(33, 40.0)
    table.bottom_codes = np.full(33, -40.0)
    loops = []

    def make_loop(code):
        loops.append(GearLog(code))
        return loops[-1]

    loopsim.run_loop(make_loop, table, np.zeros(loopsim.PULL_IN_WORDS + 600), make_sequence=Sequence)
    gears = loops[0].gears
    # a silent detector never passes the lock check, so READY and the tracking gear never come
    assert gears[:loopsim.PULL_IN_WORDS] == [WIDE] * loopsim.PULL_IN_WORDS
    assert gears[loopsim.PULL_IN_WORDS:] == [QUIET] * 600


def test_parked_levels_learn_the_bottom_level_on_every_word():
    levels = loopsim.Levels(60, -30)
    assert not levels.at_low
    levels.parked = "bottom"
    assert levels.at_low
    for _ in range(100):
        levels.update(70, -40)
    # dLev holds, dLow steps a sixteenth a word with no blank word
    assert levels.fine == [16 * 60, -16 * 30 - 100]


def test_levels_parked_at_the_top_learn_the_top_level_on_every_word():
    levels = loopsim.Levels(30, -60)
    for _ in range(loopsim.Levels.DWELL_WORDS):
        levels.update(50, -70)
    assert levels.at_low
    levels.parked = "top"
    assert not levels.at_low
    for _ in range(100):
        levels.update(50, -70)
    assert levels.fine == [16 * 30 + loopsim.Levels.DWELL_WORDS - 1 + 100, -16 * 60]


class VoteLog:
    """A loop that holds its code and keeps every vote it is given."""

    def __init__(self, code=0):
        self.code, self.integral, self.votes = code, 0, []

    def update(self, vote, gear):
        self.votes.append(vote)
        return self.code


@pytest.mark.parametrize("top_high, bottom_low", [(False, False), (True, False), (False, True)])
def test_a_stopped_level_votes_only_at_the_other_and_parks_after_the_pull_in(top_high, bottom_low):
    table = two_sided(np.ones(OFFSETS.size), np.zeros(OFFSETS.size))
    table.top_codes = np.full(OFFSETS.size, 70.0)
    table.bottom_codes = np.full(OFFSETS.size, -40.0)
    table.top_high, table.bottom_low = top_high, bottom_low
    loops, states = [], []

    def make_loop(code):
        loops.append(VoteLog(code))
        return loops[-1]

    words = loopsim.PULL_IN_WORDS + 600
    loopsim.run_loop(make_loop, table, np.zeros(words), make_sequence=Sequence, states=states)
    votes = np.array(loops[0].votes)
    pull_in = votes[:loopsim.PULL_IN_WORDS].reshape(-1, loopsim.Levels.DWELL_WORDS)
    after = votes[loopsim.PULL_IN_WORDS:]
    if top_high:
        # in the pull-in E alternates and only its dwells at dLow vote; then it stays there
        assert (pull_in[0::2] == 0).all() and (pull_in[1::2] == 1).all()
        assert (after == 1).all()
    elif bottom_low:
        # the same the other way: its dwells at dLev vote, then E stays at dLev
        assert (pull_in[0::2] == 1).all() and (pull_in[1::2] == 0).all()
        assert (after == 1).all()
    else:
        assert (votes == 1).all()
    assert len(states) == words


def test_both_levels_stopped_is_beyond_reach():
    table = two_sided(np.ones(OFFSETS.size), np.zeros(OFFSETS.size))
    table.top_codes = np.full(OFFSETS.size, 70.0)
    table.bottom_codes = np.full(OFFSETS.size, -70.0)
    table.top_high = table.bottom_low = True
    with pytest.raises(loopsim.ModelError, match="beyond_reach"):
        loopsim.run_loop(lambda code: VoteLog(code), table, np.zeros(10), make_sequence=Sequence)
