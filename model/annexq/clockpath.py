"""Clock path from the bench clock to the four sampling phases, at every interpolator code."""

from dataclasses import dataclass

import numpy as np

from annexq import spice

CLOCK_HZ = 8e9
PERIOD = 1 / CLOCK_HZ
CODES = 64
CODE_S = PERIOD / CODES
PHASES = ("ck0", "ck90", "ck180", "ck270")

# bench clocks: sines through 50 ohm a side, as the lane drives them
CLOCK_CM = 0.55
CLOCK_AMPLITUDE = 0.15
CLOCK_OHMS = 50
CLOCK_RAMP = 0.3e-9

# code bits: 15 ps edges through the source resistance of a logic driver
CODE_EDGE = 15e-12
CODE_OHMS = 500

DWELL = 0.45e-9
LEAD = 0.6e-9
SETTLE = 0.2e-9
STEP = 2e-12

# Each phase carries four samplers (ck90 and ck270 counting the dummy on the error line), the
# demux and five clock branches of wire, as in the slice. The samplers' and the demux's clock pins
# stand as the charge that the real cells draw from a clock edge at tt: 0.58 fF a sampler, and
# 4.28 fF on ck0, 2.08 on ck90, 2.8 on ck180 and none on ck270 for the demux. Four real samplers
# a phase would double the cost of a run, since each resolves a decision every cycle.
SAMPLERS_PER_PHASE = 4
SAMPLER_CLOCK_F = 0.58e-15
DEMUX_CLOCK_F = (4.28e-15, 2.08e-15, 2.8e-15, 0.0)
DEMUX_CK2G_F = 7.6e-15
BRANCHES = 5
# ck2g also clocks the code latches of the four rx_lvl, one two-fin inverter each
LVL_CLOCK_F = 0.3e-15


class ClockPathError(RuntimeError):
    pass


def gray(code):
    return code ^ (code >> 1)


@dataclass
class Window:
    code: int
    start: float


def schedule(codes, lead=LEAD, dwell=DWELL):
    """Each code's window; the first code is held through the lead-in."""
    windows = [Window(codes[0], 0.0)]
    windows += [Window(code, lead + index * dwell) for index, code in enumerate(codes[1:])]
    stop = lead + (len(codes) - 1) * dwell
    return windows, stop


def check_steps(codes):
    for before, after in zip(codes, codes[1:]):
        if bin(gray(before) ^ gray(after)).count("1") != 1:
            raise ClockPathError(f"codes {before} and {after} differ in more than one Gray bit")


def code_sources(windows, vdd):
    """One PWL source a Gray bit, changing only where its bit changes."""
    out = []
    for bit in range(6):
        level = (gray(windows[0].code) >> bit) & 1
        points = [(0.0, level * vdd)]
        for window in windows[1:]:
            new = (gray(window.code) >> bit) & 1
            if new != level:
                start = window.start - CODE_EDGE / 2
                points += [(start, level * vdd), (start + CODE_EDGE, new * vdd)]
                level = new
        text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
        out.append(f"Vg{bit} sg{bit} 0 pwl({text})")
        out.append(f"Rg{bit} sg{bit} g{bit} {CODE_OHMS}")
        out.append(f"Cg{bit} g{bit} 0 {{1f*wire}}")
    return out


def bench_clocks():
    """Quadrature sines through their source resistance, I at zero phase.

    The amplitude rises over CLOCK_RAMP. A sine switched on at full swing carries a step of
    charge into rx_c2c's coupling capacitors, whose self-bias then takes over a nanosecond to
    settle, and ck90 and ck270 sit up to 1.5 ps off until it has.
    """
    out = []
    omega = 2 * np.pi * CLOCK_HZ
    for name, delay in (("i", 0.0), ("q", 0.25 * PERIOD)):
        for side, sign in (("p", 1), ("n", -1)):
            out.append(f"Bck{name}{side} sck{name}{side} 0 v={CLOCK_CM} + {sign * CLOCK_AMPLITUDE}"
                       f"*sin({omega:.10g}*(time-{delay:g}))*min(1, time/{CLOCK_RAMP:g})")
            out.append(f"Rck{name}{side} sck{name}{side} ck{name}{side} {CLOCK_OHMS}")
    return out


def phase_loads():
    out = []
    for phase, node in enumerate(PHASES):
        pins = SAMPLERS_PER_PHASE * SAMPLER_CLOCK_F + DEMUX_CLOCK_F[phase]
        out.append(f"Cpins_{node} {node} 0 {pins:.4g}")
        out.append(f"Cw_{node} {node} 0 {{{BRANCHES}f*wire}}")
    out.append(f"Cpins_ck2g ck2g 0 {DEMUX_CK2G_F + 4 * LVL_CLOCK_F:.4g}")
    out.append("Cw_ck2g ck2g 0 {6f*wire}")
    out.append("Cw_ck2gb ck2gb 0 {1f*wire}")
    return out


def start_state(vdd):
    held = {"xc2c.p2": 0.0, "xc2c.n2": vdd, "ckp": 0.0, "ckn": vdd,
            "xdiv.a": vdd, "xdiv.b": 0.0, "xdiv.c": 0.0, "xdiv.d": vdd, "xdiv.q2": 0.0,
            "xdiv.xa.x": 0.0, "xdiv.xb.x": vdd, "xdiv.xc.x": vdd, "xdiv.xd.x": 0.0}
    return [f".ic v({node})={value:g}" for node, value in held.items()]


SAVES = ["v(pip)", "v(pin)"] + [f"v({node})" for node in PHASES]


