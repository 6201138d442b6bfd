"""CPU seconds of every bench run in a signoff build folder, for CI's log."""

import argparse
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([-+0-9.eE]+)\s*$", re.M)


def bench_times(folder):
    """(run, seconds, kind) for every run under folder, in path order.

    A command bench prints its own cpu_s, ngspice's included. A deck bench has
    none, so its wall time from the command file to the end of its log stands in.
    """
    folder = Path(folder)
    rows = []
    for log in sorted(folder.rglob("command.log")) + sorted(folder.rglob("run.log")):
        run = str(log.parent.relative_to(folder))
        if log.name == "command.log":
            found = CPU.findall(log.read_text(errors="replace"))
            rows.append((run, float(found[-1]) if found else None, "CPU"))
        else:
            command = log.with_name("run.log.cmd")
            seconds = log.stat().st_mtime - command.stat().st_mtime if command.exists() else None
            rows.append((run, seconds, "wall"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="for example build/signoff/lane")
    args = parser.parse_args(argv)
    rows = bench_times(args.folder)
    if not rows:
        print(f"no bench runs under {args.folder}", file=sys.stderr)
        return 1
    total = 0.0
    for run, seconds, kind in rows:
        shown = "not printed" if seconds is None else f"{seconds:8.0f} s {kind}"
        print(f"{run:60s} {shown}")
        total += seconds if seconds is not None and kind == "CPU" else 0.0
    print(f"{'command benches, CPU':60s} {total:8.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
