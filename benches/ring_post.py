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

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import selftest  # noqa: E402

BOLTZMANN = 1.380649e-23

# Excess noise factor of the ring's devices, taken as 1 for 0.26 um channels
GAMMA = 1.0

# P is read at half of each output period and again just before its end, and the two must
# agree. The chain reads P 7 input cycles or more after the output's rising edge, which is past
# half of every period.
P_EARLY = 0.5
P_LATE = 100e-12

# The ring must be still from this long after en falls, over at least STOP_LEAST
STOP_SETTLE = 3e-9
STOP_LEAST = 4e-9

# A load setting is read this long after its pins cross half the rail, over at least SETTING_CYCLES
# in the ring bench and LOOP_CYCLES in the model bench's probe
SETTING_SETTLE = 1e-9
SETTING_CYCLES = 5
LOOP_CYCLES = 2
SETTINGS = 4


def ratio_word(t, bits, times, level):
    """Binary word of the pins' waveforms bits, most significant first, at each of times.

    From (p2, p1, p0) it is P = 4 p2 + 2 p1 + p0, and from (set1, set0) the load setting.
    """
    word = np.zeros(len(times), dtype=int)
    for bit in bits:
        word = 2 * word + (np.interp(times, t, bit) > level).astype(int)
    return word


def setting_windows(t, set1, set0, level, begin, end):
    """(start, stop) of the one stretch in [begin, end] where the pins hold each setting 2 set1 + set0.

    Each stretch starts SETTING_SETTLE after the pins last change. Stretches shorter than that
    are the pins passing through a setting while they change. A setting held in more than one
    stretch, or in none, fails.
    """
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples from {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    times = t[inside]
    codes = 2 * (set1[inside] > level).astype(int) + (set0[inside] > level).astype(int)
    changes = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [len(codes)]))
    windows = {}
    for first, after in zip(starts, stops):
        code = int(codes[first])
        start = times[first] + (SETTING_SETTLE if first > 0 else 0.0)
        stop = times[after] if after < len(times) else times[-1]
        if stop <= start:
            continue
        if code in windows:
            raise MeasureError(f"setting {code} is held twice, again from {times[first] * 1e9:.2f} ns")
        windows[code] = (start, stop)
    missing = sorted(set(range(SETTINGS)) - set(windows))
    if missing:
        raise MeasureError(f"setting {missing[0]} is never held")
    return windows


