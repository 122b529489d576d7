#!/usr/bin/env python3
"""Self-test ring and divider figures"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import post  # noqa: E402
from qpll.measure import MeasureError, crossings, read_wrdata, time_average  # noqa: E402

BOLTZMANN = 1.380649e-23

# Excess noise factor of the ring's devices, taken as 1 for 0.26 um channels
GAMMA = 1.0

# P is read at half of each output period and again just before its end, and the two must
# agree. The chain reads P 7 input cycles or more after the output's rising edge, which is past
# half of every period.
P_EARLY = 0.5
P_LATE = 100e-12

# The idle current is averaged from this long after en falls to the end of the run
IDLE_SETTLE = 10e-9
IDLE_LEAST = 5e-9


def ratio_word(t, bits, times, level):
    """P = 4 p2 + 2 p1 + p0 at each of times, from the pins' waveforms (p2, p1, p0)."""
    word = np.zeros(len(times), dtype=int)
    for weight, bit in zip((4, 2, 1), bits):
        word += weight * (np.interp(times, t, bit) > level).astype(int)
    return word


def input_cycles(clock_rises, rises):
    """Input cycles in each period of the divided clock, from its edges' phase in input cycles.

    The phase is interpolated between input edges, because the divided edge can come close to an
    input edge and its delay differs a little between ratios, which would move a whole input edge
    from one period to the next in a plain count. A period that lies more than a quarter of a cycle
    from a whole number of cycles gives 0, which is never a right count.
    """
    if len(clock_rises) < 2 or rises[0] < clock_rises[0] or rises[-1] > clock_rises[-1]:
        raise MeasureError("the input clock does not run over the whole divided clock")
    phase = np.diff(np.interp(rises, clock_rises, np.arange(len(clock_rises))))
    counts = np.rint(phase).astype(int)
    counts[np.abs(phase - counts) > 0.25] = 0
    return counts


def periods(t, clock, divided, bits, level, start=None, stop=None):
    """(input cycles, P) of each whole period of the divided clock between start and stop.

    Each period takes the P that the pins hold over its later part, which must not change there.
    """
    rises = crossings(t, divided, level, "rise", start)
    if stop is not None:
        rises = rises[rises <= stop]
    if len(rises) < 2:
        raise MeasureError(f"only {len(rises)} rising edges of the divided clock")
    counts = input_cycles(crossings(t, clock, level, "rise"), rises)
    early = ratio_word(t, bits, rises[:-1] + P_EARLY * np.diff(rises), level)
    late = ratio_word(t, bits, rises[1:] - P_LATE, level)
    if np.any(early != late):
        first = int(np.flatnonzero(early != late)[0])
        raise MeasureError(f"P changes late in the period from {rises[first] * 1e9:.2f} ns")
    return rises, counts, early


def worst_count(counts, words, word):
    """Count of the periods at P = word that lies furthest from 8 + word, the first of them on a tie."""
    chosen = counts[words == word]
    if len(chosen) == 0:
        raise MeasureError(f"no whole period at P = {word}")
    return int(chosen[np.argmax(np.abs(chosen - (8 + word)))])


def high_times(t, v, level, rises):
    """Time above level after each of rises, up to the next falling crossing."""
    falls = crossings(t, v, level, "fall", rises[0])
    after = np.searchsorted(falls, rises)
    if np.any(after >= len(falls)):
        raise MeasureError("a rising edge without a falling edge after it")
    return falls[after] - rises


def rise_times(t, v, rail, rises):
    """10 to 90% time of the rising edge through each of rises."""
    low = crossings(t, v, 0.1 * rail, "rise")
    high = crossings(t, v, 0.9 * rail, "rise")
    before = np.searchsorted(low, rises) - 1
    after = np.searchsorted(high, rises)
    if np.any(before < 0) or np.any(after >= len(high)):
        raise MeasureError("a rising edge without its 10% or 90% crossing")
    return high[after] - low[before]


def period_jitter(power, frequency, vdd, vt, temp_c, gamma=GAMMA):
    """Estimate of a ring's rms period jitter from its power and frequency, in seconds.

    This is the white-noise estimate for a ring oscillator of A. A. Abidi, Phase noise and
    jitter in CMOS ring oscillators (IEEE Journal of Solid-State Circuits, 2006),
    kappa^2 = 8 k T gamma / (3 P) * Vdd / (Vdd - Vt), with the period jitter kappa * sqrt(T)
    and eta taken as 1. It is no noise simulation and leaves out flicker noise.
    """
    if not (power > 0 and frequency > 0 and 0 < vt < vdd and temp_c > -273.15):
        raise MeasureError(f"no jitter estimate for {power} W, {frequency} Hz, vdd {vdd}, vt {vt}")
    kappa2 = 8 * BOLTZMANN * (temp_c + 273.15) * gamma / (3 * power) * vdd / (vdd - vt)
    return math.sqrt(kappa2 / frequency)


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    return float(text)


