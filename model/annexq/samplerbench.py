"""Sampler bench: one whole line with seeded mismatch, trimmed by rx_offcal's searches.

Each seed draws delvtrand for every transistor of rx_bias, rx_cg, rx_ctle, one rx_lvl
and its four samplers, and runs one ngspice session with cal = 1 throughout. The line's
code is the ruler: rx_offcal's probes find each sampler's trip, the offset register and the
trims, and the trips are found again with the trims in. Errors are in mV at the line,
from the line voltages read at the codes on either side of each trip."""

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
# One cycle of the samplers' clock at a time. The code and trims change where the decisions
# are read, 30 ps after the rising edge, from the StrongARM's own outputs, whose sign is set
# well before they reach the rails. The clock falls right after, so that a sampler left near
# balance is reset rather than regenerating for long, which collapses ngspice's time step.
PERIOD_S = 120e-12
FIRST_EDGE_S = 100e-12
EDGE_S = 20e-12
HIGH_S = 25e-12
READ_AFTER_S = 30e-12
# The line is read twice before the clock rises. Its slope between the two reads, over
# SLOPE_REACH_S, is allowed on either side of the reading, since the samplers take it later.
LINE_READS_S = (22e-12, 12e-12)
SLOPE_REACH_S = 30e-12
# Steps of 3 ps or more while the latches regenerate collapse the time step now and then.
STEP_S = 2e-12
MAX_TRIALS = 400
# The line settles with a time constant of about 120 ps after a code step (R and Cf of
# rx_lvl with the samplers' inputs), far longer than a cycle, so every cycle's decisions are
# kept against the line voltage read just before its edge. Once the line has moved less than
# SETTLED_V in a cycle the decisions there answer a probe as they stand. Before that, a probe
# is answered from decisions at line voltages beyond where the line can still go, with
# KICK_V of allowance for what the reading misses.
SETTLED_V = 0.1e-3
SETTLE_CYCLES = 12
KICK_V = 0.2e-3
# The line covers about two thirds of what remains in a cycle (half of it is left, with
# margin), and in the first cycle after a step at least a quarter.
REMAINING = (3.0, 1.0)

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
             ("rx_ctle", "ctle", ["cgp", "cgn", "ctp", "ctn", "boost", "cal", "ibctle", "vdd", "vss"]),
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
    # stays high, which shorts rx_ctle's inputs behind its coupling capacitors.
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Iref vdd iref 50u",
             "Cpadp inp 0 {150f*cfac}", "Cpadn inn 0 {150f*cfac}",
             "Vboost boost 0 0"]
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
    """The bench's line inside one running transient, one clock cycle a probe.

    The transient stops where the decisions are read, the code and trims are altered, and
    it resumes, so the operating point is solved once a seed.
    """

    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.trials, self.cycle, self.restarts = 0, 0, 0
        self.code, self.trims = None, [None] * SAMPLERS
        self.session.command("save v(lp) v(ln) " + " ".join(f"v(s{index}_op) v(s{index}_on)"
                                                           for index in range(SAMPLERS)))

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

    def read(self, code, trims):
        """Each sampler's decision (True if the line is above its threshold), the line before the
        edge, and how far the line may have moved from that reading when the samplers took it."""
        self.set_code(code)
        self.set_trims(trims)
        while True:
            try:
                return self._cycle()
            except StepError as error:
                # A fresh transient from the operating point at the same settings repeats the probe.
                self.restarts += 1
                if self.restarts > RESTARTS:
                    raise BenchError(f"{error} ({self.restarts} times in one seed)") from None
                self.session.command("destroy all")
                self.cycle = 0

    def _cycle(self):
        edge = FIRST_EDGE_S + self.cycle * PERIOD_S
        read = edge + READ_AFTER_S
        # ngspice asks before a delete with no breakpoint set, so the first run has none
        clear = "delete all\n" if self.trials else ""
        if self.cycle == 0:
            run = f"{clear}stop when time > {read:g}\ntran {STEP_S:g} {MAX_TRIALS * PERIOD_S:g} 0 {STEP_S:g}"
        else:
            run = f"{clear}stop when time > {read:g}\nresume"
        self.cycle += 1
        self.trials += 1
        if self.trials >= MAX_TRIALS:
            raise BenchError(f"more than {MAX_TRIALS} probes in one seed")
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
        return ([found[f"dq{index}"] > 0 for index in range(SAMPLERS)], found["vline"],
                abs(slope) * SLOPE_REACH_S)


# rx_offcal's searches on the line

