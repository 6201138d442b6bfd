from pathlib import Path

import numpy as np
import pytest

from annexq import offcal, samplerbench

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


def result(raw, trimmed, width=0.002):
    return {"raw_errors": raw, "trimmed_errors": trimmed,
            "raw_widths": [width] * len(raw), "trimmed_widths": [width] * len(trimmed)}


def test_summary_takes_the_largest_magnitude_over_seeds_in_either_order():
    first = result([0.010, -0.031], [0.002, -0.004])
    second = result([0.020, 0.005], [-0.0065, 0.001], width=0.004)
    for results in ([first, second], [second, first]):
        figures = samplerbench.summary(results)
        assert figures["offset_raw_estimate_mv"] == pytest.approx(31.0)
        assert figures["offset_trimmed_estimate_mv"] == pytest.approx(6.5)
        # each error reaches half its bracket further
        assert figures["offset_raw_mv"] == pytest.approx(32.0)
        assert figures["offset_trimmed_mv"] == pytest.approx(8.5)


def test_summary_of_no_seeds_fails():
    with pytest.raises(samplerbench.BenchError):
        samplerbench.summary([])


class FakeLine:
    """A line whose voltage falls by lsb a code, settled whenever its code changes and kicked
    by kick volts on the cycles after, and samplers whose thresholds move by step volts as
    rx_offcal's port moves rx_sampler's trip."""

    def __init__(self, zeros, lsb=4e-3, step=7.5e-3, start=0.02, kick=0.0, wide=None):
        self.zeros, self.lsb, self.step, self.start, self.kick = zeros, lsb, step, start, kick
        # (code, extra volts): the step onto that code is wider by the extra
        self.wide = wide
        self.trims = [None] * len(zeros)
        self.code = None
        self.volts = start
        self.trials = self.restarts = 0

    def settled(self, code):
        extra = self.wide[1] if self.wide and code >= self.wide[0] else 0.0
        return self.start - self.lsb * code - extra

    def threshold(self, index, trim):
        return self.zeros[index] + self.step * offcal.trip_steps(offcal.port_bits(trim))

    def read(self, code, trims, moving=False):
        self.trials += 1
        fresh = code != self.code and not moving
        self.code, self.trims = code, list(trims)
        if fresh:
            self.volts = self.settled(code)
        elif moving:
            # half of what remains in each cycle
            self.volts += (self.settled(code) - self.volts) / 2
        volts = self.volts + (0.0 if fresh else self.kick * (-1) ** self.trials)
        decisions = [volts > self.threshold(index, trim) for index, trim in enumerate(trims)]
        return decisions, volts, 0.0, fresh


def direct(line, index):
    """rx_offcal's answer for one sampler on the settled line."""
    return lambda code, trim: offcal.DECISIONS if line.settled(code) > line.threshold(index, trim) else 0


@pytest.mark.parametrize("kick", [0.0, 0.1e-3])
@pytest.mark.parametrize("zeros", [[0.011, -0.003, 0.027, 0.0185], [0.0185, 0.027, -0.003, 0.011]])
def test_calibration_gives_rx_offcals_answers_and_the_thresholds(zeros, kick):
    line = FakeLine(zeros, kick=kick)
    result = samplerbench.calibrate(line)

    # every search ends where rx_offcal ends on the settled line
    expected = [offcal.run_alone(offcal.trip_search(), direct(line, index))[0] for index in range(4)]
    assert result["trips"] == expected
    assert result["offset"] == offcal.line_offset(expected)
    trims = [offcal.run_alone(offcal.trim_search(result["offset"]), direct(line, index))[0] for index in range(4)]
    assert result["trims"] == trims

    # errors against the line at code 0 and at the offset, within the bracket
    start, centre = line.settled(0), line.settled(result["offset"])
    for index in range(4):
        raw = zeros[index] - start
        after = line.threshold(index, trims[index]) - centre
        assert result["raw_errors"][index] == pytest.approx(raw, abs=result["raw_widths"][index] / 2 + 1e-9)
        assert result["trimmed_errors"][index] == pytest.approx(after, abs=result["trimmed_widths"][index] / 2 + 1e-9)
        assert result["raw_widths"][index] <= line.lsb + 2 * kick + 1e-12
    assert result["resolution"] <= line.lsb + 2 * kick + 1e-12
    assert result["lsb"] == pytest.approx(line.lsb, rel=0.05)


def test_a_wide_code_step_is_crossed_for_a_finer_bracket():
    # codes 5 and 6 lie 12 mV apart, and every sampler trips at 6
    line = FakeLine([-0.003, -0.006, -0.009, -0.0045], wide=(6, 0.008))
    result = samplerbench.calibrate(line)
    assert result["trimmed"] == [6, 6, 6, 6]
    assert max(result["trimmed_widths"]) <= 0.012 / 4 + 1e-12
    for index, trim in enumerate(result["trims"]):
        after = line.threshold(index, trim) - line.settled(result["offset"])
        assert result["trimmed_errors"][index] == pytest.approx(after, abs=result["trimmed_widths"][index] / 2 + 1e-9)
    # the same line with ordinary steps needs no crossing
    plain = samplerbench.calibrate(FakeLine([-0.003, -0.006, -0.009, -0.0045]))
    assert plain["trials"] < result["trials"]


def test_far_probes_cost_no_cycles():
    line = FakeLine([0.011, -0.003, 0.027, 0.0185])
    result = samplerbench.calibrate(line)
    # four samplers, each with 7 + 15 + 14 + 7 probes
    assert result["probes"] == 4 * 43
    assert result["trials"] < 4 * 43 / 2


def test_a_sampler_beyond_the_dac_range_fails():
    with pytest.raises(samplerbench.BenchError, match="end of the DAC range"):
        samplerbench.calibrate(FakeLine([0.011, -0.003, 0.027, 0.4]))


def test_a_line_that_rises_with_the_code_fails():
    line = FakeLine([0.011, -0.003, 0.027, 0.0185], lsb=-4e-3)
    with pytest.raises(samplerbench.BenchError):
        samplerbench.calibrate(line)


def test_subcircuit_parameters_reach_the_devices():
    cells = samplerbench.read_cells((CASES / "cells_params.sp").read_text())
    lines = [" ".join(words) for words in samplerbench.flatten(cells, "pair", "top", ["a", "b", "vdd", "vss"],
                                                               {"size": "3"})]
    assert "Ntop_one_p top_mid a vdd vdd pmos_lvt l=20n nfin={2*((3))}" in lines
    assert "Ntop_one_n top_mid a vss vss nmos_lvt l=20n nfin={((3))}" in lines
    # the default where the instance gives none
    assert "Ntop_two_n b top_mid vss vss nmos_lvt l=20n nfin={(1)}" in lines
    with pytest.raises(samplerbench.BenchError, match="no parameter"):
        samplerbench.flatten(cells, "pair", "top", ["a", "b", "vdd", "vss"], {"width": "1"})
