"""The lvl_spread bench's reading of its runs: step, offset and their spread over seeds."""

import numpy as np
import pytest

from annexq import lvlspread, spice
from annexq.samplerbench import BenchError, read_cells


def found(low, zero, high, gain):
    return {"th_m48_mv": low, "th_p0_mv": zero, "th_p48_mv": high, "gain_p0": gain}


def test_step_is_the_rise_over_96_codes_at_the_line():
    figures = lvlspread.seed_figures(found(-290.0, 2.0, 314.0, 0.85), 1)
    assert figures["step"] == pytest.approx(0.604 / 96 * 0.85)
    assert figures["offset"] == pytest.approx(2e-3 * 0.85)
    assert figures["thresholds"] == {-48: pytest.approx(-0.290), 0: pytest.approx(0.002), 48: pytest.approx(0.314)}


@pytest.mark.parametrize("values", [found(290.0, 2.0, -314.0, 0.85), found(-290.0, 99000.0, 314.0, 0.85),
                                    found(-290.0, 2.0, 314.0, 0.0)])
def test_a_failed_or_backward_sweep_fails(values):
    with pytest.raises(BenchError):
        lvlspread.seed_figures(values, 3)


def test_a_missing_figure_fails():
    values = found(-290.0, 2.0, 314.0, 0.85)
    del values["gain_p0"]
    with pytest.raises(BenchError):
        lvlspread.seed_figures(values, 2)


@pytest.mark.parametrize("steps", [(4e-3, 5e-3), (5e-3, 4e-3)])
def test_summary_gives_mean_sigma_and_both_extremes(steps):
    results = [{"step": step, "offset": offset} for step, offset in zip(steps, (-3e-3, 5e-3))]
    figures = lvlspread.summary(results)
    assert figures["step_mean_mv"] == pytest.approx(4.5)
    assert figures["step_sigma_mv"] == pytest.approx(np.sqrt(0.5))
    assert figures["step_sigma_pct"] == pytest.approx(100 * np.sqrt(0.5) / 4.5)
    assert figures["step_low_pct"] == pytest.approx(-100 / 9)
    assert figures["step_high_pct"] == pytest.approx(100 / 9)
    assert figures["offset_mean_mv"] == pytest.approx(1.0)
    assert figures["offset_sigma_mv"] == pytest.approx(np.sqrt(32))
    with pytest.raises(BenchError):
        lvlspread.summary(results[:1])


def test_the_codes_reach_the_pins_with_d6_set_for_a_positive_code():
    text = "\n".join(lvlspread.control_lines(0.7))
    top = text.split("dc vdif")[2]
    bottom = text.split("dc vdif")[0]
    # 48 is 110000
    assert "alter vd6 dc = 0.7" in top and "alter vd5 dc = 0.7" in top and "alter vd4 dc = 0.7" in top
    assert all(f"alter vd{bit} dc = 0\n" in top for bit in range(4))
    assert "alter vd6 dc = 0\n" in bottom and "alter vd5 dc = 0.7" in bottom and "alter vd3 dc = 0\n" in bottom


def test_every_transistor_of_one_rx_lvl_is_seeded():
    elements = lvlspread.lvl_elements(read_cells((spice.CIRCUITS / "rx_lvl.sp").read_text()))
    deck = lvlspread.deck_text("header.spice", elements, 4, 0.7)
    devices = [line for line in deck.splitlines() if line.startswith("N")]
    assert len(devices) > 100
    assert all("delvtrand=" in line for line in devices)
    assert deck == lvlspread.deck_text("header.spice", elements, 4, 0.7)
    assert deck != lvlspread.deck_text("header.spice", elements, 5, 0.7)
