"""Sampler bench: a threshold line and the error line under seeded mismatch, each sampler read against its own line."""

import argparse
import os
import pty
import re
import resource
import select
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from annexq import offcal, spice, waves

SEEDS = 16
SIGMA_V = 8e-3
FULL_SCALE = offcal.CODE_LIMIT
CODES = np.arange(-FULL_SCALE, FULL_SCALE + 1)
TRIMS = range(-offcal.TRIM_LIMIT, offcal.TRIM_LIMIT + 1)
# the threshold line carries T2's four samplers, the error line E's two (ck0 and ck180)
LINES = ("t", "e")
SAMPLER_LINES = ("t", "t", "t", "t", "e", "e")
# The E line's two dummy samplers (ck90 and ck270) decide nothing that training reads, so only their
# inputs are in the deck, as gate capacitance on the line.
DUMMY_INPUT_F = 0.3e-15
DUMMIES = 2

# Every probe is a transient of its own from the operating point at its codes, trims and nudges, which
# is the line settled as rx_offcal has it after its settling words. The clock's edge is 12 ps in, the
# line is read twice before the clock starts to move and carried on by its slope (nil from an
# operating point) to 10 ps after the edge, where the samplers take it, and the decisions are read
# 30 ps after the edge from the StrongARM's own outputs.
FIRST_EDGE_S = 12e-12
EDGE_S = 20e-12
READ_AFTER_S = 30e-12
LINE_READS_S = (11.5e-12, 10.5e-12)
SAMPLE_AFTER_S = 10e-12
SLOPE_REACH_S = 12e-12
HIGH_S = 105e-12
PERIOD_S = 250e-12
# A sampler has decided once its StrongARM outputs lie RESOLVED_SHARE of vdd apart. Closer than that,
# 30 ps after the edge, the sign can still turn: in seed 3 at ff rx_ctle's bias sits low, the lines
# ride 0.16 V higher and both outputs are still under 10 mV, and at ss both outputs of a slow sampler
# sit near 0.25 V and 1 to 20 mV apart, and three of ten such reads of one in seed 16 had turned by
# 100 ps. A probe in which a sampler it is for has not decided is read again 100 ps after the edge,
# the sampler's own resolution time, while the clock is still high.
RESOLVED_SHARE = 0.25
READ_LATE_S = 100e-12
# Steps of 3 ps or more while the latches regenerate collapse the time step now and then.
STEP_S = 2e-12
RETRY_STEPS_S = (1.5e-12, 1e-12)
RESTARTS = 40

# A decision read at one line voltage stands for another at least KICK_V beyond it on the same side.
KICK_V = 0.2e-3
# A code not probed yet lies where the unseeded line's steps put it from a probed one, give or take
# this share of those steps (the DAC's step spreads 16 % sigma between lines) and a carry's error.
STEP_DOUBT = 0.5
CARRY_DOUBT_V = 3e-3
# two decisions of one sampler that disagree by more than this stop the seed
CONFLICT_V = 0.5e-3
# Every threshold after trim is bracketed this finely. Before trim a bracket is left as rx_offcal's
# searches leave it, within a code's step, because refining it costs about a quarter of a seed.
FINE_V = 0.5e-3
RAW_FINE_V = None
# E's trips at trim 0 may be answered from its brackets at other trims, so its bracket there is
# narrowed to about a code's step as well.
RAW_WIDTH_V = 4.5e-3
# A one-sided bracket is widened by this much a probe, about two sigma of a sampler's offset before
# trim and one trim step after it.
GALLOP_V = 24e-3
TRIM_GALLOP_V = 8e-3
# The nudge is a bench current between a line's two nodes that moves the line by a fraction of a
# code, so a bracket can be narrower than the DAC's step. The line's output resistance on both
# sides (about 2.2 kohm each) sets its gain, which every nudged probe measures again.
NUDGE_OHMS = 4.4e3
NUDGE_LIMIT_A = 40e-6
MAX_PROBES = 160

FINAL = re.compile(r"^@@(\d+)@@\r?$", re.M)
TROUBLE = re.compile(r"(?i)^(error|.*no such vector|.*unknown subckt|.*could not find|.*dc sweep failed)", re.M)
STEP_TROUBLE = re.compile(r"(?i)^.*timestep too small.*$", re.M)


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


def line_instances(cells):
    """The IP's part of the bench, instance by instance: rx_bias, rx_cg, rx_ctle, the two rx_lvl and
    their samplers, each with its flattened element lines."""
    parts = [("rx_bias", "bias", ["iref", "ibcg", "ibctle", "iblvl", "ibpi", "vdd", "vss"]),
             ("rx_cg", "cg", ["inp", "inn", "cgp", "cgn", "ibcg", "vdd", "vss"]),
             ("rx_ctle", "ctle", ["cgp", "cgn", "ctp", "ctn", "boost2", "boost1", "boost0", "cal", "ibctle",
                                  "vdd", "vss"])]
    # ck parked low leaves the code latches transparent
    for line in LINES:
        bits = [f"{line}d{bit}" for bit in range(6, -1, -1)]
        parts.append(("rx_lvl", f"lvl{line}", ["ctp", "ctn", f"{line}p", f"{line}n", *bits, "vss", "iblvl", "vdd",
                                                "vss"]))
    for index, line in enumerate(SAMPLER_LINES):
        trims = [f"s{index}t{bit}" for bit in range(3, -1, -1)]
        parts.append(("rx_sampler", f"s{index}",
                      [f"{line}p", f"{line}n", f"ck{index}", f"q{index}p", f"q{index}n", *trims, "vdd", "vss"]))
    return [(path, flatten(cells, cell, path, nodes)) for cell, path, nodes in parts]


def with_mismatch(elements, seed):
    """Element lines with delvtrand drawn for every transistor, in netlist order (lvl_spread's draws)."""
    rng = np.random.default_rng(seed)
    lines = []
    for words in elements:
        line = " ".join(words)
        if words[0].startswith("N"):
            line += f" delvtrand={rng.normal(0.0, SIGMA_V):.6e}"
        lines.append(line)
    return lines


def seeded_instances(instances, seed):
    """Element lines with delvtrand drawn for every transistor, or none for seed None.

    Each instance draws from a stream of its own (the seed and the instance's place), so a block
    that gains devices leaves every other block's draws as they were.
    """
    lines = []
    for place, (_, elements) in enumerate(instances):
        rng = None if seed is None else np.random.default_rng([seed, place])
        for words in elements:
            line = " ".join(words)
            if rng is not None and words[0].startswith("N"):
                line += f" delvtrand={rng.normal(0.0, SIGMA_V):.6e}"
            lines.append(line)
    return lines


def code_bits(node, vdd):
    """B-sources that turn a code voltage into rx_lvl's sign and magnitude bits.

    One voltage a line lets a DC sweep step the code through its whole range, each point starting
    from the last. d6 is set for a positive code, which pulls outp down, so the line falls with it.
    """
    magnitude = f"floor(abs(v({node}))+0.5)"
    sources = [f"B{node}6 {node}6s 0 v = {vdd}*(sgn(v({node})-0.5)+1)/2"]
    for bit in range(6):
        sources.append(f"B{node}{bit} {node}{bit}s 0 v = {vdd}*(floor({magnitude}/{2 ** bit})"
                       f"-2*floor({magnitude}/{2 ** (bit + 1)}))")
    return sources


