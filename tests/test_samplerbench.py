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
    lines = samplerbench.seeded_instances([("one", elements)], 7)
    values = np.array([float(line.split("delvtrand=")[1]) for line in lines[:-1]])
    assert lines[-1] == "Rx a b 1k"
    assert np.std(values) == pytest.approx(8e-3, rel=0.05)
    assert abs(np.mean(values)) < 0.5e-3
    # fixed seeds: the same draw again, a different one for another seed, none without a seed
    assert samplerbench.seeded_instances([("one", elements)], 7) == lines
    assert samplerbench.seeded_instances([("one", elements)], 8) != lines
    assert not any("delvtrand" in line for line in samplerbench.seeded_instances([("one", elements)], None))


def test_each_instance_draws_on_its_own():
    device = ["N0", "d", "g", "s", "b", "nmos_lvt", "nfin=1"]
    first = samplerbench.seeded_instances([("a", [device]), ("b", [device, device])], 3)
    grown = samplerbench.seeded_instances([("a", [device, device, device]), ("b", [device, device])], 3)
    # a block that gains devices leaves the next block's draws as they were
    assert first[1:] == grown[3:]
    assert first[0] == grown[0]
    # the two instances of one cell draw differently
    assert first[1] != first[0]


def bit_values(vdd=0.7):
    """Each code's seven bits from the B-sources' expressions, evaluated here."""
    import math
    sources = samplerbench.code_bits("codet", vdd)
    found = {}
    for code in samplerbench.CODES:
        bits = {}
        for source in sources:
            name = source.split()[0]
            expression = source.split("v = ", 1)[1].replace("v(codet)", f"({int(code)})")
            value = eval(expression, {"floor": math.floor, "abs": abs, "sgn": lambda x: float(np.sign(x))})
            bits[int(name[-1])] = value / vdd
        found[int(code)] = bits
    return found


def test_code_bits_are_sign_and_magnitude():
    found = bit_values()
    for code, bits in found.items():
        magnitude = abs(code)
        assert bits[6] == (1 if code > 0 else 0), code
        for bit in range(6):
            assert bits[bit] == (magnitude >> bit) & 1, (code, bit)
    assert found[37] == {6: 1, 0: 1, 1: 0, 2: 1, 3: 0, 4: 0, 5: 1}
    assert found[-37] == {6: 0, 0: 1, 1: 0, 2: 1, 3: 0, 4: 0, 5: 1}


def test_the_sweep_must_cover_every_code_on_a_falling_line():
    codes = samplerbench.CODES
    line = 0.02 - 4e-3 * codes
    tables = samplerbench.tables_from_sweep(codes, [line, line + 0.01])
    assert tables["t"][0] == pytest.approx(0.02 + 4e-3 * 63)
    with pytest.raises(samplerbench.BenchError, match="points"):
        samplerbench.tables_from_sweep(codes[:-1], [line[:-1], line[:-1]])
    with pytest.raises(samplerbench.BenchError, match="does not fall"):
        samplerbench.tables_from_sweep(codes, [line, -line])
    with pytest.raises(samplerbench.BenchError, match="lines"):
        samplerbench.tables_from_sweep(codes, [line])


def test_the_line_is_carried_on_to_where_the_samplers_take_it():
    # a line rising 0.1 mV a ps, read 11.5 and 10.5 ps before the edge, reaches the samplers 10 ps after it
    volts, spread = samplerbench.sampled_line(0.0100, 0.0101)
    assert volts == pytest.approx(0.0101 + 20.5 * 1e-4)
    assert spread == pytest.approx(1.2e-3)
    volts, spread = samplerbench.sampled_line(0.0101, 0.0100)
    assert volts == pytest.approx(0.0100 - 20.5 * 1e-4)
    assert spread == pytest.approx(1.2e-3)
    assert samplerbench.sampled_line(0.005, 0.005) == (pytest.approx(0.005), 0.0)


# rx_offcal's searches answered from the probes

def table(start, lsb, wide=None):
    """A line falling by lsb a code, with the step onto code wide[0] wider by wide[1]."""
    codes = samplerbench.CODES
    values = start - lsb * codes
    if wide:
        values = values - np.where(codes >= wide[0], wide[1], 0.0)
    return values


class FakeBench:
    """Two lines from their tables, moved by the nudge through a gain, and samplers whose thresholds move
    by step volts as rx_offcal's port moves rx_sampler's trip."""

    def __init__(self, zeros, tables=None, step=7.5e-3, gain=3.7e3):
        self.zeros = list(zeros)
        self.tables = tables or {"t": table(0.02, 4e-3), "e": table(-0.013, 4.4e-3)}
        self.step, self.gain = step, gain
        self.probes = 0

    def threshold(self, index, trim):
        return self.zeros[index] + self.step * offcal.trip_steps(offcal.port_bits(trim))

    def line(self, line, code, nudge=0.0):
        return self.tables[line][code + 63] - self.gain * nudge

    def settle(self, codes):
        return {line: self.line(line, codes[line]) for line in samplerbench.LINES}, 0.004

    def probe(self, codes, nudges, trims, aimed=None):
        self.probes += 1
        volts = {line: self.line(line, codes[line], nudges[line]) for line in samplerbench.LINES}
        decisions = [volts[line] > self.threshold(index, trims[index])
                     for index, line in enumerate(samplerbench.SAMPLER_LINES)]
        return samplerbench.Reading(decisions, volts, {line: 0.0 for line in samplerbench.LINES})


def direct(bench, index):
    """rx_offcal's answer for one sampler on the settled line."""
    line = samplerbench.SAMPLER_LINES[index]
    return lambda code, trim: offcal.DECISIONS if bench.line(line, code) > bench.threshold(index, trim) else 0


ZEROS = [0.011, -0.003, 0.027, 0.0185, 0.009, -0.021]
# the unseeded lines, against which the seeded ones are estimated where no probe has been
NOMINAL = {"t": table(0.0, 4.2e-3), "e": table(0.0, 4.2e-3)}


@pytest.mark.parametrize("zeros", [ZEROS, ZEROS[3::-1] + ZEROS[:3:-1]])
def test_calibration_gives_rx_offcals_answers_and_fine_brackets(zeros):
    bench = FakeBench(zeros)
    result = samplerbench.calibrate(bench, NOMINAL)
    lines = samplerbench.SAMPLER_LINES

    expected = [offcal.run_alone(offcal.trip_search(), direct(bench, index))[0] for index in range(6)]
    assert result["trips"] == expected

    # rx_offcal's whole calibration on the same samplers, T2's and E's in its port order, with T1's
    # and T0's on a line of their own
    port = {0: 0, 1: 1, 2: 2, 3: 3, 12: 4, 13: 5}
    other = FakeBench([0.0] * 6)

    def measure(sampler, code, trim):
        if sampler in port:
            return direct(bench, port[sampler])(code, trim)
        return direct(other, 0)(code, trim)

    whole = offcal.calibrate(measure)
    assert result["offsets"] == {"t": whole.offsets[0], "e": whole.offsets[3]}
    assert result["trims"] == [whole.trims[sampler] for sampler in port]
    assert result["e_target"] == offcal.error_target(result["reaches"])
    assert result["reaches"] == [[offcal.run_alone(offcal.trip_search(trim), direct(bench, index))[0]
                                  for trim in (-6, 6)] for index in (4, 5)]
    assert result["trimmed_trips"] == [offcal.run_alone(offcal.trip_search(trim), direct(bench, index))[0]
                                       for index, trim in enumerate(result["trims"])]
    # E's samplers are trimmed toward E's code 0, not toward the median of their trips
    assert result["offsets"]["e"] == offcal.error_offset(result["trimmed_trips"][4:])
    trims = result["trims"]

    # every threshold a figure reads lies inside its bracket, at most 0.5 mV wide after trim and one
    # code's step before it
    for index in range(6):
        for (middle, width), trim, most in ((result["raw"][index], 0, 0.0045),
                                            (result["trimmed"][index], trims[index], 0.0005)):
            assert width <= most + 1e-12
            assert middle == pytest.approx(bench.threshold(index, trim), abs=width / 2 + 1e-9)
    # every settled line the bench learnt is the line's own
    knowledge = result["knowledge"]
    for line in samplerbench.LINES:
        for code, volts in knowledge.known[line].items():
            assert volts == pytest.approx(bench.line(line, code))
    # each sampler's offset is its threshold less its own line at the code where it was trimmed
    assert result["trim_codes"] == {"t": result["offsets"]["t"], "e": result["e_target"]}
    result["known"] = knowledge.known
    offsets = samplerbench.seed_offsets(result)
    for index, line in enumerate(lines):
        code = result["trim_codes"][line]
        for stage, trim in (("raw", 0), ("trimmed", trims[index])):
            width = offsets[f"{stage}_widths"][index]
            assert offsets[stage]["errors"][index] == pytest.approx(
                bench.threshold(index, trim) - bench.line(line, code), abs=width / 2 + 1e-9)
    # far fewer probes than rx_offcal's 43 a sampler
    assert result["probes"] == bench.probes
    assert result["probes"] < 80


