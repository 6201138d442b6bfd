"""rx_offcal's searches on one line: each sampler's trip on the DAC code, the offset register, the trims."""

CODE_LIMIT = 63
TRIM_LIMIT = 7


def find_trips(decide, samplers):
    """Lowest line code at which each sampler decides 0, by bisection over -63..63.

    decide(code) gives every sampler's decision with the line at that code. Each
    trial narrows every sampler whose interval holds the code, so a sampler needs at
    most 7 trials of its own. A trip of 64 means the sampler still decides 1 at 63.
    """
    low = [-CODE_LIMIT - 1] * samplers
    high = [CODE_LIMIT + 1] * samplers
    while True:
        open_ones = [index for index in range(samplers) if high[index] - low[index] > 1]
        if not open_ones:
            return high
        first = open_ones[0]
        code = (low[first] + high[first]) // 2
        decisions = decide(code)
        for index in range(samplers):
            if low[index] < code < high[index]:
                if decisions[index]:
                    low[index] = code
                else:
                    high[index] = code


def line_offset(trips):
    """The median of a line's trips, a half rounded up, for the line's offset register."""
    ordered = sorted(trips)
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle] + 1) // 2


def choose_trims(decide, code, samplers):
    """Trim of each sampler with its line held at code, all samplers of the line searched together.

    The trim is bisected over -7..7 for the lowest trim that decides 0, which leaves a
    neighbour below it that decides 1, and of the two we keep the one whose trip lies
    within one code of the line: the lower trim if it decides 0 one code higher, the upper
    if it decides 1 one code lower. If both or neither do, the trim nearer zero is kept,
    and a sampler that decides the same way at every trim keeps the end of the range.
    """
    low = [-TRIM_LIMIT - 1] * samplers
    high = [TRIM_LIMIT + 1] * samplers
    while any(high[index] - low[index] > 1 for index in range(samplers)):
        trims = [(low[index] + high[index]) // 2 for index in range(samplers)]
        decisions = decide(code, trims)
        for index in range(samplers):
            if high[index] - low[index] > 1:
                if decisions[index]:
                    low[index] = trims[index]
                else:
                    high[index] = trims[index]

    below = [max(high[index] - 1, -TRIM_LIMIT) for index in range(samplers)]
    above = [min(high[index], TRIM_LIMIT) for index in range(samplers)]
    below_near = [not decision for decision in decide(code + 1, below)]
    above_near = decide(code - 1, above)

    chosen = []
    for index in range(samplers):
        if high[index] > TRIM_LIMIT:
            chosen.append(TRIM_LIMIT)
        elif high[index] - 1 < -TRIM_LIMIT:
            chosen.append(-TRIM_LIMIT)
        elif below_near[index] != above_near[index]:
            chosen.append(below[index] if below_near[index] else above[index])
        else:
            chosen.append(min(below[index], above[index], key=abs))
    return chosen
