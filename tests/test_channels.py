import numpy as np
import pytest

from annexq import channel, routes, spice

UI = 62.5e-12
EDGE = 15e-12
START = 20e-12

# differential drive, 50 ohm and 150 fF a side at both ends
DECK = """channel {name}: S-parameters and one-UI pulse
.include $ROOT/benches/channels/{name}.sp

.subckt ends a b c d
Ca a 0 150f
Cb b 0 150f
Cc c 0 150f
Cd d 0 150f
.ends ends

* forward
Vfp fs 0 dc 0 ac 0.5
Vfn fz 0 dc 0 ac 0.5 180
Rfp fs fa 50
Rfn fz fb 50
Xf fa fb fc fd ch_{name}
Xfe fa fb fc fd ends
Rfc fc 0 50
Rfd fd 0 50

* reverse
Vrp rs 0 dc 0 ac 0.5
Vrn rz 0 dc 0 ac 0.5 180
Rrc rs rc 50
Rrd rz rd 50
Xr ra rb rc rd ch_{name}
Xre ra rb rc rd ends
Rra ra 0 50
Rrb rb 0 50

* pulse
Vtp ts 0 dc 0 pwl(0 0 {t0} 0 {t1} 0.5 {t2} 0.5 {t3} 0)
Vtn tz 0 dc 0 pwl(0 0 {t0} 0 {t1} -0.5 {t2} -0.5 {t3} 0)
Rtp ts ta 50
Rtn tz tb 50
Xt ta tb tc td ch_{name}
Xte ta tb tc td ends
Rtc tc 0 50
Rtd td 0 50

.control
set wr_singlescale
set wr_vecnames
ac lin 4000 25meg 100g
let s11 = 2*(v(fa)-v(fb)) - 1
let s21 = 2*(v(fc)-v(fd))
let s12 = 2*(v(ra)-v(rb))
let s22 = 2*(v(rc)-v(rd)) - 1
wrdata sparams.txt s11 s21 s12 s22
tran 0.1p 1.5n 0 0.25p
let out = v(tc)-v(td)
wrdata pulse.txt out
.endc
.end
"""


def simulate(name, workdir):
    times = [START, START + EDGE, START + UI, START + UI + EDGE]
    text = DECK.format(name=name, **{f"t{k}": f"{t * 1e12:g}p" for k, t in enumerate(times)})
    spice.run(text, workdir, name=f"ch_{name}")
    data = channel.read_wrdata(workdir / "sparams.txt")
    network = channel.two_port(data["frequency"], data["s11"], data["s21"], data["s12"], data["s22"], name)
    pulse = channel.read_wrdata(workdir / "pulse.txt")
    return network, pulse["time"], pulse["out"]


# the design channels' loss at 8 GHz; the routes between them have none of their own
TARGETS = {"short": 3.0, "long": 8.0}


@pytest.fixture(scope="module", params=list(channel.LENGTHS))
def channel_run(request, tmp_path_factory):
    name = request.param
    network, time, voltage = simulate(name, tmp_path_factory.mktemp(name))
    return name, TARGETS.get(name), network, time, voltage


def test_loss_at_8ghz(channel_run):
    name, target, network, _, _ = channel_run
    loss = channel.loss_db(network, 8e9)
    if target is None:
        assert TARGETS["short"] + 0.2 < loss < TARGETS["long"] - 0.2
    else:
        assert loss == pytest.approx(target, abs=0.5)


def test_routes_match_their_generator():
    assert routes.main(["--check"]) == 0


def test_reciprocal(channel_run):
    _, _, network, _, _ = channel_run
    assert np.allclose(network.s[:, 1, 0], network.s[:, 0, 1], atol=1e-6)


def test_pulse_matches_fft_of_s21(channel_run):
    name, _, network, time, voltage = channel_run
    fft_time, fft_voltage = channel.pulse_response(network, UI, EDGE, START, step=0.25e-12)
    fft_time, fft_voltage = fft_time[fft_time < time[-1]], fft_voltage[fft_time < time[-1]]

    peak_time, peak_value = channel.peak(time, voltage)
    fft_peak_time, fft_peak_value = channel.peak(fft_time, fft_voltage)
    assert peak_value == pytest.approx(fft_peak_value, rel=0.03)
    assert abs(peak_time - fft_peak_time) < 2e-12

    # the cursors one UI either side must agree too
    for offset in (-UI, UI, 2 * UI):
        at = peak_time + offset
        assert np.interp(at, time, voltage) == pytest.approx(np.interp(at, fft_time, fft_voltage),
                                                             abs=0.03 * peak_value)


def test_pulse_response_known_answer():
    # matched through with 100 ps of delay: half the trapezoid, 100 ps late
    freq = np.arange(1, 4001) * 25e6
    through = np.exp(-2j * np.pi * freq * 100e-12)
    zero = np.zeros_like(through)
    network = channel.two_port(freq, zero, through, through, zero)
    time, voltage = channel.pulse_response(network, UI, EDGE, START)

    middle = START + 100e-12 + EDGE / 2 + UI / 2
    assert np.interp(middle, time, voltage) == pytest.approx(0.5, abs=0.01)
    assert np.interp(START + 100e-12 + EDGE / 2, time, voltage) == pytest.approx(0.25, abs=0.01)
    assert np.interp(START + 90e-12, time, voltage) == pytest.approx(0.0, abs=0.01)
    assert np.interp(START + 100e-12 + UI + EDGE + 10e-12, time, voltage) == pytest.approx(0.0, abs=0.01)


def test_read_wrdata_complex_and_real(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text(" frequency s21 s21 gain\n 1e9 0.5 -0.25 2\n 2e9 0.25 0.5 3\n")
    data = channel.read_wrdata(path)
    assert list(data) == ["frequency", "s21", "gain"]
    assert data["s21"][0] == 0.5 - 0.25j
    assert data["s21"][1] == 0.25 + 0.5j
    assert list(data["gain"]) == [2, 3]


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(channel.ChannelDataError, match="no such data file"):
        channel.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 1e9 0.5\n 2e9 0.4\n", "no header"),
    (" frequency s21\n 1e9 0.5\n 2e9\n", "columns"),
    (" frequency s21\n 1e9 0.5\n 2e9 x.4\n", "not a number"),
    (" frequency s21\n 1e9 0.5\n", "fewer than two"),
    (" frequency s21\n 1e9 0.5\n 2e9 nan\n", "nan"),
])
def test_garbled_data_file_fails(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(channel.ChannelDataError, match=message):
        channel.read_wrdata(path)


def test_pulse_response_rejects_log_grid():
    freq = np.logspace(7, 10, 50)
    ones = np.ones(50, dtype=complex)
    network = channel.two_port(freq, 0 * ones, ones, ones, 0 * ones)
    with pytest.raises(channel.ChannelDataError, match="uniform"):
        channel.pulse_response(network, UI, EDGE)