def test_every_code_that_training_reads_is_settled_on_the_seeded_line():
    # the threshold line's step runs 12 % long and the error line's 8 % short of the unseeded 4.2 mV
    tables = {"t": table(0.015, 4.7e-3), "e": table(-0.02, 3.86e-3)}
    bench = FakeBench(ZEROS, tables=tables)
    place = placement()
    result = samplerbench.calibrate(bench, NOMINAL)
    knowledge = result.pop("knowledge")
    assert samplerbench.settle_placements(bench, knowledge, {"long": place}, result) == 0.004
    assert not any(samplerbench.needed_codes({"long": place}, result, knowledge).values())
    result["deviation"] = {line: knowledge.deviation(line) for line in samplerbench.LINES}
    result["ctle"] = 0.004
    found = samplerbench.seed_figures(place, result, {**NOMINAL, "ctle": 0.0})

    # the same training on the lines' true deviations from the unseeded ones
    true = {line: tables[line] - NOMINAL[line] for line in samplerbench.LINES}
    trips = {"t": [middle for middle, _ in result["trimmed"][:4]], "e": [middle for middle, _ in result["trimmed"][4:]]}
    expected = samplerbench.training(place, trips, true, result["offsets"])
    assert (found["placed"]["t2"], found["placed"]["e"]) == (expected["t2"], expected["e"])
    assert found["placed"]["errors"] == pytest.approx(expected["errors"], abs=1e-9)
    against = samplerbench.calibrated(place, trips, true, result["offsets"])
    assert found["calibrated"]["t2"] == against["t2"]
    assert found["calibrated"]["errors"] == pytest.approx(against["errors"], abs=1e-9)
    assert found["carried"]["ctle"] == pytest.approx(0.004)


def test_a_wide_code_step_gets_its_fine_bracket_from_the_nudge():
    # codes 5 and 6 lie 12 mV apart on the threshold line, and its samplers trip inside that step
    tables = {"t": table(0.02, 4e-3, wide=(6, 0.008)), "e": table(-0.013, 4.4e-3)}
    bench = FakeBench([-0.003, -0.006, -0.009, -0.0045, 0.009, -0.021], tables=tables)
    result = samplerbench.calibrate(bench, NOMINAL)
    for index in range(4):
        for (middle, width), trim, most in ((result["raw"][index], 0, 0.0045),
                                            (result["trimmed"][index], result["trims"][index], 0.0005)):
            assert width <= most + 1e-12
            assert middle == pytest.approx(bench.threshold(index, trim), abs=width / 2 + 1e-9)


def test_a_sampler_beyond_reach_fails():
    with pytest.raises(samplerbench.BenchError):
        samplerbench.calibrate(FakeBench([0.011, -0.003, 0.027, 0.9, 0.009, -0.021]), NOMINAL)


def test_knowledge_refuses_a_garbled_table_and_conflicting_decisions():
    with pytest.raises(samplerbench.BenchError, match="one a code"):
        samplerbench.Knowledge({"t": np.zeros(10), "e": np.zeros(127)})
    knowledge = samplerbench.Knowledge({"t": table(0.02, 4e-3), "e": table(0.0, 4e-3)})
    knowledge.record(0, 0, 0.010, 0.0, True)
    with pytest.raises(samplerbench.BenchError, match="read 0"):
        knowledge.record(0, 0, 0.012, 0.0, False)


def test_a_decision_at_one_trim_answers_the_trims_beyond_it():
    knowledge = samplerbench.Knowledge({"t": table(0.0, 4e-3), "e": table(0.0, 4e-3)})
    for code in (-1, 0):
        knowledge.learn("t", code, -4e-3 * code)
    # read 1 at trim -2 with the line at 0: the threshold lies lower there and at every higher trim
    knowledge.record(0, -2, 0.0, 0.0, True)
    assert knowledge.answer(0, 3, -1) is True
    assert knowledge.answer(0, -3, -1) is None
    knowledge.record(0, 1, 0.004, 0.0, False)
    assert knowledge.answer(0, -4, 0) is False
    assert knowledge.answer(0, 2, 0) is None


def test_a_code_not_probed_is_estimated_with_its_doubt():
    knowledge = samplerbench.Knowledge({"t": table(0.0, 4e-3), "e": table(0.0, 4e-3)})
    assert knowledge.settled("t", 3)[1] == np.inf
    knowledge.learn("t", 0, 0.010)
    knowledge.learn("t", 10, -0.035)
    assert knowledge.settled("t", 10) == (-0.035, 0.0)
    # code 2 from code 0 by two unseeded steps, code 9 from code 10 by one
    volts, doubt = knowledge.settled("t", 2)
    assert volts == pytest.approx(0.002)
    assert doubt == pytest.approx(samplerbench.STEP_DOUBT * 0.008 + samplerbench.CARRY_DOUBT_V)
    assert knowledge.settled("t", 9)[0] == pytest.approx(-0.031)
    assert knowledge.deviation("t")[10 + 63] == pytest.approx(-0.035 + 0.040)


def test_a_bracket_answers_only_at_a_simulated_line():
    knowledge = samplerbench.Knowledge({"t": table(0.0, 4e-3), "e": table(0.0, 4e-3)})
    knowledge.learn("t", 10, -0.035)
    knowledge.record(0, 0, 0.004, 0.0, False)
    # code 9 is estimated at -31 mV, well below the bracket, but no answer rests on an estimate (RC5)
    assert knowledge.answer(0, 0, 9) is None
    assert knowledge.worth_settling(0, 0, 9)
    assert not knowledge.worth_settling(0, 0, -1)
    assert not knowledge.worth_settling(0, 0, 10)
    # once simulated, the seeded line answers, and here it lies above the bracket
    knowledge.learn("t", 9, 0.006)
    assert knowledge.answer(0, 0, 9) is None
    knowledge.learn("t", 8, 0.0037)
    assert knowledge.answer(0, 0, 8) is False
    assert knowledge.answer(0, 0, 10) is False


class LyingBench(FakeBench):
    """A seeded threshold line that runs 7 mV above the unseeded one from code 1 up, counting operating points."""

    def __init__(self, zeros):
        tables = {"t": table(0.02, 4e-3) + np.where(samplerbench.CODES >= 1, 0.007, 0.0), "e": table(-0.013, 4.4e-3)}
        super().__init__(zeros, tables=tables)
        self.settles = []

    def settle(self, codes):
        self.settles.append(dict(codes))
        return super().settle(codes)


def test_every_answer_rests_on_a_simulated_line():
    bench = LyingBench(ZEROS)
    result = samplerbench.calibrate(bench, NOMINAL)
    knowledge = result["knowledge"]
    # every code that a search was answered at without a probe was settled by an operating point first
    assert result["settles"] == len(bench.settles) > 0
    for line in samplerbench.LINES:
        for code, volts in knowledge.known[line].items():
            assert volts == pytest.approx(bench.line(line, code))
    expected = [offcal.run_alone(offcal.trip_search(), direct(bench, index))[0] for index in range(4)]
    assert result["trips"][:4] == expected


def test_contiguous_run():
    assert samplerbench.contiguous([-7, -6, -5, 2, 3], -6) == [-7, -6, -5]
    assert samplerbench.contiguous([-7, -6, -5, 2, 3], 3) == [2, 3]
    with pytest.raises(samplerbench.BenchError):
        samplerbench.contiguous([1, 2], 5)


# where training places the lines

LSB = 4e-3


def placement(top=0.200, bottom=-0.200):
    from annexq import frontfit
    offsets = -LSB * samplerbench.CODES.astype(float)
    codes = frontfit.place_codes(frontfit.code_for(top, offsets), frontfit.code_for(bottom, offsets))
    volts = {name: frontfit.line_volts(code, offsets) for name, code in codes.items()}
    return samplerbench.Placement("long", 3, codes, volts, offsets, top, bottom)


def flat(value=0.0):
    return np.full(samplerbench.CODES.shape, value)


