"""Run ngspice decks on the corner header and cells that signoff writes."""

import argparse
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CIRCUITS = ROOT / "circuits"

# rx_slice is wiring above the leaf cells, so benches include it themselves
NOT_CELLS = {"rx_slice"}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(
    r"(?i)(^error|fatal|aborted|timestep too small|"
    r"no such vector|no such command|unknown subckt|could not find|simulation interrupted)",
    re.M,
)


# Runs wait for a core in three ranks: the steps of a chain that the bench waits on one at a time
# (a bisection, the training, the whole slice), the runs of a step made side by side, and the bulk
# of a bench whose many runs have no order (the sampler bench's seeds).
CHAIN, SIDE, BULK = 0, 1, 2


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def signoff_header(corner=None):
    """The corner header that signoff wrote for this run, from $SIGNOFF_HEADER."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        raise SpiceError("no $SIGNOFF_HEADER: run this through `signoff sim signoff/lane.toml BENCH --corner C`")
    running = os.environ.get("SIGNOFF_CORNER")
    if corner is not None and running != corner:
        raise SpiceError(f"asked for corner {corner}, but signoff runs this at {running}")
    return Path(header)


def cell_names():
    return sorted(path.stem for path in CIRCUITS.glob("*.sp") if path.stem not in NOT_CELLS)


def cells_text(names=None):
    parts = []
    for name in cell_names() if names is None else names:
        parts.append(f"* {name}\n" + (CIRCUITS / f"{name}.sp").read_text())
    return "\n".join(parts)


def spiceinit_text():
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    # norefvalue keeps the transient progress lines out of the log
    return f"set num_threads=1\nset norefvalue\nosdi {osdi}\n"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def run(deck_text, workdir, name="deck", header=None, netlist=None, timeout=None, rank=SIDE):
    """Write and run one deck in workdir. Returns (figures, log text).

    header and netlist are the paths put in for $HEADER and $NETLIST. A deck
    that names neither gets both included under its title line, as signoff
    does for its own decks.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    text = deck_text.replace("$ROOT", str(ROOT))
    if "$HEADER" not in text and header is not None:
        # a signoff-style deck names no models or cells: put them under its title line
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include $HEADER\n.include $NETLIST\n{rest}"
    if header is not None:
        text = text.replace("$HEADER", str(header))
    if netlist is not None:
        text = text.replace("$NETLIST", str(netlist))
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    # the log is written as ngspice goes, so a long run can be watched
    with core(rank), open(log, "w") as handle:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=timeout)
    output = log.read_text()
    # ngspice can exit 0 after an abort, so the log is read too
    bad = FATAL.search(output)
    if proc.returncode != 0 or bad:
        reason = bad.group(0) if bad else f"exit code {proc.returncode}"
        raise SpiceError(f"ngspice failed on {deck} ({reason}); see {log}")
    return figures(output), output


def run_file(path, corner=None, outdir=None):
    """Run a deck file on signoff's header for this run and the cells that the deck names."""
    path = Path(path)
    header = signoff_header(corner)
    outdir = Path(outdir or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "dev")) / path.stem)
    outdir.mkdir(parents=True, exist_ok=True)
    netlist = outdir / "cells.spice"
    text = path.read_text()
    # only the cells that the deck names, so a block being edited elsewhere can't break it
    used = [name for name in cell_names() if re.search(rf"\b{name}\b", text)]
    netlist.write_text(cells_text(used))
    return run(text, outdir, path.stem, header, netlist)


@contextmanager
def core(rank=SIDE):
    """Hold one of the machine's cores while a simulator runs.

    Benches that run side by side, under signoff or by hand, each start their
    runs in parallel, and together they would start several times more runs
    than there are cores. A run waits here for a free core and lets every
    waiting run of a lower rank go first, so a chain such as the lane's steps
    up to the whole slice is not held up behind a bench's bulk. The cores and
    the waiting runs are lock files, which the kernel frees with the process
    that held them.
    """
    folder = Path(tempfile.gettempdir()) / f"annexq-cores-{os.getuid()}"
    folder.mkdir(exist_ok=True)
    count = len(os.sched_getaffinity(0))
    name = f"wait{rank}.{os.getpid()}.{threading.get_ident()}"
    flag = open(folder / f"{name}.new", "w")
    fcntl.flock(flag, fcntl.LOCK_EX)
    # shown only once locked, so a waiter never reads another's flag as stale
    os.rename(folder / f"{name}.new", folder / name)
    try:
        while True:
            held = None if _ahead(folder, rank) else _free_core(folder, count)
            if held:
                break
            time.sleep(0.1)
    finally:
        (folder / name).unlink(missing_ok=True)
        flag.close()
    index, handle = held
    try:
        yield index
    finally:
        handle.close()


def _ahead(folder, rank):
    """Whether a run of a lower rank is waiting. A flag left by a process that ended is removed."""
    for path in folder.glob("wait*.*"):
        if path.suffix == ".new" or int(path.name[4]) >= rank:
            continue
        try:
            with open(path) as probe:
                fcntl.flock(probe, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        except FileNotFoundError:
            continue
        path.unlink(missing_ok=True)
    return False


def _free_core(folder, count):
    """(index, open lock file) of a free core, or None."""
    for index in range(count):
        handle = open(folder / f"core{index}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return index, handle
    return None


def workers(environ=os.environ):
    """How many runs a bench keeps going at once: ANNEXQ_WORKERS, or the cores this process may use."""
    text = environ.get("ANNEXQ_WORKERS")
    if text is None:
        return len(os.sched_getaffinity(0))
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise ValueError(f"ANNEXQ_WORKERS is {text!r}, not a whole number of runs")
    return int(text)


def side_by_side(calls):
    """Each call's result in order, up to workers() of them running at once.

    Every call runs to its end before the first error is raised, so no run is
    left writing into a folder that a later step reads.
    """
    calls = list(calls)
    if not calls:
        return []
    with ThreadPoolExecutor(min(workers(), len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a deck on the header that signoff writes (inside a command bench).")
    parser.add_argument("deck")
    args = parser.parse_args(argv)
    try:
        found, output = run_file(args.deck)
    except SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
