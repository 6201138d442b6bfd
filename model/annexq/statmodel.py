"""Statistical PAM4 eye of the threshold lines, and its error rate against phase."""

from dataclasses import dataclass, field

import numpy as np

LEVELS = np.array([-3, -1, 1, 3])
TARGET = 1e-12
RJ_UI = 0.01

# each line's sub-eye: the levels above its threshold
SUBEYES = {"t2": 3, "t1": 1, "t0": -1}


class ModelError(RuntimeError):
    pass


@dataclass
class Response:
    """Sampled line at offsets from a reference instant: y = c + sum_j p_j a(k-j) + q2 (a_k^2 - 5) + q3 a_k^3 + r."""
    offsets_ui: np.ndarray
    taps: np.ndarray
    cursors: np.ndarray
    constant: np.ndarray
    square: np.ndarray
    cube: np.ndarray
    residuals: np.ndarray
    symbols: np.ndarray = field(default_factory=lambda: LEVELS.astype(float))
    step: float = 0.2e-3

    def __post_init__(self):
        self._rest = {}

    @property
    def residual(self):
        return float(np.sqrt(np.mean(np.square(self.residuals))))

    def main(self):
        return self.cursors[:, list(self.taps).index(0)]

    def levels(self, index):
        """Mean line value for each main symbol at one offset, ISI averaged out."""
        a = LEVELS.astype(float)
        return (self.constant[index] + self.main()[index] * a
                + self.square[index] * (a ** 2 - 5) + self.cube[index] * a ** 3)

    def rest_pdf(self, index):
        """Distribution of every term but the main cursor and its two neighbours, the fit's residual included."""
        if index not in self._rest:
            others = [position for position, tap in enumerate(self.taps) if tap not in (-1, 0, 1)]
            start, pdf = isi_pdf(self.cursors[index, others], self.step, self.symbols)
            self._rest[index] = add_samples(start, pdf, self.step, self.residuals[index])
        return self._rest[index]

    def line(self, sent, symbols, offsets_ui):
        """Line for each main symbol k of sent at its own offset, the residual left out.

        Offsets between the fitted ones are interpolated linearly.
        """
        sent = np.asarray(sent)
        symbols = np.asarray(symbols, dtype=int)
        offsets = np.broadcast_to(np.asarray(offsets_ui, dtype=float), symbols.shape)
        taps = np.asarray(self.taps)
        if symbols.size == 0:
            return np.zeros(0)
        if symbols.min() - taps.max() < 0 or symbols.max() - taps.min() >= len(sent):
            raise ModelError(f"line: symbols {symbols.min()} to {symbols.max()} need neighbours outside the "
                             f"{len(sent)} symbols given")
        grid = np.asarray(self.offsets_ui, dtype=float)
        if offsets.min() < grid[0] - 1e-9 or offsets.max() > grid[-1] + 1e-9:
            raise ModelError(f"line: offsets {offsets.min():.3f} to {offsets.max():.3f} UI lie outside the fit")
        if grid.size == 1:
            low, fraction = np.zeros(symbols.shape, dtype=int), np.zeros(symbols.shape)
            high = low
        else:
            position = np.interp(offsets, grid, np.arange(grid.size))
            low = np.minimum(np.floor(position).astype(int), grid.size - 2)
            fraction = position - low
            high = low + 1

        def at(values):
            return values[low] * (1 - fraction) + values[high] * fraction

        mapped = np.where(np.abs(sent) == 3, np.sign(sent) * self.symbols[-1], np.sign(sent)).astype(float)
        main = sent[symbols].astype(float)
        y = at(self.constant) + at(self.square) * (main ** 2 - 5) + at(self.cube) * main ** 3
        for position, tap in enumerate(taps):
            y = y + at(self.cursors[:, position]) * (main if tap == 0 else mapped[symbols - tap])
        return y

    def isi(self, index):
        """Distribution of everything but the main cursor at one offset."""
        start, pdf = self.rest_pdf(index)
        taps = list(self.taps)
        for tap in (-1, 1):
            if tap in taps:
                start, pdf = add_cursor(start, pdf, self.step, self.cursors[index, taps.index(tap)], self.symbols)
        return start, pdf


