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