def test_an_unseeded_part_lands_on_the_models_lines():
    place = placement()
    placed = samplerbench.training(place, {"t": [0.0] * 4, "e": [0.0] * 2}, {"t": flat(), "e": flat()},
                                   {"t": 0, "e": 0})
    assert place.codes == {"t2": 33, "t1": 0, "t0": -33, "e": 50}
    assert placed["t2"] == 33 and placed["e"] == 50 and placed["e_low"] == -50
    assert placed["errors"] == pytest.approx([0.0] * 6, abs=1e-12)


def test_an_unseeded_part_gets_the_model_benchs_codes():
    from annexq import frontfit, lane, modelbench, prbs
    from test_frontfit import sweeps
    from test_lane_steps import COUNT, TAU, symbol_wave

    # a channel with equal pre- and post-cursors, through the model bench's own channel build
    count = lane.LEAD_SYMBOLS + COUNT + 12
    sent = np.tile(prbs.lane_pattern(), 6)[:count]
    received = 0.06 * sent + 0.008 * np.concatenate([[0], sent[:-1]]) + 0.008 * np.concatenate([sent[1:], [0]])
    t = np.arange(0, (count + 6) * lane.UI, 0.5e-12)
    line = symbol_wave(received, t, TAU)
    channel, _ = modelbench.build_channel(frontfit.Front(t, line, line, np.zeros_like(t), sent), 3, sweeps(),
                                          samplerbench.E_PHASES_UI)
    place = samplerbench.placement_of("long", channel)
    placed = samplerbench.training(place, {"t": [0.0] * 4, "e": [0.0] * 2}, {"t": flat(), "e": flat()},
                                   {"t": 0, "e": 0})
    assert (placed["t2"], placed["e"]) == (channel.codes["t2"], channel.codes["e"])
    assert placed["errors"] == pytest.approx([0.0] * 6, abs=1e-12)


def test_trips_and_line_deviations_move_the_thresholds_with_their_signs():
    place = placement()
    trips = {"t": [0.003, -0.001, 0.0, 0.0005], "e": [0.0, 0.0]}
    deviation = {"t": flat(0.002), "e": flat()}
    placed = samplerbench.training(place, trips, deviation, {"t": 0, "e": 0})
    # a trip 3 mV high and a line 2 mV high: the signal crosses 1 mV above the model's threshold
    assert placed["errors"][:4] == pytest.approx([0.001, -0.003, -0.002, -0.0015])
    assert placed["t2"] == 33


def test_an_error_line_offset_moves_t2_unless_its_register_holds_it():
    place = placement()
    # E's samplers trip two codes high, so E meets each level two codes early
    trips = {"t": [0.0] * 4, "e": [2 * LSB, 2 * LSB]}
    deviation = {"t": flat(), "e": flat()}
    alone = samplerbench.training(place, trips, deviation, {"t": 0, "e": 0})
    assert (alone["e"], alone["e_low"], alone["t2"]) == (48, -52, 31)
    assert alone["errors"][:4] == pytest.approx([-2 * LSB] * 4)
    # E's own threshold still sits on the level
    assert alone["errors"][4:] == pytest.approx([0.0, 0.0], abs=1e-12)
    held = samplerbench.training(place, trips, deviation, {"t": 0, "e": -2})
    assert held["t2"] == 33
    assert held["errors"][:4] == pytest.approx([0.0] * 4, abs=1e-12)


def test_the_threshold_lines_register_takes_out_its_offset():
    place = placement()
    # the threshold line sits three codes high, so rx_offcal finds its trips three codes late
    deviation = {"t": flat(3 * LSB), "e": flat()}
    trips = {"t": [0.0] * 4, "e": [0.0, 0.0]}
    held = samplerbench.training(place, trips, deviation, {"t": 3, "e": 0})
    assert held["t2"] == 36
    assert held["errors"][:4] == pytest.approx([0.0] * 4, abs=1e-12)
    alone = samplerbench.training(place, trips, deviation, {"t": 0, "e": 0})
    assert alone["errors"][:4] == pytest.approx([-3 * LSB] * 4)


def test_levels_round_once_as_the_logic_does():
    from annexq import frontfit
    # dLev 50 and dLow -51 put T2 at 33.17 codes, which rounding mid and third first made 34
    assert samplerbench.levels(50, -51) == (0, 34, 531)
    assert samplerbench.place(0, 531) == 33
    assert samplerbench.levels(51, -50) == (1, 34, 547)
    assert samplerbench.place(16 * 3, 531) == 36
    assert samplerbench.place(-16 * 100, 531) == -63
    for dlev in range(30, 63, 3):
        for dlow in range(-63, -30, 4):
            assert samplerbench.place(0, samplerbench.levels(dlev, dlow)[2]) == frontfit.place_codes(dlev, dlow)["t2"]


def test_the_error_line_past_full_scale_counts_the_codes_beyond():
    place = placement(top=0.262)
    trips = {"t": [0.0] * 4, "e": [0.006, 0.006]}
    placed = samplerbench.training(place, trips, {"t": flat(), "e": flat()}, {"t": 0, "e": 0})
    assert placed["e"] == 63
    # 0.262 V on a line whose samplers trip 6 mV high needs code 64
    assert placed["e_fraction"] == pytest.approx(64.0)
    low = samplerbench.training(placement(top=0.250), trips, {"t": flat(), "e": flat()}, {"t": 0, "e": 0})
    assert (low["e"], low["e_fraction"]) == (61, 61.0)


def test_a_line_half_a_code_high_dithers_to_a_relation_of_minus_half_a_code():
    # the line's threshold at code c is 4 mV c + 2 mV and E's at level L is 4 mV L, read in 0.1 mV
    def count(code, level):
        return int(round((4.0 * level - (4.0 * code + 2.0)) * 10))

    relation, range_error, visited = samplerbench.line_calibration(0, 50, 17, 17, count)
    assert relation == -8
    assert not range_error
    # 2 windows at the outer point before the turn, 8 after it, and as many at the inner point
    assert len(visited) == 20
    assert {level for _, level in visited} == {50, 17}
    assert {code for code, _ in visited} == {49, 50, 16, 17}
    # a line half a code low the other way
    relation, _, _ = samplerbench.line_calibration(0, 50, 17, 17,
                                                   lambda code, level: int(round((4.0 * level - (4.0 * code - 2.0)) * 10)))
    assert relation == 8


def test_the_walk_starts_from_the_relation_and_tracks_a_far_line():
    # a line 6 codes low starts at the offset register's relation and walks the rest
    def count(code, level):
        return int(round((4.0 * level - 4.0 * (code - 6)) * 10))

    relation, _, visited = samplerbench.line_calibration(16 * 2, 50, 17, 17, count)
    assert relation == 16 * 6
    assert visited[0] == (52, 50)
    assert visited[4] == (56, 50)


def test_a_line_beyond_reach_brings_e_in_and_raises_range_error():
    # the line's threshold tops out at 63 x 2.8 mV = 176 mV, under E's 4.4 mV x 50 = 220 mV
    def count(code, level):
        return int(round((4.4 * level - 2.8 * code) * 10))

    relation, range_error, visited = samplerbench.line_calibration(0, 50, 17, 17, count)
    assert range_error
    # E comes in by at most a quarter of a third, 8 codes here
    assert min(level for code, level in visited if code == 63) == 42
    assert samplerbench.line_calibration(0, 50, 17, 40, count)[1] is False


@pytest.mark.parametrize("step, before, after", [(3.6e-3, 33, 37), (4.4e-3, 33, 30)])
def test_the_calibration_against_e_takes_out_t2s_step_error(step, before, after):
    place = placement()
    # the threshold line steps 3.6 or 4.4 mV a code against E's 4 mV, so T2 in E's codes lands off
    deviation = {"t": (LSB - step) * samplerbench.CODES, "e": flat()}
    trips = {"t": [0.0] * 4, "e": [0.0, 0.0]}
    placed = samplerbench.training(place, trips, deviation, {"t": 0, "e": 0})
    assert placed["t2"] == before
    assert placed["errors"][0] == pytest.approx(step * before - LSB * 33)
    found = samplerbench.calibrated(place, trips, deviation, {"t": 0, "e": 0})
    assert found["t2"] == after
    assert not found["range_error"]
    # E's threshold at T2's level, 33.31 codes of 4 mV, within half a step
    assert abs(step * after - LSB * 533 / 16) < step / 2
    assert found["errors"][4:] == pytest.approx(placed["errors"][4:])


