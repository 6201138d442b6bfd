from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from annexq import frontfit, modelbench, prbs, pwl
from annexq.lane import EDGE, UI
from annexq.statmodel import ModelError

CASES = Path(__file__).parent / "cases"
FRONT_NAMES = "time v(ctp)-v(ctn) v(t2p)-v(t2n) v(ctp)+v(ctn)"


def write_front(folder, symbols, wave_rows=None):
    folder.mkdir(parents=True, exist_ok=True)
    pwl.write_pwl(folder / "symbols.pwl", symbols, UI, EDGE)
    rows = wave_rows or [f"{index * 1e-12:.6e} 0.1 0.08 0.9" for index in range(5)]
    (folder / "front.txt").write_text(FRONT_NAMES + "\n" + "\n".join(rows) + "\n")


# pattern and waveform files

def test_pattern_file_reads_back_as_the_lane_pattern(tmp_path):
    symbols = np.tile(prbs.lane_pattern(), 2)[:160]
    write_front(tmp_path, symbols)
    front = modelbench.load_front(tmp_path)
    assert np.array_equal(front.sent, symbols)
    assert np.allclose(front.common, 0.45)


def test_wrong_symbol_in_the_pattern_fails(tmp_path):
    symbols = np.tile(prbs.lane_pattern(), 2)[:160].copy()
    symbols[37] = -symbols[37]
    write_front(tmp_path, symbols)
    with pytest.raises(ModelError, match="symbol 37"):
        modelbench.load_front(tmp_path)


def test_pattern_off_the_pam4_levels_fails(tmp_path):
    symbols = np.tile(prbs.lane_pattern(), 2)[:160].astype(float)
    symbols[5] = 2.0
    write_front(tmp_path, symbols)
    with pytest.raises(ModelError, match="PAM4 levels"):
        modelbench.load_front(tmp_path)


def test_garbled_pattern_file_fails():
    with pytest.raises(ValueError, match="garbled_pattern.pwl:4"):
        modelbench.read_symbols(CASES / "garbled_pattern.pwl")


def test_missing_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="symbols.pwl"):
        modelbench.load_front(tmp_path)
    pwl.write_pwl(tmp_path / "symbols.pwl", prbs.lane_pattern(), UI, EDGE)
    with pytest.raises(FileNotFoundError, match="front.txt"):
        modelbench.load_front(tmp_path)


def test_garbled_front_end_wave_fails(tmp_path):
    rows = ["0.0 0.1 0.08 0.9", "1e-12 0.1 0,08 0.9", "2e-12 0.1 0.08 0.9"]
    write_front(tmp_path, prbs.lane_pattern(), rows)
    with pytest.raises(ValueError, match="front.txt:3: not a number"):
        modelbench.load_front(tmp_path)


def test_front_end_wave_with_a_missing_column_fails(tmp_path):
    rows = ["0.0 0.1 0.08 0.9", "1e-12 0.1 0.08"]
    write_front(tmp_path, prbs.lane_pattern(), rows)
    with pytest.raises(ValueError, match="expected 4 columns"):
        modelbench.load_front(tmp_path)


# clock phases

def square(t, first_edge, period=4 * UI, vdd=0.7):
    return np.where(((t - first_edge) % period) < period / 2, vdd, 0.0)


@pytest.mark.parametrize("late", [(0.0, 2e-12, -1e-12, 0.5e-12), (0.0, -1e-12, 2e-12, -0.5e-12)])
def test_phase_offsets_read_each_phase_against_even_spacing(late):
    t = np.arange(0, 1.2e-9, 0.1e-12)
    start = 10e-12
    waves = [square(t, start + phase * UI + late[phase]) for phase in range(4)]
    edge, offsets = modelbench.phase_offsets(t, waves, 0.7, 0.6e-9)
    assert (edge - start + 2 * UI) % (4 * UI) - 2 * UI == pytest.approx(0.0, abs=0.2e-12)
    assert np.allclose(offsets * UI, late, atol=0.2e-12)


def test_phase_offsets_fail_on_a_dead_phase():
    t = np.arange(0, 1.2e-9, 0.1e-12)
    waves = [square(t, 10e-12 + phase * UI) for phase in range(3)] + [np.zeros_like(t)]
    with pytest.raises(ModelError, match="ck270 does not toggle"):
        modelbench.phase_offsets(t, waves, 0.7, 0.6e-9)


def test_phase_offsets_fail_on_a_wrong_period():
    t = np.arange(0, 1.2e-9, 0.1e-12)
    waves = [square(t, 10e-12 + phase * UI, period=2 * UI) for phase in range(4)]
    with pytest.raises(ModelError, match="not four UI"):
        modelbench.phase_offsets(t, waves, 0.7, 0.6e-9)


# boost and widths

@pytest.mark.parametrize("openings, chosen", [((0.02, 0.03), 1), ((0.03, 0.02), 0)])
def test_boost_with_the_larger_top_opening_is_chosen(openings, chosen):
    candidates = [(SimpleNamespace(boost=boost, top_opening=value), None) for boost, value in enumerate(openings)]
    assert modelbench.choose_boost(candidates)[0].boost == chosen


