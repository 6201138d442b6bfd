"""The model's view of a front-end run: lock reference, fitted response, line transfer and line codes."""

from dataclasses import dataclass

import numpy as np

from annexq import lane, lock, prbs, statmodel, waves
from annexq.lane import UI
from annexq.statmodel import ModelError

FULL_SCALE = 63
CODES = np.arange(-FULL_SCALE, FULL_SCALE + 1)
# three periods, so one period's symbols have all their neighbours
PATTERN = np.tile(prbs.lane_pattern(), 3)


@dataclass
class Front:
    t: np.ndarray
    ctle: np.ndarray
    line: np.ndarray
    common: np.ndarray
    sent: np.ndarray


@dataclass
class Fit:
    response: statmodel.Response
    reference: float
    transfer: object


def fit_front(front, offsets_ui, reference=None):
    """Response of the code-0 line at offsets from the lock reference, and its transfer from the CTLE.

    The reference is the Mueller-Muller lock of the run's own pulse response
    unless one is given.
    """
    if reference is None:
        pulse_t, pulse_v = lane.pulse_response(front.t, front.line, front.sent)
        reference = lock.mm_lock(pulse_t, pulse_v, UI).tau
    response = statmodel.fit_response(front.t, front.line, front.sent, reference, UI, offsets_ui)
    return Fit(response, float(reference), line_transfer(front, reference))


def line_transfer(front, reference):
    """Code-0 line against the CTLE output at the sampling instants, as a cubic."""
    delay = lane.lag(front.t, front.ctle, front.line)
    usable = lane.settled(front.t, front.sent, reference)
    instants = usable * UI + reference
    line = waves.sample(front.t, front.line, instants)
    ctle = waves.sample(front.t, front.ctle, instants - delay)
    return Transfer(np.polyfit(ctle, line, 3), float(ctle.min()), float(ctle.max()))


@dataclass
class Transfer:
    """A cubic over the span it was fitted on, continued as a straight line beyond it."""
    coefficients: np.ndarray
    low: float
    high: float

    def __post_init__(self):
        span = np.linspace(self.low, self.high, 64)
        if np.any(np.diff(np.polyval(self.coefficients, span)) <= 0):
            raise ModelError("the code-0 line does not rise with the CTLE output")

    def __call__(self, x):
        slope = np.polyder(self.coefficients)
        inside = np.clip(x, self.low, self.high)
        return np.polyval(self.coefficients, inside) + np.polyval(slope, inside) * (np.asarray(x) - inside)


def code_offset(code, sweeps, line, transfer):
    """Mean offset of rx_lvl's output at a code from its output at code 0, over samples of the code-0 line.

    The code sets the DC current through rx_lvl's series resistors, and the
    capacitors across them carry the signal above about 1 GHz, so a line at
    16 GBd follows the code-0 line's shape and takes the code's DC transfer
    only as its mean over the pattern.
    """
    span = np.linspace(sweeps.inputs[0], sweeps.inputs[-1], 1401)
    mapped = transfer(span)
    if np.any(np.diff(mapped) <= 0):
        raise ModelError("the code-0 line does not rise with the CTLE output over the swept inputs")
    ctle = np.interp(line, mapped, span)
    return float(np.mean(sweeps.output(code, ctle) - sweeps.output(0, ctle)))


def pattern_line(fit):
    """One period of the lane's pattern on the fitted code-0 line, at every offset of each UI."""
    _, values = pattern_wave(fit.response, PATTERN, fit.reference, prbs.PERIOD, prbs.PERIOD)
    return values


def line_offsets(fit, sweeps, line=None):
    """How far each code from -63 to 63 moves its line from the code-0 line.

    The move is the code's mean offset from code 0 over one period of the
    pattern on the fitted line, or over the samples given. The model bench,
    the lane's model eye and the model the logic trains on all place their
    lines with it.
    """
    samples = pattern_line(fit) if line is None else np.asarray(line, dtype=float)
    return np.array([code_offset(code, sweeps, samples, fit.transfer) for code in CODES])


def line_volts(code, offsets):
    """Threshold of a line at a code, in volts of the code-0 line."""
    if not -FULL_SCALE <= code <= FULL_SCALE:
        raise ModelError(f"line code {code} lies outside -{FULL_SCALE}..{FULL_SCALE}")
    return float(-offsets[int(code) + FULL_SCALE])


def code_for(volts, offsets):
    """Nearest code whose threshold lies at the given volts of the code-0 line."""
    levels = -np.asarray(offsets, dtype=float)
    if levels.shape != CODES.shape:
        raise ModelError(f"code_for needs an offset for each of the {CODES.size} codes, got {levels.shape}")
    if np.any(np.diff(levels) <= 0):
        raise ModelError("the line's threshold does not rise with the code over the whole range")
    return int(CODES[np.argmin(np.abs(levels - volts))])


def place_codes(dlev, dlow):
    """Line codes as the logic places them from the error line's two levels: each line's level is
    rounded once, with mid and a third of the spread kept in sixteenths of a code."""
    fine_top, fine_bottom = 16 * int(dlev), 16 * int(dlow)
    level_t1 = (fine_top + fine_bottom + 1) >> 1
    third = (fine_top - fine_bottom + 3073) // 3 - 1024
    place = lambda level: int(np.clip((level + 8) >> 4, -FULL_SCALE, FULL_SCALE))
    return {"t2": place(level_t1 + third), "t1": place(level_t1), "t0": place(level_t1 - third),
            "e": int(np.clip(dlev, -FULL_SCALE, FULL_SCALE))}


def pattern_wave(response, sent, reference, first, count, ui=UI):
    """The fitted line as a waveform over symbols first .. first + count - 1 of sent.

    Symbol k spans reference + (k - 1/2) ui to reference + (k + 1/2) ui, and
    inside it the line is the response at each offset with k as the main
    symbol, the residual left out. The offsets must step evenly over that UI.
    """
    offsets = np.asarray(response.offsets_ui, dtype=float)
    step = offsets[1] - offsets[0] if offsets.size > 1 else 0.0
    if offsets.size < 4 or not np.allclose(np.diff(offsets), step) or offsets[0] > -0.5 + 1e-9 \
            or offsets[-1] + step < 0.5 - 1e-9:
        raise ModelError("pattern_wave: the response's offsets must step evenly across one UI")
    inside = (offsets >= -0.5 - 1e-9) & (offsets < 0.5 - 1e-9)
    symbols = np.arange(first, first + count)
    values = np.column_stack([response.line(sent, symbols, offset) for offset in offsets[inside]])
    times = reference + (symbols[:, None] + offsets[inside][None, :]) * ui
    return times.ravel(), values.ravel()
