"""Quadrature phase, duty and start-up sense"""

import numpy as np

from . import measure
from .measure import MeasureError

LAG_DEG = 90.0
START_LIMIT_DEG = 30.0

# A dead start reads worse than any lag, whose error is at most 180 degrees
DEAD_DEG = 360.0


def lag_error_deg(lag):
    """Distance of a lag from 90 degrees around the circle, 0 to 180."""
    return abs((lag - LAG_DEG + 180.0) % 360.0 - 180.0)


def window_lags_deg(t, i_diff, q_diff, windows):
    """Lag of Q behind I in each (begin, end) window, which must lie inside the record."""
    t, i_diff, q_diff = (np.asarray(v, dtype=float) for v in (t, i_diff, q_diff))
    if not windows:
        raise MeasureError("no windows")
    lags = []
    for begin, end in windows:
        if len(t) == 0 or t[0] > begin or t[-1] < end - 1e-3 * (end - begin):
            raise MeasureError(f"the record does not cover {begin:g} to {end:g} s")
        keep = (t >= begin) & (t <= end)
        lags.append(measure.quadrature_lag_deg(t[keep], i_diff[keep], q_diff[keep]))
    return lags


def window_swings(t, v, windows):
    """Half the peak-to-peak of v in each (begin, end) window, which must lie inside the record."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time and value must be finite arrays of one shape")
    swings = []
    for begin, end in windows:
        keep = (t >= begin) & (t <= end)
        if np.count_nonzero(keep) < 3:
            raise MeasureError(f"the record does not cover {begin:g} to {end:g} s")
        swings.append(float(np.ptp(v[keep]) / 2))
    return swings


def iq_figures(t, i_diff, q_diff, windows):
    """Lags by window, the worst phase error and the duty of I and Q over the last window."""
    lags = window_lags_deg(t, i_diff, q_diff, windows)
    begin = windows[-1][0]
    duties = [measure.duty(t, v, 0.0, begin) for v in (i_diff, q_diff)]
    return {
        "lags": lags,
        "duty_i": duties[0],
        "duty_q": duties[1],
        "phase_error_deg": max(lag_error_deg(lag) for lag in lags),
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
    }


def start_lag_deg(t, i_diff, q_diff, start, least_swing=0.0):
    """Lag of Q behind I after start, or None when the oscillator is dead, swings less than least_swing or I and Q do not run together."""
    # Garbled input raises here, before a dead oscillator can be told from it
    for v in (i_diff, q_diff):
        measure.crossings(t, v)

    # Count a start that has not built up its swing as dead
    late = np.asarray(t, dtype=float) >= start
    if not np.any(late):
        raise MeasureError(f"the record ends before {start:g} s")
    if min(np.ptp(np.asarray(v, dtype=float)[late]) / 2 for v in (i_diff, q_diff)) < least_swing:
        return None

    try:
        return measure.quadrature_lag_deg(t, i_diff, q_diff, start)
    except MeasureError:
        return None


def startup_verdict(lags, limit=START_LIMIT_DEG):
    """1 when every start ends with Q lagging I within limit of 90 degrees, and the worst error."""
    if not lags:
        raise MeasureError("no start-up cases")
    errors = [DEAD_DEG if lag is None else lag_error_deg(lag) for lag in lags]
    worst = max(errors)
    return {"q_lags_all": int(worst <= limit), "worst_lag_error_deg": worst}
