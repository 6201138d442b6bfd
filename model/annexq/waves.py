"""Waveforms from ngspice `wrdata` files, and sampling them."""

from pathlib import Path

import numpy as np


def _numbers(fields, path, number):
    try:
        row = [float(field) for field in fields]
    except ValueError:
        raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if not np.isfinite(row).all():
        raise ValueError(f"{path}:{number}: non-finite number in {' '.join(fields)!r}")
    return row


def _header(fields, names, singlescale, path):
    labels = fields[1:] if singlescale else fields[1::2]
    if [label.lower() for label in labels] != [name.lower() for name in names]:
        raise ValueError(f"{path}:1: header names {labels} do not match the expected {list(names)}")


def read_wrdata(path, names, singlescale=True):
    """Time and a dict of named vectors from a `wrdata` file.

    With `set wr_singlescale` the file holds one time column and then one
    column per vector, otherwise a time and value pair per vector. A header
    line from `set wr_vecnames` is accepted when its names match.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError(f"{path}: no vector names given")
    if not path.is_file():
        raise FileNotFoundError(f"{path}: wrdata file not found (did the simulation run and write it?)")
    width = 1 + len(names) if singlescale else 2 * len(names)

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise ValueError(f"{path}:{number}: expected {width} columns for {names}, got {len(fields)}")
            if number == 1 and not rows:
                try:
                    float(fields[0])
                except ValueError:
                    _header(fields, names, singlescale, path)
                    continue
            rows.append((number, _numbers(fields, path, number)))

    if len(rows) < 2:
        raise ValueError(f"{path}: need at least two rows of data, found {len(rows)}")
    lines = [number for number, _ in rows]
    data = np.array([row for _, row in rows])

    if singlescale:
        time = data[:, 0]
        columns = data[:, 1:]
    else:
        time = data[:, 0]
        for index in range(1, len(names)):
            apart = np.flatnonzero(data[:, 2 * index] != time)
            if apart.size:
                raise ValueError(f"{path}:{lines[apart[0]]}: time column of {names[index]} differs from the first")
        columns = data[:, 1::2]

    backwards = np.flatnonzero(np.diff(time) <= 0)
    if backwards.size:
        raise ValueError(f"{path}:{lines[backwards[0] + 1]}: time does not increase")
    return time, {name: columns[:, index] for index, name in enumerate(names)}


def sample(t, v, instants):
    """Linear interpolation of v(t) at the instants, all inside the data."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"sample: t and v must be matching 1-D arrays of two or more points, got {t.shape} and {v.shape}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("sample: time does not increase")
    outside = (instants < t[0]) | (instants > t[-1])
    if outside.any():
        first = float(instants[outside][0])
        raise ValueError(f"sample: instant {first:g} s is outside the data, {t[0]:g} s to {t[-1]:g} s")
    return np.interp(instants, t, v)
