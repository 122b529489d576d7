"""Step pairs against the model"""

import numpy as np
import pytest

from qpll import pairs
from qpll.loop import second_order_step
from qpll.measure import MeasureError

TIMES = np.arange(240) * 5e-9
OMEGA = 2 * np.pi * 0.8e6


def response(scale, step=20e-12, zeta=1.2):
    # A second-order loop whose natural frequency grows with the root of its gain
    return step * second_order_step(TIMES, OMEGA * np.sqrt(scale), zeta * np.sqrt(scale))


def test_odd_part_removes_a_shared_start():
    start = 5e-12 * np.exp(-TIMES / 200e-9)
    odd, even = pairs.odd_even(response(1) + start, -response(1) + start)
    assert np.allclose(odd, response(1))
    assert np.allclose(even, start)


def test_pair_on_one_side_is_refused():
    with pytest.raises(MeasureError):
        pairs.odd_even(response(1), response(1))


def test_curve_share():
    model = response(1)
    measured = model.copy()
    measured[10] += 1e-12
    assert pairs.curve_share(measured, model, 20e-12) == pytest.approx(5.0)


def test_gain_fit_finds_the_scale():
    scale, residual = pairs.fit_gain(response(1.3), response, 20e-12)
    assert scale == pytest.approx(1.3, rel=1e-4)
    assert residual < 1e-3


def test_gain_fit_at_the_range_end_fails():
    with pytest.raises(MeasureError):
        pairs.fit_gain(response(8.0), response, 20e-12)


def test_second_order_fit_and_its_conditioning():
    # Run long enough for the slow pole to reach the fit's final value
    times = np.arange(800) * 5e-9
    found = pairs.second_order(times, 20e-12 * second_order_step(times, OMEGA, 1.2))
    assert found["omega"] == pytest.approx(OMEGA, rel=0.01)
    assert found["zeta"] == pytest.approx(1.2, rel=0.01)
    assert found["ill_conditioned"]

    # A light damping rings, so the curve holds both figures tightly
    ringing = pairs.second_order(times, 20e-12 * second_order_step(times, OMEGA, 0.3))
    assert ringing["zeta"] == pytest.approx(0.3, rel=0.01)
    assert ringing["looseness_pct"] < found["looseness_pct"]
    assert not ringing["ill_conditioned"]


def test_compare_reports_the_three_figures():
    found = pairs.compare(TIMES, response(1.1), response(1), 20e-12, response)
    assert found["gain_scale"] == pytest.approx(1.1, rel=1e-3)
    assert found["three_figure_pct"] == max(found["curve_pct"], found["omega_pct"], found["zeta_pct"])
