#!/usr/bin/env python3
"""Self-test model: the counters' arithmetic on the real sample sequence"""

import argparse
import json
import math
import sys

import numpy as np

VCO_HZ = 6.4e9
PER_STATE = 16384
SETTLE_EDGES = 16
GUARD_EDGES = 2
STEP = 25033
RATIO_LOW = 11
LFSR_SEED = 1
RUNS = 4                         # ring settings, one run of 2^16 samples each
APERTURE_SIGMAS = 2.563          # 10-90% width of a Gaussian window in sigmas
PHASE_ERRORS_DEG = (-8.0, -4.0, 0.0, 4.0, 8.0)
DUTY_ERRORS_PCT = (-3.0, 3.0)
SEEDS = (1, 2, 3, 4)
PULLED_RATIOS = ((8, 1), (15, 2), (23, 3))
PULL_RANGE = 0.01                # settings within this share of a held one are held too
PHASE_AGREE_DEG = 1.5            # three of the four runs within this, or the reading is flagged
DUTY_AGREE_PCT = 0.8
SWEEP_POINTS = 121
SWEEP_PAIRS = 2


def dither_ratios(count):
    """Division ratios after each edge of the sample clock, as st_dither sets them."""
    lfsr, phase = LFSR_SEED, 0
    ratios = np.empty(count, dtype=np.int64)
    for index in range(count):
        total = phase + STEP + (lfsr & 1)
        lfsr = ((lfsr << 1) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)) & 0x7FFF
        phase = total & 0xFFFF
        ratios[index] = RATIO_LOW + (total >> 16)
    return ratios


def schedule():
    """Exchange state of each counted sample, in the order that st_counts takes them.

    Edge e sets the state, and the sample taken at edge e + 1 counts when edge e left the
    counters counting. Returns the index of each counted sampling edge and its state.
    """
    edges, states = [], []
    edge = SETTLE_EDGES
    for state in range(4):
        edge += GUARD_EDGES
        edges.append(np.arange(edge, edge + PER_STATE) + 1)
        states.append(np.full(PER_STATE, state))
        edge += PER_STATE
    return np.concatenate(edges), np.concatenate(states), edge + 2


SAMPLE_EDGES, STATES, EDGE_COUNT = schedule()
RATIOS = dither_ratios(EDGE_COUNT)


def edge_times(ring_s, jitter_s, seed, count=EDGE_COUNT, accumulate=True):
    """Times of the sample clock's rising edges: the ring's periods, dithered ratios and jitter.

    A free ring's period jitter adds up over the ring cycles of each sample and over the
    run. A ring pulled by the VCO keeps its place against it, so its jitter is drawn afresh
    at every edge and does not add up.
    """
    rng = np.random.default_rng(seed)
    ratios = RATIOS[:count] if count <= EDGE_COUNT else dither_ratios(count)
    if accumulate:
        periods = ratios * ring_s + np.sqrt(ratios) * jitter_s * rng.standard_normal(count)
        ideal = np.concatenate(([0.0], np.cumsum(periods[:-1])))
    else:
        ideal = np.concatenate(([0.0], np.cumsum(ratios[:-1] * ring_s))) + jitter_s * rng.standard_normal(count)
    start = rng.random() / VCO_HZ
    return start + ideal


def per_state(sampler):
    """A sampler as four (offset, delay, aperture) rows, one for each exchange state."""
    rows = np.asarray(sampler, dtype=float)
    if rows.shape == (3,):
        rows = np.tile(rows, (4, 1))
    if rows.shape != (4, 3):
        raise ValueError(f"a sampler needs (offset, delay, aperture) or four of them, not shape {rows.shape}")
    return rows


OMEGA = 2 * math.pi * VCO_HZ
TWO_PI = 2 * math.pi
KEY_STEP = 8.0

