"""The logic bench's stand-in front end: its post-cursor widths and gains a setting."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from frontend import BEST_BOOST, PRE_WIDTH, FrontEnd  # noqa: E402


def test_a_symmetric_pulse_opens_by_the_main_cursor_less_both_neighbours():
    # equal widths put the lock on the peak, and PRBS7 holds a +3 between two -3s and a +1
    # between two +3s
    frontend = FrontEnd(amplitude_mv=50.0, post_widths=(PRE_WIDTH,))
    neighbour = np.exp(-(1 / PRE_WIDTH) ** 2)
    assert frontend.top_opening_mv(0) == pytest.approx(50.0 * (2 - 12 * neighbour), rel=1e-4)


def test_a_gain_scales_its_own_setting_only():
    plain = FrontEnd(post_widths=(1.0, 0.8))
    scaled = FrontEnd(post_widths=(1.0, 0.8), gains=(1.0, 1.5))
    assert scaled.top_opening_mv(1) == pytest.approx(1.5 * plain.top_opening_mv(1))
    assert scaled.top_opening_mv(0) == pytest.approx(plain.top_opening_mv(0))
    assert scaled.cursor_mv(0.2, 1) == pytest.approx(1.5 * plain.cursor_mv(0.2, 1))


@pytest.mark.parametrize("widths, best", [((1.0, 0.75), 1), ((0.75, 1.0), 0)])
def test_the_shorter_tail_opens_widest_at_equal_gains(widths, best):
    assert FrontEnd(post_widths=widths).best_boost == best


@pytest.mark.parametrize("gains, best", [((1.0, 1.3), 1), ((1.3, 1.0), 0)])
def test_a_larger_gain_wins_on_equal_tails(gains, best):
    assert FrontEnd(post_widths=(0.85, 0.85), gains=gains).best_boost == best


def test_the_default_keeps_its_shortest_tail_and_the_return_case_its_middle():
    assert FrontEnd().best_boost == BEST_BOOST
    assert FrontEnd(post_widths=(1.0, 0.75, 0.85, 0.9), gains=(0.9, 1.0, 1.2, 1.4)).best_boost == 1


def test_one_gain_a_width():
    with pytest.raises(ValueError):
        FrontEnd(post_widths=(1.0, 0.8), gains=(1.0,))


def flip_code(frontend, line):
    """Lowest code at which the line, at rest with no noise, reads every symbol low."""
    codes = {"T2": 63, "T1": 0, "T0": -63, "E": 0}
    for code in range(-63, 64):
        codes[line] = code
        beats = frontend.word(0, codes, [0] * 14, 0, 1, 0)
        msb = [(beats[j // 8] >> (2 * (j % 8))) & 1 for j in range(32)]
        error = [(beats[i // 4] >> (16 + i % 4)) & 1 for i in range(16)]
        if not any(error if line == "E" else msb):
            return code
    raise AssertionError(f"{line} never reads low")


@pytest.mark.parametrize("steps", [{"T1": 3.2, "E": 4.6}, {"T1": 4.6, "E": 3.2}])
def test_each_line_moves_by_its_own_step_from_its_own_offset(steps):
    # thresholds of step x code - 13 mV against a line at rest: 3.2 mV flips at code 5, 4.6 mV at 3
    frontend = FrontEnd(noise_mv=0.0, sampler_offsets_mv=np.zeros(14), line_steps_mv=steps,
                        line_offsets_mv={"T1": -13.0, "E": -13.0})
    for line in ("T1", "E"):
        assert frontend.threshold_mv(line, 10) == pytest.approx(10 * steps[line] - 13.0)
        assert flip_code(frontend, line) == {3.2: 5, 4.6: 3}[steps[line]]


def test_a_step_for_an_unknown_line_is_refused():
    with pytest.raises(ValueError):
        FrontEnd(line_steps_mv={"T3": 4.0})
