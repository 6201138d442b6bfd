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


def run(workdir, header, netlist, vdd, report):
    started = time.process_time() + children_cpu()
    pi = np.full(CODES, np.nan)
    ck0 = np.full(CODES, np.nan)
    spreads, swings, worst_step, slip = [], [], 0.0, 0.0
    for number, codes in enumerate(clockpath.static_runs()):
        t, columns, windows, stop = clockpath.run_codes(codes, workdir / f"run{number}", header, netlist, vdd)
        rows, steps, run_step, run_slip, swing = analyse_run(t, columns, windows, stop, vdd)
        for row in rows:
            pi[row["code"]] = row["pi"]
            ck0[row["code"]] = np.mod(row["ck0"], PERIOD)
            spreads.append(phase_spread(row))
        for before, after, excursion in steps:
            if before in (15, 16, 31, 32, 47, 48, 63, 0) and after in (15, 16, 31, 32, 47, 48, 63, 0):
                report(f"step_{before}_{after}_excursion_ps", excursion * 1e12)
        worst_step = max(worst_step, run_step)
        slip = max(slip, run_slip)
        swings.append(swing)
    if np.isnan(pi).any() or np.isnan(ck0).any():
        raise clockpath.ClockPathError("some codes were never measured")

    rises, steps = static_steps_rise(ck0)
    pi_rises, _ = static_steps_rise(pi)
    # a spread over a quarter period is a divider out of order, not skew
    slipped = slip > SLIP_TOLERANCE or max(spreads) > PERIOD / 4
    monotonic = rises and pi_rises and worst_step <= STEP_TOLERANCE and not slipped
    report("step_min_deg", steps.min() / PERIOD * 360)
    report("step_max_deg", steps.max() / PERIOD * 360)
    report("step_excursion_ps", worst_step * 1e12)
    report("divider_lag_drift_ps", slip * 1e12)
    report("pi_inl_deg", inl_deg(pi))
    report("inl_deg", inl_deg(ck0))
    report("monotonic", int(monotonic))
    report("swing_mv", min(swings) * 1e3)
    report("phase_spread_ps", max(spreads) * 1e12)
    report("phase_spread_mean_ps", float(np.mean(spreads)) * 1e12)
    report("cpu_s", time.process_time() + children_cpu() - started)
    return monotonic


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def setup(corner):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(os.environ.get("SIGNOFF_DIR", ".")).resolve(), Path(header), Path(netlist), float(os.environ["SIGNOFF_VDD"])
    workdir = (spice.ROOT / "build" / "pi" / corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(spice.header_text(corner))
    netlist = workdir / "cells.spice"
    netlist.write_text(spice.cells_text(["rx_bias", "rx_pi", "rx_c2c", "rx_div"]))
    return workdir, header, netlist, spice.corners()[corner]["vdd"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="outside signoff only")
    args = parser.parse_args(argv)

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        workdir, header, netlist, vdd = setup(args.corner)
        run(workdir, header, netlist, vdd, report)
    except (clockpath.ClockPathError, spice.SpiceError, ValueError, FileNotFoundError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
