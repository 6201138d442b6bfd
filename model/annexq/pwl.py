"""PWL source files for ngspice (`pwl file="..."`), one time and value per line."""

from pathlib import Path

import numpy as np


def write_pwl(path, values, period, edge, start=0.0, lead=None):
    """Write symbol values as a PWL file and return its end time.

    Each value holds for one period. The change to the next value is a linear
    edge that begins at the period boundary and lasts `edge` seconds, so value k
    is flat from start + k*period + edge to start + (k+1)*period. `lead` values
    go out first, in the same way.
    """
    sequence = list(lead if lead is not None else []) + list(values)
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or sequence.size == 0:
        raise ValueError(f"{path}: nothing to write, need a one-dimensional list of values")
    if not np.isfinite(sequence).all():
        raise ValueError(f"{path}: values must be finite")
    if not 0.0 < edge < period:
        raise ValueError(f"{path}: edge {edge:g} s must be above 0 and below the period {period:g} s")

    points = [(start, sequence[0])]
    for index in range(1, sequence.size):
        boundary = start + index * period
        points.append((boundary, sequence[index - 1]))
        points.append((boundary + edge, sequence[index]))
    end = start + sequence.size * period
    points.append((end, sequence[-1]))

    with open(path, "w") as handle:
        for time, value in points:
            handle.write(f"{time:.15e} {value:.15e}\n")
    return end


def read_pwl(path):
    """Times and values of a PWL file, checked line by line."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: PWL file not found")

    times = []
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected a time and a value, got {len(fields)} fields")
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not (np.isfinite(time) and np.isfinite(value)):
                raise ValueError(f"{path}:{number}: non-finite number in {line.strip()!r}")
            if times and time <= times[-1]:
                raise ValueError(f"{path}:{number}: time {time:g} does not follow {times[-1]:g}")
            times.append(time)
            values.append(value)

    if len(times) < 2:
        raise ValueError(f"{path}: need at least two points, found {len(times)}")
    return np.array(times), np.array(values)