class Probes:
    """Answers the four samplers' searches from clock cycles of the line.

    Each sampler's probes are rx_offcal's, in its order and number, and each is answered
    with the decision that the sampler would make on the settled line at the probed code.
    One cycle serves every sampler that waits on the same code. Every decision is kept with
    the line voltage read before its edge, so each sampler and trim has a bracket: the
    highest voltage where it read 0 and the lowest where it read 1. A probe is answered
    once the settled line at its code lies beyond that bracket, or once the line has settled.
    """

    def __init__(self, line):
        self.line = line
        self.brackets = {}
        self.visits = {}
        self.current = None
        self.previous = None
        self.last = None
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
            # stay on the code the line is at while anyone waits there, so it goes on settling
            codes = [waiting[index][0] for index in sorted(waiting)]
            if self.current in codes:
                code = self.current
            else:
                code = max(codes, key=lambda value: (codes.count(value), -codes.index(value)))
            trims = [0 if trim is None else trim for trim in self.line.trims]
            for index, (wanted, trim) in waiting.items():
                if wanted == code:
                    trims[index] = trim
            self.cycle(code, trims)
        return results

    def cycle(self, code, trims):
        decisions, volts, spread = self.line.read(code, trims)
        self.cycles += 1
        if code != self.current:
            self.visits.setdefault(code, []).append([self.last])
            self.current = code
        self.visits[code][-1].append(volts)
        self.last = volts
        self.previous = (code, list(trims), decisions)
        for index, decision in enumerate(decisions):
            low, high = self.brackets.get((index, trims[index]), (-np.inf, np.inf))
            if decision:
                high = min(high, volts + spread)
            else:
                low = max(low, volts - spread)
            self.brackets[(index, trims[index])] = (low, high)

    def settled(self, code):
        """True if the line is at code and moved less than SETTLED_V in its last cycle.

        A sampler right at its threshold can keep the line twitching, so SETTLE_CYCLES at
        one code count as settled too.
        """
        if code != self.current:
            return False
        readings = self.visits[code][-1][1:]
        return len(readings) >= SETTLE_CYCLES or (len(readings) > 1 and abs(readings[-1] - readings[-2]) < SETTLED_V)

    def reach(self, code):
        """Where the settled line at code can lie, from every visit to it: (low, high), or None."""
        low, high = -np.inf, np.inf
        for visit in self.visits.get(code, []):
            readings = visit[1:]
            before = visit[-2] if len(readings) > 1 else visit[0]
            now = readings[-1]
            if before is None:
                continue
            factor = REMAINING[0] if len(readings) == 1 else REMAINING[1]
            end = now + factor * (now - before)
            low = max(low, min(now, end) - KICK_V)
            high = min(high, max(now, end) + KICK_V)
        if low == -np.inf:
            return None
        return low, high

    def answer(self, index, code, trim):
        """Count of ones for a probe from the cycles so far, or None if it needs another."""
        if self.settled(code) and self.previous[1][index] == trim:
            return offcal.DECISIONS if self.previous[2][index] else 0
        reach = self.reach(code)
        if reach is None or (index, trim) not in self.brackets:
            return None
        low, high = self.brackets[(index, trim)]
        if reach[0] >= high + KICK_V:
            return offcal.DECISIONS
        if reach[1] <= low - KICK_V:
            return 0
        return None

    def settle(self, code):
        """The settled line at code, with cal = 1, after as many cycles there as it needs."""
        while not self.settled(code):
            self.cycle(code, [0 if trim is None else trim for trim in self.line.trims])
        return self.visits[code][-1][-1]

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

    raw = [probes.threshold(index, 0) for index in range(SAMPLERS)]
    after = [probes.threshold(index, trim) for index, trim in enumerate(trims)]
    lsb = (start - centre) / offset if offset else float("nan")
    return {"trips": trips, "offset": offset, "trims": trims, "trimmed": trimmed, "lsb": lsb,
            "raw_errors": [middle - start for middle, _ in raw],
            "trimmed_errors": [middle - centre for middle, _ in after],
            "resolution": max(width for _, width in raw + after),
            "trials": line.trials, "probes": probes.cycles + probes.answered,
            "restarts": line.restarts, "line_offset": start}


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
    session = Session(deck, folder)
    try:
        return calibrate(Line(session, vdd))
    finally:
        session.close()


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
        for seed in range(1, args.seeds + 1):
            result = run_seed(seed, header, elements, vdd, workdir)
            print(seed_row(seed, result), flush=True)
            results.append(result)
        raw, trimmed = summary(results)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + used.ru_utime + used.ru_stime
    print(f"seeds = {len(results)}")
    print(f"lsb_mv = {np.median([result['lsb'] for result in results]) * 1e3:.3f}")
    print(f"offset_raw_mv = {raw:.2f}")
    print(f"offset_trimmed_mv = {trimmed:.2f}")
    print(f"bracket_mv = {max(result['resolution'] for result in results) * 1e3:.3f}")
    print(f"restarts = {sum(result['restarts'] for result in results)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
