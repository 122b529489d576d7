"""Divider ratio, retiming margin and supply average tests"""

import numpy as np
import pytest

from conftest import clock, write_wrdata
from qpll import lock, measure
from qpll.measure import MeasureError

PERIOD = 5e-9
START = 6e-9


def divided(ratio=32, stop=26e-9, last=None, offset=40e-12):
    """Edges of a fast clock and of a slow one that rises offset after every ratio-th fast edge, until last."""
    fast = np.arange(START, stop, PERIOD / ratio)
    slow = np.arange(offset, stop, PERIOD)
    slow = slow[(slow >= START) & (slow <= (stop if last is None else last))]
    return slow, fast


def test_steady_division():
    assert lock.division_ratio(*divided(32)) == 32
    assert lock.division_ratio(*divided(2)) == 2


def test_one_odd_period_is_no_ratio():
    slow, fast = divided(32)
    assert lock.division_ratio(slow, np.delete(fast, 50)) == 0
    assert lock.division_ratio(slow, np.sort(np.append(fast, fast[90] + 1e-12))) == 0


def test_divider_that_stops_early_is_no_ratio():
    # Three edges still give two clean periods, which the count between edges alone would pass
    slow, fast = divided(32, last=21e-9)
    assert len(slow) == 3
    assert np.all(lock.cycles_per_period(slow, fast) == 32)
    assert lock.division_ratio(slow, fast) == 0


def test_divider_that_starts_late_is_no_ratio():
    slow, fast = divided(32)
    fast = np.concatenate([np.arange(0.5e-9, START, PERIOD / 32), fast])
    assert lock.division_ratio(slow, fast) == 0


def test_too_few_or_garbled_edges():
    slow, fast = divided(32, last=16e-9)
    assert lock.division_ratio(slow, fast) == 0
    slow, fast = divided(32)
    with pytest.raises(MeasureError):
        lock.division_ratio(slow[::-1], fast)


def clocked(data_delay, clock_period=625e-12, data_period=5e-9, stop=20e-9):
    t = np.arange(0.0, stop, 0.5e-12)
    return t, clock(t, 1 / clock_period, 0.0, middle=0.6, amplitude=0.6), clock(t, 1 / data_period, data_delay, middle=0.6, amplitude=0.6)


@pytest.mark.parametrize("delay", [100e-12, 500e-12])
def test_retime_margin_either_side(delay):
    hold, setup = measure.retime_margin(*clocked(delay), 0.6, START)
    assert hold == pytest.approx(delay, abs=0.5e-12)
    assert setup == pytest.approx(625e-12 - delay, abs=0.5e-12)


def test_retime_margin_counts_falling_data_edges():
    # Data high for 2.25 ns puts its falling edge 50 ps after a clock edge, its rising edge 300 ps after
    t = np.arange(0.0, 20e-9, 0.5e-12)
    data = clock(t, 200e6, 300e-12, duty_pct=45.0, middle=0.6, amplitude=0.6)
    hold, setup = measure.retime_margin(t, clock(t, 1.6e9, 0.0, middle=0.6, amplitude=0.6), data, 0.6, START)
    assert hold == pytest.approx(50e-12, abs=0.5e-12)
    assert setup == pytest.approx(325e-12, abs=0.5e-12)


def test_retime_margin_needs_edges():
    t, clock_wave, data = clocked(100e-12)
    with pytest.raises(MeasureError):
        measure.retime_margin(t, np.full_like(t, 1.2), data, 0.6, START)
    with pytest.raises(MeasureError):
        measure.retime_margin(t, clock_wave, np.zeros_like(t), 0.6, START)


def test_time_average():
    t = np.linspace(0.0, 10e-9, 2001)
    assert measure.time_average(t, 0.3 + np.sin(2 * np.pi * 1e9 * t), 2e-9, 7e-9) == pytest.approx(0.3, abs=1e-4)
    assert measure.time_average(t, -2e-3 * np.ones_like(t), 0.0, 10e-9) == pytest.approx(-2e-3, rel=1e-12)