def deck(codes, vdd, lead=LEAD, dwell=DWELL):
    check_steps(codes)
    windows, stop = schedule(codes, lead, dwell)
    lines = ["* annex-quad clock path: rx_pi, rx_c2c and rx_div stepped through the Gray code",
             ".include $HEADER", ".include $NETLIST",
             # TSPC storage nodes have no DC path at the operating point
             ".option rshunt=1e9 klu",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Iref vdd iref 50u"]
    lines += bench_clocks() + code_sources(windows, vdd)
    lines += ["Xbias iref ibcg ibctle iblvl ibpi vdd vss rx_bias",
              "Xpi ckip ckin ckqp ckqn pip pin g5 g4 g3 g2 g1 g0 ibpi vdd vss rx_pi",
              "Xc2c pip pin ckp ckn vdd vss rx_c2c",
              "Xdiv ckp ckn ck0 ck90 ck180 ck270 ck2g ck2gb vdd vss rx_div"]
    # the other bias outputs into diodes of their blocks' size
    for node, fins in (("ibcg", 5), ("ibctle", 5), ("iblvl", 20)):
        lines.append(f"Nd_{node} {node} {node} vss vss nmos_lvt l=20n nfin={fins}")
    for node in ("pip", "pin", "ckp", "ckn", "ibpi", "ibcg", "ibctle", "iblvl"):
        lines.append(f"Cw_{node} {node} 0 {{1f*wire}}")
    lines += phase_loads() + start_state(vdd)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option noinit",
              f"tran {STEP:g} {stop:g} 0 {STEP:g}",
              f"wrdata clock.txt {' '.join(SAVES)}",
              "meas tran idd avg i(vdd) from=0.5n",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", windows, stop


def crossings(t, v, level, rising=True):
    """Interpolated instants where v crosses level in one direction."""
    above = v > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def wrap(delay, period):
    return np.mod(delay, period)


def settled_phases(t, columns, windows, stop, vdd, dwell=DWELL):
    """Each window's settled delays from the bench clock: the interpolator output modulo the
    8 GHz period, and each sampling phase modulo the 4 GHz period."""
    pi_edges = crossings(t, columns["v(pip)"] - columns["v(pin)"], 0.0)
    clock_edges = {node: crossings(t, columns[f"v({node})"], vdd / 2) for node in PHASES}
    rows = []
    for index, window in enumerate(windows):
        end = windows[index + 1].start if index + 1 < len(windows) else stop
        begin = max(window.start + SETTLE, end - dwell + SETTLE)
        row = {"code": window.code}
        inside = pi_edges[(pi_edges >= begin) & (pi_edges < end)]
        if inside.size == 0:
            raise ClockPathError(f"no interpolator edge in the window of code {window.code}")
        row["pi"] = circular_mean(inside, PERIOD)
        for node, edges in clock_edges.items():
            inside = edges[(edges >= begin) & (edges < end)]
            if inside.size == 0:
                raise ClockPathError(f"{node} has no rising edge in the settled part of code {window.code}")
            # the last edge is the most settled one
            inside = inside[-1:]
            row[node] = wrap(inside[0], 2 * PERIOD)
        rows.append(row)
    return rows


def circular_mean(instants, period):
    angle = 2 * np.pi * instants / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return wrap(mean / (2 * np.pi) * period, period)


def run_codes(codes, workdir, header, netlist, vdd, name="clock", rank=spice.SIDE):
    text, windows, stop = deck(list(codes), vdd)
    spice.run(text, workdir, name, header, netlist, rank=rank)
    t, columns = read_waves(workdir / "clock.txt")
    return t, columns, windows, stop


def read_waves(path):
    """The saved vectors. ngspice writes a breakpoint's tiny steps with equal printed times, so
    only the first row of each time is kept."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + len(SAVES) or data.shape[0] < 2:
        raise ClockPathError(f"{path}: expected {1 + len(SAVES)} columns of data, got {data.shape}")
    if not np.isfinite(data).all():
        raise ClockPathError(f"{path}: non-finite values")
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    if np.any(np.diff(data[keep, 0]) <= 0):
        raise ClockPathError(f"{path}: time runs backwards")
    return data[keep, 0], {name: data[keep, index + 1] for index, name in enumerate(SAVES)}


def code_phases(workdir, header, netlist, vdd, runs=None, rank=spice.SIDE):
    """Delay of ck0..ck270 from the bench clock's rising zero crossing at each of the 64 codes.

    Returns a (64, 4) array of delays in seconds, modulo the 4 GHz period, in the divider state
    that the lane starts from, and the interpolator output's delay modulo the 8 GHz period.
    """
    runs = runs or static_runs()
    delays = np.full((CODES, len(PHASES)), np.nan)
    pi = np.full(CODES, np.nan)
    done = spice.side_by_side(lambda number=number, codes=codes: run_codes(codes, workdir / f"run{number}", header,
                                                                          netlist, vdd, rank=rank)
                              for number, codes in enumerate(runs))
    for t, columns, windows, stop in done:
        # As in the pi bench, a code keeps its first window after the run's first one, which
        # rx_c2c spends settling its bias, so a code is read where a step up reached it.
        for row in settled_phases(t, columns, windows, stop, vdd)[1:]:
            if np.isnan(pi[row["code"]]):
                delays[row["code"]] = [row[node] for node in PHASES]
                pi[row["code"]] = row["pi"]
    if np.isnan(delays).any():
        raise ClockPathError("some codes were never measured")
    return delays, pi


def static_runs():
    """All 64 codes in two runs, with every quadrant boundary stepped both ways while clocking."""
    first = [63] + list(range(0, 17)) + [15] + list(range(16, 33)) + [31]
    second = [31] + list(range(32, 49)) + [47] + list(range(48, 64)) + [0, 63]
    return [first, second]
