#!/usr/bin/env python3
"""Self-test model: the counters' arithmetic on the real sample sequence"""

import argparse
import json
import math
import sys
from pathlib import Path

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
FULL = 4 * PER_STATE             # samples in a run, the logic's 1/65536 of the cycle
GAIN_ONE = 2048                  # the logic's magnification of 1


def window(aperture):
    """Share of the 6.4 GHz swing that a Gaussian window of this 10-90% width passes."""
    return np.exp(-0.5 * (OMEGA * np.asarray(aperture, dtype=float) / APERTURE_SIGMAS) ** 2)


class Response:
    """What a sampler passes of a duty error: its window's share of the crossing's slope on the buffer's
    waveform (third and fifth harmonics, each passed as the window's share to the power of its order
    squared), scaled so that the nominal window reads the magnification measured on transistors. Without
    harmonics or a measurement it is the window's share of a sine."""

    def __init__(self, harmonics=(0.0, 0.0, 0.0, 0.0), nominal=None, measured=None, scale=1.0):
        self.harmonics = tuple(float(value) for value in harmonics)
        self.scale = 1.0
        if nominal is not None and measured is not None:
            self.scale = float(self.slope_share(window(nominal))) / measured
        self.scale *= scale

    def slope_share(self, share):
        """Slope of the windowed waveform at its rising crossing over the true waveform's."""
        h3, p3, h5, p5 = self.harmonics
        share = np.asarray(share, dtype=float)
        terms = [(1, 1.0, 0.0), (3, h3, p3), (5, h5, p5)]

        def crossing(gains):
            theta = np.zeros_like(share)
            for _ in range(6):
                value = sum(gain * size * np.sin(order * theta + phase) for (order, size, phase), gain in zip(terms, gains))
                slope = sum(order * gain * size * np.cos(order * theta + phase)
                            for (order, size, phase), gain in zip(terms, gains))
                theta = theta - value / slope
            return slope

        return crossing([share, share ** 9, share ** 25]) / crossing([np.ones_like(share)] * 3)

    def __call__(self, aperture):
        return self.slope_share(window(aperture)) / self.scale


GAUSSIAN = Response()

# A sample is decided again one by one when its sine lies within LEVEL_GUARD of a sampler's
# threshold, scaled by the terms that single precision rounds, or its phase lies within
# PHASE_GUARD rad of such a sine. The single-precision read is off by at most ten roundings of
# 2^-24 of those terms, and the phase reduced against a rounded 2 pi is off by under 2e-7 rad
# below LONGEST_TURN (27 ms of sample times) and by 5e-9 rad in a 1 ms run.
LEVEL_GUARD = 2.0 ** -18
PHASE_GUARD = 1e-6
LONGEST_TURN = 2.0 ** 30


def lined_up(sine, cosine, states, sampler_a, sampler_b, response=GAUSSIAN):
    """Each sample's sampler terms in single precision, lined up by whether it reads I or Q.

    Returns the sign and p/n exchange of each sample, then offset and sine of the sampler
    reading I, then offset, sine and cosine of the one reading Q.
    """
    swap_iq, swap_pn = states >> 1, (states & 1).astype(bool)
    sides = []
    for sampler in (sampler_a, sampler_b):
        offset, delay, aperture = per_state(sampler).T
        gain = response(aperture)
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

    def __init__(self, times, states, sampler_a, sampler_b, response=GAUSSIAN):
        self.total = len(states)
        self.lined = lined_up(np.sin(OMEGA * times), np.cos(OMEGA * times), states, sampler_a, sampler_b, response)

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

    def __init__(self, sampler_a, sampler_b, amplitude, cases, response=GAUSSIAN):
        self.pair, self.amplitude, self.cases = (sampler_a, sampler_b), amplitude, list(cases)
        self.response = response
        self.redecided = 0

        # Pick the terms of the samplers reading I and Q in each state
        rows = np.stack([per_state(sampler) for sampler in self.pair])
        terms = rows[np.array([[0, 1], [0, 1], [1, 0], [1, 0]]), np.arange(4)[:, None]]
        offset = terms[..., 0]
        threshold = np.where((np.arange(4) & 1)[:, None] == 1, -offset, offset)
        gain = response(terms[..., 2])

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
            lined = lined_up(np.sin(turns), np.cos(turns), states, *self.pair, self.response)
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


