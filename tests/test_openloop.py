"""Open-loop model of the filter, oscillator and divider"""

import numpy as np
import pytest

from qpll import openloop

R1, C1, C2, R3, C3 = 4.75e3, 140e-12, 1.6e-12, 750.0, 2.6e-12
TABLE = (np.array([-1e-9, 0.0, 1e-9]), np.array([-150e-15, 0.0, 150e-15]))
CURVE = (np.array([0.35, 0.85]), np.array([6.3e9, 6.5e9]))


def model():
    return openloop.OpenLoop(*TABLE, *CURVE, R1, C1, C2, R3, C3)


def test_charge_settles_on_the_whole_capacitance():
    times, control, _ = model().run(0.5, 0.0, 2e-6, [10e-9], [1e-9])
    assert control[-1] - 0.5 == pytest.approx(150e-15 / (C1 + C2 + C3), rel=1e-3)


def test_no_charge_runs_at_the_curve_frequency():
    times, _, phase = model().run(0.6, 0.0, 100e-9, [], [])
    assert phase[-1] == pytest.approx(6.4e9 * 100e-9, rel=1e-9)
    base = np.interp(10e-9 - 50e-12, times, phase)
    edges = model().divided_edges(times, phase, base, 50e-12, 10)
    assert np.allclose(np.diff(edges), 32 / 6.4e9)
    assert edges[0] == pytest.approx(10e-9)


def test_odd_shift_of_opposite_charges():
    loop = model()
    shifts = []
    for sign in (1, -1):
        times, _, phase = loop.run(0.6, 0.0, 200e-9, [10e-9], [sign * 1e-9])
        shifts.append(loop.divided_edges(times, phase, np.interp(5e-9, times, phase), 0.0, 30))
    odd = openloop.odd_shift(*shifts)
    assert odd[0] == pytest.approx(0.0, abs=1e-15)

    # A faster VCO brings the edges earlier, by the extra cycles over its frequency
    times, control, _ = loop.run(0.6, 0.0, 200e-9, [10e-9], [1e-9])
    inside = times <= shifts[0][-1]
    extra = np.trapezoid((control[inside] - 0.6) * 400e6, times[inside])
    assert odd[-1] == pytest.approx(-extra / 6.4e9, rel=0.02)


def test_lag_takes_its_share_times_tau_of_the_phase():
    # The gates' slow part z follows vctrl with tau, so the varactors miss a (v - z) at every moment,
    # whose integral is a tau times vctrl's whole move
    share, tau = 0.11, 6e-9
    lagged = openloop.OpenLoop(*TABLE, *CURVE, R1, C1, C2, R3, C3, lag=(share, tau))
    plain = model()
    _, control, phase = plain.run(0.6, 0.0, 2e-6, [10e-9], [1e-9])
    _, lagged_control, lagged_phase = lagged.run(0.6, 0.0, 2e-6, [10e-9], [1e-9])
    assert lagged_control == pytest.approx(control, abs=1e-12)
    assert phase[-1] - lagged_phase[-1] == pytest.approx(400e6 * share * tau * (control[-1] - 0.6), rel=1e-2)


def test_pump_delay_moves_the_charge_later():
    delayed = openloop.OpenLoop(*TABLE, *CURVE, R1, C1, C2, R3, C3, pump_delay=0.4e-9)
    times = np.arange(0, 40e-9, 10e-12)
    assert delayed.currents(times, [10e-9], [1e-9]) == pytest.approx(model().currents(times, [10.4e-9], [1e-9]))


@pytest.mark.parametrize("bad", [-1e-12, 1e-9, np.nan, "no"])
def test_pump_delay_refuses_what_it_cannot_mean(bad):
    with pytest.raises(openloop.MeasureError):
        openloop.OpenLoop(*TABLE, *CURVE, R1, C1, C2, R3, C3, pump_delay=bad)
