"""gm/ID sweep decks at the corner that signoff runs, with their tables written to build/sweeps."""

import argparse
import os
import sys

from annexq import spice

SWEEPS = spice.ROOT / "benches" / "sweeps"
OUT = spice.ROOT / "build" / "sweeps"
COLUMNS = ["vgs_v", "id_per_fin_ua", "gm_over_id", "gm_nfin10_ms", "gds_nfin10_ms", "cgg_per_fin_ff", "vdsat_v"]
SCALE = [1.0, 1e6, 1.0, 1e3, 1e3, 1e15, 1.0]


def table(path):
    """Turn wrdata's x/y pairs into one row a point."""
    rows = []
    for line in path.read_text().split("\n"):
        values = [float(item) for item in line.split()]
        if not values:
            continue
        row = [values[0]] + values[1::2]
        rows.append([value * scale for value, scale in zip(row, SCALE)])
    return rows


def write_table(rows, path):
    lines = ["\t".join(COLUMNS)]
    lines += ["\t".join(f"{value:.5g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_corner(deck, corner):
    workdir = OUT / corner
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    netlist = workdir / "cells.spice"
    header.write_text(spice.signoff_header(corner).read_text())
    netlist.write_text("")
    found, _ = spice.run(deck.read_text(), workdir, deck.stem, header, netlist)
    written = []
    for raw in sorted(workdir.glob("*_*vt.txt")):
        rows = table(raw)
        if not rows:
            raise spice.SpiceError(f"{raw} is empty")
        target = raw.with_suffix(".tsv")
        write_table(rows, target)
        written.append(target)
    return found, written


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit devices at each corner.")
    parser.parse_args(argv)
    for corner in [os.environ.get("SIGNOFF_CORNER", "")]:
        for deck in sorted(SWEEPS.glob("*.sp")):
            try:
                found, written = run_corner(deck, corner)
            except spice.SpiceError as error:
                print(error, file=sys.stderr)
                return 1
            for key, value in found.items():
                print(f"{corner} {key} = {value:.4g}")
            for path in written:
                print(f"wrote {path.relative_to(spice.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