def bench_lines(vdd):
    """Supplies, clocks, code, trim and nudge sources, and the loads of the blocks left out."""
    # The driver is AC coupled and idle, so the pads are all that the line input sees. cal
    # stays high, which opens rx_ctle's input switches and shorts its inputs behind them.
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "Iref vdd iref 50u",
             "Cpadp inp 0 {150f*cfac}", "Cpadn inn 0 {150f*cfac}",
             "Vboost2 boost2 0 0", "Vboost1 boost1 0 0", "Vboost0 boost0 0 0",
             f"Vcals cals 0 {vdd}", "Rcal cals cal 500", "Ccal cal vss 20f"]

    # codes: the E line follows the threshold line's code while vtie is 1, for the DC sweep
    lines += ["Vcodet codet 0 0", "Vcodees codees 0 0", "Vtie tie 0 0",
              "Bcodee codee 0 v = v(codees)+v(tie)*v(codet)"]
    for line in LINES:
        node = f"code{line}"
        lines += code_bits(node, vdd)
        for bit in range(7):
            lines += [f"R{line}d{bit} {node}{bit}s {line}d{bit} 5000", f"C{line}d{bit} {line}d{bit} vss 2f"]
        # the nudge: a positive current lowers the line
        lines.append(f"Inudge{line} {line}p {line}n dc 0")

    for index in range(len(SAMPLER_LINES)):
        for bit in range(4):
            lines += [f"Vs{index}t{bit} s{index}t{bit}s 0 0", f"Rs{index}t{bit} s{index}t{bit}s s{index}t{bit} 5000",
                      f"Cs{index}t{bit} s{index}t{bit} vss 2f"]
        lines += [f"Vck{index} cks{index} 0 pulse(0 {vdd} {FIRST_EDGE_S - EDGE_S / 2:g} {EDGE_S:g} {EDGE_S:g} "
                  f"{HIGH_S:g} {PERIOD_S:g})",
                  f"Rck{index} cks{index} ck{index} 100",
                  # rx_gray's first inverter on qp, wire on both outputs
                  f"Nq{index}p q{index}pb q{index}p vdd vdd pmos_lvt l=20n nfin=2",
                  f"Nq{index}n q{index}pb q{index}p vss vss nmos_lvt l=20n nfin=2",
                  f"Cq{index}p q{index}p vss {{1f*wire}}", f"Cq{index}n q{index}n vss {{1f*wire}}",
                  f"Cw_ck{index} ck{index} vss {{1f*wire}}"]
    lines += [f"Cdummyp ep vss {DUMMIES * DUMMY_INPUT_F:g}", f"Cdummyn en vss {DUMMIES * DUMMY_INPUT_F:g}"]

    # the other two rx_lvl (T1 and T0): their stacked bias diodes on ib_lvl and follower gates on rx_ctle
    for index in range(2):
        lines += [f"Nlvlib{index} iblvl iblvl lvlib{index} vss nmos_lvt l=20n nfin=22",
                  f"Nlvlibb{index} lvlib{index} iblvl vss vss nmos_lvt l=20n nfin=22",
                  f"Nlvlsp{index} vdd ctp lvlsp{index} vss nmos_slvt l=20n nfin=24",
                  f"Nlvlsn{index} vdd ctn lvlsn{index} vss nmos_slvt l=20n nfin=24",
                  f"Ilvlsp{index} lvlsp{index} vss 190u", f"Ilvlsn{index} lvlsn{index} vss 190u"]
    # rx_pi's bias diode
    lines += ["Npib ibpi ibpi vss vss nmos_lvt l=20n nfin=5", "Cpib ibpi vss {50f*cfac}"]
    for node in ("iref", "ibcg", "ibctle", "iblvl", "ibpi", "cgp", "cgn", "ctp", "ctn", "tp", "tn", "ep", "en"):
        lines.append(f"Cw_{node} {node} vss {{1f*wire}}")
    return lines


def deck_text(header, instances, seed, vdd):
    # KLU cuts the operating point from 17 s to under 2 s and each time point by half. The shunts of
    # 1 Tohm save a tenth of a seed's Newton steps and move no line by more than 0.3 uV.
    title = "nominal, no mismatch" if seed is None else f"seed {seed}"
    lines = [f"* sampler bench, {title}", f".include {header}", *seeded_instances(instances, seed),
             *bench_lines(vdd), ".options method=gear maxord=2 klu rshunt=1e12", ".end"]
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

    def cpu(self):
        """CPU seconds that this session's ngspice has used so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.flush()
        except OSError:
            pass
        self.process.wait(timeout=60)
        os.close(self.master)
        self.log.close()


@dataclass
class Reading:
    """One probe: each sampler's decision (True if its line lies above its threshold), and each line
    where the samplers take it with how far it may lie from there."""
    decisions: list
    volts: dict
    spread: dict
    resolved: list = None
    risen: list = None


class SeedBench:
    """The bench's two lines in one ngspice session: one operating point or probe a circuit.

    With guesses, every operating point and probe loads the deck again with nodesets from the unseeded
    deck at the same codes and trims, so ngspice reaches it by a few Newton steps (8 against about 140
    of gmin stepping from zero). A step of a code or trim bit defeats Newton from any other point, a
    neighbouring code's included, so the guesses hold every code and every trim.
    """

    def __init__(self, session, vdd, deck=None, guesses=None):
        self.session, self.vdd = session, vdd
        self.deck, self.guesses = deck, guesses
        self.values = {}
        self.trims = [0] * len(SAMPLER_LINES)
        self.restarts = 0
        self.probes = 0
        self.late = 0
        self.loads = 0
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")
        if guesses is not None:
            self.saves = [f"v({line}{side})" for line in LINES for side in "pn"] + ["v(ctp)", "v(ctn)"]
            self.saves += [f"v(s{index}_op) v(s{index}_on)" for index in range(len(SAMPLER_LINES))]
            self.session.command("save " + " ".join(self.saves))

    def set(self, source, value):
        if self.values.get(source) != value:
            self.session.command(f"alter {source} dc = {value:.9g}")
            self.values[source] = value

    def load(self, codes, trims):
        """The deck again, with nodesets for these codes and trims; every source back at zero."""
        if self.guesses is None:
            return
        guess = self.guesses.nodeset(codes, trims)
        names = sorted(guess)
        cards = [".nodeset " + " ".join(f"v({name})={guess[name]:.6g}" for name in names[start:start + 8])
                 for start in range(0, len(names), 8)]
        folder = self.session.workdir
        (folder / "probe.sp").write_text(self.deck.replace("\n.end\n", "\n" + "\n".join(cards) + "\n.end\n"))
        self.session.command("remcirc")
        self.session.command("source probe.sp")
        self.session.command("save " + " ".join(self.saves))
        self.values = {source: 0 for source in SOURCES}
        self.loads += 1

    def apply(self, codes, nudges, trims):
        self.load(codes, trims)
        for line in LINES:
            code = int(codes[line])
            if not -FULL_SCALE <= code <= FULL_SCALE:
                raise BenchError(f"line {line} code {code} lies outside the DAC")
            self.set(f"vcode{line}s" if line == "e" else f"vcode{line}", code)
            self.set(f"inudge{line}", float(nudges[line]))
        for index, trim in enumerate(trims):
            port = offcal.port_bits(trim)
            for bit in range(4):
                self.set(f"vs{index}t{bit}", ((port >> bit) & 1) * self.vdd)
        self.trims = list(trims)

    def tables(self, folder, nodes):
        """Each line's settled differential voltage at every code, with cal set and no nudge, and every
        node's voltage at every code of either line.

        The error line follows the threshold line 63 codes up, so one sweep of 64 points covers every
        code, the threshold line's from -63 to 0 and the error line's from 0 to 63. The two lines are
        alike without mismatch, and a sampler's input draws no current at DC.
        """
        self.set("vtie", 1)
        self.set("vcodees", FULL_SCALE)
        self.set("vcodet", 0)
        for line in LINES:
            self.set(f"inudge{line}", 0.0)
        names = [f"v({line}p)-v({line}n)" for line in LINES] + ["v(ctp)-v(ctn)"]
        self.session.command(f"dc vcodet {-FULL_SCALE} 0 1", timeout=1200)
        self.session.command(f"wrdata table.txt {' '.join(names)}")
        codes, columns = waves.read_wrdata(Path(folder) / "table.txt", names)
        voltages = {}
        for start in range(0, len(nodes), NODES_A_FILE):
            chunk = [f"v({node})" for node in nodes[start:start + NODES_A_FILE]]
            self.session.command(f"wrdata nodes{start // NODES_A_FILE}.txt {' '.join(chunk)}")
            _, found = waves.read_wrdata(Path(folder) / f"nodes{start // NODES_A_FILE}.txt", chunk)
            voltages.update({node: found[f"v({node})"] for node in nodes[start:start + NODES_A_FILE]})
        self.session.command("destroy all")
        self.set("vtie", 0)
        self.set("vcodees", 0)
        threshold, error = (np.asarray(columns[name], dtype=float) for name in names[:len(LINES)])
        line = np.concatenate([threshold, error[1:]])
        tables = tables_from_sweep(np.concatenate([codes, codes[1:] + FULL_SCALE]), [line, line])
        # rx_ctle's output offset, which the codes do not move
        tables["ctle"] = float(np.median(columns[names[-1]]))
        return tables, {int(code): index for index, code in enumerate(codes)}, voltages

    def operating_point(self, nodes):
        """Every node's voltage at an operating point of the present sources."""
        output = self.session.command("op\nprint all", timeout=300)
        found = dict(re.findall(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M))
        missing = [node for node in nodes if node not in found]
        self.session.command("destroy all")
        if missing:
            raise BenchError(f"the operating point printed no voltage for {len(missing)} nodes, {missing[0]} first")
        return {node: float(found[node]) for node in nodes}

    def settle(self, codes):
        """Each line's settled voltage at the given codes and rx_ctle's output, from an operating point."""
        self.apply(codes, {line: 0.0 for line in LINES}, self.trims)
        try:
            self.session.command("op")
            names = [f"line{line}" for line in LINES] + ["ctle"]
            commands = [f"let line{line} = v({line}p)-v({line}n)" for line in LINES] + ["let ctle = v(ctp)-v(ctn)"]
            commands += [f"print {name}" for name in names]
            found = self.session.values("\n".join(commands), names)
        finally:
            self.session.command("destroy all")
        return {line: found[f"line{line}"] for line in LINES}, found["ctle"]

    def probe(self, codes, nudges, trims, aimed=None):
        """A probe read 30 ps after the edge, and again 100 ps after it where a sampler in aimed (all of
        them for None) had not decided by then."""
        self.apply(codes, nudges, trims)
        self.probes += 1
        aimed = range(len(SAMPLER_LINES)) if aimed is None else aimed
        reading = self._read(READ_AFTER_S)
        if all(reading.resolved[index] for index in aimed):
            return reading
        self.late += 1
        reading = self._read(READ_LATE_S)
        # By 100 ps a sampler whose outputs are still close but one of which has risen past a quarter of
        # vdd regenerates on its own, and its input no longer turns it, so its sign is kept.
        for index in aimed:
            reading.resolved[index] = reading.resolved[index] or reading.risen[index]
        slow = [index for index in aimed if not reading.resolved[index]]
        if slow:
            raise BenchError(f"sampler {slow[0]} had not decided {READ_LATE_S * 1e12:.0f} ps after the edge "
                             f"(codes T2 {codes['t']:+d} E {codes['e']:+d}, trims {trims})")
        return reading

    def _read(self, after):
        failure = None
        for step in (STEP_S, *RETRY_STEPS_S):
            try:
                return self._transient(step, after)
            except StepError as error:
                failure = error
                self.restarts += 1
                if self.restarts > RESTARTS:
                    break
        raise BenchError(f"{failure} (at a step limit of {RETRY_STEPS_S[-1]:g} s too, {self.restarts} restarts)")

    def _transient(self, step, after=READ_AFTER_S):
        edge = FIRST_EDGE_S
        read = edge + after
        early, late = LINE_READS_S
        try:
            self.session.command(f"tran {step:g} {read + 1e-12:g} 0 {step:g}")
            commands, names = [], []
            for line in LINES:
                commands += [f"let line{line} = v({line}p)-v({line}n)",
                             f"meas tran early{line} find line{line} at={edge - early:g}",
                             f"meas tran late{line} find line{line} at={edge - late:g}"]
                names += [f"early{line}", f"late{line}"]
            for index in range(len(SAMPLER_LINES)):
                commands += [f"let latch{index} = v(s{index}_op)-v(s{index}_on)",
                             f"meas tran dq{index} find latch{index} at={read - 1e-12:g}",
                             f"meas tran op{index} find v(s{index}_op) at={read - 1e-12:g}",
                             f"meas tran on{index} find v(s{index}_on) at={read - 1e-12:g}"]
                names += [f"dq{index}", f"op{index}", f"on{index}"]
            found = self.session.values("\n".join(commands), names)
        finally:
            self.session.command("destroy all")
        volts, spread = {}, {}
        for line in LINES:
            volts[line], spread[line] = sampled_line(found[f"early{line}"], found[f"late{line}"])
        count = len(SAMPLER_LINES)
        return Reading([found[f"dq{index}"] > 0 for index in range(count)], volts, spread,
                       [abs(found[f"dq{index}"]) >= RESOLVED_SHARE * self.vdd for index in range(count)],
                       [max(found[f"op{index}"], found[f"on{index}"]) >= RESOLVED_SHARE * self.vdd
                        for index in range(count)])


