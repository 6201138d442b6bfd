"""Cal bench: the front end with PRBS7 on the long channel while cal rises and falls."""

import argparse
import math
import sys
import time
from types import SimpleNamespace

import numpy as np

from annexq import front, lane, prbs, pwl, spice, waves

UI = lane.UI
PATTERN_S = prbs.PERIOD * UI
# pattern periods before cal rises, with cal set, and after it falls
BEFORE = 2
DURING = 4
AFTER = 5
# one period of PRBS7 holds every run of symbols that the pattern sends
SWING_PERIODS = 1
# The run takes the largest step on nearly every point, so the step sets the cost. The step
# divides the UI, so a one-period mean meets the symbol edges at the same place on the grid
# wherever it starts. At 2 ps or 4 ps the means after cal falls wander as the window slides.
STEP_S = 3.125e-12
# cal rises as the pattern's run of three -3 symbols reaches rx_ctle, about 4.5 UI behind the driver
RISE_OFFSET_S = 5 * UI
CAL_EDGE_S = 20e-12
# one-period means are taken every half nanosecond after cal falls, from 1 ns past a period
MEAN_STEP_S = 0.5e-9
CLOSE_S = 1e-9
# deviations under this are settled, whatever the drift of the reference; about the numerical
# spread of a node near 0.45 V
FLOOR_V = 50e-6
# the boost that rx_seq's trim sees after reset
BOOST = 0


class CalError(RuntimeError):
    pass


def cal_times():
    """(rise, fall, end) of the run in seconds."""
    rise = BEFORE * PATTERN_S + RISE_OFFSET_S
    fall = rise + DURING * PATTERN_S
    return rise, fall, fall + AFTER * PATTERN_S


def cal_deck(bench, folder):
    setup = bench.setup
    vdd = setup.vdd
    rise, fall, end = cal_times()
    sent = bench.symbols(int(math.ceil(end / UI)) + 1)
    pwl.write_pwl(folder / "symbols.pwl", sent, UI, lane.EDGE)
    codes = lane.Codes(lines={name: 0 for name in lane.LINES}, boost=BOOST)
    # The operating point takes the pattern's mean, so the coupling caps start where the
    # pattern keeps them and the run before cal is periodic at once.
    deck = lane.bench_head(setup, "cal edges") + lane.supplies(vdd)
    deck += lane.line_in(folder / "symbols.pwl", on_grid=True, start=float(np.mean(bench.pattern)))
    deck += lane.code_sources(codes, vdd, only=("t2d", "boost"))
    deck += [f"Vcal cal_drive 0 pwl(0 0 {rise:.6e} 0 {rise + CAL_EDGE_S:.6e} {vdd} "
             f"{fall:.6e} {vdd} {fall + CAL_EDGE_S:.6e} 0)",
             f"Rcal cal_drive cal {lane.LOGIC_OHMS}"]
    deck += front.front_blocks()
    deck += [".option klu"]
    saves = ["v(ctp)", "v(ctn)", "v(rfac_run)", "v(cfac_run)"]
    deck += lane.control(end, STEP_S, saves, "cal.txt")
    return deck, saves


# measurements

def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise CalError(f"need matching 1-D time and value arrays, got {t.shape} and {v.shape}")
    if np.any(np.diff(t) <= 0):
        raise CalError("time does not increase")
    if not np.isfinite(v).all():
        raise CalError("non-finite value in the waveform")
    return t, v


def period_means(t, v, period, ends):
    """Mean of v over [end - period, end] for each end, from the trapezoid integral."""
    t, v = _checked(t, v)
    ends = np.asarray(ends, dtype=float)
    if period <= 0:
        raise CalError(f"period {period:g} s must be positive")
    if ends.size == 0:
        raise CalError("no window to average")
    if ends.min() - period < t[0] or ends.max() > t[-1]:
        raise CalError(f"a window of {period:g} s ending at {ends.min():g} to {ends.max():g} s "
                       f"lies outside the run, {t[0]:g} to {t[-1]:g} s")
    area = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    return (np.interp(ends, t, area) - np.interp(ends - period, t, area)) / period


def peak_to_peak(t, v, start, stop):
    t, v = _checked(t, v)
    inside = (t >= start) & (t <= stop)
    if start >= stop or inside.sum() < 2:
        raise CalError(f"no samples between {start:g} and {stop:g} s")
    return float(v[inside].max() - v[inside].min())