# A sample is decided again one by one when its sine lies within LEVEL_GUARD of a sampler's
# threshold, scaled by the terms that single precision rounds, or its phase lies within
# PHASE_GUARD rad of such a sine. The single-precision read is off by at most ten roundings of
# 2^-24 of those terms, and the phase reduced against a rounded 2 pi is off by under 2e-7 rad
# below LONGEST_TURN (27 ms of sample times) and by 5e-9 rad in a 1 ms run.
LEVEL_GUARD = 2.0 ** -18
PHASE_GUARD = 1e-6
LONGEST_TURN = 2.0 ** 30


def lined_up(sine, cosine, states, sampler_a, sampler_b):
    """Each sample's sampler terms in single precision, lined up by whether it reads I or Q.

    Returns the sign and p/n exchange of each sample, then offset and sine of the sampler
    reading I, then offset, sine and cosine of the one reading Q.
    """
    swap_iq, swap_pn = states >> 1, (states & 1).astype(bool)
    sides = []
    for sampler in (sampler_a, sampler_b):
        offset, delay, aperture = per_state(sampler).T
        gain = np.exp(-0.5 * (OMEGA * aperture / APERTURE_SIGMAS) ** 2)
        turn_sine, turn_cosine = (gain * np.sin(OMEGA * delay))[states], (gain * np.cos(OMEGA * delay))[states]
        sides.append((offset[states], sine * turn_cosine + cosine * turn_sine, cosine * turn_cosine - sine * turn_sine))

    # Sampler A reads I unless I and Q are exchanged
    # Single precision keeps a microvolt against the 0.45 V swing and halves the memory traffic
    exchanged = swap_iq == 1
    i_offset, i_sine, _ = (np.where(exchanged, b, a).astype(np.float32) for a, b in zip(*sides))
    q_offset, q_sine, q_cosine = (np.where(exchanged, a, b).astype(np.float32) for a, b in zip(*sides))
    sign = (1.0 - 2.0 * swap_pn).astype(np.float32)
    return sign, swap_pn, i_offset, i_sine, q_offset, q_sine, q_cosine


def levels(lined, amplitude, phase_error_deg, duty_i_pct, duty_q_pct):
    """I and Q as the logic takes them from each sample, the p/n exchange undone.

    The outputs are differential sine waves of the given amplitude, shifted by a constant
    so that their duty cycles carry the injected errors, and Q lags I by 90 degrees plus
    the injected phase error. Both samplers read the complement when p and n are exchanged.
    """
    sign, swap_pn, i_offset, i_sine, q_offset, q_sine, q_cosine = lined
    lag = 2 * math.pi * (90.0 + phase_error_deg) / 360.0
    shift_i, shift_q = math.sin(math.pi * duty_i_pct / 100), math.sin(math.pi * duty_q_pct / 100)
    scale = np.float32(amplitude)
    i_wave = scale * (i_sine + np.float32(shift_i))
    q_wave = scale * (q_sine * np.float32(math.cos(lag)) - q_cosine * np.float32(math.sin(lag)) + np.float32(shift_q))
    return (sign * i_wave > i_offset) ^ swap_pn, (sign * q_wave > q_offset) ^ swap_pn


def errors(counts, total, phase_error_deg, duty_i_pct, duty_q_pct):
    """Phase and duty errors that the logic reports, in degrees and percent, from its counts.

    The logic reads the spacing of the rising edges, which a duty error moves by half its
    share of the cycle, so that spacing is the truth the reading is held to.
    """
    count_i, count_q, _, count_i_only = counts
    phase = (count_i_only - total / 4) * 360.0 / total
    spacing = phase_error_deg + 180.0 * (duty_i_pct - duty_q_pct) / 100.0
    return (phase - spacing,
            (count_i - total / 2) * 100.0 / total - duty_i_pct,
            (count_q - total / 2) * 100.0 / total - duty_q_pct)


