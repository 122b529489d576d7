#!/usr/bin/env python3
"""Divider bench figures"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import lock, post  # noqa: E402
from qpll.measure import MeasureError, crossings, read_wrdata, retime_margin, time_average  # noqa: E402

# The tank runs at 8 GHz until 10 ns, then at 6.4 GHz
FAST_START = 4e-9
FAST_STOP = 10e-9

# Figures at 6.4 GHz are taken once the ripple chain has run a whole period at that frequency
START = 14e-9

# Steps of the sweep input, in GHz, in the order the deck plays them
SWEEP_START = 2e-9
SWEEP_GHZ = [3.6, 3.8, 4.0, 4.2, 4.4, 4.6, 4.8, 5.0, 5.2, 5.4, 5.6]
SWEEP_RATIO = 16

# A cycle belongs to a step when its frequency is within this share of the step's. Each step
# is judged over its first 14 cycles, since a cycle across a step boundary may belong to neither.
STEP_TOLERANCE = 0.01
STEP_CYCLES = 14


def edges_between(t, v, level, start, stop=None):
    edges = crossings(t, v, level, "rise", start)
    return edges if stop is None else edges[edges < stop]


def ratio(t, fast, slow, level_fast, level_slow, start, stop=None):
    """Fast cycles in each period of slow from start to stop, or 0 when they differ or slow stops."""
    slow_rises = edges_between(t, slow, level_slow, start, stop)
    fast_rises = edges_between(t, fast, level_fast, start, stop)
    found = lock.division_ratio(slow_rises, fast_rises)
    if len(slow_rises) < 3:
        print(f"  only {len(slow_rises)} rising edges of the divided signal")
        return found
    counts = sorted(set(lock.cycles_per_period(slow_rises, fast_rises).tolist()))
    print(f"  {len(slow_rises) - 1} periods, cycles per period {counts}")
    if found == 0 and len(counts) == 1:
        print("  the divided signal stops before the end of the window")
    return found


def margin(t, clock, data, level):
    hold, setup = retime_margin(t, clock, data, level, START)
    print(f"  hold side {hold * 1e12:.1f} ps, setup side {setup * 1e12:.1f} ps")
    return min(hold, setup)


def sweep_steps(input_rises, frequencies):
    """Start of each step of the sweep input and the end of its judged cycles, found from cycle lengths."""
    cycles = 1.0 / np.diff(input_rises)
    spans = []
    for frequency in frequencies:
        inside = np.flatnonzero(np.abs(cycles / frequency - 1) < STEP_TOLERANCE)
        if len(inside) < STEP_CYCLES:
            raise MeasureError(f"the sweep input has no step of {STEP_CYCLES} cycles at {frequency / 1e9:.2f} GHz")
        spans.append((input_rises[inside[0]], input_rises[inside[0] + STEP_CYCLES]))
    if any(later[0] < earlier[1] for earlier, later in zip(spans, spans[1:])):
        raise MeasureError("the steps of the sweep input are not in the order of the list")
    return spans


def first_wrong_period(input_rises, edges, count):
    """First and last time of the first period of edges that does not span count input cycles.

    Input cycles are counted as phase, interpolated between input edges, because each step of the
    sweep changes the divider's delay by a fraction of a cycle, which can carry one more whole
    input edge into a period. The stretches before the first and after the last edge may span up
    to count cycles, so a divider that starts late or stops early is caught. Infinity when none.
    """
    if len(input_rises) < 2:
        raise MeasureError(f"only {len(input_rises)} rising edges of the sweep input")
    if len(edges) < 2:
        return input_rises[0], np.inf
    phase = np.interp(edges, input_rises, np.arange(len(input_rises)))
    if phase[0] > count + 0.5:
        return input_rises[0], edges[0]
    wrong = np.flatnonzero(np.abs(np.diff(phase) - count) > 0.5)
    if len(wrong):
        return edges[wrong[0]], edges[wrong[0] + 1]
    if len(input_rises) - 1 - phase[-1] > count + 0.5:
        return edges[-1], np.inf
    return np.inf, np.inf


def first_failure(input_rises, first_rises, ripple_rises, fb_rises, count):
    """Time from which div16_tspc stops dividing, or infinity.

    The first stage must span 2 input cycles in each period, the ripple chain count, and fb must
    rise exactly once in each ripple period. A wrong ripple period that holds the first stage's
    own failure is dated by that failure, since the first stage is what gives way at speed.
    """
    first, _ = first_wrong_period(input_rises, first_rises, 2)
    begin, end = first_wrong_period(input_rises, ripple_rises, count)
    if len(ripple_rises) >= 2:
        edges = lock.cycles_per_period(ripple_rises, fb_rises)
        lost = np.flatnonzero(edges != 1)
        if len(lost) and ripple_rises[lost[0]] < begin:
            begin, end = ripple_rises[lost[0]], ripple_rises[lost[0] + 1]
        elif np.count_nonzero(fb_rises >= ripple_rises[-1]) > 1 and ripple_rises[-1] < begin:
            begin, end = ripple_rises[-1], np.inf
    return first if np.isfinite(first) and first <= end else min(first, begin)


def highest_divided(t, sweep, first, ripple, fb, level, start, frequencies_ghz, count=SWEEP_RATIO):
    """Highest step of the sweep before the first one that div16_tspc does not divide by count, or 0.

    The retimer moves fb by a whole clock cycle when a step carries the ripple edge across a clock
    edge, so fb's own period is not counted. A step counts only when its judged cycles end before
    the failure and before the last ripple edge.
    """
    input_rises = crossings(t, sweep, 0.0, "rise", start)
    first_rises = crossings(t, first, level, "rise", start)
    ripple_rises = crossings(t, ripple, level, "rise", start)
    fb_rises = crossings(t, fb, level, "rise", start)
    spans = sweep_steps(input_rises, [frequency * 1e9 for frequency in frequencies_ghz])
    failure = first_failure(input_rises, first_rises, ripple_rises, fb_rises, count)
    covered = min(failure, ripple_rises[-1]) if len(ripple_rises) else -np.inf
    highest = 0.0
    for frequency, (_, end) in zip(frequencies_ghz, spans):
        if end > covered:
            if np.isfinite(failure):
                print(f"  {frequency:.1f} GHz fails, the division goes wrong from {failure * 1e9:.2f} ns")
            else:
                print(f"  {frequency:.1f} GHz is not closed by a whole ripple period")
            break
        print(f"  {frequency:.1f} GHz divides by {count}")
        highest = frequency
    return highest


def main():
    run = post.run_folder()
    print("reading divider.txt")
    data = read_wrdata(run / "divider.txt")
    t = data["time"]
    rail = float(np.mean(data["v(vdd)"]))
    half = rail / 2
    tank = data["v(tank_p)"] - data["v(tank_n)"]

    # check div2_cml at 8 GHz
    print("measuring div2_cml at 8 GHz")
    mid = data["v(mid_p)"] - data["v(mid_n)"]
    window = (t > FAST_START) & (t < FAST_STOP)
    swing = np.ptp(mid[window]) / 2
    print(f"  output swing {swing * 1e3:.0f} mV differential peak")
    # A divided output under 50 mV is taken as a failure, since the converter can't resolve it.
    toggle = int(ratio(t, tank, mid, 0.0, 0.0, FAST_START, FAST_STOP) == 2 and swing > 0.05)

    # count tank cycles in each fb period at 6.4 GHz
    print("measuring the chain at 6.4 GHz")
    chain = ratio(t, tank, data["v(fb)"], 0.0, half, START)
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

    # step div16_tspc through the list until it first fails
    print("measuring the headroom of div16_tspc")
    sweep = data["v(sweep_p)"] - data["v(sweep_n)"]
    fmax = highest_divided(t, sweep, data["v(xdiv16s.q1)"], data["v(xdiv16s.q4)"], data["v(fbs)"], half, SWEEP_START, SWEEP_GHZ)
    if fmax == 0.0:
        print(f"  div16_tspc fails at the first step, {SWEEP_GHZ[0]:.1f} GHz")

    post.report([
        ("ratio", chain, "d"),
        ("retime_margin_ps", min(first, second) * 1e12, ".4g"),
        ("toggle_8ghz", toggle, "d"),
        ("div16_fmax_ok", int(fmax >= 4.0), "d"),
        ("div16_fmax_ghz", fmax, ".1f"),
        ("power_mw", current * rail * 1e3, ".4g"),
    ])


if __name__ == "__main__":
    post.run(main, "divider_post")
