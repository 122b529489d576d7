"""Divider ratio, retiming margin, supply average and headroom sweep tests"""

import sys

import numpy as np
import pytest

from conftest import ROOT, clock, write_wrdata
from qpll import lock, measure
from qpll.measure import MeasureError

sys.path.insert(0, str(ROOT / "benches"))
import divider_post  # noqa: E402

PERIOD = 5e-9
START = 6e-9


def divided(ratio=32, stop=26e-9, last=None, offset=40e-12):
    """Edges of a fast clock and of a slow one that rises offset after every ratio-th fast edge, until last."""
    fast = np.arange(START, stop, PERIOD / ratio)
    slow = np.arange(offset, stop, PERIOD)
    slow = slow[(slow >= START) & (slow <= (stop if last is None else last))]
    return slow, fast


def test_steady_division():
    assert lock.division_ratio(*divided(32)) == 32
    assert lock.division_ratio(*divided(2)) == 2


def test_one_odd_period_is_no_ratio():
    slow, fast = divided(32)
    assert lock.division_ratio(slow, np.delete(fast, 50)) == 0
    assert lock.division_ratio(slow, np.sort(np.append(fast, fast[90] + 1e-12))) == 0


def test_divider_that_stops_early_is_no_ratio():
    # Three edges still give two clean periods, which the count between edges alone would pass
    slow, fast = divided(32, last=21e-9)
    assert len(slow) == 3
    assert np.all(lock.cycles_per_period(slow, fast) == 32)
    assert lock.division_ratio(slow, fast) == 0


def test_divider_that_starts_late_is_no_ratio():
    slow, fast = divided(32)
    fast = np.concatenate([np.arange(0.5e-9, START, PERIOD / 32), fast])
    assert lock.division_ratio(slow, fast) == 0


def test_too_few_or_garbled_edges():
    slow, fast = divided(32, last=16e-9)
    assert lock.division_ratio(slow, fast) == 0
    slow, fast = divided(32)
    with pytest.raises(MeasureError):
        lock.division_ratio(slow[::-1], fast)


def clocked(data_delay, clock_period=625e-12, data_period=5e-9, stop=20e-9):
    t = np.arange(0.0, stop, 0.5e-12)
    return t, clock(t, 1 / clock_period, 0.0, middle=0.6, amplitude=0.6), clock(t, 1 / data_period, data_delay, middle=0.6, amplitude=0.6)


@pytest.mark.parametrize("delay", [100e-12, 500e-12])
def test_retime_margin_either_side(delay):
    hold, setup = measure.retime_margin(*clocked(delay), 0.6, START)
    assert hold == pytest.approx(delay, abs=0.5e-12)
    assert setup == pytest.approx(625e-12 - delay, abs=0.5e-12)


def test_retime_margin_counts_falling_data_edges():
    # Data high for 2.25 ns puts its falling edge 50 ps after a clock edge, its rising edge 300 ps after
    t = np.arange(0.0, 20e-9, 0.5e-12)
    data = clock(t, 200e6, 300e-12, duty_pct=45.0, middle=0.6, amplitude=0.6)
    hold, setup = measure.retime_margin(t, clock(t, 1.6e9, 0.0, middle=0.6, amplitude=0.6), data, 0.6, START)
    assert hold == pytest.approx(50e-12, abs=0.5e-12)
    assert setup == pytest.approx(325e-12, abs=0.5e-12)


def test_retime_margin_needs_edges():
    t, clock_wave, data = clocked(100e-12)
    with pytest.raises(MeasureError):
        measure.retime_margin(t, np.full_like(t, 1.2), data, 0.6, START)
    with pytest.raises(MeasureError):
        measure.retime_margin(t, clock_wave, np.zeros_like(t), 0.6, START)


def test_time_average():
    t = np.linspace(0.0, 10e-9, 2001)
    assert measure.time_average(t, 0.3 + np.sin(2 * np.pi * 1e9 * t), 2e-9, 7e-9) == pytest.approx(0.3, abs=1e-4)
    assert measure.time_average(t, -2e-3 * np.ones_like(t), 0.0, 10e-9) == pytest.approx(-2e-3, rel=1e-12)


def test_time_average_weighs_by_time_not_by_sample():
    # A ramp sampled ten times denser over its first half still averages to its middle
    t = np.concatenate([np.linspace(0.0, 1e-9, 1001), np.linspace(1e-9, 2e-9, 101)[1:]])
    assert measure.time_average(t, 1e9 * t, 0.0, 2e-9) == pytest.approx(1.0, rel=1e-9)


def test_time_average_fails_on_too_few_or_bad_samples():
    t = np.linspace(0.0, 10e-9, 2001)
    with pytest.raises(MeasureError):
        measure.time_average(t, t, 7e-9, 2e-9)
    v = np.ones_like(t)
    v[500] = np.nan
    with pytest.raises(MeasureError):
        measure.time_average(t, v, 0.0, 10e-9)


