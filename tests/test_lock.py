import numpy as np
import pytest

from annexq.lock import mm_lock

UI = 62.5e-12
PEAK = 200e-12
TIME = np.arange(0.0, 500e-12, 0.25e-12)


def pulse(pre=0.0, post=0.0):
    """Gaussian main cursor with bumps one UI before and after it."""
    def bump(centre):
        return np.exp(-0.5 * ((TIME - centre) / (0.4 * UI)) ** 2)

    return 0.2 * bump(PEAK) + pre * bump(PEAK - UI) + post * bump(PEAK + UI)


def test_symmetric_pulse_locks_at_peak():
    lock = mm_lock(TIME, pulse(), UI)
    assert lock.tau == pytest.approx(PEAK, abs=1e-3 * UI)
    assert lock.h0 == pytest.approx(0.2, rel=1e-3)
    assert lock.pre == pytest.approx(lock.post)


@pytest.mark.parametrize("pre, post, direction", [
    (0.0, 0.04, +1),
    (0.04, 0.0, -1),
    (0.0, -0.04, -1),
    (-0.04, 0.0, +1),
    (0.02, 0.05, +1),
    (0.05, 0.02, -1),
])
def test_unequal_cursors_move_lock(pre, post, direction):
    lock = mm_lock(TIME, pulse(pre, post), UI)
    assert direction * (lock.tau - PEAK) > 0.02 * UI
    assert abs(lock.tau - PEAK) < 0.5 * UI
    assert lock.pre == pytest.approx(lock.post, abs=1e-4)
    assert lock.h0 > 0.15


def test_flipped_sign_mirrors_lock():
    later = mm_lock(TIME, pulse(0.0, 0.04), UI).tau - PEAK
    earlier = mm_lock(TIME, pulse(0.0, -0.04), UI).tau - PEAK
    assert later > 0 > earlier


def test_bad_pulses_fail():
    with pytest.raises(ValueError, match="positive main cursor"):
        mm_lock(TIME, -pulse(), UI)
    with pytest.raises(ValueError, match="1.5 UI"):
        mm_lock(TIME[:600], pulse()[:600], UI)
    with pytest.raises(ValueError, match="matching"):
        mm_lock(TIME, pulse()[:-1], UI)
