"""Order latch readings and window comparator thresholds"""

import numpy as np

from . import measure
from .measure import MeasureError

# A CMOS flag reads 1 above 80% of the rail and 0 below 20%, and anything between is a failed read
HIGH_SHARE = 0.8
LOW_SHARE = 0.2


def flag_bit(t, v, rail, begin, end):
    """The bit that a CMOS flag holds over [begin, end], which it must hold without a glitch."""
    t, v = measure._check(t, v)
    if rail <= 0:
        raise MeasureError(f"rail of {rail:g} V")
    inside = (t >= begin) & (t <= end)
    if t[0] > begin or t[-1] < end or np.count_nonzero(inside) < 10:
        raise MeasureError(f"the record does not cover {begin:g} to {end:g} s")
    low, high = v[inside].min(), v[inside].max()
    if low > HIGH_SHARE * rail:
        return 1
    if high < LOW_SHARE * rail:
        return 0
    raise MeasureError(f"flag between {low:.3f} and {high:.3f} V, neither 0 nor 1 on a {rail:.3f} V rail")


def held_bit(t, v, rail, windows):
    """The bit that a flag holds in each window, which must be the same in all of them."""
    bits = [flag_bit(t, v, rail, begin, end) for begin, end in windows]
    if len(set(bits)) != 1:
        raise MeasureError(f"flag changes between windows: {bits}")
    return bits[0]


def order_verdict(iq, qi, expect_iq, expect_qi):
    """1 when the two latches read exactly the expected pair, else 0."""
    return int(iq == expect_iq and qi == expect_qi)


def input_capacitance(t, v, i, frequency, begin, end):
    """Capacitance and conductance at a node driven by a sine, from the fundamentals of its voltage
    and of the current into it over the whole periods that fit in [begin, end]."""
    if np.shape(i) != np.shape(v):
        raise MeasureError("current and voltage differ in length")
    _, i = measure._check(t, i)
    t, v = measure._check(t, v)
    if frequency <= 0:
        raise MeasureError(f"frequency of {frequency:g} Hz")
    periods = int(np.floor((end - begin) * frequency + 1e-9))
    if periods < 2 or t[0] > begin or t[-1] < begin + periods / frequency:
        raise MeasureError(f"the record does not hold two periods from {begin:g} s")

    # Resample on an even grid of whole periods
    grid = np.linspace(begin, begin + periods / frequency, periods * 200, endpoint=False)
    phase = np.exp(-2j * np.pi * frequency * grid)
    voltage = np.mean(np.interp(grid, t, v) * phase)
    current = np.mean(np.interp(grid, t, i) * phase)
    if abs(voltage) < 1e-6:
        raise MeasureError("no drive at the frequency")

    admittance = current / voltage
    return admittance.imag / (2 * np.pi * frequency), admittance.real


def _input_at(t, vin, flag, level, edge):
    times = measure.crossings(t, flag, level, edge)
    if len(times) != 1:
        raise MeasureError(f"{len(times)} {edge} crossings of the flag, expected exactly one")
    return float(np.interp(times[0], t, vin)), float(times[0])


def window_thresholds(t, vin, low, high, rail):
    """Input voltages at which each flag switches on a ramp up and then down.

    The low flag must fall on the way up and rise on the way down, the high flag the reverse,
    and each flag must switch exactly once each way.
    """
    t, vin = measure._check(t, vin)
    low, high = (np.asarray(v, dtype=float) for v in (low, high))
    if low.shape != t.shape or high.shape != t.shape:
        raise MeasureError("flags and input differ in length")
    level = rail / 2
    found = {}
    found["low_up"], low_off = _input_at(t, vin, low, level, "fall")
    found["low_down"], low_on = _input_at(t, vin, low, level, "rise")
    found["high_up"], high_on = _input_at(t, vin, high, level, "rise")
    found["high_down"], high_off = _input_at(t, vin, high, level, "fall")
    if not (low_off < high_on < high_off < low_on):
        raise MeasureError("flags switch out of order for a ramp up and then down")
    found["low"] = (found["low_up"] + found["low_down"]) / 2
    found["high"] = (found["high_up"] + found["high_down"]) / 2
    return found
