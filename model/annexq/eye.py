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


@dataclass
class Worst:
    height: float
    height_line: str
    width_ui: float
    width_line: str


def subeye_height(values, above):
    """Lowest value above the threshold less the highest one below it."""
    values = np.asarray(values, dtype=float)
    above = np.asarray(above)
    if above.dtype != bool:
        raise ValueError(f"subeye_height: above must be a bool array, got {above.dtype}")
    if values.shape != above.shape:
        raise ValueError(f"subeye_height: values {values.shape} and above {above.shape} differ in shape")
    if above.all() or not above.any():
        raise ValueError("subeye_height: need symbols on both sides of the threshold")
    return float(values[above].min() - values[~above].max())


def _edge(heights, inside, outside):
    # linear crossing between an open grid point and its closed neighbour
    return inside + (outside - inside) * heights[inside] / (heights[inside] - heights[outside])


def line_eye(t, v, instants, above, ui, steps=64):
    """Height at the instants and width of the open region around them.

    The offset steps over [-ui/2, ui/2) by ui/steps. The width is the open
    region that holds offset 0, with its edges interpolated between grid
    points. A region open up to the end of the scan stops there.
    """
    if steps < 4 or steps % 2:
        raise ValueError(f"line_eye: steps must be even and at least 4, got {steps}")
    if ui <= 0:
        raise ValueError(f"line_eye: ui must be positive, got {ui}")
    instants = np.asarray(instants, dtype=float)
    above = np.asarray(above).astype(bool)
    if instants.shape != above.shape:
        raise ValueError(f"line_eye: instants {instants.shape} and above {above.shape} differ in shape")

    offsets_ui = np.arange(steps) / steps - 0.5
    heights = np.array([subeye_height(sample(t, v, instants + offset * ui), above) for offset in offsets_ui])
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
