"""The transistor lane: 127 Gray-coded PRBS7 symbols through pads, channel and rx_slice.

Short runs come first. The front end (driver, channel, rx_cg, rx_ctle and one
rx_lvl line) carries the pattern at each boost, and the line's pulse response
gives the Mueller-Muller lock phase. DC sweeps of rx_lvl give the line DAC, the
clock path gives the sampling edge at a few interpolator codes and each phase's
offset, and one sampler on an rx_lvl line gives its aperture and sensitivity.
From these the model builds the slice as rx_logic sees it, and the logic trains
on it in Icarus. The whole slice then runs with the codes the logic found, and
its last 16 words at 2 GHz are compared with the symbols sent. Each sub-eye is
measured about its line's zero, where the sampler decides, at each of the four
sampling phases, and the model's line is measured the same way at the same
instants. Every deck takes the corner header that signoff writes.
"""

import argparse
import os
import re
import resource
import sys
import time
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from annexq import clockpath, eye, lock, offcal, prbs, pwl, spice, waves
from annexq.align import find_alignment
from annexq.channel import LENGTHS
from annexq.statmodel import ModelError

UI = 62.5e-12
EDGE = 15e-12

# symbols before the eye window (channel fill) and after it (demux latency)
# A symbol leaves rx_demux about 22 UI after it is sent, and the words are read from about 4 UI
# on, so the last 16 words read in 164 symbols start at symbol 6 or 14, past the start-up.
LEAD_SYMBOLS = 16
DRAIN_SYMBOLS = 21
COMPARED_WORDS = 16
FRONT_SYMBOLS = 160

# offsets of the model's response over one UI, for its pattern eye
MODEL_OFFSETS_UI = np.arange(-64, 65) / 128

# source resistance of the logic's drivers on the code pins
LOGIC_OHMS = 500
STEP = 2e-12
# The whole slice's operating point fails plain Newton and both gmin stepping methods
# and only source stepping converges, so it goes there at once. KLU cuts the matrix
# factoring, a third of the transient's time. Together they took the whole slice at tt
# from 2427 to 805 CPU seconds with every sub-eye within 0.001 mV.
WHOLE_OPTIONS = (".option klu", ".option gminsteps=0")
# gate loads standing in for blocks left out of the front-end run
LVL_INPUT_F = 0.35e-15
SAMPLER_INPUT_F = 0.3e-15
# four rx_lvl share one ib_lvl, as in the slice, so the table runs in groups of four
PROBES = (0, 16, 32, 48)
TABLE_CODES = ((-63, -40, -20, -8), (0, 8, 20, 40), (63, 30, -30, 4))
TABLE_STEP = 1e-3

LINES = ("t2", "t1", "t0", "e")
# a threshold line's sampler reads high for symbols at or above its floor
FLOORS = {"t2": 3, "t1": 1, "t0": -1}
PHASES = ("ck0", "ck90", "ck180", "ck270")
SAMPLERS = [(line, phase) for line in ("t2", "t1", "t0") for phase in range(4)] + [("e", 0), ("e", 2)]
# rx_sampler's nominal trim step at its input; offcal.trip_steps gives the direction
TRIM_STEP = 7.5e-3
# dummy error samplers on ck90 and ck270, with their trims at zero, so every phase carries four
DUMMIES = [("e", 1), ("e", 3)]
# rx_ctle's boost settings, from low to high, each closing one more peaking section
BOOSTS = (0, 1, 2, 3)
# each channel's deck is benches/channels/NAME.sp, with its subcircuit ch_NAME
CHANNELS = tuple(LENGTHS)


class LaneError(RuntimeError):
    pass


@dataclass
class Setup:
    corner: str
    vdd: float
    workdir: Path
    header: Path
    netlist: Path
    channel: str
    standins: list = field(default_factory=list)


@dataclass
class Codes:
    pi: int = 0
    lines: dict = field(default_factory=lambda: {line: 0 for line in LINES})
    boost: int = BOOSTS[-1]
    # rx_offcal's 4-bit port value for each sampler, keyed (line, phase)
    trim_bits: dict = field(default_factory=dict)


def gray(code):
    return code ^ (code >> 1)


def sign_magnitude(code):
    """A line code as rx_lvl takes it: d6 set for a positive code, then the magnitude."""
    magnitude = min(abs(int(code)), 63)
    return (1 if code > 0 else 0, magnitude)


def logic(value, vdd):
    return f"{vdd if value else 0}"


# deck pieces

def bench_head(setup, title, whole=False):
    lines = [f"* annex-quad lane: {title}", ".include $HEADER", ".include $NETLIST",
             ".include $ROOT/benches/channels/driver.sp",
             f".include $ROOT/benches/channels/{setup.channel}.sp"]
    if whole:
        lines.append(".include $ROOT/circuits/rx_slice.sp")
    # TSPC storage nodes and the stand-ins' event-driven nets have no DC path at the operating point
    lines.append(".option rshunt=1e9")
    return lines


def supplies(vdd, node="vdd"):
    return [f"Vdd {node} 0 {vdd}", "Vss vss 0 0", f"Iref {node} iref 50u"]


def line_in(pwl_path, on_grid=False, start=0.0):
    """Driver, channel and the receiver's pads, ending at nodes inp and inn.

    on_grid takes the symbols from a B-source, evaluated on the run's own time grid, in place of
    a PWL source, each of whose corners is a breakpoint where ngspice cuts the step to a tenth
    and the order to one. start is the symbol value at the operating point.
    """
    t, v = pwl.read_pwl(pwl_path)
    # start from the mean level, so the coupling capacitors charge to the line's mean
    t = np.concatenate([[0.0, EDGE], t[1:]])
    v = np.concatenate([[start, v[0]], v[1:]])
    if on_grid:
        points = [f"+ {time:.6e}, {value:.6g}," for time, value in zip(t, v)]
        points[-1] = points[-1].rstrip(",")
        source = ["Bsym sym 0 v = pwl(time,", *points, "+ )"]
    else:
        source = ["Vsym sym 0 pwl(", *[f"+ {time:.6e} {value:.6g}" for time, value in zip(t, v)], "+ )"]
    return [*source,
            "Vtx vtx 0 {vdd}",
            "Xtx txp txn sym vtx 0 tx_driver",
            "Xch txp txn inp inn ch_{channel}",
            "Cpadp inp 0 {150f*cfac}",
            "Cpadn inn 0 {150f*cfac}"]


bench_clocks = clockpath.bench_clocks