@pytest.mark.parametrize("widths, line", [({"t2": 0.2, "t1": 0.3, "t0": 0.25}, "t2"),
                                          ({"t2": 0.3, "t1": 0.25, "t0": 0.2}, "t0")])
def test_narrowest_line_is_reported(widths, line):
    assert modelbench.narrowest(widths) == (line, min(widths.values()))


@pytest.mark.parametrize("centre", [0.1, -0.1])
def test_sub_eyes_report_a_lock_off_the_eye_either_way(centre):
    # an eye 0.6 UI wide at zero jitter; random jitter alone takes about 0.07 UI at each edge
    offsets = modelbench.OFFSETS_UI
    rate = np.where(np.abs(offsets - centre) < 0.3, 0.0, 0.5)
    found, mean, _ = modelbench.sub_eyes({"t1": rate}, np.zeros(1000), [0.0])
    opening, inside = found["t1"]
    assert opening.width_ui == pytest.approx(0.6 - 2 * 0.0694, abs=0.01)
    assert inside
    assert (opening.left_ui + opening.right_ui) / 2 == pytest.approx(centre, abs=0.01)
    far = modelbench.sub_eyes({"t1": rate}, np.zeros(1000), [0.0, -2.5 * centre])[0]["t1"]
    assert not far[1]


# PI code of the lock

@pytest.mark.parametrize("target, code", [(0.0, 0), (0.49, 16), (0.99, 0), (1.25, 8), (-0.25, 24)])
def test_nearest_code_on_even_steps(target, code):
    # a code and the one 32 above it sample one UI apart, so either may come back
    assert modelbench.nearest_code(target, np.arange(64) / 32) % 32 == code


def test_nearest_code_follows_the_measured_phase():
    # codes 11 to 20 and 43 to 52 sample 0.6 of a code late, so 0.5 UI lies nearest code 15 or
    # 47 (one UI on), not 16
    table = np.arange(64) / 32
    table[11:21] += 0.6 / 32
    table[43:53] += 0.6 / 32
    assert modelbench.nearest_code(0.5, table) in (15, 47)
    assert modelbench.nearest_code(0.5 - 0.3 / 32, np.arange(64) / 32) in (16, 48)


# the loop copy's rule and READY

def test_vote_rule_check_takes_the_clipped_sum_only():
    from annexq.loop import VOTE_RULE, vote_from_sum
    modelbench.check_vote_rule(VOTE_RULE, vote_from_sum)
    with pytest.raises(ModelError, match="clipped sum"):
        modelbench.check_vote_rule("sign of the sum", vote_from_sum)
    sign = lambda total: (total > 0) - (total < 0)
    with pytest.raises(ModelError, match="votes -1 on a sum of -96"):
        modelbench.check_vote_rule(VOTE_RULE, sign)
    # a clip at one unit instead of two
    with pytest.raises(ModelError, match="votes -4 on a sum of -96"):
        modelbench.check_vote_rule(VOTE_RULE, lambda total: int(np.clip(total // 2, -4, 4)))


def test_ready_words_count_the_first_ready_and_the_words_out_after_the_settle():
    states = [(False,)] * 5 + [(True,)] * 10 + [(False,)] * 3 + [(True,)] * 2
    assert modelbench.ready_words(states, 8) == (5, 3)
    assert modelbench.ready_words([(False,)] * 7, 2) == (7, 5)


def test_level_codes_follow_the_line_table_in_fractions_of_a_code():
    # 4 mV a code: a median of 10 mV is code 2.5
    offsets = -0.004 * frontfit.CODES
    response = SimpleNamespace(offsets_ui=np.zeros(2))
    medians = iter([0.010, -0.006])
    original = modelbench.statmodel.level_median
    modelbench.statmodel.level_median = lambda response, index, level: next(medians)
    try:
        codes = modelbench.level_codes(response, offsets, 3)
    finally:
        modelbench.statmodel.level_median = original
    assert codes == pytest.approx([2.5, -1.5])


def test_a_sensitivity_at_the_search_floor_prints_as_a_bound():
    printed = {}
    report = printed.__setitem__
    modelbench.report_sensitivity(report, modelbench.SENSITIVITY_RANGE[0])
    modelbench.report_sensitivity(report, 2.5e-3)
    assert printed == {"sensitivity_at_most_mv": pytest.approx(0.05), "sensitivity_mv": pytest.approx(2.5)}


@pytest.mark.parametrize("code, raised", [(59, False), (62, False), (63, True), (-63, False), (-62, False)])
def test_top_high_is_raised_at_full_scale_as_rx_dlev_raises_it(code, raised):
    assert modelbench.top_high({"e": code}) is raised


@pytest.mark.parametrize("code, raised", [(-60, False), (-62, False), (-63, True), (63, False), (62, False)])
def test_bottom_low_is_raised_at_full_scale_as_rx_dlev_raises_it(code, raised):
    assert modelbench.bottom_low(code) is raised
