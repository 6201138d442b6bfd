from pathlib import Path

import numpy as np
import pytest

from annexq.pwl import read_pwl, write_pwl
from annexq.waves import sample

CASES = Path(__file__).parent / "cases"
UI = 62.5e-12
EDGE = 15e-12


def test_round_trip_with_lead(tmp_path):
    path = tmp_path / "data.pwl"
    end = write_pwl(path, [0.3, -0.1], UI, EDGE, start=1e-9, lead=[-0.3])
    assert end == pytest.approx(1e-9 + 3 * UI)

    t, v = read_pwl(path)
    assert t[0] == pytest.approx(1e-9) and t[-1] == pytest.approx(end)
    assert np.all(np.diff(t) > 0)

    # flat parts, then edges starting at each boundary
    centre = 1e-9 + EDGE + (UI - EDGE) / 2 + UI * np.arange(3)
    assert sample(t, v, centre) == pytest.approx([-0.3, 0.3, -0.1])
    assert sample(t, v, [1e-9 + UI, 1e-9 + UI + EDGE / 2, 1e-9 + UI + EDGE]) == pytest.approx([-0.3, 0.0, 0.3])


def test_bad_arguments(tmp_path):
    with pytest.raises(ValueError, match="edge"):
        write_pwl(tmp_path / "a.pwl", [1, 0], UI, UI)
    with pytest.raises(ValueError, match="nothing to write"):
        write_pwl(tmp_path / "b.pwl", [], UI, EDGE)


def test_garbled_pattern_file_names_line():
    with pytest.raises(ValueError, match=r"garbled_pattern\.pwl:4: not a number"):
        read_pwl(CASES / "garbled_pattern.pwl")


def test_missing_and_short_files(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing.pwl"):
        read_pwl(tmp_path / "missing.pwl")

    path = tmp_path / "three.pwl"
    path.write_text("0 0\n1e-12 0.1 0.2\n")
    with pytest.raises(ValueError, match=r"three\.pwl:2: expected a time and a value"):
        read_pwl(path)

    path.write_text("0 0\n2e-12 0.1\n1e-12 0.2\n")
    with pytest.raises(ValueError, match=r"three\.pwl:3: time"):
        read_pwl(path)

    path.write_text("\n0 0\n")
    with pytest.raises(ValueError, match="at least two points"):
        read_pwl(path)
