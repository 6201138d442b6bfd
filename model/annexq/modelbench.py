"""The model bench: block benches at one corner, then the statistical eye, lock and jitter tolerance.

Every rate printed is an estimate. It assumes 0.01 UI rms random jitter on
every sample, the phase spread of the loop copy (dither, interpolator
quantisation and +-200 ppm) with Gaussian tails, the loop's tracking of
sinusoidal jitter as a bounded offset at each phase of the sinusoid, the
sampler's sensitivity as a dead band about each threshold, independent
equiprobable symbols, the front-end fit's residual as a distribution of its
own, and no other noise.
"""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from annexq import clockpath, lane, loopsim, pibench, prbs, pwl, spice, statmodel, waves
from annexq.frontfit import FULL_SCALE, Front, code_for, fit_front, line_offsets, line_volts, place_codes
from annexq.lane import UI, Lane, LaneError, Setup
from annexq.statmodel import ModelError

CHANNELS = ("long", "short")
BOOSTS = lane.BOOSTS
PPM = (200, -200)
OFFSETS_UI = np.arange(-77, 78) / 128
LOCK_WORDS = 100_000
# the loop copy pulls in on its wide gains and takes its tracking ones when rx_seq's copy declares lock;
# the jitter starts after this
SETTLE_WORDS = 3_000
# jitter tolerance: run length, bisection steps and the largest amplitude tried
JTOL_WORDS = 5_000
JTOL_STEPS = 7
JTOL_CEILING_UIPP = {1e6: 5.0, 1e7: 0.5}
JTOL_ROW_UIPP = {1e6: 1.0, 1e7: 0.1}
# the sampler must resolve within this time after its clock crosses mid-rail
RESOLVE_SECONDS = 100e-12
SENSITIVITY_RANGE = (0.05e-3, 20e-3)
SENSITIVITY_STEPS = 7


# block benches

def read_symbols(path, ui=UI, edge=lane.EDGE):
    """Symbols of a PWL pattern file, read in the flat middle of each symbol."""
    t, v = pwl.read_pwl(path)
    count = int(round(t[-1] / ui))
    if count < 1:
        raise ModelError(f"{path}: the pattern is shorter than one symbol")
    middles = (np.arange(count) + 0.5) * ui + edge / 2
    values = np.interp(middles, t, v)
    symbols = np.round(values).astype(int)
    if not np.allclose(values, symbols, atol=1e-6) or not np.isin(symbols, statmodel.LEVELS).all():
        raise ModelError(f"{path}: the pattern holds values other than the PAM4 levels -3, -1, 1 and 3")
    return symbols