def window_frequency(rises, window, least=SETTING_CYCLES):
    """Mean frequency over the whole cycles whose rising edges lie in window, at least least of them."""
    inside = rises[(rises >= window[0]) & (rises <= window[1])]
    if len(inside) < least + 1:
        raise MeasureError(f"only {len(inside)} rising edges from {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def period_steps(frequencies):
    """Relative period step in percent from each setting to the next, from their frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 2 or np.any(frequencies <= 0):
        raise MeasureError(f"no period steps from frequencies {frequencies.tolist()}")
    return 100.0 * (frequencies[:-1] / frequencies[1:] - 1.0)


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


def duty_in(t, v, level, window):
    """Share of the whole cycles in window spent above level, in percent."""
    rises = crossings(t, v, level, "rise", window[0])
    rises = rises[rises <= window[1]]
    if len(rises) < 2:
        raise MeasureError(f"under one whole cycle from {window[0] * 1e9:.2f} ns")
    falls = crossings(t, v, level, "fall", rises[0])
    falls = falls[falls < rises[-1]]
    if len(falls) != len(rises) - 1:
        raise MeasureError("a cycle without exactly one falling crossing")
    return 100.0 * float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def furthest_from_half(duties):
    """The duty, in percent, that lies furthest from 50, the first of them on a tie."""
    duties = np.asarray(duties, dtype=float)
    return float(duties[np.argmax(np.abs(duties - 50.0))])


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

    # take the idle current from the operating point, before en rises
    # The supply switches let a stopped block's rail sink for microseconds or longer, and a window
    # after the stop would read less than the steady state.
    ring_idle = -float(data["i(vring)"][0])
    idle = ring_idle - float(data["i(vdiv)"][0])
    print(f"  idle at the operating point: ring {ring_idle * 1e9:.3g} nA, ring and divider {idle * 1e9:.3g} nA")

    # count ring cycles in each whole st_clk period, from the second st_clk edge
    # The divider powers up in any state, so its first edge after en rises may end a short period.
    print("counting ring cycles in each st_clk period")
    clock_rises = crossings(t, clock, half, "rise", en_rise)
    if len(clock_rises) < 3:
        raise MeasureError(f"only {len(clock_rises)} st_clk edges after en rises")
    rises, counts, words = periods(t, ring, clock, bits, half, clock_rises[1], en_fall)
    set1, set0 = data["v(set1)"], data["v(set0)"]
    codes_begin = ratio_word(t, (set1, set0), rises[:-1], half)
    codes_end = ratio_word(t, (set1, set0), rises[1:] - P_LATE, half)
    for begin, count, word, code in zip(rises, counts, words, codes_end):
        print(f"  from {begin * 1e9:.2f} ns, P = {word}, setting {code}: {count} ring cycles")
    ratio_11 = worst_count(counts, words, 3)
    ratio_12 = worst_count(counts, words, 4)
    fastest = (words == 3) & (codes_begin == 0) & (codes_end == 0)
    if not np.any(fastest):
        raise MeasureError("no whole st_clk period at P = 3 and setting 0")
    first_period = int(np.flatnonzero(fastest)[0])
    periods_11 = np.diff(rises)[fastest]

    # take the ring's frequency at each setting
    print("measuring the ring at each load setting")
    ring_rises = crossings(t, ring, half, "rise", rises[0])
    windows = setting_windows(t, set1, set0, half, rises[0], en_fall)
    ring_hz = [window_frequency(ring_rises, windows[code]) for code in range(SETTINGS)]
    duties = [duty_in(t, ring, half, windows[code]) for code in range(SETTINGS)]
    steps = period_steps(ring_hz)
    for code in range(SETTINGS):
        print(f"  setting {code} from {windows[code][0] * 1e9:.2f} to {windows[code][1] * 1e9:.2f} ns: "
              f"{ring_hz[code] / 1e9:.4f} GHz, duty {duties[code]:.2f}%")
    print(f"  period steps {', '.join(f'{step:.2f}' for step in steps)}%")

    # take the power at setting 0 and the clock's shape over every whole period
    print("measuring power at setting 0 and the shape of st_clk")
    begin, end = rises[first_period], rises[first_period + 1]
    ring_power = -time_average(t, data["i(vring)"], begin, end) * rail
    divider_power = -time_average(t, data["i(vdiv)"], begin, end) * rail
    if not (ring_power > 0 and divider_power > 0):
        raise MeasureError(f"supply power is {ring_power} W in the ring and {divider_power} W in the divider")
    high = high_times(t, clock, half, rises[:-1])
    edge = rise_times(t, clock, rail, rises)
    print(f"  ring {ring_power * 1e6:.1f} uW, divider {divider_power * 1e6:.1f} uW")

    # check that the ring stops low
    print("checking the stopped ring")
    if t[-1] - en_fall < STOP_SETTLE + STOP_LEAST:
        raise MeasureError(f"the run ends {(t[-1] - en_fall) * 1e9:.1f} ns after en falls")
    late = t >= en_fall + STOP_SETTLE
    stopped = len(crossings(t[late], ring[late], half, "both")) == 0 and float(np.max(ring[late])) < 0.1 * rail
    print(f"  ring_out {'held low' if stopped else 'not held low'} from {(en_fall + STOP_SETTLE) * 1e9:.1f} ns")

    # estimate the ring's period jitter at setting 0
    vt = (float(data["v(vtn)"][-1]) + rail - float(data["v(vtp)"][-1])) / 2
    jitter = period_jitter(ring_power, ring_hz[0], rail, vt, temp_c)

    figures = [(f"ring_ghz_{code}", ring_hz[code] / 1e9, ".4f") for code in range(SETTINGS)]
    figures += [(f"st_clk_mhz_{code}", ring_hz[code] / 11 / 1e6, ".2f") for code in range(SETTINGS)]
    return figures + [
        ("ring_step_min_pct", float(np.min(steps)), ".2f"),
        ("ring_step_max_pct", float(np.max(steps)), ".2f"),
        ("ring_duty_pct", furthest_from_half(duties), ".2f"),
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


def pulled_figures(values):
    """The self-test model's reading with each setting in turn held on 8, 7.5 and 23/3 VCO
    cycles, read by ideal samplers, so that the figure is the ring's own."""
    ring_hz = [values[f"ring_ghz_{code}"] * 1e9 for code in range(SETTINGS)]
    print("running the self-test model with each ring setting held on a ratio of VCO cycles")
    worst = selftest.pulled_with_ideal_samplers(ring_hz, values["ring_jitter_fs"] * 1e-15)
    return [("pulled_phase_error_deg", worst.phase, ".3f"), ("pulled_duty_error_pct", worst.duty, ".3f"),
            ("pulled_flagged", worst.flagged, "d")]


LOOP_RING_COLUMNS = ("v(vaux)", "v(en)", "v(set1)", "v(set0)", "v(ring_out)", "i(vring)", "v(vtn)", "v(vtp)")


def loop_ring_figures(data, temp_c):
    """Ring frequency at each load setting, and power and period jitter at setting 0, from loop_ring.txt.

    Returns a dict: ring_hz (a list of the four settings' frequencies in Hz), power_w, vt_v and
    jitter_s. The first ring cycle after en rises is left out as the ring's start.
    """
    t = data["time"]
    rail = float(np.mean(data["v(vaux)"]))
    half = rail / 2
    en_rises = crossings(t, data["v(en)"], half, "rise")
    if len(en_rises) != 1:
        raise MeasureError(f"en must rise once, it rises {len(en_rises)} times")
    rises = crossings(t, data["v(ring_out)"], half, "rise", en_rises[0])
    if len(rises) < 2:
        raise MeasureError(f"only {len(rises)} ring edges after en rises")
    windows = setting_windows(t, data["v(set1)"], data["v(set0)"], half, rises[1], t[-1])
    ring_hz = [window_frequency(rises, windows[code], LOOP_CYCLES) for code in range(SETTINGS)]

    # average the power over the whole cycles of setting 0
    inside = rises[(rises >= windows[0][0]) & (rises <= windows[0][1])]
    power = -time_average(t, data["i(vring)"], inside[0], inside[-1]) * rail
    vt = (float(data["v(vtn)"][-1]) + rail - float(data["v(vtp)"][-1])) / 2
    jitter = period_jitter(power, ring_hz[0], rail, vt, temp_c)
    return {"ring_hz": ring_hz, "power_w": power, "vt_v": vt, "jitter_s": jitter}


def loop_ring(runner):
    """Ring frequency at each of its four settings, and its period jitter at the first, estimated from its power."""
    place, _ = runner.run("loop_ring", "selftest_ring")
    data = read_wrdata(place / "loop_ring.txt", LOOP_RING_COLUMNS)
    found = loop_ring_figures(data, float(os.environ["SIGNOFF_TEMP"]))
    ring_hz, jitter = found["ring_hz"], found["jitter_s"]
    print(f"loop: ring {', '.join(f'{hertz / 1e9:.4f}' for hertz in ring_hz)} GHz at its settings, "
          f"{found['power_w'] * 1e6:.1f} uW, period jitter {jitter * 1e15:.0f} fs (estimate)", flush=True)
    return ring_hz, jitter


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
        names = ("v(vaux)", "v(en)", "v(set1)", "v(set0)", "v(ring_out)", "v(st_clk)", "v(p2)", "v(p1)", "v(p0)",
                 "i(vring)", "i(vdiv)", "v(vtn)", "v(vtp)")
        figures = ring_figures(read_wrdata(run / "ring.txt", names), temp_c)
        figures += pulled_figures(dict((name, value) for name, value, _ in figures))
    post.report(figures)


if __name__ == "__main__":
    post.run(main, "ring_post")
