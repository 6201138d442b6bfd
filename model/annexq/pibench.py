"""The pi bench: rx_pi, rx_c2c and rx_div stepped through all 64 codes while clocking."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from annexq import clockpath, spice
from annexq.clockpath import CODE_S, CODES, PERIOD, PHASES

# an edge may pass neither end of its step by more than half a code
STEP_TOLERANCE = 0.5 * CODE_S
# a divider slip moves ck0 by half its period against the interpolator; over 10 ps counts
SLIP_TOLERANCE = 10e-12


def circular(delta, period):
    """delta folded into [-period/2, period/2)."""
    return np.mod(np.asarray(delta) + period / 2, period) - period / 2


def unwrapped_phases(phases_s, period=PERIOD):
    """Per-code delays (modulo period) unwrapped upward from code 0, in seconds."""
    steps = circular(np.diff(np.append(phases_s, phases_s[0])), period)
    return phases_s[0] + np.concatenate([[0.0], np.cumsum(steps[:-1])]), steps


def inl_deg(phases_s, period=PERIOD):
    """Largest deviation from the best line of slope one period over 64 codes, in degrees."""
    unwrapped, _ = unwrapped_phases(phases_s, period)
    deviation = unwrapped - np.arange(len(phases_s)) * period / len(phases_s)
    return (deviation.max() - deviation.min()) / 2 / period * 360


def static_steps_rise(phases_s, period=PERIOD):
    _, steps = unwrapped_phases(phases_s, period)
    return bool(np.all(steps > 0)), steps


def step_excursion(edges, old, new, period):
    """How far, in seconds, the edges of one step pass outside the span from old to new."""
    low = min(0.0, circular(new - old, period))
    high = max(0.0, circular(new - old, period))
    offsets = circular(np.asarray(edges) - old, period)
    return float(max(0.0, np.max(offsets - high, initial=0.0), np.max(low - offsets, initial=0.0)))


def phase_spread(row):
    """Spread of the four sampling phases about even spacing in one window, in seconds."""
    offsets = [circular(row[node] - row["ck0"] - index * PERIOD / 2, 2 * PERIOD)
               for index, node in enumerate(PHASES)]
    return max(offsets) - min(offsets)


def monotonic_verdict(rises, worst_step, slip, widest_spread):
    """Every code steps up, no step passes its ends by more than half a code, and the divider holds."""
    # a spread over a quarter period is a divider out of order, not skew
    slipped = slip > SLIP_TOLERANCE or widest_spread > PERIOD / 4
    return bool(rises and worst_step <= STEP_TOLERANCE and not slipped)


def divider_slip(rows):
    """Largest move of ck0 from window to window beyond what the interpolator moved."""
    slip = 0.0
    for before, after in zip(rows, rows[1:]):
        moved = circular(after["pi"] - before["pi"], PERIOD)
        slip = max(slip, abs(float(circular(after["ck0"] - before["ck0"] - moved, 2 * PERIOD))))
    return slip


def analyse_run(t, columns, windows, stop, vdd):
    rows = clockpath.settled_phases(t, columns, windows, stop, vdd)
    pi_edges = clockpath.crossings(t, columns["v(pip)"] - columns["v(pin)"], 0.0)
    clock_edges = {node: clockpath.crossings(t, columns[f"v({node})"], vdd / 2) for node in PHASES}
    worst_step = 0.0
    steps = []
    for index in range(1, len(windows)):
        start = windows[index].start
        end = windows[index + 1].start if index + 1 < len(windows) else stop
        old, new = rows[index - 1], rows[index]
        inside = pi_edges[(pi_edges >= start) & (pi_edges < end)]
        excursion = step_excursion(inside, old["pi"], new["pi"], PERIOD)
        for node, edges in clock_edges.items():
            inside = edges[(edges >= start) & (edges < end)]
            excursion = max(excursion, step_excursion(inside, old[node], new[node], 2 * PERIOD))
        steps.append((old["code"], new["code"], excursion))
        worst_step = max(worst_step, excursion)

    slip = divider_slip(rows)
    swing = []
    for index, window in enumerate(windows):
        end = windows[index + 1].start if index + 1 < len(windows) else stop
        inside = (t >= end - PERIOD) & (t < end)
        swing.append(np.ptp(columns["v(pip)"][inside]))
    return rows, steps, worst_step, slip, float(min(swing))


def measured_arc(phases_s):
    """The measured codes in code order, starting after the unmeasured ones, and whether the arc
    closes on itself."""
    present = np.flatnonzero(~np.isnan(phases_s))
    if present.size == 0:
        raise clockpath.ClockPathError("no code was measured")
    if present.size == len(phases_s):
        return np.arange(len(phases_s)), True
    missing = np.flatnonzero(np.isnan(phases_s))
    first = (missing[-1] + 1) % len(phases_s)
    order = np.mod(first + np.arange(len(phases_s)), len(phases_s))
    order = order[~np.isnan(phases_s[order])]
    if np.any(np.mod(np.diff(order), len(phases_s)) != 1):
        raise clockpath.ClockPathError("the measured codes are not one run of neighbours")
    return order, False


def arc_figures(phases_s, period=PERIOD):
    """Steps between neighbouring codes and the INL over the measured arc."""
    order, closed = measured_arc(phases_s)
    if closed:
        rises, steps = static_steps_rise(phases_s, period)
        return rises, steps, inl_deg(phases_s, period)
    steps = circular(np.diff(phases_s[order]), period)
    unwrapped = phases_s[order[0]] + np.concatenate([[0.0], np.cumsum(steps)])
    deviation = unwrapped - np.arange(order.size) * period / len(phases_s)
    return bool(np.all(steps > 0)), steps, (deviation.max() - deviation.min()) / 2 / period * 360


def run(workdir, header, netlist, vdd, report, runs=None):
    started = time.process_time() + children_cpu()
    chosen = clockpath.static_runs()
    runs = list(range(len(chosen))) if runs is None else runs
    pi = np.full(CODES, np.nan)
    ck0 = np.full(CODES, np.nan)
    spreads, swings, worst_step, slip = [], [], 0.0, 0.0
    done = spice.side_by_side(lambda number=number: clockpath.run_codes(chosen[number], workdir / f"run{number}",
                                                                      header, netlist, vdd)
                              for number in runs)
    for t, columns, windows, stop in done:
        rows, steps, run_step, run_slip, swing = analyse_run(t, columns, windows, stop, vdd)
        # Each code's static phase comes from its first window reached by a step up. A run's
        # first window follows the start-up, while rx_c2c still settles its bias, so it is left out.
        for row in rows[1:]:
            if np.isnan(pi[row["code"]]):
                pi[row["code"]] = row["pi"]
                ck0[row["code"]] = np.mod(row["ck0"], PERIOD)
            spreads.append(phase_spread(row))
        for before, after, excursion in steps:
            if before in (15, 16, 31, 32, 47, 48, 63, 0) and after in (15, 16, 31, 32, 47, 48, 63, 0):
                report(f"step_{before}_{after}_excursion_ps", excursion * 1e12)
        worst_step = max(worst_step, run_step)
        slip = max(slip, run_slip)
        swings.append(swing)
    if len(runs) == len(chosen) and (np.isnan(pi).any() or np.isnan(ck0).any()):
        raise clockpath.ClockPathError("some codes were never measured")
    report("codes_measured", int(np.sum(~np.isnan(ck0))))

    rises, steps, inl = arc_figures(ck0)
    pi_rises, _, pi_inl = arc_figures(pi)
    monotonic = monotonic_verdict(rises and pi_rises, worst_step, slip, max(spreads))
    report("step_min_deg", steps.min() / PERIOD * 360)
    report("step_max_deg", steps.max() / PERIOD * 360)
    report("step_excursion_ps", worst_step * 1e12)
    report("divider_lag_drift_ps", slip * 1e12)
    report("pi_inl_deg", pi_inl)
    report("inl_deg", inl)
    report("monotonic", int(monotonic))
    report("swing_mv", min(swings) * 1e3)
    report("phase_spread_ps", max(spreads) * 1e12)
    report("phase_spread_mean_ps", float(np.mean(spreads)) * 1e12)
    report("cpu_s", time.process_time() + children_cpu() - started)
    return monotonic


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def setup(corner, overrides):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        if overrides:
            raise ValueError("--set is for runs outside signoff; use signoff sim --at")
        return Path(os.environ.get("SIGNOFF_DIR", ".")).resolve(), Path(header), Path(netlist), float(os.environ["SIGNOFF_VDD"])
    name = "-".join([corner] + [f"{key}{value:g}" for key, value in sorted(overrides.items())])
    workdir = (spice.ROOT / "build" / "pi" / name).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params = {key: value for key, value in overrides.items() if key not in ("temp", "vdd")}
    lines = spice.header_text(corner, params).splitlines()
    vdd = overrides.get("vdd", spice.corners()[corner]["vdd"])
    for index, line in enumerate(lines):
        if line.startswith(".temp") and "temp" in overrides:
            lines[index] = f".temp {overrides['temp']:g}"
        if line.startswith(".param vdd="):
            lines[index] = f".param vdd={vdd:g}"
    header = workdir / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = workdir / "cells.spice"
    netlist.write_text(spice.cells_text(["rx_bias", "rx_pi", "rx_c2c", "rx_div"]))
    return workdir, header, netlist, vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="outside signoff only")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="outside signoff only: temp, vdd or a corner parameter such as rfac")
    parser.add_argument("--runs", help="outside signoff only: comma-separated run numbers, for a short check")
    args = parser.parse_args(argv)

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        overrides = {key: float(value) for key, value in (item.split("=", 1) for item in args.set)}
        runs = [int(number) for number in args.runs.split(",")] if args.runs else None
        if runs is not None and os.environ.get("SIGNOFF_HEADER"):
            raise ValueError("--runs is for runs outside signoff")
        workdir, header, netlist, vdd = setup(args.corner, overrides)
        run(workdir, header, netlist, vdd, report, runs)
    except (clockpath.ClockPathError, spice.SpiceError, ValueError, FileNotFoundError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