def quiet_settling(t, v, edge, stop, floor=FLOOR_V):
    """Settling after the edge of a waveform that carries no data, against its value at the end.

    The end value is the mean of the last tenth of [edge, stop]. The waveform has settled once
    its distance from the end value stays within e^-5 of the largest distance, or within the
    floor or twice what is left in that last tenth if either is larger, but never more than 1/e
    of it. Returns (tau, largest distance,
    settling time), where tau is the settling time over the log of the largest distance to that
    band, so a plain exponential gives its own time constant and a held step that falls late
    counts its delay. A waveform that never leaves the floor settles at once.
    """
    t, v = _checked(t, v)
    inside = (t >= edge) & (t <= stop)
    tail = (t >= stop - (stop - edge) / 10) & (t <= stop)
    if inside.sum() < 2 or tail.sum() < 2:
        raise CalError(f"too few samples between {edge:g} and {stop:g} s")
    final = float(np.mean(v[tail]))
    distance = np.abs(v[inside] - final)
    largest = float(distance.max())
    if largest <= floor:
        return 0.0, largest, 0.0
    # what is left in the tail (the line's own swing with cal set) is not settling
    left = float(np.abs(v[tail] - final).max())
    band = min(max(largest * math.exp(-5), floor, 2 * left), largest / math.e)
    outside = np.flatnonzero(distance > band)
    settle = float(t[inside][outside[-1]] - edge)
    return settle / math.log(largest / band), largest, settle


def decay_fit(times, deviation, edge, floor=FLOOR_V):
    """Time constant of a decaying deviation, by a straight-line fit of log |deviation| against time.

    The samples above the floor are fitted, and each must keep the first one's sign. Returns
    (tau, first deviation). A deviation that starts under the floor has nothing to fit and
    returns (0, first), and one that is under it within three samples returns the bound that
    its fall to the floor puts on the time constant.
    """
    times, deviation = _checked(times, deviation)
    if times.size < 3:
        raise CalError(f"need three or more samples, got {times.size}")
    first = float(deviation[0])
    if abs(first) <= floor:
        return 0.0, first
    above = np.flatnonzero(np.abs(deviation) > floor)
    if np.any(np.sign(deviation[above]) != np.sign(first)):
        raise CalError("the deviation changes sign above the floor, so it is no single decay")
    if above.size < 3:
        return float((times[above[-1]] - edge) / max(math.log(abs(first) / floor), 1.0)), first
    slope, _ = np.polyfit(times[above] - edge, np.log(np.abs(deviation[above])), 1)
    if slope >= 0:
        raise CalError(f"the deviation does not decay after the edge ({first * 1e3:.4f} mV at first)")
    return float(-1.0 / slope), first


def measure(t, plus, minus, rise, fall, period=PATTERN_S):
    """Figures of one run: the swing with cal set and the settling after each edge."""
    t, plus = _checked(t, plus)
    _, minus = _checked(t, minus)
    if not (t[0] + 1.5 * period <= rise and rise + SWING_PERIODS * period < fall <= t[-1] - 2 * period):
        raise CalError(f"cal edges at {rise:g} and {fall:g} s leave too little of the run, {t[0]:g} to {t[-1]:g} s")
    signals = {"diff": plus - minus, "cm": (plus + minus) / 2}
    found = {}

    # cal rises: nothing of the line should be left, so the raw waveforms are read
    for name, v in signals.items():
        tau, largest, settle = quiet_settling(t, v, rise, fall)
        found[f"on_tau_{name}"] = tau
        found[f"on_step_{name}"] = largest
        found[f"on_settle_{name}"] = settle
    # the swing is read over the last pattern period with cal set, once the edge has settled
    start = fall - SWING_PERIODS * period
    if rise + found["on_settle_diff"] > start:
        raise CalError(f"cal's differential settles {found['on_settle_diff'] * 1e9:.2f} ns after it rises, "
                       f"inside the last {SWING_PERIODS} pattern periods with cal set")
    found["swing"] = peak_to_peak(t, signals["diff"], start, fall)

    # cal falls: the pattern is back, so one-period means are held against the last period before
    # cal. The first window starts once the switches have closed, so no part of it lacks the line.
    # The common mode carries the pattern's own start-up, which the coupling caps settle with the
    # same time constant, so only its step is read and the differential gives the time constant.
    ends = np.arange(fall + period + CLOSE_S, t[-1], MEAN_STEP_S)
    deviations = {}
    for name, v in signals.items():
        reference = period_means(t, v, period, [rise - period / 2, rise])
        deviations[name] = period_means(t, v, period, ends) - reference[1]
        found[f"off_step_{name}"] = float(deviations[name][0])
        found[f"drift_{name}"] = abs(float(reference[1] - reference[0]))
    found["off_tau_diff"], _ = decay_fit(ends, deviations["diff"], fall,
                                         floor=max(FLOOR_V, 3 * found["drift_diff"]))
    return found


