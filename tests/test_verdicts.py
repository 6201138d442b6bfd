from types import SimpleNamespace

import numpy as np
import pytest

from annexq import clockpath, eye, lane, loopsim, modelbench, pibench, samplerbench, statmodel
from annexq.clockpath import CODE_S, PERIOD
from annexq.statmodel import Response

from test_lane_steps import COUNT, TAU, slice_columns
from test_samplerbench import flat, placement

UI = lane.UI


# rx_lvl table from its DC sweeps

def table_threshold_volts(code):
    return 4e-3 * code + 1e-3


class TableLane(lane.Lane):
    """The lane's table step with each sweep written straight from a known rx_lvl: 0.9 (2 Vdiff - threshold)."""

    def __init__(self, folder):
        self.setup = lane.Setup("tt", 0.7, folder, folder / "header", folder / "cells", "long")
        self.logs = {}

    def _run(self, name, deck):
        chosen = lane.TABLE_CODES[int(name.removeprefix("table"))]
        folder = self.setup.workdir / name
        folder.mkdir(parents=True)
        sweep = np.arange(-0.175, 0.1751, lane.TABLE_STEP)
        columns = [0.9 * (2 * sweep - table_threshold_volts(code)) for code in chosen]
        names = " ".join(f"v(o{index}p)-v(o{index}n)" for index in range(len(chosen)))
        rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(sweep, *columns)]
        (folder / "table.txt").write_text(f"v-sweep {names}\n" + "\n".join(rows) + "\n")
        return folder


def test_line_table_and_its_sweeps_agree_on_the_differential_input(tmp_path):
    bench = TableLane(tmp_path)
    codes, thresholds = bench.line_table(0.3)
    assert list(codes) == sorted(code for group in lane.TABLE_CODES for code in group)
    assert np.allclose(thresholds, table_threshold_volts(codes), atol=1e-9)
    sweeps = bench.line_sweeps
    for code in (-63, -30, 0, 10, 40):
        threshold = table_threshold_volts(code)
        assert sweeps.output(code, threshold) == pytest.approx(0.0, abs=1e-9)
        assert sweeps.output(code, threshold + 0.02) == pytest.approx(0.9 * 0.02, abs=1e-9)
        assert sweeps.output(code, threshold - 0.01) == pytest.approx(-0.9 * 0.01, abs=1e-9)


def test_sweeps_from_dc_are_put_in_code_order():
    sweep = np.linspace(-0.1, 0.1, 201)
    codes = [20, -40, 0]
    outputs = [2 * sweep - table_threshold_volts(code) for code in codes]
    found = lane.LineSweeps.from_dc(sweep, codes, outputs)
    assert list(found.codes) == [-40, 0, 20]
    assert np.allclose(found.inputs, 2 * sweep)
    assert found.output(-40, -0.159) == pytest.approx(0.0, abs=1e-12)
    assert found.output(20, 0.081) == pytest.approx(0.0, abs=1e-12)


# sampling edges

def test_rising_takes_only_the_upward_crossings():
    t = np.arange(0, 100e-12, 0.5e-12)
    # up through mid-rail at 20 ps, down at 56 ps, up again at 85 ps
    v = np.interp(t, [0, 15e-12, 25e-12, 55e-12, 57e-12, 80e-12, 90e-12], [0, 0, 0.7, 0.7, 0, 0, 0.7])
    assert np.allclose(lane.rising(t, v, 0.35), [20e-12, 85e-12], atol=1e-15)
    assert np.allclose(lane.crossings(t, v, 0.35), [20e-12, 56e-12, 85e-12], atol=1e-15)


@pytest.mark.parametrize("late", [{}, {"ck90": 4e-12, "ck270": -3e-12}])
def test_each_phase_samples_on_its_rising_edges(late):
    # ck0 rises an aperture before symbol 4n and falls two UI later, so ck90 takes symbols 4n + 1
    aperture = 6e-12
    t, columns, sent = slice_columns(aperture=aperture, late=late)
    instants, indices, offsets = lane.sampling_phases(t, columns, TAU, aperture, COUNT)
    for number, phase in enumerate(lane.PHASES):
        assert np.all(indices[phase] % 4 == number)
        delay = late.get(phase, 0.0)
        assert np.allclose(instants[phase], TAU + indices[phase] * UI + delay, atol=0.05e-12)
        assert offsets[phase] == pytest.approx(delay, abs=0.05e-12)