def check_pattern(symbols, where):
    """The symbols must be the lane's PRBS7 pattern from its start."""
    expected = np.tile(prbs.lane_pattern(), len(symbols) // prbs.PERIOD + 1)[:len(symbols)]
    wrong = np.flatnonzero(np.asarray(symbols) != expected)
    if wrong.size:
        raise ModelError(f"{where}: symbol {wrong[0]} is {symbols[wrong[0]]}, the PRBS7 pattern has {expected[wrong[0]]}")


def load_front(folder):
    """A front-end run's waveforms and the symbols its deck carried."""
    folder = Path(folder)
    sent = read_symbols(folder / "symbols.pwl")
    check_pattern(sent, folder / "symbols.pwl")
    names = ["v(ctp)-v(ctn)", "v(t2p)-v(t2n)", "v(ctp)+v(ctn)"]
    t, columns = waves.read_wrdata(folder / "front.txt", names)
    return Front(t, columns[names[0]], columns[names[1]], columns[names[2]] / 2, sent)


def clock_phases(bench):
    """Edges of the four sampling phases at PI code 0: ck0's last edge and each phase's offset from even spacing in UI."""
    vdd = bench.setup.vdd
    stop = lane.PROBE_STOP
    deck = bench.clock_deck(0)
    saves = lane.PROBE_SAVES
    deck += lane.control(stop, lane.STEP, saves, "phases.txt")
    folder = bench._run("phases", deck)
    t, columns = waves.read_wrdata(folder / "phases.txt", saves)
    return phase_offsets(t, [columns[name] for name in saves], vdd, stop / 2)


def phase_offsets(t, waves_by_phase, vdd, after):
    """ck0's last rising edge, and each phase's last edge against ck0's plus its quarter of the period."""
    edges = []
    for phase, wave in enumerate(waves_by_phase):
        found = lane.rising(t, wave, vdd / 2)
        found = found[found > after]
        if found.size < 2:
            raise ModelError(f"clock path: {lane.PHASES[phase]} does not toggle")
        edges.append(found)
    period = float(np.median(np.diff(edges[0])))
    if abs(period - 4 * UI) > 0.1 * UI:
        raise ModelError(f"clock path: ck0 period is {period * 1e12:.1f} ps, not four UI")
    reference = edges[0][-1]
    offsets = []
    for phase, found in enumerate(edges):
        nearest = found[np.argmin(np.abs(found - (reference + phase * UI)))]
        lead = (nearest - reference - phase * UI + period / 2) % period - period / 2
        offsets.append(lead / UI)
    return reference, np.array(offsets)


def interpolator_delays(setup):
    """ck0's delay from the bench clock at each PI code, modulo the interpolator's period as the pi bench reads it."""
    # the longest runs of the bench, so they go first
    delays, _ = clockpath.code_phases(setup.workdir / "pi", setup.header, setup.netlist, setup.vdd, rank=spice.CHAIN)
    return np.mod(delays[:, 0], clockpath.PERIOD)


def nearest_code(target_ui, code_phases_ui):
    """The code whose phase lies nearest target_ui modulo one UI."""
    distance = (np.asarray(code_phases_ui) - target_ui + 0.5) % 1.0 - 0.5
    return int(np.argmin(np.abs(distance)))


def sampler_sensitivity(bench):
    """Smallest input that one sampler resolves to full swing within RESOLVE_SECONDS, by bisection on a log scale."""
    setup = bench.setup
    vdd = setup.vdd
    period = 250e-12
    first = 100e-12
    trial = first + period

    def resolves(level):
        name = f"sense{level * 1e6:.0f}"
        change = first + period / 2
        deck = lane.bench_head(setup, "sampler sensitivity") + lane.supplies(vdd)
        deck += [f"Vclk sclk 0 pulse(0 {vdd} {first - 7.5e-12:g} 15p 15p {period / 2 - 15e-12:g} {period:g})",
                 "Rclk sclk clk 100",
                 # the first decision presets the latch low, the second is the trial at +level
                 f"Vinp sinp 0 pwl(0 0.24 {change:g} 0.24 {change + 5e-12:g} {0.25 + level / 2:g})",
                 f"Vinn sinn 0 pwl(0 0.26 {change:g} 0.26 {change + 5e-12:g} {0.25 - level / 2:g})",
                 "Rinp sinp inp 1k", "Rinn sinn inn 1k",
                 "Vt3 t3 0 0", "Vt2 t2 0 0", "Vt1 t1 0 0", "Vt0 t0 0 0",
                 "Xs inp inn clk qp qn t3 t2 t1 t0 vdd vss rx_sampler",
                 "Cqp qp 0 1f", "Cqn qn 0 1f"]
        deck += lane.control(trial + RESOLVE_SECONDS, 0.5e-12, ["v(qp)", "v(qn)"], "q.txt")
        folder = bench._run(name, deck, spice.CHAIN)
        t, columns = waves.read_wrdata(folder / "q.txt", ["v(qp)", "v(qn)"])
        before = np.interp(first + period / 2, t, columns["v(qp)"] - columns["v(qn)"])
        if before > -vdd / 2:
            raise ModelError("sampler sensitivity: the preset decision did not come out low")
        return columns["v(qp)"][-1] - columns["v(qn)"][-1] > vdd / 2

    low, high = SENSITIVITY_RANGE
    if not resolves(high):
        raise ModelError(f"the sampler does not resolve {high * 1e3:g} mV within {RESOLVE_SECONDS * 1e12:g} ps")
    if resolves(low):
        return low
    for _ in range(SENSITIVITY_STEPS):
        middle = np.sqrt(low * high)
        if resolves(middle):
            high = middle
        else:
            low = middle
    return high


def report_sensitivity(report, sensitivity):
    """The sampler's sensitivity, or at the search's floor the bound that it stands for."""
    if sensitivity <= SENSITIVITY_RANGE[0]:
        report("sensitivity_at_most_mv", sensitivity * 1e3)
    else:
        report("sensitivity_mv", sensitivity * 1e3)


# model

@dataclass
class Channel:
    boost: int
    response: statmodel.Response
    reference: float
    transfer: object
    codes: dict
    volts: dict
    offsets: np.ndarray
    lock_ui: float
    top_opening: float


def placed_lines(fit, sweeps, top, bottom):
    """The logic's line codes from the top and bottom levels' medians, and each line's threshold.

    Thresholds are in volts of the code-0 line, with each line placed by
    frontfit.line_offsets as in the lane's model eye and the training.
    """
    offsets = line_offsets(fit, sweeps)
    codes = place_codes(code_for(top, offsets), code_for(bottom, offsets))
    return codes, {name: line_volts(code, offsets) for name, code in codes.items()}, offsets


def build_channel(front, boost, sweeps, e_offsets_ui):
    """Response, codes and the detector's lock for one channel at one boost."""
    fit = fit_front(front, OFFSETS_UI)
    response, reference, transfer = fit.response, fit.reference, fit.transfer

    votes = loopsim.vote_table(response, e_offsets_ui)
    lock_ui = votes.lock_ui()
    index = int(np.argmin(np.abs(OFFSETS_UI - lock_ui)))
    bottom_level = statmodel.level_median(response, index, -3)
    codes, volts, offsets = placed_lines(fit, sweeps, statmodel.level_median(response, index, 3), bottom_level)
    high, low = top_high(codes), bottom_low(code_for(bottom_level, offsets))
    if high and low:
        raise ModelError(f"both levels lie past E's full scale at boost {boost}, so training stops with beyond_reach")
    if high:
        # rx_mmpd votes only at dLow with the top level stopped, where E stays from the lock check on
        votes = loopsim.vote_table(response, e_offsets_ui, level=-3)
    votes.top_high, votes.bottom_low = high, low
    votes.top_codes = level_codes(response, offsets, 3)
    votes.bottom_codes = level_codes(response, offsets, -3)
    top = top_opening(response, index)
    channel = Channel(boost, response, reference, transfer, codes, volts, offsets, lock_ui, top)
    return channel, votes


def top_high(codes):
    """rx_dlev's top_high: E's code at the top level reaches full scale."""
    return codes["e"] >= FULL_SCALE


def bottom_low(code):
    """rx_dlev's bottom_low: E's code at the bottom level reaches full scale."""
    return code <= -FULL_SCALE


def top_opening(response, index):
    """Opening of the top sub-eye, between levels 3 and 1, at one offset of the response."""
    return statmodel.opening(response, index, 3)


def level_codes(response, offsets, level):
    """A level's median at each offset in line codes, fractional, as rx_dlev follows it."""
    grid = np.arange(-FULL_SCALE, FULL_SCALE + 1)
    volts = np.array([line_volts(code, offsets) for code in grid])
    medians = [statmodel.level_median(response, index, level) for index in range(response.offsets_ui.size)]
    return np.interp(medians, volts, grid)


def narrowest(widths):
    """The line with the smallest width, and that width."""
    line = min(widths, key=widths.get)
    return line, widths[line]


def choose_boost(candidates):
    """The boost whose top sub-eye opens wider at its lock, as rx_boost chooses."""
    return max(candidates, key=lambda pair: pair[0].top_opening)


def lock_spread(make_loop, votes, code_phases_ui, seed, make_sequence=None):
    """Phase errors of the loop at each frequency offset after it settles, and the word at which each was ready."""
    runs, ready = {}, {}
    for ppm in PPM:
        phases = loopsim.data_phase(SETTLE_WORDS + LOCK_WORDS, ppm)
        states = []
        errors = loopsim.run_loop(make_loop, votes, phases, seed=seed, code_phases_ui=code_phases_ui,
                                  make_sequence=make_sequence, states=states)
        runs[ppm] = errors[SETTLE_WORDS:]
        ready[ppm] = ready_words(states, SETTLE_WORDS)
    return runs, ready


def ready_words(states, settle):
    """The first word at READY, and the words out of READY after the settle; the run's length where never ready."""
    flags = np.array([state[0] for state in states], dtype=bool)
    first = int(np.argmax(flags)) if flags.any() else len(flags)
    return first, int(np.count_nonzero(~flags[settle:]))


def sub_eyes(rates, errors, data_offsets_ui):
    """Each line's width at the target rate and whether every phase's lock lies inside it."""
    centres, spread, mean, sigma = statmodel.phase_spread(errors)
    total = statmodel.total_spread(centres, spread)
    found = {}
    for name, rate in rates.items():
        smeared = statmodel.jittered(rate, OFFSETS_UI, centres, total)
        openings = [statmodel.open_region(OFFSETS_UI, smeared, mean + shift) for shift in data_offsets_ui]
        found[name] = (openings[0], all(opening.inside for opening in openings))
    return found, mean, sigma


def jitter_errors(make_loop, votes, code_phases_ui, ppm, uipp, hz, seed, make_sequence=None, states=None):
    """Phase errors of the loop after it settles, with sinusoidal jitter of uipp peak to peak at hz from then on."""
    phases = loopsim.data_phase(SETTLE_WORDS + JTOL_WORDS, ppm, uipp, hz, start=SETTLE_WORDS)
    return loopsim.run_loop(make_loop, votes, phases, seed=seed, code_phases_ui=code_phases_ui,
                            make_sequence=make_sequence, states=states)[SETTLE_WORDS:]


def tracking(make_loop, votes, code_phases_ui, hz, ppm, make_sequence=None, states=None):
    """How closely the loop follows the row's jitter at hz, whatever the eye: rms and peak-to-peak error in UI."""
    errors = jitter_errors(make_loop, votes, code_phases_ui, ppm, JTOL_ROW_UIPP[hz], hz, seed=2,
                           make_sequence=make_sequence, states=states)
    return float(np.std(errors)), float(np.ptp(errors))


def jitter_tolerance(make_loop, votes, code_phases_ui, rates, data_offsets_ui, hz, ppm, seed, make_sequence=None):
    def holds(amplitude):
        errors = jitter_errors(make_loop, votes, code_phases_ui, ppm, amplitude, hz, seed, make_sequence)
        # the sinusoid starts at the first word kept; with none every word's error is random
        cycles = loopsim.sine_cycles(JTOL_WORDS, hz) if amplitude > 0 else None
        return loopsim.worst_rate(rates, OFFSETS_UI, errors, data_offsets_ui, cycles) < statmodel.TARGET

    return loopsim.tolerance(holds, JTOL_CEILING_UIPP[hz], JTOL_STEPS)


def run(setup, report, make_loop, make_sequence=None, wire=1.0):
    started = time.process_time() + lane.children_cpu()
    # With the wire loads scaled the specification asks for the widths alone, so the jitter searches
    # are left out there. Both channels still run, since the line table's common mode is their mean.
    if wire != 1.0:
        print(f"wire = {wire:g}: no jitter tolerance", flush=True)

    benches = {}
    for channel in CHANNELS:
        folder = setup.workdir / channel
        folder.mkdir(parents=True, exist_ok=True)
        benches[channel] = Lane(Setup(setup.corner, setup.vdd, folder, setup.header, setup.netlist, channel))

    def front(channel, boost):
        t, ctle, line, common, sent = benches[channel].front_end(boost)
        folder = setup.workdir / channel / f"front{boost}"
        check_pattern(read_symbols(folder / "symbols.pwl"), f"front end {channel} boost {boost}")
        return Front(t, ctle, line, common, sent)

    # every block run that needs no other, the longest first
    long = benches["long"]
    cases = [(channel, boost) for channel in CHANNELS for boost in BOOSTS]
    found = spice.side_by_side([lambda: interpolator_delays(setup), long.aperture,
                               lambda: sampler_sensitivity(long), lambda: clock_phases(long),
                               *(lambda case=case: front(*case) for case in cases)])
    ck0, aperture, sensitivity, (edge0, phase_ui) = found[:4]
    fronts = dict(zip(cases, found[4:]))
    common = float(np.mean([np.mean(front.common) for front in fronts.values()]))
    table = long.line_table(common)
    if np.any(np.diff(table[1]) <= 0):
        raise ModelError("rx_lvl thresholds do not rise with the code")
    sweeps = long.line_sweeps
    report("lsb_mv", float(np.polyfit(table[0], table[1], 1)[0]) * 1e3)
    report("aperture_ps", aperture * 1e12)
    report_sensitivity(report, sensitivity)
    for phase, offset in zip(lane.PHASES, phase_ui):
        report(f"phase_{phase}_ps", offset * UI * 1e12)
    # each code's sampling phase, unwrapped upward from code 0
    unwrapped, steps = pibench.unwrapped_phases(ck0)
    code_ui = (unwrapped - unwrapped[0]) / UI
    report("interpolator_inl_deg", pibench.inl_deg(ck0))
    report("interpolator_step_min_deg", steps.min() / clockpath.PERIOD * 360)
    report("interpolator_step_max_deg", steps.max() / clockpath.PERIOD * 360)

    e_offsets = [phase_ui[0], phase_ui[2]]
    chosen = {}
    for name in CHANNELS:
        candidates = [build_channel(fronts[name, boost], boost, sweeps, e_offsets) for boost in BOOSTS]
        for channel, _ in candidates:
            report(f"top_opening_{name}_boost{channel.boost}_mv", channel.top_opening * 1e3)
        channel, votes = choose_boost(candidates)
        report(f"boost_{name}", channel.boost)
        report(f"fit_residual_{name}_mv", channel.response.residual * 1e3)
        for line, code in channel.codes.items():
            report(f"code_{name}_{line}", code)
            report(f"full_scale_{name}_{line}_pct", 100 * abs(code) / FULL_SCALE)
        report(f"top_high_{name}", int(votes.top_high))
        report(f"bottom_low_{name}", int(votes.bottom_low))

        rates = statmodel.line_error_rate(channel.response, {line: channel.volts[line] for line in statmodel.SUBEYES},
                                          sensitivity)
        # without jitter, at the logic's thresholds and at each sub-eye's centre
        levels = channel.response.levels(int(np.argmin(np.abs(OFFSETS_UI - channel.lock_ui))))
        centres = {"t2": (levels[3] + levels[2]) / 2, "t1": (levels[2] + levels[1]) / 2, "t0": (levels[1] + levels[0]) / 2}
        centred = statmodel.line_error_rate(channel.response, centres, sensitivity)
        for line, rate in rates.items():
            report(f"isi_width_{name}_{line}_ui", statmodel.open_region(OFFSETS_UI, rate).width_ui)
            report(f"isi_width_centred_{name}_{line}_ui", statmodel.open_region(OFFSETS_UI, centred[line]).width_ui)
            report(f"threshold_{name}_{line}_mv", (channel.volts[line] - centres[line]) * 1e3)
        # the detector's table and the lines' rates, kept in the run folder for loop studies
        np.savez(setup.workdir / f"votes_{name}.npz", offsets_ui=OFFSETS_UI, votes=loopsim.VOTES,
                 probabilities=votes.probabilities, top_codes=votes.top_codes, bottom_codes=votes.bottom_codes,
                 phase_ui=np.asarray(phase_ui), code_ui=code_ui,
                 **{f"rate_{line}": rate for line, rate in rates.items()})
        runs, ready = lock_spread(make_loop, votes, code_ui, seed=1, make_sequence=make_sequence)
        widths_by_case, inside, means = {}, True, []
        for ppm, errors in runs.items():
            found, mean, sigma = sub_eyes(rates, errors, phase_ui)
            means.append(mean)
            sign = "p" if ppm > 0 else "m"
            report(f"ready_word_{name}_{sign}200ppm", ready[ppm][0])
            report(f"words_not_ready_{name}_{sign}200ppm", ready[ppm][1])
            report(f"lock_spread_{name}_{sign}200ppm_ui", sigma)
            for line, (opening, line_inside) in found.items():
                report(f"width_{name}_{line}_{sign}200ppm_ui", opening.width_ui)
                # edges against ck0's mean sampling phase
                report(f"early_edge_{name}_{line}_{sign}200ppm_ui", opening.left_ui - mean)
                report(f"late_edge_{name}_{line}_{sign}200ppm_ui", opening.right_ui - mean)
                widths_by_case[f"{line} at {ppm:+d} ppm"] = opening.width_ui
                inside = inside and line_inside
        worst, width = narrowest(widths_by_case)
        print(f"{name} channel: narrowest sub-eye {worst}", flush=True)
        lock_ui = float(np.mean(means))
        lock_time = channel.reference + lock_ui * UI
        # any of the four phases may take any symbol, so the code only has to match modulo one UI
        code = nearest_code((lock_time - aperture - edge0) / UI, code_ui)
        report(f"lock_{name}_ps", lock_time * 1e12)
        report(f"lock_offset_{name}_ui", lock_ui)
        report(f"pi_code_{name}", code)
        chosen[name] = (channel, votes, rates)
        report(f"width_{name}_ui", width)
        report(f"lock_inside_{name}", int(inside))

    for hz, label in ((1e6, "1mhz"), (1e7, "10mhz")) if wire == 1.0 else ():
        found = {}
        for name in CHANNELS:
            channel, votes, rates = chosen[name]
            for ppm in PPM:
                states = []
                rms, peak_to_peak = tracking(make_loop, votes, code_ui, hz, ppm, make_sequence, states)
                sign = "p" if ppm > 0 else "m"
                report(f"track_{label}_{name}_{sign}200ppm_rms_ui", rms)
                report(f"track_{label}_{name}_{sign}200ppm_pp_ui", peak_to_peak)
                report(f"track_{label}_{name}_{sign}200ppm_words_not_ready", ready_words(states, SETTLE_WORDS)[1])
                amplitude = jitter_tolerance(make_loop, votes, code_ui, rates, phase_ui, hz, ppm, seed=2,
                                             make_sequence=make_sequence)
                report(f"jtol_{label}_{name}_{'p' if ppm > 0 else 'm'}200ppm_uipp", amplitude)
                found[f"{name} channel at {ppm:+d} ppm"] = amplitude
        worst, amplitude = narrowest(found)
        print(f"jitter tolerance at {label}: worst case {worst}, ceiling {JTOL_CEILING_UIPP[hz]:g} UIpp", flush=True)
        report(f"jtol_{label}_uipp", amplitude)

    report("cpu_s", time.process_time() + lane.children_cpu() - started)


def check_vote_rule(rule, vote_from_sum):
    """The loop copy's word vote must be the clipped sum that loopsim's vote table is built on."""
    if "clipped sum" not in rule.lower():
        raise ModelError(f"the loop copy combines votes as {rule!r}; the model's word vote is the clipped sum")
    largest = 6 * 2 * loopsim.E_SAMPLES
    for total in range(-largest, largest + 1, 2):
        expected = int(loopsim.vote_of_sums(total))
        if vote_from_sum(total) != expected:
            raise ModelError(f"the loop copy votes {vote_from_sum(total)} on a sum of {total}; "
                             f"the model's vote table takes {expected}")


def setup_from_env():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("the model bench runs under signoff: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    return Setup(corner, vdd, workdir, Path(header), Path(netlist), "long")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        from annexq.loop import VOTE_RULE, Loop, Sequence, vote_from_sum
        check_vote_rule(VOTE_RULE, vote_from_sum)
        print("Rates are estimates: 0.01 UI rms random jitter, the loop copy's phase spread at +-200 ppm with "
              "Gaussian tails, its tracking of sinusoidal jitter as a bounded offset at each phase, the "
              "sampler's sensitivity as a dead band, the fit's residual as its own distribution, no other "
              "noise.", flush=True)
        setup = setup_from_env()
        run(setup, report, lambda code: Loop(code=code), Sequence, float(os.environ.get("SIGNOFF_WIRE", "1")))
    except (ModelError, LaneError, clockpath.ClockPathError, spice.SpiceError, ValueError, FileNotFoundError,
            ImportError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