# first guesses for the operating points

NODES_A_FILE = 64
# the bench's sources that a probe alters, all at zero in the deck
SOURCES = ("vtie", "vcodet", "vcodees", *(f"inudge{line}" for line in LINES),
           *(f"vs{index}t{bit}" for index in range(len(SAMPLER_LINES)) for bit in range(4)))
# the three operating points that give every trim a sampler of its own
TRIM_GROUPS = ((-7, -6, -5, -4, -3, -2), (-1, 0, 1, 2, 3, 4), (5, 6, 7, 0, 0, 0))
SAMPLER_NODE = re.compile(r"s(\d)(_.+|t[0-3])|q(\d)(p|n|pb)|ck(\d)()")


def deck_nodes(text):
    """The deck's nodes that a nodeset may hold: those of every element line, less ground and the
    nodes that a voltage source drives, which KLU refuses a nodeset on."""
    nodes, driven = set(), set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in ".*+":
            continue
        kind = words[0][0].upper()
        ends = [word.lower() for word in words[1:5 if kind == "N" else 3]]
        if kind in "VB":
            driven.add(ends[0])
        nodes.update(ends)
    return sorted(nodes - driven - {"0"})


def owner(node):
    """Whose node it is, ('line', 't'), ('sampler', 2) or ('common', None), and its name with the
    owner's letter or number as @."""
    for line in LINES:
        if node.startswith(f"lvl{line}_") or re.fullmatch(rf"{line}(p|n|d[0-6])", node):
            at = 3 if node.startswith("lvl") else 0
            return ("line", line), node[:at] + "@" + node[at + 1:]
    match = SAMPLER_NODE.fullmatch(node)
    if match:
        index = next(group for group in match.groups()[::2] if group is not None)
        if int(index) < len(SAMPLER_LINES):
            return ("sampler", int(index)), node.replace(index, "@", 1)
    return ("common", None), node


class Guesses:
    """Node voltages of the unseeded deck: the common nodes, each line's at every code and each
    sampler's at every trim, put together for any codes and trims."""

    def __init__(self, common, lines, samplers):
        missing = [code for code in CODES if int(code) not in lines]
        missing += [f"trim {trim}" for trim in TRIMS if trim not in samplers]
        if missing:
            raise BenchError(f"the first guesses lack code or trim {missing[0]}")
        self.common, self.lines, self.samplers = common, lines, samplers

    def nodeset(self, codes, trims):
        found = dict(self.common)
        for line in LINES:
            found.update((name.replace("@", line), volts) for name, volts in self.lines[int(codes[line])].items())
        for index, trim in enumerate(trims):
            found.update((name.replace("@", str(index)), volts) for name, volts in self.samplers[int(trim)].items())
        return found


def guesses_from(nodes, sweep, points, operating_points):
    """Guesses from the nominal sweep (every node's voltage at each point, the threshold line's code
    giving the point) and the operating points at TRIM_GROUPS."""
    lines, samplers, common = {}, {}, {}
    for node in nodes:
        (kind, who), name = owner(node)
        if kind == "line":
            for code, point in points.items():
                shifted = code if who == "t" else code + FULL_SCALE
                # code 0 comes from the threshold line, whose sweep ends there
                if who == "e" and shifted == 0:
                    continue
                lines.setdefault(shifted, {})[name] = float(sweep[node][point])
        elif kind == "sampler":
            for group, found in zip(TRIM_GROUPS, operating_points):
                samplers.setdefault(group[who], {})[name] = found[node]
        else:
            common[node] = operating_points[0][node]
    return Guesses(common, lines, samplers)


def sampled_line(early_volts, late_volts):
    """The line where the samplers take it, from its two readings before the edge, and how far it may lie
    from there."""
    early, late = LINE_READS_S
    slope = (late_volts - early_volts) / (early - late)
    return late_volts + slope * (late + SAMPLE_AFTER_S), abs(slope) * SLOPE_REACH_S


def tables_from_sweep(codes, columns):
    """{line: settled voltage at each code} from a DC sweep over every code."""
    codes = np.asarray(codes, dtype=float)
    if codes.shape != CODES.shape or not np.allclose(codes, CODES):
        raise BenchError(f"the code sweep ran over {codes.size} points, not the codes {CODES[0]} to {CODES[-1]}")
    if len(columns) != len(LINES):
        raise BenchError(f"the code sweep gave {len(columns)} lines, not {len(LINES)}")
    tables = {line: np.asarray(column, dtype=float) for line, column in zip(LINES, columns)}
    for line, values in tables.items():
        lsb = -np.polyfit(CODES, values, 1)[0]
        if not lsb > 0:
            raise BenchError(f"line {line} does not fall with the code (slope {lsb})")
    return tables


# what the probes have shown