# phase spread of the loop, and the rate it smears

def grid_spread(at_ui, half=512):
    centres = np.arange(-half, half + 1) / 1024
    spread = np.zeros(centres.size)
    spread[half + int(round(at_ui * 1024))] = 1.0
    return centres, spread


@pytest.mark.parametrize("far", [100, -100])
def test_phase_spread_is_the_phase_less_its_mean(far):
    # nine words at 0 and one at far/1024 UI: the mean sits at far/10240, the rare phase at 0.9 far/1024
    phases = np.array([0.0] * 9 + [far / 1024])
    centres, spread, mean, _ = statmodel.phase_spread(phases)
    assert mean == pytest.approx(far / 10240)
    rare = np.argmin(np.abs(centres - 0.9 * far / 1024))
    common = np.argmin(np.abs(centres + 0.1 * far / 1024))
    assert spread[rare] / spread[common] == pytest.approx(1 / 9)
    mirrored = np.argmin(np.abs(centres + 0.9 * far / 1024))
    assert spread[mirrored] < spread[rare] / 5


@pytest.mark.parametrize("shift, closed_at, open_at", [(0.1, 0.15, 0.05), (-0.1, -0.15, -0.05)])
def test_jittered_rate_is_taken_at_the_offset_plus_the_phase_error(shift, closed_at, open_at):
    # open from -0.2 to 0.2 UI, and every sample 0.1 UI late (or early) of its offset
    offsets = np.arange(-400, 401) / 1000
    rate = np.where(np.abs(offsets) < 0.2, 0.0, 0.5)
    centres, spread = grid_spread(shift)
    smeared = statmodel.jittered(rate, offsets, centres, spread)
    assert np.interp(closed_at, offsets, smeared) == pytest.approx(0.5)
    assert np.interp(open_at, offsets, smeared) == pytest.approx(0.0)
    assert np.interp(-closed_at, offsets, smeared) == pytest.approx(0.0)


@pytest.mark.parametrize("at_ui", [100 / 1024, -60 / 1024])
def test_random_jitter_keeps_the_spread_where_it_was(at_ui):
    centres, spread = grid_spread(at_ui)
    total = statmodel.total_spread(centres, spread, rj_ui=0.01)
    mean = float(np.dot(centres, total))
    assert mean == pytest.approx(at_ui, abs=1e-9)
    assert np.sqrt(np.dot((centres - mean) ** 2, total)) == pytest.approx(0.01, rel=0.01)
    assert centres[np.argmax(total)] == pytest.approx(at_ui, abs=1e-12)


# sub-eyes about the loop's mean phase

def eye_rate(centre):
    # open 0.2 UI either side of the centre, about 0.13 UI once random jitter closes each edge
    return np.where(np.abs(modelbench.OFFSETS_UI - centre) < 0.2, 0.0, 0.5)


@pytest.mark.parametrize("mean, centre, shifts, inside", [
    (0.15, 0.15, [0.0, 0.1], True),
    (0.15, 0.0, [0.0, 0.1], False),
    (-0.15, -0.15, [0.1, 0.0], True),
    (-0.15, 0.0, [0.1, 0.0], False),
    (0.05, 0.0, [0.0, -0.17], True),
    (-0.05, 0.0, [0.0, 0.17], True),
])
def test_each_phase_is_judged_at_the_mean_phase_plus_its_offset(mean, centre, shifts, inside):
    errors = np.full(1000, mean)
    found, found_mean, _ = modelbench.sub_eyes({"t1": eye_rate(centre)}, errors, shifts)
    opening, all_inside = found["t1"]
    assert found_mean == pytest.approx(mean, abs=1 / 1024)
    assert opening.width_ui == pytest.approx(0.4 - 2 * 0.0694, abs=0.01)
    assert all_inside == inside
    worst = loopsim.worst_rate({"t1": eye_rate(centre)}, modelbench.OFFSETS_UI, errors, shifts)
    assert (worst < statmodel.TARGET) == inside