def held_periods(periods, pulled=None):
    """Each run's period. PULLED is the setting that the VCO holds on its ratio, and any setting within the
    pulling range of it is held on the same ratio, so settings that do not step the ring are all held."""
    held = [pulled is not None and abs(period / periods[pulled] - 1) < PULL_RANGE for period in periods]
    return [periods[pulled] if hold else period for period, hold in zip(periods, held)], held


def sequences(periods, jitter_s, seed, pulled=None):
    """Sample times of the four runs."""
    runs = []
    for setting, (period, held) in enumerate(zip(*held_periods(periods, pulled))):
        times = edge_times(period, jitter_s, seed * 16 + setting, accumulate=not held)
        runs.append(times[SAMPLE_EDGES])
    return runs


class Correction:
    """The logic's magnification table, read at each run's count, and its arithmetic on the readings."""

    def __init__(self, table, count_of):
        self.table, self.count_of = table, count_of

    def gains(self, periods):
        """Each run's magnification in 1/2048 and whether its count lies in the table."""
        return [self.table.lookup(setting, round(self.count_of(1 / period))) for setting, period in enumerate(periods)]

    def trusted(self, gains):
        values = [gain for gain, _ in gains]
        return all(inside for _, inside in gains) and max(values) - min(values) <= self.table.agree


def saturated(value):
    """A reading as the logic's 16-bit signed registers hold it."""
    return max(-2 ** 15, min(2 ** 15 - 1, value))


