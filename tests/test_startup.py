"""Start-up sense tests"""

import numpy as np
import pytest

from conftest import clock, write_wrdata
from qpll import measure, quadrature
from qpll.measure import MeasureError

F = 6.6e9
START = 12.5e-9
CASES = [(code, sense) for code in (0, 7, 15) for sense in (0, 1)]


def start(lag_deg=90.0, dead=False):
    t = np.arange(12e-9, 16e-9 + 0.5e-12, 1e-12)
    i = clock(t, F, 0.0, amplitude=0.4)
    q = clock(t, F, lag_deg / 360 / F, amplitude=0.4)
    return (t, 1e-4 * np.sin(1e8 * t), 1e-4 * np.cos(1e8 * t)) if dead else (t, i, q)


@pytest.mark.parametrize("lag", [90.0, 75.0, -90.0])
def test_start_lag_has_its_sign(lag):
    assert quadrature.start_lag_deg(*start(lag), START) == pytest.approx(lag, abs=0.02)


def test_dead_oscillator_is_a_failed_start():
    assert quadrature.start_lag_deg(*start(dead=True), START) is None
    found = quadrature.startup_verdict([90.0] * 5 + [None])
    assert found == {"q_lags_all": 0, "worst_lag_error_deg": 360.0}


def test_garbled_waveform_fails_rather_than_counting_as_dead():
    t, i, q = start()
    q[100] = np.nan
    with pytest.raises(MeasureError):
        quadrature.start_lag_deg(t, i, q, START)
    with pytest.raises(MeasureError):
        quadrature.start_lag_deg(t[::-1], i, q, START)


def test_all_starts_lagging():
    found = quadrature.startup_verdict([89.0, 90.5, 92.0, 88.0, 90.0, 91.0])
    assert found["q_lags_all"] == 1
    assert found["worst_lag_error_deg"] == pytest.approx(2.0)


@pytest.mark.parametrize("position", [0, 5])
@pytest.mark.parametrize("lag, error, verdict", [(-90.0, 180.0, 0), (125.0, 35.0, 0), (55.0, 35.0, 0),
                                                 (115.0, 25.0, 1), (65.0, 25.0, 1)])
def test_worst_start_first_or_last(position, lag, error, verdict):
    lags = [90.0, 91.0, 89.0, 90.0, 92.0, 90.0]
    lags[position] = lag
    found = quadrature.startup_verdict(lags)
    assert found["q_lags_all"] == verdict
    assert found["worst_lag_error_deg"] == pytest.approx(error)


def test_no_cases_fail():
    with pytest.raises(MeasureError):
        quadrature.startup_verdict([])


def start_files(folder, lags=None, dead=None, skip=None):
    lags = lags or {}
    for case in CASES:
        if case != skip:
            t, i, q = start(lags.get(case, 90.0), case == dead)
            write_wrdata(folder / f"startup_{case[0]}_{case[1]}.txt", {"time": t, "i_diff": i, "q_diff": q})


def test_post_prints_the_verdict(tmp_path, run_post):
    start_files(tmp_path, lags={(7, 1): 96.0})
    done = run_post("startup_post.py", tmp_path)
    assert done.returncode == 0
    assert measure.value(done.stdout, "q_lags_all") == 1
    assert measure.value(done.stdout, "worst_lag_error_deg") == pytest.approx(6.0, abs=0.02)

    start_files(tmp_path, lags={(0, 0): -90.0})
    done = run_post("startup_post.py", tmp_path)
    assert measure.value(done.stdout, "q_lags_all") == 0
    assert measure.value(done.stdout, "worst_lag_error_deg") == pytest.approx(180.0, abs=0.02)

    start_files(tmp_path, dead=(15, 1))
    done = run_post("startup_post.py", tmp_path)
    assert measure.value(done.stdout, "q_lags_all") == 0


def test_post_reads_runs_stopped_at_10_ns(tmp_path, run_post):
    t = np.arange(6e-9, 10e-9 + 0.5e-12, 1e-12)
    for case in CASES:
        lag = 96.0 if case == (7, 1) else 90.0
        write_wrdata(tmp_path / f"startup_{case[0]}_{case[1]}.txt",
                     {"time": t, "i_diff": clock(t, F, 0.0, amplitude=0.4), "q_diff": clock(t, F, lag / 360 / F, amplitude=0.4)})
    done = run_post("startup_post.py", tmp_path)
    assert done.returncode == 0
    assert "from 6.5 ns" in done.stdout
    assert measure.value(done.stdout, "q_lags_all") == 1
    assert measure.value(done.stdout, "worst_lag_error_deg") == pytest.approx(6.0, abs=0.02)


def test_post_fails_on_a_missing_or_short_file(tmp_path, run_post):
    start_files(tmp_path, skip=(15, 0))
    done = run_post("startup_post.py", tmp_path)
    assert done.returncode != 0
    assert "q_lags_all" not in done.stdout
    t, i, q = start()
    keep = t < 15e-9
    write_wrdata(tmp_path / "startup_15_0.txt", {"time": t[keep], "i_diff": i[keep], "q_diff": q[keep]})
    assert run_post("startup_post.py", tmp_path).returncode != 0


def test_start_that_has_not_built_up_is_a_failed_start():
    t, i, q = start()
    assert quadrature.start_lag_deg(t, i, q, START, least_swing=0.1) == pytest.approx(90.0, abs=0.02)
    assert quadrature.start_lag_deg(t, 0.05 * i, 0.05 * q, START, least_swing=0.1) is None
    assert quadrature.start_lag_deg(t, i, 0.05 * q, START, least_swing=0.1) is None