def test_open_region_reports_the_lock_on_either_side():
    offsets = np.linspace(-0.5, 0.5, 101)
    rate = np.where((offsets > -0.1) & (offsets < 0.3), 0.0, 0.5)
    for at_ui, inside in ((0.25, True), (-0.25, False), (-0.05, True), (0.35, False)):
        assert statmodel.open_region(offsets, rate, at_ui=at_ui).inside == inside


def compressed_response():
    """Two offsets with unequal main cursors, a post-cursor of 10 mV and an uneven square term."""
    taps = np.array([-1, 0, 1])
    cursors = np.array([[0.0, 0.05, 0.01], [0.0, 0.06, 0.01]])
    zeros = np.zeros(2)
    return Response(np.array([0.0, 0.1]), taps, cursors, zeros, np.full(2, 0.002), np.full(2, -0.001),
                    np.zeros((2, 1)))


def test_top_opening_is_between_the_two_upper_levels():
    # levels 0.123 + 0.008, 0.049 - 0.008, -0.049 - 0.008, -0.123 + 0.008, each +-30 mV of ISI
    response = compressed_response()
    assert modelbench.top_opening(response, 0) == pytest.approx(0.030, abs=0.3e-3)
    # 20 mV more between +3 and +1 at the second offset
    assert modelbench.top_opening(response, 1) == pytest.approx(0.050, abs=0.3e-3)
    assert statmodel.opening(response, 0, 1) == pytest.approx(0.038, abs=0.3e-3)
    assert statmodel.opening(response, 0, -1) == pytest.approx(-0.002, abs=0.3e-3)


# jitter applied by the model bench

class Still:
    """A loop that never leaves its code."""

    def __init__(self, code=0):
        self.code = code

    def update(self, vote, narrow=False):
        return self.code


def still_errors(uipp, hz, ppm):
    # the sinusoid starts once the loop has settled
    words = np.arange(modelbench.SETTLE_WORDS, modelbench.SETTLE_WORDS + modelbench.JTOL_WORDS)
    since = words - modelbench.SETTLE_WORDS
    data = ppm * 1e-6 * 32 * words + uipp / 2 * np.sin(2 * np.pi * hz * 2e-9 * since)
    return (0.5 - data) % 1.0 - 0.5


def idle_votes():
    return loopsim.silent_table(modelbench.OFFSETS_UI)


@pytest.mark.parametrize("hz", [1e6, 1e7])
@pytest.mark.parametrize("ppm", [0, 200])
def test_tracking_runs_the_rows_jitter(hz, ppm):
    expected = still_errors(modelbench.JTOL_ROW_UIPP[hz], hz, ppm)
    rms, peak_to_peak = modelbench.tracking(Still, idle_votes(), loopsim.ideal_code_phases(), hz, ppm)
    assert rms == pytest.approx(np.std(expected), rel=1e-9)
    assert peak_to_peak == pytest.approx(np.ptp(expected), rel=1e-9)
    if ppm == 0:
        assert rms == pytest.approx(modelbench.JTOL_ROW_UIPP[hz] / 2 / np.sqrt(2), rel=1e-3)


def test_jitter_errors_carry_the_amplitude_asked():
    errors = modelbench.jitter_errors(Still, idle_votes(), loopsim.ideal_code_phases(), 0, 0.3, 1e7, seed=2)
    assert np.allclose(errors, still_errors(0.3, 1e7, 0), atol=1e-12)
    assert np.ptp(errors) == pytest.approx(0.3 * np.sin(2 * np.pi * 12 / 50), rel=1e-9)


def test_jitter_tolerance_bisects_on_the_amplitude_it_runs(monkeypatch):
    # the verdict holds while the still loop's error spans at most 0.24 UI
    monkeypatch.setattr(loopsim, "worst_rate",
                        lambda rates, offsets, errors, shifts, cycles=None: 0.0 if np.ptp(errors) <= 0.24 else 1.0)
    found = modelbench.jitter_tolerance(Still, idle_votes(), loopsim.ideal_code_phases(), {}, [0.0], 1e7, 0, seed=2)
    edge = 0.24 / np.sin(2 * np.pi * 12 / 50)
    assert edge - modelbench.JTOL_CEILING_UIPP[1e7] / 2 ** modelbench.JTOL_STEPS <= found <= edge


