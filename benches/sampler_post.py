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

# Latch difference up to which a read is taken as linear in the input, in V. A bracket end
# that is already compressed still places the flip well when the other end lies close to it.
LINEAR_LIMIT = 1.0

# Latch difference below which a read is not yet taken as regeneration, in V
REGENERATION_FLOOR = 0.005

SAMPLERS = ("a", "b")
PINS = ("ip", "in", "qp", "qn")


def read_results(path, suffix=""):
    """Read the deck's result lines: kind, sampler, setting, time, decision, latch difference.
    The suffix picks one copy of the array deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    results = {"supply": None, "reads": None, "search": {}, "clock": {}, "output": {}, "capacitance": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "supply" and len(words) == 2:
                results[words[0]] = float(words[1])
                continue
            if words[0] == "reads" and len(words) > 1:
                results["reads"] = tuple(float(word) for word in words[1:])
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
            if max(abs(value) for value in values[3:]) > 10 or (not kind.startswith("offset") and abs(values[1]) > 1e-6):
                raise MeasureError(f"{path}:{number}: a measure did not run in '{line}'")
            results["search"].setdefault((kind, name), []).append((values[0], values[1], int(values[2]),
                                                                     tuple(values[3:])))
    if results["supply"] is None:
        raise MeasureError(f"{path}: no supply line")
    return results


def flip_point(trials, by_time, one_below, extend=False, times=None):
    """Point where the latch difference crosses zero between the closest trials that decided differently.

    Each trial is (setting, measured time, decision, latch differences), the differences read at
    the decision time first and then earlier, at times when given; a single number stands for one
    read. by_time takes the measured time as the coordinate, else the setting. one_below says
    that 1 is decided below the flip point and 0 above it. The two ends are compared on the latest
    read at which both are linear and agree with their decisions, else on their own reads carried
    to the decision time, else on the decision read. A trial on the wrong side, a decision read
    whose sign disagrees with its decision, or a search without both decisions fails, unless
    extend is set: then two runs that decided alike are extended along their compared reads, by
    at most their own spacing.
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
    if (not ones or not zeros) and extend:
        return extended(trials, index, times)
    if not ones or not zeros:
        raise MeasureError("a search never changed its decision, so the flip is outside its range")
    if one_below:
        low, high = max(ones, key=lambda trial: trial[index]), min(zeros, key=lambda trial: trial[index])
    else:
        low, high = max(zeros, key=lambda trial: trial[index]), min(ones, key=lambda trial: trial[index])
    if low[index] >= high[index]:
        raise MeasureError(f"decisions are not monotonic: {low[index]:.4g} and {high[index]:.4g} overlap")
    low_value, high_value = compared(low, high, times) or (low[3][0], high[3][0])
    return low[index] + (high[index] - low[index]) * low_value / (low_value - high_value)


def compared(first, second, times):
    """Latch differences of two trials that are in proportion to their distances from the flip.

    The latest read at which both are linear and agree with their decisions serves. Otherwise each
    trial's latest two reads that are linear, agree and grow give its regeneration time constant,
    along which its read is carried to the decision time. None when neither works."""
    for early_first, early_second in zip(first[3], second[3]):
        if max(abs(early_first), abs(early_second)) > LINEAR_LIMIT:
            continue
        if (early_first > 0) == (first[2] == 1) and (early_second > 0) == (second[2] == 1):
            return early_first, early_second
    if times is None:
        return None
    carried = [carried_read(trial, times) for trial in (first, second)]
    return None if None in carried else tuple(carried)


def carried_read(trial, times):
    """One trial's read carried to the decision time along its own regeneration, or None."""
    reads = trial[3]
    if len(reads) != len(times):
        raise MeasureError(f"{len(reads)} reads against {len(times)} read times")
    agree = [(value > 0) == (trial[2] == 1) for value in reads]
    for late in range(len(reads) - 1):
        early = late + 1
        if not (agree[late] and agree[early] and abs(reads[late]) <= LINEAR_LIMIT):
            continue
        if not abs(reads[late]) > abs(reads[early]) > REGENERATION_FLOOR:
            continue
        constant = (times[late] - times[early]) / math.log(abs(reads[late]) / abs(reads[early]))
        return reads[late] * math.exp((times[0] - times[late]) / constant)
    return None


