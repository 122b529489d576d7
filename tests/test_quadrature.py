"""I/Q phase error and duty tests"""

import numpy as np
import pytest

from conftest import clock, write_wrdata
from qpll import measure, quadrature
from qpll.measure import MeasureError

F = 6.4e9
WINDOWS = [(8e-9, 10e-9), (10e-9, 12e-9)]


def pair(lag_deg=90.0, duty_i=50.0, duty_q=50.0, late_lag_deg=None, stop=12e-9, frequency=F):
    """I and Q from 4 ns, Q lagging by lag_deg, and by late_lag_deg after 10 ns where given."""
    t = np.arange(4e-9, stop + 0.5e-12, 1e-12)
    lag = np.where(t < 10e-9, lag_deg, lag_deg if late_lag_deg is None else late_lag_deg)
    return t, clock(t, frequency, 0.0, duty_i), clock(t, frequency, lag / 360 / frequency, duty_q)


@pytest.mark.parametrize("lag, error", [(90.0, 0.0), (86.0, 4.0), (94.0, 4.0), (-90.0, 180.0), (0.0, 90.0),
                                        (180.0, 90.0), (-170.0, 100.0), (-100.0, 170.0)])
def test_lag_error_is_the_distance_from_90_degrees(lag, error):
    assert quadrature.lag_error_deg(lag) == pytest.approx(error, abs=1e-9)


def test_known_lag_and_duty():
    found = quadrature.iq_figures(*pair(lag_deg=87.0, duty_i=48.5, duty_q=51.0), WINDOWS)
    assert found["lags"] == pytest.approx([87.0, 87.0], abs=0.02)
    assert found["phase_error_deg"] == pytest.approx(3.0, abs=0.02)
    assert found["duty_i"] == pytest.approx(48.5, abs=0.01)
    assert found["duty_q"] == pytest.approx(51.0, abs=0.01)


@pytest.mark.parametrize("lag", [85.0, 95.0])
def test_phase_error_whether_i_or_q_is_late(lag):
    assert quadrature.iq_figures(*pair(lag_deg=lag), WINDOWS)["phase_error_deg"] == pytest.approx(5.0, abs=0.02)


def test_q_leading_is_the_largest_error():
    found = quadrature.iq_figures(*pair(lag_deg=-90.0), WINDOWS)
    assert found["phase_error_deg"] == pytest.approx(180.0, abs=0.02)


@pytest.mark.parametrize("early, late", [(92.0, 85.0), (85.0, 92.0)])
def test_worst_window_first_or_last(early, late):
    found = quadrature.iq_figures(*pair(lag_deg=early, late_lag_deg=late), WINDOWS)
    assert found["lags"] == pytest.approx([early, late], abs=0.02)
    assert found["phase_error_deg"] == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("duty_i, duty_q", [(47.0, 52.5), (52.5, 47.0)])
def test_duty_range_whether_i_or_q_is_low(duty_i, duty_q):
    found = quadrature.iq_figures(*pair(duty_i=duty_i, duty_q=duty_q), WINDOWS)
    assert found["duty_min_pct"] == pytest.approx(47.0, abs=0.01)
    assert found["duty_max_pct"] == pytest.approx(52.5, abs=0.01)


def test_uncovered_window_or_flat_signal_fails():
    with pytest.raises(MeasureError):
        quadrature.iq_figures(*pair(stop=11e-9), WINDOWS)
    t, i, q = pair()
    with pytest.raises(MeasureError):
        quadrature.iq_figures(t, i, np.zeros_like(q), WINDOWS)
    i[3000] = np.nan
    with pytest.raises(MeasureError):
        quadrature.iq_figures(t, i, q, WINDOWS)


SEARCH = "code vctrl frequency\n9 0.6 6.45e9\n10 0.6 6.37e9\n10 0.7 6.41e9\n"


def iq_file(folder, frequency=F, vctrl=0.675, search=SEARCH, tank_swing=1.0, **options):
    options.setdefault("stop", 13e-9)
    t, i, q = pair(frequency=frequency, **options)
    level = np.full_like(t, vctrl)
    write_wrdata(folder / "iq.txt", {"time": t, "i_diff": i, "q_diff": q, "osc_i": tank_swing * i,
                                     "osc_q": tank_swing * q, "vctrl_level": level})
    if search is not None:
        (folder / "iq_search.txt").write_text(search)


def test_post_prints_known_figures(tmp_path, run_post):
    iq_file(tmp_path, lag_deg=93.0, duty_q=52.0)
    done = run_post("iq_post.py", tmp_path)
    assert done.returncode == 0
    assert measure.value(done.stdout, "phase_error_deg") == pytest.approx(3.0, abs=0.02)
    assert measure.value(done.stdout, "duty_min_pct") == pytest.approx(50.0, abs=0.01)
    assert measure.value(done.stdout, "duty_max_pct") == pytest.approx(52.0, abs=0.01)
    assert measure.value(done.stdout, "band") == 10
    assert measure.value(done.stdout, "vctrl_v") == pytest.approx(0.675, abs=1e-4)
    assert measure.value(done.stdout, "kvco_mhz_per_v") == pytest.approx(400.0, abs=0.1)
    assert measure.value(done.stdout, "frequency_ghz") == pytest.approx(6.4, abs=1e-3)


def test_post_reads_a_run_stopped_at_7_5_ns(tmp_path, run_post):
    iq_file(tmp_path, lag_deg=93.0, stop=7.5e-9)
    done = run_post("iq_post.py", tmp_path)
    assert done.returncode == 0
    assert "4.5 to 6 ns" in done.stdout
    assert measure.value(done.stdout, "phase_error_deg") == pytest.approx(3.0, abs=0.02)
    iq_file(tmp_path, stop=9e-9)
    assert run_post("iq_post.py", tmp_path).returncode != 0


def test_post_fails_on_a_missing_garbled_or_short_file(tmp_path, run_post):
    assert run_post("iq_post.py", tmp_path).returncode != 0
    iq_file(tmp_path, stop=12.5e-9)
    assert run_post("iq_post.py", tmp_path).returncode != 0
    t, i, q = pair()
    write_wrdata(tmp_path / "iq.txt", {"time": t, "i_diff": i, "q_diff": q, "osc_i": i})
    done = run_post("iq_post.py", tmp_path)
    assert done.returncode != 0
    assert "phase_error_deg" not in done.stdout


@pytest.mark.parametrize("options", [
    {"search": None},
    {"search": "code vctrl frequency\n10 0.6 6.37e9\n"},
    {"search": "code vctrl frequency\n10 0.6 6.37e9\n10 0.7 garbled\n"},
    {"vctrl": 0.6},
    {"frequency": 6.6e9},
    {"frequency": 6.2e9},
    {"tank_swing": 0.01},
])
def test_post_fails_on_a_bad_search_or_a_run_off_6_4_ghz(tmp_path, run_post, options):
    iq_file(tmp_path, **options)
    done = run_post("iq_post.py", tmp_path)
    assert done.returncode != 0
    assert "phase_error_deg" not in done.stdout


def test_window_swings_are_half_the_peak_to_peak():
    t, i, _ = pair()
    swings = quadrature.window_swings(t, 0.3 * i, WINDOWS)
    assert swings == pytest.approx([0.3, 0.3], abs=1e-3)
    with pytest.raises(MeasureError):
        quadrature.window_swings(t, i, [(12e-9, 14e-9)])
