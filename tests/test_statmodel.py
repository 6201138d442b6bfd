import numpy as np
import pytest
from scipy.special import erfc

from annexq import prbs, statmodel
from annexq.statmodel import LEVELS, ModelError, Response

UI = 62.5e-12


def two_tap_response(main, post, offsets=(0.0,), residuals=None):
    """A response with a main cursor and one post-cursor, equal at every offset."""
    offsets = np.asarray(offsets, dtype=float)
    taps = np.array([-1, 0, 1])
    cursors = np.tile([0.0, main, post], (offsets.size, 1))
    zeros = np.zeros(offsets.size)
    if residuals is None:
        residuals = np.zeros((offsets.size, 1))
    return Response(offsets, taps, cursors, zeros, zeros, zeros, residuals)


def pam4_wave(pulse, symbols, step=0.5e-12):
    t = np.arange(0, (len(symbols) + 8) * UI, step)
    v = np.zeros_like(t)
    for index, level in enumerate(symbols):
        v += pulse(t - index * UI, level)
    return t, v


# ISI distribution

def test_isi_pdf_of_one_cursor_has_four_equal_points():
    start, pdf = statmodel.isi_pdf([0.01], 1e-3)
    values = start + 1e-3 * np.arange(pdf.size)
    points = values[pdf > 1e-9]
    assert np.allclose(points, [-0.03, -0.01, 0.01, 0.03], atol=1e-9)
    assert np.allclose(pdf[pdf > 1e-9], 0.25)


def test_isi_pdf_keeps_mean_and_variance_off_grid():
    cursors = [0.0123, -0.0047, 0.0021]
    start, pdf = statmodel.isi_pdf(cursors, 0.5e-3)
    values = start + 0.5e-3 * np.arange(pdf.size)
    assert pdf.sum() == pytest.approx(1.0)
    assert np.dot(values, pdf) == pytest.approx(0.0, abs=1e-9)
    # each PAM4 symbol has variance 5; the split between bins adds at most a quarter bin squared a cursor
    variance = np.dot(values ** 2, pdf)
    assert variance == pytest.approx(5 * np.sum(np.square(cursors)), rel=0.02)


def test_residual_samples_widen_the_distribution():
    start, pdf = statmodel.add_samples(0.0, np.ones(1), 1e-3, [-0.004, 0.004])
    values = start + 1e-3 * np.arange(pdf.size)
    assert np.allclose(values[pdf > 1e-9], [-0.004, 0.004], atol=1e-9)


# eye of a two-tap pulse

@pytest.mark.parametrize("main, post", [(0.05, 0.01), (0.05, -0.01)])
def test_two_tap_eye_is_open_by_its_known_margin(main, post):
    # T2 sits at 2 main; the +3 cloud's lowest point is 3 main - 3|post|, so each side keeps main - 3|post|
    response = two_tap_response(main, post)
    margin = main - 3 * abs(post)
    assert margin == pytest.approx(0.02)
    below = statmodel.line_error_rate(response, {"t2": 2 * main}, dead_band=margin - 1e-3)
    above = statmodel.line_error_rate(response, {"t2": 2 * main}, dead_band=margin + 1e-3)
    assert below["t2"][0] == 0.0
    # past the margin, +3 after -3 and +1 after +3 each fail: two of 16 symbol pairs, one bit of two
    assert above["t2"][0] == pytest.approx(2 / 16 / 2)


@pytest.mark.parametrize("shift, wrong", [(+0.015, "above"), (-0.015, "below")])
def test_threshold_moved_off_centre_closes_one_side(shift, wrong):
    # 20 mV margins each side: a 15 mV move leaves 5 mV on one side and 35 mV on the other
    response = two_tap_response(0.05, 0.01)
    rate = statmodel.line_error_rate(response, {"t2": 0.1 + shift}, dead_band=0.01)["t2"][0]
    assert rate == pytest.approx(1 / 16 / 2)
    # the +3 cloud after -3 (above) or the +1 cloud after +3 (below) is the one that errs
    start, pdf = response.isi(0)
    means = response.levels(0)
    upper = statmodel.wrong_side(start, response.step, pdf, means[3], 0.1 + shift, True, 0.01)
    lower = statmodel.wrong_side(start, response.step, pdf, means[2], 0.1 + shift, False, 0.01)
    assert (upper > 0) == (wrong == "above")
    assert (lower > 0) == (wrong == "below")