def code_sources(codes, vdd, only=None):
    """Static code bits, each from a logic driver's source resistance.

    An ideal source straight on a code pin once stalled the clock-path run at ff with a time
    step too small on a static inverter inside rx_pi, so every bit goes through LOGIC_OHMS.
    only keeps the pins whose names start with one of its prefixes.
    """
    levels = {}
    g = gray(codes.pi)
    for bit in range(6):
        levels[f"g{bit}"] = (g >> bit) & 1
    for line in LINES:
        sign, magnitude = sign_magnitude(codes.lines[line])
        levels[f"{line}d6"] = sign
        for bit in range(6):
            levels[f"{line}d{bit}"] = (magnitude >> bit) & 1
    unknown = set(codes.trim_bits) - set(SAMPLERS)
    if unknown:
        raise LaneError(f"no sampler {sorted(unknown)} in the slice to trim")
    # the port's bits as they are, t3 to t0
    for line, phase in SAMPLERS:
        bits = codes.trim_bits.get((line, phase), 0)
        offcal.port_trim(bits)
        for bit in range(4):
            levels[f"{line}p{phase}t{bit}"] = (bits >> bit) & 1
    # thermometer: setting s closes the first s sections
    for section in range(len(BOOSTS) - 1):
        levels[f"boost{section}"] = int(codes.boost > section)
    levels["cal"] = 0
    out = []
    for pin, value in levels.items():
        if only and not pin.startswith(only):
            continue
        out.append(f"V{pin} {pin}_drive 0 {logic(value, vdd)}")
        out.append(f"R{pin} {pin}_drive {pin} {LOGIC_OHMS}")
    return out


def slice_instance(name="rx_slice"):
    ports = ["inp", "inn", "ckip", "ckin", "ckqp", "ckqn", "iref", "boost2", "boost1", "boost0", "cal"]
    ports += [f"g{bit}" for bit in range(5, -1, -1)]
    for line in LINES:
        ports += [f"{line}d{bit}" for bit in range(6, -1, -1)]
    for line, phase in SAMPLERS:
        ports += [f"{line}p{phase}t{bit}" for bit in range(3, -1, -1)]
    # a late port token equal to a parameter name (vdd) is taken for the parameter by ngspice 45
    ports += [f"q{index}" for index in range(20)] + ["ck2g", "vdd_rx", "vss"]
    rows, row = [], "Xslice"
    for port in ports:
        if len(row) > 90:
            rows.append(row)
            row = "+"
        row += " " + port
    rows.append(f"{row} {name}")
    return rows


PROBE_SLICE = "rx_slice_clock"
# the lines' common mode at tt, and a margin off zero so that every sampler decides at once
PROBE_LINE_CM = 0.30
PROBE_LINE_DIFF = 0.02
PROBE_SAVES = [f"v(xslice.{node})" for node in PHASES]
# the bench clocks have settled by half way, and the phases are read on the last edges
PROBE_STOP = 1.0e-9


def probe_slice():
    """rx_slice with rx_cg, rx_ctle and the four rx_lvl taken out, for timing the sampling phases.

    The clock path, the samplers, the decoders and rx_demux stay as they are, so every phase
    carries the charge that the slice's own gates draw at this corner. Each line is held just
    off zero, each rx_lvl leaves its two clock inverters on ck2g, and the bias outputs of the
    blocks taken out go into diodes of their blocks' size.
    """
    text = (spice.CIRCUITS / "rx_slice.sp").read_text()
    body, inside = [], False
    for row in text.splitlines():
        if row.startswith(".subckt rx_slice "):
            inside = True
            row = row.replace("rx_slice", PROBE_SLICE, 1)
        if not inside:
            continue
        if row.startswith((".ends",)):
            break
        if row.startswith(("Xcg ", "Xctle ", "Xlvl_")):
            continue
        body.append(row)
    for line in ("2", "1", "0", "e"):
        body.append(f"Vhold_l{line}p l{line}p vss_rx {PROBE_LINE_CM + PROBE_LINE_DIFF / 2:g}")
        body.append(f"Vhold_l{line}n l{line}n vss_rx {PROBE_LINE_CM - PROBE_LINE_DIFF / 2:g}")
        body.append(f"Xlvlck1_{line} ck2g lvlckn_{line} vdd_rx vss_rx rx_lvl_inv nfin=2")
        body.append(f"Xlvlck2_{line} lvlckn_{line} lvlckl_{line} vdd_rx vss_rx rx_lvl_inv nfin=12")
    body += ["Ncgib ibcg ibcg vss_rx vss_rx nmos_lvt l=20n nfin=5",
             "Nctleib ibctle ibctle vss_rx vss_rx nmos_lvt l=20n nfin=5"]
    body += lvl_bias_loads(copies=4, ground="vss_rx")
    return body + [f".ends {PROBE_SLICE}"]


def start_state(vdd, prefix=""):
    """Bistable nodes held for the operating point: each sampler's latch reset, the divider in one state."""
    held = {}
    if prefix:
        for symbol in "hml":
            for phase in range(4):
                held[f"{symbol}{phase}"], held[f"{symbol}{phase}b"] = 0.0, vdd
        for phase in range(4):
            held[f"err{phase}"], held[f"err{phase}b"] = 0.0, vdd
        # ck0 and ck270 start high, so their samplers start in evaluation with a decided low
        for line, phase in SAMPLERS + DUMMIES:
            if phase in (0, 3):
                held[f"xs_{line}_{phase}.op"], held[f"xs_{line}_{phase}.on"] = 0.0, vdd
    held.update({"xc2c.p2": 0.0, "xc2c.n2": vdd, "ckp": 0.0, "ckn": vdd,
                 "xdiv.a": vdd, "xdiv.b": 0.0, "xdiv.c": 0.0, "xdiv.d": vdd, "xdiv.q2": 0.0,
                 "xdiv.xa.x": 0.0, "xdiv.xb.x": vdd, "xdiv.xc.x": vdd, "xdiv.xd.x": 0.0})
    # without uic, ngspice solves the operating point with these nodes clamped, then lets go
    return [f".ic v({prefix}{node})={value:g}" for node, value in held.items()]


def lvl_bias_loads(node="iblvl", copies=3, ground="vss"):
    """Bias inputs of the rx_lvl left out: each is rx_lvl's own stacked diode, as in the slice."""
    out = []
    for copy in range(copies):
        out.append(f"Nlvlib{copy} {node} {node} lvlib{copy}_s {ground} nmos_lvt l=20n nfin=22")
        out.append(f"Nlvlib{copy}b lvlib{copy}_s {node} {ground} {ground} nmos_lvt l=20n nfin=22")
        out.append(f"Cw_lvlib{copy}_s lvlib{copy}_s {ground} {{0.15f*wire}}")
    return out


def output_loads():
    # the logic's inputs, as wire capacitance only
    return [f"Cq{index} q{index} 0 {{1f*wire}}" for index in range(20)] + ["Cck2g ck2g 0 {2f*wire}"]


def control(tran_stop, step, saves, wrfile, extra=()):
    vectors = " ".join(saves)
    # keep only the vectors written, since by default ngspice holds every node of the deck in memory
    kept = " ".join(dict.fromkeys(re.findall(r"[vi]\([^()]+\)", vectors)))
    return [".control", "set wr_singlescale", "set wr_vecnames", "option noinit", f"save {kept}",
            f"tran {step:g} {tran_stop:g} 0 {step:g}",
            f"wrdata {wrfile} {vectors}", *extra, ".endc", ".end"]


