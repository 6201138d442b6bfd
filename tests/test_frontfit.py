import numpy as np
import pytest

from annexq import eye, frontfit, lane, logicfront, modelbench, prbs, statmodel
from annexq.statmodel import ModelError, Response
from test_lane_steps import COUNT, EDGE, MAIN, POST, TAU, slice_columns, symbol_wave

UI = lane.UI


# line codes

def test_line_volts_and_codes_invert_each_other():
    # 3.2 mV a code on the line, and code 20 a millivolt further up
    offsets = -0.0032 * frontfit.CODES
    offsets[20 + 63] -= 0.001
    assert frontfit.line_volts(10, offsets) == pytest.approx(0.032)
    assert frontfit.line_volts(20, offsets) == pytest.approx(0.065)
    assert frontfit.line_volts(-10, offsets) == pytest.approx(-0.032)
    assert frontfit.code_for(0.032, offsets) == 10
    assert frontfit.code_for(-0.0335, offsets) == -10
    assert frontfit.code_for(0.0652, offsets) == 20
    assert frontfit.code_for(5.0, offsets) == 63
    assert frontfit.code_for(-5.0, offsets) == -63
    with pytest.raises(ModelError, match="outside"):
        frontfit.line_volts(64, offsets)


def test_codes_need_a_rising_threshold_for_every_code():
    offsets = -0.0032 * frontfit.CODES
    with pytest.raises(ModelError, match="each of the 127"):
        frontfit.code_for(0.0, offsets[:-1])
    offsets[70] = offsets[68]
    with pytest.raises(ModelError, match="does not rise"):
        frontfit.code_for(0.0, offsets)


def straight(gain):
    return frontfit.Transfer(np.array([0.0, 0.0, gain, 0.0]), -0.3, 0.3)


def test_transfer_continues_straight_beyond_its_span():
    transfer = frontfit.Transfer(np.array([-1.0, 0.0, 1.0, 0.0]), -0.2, 0.2)
    slope = 1 - 3 * 0.04
    assert transfer(0.3) == pytest.approx(0.2 - 0.008 + slope * 0.1)
    with pytest.raises(ModelError, match="does not rise"):
        frontfit.Transfer(np.array([-1.0, 0.0, -1.0, 0.0]), -0.2, 0.2)


def test_codes_are_placed_from_dlev_and_dlow():
    assert frontfit.place_codes(50, -50) == {"t2": 33, "t1": 0, "t0": -33, "e": 50}
    # an offset of 4 codes moves all three the same way
    assert frontfit.place_codes(54, -46) == {"t2": 37, "t1": 4, "t0": -29, "e": 54}
    # unequal levels in both orders
    assert frontfit.place_codes(50, -44) == {"t2": 34, "t1": 3, "t0": -28, "e": 50}
    assert frontfit.place_codes(44, -50) == {"t2": 28, "t1": -3, "t0": -34, "e": 44}
    assert frontfit.place_codes(63, -10)["t2"] == 51
    assert frontfit.place_codes(70, 60)["e"] == 63
    # each level is rounded once: mid 0.5 and a third of 23.67 put T2 at 24.17, where mid and third
    # rounded first give 25, and mid -0.5 puts it at 23.17 in the other order
    assert frontfit.place_codes(36, -35) == {"t2": 24, "t1": 1, "t0": -23, "e": 36}
    assert frontfit.place_codes(35, -36) == {"t2": 23, "t1": 0, "t0": -24, "e": 35}


# the response as a line

def known_response():
    """Pre, main and post cursors that change between two offsets, with an outer level of 2.8."""
    offsets = np.array([0.0, 0.25])
    cursors = np.array([[-0.004, 0.05, 0.010], [0.002, 0.04, 0.020]])
    constant = np.array([0.001, 0.003])
    zeros = np.zeros(2)
    return Response(offsets, np.array([-1, 0, 1]), cursors, constant, zeros, zeros, np.zeros((2, 1)),
                    np.array([-2.8, -1.0, 1.0, 2.8]))


def test_line_adds_the_cursors_of_the_neighbours():
    response = known_response()
    sent = np.array([1, 3, -1, -3, 3])
    # main -1, the symbol before it at +3 (as 2.8) and the one after it at -3 (as -2.8)
    expected = 0.001 + 0.05 * -1 + 0.010 * 2.8 + -0.004 * -2.8
    assert response.line(sent, [2], 0.0)[0] == pytest.approx(expected)
    halfway = (expected + 0.003 + 0.04 * -1 + 0.020 * 2.8 + 0.002 * -2.8) / 2
    assert response.line(sent, [2], 0.125)[0] == pytest.approx(halfway)


