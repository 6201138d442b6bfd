"""Sampler bench: one whole line with seeded mismatch, trimmed by rx_offcal's searches.

Each seed draws delvtrand for every transistor of rx_bias, rx_cg, rx_ctle, one rx_lvl
and its four samplers, and runs one ngspice session. With cal = 1 the line's code is
bisected for each sampler's trip, the median goes into the offset register, and the
trims are searched with the line at that code, since with its inputs shorted the line
cannot reach a sampler's trip at any code far from it. Training is then copied with
cal = 0: the top and bottom levels give mid, the line moves to its offset plus mid plus
a dLev-like code, and each sampler's trip is found on the input current. Errors are in
mV at the line."""

import argparse
import os
import pty
import re
import resource
import select
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from annexq import offcal, spice

SEEDS = 16
SIGMA_V = 8e-3
SAMPLERS = 4
# dLev-like code of the line during the trim and the check
LEVEL_CODE = 32
# outer PAM4 level at rx_cg's input: 2.25 mA into one side and out of the other
OUTER_A = 2.25e-3
# one trial a clock cycle: the settings change 65 ps after an edge, the line settles for
# 95 ps before the next, and the decisions are read 65 ps after it
PERIOD_S = 160e-12
FIRST_EDGE_S = 100e-12
EDGE_S = 20e-12
READ_AFTER_S = 55e-12
SETTLE_READ_S = 5e-12
STEP_S = 1e-12
MAX_STEP_S = 2e-12
MAX_TRIALS = 200
# window and resolution of the check at the trained code, in volts at the line
CHECK_SPAN_V = 18e-3
CHECK_RESOLUTION_V = 0.5e-3
# at most 2^7 parts of the window, in case the line readings do not close in
CHECK_STEPS = 128

CELLS = ("rx_bias", "rx_cg", "rx_ctle", "rx_lvl", "rx_sampler")
FINAL = re.compile(r"^@@(\d+)@@\r?$", re.M)
TROUBLE = re.compile(r"(?i)^(error|.*no such vector|.*unknown subckt|.*could not find)", re.M)
STEP_TROUBLE = re.compile(r"(?i)^.*timestep too small.*$", re.M)
# fresh transients allowed in one seed after a time step collapses
RESTARTS = 16


class BenchError(RuntimeError):
    pass


class StepError(BenchError):
    pass


class OutsideWindow(BenchError):
    pass


# netlist

def read_cells(text):
    """Subcircuits of a netlist as {name: (ports, element lines)}, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
    return cells


def flatten(cells, cell, path, nodes):
    """Element lines of one instance, with its inner nets and elements named under path."""
    if cell not in cells:
        raise BenchError(f"cell {cell} is not in the netlist")
    ports, body = cells[cell]
    if len(ports) != len(nodes):
        raise BenchError(f"{path}: {cell} has {len(ports)} ports, the instance gives {len(nodes)}")
    net = dict(zip(ports, nodes))

    def rename(node):
        if node == "0":
            return node
        return net.get(node, f"{path}_{node}")

    out = []
    for words in body:
        kind, name = words[0][0].upper(), words[0][1:]
        if kind == "X":
            params = [word for word in words[1:] if "=" in word]
            if params:
                raise BenchError(f"{path}: subcircuit parameters are not flattened ({' '.join(words)})")
            out += flatten(cells, words[-1], f"{path}_{name}", [rename(node) for node in words[1:-1]])
        elif kind == "N":
            out.append([f"N{path}_{name}"] + [rename(node) for node in words[1:5]] + words[5:])
        elif kind in "RC":
            out.append([f"{kind}{path}_{name}", rename(words[1]), rename(words[2])] + words[3:])
        else:
            raise BenchError(f"{path}: element {words[0]} of a kind the bench does not flatten")
    return out


def line_elements(cells):
    """The IP's part of the bench: rx_bias, rx_cg, rx_ctle, one rx_lvl and its four samplers."""
    code = [f"d{bit}" for bit in range(6, -1, -1)]
    parts = [("rx_bias", "bias", ["iref", "ibcg", "ibctle", "iblvl", "ibpi", "vdd", "vss"]),
             ("rx_cg", "cg", ["inp", "inn", "cgp", "cgn", "ibcg", "vdd", "vss"]),
             ("rx_ctle", "ctle", ["cgp", "cgn", "ctp", "ctn", "boost1", "boost0", "cal", "ibctle", "vdd", "vss"]),
             # rx_lvl with a clock port for retiming would take ck between d0 and ib
             ("rx_lvl", "lvl", ["ctp", "ctn", "lp", "ln", *code, "iblvl", "vdd", "vss"])]
    for index in range(SAMPLERS):
        trims = [f"s{index}t{bit}" for bit in range(3, -1, -1)]
        parts.append(("rx_sampler", f"s{index}",
                      ["lp", "ln", f"ck{index}", f"q{index}p", f"q{index}n", *trims, "vdd", "vss"]))
    elements = []
    for cell, path, nodes in parts:
        elements += flatten(cells, cell, path, nodes)
    return elements


