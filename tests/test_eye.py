import numpy as np
import pytest

from annexq.eye import Eye, energy_pj, line_eye, smallest_subeye, subeye_height, threshold_eye, threshold_margins
from annexq.prbs import lane_pattern, thermometer
from annexq.pwl import read_pwl, write_pwl

UI = 62.5e-12
EDGE = 15e-12
LINES = ("T2", "T1", "T0")


def lane_lines(tmp_path, main, post, levels=None):
    """Three threshold lines for a two-tap pulse driven by three periods of the pattern."""
    levels = levels or {-3: -3.0, -1: -1.0, 1: 1.0, 3: 3.0}
    symbols = np.tile(lane_pattern(), 3)
    amplitude = np.array([levels[int(s)] for s in symbols])
    received = main * amplitude + post * np.roll(amplitude, 1)
    thresholds = {
        "T2": main * (levels[1] + levels[3]) / 2,
        "T1": main * (levels[-1] + levels[1]) / 2,
        "T0": main * (levels[-3] + levels[-1]) / 2,
    }

    lines = {}
    for name, threshold in thresholds.items():
        path = tmp_path / f"{name}.pwl"
        write_pwl(path, received - threshold, UI, EDGE)
        lines[name] = read_pwl(path)

    # middle period, at the centre of each flat part
    middle = np.arange(127, 254)
    instants = middle * UI + (UI + EDGE) / 2
    masks = dict(zip(LINES, (mask[middle].astype(bool) for mask in thermometer(symbols))))
    return lines, instants, masks


def eyes_of(lines, instants, masks):
    return {name: line_eye(*lines[name], instants, masks[name], UI) for name in LINES}


def test_two_tap_height_closed_form(tmp_path):
    # y = a L(s_k) + b L(s_k-1), and every symbol pair is in the pattern, so each
    # sub-eye is a (L_up - L_low) - |b| (L_max - L_min), that is 2a - 6|b| here
    main, post = 0.1, 0.012
    eyes = eyes_of(*lane_lines(tmp_path, main, post))
    for name in LINES:
        assert eyes[name].height == pytest.approx(2 * main - 6 * post, abs=1e-9)

    eyes = eyes_of(*lane_lines(tmp_path, main, -post))
    assert eyes["T1"].height == pytest.approx(2 * main - 6 * post, abs=1e-9)


def test_width_of_linear_edges(tmp_path):
    # with no ISI every line closes a quarter of the way into each edge,
    # so the opening is one UI less half an edge
    eyes = eyes_of(*lane_lines(tmp_path, 0.1, 0.0))
    for name in LINES:
        eye = eyes[name]
        assert eye.height == pytest.approx(0.2)
        assert eye.width_ui == pytest.approx(1 - EDGE / (2 * UI), abs=1e-6)
        assert eye.left_ui == pytest.approx(-eye.right_ui, abs=1e-6)
        assert len(eye.heights) == 64 and eye.offsets_ui[32] == 0.0


def test_closed_eye_has_no_width(tmp_path):
    eyes = eyes_of(*lane_lines(tmp_path, 0.1, 0.04))
    assert eyes["T1"].height == pytest.approx(0.2 - 0.24)
    assert eyes["T1"].width_ui == 0.0


@pytest.mark.parametrize("squeezed, line", [(3, "T2"), (-3, "T0")])
def test_unequal_subeyes_both_orders(tmp_path, squeezed, line):
    main, post = 0.1, 0.01
    levels = {-3: -3.0, -1: -1.0, 1: 1.0, 3: 3.0}
    levels[squeezed] = 2.6 * np.sign(squeezed)
    eyes = eyes_of(*lane_lines(tmp_path, main, post, levels))

    squeezed_height = main * 1.6 - post * 5.6
    assert eyes[line].height == pytest.approx(squeezed_height, abs=1e-9)
    assert eyes["T1"].height == pytest.approx(main * 2 - post * 5.6, abs=1e-9)

    worst = smallest_subeye(eyes)
    assert (worst.height_line, worst.height) == (line, pytest.approx(squeezed_height, abs=1e-9))
    assert worst.width_line == line
    assert worst.width_ui < eyes["T1"].width_ui