def pulse_response(t, v, sent, first=-4, last=16, steps=32):
    """Least-squares pulse response from a PRBS run: p(tau + j UI) for j in [first, last]."""
    taps = np.arange(first, last + 1)
    usable = np.arange(-first + 24, len(sent) - last - 1)
    grid_t, grid_v = [], []
    for step in range(steps):
        tau = step * UI / steps
        instants = usable * UI + tau
        y = waves.sample(t, v, instants)
        matrix = np.column_stack([sent[usable - tap] for tap in taps] + [np.ones(usable.size)])
        solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
        for tap, value in zip(taps, solution[:-1]):
            grid_t.append(tau + tap * UI)
            grid_v.append(value)
    order = np.argsort(grid_t)
    return np.asarray(grid_t)[order], np.asarray(grid_v)[order]


# runs

class Lane:
    def __init__(self, setup):
        self.setup = setup
        self.pattern = prbs.lane_pattern()
        self.logs = {}
        self.lvl_bias = {}

    def _run(self, name, lines, rank=spice.SIDE):
        text = "\n".join(lines).replace("{channel}", self.setup.channel) + "\n"
        _, log = spice.run(text, self.setup.workdir / name, name, self.setup.header, self.setup.netlist, rank=rank)
        self.logs[name] = log
        return self.setup.workdir / name

    def symbols(self, count):
        reps = int(np.ceil(count / len(self.pattern)))
        return np.tile(self.pattern, reps)[:count]

    # front end and its pulse response

    def front_end(self, boost):
        """rx_cg, rx_ctle and one rx_lvl line at code 0 carrying the pattern.

        Returns time, the CTLE output, the line, the CTLE's common mode and the
        symbols sent. The bias current into the one rx_lvl goes in lvl_bias.
        """
        vdd = self.setup.vdd
        folder = self.setup.workdir / f"front{boost}"
        folder.mkdir(parents=True, exist_ok=True)
        sent = self.symbols(FRONT_SYMBOLS)
        end = pwl.write_pwl(folder / "symbols.pwl", sent, UI, EDGE)
        codes = Codes(lines={"t2": 0, "t1": 0, "t0": 0, "e": 0}, boost=boost)
        deck = bench_head(self.setup, "front end") + supplies(vdd) + line_in(folder / "symbols.pwl")
        deck += code_sources(codes, vdd, only=("t2d", "boost", "cal"))
        deck += ["Xbias iref ibcg ibctle iblvl ibpi vdd vss rx_bias",
                 "Xcg inp inn cgp cgn ibcg vdd vss rx_cg",
                 "Xctle cgp cgn ctp ctn boost2 boost1 boost0 cal ibctle vdd vss rx_ctle",
                 "Vlvlib iblvl iblvl1 0",
                 "Xlvl ctp ctn t2p t2n t2d6 t2d5 t2d4 t2d3 t2d2 t2d1 t2d0 vss iblvl1 vdd vss rx_lvl",
                 # the other three rx_lvl take their share of ib_lvl and load rx_ctle by their gates
                 *lvl_bias_loads(),
                 f"Clvlp ctp 0 {3 * LVL_INPUT_F:g}", f"Clvln ctn 0 {3 * LVL_INPUT_F:g}",
                 # four sampler inputs on the line
                 f"Csp t2p 0 {4 * SAMPLER_INPUT_F:g}", f"Csn t2n 0 {4 * SAMPLER_INPUT_F:g}",
                 "Rpi ibpi vss 10k"]
        for node in ("cgp", "cgn", "ctp", "ctn", "ibcg", "ibctle", "iblvl", "ibpi", "t2p", "t2n"):
            deck.append(f"Cw_{node} {node} 0 {{1f*wire}}")
        saves = ["v(ctp)-v(ctn)", "v(t2p)-v(t2n)", "v(ctp)+v(ctn)", "i(vlvlib)"]
        deck += control(end, STEP, saves, "front.txt")
        self._run(folder.name, deck)
        t, columns = waves.read_wrdata(folder / "front.txt", saves)
        self.lvl_bias[boost] = float(np.mean(columns["i(vlvlib)"]))
        return t, columns[saves[0]], columns[saves[1]], columns[saves[2]] / 2, sent

    def line_table(self, common_mode):
        """Input threshold of rx_lvl against its code, from DC sweeps of four instances on one rx_bias.

        The whole sweeps go in line_sweeps.
        """
        vdd = self.setup.vdd
        decks = []
        for chosen in TABLE_CODES:
            deck = bench_head(self.setup, "rx_lvl thresholds") + supplies(vdd)
            deck += ["Xbias iref ibcg ibctle iblvl ibpi vdd vss rx_bias",
                     "Rcg ibcg vss 10k", "Rctle ibctle vss 10k", "Rpi ibpi vss 10k",
                     f"Vcm cm 0 {common_mode:.4f}", "Vdiff dp cm 0", "Edn dn cm dp cm -1"]
            for index, code in enumerate(chosen):
                sign, magnitude = sign_magnitude(code)
                bits = [sign] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]
                names = [f"c{index}b{position}" for position in range(7)]
                deck += [f"V{name} {name} 0 {logic(bit, vdd)}" for name, bit in zip(names, bits)]
                deck.append(f"Xl{index} dp dn o{index}p o{index}n {' '.join(names)} vss iblvl vdd vss rx_lvl")
            saves = [f"v(o{index}p)-v(o{index}n)" for index in range(len(chosen))]
            deck += [".control", "set wr_singlescale", "set wr_vecnames",
                     f"dc Vdiff -0.175 0.175 {TABLE_STEP:g}", f"wrdata table.txt {' '.join(saves)}", ".endc", ".end"]
            decks.append(deck)
        folders = spice.side_by_side(lambda group=group, deck=deck: self._run(f"table{group}", deck)
                               for group, deck in enumerate(decks))

        codes, thresholds, outputs = [], [], []
        for group, (chosen, folder) in enumerate(zip(TABLE_CODES, folders)):
            saves = [f"v(o{index}p)-v(o{index}n)" for index in range(len(chosen))]
            sweep, columns = waves.read_wrdata(folder / "table.txt", saves)
            if group and not np.array_equal(sweep, swept):
                raise LaneError(f"rx_lvl sweep {group} does not step as the first one")
            swept = sweep
            for code, key in zip(chosen, saves):
                codes.append(code)
                thresholds.append(table_threshold(sweep, columns[key], code))
                outputs.append(columns[key])
        order = np.argsort(codes)
        self.line_sweeps = LineSweeps.from_dc(sweep, codes, outputs)
        return np.asarray(codes)[order], np.asarray(thresholds)[order]

    pulse_response = staticmethod(pulse_response)

    def choose_codes(self, t, ctle, line, sent, table):
        """Lock phase at the line, and each line's code from the CTLE levels at that phase."""
        pulse_t, pulse_v = self.pulse_response(t, line, sent)
        locked = lock.mm_lock(pulse_t, pulse_v, UI)
        delay = lag(t, ctle, line)
        usable = settled(t, sent, locked.tau)
        instants = usable * UI + locked.tau - delay
        y = waves.sample(t, ctle, instants)
        levels = {level: float(np.mean(y[sent[usable] == level])) for level in (-3, -1, 1, 3)}
        codes = table_codes(line_targets(levels), *table)
        return locked, delay, levels, codes

    # clock path

    def clock_deck(self, code):
        """The slice's own clock path and sampling back end at one code, with the front end left out."""
        vdd = self.setup.vdd
        deck = bench_head(self.setup, "clock path") + probe_slice() + supplies(vdd, "vdd_rx") + bench_clocks()
        deck += code_sources(Codes(pi=code), vdd) + slice_instance(PROBE_SLICE) + output_loads()
        return deck + list(WHOLE_OPTIONS) + start_state(vdd, "xslice.")

    def clock_probes(self, stop=PROBE_STOP):
        """ck0's last edge modulo two UI at each probe code, and each phase's mean offset from even spacing in UI."""
        from annexq import modelbench

        saves = PROBE_SAVES
        decks = [self.clock_deck(code) + control(stop, STEP, saves, "phases.txt") for code in PROBES]
        folders = spice.side_by_side(lambda code=code, deck=deck: self._run(f"clock{code}", deck)
                               for code, deck in zip(PROBES, decks))
        probes, offsets = {}, []
        for code, folder in zip(PROBES, folders):
            t, columns = waves.read_wrdata(folder / "phases.txt", saves)
            edge, found = modelbench.phase_offsets(t, [columns[name] for name in saves], self.setup.vdd, stop / 2)
            probes[code] = edge % (2 * UI)
            offsets.append(found)
        return probes, np.mean(offsets, axis=0)

    def aperture(self, common_mode=0.55):
        """Delay from the clock's mid-rail crossing to the instant the sampler decides on.

        The sampler sits on an rx_lvl line at code 0 with the three other
        samplers' inputs as load, so the line's edge and source resistance are
        the slice's. The input steps through 15 ps edges, and the decision
        instant is where the line crosses zero in the run whose step the
        sampler just resolves.
        """
        vdd = self.setup.vdd
        period = 250e-12
        clock_rise = 100e-12
        swing = 0.04

        def decides_high(step_at):
            name = f"aperture{int(round(step_at * 1e15))}"
            deck = bench_head(self.setup, "sampler aperture through rx_lvl") + supplies(vdd)
            deck += ["Xbias iref ibcg ibctle iblvl ibpi vdd vss rx_bias",
                     "Rcg ibcg vss 10k", "Rctle ibctle vss 10k", "Rpi ibpi vss 10k",
                     *lvl_bias_loads(),
                     f"Vclk sclk 0 pulse(0 {vdd} {clock_rise - 7.5e-12:g} 15p 15p {period / 2 - 15e-12:g} {period:g})",
                     "Rclk sclk clk 100",
                     f"Vcm cm 0 {common_mode:.4f}",
                     f"Vdiff sdp cm pwl(0 {-swing / 2:g} {step_at - 7.5e-12:g} {-swing / 2:g} {step_at + 7.5e-12:g} {swing / 2:g})",
                     "Edn sdn cm sdp cm -1",
                     # the CTLE's output resistance
                     "Rinp sdp inp 120", "Rinn sdn inn 120",
                     "Vd6 d6 0 0", "Vd5 d5 0 0", "Vd4 d4 0 0", "Vd3 d3 0 0", "Vd2 d2 0 0", "Vd1 d1 0 0", "Vd0 d0 0 0",
                     "Xlvl inp inn linep linen d6 d5 d4 d3 d2 d1 d0 vss iblvl vdd vss rx_lvl",
                     f"Clinep linep 0 {3 * SAMPLER_INPUT_F:g}", f"Clinen linen 0 {3 * SAMPLER_INPUT_F:g}",
                     "Cw_linep linep 0 {1f*wire}", "Cw_linen linen 0 {1f*wire}",
                     "Vt3 t3 0 0", "Vt2 t2 0 0", "Vt1 t1 0 0", "Vt0 t0 0 0",
                     "Xs linep linen clk qp qn t3 t2 t1 t0 vdd vss rx_sampler",
                     "Cqp qp 0 1f", "Cqn qn 0 1f"]
            saves = ["v(qp)", "v(qn)", "v(clk)", "v(linep)-v(linen)"]
            deck += control(clock_rise + 150e-12, 0.5e-12, saves, "q.txt")
            folder = self._run(name, deck, spice.CHAIN)
            t, columns = waves.read_wrdata(folder / "q.txt", saves)
            return columns["v(qp)"][-1] > columns["v(qn)"][-1], t, columns

        # The step the sampler just resolves lies 10 to 12 ps after the clock's rise at every
        # corner, so a 45 ps bracket halved seven times reaches 0.35 ps.
        early, late = clock_rise - 15e-12, clock_rise + 30e-12
        if not decides_high(early)[0] or decides_high(late)[0]:
            raise LaneError("sampler aperture search does not bracket the decision")
        for _ in range(7):
            middle = (early + late) / 2
            if decides_high(middle)[0]:
                early = middle
            else:
                late = middle
        _, t, columns = decides_high((early + late) / 2)
        return aperture_from(t, columns["v(clk)"], columns["v(linep)-v(linen)"], vdd)

    # the whole slice

    def whole(self, codes, symbols=None, options=WHOLE_OPTIONS, step=None):
        """The whole slice with these codes. Trials of the solver shorten it and set their own .option lines."""
        vdd = self.setup.vdd
        folder = self.setup.workdir / "lane"
        folder.mkdir(parents=True, exist_ok=True)
        count = LEAD_SYMBOLS + len(self.pattern) + DRAIN_SYMBOLS if symbols is None else symbols
        sent = self.symbols(count)
        end = pwl.write_pwl(folder / "symbols.pwl", sent, UI, EDGE)
        # The symbols come on the run's grid, which saves about 1000 of 6500 time points with every
        # sub-eye within 0.16 mV. The front-end runs keep the PWL source, whose breakpoints cost them
        # little and on which the model is fitted.
        deck = bench_head(self.setup, "whole slice", whole=True) + supplies(vdd, "vdd_rx")
        deck += line_in(folder / "symbols.pwl", on_grid=True)
        deck += bench_clocks() + code_sources(codes, vdd) + slice_instance() + output_loads()
        deck += start_state(vdd, "xslice.")
        saves = ["v(ck2g)"] + [f"v(q{index})" for index in range(20)]
        saves += [f"v(xslice.{node})" for node in PHASES]
        saves += [f"v(xslice.l{line}p)-v(xslice.l{line}n)" for line in ("2", "1", "0")]
        saves += ["i(vdd)"]
        deck += list(options)
        deck += control(end, STEP if step is None else step, saves, "lane.txt", extra=["rusage all"])
        self._run("lane", deck, spice.CHAIN)
        t, columns = waves.read_wrdata(folder / "lane.txt", saves)
        return t, columns, saves, sent


