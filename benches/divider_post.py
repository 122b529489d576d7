#!/usr/bin/env python3
"""Divider bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll.measure import MeasureError, crossings, read_wrdata  # noqa: E402

# Figures are taken after the CML loops have settled and the ripple chain has run once
START = 6e-9


def cycles_per_period(t, fast, slow, level_fast, level_slow):
    """Whole fast cycles in each period of slow, as one number, or -1 when they differ."""
    slow_rises = crossings(t, slow, level_slow, "rise", START)
    if len(slow_rises) < 3:
        print(f"  only {len(slow_rises)} rising edges of the divided signal")
        return -1
    fast_rises = crossings(t, fast, level_fast, "rise", START)
    counts = {int(np.sum((fast_rises >= a) & (fast_rises < b)))
              for a, b in zip(slow_rises[:-1], slow_rises[1:])}
    print(f"  {len(slow_rises) - 1} periods, cycles per period {sorted(counts)}")
    return counts.pop() if len(counts) == 1 else -1


def retime_margin(t, clock, data, level):
    """Least distance from each data edge to the clock edges either side of it."""
    clock_rises = crossings(t, clock, level, "rise", START)
    if len(clock_rises) < 2:
        raise MeasureError(f"only {len(clock_rises)} rising clock edges")
    edges = crossings(t, data, level, "both", START)
    edges = edges[(edges > clock_rises[0]) & (edges < clock_rises[-1])]
    if len(edges) < 2:
        raise MeasureError(f"only {len(edges)} data edges between clock edges")
    after = np.searchsorted(clock_rises, edges)
    hold = edges - clock_rises[after - 1]
    setup = clock_rises[after] - edges
    print(f"  {len(edges)} data edges, hold side {hold.min() * 1e12:.1f} ps, "
          f"setup side {setup.min() * 1e12:.1f} ps")
    return min(hold.min(), setup.min())


def mean_over(t, v, begin, end):
    """Time average of v over [begin, end], trapezoidal on the simulator's own steps."""
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few samples to average")
    return np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise MeasureError("SIGNOFF_DIR is not set")
    print("reading divider.txt")
    data = read_wrdata(Path(run) / "divider.txt")
    t = data["time"]
    rail = float(np.mean(data["v(vdd)"]))
    half = rail / 2

    # count input cycles in each fb period
    print("measuring the 6.4 GHz chain")
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    ratio = cycles_per_period(t, tank, data["v(fb)"], 0.0, half)
    if ratio < 0:
        raise MeasureError("fb does not toggle at 6.4 GHz")

    # measure both retiming steps, q4 into the q1 flop, then its output into the rck flop
    print("measuring the first retiming step")
    first = retime_margin(t, data["v(xdiv16.q1)"], data["v(xdiv16.q4)"], half)
    print("measuring the second retiming step")
    second = retime_margin(t, data["v(xdiv16.rck)"], data["v(xdiv16.ra)"], half)
    margin = min(first, second)

    # average the chain's supply current over whole fb periods
    fb_rises = crossings(t, data["v(fb)"], half, "rise", START)
    current = -mean_over(t, data["i(vdiv)"], fb_rises[0], fb_rises[-1])
    if not current > 0:
        raise MeasureError(f"chain supply current is {current}")

    # check div2_cml at 8 GHz
    print("measuring div2_cml at 8 GHz")
    fast = data["v(fast_p)"] - data["v(fast_n)"]
    mid = data["v(midf_p)"] - data["v(midf_n)"]
    swing = np.ptp(mid[t > START]) / 2
    print(f"  output swing {swing * 1e3:.0f} mV differential peak")
    # A divided output under 50 mV is taken as a failure, since the converter can't resolve it.
    toggle = int(cycles_per_period(t, fast, mid, 0.0, 0.0) == 2 and swing > 0.05)

    # check div16_tspc at 4 GHz
    print("measuring div16_tspc at 4 GHz")
    quad = data["v(quad_p)"] - data["v(quad_n)"]
    fmax_ok = int(cycles_per_period(t, quad, data["v(fbq)"], 0.0, half) == 16)

    # print the figures
    figures = {
        "ratio": ratio,
        "retime_margin_ps": margin * 1e12,
        "toggle_8ghz": toggle,
        "div16_fmax_ok": fmax_ok,
        "power_mw": current * rail * 1e3,
    }
    for name, number in figures.items():
        if not np.isfinite(number):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {number:.4g}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