class Sampling:
    """Two samplers on one sample sequence, read sample by sample."""

    def __init__(self, times, states, sampler_a, sampler_b):
        self.total = len(states)
        self.lined = lined_up(np.sin(OMEGA * times), np.cos(OMEGA * times), states, sampler_a, sampler_b)

    def counts(self, amplitude, phase_error_deg, duty_i_pct, duty_q_pct):
        """Samples with I high, Q high, I and Q different, and I high with Q low."""
        level_i, level_q = levels(self.lined, amplitude, phase_error_deg, duty_i_pct, duty_q_pct)
        return (np.count_nonzero(level_i), np.count_nonzero(level_q), np.count_nonzero(level_i ^ level_q),
                np.count_nonzero(level_i & ~level_q))

    def read(self, amplitude, phase_error_deg, duty_i_pct, duty_q_pct):
        """Phase and duty errors that the logic reports (see errors)."""
        case = phase_error_deg, duty_i_pct, duty_q_pct
        return errors(self.counts(amplitude, *case), self.total, *case)


class Phases:
    """One run's sample phases within the VCO cycle, sorted by exchange state and phase.

    Each sample is keyed by its phase plus KEY_STEP times its state, so the four states sort
    apart and one binary search serves them all.
    """

    def __init__(self, times, states):
        times, states = np.asarray(times, dtype=float), np.asarray(states)
        if times.shape != states.shape or times.ndim != 1:
            raise ValueError(f"sample times of shape {times.shape} do not match states of shape {states.shape}")
        if not np.all((states >= 0) & (states < 4)):
            raise ValueError("exchange states run from 0 to 3")
        turns = OMEGA * times
        if len(turns) and not np.max(np.abs(turns)) < LONGEST_TURN:
            raise ValueError("sample times too late to hold their phase within the guard")
        self.times, self.states, self.total = times, states, len(states)
        keys = turns - np.floor(turns / TWO_PI) * TWO_PI + KEY_STEP * states
        self.order = np.argsort(keys)
        self.keys = keys[self.order]


def pieces(start, end):
    """Phases from START up to END, each span shorter than the cycle, as two pieces within one
    VCO cycle, the second empty unless the span wraps. Shape (..., piece, start or end).

    A piece that reaches an end of the cycle runs on to infinity, so a phase reduced to just
    outside 0 to 2 pi still counts in it.
    """
    span = end - start
    start = np.mod(start, TWO_PI)
    stop = start + span
    wraps = stop > TWO_PI
    first = np.stack([start, np.where(wraps, np.inf, stop)], axis=-1)
    second = np.stack([np.where(wraps, -np.inf, 0.0), np.where(wraps, stop - TWO_PI, 0.0)], axis=-1)
    return np.stack([first, second], axis=-2)


