import numpy as np
import pytest

from annexq import eye, lane, prbs

UI = lane.UI
EDGE = 15e-12
TAU = 200e-12
MAIN, POST = 0.1, 0.012
STEP = 0.5e-12
# 127 is odd, so over four periods every phase meets every pair of symbols
COUNT = 4 * prbs.PERIOD


def symbol_wave(values, t, delay):
    """Symbol values, flat for UI - EDGE each after a linear edge, shifted so each flat part is centred on k UI + delay."""
    start = delay - (UI + EDGE) / 2
    times, points = [start], [values[0]]
    for index in range(1, len(values)):
        times += [start + index * UI, start + index * UI + EDGE]
        points += [values[index - 1], values[index]]
    return np.interp(t, times, points)


def clock_wave(t, first_rise, vdd=0.7, ramp=10e-12):
    """4 GHz clock rising at first_rise + 4n UI, with linear ramps centred on the crossings."""
    u = (t - first_rise + UI) % (4 * UI) - UI
    rise = np.clip(0.5 + u / ramp, 0, 1)
    fall = np.clip(0.5 - (u - 2 * UI) / ramp, 0, 1)
    return vdd * np.where(u < UI, rise, fall)


def slice_columns(aperture=6e-12, late=None, shifts=None):
    """Lines of a two-tap channel and the four clocks, as the whole slice's wrdata columns would hold them.

    `late` delays one phase's edges by a known amount; `shifts` moves a line's threshold up by a known voltage.
    """
    late = late or {}
    shifts = shifts or {}
    count = lane.LEAD_SYMBOLS + COUNT + 12
    sent = np.tile(prbs.lane_pattern(), 6)[:count]
    received = MAIN * sent + POST * np.concatenate([[0], sent[:-1]])
    t = np.arange(0, (count + 6) * UI, STEP)
    columns = {}
    for line, centre in (("t2", 2 * MAIN), ("t1", 0.0), ("t0", -2 * MAIN)):
        threshold = centre + shifts.get(line, 0.0)
        columns[f"v(xslice.l{line[1]}p)-v(xslice.l{line[1]}n)"] = symbol_wave(received - threshold, t, TAU)
    for index, phase in enumerate(lane.PHASES):
        columns[f"v(xslice.{phase})"] = clock_wave(t, TAU - aperture + index * UI + late.get(phase, 0.0))
    return t, columns, sent


# eye about the threshold, per phase

def test_lane_eye_two_tap_closed_form():
    # every sub-eye of a two-tap channel is 2 a - 6 |b| about a centred threshold
    t, columns, sent = slice_columns()
    eyes, instants, _, offsets = lane.lane_eye(t, columns, sent, TAU, 6e-12, COUNT)
    assert set(eyes) == {(line, phase) for line in lane.FLOORS for phase in lane.PHASES}
    for found in eyes.values():
        assert found.height == pytest.approx(2 * MAIN - 6 * POST, abs=1e-6)
        assert found.above == pytest.approx(MAIN - 3 * POST, abs=1e-6)
        assert found.below == pytest.approx(MAIN - 3 * POST, abs=1e-6)
        assert found.offset == pytest.approx(0.0, abs=1e-6)
    for phase in lane.PHASES:
        assert offsets[phase] == pytest.approx(0.0, abs=0.05e-12)
        assert instants[phase].size == prbs.PERIOD


def test_lane_eye_t2_reads_only_top_symbols_high():
    # T2 decides +3 against the rest: with +1 counted high its margin would be a - 3b - 2a < 0
    t, columns, sent = slice_columns()
    eyes, _, _, _ = lane.lane_eye(t, columns, sent, TAU, 6e-12, COUNT)
    assert eyes["t2", "ck0"].height == pytest.approx(2 * MAIN - 6 * POST, abs=1e-6)
    assert eyes["t2", "ck0"].above == pytest.approx(MAIN - 3 * POST, abs=1e-6)


@pytest.mark.parametrize("aperture", [6e-12, -4e-12])
def test_instants_add_the_aperture_to_the_clock_edges(aperture):
    edges = np.array([100e-12, 350e-12])
    assert np.allclose(lane.sampling_instants(edges, aperture), edges + aperture, atol=1e-18)
    # clocks placed an aperture ahead of the lock phase read no offset
    t, columns, sent = slice_columns(aperture=aperture)
    _, _, _, offsets = lane.lane_eye(t, columns, sent, TAU, aperture, COUNT)
    assert max(abs(value) for value in offsets.values()) < 0.05e-12


@pytest.mark.parametrize("phase, delay", [("ck90", 4e-12), ("ck270", -3e-12)])
def test_each_phase_reads_its_own_offset(phase, delay):
    t, columns, sent = slice_columns(late={phase: delay})
    eyes, _, _, offsets = lane.lane_eye(t, columns, sent, TAU, 6e-12, COUNT)
    for name, value in offsets.items():
        assert value == pytest.approx(delay if name == phase else 0.0, abs=0.05e-12)
    # the late phase's opening shifts by the delay, the others stay centred
    moved = eyes["t1", phase]
    still = eyes["t1", "ck0"]
    assert moved.left_ui - still.left_ui == pytest.approx(-delay / UI, abs=1 / 64)
    assert moved.width_ui == pytest.approx(still.width_ui, abs=2 / 64)