def test_only_t2s_samplers_on_es_phases_take_part():
    place = placement()
    # T2's odd samplers 19 mV high leave it where it was, its even ones put it 4.75 codes lower
    trips = {"t": [0.0, 0.019, 0.0, 0.019], "e": [0.0, 0.0]}
    found = samplerbench.calibrated(place, trips, {"t": flat(), "e": flat()}, {"t": 0, "e": 0})
    assert found["t2"] == 33
    moved = samplerbench.calibrated(place, {"t": [0.019, 0.0, 0.019, 0.0], "e": [0.0, 0.0]},
                                    {"t": flat(), "e": flat()}, {"t": 0, "e": 0})
    assert moved["t2"] == 29
    assert moved["relation"] == -72


def test_disagreement_counts_the_lines_ones_less_es():
    samples = np.linspace(-1.0, 1.0, 2001)
    assert samplerbench.disagreement([0.0005, 0.1005], [0.0505, 0.0505], samples) == 0
    assert samplerbench.disagreement([-0.0995, -0.0995], [0.0005, 0.1005], samples) == 300
    assert samplerbench.disagreement([0.0005, 0.1005], [-0.0995, -0.0995], samples) == -300
    with pytest.raises(samplerbench.BenchError):
        samplerbench.disagreement([0.0], [0.0], [])
    with pytest.raises(samplerbench.BenchError):
        samplerbench.disagreement([0.0, 0.1], [0.0], samples)


def offsets(raw, trimmed, width=0.001):
    return {"raw": {"errors": raw}, "trimmed": {"errors": trimmed},
            "raw_widths": [width] * len(raw), "trimmed_widths": [width] * len(trimmed)}


def placed(uncalibrated, calibrated, width=0.001, fraction=0.0):
    return {"placed": {"errors": uncalibrated, "e_fraction": fraction}, "calibrated": {"errors": calibrated},
            "placed_widths": [width] * len(uncalibrated), "calibrated_widths": [width] * len(calibrated)}


def test_summary_takes_the_largest_reach_over_seeds_in_either_order():
    first = (offsets([0.010, -0.031, 0, 0, 0, 0], [0.001, 0, 0, 0, -0.003, 0]),
             placed([0.002, -0.004, 0, 0, 0, 0], [0.001, 0, 0, 0, -0.003, 0]))
    second = (offsets([0.020, 0.005, 0, 0, 0, 0], [0, 0.0025, 0, 0, 0, 0.001], width=0.004),
              placed([-0.0065, 0.001, 0, 0, 0, 0], [0, 0.0095, 0, 0, 0, 0.001], width=0.004))
    for seeds in ([first, second], [second, first]):
        found = samplerbench.summary([seed[0] for seed in seeds], [seed[1] for seed in seeds])
        assert found["offset_raw_estimate_mv"] == pytest.approx(31.0)
        assert found["offset_raw_mv"] == pytest.approx(31.5)
        # the row's figure is after trim against each sampler's own line
        assert found["offset_trimmed_estimate_mv"] == pytest.approx(3.0)
        assert found["offset_trimmed_mv"] == pytest.approx(4.5)
        # training's placement, T2 calibrated against E, and before the calibration
        assert found["placement_estimate_mv"] == pytest.approx(9.5)
        assert found["placement_mv"] == pytest.approx(11.5)
        assert found["placement_uncalibrated_estimate_mv"] == pytest.approx(6.5)
        assert found["placement_uncalibrated_mv"] == pytest.approx(8.5)
        # without the placement, as at tt and ff in CI, only the offsets
        assert set(samplerbench.summary([seed[0] for seed in seeds])) == {
            "offset_raw_mv", "offset_raw_estimate_mv", "offset_trimmed_mv", "offset_trimmed_estimate_mv"}
    with pytest.raises(samplerbench.BenchError):
        samplerbench.summary([])
    with pytest.raises(samplerbench.BenchError, match="placed"):
        samplerbench.summary([first[0], second[0]], [first[1]])


def test_e_margin_is_the_fewest_codes_left_over_seeds():
    seeds = [{"placed": {"e_fraction": 57.0}}, {"placed": {"e_fraction": 60.5}}]
    assert samplerbench.e_margin(seeds) == pytest.approx(2.5)
    assert samplerbench.e_margin(seeds[::-1]) == pytest.approx(2.5)
    with pytest.raises(samplerbench.BenchError):
        samplerbench.e_margin([])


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


# first guesses for the operating points

def test_nodesets_leave_out_ground_and_the_nodes_that_sources_drive():
    deck = "\n".join(["* title", ".include header.spice", "Vdd vdd 0 0.7", "Bcodet6 codet6s 0 v = 0.7*u(v(codet))",
                      "Rtd6 codet6s td6 5000", "Nlvlt_a tp td6 vss vss nmos_lvt l=20n nfin=2",
                      "+ delvtrand=1e-3", "Inudget tp tn dc 0", "Cw_tn tn vss {1f*wire}", ".end"])
    assert samplerbench.deck_nodes(deck) == ["td6", "tn", "tp", "vss"]


@pytest.mark.parametrize("node, found", [
    ("lvlt_nandx0", (("line", "t"), "lvl@_nandx0")), ("lvle_nandx0", (("line", "e"), "lvl@_nandx0")),
    ("tp", (("line", "t"), "@p")), ("en", (("line", "e"), "@n")), ("ed3", (("line", "e"), "@d3")),
    ("s2_xp", (("sampler", 2), "s@_xp")), ("s1t1", (("sampler", 1), "s@t1")), ("q4pb", (("sampler", 4), "q@pb")),
    ("ck5", (("sampler", 5), "ck@")), ("ck6", (("common", None), "ck6")), ("td7", (("common", None), "td7")),
    ("bias_pb", (("common", None), "bias_pb")), ("ctp", (("common", None), "ctp"))])
def test_each_node_has_its_owner(node, found):
    assert samplerbench.owner(node) == found


def full_guesses(common=None):
    lines = {int(code): {"lvl@_a": float(code), "@p": 0.3} for code in samplerbench.CODES}
    samplers = {trim: {"s@_b": float(trim)} for trim in samplerbench.TRIMS}
    return samplerbench.Guesses(common or {"ctp": 0.4}, lines, samplers)


def test_a_guess_puts_each_line_at_its_code_and_each_sampler_at_its_trim():
    found = full_guesses().nodeset({"t": 5, "e": -3}, [1, 2, -3, 4, -7, 7])
    assert found == {"ctp": 0.4, "lvlt_a": 5.0, "tp": 0.3, "lvle_a": -3.0, "ep": 0.3, "s0_b": 1.0, "s1_b": 2.0,
                     "s2_b": -3.0, "s3_b": 4.0, "s4_b": -7.0, "s5_b": 7.0}
    swapped = full_guesses().nodeset({"t": -3, "e": 5}, [7, -7, 4, -3, 2, 1])
    assert swapped["lvlt_a"] == -3.0 and swapped["lvle_a"] == 5.0
    assert swapped["s0_b"] == 7.0 and swapped["s5_b"] == 1.0


def test_guesses_without_every_code_and_trim_fail():
    lines = {int(code): {} for code in samplerbench.CODES if code != 17}
    with pytest.raises(samplerbench.BenchError, match="17"):
        samplerbench.Guesses({}, lines, {trim: {} for trim in samplerbench.TRIMS})
    lines[17] = {}
    with pytest.raises(samplerbench.BenchError, match="trim 7"):
        samplerbench.Guesses({}, lines, {trim: {} for trim in samplerbench.TRIMS if trim != 7})


def test_guesses_take_each_code_from_the_line_that_swept_it():
    # the threshold line sweeps -63 to 0 and the error line 0 to 63 at the same points
    points = {int(code): index for index, code in enumerate(range(-63, 1))}
    sweep = {"lvlt_a": np.arange(-63, 1) * 1.0, "lvle_a": np.arange(0, 64) * 1.0 + 0.5,
             "tp": np.full(64, 0.25), "ep": np.full(64, 0.75)}
    operating_points = [{**{f"s{index}_b": 10.0 * (index + 1) + group for index in range(6)}, "ctp": 0.4}
                        for group in range(3)]
    nodes = ["ctp", "ep", "lvle_a", "lvlt_a", *(f"s{index}_b" for index in range(6)), "tp"]
    guesses = samplerbench.guesses_from(nodes, sweep, points, operating_points)
    assert guesses.lines[-40] == {"lvl@_a": -40.0, "@p": 0.25}
    assert guesses.lines[40] == {"lvl@_a": 40.5, "@p": 0.75}
    assert guesses.lines[0] == {"lvl@_a": 0.0, "@p": 0.25}
    # sampler 0 held trims -7, -1 and 5, sampler 5 held -2, 4 and 0
    assert guesses.samplers[-7] == {"s@_b": 10.0} and guesses.samplers[5] == {"s@_b": 12.0}
    assert guesses.samplers[-2] == {"s@_b": 60.0} and guesses.samplers[4] == {"s@_b": 61.0}
    assert guesses.common == {"ctp": 0.4}


