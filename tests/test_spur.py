"""Reference spur tests"""

import numpy as np
import pytest

from qpll import spur
from qpll.measure import MeasureError

REF = 200e6


def ripple(amplitude, periods=12, drift=0.0, harmonics=0.0):
    t = np.arange(0, periods / REF, 1 / (REF * 300))
    v = 0.6 + drift * t + amplitude * np.sin(2 * np.pi * REF * t + 0.4)
    v += harmonics * (np.sin(4 * np.pi * REF * t) + np.cos(6 * np.pi * REF * t))
    return t, v


@pytest.mark.parametrize("amplitude", [10e-6, 20e-6])
def test_fundamental_of_a_known_ripple(amplitude):
    t, v = ripple(amplitude, drift=2e3, harmonics=3 * amplitude)
    found, wave = spur.fundamental(t, v, 2 / REF, 8, REF)
    assert found == pytest.approx(amplitude, rel=1e-3)
    assert len(wave) == spur.SAMPLES_PER_PERIOD


def test_spur_of_a_known_ripple():
    # Kvco 400 MHz/V and 10 uV at 200 MHz give beta 2e-5, so -100 dBc
    assert spur.spur_dbc(400e6, 10e-6, REF) == pytest.approx(-100.0, abs=1e-9)
    assert spur.spur_dbc(400e6, 20e-6, REF) == pytest.approx(-100.0 + 20 * np.log10(2), abs=1e-9)


def test_kvco_from_two_points_in_either_order_of_reading():
    assert spur.kvco((6.38e9, 0.55), (6.42e9, 0.65)) == pytest.approx(400e6)
    with pytest.raises(MeasureError):
        spur.kvco((6.42e9, 0.55), (6.38e9, 0.65))
    with pytest.raises(MeasureError):
        spur.kvco((6.38e9, 0.60), (6.42e9, 0.62))


def test_short_or_broken_record_fails():
    t, v = ripple(10e-6, periods=4)
    with pytest.raises(MeasureError):
        spur.fundamental(t, v, 1 / REF, 8, REF)
    t, v = ripple(10e-6)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        spur.fundamental(t, v, 2 / REF, 8, REF)
    with pytest.raises(MeasureError):
        spur.spur_dbc(400e6, 0.0, REF)


@pytest.mark.parametrize("amplitude", [10e-6, 20e-6])
def test_period_average_takes_out_the_qvco_and_keeps_the_reference_component(amplitude):
    # 2 mV at four times a 6.4 GHz QVCO on top of the ripple, sampled unevenly
    oscillator = 6.4e9
    t = np.sort(np.concatenate([np.arange(0, 12 / REF, 1 / (oscillator * 50)), [1.234e-9, 7.1e-9]]))
    v = 0.6 + amplitude * np.sin(2 * np.pi * REF * t + 0.4) + 2e-3 * np.sin(2 * np.pi * 4 * oscillator * t)
    raw, _ = spur.fundamental(t, v, 2 / REF, 4, REF)
    assert abs(raw - amplitude) > 0.01 * amplitude
    averaged_t, averaged = spur.period_average(t, v, 1 / oscillator)
    found, _ = spur.fundamental(averaged_t, averaged, 2 / REF, 4, REF)
    assert found / np.sinc(REF / oscillator) == pytest.approx(amplitude, rel=1e-3)


def test_period_average_longer_than_the_record_fails():
    t, v = ripple(10e-6, periods=1)
    with pytest.raises(MeasureError):
        spur.period_average(t, v, 10 / REF)