def fit_response(t, v, sent, reference, ui, offsets_ui, taps=range(-3, 11), settle=30,
                 ratios=np.arange(2.0, 3.41, 0.05)):
    """Least-squares cursors and main-symbol compression of a PRBS run at each offset.

    Symbol k is sampled at k ui + reference + offset. Cursor j multiplies the
    symbol sent j symbols before k, so j = -1 is the first pre-cursor. The
    other cursors carry the outer level as `ratio` times the inner one, with
    the ratio that fits best at offset 0, because a compressed driver or
    front end shortens the outer level in every cursor, not only the main one.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    sent = np.asarray(sent)
    taps = np.asarray(list(taps))
    offsets_ui = np.asarray(offsets_ui, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ModelError(f"fit_response: t and v must be matching 1-D arrays, got {t.shape} and {v.shape}")
    if 0 not in taps:
        raise ModelError("fit_response: the taps must include the main cursor 0")
    if not np.isin(sent, LEVELS).all():
        raise ModelError("fit_response: the symbols sent must be -3, -1, 1 or 3")

    last_offset = reference + offsets_ui.max() * ui
    first_k = max(settle, taps.max())
    last_k = min(len(sent) + taps.min(), int((t[-1] - last_offset) / ui))
    usable = np.arange(first_k, last_k)
    unknowns = taps.size + 3
    if usable.size < 2 * unknowns:
        raise ModelError(f"fit_response: {usable.size} usable symbols for {unknowns} unknowns; the run is too short")
    if reference + offsets_ui.min() * ui + first_k * ui < t[0]:
        raise ModelError("fit_response: the earliest offset lies before the run")

    main = sent[usable].astype(float)

    def solve(ratio, offsets):
        mapped = np.where(np.abs(sent) == 3, np.sign(sent) * ratio, np.sign(sent)).astype(float)
        matrix = np.column_stack([mapped[usable - tap] if tap else main for tap in taps]
                                 + [np.ones(usable.size), main ** 2 - 5, main ** 3])
        rows, residuals = [], []
        for offset in offsets:
            y = np.interp(usable * ui + reference + offset * ui, t, v)
            solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
            rows.append(solution)
            residuals.append(y - matrix @ solution)
        return np.array(rows), np.array(residuals)

    ratio = min(ratios, key=lambda value: float(np.square(solve(value, [0.0])[1]).sum()))
    rows, residuals = solve(ratio, offsets_ui)
    symbols = np.array([-ratio, -1.0, 1.0, ratio])
    return Response(offsets_ui, taps, rows[:, :taps.size], rows[:, -3], rows[:, -2], rows[:, -1],
                    residuals, symbols)


# voltage distributions

def add_cursor(start, pdf, step, cursor, symbols=LEVELS):
    """Distribution of x + c a for an equiprobable symbol a, with x on the grid (start, step).

    Each shifted copy is split between its two nearest bins, so the mean
    stays exact. The grid grows to hold the new span.
    """
    reach = int(np.ceil(np.abs(symbols).max() * abs(cursor) / step)) + 1
    padded = np.concatenate([np.zeros(reach), pdf, np.zeros(reach)])
    total = np.zeros_like(padded)
    for level in symbols:
        shift = level * cursor / step
        whole = int(np.floor(shift))
        part = shift - whole
        total += (1 - part) * np.roll(padded, whole) + part * np.roll(padded, whole + 1)
    return start - reach * step, total / len(symbols)


def isi_pdf(cursors, step, symbols=LEVELS):
    """Distribution of sum_j c_j a_j over independent equiprobable PAM4 symbols, on a grid of `step` volts.

    Returns the grid's first value and the probabilities.
    """
    start, pdf = 0.0, np.ones(1)
    for cursor in np.asarray(cursors, dtype=float):
        start, pdf = add_cursor(start, pdf, step, cursor, symbols)
    return start, pdf


def add_samples(start, pdf, step, samples):
    """Distribution of x + r, with r drawn evenly from the given samples."""
    samples = np.asarray(samples, dtype=float)
    low = int(np.floor(samples.min() / step))
    high = int(np.ceil(samples.max() / step))
    kernel = np.zeros(high - low + 2)
    position = samples / step - low
    whole = np.floor(position).astype(int)
    np.add.at(kernel, whole, 1 - (position - whole))
    np.add.at(kernel, whole + 1, position - whole)
    return start + low * step, np.convolve(pdf, kernel / samples.size)


def wrong_side(start, step, pdf, mean, threshold, above, dead_band):
    """Probability that mean + ISI lies on the wrong side of threshold, counting the dead band as wrong."""
    values = start + step * np.arange(pdf.size) + mean
    if above:
        return float(pdf[values < threshold + dead_band].sum())
    return float(pdf[values > threshold - dead_band].sum())


def line_error_rate(response, thresholds, dead_band):
    """Bit error ratio of each line's samplers at each offset, with no jitter.

    A line's sampler errs when a symbol falls on the wrong side of its
    threshold. Gray coding turns a wrong decision into one wrong bit of the
    symbol's two, so the rate is half the symbol error probability.
    """
    rates = {name: np.zeros(response.offsets_ui.size) for name in thresholds}
    for index in range(response.offsets_ui.size):
        start, pdf = response.isi(index)
        means = response.levels(index)
        for name, threshold in thresholds.items():
            floor = SUBEYES[name]
            total = sum(wrong_side(start, response.step, pdf, mean, threshold, level >= floor, dead_band)
                        for level, mean in zip(LEVELS, means))
            rates[name][index] = total / 4 / 2
    return rates


def level_median(response, index, level):
    """Median of the line on one level at one offset, where sign-sign LMS settles."""
    start, pdf = response.isi(index)
    mean = response.levels(index)[list(LEVELS).index(level)]
    cumulative = np.cumsum(pdf)
    # a discrete cloud can hold exactly half below a point: take the middle of the median's interval
    lower = np.searchsorted(cumulative, 0.5 - 1e-9)
    upper = np.searchsorted(cumulative, 0.5 + 1e-9)
    return float(start + response.step * (lower + upper) / 2 + mean)


def opening(response, index, upper, quantile=1e-3):
    """Vertical opening between level `upper` and the level below it, at a quantile of each cloud."""
    start, pdf = response.isi(index)
    means = response.levels(index)
    position = list(LEVELS).index(upper)
    cumulative = np.cumsum(pdf)
    low_tail = start + response.step * np.searchsorted(cumulative, quantile)
    high_tail = start + response.step * np.searchsorted(cumulative, 1 - quantile)
    return float((means[position] + low_tail) - (means[position - 1] + high_tail))


# timing

def gaussian(grid_ui, sigma_ui):
    """Gaussian weights on an even grid, normalised."""
    weights = np.exp(-0.5 * (grid_ui / sigma_ui) ** 2)
    return weights / weights.sum()


def extend_tails(centres, counts, floor=1e-16):
    """Histogram normalised, with each side continued as a Gaussian of the histogram's own sigma.

    The tail starts at the outermost filled bin and keeps its probability
    there, falling as exp(-(x - mean)^2 / 2 sigma^2) until it is below floor.
    A histogram with one filled bin gets a sigma of half a bin.
    """
    centres = np.asarray(centres, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if centres.shape != counts.shape or centres.size < 2:
        raise ModelError("extend_tails: centres and counts must be matching arrays of two or more bins")
    if np.any(counts < 0) or counts.sum() <= 0:
        raise ModelError("extend_tails: the histogram is empty or negative")
    step = centres[1] - centres[0]
    probability = counts / counts.sum()
    mean = float(np.dot(centres, probability))
    sigma = max(float(np.sqrt(np.dot((centres - mean) ** 2, probability))), step / 2)
    filled = np.flatnonzero(probability > 0)
    first, last = filled[0], filled[-1]
    out = probability.copy()
    for edge, direction in ((first, -1), (last, +1)):
        anchor = probability[edge]
        index = edge + direction
        while 0 <= index < out.size:
            value = anchor * np.exp(-((centres[index] - mean) ** 2 - (centres[edge] - mean) ** 2) / (2 * sigma ** 2))
            if value < floor:
                break
            out[index] = max(out[index], value)
            index += direction
    return out / out.sum(), mean, sigma


def phase_spread(phases_ui, step_ui=1 / 1024, reach_ui=1.0):
    """Spread of the sampling phase about its mean, on a grid of step_ui, tails extended."""
    phases_ui = np.asarray(phases_ui, dtype=float)
    if phases_ui.size == 0:
        raise ModelError("phase_spread: no phases")
    mean = float(phases_ui.mean())
    half = int(round(reach_ui / step_ui))
    centres = np.arange(-half, half + 1) * step_ui
    index = np.clip(np.round((phases_ui - mean) / step_ui).astype(int) + half, 0, centres.size - 1)
    counts = np.bincount(index, minlength=centres.size).astype(float)
    spread, _, sigma = extend_tails(centres, counts)
    return centres, spread, mean, sigma


def phase_bins(errors_ui, cycles, bins):
    """Mean error and mean phase in each of `bins` even bins of the sinusoid's phase."""
    index = np.minimum((cycles * bins).astype(int), bins - 1)
    counts = np.bincount(index, minlength=bins)
    if np.any(counts == 0):
        raise ModelError(f"tracking_offsets: {np.count_nonzero(counts == 0)} of {bins} phase bins hold no sample")
    return (np.bincount(index, weights=errors_ui, minlength=bins) / counts,
            np.bincount(index, weights=cycles, minlength=bins) / counts)