def with_mismatch(elements, seed):
    """Element lines with delvtrand drawn for every transistor, in netlist order."""
    rng = np.random.default_rng(seed)
    lines = []
    for words in elements:
        line = " ".join(words)
        if words[0].startswith("N"):
            line += f" delvtrand={rng.normal(0.0, SIGMA_V):.6e}"
        lines.append(line)
    return lines


def bench_lines(vdd):
    """Supplies, line input, clocks, code sources and the loads of the blocks left out."""
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Iref vdd iref 50u",
             # the driver is AC coupled, so at DC the line is its signal current alone
             "Ilinep 0 inp dc 0", "Ilinen 0 inn dc 0",
             "Cpadp inp 0 {150f*cfac}", "Cpadn inn 0 {150f*cfac}",
             "Vboost1 boost1 0 0", "Vboost0 boost0 0 0"]
    # codes change while the transient runs, so every one comes through an RC edge of about 10 ps
    logic = [("cal", "cal", 500, "20f")] + [(f"d{bit}", f"d{bit}", 5000, "2f") for bit in range(7)]
    logic += [(f"s{index}t{bit}", f"s{index}t{bit}", 5000, "2f")
              for index in range(SAMPLERS) for bit in range(4)]
    for source, node, ohms, farads in logic:
        lines += [f"V{source} {node}s 0 0", f"R{source} {node}s {node} {ohms}", f"C{source} {node} vss {farads}"]
    for index in range(SAMPLERS):
        high = PERIOD_S / 2 - EDGE_S
        lines += [f"Vck{index} cks{index} 0 pulse(0 {vdd} {FIRST_EDGE_S - EDGE_S / 2:g} {EDGE_S:g} {EDGE_S:g} "
                  f"{high:g} {PERIOD_S:g})",
                  f"Rck{index} cks{index} ck{index} 100",
                  # rx_gray's first inverter on qp, wire on both outputs
                  f"Nq{index}p q{index}pb q{index}p vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nq{index}n q{index}pb q{index}p vss vss nmos_lvt l=20n nfin=2",
                  f"Cq{index}p q{index}p vss {{1f*wire}}", f"Cq{index}n q{index}n vss {{1f*wire}}"]
    # the other three rx_lvl: their stacked bias diodes on ib_lvl and follower gates on rx_ctle
    for index in range(3):
        lines += [f"Nlvlib{index} iblvl iblvl lvlib{index} vss nmos_lvt l=20n nfin=22",
                  f"Nlvlibb{index} lvlib{index} iblvl vss vss nmos_lvt l=20n nfin=22",
                  f"Nlvlsp{index} vdd ctp lvlsp{index} vss nmos_slvt l=20n nfin=24",
                  f"Nlvlsn{index} vdd ctn lvlsn{index} vss nmos_slvt l=20n nfin=24",
                  f"Ilvlsp{index} lvlsp{index} vss 190u", f"Ilvlsn{index} lvlsn{index} vss 190u"]
    # rx_pi's bias diode
    lines += ["Npib ibpi ibpi vss vss nmos_lvt l=20n nfin=5", "Cpib ibpi vss {50f*cfac}"]
    for node in ("iref", "ibcg", "ibctle", "iblvl", "ibpi", "cgp", "cgn", "ctp", "ctn", "lp", "ln"):
        lines.append(f"Cw_{node} {node} vss {{1f*wire}}")
    lines += [f"Cw_ck{index} ck{index} vss {{1f*wire}}" for index in range(SAMPLERS)]
    return lines