def fake(height, width):
    return Eye(height, width, -width / 2, width / 2, np.zeros(1), np.zeros(1))


def test_smallest_picks_height_and_width_separately():
    eyes = {"T2": fake(0.030, 0.45), "T1": fake(0.050, 0.35), "T0": fake(0.040, 0.40)}
    worst = smallest_subeye(eyes)
    assert (worst.height_line, worst.height, worst.width_line, worst.width_ui) == ("T2", 0.030, "T1", 0.35)

    eyes = {"T2": fake(0.050, 0.35), "T1": fake(0.030, 0.45), "T0": fake(0.040, 0.40)}
    worst = smallest_subeye(eyes)
    assert (worst.height_line, worst.width_line) == ("T1", "T2")

    with pytest.raises(ValueError, match="no eyes"):
        smallest_subeye({})


def test_subeye_height_needs_both_classes():
    assert subeye_height([0.3, -0.1, 0.2], np.array([True, False, True])) == pytest.approx(0.3)
    with pytest.raises(ValueError, match="both sides"):
        subeye_height([0.3, 0.2], np.array([True, True]))
    with pytest.raises(ValueError, match="bool"):
        subeye_height([0.3, 0.2], np.array([1, 0]))


def test_energy_per_bit():
    # 18.1 mA from 0.70 V over 127 symbols (254 bits)
    assert energy_pj(18.1e-3, 0.70, 127 * UI, 254) == pytest.approx(0.70 * 18.1e-3 / 32e9 * 1e12)
    assert energy_pj(18.1e-3, 0.70, 127 * UI, 254) == pytest.approx(0.396, abs=1e-3)
    with pytest.raises(ValueError, match="negative"):
        energy_pj(-18.1e-3, 0.70, 127 * UI, 254)
    with pytest.raises(ValueError, match="bits"):
        energy_pj(18.1e-3, 0.70, 127 * UI, 0)


@pytest.mark.parametrize("shift", [0.02, -0.035])
def test_threshold_moved_both_ways_on_two_tap(tmp_path, shift):
    # the T1 line with its zero moved up by `shift`: the full sub-eye stays 2a - 6b,
    # but the sampler's opening about its zero loses 2 |shift|
    main, post = 0.1, 0.012
    lines, instants, masks = lane_lines(tmp_path, main, post)
    t, v = lines["T1"]
    moved = threshold_eye(t, v - shift, instants, masks["T1"], UI)
    full = line_eye(t, v - shift, instants, masks["T1"], UI)
    half = main - 3 * post
    assert full.height == pytest.approx(2 * half, abs=1e-9)
    assert (moved.above, moved.below) == (pytest.approx(half - shift, abs=1e-9), pytest.approx(half + shift, abs=1e-9))
    assert moved.offset == pytest.approx(shift, abs=1e-9)
    assert moved.height == pytest.approx(2 * (half - abs(shift)), abs=1e-9)
    assert moved.width_ui < full.width_ui
    centred = threshold_eye(t, v, instants, masks["T1"], UI)
    assert centred.height == pytest.approx(full.height, abs=1e-9)
    assert centred.width_ui == pytest.approx(full.width_ui, abs=1e-9)


def test_threshold_past_a_level_closes_the_eye(tmp_path):
    lines, instants, masks = lane_lines(tmp_path, 0.1, 0.012)
    t, v = lines["T2"]
    # zero moved above the lowest +3 sample
    found = threshold_eye(t, v - 0.07, instants, masks["T2"], UI)
    assert found.above == pytest.approx(0.064 - 0.07, abs=1e-9)
    assert found.height < 0 and found.width_ui == 0.0
    with pytest.raises(ValueError, match="both sides"):
        threshold_margins(np.array([0.1, 0.2]), np.array([True, True]))
