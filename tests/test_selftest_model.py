"""Self-test model: dither replica and the counters' arithmetic"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import selftest  # noqa: E402

PERIOD = 1 / selftest.VCO_HZ
IDEAL = (0.0, 0.0, 0.0)


def even_times(count):
    """Sample times spread exactly evenly over one VCO cycle in each quarter of the run."""
    quarter = count // 4
    return np.tile((np.arange(quarter) + 0.5) / quarter * PERIOD, 4)


def states_of(count, state=None):
    if state is not None:
        return np.full(count, state)
    return np.repeat(np.arange(4), count // 4)


def test_dither_starts_as_the_accumulator_does():
    # 0 + 25033 + 1, then + 25033 twice wraps, and so on
    assert list(selftest.dither_ratios(6)) == [11, 11, 12, 11, 11, 12]


def test_dither_takes_twelve_on_its_share_of_samples():
    ratios = selftest.dither_ratios(65536)
    assert set(ratios) == {11, 12}
    assert np.mean(ratios == 12) == pytest.approx(selftest.STEP / 65536, abs=2e-3)


def test_schedule_has_a_quarter_in_each_state():
    edges, states, count = selftest.schedule()
    assert len(edges) == 65536
    assert [np.count_nonzero(states == state) for state in range(4)] == [16384] * 4
    assert np.all(np.diff(edges) >= 1) and edges[-1] < count


@pytest.mark.parametrize("phase, duty_i, duty_q", [(8.0, 0.0, 0.0), (-8.0, 0.0, 0.0), (0.0, 3.0, 0.0), (0.0, 0.0, -3.0)])
def test_ideal_samplers_on_even_phases_read_the_injected_errors(phase, duty_i, duty_q):
    times = even_times(65536)
    errors = selftest.readings(times, states_of(65536), IDEAL, IDEAL, 0.35, phase, duty_i, duty_q)
    assert all(abs(error) < 0.02 for error in errors)


def test_duty_error_moves_the_rising_edge_spacing():
    # A DC shift that adds 3% of duty to I moves its rising edge 5.4 degrees earlier
    times = even_times(65536)
    states = states_of(65536)
    phase, _, _ = selftest.readings(times, states, IDEAL, IDEAL, 0.35, 0.0, 3.0, 0.0)
    assert abs(phase) < 0.02
    raw = selftest.readings(times, states, IDEAL, IDEAL, 0.35, 5.4, 0.0, 0.0)[0]
    assert abs(raw) < 0.02


def test_exchanges_cancel_sampler_offsets():
    times = even_times(65536)
    a, b = (0.02, 0.0, 0.0), (-0.01, 0.0, 0.0)
    exchanged = selftest.readings(times, states_of(65536), a, b, 0.35, 0.0, 0.0, 0.0)
    fixed = selftest.readings(times, states_of(65536, 0), a, b, 0.35, 0.0, 0.0, 0.0)
    assert max(abs(error) for error in exchanged[1:]) < 0.02
    # 20 mV against a 0.35 V sine is 1.8 degrees of each edge, 1.0% of duty
    assert fixed[1] == pytest.approx(-100 * np.arcsin(0.02 / 0.35) / np.pi, abs=0.02)
    assert fixed[2] == pytest.approx(100 * np.arcsin(0.01 / 0.35) / np.pi, abs=0.02)


def test_exchanges_cancel_skew_with_its_sign():
    times = even_times(65536)
    late_a = (0.0, 2e-12, 0.0)
    exchanged = selftest.readings(times, states_of(65536), late_a, IDEAL, 0.35, 0.0, 0.0, 0.0)
    fixed = selftest.readings(times, states_of(65536, 0), late_a, IDEAL, 0.35, 0.0, 0.0, 0.0)
    assert abs(exchanged[0]) < 0.02
    # A samples I 2 ps late, so I reads 4.6 degrees early and the spacing reads long
    assert fixed[0] == pytest.approx(2e-12 / PERIOD * 360, abs=0.05)


RING_HZ = [0.85e9 / 1.035 ** setting for setting in range(4)]


def test_evaluate_meets_the_row_at_a_plain_ring():
    pairs = [((0.004, 30e-12, 12e-12), (-0.003, 31e-12, 12e-12))]
    worst = selftest.evaluate(selftest.ring_periods(RING_HZ), 300e-15, pairs, 0.35, seeds=(1,))
    assert 0 < worst.phase < 1.5 and 0 < worst.duty < 0.8 and 0 < worst.cross < 1.5
    assert worst.flagged == 0 and worst.total == 9


def test_median_of_four_keeps_three_that_agree():
    assert selftest.combine([0.2, 0.4, 90.0, 0.3], 1.5) == (pytest.approx(0.35), True)
    assert selftest.combine([-90.0, 0.3, 0.2, 0.4], 1.5) == (pytest.approx(0.25), True)


def test_median_of_four_flags_two_far_off():
    # Two runs held on one phase read alike and far off, so no three agree
    middle, trusted = selftest.combine([90.0, 0.3, 90.0, 0.2], 1.5)
    assert not trusted
    middle, trusted = selftest.combine([-5.0, 0.0, 5.0, 10.0], 1.5)
    assert not trusted and middle == pytest.approx(2.5)


def test_pulled_periods_hold_one_setting_on_its_ratio():
    periods = selftest.pulled_periods(RING_HZ, 2, 23, 3)
    assert periods[2] * selftest.VCO_HZ == pytest.approx(23 / 3)
    assert periods[3] / periods[2] == pytest.approx(1.035)
    assert periods[0] / periods[2] == pytest.approx(1 / 1.035 ** 2)


def test_one_held_setting_is_outvoted():
    pairs = [((0.0, 0.0, 0.0), (0.0, 0.0, 0.0))]
    worst = selftest.evaluate(selftest.pulled_periods(RING_HZ, 0, 8, 1), 300e-15, pairs, 0.35, seeds=(1,), pulled=0)
    assert worst.phase < 1.5 and worst.duty < 0.8


def test_settings_that_do_not_step_are_all_held_and_read_wrong():
    # Loads that never switch leave every run on the held ratio, so all four read one phase alike
    same = [RING_HZ[0]] * 4
    pairs = [((0.0, 0.0, 0.0), (0.0, 0.0, 0.0))]
    worst = selftest.evaluate(selftest.pulled_periods(same, 0, 8, 1), 300e-15, pairs, 0.35, seeds=(1,), pulled=0)
    assert worst.phase > 45


def test_sampler_rows_per_state_are_used_in_their_state():
    # A sampler late in one state only shifts a quarter of its samples
    times = even_times(65536)
    states = states_of(65536)
    late_once = [(0.0, 0.0, 0.0), (0.0, 0.0, 0.0), (0.0, 0.0, 0.0), (0.0, 4e-12, 0.0)]
    everywhere = (0.0, 1e-12, 0.0)
    once = selftest.readings(times, states, late_once, IDEAL, 0.35, 0.0, 0.0, 0.0)
    spread = selftest.readings(times, states, everywhere, IDEAL, 0.35, 0.0, 0.0, 0.0)
    assert once[0] != pytest.approx(0.0, abs=0.5)
    assert abs(spread[0]) < 0.02


def test_sampler_with_wrong_shape_fails():
    with pytest.raises(ValueError):
        selftest.per_state([(0.0, 0.0, 0.0)] * 3)


def test_aperture_magnifies_an_injected_duty_error():
    # A 72 ps window passes 53% of the 6.4 GHz swing but all of the shift, so 3% reads as 5.6%
    times = even_times(65536)
    wide = (0.0, 0.0, 72e-12)
    _, duty_i, _ = selftest.readings(times, states_of(65536), wide, wide, 0.45, 0.0, 3.0, 0.0)
    assert duty_i == pytest.approx(2.6, abs=0.2)


def mismatched(rng):
    """A sampler with its own offset and instant in each exchange state, as the mismatch runs give."""
    base = [rng.normal(0.0, 0.02), 80e-12 + rng.normal(0.0, 2e-12), 38e-12 + rng.normal(0.0, 1.5e-12)]
    rows = base + np.column_stack([rng.normal(0.0, 0.0015, 4), rng.normal(0.0, 0.5e-12, 4), np.zeros(4)])
    return [tuple(row) for row in rows]


def every_case():
    phase_cases, duty_cases = selftest.cases()
    return phase_cases + duty_cases + [(0.0, 3.0, -3.0), (4.0, -3.0, 3.0)]


def arc_counts(times, states, pair, amplitude, cases):
    arcs = selftest.Arcs(pair[0], pair[1], amplitude, cases)
    return [tuple(int(count) for count in row) for row in arcs.counts(selftest.Phases(times, states))], arcs.redecided


def sample_counts(times, states, pair, amplitude, cases):
    sampling = selftest.Sampling(times, states, pair[0], pair[1])
    return [tuple(int(count) for count in sampling.counts(amplitude, *case)) for case in cases]


@pytest.mark.parametrize("periods, pulled, seed", [
    (selftest.ring_periods(RING_HZ), None, 1),
    (selftest.ring_periods(RING_HZ, 1 / 0.88), None, 2),
    (selftest.pulled_periods(RING_HZ, 0, 8, 1), 0, 1),
    (selftest.pulled_periods(RING_HZ, 2, 23, 3), 2, 3),
])
def test_arc_counts_match_the_sample_by_sample_read(periods, pulled, seed):
    rng = np.random.default_rng(seed)
    pairs = [(mismatched(rng), mismatched(rng)), ((0.004, 30e-12, 12e-12), (-0.003, 31e-12, 12e-12))]
    cases = every_case()
    redecided = 0
    for times in selftest.sequences(periods, 300e-15, seed, pulled):
        for pair in pairs:
            arcs, guarded = arc_counts(times, selftest.STATES, pair, 0.45, cases)
            assert arcs == sample_counts(times, selftest.STATES, pair, 0.45, cases)
            redecided += guarded

    # Check that a few samples fell in a guard, so the correction was taken too
    assert redecided > 0


def test_samples_on_an_arc_end_are_decided_again():
    # Put 64 samples on each end of every arc, where rounding alone decides them
    pair = ((0.02, 0.0, 0.0), (-0.01, 3e-12, 5e-12))
    amplitude, case = 0.35, (4.0, 0.0, 3.0)
    shifts, lags = (0.0, np.sin(np.pi * case[2] / 100)), (0.0, np.radians(90.0 + case[0]))
    times, states = [], []
    for state in range(4):
        sign = -1 if state & 1 else 1
        ends = []
        for (offset, delay, aperture), shift, lag in zip(pair[::-1] if state >> 1 else pair, shifts, lags):
            gain = np.exp(-0.5 * (selftest.OMEGA * aperture / selftest.APERTURE_SIGMAS) ** 2)
            rise = np.arcsin((sign * offset / amplitude - shift) / gain)
            ends += [rise + lag - selftest.OMEGA * delay, np.pi - rise + lag - selftest.OMEGA * delay]
        for end in ends:
            times.append((np.mod(end, 2 * np.pi) / (2 * np.pi) + np.arange(1000, 1064)) * PERIOD)
            states.append(np.full(64, state))
    times, states = np.concatenate(times), np.concatenate(states)
    counts, redecided = arc_counts(times, states, pair, amplitude, [case])
    assert redecided == len(times)
    assert counts == sample_counts(times, states, pair, amplitude, [case])


@pytest.mark.parametrize("margin", [1e-7, 1e-6])
def test_arcs_that_graze_the_crest_match_the_sample_by_sample_read(margin):
    # Offsets a hair inside the swing end the arcs near a crest or trough, where a rounding
    # of the sine moves the end by far more than the phase guard
    amplitude, case = 0.35, (8.0, 0.0, 0.0)
    pair = ((amplitude * (1 - margin), 0.0, 0.0), (-amplitude * (1 - margin), 2e-12, 0.0))
    lag = np.radians(90.0 + case[0])
    rng = np.random.default_rng(1)
    times, states = [], []
    for state in range(4):
        reading = pair[::-1] if state >> 1 else pair
        for (_, delay, _), turn in zip(reading, (0.0, lag)):
            for crest in (np.pi / 2, 3 * np.pi / 2):
                phase = np.mod(crest + turn - selftest.OMEGA * delay + rng.uniform(-3e-3, 3e-3, 4096), 2 * np.pi)
                times.append((phase / (2 * np.pi) + rng.integers(1000, 5000, 4096)) * PERIOD)
                states.append(np.full(4096, state))
    times, states = np.concatenate(times), np.concatenate(states)
    counts, redecided = arc_counts(times, states, pair, amplitude, [case])
    assert redecided > 0
    assert counts == sample_counts(times, states, pair, amplitude, [case])


def test_arcs_count_ideal_samplers_on_even_phases_exactly():
    # Q high from 98 to 278 degrees leaves I alone high on 4460 of the 16384 phases in each state
    times = even_times(65536)
    counts, redecided = arc_counts(times, states_of(65536), (IDEAL, IDEAL), 0.35, [(0.0, 0.0, 0.0), (8.0, 0.0, 0.0)])
    assert counts == [(32768, 32768, 32768, 16384), (32768, 32768, 35680, 17840)]
    assert redecided == 0


def test_phases_of_mismatched_times_and_states_fail():
    times = even_times(65536)
    with pytest.raises(ValueError):
        selftest.Phases(times, states_of(65536)[:-1])
    with pytest.raises(ValueError):
        selftest.Phases(times, states_of(65536) + 1)


def test_sine_of_a_few_samples_matches_the_whole_run():
    # Guarded samples take sine and cosine on their own, which must round as the whole run does
    turns = selftest.OMEGA * selftest.sequences(selftest.ring_periods(RING_HZ), 300e-15, 1)[0]
    picked = np.random.default_rng(5).choice(len(turns), 37, replace=False)
    assert np.array_equal(np.sin(turns[picked]), np.sin(turns)[picked])
    assert np.array_equal(np.cos(turns[picked]), np.cos(turns)[picked])


def test_measure_on_arcs_matches_the_sample_by_sample_read():
    rng = np.random.default_rng(7)
    pair = (mismatched(rng), mismatched(rng))
    runs = selftest.sequences(selftest.pulled_periods(RING_HZ, 1, 15, 2), 300e-15, 2, pulled=1)
    cases = every_case()
    expected = []
    for case in cases:
        each = np.array([selftest.readings(times, selftest.STATES, *pair, 0.45, *case) for times in runs])
        combined = [selftest.combine(each[:, column], agree)
                    for column, agree in enumerate((selftest.PHASE_AGREE_DEG, selftest.DUTY_AGREE_PCT,
                                                    selftest.DUTY_AGREE_PCT))]
        expected.append(tuple(value for value, _ in combined) + (all(trusted for _, trusted in combined),))
    assert selftest.measure(runs, pair, 0.45, cases) == expected