def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime



def lag(t, early, late, most=40e-12):
    """Delay of one waveform behind another, by cross-correlation on a 0.25 ps grid."""
    grid = np.arange(t[0] + most, t[-1] - most, 0.25e-12)
    reference = np.interp(grid, t, early) - np.mean(early)
    shifts = np.arange(0.0, most, 0.25e-12)
    scores = [np.dot(reference, np.interp(grid + shift, t, late) - np.mean(late)) for shift in shifts]
    return float(shifts[int(np.argmax(scores))])


def crossings(t, v, level):
    above = v > level
    return _interpolated(t, v, level, np.flatnonzero(above[:-1] != above[1:]))


def _interpolated(t, v, level, index):
    frac = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + frac * (t[index + 1] - t[index])


def settled(t, sent, tau):
    """Symbols past the first 40 whose lock instant lies inside the run."""
    last = min(len(sent), int((t[-1] - tau) / UI))
    return np.arange(40, last)


def rising(t, v, level):
    above = v > level
    return _interpolated(t, v, level, np.flatnonzero(~above[:-1] & above[1:]))


def words_at(t, columns, names, vdd):
    """The 20 outputs, read half a word away from the instants where they change."""
    edges = rising(t, columns[names[0]], vdd / 2)
    if edges.size < 4:
        raise LaneError("ck2g does not toggle in the lane run")
    period = float(np.median(np.diff(edges)))
    changes = np.concatenate([crossings(t, columns[names[1 + index]], vdd / 2) for index in range(20)])
    changes = changes[changes > edges[1]]
    if changes.size == 0:
        raise LaneError("no demux output changes in the lane run")
    # circular mean of the change instants against the ck2g edges
    angle = np.angle(np.mean(np.exp(2j * np.pi * (changes - edges[0]) / period)))
    read = edges[0] + (angle / (2 * np.pi) + 0.5) * period
    instants = read + period * np.arange(0, int((t[-1] - read) / period))
    instants = instants[(instants > t[0]) & (instants < t[-1])]
    bits = np.column_stack([waves.sample(t, columns[names[1 + index]], instants) > vdd / 2
                            for index in range(20)]).astype(np.uint8)
    return instants, bits


