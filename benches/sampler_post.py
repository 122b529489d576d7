#!/usr/bin/env python3
"""Self-test sampler figures"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qpll import post  # noqa: E402
from qpll.measure import MeasureError  # noqa: E402

# Slope of the ramp that finds the sampling instant, in V/s (8 mV/ps)
RAMP_SLOPE = 8e9

# Latch difference up to which a read is taken as linear in the input, in V
LINEAR_LIMIT = 0.8

SAMPLERS = ("a", "b")
PINS = ("ip", "in", "qp", "qn")


def read_results(path, suffix=""):
    """Read the deck's result lines: kind, sampler, setting, time, decision, latch difference.
    The suffix picks one copy of the array deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    results = {"supply": None, "slope": None, "search": {}, "clock": {}, "output": {}, "capacitance": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in ("supply", "slope") and len(words) == 2:
                results[words[0]] = float(words[1])
                continue
            if len(words) < 6:
                raise ValueError
            kind, name = words[0], words[1]
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled line '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a number in '{line}'")
        if not name.endswith(suffix) or (suffix and name[:-len(suffix)] not in SAMPLERS + PINS):
            continue
        name = name[:len(name) - len(suffix)] if suffix else name
        if kind == "clock":
            results["clock"][name] = values[:2]
        elif kind == "output":
            results["output"][name] = values[0]
        elif kind == "capacitance":
            results["capacitance"][name] = values[0]
        else:
            if values[2] not in (0, 1):
                raise MeasureError(f"{path}:{number}: decision is neither 0 nor 1 in '{line}'")

            # A measure that failed leaves the deck's preset, a difference of 1 kV or a time of -1 s
            if max(abs(value) for value in values[3:]) > 10 or (kind != "offset" and abs(values[1]) > 1e-6):
                raise MeasureError(f"{path}:{number}: a measure did not run in '{line}'")
            results["search"].setdefault((kind, name), []).append((values[0], values[1], int(values[2]),
                                                                     tuple(values[3:])))
    if results["supply"] is None:
        raise MeasureError(f"{path}: no supply line")
    return results


def flip_point(trials, by_time, one_below):
    """Point where the latch difference crosses zero between the closest trials that decided differently.

    Each trial is (setting, measured time, decision, latch differences), the differences read at
    the decision time first and then earlier; a single number stands for one read. by_time takes
    the measured time as the coordinate, else the setting. one_below says that 1 is decided below
    the flip point and 0 above it. The latest read in which both ends of the bracket are within
    LINEAR_LIMIT and agree with their decisions is interpolated, else the decision read. A trial
    on the wrong side, a decision read whose sign disagrees with its decision, or a search
    without both decisions fails.
    """
    if not trials:
        raise MeasureError("a search has no trials")
    trials = [(*trial[:3], trial[3] if isinstance(trial[3], tuple) else (trial[3],)) for trial in trials]
    index = 1 if by_time else 0
    for trial in trials:
        if (trial[3][0] > 0) != (trial[2] == 1):
            raise MeasureError(f"decision {trial[2]} disagrees with the latch difference {trial[3][0]:.4g}")
    ones = [trial for trial in trials if trial[2] == 1]
    zeros = [trial for trial in trials if trial[2] == 0]
    if not ones or not zeros:
        raise MeasureError("a search never changed its decision, so the flip is outside its range")
    if one_below:
        low, high = max(ones, key=lambda trial: trial[index]), min(zeros, key=lambda trial: trial[index])
    else:
        low, high = max(zeros, key=lambda trial: trial[index]), min(ones, key=lambda trial: trial[index])
    if low[index] >= high[index]:
        raise MeasureError(f"decisions are not monotonic: {low[index]:.4g} and {high[index]:.4g} overlap")

    # Take the latest read that is still linear at both ends
    low_value, high_value = low[3][0], high[3][0]
    for early_low, early_high in zip(low[3], high[3]):
        if max(abs(early_low), abs(early_high)) > LINEAR_LIMIT:
            continue
        if (early_low > 0) == (low[2] == 1) and (early_high > 0) == (high[2] == 1):
            low_value, high_value = early_low, early_high
            break
    return low[index] + (high[index] - low[index]) * low_value / (low_value - high_value)


def sampling_instant(results, name, offset):
    """Time from the clock edge at which the input is sampled, found either by a bisection in time
    on the 8 mV/ps ramp (instant) or by a DC shift of a ramp fixed in time (ramp)."""
    search = results["search"]
    if ("ramp", name) in search:
        if not results["slope"] or results["slope"] <= 0:
            raise MeasureError("a ramp search without a positive slope line")
        trials = search[("ramp", name)]
        leads = [trial[1] for trial in trials]
        if max(leads) - min(leads) > 1e-12:
            raise MeasureError(f"the ramp of sampler {name} moved against its clock edge between runs")
        shift = flip_point(trials, by_time=False, one_below=False)
        return sum(leads) / len(leads) + (offset - shift) / results["slope"]
    if ("instant", name) not in search:
        raise MeasureError(f"no instant search for sampler {name}")
    instant = flip_point(search[("instant", name)], by_time=True, one_below=True)
    return instant + offset / RAMP_SLOPE


def clock_to_output(results):
    """The slower output edge: falling and rising of both samplers, or the single edge each
    sampler of the array deck makes."""
    clocks, outputs = results["clock"], results["output"]
    if outputs and not clocks:
        delays = []
        for name in SAMPLERS:
            if name not in outputs:
                raise MeasureError(f"no clock to output for sampler {name}")
            delays.append(outputs[name])
    else:
        delays = []
        for name in SAMPLERS:
            if name not in clocks:
                raise MeasureError(f"no clock to output for sampler {name}")
            delays += clocks[name]
    if min(delays) <= 0:
        raise MeasureError("a sampler output did not follow its clock")
    return max(delays)


def sampler_figures(results, capacitance=True):
    """Offsets, sampling instants, apertures, clock to output and, where asked, input capacitance."""
    search = results["search"]

    # Find each sampler's offset, instant and aperture
    figures = {}
    for name in SAMPLERS:
        for kind in ("offset", "step0.1", "step0.9"):
            if (kind, name) not in search:
                raise MeasureError(f"no {kind} search for sampler {name}")
        offset = flip_point(search[("offset", name)], by_time=False, one_below=False)
        late = flip_point(search[("step0.1", name)], by_time=True, one_below=True)
        early = flip_point(search[("step0.9", name)], by_time=True, one_below=True)
        figures[f"offset_{name}_mv"] = offset * 1e3
        figures[f"delay_{name}_ps"] = sampling_instant(results, name, offset) * 1e12
        figures[f"aperture_{name}_ps"] = (late - early) * 1e12
    figures["offset_max_mv"] = max(abs(figures["offset_a_mv"]), abs(figures["offset_b_mv"]))
    figures["skew_ps"] = figures["delay_a_ps"] - figures["delay_b_ps"]
    figures["aperture_max_ps"] = max(figures["aperture_a_ps"], figures["aperture_b_ps"])
    figures["clk_to_out_ps"] = clock_to_output(results) * 1e12

    # Read the input capacitance of each pin
    if not capacitance:
        return figures
    found = results["capacitance"]
    for pin in PINS:
        if pin not in found:
            raise MeasureError(f"no input capacitance for {pin}")
    figures["cin_ip_ff"] = found["ip"] * 1e15
    figures["cin_qp_ff"] = found["qp"] * 1e15
    values = [found[pin] * 1e15 for pin in PINS]
    figures["cin_spread_ff"] = max(values) - min(values)
    return figures


FORMATS = {"mv": ".3f", "ps": ".3f", "ff": ".3f"}


NAMES = ["offset_a_mv", "offset_b_mv", "offset_max_mv", "delay_a_ps", "delay_b_ps", "skew_ps",
         "aperture_a_ps", "aperture_b_ps", "aperture_max_ps", "clk_to_out_ps",
         "cin_ip_ff", "cin_qp_ff", "cin_spread_ff"]


def ordered(figures, suffix=""):
    """The figures in a fixed order as (name, number, format), with the copy's suffix."""
    return [(name + suffix, figures[name], FORMATS[name.rsplit("_", 1)[1]]) for name in NAMES if name in figures]


ARRAY_COPIES = 10

ARRAY_NAMES = ["offset_a_mv", "offset_b_mv", "delay_a_ps", "delay_b_ps", "skew_ps",
               "aperture_a_ps", "aperture_b_ps", "clk_to_out_ps"]


def array_figures(folder, copies=ARRAY_COPIES):
    """Figures of every copy of the array deck run in folder, and the worst of them over the copies."""
    path = Path(folder) / "sampler_trials.txt"
    if copies < 1:
        raise MeasureError(f"{copies} copies")
    figures = {}
    for copy in range(1, copies + 1):
        found = sampler_figures(read_results(path, f"_{copy}"), capacitance=False)
        for name in ARRAY_NAMES:
            figures[f"{name}_{copy}"] = found[name]

    # Take the worst over the copies
    def worst(name, size=abs):
        return max(size(figures[f"{name}_{copy}"]) for copy in range(1, copies + 1))
    figures["offset_max_mv"] = max(worst("offset_a_mv"), worst("offset_b_mv"))
    figures["aperture_max_ps"] = max(worst("aperture_a_ps", float), worst("aperture_b_ps", float))
    figures["clk_to_out_max_ps"] = worst("clk_to_out_ps", float)
    figures["skew_max_ps"] = worst("skew_ps")
    return figures


def write_array_figures(folder, copies=ARRAY_COPIES):
    """Write the array figures to sampler_array.txt in folder as name = value lines, and return them."""
    figures = array_figures(folder, copies)
    Path(folder, "sampler_array.txt").write_text("".join(f"{name} = {value:.4f}\n" for name, value in figures.items()))
    return figures


def main():
    # Figures of every copy of the array deck: --array FOLDER
    if len(sys.argv) > 1:
        if len(sys.argv) != 3 or sys.argv[1] != "--array":
            raise MeasureError("usage: sampler_post.py [--array FOLDER]")
        figures = write_array_figures(sys.argv[2])
        print(f"  sampler array: offset {figures['offset_max_mv']:.2f} mV, skew {figures['skew_max_ps']:.2f} ps, "
              f"aperture {figures['aperture_max_ps']:.1f} ps at worst")
        post.report([(name, value, ".4f") for name, value in figures.items()])
        return

    run = post.run_folder()
    figures = sampler_figures(read_results(run / "sampler.txt"))
    print(f"  sampler: offsets {figures['offset_a_mv']:.2f} and {figures['offset_b_mv']:.2f} mV, "
          f"skew {figures['skew_ps']:.2f} ps")
    post.report(ordered(figures))


if __name__ == "__main__":
    post.run(main, "sampler_post")
