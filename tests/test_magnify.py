"""Magnification step: brackets from the scan and flips from the searches"""

import pytest

from qpll import magnify
from qpll.measure import MeasureError

PERIOD = 156.25e-12


def values(level):
    """A latch difference read at eight times, growing and then held at the rail."""
    return [max(-1.2, min(1.2, level * 4 ** step)) for step in range(8)]


def test_brackets_name_the_rising_and_falling_crossings():
    scan = [(index * PERIOD / 4, values(sign)) for index, sign in enumerate((1, -1, -1, 1))]
    found = magnify.brackets(scan, PERIOD)
    assert found["rise"][2] == 1 and found["fall"][2] == 0
    assert found["rise"][0] == pytest.approx(-magnify.BRACKET_MARGIN)
    assert found["fall"][0] == pytest.approx(2 * PERIOD / 4 - magnify.BRACKET_MARGIN)


def test_scan_without_both_crossings_fails():
    with pytest.raises(MeasureError):
        magnify.brackets([(index * PERIOD / 4, values(1)) for index in range(4)], PERIOD)


def test_flip_lies_on_the_line_through_runs_in_proportion():
    flip = 40e-12
    runs = [(delay, values(0.02e12 * (flip - delay))) for delay in (30e-12, 38e-12, 41e-12, 39.5e-12)]
    index = magnify.read_time([runs])
    assert magnify.flip(runs, index) == pytest.approx(flip, abs=1e-15)


def test_no_read_in_proportion_fails():
    runs = [(30e-12, [1.2] * 8), (50e-12, [-1.2] * 8)]
    with pytest.raises(MeasureError):
        magnify.read_time([runs])


def test_table_error_is_small_at_a_fitting_corner():
    import gain_table
    gain, ghz = gain_table.CORNERS["typical"]
    found = magnify.table_error([value * 1e9 for value in ghz], gain)
    assert found["table_error_pct"] < 1.0
    assert found["table_gain_0"] == pytest.approx(gain, rel=0.01)
