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
APERTURE_SIGMAS = 2.563          # 10-90% width of a Gaussian window in sigmas
PHASE_ERRORS_DEG = (-8.0, -4.0, 0.0, 4.0, 8.0)
DUTY_ERRORS_PCT = (-3.0, 3.0)
SEEDS = (1, 2, 3, 4)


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


def edge_times(ring_s, jitter_s, seed, count):
    """Times of the sample clock's rising edges: the ring's periods, dithered ratios and jitter."""
    rng = np.random.default_rng(seed)
    ratios = dither_ratios(count)
    periods = ratios * ring_s + np.sqrt(ratios) * jitter_s * rng.standard_normal(count)
    start = rng.random() / VCO_HZ
    return start + np.concatenate(([0.0], np.cumsum(periods[:-1])))


def readings(times, states, sampler_a, sampler_b, amplitude, phase_error_deg, duty_i_pct, duty_q_pct):
    """Phase and duty errors that the logic reports, in degrees and percent.

    Each sampler is (offset in V, delay in s, aperture in s). The outputs are differential
    sine waves of the given amplitude, shifted by a constant so that their duty cycles carry
    the injected errors, and Q lags I by 90 degrees plus the injected phase error. The logic
    reads the spacing of the rising edges, which a duty error moves by half its share of the
    cycle, so that spacing is the truth the reading is held to.
    """
    omega = 2 * math.pi * VCO_HZ
    lag = 2 * math.pi * (90.0 + phase_error_deg) / 360.0
    shift_i, shift_q = math.sin(math.pi * duty_i_pct / 100), math.sin(math.pi * duty_q_pct / 100)
    swap_iq, swap_pn = states >> 1, states & 1
    sign = 1.0 - 2.0 * swap_pn

    def sampled(sampler, reads_q):
        offset, delay, aperture = sampler
        gain = math.exp(-0.5 * (omega * aperture / APERTURE_SIGMAS) ** 2)
        moment = omega * (times + delay)
        i_wave = amplitude * (gain * np.sin(moment) + shift_i)
        q_wave = amplitude * (gain * np.sin(moment - lag) + shift_q)
        wave = np.where(reads_q, q_wave, i_wave)
        return (sign * wave - offset > 0).astype(np.int64)

    # Sampler A reads I unless I and Q are exchanged, and both read the complement when p and n are
    out_a = sampled(sampler_a, swap_iq == 1)
    out_b = sampled(sampler_b, swap_iq == 0)
    level_i = np.where(swap_iq == 1, out_b, out_a) ^ swap_pn
    level_q = np.where(swap_iq == 1, out_a, out_b) ^ swap_pn

    total = len(times)
    count_i, count_q = level_i.sum(), level_q.sum()
    count_i_only = (level_i & (1 - level_q)).sum()
    phase = (count_i_only - total / 4) * 360.0 / total
    spacing = phase_error_deg + 180.0 * (duty_i_pct - duty_q_pct) / 100.0
    return (phase - spacing,
            (count_i - total / 2) * 100.0 / total - duty_i_pct,
            (count_q - total / 2) * 100.0 / total - duty_q_pct)


def evaluate(ring_s, jitter_s, samplers, amplitude, seeds=SEEDS):
    """Worst readings over the samplers and seeds: the phase error over the injected phase
    errors, the duty error over the injected duty errors, and the phase error that an
    injected duty error leaves, in that order."""
    sample_edges, states, count = schedule()
    worst_phase, worst_duty, worst_cross = 0.0, 0.0, 0.0
    for seed in seeds:
        times = edge_times(ring_s, jitter_s, seed, count)[sample_edges]
        for a, b in samplers:
            for error in PHASE_ERRORS_DEG:
                phase, duty_i, duty_q = readings(times, states, a, b, amplitude, error, 0.0, 0.0)
                worst_phase = max(worst_phase, abs(phase))
            for error in DUTY_ERRORS_PCT:
                for injected in ((error, 0.0), (0.0, error)):
                    phase, duty_i, duty_q = readings(times, states, a, b, amplitude, 0.0, *injected)
                    worst_duty = max(worst_duty, abs(duty_i), abs(duty_q))
                    worst_cross = max(worst_cross, abs(phase))
    return worst_phase, worst_duty, worst_cross


def repeat_ring(ratio_cycles):
    """Ring period at which the phases would repeat every sample at the lower ratio, without dither."""
    return ratio_cycles / VCO_HZ / RATIO_LOW


def sweep(args, samplers):
    """Worst readings against the ring's frequency, to show how evenly the phases spread."""
    low, high, count = args.sweep.split(",")
    worst = []
    for ghz in np.linspace(float(low), float(high), int(count)):
        phase, duty, _ = evaluate(1e-9 / ghz, args.jitter_fs * 1e-15, samplers[:4], args.amplitude, seeds=SEEDS[:2])
        worst.append(phase)
        print(f"ring {ghz:.4f} GHz: phase {phase:.3f} deg, duty {duty:.3f} %", flush=True)
    worst = np.array(worst)
    for share in (50, 90, 95):
        print(f"phase_p{share}_deg = {np.percentile(worst, share):.3f}")
    print(f"phase_max_deg = {worst.max():.3f}")
    print(f"share_over_1_5_deg = {np.mean(worst > 1.5):.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring-ghz", type=float, required=True, help="ring frequency at the corner")
    parser.add_argument("--jitter-fs", type=float, required=True, help="ring period jitter, rms")
    parser.add_argument("--amplitude", type=float, required=True, help="differential output amplitude, V peak")
    parser.add_argument("--samplers", required=True,
                        help="JSON list of [[offset_a_v, delay_a_s, aperture_a_s], [offset_b_v, delay_b_s, aperture_b_s]]")
    parser.add_argument("--ratio", type=float, action="append", default=[],
                        help="also run a ring at which the phases would repeat at this many VCO cycles a sample")
    parser.add_argument("--sweep", metavar="LOW,HIGH,COUNT",
                        help="sweep the ring frequency in GHz instead, with the first four pairs and two seeds")
    args = parser.parse_args()
    with open(args.samplers) as handle:
        samplers = [tuple(tuple(float(value) for value in sampler) for sampler in pair) for pair in json.load(handle)]
    if not samplers or any(len(pair) != 2 or any(len(sampler) != 3 for sampler in pair) for pair in samplers):
        sys.exit("selftest: the sampler file needs pairs of (offset, delay, aperture)")

    if args.sweep:
        sweep(args, samplers)
        return

    rings = [("ring", 1e-9 / args.ring_ghz)] + [(f"repeat_{ratio:g}", repeat_ring(ratio)) for ratio in args.ratio]
    figures = {}
    for label, ring in rings:
        print(f"selftest: ring of {1e12 * ring:.1f} ps ({label}), {len(samplers)} sampler pairs, "
              f"seeds {SEEDS}", flush=True)
        phase, duty, cross = evaluate(ring, args.jitter_fs * 1e-15, samplers, args.amplitude)
        figures[f"phase_error_{label}_deg"] = phase
        figures[f"duty_error_{label}_pct"] = duty
        figures[f"phase_under_duty_{label}_deg"] = cross
    figures["phase_error_deg"] = max(value for name, value in figures.items() if name.startswith("phase_error_"))
    figures["duty_error_pct"] = max(value for name, value in figures.items() if name.startswith("duty_error_"))
    for name, value in figures.items():
        print(f"{name.replace('.', '_')} = {value:.4g}")


if __name__ == "__main__":
    main()