class FakeSession:
    def __init__(self, workdir, output=""):
        self.workdir, self.output, self.commands = Path(workdir), output, []

    def command(self, text, timeout=120):
        self.commands.append(text)
        return self.output if text.startswith("op") else ""


def test_every_probe_loads_the_deck_with_its_own_nodesets(tmp_path):
    session = FakeSession(tmp_path)
    deck = "* seed 1\nVdd vdd 0 0.7\n.end\n"
    bench = samplerbench.SeedBench(session, 0.7, deck, full_guesses())
    bench.apply({"t": 5, "e": -3}, {"t": 0.0, "e": 1e-6}, [0, 0, 0, 0, 0, -1])
    written = (tmp_path / "probe.sp").read_text()
    assert written.startswith("* seed 1\nVdd vdd 0 0.7\n.nodeset ") and written.endswith("\n.end\n")
    cards = " ".join(line for line in written.splitlines() if line.startswith(".nodeset"))
    assert "v(lvlt_a)=5 " in cards + " " and "v(lvle_a)=-3" in cards and "v(s5_b)=-1" in cards
    assert session.commands[-8:-5] == ["remcirc", "source probe.sp", "save " + " ".join(bench.saves)]
    # every source starts from zero in the loaded deck, so only the ones away from it are altered
    altered = [text for text in session.commands if text.startswith("alter")]
    assert altered == ["alter vcodet dc = 5", "alter vcodees dc = -3", "alter inudgee dc = 1e-06",
                       "alter vs5t0 dc = 0.7", "alter vs5t3 dc = 0.7"]


def test_an_operating_point_missing_a_node_fails(tmp_path):
    session = FakeSession(tmp_path, "a = 1.0\nb = 2.5e-01\n")
    bench = samplerbench.SeedBench(session, 0.7)
    assert bench.operating_point(["a", "b"]) == {"a": 1.0, "b": 0.25}
    with pytest.raises(samplerbench.BenchError, match="1 nodes, c first"):
        bench.operating_point(["a", "b", "c"])
    session.output = "a = 1.0\nb = garbled\n"
    with pytest.raises(samplerbench.BenchError, match="b first"):
        bench.operating_point(["a", "b"])


class SettleBench:
    def __init__(self):
        self.settled = []

    def settle(self, codes):
        self.settled.append(dict(codes))
        return {line: -0.004 * codes[line] for line in samplerbench.LINES}, 0.002


def test_training_codes_settle_over_as_many_rounds_as_they_take(monkeypatch):
    # E's estimated code walks up one code a round, eleven rounds in all
    knowledge = samplerbench.Knowledge(NOMINAL)

    def walking(placements, result, known):
        wanted = next((code for code in range(30, 41) if code not in known.known["e"]), None)
        return {"t": [], "e": [] if wanted is None else [wanted]}

    monkeypatch.setattr(samplerbench, "needed_codes", walking)
    bench = SettleBench()
    assert samplerbench.settle_placements(bench, knowledge, {}, {}) == 0.002
    assert [codes["e"] for codes in bench.settled] == [0, *range(30, 41)]
    assert knowledge.known["e"][40] == pytest.approx(-0.16)

    # a code that never settles stops the seed
    monkeypatch.setattr(samplerbench, "needed_codes", lambda *_: {"t": [5], "e": []})
    with pytest.raises(samplerbench.BenchError, match="did not settle"):
        samplerbench.settle_placements(SettleBench(), samplerbench.Knowledge(NOMINAL), {}, {})


class SweepSession(FakeSession):
    """Writes the nominal sweep's files as ngspice would: the threshold line at code c and the error
    line at c + 63 fall by 4 mV a code from 1 mV and 2 mV, and a node holds its point's number plus 100."""

    def __init__(self, workdir, points=64):
        super().__init__(workdir)
        self.points = points

    def command(self, text, timeout=120):
        super().command(text, timeout)
        words = text.split()
        if words[0] != "wrdata":
            return ""
        codes = np.arange(-63, -63 + self.points)
        columns = []
        for name in words[2:]:
            if name == "v(tp)-v(tn)":
                columns.append(0.001 - 0.004 * codes)
            elif name == "v(ep)-v(en)":
                columns.append(0.002 - 0.004 * (codes + 63))
            elif name == "v(ctp)-v(ctn)":
                columns.append(np.full(codes.size, 0.003))
            else:
                columns.append(codes + 163.0)
        rows = ["v-sweep " + " ".join(words[2:])]
        rows += [" ".join(f"{value:.9g}" for value in (code, *row)) for code, *row in zip(codes, *columns)]
        (self.workdir / words[1]).write_text("\n".join(rows) + "\n")
        return ""


def test_the_nominal_sweep_takes_each_code_from_the_line_that_reached_it(tmp_path):
    bench = samplerbench.SeedBench(SweepSession(tmp_path), 0.7)
    nodes = [f"n{index}" for index in range(70)]
    tables, points, voltages = bench.tables(tmp_path, nodes)
    for line in samplerbench.LINES:
        assert tables[line][63 - 10] == pytest.approx(0.041)
        assert tables[line][63] == pytest.approx(0.001)
        assert tables[line][63 + 10] == pytest.approx(-0.038)
    assert tables["ctle"] == pytest.approx(0.003)
    assert points[-63] == 0 and points[0] == 63
    assert set(voltages) == set(nodes) and voltages["n69"][5] == pytest.approx(105.0)
    assert "dc vcodet -63 0 1" in bench.session.commands
    assert bench.values["vcodees"] == 0 and bench.values["vtie"] == 0


def test_a_short_nominal_sweep_fails(tmp_path):
    bench = samplerbench.SeedBench(SweepSession(tmp_path, points=60), 0.7)
    with pytest.raises(samplerbench.BenchError, match="points"):
        bench.tables(tmp_path, ["n0"])


# the figures as printed

def seeded(start, below, above=None):
    """{code: volts} of a seeded line that falls from start by below a code under code 0 and by above over it."""
    above = below if above is None else above
    return {int(code): start - (below if code < 0 else above) * int(code) for code in samplerbench.CODES}


def seed_result(offsets, raw_e=2 * LSB, trimmed_e=0.0):
    """A seed on lines as the unseeded ones, trimmed at its offset registers: T2's samplers trip on their
    line there before and after trim, E's raw_e and trimmed_e above theirs, each bracket as wide as its
    own place."""
    known = {line: seeded(0.0, LSB) for line in samplerbench.LINES}
    at = {line: known[line][offsets[line]] for line in samplerbench.LINES}
    return {"deviation": {"t": flat(), "e": flat()}, "known": known, "trim_codes": dict(offsets),
            "raw": [(at["t"], 0.001), (at["t"], 0.002), (at["t"], 0.003), (at["t"], 0.004),
                    (at["e"] + raw_e, 0.006), (at["e"] + raw_e, 0.005)],
            "trimmed": [(at["t"], 0.0001), (at["t"], 0.0002), (at["t"], 0.0003), (at["t"], 0.0004),
                        (at["e"] + trimmed_e, 0.0006), (at["e"] + trimmed_e, 0.0005)],
            "offsets": offsets, "ctle": 0.0}


RAW = [0.012, -0.020, 0.005, 0.031, -0.009, 0.014]
TRIMMED = [0.001, -0.002, 0.0005, 0.003, 0.0015, -0.0007]


def own_line_result(known, trim_codes, registers):
    """Brackets that lie RAW and TRIMMED off each sampler's line at its trim code."""
    lines = samplerbench.SAMPLER_LINES
    return {"known": known, "trim_codes": trim_codes, "offsets": registers,
            "raw": [(known[line][trim_codes[line]] + error, width)
                    for error, width, line in zip(RAW, (0.004, 0.0045, 0.003, 0.002, 0.0045, 0.001), lines)],
            "trimmed": [(known[line][trim_codes[line]] + error, width)
                        for error, width, line in zip(TRIMMED, (0.0005, 0.0004, 0.0005, 0.0003, 0.0005, 0.0002),
                                                      lines)]}


@pytest.mark.parametrize("trim_codes, registers", [({"t": 3, "e": -2}, {"t": 3, "e": -1}),
                                                   ({"t": -3, "e": 2}, {"t": -3, "e": 3})])
