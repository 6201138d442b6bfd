"""Baud-rate Mueller-Muller lock phase of a pulse response."""

from dataclasses import dataclass

import numpy as np

from annexq.waves import sample


@dataclass
class Lock:
    tau: float
    h0: float
    pre: float
    post: float


def mm_lock(pulse_t, pulse_v, ui, steps=129):
    """Phase where h(tau - ui) equals h(tau + ui), within half a UI of the peak.

    pre is h(tau - ui), one UI before the sampling instant, and post is
    h(tau + ui). The balance h(tau + ui) - h(tau - ui) is scanned on `steps`
    points and its zero crossing nearest the peak is refined linearly.
    """
    pulse_t = np.asarray(pulse_t, dtype=float)
    pulse_v = np.asarray(pulse_v, dtype=float)
    if ui <= 0:
        raise ValueError(f"mm_lock: ui must be positive, got {ui}")
    if steps < 3:
        raise ValueError(f"mm_lock: steps must be at least 3, got {steps}")
    if pulse_t.ndim != 1 or pulse_t.shape != pulse_v.shape or pulse_t.size < 2:
        raise ValueError(f"mm_lock: pulse_t and pulse_v must be matching 1-D arrays, got {pulse_t.shape} and {pulse_v.shape}")
    peak_index = int(np.argmax(pulse_v))
    if pulse_v[peak_index] <= 0:
        raise ValueError("mm_lock: the pulse response has no positive main cursor")

    peak = pulse_t[peak_index]
    if peak - 1.5 * ui < pulse_t[0] or peak + 1.5 * ui > pulse_t[-1]:
        raise ValueError(f"mm_lock: the pulse needs 1.5 UI of data either side of its peak at {peak:g} s")

    def balance(tau):
        return sample(pulse_t, pulse_v, tau + ui) - sample(pulse_t, pulse_v, tau - ui)

    taus = peak + np.linspace(-0.5, 0.5, steps) * ui
    differences = balance(taus)

    # balance falls with tau on a normal pulse, so a lock is a fall through zero
    before, after = differences[:-1], differences[1:]
    crossings = np.flatnonzero(((before > 0) & (after <= 0)) | ((before >= 0) & (after < 0)))
    if crossings.size == 0:
        raise ValueError("mm_lock: pre- and post-cursor never balance within half a UI of the peak")

    candidates = []
    for index in crossings:
        fraction = differences[index] / (differences[index] - differences[index + 1])
        candidates.append(taus[index] + fraction * (taus[index + 1] - taus[index]))
    tau = min(candidates, key=lambda candidate: abs(candidate - peak))

    h0, pre, post = sample(pulse_t, pulse_v, [tau, tau - ui, tau + ui])
    return Lock(float(tau), float(h0), float(pre), float(post))