def test_time_average_weighs_by_time_not_by_sample():
    # A ramp sampled ten times denser over its first half still averages to its middle
    t = np.concatenate([np.linspace(0.0, 1e-9, 1001), np.linspace(1e-9, 2e-9, 101)[1:]])
    assert measure.time_average(t, 1e9 * t, 0.0, 2e-9) == pytest.approx(1.0, rel=1e-9)


def test_time_average_fails_on_too_few_or_bad_samples():
    t = np.linspace(0.0, 10e-9, 2001)
    with pytest.raises(MeasureError):
        measure.time_average(t, t, 7e-9, 2e-9)
    v = np.ones_like(t)
    v[500] = np.nan
    with pytest.raises(MeasureError):
        measure.time_average(t, v, 0.0, 10e-9)


def divider_file(path, fb_stop=None, current=-2.5e-3):
    """A divider bench record: 32 tank cycles a fb period, retiming edges 100 ps and 200 ps after their clocks."""
    t = np.arange(0.0, 26e-9 + 1e-12, 2.5e-12)
    rail = np.full_like(t, 1.2)
    tank = clock(t, 6.4e9, amplitude=0.4)
    fast = clock(t, 8e9, amplitude=0.4)
    quad = clock(t, 4e9, amplitude=0.12)
    fb = clock(t, 200e6, 40e-12, middle=0.6, amplitude=0.6)
    if fb_stop is not None:
        fb[t > fb_stop] = 1.2
    midf = clock(t, 4e9, 20e-12, amplitude=0.3)
    write_wrdata(path, {
        "time": t, "v(vdd)": rail, "v(tank_p)": 0.6 + tank / 2, "v(tank_n)": 0.6 - tank / 2,
        "v(mid_p)": 0.9 + tank / 4, "v(mid_n)": 0.9 - tank / 4, "v(fb)": fb,
        "v(xdiv16.q1)": clock(t, 1.6e9, middle=0.6, amplitude=0.6),
        "v(xdiv16.q4)": clock(t, 200e6, 100e-12, middle=0.6, amplitude=0.6),
        "v(xdiv16.rck)": clock(t, 3.2e9, middle=0.6, amplitude=0.6),
        "v(xdiv16.ra)": clock(t, 200e6, 200e-12, middle=0.6, amplitude=0.6),
        "i(vdiv)": np.full_like(t, current), "v(fast_p)": 0.6 + fast / 2, "v(fast_n)": 0.6 - fast / 2,
        "v(midf_p)": 0.9 + midf / 2, "v(midf_n)": 0.9 - midf / 2,
        "v(quad_p)": 1.02 + quad / 2, "v(quad_n)": 1.02 - quad / 2,
        "v(fbq)": clock(t, 250e6, 30e-12, middle=0.6, amplitude=0.6),
    })


def test_post_prints_known_figures(tmp_path, run_post):
    divider_file(tmp_path / "divider.txt")
    done = run_post("divider_post.py", tmp_path)
    assert done.returncode == 0
    assert measure.value(done.stdout, "ratio") == 32
    assert measure.value(done.stdout, "retime_margin_ps") == pytest.approx(100.0, abs=0.5)
    assert measure.value(done.stdout, "toggle_8ghz") == 1
    assert measure.value(done.stdout, "div16_fmax_ok") == 1
    assert measure.value(done.stdout, "power_mw") == pytest.approx(3.0, rel=1e-3)


def test_post_fails_when_fb_stops_or_input_is_missing(tmp_path, run_post):
    divider_file(tmp_path / "divider.txt", fb_stop=21e-9)
    done = run_post("divider_post.py", tmp_path)
    assert done.returncode != 0
    assert "ratio" not in done.stdout
    divider_file(tmp_path / "divider.txt", current=2.5e-3)
    assert run_post("divider_post.py", tmp_path).returncode != 0
    (tmp_path / "divider.txt").unlink()
    assert run_post("divider_post.py", tmp_path).returncode != 0