def test_the_offsets_read_each_sampler_against_its_own_line_at_its_trim_code(trim_codes, registers):
    # seeded lines with halves that step unequally, neither of them the unseeded one
    known = {"t": seeded(0.011, 3.9e-3, 4.6e-3), "e": seeded(-0.007, 4.4e-3, 3.8e-3)}
    result = own_line_result(known, trim_codes, registers)
    found = samplerbench.seed_offsets(result)
    assert found["raw"]["errors"] == pytest.approx(RAW, abs=1e-12)
    assert found["trimmed"]["errors"] == pytest.approx(TRIMMED, abs=1e-12)
    assert found["raw_widths"] == [0.004, 0.0045, 0.003, 0.002, 0.0045, 0.001]
    assert found["trimmed_widths"] == [0.0005, 0.0004, 0.0005, 0.0003, 0.0005, 0.0002]
    # 31 mV and half its 2 mV bracket before trim, 3 mV and half its 0.3 mV bracket after
    rows = samplerbench.summary([found])
    assert rows["offset_raw_mv"] == pytest.approx(32.0)
    assert rows["offset_trimmed_mv"] == pytest.approx(3.15)

    # read at E's register after trim, at code 0, on the unseeded lines or on the other line, the raw
    # figures would differ, so the checks above hold the code and the line
    unseeded = {line: seeded(0.0, 4.2e-3) for line in samplerbench.LINES}
    for wrong in ({"trim_codes": {**trim_codes, "e": registers["e"]}}, {"trim_codes": {"t": 0, "e": 0}},
                  {"known": unseeded}, {"known": {"t": known["e"], "e": known["t"]}}):
        moved = samplerbench.seed_offsets({**result, **wrong})
        assert moved["raw"]["errors"] != pytest.approx(RAW, abs=1e-4)
        assert moved["trimmed"]["errors"] != pytest.approx(TRIMMED, abs=1e-4)


def test_an_offset_needs_its_line_simulated_at_the_trim_code():
    known = {line: seeded(0.0, LSB) for line in samplerbench.LINES}
    result = own_line_result(known, {"t": 3, "e": -2}, {"t": 3, "e": -2})
    del known["e"][-2]
    with pytest.raises(samplerbench.BenchError, match="never simulated at code -2"):
        samplerbench.seed_offsets(result)


@pytest.mark.parametrize("below, above", [(4.3e-3, 5.1e-3), (5.1e-3, 4.3e-3)])
def test_an_error_line_stepping_unequally_moves_the_placement_and_not_the_offset(below, above):
    codes = samplerbench.CODES
    # T2's line straight at the unseeded 4 mV a code, E's stepping below and above code 0
    known = {"t": seeded(0.006, LSB), "e": seeded(0.0, below, above)}
    trim_codes, registers = {"t": 2, "e": -1}, {"t": 2, "e": 0}
    result = own_line_result(known, trim_codes, registers)
    result["ctle"] = 0.0
    result["deviation"] = {line: np.array([known[line][int(code)] for code in codes]) + LSB * codes
                           for line in samplerbench.LINES}

    # the offset after trim holds the trims alone
    assert samplerbench.seed_offsets(result)["trimmed"]["errors"] == pytest.approx(TRIMMED, abs=1e-12)

    # E's mean threshold at a code, in volts of the code-0 line, is its mean trip less its line there
    place = placement()
    e_trip = np.mean([middle for middle, _ in result["trimmed"][4:]])

    def e_threshold(code):
        return e_trip + (below if code < 0 else above) * code

    def nearest(level):
        return int(codes[np.argmin([abs(e_threshold(int(code)) - level) for code in codes])])

    top, bottom = nearest(place.top), nearest(place.bottom)
    dlev, dlow = top - registers["e"], bottom - registers["e"]
    # T2 goes to mid plus a third in E's codes, and the calibration puts it at E's threshold there,
    # within half of T2's own step
    level = (dlev + dlow) / 2 + (dlev - dlow) / 3
    landing = e_threshold(registers["e"] + level) - place.volts["t2"]
    even = np.mean([TRIMMED[phase] for phase in (0, 2)])
    found = samplerbench.seed_figures(place, result, {"ctle": 0.0})
    assert found["calibrated"]["e"] == top
    for index in range(4):
        assert abs(found["calibrated"]["errors"][index] - (landing + TRIMMED[index] - even)) <= LSB / 2
    assert found["calibrated"]["errors"][4:] == pytest.approx(
        [known["e"][trim_codes["e"]] + TRIMMED[index] + (below if top < 0 else above) * top - place.volts["e"]
         for index in (4, 5)], abs=1e-12)
    # the placement is E's unequal halves, about 6 mV, with the sign of the order
    assert 5e-3 < abs(landing) < 8e-3
    assert np.sign(landing) == np.sign(above - below) * -1
    rows = samplerbench.summary([samplerbench.seed_offsets(result)], [found])
    assert rows["offset_trimmed_mv"] == pytest.approx(3.15)
    assert rows["placement_mv"] > 5.5


def placed(uncalibrated, calibrated, width=0.001, fraction=0.0):
    return {"placed": {"errors": uncalibrated, "e_fraction": fraction}, "calibrated": {"errors": calibrated},
            "placed_widths": [width] * len(uncalibrated), "calibrated_widths": [width] * len(calibrated)}


def test_each_sampler_keeps_its_own_trip():
    result = seed_result({"t": 0, "e": 0}, raw_e=0.0)
    result["raw"][:4] = [(0.003, 0.001), (-0.001, 0.001), (0.0, 0.001), (0.0005, 0.001)]
    result["raw"][5] = (0.002, 0.001)
    result["trimmed"][4] = (-0.001, 0.0006)
    found = samplerbench.seed_offsets(result)
    assert found["raw"]["errors"] == pytest.approx([0.003, -0.001, 0.0, 0.0005, 0.0, 0.002])
    assert found["trimmed"]["errors"] == pytest.approx([0.0, 0.0, 0.0, 0.0, -0.001, 0.0])
    placement_found = samplerbench.seed_figures(placement(), result, {"ctle": 0.0})
    assert placement_found["placed"]["errors"] == pytest.approx([0.0, 0.0, 0.0, 0.0, -0.001, 0.0], abs=1e-12)
    assert placement_found["carried"]["samplers"] == pytest.approx(-0.0005)


def channel_figures(fractions, calibrated):
    return [placed([0.002, 0, 0, 0, 0, 0], [error, 0, 0, 0, 0, 0], fraction=fraction)
            for fraction, error in zip(fractions, calibrated)]


def seed_offset_figures(raw):
    seeds = []
    for error in raw:
        seed = offsets([error, 0, 0, 0, 0, 0], [0.001, 0, 0, 0, 0, 0])
        seed["raw_widths"] = [0.004] * 6
        seeds.append(seed)
    return seeds


def runs(count):
    return [{"probes": 40 + seed, "settles": 10, "restarts": seed} for seed in range(count)]


def printed(lines):
    return dict(line.split(" = ") for line in lines)


@pytest.mark.parametrize("order", [1, -1])
def test_the_error_lines_range_row_reads_the_short_channel(order):
    placements = {"long": placement(), "short": placement(top=0.150, bottom=-0.150)}
    found = {"long": channel_figures([50.0, 47.0][::order], [0.001, 0.003][::order]),
             "short": channel_figures([57.0, 60.5][::order], [0.030, 0.040][::order])}
    rows = printed(samplerbench.figure_lines(placements, seed_offset_figures([0.010, 0.020][::order]), found,
                                             runs(2)))
    assert rows["e_margin_codes"] == "2.50"
    assert rows["e_margin_long_codes"] == "13.00" and rows["e_margin_short_codes"] == "2.50"
    assert rows["e_code_short_worst"] == "60.50" and rows["e_code_short_sigma"] == "1.75"
    assert rows["e_code_long_worst"] == "50.00"
    assert rows["code_long_t2"] == "33" and rows["code_short_t2"] == str(placements["short"].codes["t2"])
    assert rows["code_long_e"] == "50" and rows["boost_long"] == "3"
    assert rows["offset_raw_mv"] == "22.00" and rows["offset_raw_estimate_mv"] == "20.00"
    assert rows["offset_trimmed_mv"] == "1.50"
    # the placement is read on the long channel
    assert rows["placement_mv"] == "3.50" and rows["placement_uncalibrated_mv"] == "2.50"
    assert rows["bracket_mv"] == "1.000" and rows["raw_bracket_mv"] == "4.000"
    assert (rows["seeds"], rows["seeds_failed"], rows["probes"], rows["settles"], rows["restarts"]) == \
        ("2", "0", "81", "20", "1")


