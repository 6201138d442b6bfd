from pathlib import Path

import numpy as np
import pytest

from annexq import samplerbench

CASES = Path(__file__).parent / "cases"


def flat_small():
    cells = samplerbench.read_cells((CASES / "cells_small.sp").read_text())
    return samplerbench.flatten(cells, "outer", "top", ["a", "b", "vdd", "vss"])


def test_flattening_names_inner_nets_under_the_instance():
    lines = [" ".join(words) for words in flat_small()]
    assert "Ntop_first_p top_mid a vdd vdd pmos_lvt l=20n nfin=2" in lines
    assert "Ntop_second_n b top_mid vss vss nmos_lvt l=20n nfin=2" in lines
    assert "Ctop_second_y b vss {0.15f*wire}" in lines
    # a continuation line is joined to its element
    assert "Rtop_load b vss {1k*rfac}" in lines
    assert len(lines) == 7


@pytest.mark.parametrize("name, message", [("cells_bad_ports.sp", "ports"), ("cells_bad_element.sp", "kind")])
def test_garbled_netlists_fail(name, message):
    cells = samplerbench.read_cells((CASES / name).read_text())
    with pytest.raises(samplerbench.BenchError, match=message):
        samplerbench.flatten(cells, "outer", "top", ["a", "b", "vdd", "vss"])


def test_missing_cell_fails():
    with pytest.raises(samplerbench.BenchError, match="not in the netlist"):
        samplerbench.flatten({}, "rx_sampler", "s0", [])


def test_mismatch_goes_on_transistors_only_with_its_sigma():
    elements = [["N%d" % index, "d", "g", "s", "b", "nmos_lvt", "nfin=1"] for index in range(4000)]
    elements.append(["Rx", "a", "b", "1k"])
    lines = samplerbench.with_mismatch(elements, 7)
    values = np.array([float(line.split("delvtrand=")[1]) for line in lines[:-1]])
    assert lines[-1] == "Rx a b 1k"
    assert np.std(values) == pytest.approx(8e-3, rel=0.05)
    assert abs(np.mean(values)) < 0.5e-3
    # fixed seeds: the same draw again, a different one for another seed
    assert samplerbench.with_mismatch(elements, 7) == lines
    assert samplerbench.with_mismatch(elements, 8) != lines


def result(raw, trimmed):
    return {"raw_errors": raw, "trimmed_errors": trimmed}


def test_summary_takes_the_largest_magnitude_over_seeds_in_either_order():
    first = result([0.010, -0.031], [0.002, -0.004])
    second = result([0.020, 0.005], [-0.0065, 0.001])
    for results in ([first, second], [second, first]):
        raw, trimmed = samplerbench.summary(results)
        assert raw == pytest.approx(31.0)
        assert trimmed == pytest.approx(6.5)


def test_summary_of_no_seeds_fails():
    with pytest.raises(samplerbench.BenchError):
        samplerbench.summary([])


def line_read(thresholds, volts_per_amp=40.0, offset=0.01):
    """A line at volts_per_amp times the input current plus an offset, and samplers with fixed thresholds."""
    calls = []

    def read(current):
        calls.append(current)
        line = offset + volts_per_amp * current
        return [line > threshold for threshold in thresholds], line
    return read, calls


@pytest.mark.parametrize("thresholds", [[0.004, 0.012, 0.0075, 0.016], [0.016, 0.0075, 0.012, 0.004]])
def test_check_finds_each_threshold_within_its_resolution(thresholds):
    read, calls = line_read(thresholds)
    found = samplerbench.check_thresholds(read, -0.2e-3, 0.3e-3, 4)
    assert np.allclose(found, thresholds, atol=samplerbench.CHECK_RESOLUTION_V)
    assert len(calls) < 30


def test_check_fails_when_a_threshold_is_outside_the_window():
    read, _ = line_read([0.004, 0.05])
    with pytest.raises(samplerbench.BenchError, match="outside"):
        samplerbench.check_thresholds(read, -0.2e-3, 0.3e-3, 2)