def test_each_line_uses_its_own_levels():
    response = two_tap_response(0.05, 0.0)
    rates = statmodel.line_error_rate(response, {"t2": 0.1, "t1": 0.0, "t0": -0.1}, dead_band=0.049)
    assert all(rate[0] == 0.0 for rate in rates.values())
    # a T0 threshold at T2's place errs on every -1 and +1 symbol
    wrong = statmodel.line_error_rate(response, {"t0": 0.1}, dead_band=0.0)["t0"][0]
    assert wrong == pytest.approx(2 / 4 / 2)


def test_level_median_and_opening():
    response = two_tap_response(0.05, 0.01)
    assert statmodel.level_median(response, 0, 3) == pytest.approx(0.15, abs=0.3e-3)
    assert statmodel.level_median(response, 0, -3) == pytest.approx(-0.15, abs=0.3e-3)
    # lowest +3 (0.12) less highest +1 (0.08)
    assert statmodel.opening(response, 0, 3) == pytest.approx(0.04, abs=0.5e-3)


# fitting a run

def test_fit_recovers_cursors_and_compression():
    sent = np.tile(prbs.lane_pattern(), 2)[:200]

    def pulse(x, level):
        # flat cursors: 60 mV main with the outer level compressed, 12 mV post, -5 mV pre
        squeezed = level - 0.002 * level ** 3
        main = np.where((x >= 0) & (x < UI), 0.06 * squeezed, 0.0)
        return main + np.where((x >= UI) & (x < 2 * UI), 0.012 * level, 0.0) \
            + np.where((x >= -UI) & (x < 0), -0.005 * level, 0.0)

    t, v = pam4_wave(pulse, sent)
    response = statmodel.fit_response(t, v, sent, 0.5 * UI, UI, [-0.1, 0.0, 0.1])
    taps = list(response.taps)
    assert response.cursors[1, taps.index(1)] == pytest.approx(0.012, abs=1e-5)
    assert response.cursors[1, taps.index(-1)] == pytest.approx(-0.005, abs=1e-5)
    levels = response.levels(1)
    expected = 0.06 * (LEVELS - 0.002 * LEVELS ** 3)
    assert np.allclose(levels, expected, atol=1e-5)
    assert response.residual < 1e-5


def test_fit_refuses_short_or_bad_runs():
    sent = np.tile(prbs.lane_pattern(), 2)[:60]
    t = np.arange(0, 60 * UI, 1e-12)
    with pytest.raises(ModelError, match="too short"):
        statmodel.fit_response(t, np.zeros_like(t), sent, 0.5 * UI, UI, [0.0])
    wrong = np.tile(prbs.lane_pattern(), 2)[:200].copy()
    wrong[50] = 2
    t = np.arange(0, 200 * UI, 1e-12)
    with pytest.raises(ModelError, match="-3, -1, 1 or 3"):
        statmodel.fit_response(t, np.zeros_like(t), wrong, 0.5 * UI, UI, [0.0])


# error rate with jitter

def gaussian_tail(opening, sigma):
    return 0.5 * erfc(opening / (sigma * np.sqrt(2)))


def test_gaussian_tail_matches_known_value():
    # Q(7) = 1.28e-12
    assert gaussian_tail(7e-3, 1e-3) == pytest.approx(1.280e-12, rel=1e-3)


def test_jitter_on_a_known_eye_gives_the_known_width():
    # an eye open from -0.2 to +0.2 UI; 0.01 UI rms of jitter closes 6.94 sigma on each side at 1e-12
    offsets = np.arange(-200, 201) / 400
    rate = np.where(np.abs(offsets) < 0.2, 0.0, 0.5)
    centres = np.arange(-256, 257) / 256
    still = np.zeros(centres.size)
    still[256] = 1.0
    total = statmodel.total_spread(centres, still, rj_ui=0.01)
    smeared = statmodel.jittered(rate, offsets, centres, total)
    assert smeared[200] < 1e-20
    found = statmodel.open_region(offsets, smeared)
    z = 6.94  # 0.5 Q(z) = 1e-12
    assert 0.5 * 0.5 * erfc(z / np.sqrt(2)) == pytest.approx(1e-12, rel=0.05)
    assert found.width_ui == pytest.approx(0.4 - 2 * z * 0.01, abs=0.006)
    assert found.inside


def test_open_region_picks_the_widest_and_reports_the_lock():
    offsets = np.linspace(-0.5, 0.5, 101)
    narrow_then_wide = np.where((offsets > -0.4) & (offsets < -0.3), 0.0, 0.5)
    narrow_then_wide[(offsets > 0.0) & (offsets < 0.3)] = 0.0
    wide_then_narrow = narrow_then_wide[::-1]
    for rate, expected in ((narrow_then_wide, (0.0, 0.3)), (wide_then_narrow, (-0.3, 0.0))):
        found = statmodel.open_region(offsets, rate, at_ui=-0.35 if expected[0] == 0.0 else 0.35)
        assert found.width_ui == pytest.approx(0.3, abs=0.02)
        assert found.left_ui == pytest.approx(expected[0], abs=0.02)
        assert found.inside
    closed = statmodel.open_region(offsets, np.full(offsets.size, 0.5))
    assert closed.width_ui == 0.0 and not closed.inside


