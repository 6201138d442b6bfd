"""Front-end opening: driver, channel, pads, rx_cg, rx_ctle and one rx_lvl at code 0, each boost setting."""

import argparse
import sys
import time
from dataclasses import dataclass
from types import SimpleNamespace

import numpy as np

from annexq import lane, lock, pwl, spice, waves

UI = lane.UI
LEVELS = (-3, -1, 1, 3)
# The opening rows are set at the slow corner. Elsewhere one run at the highest boost gives rx_lvl's
# bias, and the lane bench shows the opening at every boost.
EYE_CORNERS = ("ss",)


@dataclass
class Opening:
    height: float
    width_ui: float
    line: str


def thresholds(levels):
    """T2, T1 and T0 as training places them, from the top and bottom levels (RA1)."""
    middle = (levels[3] + levels[-3]) / 2
    third = (levels[3] - levels[-3]) / 3
    return {"t2": (middle + third, 3), "t1": (middle, 1), "t0": (middle - third, -1)}


def mean_levels(y, symbols):
    found = {}
    for level in LEVELS:
        chosen = y[symbols == level]
        if chosen.size == 0:
            raise ValueError(f"mean_levels: no symbol at level {level}")
        found[level] = float(np.mean(chosen))
    return found


def level_ratio(levels):
    """Outer over inner level spacing, 3 when the chain is linear."""
    inner = levels[1] - levels[-1]
    if inner <= 0:
        raise ValueError(f"level_ratio: inner levels are not in order ({levels[-1]:g}, {levels[1]:g})")
    return (levels[3] - levels[-3]) / inner


def centred_height(y, above, threshold):
    """Twice the smaller distance of either side's nearest sample from the threshold."""
    y = np.asarray(y, dtype=float)
    above = np.asarray(above, dtype=bool)
    if above.all() or not above.any():
        raise ValueError("centred_height: need symbols on both sides of the threshold")
    return 2 * min(y[above].min() - threshold, threshold - y[~above].max())


def opening(t, v, instants, symbols, levels, steps=64):
    """Smallest sub-eye about its threshold at the instants, and the smallest width of the open region.

    Widths scan offsets over [-UI/2, UI/2) in UI/steps with the thresholds held,
    and the open region holding offset 0 is taken, its edges interpolated.
    """
    offsets = (np.arange(steps) / steps - 0.5) * UI
    centre = steps // 2
    worst_height, worst_width = None, None
    for name, (threshold, floor) in thresholds(levels).items():
        above = symbols >= floor
        heights = np.array([centred_height(waves.sample(t, v, instants + shift), above, threshold)
                            for shift in offsets])
        width = open_width(heights, centre, steps)
        if worst_height is None or heights[centre] < worst_height.height:
            worst_height = Opening(float(heights[centre]), width, name)
        if worst_width is None or width < worst_width.width_ui:
            worst_width = Opening(float(heights[centre]), width, name)
    return worst_height, worst_width


def open_width(heights, centre, steps):
    """Width in UI of the run of positive heights around the centre index."""
    if heights[centre] <= 0:
        return 0.0
    low = centre
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    high = centre
    while high < steps - 1 and heights[high + 1] > 0:
        high += 1
    # a region open to the end of the scan stops at half a UI
    left = 0.0 if low == 0 else low - heights[low] / (heights[low] - heights[low - 1])
    right = float(steps) if high == steps - 1 else high + heights[high] / (heights[high] - heights[high + 1])
    return (right - left) / steps


def front_deck(bench, boost, folder):
    """The lane's front end with rx_lvl biased as in the slice: 25 uA of the four-way ib_lvl (RV3)."""
    setup = bench.setup
    vdd = setup.vdd
    sent = bench.symbols(lane.FRONT_SYMBOLS)
    end = pwl.write_pwl(folder / "symbols.pwl", sent, UI, lane.EDGE)
    codes = lane.Codes(lines={name: 0 for name in lane.LINES}, boost=boost)
    deck = lane.bench_head(setup, "front end") + lane.supplies(vdd) + lane.line_in(folder / "symbols.pwl")
    deck += lane.code_sources(codes, vdd, only=("t2d", "boost", "cal"))
    deck += front_blocks()
    saves = ["v(ctp)-v(ctn)", "v(t2p)-v(t2n)", "i(vlvlib)", "v(rfac_run)", "v(cfac_run)"]
    deck += lane.control(end, lane.STEP, saves, "front.txt")
    return deck, saves, sent


