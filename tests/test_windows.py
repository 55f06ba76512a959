import os

import pytest

from ctdsm_meas import charge

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "core_windows.txt")

# The case holds 12 cycles of 31.25 ns at a delay of 0.1 period. Each change
# cycle opens path 1 at 1.5 ns and path 2 at 1.9 ns, and keeps each window open
# for the DAC delay plus 0.4 ns (path 1, rising), 0.6 ns (path 1, falling),
# -0.1 ns (path 2, rising) or 0.1 ns (path 2, falling). Cycles without a change
# hold one line low until CLK falls, which must not count.


def figures(waves=None):
    return charge.window_figures(waves or charge.read_wrdata(CASE), start=2)


def test_window_lengths_and_excess():
    found = figures()
    assert found["dac_delay_ns"] == pytest.approx(3.125, abs=0.01)
    assert found["window1_rise_excess_ns"] == pytest.approx(0.4, abs=0.01)
    assert found["window1_fall_excess_ns"] == pytest.approx(0.6, abs=0.01)
    assert found["window2_rise_excess_ns"] == pytest.approx(-0.1, abs=0.01)
    assert found["window2_fall_excess_ns"] == pytest.approx(0.1, abs=0.01)
    assert found["window1_ns"] == pytest.approx(3.125 + found["window1_excess_ns"], abs=0.01)


def test_missing_line_fails():
    waves = charge.read_wrdata(CASE)
    del waves["chn2"]
    with pytest.raises(charge.MeasurementError, match="column chn2 is missing"):
        figures(waves)


def test_flat_line_fails():
    waves = charge.read_wrdata(CASE)
    waves["chp1"] = waves["chp1"] * 0 + 1.8
    with pytest.raises(charge.MeasurementError, match="path 1 has no whole window on chp1"):
        figures(waves)


def test_missing_dac_edge_fails():
    waves = charge.read_wrdata(CASE)
    waves["dac_edge"] = waves["dac_edge"] * 0
    with pytest.raises(charge.MeasurementError, match="no DAC edge"):
        figures(waves)