class Knowledge:
    """What the probes have shown: the seeded lines' settled voltages at the codes probed, and each
    sampler's brackets, from which rx_offcal's probes are answered.

    A code not probed yet is estimated from the nearest code that was, moved by the unseeded line's
    step between the two, give or take STEP_DOUBT of that step. An estimate only chooses what to
    simulate, and a probe is answered only at a simulated line. A bracket of a sampler at a trim runs
    from the highest line voltage where it read 0 to the lowest where it read 1. A positive trim
    lowers the trip point, so a threshold never rises with the trim, and a decision at one trim
    also answers the trims beyond it.
    """

    def __init__(self, nominal, lines=SAMPLER_LINES):
        self.nominal = {}
        for line in set(lines):
            values = np.asarray(nominal[line], dtype=float)
            if values.shape != CODES.shape or not np.isfinite(values).all():
                raise BenchError(f"line {line}'s table holds {values.size} values, not one a code")
            self.nominal[line] = values
        self.lines = tuple(lines)
        self.known = {line: {} for line in set(lines)}
        self.brackets = {}
        self.exact = {}

    def learn(self, line, code, volts):
        self.known[line][int(code)] = float(volts)

    def settled(self, line, code):
        """The seeded line's settled voltage at a code and how far it may lie from there."""
        if not -FULL_SCALE <= code <= FULL_SCALE:
            raise BenchError(f"code {code} lies outside the DAC")
        code = int(code)
        known = self.known[line]
        if code in known:
            return known[code], 0.0
        nominal = self.nominal[line]
        if not known:
            return float(nominal[code + FULL_SCALE]), np.inf
        nearest = min(known, key=lambda other: (abs(other - code), other))
        step = float(nominal[code + FULL_SCALE] - nominal[nearest + FULL_SCALE])
        return known[nearest] + step, STEP_DOUBT * abs(step) + CARRY_DOUBT_V

    def deviation(self, line):
        """The seeded line less the unseeded one at every code, estimated where no probe has been."""
        return np.array([self.settled(line, int(code))[0] for code in CODES]) - self.nominal[line]

    def bracket(self, index, trim):
        return self.brackets.get((index, trim), (-np.inf, np.inf))

    def record(self, index, trim, volts, spread, decision, code=None):
        """A decision at a line voltage; code is the code whose settled line it was read at, if any."""
        low, high = self.bracket(index, trim)
        if decision:
            high = min(high, volts + spread)
        else:
            low = max(low, volts - spread)
        if low > high + CONFLICT_V:
            raise BenchError(f"sampler {index} at trim {trim} read 0 at {low * 1e3:.2f} mV and 1 at "
                             f"{high * 1e3:.2f} mV")
        self.brackets[(index, trim)] = (low, high)
        if code is not None:
            self.exact[(index, trim, code)] = decision

    def answer(self, index, trim, code):
        """The sampler's decision at the settled line of a code, or None if no probe has shown it yet.

        Brackets answer only at a code whose line has been simulated, never at an estimate (RC5).
        """
        if (index, trim, code) in self.exact:
            return self.exact[(index, trim, code)]
        for (other, known, at), decision in self.exact.items():
            if other == index and at == code and (known <= trim if decision else known >= trim):
                return decision
        settled = self.known[self.lines[index]]
        if code not in settled:
            return None
        return self.decide(index, trim, settled[code])

    def decide(self, index, trim, volts):
        """The sampler's decision at a line voltage as its brackets show it, or None."""
        for (other, known), (low, high) in self.brackets.items():
            if other != index:
                continue
            if known <= trim and high + KICK_V <= volts:
                return True
            if known >= trim and low - KICK_V >= volts:
                return False
        return None

    def worth_settling(self, index, trim, code):
        """Whether the brackets would answer at a code not simulated yet, going by its estimated line."""
        if code in self.known[self.lines[index]]:
            return False
        return self.decide(index, trim, self.settled(self.lines[index], code)[0]) is not None

    def middle(self, index, trim):
        low, high = self.bracket(index, trim)
        if not (np.isfinite(low) and np.isfinite(high)):
            raise BenchError(f"sampler {index} at trim {trim} never read both ways")
        return (low + high) / 2, max(high - low, 0.0)


