"""The trim's sense from rx_offcal's port, through the lane's pins, to rx_sampler's trip."""

import re
from pathlib import Path

import numpy as np
import pytest
from icarus import run_testbench

from annexq import lane, offcal, spice

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7

# the trial at which each sampler's decisions flip, in port order, which rx_offcal takes as its trim
FLIPS = [3, -1, -3, 1, 0, 5, -5, 2, -2, 6, -6, 4, -4, -2]

# Each rx_sampler sees a staircase about the trip that the model gives its bits, one level a
# clock, and its decision is read late in each cycle. A trip outside the staircase, as with the
# other sense or twice the step at +3 or -3, never flips within it.
PERIOD = 250e-12
EDGE = 20e-12
FIRST_EDGE = 100e-12
READ_AFTER = 150e-12
LEVEL_STEP = 2e-3
LOWEST = -8e-3
LEVELS = 9
# the first five samplers of the port, with the RTL's trims +3, -1, -3, +1 and 0
SPICE_SAMPLERS = lane.SAMPLERS[:5]


def pack(trims):
    return sum(offcal.port_bits(trim) << (4 * index) for index, trim in enumerate(trims))


# rx_offcal's port bits and the trip they move

@pytest.mark.parametrize("trim, bits", [(0, 0b0000), (3, 0b0011), (-3, 0b1011), (1, 0b0001), (-1, 0b1001),
                                        (7, 0b0111), (-7, 0b1111), (-4, 0b1100)])
def test_port_bits_are_sign_and_magnitude_with_t3_for_a_negative_trim(trim, bits):
    assert offcal.port_bits(trim) == bits
    assert offcal.port_trim(bits) == trim
    # t3 set raises the trip, so the trip moves against the trim
    assert offcal.trip_steps(bits) == -trim


@pytest.mark.parametrize("trim", [8, -8, 1.5, True, "3", None])
def test_a_trim_outside_the_port_fails(trim):
    with pytest.raises(offcal.RangeError):
        offcal.port_bits(trim)


@pytest.mark.parametrize("bits", [16, -1, 2.0, None])
def test_a_garbled_port_value_fails(bits):
    with pytest.raises(offcal.RangeError):
        offcal.port_trim(bits)
    with pytest.raises(offcal.RangeError):
        offcal.trip_steps(bits)


def test_a_negative_zero_is_not_a_trim_but_leaves_the_trip_alone():
    with pytest.raises(offcal.RangeError, match="negative zero"):
        offcal.port_trim(0b1000)
    assert offcal.trip_steps(0b1000) == 0


# the lane's reading of the port and its pins

def pin_levels(rows):
    levels = {}
    for row in rows:
        match = re.fullmatch(r"V(\w+) (\w+)_drive 0 (\S+)", row)
        if match:
            levels[match.group(1)] = float(match.group(3))
    return levels


def test_the_lane_reads_each_sampler_from_its_own_four_port_bits():
    found = lane.port_samplers(pack(FLIPS), FLIPS)
    assert list(found) == lane.SAMPLERS
    assert [offcal.port_trim(bits) for bits in found.values()] == FLIPS
    assert found["t2", 0] == 0b0011 and found["t2", 1] == 0b1001 and found["e", 2] == 0b1010


@pytest.mark.parametrize("word, trims, message", [
    (pack(FLIPS), FLIPS[:-1], "one for each"),
    (pack(FLIPS), [-trim for trim in FLIPS], "reads trim"),
    (pack(FLIPS) | 0b1000 << 16, FLIPS, "negative zero"),
    (1 << 56, FLIPS, "56-bit"),
    (-1, FLIPS, "56-bit"),
    (str(pack(FLIPS)), FLIPS, "56-bit"),
])
def test_a_port_that_disagrees_or_is_garbled_fails(word, trims, message):
    with pytest.raises(lane.LaneError, match=message):
        lane.port_samplers(word, trims)


def test_the_lane_drives_each_trim_pin_with_its_port_bit():
    bits = {("t2", 0): 0b0011, ("t1", 2): 0b1001, ("e", 2): 0b1110}
    levels = pin_levels(lane.code_sources(lane.Codes(trim_bits=bits), VDD))
    for (line, phase), value in bits.items():
        assert [levels[f"{line}p{phase}t{bit}"] for bit in (3, 2, 1, 0)] == [VDD * (value >> bit & 1)
                                                                             for bit in (3, 2, 1, 0)]
    # samplers left out are driven at trim 0
    assert all(levels[f"t0p3t{bit}"] == 0 for bit in range(4))


def trained_result(**changes):
    result = {"ready": 1, "ready_words": 12000, "words": 14300, "integral_at_ready": 3, "boost": 1,
              "lines": {"t2": 30, "t1": 0, "t0": -29, "e": 46}, "trims": FLIPS, "trim_port": pack(FLIPS),
              "pi_mean": 2.0, "pi_span": 2, "prbs_errors": 0}
    result.update(changes)
    return {key: value for key, value in result.items() if value is not None}


