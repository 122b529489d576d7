"""Lock rule tests"""

import numpy as np
import pytest

from qpll import lock
from qpll.measure import MeasureError

PERIOD = 5e-9


def edges(count=120, error=None, vco_per_period=32):
    ref = 1e-9 + PERIOD * np.arange(count)
    shift = np.zeros(count) if error is None else np.asarray(error)
    fb = ref + shift
    vco = np.concatenate([start + PERIOD * (np.arange(vco_per_period) + 0.3) / vco_per_period for start in ref])
    return ref, fb, vco


def test_steady_loop_is_locked():
    result = lock.verdict(*edges(error=np.full(120, 3e-12)))
    assert result["locked"] == 1
    assert result["phase_error_ps"] == pytest.approx(3.0, abs=1e-6)
    assert result["count_min"] == result["count_max"] == 32


def test_phase_error_sign_follows_the_feedback():
    ref, fb, _ = edges(error=np.full(120, 20e-12))
    assert np.all(lock.phase_errors(ref, fb)[1] > 0)
    ref, fb, _ = edges(error=np.full(120, -20e-12))
    assert np.all(lock.phase_errors(ref, fb)[1] < 0)


def test_slipping_loop_is_not_locked():
    # 0.7 ps an edge stays inside the 15 ps window over 40 edges, yet slips
    drift = 0.7e-12 * np.arange(120)
    drift -= drift[-20]
    result = lock.verdict(*edges(error=drift))
    assert result["spread_ps"] <= 15.0
    assert result["slope_ps_per_edge"] == pytest.approx(0.7, rel=1e-3)
    assert result["locked"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_one_edge_outside_the_window_either_way(sign):
    error = np.zeros(120)
    error[-5] = sign * 18e-12
    result = lock.verdict(*edges(error=error))
    assert result["spread_ps"] > 15.0
    assert result["locked"] == 0


def test_wrong_count_is_not_locked():
    result = lock.verdict(*edges(vco_per_period=31))
    assert result["count_max"] == 31
    assert result["locked"] == 0


def test_too_few_edges_fail():
    ref, fb, vco = edges(count=30)
    with pytest.raises(MeasureError):
        lock.verdict(ref, fb, vco)
    with pytest.raises(MeasureError):
        lock.verdict(ref[::-1], fb, vco)


def check_run(error_first, error_last, moved, cycles=10):
    ref = 1e-9 + PERIOD * np.arange(cycles + 2)
    fb = ref + np.linspace(error_first, error_last, cycles + 2)[:cycles + 2]
    fb[cycles - 1] = ref[cycles - 1] + error_last
    t = np.linspace(0, ref[-1], 500)
    integral = 0.6 + moved * t / t[-1]
    return lock.correction(ref, fb, t, integral, cycles)


@pytest.mark.parametrize("error, moved", [(-50e-12, -5e-3), (50e-12, 5e-3)])
def test_correction_of_the_right_sign(error, moved):
    found = check_run(error, error / 5, moved)
    assert found["right"] == 1
    assert found["error_first"] == pytest.approx(error)
    assert found["moved"] == pytest.approx(moved, rel=0.02)


@pytest.mark.parametrize("error, moved", [(-50e-12, 5e-3), (50e-12, -5e-3)])
def test_correction_of_the_wrong_sign(error, moved):
    assert check_run(error, error / 5, moved)["right"] == 0


def test_correction_that_does_not_shrink_the_error():
    assert check_run(-50e-12, -60e-12, -5e-3)["right"] == 0


def test_correction_needs_its_cycles():
    edges = 1e-9 + PERIOD * np.arange(5)
    with pytest.raises(MeasureError):
        lock.correction(edges, edges, np.linspace(0, 1e-7, 50), np.zeros(50), 10)


def test_divider_delay_is_from_the_last_input_edge():
    fast = np.arange(0, 10e-9, 156.25e-12)
    assert lock.delay_to_edge([fast[32] + 20e-12], fast) == pytest.approx(20e-12)
    with pytest.raises(MeasureError):
        lock.delay_to_edge([], fast)
    with pytest.raises(MeasureError):
        lock.delay_to_edge([1e-12], fast + 1e-9)


def test_model_divider_run_is_judged_without_a_count():
    ref, fb, _ = edges(error=np.full(120, 3e-12))
    result = lock.verdict(ref, fb, None)
    assert result["locked"] == 1 and "count_min" not in result
    drift = 0.7e-12 * np.arange(120)
    assert lock.verdict(*edges(error=drift)[:2], None)["locked"] == 0
