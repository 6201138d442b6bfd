import re

import pytest
from icarus import run_testbench

from annexq import offcal

FULL = offcal.DECISIONS


def samplers_with_trim(zero, step):
    """Continuous trip code of one sampler, moved by step codes a trim step in rx_sampler's sense.

    The line falls as its code rises, so a trip that rises in volts falls in codes.
    """
    def measure(code, trim):
        return FULL if code < zero - step * offcal.trip_steps(offcal.port_bits(trim)) else 0
    return measure


@pytest.mark.parametrize("trip", [-5, 0, 1, 17, 30, -40])
def test_trip_takes_seven_probes_and_is_exact(trip):
    found, probes = offcal.run_alone(offcal.trip_search(), lambda code, trim: FULL if code < trip else 0)
    assert found == trip
    assert len(probes) == 7
    assert all(-63 <= code <= 63 and trim == 0 for code, trim in probes)


def test_trip_probes_halve_from_code_zero():
    _, probes = offcal.run_alone(offcal.trip_search(), lambda code, trim: FULL if code < 17 else 0)
    assert [code for code, _ in probes] == [0, 32, 16, 24, 20, 18, 17]


def test_trip_search_keeps_its_trim():
    _, probes = offcal.run_alone(offcal.trip_search(-3), lambda code, trim: 0)
    assert {trim for _, trim in probes} == {-3}


def test_trips_past_either_end_of_the_dac():
    assert offcal.run_alone(offcal.trip_search(), lambda code, trim: FULL)[0] == 64
    assert offcal.run_alone(offcal.trip_search(), lambda code, trim: 0)[0] == -63