def test_the_range_row_is_left_out_without_the_short_channel():
    assert samplerbench.channels_at("ss") == ["long", "short"]
    assert samplerbench.channels_at("tt") == samplerbench.channels_at("ff") == ["long"]
    rows = printed(samplerbench.figure_lines({"long": placement()}, seed_offset_figures([0.01]),
                                             {"long": channel_figures([50.0], [0.001])}, runs(1)))
    assert "e_margin_codes" not in rows
    assert rows["e_margin_long_codes"] == "13.00"


def test_without_the_placement_only_the_offsets_are_printed():
    rows = printed(samplerbench.figure_lines({}, seed_offset_figures([0.01, 0.03]), {}, runs(2)))
    assert rows["offset_raw_mv"] == "32.00" and rows["offset_trimmed_mv"] == "1.50"
    assert not any(name.startswith(("placement", "e_margin", "e_code", "code_")) for name in rows)


def test_the_placement_runs_at_ss_or_when_asked():
    assert samplerbench.placement_wanted("ss", {})
    assert not samplerbench.placement_wanted("tt", {}) and not samplerbench.placement_wanted("ff", {})
    assert not samplerbench.placement_wanted("ff", {"SAMPLER_PLACEMENT": "0"})
    assert samplerbench.placement_wanted("ff", {"SAMPLER_PLACEMENT": "1"})
    with pytest.raises(samplerbench.BenchError, match="SAMPLER_PLACEMENT"):
        samplerbench.placement_wanted("tt", {"SAMPLER_PLACEMENT": "yes"})


def test_a_seed_that_stopped_leaves_no_rows_figure():
    results = runs(2) + [{"failed": "sampler 4 at trim 6 read 0 at -5.91 mV and 1 at -8.29 mV", "cpu": 50.0,
                          "restarts": 0}]
    rows = printed(samplerbench.figure_lines({"long": placement()}, seed_offset_figures([0.01, 0.03]),
                                             {"long": channel_figures([50.0, 40.0], [0.001, 0.002])}, results, 1))
    assert rows["seeds"] == "3" and rows["seeds_failed"] == "1"
    assert rows["partial_offset_trimmed_mv"] == "1.50" and rows["partial_placement_mv"] == "2.50"
    assert not {"offset_trimmed_mv", "offset_raw_mv", "placement_mv"} & set(rows)
    row = samplerbench.seed_row(3, results[2], None)
    assert row.startswith("seed  3  failed: sampler 4 at trim 6")


@pytest.mark.parametrize("channels, placed_on, count", [
    (("short",), ("long", "short"), 1),
    (("long", "middle"), ("long", "middle"), 1),
    (("long", "short"), ("long",), 1),
    (("long", "short"), ("long", "short"), 2),
    ((), ("long",), 1),
])
def test_figures_missing_a_channel_or_a_seed_fail(channels, placed_on, count):
    found = {channel: channel_figures([50.0], [0.01]) for channel in channels}
    with pytest.raises(samplerbench.BenchError):
        samplerbench.figure_lines({channel: placement() for channel in placed_on}, seed_offset_figures([0.01]),
                                  found, runs(count))


def test_offsets_missing_a_seed_fail():
    with pytest.raises(samplerbench.BenchError, match="offsets"):
        samplerbench.figure_lines({}, seed_offset_figures([0.01]), {}, runs(2))


def test_each_channel_reads_its_seeds_where_training_places_its_own_lines():
    placements = {"long": placement(), "short": placement(top=0.152, bottom=-0.152)}
    results = [seed_result({"t": 0, "e": 0}, trimmed_e=2 * LSB), seed_result({"t": 0, "e": 0}, trimmed_e=-LSB)]
    found = samplerbench.figures_by_channel(placements, results, {"ctle": 0.0})
    assert list(found) == ["long", "short"]
    assert [seed["placed"]["e"] for seed in found["long"]] == [48, 51]
    assert [seed["placed"]["e"] for seed in found["short"]] == [36, 39]


def test_a_placement_takes_the_levels_at_the_lock(monkeypatch):
    from types import SimpleNamespace

    from annexq import modelbench, statmodel

    # the line's median on a level is 1 mV an offset index and 100 mV a level
    monkeypatch.setattr(statmodel, "level_median", lambda response, index, level: response[index] + 0.1 * level)
    channel = SimpleNamespace(lock_ui=modelbench.OFFSETS_UI[90] + 0.002, boost=2, codes={"t2": 30, "e": 45},
                              volts={"t2": 0.12, "e": 0.18}, offsets=[0.0] * len(samplerbench.CODES),
                              response=np.arange(modelbench.OFFSETS_UI.size) * 1e-3)
    place = samplerbench.placement_of("short", channel)
    assert (place.channel, place.boost, place.codes["e"], place.volts["t2"]) == ("short", 2, 45, 0.12)
    assert (place.top, place.bottom) == (pytest.approx(0.390), pytest.approx(-0.210))


