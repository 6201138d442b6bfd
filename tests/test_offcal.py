import pytest

from annexq import offcal


def line_of(trips):
    """Samplers that decide 1 below their trip code and 0 from it on."""
    calls = []

    def decide(code):
        calls.append(code)
        return [code < trip for trip in trips]
    return decide, calls


@pytest.mark.parametrize("trips", [[-5, 12, 3, 30], [30, 3, 12, -5], [0, 0, 1, -1]])
def test_trips_are_found_exactly_and_in_few_trials(trips):
    decide, calls = line_of(trips)
    assert offcal.find_trips(decide, len(trips)) == trips
    assert all(-63 <= code <= 63 for code in calls)
    assert len(calls) <= 7 * len(trips)


def test_trips_past_either_end_of_the_dac():
    decide, _ = line_of([80, -80])
    assert offcal.find_trips(decide, 2) == [64, -63]


def test_one_sampler_takes_seven_trials():
    decide, calls = line_of([17])
    assert offcal.find_trips(decide, 1) == [17]
    assert len(calls) == 7


@pytest.mark.parametrize("trips, offset", [([3, -2, 7, 1], 2), ([7, 1, 3, -2], 2), ([-4, -1, -9, 20], -2),
                                           ([5, 1, 9], 5)])
def test_offset_is_the_median_with_halves_rounded_up(trips, offset):
    assert offcal.line_offset(trips) == offset


def samplers_with_trim(zeros, step):
    """Continuous trip code of each sampler, falling by step codes a trim code."""
    trials = []

    def decide(code, trims):
        trials.append((code, list(trims)))
        return [code < zero - step * trim for zero, trim in zip(zeros, trims)]
    return decide, trials


def test_trim_moves_each_trip_onto_the_line():
    # trips 5.7 codes above and 5.7 below the line need trims of +3 and -3
    decide, trials = samplers_with_trim([10 + 5.7, 10 - 5.7, 10.3, 10 - 0.3], 1.9)
    assert offcal.choose_trims(decide, 10, 4) == [3, -3, 0, 0]
    assert len(trials) == 6
    assert all(abs(trim) <= 7 for _, trims in trials for trim in trims)


def test_trim_tie_goes_to_the_trip_within_one_code():
    # trim 0 leaves the trip 1.5 codes above the line, trim 1 leaves it 0.4 below
    decide, _ = samplers_with_trim([21.5], 1.9)
    assert offcal.choose_trims(decide, 20, 1) == [1]
    # trim 0 leaves it 0.4 above, trim 1 1.5 below
    decide, _ = samplers_with_trim([20.4], 1.9)
    assert offcal.choose_trims(decide, 20, 1) == [0]


def test_trim_tie_with_both_neighbours_near_keeps_the_smaller_trim():
    # a step under one code puts trims -3 and -2 both within a code of the line
    decide, _ = samplers_with_trim([17.9], 0.8)
    assert offcal.choose_trims(decide, 20, 1) == [-2]


def test_trim_stops_at_the_end_of_its_range():
    decide, _ = samplers_with_trim([60.0, -40.0], 1.9)
    assert offcal.choose_trims(decide, 0, 2) == [7, -7]
