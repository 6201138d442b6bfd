"""rx_offcal's searches for one sampler, probe by probe as the RTL makes them."""

import numbers
from dataclasses import dataclass

CODE_LIMIT = 63
TRIM_LIMIT = 7
# trims at which E's samplers' reach is read
REACH_TRIM = 6
# decisions counted at each probe (8 a word over COUNT_WORDS = 4)
DECISIONS = 32
# samplers of T2, T1, T0 and E in the trim port's order
LINE_SAMPLERS = ((0, 1, 2, 3), (4, 5, 6, 7), (8, 9, 10, 11), (12, 13))


class RangeError(ValueError):
    pass


# Trim sense
# rx_offcal puts each trim out in sign and magnitude with t3 set for a negative trim (its
# sign_magnitude), and t3 = 1 loads rx_sampler's xn side, which raises its trip. A trim of -k
# thus raises the trip by k steps and +k lowers it. The lane drives the pins with the port's
# bits, and every model of a sampler moves its trip by trip_steps of those bits.

def port_bits(trim):
    """rx_offcal's 4-bit port value for one sampler's trim of -7 to 7, t3 as bit 3."""
    if not _whole(trim) or abs(trim) > TRIM_LIMIT:
        raise RangeError(f"a trim is a whole number from -{TRIM_LIMIT} to {TRIM_LIMIT}, not {trim!r}")
    trim = int(trim)
    return (8 if trim < 0 else 0) | abs(trim)


def port_trim(bits):
    """The trim that rx_offcal put out as a 4-bit port value."""
    _check_port(bits)
    if bits == 8:
        raise RangeError("port value 0b1000 is a negative zero, which rx_offcal never puts out")
    return -(bits & 7) if bits & 8 else bits


def trip_steps(bits):
    """Trim steps by which rx_sampler's trip rises with the port value on its t3..t0."""
    _check_port(bits)
    return bits & 7 if bits & 8 else -(bits & 7)


def _whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def _check_port(bits):
    if not _whole(bits) or not 0 <= bits <= 15:
        raise RangeError(f"a trim's port value is 4 bits, not {bits!r}")


def trip_search(trim=0):
    """Lowest line code at which the sampler reads mostly zeros, by a 7-step ruler bisection.

    Yields (code, trim) probes and takes back the count of ones at each. The ruler starts
    at code 0 and halves towards the trip, so every trip costs exactly 7 probes. A trip of
    64 means the sampler still reads mostly ones at 63, and -63 that it reads zeros at -63.
    """
    ruler = 0
    for position in range(6, -1, -1):
        candidate = ruler | (1 << position)
        ones = yield candidate - 64, trim
        if 2 * ones > DECISIONS:
            ruler = candidate
    return ruler - 63


def line_offset(trips):
    """The median of a line's four trips, a half rounded up, for the line's offset register."""
    ordered = sorted(trips)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle] + 1) // 2


def error_target(reaches):
    """E's code for its samplers' trims, from each sampler's trips at trims -6 and +6.

    The code nearest 0 that every sampler reaches, so that their offsets go into their trims and
    E's codes keep their range; where their reaches do not meet, the middle of the gap, a half
    rounded up.
    """
    reaches = [tuple(pair) for pair in reaches]
    if not reaches or any(len(pair) != 2 for pair in reaches):
        raise ValueError(f"E's target needs two trips a sampler, not {reaches!r}")
    floor = max(min(pair) for pair in reaches)
    ceiling = min(max(pair) for pair in reaches)
    if floor > ceiling:
        return (floor + ceiling + 1) // 2
    return max(floor, min(0, ceiling))


def error_offset(trimmed):
    """off_E from E's trimmed trips: the mean of their midpoints, half a code below each, a half
    rounded up, since the sweep placed each midpoint nearest the target."""
    trips = list(trimmed)
    if len(trips) != 2:
        raise ValueError(f"E has two samplers, not {len(trips)} trips")
    return sum(trips) // 2


def distance(trip, offset):
    """Twice the distance from a trip's midpoint (half a code below it) to the offset."""
    return abs(2 * trip - 1 - 2 * offset)


def trim_search(offset):
    """Trim of one sampler with its line at the offset code.

    Every trim from -7 to 7 is probed in turn. The first pair of neighbours whose majority
    differs is kept, and of the two the trim that splits its decisions more evenly wins. A
    later pair replaces it only if it splits more evenly still. When both split alike, as
    they always do on a noiseless line, each trim's trip is found on the ruler and the one
    nearer the offset wins, the lower trim on a tie. With no flip at all the end that moves
    the trip toward the line is kept: -7, which raises the trip most, where every trim read
    ones, and +7 where every trim read zeros.
    """
    pair = None
    before = None
    for trial in range(-TRIM_LIMIT, TRIM_LIMIT + 1):
        ones = yield offset, trial
        majority = 2 * ones >= DECISIONS
        score = abs(2 * ones - DECISIONS)
        if trial != -TRIM_LIMIT and majority != before[0]:
            if pair is None or min(before[1], score) < min(pair[2], pair[3]):
                pair = (trial - 1, trial, before[1], score)
        before = (majority, score)

    if pair is None:
        return -TRIM_LIMIT if majority else TRIM_LIMIT
    low, high, low_score, high_score = pair
    if low_score != high_score:
        return low if low_score < high_score else high
    low_trip = yield from trip_search(low)
    high_trip = yield from trip_search(high)
    return high if distance(high_trip, offset) < distance(low_trip, offset) else low


def run_alone(search, measure):
    """Drive one search with measure(code, trim) giving the count of ones; returns (result, probes)."""
    probes = []
    try:
        probe = next(search)
        while True:
            probes.append(probe)
            probe = search.send(measure(*probe))
    except StopIteration as stop:
        return stop.value, probes


@dataclass
class Calibration:
    offsets: list
    trims: list
    range_error: bool
    probes: list


def calibrate(measure):
    """rx_offcal's whole calibration, line by line in its order.

    A threshold line's offset is the median of its trips, and its samplers are trimmed at that
    code. E's samplers are trimmed at error_target's code, and E's offset is read from their
    trimmed trips (error_offset). measure(sampler, code, trim) gives the count of ones of a
    sampler (port order) with its line at code. The probes are kept as (sampler, code, trim).
    """
    offsets, trims, probes = [], [0] * sum(len(line) for line in LINE_SAMPLERS), []
    range_error = False

    def run(sampler, search):
        result, seen = run_alone(search, lambda code, trim: measure(sampler, code, trim))
        probes.extend((sampler, code, trim) for code, trim in seen)
        return result

    for samplers in LINE_SAMPLERS:
        error_line = samplers is LINE_SAMPLERS[-1]
        if error_line:
            trips = [run(sampler, trip_search(trim)) for sampler in samplers for trim in (-REACH_TRIM, REACH_TRIM)]
            offset = error_target(zip(trips[::2], trips[1::2]))
        else:
            trips = [run(sampler, trip_search()) for sampler in samplers]
            offset = line_offset(trips)
        range_error |= any(trip in (-CODE_LIMIT, CODE_LIMIT + 1) for trip in trips)
        for sampler in samplers:
            trims[sampler] = run(sampler, trim_search(offset))
            range_error |= abs(trims[sampler]) == TRIM_LIMIT
        if error_line:
            offset = error_offset(run(sampler, trip_search(trims[sampler])) for sampler in samplers)
        offsets.append(offset)
    return Calibration(offsets, trims, range_error, probes)