def deck_text(header, elements, seed, vdd):
    lines = [f"* sampler bench, seed {seed}", f".include {header}", *with_mismatch(elements, seed),
             *bench_lines(vdd), ".options method=gear maxord=2", ".end"]
    return "\n".join(lines) + "\n"


# one ngspice session a seed

class Session:
    """ngspice in pipe mode on a pseudo-terminal, so every command's output comes back whole."""

    def __init__(self, deck, workdir):
        self.workdir = Path(workdir)
        self.log = open(self.workdir / f"{deck.stem}.log", "w")
        master, slave = pty.openpty()
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.workdir, stdin=subprocess.PIPE,
                                        stdout=slave, stderr=slave, close_fds=True)
        os.close(slave)
        self.master = master
        self.count = 0
        self.command("option noinit")

    def command(self, text, timeout=120):
        self.count += 1
        marker = f"@@{self.count}@@"
        self.process.stdin.write(f"{text}\necho {marker}\n".encode())
        self.process.stdin.flush()
        output = ""
        while True:
            ready, _, _ = select.select([self.master], [], [], timeout)
            if not ready:
                raise BenchError(f"ngspice gave no answer to {text!r} in {timeout} s")
            try:
                chunk = os.read(self.master, 65536).decode(errors="replace")
            except OSError:
                raise BenchError(f"ngspice ended during {text!r}") from None
            output += chunk
            found = [match for match in FINAL.finditer(output) if match.group(1) == str(self.count)]
            if found:
                output = output[:found[0].start()]
                break
        self.log.write(output)
        self.log.flush()
        collapse = STEP_TROUBLE.search(output)
        if collapse:
            raise StepError(f"ngspice: {collapse.group(0).strip()}")
        trouble = TROUBLE.search(output)
        if trouble:
            raise BenchError(f"ngspice: {trouble.group(0).strip()} after {text!r}")
        return output

    def values(self, text, names):
        output = self.command(text)
        found = {}
        for name in names:
            match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
            if not match:
                raise BenchError(f"ngspice printed no {name} after {text!r}")
            found[name] = float(match.group(1))
        return found

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.flush()
        except OSError:
            pass
        self.process.wait(timeout=60)
        os.close(self.master)
        self.log.close()