def test_lock_outside_the_open_region_is_reported():
    offsets = np.linspace(-0.5, 0.5, 101)
    rate = np.where(np.abs(offsets - 0.2) < 0.1, 0.0, 0.5)
    assert statmodel.open_region(offsets, rate, at_ui=0.2).inside
    assert not statmodel.open_region(offsets, rate, at_ui=0.0).inside


def test_tails_reach_below_the_target():
    centres = np.arange(-64, 65) / 64
    counts = np.zeros(centres.size)
    counts[[63, 64, 65]] = [1000, 3000, 1000]
    spread, mean, sigma = statmodel.extend_tails(centres, counts)
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(np.sqrt(0.4) / 64, rel=1e-6)
    # filled bins keep their share, and the next bins fall as the histogram's own Gaussian
    assert spread[64] / spread[63] == pytest.approx(3.0)
    assert spread[66] == pytest.approx(spread[65] * np.exp(-(4 - 1) / (2 * 0.4)), rel=1e-3)
    assert spread[spread > 0].min() < 1e-12


def test_tails_need_a_histogram():
    with pytest.raises(ModelError, match="empty"):
        statmodel.extend_tails(np.arange(4.0), np.zeros(4))
    with pytest.raises(ModelError, match="matching"):
        statmodel.extend_tails(np.arange(4.0), np.ones(3))


def test_random_jitter_gives_the_gaussian_rate_inside_the_eye():
    # closed beyond 0.20025 UI on either side (the ramp between grid points), 0.01 UI rms of jitter
    offsets = np.arange(-1200, 1201) / 2000
    rate = np.where(np.abs(offsets) <= 0.2, 0.0, 0.5)
    centres, spread, mean, sigma = statmodel.phase_spread(np.zeros(100))
    total = statmodel.total_spread(centres, spread, rj_ui=0.01)
    smeared = statmodel.jittered(rate, offsets, centres, total)
    for at in (0.13, -0.13, 0.16):
        expected = sum(0.5 * gaussian_tail(0.20025 - side * at, 0.01) for side in (1, -1))
        assert np.interp(at, offsets, smeared) == pytest.approx(expected, rel=0.15)


def test_tracking_offsets_follow_a_sinusoid_through_its_bins():
    cycles = (np.arange(5000) / 50) % 1.0
    tracking = 0.003 + 0.04 * np.sin(2 * np.pi * cycles + 0.7)
    found, absorbed = statmodel.tracking_offsets(tracking, cycles)
    # 32 bins joined by straight lines leave under a percent of the amplitude
    assert np.max(np.abs(found - tracking)) < 0.0004
    assert np.mean(found) == pytest.approx(0.003, abs=1e-4)
    assert absorbed < 1e-12
    with pytest.raises(ModelError, match="no phase errors"):
        statmodel.tracking_offsets([], [])
    with pytest.raises(ModelError, match="hold no sample"):
        statmodel.tracking_offsets(tracking[:10], cycles[:10])


def test_tracking_offsets_report_the_dither_their_means_took_in():
    # white dither of 0.02 UI over 5000 words in 32 bins puts 0.02 / sqrt(5000 / 32) UI into each mean
    cycles = (np.arange(5000) / 500) % 1.0
    dither = 0.02 * np.random.default_rng(3).standard_normal(5000)
    found, absorbed = statmodel.tracking_offsets(0.04 * np.sin(2 * np.pi * cycles) + dither, cycles)
    assert absorbed == pytest.approx(0.02 / np.sqrt(5000 / 32), rel=0.3)


def test_random_jitter_wider_than_the_grid_keeps_the_grid():
    centres = np.arange(-64, 65) / 1024
    spread = np.zeros(centres.size)
    spread[64] = 1.0
    wide = statmodel.total_spread(centres, spread, rj_ui=0.05)
    assert wide.shape == spread.shape
    assert wide.sum() == pytest.approx(1.0)
    # a narrow one is unchanged by the change of convolution
    narrow = statmodel.total_spread(centres, spread, rj_ui=0.002)
    assert narrow[64] == pytest.approx(narrow.max())
    assert np.sum(narrow * centres ** 2) == pytest.approx(0.002 ** 2, rel=0.02)
