import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from frontend import FrontEnd  # noqa: E402


@pytest.mark.parametrize("before, after", [(-200.0, 1500.0), (1500.0, -200.0)])
def test_a_new_frequency_keeps_the_phase_and_takes_the_new_slope(before, after):
    front = FrontEnd(seed=1, ppm=before)
    front.sample = 32_000
    _, old = front.phase(2)
    front.change_ppm(after)
    _, new = front.phase(2)
    assert new[0] == pytest.approx(old[0], abs=1e-12)
    assert new[1] - new[0] == pytest.approx(-after * 1e-6, rel=1e-9)


def test_jitter_starts_at_zero_with_its_amplitude_and_period():
    front = FrontEnd(seed=1)
    front.sample = 1000
    front.start_jitter(1.0, 500)
    n, theta = front.phase(32 * 500)
    assert theta[0] == pytest.approx(0.0, abs=1e-12)
    # a period of 500 words, 0.5 UI at a quarter of it, later sampling phase against earlier data
    assert theta[32 * 125] == pytest.approx(-0.5, abs=1e-6)
    assert np.ptp(theta) == pytest.approx(1.0, rel=1e-3)
    before = FrontEnd(seed=1)
    before.sample = 0
    _, early = before.phase(10)
    assert np.all(early == 0)
