"""Sampler bench: one whole line with seeded mismatch, trimmed by rx_offcal's searches.

Each seed draws delvtrand for every transistor of rx_bias, rx_cg, rx_ctle, one rx_lvl
and its four samplers, and runs one ngspice session with cal = 1 throughout. The line's
code is the ruler: rx_offcal's probes find each sampler's trip, the offset register and the
trims, and the trips are found again with the trims in. Errors are in mV at the line, from
a bracket of each sampler's threshold between line voltages where it read 1 and 0."""

import argparse
import os
import pty
import re
import resource
import select
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from annexq import offcal, spice

SEEDS = 16
SIGMA_V = 8e-3
SAMPLERS = 4
# Every code gets a transient of its own from the operating point, which is the line settled
# at that code as rx_offcal has it after its settling words. Simulating the settling instead
# costs about 2 CPU s a cycle for 4 to 6 cycles, since the line's time constant after a code
# step is about 120 ps (rx_lvl's R with Cf and the samplers' inputs). Trims change between
# cycles of the same transient. The first edge comes 25 ps into the transient, and the
# decisions are read 30 ps after each edge from the StrongARM's own outputs, whose sign is
# set well before they reach the rails. The clock runs at the samplers' 4 GHz, half of each
# period high. At 120 ps a period the trim sweep at ss found no flip on some samplers,
# since the varactor controls and the line had no time to recover from each edge.
PERIOD_S = 250e-12
FIRST_EDGE_S = 25e-12
EDGE_S = 20e-12
HIGH_S = PERIOD_S / 2 - EDGE_S
READ_AFTER_S = 30e-12
# The line is read twice before the clock rises, and its slope carries the second reading
# on to where the samplers take the line, about 10 ps after the edge's middle, with the
# slope over SLOPE_REACH_S allowed on either side for the aperture.
LINE_READS_S = (22e-12, 12e-12)
SAMPLE_AFTER_S = 10e-12
SLOPE_REACH_S = 12e-12
# Steps of 3 ps or more while the latches regenerate collapse the time step now and then.
STEP_S = 2e-12
RETRY_STEPS_S = (2e-12, 1.5e-12, 1e-12)
CYCLES_PER_RUN = 40
MAX_TRIALS = 400
# A trimmed threshold whose bracket reaches further than REFINE_V from the settled line gets
# CROSSING_CYCLES on the line's way across its code step, each way. That happens where a
# code step of rx_lvl is wide, as at a major carry with mismatch.
REFINE_V = 5e-3
CROSSING_CYCLES = 3
# a decision read at one line voltage stands for another at least KICK_V beyond it on the same side
KICK_V = 0.2e-3

FINAL = re.compile(r"^@@(\d+)@@\r?$", re.M)
TROUBLE = re.compile(r"(?i)^(error|.*no such vector|.*unknown subckt|.*could not find)", re.M)
STEP_TROUBLE = re.compile(r"(?i)^.*timestep too small.*$", re.M)
# Time steps collapse now and then about 40 ps after an edge, as the latches flip, and at ff
# once before the read. The cycle is then read again from a fresh transient, which stops
# before that point, and with finer steps if it collapses again.
RESTARTS = 40


class BenchError(RuntimeError):
    pass


class StepError(BenchError):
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
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            cells[current] = (ports, [], defaults)
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(words)
    return cells


def substitute(word, params):
    """A word with each subcircuit parameter inside its braces replaced by the instance's value."""
    if not params or "{" not in word:
        return word

    def inside(match):
        expression = re.sub(r"[A-Za-z_]\w*",
                            lambda name: f"({params[name.group(0)]})" if name.group(0) in params else name.group(0),
                            match.group(1))
        return "{" + expression + "}"

    return re.sub(r"\{([^{}]*)\}", inside, word)