class Arcs:
    """Two samplers reading a list of injected cases, counted on any run from the arcs of phase
    where each reads high.

    In one state a sampler reads high where gain * sin(theta + turn) + shift exceeds
    offset / amplitude, or is not below -offset / amplitude with p and n exchanged. Samples
    in a guard about each end of an arc are decided again sample by sample.
    """

    def __init__(self, sampler_a, sampler_b, amplitude, cases):
        self.pair, self.amplitude, self.cases = (sampler_a, sampler_b), amplitude, list(cases)
        self.redecided = 0

        # Pick the terms of the samplers reading I and Q in each state
        rows = np.stack([per_state(sampler) for sampler in self.pair])
        terms = rows[np.array([[0, 1], [0, 1], [1, 0], [1, 0]]), np.arange(4)[:, None]]
        offset = terms[..., 0]
        threshold = np.where((np.arange(4) & 1)[:, None] == 1, -offset, offset)
        gain = np.exp(-0.5 * (OMEGA * terms[..., 2] / APERTURE_SIGMAS) ** 2)

        # Shift and turn each case, by case, state, then I or Q
        phase_error, duty_i, duty_q = np.asarray(self.cases, dtype=float).reshape(-1, 3).T
        lag = 2 * np.pi * (90.0 + phase_error) / 360.0
        shift = np.sin(np.pi * np.stack([duty_i, duty_q], axis=-1) / 100)[:, None, :]
        turn = OMEGA * terms[..., 1] - np.stack([np.zeros_like(lag), lag], axis=-1)[:, None, :]

        # Find the threshold on the sine and the band about it that single precision can blur
        with np.errstate(all="ignore"):
            level = (threshold / amplitude - shift) / gain
            band = LEVEL_GUARD * (1 + (np.abs(shift) + np.abs(offset) / amplitude) / gain)
            low, high = level - band, level + band
        whole = ((not amplitude > 0) | ~(gain > 0) | ~np.isfinite(low) | ~np.isfinite(high)
                 | ((low <= -1) & (high >= 1)))

        # Run the arc from the rising crossing to the falling one, and guard each crossing of the band
        rise, bottom, top = np.arcsin(np.clip([level, low, high], -1, 1))
        starts = np.stack([rise, bottom - PHASE_GUARD, np.pi - top - PHASE_GUARD]) - turn
        ends = np.stack([np.pi - rise, top + PHASE_GUARD, np.pi - bottom + PHASE_GUARD]) - turn
        arc, *guards = pieces(starts, ends)
        arc = np.where((level <= -1)[..., None, None], [[-np.inf, np.inf], [0.0, 0.0]], arc)
        arc = np.where(((level >= 1) | whole)[..., None, None], 0.0, arc)
        guard = np.where(((low >= 1) | (high <= -1))[..., None, None], 0.0, np.concatenate(guards, axis=-2))
        guard = np.where(whole[..., None, None], [[-np.inf, np.inf]] + [[0.0, 0.0]] * 3, guard)

        # Move each state to its own stretch of keys, and overlap the arcs of I and Q
        stretch = KEY_STEP * np.arange(4)[:, None, None, None]
        self.arc = np.clip(arc, -1, KEY_STEP - 1) + stretch
        self.guard = np.clip(guard, -1, KEY_STEP - 1) + stretch
        self.both = np.stack([np.maximum(self.arc[:, :, 0, :, None, 0], self.arc[:, :, 1, None, :, 0]),
                              np.minimum(self.arc[:, :, 0, :, None, 1], self.arc[:, :, 1, None, :, 1])], axis=-1)
        bounds = np.concatenate([self.arc.ravel(), self.both.ravel(), self.guard.ravel()])
        self.queries, self.query_of = np.unique(bounds, return_inverse=True)

    def counts(self, phases):
        """Samples of one run with I high, Q high, I and Q different, and I high with Q low, a row
        for each case."""
        # Count each arc and each overlap with one search
        keys = phases.keys
        found = np.split(np.searchsorted(keys, self.queries)[self.query_of], np.cumsum([self.arc.size, self.both.size]))
        in_arc, in_both, in_guard = (part.reshape(bounds.shape)
                                     for part, bounds in zip(found, (self.arc, self.both, self.guard)))
        count_i, count_q = np.sum(in_arc[..., 1] - in_arc[..., 0], axis=(1, 3)).T
        count_both = np.sum(np.maximum(in_both[..., 1] - in_both[..., 0], 0), axis=(1, 2, 3))

        # Decide the guarded samples again as Sampling does, and correct every case on all of
        # them, because a case's correction is nil outside its own guard
        guarded = in_guard[..., 1] > in_guard[..., 0]
        if np.any(guarded):
            where = np.unique(np.concatenate([np.arange(first, last) for first, last in in_guard[guarded]]))
            members, key = phases.order[where], keys[where]
            states = phases.states[members]

            # numpy takes float64 sine and cosine element by element, so these are the values
            # that Sampling takes from the whole run, bit for bit
            turns = OMEGA * phases.times[members]
            lined = lined_up(np.sin(turns), np.cos(turns), states, *self.pair)
            for index in np.flatnonzero(np.any(guarded, axis=(1, 2, 3))):
                bounds = self.arc[index, states]
                arc_i, arc_q = np.any((key[:, None, None] >= bounds[..., 0]) & (key[:, None, None] < bounds[..., 1]),
                                      axis=2).T
                high_i, high_q = levels(lined, self.amplitude, *self.cases[index])
                count_i[index] += np.count_nonzero(high_i) - np.count_nonzero(arc_i)
                count_q[index] += np.count_nonzero(high_q) - np.count_nonzero(arc_q)
                count_both[index] += np.count_nonzero(high_i & high_q) - np.count_nonzero(arc_i & arc_q)
            self.redecided += len(where)
        return np.stack([count_i, count_q, count_i + count_q - 2 * count_both, count_i - count_both], axis=-1)


