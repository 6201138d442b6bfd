from pathlib import Path

import numpy as np
import pytest

from annexq.waves import read_wrdata, sample

CASES = Path(__file__).parent / "cases"
NAMES = ["v(t2)", "v(t1)"]


def test_singlescale_with_names():
    time, vectors = read_wrdata(CASES / "wave_singlescale.txt", NAMES)
    assert time == pytest.approx([0, 1e-12, 2e-12])
    assert vectors["v(t1)"] == pytest.approx([0.24, 0.241, 0.242])


def test_time_value_pairs():
    time, vectors = read_wrdata(CASES / "wave_pairs.txt", NAMES, singlescale=False)
    assert vectors["v(t2)"] == pytest.approx([0.25, 0.251, 0.252])
    assert vectors["v(t1)"] == pytest.approx([0.24, 0.241, 0.242])

    # a single-scale file read as pairs has the wrong width
    with pytest.raises(ValueError, match=r"wave_singlescale\.txt:1: expected 4 columns"):
        read_wrdata(CASES / "wave_singlescale.txt", NAMES, singlescale=False)


@pytest.mark.parametrize("name, message", [
    ("wave_short_row.txt", r"wave_short_row\.txt:3: expected 3 columns"),
    ("wave_backwards.txt", r"wave_backwards\.txt:3: time does not increase"),
    ("wave_garbled.txt", r"wave_garbled\.txt:2: not a number"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, NAMES)


def test_missing_wrong_header_and_too_few_rows(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothing.txt"):
        read_wrdata(tmp_path / "nothing.txt", NAMES)
    with pytest.raises(ValueError, match="header names"):
        read_wrdata(CASES / "wave_singlescale.txt", ["v(t2)", "v(t0)"])

    path = tmp_path / "one.txt"
    path.write_text("0 0.1 0.2\n")
    with pytest.raises(ValueError, match="at least two rows"):
        read_wrdata(path, NAMES)

    path.write_text("0 0.1 0 0.2\n1e-12 0.1 2e-12 0.2\n")
    with pytest.raises(ValueError, match=r"one\.txt:2: time column of v\(t1\)"):
        read_wrdata(path, NAMES, singlescale=False)


def test_sample_interpolates_inside_only():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert sample(t, v, [0.5, 2.0, 3.0]) == pytest.approx([1.0, 0.0, -2.0])
    with pytest.raises(ValueError, match="outside the data"):
        sample(t, v, [3.5])
    with pytest.raises(ValueError, match="outside the data"):
        sample(t, v, [-0.1])