def corrected(counts, gain, phase_error_deg, duty_i_pct, duty_q_pct):
    """Phase and duty errors that the logic reports from one run's counts, with the magnification undone
    as its integer arithmetic does it, against the spacing of the rising edges and the injected duties."""
    count_i, count_q, _, count_i_only = (int(count) for count in counts)
    duty_i, duty_q, phase = count_i - FULL // 2, count_q - FULL // 2, count_i_only - FULL // 4
    duty_i, duty_q, phase = (saturated((duty_i * gain + GAIN_ONE // 2) >> 11), saturated((duty_q * gain + GAIN_ONE // 2) >> 11),
                             saturated(phase - (((duty_i - duty_q) * (GAIN_ONE - gain) + GAIN_ONE) >> 12)))
    spacing = phase_error_deg + 180.0 * (duty_i_pct - duty_q_pct) / 100.0
    return (phase * 360.0 / FULL - spacing, duty_i * 100.0 / FULL - duty_i_pct, duty_q * 100.0 / FULL - duty_q_pct)


def measure(runs, pair, amplitude, cases, response=GAUSSIAN, gains=None, correction=None):
    """Median readings and trust of the four runs for each injected case.

    RUNS holds each run's sample times or its Phases. GAINS, each run's magnification from the logic's
    table, has the readings corrected as the logic does. Returns a list of (phase, duty_i, duty_q,
    trusted) in the order of CASES.
    """
    phased = [run if isinstance(run, Phases) else Phases(run, STATES) for run in runs]
    arcs = Arcs(pair[0], pair[1], amplitude, cases, response)
    counted = [arcs.counts(phases) for phases in phased]
    in_table = gains is None or correction.trusted(gains)
    results = []
    for index, case in enumerate(cases):
        if gains is None:
            each = np.array([errors(counts[index], phases.total, *case) for counts, phases in zip(counted, phased)])
        else:
            each = np.array([corrected(counts[index], gain, *case) for counts, (gain, _) in zip(counted, gains)])
        phase, phase_ok = combine(each[:, 0], PHASE_AGREE_DEG)
        duty_i, duty_i_ok = combine(each[:, 1], DUTY_AGREE_PCT)
        duty_q, duty_q_ok = combine(each[:, 2], DUTY_AGREE_PCT)
        results.append((phase, duty_i, duty_q, phase_ok and duty_i_ok and duty_q_ok and in_table))
    return results


def cases():
    """Injected (phase, duty of I, duty of Q): phase errors alone, then duty errors alone."""
    phase_cases = [(error, 0.0, 0.0) for error in PHASE_ERRORS_DEG]
    duty_cases = [(0.0, error, 0.0) for error in DUTY_ERRORS_PCT] + [(0.0, 0.0, error) for error in DUTY_ERRORS_PCT]
    return phase_cases, duty_cases


class Worst:
    """Worst trusted readings, and the count of flagged ones."""

    def __init__(self):
        self.phase = self.duty = self.cross = self.excess = 0.0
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


def evaluate(periods, jitter_s, samplers, amplitude, seeds=SEEDS, pulled=None, response=GAUSSIAN, correction=None):
    """Worst trusted readings over the samplers and seeds at one set of ring periods."""
    phase_cases, duty_cases = cases()
    gains = None if correction is None else correction.gains(held_periods(periods, pulled)[0])
    worst = Worst()
    for seed in seeds:
        runs = [Phases(times, STATES) for times in sequences(periods, jitter_s, seed, pulled)]
        for pair in samplers:
            results = measure(runs, pair, amplitude, phase_cases + duty_cases, response, gains, correction)
            worst.add(results[:len(phase_cases)], results[len(phase_cases):])
    return worst


def pulled_periods(ring_hz, setting, numerator, denominator):
    """The four settings' periods with one of them held on a ratio of VCO cycles."""
    held = numerator / denominator / VCO_HZ
    return [held * ring_hz[setting] / hertz for hertz in ring_hz]


def worst_pairs(ring_hz, jitter_s, samplers, amplitude, count, response=GAUSSIAN, correction=None):
    """The sampler pairs that read worst at the nominal ring, for the sweep."""
    scores = []
    for index, pair in enumerate(samplers):
        worst = evaluate(ring_periods(ring_hz), jitter_s, [pair], amplitude, seeds=SEEDS[:1], response=response,
                         correction=correction)
        scores.append((max(worst.phase, worst.cross, 2 * worst.duty), index))
    return [samplers[index] for _, index in sorted(scores, reverse=True)[:count]]


def sweep(ring_hz, jitter_s, samplers, amplitude, points, verbose=False, response=GAUSSIAN, correction=None):
    """Worst readings over the ring frequencies of POINTS, each a scale of the corner's rings and a scale of the
    samplers' response."""
    worst = Worst()
    each = []
    for ring_scale, response_scale in points:
        moved = Response(response.harmonics, scale=response.scale / response_scale)
        point = evaluate(ring_periods(ring_hz, 1 / ring_scale), jitter_s, samplers, amplitude, seeds=SEEDS[:1],
                         response=moved, correction=correction)
        each.append(point.phase)
        worst.phase, worst.duty = max(worst.phase, point.phase), max(worst.duty, point.duty)
        worst.cross = max(worst.cross, point.cross)
        worst.excess = max(worst.excess, point.cross - point.phase)
        worst.flagged += point.flagged
        worst.total += point.total
        if verbose:
            print(f"ring x{ring_scale:.4f}, samplers x{response_scale:.4f}: phase {point.phase:.3f} deg, "
                  f"duty {point.duty:.3f} %, under duty {point.cross:.3f} deg, flagged {point.flagged} of {point.total}",
                  flush=True)
    return worst, np.array(each)


def spread_points(spread, points):
    """Rings across the spread, the samplers' response unmoved."""
    return [(scale, 1.0) for scale in np.linspace(1 - spread, 1 + spread, points)]


def split_points(ring_hz, correction, supply, mismatch, points):
    """Rings across the supply's part of the spread, each with the samplers' response moved along the logic's
    table, then each of those moved again by the ring's own mismatch alone."""
    found = []
    for scale in np.linspace(supply[0], supply[1], points):
        moved = [hertz * (1 + scale) for hertz in ring_hz]
        along = np.mean([gain for gain, _ in correction.gains(ring_periods(moved))])
        here = np.mean([gain for gain, _ in correction.gains(ring_periods(ring_hz))])
        found += [((1 + scale) * (1 + share), along / here) for share in mismatch]
    return found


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


def numbers(text, count=None):
    values = [float(word) for word in text.split(",")] if text else []
    if count is not None and len(values) != count:
        raise ValueError(f"{text!r} needs {count} comma-separated numbers")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring-ghz", required=True,
                        help="ring frequency at each of the four settings at the corner, comma-separated")
    parser.add_argument("--jitter-fs", type=float, required=True, help="ring period jitter, rms")
    parser.add_argument("--amplitude", type=float, required=True, help="differential output amplitude, V peak")
    parser.add_argument("--samplers", required=True, help="JSON list of sampler pairs (see read_samplers)")
    parser.add_argument("--harmonics", default="0,0,0,0",
                        help="the buffer's third and fifth harmonics against its fundamental: h3,p3,h5,p5 (rad)")
    parser.add_argument("--magnification", type=float,
                        help="the nominal samplers' magnification measured on transistors; without it the window's")
    parser.add_argument("--table", help="the logic's magnification table (rtl/st_gain_table.sv); readings uncorrected without it")
    parser.add_argument("--table-error-pct", default="",
                        help="the table's worst errors at the crossings, carried at the corner's rings, comma-separated")
    parser.add_argument("--supply", default="-8.2,8.0", help="the ring's spread with supply, percent, low,high")
    parser.add_argument("--mismatch", type=float, default=1.7, help="the ring's own mismatch at 3 sigma, percent")
    parser.add_argument("--spread", type=float, help="sweep this share either side of the corner's rings with the "
                        "samplers unmoved, in place of the supply and mismatch parts")
    parser.add_argument("--points", type=int, default=31, help="rings in the sweep (its supply part)")
    parser.add_argument("--sweep-only", action="store_true", help="print the sweep point by point and stop")
    args = parser.parse_args()

    try:
        ring_hz = [value * 1e9 for value in numbers(args.ring_ghz, RUNS)]
        harmonics = numbers(args.harmonics, 4)
        supply = [value / 100 for value in numbers(args.supply, 2)]
        carried = [value / 100 for value in numbers(args.table_error_pct)]
    except ValueError as problem:
        sys.exit(f"selftest: {problem}")
    if any(not hertz > 0 for hertz in ring_hz):
        sys.exit(f"selftest: --ring-ghz needs {RUNS} positive frequencies")
    jitter = args.jitter_fs * 1e-15
    samplers = read_samplers(args.samplers)
    apertures = [row[2] for pair in samplers for sampler in pair for row in sampler]
    response = Response(harmonics, float(np.median(apertures)), args.magnification)
    correction = None
    if args.table:
        sys.path.insert(0, str(Path(__file__).resolve().parent))
        import gain_table
        try:
            correction = Correction(gain_table.Table(args.table), gain_table.count_of)
        except (OSError, ValueError) as problem:
            sys.exit(f"selftest: {problem}")
    if args.spread is not None:
        points = spread_points(args.spread, args.points)
    elif correction is None:
        sys.exit("selftest: the split sweep moves the samplers along the table, so it needs --table")
    else:
        points = split_points(ring_hz, correction, supply, (-args.mismatch / 100, 0.0, args.mismatch / 100), args.points)
    sweep_pairs = worst_pairs(ring_hz, jitter, samplers, args.amplitude, SWEEP_PAIRS, response, correction)

    if args.sweep_only:
        worst, each = sweep(ring_hz, jitter, sweep_pairs, args.amplitude, points, True, response, correction)
        for share in (50, 90, 100):
            print(f"phase_p{share}_deg = {np.percentile(each, share):.3f}")
        print(f"flagged_share = {worst.flagged / worst.total:.4f}")
        return

    figures = {"response_scale": response.scale, "nominal_response": float(response(np.median(apertures)))}

    # Nominal ring settings, every sampler pair and seed as the logic corrects them, and one seed read raw
    print(f"selftest: rings of {', '.join(f'{hertz / 1e9:.4f}' for hertz in ring_hz)} GHz, "
          f"{len(samplers)} sampler pairs, seeds {SEEDS}, magnification {figures['nominal_response']:.4f} "
          f"at the median window", flush=True)
    raw = evaluate(ring_periods(ring_hz), jitter, samplers, args.amplitude, seeds=SEEDS[:1], response=response)
    figures.update(duty_error_raw_nominal_pct=raw.duty, phase_under_duty_raw_nominal_deg=raw.cross)
    nominal = evaluate(ring_periods(ring_hz), jitter, samplers, args.amplitude, response=response, correction=correction)
    figures.update(phase_error_nominal_deg=nominal.phase, duty_error_nominal_pct=nominal.duty,
                   phase_under_duty_nominal_deg=nominal.cross, flagged_nominal=nominal.flagged)
    if correction is not None:
        read = [gain / GAIN_ONE for gain, _ in correction.gains(ring_periods(ring_hz))]
        figures.update({f"table_gain_{setting}": value for setting, value in enumerate(read)})

    # The table's errors at the crossings, carried at the corner's rings
    worst_carried = Worst()
    for error in carried:
        moved = Response(response.harmonics, scale=response.scale * (1 + error))
        case = evaluate(ring_periods(ring_hz), jitter, samplers, args.amplitude, seeds=SEEDS[:1], response=moved,
                        correction=correction)
        print(f"selftest: samplers at {1 / (1 + error):.3f} of the table's magnification: phase {case.phase:.3f} deg, "
              f"duty {case.duty:.3f} %, under duty {case.cross:.3f} deg, flagged {case.flagged} of {case.total}",
              flush=True)
        worst_carried.phase, worst_carried.duty = max(worst_carried.phase, case.phase), max(worst_carried.duty, case.duty)
        worst_carried.cross = max(worst_carried.cross, case.cross)
    figures.update(phase_error_carried_deg=worst_carried.phase, duty_error_carried_pct=worst_carried.duty,
                   phase_under_duty_carried_deg=worst_carried.cross)

    # Rings across the spread, the two worst pairs
    print(f"selftest: sweep of {len(points)} rings with the {len(sweep_pairs)} worst pairs", flush=True)
    swept, each = sweep(ring_hz, jitter, sweep_pairs, args.amplitude, points, response=response, correction=correction)
    figures.update(phase_error_sweep_deg=swept.phase, duty_error_sweep_pct=swept.duty,
                   phase_under_duty_sweep_deg=swept.cross, phase_sweep_p90_deg=float(np.percentile(each, 90)),
                   flagged_sweep_share=swept.flagged / swept.total)

    # Each setting in turn held on a whole or simple fractional ratio, jitter not adding up
    pulled = Worst()
    for numerator, denominator in PULLED_RATIOS:
        for setting in range(RUNS):
            periods = pulled_periods(ring_hz, setting, numerator, denominator)
            case = evaluate(periods, jitter, sweep_pairs, args.amplitude, seeds=SEEDS[:2], pulled=setting,
                            response=response, correction=correction)
            print(f"selftest: setting {setting} held on {numerator}/{denominator} VCO cycles: "
                  f"phase {case.phase:.3f} deg, duty {case.duty:.3f} %, flagged {case.flagged} of {case.total}",
                  flush=True)
            pulled.phase, pulled.duty = max(pulled.phase, case.phase), max(pulled.duty, case.duty)
            pulled.cross = max(pulled.cross, case.cross)
            pulled.excess = max(pulled.excess, case.cross - case.phase)
            pulled.flagged += case.flagged
            pulled.total += case.total
    figures.update(phase_error_pulled_deg=pulled.phase, duty_error_pulled_pct=pulled.duty,
                   phase_under_duty_pulled_deg=pulled.cross, flagged_pulled=pulled.flagged)

    parts = (nominal, swept, pulled, worst_carried)
    figures["phase_error_deg"] = max(part.phase for part in parts)
    figures["duty_error_pct"] = max(part.duty for part in parts)
    figures["phase_under_duty_deg"] = max(part.cross for part in parts)
    nominal.excess = nominal.cross - nominal.phase
    figures["phase_under_duty_excess_deg"] = max(part.excess for part in (nominal, swept, pulled))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