def flatten(cells, cell, path, nodes, values=None):
    """Element lines of one instance, with its inner nets and elements named under path.

    values are the instance's subcircuit parameters over the cell's
    defaults; they are written into the braces of the cell's lines.
    """
    if cell not in cells:
        raise BenchError(f"cell {cell} is not in the netlist")
    ports, body, defaults = cells[cell]
    if len(ports) != len(nodes):
        raise BenchError(f"{path}: {cell} has {len(ports)} ports, the instance gives {len(nodes)}")
    unknown = set(values or {}) - set(defaults)
    if unknown:
        raise BenchError(f"{path}: {cell} has no parameter {', '.join(sorted(unknown))}")
    params = {**defaults, **(values or {})}
    net = dict(zip(ports, nodes))

    def rename(node):
        if node == "0":
            return node
        return net.get(node, f"{path}_{node}")

    out = []
    for words in body:
        kind, name = words[0][0].upper(), words[0][1:]
        if kind == "X":
            given = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            positional = [word for word in words[1:] if "=" not in word]
            given = {key: substitute(value, params).strip("{}") for key, value in given.items()}
            out += flatten(cells, positional[-1], f"{path}_{name}", [rename(node) for node in positional[:-1]],
                           given)
        elif kind == "N":
            out.append([f"N{path}_{name}"] + [rename(node) for node in words[1:5]]
                       + [substitute(word, params) for word in words[5:]])
        elif kind in "RC":
            out.append([f"{kind}{path}_{name}", rename(words[1]), rename(words[2])]
                       + [substitute(word, params) for word in words[3:]])
        else:
            raise BenchError(f"{path}: element {words[0]} of a kind the bench does not flatten")
    return out