class Calibration:
    """rx_offcal's searches on both lines, each probe chosen to answer as many of them as it can."""

    def __init__(self, bench, knowledge):
        self.bench, self.knowledge = bench, knowledge
        self.lines = knowledge.lines
        self.probes = 0
        self.settles = 0
        self.codes = {line: 0 for line in LINES}
        self.rest = [0] * len(self.lines)
        self.gain = {line: NUDGE_OHMS for line in LINES}
        self.gallop = GALLOP_V

    def probe(self, codes, nudges, trims, aimed=None):
        """One probe; aimed are the samplers that it is for, which must have decided when it is read.
        Another sampler's decision is kept only where it had."""
        self.probes += 1
        if self.probes > MAX_PROBES:
            raise BenchError(f"more than {MAX_PROBES} probes in one seed")
        reading = self.bench.probe(codes, nudges, trims, aimed)
        for line in LINES:
            if nudges[line] == 0:
                self.knowledge.learn(line, codes[line], reading.volts[line])
        for index, decision in enumerate(reading.decisions):
            if reading.resolved is not None and not reading.resolved[index]:
                continue
            line = self.lines[index]
            exact = codes[line] if nudges[line] == 0 else None
            self.knowledge.record(index, trims[index], reading.volts[line], reading.spread[line], decision, exact)
        for line in LINES:
            if abs(nudges[line]) > 1e-8 and codes[line] in self.knowledge.known[line]:
                gain = (self.knowledge.known[line][codes[line]] - reading.volts[line]) / nudges[line]
                if gain > 0:
                    self.gain[line] = gain
        self.codes = dict(codes)
        return reading

    def searches(self, searches, sweeping=()):
        """Results of rx_offcal's searches, {sampler: generator}, answered probe by probe.

        A sampler in sweeping is in trim_search, whose first 15 probes sweep the trims at one code.
        """
        searches = dict(searches)
        waiting, results, counts = {}, {}, Counter()

        def advance(index, ones):
            try:
                waiting[index] = next(searches[index]) if ones is None else searches[index].send(ones)
                counts[index] += 1
            except StopIteration as stop:
                waiting.pop(index, None)
                results[index] = stop.value

        for index in searches:
            advance(index, None)
        while True:
            moved = True
            while moved:
                moved = False
                self.settle_waiting(waiting)
                for index in sorted(waiting):
                    code, trim = waiting[index]
                    decision = self.knowledge.answer(index, trim, code)
                    if decision is not None:
                        advance(index, offcal.DECISIONS if decision else 0)
                        moved = True
            if not waiting:
                return results
            sweeps = {index for index in waiting if index in sweeping and counts[index] <= len(TRIMS)}
            self.probe(*self.choose(waiting, sweeps))

    def settle_waiting(self, waiting):
        """Operating points at the waiting codes that the brackets might answer, so that every answer
        rests on a simulated line."""
        missing = {line: sorted({code for index, (code, trim) in waiting.items() if self.lines[index] == line
                                 and self.knowledge.worth_settling(index, trim, code)}) for line in LINES}
        for step in range(max(len(codes) for codes in missing.values())):
            codes = {line: missing[line][min(step, len(missing[line]) - 1)] if missing[line] else self.codes[line]
                     for line in LINES}
            volts, _ = self.bench.settle(codes)
            self.settles += 1
            for line in LINES:
                self.knowledge.learn(line, codes[line], volts[line])

    def open_codes(self, index, trim):
        return [int(known) for known in CODES if self.knowledge.answer(index, trim, int(known)) is None]

    def wanted(self, index, code, trim, sweeping):
        """The probe (code, trim) that tells most about a sampler's waiting probe."""
        if sweeping:
            # bisect the trims still open at the sweep's code
            open_trims = [known for known in TRIMS if self.knowledge.answer(index, known, code) is None]
            run = contiguous(open_trims, trim)
            return code, run[len(run) // 2]
        low, high = self.knowledge.bracket(index, trim)
        if np.isfinite(low) and np.isfinite(high):
            target = (low + high) / 2
        elif np.isfinite(low):
            target = low + self.gallop
        elif np.isfinite(high):
            target = high - self.gallop
        else:
            return code, trim
        line = self.lines[index]
        codes = self.open_codes(index, trim)
        volts = np.array([self.knowledge.settled(line, known)[0] for known in codes])
        return codes[int(np.argmin(np.abs(volts - target)))], trim

    def choose(self, waiting, sweeps):
        """Codes and trims of the next probe: on each line the wanted code that most waiting samplers
        can learn from, and each sampler at the trim that it learns about there."""
        wanted = {index: self.wanted(index, *waiting[index], index in sweeps) for index in sorted(waiting)}
        learns = {index: ({wanted[index][0]} if index in sweeps else set(self.open_codes(index, waiting[index][1])))
                  for index in wanted}
        codes = dict(self.codes)
        for line in LINES:
            mine = [index for index in sorted(wanted) if self.lines[index] == line]
            if not mine:
                continue
            asked = [wanted[index][0] for index in mine]
            counts = Counter(asked)
            codes[line] = max(asked, key=lambda code: (sum(code in learns[index] for index in mine), counts[code],
                                                       -asked.index(code)))
        trims = list(self.rest)
        aimed = set()
        for index in range(len(self.lines)):
            if index in wanted and wanted[index][0] == codes[self.lines[index]]:
                trims[index] = wanted[index][1]
                aimed.add(index)
            elif index in waiting:
                trims[index] = waiting[index][1]
        return codes, {line: 0.0 for line in LINES}, trims, aimed

    def refine(self, goals):
        """Narrow the brackets of goals [(sampler, trim, width)] to their widths, with the lines nudged."""
        while True:
            unmet = [(index, trim) for index, trim, width in goals if self.width(index, trim) > width]
            if not unmet:
                return
            codes, nudges, trims = dict(self.codes), {line: 0.0 for line in LINES}, list(self.rest)
            aimed = set()
            for line in LINES:
                mine = [(index, trim) for index, trim in unmet if self.lines[index] == line]
                if not mine:
                    continue
                widest = max(mine, key=lambda goal: self.width(*goal))
                target = self.target(*widest)
                codes[line], nudges[line] = self.place(line, target)
                aimed.add(widest[0])
                for index in sorted({index for index, _ in mine}):
                    inside = [trim for other, trim in mine if other == index and
                              self.knowledge.bracket(index, trim)[0] < target < self.knowledge.bracket(index, trim)[1]]
                    if inside:
                        trims[index] = max(inside, key=lambda trim: self.width(index, trim))
                        aimed.add(index)
            self.probe(codes, nudges, trims, aimed)

    def width(self, index, trim):
        low, high = self.knowledge.bracket(index, trim)
        return high - low

    def target(self, index, trim):
        low, high = self.knowledge.bracket(index, trim)
        if np.isfinite(low) and np.isfinite(high):
            return (low + high) / 2
        if np.isfinite(low):
            return low + self.gallop
        if np.isfinite(high):
            return high - self.gallop
        return self.knowledge.settled(self.lines[index], 0)[0]

    def place(self, line, target):
        """The probed code whose settled line lies nearest the target, and the nudge for the rest."""
        known = self.knowledge.known[line]
        code = min(known, key=lambda other: (abs(known[other] - target), other))
        nudge = (known[code] - target) / self.gain[line]
        if abs(nudge) > NUDGE_LIMIT_A:
            raise BenchError(f"line {line} cannot reach {target * 1e3:.1f} mV with its codes and nudge")
        return code, nudge


def contiguous(values, member):
    """The run of consecutive integers in values that holds member."""
    values = sorted(values)
    if member not in values:
        raise BenchError(f"{member} is not among the open values {values}")
    at = values.index(member)
    low = high = at
    while low > 0 and values[low - 1] == values[low] - 1:
        low -= 1
    while high < len(values) - 1 and values[high + 1] == values[high] + 1:
        high += 1
    return values[low:high + 1]


def calibrate(bench, nominal):
    """rx_offcal on both lines, then every threshold that a figure reads bracketed to FINE_V.

    The threshold line's samplers are trimmed at the median of their trips. E's are trimmed at
    offcal.error_target's code from their trips at trims -6 and +6, and E's offset register is
    offcal.error_offset of their trimmed trips. The two lines' searches share probes, since each
    line has a DAC of its own, and E's trips at trim 0 are the bench's own, for the figures
    before trim.
    """
    knowledge = Knowledge(nominal)
    run = Calibration(bench, knowledge)
    count = len(SAMPLER_LINES)
    threshold = [index for index in range(count) if SAMPLER_LINES[index] == "t"]
    error = [index for index in range(count) if SAMPLER_LINES[index] == "e"]
    low, high = -offcal.REACH_TRIM, offcal.REACH_TRIM

    # trips: the threshold line's at trim 0, E's at both reach trims
    trips = run.searches({index: offcal.trip_search(0) for index in threshold}
                         | {index: offcal.trip_search(low) for index in error})
    reaches = {index: [trips[index]] for index in error}
    found = run.searches({index: offcal.trip_search(high) for index in error})
    for index in error:
        reaches[index].append(found[index])
    offsets = {"t": offcal.line_offset([trips[index] for index in threshold]),
               "e": offcal.error_target([reaches[index] for index in error])}
    target = offsets["e"]
    trim_codes = dict(offsets)

    # trims with each line at its code, then each trip again with its trim
    run.codes = dict(offsets)
    run.gallop = TRIM_GALLOP_V
    found = run.searches({index: offcal.trim_search(offsets[SAMPLER_LINES[index]]) for index in range(count)},
                         sweeping=set(range(count)))
    trims = [found[index] for index in range(count)]
    run.rest = list(trims)
    trimmed = run.searches({index: offcal.trip_search(trims[index]) for index in range(count)})
    offsets["e"] = offcal.error_offset(trimmed[index] for index in error)

    run.gallop = GALLOP_V
    found = run.searches({index: offcal.trip_search(0) for index in error})
    trips.update(found)

    goals = [(index, trims[index], FINE_V) for index in range(count)]
    goals += [(index, 0, RAW_WIDTH_V if RAW_FINE_V is None else RAW_FINE_V) for index in range(count)]
    run.refine(goals)

    # the offsets are read against each line at the code where its samplers were trimmed
    missing = {line: code for line, code in trim_codes.items() if code not in knowledge.known[line]}
    if missing:
        volts, _ = bench.settle({line: missing.get(line, code) for line, code in trim_codes.items()})
        run.settles += 1
        for line in missing:
            knowledge.learn(line, trim_codes[line], volts[line])
    return {"trips": [trips[index] for index in range(count)], "offsets": offsets, "trims": trims,
            "reaches": [reaches[index] for index in error], "e_target": target, "trim_codes": trim_codes,
            "knowledge": knowledge,
            "trimmed_trips": [trimmed[index] for index in range(count)],
            "raw": [knowledge.middle(index, 0) for index in range(count)],
            "trimmed": [knowledge.middle(index, trims[index]) for index in range(count)],
            "probes": run.probes, "settles": run.settles}


# where training puts the lines

@dataclass
class Placement:
    """One channel's view of the lines in the model at this corner: the logic's codes without
    mismatch, their thresholds in volts of the code-0 line, each code's move of its line, and the
    top and bottom levels' medians at the lock."""
    channel: str
    boost: int
    codes: dict
    volts: dict
    offsets: np.ndarray
    top: float
    bottom: float

    def line(self, code):
        if not -FULL_SCALE <= code <= FULL_SCALE:
            raise BenchError(f"line code {code} lies outside the DAC")
        return float(-self.offsets[int(code) + FULL_SCALE])


def saturate(code):
    return int(np.clip(code, -FULL_SCALE, FULL_SCALE))


def thresholds(placement, code, trips, deviation):
    """Each sampler's threshold, in volts of the code-0 line, on a seeded line at a code.

    trips are the samplers' thresholds in volts at the line and deviation the seeded line's
    settled voltage at each code less the unseeded one's, both with cal set. A line that lies
    higher by some volts needs a signal as much lower to cross a sampler's threshold.
    """
    deviation = np.asarray(deviation, dtype=float)
    if deviation.shape != CODES.shape:
        raise BenchError(f"a line's deviation holds {deviation.size} values, not one a code")
    return [placement.line(code) + trip - float(deviation[code + FULL_SCALE]) for trip in trips]


def level_code(placement, level, trips, deviation):
    """The code at which rx_dlev's sign-sign LMS holds the error line on a level, and that code with
    the part of it beyond full scale as a fraction.

    E's decisions are those of both its samplers, so the line settles where their mean threshold
    meets the level, at the nearest code, the lower one on a tie.
    """
    placed = np.array([np.mean(thresholds(placement, int(code), trips, deviation)) for code in CODES])
    above = np.flatnonzero(placed >= level)
    if above.size == 0:
        step = placement.line(FULL_SCALE) - placement.line(FULL_SCALE - 1)
        return FULL_SCALE, FULL_SCALE + (level - placed[-1]) / step
    upper = int(above[0])
    if upper == 0:
        step = placement.line(-FULL_SCALE + 1) - placement.line(-FULL_SCALE)
        return -FULL_SCALE, -FULL_SCALE - (placed[0] - level) / step
    code = int(CODES[upper]) if placed[upper] - level < level - placed[upper - 1] else int(CODES[upper - 1])
    return code, float(code)


FRACTION = 16


def levels(dlev, dlow):
    """rx_dlev's mid and third in whole codes and T2's level in sixteenths, from whole dLev and dLow."""
    dlev_fine, dlow_fine = FRACTION * dlev, FRACTION * dlow
    mid = (dlev_fine + dlow_fine + FRACTION) >> 5
    third_fine = (dlev_fine - dlow_fine + 3073) // 3 - 1024
    third = (third_fine + 8) >> 4
    return mid, third, ((dlev_fine + dlow_fine + 1) >> 1) + third_fine


def place(relation, level):
    """rx_dlev's code for a line from its relation to E and its level, both in sixteenths of a code."""
    return saturate((relation + level + 8) >> 4)


def training(placement, trips, deviation, offsets, relation=None):
    """The codes that training gives a seeded part, and its samplers' errors against the model's lines.

    trips and deviation are {line: ...} for the threshold line (T2's samplers) and the error line,
    offsets the offset registers (zero before trim). relation is T2's relation to E from the
    calibration against E in sixteenths, or its offset register until then. Errors are in volts of
    the code-0 line, T2's samplers against the model's T2 threshold and E's against its E threshold.
    """
    top, top_fraction = level_code(placement, placement.top, trips["e"], deviation["e"])
    bottom, _ = level_code(placement, placement.bottom, trips["e"], deviation["e"])
    dlev, dlow = top - offsets["e"], bottom - offsets["e"]
    mid, third, level = levels(dlev, dlow)
    if relation is None:
        relation = FRACTION * offsets["t"]
    t2 = place(relation, level)
    errors = [value - placement.volts["t2"] for value in thresholds(placement, t2, trips["t"], deviation["t"])]
    errors += [value - placement.volts["e"] for value in thresholds(placement, top, trips["e"], deviation["e"])]
    return {"t2": t2, "e": top, "e_low": bottom, "e_fraction": top_fraction, "errors": errors,
            "dlev": dlev, "dlow": dlow, "mid": mid, "third": third, "level": level}


# calibration of a threshold line against E, as rx_linecal steps it

WINDOWS = 8
TRACK_WINDOWS = 48
# The emulation's signal: values spread evenly about E's threshold at each parked level, which
# stand for the level's symbols on both sides of it as the two lines see them.
AGAINST_E_SPAN_V = 64e-3
AGAINST_E_SAMPLES = 1025


def disagreement(line_thresholds, e_thresholds, samples):
    """rx_dlev's count while a line is probed: on each even phase, the line's ones less E's, over samples."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or not np.isfinite(samples).all():
        raise BenchError("the calibration against E needs finite signal samples")
    if len(line_thresholds) != len(e_thresholds) or not len(e_thresholds):
        raise BenchError(f"{len(line_thresholds)} line samplers against {len(e_thresholds)} of E's")
    return int(sum(np.count_nonzero(samples > line) - np.count_nonzero(samples > error)
                   for line, error in zip(line_thresholds, e_thresholds)))


def line_calibration(relation, outer, inner, sixth, count):
    """rx_linecal on one threshold line, window by window.

    relation is the line's relation before (sixteenths), outer and inner E's parked levels and
    sixth half a third, all in E's codes less its offset. count(code, level) is the window's
    disagreement count with the line at code and E parked at level, positive where the line reads
    more ones. Returns the relation (sixteenths), range_error and every (code, level) visited.
    """
    total_sum = relation >> 1
    park, moved, range_error = outer, 0, False
    visited = []
    rising = False
    for point in (0, 1):
        code = saturate(((total_sum + 4) >> 3) + park)
        if point == 0:
            total_sum = 0
        window, turned = 0, False
        while True:
            visited.append((code, park))
            total = count(code, park)
            reversal = total == 0 or (window != 0 and rising != (total > 0))
            at_end = abs(code) == FULL_SCALE
            come_in = at_end and (total > 0) == (code > 0) and total != 0
            go_back = at_end and (total > 0) != (code > 0) and total != 0 and moved != 0
            inner_park = inner + moved if code > 0 else inner - moved
            finished = turned and window == WINDOWS - 1
            if turned:
                total_sum += code - park
            if total != 0:
                rising = total > 0
            if not turned and (reversal or window == TRACK_WINDOWS - 1):
                turned, window = True, 0
            else:
                window += 1

            # E comes in toward a line at the end of its range, by at most a quarter of a third
            if come_in and moved >= sixth >> 1:
                range_error = True
            elif come_in or go_back:
                moved += 1 if come_in else -1
                park += -1 if total > 0 else 1
            elif total > 0:
                code += 1
            elif total < 0:
                code -= 1
            if finished:
                break
        park, moved = inner_park, 0
    return total_sum, range_error, visited


def calibrated(placement, trips, deviation, offsets):
    """Training after trim with T2 calibrated against E: T2's relation from rx_linecal, its code from
    rx_dlev, and every sampler's error there.

    E samples only the even symbols, so only T2's samplers on E's phases (ck0 and ck180) take part.
    """
    from annexq.logicfront import E_PHASES

    before = training(placement, trips, deviation, offsets)
    sixth = (before["third"] + 1) >> 1

    def e_code(level):
        return saturate(offsets["e"] + level)

    def count(code, level):
        e_volts = thresholds(placement, e_code(level), trips["e"], deviation["e"])
        line_volts = thresholds(placement, code, trips["t"], deviation["t"])
        middle = float(np.mean(e_volts))
        samples = np.linspace(middle - AGAINST_E_SPAN_V, middle + AGAINST_E_SPAN_V, AGAINST_E_SAMPLES)
        return disagreement([line_volts[phase] for phase in E_PHASES], e_volts, samples)

    relation, range_error, visited = line_calibration(FRACTION * offsets["t"], before["dlev"],
                                                      before["mid"] + sixth, sixth, count)
    after = training(placement, trips, deviation, offsets, relation)
    after.update(relation=relation, range_error=range_error, line_codes=sorted({code for code, _ in visited}),
                 e_codes=sorted({e_code(level) for _, level in visited}))
    return after


def own_line(result, stage):
    """Each sampler's threshold at a stage ('raw' at trim 0, 'trimmed' at its trim) less its own seeded
    line at the code where rx_offcal trims it, and the bracket's width.

    The threshold line's samplers are trimmed at its offset register, E's at offcal.error_target's code.
    The line there must have been simulated, since an estimate would hold the DAC's step error.
    """
    errors, widths = [], []
    for index, line in enumerate(SAMPLER_LINES):
        code = int(result["trim_codes"][line])
        known = result["known"][line]
        if code not in known:
            raise BenchError(f"line {line} was never simulated at code {code}, where its samplers are trimmed")
        middle, width = result[stage][index]
        errors.append(middle - known[code])
        widths.append(width)
    return errors, widths


def seed_offsets(result):
    """The specification's sampler offsets of one seed, before and after trim."""
    found = {}
    for stage in ("raw", "trimmed"):
        errors, widths = own_line(result, stage)
        found[stage] = {"errors": errors}
        found[f"{stage}_widths"] = widths
    return found


def seed_figures(placement, result, nominal):
    """Training's placement of one seed on one channel: after trim with T2 at its offset register plus
    its level ('placed') and with T2 calibrated against E ('calibrated')."""
    deviation = {line: np.asarray(result["deviation"][line], dtype=float) for line in LINES}

    def split(pairs):
        middles = [middle for middle, _ in pairs]
        return {line: [middles[index] for index in range(len(middles)) if SAMPLER_LINES[index] == line]
                for line in LINES}

    placed = training(placement, split(result["trimmed"]), deviation, result["offsets"])
    against = calibrated(placement, split(result["trimmed"]), deviation, result["offsets"])
    code = placed["e"]
    carried = {"samplers": float(np.mean(split(result["trimmed"])["e"])),
               "line": float(deviation["e"][code + FULL_SCALE]),
               "ctle": float(result["ctle"] - nominal["ctle"])}
    widths = [width for _, width in result["trimmed"]]
    return {"placed": placed, "calibrated": against, "carried": carried, "placed_widths": widths,
            "calibrated_widths": widths}


def worst(values, widths):
    """Largest reach of any error, in volts: its size plus half its bracket."""
    pairs = list(zip(values, widths))
    if not pairs or len(values) != len(widths):
        raise BenchError("no errors to take the largest of")
    return max(abs(value) + width / 2 for value, width in pairs)


def widest(figures, stage):
    """The widest bracket of a stage ('raw' or 'trimmed') over every seed, in volts."""
    if not figures:
        raise BenchError("no seed ran")
    return max(max(seed[f"{stage}_widths"]) for seed in figures)


def largest(figures, stages):
    """{name_mv, name_estimate_mv} over every seed for each (stage, name): the largest reach of any
    error and the largest middle."""
    if not figures:
        raise BenchError("no seed ran")
    found = {}
    for stage, name in stages:
        reach = [worst(seed[stage]["errors"], seed[f"{stage}_widths"]) for seed in figures]
        middles = [max(abs(value) for value in seed[stage]["errors"]) for seed in figures]
        found[f"{name}_mv"] = max(reach) * 1e3
        found[f"{name}_estimate_mv"] = max(middles) * 1e3
    return found


def summary(offsets, placements=None):
    """The bench's figures over every seed: seed_offsets of each, and seed_figures of each on the long
    channel where training's placement was run."""
    found = largest(offsets, (("trimmed", "offset_trimmed"), ("raw", "offset_raw")))
    if placements is not None:
        if len(placements) != len(offsets):
            raise BenchError(f"{len(placements)} seeds placed against {len(offsets)} with offsets")
        found.update(largest(placements, (("calibrated", "placement"), ("placed", "placement_uncalibrated"))))
    return found


def by_line(figures, stages):
    """largest's reach for each (stage, name) on each line's samplers alone, as name_t2_mv and name_e_mv."""
    found = {}
    for line, label in (("t", "t2"), ("e", "e")):
        mine = [index for index, owner in enumerate(SAMPLER_LINES) if owner == line]
        for stage, name in stages:
            part = [{stage: {"errors": [seed[stage]["errors"][index] for index in mine]},
                     f"{stage}_widths": [seed[f"{stage}_widths"][index] for index in mine]} for seed in figures]
            found[f"{name}_{label}_mv"] = largest(part, [(stage, name)])[f"{name}_mv"]
    return found


def e_margin(figures):
    """Codes left between full scale and E's code at the top level, fewest over the seeds."""
    if not figures:
        raise BenchError("no seed ran")
    return min(FULL_SCALE - seed["placed"]["e_fraction"] for seed in figures)


# the model's lines at this corner

# E's samplers are taken at the lock itself: their phases sit within 1 ps of even spacing.
E_PHASES_UI = (0.0, 0.0)
# The error line's range row reads the short channel's top level at the slow corner, and training's
# placement is run there only, since no row needs the model's steps at tt or ff (RD3).
# SAMPLER_PLACEMENT=1 runs it at any corner, as make sampler-placement does.
SHORT_CORNERS = ("ss",)
PLACEMENT_CORNERS = ("ss",)


def placement_wanted(corner, environ=os.environ):
    text = environ.get("SAMPLER_PLACEMENT", "")
    if text not in ("", "0", "1"):
        raise BenchError(f"SAMPLER_PLACEMENT is {text!r}, not 0 or 1")
    return corner in PLACEMENT_CORNERS or text == "1"


def model_placements(setup, channels):
    """Each channel's Placement from front-end runs at every boost and rx_lvl's DC table, as the model
    bench makes them."""
    from annexq import lane, modelbench
    from annexq.frontfit import Front

    benches = {}
    for channel in channels:
        folder = setup.workdir / "model" / channel
        folder.mkdir(parents=True, exist_ok=True)
        benches[channel] = lane.Lane(lane.Setup(setup.corner, setup.vdd, folder, setup.header, setup.netlist,
                                                channel))
    cases = [(channel, boost) for channel in channels for boost in lane.BOOSTS]
    fronts = dict(zip(cases, spice.side_by_side(lambda case=case: Front(*benches[case[0]].front_end(case[1]))
                                                for case in cases)))
    common = float(np.mean([np.mean(front.common) for front in fronts.values()]))
    ruler = benches[channels[0]]
    ruler.line_table(common)

    placements = {}
    for channel in channels:
        candidates = [modelbench.build_channel(fronts[channel, boost], boost, ruler.line_sweeps, E_PHASES_UI)
                      for boost in lane.BOOSTS]
        chosen, _ = modelbench.choose_boost(candidates)
        placements[channel] = placement_of(channel, chosen)
    return placements


def placement_of(name, channel):
    """The Placement of a channel that modelbench.build_channel made, its levels taken at the lock."""
    from annexq import modelbench, statmodel

    index = int(np.argmin(np.abs(modelbench.OFFSETS_UI - channel.lock_ui)))
    return Placement(name, channel.boost, dict(channel.codes), dict(channel.volts),
                     np.asarray(channel.offsets, dtype=float), statmodel.level_median(channel.response, index, 3),
                     statmodel.level_median(channel.response, index, -3))


# runs

def start(folder, header, instances, seed, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit_text())
    deck = folder / "sampler.sp"
    deck.write_text(deck_text(header, instances, seed, vdd))
    return Session(deck, folder)


def run_nominal(header, instances, vdd, workdir):
    """The unseeded lines' settled voltages at every code, against which every seed's lines are read,
    and the first guesses for every seed's operating points."""
    folder = Path(workdir) / "nominal"
    with spice.core(spice.BULK):
        session = start(folder, header, instances, None, vdd)
        try:
            bench = SeedBench(session, vdd)
            nodes = deck_nodes((folder / "sampler.sp").read_text())
            tables, points, sweep = bench.tables(folder, nodes)
            found = []
            for group in TRIM_GROUPS:
                bench.apply({line: 0 for line in LINES}, {line: 0.0 for line in LINES}, group)
                found.append(bench.operating_point(nodes))
            return {"tables": tables, "guesses": guesses_from(nodes, sweep, points, found), "cpu": session.cpu()}
        finally:
            session.close()


def run_seed(seed, header, instances, vdd, workdir, nominal, guesses, placements):
    """One seed's calibration, and the codes that training places where placements are given. A seed
    that stops comes back as {"failed": reason}, so the others still report."""
    folder = Path(workdir) / f"seed{seed:02d}"
    with spice.core(spice.BULK):
        session = start(folder, header, instances, seed, vdd)
        bench = None
        try:
            bench = SeedBench(session, vdd, (folder / "sampler.sp").read_text(), guesses)
            result = calibrate(bench, nominal)
            probed = session.cpu()
            knowledge = result.pop("knowledge")
            if placements:
                result["ctle"] = settle_placements(bench, knowledge, placements, result)
                result["deviation"] = {line: knowledge.deviation(line) for line in LINES}
            result.update(probe_cpu=probed, cpu=session.cpu(), restarts=bench.restarts, loads=bench.loads,
                          late=bench.late,
                          known={line: dict(sorted(values.items())) for line, values in knowledge.known.items()})
            return result
        except BenchError as error:
            return {"failed": str(error), "cpu": session.cpu(), "restarts": bench.restarts if bench else 0}
        finally:
            session.close()


# Each round settles at least one code not known before, so the rounds end within one a code. A line
# whose step runs far from the unseeded one moves E's estimated code a little less each round (seed 3
# at tt went from code 35 in the second round to 61 in the fifth).
PLACEMENT_ROUNDS = len(CODES)


def settle_placements(bench, knowledge, placements, result):
    """Operating points at every code that training places a line on, until each is known; rx_ctle's
    output offset."""
    _, ctle = bench.settle({line: 0 for line in LINES})
    for _ in range(PLACEMENT_ROUNDS):
        missing = needed_codes(placements, result, knowledge)
        if not any(missing.values()):
            return ctle
        for step in range(max(len(codes) for codes in missing.values())):
            codes = {line: missing[line][min(step, len(missing[line]) - 1)] if missing[line] else 0
                     for line in LINES}
            volts, ctle = bench.settle(codes)
            for line in LINES:
                knowledge.learn(line, codes[line], volts[line])
    raise BenchError(f"the codes that training places did not settle in {PLACEMENT_ROUNDS} rounds")


def trimmed_inputs(result):
    """(trips by line, offset registers) after trim."""
    trips = {line: [result["trimmed"][index][0] for index in range(len(result["trimmed"]))
                    if SAMPLER_LINES[index] == line] for line in LINES}
    return trips, result["offsets"]


def needed_codes(placements, result, knowledge):
    """The codes, on each line, that training and the calibration against E read and no probe has settled."""
    deviation = {line: knowledge.deviation(line) for line in LINES}
    needed = {line: set() for line in LINES}
    trips, offsets = trimmed_inputs(result)
    for placement in placements.values():
        placed = training(placement, trips, deviation, offsets)
        for code in (placed["e"], placed["e_low"]):
            needed["e"].update((code - 1, code, code + 1))
        needed["t"].add(placed["t2"])
        found = calibrated(placement, trips, deviation, offsets)
        needed["t"].update(found["line_codes"])
        needed["t"].update((found["t2"] - 1, found["t2"], found["t2"] + 1))
        needed["e"].update(found["e_codes"])
    return {line: sorted(code for code in codes if abs(code) <= FULL_SCALE and code not in knowledge.known[line])
            for line, codes in needed.items()}


# figures

def seed_row(seed, result, offsets, placed=None):
    """One seed's line as printed: rx_offcal's results, the offsets and, where run, training's placement."""
    def mv(values):
        return " ".join(f"{value * 1e3:+.1f}" for value in values)

    if "failed" in result:
        return f"seed {seed:2d}  failed: {result['failed']}  restarts {result['restarts']}  cpu {result['cpu']:.0f} s"
    lsb = {line: -np.polyfit(list(result["known"][line]), list(result["known"][line].values()), 1)[0]
           for line in LINES}
    trims = " ".join(f"{trim:+d}" for trim in result["trims"])
    trips = " ".join(f"{trip:+d}" for trip in result["trips"])
    reaches = " ".join(f"{low:+d}/{high:+d}" for low, high in result["reaches"])
    trimmed = " ".join(f"{trip:+d}" for trip in result["trimmed_trips"])
    codes = result["trim_codes"]
    row = (f"seed {seed:2d}  lsb T2 {lsb['t'] * 1e3:.2f} E {lsb['e'] * 1e3:.2f} mV  "
           f"trips {trips}  E at trims -6/+6 {reaches}  offsets T2 {result['offsets']['t']:+d} "
           f"E {result['offsets']['e']:+d}  trims {trims} at T2 {codes['t']:+d} E {codes['e']:+d}  "
           f"trimmed trips {trimmed}  |  offset before trim {mv(offsets['raw']['errors'])} mV  "
           f"after trim {mv(offsets['trimmed']['errors'])} mV")
    if placed is not None:
        after, against = placed["placed"], placed["calibrated"]
        row += (f"  |  placed T2 {after['t2']:+d} E {after['e']:+d} (low {after['e_low']:+d}), "
                f"errors {mv(after['errors'])} mV  against E T2 {against['t2']:+d} "
                f"(relation {against['relation'] / FRACTION:+.2f}, E parked at "
                f"{against['e_codes'][0]:+d} to {against['e_codes'][-1]:+d}"
                f"{', range error' if against['range_error'] else ''}), errors {mv(against['errors'])} mV")
    return row + (f"  probes {result['probes']} ({result['late']} read late)  settles {result['settles']}  "
                  f"restarts {result['restarts']}  "
                  f"cpu {result['cpu']:.0f} s (placements {result['cpu'] - result['probe_cpu']:.0f} s)")


def carried_row(seed, channel, figures):
    carried = figures["carried"]
    return (f"seed {seed:2d}  {channel} channel: E at {figures['placed']['e_fraction']:.1f} of {FULL_SCALE} at the top "
            f"level, carrying its samplers' mean trip {carried['samplers'] * 1e3:+.1f} mV and its line "
            f"{carried['line'] * 1e3:+.1f} mV off the unseeded line there, of which rx_ctle's output offset "
            f"{carried['ctle'] * 1e3:+.1f} mV before the line's gain")


def figures_by_channel(placements, results, nominal):
    """seed_figures of every seed on each channel, each read where training places that channel's lines."""
    return {channel: [seed_figures(placement, result, nominal) for result in results]
            for channel, placement in placements.items()}


def channels_at(corner):
    """The channels whose lines the bench reads at a corner, the long one first."""
    return ["long"] + (["short"] if corner in SHORT_CORNERS else [])


def figure_lines(placements, offsets, figures, results, failed=0):
    """The bench's figures as printed, from each channel's Placement, seed_offsets and, per channel,
    seed_figures of every seed that ran, and the seeds' runs.

    The offsets and the placement are read on the long channel and the error line's range row on the
    short one. With a seed failed, no row's figure is printed, since the worst may be the seed missing.
    """
    if placements and ("long" not in figures or set(figures) - {"long", "short"}):
        raise BenchError(f"figures on the channels {sorted(figures)}, not the long one and at most the short one")
    if set(figures) != set(placements):
        raise BenchError(f"figures on the channels {sorted(figures)} for placements on {sorted(placements)}")
    ran = [result for result in results if "failed" not in result]
    if not offsets or len(offsets) != len(ran):
        raise BenchError(f"{len(offsets)} seeds' offsets from {len(ran)} runs")
    for channel, seeds in figures.items():
        if not seeds or len(seeds) != len(ran):
            raise BenchError(f"{len(seeds)} seeds' figures on the {channel} channel from {len(ran)} runs")

    lines = [f"seeds = {len(results)}", f"seeds_failed = {failed}"]
    rows = summary(offsets, figures.get("long"))
    rows.update(by_line(offsets, (("trimmed", "offset_trimmed"), ("raw", "offset_raw"))))
    if "long" in figures:
        rows.update(by_line(figures["long"], (("calibrated", "placement"),)))
    for channel in figures:
        reached = [seed["placed"]["e_fraction"] for seed in figures[channel]]
        lines += [f"code_{channel}_t2 = {placements[channel].codes['t2']}",
                  f"code_{channel}_e = {placements[channel].codes['e']}",
                  f"boost_{channel} = {placements[channel].boost}",
                  f"e_code_{channel}_worst = {max(reached):.2f}",
                  f"e_margin_{channel}_codes = {e_margin(figures[channel]):.2f}",
                  f"e_code_{channel}_sigma = {np.std(reached):.2f}"]
    if "short" in figures:
        rows["e_margin_codes"] = e_margin(figures["short"])
    prefix = "partial_" if failed else ""
    lines += [f"{prefix}{name} = {value:.2f}" for name, value in rows.items()]
    lines += [f"bracket_mv = {widest(offsets, 'trimmed') * 1e3:.3f}",
              f"raw_bracket_mv = {widest(offsets, 'raw') * 1e3:.3f}",
              f"probes = {sum(result.get('probes', 0) for result in results)}",
              f"settles = {sum(result.get('settles', 0) for result in results)}",
              f"late_reads = {sum(result.get('late', 0) for result in results)}",
              f"restarts = {sum(result['restarts'] for result in results)}"]
    return lines


def setup():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        raise BenchError("no $SIGNOFF_HEADER or $SIGNOFF_NETLIST: run this through "
                         "`signoff sim signoff/lane.toml sampler --corner C`")
    from annexq import lane
    return lane.Setup(os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]),
                      Path(os.environ.get("SIGNOFF_DIR", ".")), Path(header), Path(netlist), "long")


