import pytest

from annexq import spice


def test_header_comes_only_from_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError, match="signoff sim"):
        spice.signoff_header()

    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert spice.signoff_header() == header
    assert spice.signoff_header("ss") == header
    with pytest.raises(spice.SpiceError, match="runs this at ss"):
        spice.signoff_header("tt")


def test_figures_read_name_equals_number():
    found = spice.figures("loss_long_db = -8.02\nnot a figure\n  Gain = 3e-3  \nx = nan\n")
    assert found == {"loss_long_db": -8.02, "gain": 3e-3}
