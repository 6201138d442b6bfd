import numpy as np
import pytest

from annexq import front, prbs

UI = front.UI
STEP = UI / 50


def held_wave(symbols, mapping, post=0.0):
    """Each symbol's value held over its UI, plus a post-cursor from the symbol before."""
    values = np.array([mapping[int(s)] for s in symbols])
    values = values + post * np.roll(values, 1)
    t = np.arange(len(symbols) * 50) * STEP
    return t, np.repeat(values, 50)


def test_thresholds_follow_the_training_rule():
    found = front.thresholds({-3: -0.30, -1: -0.11, 1: 0.09, 3: 0.27})
    # middle -0.015, third 0.19
    assert found["t2"] == (pytest.approx(0.175), 3)
    assert found["t1"] == (pytest.approx(-0.015), 1)
    assert found["t0"] == (pytest.approx(-0.205), -1)


def test_level_ratio_is_three_when_linear_and_falls_with_compression():
    assert front.level_ratio({-3: -3.0, -1: -1.0, 1: 1.0, 3: 3.0}) == pytest.approx(3.0)
    assert front.level_ratio({-3: -2.7, -1: -1.0, 1: 1.0, 3: 2.7}) == pytest.approx(2.7)
    assert front.level_ratio({-3: -3.3, -1: -1.0, 1: 1.0, 3: 3.3}) == pytest.approx(3.3)


def test_level_ratio_refuses_inner_levels_out_of_order():
    with pytest.raises(ValueError):
        front.level_ratio({-3: -3.0, -1: 1.0, 1: -1.0, 3: 3.0})


def test_mean_levels_needs_every_level():
    with pytest.raises(ValueError):
        front.mean_levels(np.array([0.1, 0.3, -0.1]), np.array([1, 3, -1]))


@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_centred_height_shrinks_by_twice_the_threshold_offset(shift):
    y = np.array([-0.05, -0.06, 0.05, 0.07])
    above = np.array([False, False, True, True])
    assert front.centred_height(y, above, 0.0) == pytest.approx(0.10)
    assert front.centred_height(y, above, shift) == pytest.approx(0.10 - 2 * abs(shift))


def test_centred_height_refuses_one_sided_symbols():
    with pytest.raises(ValueError):
        front.centred_height(np.array([0.1, 0.2]), np.array([True, True]), 0.0)


def test_open_width_of_a_triangle():
    steps = 64
    offsets = np.arange(steps) / steps - 0.5
    heights = 1.0 - np.abs(offsets) / 0.25
    assert front.open_width(heights, steps // 2, steps) == pytest.approx(0.5)
    assert front.open_width(-heights, steps // 2, steps) == 0.0


def test_open_width_reaches_the_whole_scan():
    assert front.open_width(np.ones(64), 32, 64) == pytest.approx(1.0)


def test_opening_of_a_two_tap_pulse():
    # every pair of neighbours equally often, so the post-cursor leaves the mean levels alone
    de_bruijn = np.array([0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3])
    symbols = np.tile(2 * de_bruijn - 3, 10)
    t, v = held_wave(symbols, {-3: -0.15, -1: -0.05, 1: 0.05, 3: 0.15}, post=0.24)
    index = np.arange(4, len(symbols) - 4)
    instants = (index + 0.5) * UI
    levels = front.mean_levels(np.interp(instants, t, v), symbols[index])
    by_height, by_width = front.opening(t, v, instants, symbols[index], levels)
    # the post-cursor of 0.012 a unit takes 3 x 0.012 from each side of every 0.1 spacing
    assert by_height.height == pytest.approx(2 * (0.05 - 0.036), abs=2e-3)
    assert by_width.width_ui > 0.9


@pytest.mark.parametrize("mapping, smallest", [
    ({-3: -3.0, -1: -1.0, 1: 1.0, 3: 2.6}, "t2"),
    ({-3: -2.6, -1: -1.0, 1: 1.0, 3: 3.0}, "t0"),
])
def test_opening_picks_the_smallest_sub_eye_either_way(mapping, smallest):
    symbols = np.tile(prbs.lane_pattern(), 2)
    t, v = held_wave(symbols, mapping)
    index = np.arange(4, len(symbols) - 4)
    instants = (index + 0.5) * UI
    levels = front.mean_levels(np.interp(instants, t, v), symbols[index])
    by_height, _ = front.opening(t, v, instants, symbols[index], levels)
    # compressed outer level 2.6: its threshold sits at 1.667, 0.667 above the inner level
    assert by_height.line == smallest
    assert by_height.height == pytest.approx(4 / 3, abs=1e-6)


def test_front_run_fails_without_its_waveform(tmp_path):
    from annexq import waves
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "front.txt", ["v(t2p)-v(t2n)"])
