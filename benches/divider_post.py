#!/usr/bin/env python3
"""Divider bench figures"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import lock, post  # noqa: E402
from qpll.measure import MeasureError, crossings, read_wrdata, retime_margin, time_average  # noqa: E402

# Figures are taken after the CML loops have settled and the ripple chain has run once
START = 6e-9


def ratio(t, fast, slow, level_fast, level_slow):
    """Fast cycles in each period of slow, or 0 when they differ or slow stops."""
    slow_rises = crossings(t, slow, level_slow, "rise", START)
    fast_rises = crossings(t, fast, level_fast, "rise", START)
    found = lock.division_ratio(slow_rises, fast_rises)
    if len(slow_rises) < 3:
        print(f"  only {len(slow_rises)} rising edges of the divided signal")
        return found
    counts = sorted(set(lock.cycles_per_period(slow_rises, fast_rises).tolist()))
    print(f"  {len(slow_rises) - 1} periods, cycles per period {counts}")
    if found == 0 and len(counts) == 1:
        print("  the divided signal stops before the end of the run")
    return found


def margin(t, clock, data, level):
    hold, setup = retime_margin(t, clock, data, level, START)
    print(f"  hold side {hold * 1e12:.1f} ps, setup side {setup * 1e12:.1f} ps")
    return min(hold, setup)


def main():
    run = post.run_folder()
    print("reading divider.txt")
    data = read_wrdata(run / "divider.txt")
    t = data["time"]
    rail = float(np.mean(data["v(vdd)"]))
    half = rail / 2

    # count input cycles in each fb period
    print("measuring the 6.4 GHz chain")
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    chain = ratio(t, tank, data["v(fb)"], 0.0, half)
    if chain == 0:
        raise MeasureError("fb does not divide the 6.4 GHz input steadily")

    # measure both retiming steps, q4 into the q1 flop, then its output into the rck flop
    print("measuring the first retiming step")
    first = margin(t, data["v(xdiv16.q1)"], data["v(xdiv16.q4)"], half)
    print("measuring the second retiming step")
    second = margin(t, data["v(xdiv16.rck)"], data["v(xdiv16.ra)"], half)

    # average the chain's supply current over whole fb periods
    fb_rises = crossings(t, data["v(fb)"], half, "rise", START)
    current = -time_average(t, data["i(vdiv)"], fb_rises[0], fb_rises[-1])
    if not current > 0:
        raise MeasureError(f"chain supply current is {current}")

    # check div2_cml at 8 GHz
    print("measuring div2_cml at 8 GHz")
    fast = data["v(fast_p)"] - data["v(fast_n)"]
    mid = data["v(midf_p)"] - data["v(midf_n)"]
    swing = np.ptp(mid[t > START]) / 2
    print(f"  output swing {swing * 1e3:.0f} mV differential peak")
    # A divided output under 50 mV is taken as a failure, since the converter can't resolve it.
    toggle = int(ratio(t, fast, mid, 0.0, 0.0) == 2 and swing > 0.05)

    # check div16_tspc at 4 GHz
    print("measuring div16_tspc at 4 GHz")
    quad = data["v(quad_p)"] - data["v(quad_n)"]
    fmax_ok = int(ratio(t, quad, data["v(fbq)"], 0.0, half) == 16)

    post.report([
        ("ratio", chain, "d"),
        ("retime_margin_ps", min(first, second) * 1e12, ".4g"),
        ("toggle_8ghz", toggle, "d"),
        ("div16_fmax_ok", fmax_ok, "d"),
        ("power_mw", current * rail * 1e3, ".4g"),
    ])


if __name__ == "__main__":
    post.run(main, "divider_post")