class Line:
    """The bench's line inside one running transient, one clock cycle a trial.

    The transient stops before every clock edge, the code, trims, cal and input are
    altered, and it resumes, so the operating point is solved once a seed.
    """

    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.trials, self.cycle, self.restarts = 0, 0, 0
        self.cal, self.current = None, None
        self.code, self.trims = None, [None] * SAMPLERS
        self.session.command("save v(lp) v(ln) v(cgp) v(cgn) "
                             + " ".join(f"v(s{index}_op) v(s{index}_on)" for index in range(SAMPLERS)))

    def set_code(self, code):
        if code == self.code:
            return
        self.code = code
        sign = 1 if code > 0 else 0
        magnitude = min(abs(int(code)), offcal.CODE_LIMIT)
        bits = {6: sign, **{bit: (magnitude >> bit) & 1 for bit in range(6)}}
        for bit, value in bits.items():
            self.session.command(f"alter vd{bit} dc = {value * self.vdd}")

    def set_trims(self, trims):
        for index, trim in enumerate(trims):
            if trim == self.trims[index]:
                continue
            self.trims[index] = trim
            sign = 1 if trim > 0 else 0
            magnitude = min(abs(int(trim)), offcal.TRIM_LIMIT)
            bits = {3: sign, 2: (magnitude >> 2) & 1, 1: (magnitude >> 1) & 1, 0: magnitude & 1}
            for bit, value in bits.items():
                self.session.command(f"alter vs{index}t{bit} dc = {value * self.vdd}")

    def set_input(self, cal, current):
        if cal != self.cal:
            self.session.command(f"alter vcal dc = {cal * self.vdd}")
        if current != self.current:
            self.session.command(f"alter ilinep dc = {current:.6e}")
            self.session.command(f"alter ilinen dc = {-current:.6e}")
        self.cal, self.current = cal, current

    def trial(self):
        """Each sampler's decision (1 if the line is above its threshold) and the line voltage before the edge."""
        while True:
            try:
                return self._cycle()
            except StepError as error:
                # The varactors' internal nodes make the matrix nearly singular now and then, and
                # the time step collapses. A fresh transient from the operating point repeats the trial.
                self.restarts += 1
                if self.restarts > RESTARTS:
                    raise BenchError(f"{error} ({self.restarts} times in one seed)") from None
                self.session.command("destroy all")
                self.cycle = 0

    def _cycle(self):
        edge = FIRST_EDGE_S + self.cycle * PERIOD_S
        read = edge + EDGE_S / 2 + READ_AFTER_S
        # ngspice asks before a delete with no breakpoint set, so the first run has none
        clear = "delete all\n" if self.trials else ""
        if self.cycle == 0:
            run = f"{clear}stop when time > {read:g}\ntran {STEP_S:g} {MAX_TRIALS * PERIOD_S:g} 0 {MAX_STEP_S:g}"
        else:
            run = f"{clear}stop when time > {read:g}\nresume"
        self.cycle += 1
        self.trials += 1
        if self.trials >= MAX_TRIALS:
            raise BenchError(f"more than {MAX_TRIALS} trials in one seed")
        self.session.command(run)
        names = ["vline", "cgline"] + [f"dq{index}" for index in range(SAMPLERS)]
        commands = ["let line = v(lp)-v(ln)", "let cgdiff = v(cgp)-v(cgn)",
                    f"meas tran vline find line at={edge - SETTLE_READ_S:g}",
                    f"meas tran cgline find cgdiff at={edge - SETTLE_READ_S:g}"]
        for index in range(SAMPLERS):
            commands += [f"let latch{index} = v(s{index}_op)-v(s{index}_on)",
                         f"meas tran dq{index} find latch{index} at={read - 1e-12:g}"]
        found = self.session.values("\n".join(commands), names)
        self.last_cg = found["cgline"]
        return [found[f"dq{index}"] > 0 for index in range(SAMPLERS)], found["vline"]

    def read(self, code, trims, cal, current, fresh=False):
        """One trial at these settings; fresh starts a new transient, so the line is read at its operating point."""
        self.set_code(code)
        self.set_trims(trims)
        self.set_input(cal, current)
        if fresh:
            self.session.command("destroy all")
            self.cycle = 0
        return self.trial()


# the run of one seed

def run_seed(seed, header, elements, vdd, workdir, level=LEVEL_CODE):
    folder = Path(workdir) / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit_text())
    deck = folder / "sampler.sp"
    deck.write_text(deck_text(header, elements, seed, vdd))
    session = Session(deck, folder)
    try:
        return calibrate(Line(session, vdd), level)
    finally:
        session.close()


