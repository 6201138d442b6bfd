import numpy as np
import pytest
from icarus import run_testbench

from annexq import loop as copy
from annexq.loopbench import vote_rows, write_votes
from annexq.loop import (INTEGRAL_LIMIT, LATENCY_WORDS, PROPORTIONAL, INTEGRAL_STEP, QUIET, TRACK, VOTE_LIMIT,
                         VOTE_RULE, WIDE, Loop, Sequence, filter_step, gray, vote_from_sum, word_vote)

START_CODE = 17


def run_rtl_loop(tmp_path, votes):
    output = run_testbench("rx_loop", "loop_tb", f"+votes={votes}", tmp_path)
    states = [tuple(int(x) for x in line.split()[1:]) for line in output.splitlines()
              if line.startswith("state ")]
    return states


def test_rtl_and_copy_agree_bit_for_bit(tmp_path):
    rows = vote_rows()
    votes = [vote for vote, _ in rows]
    selects = [gear for _, gear in rows]
    assert set(selects) == {WIDE, TRACK, QUIET}
    assert set(votes) == set(range(-VOTE_LIMIT, VOTE_LIMIT + 1))
    states = run_rtl_loop(tmp_path, write_votes(tmp_path / "votes.txt", rows))
    assert len(states) == len(votes)

    integral, accumulator = 0, START_CODE << 16
    for vote, gear, (rtl_integral, rtl_accumulator, rtl_gray) in zip(votes, selects, states):
        integral, accumulator = filter_step(integral, accumulator, vote, gear)
        assert (rtl_integral, rtl_accumulator) == (integral, accumulator)
        assert rtl_gray == gray(accumulator >> 16)

    # the file reaches both integral limits and wraps the accumulator
    integrals = [state[0] for state in states]
    assert max(integrals) == INTEGRAL_LIMIT and min(integrals) == -INTEGRAL_LIMIT
    codes = np.array([state[1] >> 16 for state in states])
    assert np.any(np.abs(np.diff(codes)) == 63)

    # Loop.update is the same filter behind the pipeline
    # the narrow select belongs to the edge that adds the delayed vote
    loop = Loop(code=START_CODE)
    for n, vote in enumerate(votes):
        delayed = n - (LATENCY_WORDS - 1)
        loop.update(vote, selects[delayed] if delayed >= 0 else False)
        if delayed >= 0:
            assert (loop.integral, loop.accumulator) == states[delayed][:2]


def test_wide_and_quiet_gears_take_the_sign_and_tracking_each_quarter_unit():
    assert PROPORTIONAL == {WIDE: 1 << 15, QUIET: 1 << 12, TRACK: 5 << 9}
    assert INTEGRAL_STEP == {WIDE: 1 << 7, QUIET: 1 << 4, TRACK: 3 << 4}
    # wide: 1/2 and 1/512 code; quiet: 1/16 and 1/4096 code, whatever the vote's size
    for gear, proportional, integral in ((WIDE, 32768, 128), (QUIET, 4096, 16)):
        for vote in (1, 4, 8):
            assert filter_step(0, 0, vote, gear) == (integral, proportional + integral)
            assert filter_step(0, 0, -vote, gear) == (-integral, (-proportional - integral) & 0x3FFFFF)
    # tracking: 5/32 and 3/1024 code a unit of four quarter units
    assert filter_step(0, 0, 8, TRACK) == (8 * 48, 8 * 2560 + 8 * 48)
    assert filter_step(0, 0, -3, TRACK) == (-3 * 48, (-3 * 2560 - 3 * 48) & 0x3FFFFF)
    assert filter_step(0, 0, 3, True) == filter_step(0, 0, 3, TRACK)
    for gear in (WIDE, QUIET, TRACK):
        assert filter_step(1000, 5 << 16, 0, gear) == (1000, (5 << 16) + 1000)
    with pytest.raises(ValueError):
        filter_step(0, 0, 1, 3)


def test_largest_step_stays_under_one_code():
    for gear in (WIDE, QUIET, TRACK):
        largest = VOTE_LIMIT if gear == TRACK else 1
        assert largest * PROPORTIONAL[gear] + INTEGRAL_LIMIT < 1 << 16