@pytest.mark.parametrize("line, shift", [("t0", 0.02), ("t2", -0.03)])
def test_moved_threshold_shrinks_its_subeye_both_ways(line, shift):
    t, columns, sent = slice_columns(shifts={line: shift})
    eyes, _, _, _ = lane.lane_eye(t, columns, sent, TAU, 6e-12, COUNT)
    half = MAIN - 3 * POST
    found = eyes[line, "ck180"]
    assert found.above == pytest.approx(half - shift, abs=1e-6)
    assert found.below == pytest.approx(half + shift, abs=1e-6)
    assert found.offset == pytest.approx(shift, abs=1e-6)
    assert found.height == pytest.approx(2 * (half - abs(shift)), abs=1e-6)
    worst = eye.smallest_subeye(eyes)
    assert worst.height_line[0] == line
    assert worst.height == pytest.approx(2 * (half - abs(shift)), abs=1e-6)


def test_lane_eye_fails_without_a_phase():
    t, columns, sent = slice_columns()
    del columns["v(xslice.ck180)"]
    with pytest.raises(KeyError):
        lane.lane_eye(t, columns, sent, TAU, 6e-12, COUNT)


# aperture through rx_lvl

@pytest.mark.parametrize("crossing, expected", [(112e-12, 12e-12), (93e-12, -7e-12)])
def test_aperture_is_line_crossing_less_clock_rise(crossing, expected):
    t = np.arange(0, 300e-12, STEP)
    clock = 0.7 * np.clip((t - 95e-12) / 10e-12, 0, 1)
    line = np.interp(t, [0, crossing - 7.5e-12, crossing + 7.5e-12, 1], [-0.03, -0.03, 0.03, 0.03])
    assert lane.aperture_from(t, clock, line, 0.7) == pytest.approx(expected, abs=0.01e-12)


def test_aperture_fails_on_a_line_that_never_crosses():
    t = np.arange(0, 300e-12, STEP)
    clock = 0.7 * np.clip((t - 95e-12) / 10e-12, 0, 1)
    with pytest.raises(lane.LaneError, match="line crossings"):
        lane.aperture_from(t, clock, np.full_like(t, 0.02), 0.7)


# energy

def test_energy_counts_two_bits_a_symbol():
    t = np.arange(0, 200 * UI, 1e-12)
    current = np.where((t > 10 * UI) & (t < 150 * UI), -10e-3, -30e-3)
    drawn, energy = lane.supply_energy(t, current, 0.7, 20 * UI, 140 * UI)
    assert drawn == pytest.approx(10e-3, rel=1e-9)
    # 7 mW over a 31.25 ps bit
    assert energy == pytest.approx(0.21875, rel=1e-6)

    drawn, energy = lane.supply_energy(t, current, 0.7, 160 * UI, 190 * UI)
    assert (drawn, energy) == (pytest.approx(30e-3, rel=1e-9), pytest.approx(0.65625, rel=1e-6))


def test_energy_fails_outside_the_run():
    t = np.arange(0, 10 * UI, 1e-12)
    with pytest.raises(lane.LaneError):
        lane.supply_energy(t, np.full_like(t, -1e-3), 0.7, 20 * UI, 30 * UI)


# boost

@pytest.mark.parametrize("openings, chosen", [({0: 0.012, 1: 0.037}, 1), ({0: 0.037, 1: 0.012}, 0),
                                              ({0: 0.012, 1: 0.048, 2: 0.031}, 1)])
def test_boost_with_the_larger_opening(openings, chosen):
    assert lane.choose_boost(openings) == chosen


@pytest.mark.parametrize("setting, pins", [(0, (0, 0, 0)), (1, (0, 0, 1)), (2, (0, 1, 1)), (3, (1, 1, 1))])
def test_boost_pins_are_a_thermometer(setting, pins):
    lines = lane.code_sources(lane.Codes(boost=setting), 0.7, only=("boost",))
    driven = {line.split()[0][1:]: float(line.split()[3]) for line in lines if line.startswith("V")}
    assert sorted(driven) == ["boost0", "boost1", "boost2"]
    assert (driven["boost2"] > 0, driven["boost1"] > 0, driven["boost0"] > 0) == tuple(bool(pin) for pin in pins)


def test_slice_takes_every_boost_pin():
    ports = " ".join(lane.slice_instance()).split()
    assert ports.index("boost2") + 1 == ports.index("boost1") == ports.index("boost0") - 1


def test_boost_needs_an_opening():
    with pytest.raises(lane.LaneError):
        lane.choose_boost({})


# DAC table

@pytest.mark.parametrize("threshold", [0.062, -0.118])
def test_table_threshold_is_the_differential_input(threshold):
    # Vdiff moves each input, so the differential input is 2 Vdiff
    sweep = np.arange(-0.175, 0.1751, 0.5e-3)
    output = 0.8 * (2 * sweep - threshold)
    assert lane.table_threshold(sweep, output) == pytest.approx(threshold, abs=1e-9)


