import math
from pathlib import Path

import numpy as np
import pytest

from annexq import calbench, lane
from annexq.calbench import CalError


def grid(stop, step=2e-12, start=0.0):
    # uneven steps, as a simulator's
    t = np.arange(start, stop, step)
    return t + 0.3 * step * np.sin(np.arange(t.size))


def test_period_means_of_a_ramp_and_of_a_periodic_wave():
    t = grid(40e-9)
    period = 8e-9
    ends = np.array([10e-9, 23.3e-9, 39e-9])
    ramp = 5e6 * t
    assert period_close(calbench.period_means(t, ramp, period, ends), 5e6 * (ends - period / 2))
    wave = 0.3 + 0.1 * np.sin(2 * np.pi * t / period) + 0.05 * np.sin(6 * np.pi * t / period)
    assert period_close(calbench.period_means(t, wave, period, ends), np.full(3, 0.3))


def period_close(found, expected):
    return np.allclose(found, expected, atol=1e-6, rtol=1e-4)


def test_period_means_refuses_a_window_outside_the_run():
    t = grid(20e-9)
    with pytest.raises(CalError):
        calbench.period_means(t, np.zeros_like(t), 8e-9, [7e-9])
    with pytest.raises(CalError):
        calbench.period_means(t, np.zeros_like(t), 8e-9, [21e-9])
    with pytest.raises(CalError):
        calbench.period_means(t, np.zeros_like(t), 8e-9, [])


def test_peak_to_peak_reads_only_its_window():
    t = grid(10e-9)
    v = np.where(t < 5e-9, 1.0, 0.2 + 0.001 * np.sin(t / 1e-10))
    assert calbench.peak_to_peak(t, v, 6e-9, 9e-9) == pytest.approx(0.002, rel=0.01)
    with pytest.raises(CalError):
        calbench.peak_to_peak(t, v, 9e-9, 6e-9)