def tracking_offsets(errors_ui, cycles, bins=32):
    """The tracking error's mean in each phase bin of a sinusoid, at each sample's own phase.

    cycles is each sample's phase of the sinusoid in turns. The bin means are
    joined by straight lines around the circle, each at its samples' mean
    phase, so a sinusoid's error leaves almost nothing of itself in the
    remainder. Also returns the rms of the random error that the bin means
    took in, from the two halves of the run, so that it can keep its tails.
    """
    errors_ui = np.asarray(errors_ui, dtype=float)
    cycles = np.asarray(cycles, dtype=float) % 1.0
    if errors_ui.size == 0:
        raise ModelError("tracking_offsets: no phase errors")
    if cycles.shape != errors_ui.shape:
        raise ModelError(f"tracking_offsets: {cycles.size} phases for {errors_ui.size} errors")
    means, phases = phase_bins(errors_ui, cycles, bins)
    offsets = np.interp(cycles, phases, means, period=1.0)

    # each half's means carry twice the full run's random variance, so their difference carries four times it
    half = errors_ui.size // 2
    first, _ = phase_bins(errors_ui[:half], cycles[:half], bins)
    second, _ = phase_bins(errors_ui[half:], cycles[half:], bins)
    return offsets, float(np.sqrt(np.mean((first - second) ** 2)) / 2)