def test_each_channel_is_placed_from_its_own_front_end_runs(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from annexq import lane, modelbench

    def front_end(self, boost):
        level = {"long": 0.1, "short": 0.2}[self.setup.channel] + boost / 100
        ones = np.ones(3)
        return ones, ones, level * ones, level * ones, ones

    commons = []

    def line_table(self, common):
        commons.append((self.setup.channel, common))
        self.line_sweeps = "sweeps"

    def build_channel(front, boost, sweeps, phases):
        assert sweeps == "sweeps" and phases == samplerbench.E_PHASES_UI
        return SimpleNamespace(level=float(front.line[0]), boost=boost)

    monkeypatch.setattr(lane.Lane, "front_end", front_end)
    monkeypatch.setattr(lane.Lane, "line_table", line_table)
    monkeypatch.setattr(modelbench, "build_channel", build_channel)
    monkeypatch.setattr(modelbench, "choose_boost", lambda candidates: (candidates[2], None))
    monkeypatch.setattr(samplerbench, "placement_of", lambda name, channel: (name, channel.level, channel.boost))
    setup = lane.Setup("ss", 0.7, tmp_path, Path("header"), Path("netlist"), "long")
    placements = samplerbench.model_placements(setup, ["long", "short"])
    assert placements == {"long": ("long", pytest.approx(0.12), 2), "short": ("short", pytest.approx(0.22), 2)}
    # one line table for both channels, at the mean common mode of every run
    assert commons == [("long", pytest.approx(0.165))]


# training's codes, the cases that the tests above leave open

def test_an_unseeded_part_lands_on_uneven_levels():
    place = placement(top=0.200, bottom=-0.180)
    placed = samplerbench.training(place, {"t": [0.0] * 4, "e": [0.0] * 2}, {"t": flat(), "e": flat()},
                                   {"t": 0, "e": 0})
    assert (placed["e"], placed["e_low"], placed["t2"]) == (50, -45, place.codes["t2"]) == (50, -45, 34)
    assert placed["errors"] == pytest.approx([0.0] * 6, abs=1e-12)


def test_the_error_lines_register_comes_off_both_levels():
    trips = {"t": [0.0] * 4, "e": [2 * LSB, 2 * LSB]}
    held = samplerbench.training(placement(), trips, {"t": flat(), "e": flat()}, {"t": 0, "e": -2})
    assert {name: held[name] for name in ("e", "e_low", "dlev", "dlow", "mid", "third", "level")} == \
        {"e": 48, "e_low": -52, "dlev": 50, "dlow": -50, "mid": 0, "third": 33, "level": 533}


@pytest.mark.parametrize("trip, code", [(0.5, 49), (-0.5, 50)])
def test_e_halfway_between_two_codes_takes_the_lower(trip, code):
    # steps of 2^-8 V keep the tie exact
    lsb = 2.0 ** -8
    place = samplerbench.Placement("long", 3, {"t2": 33, "e": 50}, {"t2": 33 * lsb, "e": 50 * lsb},
                                   -lsb * samplerbench.CODES.astype(float), 50 * lsb, -50 * lsb)
    trips = [trip * lsb] * 2
    assert samplerbench.level_code(place, 50 * lsb, trips, flat()) == (code, float(code))
    assert samplerbench.level_code(place, -50 * lsb, trips, flat()) == (code - 100, float(code - 100))


def test_t2_saturates_at_both_ends_of_the_dac():
    assert samplerbench.place(16 * 100, 531) == 63
    assert samplerbench.place(-16 * 100, 531) == -63


def test_a_walk_tracks_a_line_thirty_codes_away():
    def count(code, level):
        return int(round((4.0 * level - 4.0 * (code + 30)) * 10))

    relation, range_error, visited = samplerbench.line_calibration(0, 50, 17, 17, count)
    assert relation == -16 * 30
    assert not range_error
    assert (visited[0], visited[30]) == ((50, 50), (20, 50))


def test_e_comes_in_and_the_inner_level_follows_it():
    def count(code, level):
        return int(round((4.4 * level - 2.8 * code) * 10))

    _, range_error, visited = samplerbench.line_calibration(0, 50, 17, 17, count)
    assert range_error
    # E came in by 8 codes at the outer level, so the inner one is parked 8 codes further out
    assert sorted({level for _, level in visited}) == [25, *range(42, 51)]


def test_the_walk_starts_where_the_threshold_lines_register_puts_it():
    deviation = {"t": flat(6 * LSB), "e": flat()}
    found = samplerbench.calibrated(placement(), {"t": [0.0] * 4, "e": [0.0] * 2}, deviation, {"t": 6, "e": 0})
    assert (found["t2"], found["relation"], found["line_codes"]) == (39, 96, [23, 56])


def test_a_decision_read_on_a_moving_line_widens_its_bracket_by_the_spread():
    knowledge = samplerbench.Knowledge({"t": table(0.0, 4e-3), "e": table(0.0, 4e-3)})
    knowledge.record(0, 0, 0.010, 0.001, False)
    knowledge.record(0, 0, 0.020, 0.002, True)
    assert knowledge.bracket(0, 0) == (pytest.approx(0.009), pytest.approx(0.022))
    assert knowledge.middle(0, 0) == (pytest.approx(0.0155), pytest.approx(0.013))


def test_the_codes_next_to_each_placed_one_are_settled():
    knowledge = samplerbench.Knowledge(NOMINAL)
    result = seed_result({"t": 0, "e": 0}, raw_e=0.0)
    needed = samplerbench.needed_codes({"long": placement()}, result, knowledge)
    assert {49, 50, 51, -51, -50, -49} <= set(needed["e"])
    assert {32, 33, 34} <= set(needed["t"])


def test_e_carries_its_line_at_its_own_code():
    result = seed_result({"t": 0, "e": 0}, raw_e=0.0)
    result["deviation"]["e"] = samplerbench.CODES * 1e-5
    result["ctle"] = 0.001
    found = samplerbench.seed_figures(placement(), result, {"ctle": 0.003})
    assert found["placed"]["e"] == 50
    assert found["carried"]["line"] == pytest.approx(0.5e-3)
    assert found["carried"]["ctle"] == pytest.approx(-0.002)


def test_the_inner_point_starts_from_the_outer_points_mean_rounded_half_up():
    # the line half a code high: the outer point's eight windows sum to -4, which rounds to code 0
    def count(code, level):
        return int(round((4.0 * level - (4.0 * code + 2.0)) * 10))

    _, _, visited = samplerbench.line_calibration(0, 50, 17, 17, count)
    assert visited[9][1] == 50 and visited[10] == (17, 17)


# the table of make sampler-placement

def test_the_placement_table_records_runs_stops_and_failures(tmp_path):
    (tmp_path / "tt.commit").write_text("abc1234\n")
    (tmp_path / "tt.log").write_text("seed  1  lsb T2 4.10 E 4.20 mV\noffset_trimmed_mv = 6.81\noffset_raw_mv = 40.25\n"
                                     "placement_mv = 14.02\nplacement_uncalibrated_mv = 60.5\n"
                                     "e_code_long_worst = 61.20\ncpu_s = 2400.4\n")
    (tmp_path / "ff.commit").write_text("abc1234-dirty\n")
    (tmp_path / "ff.log").write_text("seed  3  failed: sampler 4 had not decided 60 ps after the edge  restarts 0  "
                                     "cpu 90 s\npartial_offset_trimmed_mv = 5.00\ncpu_s = 2100.0\n")
    (tmp_path / "ss.commit").write_text("abc1234\n")
    (tmp_path / "ss.log").write_text("model, long channel: boost 2\n")
    (tmp_path / "ss.sim").write_text("sampler bench failed: ngspice ended during 'op'\n")
    rows = samplerbench.table(tmp_path).splitlines()[-3:]
    assert rows[0] == "| tt | abc1234 | 6.81 | 40.25 | 14.02 | 60.50 | 61.20 | none | 2400 |"
    # a stopped seed leaves the row's figures out and is named
    assert rows[2].startswith("| ff | abc1234-dirty | – | – | – | – | – | 3: sampler 4 had not decided")
    assert rows[1] == "| ss | abc1234 | – | – | – | – | – | run failed: sampler bench failed: ngspice ended during 'op' | – |"
    with pytest.raises(FileNotFoundError):
        samplerbench.table(tmp_path / "none")


def test_each_lines_worst_is_printed_beside_the_rows():
    first = offsets([0.010, -0.031, 0, 0, 0.004, 0], [0.001, 0, 0, 0, -0.003, 0])
    second = offsets([0.020, 0.005, 0, 0, 0, -0.012], [0, 0.0025, 0, 0, 0, 0.001], width=0.004)
    placements = [placed([0] * 6, [0.001, 0, 0, 0, -0.003, 0]), placed([0] * 6, [0, 0.0095, 0, 0, 0, 0.001])]
    rows = printed(samplerbench.figure_lines({"long": placement()}, [first, second],
                                             {"long": [{**seed, "placed": {**seed["placed"], "e_fraction": 50.0}}
                                                       for seed in placements]}, runs(2)))
    assert (rows["offset_raw_t2_mv"], rows["offset_raw_e_mv"]) == ("31.50", "14.00")
    assert (rows["offset_trimmed_t2_mv"], rows["offset_trimmed_e_mv"]) == ("4.50", "3.50")
    assert (rows["placement_t2_mv"], rows["placement_e_mv"]) == ("10.00", "3.50")


def reading(resolved, decisions=(True,) * 6, risen=(False,) * 6):
    return samplerbench.Reading(list(decisions), {"t": 0.01, "e": -0.02}, {"t": 0.0, "e": 0.0}, list(resolved),
                                list(risen))


def test_a_sampler_that_has_not_decided_is_read_again_late(tmp_path, monkeypatch):
    bench = samplerbench.SeedBench(FakeSession(tmp_path), 0.7)
    reads = []

    def read(self, after):
        reads.append(after)
        return answers.pop(0)

    monkeypatch.setattr(samplerbench.SeedBench, "_read", read)
    codes, nudges, trims = {"t": 1, "e": 2}, {"t": 0.0, "e": 0.0}, [0] * 6
    # sampler 5 undecided at 30 ps: a probe for samplers 0 and 4 alone keeps the early read
    answers = [reading([True] * 5 + [False])]
    assert bench.probe(codes, nudges, trims, {0, 4}).resolved[5] is False
    assert reads == [samplerbench.READ_AFTER_S] and bench.late == 0
    # a probe for sampler 5 reads it again 100 ps after the edge
    answers = [reading([True] * 5 + [False]), reading([True] * 6, [False] * 6)]
    assert bench.probe(codes, nudges, trims, {5}).decisions == [False] * 6
    assert reads[1:] == [samplerbench.READ_AFTER_S, samplerbench.READ_LATE_S] and bench.late == 1
    # still undecided there, the seed stops
    answers = [reading([False] * 6), reading([True] * 5 + [False])]
    with pytest.raises(samplerbench.BenchError, match="sampler 5 had not decided 100 ps"):
        bench.probe(codes, nudges, trims)
    # at 100 ps an output risen past a quarter of vdd is enough for a sampler the probe is for, and
    # only for it
    answers = [reading([False] * 6), reading([True] * 4 + [False] * 2, risen=[False] * 5 + [True])]
    assert bench.probe(codes, nudges, trims, {5}).resolved == [True] * 4 + [False, True]
    answers = [reading([False] * 6), reading([True] * 4 + [False] * 2, risen=[False] * 5 + [True])]
    with pytest.raises(samplerbench.BenchError, match="sampler 4 had not decided"):
        bench.probe(codes, nudges, trims, {4, 5})


def test_an_undecided_sampler_narrows_no_bracket():
    class Undecided(FakeBench):
        def probe(self, codes, nudges, trims, aimed=None):
            found = super().probe(codes, nudges, trims, aimed)
            return samplerbench.Reading([not decision for decision in found.decisions], found.volts, found.spread,
                                        [index != 2 for index in range(6)])

    knowledge = samplerbench.Knowledge(NOMINAL)
    run = samplerbench.Calibration(Undecided(ZEROS), knowledge)
    run.probe({"t": 0, "e": 0}, {"t": 0.0, "e": 0.0}, [0] * 6, {0})
    assert knowledge.bracket(2, 0) == (-np.inf, np.inf)
    assert knowledge.bracket(0, 0) != (-np.inf, np.inf)
