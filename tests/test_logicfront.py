import numpy as np
import pytest

from annexq import frontfit, lane, logicfront, prbs
from annexq.logicfront import Boost, Model, ModelFrontEnd
from annexq.statmodel import ModelError, Response

UI = lane.UI
MAIN, POST = 0.1, 0.012
LSB = 0.004


def two_tap_response():
    """A flat two-tap line at every offset."""
    offsets = np.arange(-64, 65) / 128
    cursors = np.tile([0.0, MAIN, POST], (offsets.size, 1))
    zeros = np.zeros(offsets.size)
    return Response(offsets, np.array([-1, 0, 1]), cursors, zeros, zeros, zeros, np.zeros((offsets.size, 1)))


def two_tap_boost(rest=0.0):
    """The two-tap line with 4 mV a code, in data and at rest."""
    offsets = -LSB * np.arange(-63, 64)
    return Boost(two_tap_response(), 0.0, rest, offsets, offsets)


def straight(code, start=0.0):
    return start + code * 2 * UI / 64


def model_of(curve, **changes):
    codes = np.array(lane.PROBES)
    fields = dict(boosts=[two_tap_boost(), two_tap_boost()], probe_codes=codes,
                  probe_edges=np.array([curve(code) % (2 * UI) for code in codes]), phase_ui=np.zeros(4),
                  aperture=0.0, sensitivity=1e-6, jitter_ui=0.0)
    fields.update(changes)
    return Model(**fields)


# line offsets from the rx_lvl sweeps

def test_boost_moves_its_lines_by_the_mean_offset_over_the_pattern():
    # rx_lvl at 4 mV a code and unit gain, plus 1e-3 * code * input squared, behind a line of unit gain
    inputs = np.linspace(-0.35, 0.35, 1401)
    codes = np.array([-63, 0, 63])
    sweeps = lane.LineSweeps(inputs, codes, np.array([inputs - LSB * code + 1e-3 * code * inputs ** 2
                                                      for code in codes]))
    transfer = frontfit.Transfer(np.array([0.0, 0.0, 1.0, 0.0]), -0.3, 0.3)
    boost = logicfront.boost_from_fit(frontfit.Fit(two_tap_response(), 0.0, transfer), sweeps)

    levels = prbs.lane_pattern()
    square = np.mean((MAIN * levels + POST * np.roll(levels, 1)) ** 2)
    for code in (-63, -20, 0, 30, 63):
        assert boost.pattern_offset[code + 63] == pytest.approx(-LSB * code + 1e-3 * code * square)
        assert boost.rest_offset[code + 63] == pytest.approx(-LSB * code)
    assert boost.rest == 0.0


# interpolator code to sampling instant

