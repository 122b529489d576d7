"""Phase error and the lock rule"""

import sys

import numpy as np

from . import measure
from .measure import MeasureError

LAST_EDGES = 40
WINDOW_PS = 15.0
SLOPE_PS = 0.1
RATIO = 32


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference edge time at each reference edge that has a feedback edge within half a period."""
    ref_edges, fb_edges = np.asarray(ref_edges, dtype=float), np.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 3 or len(fb_edges) < 3:
        raise MeasureError(f"too few edges: {len(ref_edges)} reference, {len(fb_edges)} feedback")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(fb_edges) <= 0):
        raise MeasureError("edge times do not increase")
    half = 0.5 * float(np.median(np.diff(ref_edges)))
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, len(fb_edges) - 1)
    before, after = fb_edges[nearest - 1], fb_edges[nearest]
    chosen = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    keep = np.abs(chosen - ref_edges) < half
    return ref_edges[keep], chosen[keep] - ref_edges[keep]


def cycles_per_period(ref_edges, vco_edges):
    """Rising VCO edges between each pair of reference edges."""
    ref_edges, vco_edges = np.asarray(ref_edges, dtype=float), np.asarray(vco_edges, dtype=float)
    counts = np.searchsorted(vco_edges, ref_edges[1:]) - np.searchsorted(vco_edges, ref_edges[:-1])
    return counts


def division_ratio(slow_edges, fast_edges):
    """Fast edges in every period of slow when all periods agree and slow runs the whole record, else 0.

    Both edge lists must cover the same stretch of time. Edges of fast before the first and after the
    last edge of slow are counted too, so a divider that stops toggling before the end does not pass.
    """
    slow_edges, fast_edges = np.asarray(slow_edges, dtype=float), np.asarray(fast_edges, dtype=float)
    if np.any(np.diff(slow_edges) <= 0) or np.any(np.diff(fast_edges) <= 0):
        raise MeasureError("edge times do not increase")
    if len(slow_edges) < 3:
        return 0
    counts = cycles_per_period(slow_edges, fast_edges)
    head = np.count_nonzero(fast_edges < slow_edges[0])
    tail = np.count_nonzero(fast_edges >= slow_edges[-1])
    if np.any(counts != counts[0]) or max(head, tail) > counts[0]:
        return 0
    return int(counts[0])


def delay_to_edge(slow_edges, fast_edges):
    """Time from the last fast edge before the first slow edge to that slow edge (a divider's delay)."""
    slow_edges, fast_edges = np.asarray(slow_edges, dtype=float), np.asarray(fast_edges, dtype=float)
    if len(slow_edges) == 0:
        raise MeasureError("no edge of the divided signal")
    before = fast_edges[fast_edges < slow_edges[0]]
    if len(before) == 0:
        raise MeasureError("no input edge before the first divided edge")
    return float(slow_edges[0] - before[-1])


def correction(ref_edges, fb_edges, t, integral, cycles):
    """Figures of a short run from a phase error: the error at the first and the last of cycles edges,
    the move of the filter's integrating node from the first edge to the end, and 1 when that move has the
    error's sign and the error has shrunk. The loop must slow the VCO (move down) when fb is early."""
    times, errors = phase_errors(ref_edges, fb_edges)
    if len(errors) < cycles:
        raise MeasureError(f"only {len(errors)} reference edges with a feedback edge, {cycles} needed")
    t, integral = np.asarray(t, dtype=float), np.asarray(integral, dtype=float)
    if not (t[0] <= times[0] <= t[-1]) or len(t) != len(integral):
        raise MeasureError("the integrating node does not cover the first reference edge")
    moved = float(integral[-1] - np.interp(times[0], t, integral))
    first, last = float(errors[0]), float(errors[cycles - 1])
    right = np.sign(moved) == np.sign(first) != 0 and abs(last) < abs(first)
    return {"error_first": first, "error_last": last, "moved": moved, "right": int(right)}


def verdict(ref_edges, fb_edges, vco_edges, last=LAST_EDGES, ratio=RATIO):
    """Lock figures over the last reference edges: spread, slope, VCO count, and 1 when all three hold.

    With no VCO edges (a model divider, which cannot miscount) the count is left out of the rule and the figures."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    times, errors = phase_errors(ref_edges, fb_edges)
    if len(errors) < last or len(ref_edges) < last + 1:
        raise MeasureError(f"only {len(errors)} reference edges with a feedback edge, {last} needed")
    tail = errors[-last:] * 1e12
    spread = float(np.max(np.abs(tail - tail.mean())))
    slope = float(np.polyfit(np.arange(last), tail, 1)[0])
    found = {"spread_ps": spread, "slope_ps_per_edge": slope, "phase_error_ps": float(tail.mean())}
    locked = spread <= WINDOW_PS and abs(slope) < SLOPE_PS
    if vco_edges is not None:
        counts = cycles_per_period(ref_edges[-(last + 1):], vco_edges)
        locked = locked and bool(np.all(counts == ratio))
        found.update(count_min=int(counts.min()), count_max=int(counts.max()))
    return {"locked": int(locked), **found}


def main(arguments):
    """Print the lock figures of a wrdata file: FILE REF FB VCO [LEVEL]."""
    if len(arguments) not in (4, 5):
        sys.exit("usage: python3 -m qpll.lock FILE REF FB VCO [LEVEL]")
    path, ref, fb, vco = arguments[:4]
    level = float(arguments[4]) if len(arguments) == 5 else 0.5
    try:
        wave = measure.read_wrdata(path, ("time", ref, fb, vco))
        t = wave["time"]
        found = verdict(*(measure.crossings(t, wave[name], level) for name in (ref, fb, vco)))
    except MeasureError as error:
        sys.exit(f"lock: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