def test_table_threshold_fails_on_two_crossings():
    sweep = np.arange(-0.175, 0.1751, 0.5e-3)
    with pytest.raises(lane.LaneError, match="crosses zero 2 times"):
        lane.table_threshold(sweep, sweep ** 2 - 0.01, code=7)


def test_targets_from_unequal_levels():
    levels = {-3: -0.150, -1: -0.040, 1: 0.060, 3: 0.170}
    targets = lane.line_targets(levels)
    assert targets == pytest.approx({"t2": 0.115, "t1": 0.010, "t0": -0.095, "e": 0.170})


def test_codes_through_the_table():
    codes = np.array([-63, -20, 0, 20, 63])
    thresholds = 4e-3 * codes + 0.002
    found = lane.table_codes({"t2": 0.142, "t1": 0.0, "t0": -0.9, "e": 0.082}, codes, thresholds)
    assert found == {"t2": 35, "t1": 0, "t0": -63, "e": 20}
    with pytest.raises(lane.LaneError, match="do not rise"):
        lane.table_codes({"t1": 0.0}, codes, thresholds[::-1])


# solver figures and stand-ins

def test_solver_times_from_rusage(shared_datadir=None):
    from pathlib import Path
    log = (Path(__file__).parent / "cases" / "rusage.log").read_text()
    found = lane.solver_times(log)
    assert found["analysis"] == pytest.approx(1850.5)
    assert found["transient"] == pytest.approx(1760.25)
    assert found["operating_point"] == pytest.approx(90.25)
    assert found["timepoints"] == 5611
    with pytest.raises(lane.LaneError, match="Transient load time"):
        lane.solver_times(log.replace("Transient load time", "Transient lode time"))


def test_standin_replaces_only_the_named_subcircuits(tmp_path):
    (tmp_path / "rx_a.sp").write_text(".subckt rx_a x y\nRa x y 1\n.ends\n")
    text = ".subckt rx_a x y\nNa x y y y nmos_lvt\n.ends\n.subckt rx_b p q\nNb p q q q nmos_lvt\n.ends rx_b\n"
    out = lane.standin_netlist(text, ["rx_a"], tmp_path)
    assert "Na " not in out and "Ra x y 1" in out and "Nb p q" in out
    with pytest.raises(lane.LaneError, match="no stand-in for rx_c"):
        lane.standin_netlist(text, ["rx_c"], tmp_path)




# trimmed samplers

def test_a_trimmed_sampler_reads_its_line_about_its_trip():
    t, columns, sent = slice_columns()
    # rx_offcal's port for a trim of -2 sets t3, which raises the trip by two steps
    trips = lane.sampler_trips({("t0", 2): 0b1010, ("t1", 0): 0, ("e", 0): 0b0011})
    assert trips == {("t0", "ck180"): pytest.approx(2 * lane.TRIM_STEP), ("t1", "ck0"): 0.0}
    eyes, _, _, _ = lane.lane_eye(t, columns, sent, TAU, 6e-12, COUNT, trips=trips)
    _, shifted_columns, _ = slice_columns(shifts={"t0": 2 * lane.TRIM_STEP})
    shifted, _, _, _ = lane.lane_eye(t, shifted_columns, sent, TAU, 6e-12, COUNT)
    assert eyes["t0", "ck180"].above == pytest.approx(shifted["t0", "ck180"].above, abs=1e-9)
    assert eyes["t0", "ck180"].height == pytest.approx(2 * (MAIN - 3 * POST - 2 * lane.TRIM_STEP), abs=1e-6)
    assert eyes["t0", "ck0"].height == pytest.approx(2 * MAIN - 6 * POST, abs=1e-6)


def test_probe_slice_keeps_the_back_end_and_holds_the_lines():
    rows = lane.probe_slice()
    assert rows[0].startswith(f".subckt {lane.PROBE_SLICE} ")
    assert rows[-1] == f".ends {lane.PROBE_SLICE}"
    names = [row.split()[0] for row in rows[1:-1] if row and not row.startswith(("*", "+"))]
    assert not [name for name in names if name.startswith(("Xcg", "Xctle", "Xlvl_"))]
    for kept in ("Xpi", "Xc2c", "Xdiv", "Xdemux", "Xs_t2_0", "Xs_e_3", "Xgray_3", "Cw_ck270"):
        assert kept in names
    held = {row.split()[1]: float(row.split()[3]) for row in rows if row.startswith("Vhold_")}
    assert sorted(held) == sorted(f"l{line}{side}" for line in "210e" for side in "pn")
    assert held["l0p"] - held["l0n"] == pytest.approx(lane.PROBE_LINE_DIFF)
    # the instance line names the probe's subcircuit and the same ports as the slice
    assert lane.slice_instance(lane.PROBE_SLICE)[-1].endswith(lane.PROBE_SLICE)
    assert len(" ".join(lane.slice_instance()).split()) == len(" ".join(lane.slice_instance(lane.PROBE_SLICE)).split())