def test_trip_needs_a_majority_of_ones():
    # exactly half reads as zeros on the ruler
    assert offcal.run_alone(offcal.trip_search(), lambda code, trim: FULL // 2)[0] == -63
    assert offcal.run_alone(offcal.trip_search(), lambda code, trim: FULL // 2 + 1)[0] == 64


@pytest.mark.parametrize("trips, offset", [([3, -2, 7, 1], 2), ([7, 1, 3, -2], 2), ([-4, -1, -9, 20], -2),
                                           ([5, 1, 9], 5)])
def test_offset_is_the_median_with_halves_rounded_up(trips, offset):
    assert offcal.line_offset(trips) == offset


@pytest.mark.parametrize("zero, trim", [(10 + 5.7, -3), (10 - 5.7, 3), (10.3, 0), (10 - 0.3, 0)])
def test_trim_moves_each_trip_onto_the_line(zero, trim):
    # trips 5.7 codes above and 5.7 below the line need trims of -3 and +3
    chosen, probes = offcal.run_alone(offcal.trim_search(10), samplers_with_trim(zero, 1.9))
    assert chosen == trim
    # a sweep of all 15 trims, then the ruler at each trim of the pair
    assert len(probes) == 15 + 7 + 7
    assert [trim for _, trim in probes[:15]] == list(range(-7, 8))
    assert all(code == 10 for code, _ in probes[:15])


def test_trim_tie_goes_to_the_trip_nearer_the_offset():
    # trim 0 leaves the trip 1.5 codes above the line, trim -1 leaves it 0.4 below
    assert offcal.run_alone(offcal.trim_search(20), samplers_with_trim(21.5, 1.9))[0] == -1
    # trim 0 leaves it 0.4 above, trim -1 1.5 below
    assert offcal.run_alone(offcal.trim_search(20), samplers_with_trim(20.4, 1.9))[0] == 0


def test_trim_tie_with_equal_distances_keeps_the_lower_trim():
    # trim 0 trips at 21 and trim -1 at 20, each half a code from the offset's midpoint
    assert offcal.run_alone(offcal.trim_search(20), samplers_with_trim(20.95, 1.9))[0] == -1


def test_trim_with_uneven_splits_keeps_the_more_even_one():
    counts = {trim: FULL if trim < 2 else 0 for trim in range(-7, 8)}
    counts[2], counts[3] = 12, 4
    chosen, probes = offcal.run_alone(offcal.trim_search(0), lambda code, trim: counts[trim])
    assert chosen == 2
    assert len(probes) == 15
    counts[1], counts[2] = 27, 12
    assert offcal.run_alone(offcal.trim_search(0), lambda code, trim: counts[trim])[0] == 2
    counts[1], counts[2] = 20, 2
    assert offcal.run_alone(offcal.trim_search(0), lambda code, trim: counts[trim])[0] == 1


def test_trim_without_a_flip_keeps_the_end_toward_the_line():
    # every trim reads ones, so the line lies above the trip, and -7 raises the trip most
    assert offcal.run_alone(offcal.trim_search(0), lambda code, trim: FULL)[0] == -7
    assert offcal.run_alone(offcal.trim_search(0), lambda code, trim: 0)[0] == 7
    # whichever end splits more evenly
    assert offcal.run_alone(offcal.trim_search(0), lambda code, trim: 20 if trim == 7 else FULL)[0] == -7
    assert offcal.run_alone(offcal.trim_search(0), lambda code, trim: 12 if trim == -7 else 0)[0] == 7
    assert offcal.run_alone(offcal.trim_search(0), lambda code, trim: 20 if trim == -7 else FULL)[0] == -7
    assert offcal.run_alone(offcal.trim_search(0), lambda code, trim: 12 if trim == 7 else 0)[0] == 7


@pytest.mark.parametrize("zero", [10 + 30, 10 - 30])
def test_a_sampler_beyond_the_range_ends_with_its_trip_nearest_the_line(zero):
    measure = samplers_with_trim(zero, 1.9)
    chosen = offcal.run_alone(offcal.trim_search(10), measure)[0]
    assert abs(chosen) == 7
    trip = offcal.run_alone(offcal.trip_search(chosen), measure)[0]
    other = offcal.run_alone(offcal.trip_search(-chosen), measure)[0]
    assert abs(trip - 10) < abs(zero - 10) < abs(other - 10)


@pytest.mark.parametrize("reaches, target", [([(-10, 12), (-8, 14)], 0), ([(5, 28), (3, 26)], 5),
                                             ([(-30, -7), (-25, -5)], -7), ([(-30, -10), (10, 30)], 0),
                                             ([(20, 40), (-20, 5)], 13), ([(3, 3), (3, 3)], 3)])
def test_e_target_is_the_code_nearest_zero_that_both_reach(reaches, target):
    assert offcal.error_target(reaches) == target
    assert offcal.error_target(reversed(reaches)) == target
    assert offcal.error_target([pair[::-1] for pair in reaches]) == target


@pytest.mark.parametrize("reaches", [[], [(1, 2, 3), (1, 2)], [(1,), (2, 3)]])
def test_e_target_without_two_trips_a_sampler_fails(reaches):
    with pytest.raises(ValueError):
        offcal.error_target(reaches)


@pytest.mark.parametrize("trips, offset", [([1, 0], 0), ([0, 1], 0), ([1, 1], 1), ([0, 0], 0), ([-1, 0], -1),
                                           ([2, -1], 0), ([13, 12], 12)])
def test_e_offset_is_the_mean_of_the_trips_midpoints_with_halves_rounded_up(trips, offset):
    # a trip t is the lowest code that reads zeros, so its midpoint lies at t - 0.5
    assert offcal.error_offset(trips) == offset


@pytest.mark.parametrize("trips", [[], [1], [1, 2, 3]])
def test_e_offset_without_two_trips_fails(trips):
    with pytest.raises(ValueError):
        offcal.error_offset(trips)


def calibrate_e(e_zeros, step=19):
    zeros = LINE_ZEROS[:12] + list(e_zeros)
    return offcal.calibrate(port_measure(zeros, step))


def test_e_offset_within_the_trims_reach_goes_into_the_trims():
    # both E samplers trip 8 and 9.5 codes up, which a median of their trips put into off_E
    copy = calibrate_e([80, 95])
    assert copy.trims[12:] == [-4, -5]
    # the trimmed samplers cross at 0.4 and 0 codes
    assert copy.offsets[3] == 0
    # the trims' probes: each sampler's trips at -6 and +6, then its sweep at code 0
    e_probes = [probe for probe in copy.probes if probe[0] >= 12]
    assert [trim for _, _, trim in e_probes[:28]] == [-6] * 7 + [6] * 7 + [-6] * 7 + [6] * 7
    assert {code for sampler, code, _ in e_probes[28:43]} == {0}


def test_e_offset_beyond_the_trims_reach_leaves_only_the_rest_in_off_e():
    # trips 20 and 23 codes up, with trims of -6 reaching 11.4 codes: code 12 is the nearest that both reach
    copy = calibrate_e([200, 230])
    assert copy.trims[12:] == [-4, -6]
    assert [code for sampler, code, _ in copy.probes if sampler == 12][14:29] == [12] * 15
    # the trimmed samplers cross at 12.4 and 11.6 codes
    assert copy.offsets[3] == 12
    assert not copy.range_error


# rx_offcal in Icarus against the copy, on samplers that read their codes and trims from its ports

def port_measure(zeros, step, fixed=None):
    """Counts of ones of samplers whose trips lie at zeros (tenths of a code), moved by step tenths a
    trim step in rx_sampler's sense; fixed[(sampler, code)] gives the counts at trims -7 to 7."""
    fixed = fixed or {}

    def measure(sampler, code, trim):
        if (sampler, code) in fixed:
            return fixed[sampler, code][trim + offcal.TRIM_LIMIT]
        trip = zeros[sampler] - step * offcal.trip_steps(offcal.port_bits(trim))
        return FULL if 10 * code < trip else 0
    return measure


def read_line_run(text):
    probes = [tuple(int(value) for value in match.groups())
              for match in re.finditer(r"^probe (\d+) (-?\d+) (-?\d+) (\d+)$", text, re.M)]
    offsets = re.search(r"^offsets (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)
    word = re.search(r"^trim ([0-9a-f]{14})$", text, re.M)
    error = re.search(r"^range_error ([01])$", text, re.M)
    if not probes or offsets is None or word is None or error is None:
        raise ValueError("rx_offcal's run printed no probes or not all of its results")
    trims = [offcal.port_trim(int(word.group(1), 16) >> (4 * index) & 15) for index in range(14)]
    return probes, [int(value) for value in offsets.groups()], trims, bool(int(error.group(1)))


def test_reading_a_line_run_without_its_results_fails():
    with pytest.raises(ValueError):
        read_line_run("probe 0 0 0 32\noffsets 1 2 3 4\ntrim 00000000000000\n")


def run_rtl(tmp_path, zeros, step, fixed=None):
    rows = [f"{zero} {step}" for zero in zeros]
    rows += [f"{sampler} {code} " + " ".join(str(count) for count in counts)
             for (sampler, code), counts in (fixed or {}).items()]
    (tmp_path / "samplers.txt").write_text("\n".join(rows) + "\n")
    return read_line_run(run_testbench("rx_offcal", "offcal_line_tb", f"+samplers={tmp_path / 'samplers.txt'}",
                                       tmp_path))


def check_against_copy(tmp_path, zeros, step, fixed=None):
    probes, offsets, trims, error = run_rtl(tmp_path, zeros, step, fixed)
    measure = port_measure(zeros, step, fixed)
    copy = offcal.calibrate(measure)
    assert [probe[:3] for probe in probes] == copy.probes
    assert [probe[3] for probe in probes] == [measure(*probe) for probe in copy.probes]
    assert offsets == copy.offsets
    assert trims == copy.trims
    assert error == copy.range_error
    return copy


# trips in tenths of a code, port order; every line's last sampler differs from the others
LINE_ZEROS = [31, -42, 55, 0, 120, 95, 101, 133, -250, -231, -270, -244, 170, 150]


def test_rx_offcal_matches_its_copy_probe_by_probe(tmp_path):
    copy = check_against_copy(tmp_path, LINE_ZEROS, 19)
    assert copy.offsets[:3] == [2, 12, -24]
    assert not copy.range_error


def test_each_line_offset_takes_its_last_samplers_own_trip(tmp_path):
    # the last sampler's trip decides each median, and differs from the previous line's
    zeros = [-300, -310, 290, 300, 400, 410, -395, -405, 20, 30, -20, -30, 500, -480]
    copy = check_against_copy(tmp_path, zeros, 19)
    assert copy.offsets == [0, 1, 0, 1]


def test_rx_offcal_keeps_the_end_toward_the_line_without_a_flip(tmp_path):
    # T1's first sampler lies 38 codes above its line and T0's first 30 below, beyond the trims
    # (T0 stays above -63, where it is parked while T2 is measured through the Gray lsb)
    zeros = list(LINE_ZEROS)
    zeros[4], zeros[8] = 500, -550
    # T2's offset is code 2: its first sampler reads mostly ones at every trim and its second
    # mostly zeros, each with the far end splitting more evenly
    fixed = {(0, 2): [FULL] * 14 + [20], (1, 2): [12] + [0] * 14}
    copy = check_against_copy(tmp_path, zeros, 19, fixed)
    assert copy.offsets[:3] == [2, 13, -25]
    assert [copy.trims[sampler] for sampler in (0, 1, 4, 8)] == [-7, 7, -7, 7]
    assert copy.range_error


# the last E samplers lie further apart than the trims reach, so both trims end at the ends
@pytest.mark.parametrize("e_zeros, off_e, trims", [([80, 95], 0, [-4, -5]), ([-200, -230], -11, [5, 6]),
                                                   ([200, -230], -1, [-7, 7])])
def test_rx_offcal_trims_e_toward_code_zero_as_its_copy_does(tmp_path, e_zeros, off_e, trims):
    copy = check_against_copy(tmp_path, LINE_ZEROS[:12] + e_zeros, 19)
    assert copy.offsets[3] == off_e
    assert copy.trims[12:] == trims
    assert copy.range_error == (abs(trims[0]) == 7)