# figures

FOUND = ("swing", "on_tau_diff", "on_step_diff", "on_settle_diff", "off_step_diff", "drift_diff",
         "on_tau_cm", "on_step_cm", "on_settle_cm", "off_step_cm", "drift_cm", "off_tau_diff")
FACTORS = ("v(rfac_run)", "v(cfac_run)")


def time_constants(found):
    """(on, off, slowest) time constant in seconds: after cal rises the slower of the differential
    and the common mode, after it falls the differential's."""
    on_tau = max(found["on_tau_diff"], found["on_tau_cm"])
    off_tau = found["off_tau_diff"]
    return on_tau, off_tau, max(on_tau, off_tau)


def report_figures(found, columns, report):
    """Report the figures of measure and the run's mean rfac and cfac."""
    missing = [name for name in FOUND if name not in found] + [name for name in FACTORS if name not in columns]
    if missing:
        raise CalError(f"the run gave no {', '.join(missing)}")
    if not all(np.isfinite(found[name]) for name in FOUND):
        raise CalError(f"a figure of the run is not finite: {found}")
    if any(found[name] < 0 for name in ("swing", "on_tau_diff", "on_tau_cm", "off_tau_diff")):
        raise CalError(f"a swing or time constant of the run is negative: {found}")

    report("rfac", float(np.mean(columns["v(rfac_run)"])))
    report("cfac", float(np.mean(columns["v(cfac_run)"])))
    report("swing_mv", found["swing"] * 1e3)
    for name in ("diff", "cm"):
        report(f"on_tau_{name}_ns", found[f"on_tau_{name}"] * 1e9)
        report(f"on_step_{name}_mv", found[f"on_step_{name}"] * 1e3)
        report(f"on_settle_{name}_ns", found[f"on_settle_{name}"] * 1e9)
        report(f"off_step_{name}_mv", found[f"off_step_{name}"] * 1e3)
        report(f"reference_drift_{name}_mv", found[f"drift_{name}"] * 1e3)
    report("off_tau_diff_ns", found["off_tau_diff"] * 1e9)
    on_tau, off_tau, tau = time_constants(found)
    report("on_tau_ns", on_tau * 1e9)
    report("off_tau_ns", off_tau * 1e9)
    report("tau_ns", tau * 1e9)


def run(setup, report):
    started = time.process_time() + lane.children_cpu()
    bench = lane.Lane(setup)
    folder = setup.workdir / "cal"
    folder.mkdir(parents=True, exist_ok=True)
    deck, saves = cal_deck(bench, folder)
    bench._run(folder.name, deck, rank=spice.CHAIN)
    t, columns = waves.read_wrdata(folder / "cal.txt", saves)
    rise, fall, _ = cal_times()
    found = measure(t, columns["v(ctp)"], columns["v(ctn)"], rise, fall)
    report_figures(found, columns, report)
    report("cpu_s", time.process_time() + lane.children_cpu() - started)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--channel", default="long", choices=lane.CHANNELS)
    parser.add_argument("--corner", default="tt", help="outside signoff only")
    parser.add_argument("--set", action="append", default=[], metavar="PARAM=VALUE")
    args = parser.parse_args(argv)

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        setup = lane.setup_from_env(SimpleNamespace(standin=None, channel=args.channel,
                                                    corner=args.corner, set=args.set))
        run(setup, report)
    except (CalError, lane.LaneError, spice.SpiceError, ValueError, FileNotFoundError) as error:
        print(f"cal failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