def check_thresholds(read, low, high, samplers):
    """Line voltage at which each sampler trips, by bisection of the input current between low and high.

    read(current) gives the decisions and the line voltage. Every trial narrows each sampler
    whose interval holds the current, until each is known within CHECK_RESOLUTION_V.
    """
    below, low_line = read(low)
    above, high_line = read(high)
    if any(below) or not all(above):
        raise OutsideWindow("a trimmed sampler trips outside the window of the check")
    lows = [(low, low_line)] * samplers
    highs = [(high, high_line)] * samplers
    while True:
        widths = [highs[index][1] - lows[index][1] for index in range(samplers)]
        steps = [(high - low) / (highs[index][0] - lows[index][0]) for index in range(samplers)]
        open_ones = [index for index in range(samplers)
                     if widths[index] > CHECK_RESOLUTION_V and steps[index] < CHECK_STEPS]
        if not open_ones:
            return [(lows[index][1] + highs[index][1]) / 2 for index in range(samplers)]
        widest = max(open_ones, key=lambda index: widths[index])
        current = (lows[widest][0] + highs[widest][0]) / 2
        decisions, line_volts = read(current)
        for index in range(samplers):
            if lows[index][0] < current < highs[index][0]:
                if decisions[index]:
                    highs[index] = (current, line_volts)
                else:
                    lows[index] = (current, line_volts)


def calibrate(line, level=LEVEL_CODE):
    zero = [0] * SAMPLERS
    readings = []

    # trips on the code ruler with the CTLE inputs shorted
    def raw_decide(code):
        decisions, vline = line.read(code, zero, 1, 0.0)
        readings.append((code, vline))
        return decisions

    trips = offcal.find_trips(raw_decide, SAMPLERS)
    if any(abs(trip) > offcal.CODE_LIMIT for trip in trips):
        raise BenchError(f"a sampler's trip lies beyond the DAC range: {trips}")
    offset = offcal.line_offset(trips)
    codes = np.array([reading[0] for reading in readings], float)
    volts = np.array([reading[1] for reading in readings])
    lsb = -np.polyfit(codes, volts, 1)[0]
    if not lsb > 0:
        raise BenchError(f"the line does not fall with the code (slope {lsb})")

    # trims with the line at its offset code
    def trim_decide(code, trims):
        decisions, vline = line.read(code, trims, 1, 0.0)
        if code == offset:
            readings.append((code, vline))
        return decisions

    trims = offcal.choose_trims(trim_decide, offset, SAMPLERS)
    _, shorted = line.read(offset, trims, 1, 0.0)

    # rx_cg's offset at the line and at its own output
    _, opened = line.read(offset, trims, 0, 0.0, fresh=True)
    cg_out = line.last_cg
    cg_at_line = opened - shorted

    # Training sees the levels over long runs, so they are read at the operating point: at ss
    # the line still moves by 20 mV a quarter of a nanosecond after a step of the outer level.
    _, top = line.read(offset, trims, 0, OUTER_A, fresh=True)
    _, bottom = line.read(offset, trims, 0, -OUTER_A, fresh=True)
    levels = [(top - shorted) / lsb, (bottom - shorted) / lsb]
    high_level, low_level = (round_half_up(value) for value in levels)
    middle = (high_level + low_level + 1) // 2
    target = offset + middle + level
    if abs(target) + 5 > offcal.CODE_LIMIT:
        raise BenchError(f"the trained code {target} lies too near the end of the DAC range")
    gain = (top - bottom) / (2 * OUTER_A)

    # The intended threshold at the trained code is the line's own zero at offset plus mid,
    # moved by what the DAC really does between the two codes, so the DAC's own error from
    # its mismatch (printed as dac_error) stays out of the sampler's figure.
    _, centred = line.read(offset + middle, trims, 0, 0.0, fresh=True)
    _, resting = line.read(target, trims, 0, 0.0, fresh=True)
    dac_error = centred - resting - level * lsb
    guess = (centred - resting) / gain
    for span in (CHECK_SPAN_V, 3 * CHECK_SPAN_V):
        try:
            thresholds = check_thresholds(lambda current: settled_read(line, target, trims, current),
                                          guess - span / gain, guess + span / gain, SAMPLERS)
            break
        except OutsideWindow:
            continue
    else:
        raise BenchError(f"a trimmed sampler trips more than {3 * CHECK_SPAN_V * 1e3:g} mV "
                         f"from its intended threshold")

    raw_errors = [-((trip - 0.5) * lsb + cg_at_line) for trip in trips]
    trimmed_errors = [threshold - centred for threshold in thresholds]
    return {"trips": trips, "offset": offset, "trims": trims, "levels": levels, "mid": middle,
            "lsb": lsb, "cg_at_line": cg_at_line, "cg_out": cg_out, "thresholds": thresholds,
            "raw_errors": raw_errors, "trimmed_errors": trimmed_errors, "trials": line.trials,
            "restarts": line.restarts, "dac_error": dac_error,
            "training": shorted - centred}


