import numpy as np
import pytest

from annexq import lane, prbs

UI = lane.UI


def pam4_wave(pulse, symbols, step=0.5e-12):
    """A linear channel's output: the sum of shifted copies of a pulse sampled on a grid."""
    t = np.arange(0, (len(symbols) + 8) * UI, step)
    v = np.zeros_like(t)
    for index, level in enumerate(symbols):
        v += level * pulse(t - index * UI)
    return t, v


def two_tap(main, post):
    def pulse(x):
        # flat main cursor over one UI, a post-cursor over the next
        return np.where((x >= 0) & (x < UI), main, 0.0) + np.where((x >= UI) & (x < 2 * UI), post, 0.0)
    return pulse


def test_pulse_response_recovers_known_cursors():
    sent = np.tile(prbs.lane_pattern(), 2)[:200]
    t, v = pam4_wave(two_tap(0.05, 0.012), sent)
    fit = lane.Lane.__new__(lane.Lane)
    pulse_t, pulse_v = fit.pulse_response(t, v, sent, first=-2, last=4, steps=8)
    # inside the main cursor and inside the post-cursor, away from the steps
    middle = (pulse_t > 0.2 * UI) & (pulse_t < 0.8 * UI)
    after = (pulse_t > 1.2 * UI) & (pulse_t < 1.8 * UI)
    before = (pulse_t > -0.8 * UI) & (pulse_t < -0.2 * UI)
    assert np.allclose(pulse_v[middle], 0.05, atol=1e-6)
    assert np.allclose(pulse_v[after], 0.012, atol=1e-6)
    assert np.allclose(pulse_v[before], 0.0, atol=1e-6)


@pytest.mark.parametrize("shift", [0.0, 7.5e-12, 21.25e-12])
def test_lag_finds_the_delay_of_the_later_wave(shift):
    t = np.arange(0, 2e-9, 0.25e-12)
    early = np.sin(2 * np.pi * 3.1e9 * t) + 0.4 * np.sin(2 * np.pi * 7.7e9 * t + 0.3)
    late = np.interp(t - shift, t, early)
    assert lane.lag(t, early, late) == pytest.approx(shift, abs=0.3e-12)


def test_lag_never_reports_the_wrong_direction():
    t = np.arange(0, 2e-9, 0.25e-12)
    early = np.sin(2 * np.pi * 3.1e9 * t) + 0.4 * np.sin(2 * np.pi * 7.7e9 * t + 0.3)
    late = np.interp(t - 10e-12, t, early)
    # the reversed pair has no positive delay, so the search stays at its edge
    assert lane.lag(t, late, early) < 1e-12 or lane.lag(t, late, early) > 30e-12


def test_words_are_read_between_output_changes():
    vdd = 0.7
    period = 500e-12
    t = np.arange(0, 6e-9, 1e-12)
    ck2g = np.where((t % period) < period / 2, vdd, 0.0)
    rng = np.random.default_rng(3)
    words = rng.integers(0, 2, size=(12, 20))
    # every output changes 40 ps after a rising edge of ck2g
    index = np.clip(((t - 40e-12) // period).astype(int), 0, 11)
    columns = {"v(ck2g)": ck2g}
    names = ["v(ck2g)"] + [f"v(q{bit})" for bit in range(20)]
    for bit in range(20):
        columns[names[1 + bit]] = words[index, bit] * vdd
    instants, bits = lane.words_at(t, columns, names, vdd)
    # each read sits half a word after the changes
    assert np.allclose((instants - 40e-12) % period, period / 2, atol=2e-12)
    for instant, row in zip(instants, bits):
        assert np.array_equal(row, words[int((instant - 40e-12) // period)])


def test_compared_words_are_the_last_ones_read_and_data_only():
    bits = np.arange(19 * 20).reshape(19, 20) % 2
    bits[:, 16:] = 7
    window = lane.compared_words(bits)
    assert window.shape == (lane.COMPARED_WORDS, 16)
    assert np.array_equal(window, bits[-lane.COMPARED_WORDS:, :16])
    with pytest.raises(lane.LaneError):
        lane.compared_words(bits[:lane.COMPARED_WORDS - 1])


def test_control_saves_only_the_nodes_it_writes():
    deck = lane.control(1e-9, 2e-12, ["v(ck2g)", "v(xslice.l2p)-v(xslice.l2n)", "i(vdd)", "v(ck2g)"], "out.txt")
    saved = [line for line in deck if line.startswith("save ")]
    assert saved == ["save v(ck2g) v(xslice.l2p) v(xslice.l2n) i(vdd)"]
    assert deck.index(saved[0]) < next(index for index, line in enumerate(deck) if line.startswith("tran "))


def test_words_fail_without_a_clock():
    t = np.arange(0, 1e-9, 1e-12)
    columns = {"v(ck2g)": np.zeros_like(t)}
    names = ["v(ck2g)"] + [f"v(q{bit})" for bit in range(20)]
    with pytest.raises(lane.LaneError):
        lane.words_at(t, columns, names, 0.7)


def test_sign_magnitude_and_gray_codes():
    assert lane.sign_magnitude(35) == (1, 35)
    assert lane.sign_magnitude(-35) == (0, 35)
    assert lane.sign_magnitude(-90) == (0, 63)
    assert [lane.gray(code) for code in (0, 1, 2, 3, 31, 32, 63)] == [0, 1, 3, 2, 16, 48, 32]


def test_line_in_puts_the_same_corners_in_either_source(tmp_path):
    from annexq import pwl

    pwl.write_pwl(tmp_path / "symbols.pwl", [3, -1, -1, 1], UI, 15e-12)
    plain = lane.line_in(tmp_path / "symbols.pwl")
    gridded = lane.line_in(tmp_path / "symbols.pwl", on_grid=True)
    assert plain[0] == "Vsym sym 0 pwl(" and gridded[0] == "Bsym sym 0 v = pwl(time,"

    def corners(lines, separator):
        body = lines[1:lines.index("+ )")]
        return [tuple(float(word) for word in line[1:].replace(separator, " ").split()) for line in body]

    assert corners(plain, " ") == corners(gridded, ",")
    assert not gridded[gridded.index("+ )") - 1].endswith(",")
    assert plain[plain.index("+ )") + 1:] == gridded[gridded.index("+ )") + 1:]