def test_latency_and_direction():
    loop = Loop(code=5)
    assert [loop.update(8) for _ in range(LATENCY_WORDS - 1)] == [5, 5]
    assert loop.accumulator == 5 << 16
    loop.update(8)
    assert loop.accumulator == (5 << 16) + PROPORTIONAL[False] + INTEGRAL_STEP[False]

    up, down = Loop(code=30), Loop(code=30)
    for _ in range(12):
        up.update(8)
        down.update(-8)
    assert up.code > 30 > down.code
    assert up.code - 30 == 30 - down.code - 1 or up.code - 30 == 30 - down.code


def test_code_steps_by_one_at_most_with_wrap():
    loop = Loop(code=62)
    codes = [loop.code] + [loop.update(VOTE_LIMIT) for _ in range(3000)]
    steps = (np.diff(codes) + 32) % 64 - 32
    assert set(steps) <= {0, 1}
    assert loop.integral == INTEGRAL_LIMIT
    assert 63 in codes and 0 in codes


@pytest.mark.parametrize("ppm", [200, -200])
def test_tracks_frequency_offset(ppm):
    codes_a_word = ppm * 1e-6 * 32 * 32
    loop = Loop(code=0)
    target, sampled, previous, errors = 0.3, 0, 0, []
    for word in range(12000):
        target += codes_a_word
        error = target - sampled - (loop.accumulator & 0xFFFF) / 65536
        code = loop.update(int(np.clip(round(8 * error), -VOTE_LIMIT, VOTE_LIMIT)), TRACK if word >= 3000 else WIDE)
        sampled += (code - previous + 32) % 64 - 32
        previous = code
        errors.append(sampled - target)
    assert loop.integral == pytest.approx(codes_a_word * 65536, rel=0.1)
    tail = np.array(errors[4000:])
    assert tail.max() - tail.min() <= 4


def test_word_vote_rule():
    levels = [-1] * 32
    levels[1], levels[2], levels[3] = 1, 3, -1
    above = [0] * 16
    above[1] = 1
    # one symbol: slope +2, a quarter unit of vote a unit of sum over 2
    assert word_vote(levels, above, previous=-1) == 1
    above[1] = 0
    assert word_vote(levels, above, previous=-1) == -1
    levels[1], levels[3] = -1, 1
    assert word_vote(levels, above, previous=-1) == 1
    levels[1], levels[3] = 3, -3
    assert word_vote(levels, above, previous=-1) == -3
    above[1] = 1
    assert word_vote(levels, above, previous=-1) == 3

    # symbol 0 takes the previous word's last symbol, and -3 votes only at dLow
    levels = [-1] * 32
    levels[0], levels[1] = -3, 3
    above = [1] + [0] * 15
    assert word_vote(levels, above, previous=-3) == 0
    assert word_vote(levels, above, previous=1, at_low=True) == -1
    assert word_vote(levels, above, previous=3, at_low=True) == 0
    assert "clipped sum" in VOTE_RULE


def test_top_high_silences_only_the_words_at_dlev():
    assert copy.votes_at(top_high=False, at_low=False) and copy.votes_at(top_high=False, at_low=True)
    assert copy.votes_at(top_high=True, at_low=True)
    assert not copy.votes_at(top_high=True, at_low=False)


def test_bottom_low_silences_only_the_words_at_dlow():
    assert copy.votes_at(top_high=False, at_low=False, bottom_low=True)
    assert not copy.votes_at(top_high=False, at_low=True, bottom_low=True)
    assert not copy.votes_at(top_high=True, at_low=True, bottom_low=True)
    assert not copy.votes_at(top_high=True, at_low=False, bottom_low=True)