def keep(path, placements, nominal, results):
    """The run's placements, unseeded lines and seeds, for a look after the run."""
    import json

    def plain(value):
        if isinstance(value, dict):
            return {str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, Placement):
            return plain(vars(value))
        return value.tolist() if hasattr(value, "tolist") else value

    Path(path).write_text(json.dumps(plain({"placements": placements, "nominal": nominal, "seeds": results})))


def cpu_now():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + used.ru_utime + used.ru_stime


# the table of make sampler-placement

TABLE_CORNERS = ("tt", "ss", "ff")
TABLE_HEAD = """# Sampler bench with training's placement

Generated by `make sampler-placement` (`python3 -m annexq.samplerbench --table`) from the sampler
bench's logs, so edit the generator. Each row is one run of `signoff sim signoff/lane.toml sampler
--corner C` with SAMPLER_PLACEMENT=1 at the commit given (`-dirty` when the tree had changes), on
the schematic with 16 seeds. CI prints the placement at ss only. The offsets are each sampler's trip
against its own line at the code where rx_offcal trims it, and the placement is the trimmed trip
against the threshold that training places, with T2 calibrated against E (uncalibrated: T2 at its
offset register plus its level), on the long channel. Each figure is the largest size plus half
its bracket over the seeds and the six samplers. A run in which a seed stopped gives no figure
and lists the seed.

| Corner | Commit | Offset after trim (mV) | Offset before trim (mV) | Placement (mV) | Placement, uncalibrated (mV) | E's worst code, long channel | Seeds stopped | CPU (s) |
|---|---|---|---|---|---|---|---|---|
"""