def line_elements(cells):
    """The IP's part of the bench: rx_bias, rx_cg, rx_ctle, one rx_lvl and its four samplers."""
    code = [f"d{bit}" for bit in range(6, -1, -1)]
    parts = [("rx_bias", "bias", ["iref", "ibcg", "ibctle", "iblvl", "ibpi", "vdd", "vss"]),
             ("rx_cg", "cg", ["inp", "inn", "cgp", "cgn", "ibcg", "vdd", "vss"]),
             ("rx_ctle", "ctle", ["cgp", "cgn", "ctp", "ctn", "boost2", "boost1", "boost0", "cal", "ibctle", "vdd", "vss"]),
             # ck parked low leaves the code latches transparent
             ("rx_lvl", "lvl", ["ctp", "ctn", "lp", "ln", *code, "vss", "iblvl", "vdd", "vss"])]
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
    """Supplies, clocks, code sources and the loads of the blocks left out."""
    # The driver is AC coupled and idle, so the pads are all that the line input sees. cal
    # stays high, which opens rx_ctle's input switches and shorts its inputs behind them.
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Iref vdd iref 50u",
             "Cpadp inp 0 {150f*cfac}", "Cpadn inn 0 {150f*cfac}",
             "Vboost2 boost2 0 0", "Vboost1 boost1 0 0", "Vboost0 boost0 0 0"]
    # codes change while the transient runs, so every one comes through an RC edge of about 10 ps
    logic = [("cal", "cal", 500, "20f", vdd)] + [(f"d{bit}", f"d{bit}", 5000, "2f", 0) for bit in range(7)]
    logic += [(f"s{index}t{bit}", f"s{index}t{bit}", 5000, "2f", 0)
              for index in range(SAMPLERS) for bit in range(4)]
    for source, node, ohms, farads, level in logic:
        lines += [f"V{source} {node}s 0 {level}", f"R{source} {node}s {node} {ohms}",
                  f"C{source} {node} vss {farads}"]
    for index in range(SAMPLERS):
        lines += [f"Vck{index} cks{index} 0 pulse(0 {vdd} {FIRST_EDGE_S - EDGE_S / 2:g} {EDGE_S:g} {EDGE_S:g} "
                  f"{HIGH_S:g} {PERIOD_S:g})",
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
    # KLU cuts the operating point from 17 s to under 2 s and each time point by half
    lines = [f"* sampler bench, seed {seed}", f".include {header}", *with_mismatch(elements, seed),
             *bench_lines(vdd), ".options method=gear maxord=2 klu", ".end"]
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
    """The bench's line in one ngspice session, one clock cycle a read.

    A new code starts a transient from the operating point at that code and stops where the
    first cycle's decisions are read. Another read at the same code alters the trims and
    resumes for one more cycle.
    """

    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.trials, self.runs, self.cycle, self.restarts = 0, 0, 0, 0
        self.code, self.trims = None, [None] * SAMPLERS
        self.session.command("save v(lp) v(ln) " + " ".join(f"v(s{index}_op) v(s{index}_on)"
                                                           for index in range(SAMPLERS)))

    def set_code(self, code):
        # d6 is set for a positive code, which pulls outp down, so the line falls with the code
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
            port = offcal.port_bits(trim)
            for bit in range(4):
                self.session.command(f"alter vs{index}t{bit} dc = {((port >> bit) & 1) * self.vdd}")

    def read(self, code, trims, moving=False):
        """Each sampler's decision (True if the line is above its threshold), the line where the
        samplers take it, how far it may lie from there, and
        whether the cycle was the first from the operating point. moving changes the code
        inside the running transient, so the line is read on its way to the new code."""
        fresh = (code != self.code and not moving) or self.cycle == 0 or self.cycle >= CYCLES_PER_RUN
        if code != self.code:
            self.set_code(code)
        self.set_trims(trims)
        self.trials += 1
        if self.trials > MAX_TRIALS:
            raise BenchError(f"more than {MAX_TRIALS} cycles in one seed")
        try:
            return (*self._cycle(fresh, STEP_S), fresh)
        except StepError as error:
            failure = error
        # the same cycle again from the operating point, with finer steps if it collapses again
        for step in RETRY_STEPS_S:
            self.restarts += 1
            if self.restarts > RESTARTS:
                raise BenchError(f"{failure} ({self.restarts} times in one seed)")
            try:
                return (*self._cycle(True, step), True)
            except StepError as error:
                failure = error
        raise BenchError(f"{failure} (at a step limit of {RETRY_STEPS_S[-1]:g} s too)")

    def _cycle(self, fresh, step):
        if fresh:
            self.cycle = 0
        edge = FIRST_EDGE_S + self.cycle * PERIOD_S
        read = edge + READ_AFTER_S
        # ngspice asks before a delete with no breakpoint set, so the first run has none
        clear = "delete all\n" if self.runs else ""
        if fresh:
            restart = "destroy all\n" if self.runs else ""
            run = (f"{restart}{clear}stop when time > {read:g}\n"
                   f"tran {step:g} {FIRST_EDGE_S + CYCLES_PER_RUN * PERIOD_S:g} 0 {step:g}")
        else:
            run = f"{clear}stop when time > {read:g}\nresume"
        self.runs += 1
        self.cycle += 1
        self.session.command(run)
        names = ["vbefore", "vline"] + [f"dq{index}" for index in range(SAMPLERS)]
        early, late = LINE_READS_S
        commands = ["let line = v(lp)-v(ln)",
                    f"meas tran vbefore find line at={edge - early:g}",
                    f"meas tran vline find line at={edge - late:g}"]
        for index in range(SAMPLERS):
            commands += [f"let latch{index} = v(s{index}_op)-v(s{index}_on)",
                         f"meas tran dq{index} find latch{index} at={read - 1e-12:g}"]
        found = self.session.values("\n".join(commands), names)
        slope = (found["vline"] - found["vbefore"]) / (early - late)
        sampled = found["vline"] + slope * (late + SAMPLE_AFTER_S)
        return ([found[f"dq{index}"] > 0 for index in range(SAMPLERS)], sampled, abs(slope) * SLOPE_REACH_S)


# rx_offcal's searches on the line

class Probes:
    """Answers the four samplers' searches from clock cycles of the line.

    Each sampler's probes are rx_offcal's, in its order and number. One cycle serves every
    sampler that waits on the same code. Every decision is kept with the line voltage read
    before its edge, so each sampler and trim has a bracket: the highest voltage where it
    read 0 and the lowest where it read 1. A probe is answered by an earlier decision at the
    same code and trim, or once the settled line at its code lies beyond that bracket.
    """

    def __init__(self, line):
        self.line = line
        self.brackets = {}
        self.decided = {}
        self.settled = {}
        self.cycles = 0
        self.answered = 0

    def run(self, searches):
        searches = list(searches)
        results = [None] * len(searches)
        waiting = {}
        for index in range(len(searches)):
            self._advance(searches, waiting, results, index, None)
        while waiting:
            for index in sorted(waiting):
                while index in waiting:
                    ones = self.answer(index, *waiting[index])
                    if ones is None:
                        break
                    self.answered += 1
                    self._advance(searches, waiting, results, index, ones)
            if not waiting:
                break
            # the code the line is at while anyone waits there, since a new code costs an
            # operating point; otherwise the code that most samplers wait on
            codes = [waiting[index][0] for index in sorted(waiting)]
            if self.line.code in codes:
                code = self.line.code
            else:
                code = max(codes, key=lambda value: (codes.count(value), -codes.index(value)))
            trims = [0 if trim is None else trim for trim in self.line.trims]
            for index, (wanted, trim) in waiting.items():
                if wanted == code:
                    trims[index] = trim
            self.cycle(code, trims)
        return results

    def cycle(self, code, trims, moving=False):
        decisions, volts, spread, fresh = self.line.read(code, trims, moving)
        self.cycles += 1
        if fresh:
            self.settled[code] = volts
        for index, decision in enumerate(decisions):
            self.decided[(index, code, trims[index])] = decision
            low, high = self.brackets.get((index, trims[index]), (-np.inf, np.inf))
            if decision:
                high = min(high, volts + spread)
            else:
                low = max(low, volts - spread)
            self.brackets[(index, trims[index])] = (low, high)

    def answer(self, index, code, trim):
        """Count of ones for a probe from the cycles so far, or None if it needs another."""
        if (index, code, trim) in self.decided:
            return offcal.DECISIONS if self.decided[(index, code, trim)] else 0
        if code not in self.settled or (index, trim) not in self.brackets:
            return None
        low, high = self.brackets[(index, trim)]
        if self.settled[code] >= high + KICK_V:
            return offcal.DECISIONS
        if self.settled[code] <= low - KICK_V:
            return 0
        return None

    def cross(self, start, end, trims):
        """Decisions on the line's way from the settled start code to the end code and back.

        The line takes about 120 ps to settle, so one cycle after the other it passes
        through the voltages between the two codes, which the ruler alone never reaches.
        """
        if self.line.code != start:
            self.cycle(start, trims)
        for code in (end, start):
            for _ in range(CROSSING_CYCLES):
                self.cycle(code, trims, moving=True)

    def settle(self, code):
        """The settled line at code, with cal = 1."""
        if code not in self.settled:
            self.cycle(code, [0 if trim is None else trim for trim in self.line.trims])
        return self.settled[code]

    def threshold(self, index, trim):
        """Middle and width of a sampler's bracket at a trim, in volts at the line."""
        low, high = self.brackets.get((index, trim), (-np.inf, np.inf))
        if not np.isfinite(low) or not np.isfinite(high):
            raise BenchError(f"sampler {index} at trim {trim} never read both ways")
        return (low + high) / 2, high - low

    @staticmethod
    def _advance(searches, waiting, results, index, ones):
        try:
            if ones is None:
                waiting[index] = next(searches[index])
            else:
                waiting[index] = searches[index].send(ones)
        except StopIteration as stop:
            waiting.pop(index, None)
            results[index] = stop.value


def calibrate(line):
    probes = Probes(line)
    start = probes.settle(0)

    # trips on the code ruler, trims at zero
    trips = probes.run(offcal.trip_search(0) for _ in range(SAMPLERS))
    check_range(trips, "untrimmed")
    offset = offcal.line_offset(trips)

    # trims with the line at its offset code, then each trip again with its trim
    trims = probes.run(offcal.trim_search(offset) for _ in range(SAMPLERS))
    trimmed = probes.run(offcal.trip_search(trim) for trim in trims)
    check_range(trimmed, "trimmed")
    centre = probes.settle(offset)

    # finer brackets where the ruler's leave a sampler's threshold too far from the line
    wide = set()
    for index, (trip, trim) in enumerate(zip(trimmed, trims)):
        middle, width = probes.threshold(index, trim)
        if abs(middle - centre) + width / 2 > REFINE_V:
            wide.add(trip)
    for trip in sorted(wide):
        probes.cross(trip - 1, trip, trims)

    errors = threshold_errors(probes, trims, start, centre)
    codes = sorted(probes.settled)
    lsb = -np.polyfit(codes, [probes.settled[code] for code in codes], 1)[0]
    if not lsb > 0:
        raise BenchError(f"the line does not fall with the code (slope {lsb})")
    return {"trips": trips, "offset": offset, "trims": trims, "trimmed": trimmed, "lsb": lsb, **errors,
            "resolution": max(errors["trimmed_widths"]),
            "trials": line.trials, "probes": probes.answered,
            "restarts": line.restarts, "line_offset": start}


def threshold_errors(probes, trims, start, centre):
    """Each sampler's threshold from its brackets: at trim 0 against the line at code 0, at its trim
    against the line at the offset code, with each bracket's width."""
    raw = [probes.threshold(index, 0) for index in range(len(trims))]
    after = [probes.threshold(index, trim) for index, trim in enumerate(trims)]
    return {"raw_errors": [middle - start for middle, _ in raw],
            "trimmed_errors": [middle - centre for middle, _ in after],
            "raw_widths": [width for _, width in raw], "trimmed_widths": [width for _, width in after]}


def check_range(trips, which):
    ends = [trip for trip in trips if trip in (-offcal.CODE_LIMIT, offcal.CODE_LIMIT + 1)]
    if ends:
        raise BenchError(f"an {which} sampler's trip lies at the end of the DAC range: {trips}")


def run_seed(seed, header, elements, vdd, workdir):
    folder = Path(workdir) / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit_text())
    deck = folder / "sampler.sp"
    deck.write_text(deck_text(header, elements, seed, vdd))
    with spice.core(spice.BULK):
        session = Session(deck, folder)
        try:
            return calibrate(Line(session, vdd))
        finally:
            session.close()


