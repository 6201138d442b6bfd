"""Sub-eye height and width at the threshold lines, and energy per bit."""

from dataclasses import dataclass

import numpy as np

from annexq.waves import sample


@dataclass
class Eye:
    height: float
    width_ui: float
    left_ui: float
    right_ui: float
    offsets_ui: np.ndarray
    heights: np.ndarray
    # about the threshold only: margins of the two classes at the instants, and the
    # threshold's distance above the centre of the sub-eye
    above: float = float("nan")
    below: float = float("nan")
    offset: float = float("nan")


@dataclass
class Worst:
    height: float
    height_line: str
    width_ui: float
    width_line: str


def subeye_height(values, above):
    """Lowest value above the threshold less the highest one below it."""
    values, above = _classes(values, above, "subeye_height")
    return float(values[above].min() - values[~above].max())


def _classes(values, above, where):
    values = np.asarray(values, dtype=float)
    above = np.asarray(above)
    if above.dtype != bool:
        raise ValueError(f"{where}: above must be a bool array, got {above.dtype}")
    if values.shape != above.shape:
        raise ValueError(f"{where}: values {values.shape} and above {above.shape} differ in shape")
    if above.all() or not above.any():
        raise ValueError(f"{where}: need symbols on both sides of the threshold")
    return values, above


def threshold_margins(values, above):
    """Lowest upper value above zero, and highest lower value below zero.

    Zero is the sampler's threshold, so a negative margin means a symbol
    decided wrongly.
    """
    values, above = _classes(values, above, "threshold_margins")
    return float(values[above].min()), float(-values[~above].max())


def threshold_height(values, above):
    """Opening centred on the threshold: twice the smaller of the two margins."""
    upper, lower = threshold_margins(values, above)
    return 2 * min(upper, lower)


def _edge(heights, inside, outside):
    # linear crossing between an open grid point and its closed neighbour
    return inside + (outside - inside) * heights[inside] / (heights[inside] - heights[outside])


def _scan(t, v, instants, above, ui, steps, height_of, where):
    if steps < 4 or steps % 2:
        raise ValueError(f"{where}: steps must be even and at least 4, got {steps}")
    if ui <= 0:
        raise ValueError(f"{where}: ui must be positive, got {ui}")
    instants = np.asarray(instants, dtype=float)
    above = np.asarray(above).astype(bool)
    if instants.shape != above.shape:
        raise ValueError(f"{where}: instants {instants.shape} and above {above.shape} differ in shape")

    offsets_ui = np.arange(steps) / steps - 0.5
    heights = np.array([height_of(sample(t, v, instants + offset * ui), above) for offset in offsets_ui])
    centre = steps // 2
    height = heights[centre]
    step = 1.0 / steps

    if height <= 0:
        return Eye(height, 0.0, 0.0, 0.0, offsets_ui, heights)

    low = centre
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    left = -0.5 if low == 0 else offsets_ui[0] + step * _edge(heights, low, low - 1)

    high = centre
    while high < steps - 1 and heights[high + 1] > 0:
        high += 1
    right = 0.5 if high == steps - 1 else offsets_ui[0] + step * _edge(heights, high, high + 1)

    return Eye(height, right - left, left, right, offsets_ui, heights)


def line_eye(t, v, instants, above, ui, steps=64):
    """Height at the instants and width of the open region around them.

    The offset steps over [-ui/2, ui/2) by ui/steps. The width is the open
    region that holds offset 0, with its edges interpolated between grid
    points. A region open up to the end of the scan stops there. The height is
    the lowest upper value less the highest lower one, wherever zero lies.
    """
    return _scan(t, v, instants, above, ui, steps, subeye_height, "line_eye")


def threshold_eye(t, v, instants, above, ui, steps=64):
    """As line_eye, but the opening is measured about the line's zero.

    The height at each offset is twice the smaller margin, so the sub-eye
    closes where the sampler, deciding at zero, first gets a symbol wrong.
    """
    found = _scan(t, v, instants, above, ui, steps, threshold_height, "threshold_eye")
    found.above, found.below = threshold_margins(sample(t, v, np.asarray(instants, dtype=float)), np.asarray(above).astype(bool))
    found.offset = (found.below - found.above) / 2
    return found


def smallest_subeye(eyes):
    """Smallest height and smallest width over the lines, and their lines."""
    if not eyes:
        raise ValueError("smallest_subeye: no eyes given")
    height_line = min(eyes, key=lambda name: eyes[name].height)
    width_line = min(eyes, key=lambda name: eyes[name].width_ui)
    return Worst(eyes[height_line].height, height_line, eyes[width_line].width_ui, width_line)


def energy_pj(mean_current, vdd, duration, bits):
    """Energy per bit in pJ from the mean supply current over a run."""
    # ngspice reports a supply's current as negative, so the caller flips it
    if mean_current < 0:
        raise ValueError(f"energy_pj: mean current {mean_current:g} A is negative, pass the current drawn")
    if vdd <= 0 or duration <= 0:
        raise ValueError(f"energy_pj: vdd ({vdd:g} V) and duration ({duration:g} s) must be positive")
    if bits <= 0:
        raise ValueError(f"energy_pj: bits must be positive, got {bits}")
    return vdd * mean_current * duration / bits * 1e12