def extended(trials, index, times):
    """Flip point on the line through two runs that decided alike."""
    if len(trials) != 2:
        raise MeasureError(f"{len(trials)} runs that decided alike")
    first, second = sorted(trials, key=lambda trial: trial[index])
    spacing = second[index] - first[index]
    if spacing <= 0:
        raise MeasureError("two runs at one setting")
    values = compared(first, second, times)
    if values is None or values[0] == values[1]:
        raise MeasureError("two runs on one side without reads to extend")
    flip = first[index] + spacing * values[0] / (values[0] - values[1])
    if flip < first[index] - spacing or flip > second[index] + spacing:
        raise MeasureError(f"the flip lies {flip - first[index]:.4g} from two runs {spacing:.4g} apart")
    return flip


def sampling_instant(results, name, offset, kind="instant", extend=False):
    """Time from the clock edge at which the input is sampled, from a bisection in time of the
    8 mV/ps ramp whose crossing of zero is measured against the clock edge."""
    search = results["search"]
    if (kind, name) not in search:
        raise MeasureError(f"no {kind} search for sampler {name}")
    instant = flip_point(search[(kind, name)], by_time=True, one_below=True, extend=extend, times=results["reads"])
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
STATES = range(4)
VCO_HZ = 6.4e9
APERTURE_SIGMAS = 2.563

# Differential amplitude of the array deck's full-swing drive, in V
ARRAY_AMPLITUDE = 0.35


def passed_share(aperture):
    """Share of the 6.4 GHz swing that a Gaussian window of this 10-90% width passes."""
    return math.exp(-0.5 * (2 * math.pi * VCO_HZ * aperture / APERTURE_SIGMAS) ** 2)


def residuals(figures, copy, amplitude):
    """Phase (degrees) and I and Q duty (percent) that the four exchange states leave of one
    copy's offsets and instants. In each state the I and Q readers' thresholds, referred to the
    signal at the share of the swing each passes, move the rising edges by their arcsines, and
    the readers' instants move them by the instant times the angular frequency; the logic
    averages the four states."""
    phase, duty_i, duty_q = 0.0, 0.0, 0.0
    for state in STATES:
        swap_iq, swap_pn = state >> 1, state & 1
        sign = 1 - 2 * swap_pn
        reader_i, reader_q = ("b", "a") if swap_iq else ("a", "b")
        levels = {}
        for signal, side in (("i", reader_i), ("q", reader_q)):
            share = passed_share(figures[f"aperture_{side}_ps_{copy}_{state}"] * 1e-12)
            level = sign * figures[f"offset_{side}_mv_{copy}_{state}"] * 1e-3 / (share * amplitude)
            if abs(level) >= 1:
                raise MeasureError(f"copy {copy} state {state}: offset beyond the swing that sampler {side} passes")
            levels[signal] = math.asin(level)
        skew = (figures[f"delay_{reader_i}_ps_{copy}_{state}"] - figures[f"delay_{reader_q}_ps_{copy}_{state}"]) * 1e-12
        phase += math.degrees(levels["q"] - levels["i"]) + 360.0 * VCO_HZ * skew
        duty_i -= 100.0 * levels["i"] / math.pi
        duty_q -= 100.0 * levels["q"] / math.pi
    count = len(STATES)
    return phase / count, duty_i / count, duty_q / count