def ring_figures(data, temp_c):
    t = data["time"]
    rail = float(np.mean(data["v(vaux)"]))
    half = rail / 2
    ring = data["v(ring_out)"]
    clock = data["v(st_clk)"]
    bits = (data["v(p2)"], data["v(p1)"], data["v(p0)"])

    # find the run: en high once, then low
    en_edges = crossings(t, data["v(en)"], half, "both")
    if len(en_edges) != 2 or data["v(en)"][0] > half:
        raise MeasureError(f"en must rise once and fall once, it crosses {len(en_edges)} times")
    en_rise, en_fall = en_edges
    print(f"  en high from {en_rise * 1e9:.2f} to {en_fall * 1e9:.2f} ns")

    # count ring cycles in each whole st_clk period
    print("counting ring cycles in each st_clk period")
    rises, counts, words = periods(t, ring, clock, bits, half, en_rise, en_fall)
    for begin, count, word in zip(rises, counts, words):
        print(f"  from {begin * 1e9:.2f} ns, P = {word}: {count} ring cycles")
    ratio_11 = worst_count(counts, words, 3)
    ratio_12 = worst_count(counts, words, 4)
    periods_11 = np.diff(rises)[words == 3]

    # take the ring's frequency, power and the clock's shape over the same whole periods
    print("measuring the ring and st_clk")
    ring_rises = crossings(t, ring, half, "rise", rises[0])
    ring_rises = ring_rises[ring_rises <= rises[-1]]
    ring_hz = (len(ring_rises) - 1) / (ring_rises[-1] - ring_rises[0])
    ring_power = -time_average(t, data["i(vring)"], rises[0], rises[-1]) * rail
    divider_power = -time_average(t, data["i(vdiv)"], rises[0], rises[-1]) * rail
    if not (ring_power > 0 and divider_power > 0):
        raise MeasureError(f"supply power is {ring_power} W in the ring and {divider_power} W in the divider")
    high = high_times(t, clock, half, rises[:-1])
    edge = rise_times(t, clock, rail, rises)
    print(f"  ring {ring_power * 1e6:.1f} uW, divider {divider_power * 1e6:.1f} uW")

    # wait for the ring to stop, then average the leakage
    print("measuring the stopped ring")
    idle_start = en_fall + IDLE_SETTLE
    if t[-1] - idle_start < IDLE_LEAST:
        raise MeasureError(f"the run ends {(t[-1] - en_fall) * 1e9:.1f} ns after en falls")
    late = t >= en_fall + IDLE_SETTLE / 2
    stopped = len(crossings(t[late], ring[late], half, "both")) == 0 and float(np.max(ring[late])) < 0.1 * rail
    ring_idle = -time_average(t, data["i(vring)"], idle_start, t[-1])
    idle = ring_idle - time_average(t, data["i(vdiv)"], idle_start, t[-1])
    print(f"  ring_out {'held low' if stopped else 'not held low'} from {(en_fall + IDLE_SETTLE / 2) * 1e9:.1f} ns")

    # estimate the ring's period jitter
    vt = (float(data["v(vtn)"][-1]) + rail - float(data["v(vtp)"][-1])) / 2
    jitter = period_jitter(ring_power, ring_hz, rail, vt, temp_c)

    return [
        ("ring_ghz", ring_hz / 1e9, ".4f"),
        ("st_clk_mhz", 1e-6 / float(np.min(periods_11)), ".2f"),
        ("ratio_11", ratio_11, "d"),
        ("ratio_12", ratio_12, "d"),
        ("ring_power_uw", (ring_power + divider_power) * 1e6, ".1f"),
        ("ring_osc_power_uw", ring_power * 1e6, ".1f"),
        ("idle_current_na", idle * 1e9, ".3g"),
        ("ring_idle_current_na", ring_idle * 1e9, ".3g"),
        ("ring_stops_low", int(stopped), "d"),
        ("high_time_ns", float(np.min(high)) * 1e9, ".3f"),
        ("st_clk_rise_ps", float(np.max(edge)) * 1e12, ".1f"),
        ("ring_vt_v", vt, ".3f"),
        ("ring_jitter_fs", jitter * 1e15, ".0f"),
    ]


def divider_figures(data):
    t = data["time"]
    rail = float(np.mean(data["v(vaux)"]))
    half = rail / 2
    bits = (data["v(p2)"], data["v(p1)"], data["v(p0)"])

    # count clock cycles in each st_clk period while the clock runs, the first one left to settle
    print("counting clock cycles in each st_clk period")
    clock_rises = crossings(t, data["v(clk)"], half, "rise")
    if len(clock_rises) < 2:
        raise MeasureError(f"only {len(clock_rises)} rising clock edges")
    rises, counts, words = periods(t, data["v(clk)"], data["v(st_clk)"], bits, half, None, clock_rises[-1])
    rises, counts, words = rises[1:], counts[1:], words[1:]
    right = counts == 8 + words
    for begin, count, word, good in zip(rises, counts, words, right):
        print(f"  from {begin * 1e9:.2f} ns, P = {word}: {count} cycles{'' if good else ', wrong'}")
    missing = sorted(set(range(8)) - set(words.tolist()))
    if missing:
        print(f"  no whole period at P = {missing}")
    clock_hz = (len(clock_rises) - 1) / (clock_rises[-1] - clock_rises[0])
    return [
        ("ratios_ok", int(bool(np.all(right)) and not missing), "d"),
        ("clock_ghz", clock_hz / 1e9, ".3f"),
    ]


def main():
    run = post.run_folder()
    if len(sys.argv) > 1 and sys.argv[1] == "divider":
        print("reading ring_divider.txt")
        figures = divider_figures(read_wrdata(run / "ring_divider.txt", ("v(vaux)", "v(clk)", "v(st_clk)", "v(p2)", "v(p1)", "v(p0)")))
    else:
        temp_c = corner_temperature()
        print("reading ring.txt")
        names = ("v(vaux)", "v(en)", "v(ring_out)", "v(st_clk)", "v(p2)", "v(p1)", "v(p0)", "i(vring)", "i(vdiv)", "v(vtn)", "v(vtp)")
        figures = ring_figures(read_wrdata(run / "ring.txt", names), temp_c)
    post.report(figures)


if __name__ == "__main__":
    post.run(main, "ring_post")
