"""Tuning bands"""

import numpy as np

from .measure import MeasureError


def curves(table):
    """Each code's tuning curve as arrays of control voltage and frequency, from rows of (code, vctrl, f)."""
    points = {}
    for code, vctrl, f in table:
        points.setdefault(int(code), []).append((float(vctrl), float(f)))
    if not points:
        raise MeasureError("no band points")

    # Sort each curve and check it
    found = {}
    for code, rows in sorted(points.items()):
        rows = np.array(sorted(rows))
        if len(rows) < 2:
            raise MeasureError(f"code {code}: only one point")
        if not np.all(np.isfinite(rows)):
            raise MeasureError(f"code {code}: NaN or infinite point")
        if np.any(np.diff(rows[:, 0]) <= 0):
            raise MeasureError(f"code {code}: two points at one control voltage")
        found[code] = rows[:, 0], rows[:, 1]
    return found


def ends(found):
    """Frequency of each code at its lowest and its highest control voltage."""
    result = {}
    for code, (vctrl, f) in found.items():
        if f[-1] <= f[0]:
            raise MeasureError(f"code {code}: frequency does not rise with vctrl ({f[0]:.6g} to {f[-1]:.6g} Hz)")
        result[code] = (float(f[0]), float(f[-1]))
    return result


def overlap_pct(first, second):
    """Overlap of two bands, each (low, high), as a share of the narrower one."""
    narrower = min(first[1] - first[0], second[1] - second[0])
    if not narrower > 0:
        raise MeasureError(f"a band of no width: {first}, {second}")
    shared = min(first[1], second[1]) - max(first[0], second[0])
    return 100.0 * max(shared, 0.0) / narrower


def overlaps(band_ends):
    """Overlap of each code with the next one, keyed by the lower code."""
    codes = sorted(band_ends)
    if len(codes) < 2:
        raise MeasureError("fewer than two bands")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"codes are not consecutive: {codes}")
    return {code: overlap_pct(band_ends[code], band_ends[code + 1]) for code in codes[:-1]}


def slopes(found):
    """Kvco of each step between neighbouring points of a curve, as rows of (code, v0, v1, Hz/V)."""
    rows = []
    for code, (vctrl, f) in found.items():
        gains = np.diff(f) / np.diff(vctrl)
        rows.extend((code, float(v0), float(v1), float(gain)) for v0, v1, gain in zip(vctrl[:-1], vctrl[1:], gains))
    return rows


def summary(table):
    """Lowest and highest frequency, least overlap of neighbouring codes and the range of Kvco."""
    found = curves(table)
    band_ends = ends(found)
    shares = overlaps(band_ends)
    gains = [gain for *_, gain in slopes(found)]
    return {
        "f_low": min(low for low, _ in band_ends.values()),
        "f_high": max(high for _, high in band_ends.values()),
        "overlap_min_pct": min(shares.values()),
        "kvco_min": min(gains),
        "kvco_max": max(gains),
    }


def solve(vctrl, f, target):
    """Control voltage that gives target on one measured curve, by linear interpolation, and Kvco there."""
    vctrl, f = np.asarray(vctrl, dtype=float), np.asarray(f, dtype=float)
    if len(vctrl) < 3 or vctrl.shape != f.shape or not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(f))):
        raise MeasureError("a curve needs three or more finite points")
    order = np.argsort(vctrl)
    vctrl, f = vctrl[order], f[order]
    if np.any(np.diff(f) <= 0):
        raise MeasureError(f"the curve does not rise with vctrl: {f}")
    if not f[0] < target < f[-1]:
        raise MeasureError(f"{target:.6g} Hz is outside the curve, {f[0]:.6g} to {f[-1]:.6g} Hz")
    volts = float(np.interp(target, f, vctrl))
    step = min(np.searchsorted(vctrl, volts), len(vctrl) - 1)
    kvco = float((f[step] - f[step - 1]) / (vctrl[step] - vctrl[step - 1]))
    return volts, kvco


def operating_point(codes, volts, hertz, target):
    """Band, control voltage and Kvco at target from a band search, on the chord through the last run and the one before it on the same code."""
    codes, volts, hertz = (np.asarray(v, dtype=float) for v in (codes, volts, hertz))
    if len(codes) < 2 or not codes.shape == volts.shape == hertz.shape:
        raise MeasureError("a band search needs two or more runs of equal columns")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
        raise MeasureError("NaN or infinite point in the band search")
    code = codes[-1]
    earlier = np.nonzero(codes[:-1] == code)[0]
    if code != round(code) or not 0 <= code <= 15 or len(earlier) == 0:
        raise MeasureError(f"the search's last run, on code {code:g}, has no earlier run on that code")

    # Chord through the two runs of the chosen code
    first = earlier[-1]
    (v0, v1), (f0, f1) = volts[[first, -1]], hertz[[first, -1]]
    if v1 == v0:
        raise MeasureError("the two runs of the chosen code share one control voltage")
    kvco = (f1 - f0) / (v1 - v0)
    if not kvco > 0:
        raise MeasureError(f"code {code:g}: frequency does not rise with vctrl ({f0:.6g} to {f1:.6g} Hz)")
    return int(code), float(v0 + (target - f0) / kvco), float(kvco)