def train_on(monkeypatch, tmp_path, result):
    from types import SimpleNamespace

    from annexq import training

    monkeypatch.setattr(training, "train", lambda model, folder, seed: result)
    blocks = SimpleNamespace(locks={1: SimpleNamespace(tau=100e-12)}, phase_ui=[0.0] * 4)
    model = SimpleNamespace(instant=lambda code: 100e-12 + float(code) * lane.UI / 32)
    figures = {}
    trained = lane.train(blocks, model, tmp_path, lambda name, value: figures.__setitem__(name, value))
    return trained, figures


def test_the_trained_lane_takes_its_trim_pins_from_the_port(monkeypatch, tmp_path):
    trained, figures = train_on(monkeypatch, tmp_path, trained_result())
    assert trained.codes.trim_bits == dict(zip(lane.SAMPLERS, (offcal.port_bits(flip) for flip in FLIPS)))
    assert figures["trim_t2_1"] == -1 and figures["trim_e_2"] == -2


@pytest.mark.parametrize("changes, message", [({"trim_port": None}, "no trim_port"),
                                              ({"trim_port": pack([-flip for flip in FLIPS])}, "reads trim")])
def test_a_training_without_its_port_or_against_it_stops_the_lane(monkeypatch, tmp_path, changes, message):
    with pytest.raises(lane.LaneError, match=message):
        train_on(monkeypatch, tmp_path, trained_result(**changes))


@pytest.mark.parametrize("bits, message", [({("t2", 0): 16}, "4 bits"), ({("t2", 0): 0b1000}, "negative zero"),
                                           ({("e", 1): 1}, "no sampler")])
def test_pins_for_a_garbled_trim_fail(bits, message):
    with pytest.raises((lane.LaneError, offcal.RangeError), match=message):
        lane.code_sources(lane.Codes(trim_bits=bits), VDD)


# rx_offcal in Icarus

def read_offcal_run(text):
    """Each trim probe as (sampler, trial, port bits) and the port word once calibration is done."""
    probes = [tuple(int(value) for value in match.groups())
              for match in re.finditer(r"^probe (\d+) (-?\d+) (\d+)$", text, re.M)]
    word = re.search(r"^trim ([0-9a-f]{14})$", text, re.M)
    if not probes or word is None:
        raise ValueError("rx_offcal's run printed no probes or no final trim port")
    return probes, int(word.group(1), 16)


def test_reading_a_run_without_its_final_port_fails():
    with pytest.raises(ValueError):
        read_offcal_run("probe 0 -7 15\n")
    with pytest.raises(ValueError):
        read_offcal_run("probe 0 -7 15\ntrim 00zz\n")


@pytest.fixture(scope="module")
def offcal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offcal")
    (folder / "flips.txt").write_text("\n".join(str(flip) for flip in FLIPS) + "\n")
    return read_offcal_run(run_testbench("rx_offcal", "offcal_port_tb", f"+flips={folder / 'flips.txt'}", folder))


def test_rx_offcal_puts_each_trim_out_as_the_lane_reads_it(offcal_run):
    probes, word = offcal_run
    # every sampler probed at every trim, each on its own four bits
    assert sorted((index, trial) for index, trial, _ in probes) == [(index, trial) for index in range(14)
                                                                   for trial in range(-7, 8)]
    for index, trial, bits in probes:
        assert bits == offcal.port_bits(trial), f"sampler {index} at trim {trial}"
    # the chosen trims, packed by the RTL
    assert word == pack(FLIPS)
    found = lane.port_samplers(word, FLIPS)
    levels = pin_levels(lane.code_sources(lane.Codes(trim_bits=found), VDD))
    for index, (line, phase) in enumerate(lane.SAMPLERS):
        for bit in range(4):
            assert levels[f"{line}p{phase}t{bit}"] == VDD * (word >> (4 * index + bit) & 1)


# rx_sampler in ngspice, driven as the lane drives it

def staircase():
    """PWL points of the input: each level held over one clock, moved while the latch resets."""
    points = [(0.0, LOWEST)]
    for level in range(1, LEVELS):
        change = FIRST_EDGE + (level - 0.5) * PERIOD
        points += [(change, LOWEST + (level - 1) * LEVEL_STEP), (change + EDGE, LOWEST + level * LEVEL_STEP)]
    return points


def trip_from_decisions(levels, decisions):
    """Midpoint between the highest level read as 0 and the lowest read as 1, on a staircase that
    crosses the trip exactly once."""
    decisions = [bool(decision) for decision in decisions]
    if len(levels) != len(decisions) or len(levels) < 2:
        raise ValueError("need one decision a level, and at least two")
    if any(np.diff(levels) <= 0):
        raise ValueError("the levels must rise")
    flips = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if len(flips) != 1 or decisions[0]:
        raise ValueError(f"the decisions {[int(decision) for decision in decisions]} do not cross from 0 to 1 once")
    return (levels[flips[0] - 1] + levels[flips[0]]) / 2


@pytest.mark.parametrize("decisions, trip", [([0, 0, 1, 1], 0.0025), ([0, 1, 1, 1], 0.0015)])
def test_the_trip_lies_between_the_last_zero_and_the_first_one(decisions, trip):
    assert trip_from_decisions([0.001, 0.002, 0.003, 0.004], decisions) == pytest.approx(trip)