# Sweep records, built as the deck plays the list: 24 cycles at the first step, 16 at each
# later one, and 20 more at the last frequency
SWEEP_GHZ = divider_post.SWEEP_GHZ
STOP = 44.8e-9


def sweep_phase(t, frequencies_ghz=SWEEP_GHZ):
    """Input cycles of the sweep at each time, for the deck's steps."""
    times, cycles = [0.0], [0.0]
    for index, frequency in enumerate(frequencies_ghz):
        count = 24 if index == 0 else 16
        times.append(times[-1] + count / (frequency * 1e9))
        cycles.append(cycles[-1] + count)
    times.append(times[-1] + 20 / (frequencies_ghz[-1] * 1e9))
    cycles.append(cycles[-1] + 20)
    return np.interp(t, times, cycles)


def square(phase, period):
    """1.2 V for the first half of each period of phase, rising where phase crosses a multiple of period."""
    return np.where(np.mod(phase, period) < period / 2, 1.2, 0.0)


def sweep_record(fail_ghz=None, delay=300e-12, growing=False, fb_gap=None, frequencies_ghz=SWEEP_GHZ):
    """Sweep input, first stage, ripple output and fb of a divide-by-16 whose first stage loses every
    other input edge from the step fail_ghz on.

    The chain lags the input by delay, which with growing rises by another 250 ps over the record,
    so that a whole count sees one more input edge in some period. fb follows the ripple chain two
    cycles later and loses its edges inside fb_gap.
    """
    t = np.arange(0.0, STOP, 1e-12)
    phase = sweep_phase(t, frequencies_ghz)
    lag = delay + (250e-12 * t / STOP if growing else 0.0)
    chain = np.interp(t - lag, t, phase)
    if fail_ghz is not None:
        index = list(frequencies_ghz).index(fail_ghz)
        begin = 8.0 if index == 0 else 24.0 + 16 * (index - 1)
        chain = np.where(chain > begin, begin + (chain - begin) / 2, chain)
    sweep = 0.24 * np.sin(2 * np.pi * phase)
    fb = square(chain - 2.0, 16)
    if fb_gap is not None:
        fb[(t > fb_gap[0]) & (t < fb_gap[1])] = 0.0
    return t, sweep, square(chain, 2), square(chain, 16), fb


def highest(record, start=divider_post.SWEEP_START):
    t, sweep, first, ripple, fb = record
    return divider_post.highest_divided(t, sweep, first, ripple, fb, 0.6, start, SWEEP_GHZ)


def test_sweep_that_divides_throughout_reaches_the_top():
    assert highest(sweep_record()) == pytest.approx(5.6)


@pytest.mark.parametrize("fail_ghz, expected", [(4.4, 4.2), (3.8, 3.6), (5.6, 5.4)])
def test_first_failing_step_ends_the_list(fail_ghz, expected):
    assert highest(sweep_record(fail_ghz=fail_ghz)) == pytest.approx(expected)


def test_divider_that_fails_at_the_first_step_gives_zero():
    assert highest(sweep_record(fail_ghz=3.6)) == 0.0


def test_delay_growing_with_frequency_is_no_failure():
    # The lag grows from 1.1 to 3.1 input cycles, so some ripple period holds 17 whole input edges
    t, sweep, first, ripple, fb = sweep_record(growing=True)
    input_rises = measure.crossings(t, sweep, 0.0, "rise", divider_post.SWEEP_START)
    ripple_rises = measure.crossings(t, ripple, 0.6, "rise", divider_post.SWEEP_START)
    assert 17 in lock.cycles_per_period(ripple_rises, input_rises)
    assert highest((t, sweep, first, ripple, fb)) == pytest.approx(5.6)


def test_lost_fb_edge_fails_every_step_its_period_touches():
    # The fb edge lost near 25 ns belongs to a ripple period that starts in the 4.6 GHz step
    t, sweep, first, ripple, fb = sweep_record()
    ripple_rises = measure.crossings(t, ripple, 0.6, "rise")
    fb_rises = measure.crossings(t, fb, 0.6, "rise")
    lost = fb_rises[(fb_rises > 23.5e-9) & (fb_rises < 25.5e-9)][0]
    begin = ripple_rises[ripple_rises < lost][-1]
    assert 22.32e-9 < begin < 25.80e-9
    assert highest(sweep_record(fb_gap=(lost - 0.1e-9, lost + 2.0e-9))) == pytest.approx(4.4)


def test_ripple_that_stops_gives_the_steps_before():
    t, sweep, first, ripple, fb = sweep_record()
    ripple = np.where(t > 30e-9, 1.2, ripple)
    assert 4.6 <= highest((t, sweep, first, ripple, fb)) <= 5.0


def test_sweep_input_that_skips_a_step_fails():
    record = sweep_record(frequencies_ghz=[frequency for frequency in SWEEP_GHZ if frequency != 4.8])
    with pytest.raises(MeasureError):
        highest(record)


def test_sweep_with_no_divider_edges_gives_zero():
    t, sweep, first, ripple, fb = sweep_record()
    assert highest((t, sweep, np.zeros_like(t), ripple, fb)) == 0.0
    assert highest((t, sweep, first, np.zeros_like(t), fb)) == 0.0


