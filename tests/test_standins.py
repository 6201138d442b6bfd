import subprocess

import numpy as np
import pytest

from annexq import lane, offcal, spice

STANDINS = spice.ROOT / "benches" / "standins"
PERIOD = 125e-12


def simulate(tmp_path, lines, saves, stop=2e-9):
    """Run a deck of stand-ins alone in ngspice and return its saved vectors by column."""
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["* stand-in check", *lines, ".control", "set wr_singlescale", "option noinit",
                               f"tran 0.5p {stop:g}", f"wrdata out.txt {' '.join(saves)}", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = tmp_path / "out.txt"
    if done.returncode or not out.is_file():
        raise AssertionError(f"ngspice failed on the stand-in deck:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return np.loadtxt(out, ndmin=2)


def bits(value, count):
    return [(value >> bit) & 1 for bit in range(count - 1, -1, -1)]


def test_standin_pi_turns_later_with_the_code_as_rx_pi_does(tmp_path):
    codes = (0, 1, 5, 16, 40)
    lines = [f".include {STANDINS / 'rx_pi.sp'}", "Vdd vdd 0 0.7", "Vss vss 0 0", "Rib ib 0 1k"]
    # Q lags I by a quarter period, as the lane's bench clocks give it
    for name, delay in (("i", 0.0), ("q", PERIOD / 4)):
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"B{name}{side} {name}{side} 0 v=0.55 + {sign * 0.15}*sin({2 * np.pi / PERIOD:.10g}*(time-{delay:g}))")
    for code in codes:
        gray = code ^ (code >> 1)
        pins = " ".join(f"k{code}g{bit}" for bit in range(5, -1, -1))
        lines += [f"Vk{code}g{bit} k{code}g{bit} 0 {0.7 * level}" for bit, level in zip(range(5, -1, -1), bits(gray, 6))]
        lines.append(f"Xpi{code} ip in qp qn p{code} n{code} {pins} ib vdd vss rx_pi")
    data = simulate(tmp_path, lines, [f"v(p{code})-v(n{code})" for code in codes])
    t = data[:, 0]
    late = t > 1e-9
    edges = []
    for column in range(len(codes)):
        v = data[:, 1 + column]
        rise = np.flatnonzero(late[:-1] & (v[:-1] < 0) & (v[1:] >= 0))[0]
        edges.append(t[rise] - v[rise] * (t[rise + 1] - t[rise]) / (v[rise + 1] - v[rise]))
    delays = (np.array(edges) - edges[0]) % PERIOD
    assert delays == pytest.approx(np.array(codes) * PERIOD / 64, abs=0.1e-12)


def test_standin_sampler_trips_at_its_trim_in_rx_samplers_sense(tmp_path):
    trims = (-7, -1, 0, 1, 5)
    lines = [f".include {STANDINS / 'rx_sampler.sp'}", "Vdd vdd 0 0.7", "Vss vss 0 0", "Vh h 0 0.7", "Vl l 0 0",
             "Vclk clk 0 pulse(0 0.7 10p 10p 10p 10p 40p)",
             # the input climbs 1 mV a clock
             "Vd d 0 pwl(0 -0.06 4.8n 0.06)", "Vcm cm 0 0.25", "Ep inp cm d 0 0.5", "En inn cm d 0 -0.5"]
    for index, trim in enumerate(trims):
        pins = " ".join("h" if bit else "l" for bit in bits(offcal.port_bits(trim), 4))
        lines.append(f"Xs{index} inp inn clk q{index} qb{index} {pins} vdd vss rx_sampler")
    data = simulate(tmp_path, lines, ["v(d)"] + [f"v(q{index})" for index in range(len(trims))], 4.8e-9)
    ramp = data[:, 1]
    for index, trim in enumerate(trims):
        high = np.flatnonzero(data[:, 2 + index] > 0.35)
        assert high.size, f"trim {trim} never trips"
        # the output rises about 30 ps after the clock edge that first sees the input past the trip
        trip = lane.TRIM_STEP * offcal.trip_steps(offcal.port_bits(trim))
        assert 0 < ramp[high[0]] - trip < 2e-3, f"trim {trim}"