def compared_words(bits):
    """The last whole words read, data bits only.

    The last read instant sits at least one word before the run's end, so its word is complete.
    """
    if len(bits) < COMPARED_WORDS:
        raise LaneError(f"only {len(bits)} words came out of the demux")
    return bits[-COMPARED_WORDS:, :16]


def wrap(delay):
    """A delay folded into [-UI/2, UI/2)."""
    return (np.asarray(delay) + UI / 2) % UI - UI / 2


def table_threshold(sweep, output, code=None):
    """rx_lvl's input threshold from a DC sweep of Vdiff, where its output crosses zero."""
    cross = crossings(sweep, output, 0.0)
    if cross.size != 1:
        raise LaneError(f"rx_lvl at code {code} crosses zero {cross.size} times in the DC sweep")
    # the sweep moves each input by Vdiff, so the differential input is twice it
    return 2 * float(cross[0])


@dataclass
class LineSweeps:
    """rx_lvl's DC output against its differential input, one row for each swept code."""
    inputs: np.ndarray
    codes: np.ndarray
    outputs: np.ndarray

    @classmethod
    def from_dc(cls, sweep, codes, outputs):
        """Rows of DC sweeps of Vdiff, in code order. Vdiff moves each input, so the differential input is twice it."""
        order = np.argsort(codes)
        return cls(2 * np.asarray(sweep, dtype=float), np.asarray(codes)[order], np.asarray(outputs)[order])

    def output(self, code, inputs):
        """Output at the given inputs, at any code between the swept ones."""
        codes = np.asarray(self.codes, dtype=float)
        if not codes[0] <= code <= codes[-1]:
            raise LaneError(f"code {code} lies outside the swept codes {codes[0]:g} to {codes[-1]:g}")
        upper = min(int(np.searchsorted(codes, code, side="right")), codes.size - 1)
        lower = upper - 1
        weight = (code - codes[lower]) / (codes[upper] - codes[lower])
        row = (1 - weight) * self.outputs[lower] + weight * self.outputs[upper]
        return np.interp(inputs, self.inputs, row)


def line_targets(levels):
    """Each line's threshold from the four mean levels: midpoints, and the top level for E."""
    return {"t2": (levels[3] + levels[1]) / 2, "t1": (levels[1] + levels[-1]) / 2,
            "t0": (levels[-1] + levels[-3]) / 2, "e": levels[3]}


def table_codes(targets, codes, thresholds):
    """Nearest code to each target threshold, through the rx_lvl table."""
    codes = np.asarray(codes, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if codes.shape != thresholds.shape or codes.size < 2:
        raise LaneError("rx_lvl table needs matching codes and thresholds, two or more")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(thresholds) <= 0):
        raise LaneError("rx_lvl thresholds do not rise with the code")
    return {name: int(np.clip(np.round(np.interp(value, thresholds, codes)), -63, 63))
            for name, value in targets.items()}


def choose_boost(openings):
    """Boost with the larger front-end opening; openings maps each boost to its opening."""
    if not openings:
        raise LaneError("no front-end opening to choose a boost from")
    return max(openings, key=lambda boost: openings[boost])


def aperture_from(t, clock, line, vdd):
    """Line's zero crossing less the clock's first mid-rail rise, in the run that just resolves the step."""
    clock_rise = rising(t, clock, vdd / 2)
    crossing = crossings(t, line, 0.0)
    if clock_rise.size == 0 or crossing.size != 1:
        raise LaneError(f"aperture run: {clock_rise.size} clock rises and {crossing.size} line crossings")
    return float(crossing[0] - clock_rise[0])


def sampling_instants(edges, aperture):
    """Instants a sampler decides on: its clock's rising edges plus the aperture."""
    return np.asarray(edges, dtype=float) + aperture