@pytest.mark.parametrize("tau", [2e-9, 5e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_quiet_settling_reads_the_one_over_e_time(tau, sign):
    t = grid(60e-9)
    edge = 10e-9
    v = np.where(t < edge, 0.1 * np.sin(t / 1e-10), 0.25 + sign * 4e-3 * np.exp(-(t - edge) / tau))
    found, largest, settle = calbench.quiet_settling(t, v, edge, 60e-9)
    assert found == pytest.approx(tau, rel=0.02)
    assert largest == pytest.approx(4e-3, rel=0.02)
    assert settle == pytest.approx(tau * math.log(4e-3 / calbench.FLOOR_V), rel=0.02)


def test_quiet_settling_counts_the_delay_of_a_held_step():
    t = grid(60e-9)
    v = np.where(t < 14e-9, 0.03, 0.03 * np.exp(-np.clip(t - 14e-9, 0, None) / 10e-12))
    found, largest, settle = calbench.quiet_settling(t, v, 10e-9, 60e-9)
    assert settle == pytest.approx(4.05e-9, abs=0.02e-9)
    assert found == pytest.approx(settle / 5)


def test_quiet_settling_of_a_small_step_uses_the_floor_and_keeps_tau():
    t = grid(60e-9)
    v = 0.4 + 0.2e-3 * np.exp(-np.clip(t - 10e-9, 0, None) / 3e-9)
    found, largest, settle = calbench.quiet_settling(t, v, 10e-9, 60e-9)
    assert found == pytest.approx(3e-9, rel=0.03)
    assert settle == pytest.approx(3e-9 * math.log(4), rel=0.03)


def test_quiet_settling_of_a_flat_wave_is_immediate():
    t = grid(30e-9)
    found, largest, settle = calbench.quiet_settling(t, np.full(t.size, 0.4) + 5e-6 * np.sin(t / 1e-9), 5e-9, 30e-9)
    assert found == 0.0 and settle == 0.0
    assert largest < calbench.FLOOR_V


@pytest.mark.parametrize("tau", [100e-9, 300e-9])
@pytest.mark.parametrize("sign", [1, -1])
def test_decay_fit_finds_a_slow_time_constant_in_a_short_window(tau, sign):
    edge = 50e-9
    times = edge + np.arange(8e-9, 40e-9, 0.5e-9)
    deviation = sign * 2e-3 * np.exp(-(times - edge) / tau)
    found, first = calbench.decay_fit(times, deviation, edge)
    assert found == pytest.approx(tau, rel=1e-3)
    assert first == pytest.approx(deviation[0])


def test_decay_fit_refuses_growth_and_a_change_of_sign():
    times = np.arange(0, 30e-9, 1e-9)
    with pytest.raises(CalError):
        calbench.decay_fit(times, 1e-3 * np.exp(times / 100e-9), 0.0)
    with pytest.raises(CalError):
        calbench.decay_fit(times, 1e-3 * np.cos(times / 5e-9), 0.0)
    with pytest.raises(CalError):
        calbench.decay_fit(times[:2], np.ones(2), 0.0)


def test_decay_fit_under_the_floor_has_nothing_to_fit():
    times = np.arange(0, 30e-9, 1e-9)
    assert calbench.decay_fit(times, np.full(times.size, 5e-6), 0.0) == (0.0, 5e-6)


def synthetic_run(on_tau=3e-9, off_tau=200e-9, ripple=0.4e-3, baseline=2e-3, offset=0.3e-9):
    period = calbench.PATTERN_S
    rise, fall, end = 2 * period + offset, 2 * period + offset + 4 * period, 2 * period + offset + 9 * period
    t = grid(end, step=4e-12)
    data = 0.08 * np.sin(2 * np.pi * t / period) + 0.05 * np.sin(2 * np.pi * 7 * t / period)
    diff = np.where(t < rise, data, 0.0)
    cal = (t >= rise) & (t < fall)
    # the gates hold the last data until the short closes, then fall at once
    held = 0.06 * np.exp(-np.clip(t - rise - on_tau, 0.0, None) / 20e-12)
    diff = np.where(cal, held + ripple / 2 * np.sin(2 * np.pi * t / 1e-9), diff)
    after = t >= fall
    diff = np.where(after, data + baseline * np.exp(-(t - fall) / off_tau), diff)
    cm = 0.45 + np.where(after, -0.5 * baseline * np.exp(-(t - fall) / (2 * off_tau)), 0.0)
    return t, cm + diff / 2, cm - diff / 2, rise, fall


def test_measure_reads_swing_and_both_edges():
    t, plus, minus, rise, fall = synthetic_run()
    found = calbench.measure(t, plus, minus, rise, fall)
    assert found["swing"] == pytest.approx(0.4e-3, rel=0.02)
    assert found["on_settle_diff"] == pytest.approx(3.1e-9, rel=0.05)
    assert found["on_tau_cm"] == 0.0
    assert found["off_tau_diff"] == pytest.approx(200e-9, rel=0.03)
    assert "off_tau_cm" not in found
    # the first window is centred half a period after the switches close
    first = calbench.CLOSE_S + calbench.PATTERN_S / 2
    assert found["off_step_diff"] == pytest.approx(2e-3 * math.exp(-first / 200e-9), rel=0.01)
    assert found["off_step_cm"] == pytest.approx(-1e-3 * math.exp(-first / 400e-9), rel=0.01)


def test_measure_tells_a_large_swing_from_a_small_one():
    t, plus, minus, rise, fall = synthetic_run(ripple=2e-3)
    assert calbench.measure(t, plus, minus, rise, fall)["swing"] == pytest.approx(2e-3, rel=0.02)


def test_measure_refuses_edges_out_of_order_or_an_unsettled_cal():
    t, plus, minus, rise, fall = synthetic_run()
    with pytest.raises(CalError):
        calbench.measure(t, plus, minus, fall, rise)
    # held into the last pattern period with cal set, where the swing is read
    t, plus, minus, rise, fall = synthetic_run(on_tau=3.2 * calbench.PATTERN_S)
    with pytest.raises(CalError):
        calbench.measure(t, plus, minus, rise, fall)


def test_cal_deck_drives_cal_through_both_edges(tmp_path):
    setup = lane.Setup("tt", 0.7, tmp_path, Path("header"), Path("netlist"), "long")
    deck, saves = calbench.cal_deck(lane.Lane(setup), tmp_path)
    sources = [row for row in deck if row.startswith("Vcal ")]
    assert len(sources) == 1
    rise, fall, end = calbench.cal_times()
    assert f"{rise:.6e} 0 " in sources[0] and f"{fall + calbench.CAL_EDGE_S:.6e} 0)" in sources[0]
    assert rise < fall < end
    assert any(row.startswith("Xctle ") and " cal " in row for row in deck)
    assert any(row.startswith("Vboost0 ") for row in deck)
    assert saves[:2] == ["v(ctp)", "v(ctn)"]
    assert any(row.startswith("tran ") and row.split()[2] == f"{end:g}" for row in deck)
    assert ".option klu" in deck


def test_step_divides_the_symbol_and_every_window():
    # a one-period mean then meets the symbol edges at the same place on the grid wherever it starts
    for span in (lane.UI, calbench.PATTERN_S, calbench.MEAN_STEP_S, calbench.CLOSE_S, calbench.RISE_OFFSET_S):
        steps = span / calbench.STEP_S
        assert steps == pytest.approx(round(steps), abs=1e-6), span


# the figures as reported

FOUND = {"swing": 0.4e-3, "on_tau_diff": 3e-9, "on_step_diff": 60e-3, "on_settle_diff": 3.1e-9,
         "off_step_diff": 1.9e-3, "drift_diff": 0.01e-3, "on_tau_cm": 0.63e-9, "on_step_cm": 0.08e-3,
         "on_settle_cm": 0.5e-9, "off_step_cm": -0.9e-3, "drift_cm": 0.02e-3, "off_tau_diff": 200e-9}
COLUMNS = {"v(rfac_run)": np.array([0.30, 0.50]), "v(cfac_run)": np.array([0.62, 0.62])}


def reported(found, columns=COLUMNS):
    rows = []
    calbench.report_figures(found, columns, lambda name, value: rows.append((name, value)))
    return rows


def test_every_figure_is_reported_in_its_unit():
    expected = [("rfac", 0.40), ("cfac", 0.62), ("swing_mv", 0.4),
                ("on_tau_diff_ns", 3.0), ("on_step_diff_mv", 60.0), ("on_settle_diff_ns", 3.1),
                ("off_step_diff_mv", 1.9), ("reference_drift_diff_mv", 0.01),
                ("on_tau_cm_ns", 0.63), ("on_step_cm_mv", 0.08), ("on_settle_cm_ns", 0.5),
                ("off_step_cm_mv", -0.9), ("reference_drift_cm_mv", 0.02),
                ("off_tau_diff_ns", 200.0), ("on_tau_ns", 3.0), ("off_tau_ns", 200.0), ("tau_ns", 200.0)]
    rows = reported(FOUND)
    assert [name for name, _ in rows] == [name for name, _ in expected]
    for (name, value), (_, wanted) in zip(rows, expected):
        assert value == pytest.approx(wanted, rel=1e-9), name


@pytest.mark.parametrize("on_diff, on_cm, off_diff", [(200e-9, 0.63e-9, 5e-9), (0.63e-9, 200e-9, 5e-9),
                                                      (5e-9, 0.63e-9, 200e-9), (0.63e-9, 5e-9, 200e-9)])
def test_the_settle_figure_is_the_slowest_time_constant(on_diff, on_cm, off_diff):
    rows = dict(reported(FOUND | {"on_tau_diff": on_diff, "on_tau_cm": on_cm, "off_tau_diff": off_diff}))
    assert rows["on_tau_ns"] == pytest.approx(max(on_diff, on_cm) * 1e9)
    assert rows["off_tau_ns"] == pytest.approx(off_diff * 1e9)
    assert rows["tau_ns"] == pytest.approx(200.0)


def test_a_run_that_settles_slowly_after_cal_falls_reports_that_edge():
    t, plus, minus, rise, fall = synthetic_run()
    found = calbench.measure(t, plus, minus, rise, fall)
    columns = {name: np.full(t.size, 0.5) for name in calbench.FACTORS}
    rows = dict(reported(found, columns))
    assert rows["on_tau_ns"] < 2.0
    assert rows["tau_ns"] == pytest.approx(200.0, rel=0.03)


@pytest.mark.parametrize("found, columns", [
    ({name: value for name, value in FOUND.items() if name != "on_tau_cm"}, COLUMNS),
    ({name: value for name, value in FOUND.items() if name != "swing"}, COLUMNS),
    (FOUND, {"v(rfac_run)": COLUMNS["v(rfac_run)"]}),
    (FOUND | {"off_tau_diff": math.nan}, COLUMNS),
    (FOUND | {"on_tau_diff": math.inf}, COLUMNS),
    (FOUND | {"on_tau_cm": -1e-9}, COLUMNS),
    (FOUND | {"swing": -0.4e-3}, COLUMNS),
])
def test_missing_or_garbled_figures_fail(found, columns):
    with pytest.raises(CalError):
        reported(found, columns)


def test_cal_edges_sit_on_the_pattern():
    # 127 symbols of 62.5 ps a period, cal set over four periods, then five to settle
    rise, fall, end = calbench.cal_times()
    assert (rise, fall, end) == pytest.approx((16.1875e-9, 47.9375e-9, 87.625e-9), abs=1e-15)
    # the fit after cal falls spans 30 ns
    assert end - (fall + calbench.PATTERN_S + calbench.CLOSE_S) == pytest.approx(30.75e-9)


def test_run_reads_the_line_through_both_cal_edges(monkeypatch, tmp_path):
    t, plus, minus, rise, fall = synthetic_run(offset=calbench.RISE_OFFSET_S)
    assert (rise, fall) == pytest.approx(calbench.cal_times()[:2], abs=1e-15)
    columns = {"v(ctp)": plus, "v(ctn)": minus, "v(rfac_run)": np.full(t.size, 0.31),
               "v(cfac_run)": np.full(t.size, 0.52)}
    monkeypatch.setattr(lane.Lane, "_run", lambda self, name, deck, rank=None: tmp_path / name)
    monkeypatch.setattr(calbench.waves, "read_wrdata", lambda path, saves: (t, {name: columns[name] for name in saves}))
    rows = []
    setup = lane.Setup("tt", 0.7, tmp_path, Path("header"), Path("netlist"), "long")
    calbench.run(setup, lambda name, value: rows.append((name, value)))
    found = dict(rows)
    assert (found["rfac"], found["cfac"]) == pytest.approx((0.31, 0.52))
    assert found["swing_mv"] == pytest.approx(0.4, rel=0.02)
    assert found["off_step_diff_mv"] > 0
    assert found["tau_ns"] == pytest.approx(200.0, rel=0.03)
    assert [name for name, _ in rows][-2:] == ["tau_ns", "cpu_s"]


def with_diff(plus, minus, extra):
    return plus + extra / 2, minus - extra / 2


def test_the_swing_is_read_over_the_last_period_with_cal_set_only():
    t, plus, minus, rise, fall = synthetic_run()
    period = calbench.PATTERN_S
    # the line feeds through 2 mV peak to peak for two periods after cal rises, then settles to 0.4 mV
    early = (t >= rise + 0.5 * period) & (t < rise + 2.5 * period)
    plus, minus = with_diff(plus, minus, np.where(early, 0.8e-3 * np.sin(2 * np.pi * t / 1e-9), 0.0))
    found = calbench.measure(t, plus, minus, rise, fall)
    assert found["on_step_diff"] == pytest.approx(0.06, rel=0.02)
    assert found["on_settle_diff"] == pytest.approx(2.5 * period, rel=0.02)
    assert found["swing"] == pytest.approx(0.4e-3, rel=0.02)


def test_a_reference_that_drifts_before_cal_lifts_the_fits_floor():
    # the line's own start-up, 4 mV falling with 4 ns, still moves the means before cal, and cal falls
    # onto a 10 ns decay from 4 mV
    t, plus, minus, rise, fall = synthetic_run(off_tau=10e-9, baseline=4e-3)
    period, start, tau = calbench.PATTERN_S, 4e-3, 4e-9
    plus, minus = with_diff(plus, minus, np.where(t < rise, start * np.exp(-t / tau), 0.0))
    found = calbench.measure(t, plus, minus, rise, fall)

    def window(amplitude, decay, end):
        return amplitude * decay / period * (math.exp(-(end - period) / decay) - math.exp(-end / decay))

    reference = [window(start, tau, end) for end in (rise - period / 2, rise)]
    assert found["drift_diff"] == pytest.approx(reference[0] - reference[1], rel=0.01)
    ends = np.arange(period + calbench.CLOSE_S, 5 * period, calbench.MEAN_STEP_S)
    deviation = np.array([window(4e-3, 10e-9, end) for end in ends]) - reference[1]
    assert found["off_step_diff"] == pytest.approx(deviation[0], rel=0.01)
    # only the deviation above three times the drift is fitted: below it, the reference's own error
    # bends the decay and finally turns its sign
    above = deviation > 3 * found["drift_diff"]
    assert 5 < above.sum() < 20 and deviation[-1] < -calbench.FLOOR_V
    slope = np.polyfit(ends[above], np.log(deviation[above]), 1)[0]
    assert found["off_tau_diff"] == pytest.approx(-1 / slope, rel=0.01)


@pytest.mark.parametrize("step", [80e-6, 0.2e-3])
def test_quiet_settling_of_a_step_just_over_the_floor_keeps_tau(step):
    t = grid(60e-9)
    v = 0.4 + step * np.exp(-np.clip(t - 10e-9, 0, None) / 3e-9)
    found, largest, settle = calbench.quiet_settling(t, v, 10e-9, 60e-9)
    assert largest == pytest.approx(step, rel=0.01)
    assert found == pytest.approx(3e-9, rel=0.03)


@pytest.mark.parametrize("deviation, bound", [
    # one sample over the floor, then two
    ([0.27e-3, 36e-6, 5e-6, 1e-6], 1e-9 / math.log(0.27e-3 / calbench.FLOOR_V)),
    ([0.48e-3, 0.115e-3, 27e-6, 6e-6], 2e-9 / math.log(0.48e-3 / calbench.FLOOR_V)),
    # under e times the floor, the fall is taken as a whole time constant
    ([0.1e-3, 20e-6, 5e-6, 1e-6], 1e-9),
])
def test_decay_fit_bounds_a_deviation_that_falls_under_the_floor_at_once(deviation, bound):
    times = np.arange(1, 5) * 1e-9
    found, first = calbench.decay_fit(times, np.array(deviation), 0.0)
    assert first == deviation[0]
    assert found == pytest.approx(bound)