# sampler offsets from the brackets

def sampler_result(raw, trimmed):
    """A seed whose lines sit as the unseeded ones and are trimmed at code 0, with (middle, width) brackets
    at trim 0 and at the trims."""
    known = {line: {int(code): -4e-3 * int(code) for code in samplerbench.CODES} for line in samplerbench.LINES}
    return {"raw": raw, "trimmed": trimmed, "deviation": {"t": flat(), "e": flat()}, "ctle": 0.0,
            "offsets": {"t": 0, "e": 0}, "trim_codes": {"t": 0, "e": 0}, "known": known}


def test_trimmed_offsets_come_from_the_trimmed_brackets():
    place = placement()
    raw = [(0.012, 0.004), (-0.005, 0.008), (0.0, 0.001), (0.0, 0.001), (0.0, 0.001), (0.0, 0.001)]
    trimmed = [(0.001, 0.001), (-0.002, 0.004), (0.0, 0.001), (0.0, 0.001), (0.0, 0.001), (0.0, 0.001)]
    nominal = {"t": flat(), "e": flat(), "ctle": 0.0}
    first = sampler_result(raw, trimmed)
    found = samplerbench.seed_offsets(first)
    assert found["trimmed"]["errors"][:2] == pytest.approx([0.001, -0.002])
    assert found["trimmed_widths"][:2] == pytest.approx([0.001, 0.004])
    assert found["raw"]["errors"][:2] == pytest.approx([0.012, -0.005])
    assert found["raw_widths"][:2] == pytest.approx([0.004, 0.008])

    # the trimmed figure reaches half the trimmed bracket past its error, 4 mV (9 mV with the raw brackets)
    second = sampler_result([(0.001, 0.0002)] * 4 + [(0.0, 0.0002)] * 2,
                            [(-0.0026, 0.0002)] * 4 + [(0.0, 0.0002)] * 2)
    other = samplerbench.seed_offsets(second)
    # the calibration against E lifts the other seed's T2 a code, to 1.4 mV above its placed threshold,
    # which the offsets against the samplers' own line do not see
    placed = [samplerbench.seed_figures(place, result, nominal) for result in (first, second)]
    assert placed[1]["calibrated"]["t2"] == placed[1]["placed"]["t2"] + 1
    assert placed[1]["calibrated"]["errors"][:4] == pytest.approx([0.0014] * 4)
    assert other["trimmed"]["errors"][:4] == pytest.approx([-0.0026] * 4)
    assert placed[0]["calibrated"]["t2"] == placed[0]["placed"]["t2"]
    for order in (1, -1):
        figures = samplerbench.summary([found, other][::order], placed[::order])
        assert figures["offset_trimmed_mv"] == pytest.approx(4.0)
        assert figures["offset_trimmed_estimate_mv"] == pytest.approx(2.6)
        assert figures["placement_mv"] == pytest.approx(4.0)
        assert figures["placement_estimate_mv"] == pytest.approx(2.0)
        assert figures["placement_uncalibrated_mv"] == pytest.approx(4.0)
        assert figures["placement_uncalibrated_estimate_mv"] == pytest.approx(2.6)
        assert figures["offset_raw_mv"] == pytest.approx(14.0)


def test_widest_bracket_is_the_widest_trimmed_one():
    first = samplerbench.seed_offsets(sampler_result([(0.0, 0.012)] * 6, [(0.0, 0.0003)] * 6))
    second = samplerbench.seed_offsets(sampler_result([(0.0, 0.001)] * 6, [(0.0, 0.0003)] * 5 + [(0.0, 0.0005)]))
    for seeds in ([first, second], [second, first]):
        assert samplerbench.widest(seeds, "trimmed") == pytest.approx(0.0005)
        assert samplerbench.widest(seeds, "raw") == pytest.approx(0.012)