def supply_energy(t, current, vdd, start, stop):
    """Mean current drawn between start and stop, and energy per bit at two bits a symbol."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise LaneError("the supply current has no samples in the compared window")
    duration = t[inside][-1] - t[inside][0]
    # ngspice gives a supply's current as negative
    drawn = -np.trapezoid(current[inside], t[inside]) / duration
    return drawn, eye.energy_pj(drawn, vdd, duration, 2 * duration / UI)


def sampling_phases(t, columns, tau, aperture, count=prbs.PERIOD, lock=None):
    """Each phase's sampling instants in the compared window, the symbol each takes, and its mean distance from the lock.

    tau is the symbols' reference instant, and the lock defaults to it.
    """
    lock = tau if lock is None else lock
    instants, indices, offsets = {}, {}, {}
    for phase in PHASES:
        clock = columns[f"v(xslice.{phase})"]
        edges = rising(t, clock, (clock.max() + clock.min()) / 2)
        found = sampling_instants(edges, aperture)
        index = np.round((found - tau) / UI).astype(int)
        keep = (index >= LEAD_SYMBOLS) & (index < LEAD_SYMBOLS + count)
        if np.count_nonzero(keep) < 4:
            raise LaneError(f"{phase} has {np.count_nonzero(keep)} sampling instants in the compared window")
        instants[phase], indices[phase] = found[keep], index[keep]
        offsets[phase] = float(np.mean(wrap(instants[phase] - lock)))
    return instants, indices, offsets


def subeyes(t, lines, sent, instants, indices, trips=None):
    """Sub-eye of each threshold line about its sampler's trip point at each phase's instants.

    lines maps t2, t1 and t0 to waves, and trips maps (line, phase) to the
    line voltage where that sampler trips, zero where it is missing.
    """
    trips = trips or {}
    eyes = {}
    for phase in instants:
        levels = sent[indices[phase]]
        for line, floor in FLOORS.items():
            wave = lines[line] - trips.get((line, phase), 0.0)
            eyes[line, phase] = eye.threshold_eye(t, wave, instants[phase], levels >= floor, UI)
    return eyes


def sampler_trips(trim_bits):
    """Each threshold sampler's trip point on its line from its trim's port bits, at the nominal step, keyed by phase name."""
    return {(line, PHASES[phase]): TRIM_STEP * offcal.trip_steps(bits)
            for (line, phase), bits in trim_bits.items() if line in FLOORS}


def port_samplers(word, trims):
    """rx_logic's 56-bit trim port as each sampler's 4 bits, checked against the trims that the bench read.

    Sampler i of SAMPLERS has bits 4i to 4i + 3, as rx_offcal packs them.
    """
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << (4 * len(SAMPLERS)):
        raise LaneError(f"the trim port is {word!r}, not a {4 * len(SAMPLERS)}-bit word")
    if not isinstance(trims, list) or len(trims) != len(SAMPLERS):
        raise LaneError(f"the training's trims are {trims!r}, not one for each of the {len(SAMPLERS)} samplers")
    found = {}
    for index, sampler in enumerate(SAMPLERS):
        bits = (word >> (4 * index)) & 15
        try:
            trim = offcal.port_trim(bits)
        except offcal.RangeError as error:
            raise LaneError(f"sampler {sampler}: {error}") from None
        if trim != trims[index]:
            raise LaneError(f"sampler {sampler} reads trim {trims[index]!r}, but the port carries {trim}")
        found[sampler] = bits
    return found


def lane_eye(t, columns, sent, tau, aperture, count=prbs.PERIOD, lock=None, trips=None):
    """Sub-eyes of the three threshold lines about their samplers' trip points, for each sampler phase.

    Returns eyes keyed by (line, phase), each phase's instants and symbols,
    and each phase's mean distance from the lock phase.
    """
    instants, indices, offsets = sampling_phases(t, columns, tau, aperture, count, lock)
    lines = {line: columns[f"v(xslice.l{line[1]}p)-v(xslice.l{line[1]}n)"] for line in FLOORS}
    return subeyes(t, lines, sent, instants, indices, trips), instants, indices, offsets


def model_eye(fit, sweeps, codes, sent, instants, indices, trips=None):
    """Sub-eyes of the model's line for the same symbols at the same instants, and each line's offset from code 0.

    The model's line is the fitted code-0 line, and a line at code c is that
    line moved by the code's offset from frontfit.line_offsets, as the model
    bench and the training place it.
    """
    from annexq import frontfit

    used = np.concatenate(list(indices.values()))
    times, values = frontfit.pattern_wave(fit.response, sent, fit.reference, int(used.min()) - 2,
                                          int(used.max() - used.min()) + 5)
    moves = frontfit.line_offsets(fit, sweeps)
    offsets = {line: float(-frontfit.line_volts(codes[line], moves)) for line in FLOORS}
    lines = {line: values + offsets[line] for line in FLOORS}
    return subeyes(times, lines, sent, instants, indices, trips), offsets


def agreement_pct(model, transistor):
    """Distance of the model's figure from the transistor lane's, in percent of the transistor's."""
    if transistor <= 0:
        raise LaneError(f"the transistor lane's figure is {transistor:g}, so the model cannot be compared with it")
    return 100 * abs(model - transistor) / transistor


def agreement(model_worst, worst):
    """The agree rows: the model's smallest sub-eye against the transistor lane's, height and width."""
    return {"agree_height_pct": agreement_pct(model_worst.height, worst.height),
            "agree_width_pct": agreement_pct(model_worst.width_ui, worst.width_ui)}


SOLVER_TIMES = {"Total analysis time (seconds)": "analysis", "Transient analysis time": "transient",
                "Transient load time": "load", "Transient factor time": "factor",
                "Transient solve time": "solve", "Transient timepoints": "timepoints",
                "Rejected timepoints": "rejected_points"}


def solver_times(log):
    """CPU seconds and time points from ngspice's `rusage all`; the operating point is the rest of the analysis."""
    found = {}
    for label, key in SOLVER_TIMES.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if not match:
            raise LaneError(f"ngspice log has no '{label}' (rusage all missing?)")
        found[key] = float(match.group(1))
    found["operating_point"] = found["analysis"] - found["transient"]
    return found


def standin_netlist(text, standins, folder):
    """signoff's cell netlist with the named blocks' subcircuits swapped for their stand-ins."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            skipping = words[1] in standins
        if not skipping:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            skipping = False
    for name in standins:
        source = folder / f"{name}.sp"
        if not source.is_file():
            raise LaneError(f"no stand-in for {name} in {folder}")
        kept.append(f"* {name} stand-in\n" + source.read_text())
    return "\n".join(kept) + "\n"


def setup_from_env(args):
    """Corner, header and cells from signoff: `signoff sim signoff/lane.toml lane --corner tt`."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise LaneError("no $SIGNOFF_HEADER: run the lane through signoff sim, for example "
                        "`signoff sim signoff/lane.toml lane --corner tt`")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = float(os.environ["SIGNOFF_VDD"])
    standins = [name for name in (args.standin or "").split(",") if name]
    if standins:
        # a stand-in lane judges nothing, since its bench has no rows
        text = standin_netlist(Path(netlist).read_text(), standins, spice.ROOT / "benches" / "standins")
        netlist = workdir / "standin_cells.spice"
        Path(netlist).write_text(text)
    return Setup(corner, vdd, workdir, Path(header), Path(netlist), args.channel, standins)


def front_end_eye(t, line, sent, locked):
    """Smallest sub-eye of the code-0 line at the lock phase, from the front-end run."""
    usable = settled(t, sent, locked.tau)
    instants = usable * UI + locked.tau
    y = waves.sample(t, line, instants)
    levels = sent[usable]
    return min(eye.subeye_height(y - threshold, levels >= floor)
               for threshold, floor in ((0.0, 1),
                                        ((y[levels == 3].mean() + y[levels == 1].mean()) / 2, 3),
                                        ((y[levels == -1].mean() + y[levels == -3].mean()) / 2, -1)))


@contextmanager
def step(name, report):
    """Print a step's name as it starts and its CPU seconds, ngspice's included, as it ends."""
    print(f"step {name}", flush=True)
    began = time.process_time() + children_cpu()
    yield
    report(f"cpu_{name}_s", time.process_time() + children_cpu() - began)


def report_eyes(eyes, offsets, report):
    """Each line's margins about its threshold at each phase, and each phase's distance from the lock phase."""
    for (line, phase), found in eyes.items():
        report(f"margin_{line}_{phase}_above_mv", found.above * 1e3)
        report(f"margin_{line}_{phase}_below_mv", found.below * 1e3)
        report(f"threshold_offset_{line}_{phase}_mv", found.offset * 1e3)
        report(f"height_{line}_{phase}_mv", found.height * 1e3)
        report(f"width_{line}_{phase}_ui", found.width_ui)
    for line in FLOORS:
        report(f"height_{line}_mv", min(eyes[line, phase].height for phase in PHASES) * 1e3)
        report(f"width_{line}_ui", min(eyes[line, phase].width_ui for phase in PHASES))
    for phase, offset in offsets.items():
        report(f"phase_offset_{phase}_ps", offset * 1e12)
    report("phase_offset_ps", worst_phase_offset(offsets) * 1e12)