def tank_phase(t):
    """Tank cycles at each time: 8 GHz until 10 ns, then 6.4 GHz."""
    return np.interp(t, [0.0, 10e-9, 50e-9], [0.0, 80.0, 336.0])


def divider_file(path, fb_stop=None, current=-2.5e-3, first_delay=100e-12, second_delay=200e-12, sweep_fail=None):
    """A divider bench record: 32 tank cycles a fb period, retiming edges first_delay and second_delay after their clocks."""
    t = np.arange(0.0, STOP, 2.5e-12)
    rail = np.full_like(t, 1.2)
    phase = tank_phase(t)
    tank = 0.4 * np.sin(2 * np.pi * phase)
    mid = 0.3 * np.sin(np.pi * phase - 0.3)
    fb = clock(t, 200e6, 40e-12, middle=0.6, amplitude=0.6)
    if fb_stop is not None:
        fb[t > fb_stop] = 1.2
    fine = np.arange(0.0, STOP, 1e-12)
    _, sweep, first, ripple, fbs = sweep_record(fail_ghz=sweep_fail)
    write_wrdata(path, {
        "time": t, "v(vdd)": rail, "v(tank_p)": 0.6 + tank / 2, "v(tank_n)": 0.6 - tank / 2,
        "v(mid_p)": 0.9 + mid / 2, "v(mid_n)": 0.9 - mid / 2, "v(fb)": fb,
        "v(xdiv16.q1)": clock(t, 1.6e9, middle=0.6, amplitude=0.6),
        "v(xdiv16.q4)": clock(t, 200e6, first_delay, middle=0.6, amplitude=0.6),
        "v(xdiv16.rck)": clock(t, 3.2e9, middle=0.6, amplitude=0.6),
        "v(xdiv16.ra)": clock(t, 200e6, second_delay, middle=0.6, amplitude=0.6),
        "i(vdiv)": np.full_like(t, current),
        "v(sweep_p)": np.interp(t, fine, 1.02 + sweep / 2), "v(sweep_n)": np.interp(t, fine, 1.02 - sweep / 2),
        "v(xdiv16s.q1)": np.interp(t, fine, first), "v(xdiv16s.q4)": np.interp(t, fine, ripple),
        "v(fbs)": np.interp(t, fine, fbs),
    })


def test_post_prints_known_figures(tmp_path, run_post):
    divider_file(tmp_path / "divider.txt")
    done = run_post("divider_post.py", tmp_path)
    assert done.returncode == 0
    assert measure.value(done.stdout, "ratio") == 32
    assert measure.value(done.stdout, "retime_margin_ps") == pytest.approx(100.0, abs=0.5)
    assert measure.value(done.stdout, "toggle_8ghz") == 1
    assert measure.value(done.stdout, "div16_fmax_ok") == 1
    assert measure.value(done.stdout, "div16_fmax_ghz") == pytest.approx(5.6)
    assert measure.value(done.stdout, "power_mw") == pytest.approx(3.0, rel=1e-3)


def test_post_takes_the_smaller_margin_in_either_step(tmp_path, run_post):
    divider_file(tmp_path / "divider.txt", first_delay=220e-12, second_delay=90e-12)
    done = run_post("divider_post.py", tmp_path)
    assert measure.value(done.stdout, "retime_margin_ps") == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("fail_ghz, fmax, ok", [(4.2, 4.0, 1), (4.0, 3.8, 0)])
def test_post_judges_4ghz_from_the_sweep(tmp_path, run_post, fail_ghz, fmax, ok):
    divider_file(tmp_path / "divider.txt", sweep_fail=fail_ghz)
    done = run_post("divider_post.py", tmp_path)
    assert done.returncode == 0
    assert measure.value(done.stdout, "div16_fmax_ghz") == pytest.approx(fmax)
    assert measure.value(done.stdout, "div16_fmax_ok") == ok


def test_post_fails_when_fb_stops_or_input_is_missing(tmp_path, run_post):
    divider_file(tmp_path / "divider.txt", fb_stop=35e-9)
    done = run_post("divider_post.py", tmp_path)
    assert done.returncode != 0
    assert "ratio" not in done.stdout
    divider_file(tmp_path / "divider.txt", current=2.5e-3)
    assert run_post("divider_post.py", tmp_path).returncode != 0
    (tmp_path / "divider.txt").unlink()
    assert run_post("divider_post.py", tmp_path).returncode != 0


def test_post_fails_on_a_record_without_the_sweep(tmp_path, run_post):
    divider_file(tmp_path / "divider.txt")
    lines = (tmp_path / "divider.txt").read_text().split("\n")
    header = lines[0].replace("v(xdiv16s.q4)", "v(xdiv16s.q3)")
    (tmp_path / "divider.txt").write_text("\n".join([header, *lines[1:]]))
    assert run_post("divider_post.py", tmp_path).returncode != 0