def test_trimmed_offsets_without_a_trimmed_bracket_fail():
    knowledge = samplerbench.Knowledge({"t": flat(), "e": flat()})
    knowledge.record(0, 0, 0.010, 0.0, True)
    knowledge.record(0, 0, 0.006, 0.0, False)
    assert knowledge.middle(0, 0) == pytest.approx((0.008, 0.004))
    with pytest.raises(samplerbench.BenchError, match="sampler 0 at trim 3"):
        knowledge.middle(0, 3)


# interpolator monotonic

def test_monotonic_needs_every_part():
    good = dict(rises=True, worst_step=0.4 * CODE_S, slip=0.0, widest_spread=2e-12)
    assert pibench.monotonic_verdict(**good)
    for name, bad in (("rises", False), ("worst_step", 0.6 * CODE_S), ("slip", 12e-12),
                      ("widest_spread", 0.3 * PERIOD)):
        assert not pibench.monotonic_verdict(**{**good, name: bad}), name


@pytest.mark.parametrize("run_steps, monotonic", [((0.6, 0.1), 0), ((0.1, 0.6), 0), ((0.1, 0.3), 1)])
def test_pi_bench_judges_its_worst_step_in_either_run(monkeypatch, tmp_path, run_steps, monotonic):
    def run_codes(codes, workdir, header, netlist, vdd):
        return None, list(codes), None, int(workdir.name[3:])

    def analyse_run(t, codes, windows, number, vdd):
        rows = []
        for code in codes:
            ck0 = np.mod(10e-12 + code * CODE_S, 2 * PERIOD)
            rows.append({"code": code, "pi": np.mod(code * CODE_S, PERIOD),
                         **{node: ck0 + index * PERIOD / 2 for index, node in enumerate(clockpath.PHASES)}})
        return rows, [], run_steps[number] * CODE_S, 0.0, 0.3

    monkeypatch.setattr(clockpath, "run_codes", run_codes)
    monkeypatch.setattr(pibench, "analyse_run", analyse_run)
    rows = {}
    pibench.run(tmp_path, None, None, 0.7, lambda name, value: rows.__setitem__(name, value))
    assert rows["codes_measured"] == 64
    assert rows["step_excursion_ps"] == pytest.approx(max(run_steps) * CODE_S * 1e12)
    assert rows["monotonic"] == monotonic


# lane rows that pick a worst

@pytest.mark.parametrize("offsets", [
    {"ck0": 0.4e-12, "ck90": -1.7e-12, "ck180": 0.9e-12, "ck270": -0.2e-12},
    {"ck0": -0.4e-12, "ck90": 1.7e-12, "ck180": -0.9e-12, "ck270": 0.2e-12},
    {"ck0": -1.7e-12, "ck90": 0.4e-12, "ck180": 0.9e-12, "ck270": 1.1e-12},
])
def test_phase_offset_row_is_the_largest_either_side(offsets):
    assert lane.worst_phase_offset(offsets) == pytest.approx(1.7e-12)
    eyes = {(line, phase): SimpleNamespace(above=0.02, below=0.02, offset=0.0, height=0.04, width_ui=0.5)
            for line in lane.FLOORS for phase in lane.PHASES}
    rows = {}
    lane.report_eyes(eyes, offsets, lambda name, value: rows.__setitem__(name, value))
    assert rows["phase_offset_ps"] == pytest.approx(1.7)


def test_phase_offset_of_no_phase_fails():
    with pytest.raises(lane.LaneError):
        lane.worst_phase_offset({})


@pytest.mark.parametrize("model, transistor, height, width", [
    ((0.045, 0.30), (0.050, 0.25), 10.0, 20.0),
    ((0.055, 0.20), (0.050, 0.25), 10.0, 20.0),
])
def test_agree_rows_are_relative_to_the_transistor_lane(model, transistor, height, width):
    found = lane.agreement(eye.Worst(model[0], "t1", model[1], "t0"), eye.Worst(transistor[0], "t2", transistor[1], "t1"))
    assert found == {"agree_height_pct": pytest.approx(height), "agree_width_pct": pytest.approx(width)}