def worst_phase_offset(offsets):
    """Largest distance of any phase from the lock phase, either side."""
    if not offsets:
        raise LaneError("no sampling phase to measure against the lock phase")
    return max(abs(offset) for offset in offsets.values())


@dataclass
class Blocks:
    """What the lane's block runs measured at the corner, ahead of any training."""
    lane: Lane
    fronts: dict
    locks: dict
    aperture: float
    probes: dict
    phase_ui: np.ndarray
    sensitivity: float


def measure_blocks(setup, report):
    """The lane's steps ahead of the training: front end at each boost, line table, aperture, clock probes, sensitivity."""
    from annexq import modelbench

    lane = Lane(setup)
    with step("front_end", report):
        fronts = dict(zip(BOOSTS, spice.side_by_side(lambda boost=boost: lane.front_end(boost) for boost in BOOSTS)))
        openings, locks = {}, {}
        for boost, (t, ctle, line, common, sent) in fronts.items():
            pulse_t, pulse_v = lane.pulse_response(t, line, sent)
            locks[boost] = lock.mm_lock(pulse_t, pulse_v, UI)
            openings[boost] = front_end_eye(t, line, sent, locks[boost])
            report(f"front_opening_boost{boost}_mv", openings[boost] * 1e3)
        boost = choose_boost(openings)
        t, ctle, line, common, sent = fronts[boost]
        report("search_boost", boost)
        report("lvl_bias_ua", lane.lvl_bias[boost] * 1e6)

    with step("line_table", report):
        table = lane.line_table(float(np.mean(common)))
        _, delay, levels, search_codes = lane.choose_codes(t, ctle, line, sent, table)
        report("lvl_delay_ps", delay * 1e12)
        report("dac_step_mv", float(np.polyfit(table[0], table[1], 1)[0]) * 1e3)
        for level, value in levels.items():
            report(f"level_{'p' if level > 0 else 'm'}{abs(level)}_mv", value * 1e3)
        for name, code in search_codes.items():
            report(f"search_code_{name}", code)

    with step("aperture", report):
        aperture = lane.aperture(float(np.mean(common)))
        report("aperture_ps", aperture * 1e12)

    with step("clock_probes", report):
        probes, phase_ui = lane.clock_probes()
        for phase, offset in zip(PHASES, phase_ui):
            report(f"clock_phase_{phase}_ps", offset * UI * 1e12)

    with step("sensitivity", report):
        sensitivity = modelbench.sampler_sensitivity(lane)
        modelbench.report_sensitivity(report, sensitivity)
    return Blocks(lane, fronts, locks, aperture, probes, phase_ui, sensitivity)


def slice_model(blocks):
    """Each boost's fit of its front-end run, and the slice as rx_logic sees it, built from them and the block runs."""
    from annexq import frontfit, logicfront

    fits = {code: frontfit.fit_front(frontfit.Front(*blocks.fronts[code]), MODEL_OFFSETS_UI, blocks.locks[code].tau)
            for code in BOOSTS}
    model = logicfront.Model([logicfront.boost_from_fit(fits[code], blocks.lane.line_sweeps) for code in BOOSTS],
                             np.array(list(blocks.probes)), np.array([blocks.probes[code] for code in blocks.probes]),
                             blocks.phase_ui, blocks.aperture, blocks.sensitivity)
    return fits, model


# What the whole slice needs of a training: ready, no error of the PRBS checker in its words after
# ready, the PI code within this span after ready, and the logic's mean lock this close to the
# pulse response's lock at the boost kept.
TRAINING_SPAN_CODES = 4
TRAINING_LOCK_UI = 0.1


def training_verdict(result, lock_ui):
    """Figures of one training and the limits it misses, an empty list when it passes.

    result is what the training bench wrote, and lock_ui the logic's lock less the
    model's in UI, None when the training never reached ready. Figures that a
    training short of ready cannot have are left out. A result that cannot be
    read raises LaneError.
    """
    # the bench writes the logic's flags as 0 or 1
    if not isinstance(result, dict) or result.get("ready") not in (0, 1) or isinstance(result.get("ready"), float):
        raise LaneError(f"the training result has no ready flag: {result!r:.200}")
    figures = {"ready": int(result["ready"])}
    if not result["ready"]:
        return figures, [f"never reached ready in {result.get('ready_words', '?')} words (beyond_reach "
                         f"{int(bool(result.get('beyond_reach')))}, top_high {int(bool(result.get('top_high')))}, "
                         f"bottom_low {int(bool(result.get('bottom_low')))})"]

    for key in ("prbs_errors", "pi_span"):
        value = result.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise LaneError(f"the training result's {key} is {value!r}, not a count")
        figures[key] = value
    if isinstance(lock_ui, bool) or not isinstance(lock_ui, (int, float)) or not np.isfinite(lock_ui):
        raise LaneError(f"the logic's lock from the model's is {lock_ui!r}, not a number of UI")
    figures["lock_ui"] = abs(float(lock_ui))

    misses = []
    if figures["prbs_errors"] > 0:
        misses.append(f"the PRBS checker counted {figures['prbs_errors']} errors after ready")
    if figures["pi_span"] > TRAINING_SPAN_CODES:
        misses.append(f"the PI code spanned {figures['pi_span']} codes after ready, more than {TRAINING_SPAN_CODES}")
    if figures["lock_ui"] > TRAINING_LOCK_UI:
        misses.append(f"the logic locked {lock_ui:+.3f} UI from the model's lock, further than {TRAINING_LOCK_UI}")
    return figures, misses


@dataclass
class Trained:
    """One training's codes for the whole slice, its lock and its verdict."""
    result: dict
    figures: dict
    misses: list
    codes: Codes = None
    locked: lock.Lock = None
    lock_instant: float = None


def train(blocks, model, folder, report, seed=1):
    """rx_logic trained on the model with one seed, with its figures reported and judged by training_verdict."""
    from annexq import training

    trained = training.train(model, folder, seed)
    report("training_ready_words", trained["ready_words"])
    report("training_words", trained["words"])
    report("training_integral_at_ready", trained["integral_at_ready"])
    if not trained.get("ready"):
        report("training_beyond_reach", int(bool(trained.get("beyond_reach"))))
        report("training_top_high", int(bool(trained.get("top_high"))))
        report("training_bottom_low", int(bool(trained.get("bottom_low"))))
        figures, misses = training_verdict(trained, None)
        return Trained(trained, figures, misses)

    missing = [key for key in ("boost", "lines", "trims", "trim_port", "pi_mean", "pi_span", "prbs_errors")
               if key not in trained]
    if missing:
        raise LaneError(f"the training reached ready but its result has no {', '.join(missing)}")
    boost = int(trained["boost"])
    locked = blocks.locks[boost]
    line_codes = trained["lines"]
    trim_bits = port_samplers(trained["trim_port"], trained["trims"])
    report("boost", boost)
    report("lock_tau_ps", locked.tau * 1e12)
    report("training_prbs_errors", trained["prbs_errors"])
    report("training_pi_mean", trained["pi_mean"])
    report("training_pi_span", trained["pi_span"])
    for name, code in line_codes.items():
        report(f"code_{name}", code)
    for (name, phase), bits in trim_bits.items():
        report(f"trim_{name}_{phase}", offcal.port_trim(bits))

    # The logic's mean lock on the model and the code nearest it, through the probes' measured
    # edges, against the model's lock (the pulse response's), each phase with its own offset.
    lock_instant = float(model.instant(trained["pi_mean"]))
    pi_code = int(np.round(trained["pi_mean"])) % 64
    logic_lock = float(wrap(lock_instant - locked.tau))
    report("pi_code", pi_code)
    report("logic_lock_ps", logic_lock * 1e12)
    report("training_lock_ui", logic_lock / UI)
    report("pi_residual_ps", float(wrap(model.instant(pi_code) - lock_instant)) * 1e12)
    for phase, offset in zip(PHASES, blocks.phase_ui):
        report(f"pi_lock_{phase}_ps", float(wrap(model.instant(pi_code) + offset * UI - locked.tau)) * 1e12)

    figures, misses = training_verdict(trained, logic_lock / UI)
    codes = Codes(pi=pi_code, lines=line_codes, boost=boost, trim_bits=trim_bits)
    return Trained(trained, figures, misses, codes, locked, lock_instant)