# figures

def summary(results):
    """Largest error of any sampler before and after trim, in mV at the line.

    Each error is known to within its bracket, so the figures are the largest reach of
    any bracket from the settled line; the middles alone are printed as estimates."""
    if not results:
        raise BenchError("no seed ran")

    def largest(errors, widths):
        return max(abs(error) + width / 2 for result in results
                   for error, width in zip(result[errors], result[widths])) * 1e3

    def middle(errors):
        return max(abs(error) for result in results for error in result[errors]) * 1e3

    return {"offset_raw_mv": largest("raw_errors", "raw_widths"),
            "offset_trimmed_mv": largest("trimmed_errors", "trimmed_widths"),
            "offset_raw_estimate_mv": middle("raw_errors"),
            "offset_trimmed_estimate_mv": middle("trimmed_errors")}


def seed_row(seed, result):
    trips = " ".join(f"{trip:+d}" for trip in result["trips"])
    trims = " ".join(f"{trim:+d}" for trim in result["trims"])
    trimmed = " ".join(f"{trip:+d}" for trip in result["trimmed"])
    raw = " ".join(f"{error * 1e3:+6.1f}" for error in result["raw_errors"])
    after = " ".join(f"{error * 1e3:+5.1f}" for error in result["trimmed_errors"])
    return (f"seed {seed:2d}  lsb {result['lsb'] * 1e3:.2f} mV  line at code 0 {result['line_offset'] * 1e3:+6.1f} mV  "
            f"trips {trips}  offset {result['offset']:+d}  trims {trims}  trimmed trips {trimmed}  "
            f"raw {raw} mV  trimmed {after} mV  probes {result['probes']}  cycles {result['trials']}  "
            f"restarts {result['restarts']}  widest bracket {result['resolution'] * 1e3:.2f} mV")


def setup():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise BenchError("no $SIGNOFF_HEADER or $SIGNOFF_NETLIST: run this through "
                         "`signoff sim signoff/lane.toml sampler --corner C`")
    return Path(header), Path(netlist), float(os.environ["SIGNOFF_VDD"]), Path(os.environ.get("SIGNOFF_DIR", "."))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset of one line's samplers before and after trim.")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="fewer seeds, for a short look")
    args = parser.parse_args(argv)
    started = time.process_time()
    results = []
    try:
        header, netlist, vdd, workdir = setup()
        elements = line_elements(read_cells(netlist.read_text()))
        seeds = range(1, args.seeds + 1)
        results = spice.side_by_side(lambda seed=seed: run_seed(seed, header, elements, vdd, workdir) for seed in seeds)
        for seed, result in zip(seeds, results):
            print(seed_row(seed, result), flush=True)
        figures = summary(results)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + used.ru_utime + used.ru_stime
    print(f"seeds = {len(results)}")
    print(f"lsb_mv = {np.median([result['lsb'] for result in results]) * 1e3:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"bracket_mv = {max(result['resolution'] for result in results) * 1e3:.3f}")
    print(f"restarts = {sum(result['restarts'] for result in results)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