def test_line_refuses_symbols_or_offsets_outside_the_fit():
    response = known_response()
    sent = np.array([1, 3, -1, -3, 3])
    with pytest.raises(ModelError, match="neighbours"):
        response.line(sent, [4], 0.0)
    with pytest.raises(ModelError, match="outside the fit"):
        response.line(sent, [2], 0.3)


# the model's pattern eye against a known channel

def two_tap_front():
    """The code-0 line of a two-tap channel, flat over each symbol, with the CTLE output equal to it."""
    count = lane.LEAD_SYMBOLS + COUNT + 12
    sent = np.tile(prbs.lane_pattern(), 6)[:count]
    received = MAIN * sent + POST * np.concatenate([[0], sent[:-1]])
    t = np.arange(0, (count + 6) * UI, 0.5e-12)
    line = symbol_wave(received, t, TAU)
    return frontfit.Front(t, line, line, np.zeros_like(t), sent)


@pytest.fixture(scope="module")
def two_tap():
    front = two_tap_front()
    return front, frontfit.fit_front(front, lane.MODEL_OFFSETS_UI, TAU)


def test_pattern_wave_is_the_line_at_every_offset(two_tap):
    front, fit = two_tap
    assert fit.response.residual < 1e-6
    times, values = frontfit.pattern_wave(fit.response, front.sent, TAU, 100, 20)
    assert np.all(np.diff(times) > 0)
    assert times[0] == pytest.approx(TAU + 99.5 * UI)
    assert np.allclose(values, np.interp(times, front.t, front.line), atol=1e-6)


def test_pattern_wave_needs_offsets_across_one_ui(two_tap):
    front, fit = two_tap
    narrow = statmodel.fit_response(front.t, front.line, front.sent, TAU, UI, np.arange(-32, 32) / 128)
    with pytest.raises(ModelError, match="across one UI"):
        frontfit.pattern_wave(narrow, front.sent, TAU, 100, 20)


def sweeps(square=0.0):
    """rx_lvl at 4 mV a code and unit gain, plus square * code * input squared."""
    inputs = np.linspace(-0.35, 0.35, 1401)
    codes = np.array([-63, 0, 63])
    outputs = np.array([inputs - 0.004 * code + square * code * inputs ** 2 for code in codes])
    return lane.LineSweeps(inputs, codes, outputs)


def test_code_offset_is_the_mean_over_the_line():
    # CTLE levels of -0.3, -0.1, 0.1 and 0.3 V, so the mean square is 0.05
    line = 0.8 * np.array([-0.3, -0.1, 0.1, 0.3])
    found = sweeps(1e-3)
    assert frontfit.code_offset(63, found, line, straight(0.8)) == pytest.approx(-0.252 + 63e-3 * 0.05)
    assert frontfit.code_offset(30, found, line, straight(0.8)) == pytest.approx(-0.12 + 30e-3 * 0.05)
    assert frontfit.code_offset(0, found, line, straight(0.8)) == pytest.approx(0.0)
    with pytest.raises(lane.LaneError, match="outside the swept codes"):
        frontfit.code_offset(64, found, line, straight(0.8))


def test_model_eye_matches_the_two_tap_closed_form(two_tap):
    _, fit = two_tap
    # 4 mV a code, so codes 50, 0 and -50 sit at the sub-eyes' centres
    codes = {"t2": 50, "t1": 0, "t0": -50}
    t, columns, sent = slice_columns()
    eyes, instants, indices, _ = lane.lane_eye(t, columns, sent, TAU, 6e-12, COUNT)
    model, offsets = lane.model_eye(fit, sweeps(), codes, sent, instants, indices)
    assert offsets["t0"] == pytest.approx(0.2, abs=1e-6)
    assert set(model) == set(eyes)
    for key, found in model.items():
        assert found.height == pytest.approx(2 * MAIN - 6 * POST, abs=1e-5)
        assert found.width_ui == pytest.approx(eyes[key].width_ui, abs=1e-3)
    worst, model_worst = eye.smallest_subeye(eyes), eye.smallest_subeye(model)
    assert lane.agreement_pct(model_worst.height, worst.height) < 0.01
    assert lane.agreement_pct(model_worst.width_ui, worst.width_ui) < 0.2