def array_figures(folder, copies=ARRAY_COPIES, amplitude=ARRAY_AMPLITUDE):
    """Figures of every copy of the array deck run in folder, in each exchange state, what the
    exchanges leave of them, and the worst of them over the copies.

    Offsets are in the sampler's own sense at the source of the pair its state selects, and
    instants are from the clock's source edge. The aperture is measured in state 0 and stands
    for every state, as the sense stage and its clock are shared by all four. The names without
    a state are state 0's."""
    path = Path(folder) / "sampler_trials.txt"
    if copies < 1:
        raise MeasureError(f"{copies} copies")
    figures = {}
    for copy in range(1, copies + 1):
        results = read_results(path, f"_{copy}")
        times = results["reads"]
        if times is None:
            raise MeasureError(f"{path}: no reads line")
        for name in SAMPLERS:
            for kind in ("step0.1", "step0.9"):
                if (kind, name) not in results["search"]:
                    raise MeasureError(f"no {kind} search for sampler {name}_{copy}")
            late = flip_point(results["search"][("step0.1", name)], by_time=True, one_below=True, times=times)
            early = flip_point(results["search"][("step0.9", name)], by_time=True, one_below=True, times=times)
            for state in STATES:
                kind = f"offset_s{state}"
                if (kind, name) not in results["search"]:
                    raise MeasureError(f"no {kind} search for sampler {name}_{copy}")
                later = state > 0
                offset = flip_point(results["search"][(kind, name)], by_time=False, one_below=False, extend=later,
                                    times=times)
                instant = sampling_instant(results, name, offset, f"instant_s{state}", extend=later)
                figures[f"offset_{name}_mv_{copy}_{state}"] = offset * 1e3
                figures[f"delay_{name}_ps_{copy}_{state}"] = instant * 1e12
                figures[f"aperture_{name}_ps_{copy}_{state}"] = (late - early) * 1e12
            for label in ("offset", "delay", "aperture"):
                unit = "mv" if label == "offset" else "ps"
                figures[f"{label}_{name}_{unit}_{copy}"] = figures[f"{label}_{name}_{unit}_{copy}_0"]
        for state in STATES:
            figures[f"skew_ps_{copy}_{state}"] = figures[f"delay_a_ps_{copy}_{state}"] - figures[f"delay_b_ps_{copy}_{state}"]
        figures[f"skew_ps_{copy}"] = figures[f"skew_ps_{copy}_0"]
        figures[f"clk_to_out_ps_{copy}"] = clock_to_output(results) * 1e12
        phase, duty_i, duty_q = residuals(figures, copy, amplitude)
        figures[f"residual_phase_deg_{copy}"] = phase
        figures[f"residual_duty_i_pct_{copy}"] = duty_i
        figures[f"residual_duty_q_pct_{copy}"] = duty_q

    # Take the worst over the copies, sides and states
    every = [(copy, state) for copy in range(1, copies + 1) for state in STATES]
    figures["offset_max_mv"] = max(abs(figures[f"offset_{side}_mv_{copy}_{state}"])
                                   for side in SAMPLERS for copy, state in every)
    figures["aperture_max_ps"] = max(figures[f"aperture_{side}_ps_{copy}_0"]
                                     for side in SAMPLERS for copy in range(1, copies + 1))
    figures["skew_max_ps"] = max(abs(figures[f"skew_ps_{copy}_{state}"]) for copy, state in every)
    figures["clk_to_out_max_ps"] = max(figures[f"clk_to_out_ps_{copy}"] for copy in range(1, copies + 1))
    figures["residual_phase_max_deg"] = max(abs(figures[f"residual_phase_deg_{copy}"]) for copy in range(1, copies + 1))
    figures["residual_duty_max_pct"] = max(max(abs(figures[f"residual_duty_i_pct_{copy}"]),
                                               abs(figures[f"residual_duty_q_pct_{copy}"]))
                                           for copy in range(1, copies + 1))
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
              f"aperture {figures['aperture_max_ps']:.1f} ps at worst; after the exchanges "
              f"{figures['residual_phase_max_deg']:.3f} deg and {figures['residual_duty_max_pct']:.3f} %")
        post.report([(name, value, ".4f") for name, value in figures.items()])
        return

    run = post.run_folder()
    figures = sampler_figures(read_results(run / "sampler.txt"))
    print(f"  sampler: offsets {figures['offset_a_mv']:.2f} and {figures['offset_b_mv']:.2f} mV, "
          f"skew {figures['skew_ps']:.2f} ps")
    post.report(ordered(figures))


if __name__ == "__main__":
    post.run(main, "sampler_post")