def table_row(corner, folder):
    """One corner's row of the table, from the log, commit and signoff output that the make target keeps."""
    folder = Path(folder)
    log = folder / f"{corner}.log"
    if not log.is_file():
        return None
    commit_file = folder / f"{corner}.commit"
    commit = commit_file.read_text().strip() if commit_file.is_file() else "unknown"
    text = log.read_text(errors="replace")
    found = spice.figures(text)
    stopped = [line.split("  failed: ", 1) for line in text.splitlines()
               if line.startswith("seed ") and "  failed: " in line]
    sim = folder / f"{corner}.sim"
    reasons = []
    if sim.is_file():
        reasons = [line.strip() for line in sim.read_text(errors="replace").splitlines()
                   if "sampler bench failed" in line][:1]

    def cell(name, style="{:.2f}"):
        value = found.get(name)
        return "–" if value is None else style.format(value)

    if stopped:
        seeds = "; ".join(f"{seed.split()[1]}: {reason.split('  restarts')[0]}" for seed, reason in stopped)
    elif "cpu_s" not in found:
        seeds = "run failed: " + (reasons[0] if reasons else "the log ends before the figures")
    else:
        seeds = "none"
    return (f"| {corner} | {commit} | {cell('offset_trimmed_mv')} | {cell('offset_raw_mv')} | "
            f"{cell('placement_mv')} | {cell('placement_uncalibrated_mv')} | {cell('e_code_long_worst')} | "
            f"{seeds} | {cell('cpu_s', '{:.0f}')} |")