def test_model_eye_follows_a_threshold_off_centre(two_tap):
    _, fit = two_tap
    t, columns, sent = slice_columns()
    _, instants, indices, _ = lane.lane_eye(t, columns, sent, TAU, 6e-12, COUNT)
    # T0 three codes (12 mV) above its centre
    model, _ = lane.model_eye(fit, sweeps(), {"t2": 50, "t1": 0, "t0": -47}, sent, instants, indices)
    found = model["t0", "ck90"]
    assert found.above == pytest.approx(MAIN - 3 * POST - 0.012, abs=1e-5)
    assert found.below == pytest.approx(MAIN - 3 * POST + 0.012, abs=1e-5)
    assert eye.smallest_subeye(model).height == pytest.approx(2 * (MAIN - 3 * POST - 0.012), abs=1e-5)


def test_model_eye_moves_a_line_by_its_mean_offset(two_tap):
    _, fit = two_tap
    t, columns, sent = slice_columns()
    _, instants, indices, _ = lane.lane_eye(t, columns, sent, TAU, 6e-12, COUNT)
    mean_square = two_tap_mean_square()
    # at code -50 the line moves up by 0.2 V less 50 * square * u^2
    square = 0.004
    model, offsets = lane.model_eye(fit, sweeps(square), {"t2": 50, "t1": 0, "t0": -50}, sent, instants, indices)
    shift = 50 * square * mean_square
    assert offsets["t0"] == pytest.approx(0.2 - shift, abs=5e-5)
    assert offsets["t2"] == pytest.approx(-0.2 + shift, abs=5e-5)
    assert offsets["t1"] == pytest.approx(0.0, abs=1e-9)
    # the transfer at T0's own threshold (-0.2 V) would have given 8 mV, the mean gives 9.3
    assert shift - 50 * square * 0.2 ** 2 > 1e-3
    found = model["t0", "ck90"]
    assert found.above == pytest.approx(MAIN - 3 * POST - shift, abs=5e-5)
    assert found.below == pytest.approx(MAIN - 3 * POST + shift, abs=5e-5)
    found = model["t2", "ck90"]
    assert found.above == pytest.approx(MAIN - 3 * POST + shift, abs=5e-5)


def two_tap_mean_square():
    """Mean square of the two-tap line over whole periods of the pattern, flat for UI - EDGE and ramping between."""
    pattern = prbs.lane_pattern()
    received = MAIN * pattern + POST * np.roll(pattern, 1)
    before = np.roll(received, 1)
    flat = 1 - EDGE / UI
    return np.mean(flat * received ** 2 + (1 - flat) * (before ** 2 + before * received + received ** 2) / 3)


def test_bench_lane_and_training_place_a_line_alike(two_tap):
    _, fit = two_tap
    square = 0.006
    found = sweeps(square)

    def threshold(code):
        return 0.004 * code - square * code * two_tap_mean_square()

    # levels that make the logic place unequal codes: dLev 51 and dLow -17
    codes, volts, _ = modelbench.placed_lines(fit, found, threshold(51), threshold(-17))
    assert codes == {"t2": 40, "t1": 17, "t0": -6, "e": 51}
    t, columns, sent = slice_columns()
    _, instants, indices, _ = lane.lane_eye(t, columns, sent, TAU, 6e-12, COUNT)
    _, moved = lane.model_eye(fit, found, codes, sent, instants, indices)
    boost = logicfront.boost_from_fit(fit, found)
    for name, code in codes.items():
        assert volts[name] == pytest.approx(threshold(code), abs=5e-5)
        assert -boost.pattern_offset[code + 63] == pytest.approx(volts[name], abs=1e-12)
        if name in moved:
            assert -moved[name] == pytest.approx(volts[name], abs=1e-12)
    # the DC threshold of code 51 would sit about 3 mV higher
    dc = np.interp(0.0, found.output(51, found.inputs), found.inputs)
    assert dc - threshold(51) > 2e-3


@pytest.mark.parametrize("model, transistor, expected", [(0.045, 0.050, 10.0), (0.33, 0.30, 10.0), (0.03, 0.03, 0.0)])
def test_agreement_is_relative_to_the_transistor_lane(model, transistor, expected):
    assert lane.agreement_pct(model, transistor) == pytest.approx(expected)


def test_agreement_with_a_closed_transistor_eye_fails():
    with pytest.raises(lane.LaneError, match="cannot be compared"):
        lane.agreement_pct(0.02, 0.0)