def readings(times, states, sampler_a, sampler_b, amplitude, phase_error_deg, duty_i_pct, duty_q_pct):
    """One run's phase and duty errors (Sampling.read on a sequence of its own)."""
    return Sampling(times, states, sampler_a, sampler_b).read(amplitude, phase_error_deg, duty_i_pct, duty_q_pct)


def combine(runs, agree):
    """Median of the runs' readings, and whether three of them agree within the limit.

    With four runs the median is the mean of the middle two. One run far off, as a run at a
    ring setting that the VCO pulls onto a whole ratio would be, leaves three that agree, so
    the median stays trusted.
    """
    ordered = np.sort(np.asarray(runs, dtype=float))
    count = len(ordered)
    middle = (ordered[(count - 1) // 2] + ordered[count // 2]) / 2
    tightest = min(ordered[index + count - 2] - ordered[index] for index in range(2))
    return middle, tightest <= agree


def ring_periods(ring_hz, scale=1.0):
    return [scale / hertz for hertz in ring_hz]


def sequences(periods, jitter_s, seed, pulled=None):
    """Sample times of the four runs.

    PULLED is the setting that the VCO holds on its ratio. Any setting within the pulling
    range of it is held on the same ratio, so settings that do not step the ring are all held.
    """
    runs = []
    for setting, period in enumerate(periods):
        held = pulled is not None and abs(period / periods[pulled] - 1) < PULL_RANGE
        if held:
            period = periods[pulled]
        times = edge_times(period, jitter_s, seed * 16 + setting, accumulate=not held)
        runs.append(times[SAMPLE_EDGES])
    return runs


def measure(runs, pair, amplitude, cases):
    """Median readings and trust of the four runs for each injected case.

    RUNS holds each run's sample times or its Phases. Returns a list of (phase, duty_i,
    duty_q, trusted) in the order of CASES.
    """
    phased = [run if isinstance(run, Phases) else Phases(run, STATES) for run in runs]
    arcs = Arcs(pair[0], pair[1], amplitude, cases)
    counted = [arcs.counts(phases) for phases in phased]
    results = []
    for index, case in enumerate(cases):
        each = np.array([errors(counts[index], phases.total, *case) for counts, phases in zip(counted, phased)])
        phase, phase_ok = combine(each[:, 0], PHASE_AGREE_DEG)
        duty_i, duty_i_ok = combine(each[:, 1], DUTY_AGREE_PCT)
        duty_q, duty_q_ok = combine(each[:, 2], DUTY_AGREE_PCT)
        results.append((phase, duty_i, duty_q, phase_ok and duty_i_ok and duty_q_ok))
    return results


def cases():
    """Injected (phase, duty of I, duty of Q): phase errors alone, then duty errors alone."""
    phase_cases = [(error, 0.0, 0.0) for error in PHASE_ERRORS_DEG]
    duty_cases = [(0.0, error, 0.0) for error in DUTY_ERRORS_PCT] + [(0.0, 0.0, error) for error in DUTY_ERRORS_PCT]
    return phase_cases, duty_cases


class Worst:
    """Worst trusted readings, and the count of flagged ones."""

    def __init__(self):
        self.phase = self.duty = self.cross = 0.0
        self.flagged = self.total = 0

    def add(self, phase_results, duty_results):
        for phase, duty_i, duty_q, trusted in phase_results + duty_results:
            self.total += 1
            self.flagged += not trusted
        for phase, _, _, trusted in phase_results:
            if trusted:
                self.phase = max(self.phase, abs(phase))
        for phase, duty_i, duty_q, trusted in duty_results:
            if trusted:
                self.duty = max(self.duty, abs(duty_i), abs(duty_q))
                self.cross = max(self.cross, abs(phase))


def evaluate(periods, jitter_s, samplers, amplitude, seeds=SEEDS, pulled=None):
    """Worst trusted readings over the samplers and seeds at one set of ring periods."""
    phase_cases, duty_cases = cases()
    worst = Worst()
    for seed in seeds:
        runs = [Phases(times, STATES) for times in sequences(periods, jitter_s, seed, pulled)]
        for pair in samplers:
            results = measure(runs, pair, amplitude, phase_cases + duty_cases)
            worst.add(results[:len(phase_cases)], results[len(phase_cases):])
    return worst


def pulled_periods(ring_hz, setting, numerator, denominator):
    """The four settings' periods with one of them held on a ratio of VCO cycles."""
    held = numerator / denominator / VCO_HZ
    return [held * ring_hz[setting] / hertz for hertz in ring_hz]


def worst_pairs(ring_hz, jitter_s, samplers, amplitude, count):
    """The sampler pairs that read worst at the nominal ring, for the sweep."""
    scores = []
    for index, pair in enumerate(samplers):
        worst = evaluate(ring_periods(ring_hz), jitter_s, [pair], amplitude, seeds=SEEDS[:1])
        scores.append((max(worst.phase, worst.cross, 2 * worst.duty), index))
    return [samplers[index] for _, index in sorted(scores, reverse=True)[:count]]


def sweep(ring_hz, jitter_s, samplers, amplitude, spread, points, verbose=False):
    """Worst readings over ring frequencies within the spread around the corner's."""
    worst = Worst()
    each = []
    for scale in np.linspace(1 - spread, 1 + spread, points):
        point = evaluate(ring_periods(ring_hz, 1 / scale), jitter_s, samplers, amplitude, seeds=SEEDS[:1])
        each.append(point.phase)
        worst.phase, worst.duty = max(worst.phase, point.phase), max(worst.duty, point.duty)
        worst.cross = max(worst.cross, point.cross)
        worst.flagged += point.flagged
        worst.total += point.total
        if verbose:
            print(f"ring x{scale:.4f}: phase {point.phase:.3f} deg, duty {point.duty:.3f} %, "
                  f"under duty {point.cross:.3f} deg, flagged {point.flagged} of {point.total}", flush=True)
    return worst, np.array(each)


def pulled_with_ideal_samplers(ring_hz, jitter_s, amplitude=0.45):
    """Worst trusted phase and duty errors, and flagged readings, with each setting in turn
    held on each ratio, read by ideal samplers. A figure of the ring alone."""
    ideal = ((0.0, 0.0, 0.0), (0.0, 0.0, 0.0))
    worst = Worst()
    for numerator, denominator in PULLED_RATIOS:
        for setting in range(len(ring_hz)):
            case = evaluate(pulled_periods(ring_hz, setting, numerator, denominator), jitter_s, [ideal], amplitude,
                            seeds=SEEDS[:2], pulled=setting)
            worst.phase, worst.duty = max(worst.phase, case.phase), max(worst.duty, case.duty)
            worst.flagged += case.flagged
            worst.total += case.total
    return worst


def read_samplers(path):
    with open(path) as handle:
        pairs = json.load(handle)
    try:
        samplers = [tuple(per_state(sampler) for sampler in pair) for pair in pairs]
    except (TypeError, ValueError) as problem:
        sys.exit(f"selftest: {path}: {problem}")
    if not samplers or any(len(pair) != 2 for pair in samplers):
        sys.exit("selftest: the sampler file needs pairs of samplers, each (offset, delay, aperture) or four of them")
    return samplers


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring-ghz", required=True,
                        help="ring frequency at each of the four settings at the corner, comma-separated")
    parser.add_argument("--jitter-fs", type=float, required=True, help="ring period jitter, rms")
    parser.add_argument("--amplitude", type=float, required=True, help="differential output amplitude, V peak")
    parser.add_argument("--samplers", required=True, help="JSON list of sampler pairs (see read_samplers)")
    parser.add_argument("--spread", type=float, default=0.12,
                        help="ring frequencies swept, as a share either side of the corner's")
    parser.add_argument("--points", type=int, default=SWEEP_POINTS, help="ring frequencies in the sweep")
    parser.add_argument("--sweep-only", action="store_true", help="print the sweep point by point and stop")
    args = parser.parse_args()

    ring_hz = [float(value) * 1e9 for value in args.ring_ghz.split(",")]
    if len(ring_hz) != RUNS or any(not hertz > 0 for hertz in ring_hz):
        sys.exit(f"selftest: --ring-ghz needs {RUNS} positive frequencies")
    jitter = args.jitter_fs * 1e-15
    samplers = read_samplers(args.samplers)
    sweep_pairs = worst_pairs(ring_hz, jitter, samplers, args.amplitude, SWEEP_PAIRS)

    if args.sweep_only:
        worst, each = sweep(ring_hz, jitter, sweep_pairs, args.amplitude, args.spread, args.points, verbose=True)
        for share in (50, 90, 100):
            print(f"phase_p{share}_deg = {np.percentile(each, share):.3f}")
        print(f"flagged_share = {worst.flagged / worst.total:.4f}")
        return

    figures = {}

    # Nominal ring settings, every sampler pair and seed
    print(f"selftest: rings of {', '.join(f'{hertz / 1e9:.4f}' for hertz in ring_hz)} GHz, "
          f"{len(samplers)} sampler pairs, seeds {SEEDS}", flush=True)
    nominal = evaluate(ring_periods(ring_hz), jitter, samplers, args.amplitude)
    figures.update(phase_error_nominal_deg=nominal.phase, duty_error_nominal_pct=nominal.duty,
                   phase_under_duty_nominal_deg=nominal.cross, flagged_nominal=nominal.flagged)

    # Ring frequencies across the spread, the two worst pairs
    print(f"selftest: sweep of {args.points} rings within {100 * args.spread:.0f}% with the "
          f"{len(sweep_pairs)} worst pairs", flush=True)
    swept, each = sweep(ring_hz, jitter, sweep_pairs, args.amplitude, args.spread, args.points)
    figures.update(phase_error_sweep_deg=swept.phase, duty_error_sweep_pct=swept.duty,
                   phase_under_duty_sweep_deg=swept.cross, phase_sweep_p90_deg=float(np.percentile(each, 90)),
                   flagged_sweep_share=swept.flagged / swept.total)

    # Each setting in turn held on a whole or simple fractional ratio, jitter not adding up
    pulled = Worst()
    for numerator, denominator in PULLED_RATIOS:
        for setting in range(RUNS):
            periods = pulled_periods(ring_hz, setting, numerator, denominator)
            case = evaluate(periods, jitter, sweep_pairs, args.amplitude, seeds=SEEDS[:2], pulled=setting)
            print(f"selftest: setting {setting} held on {numerator}/{denominator} VCO cycles: "
                  f"phase {case.phase:.3f} deg, duty {case.duty:.3f} %, flagged {case.flagged} of {case.total}",
                  flush=True)
            pulled.phase, pulled.duty = max(pulled.phase, case.phase), max(pulled.duty, case.duty)
            pulled.cross = max(pulled.cross, case.cross)
            pulled.flagged += case.flagged
            pulled.total += case.total
    figures.update(phase_error_pulled_deg=pulled.phase, duty_error_pulled_pct=pulled.duty,
                   phase_under_duty_pulled_deg=pulled.cross, flagged_pulled=pulled.flagged)

    figures["phase_error_deg"] = max(nominal.phase, swept.phase, pulled.phase)
    figures["duty_error_pct"] = max(nominal.duty, swept.duty, pulled.duty)
    figures["phase_under_duty_deg"] = max(nominal.cross, swept.cross, pulled.cross)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
