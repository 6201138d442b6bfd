import pytest

from annexq import loopbench
from annexq.loop import QUIET, TRACK, WIDE, filter_step, gray
from annexq.loopbench import BenchError, mismatches, read_states

ROWS = [(8, WIDE), (-3, TRACK), (5, QUIET), (-8, WIDE)]


def copy_states(rows):
    integral, accumulator, states = 0, loopbench.START_CODE << 16, []
    for vote, gear in rows:
        integral, accumulator = filter_step(integral, accumulator, vote, gear)
        states.append((integral, accumulator, gray(accumulator >> 16)))
    return states


def output_of(states, count=None):
    lines = ["reset 0 1114112 25"] + [f"state {i} {a} {g}" for i, a, g in states]
    return "\n".join(lines + [f"votes {len(states) if count is None else count}"]) + "\n"


def test_the_copy_against_itself_has_no_mismatch():
    assert mismatches(ROWS, read_states(output_of(copy_states(ROWS)))) == 0


@pytest.mark.parametrize("word", [0, 3])
def test_each_word_that_differs_counts_once(word):
    states = copy_states(ROWS)
    integral, accumulator, code = states[word]
    states[word] = (integral, accumulator + 1, code)
    assert mismatches(ROWS, read_states(output_of(states))) == 1


def test_an_integral_one_word_late_counts_on_most_words():
    # the planted loop fault: the accumulator takes the integral from before the vote
    states, integral, accumulator = [], 0, loopbench.START_CODE << 16
    for vote, gear in ROWS:
        late = integral
        integral, accumulator = filter_step(integral, accumulator, vote, gear)
        accumulator = (accumulator - integral + late) & 0x3FFFFF
        states.append((integral, accumulator, gray(accumulator >> 16)))
    assert mismatches(ROWS, read_states(output_of(states))) >= len(ROWS) - 1


def test_the_vote_file_reaches_every_vote_and_gear():
    rows = loopbench.vote_rows()
    assert {gear for _, gear in rows} == {WIDE, TRACK, QUIET}
    assert {vote for vote, _ in rows} == set(range(-8, 9))


@pytest.mark.parametrize("output, message", [
    (output_of(copy_states(ROWS))[:-len("votes 4\n")], "word count"),
    (output_of(copy_states(ROWS), count=5), "counted 5"),
    (output_of(copy_states(ROWS)).replace("state 128", "state x128", 1), "can't be read"),
    (output_of(copy_states(ROWS)) + "warning: something\n", "can't be read"),
])
def test_a_run_that_did_not_end_or_is_garbled_fails(output, message):
    with pytest.raises(BenchError, match=message):
        read_states(output)


def test_fewer_states_than_votes_fail():
    with pytest.raises(BenchError, match="3 states for 4 votes"):
        mismatches(ROWS, copy_states(ROWS)[:3])