def test_word_vote_clips_at_two_units_either_way():
    # every error sample on a +3 whose neighbours differ by 6, with the sign of y - E to match: a sum of 96
    levels = [3 if n % 2 == 0 else (-3 if n % 4 == 1 else 3) for n in range(32)]
    above = [1 - i % 2 for i in range(16)]
    assert word_vote(levels, above, previous=3) == VOTE_LIMIT
    assert word_vote(levels, [1 - bit for bit in above], previous=3) == -VOTE_LIMIT
    # three samples of slope +6 make 18, 9 quarter units, clipped to 8; two make 6
    levels = [-1] * 32
    above = [0] * 16
    for symbol in (0, 4, 8):
        levels[symbol], levels[symbol + 1] = 3, -3
        if symbol:
            levels[symbol - 1] = 3
        above[symbol // 2] = 1
    assert word_vote(levels, above, previous=3) == 8
    levels[8] = -1
    assert word_vote(levels, above, previous=3) == 6


def test_vote_from_sum_halves_and_clips():
    assert [vote_from_sum(total) for total in (-96, -18, -16, -2, 0, 2, 14, 16, 18, 96)] == \
        [-8, -8, -8, -1, 0, 1, 7, 8, 8, 8]
    with pytest.raises(ValueError):
        vote_from_sum(3)


def test_garbled_inputs_fail():
    loop = Loop()
    for vote in (9, -9, 0.5, None, True, "1"):
        with pytest.raises(ValueError):
            loop.update(vote)
    with pytest.raises(ValueError):
        Loop(code=64)
    with pytest.raises(ValueError):
        word_vote([3] * 31, [1] * 16, previous=3)
    with pytest.raises(ValueError):
        word_vote([3] * 31 + [2], [1] * 16, previous=3)
    with pytest.raises(ValueError):
        Sequence().word(9, 30, -30, 0)


# rx_seq's copy

def run_sequence(words, vote, dlev, dlow, integral, sequence=None):
    """Feed the copy words of the given inputs (each a value or a function of the word) and return its steps."""
    sequence = sequence or Sequence()
    value = lambda item, n: item(n) if callable(item) else item
    steps = []
    for n in range(words):
        sequence.word(value(vote, n), value(dlev, n), value(dlow, n), value(integral, n))
        steps.append(sequence.step)
    return sequence, steps


def test_steady_eye_locks_after_two_windows_and_not_before():
    # a balanced vote pattern: +2, -2, +1, -1
    pattern = lambda n: (2, -2, 1, -1)[n % 4]
    sequence, steps = run_sequence(4 * copy.LOCK_WINDOW, pattern, 30, -30, 5000)
    first = steps.index(Sequence.READY)
    # three window ends: the first takes the levels, the next two pass
    assert first == 3 * copy.LOCK_WINDOW
    assert sequence.ready and sequence.at_lock == (30, -30)


@pytest.mark.parametrize("change", ["unbalanced", "runs", "dlev", "dlow", "integral", "pinned", "quiet"])
def test_each_part_of_the_lock_check_holds_lock_back(change):
    pattern = lambda n: (2, -2, 1, -1)[n % 4]
    vote, dlev, dlow, integral = pattern, 30, -30, 5000
    if change == "unbalanced":
        vote = lambda n: (3, -1)[n % 2]
    elif change == "runs":
        # balanced over the window, but in runs of one sign, as in a slip
        vote = lambda n: 2 if n % 16 < 8 else -2
    elif change == "dlev":
        dlev = lambda n: 30 + 2 * (n // copy.LOCK_WINDOW)
    elif change == "dlow":
        dlow = lambda n: -30 - 2 * (n // copy.LOCK_WINDOW) * (-1) ** n
    elif change == "integral":
        integral = lambda n: 5000 + (copy.INTEGRAL_STEADY + 1) * (n // copy.LOCK_WINDOW)
    elif change == "pinned":
        integral = copy.INTEGRAL_PINNED
    elif change == "quiet":
        vote = lambda n: 1 if n % 16 == 0 else (-1 if n % 16 == 8 else 0)
    _, steps = run_sequence(8 * copy.LOCK_WINDOW, vote, dlev, dlow, integral)
    assert Sequence.READY not in steps


def test_levels_one_code_apart_still_lock_in_either_direction():
    pattern = lambda n: (2, -2, 1, -1)[n % 4]
    for sign in (1, -1):
        _, steps = run_sequence(4 * copy.LOCK_WINDOW, pattern, lambda n: 30 + sign * (n // copy.LOCK_WINDOW), -30, 0)
        assert Sequence.READY in steps


def test_ready_holds_through_unbalanced_votes_and_a_moving_integral():
    pattern = lambda n: (2, -2, 1, -1)[n % 4]
    sequence, _ = run_sequence(4 * copy.LOCK_WINDOW, pattern, 30, -30, 0)
    assert sequence.ready
    swing = lambda n: int(20000 * np.sin(2 * np.pi * n / 500))
    _, steps = run_sequence(20 * copy.LOCK_WINDOW, lambda n: (4, -1)[n % 2], lambda n: 30 + (n // 300) % 2 * 4,
                            -30, swing, sequence)
    assert set(steps) == {Sequence.READY}


@pytest.mark.parametrize("level, integral", [("dlev", 0), ("dlow", 0), (None, copy.INTEGRAL_PINNED)])
@pytest.mark.parametrize("sign", [1, -1])
def test_ready_falls_back_when_the_eye_moves_or_the_integral_pins(level, integral, sign):
    pattern = lambda n: (2, -2, 1, -1)[n % 4]
    sequence, _ = run_sequence(4 * copy.LOCK_WINDOW, pattern, 30, -30, 0)
    moved = sign * (copy.READY_MARGIN + 1)
    dlev = 30 + moved if level == "dlev" else 30
    dlow = -30 + moved if level == "dlow" else -30
    _, steps = run_sequence(4 * copy.LOCK_WINDOW, pattern, dlev, dlow, sign * integral, sequence)
    assert Sequence.LOCK in steps and not sequence.ready
    # the fall back waits for two failed windows
    assert steps.index(Sequence.LOCK) >= copy.LOCK_WINDOW


def test_a_margin_move_keeps_ready():
    pattern = lambda n: (2, -2, 1, -1)[n % 4]
    sequence, _ = run_sequence(4 * copy.LOCK_WINDOW, pattern, 30, -30, 0)
    _, steps = run_sequence(8 * copy.LOCK_WINDOW, pattern, 30 + copy.READY_MARGIN, -30 - copy.READY_MARGIN, 0,
                            sequence)
    assert set(steps) == {Sequence.READY}


def test_lock_times_out():
    _, steps = run_sequence(copy.LOCK_TIMEOUT + 10, lambda n: (3, -1)[n % 2], 30, -30, 0)
    assert steps.index(Sequence.STOPPED) == copy.LOCK_TIMEOUT - 1


def sequence_inputs():
    """Words that lock, hold READY through unbalanced votes, lose the eye, relock and pin the integral."""
    rows = []
    balanced = (2, -2, 1, -1)
    for n in range(4 * 256):
        rows.append((balanced[n % 4], 30, -30, 5000))
    for n in range(6 * 256):
        rows.append(((4, -1)[n % 2], 30 + (n // 300) % 2 * 3, -30, 5000 + 9000 * (n % 500 > 250)))
    for n in range(4 * 256):
        rows.append((balanced[n % 4], 30, -36, 5000))
    for n in range(6 * 256):
        rows.append((balanced[n % 4], 30, -36, 5000))
    for n in range(4 * 256):
        rows.append(((3, -3)[n % 2], 30, -36, -31744))
    # slips: runs of one sign, balanced over the window
    for n in range(6 * 256):
        rows.append((2 if n % 16 < 8 else -2, 30, -36, 0))
    return rows


def test_rtl_sequence_and_copy_agree_word_for_word(tmp_path):
    rows = sequence_inputs()
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("".join(f"{vote} {dlev} {dlow} {integral}\n" for vote, dlev, dlow, integral in rows))
    output = run_testbench("rx_seq", "seq_tb", f"+inputs={inputs}", tmp_path)
    states = [tuple(int(x) for x in line.split()[1:]) for line in output.splitlines() if line.startswith("state ")]
    assert len(states) == len(rows)

    steps = {Sequence.LOCK: 3, Sequence.READY: 4, Sequence.STOPPED: 5}
    sequence = Sequence()
    seen = []
    for (vote, dlev, dlow, integral), (rtl_step, rtl_ready) in zip(rows, states):
        sequence.word(vote, dlev, dlow, integral)
        assert (rtl_step, rtl_ready) == (steps[sequence.step], int(sequence.ready))
        seen.append(sequence.step)
    # the inputs lock, fall back and lock again, and the slip never locks
    changes = [step for previous, step in zip(seen[:-1], seen[1:]) if step != previous]
    assert changes[:3] == [Sequence.READY, Sequence.LOCK, Sequence.READY]
    assert seen[-1] != Sequence.READY
