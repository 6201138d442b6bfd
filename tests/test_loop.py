import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from annexq.loop import (INTEGRAL_LIMIT, LATENCY_WORDS, VOTE_RULE, Loop, filter_step, gray,
                         word_vote)

ROOT = Path(__file__).resolve().parents[1]
VOTES = ROOT / "tests" / "cases" / "loop_votes.txt"
START_CODE = 17


def run_rtl_loop(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so rx_loop cannot be compared")
    image = tmp_path / "loop_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "loop_tb",
                    str(ROOT / "rtl" / "rx_loop.sv"), str(ROOT / "tests" / "logic" / "loop_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+votes={VOTES}"],
                         check=True, capture_output=True, text=True)
    states = [tuple(int(x) for x in line.split()[1:]) for line in run.stdout.splitlines()
              if line.startswith("state ")]
    return states


def test_rtl_and_copy_agree_bit_for_bit(tmp_path):
    rows = [tuple(int(x) for x in line.split()) for line in VOTES.read_text().splitlines()]
    votes = [vote for vote, _ in rows]
    selects = [bool(narrow) for _, narrow in rows]
    assert any(selects) and not all(selects)
    states = run_rtl_loop(tmp_path)
    assert len(states) == len(votes)

    integral, accumulator = 0, START_CODE << 16
    for vote, narrow, (rtl_integral, rtl_accumulator, rtl_gray) in zip(votes, selects, states):
        integral, accumulator = filter_step(integral, accumulator, vote, narrow)
        assert (rtl_integral, rtl_accumulator) == (integral, accumulator)
        assert rtl_gray == gray(accumulator >> 16)

    # the file reaches both integral limits and wraps the accumulator, with every fifth vote narrow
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


def test_one_vote_moves_three_eighths_of_a_code_wide_and_one_sixteenth_narrow():
    assert filter_step(0, 0, 1) == (128, 24576 + 128)
    assert filter_step(0, 0, -1) == (-128, (-24576 - 128) & 0x3FFFFF)
    assert filter_step(1000, 5 << 16, 0) == (1000, (5 << 16) + 1000)
    assert filter_step(0, 0, 1, narrow=True) == (16, 4096 + 16)
    assert filter_step(0, 0, -1, narrow=True) == (-16, (-4096 - 16) & 0x3FFFFF)
    assert filter_step(1000, 5 << 16, 0, narrow=True) == (1000, (5 << 16) + 1000)


def test_latency_and_direction():
    loop = Loop(code=5)
    assert [loop.update(1) for _ in range(LATENCY_WORDS - 1)] == [5, 5]
    assert loop.accumulator == 5 << 16
    loop.update(1)
    assert loop.accumulator == (5 << 16) + 24576 + 128

    up, down = Loop(code=30), Loop(code=30)
    for _ in range(12):
        up.update(1)
        down.update(-1)
    assert up.code > 30 > down.code
    assert up.code - 30 == 30 - down.code - 1 or up.code - 30 == 30 - down.code


def test_code_steps_by_one_at_most_with_wrap():
    loop = Loop(code=62)
    codes = [loop.code] + [loop.update(1) for _ in range(3000)]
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
        code = loop.update(1 if error > 0 else -1, narrow=word >= 3000)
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
    assert word_vote(levels, above, previous=-1) == 1
    above[1] = 0
    assert word_vote(levels, above, previous=-1) == -1
    levels[1], levels[3] = -1, 1
    assert word_vote(levels, above, previous=-1) == 1

    # symbol 0 takes the previous word's last symbol, and -3 votes only at dLow
    levels = [-1] * 32
    levels[0], levels[1] = -3, 3
    above = [1] + [0] * 15
    assert word_vote(levels, above, previous=-3) == 0
    assert word_vote(levels, above, previous=1, at_low=True) == -1
    assert word_vote(levels, above, previous=3, at_low=True) == 0
    assert "sign" in VOTE_RULE


def test_garbled_inputs_fail():
    loop = Loop()
    for vote in (2, 0.5, None, True, "1"):
        with pytest.raises(ValueError):
            loop.update(vote)
    with pytest.raises(ValueError):
        Loop(code=64)
    with pytest.raises(ValueError):
        word_vote([3] * 31, [1] * 16, previous=3)
    with pytest.raises(ValueError):
        word_vote([3] * 31 + [2], [1] * 16, previous=3)