def front_blocks():
    """rx_bias, rx_cg, rx_ctle and one rx_lvl at code 0 behind the pads, with the loads of the blocks left out."""
    blocks = ["Xbias iref ibcg ibctle iblvl ibpi vdd vss rx_bias",
              "Xcg inp inn cgp cgn ibcg vdd vss rx_cg",
              "Xctle cgp cgn ctp ctn boost2 boost1 boost0 cal ibctle vdd vss rx_ctle",
              "Vlvlib iblvl iblvl_one 0",
              "Xlvl ctp ctn t2p t2n t2d6 t2d5 t2d4 t2d3 t2d2 t2d1 t2d0 vss iblvl_one vdd vss rx_lvl",
              f"Clvlp ctp 0 {3 * lane.LVL_INPUT_F:g}", f"Clvln ctn 0 {3 * lane.LVL_INPUT_F:g}",
              f"Csp t2p 0 {4 * lane.SAMPLER_INPUT_F:g}", f"Csn t2n 0 {4 * lane.SAMPLER_INPUT_F:g}",
              "Rpi ibpi vss 10k",
              # corner parameters as the deck ran them
              "Vrfac rfac_run 0 {rfac}", "Vcfac cfac_run 0 {cfac}"]
    # the other three rx_lvl bias inputs, each rx_lvl's own stacked diode
    for index in range(3):
        blocks += [f"Nlvlib{index} iblvl iblvl lvls{index} vss nmos_lvt l=20n nfin=22",
                   f"Nlvlib{index}b lvls{index} iblvl vss vss nmos_lvt l=20n nfin=22"]
    for node in ("cgp", "cgn", "ctp", "ctn", "ibcg", "ibctle", "iblvl", "ibpi", "t2p", "t2n"):
        blocks.append(f"Cw_{node} {node} 0 {{1f*wire}}")
    return blocks


def front_run(bench, boost):
    folder = bench.setup.workdir / f"front{boost}"
    folder.mkdir(parents=True, exist_ok=True)
    deck, saves, sent = front_deck(bench, boost, folder)
    bench._run(folder.name, deck)
    t, columns = waves.read_wrdata(folder / "front.txt", saves)
    return t, columns, saves, sent


def measure(bench, t, line, sent):
    """Lock phase of the line's pulse response, its levels there and the smallest sub-eye."""
    pulse_t, pulse_v = bench.pulse_response(t, line, sent)
    locked = lock.mm_lock(pulse_t, pulse_v, UI)
    usable = lane.settled(t, sent, locked.tau)
    # the width scan reaches half a UI either side
    usable = usable[(usable + 1) * UI + locked.tau < t[-1]]
    instants = usable * UI + locked.tau
    symbols = sent[usable]
    levels = mean_levels(waves.sample(t, line, instants), symbols)
    by_height, by_width = opening(t, line, instants, symbols, levels)
    return locked, levels, by_height, by_width


def run(setup, report, boosts=lane.BOOSTS, kept=True):
    """Each boost's opening and rx_lvl's bias, and with kept the boost that training keeps and its opening."""
    started = time.process_time() + lane.children_cpu()
    bench = lane.Lane(setup)
    best = None
    runs = spice.side_by_side(lambda boost=boost: front_run(bench, boost) for boost in boosts)
    for boost, (t, columns, saves, sent) in zip(boosts, runs):
        line = columns["v(t2p)-v(t2n)"]
        locked, levels, by_height, by_width = measure(bench, t, line, sent)
        # ngspice's branch current runs from iblvl into the one rx_lvl
        bias = float(np.mean(columns["i(vlvlib)"]))
        report(f"height_boost{boost}_mv", by_height.height * 1e3)
        report(f"width_boost{boost}_ui", by_width.width_ui)
        report(f"lock_tau_boost{boost}_ps", locked.tau * 1e12)
        report(f"cursor_boost{boost}_mv", locked.h0 * 1e3)
        report(f"post_boost{boost}_mv", locked.post * 1e3)
        report("line_level_ratio", level_ratio(levels))
        report("lvl_bias_ua", bias * 1e6)
        report("rfac", float(np.mean(columns["v(rfac_run)"])))
        report("cfac", float(np.mean(columns["v(cfac_run)"])))
        if best is None or by_height.height > best[0].height:
            best = (by_height, by_width, boost)
    if kept:
        by_height, by_width, boost = best
        # the boost that training keeps, the larger smallest sub-eye
        report("boost", boost)
        report("height_mv", by_height.height * 1e3)
        report("width_ui", by_width.width_ui)
    report("cpu_s", time.process_time() + lane.children_cpu() - started)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--channel", default="long", choices=lane.CHANNELS)
    parser.add_argument("--corner", default="tt", help="outside signoff only")
    parser.add_argument("--set", action="append", default=[], metavar="PARAM=VALUE")
    parser.add_argument("--boost", type=int, choices=lane.BOOSTS, help="one boost setting only, while designing")
    args = parser.parse_args(argv)

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        setup = lane.setup_from_env(SimpleNamespace(standin=None, channel=args.channel,
                                                    corner=args.corner, set=args.set))
        if args.boost is not None:
            run(setup, report, (args.boost,))
        elif setup.corner in EYE_CORNERS:
            run(setup, report)
        else:
            run(setup, report, lane.BOOSTS[-1:], kept=False)
    except (lane.LaneError, spice.SpiceError, ValueError, FileNotFoundError) as error:
        print(f"front failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