@pytest.mark.parametrize("decisions", [[0, 0, 0, 0], [1, 1, 1, 1], [1, 0, 0, 0], [0, 1, 0, 1], [0, 1]])
def test_a_sampler_that_never_trips_or_trips_twice_fails(decisions):
    with pytest.raises(ValueError):
        trip_from_decisions([0.001, 0.002, 0.003, 0.004], decisions)


def sampler_deck(trim_bits):
    pdk = spice.pdk_root() / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    if not pdk.is_file():
        raise spice.SpiceError(f"no ASAP7 models at {pdk}")
    points = " ".join(f"{time:.6g} {value:.6g}" for time, value in staircase())
    stop = FIRST_EDGE + (LEVELS - 1) * PERIOD + READ_AFTER + 10e-12
    rows = ["* rx_sampler's trip against its trim pins, as the lane drives them", f".include {pdk}",
            f".param vdd={VDD} rfac=1 cfac=1 wire=1", ".temp 25", f".include {ROOT / 'circuits' / 'rx_sampler.sp'}",
            f"Vdd vdd 0 {VDD}", "Vss vss 0 0",
            f"Vclk clk 0 pulse(0 {VDD} {FIRST_EDGE - EDGE / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
            f"Vd d 0 pwl({points})", f"Vcm cm 0 {lane.PROBE_LINE_CM}"]
    stems = tuple(f"{line}p{phase}t" for line, phase in SPICE_SAMPLERS)
    rows += lane.code_sources(lane.Codes(trim_bits=trim_bits), VDD, only=stems)
    for index, (line, phase) in enumerate(SPICE_SAMPLERS):
        pins = " ".join(f"{line}p{phase}t{bit}" for bit in (3, 2, 1, 0))
        expected = expected_trip(trim_bits[line, phase])
        rows += [f"Vshift{index} shift{index} d {expected:.6g}", f"Ep{index} inp{index} cm shift{index} 0 0.5",
                 f"En{index} inn{index} cm shift{index} 0 -0.5",
                 f"Xs{index} inp{index} inn{index} clk q{index} qb{index} {pins} vdd vss rx_sampler",
                 f"Cq{index} q{index} 0 1f", f"Cqb{index} qb{index} 0 1f"]
    saves = " ".join(f"v(q{index})" for index in range(len(SPICE_SAMPLERS)))
    # a 3 ps step limit reads the same decisions as 2 ps at two thirds of the CPU
    rows += [".control", "set wr_singlescale", "option noinit", f"tran 3p {stop:g} 0 3p",
             f"wrdata trips.txt {saves}", ".endc", ".end"]
    return "\n".join(rows) + "\n"


def expected_trip(bits):
    """The model's trip for a sampler's port bits, at the nominal step."""
    return lane.TRIM_STEP * offcal.trip_steps(bits)


def test_rx_sampler_trip_moves_as_the_model_says_for_the_rtl_ports_bits(offcal_run, tmp_path):
    _, word = offcal_run
    trim_bits = {sampler: bits for sampler, bits in lane.port_samplers(word, FLIPS).items()
                 if sampler in SPICE_SAMPLERS}
    spice.run(sampler_deck(trim_bits), tmp_path, "trips")
    data = np.loadtxt(tmp_path / "trips.txt", ndmin=2)
    if data.shape[1] != 1 + len(SPICE_SAMPLERS):
        raise AssertionError(f"trips.txt has {data.shape[1]} columns")
    t = data[:, 0]
    reads = FIRST_EDGE + np.arange(LEVELS) * PERIOD + READ_AFTER
    if t[-1] < reads[-1]:
        raise AssertionError(f"the run stopped at {t[-1]:g} s, before its last read")
    levels = LOWEST + np.arange(LEVELS) * LEVEL_STEP
    trips = {}
    for index, sampler in enumerate(SPICE_SAMPLERS):
        decisions = np.interp(reads, t, data[:, 1 + index]) > VDD / 2
        trips[sampler] = expected_trip(trim_bits[sampler]) + trip_from_decisions(levels, decisions)

    untrimmed = trips[SPICE_SAMPLERS[-1]]
    assert trim_bits[SPICE_SAMPLERS[-1]] == 0
    moves = {sampler: trips[sampler] - untrimmed for sampler in SPICE_SAMPLERS[:-1]}
    for sampler, move in moves.items():
        # the model's move, within the staircase's step and a quarter of the move
        expected = expected_trip(trim_bits[sampler])
        assert abs(move - expected) <= LEVEL_STEP + 0.25 * abs(expected), \
            f"{sampler}: trim {offcal.port_trim(trim_bits[sampler])} moved the trip {move * 1e3:+.1f} mV"
    # +3 and -1, then -3 and +1: the port's bits order the trips as the model does
    order = sorted(moves, key=moves.get)
    assert [offcal.port_trim(trim_bits[sampler]) for sampler in order] == [3, 1, -1, -3]