def table(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no folder of sampler logs at {folder}")
    rows = [row for row in (table_row(corner, folder) for corner in TABLE_CORNERS) if row is not None]
    if not rows:
        raise FileNotFoundError(f"no sampler bench log in {folder}")
    return TABLE_HEAD + "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sampler offsets before and after trim against each sampler's own "
                                                 "line, training's placement where it is run, and the error "
                                                 "line's range.")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="fewer seeds, for a short look")
    parser.add_argument("--table", nargs=2, metavar=("FOLDER", "DOC"),
                        help="write the table of make sampler-placement's runs kept in FOLDER to DOC, and stop")
    args = parser.parse_args(argv)
    if args.table:
        try:
            Path(args.table[1]).write_text(table(args.table[0]))
        except OSError as error:
            print(f"sampler table failed: {error}", file=sys.stderr)
            return 1
        return 0
    started = cpu_now()
    try:
        from annexq.lane import LaneError
        from annexq.statmodel import ModelError
        failures = (BenchError, LaneError, ModelError, spice.SpiceError, OSError, ValueError,
                    subprocess.SubprocessError)
    except ImportError as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        return 1
    try:
        bench = setup()
        instances = line_instances(read_cells(bench.netlist.read_text()))
        placements = {}
        if placement_wanted(bench.corner):
            placements = model_placements(bench, channels_at(bench.corner))
        model_cpu = cpu_now() - started
        for channel, placement in placements.items():
            codes = " ".join(f"{name.upper()} {code:+d}" for name, code in placement.codes.items())
            print(f"model, {channel} channel: boost {placement.boost}, codes {codes}, top level "
                  f"{placement.top * 1e3:.1f} mV, bottom {placement.bottom * 1e3:.1f} mV", flush=True)
        if not placements:
            print(f"training's placement is not run at {bench.corner} (SAMPLER_PLACEMENT=1 runs it)", flush=True)

        seeds = list(range(1, args.seeds + 1))
        nominal = run_nominal(bench.header, instances, bench.vdd, bench.workdir)
        results = spice.side_by_side([lambda seed=seed: run_seed(seed, bench.header, instances, bench.vdd,
                                                                 bench.workdir, nominal["tables"], nominal["guesses"],
                                                                 placements)
                                      for seed in seeds])
        keep(bench.workdir / "seeds.json", placements, nominal["tables"], results)
        ran = [result for result in results if "failed" not in result]
        offsets = [seed_offsets(result) for result in ran]
        figures = figures_by_channel(placements, ran, nominal["tables"])
        found = iter(range(len(ran)))
        for seed, result in zip(seeds, results):
            if "failed" in result:
                print(seed_row(seed, result, None), flush=True)
                continue
            at = next(found)
            print(seed_row(seed, result, offsets[at], figures["long"][at] if figures else None), flush=True)
        for channel in figures:
            for seed, placed in zip([seed for seed, result in zip(seeds, results) if "failed" not in result],
                                    figures[channel]):
                print(carried_row(seed, channel, placed), flush=True)
        rows = figure_lines(placements, offsets, figures, results, len(results) - len(ran))
    except failures as error:
        print(f"sampler bench failed: {error}", file=sys.stderr)
        return 1

    seeds_cpu = sum(result["cpu"] for result in results)
    probes_cpu = sum(result.get("probe_cpu", result["cpu"]) for result in results)
    for row in rows:
        print(row)
    print(f"cpu_model_s = {model_cpu:.1f}")
    print(f"cpu_nominal_s = {nominal['cpu']:.1f}")
    print(f"cpu_probes_s = {probes_cpu:.1f}")
    print(f"cpu_placements_s = {seeds_cpu - probes_cpu:.1f}")
    print(f"cpu_s = {cpu_now() - started:.1f}")
    if len(ran) < len(results):
        print(f"sampler bench failed: {len(results) - len(ran)} of {len(results)} seeds stopped", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
