import math

import pytest

from annexq import lane, rangebench

SPAN = lane.TRAINING_SPAN_CODES
LOCK = lane.TRAINING_LOCK_UI


def result(**changes):
    base = {"ready": True, "ready_words": 10711, "prbs_errors": 0, "pi_span": 3, "words": 13014}
    base.update(changes)
    return base


def test_a_locked_training_passes_with_its_figures():
    figures, misses = lane.training_verdict(result(), -0.04)
    assert misses == []
    assert figures == {"ready": 1, "prbs_errors": 0, "pi_span": 3, "lock_ui": pytest.approx(0.04)}


def test_the_bench_writes_flags_as_numbers():
    figures, misses = lane.training_verdict(result(ready=1), 0.01)
    assert figures["ready"] == 1 and misses == []
    figures, misses = lane.training_verdict({"ready": 0, "ready_words": 40000}, None)
    assert figures == {"ready": 0} and len(misses) == 1


def test_the_reviewed_slip_fails_on_every_count():
    # the channel between the two at tt: 2027 errors and the PI code over all 64 codes
    figures, misses = lane.training_verdict(result(prbs_errors=2027, pi_span=63), 0.31)
    assert figures["prbs_errors"] == 2027 and figures["pi_span"] == 63
    assert len(misses) == 3
    assert "2027 errors" in misses[0] and "63 codes" in misses[1] and "+0.310 UI" in misses[2]


@pytest.mark.parametrize("top_high, bottom_low", [(True, False), (False, True)])
def test_short_of_ready_fails_without_the_later_figures(top_high, bottom_low):
    figures, misses = lane.training_verdict({"ready": False, "ready_words": 40000, "beyond_reach": False,
                                             "top_high": top_high, "bottom_low": bottom_low}, None)
    assert figures == {"ready": 0}
    assert len(misses) == 1 and "40000 words" in misses[0]
    assert f"top_high {int(top_high)}, bottom_low {int(bottom_low)}" in misses[0]


@pytest.mark.parametrize("errors, passes", [(0, True), (1, False)])
def test_prbs_errors_limit(errors, passes):
    assert (lane.training_verdict(result(prbs_errors=errors), 0.0)[1] == []) is passes


@pytest.mark.parametrize("span, passes", [(SPAN, True), (SPAN + 1, False)])
def test_span_limit(span, passes):
    assert (lane.training_verdict(result(pi_span=span), 0.0)[1] == []) is passes


@pytest.mark.parametrize("offset, passes", [(LOCK - 1e-6, True), (LOCK + 1e-6, False),
                                            (-(LOCK - 1e-6), True), (-(LOCK + 1e-6), False)])
def test_lock_limit_both_signs(offset, passes):
    assert (lane.training_verdict(result(), offset)[1] == []) is passes


@pytest.mark.parametrize("bad, lock", [
    ("not a result", 0.0),
    ({}, 0.0),
    ({"ready": 2}, 0.0),
    ({"ready": "1"}, 0.0),
    ({"ready": 1.0}, 0.0),
    ({"ready": 1}, 0.0),
    (result(prbs_errors=None), 0.0),
    (result(prbs_errors="0"), 0.0),
    (result(prbs_errors=-1), 0.0),
    (result(pi_span=2.5), 0.0),
    (result(pi_span=True), 0.0),
    ({key: value for key, value in result().items() if key != "pi_span"}, 0.0),
    (result(), None),
    (result(), math.nan),
    (result(), "0.01"),
])
def test_garbled_results_fail(bad, lock):
    with pytest.raises(lane.LaneError):
        lane.training_verdict(bad, lock)


def test_worst_over_seeds_in_either_order():
    good = {"ready": 1, "prbs_errors": 0, "pi_span": 2, "lock_ui": 0.02}
    bad = {"ready": 1, "prbs_errors": 5, "pi_span": 9, "lock_ui": 0.3}
    for judged in ({1: good, 2: bad}, {1: bad, 2: good}):
        worst, missing = rangebench.worst_figures(judged)
        assert worst == bad and missing == []


def test_a_seed_short_of_ready_leaves_no_worst_figure_but_ready():
    good = {"ready": 1, "prbs_errors": 0, "pi_span": 2, "lock_ui": 0.02}
    worst, missing = rangebench.worst_figures({1: good, 2: {"ready": 0}})
    assert worst == {"ready": 0}
    assert missing == ["prbs_errors", "pi_span", "lock_ui"]


def test_no_seeds_gives_no_figures():
    worst, missing = rangebench.worst_figures({})
    assert worst == {} and len(missing) == len(rangebench.WORST)


def test_the_lane_stops_before_the_whole_slice_on_a_failed_training(monkeypatch, tmp_path):
    def whole(*args, **kwargs):
        raise AssertionError("the whole slice ran after a failed training")

    figures, misses = lane.training_verdict(result(prbs_errors=2027, pi_span=63), 0.31)
    blocks = lane.Blocks(lane.Lane.__new__(lane.Lane), {}, {}, 14e-12, {}, None, 1e-3)
    monkeypatch.setattr(lane, "measure_blocks", lambda setup, report: blocks)
    monkeypatch.setattr(lane, "slice_model", lambda found: ({}, None))
    monkeypatch.setattr(lane, "train", lambda *args, **kwargs: lane.Trained(result(), figures, misses))
    monkeypatch.setattr(lane.Lane, "whole", whole)
    setup = lane.Setup("tt", 0.7, tmp_path, tmp_path / "header", tmp_path / "netlist", "route30")
    with pytest.raises(lane.LaneError, match="whole slice is not run: the PRBS checker counted 2027"):
        lane.run(setup, lambda name, value: None)
