"""Reference spur from the control-node ripple"""

import numpy as np

from .measure import MeasureError

SAMPLES_PER_PERIOD = 400


def fundamental(t, v, begin, periods, reference_hz):
    """Amplitude of the reference-frequency component over whole periods, and one period of the ripple.

    The first three reference harmonics are fitted together with a cubic, which takes out the
    slow settling of C1 that a plain transform would leak into the first harmonic. The ripple
    returned is one period of those three harmonics, without the QVCO's own feedthrough.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if len(t) < 3 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the ripple record is empty, uneven or not finite")
    count = periods * SAMPLES_PER_PERIOD
    grid = begin + np.arange(count) / (SAMPLES_PER_PERIOD * reference_hz)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError("the loop run is shorter than the ripple window")
    samples = np.interp(grid, t, v)
    span = (grid - grid[0]) / (grid[-1] - grid[0]) * 2 - 1
    columns = [span ** power for power in range(4)]
    for harmonic in (1, 2, 3):
        phase = 2 * np.pi * harmonic * reference_hz * grid
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    ripple = basis[:SAMPLES_PER_PERIOD, 4:] @ coefficients[4:]
    return float(np.hypot(coefficients[4], coefficients[5])), ripple


def period_average(t, v, period):
    """Mean of v over the period before each sample, from one period after the start.

    The varactors put about 2 mV at four times the QVCO frequency on the control node, which leaks
    up to 2 dB into the reference component of a four-period window, so it is averaged out over one
    QVCO period first. The average scales the reference component by sinc(reference * period).
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if len(t) < 3 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the control record is empty, uneven or not finite")
    if not 0 < period < t[-1] - t[0]:
        raise MeasureError(f"an average over {period:g} s does not fit the record")
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    late = t >= t[0] + period
    return t[late], (area[late] - np.interp(t[late] - period, t, area)) / period


def kvco(low, high):
    """Tuning gain from two points of (frequency, control voltage)."""
    (f_low, v_low), (f_high, v_high) = low, high
    if v_high - v_low < 0.05:
        raise MeasureError(f"control step of {v_high - v_low:.4f} V is too small")
    gain = (f_high - f_low) / (v_high - v_low)
    if not np.isfinite(gain) or gain <= 0:
        raise MeasureError(f"Kvco of {gain:g} Hz/V is not positive")
    return float(gain)


def spur_dbc(gain, amplitude, reference_hz):
    """Narrowband FM sideband of a control-node ripple of this amplitude at the reference frequency."""
    if not (gain > 0 and amplitude > 0):
        raise MeasureError(f"no spur from Kvco {gain:g} Hz/V and ripple {amplitude:g} V")
    return float(20 * np.log10(gain * amplitude / reference_hz / 2))