def jittered(rate, offsets_ui, centres_ui, spread):
    """Rate against offset after convolving it with a phase distribution on its own grid.

    Offsets beyond the scanned range count as errors (rate 0.5).
    """
    rate = np.asarray(rate, dtype=float)
    offsets_ui = np.asarray(offsets_ui, dtype=float)
    out = np.zeros_like(rate)
    keep = spread > 0
    for shift, weight in zip(centres_ui[keep], spread[keep]):
        out += weight * np.interp(offsets_ui + shift, offsets_ui, rate, left=0.5, right=0.5)
    return out


def total_spread(centres_ui, spread, rj_ui=RJ_UI):
    """Phase distribution convolved with Gaussian random jitter of rj_ui rms."""
    step = centres_ui[1] - centres_ui[0]
    reach = int(np.ceil(8 * rj_ui / step))
    kernel = gaussian(np.arange(-reach, reach + 1) * step, rj_ui)
    # the full convolution's middle, so that a kernel wider than the grid keeps the grid's size
    combined = np.convolve(spread, kernel, mode="full")[reach:reach + len(spread)]
    return combined / combined.sum()


@dataclass
class Opening:
    width_ui: float
    left_ui: float
    right_ui: float
    inside: bool


def open_region(offsets_ui, rate, at_ui=0.0, target=TARGET):
    """Widest region of offsets with rate below target, and whether at_ui lies in it or in another open one."""
    offsets_ui = np.asarray(offsets_ui, dtype=float)
    rate = np.asarray(rate, dtype=float)
    good = rate < target
    inside = bool(np.interp(at_ui, offsets_ui, rate, left=1.0, right=1.0) < target)
    if not good.any():
        return Opening(0.0, at_ui, at_ui, False)
    log_rate = np.log10(np.maximum(rate, 1e-300))
    level = np.log10(target)
    best = None
    index = 0
    while index < good.size:
        if not good[index]:
            index += 1
            continue
        stop = index
        while stop + 1 < good.size and good[stop + 1]:
            stop += 1
        left = offsets_ui[index] if index == 0 else _cross(offsets_ui, log_rate, level, index - 1, index)
        right = offsets_ui[stop] if stop == good.size - 1 else _cross(offsets_ui, log_rate, level, stop, stop + 1)
        if best is None or right - left > best[1] - best[0]:
            best = (left, right)
        index = stop + 1
    return Opening(float(best[1] - best[0]), float(best[0]), float(best[1]), inside)


def _cross(x, y, level, first, second):
    fraction = (level - y[first]) / (y[second] - y[first])
    return x[first] + fraction * (x[second] - x[first])