@pytest.mark.parametrize("start", [0.0, 40e-12, 110e-12])
def test_edge_follows_a_straight_code_curve_through_the_wrap(start):
    model = model_of(lambda code: straight(code, start))
    for code in (0, 5, 16.5, 47.25, 63, 64, 70, -3):
        found = model.edge(code)
        assert found == pytest.approx(straight(code, start) - (start // (2 * UI)) * 2 * UI, abs=1e-16)


def test_edge_is_exact_at_the_probes_and_linear_between():
    def bowed(code):
        return 30e-12 + straight(code) + 6e-12 * np.sin(np.pi * (code % 16) / 16)

    model = model_of(bowed)
    for code in lane.PROBES:
        assert model.edge(code) == pytest.approx(bowed(code), abs=1e-16)
    assert model.edge(8) == pytest.approx((bowed(0) + bowed(16)) / 2, abs=1e-16)
    assert model.instant(8) == pytest.approx(model.edge(8))


def test_model_survives_its_file(tmp_path):
    model = model_of(straight, aperture=14e-12, sensitivity=0.4e-3, phase_ui=np.array([0.0, 0.01, -0.02, 0.03]))
    model.save(tmp_path / "model.json")
    back = Model.load(tmp_path / "model.json")
    assert back.aperture == model.aperture and back.sensitivity == model.sensitivity
    assert np.allclose(back.phase_ui, model.phase_ui)
    assert np.allclose(back.boosts[1].response.cursors, model.boosts[1].response.cursors)
    assert back.edge(21.5) == pytest.approx(model.edge(21.5))


# beats of the model's slice

def unpack(beats):
    msb, lsb, error = [], [], []
    for value in beats:
        msb += [(value >> (2 * j)) & 1 for j in range(8)]
        lsb += [(value >> (2 * j + 1)) & 1 for j in range(8)]
        error += [(value >> (16 + i)) & 1 for i in range(4)]
    return np.array(msb), np.array(lsb), np.array(error)


CENTRED = {"T2": 50, "T1": 0, "T0": -50, "E": 63}


def test_word_decides_the_pattern_at_the_centred_lines():
    frontend = ModelFrontEnd(model_of(straight))
    trims = [0] * 14
    levels = prbs.lane_pattern()
    for word in range(5):
        msb, lsb, error = unpack(frontend.word(0, CENTRED, trims, 1, 0))
        sent = levels[(32 * word + np.arange(32)) % prbs.PERIOD]
        assert np.array_equal(msb, (sent > 0).astype(int))
        assert np.array_equal(lsb, (np.abs(sent) == 1).astype(int))
        # E at 252 mV: only +3 symbols (at least 264 mV) lie above it
        assert np.array_equal(error, (sent[::2] == 3).astype(int))


def test_a_code_a_ui_later_takes_the_next_symbol():
    early, late = ModelFrontEnd(model_of(straight)), ModelFrontEnd(model_of(straight))
    trims = [0] * 14
    first = unpack(early.word(0, CENTRED, trims, 1, 0))
    second = unpack(early.word(0, CENTRED, trims, 1, 0))
    # 32 codes is one UI: the same samples, one symbol on
    shifted = unpack(late.word(32, CENTRED, trims, 1, 0))
    assert np.array_equal(shifted[0][:31], first[0][1:]) and shifted[0][31] == second[0][0]


def test_pi_code_unwraps_across_its_end():
    frontend = ModelFrontEnd(model_of(straight))
    assert [frontend.advance(code) for code in (62, 63, 0, 1, 0, 63)] == [62, 63, 64, 65, 64, 63]


def test_trims_move_each_sampler_and_calibration_reads_the_rest_level():
    model = model_of(straight, boosts=[two_tap_boost(0.010), two_tap_boost(0.010)])
    frontend = ModelFrontEnd(model)
    # lines at 12 mV, 2 mV above the rest level; a trim of +1 (7.5 mV) lowers the trip of T1's ck90 sampler
    # below the rest level, and -1 on T2's ck90 sampler moves it the other way
    codes = {"T2": 3, "T1": 3, "T0": 3, "E": 3}
    trims = [0] * 14
    trims[5] = 1
    trims[1] = -1
    msb, lsb, error = unpack(frontend.word(0, codes, trims, 1, 1))
    assert np.array_equal(msb, (np.arange(32) % 4 == 1).astype(int))
    assert not lsb.any() and not error.any()


def flip_code(frontend, line):
    """Lowest code at which a line, at rest in calibration, reads every symbol low."""
    for code in range(-63, 64):
        codes = {"T2": 63, "T1": 0, "T0": -63, "E": 0, line: code}
        msb, lsb, error = unpack(frontend.word(0, codes, [0] * 14, 1, 1))
        if not {"T1": msb, "E": error}[line].any():
            return code
    raise AssertionError(f"{line} never reads low")


@pytest.mark.parametrize("scales, flips", [({"T1": 1.2, "E": 0.8}, {"T1": 10, "E": 15}),
                                           ({"T1": 0.8, "E": 1.2}, {"T1": 15, "E": 10})])
def test_each_line_dac_takes_its_own_step_and_offset(scales, flips):
    # rest at 50 mV and 5 mV of offset on each line: 4.8 mV a code reaches 50 mV at code 10,
    # 3.2 mV a code at code 15
    model = model_of(straight, boosts=[two_tap_boost(0.050), two_tap_boost(0.050)], step_scales=scales,
                     line_offsets={"T1": 0.005, "E": 0.005})
    frontend = ModelFrontEnd(model)
    for line in ("T1", "E"):
        assert flip_code(frontend, line) == flips[line]


def test_the_line_dacs_survive_the_file_and_refuse_an_unknown_line(tmp_path):
    model = model_of(straight, step_scales={"T2": 0.8, "E": 1.15}, line_offsets={"T0": -0.003})
    model.save(tmp_path / "model.json")
    back = Model.load(tmp_path / "model.json")
    assert back.step_scales == {"T2": 0.8, "T1": 1.0, "T0": 1.0, "E": 1.15}
    assert back.line_offsets == {"T2": 0.0, "T1": 0.0, "T0": -0.003, "E": 0.0}
    with pytest.raises(ModelError):
        model_of(straight, step_scales={"T3": 1.0})
    with pytest.raises(ModelError):
        model_of(straight, step_scales={"T2": -1.0})


def test_samplers_inside_the_dead_band_decide_at_random():
    frontend = ModelFrontEnd(model_of(straight, sensitivity=0.5))
    decided = frontend.decide(np.full(4000, 0.1))
    assert 0.45 < decided.mean() < 0.55
    assert ModelFrontEnd(model_of(straight)).decide(np.full(10, 0.1)).all()


# codes from the trace

def test_trained_codes_take_the_circular_mean_and_e_at_dlev():
    trace = [{"pi": pi, "T2": t2, "T1": 1, "T0": -30, "E": e, "at_low": low}
             for pi, t2, e, low in ((62, 30, 44, 0), (63, 31, -40, 1), (0, 31, 45, 0), (1, 31, 44, 0))]
    mean, lines = logicfront.trained_codes(trace)
    assert mean == pytest.approx(63.5, abs=1e-9)
    assert lines == {"t2": 31, "t1": 1, "t0": -30, "e": 44}
    with pytest.raises(ModelError, match="no words"):
        logicfront.trained_codes([])