def settled_read(line, code, trims, current):
    """A trial one clock cycle after the input steps, since the front end settles slowly at ss."""
    line.read(code, trims, 0, current)
    return line.trial()


def round_half_up(value):
    return int(np.floor(value + 0.5))


# figures

def summary(results):
    """Largest error of any sampler before and after trim, in mV at the line."""
    if not results:
        raise BenchError("no seed ran")
    raw = max(abs(error) for result in results for error in result["raw_errors"])
    trimmed = max(abs(error) for result in results for error in result["trimmed_errors"])
    return raw * 1e3, trimmed * 1e3


def seed_row(seed, result):
    trips = " ".join(f"{trip:+d}" for trip in result["trips"])
    trims = " ".join(f"{trim:+d}" for trim in result["trims"])
    raw = " ".join(f"{error * 1e3:+6.1f}" for error in result["raw_errors"])
    trimmed = " ".join(f"{error * 1e3:+5.1f}" for error in result["trimmed_errors"])
    return (f"seed {seed:2d}  lsb {result['lsb'] * 1e3:.2f} mV  trips {trips}  offset {result['offset']:+d}  "
            f"trims {trims}  mid {result['mid']:+d}  rx_cg {result['cg_out'] * 1e3:+6.1f} mV out, "
            f"{result['cg_at_line'] * 1e3:+6.1f} mV at the line  dac {result['dac_error'] * 1e3:+5.1f} mV  training {result['training'] * 1e3:+5.1f} mV  raw {raw}  trimmed {trimmed} mV  "
            f"trials {result['trials']}  restarts {result['restarts']}")


def setup(args):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header), Path(netlist), float(os.environ["SIGNOFF_VDD"]), Path(os.environ.get("SIGNOFF_DIR", "."))
    workdir = spice.ROOT / "build" / "sampler" / args.corner
    workdir.mkdir(parents=True, exist_ok=True)
    overrides = {}
    for item in args.set:
        key, value = item.split("=", 1)
        overrides[key] = float(value)
    header = workdir / "header.spice"
    header.write_text(spice.header_text(args.corner, overrides))
    netlist = workdir / "cells.spice"
    netlist.write_text(spice.cells_text(list(CELLS)))
    vdd = overrides.get("vdd", spice.corners()[args.corner]["vdd"])
    return header, netlist, vdd, workdir


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset of one line's samplers before and after trim.")
    parser.add_argument("--corner", default="tt", help="corner of the locked limits, outside signoff")
    parser.add_argument("--set", action="append", default=[], metavar="PARAM=VALUE")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--level", type=int, default=LEVEL_CODE, help="dLev-like code of the check")
    args = parser.parse_args(argv)
    started = time.process_time()
    header, netlist, vdd, workdir = setup(args)
    elements = line_elements(read_cells(netlist.read_text()))
    results = []
    try:
        for seed in range(1, args.seeds + 1):
            result = run_seed(seed, header, elements, vdd, workdir, args.level)
            print(seed_row(seed, result), flush=True)
            results.append(result)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        return 1
    raw, trimmed = summary(results)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + used.ru_utime + used.ru_stime
    print(f"seeds = {len(results)}")
    print(f"offset_raw_mv = {raw:.2f}")
    print(f"offset_trimmed_mv = {trimmed:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
