import numpy as np
import pytest

from annexq import clockpath, pibench
from annexq.clockpath import CODE_S, PERIOD

VDD = 0.7


def ideal(codes=64, offset=10e-12):
    return np.mod(offset + np.arange(codes) * CODE_S, PERIOD)


def test_even_codes_have_no_inl_and_rise():
    assert pibench.inl_deg(ideal()) == pytest.approx(0.0, abs=1e-9)
    rises, steps = pibench.static_steps_rise(ideal())
    assert rises
    assert steps == pytest.approx(np.full(64, CODE_S))


@pytest.mark.parametrize("code, shift", [(20, +4e-12), (20, -4e-12), (50, +2e-12)])
def test_one_displaced_code_gives_half_its_shift_as_inl(code, shift):
    phases = ideal()
    phases[code] = np.mod(phases[code] + shift, PERIOD)
    # the best line takes half the error, in degrees of the 8 GHz period
    assert pibench.inl_deg(phases) == pytest.approx(abs(shift) / 2 / PERIOD * 360, rel=1e-6)


def test_a_code_behind_its_neighbour_is_not_monotonic():
    phases = ideal()
    phases[31], phases[32] = phases[32], phases[31]
    rises, steps = pibench.static_steps_rise(phases)
    assert not rises
    assert steps.min() == pytest.approx(-CODE_S)


def test_wrap_of_the_period_counts_as_a_rise():
    # code 63 to 0 passes the end of the period, which must not read as a step back of 125 ps
    rises, steps = pibench.static_steps_rise(ideal(offset=PERIOD - 3 * CODE_S))
    assert rises
    assert steps.max() < 2 * CODE_S


@pytest.mark.parametrize("old, new, edges, expected", [
    (10e-12, 12e-12, [10e-12, 11e-12, 12e-12], 0.0),
    (10e-12, 12e-12, [10e-12, 14e-12, 12e-12], 2e-12),
    (12e-12, 10e-12, [12e-12, 14e-12, 10e-12], 2e-12),
    (12e-12, 10e-12, [12e-12, 9e-12, 10e-12], 1e-12),
    (124e-12, 1e-12, [124e-12, 3e-12], 2e-12),
])
def test_step_excursion_in_both_directions(old, new, edges, expected):
    assert pibench.step_excursion(edges, old, new, PERIOD) == pytest.approx(expected, abs=1e-15)


def test_phase_spread_of_even_and_skewed_phases():
    even = {"ck0": 5e-12, "ck90": 67.5e-12, "ck180": 130e-12, "ck270": 192.5e-12}
    assert pibench.phase_spread(even) == pytest.approx(0.0, abs=1e-15)
    late = dict(even, ck180=even["ck180"] + 3e-12)
    early = dict(even, ck90=even["ck90"] - 1e-12)
    assert pibench.phase_spread(late) == pytest.approx(3e-12)
    assert pibench.phase_spread(early) == pytest.approx(1e-12)
    assert pibench.phase_spread(dict(late, ck90=early["ck90"])) == pytest.approx(4e-12)


def test_rising_crossings_are_interpolated():
    t = np.arange(0, 500e-12, 2e-12)
    v = np.sin(2 * np.pi * 8e9 * (t - 7e-12))
    edges = clockpath.crossings(t, v, 0.0)
    assert edges == pytest.approx(7e-12 + np.arange(4) * PERIOD, abs=0.05e-12)
    falling = clockpath.crossings(t, v, 0.0, rising=False)
    assert falling == pytest.approx(7e-12 + PERIOD / 2 + np.arange(4) * PERIOD, abs=0.05e-12)


def test_runs_cover_every_code_and_the_boundaries_both_ways():
    runs = clockpath.static_runs()
    assert 2 <= len(runs) <= 4
    assert set().union(*runs) == set(range(64))
    steps = {(a, b) for codes in runs for a, b in zip(codes, codes[1:])}
    for low, high in ((15, 16), (31, 32), (47, 48), (63, 0)):
        assert (low, high) in steps and (high, low) in steps
    for codes in runs:
        clockpath.check_steps(codes)


def test_a_step_of_two_gray_bits_is_refused():
    with pytest.raises(clockpath.ClockPathError):
        clockpath.check_steps([0, 2])


def test_code_sources_change_one_bit_a_step():
    windows, _ = clockpath.schedule([15, 16, 15])
    lines = clockpath.code_sources(windows, VDD)
    pwl = {line.split()[0]: line for line in lines if line.startswith("Vg")}
    # 15 = Gray 001000 and 16 = Gray 011000: only g4 moves, up and back
    assert pwl["Vg4"].count(f" {VDD:g}") == 2
    for bit in (0, 1, 2, 5):
        assert f" {VDD:g}" not in pwl[f"Vg{bit}"]
    assert pwl["Vg3"].count(f" {VDD:g}") == 1


def test_missing_edges_fail():
    t = np.arange(0, 2e-9, 2e-12)
    flat = np.zeros_like(t)
    columns = {"v(pip)": flat, "v(pin)": flat, **{f"v({node})": flat for node in clockpath.PHASES}}
    windows, stop = clockpath.schedule([0, 1], lead=1e-9)
    with pytest.raises(clockpath.ClockPathError):
        clockpath.settled_phases(t, columns, windows, stop, VDD)


def test_a_divider_slip_is_seen_and_a_wrap_is_not():
    rows = [{"code": code, "pi": np.mod(120e-12 + code * CODE_S, PERIOD),
             "ck0": np.mod(200e-12 + code * CODE_S, 2 * PERIOD)} for code in range(4)]
    assert pibench.divider_slip(rows) < 1e-15
    rows[3]["ck0"] = np.mod(rows[3]["ck0"] + PERIOD, 2 * PERIOD)
    assert pibench.divider_slip(rows) == pytest.approx(PERIOD)


def test_inl_over_a_part_of_the_codes():
    phases = ideal()
    phases[:31] = np.nan
    phases[40] = np.mod(phases[40] + 1e-12, PERIOD)
    rises, steps, inl = pibench.arc_figures(phases)
    assert rises
    assert steps.size == 32
    assert inl == pytest.approx(0.5e-12 / PERIOD * 360, rel=1e-6)


def test_codes_measured_apart_are_refused():
    phases = ideal()
    phases[[3, 10]] = np.nan
    with pytest.raises(clockpath.ClockPathError):
        pibench.arc_figures(phases)


def test_each_code_keeps_its_first_window_after_the_start_up(monkeypatch, tmp_path):
    # a window's delays carry its run and place, so the test sees which window each code kept
    def run_codes(codes, workdir, header, netlist, vdd, rank=None):
        return None, list(codes), None, int(workdir.name[3:])

    def settled_phases(t, codes, windows, run, vdd):
        rows = []
        for index, code in enumerate(codes):
            mark = 1000 * run + index
            rows.append({"code": code, "pi": mark, **{node: mark for node in clockpath.PHASES}})
        return rows

    monkeypatch.setattr(clockpath, "run_codes", run_codes)
    monkeypatch.setattr(clockpath, "settled_phases", settled_phases)
    delays, pi = clockpath.code_phases(tmp_path, None, None, VDD)
    first, second = clockpath.static_runs()
    # 15 and 31 come back on steps down, and 63 and 31 open a run
    assert pi[15] == first.index(15)
    assert pi[31] == first.index(31)
    assert pi[63] == 1000 + second.index(63)
    assert pi[0] == first.index(0)
    assert np.array_equal(delays[:, 0], pi)