def run(setup, report, plot=None):
    started = time.process_time() + children_cpu()
    blocks = measure_blocks(setup, report)
    lane, aperture = blocks.lane, blocks.aperture

    with step("training", report):
        fits, model = slice_model(blocks)
        trained = train(blocks, model, setup.workdir / "training", report)
    # a failed training leaves nothing for the whole slice to show, and it costs a quarter of an hour
    if trained.misses:
        raise LaneError(f"training failed, so the whole slice is not run: {'; '.join(trained.misses)}")
    codes, locked, lock_instant = trained.codes, trained.locked, trained.lock_instant
    boost, line_codes = codes.boost, codes.lines

    with step("whole", report):
        t, columns, names, sent = lane.whole(codes)
        for key, value in solver_times(lane.logs["lane"]).items():
            report(f"whole_{key}" + ("" if key.endswith("points") else "_s"), value)

    with step("measure", report):
        vdd = setup.vdd
        middles, bits = words_at(t, columns, names, vdd)
        alignment = find_alignment(compared_words(bits), lane.pattern)
        if alignment.inverted:
            report("inverted", 1)

        trips = sampler_trips(codes.trim_bits)
        eyes, instants, indices, offsets = lane_eye(t, columns, sent, locked.tau, aperture, lock=lock_instant,
                                                    trips=trips)
        if plot:
            from annexq.plots import lane_eyes
            lines = {f"T{line}": columns[f"v(xslice.l{line}p)-v(xslice.l{line}n)"] for line in "210"}
            lane_eyes(t, lines, np.sort(np.concatenate(list(instants.values()))), UI, plot,
                      f"Lane at {setup.corner}, {setup.channel} channel, schematic: lines at the sampling instants")
        report_eyes(eyes, offsets, report)
        worst = eye.smallest_subeye(eyes)
        current, energy = supply_energy(t, columns["i(vdd)"], vdd, LEAD_SYMBOLS * UI,
                                        (LEAD_SYMBOLS + prbs.PERIOD) * UI)

    with step("model_eye", report):
        predicted, model_offsets = model_eye(fits[boost], lane.line_sweeps, line_codes, sent, instants, indices, trips)
        report("model_fit_residual_mv", fits[boost].response.residual * 1e3)
        for line, offset in model_offsets.items():
            report(f"model_offset_{line}_mv", offset * 1e3)
        for (line, phase), found in predicted.items():
            report(f"model_height_{line}_{phase}_mv", found.height * 1e3)
            report(f"model_width_{line}_{phase}_ui", found.width_ui)
            report(f"model_threshold_offset_{line}_{phase}_mv", found.offset * 1e3)
        for line in FLOORS:
            report(f"model_height_{line}_mv", min(predicted[line, phase].height for phase in PHASES) * 1e3)
            report(f"model_width_{line}_ui", min(predicted[line, phase].width_ui for phase in PHASES))
        model_worst = eye.smallest_subeye(predicted)

    report("model_eye_height_mv", model_worst.height * 1e3)
    report("model_eye_width_ui", model_worst.width_ui)
    for name, value in agreement(model_worst, worst).items():
        report(name, value)
    report("errors", alignment.errors)
    report("bits", alignment.bits)
    report("eye_height_mv", worst.height * 1e3)
    report("eye_width_ui", worst.width_ui)
    report("eye_samples", sum(found.size for found in instants.values()))
    report("supply_ma", current * 1e3)
    report("energy_pj", energy)
    report("cpu_s", time.process_time() + children_cpu() - started)
    return alignment.errors


def trial(setup, report, args):
    """A shortened whole slice at fixed codes, to compare solver settings on the sub-eyes and CPU."""
    pi, boost, *lines = (int(value) for value in args.codes.split(","))
    if len(lines) != len(LINES):
        raise LaneError(f"--codes needs PI,BOOST and {len(LINES)} line codes, got {args.codes}")
    codes = Codes(pi=pi, lines=dict(zip(LINES, lines)), boost=boost)
    options = [f".option {option}" for option in args.option]
    lane = Lane(setup)
    with step("whole", report):
        # eight more symbols keep the last sampling instants inside the run
        t, columns, names, sent = lane.whole(codes, LEAD_SYMBOLS + args.symbols + 8, options,
                                             args.step * 1e-12 if args.step else None)
        for key, value in solver_times(lane.logs["lane"]).items():
            report(f"whole_{key}" + ("" if key.endswith("points") else "_s"), value)
    eyes, _, _, offsets = lane_eye(t, columns, sent, args.tau * 1e-12, args.aperture * 1e-12, args.symbols)
    report_eyes(eyes, offsets, report)
    worst = eye.smallest_subeye(eyes)
    report("eye_height_mv", worst.height * 1e3)
    report("eye_width_ui", worst.width_ui)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--channel", default="long", choices=CHANNELS)
    parser.add_argument("--standin", help="comma-separated blocks to replace by behavioural stand-ins (debug only)")
    parser.add_argument("--plot", help="write a PNG of the lines' eyes here")
    trials = parser.add_argument_group("solver trials on a shortened whole slice")
    trials.add_argument("--codes", metavar="PI,BOOST,T2,T1,T0,E", help="run only the whole slice with these codes")
    trials.add_argument("--symbols", type=int, default=prbs.PERIOD, help="symbols measured after the lead-in")
    trials.add_argument("--option", action="append", default=[], metavar="KEY[=VALUE]",
                        help="an ngspice option for the whole slice, such as klu or method=gear")
    trials.add_argument("--step", type=float, help="time step in ps (default 2)")
    trials.add_argument("--tau", type=float, default=344.0, help="lock phase in ps")
    trials.add_argument("--aperture", type=float, default=0.0, help="aperture in ps")
    args = parser.parse_args(argv)

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        setup = setup_from_env(args)
        if args.codes:
            trial(setup, report, args)
        else:
            run(setup, report, args.plot)
    except (LaneError, ModelError, spice.SpiceError, ValueError, FileNotFoundError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
