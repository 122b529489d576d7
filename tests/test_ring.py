"""Self-test ring and divider measurement tests"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_wrdata
from qpll.measure import MeasureError, value

sys.path.insert(0, str(ROOT / "benches"))
import ring_post  # noqa: E402

RAIL = 1.2
STEP = 5e-12
EDGE = 40e-12


def pulses(t, rises, falls, edge=EDGE):
    """Wave between 0 and RAIL with linear edges of edge (0 to 100%) centred on rises and falls."""
    corners_t, corners_v = [t[0]], [0.0]
    for rise, fall in zip(rises, falls):
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, RAIL, RAIL, 0.0]
    corners_t.append(t[-1])
    corners_v.append(0.0)
    return np.interp(t, corners_t, corners_v)


def level(t, times, values, edge=EDGE):
    """Wave that steps to values[k] * RAIL at times[k], from values[0] at the start."""
    corners_t, corners_v = [t[0]], [values[0] * RAIL]
    for time, before, after in zip(times, values[:-1], values[1:]):
        corners_t += [time - edge / 2, time + edge / 2]
        corners_v += [before * RAIL, after * RAIL]
    corners_t.append(t[-1])
    corners_v.append(values[-1] * RAIL)
    return np.interp(t, corners_t, corners_v)


def divided(ring_rises, counts, delay=300e-12, high_cycles=4):
    """Rising and falling edges of a clock that rises delay after the ring edge that ends each of counts."""
    index = np.cumsum(counts)
    rises = ring_rises[index] + delay
    falls = ring_rises[index + high_cycles] + delay
    return rises, falls


def pins(t, rises, words, delay=1.2e-9):
    """p2, p1, p0 waves holding words[0] at the start and words[k] from delay after rises[k - 1]."""
    times = rises[:len(words) - 1] + delay
    return [level(t, times, [(word >> bit) & 1 for word in words]) for bit in (2, 1, 0)]


SETTING_PERIODS = (1e-9, 1.035e-9, 1.07e-9, 1.105e-9)


def ring_data(counts=(4, 11, 11, 11, 11, 12, 11), words=(3, 3, 3, 3, 3, 4, 3, 3), codes=(0, 0, 0, 1, 2, 3, 3, 3),
              periods=SETTING_PERIODS, stop_ring=True, end=100e-9):
    """Waves of the ring bench: a ring from 2 ns into a divider of counts, then en low.

    counts[0] is the cycles before the first st_clk edge, words[k] and codes[k] are P and the load
    setting after k st_clk edges, each set 1.2 ns after the edge, and the ring runs at
    periods[setting]. en falls 1.2 ns after the last edge.
    """
    t = np.arange(0.0, end, STEP)
    ends = np.cumsum(counts)
    ring_rises, rises, changes = [2e-9], [], []
    while len(ring_rises) <= ends[-1] + 4:
        if len(ring_rises) - 1 in ends:
            rises.append(ring_rises[-1] + 300e-12)
            changes.append(rises[-1] + 1.2e-9)
        setting = codes[min(int(np.searchsorted(changes, ring_rises[-1], side="right")), len(codes) - 1)]
        ring_rises.append(ring_rises[-1] + periods[setting])
    ring_rises = np.array(ring_rises)
    falls = ring_rises[ends + 4] + 300e-12
    rises = np.array(rises)
    en_fall = changes[-1]
    if stop_ring:
        ring_rises = ring_rises[ring_rises < en_fall]
    ring = pulses(t, ring_rises, ring_rises + np.diff(np.append(ring_rises, ring_rises[-1] + periods[0])) / 2)
    running = (t > 2e-9) & (t < en_fall)
    columns = {
        "time": t,
        "v(vaux)": np.full_like(t, RAIL),
        "v(en)": level(t, [1e-9, en_fall], [0, 1, 0]),
        "v(set1)": level(t, changes[:len(codes) - 1], [(code >> 1) & 1 for code in codes]),
        "v(set0)": level(t, changes[:len(codes) - 1], [code & 1 for code in codes]),
        "v(ring_out)": ring,
        "v(st_clk)": pulses(t, rises, falls),
    }
    columns.update(zip(("v(p2)", "v(p1)", "v(p0)"), pins(t, rises, list(words))))
    columns["i(vring)"] = np.where(running, -100e-6, -10e-9)
    columns["i(vdiv)"] = np.where(running, -90e-6, -5e-9)
    columns["v(vtn)"] = np.full_like(t, 0.35)
    columns["v(vtp)"] = np.full_like(t, RAIL - 0.35)
    return columns


def divider_data(counts=(12, 9, 10, 11, 12, 13, 14, 15, 8, 9), words=(0, 1, 2, 3, 4, 5, 6, 7, 0, 1, 2), period=1 / 1.75e9):
    t = np.arange(0.0, 72e-9, STEP / 2)
    clock_rises = 1e-9 + period * np.arange(int(70e-9 / period) - 2)
    rises, falls = divided(clock_rises, counts, delay=400e-12)
    columns = {
        "time": t,
        "v(vaux)": np.full_like(t, RAIL),
        "v(clk)": pulses(t, clock_rises, clock_rises + period / 2, edge=30e-12),
        "v(st_clk)": pulses(t, rises, falls),
    }
    columns.update(zip(("v(p2)", "v(p1)", "v(p0)"), pins(t, rises, list(words))))
    return columns


def run_ring(run_post, tmp_path, monkeypatch, columns, temp="27"):
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    write_wrdata(tmp_path / "ring.txt", columns)
    return run_post("ring_post.py", tmp_path)


def test_ratio_word_weights():
    t = np.arange(0.0, 1e-9, 1e-12)
    high, low = np.full_like(t, RAIL), np.zeros_like(t)
    times = np.array([0.5e-9])
    assert ring_post.ratio_word(t, (high, low, low), times, RAIL / 2)[0] == 4
    assert ring_post.ratio_word(t, (low, high, high), times, RAIL / 2)[0] == 3
    assert ring_post.ratio_word(t, (low, low, high), times, RAIL / 2)[0] == 1
    assert ring_post.ratio_word(t, (high, low), times, RAIL / 2)[0] == 2
    assert ring_post.ratio_word(t, (low, high), times, RAIL / 2)[0] == 1


def test_periods_count_ring_cycles_and_read_p():
    data = ring_data(codes=(0,) * 8)
    bits = (data["v(p2)"], data["v(p1)"], data["v(p0)"])
    rises, counts, words = ring_post.periods(data["time"], data["v(ring_out)"], data["v(st_clk)"], bits, RAIL / 2)
    assert counts.tolist() == [11, 11, 11, 11, 12, 11]
    assert words.tolist() == [3, 3, 3, 3, 4, 3]
    assert np.diff(rises) == pytest.approx([11e-9, 11e-9, 11e-9, 11e-9, 12e-9, 11e-9], abs=2 * STEP)


def test_counts_follow_phase_when_the_delay_moves():
    # The divided edge lands 50 ps before an input edge, then 50 ps after the next one
    clock_rises = np.arange(40) * 1e-9
    rises = np.array([1.95e-9, 13.05e-9, 25.05e-9])
    assert ring_post.input_cycles(clock_rises, rises).tolist() == [11, 12]
    assert ring_post.input_cycles(clock_rises, np.array([1.95e-9, 12.95e-9, 25.05e-9])).tolist() == [11, 12]


def test_counts_of_unsteady_delay_are_wrong():
    clock_rises = np.arange(40) * 1e-9
    assert ring_post.input_cycles(clock_rises, np.array([2.0e-9, 13.4e-9, 25.4e-9])).tolist() == [0, 12]
    with pytest.raises(MeasureError):
        ring_post.input_cycles(clock_rises, np.array([2.0e-9, 45e-9]))


def test_p_changing_late_in_a_period_fails():
    data = ring_data()
    t = data["time"]
    rises = ring_post.crossings(t, data["v(st_clk)"], RAIL / 2, "rise")
    late = level(t, [rises[1] - 1e-9], [0, 1])
    with pytest.raises(MeasureError):
        ring_post.periods(t, data["v(ring_out)"], data["v(st_clk)"], (data["v(p2)"], late, data["v(p0)"]), RAIL / 2)


@pytest.mark.parametrize("counts", [[11, 10], [10, 11]])
def test_worst_count_either_order(counts):
    found = ring_post.worst_count(np.array(counts + [12]), np.array([3, 3, 4]), 3)
    assert found == 10


@pytest.mark.parametrize("counts", [[12, 13], [13, 12]])
def test_worst_count_above_either_order(counts):
    assert ring_post.worst_count(np.array(counts), np.array([4, 4]), 4) == 13


def test_worst_count_without_the_ratio_fails():
    with pytest.raises(MeasureError):
        ring_post.worst_count(np.array([11, 11]), np.array([3, 3]), 4)


def test_high_and_rise_times():
    t = np.arange(0.0, 20e-9, 1e-12)
    v = pulses(t, [2e-9, 12e-9], [5e-9, 16e-9], edge=100e-12)
    rises = np.array([2e-9, 12e-9])
    assert ring_post.high_times(t, v, RAIL / 2, rises) == pytest.approx([3e-9, 4e-9], abs=2e-12)
    assert ring_post.rise_times(t, v, RAIL, rises) == pytest.approx([80e-12, 80e-12], abs=2e-12)


def test_high_time_without_fall_fails():
    t = np.arange(0.0, 20e-9, 1e-12)
    v = pulses(t, [2e-9, 12e-9], [5e-9, 30e-9])
    with pytest.raises(MeasureError):
        ring_post.high_times(t, v, RAIL / 2, np.array([2e-9, 12e-9]))


def test_jitter_known_answer():
    # 8 k T / (3 P) * Vdd / (Vdd - Vt) at 300.15 K, 100 uW, 1.2 V, 0.4 V is 1.6577e-16 s, over 1 ns
    jitter = ring_post.period_jitter(100e-6, 1e9, 1.2, 0.4, 27.0)
    assert jitter == pytest.approx(math.sqrt(1.6577e-16 * 1e-9), rel=1e-3)
    assert jitter * 1e15 == pytest.approx(407.1, abs=0.2)


def test_jitter_scales_with_power_and_frequency():
    base = ring_post.period_jitter(100e-6, 1e9, 1.2, 0.4, 27.0)
    assert ring_post.period_jitter(50e-6, 1e9, 1.2, 0.4, 27.0) == pytest.approx(base * math.sqrt(2))
    assert ring_post.period_jitter(100e-6, 0.5e9, 1.2, 0.4, 27.0) == pytest.approx(base * math.sqrt(2))
    assert ring_post.period_jitter(100e-6, 1e9, 1.2, 0.4, 125.0) > base


@pytest.mark.parametrize("arguments", [(0.0, 1e9, 1.2, 0.4, 27.0), (1e-4, 1e9, 1.2, 1.3, 27.0), (1e-4, -1.0, 1.2, 0.4, 27.0)])
def test_jitter_of_nonsense_fails(arguments):
    with pytest.raises(MeasureError):
        ring_post.period_jitter(*arguments)


def setting_waves(t, changes, codes):
    return (level(t, changes, [(code >> 1) & 1 for code in codes]), level(t, changes, [code & 1 for code in codes]))


def test_setting_windows_known_answer():
    t = np.arange(0.0, 40e-9, STEP)
    set1, set0 = setting_waves(t, [10e-9, 20e-9, 30e-9], [0, 1, 2, 3])
    windows = ring_post.setting_windows(t, set1, set0, RAIL / 2, 2e-9, 39e-9)
    assert windows[0] == pytest.approx((2e-9, 10e-9), abs=2 * STEP)
    assert windows[1] == pytest.approx((11e-9, 20e-9), abs=2 * STEP)
    assert windows[2] == pytest.approx((21e-9, 30e-9), abs=2 * STEP)
    assert windows[3] == pytest.approx((31e-9, 39e-9), abs=2 * STEP)


def test_setting_passed_through_while_the_pins_change_is_left_out():
    # set1 rises 100 ps before set0 falls, so the pins read 3 for 100 ps between 1 and 2
    t = np.arange(0.0, 40e-9, STEP)
    _, set0 = setting_waves(t, [10e-9, 20.1e-9, 30e-9], [0, 1, 0, 1])
    set1 = level(t, [20e-9], [0, 1])
    windows = ring_post.setting_windows(t, set1, set0, RAIL / 2, 2e-9, 39e-9)
    assert windows[2] == pytest.approx((21.1e-9, 30e-9), abs=2 * STEP)
    assert windows[3] == pytest.approx((31e-9, 39e-9), abs=2 * STEP)


def test_setting_held_twice_or_never_fails():
    t = np.arange(0.0, 40e-9, STEP)
    with pytest.raises(MeasureError):
        ring_post.setting_windows(t, *setting_waves(t, [10e-9, 20e-9, 30e-9], [0, 1, 0, 3]), RAIL / 2, 2e-9, 39e-9)
    with pytest.raises(MeasureError):
        ring_post.setting_windows(t, *setting_waves(t, [10e-9, 20e-9], [0, 1, 3]), RAIL / 2, 2e-9, 39e-9)


def test_window_frequency():
    rises = 1e-9 * np.arange(20)
    assert ring_post.window_frequency(rises, (2.5e-9, 12.5e-9)) == pytest.approx(1e9)
    with pytest.raises(MeasureError):
        ring_post.window_frequency(rises, (2.5e-9, 6.5e-9))
    assert ring_post.window_frequency(rises, (2.5e-9, 6.5e-9), least=2) == pytest.approx(1e9)


def test_period_steps_known_answer_and_sign():
    steps = ring_post.period_steps([1e9, 1e9 / 1.04, 1e9 / 1.04 / 1.03])
    assert steps == pytest.approx([4.0, 3.0])
    assert ring_post.period_steps([1e9, 1.02e9])[0] == pytest.approx(-100 * 0.02 / 1.02)
    with pytest.raises(MeasureError):
        ring_post.period_steps([1e9])
    with pytest.raises(MeasureError):
        ring_post.period_steps([1e9, 0.0])


@pytest.mark.parametrize("duties", [[49.0, 47.5, 51.0], [51.0, 47.5, 49.0]])
def test_duty_furthest_from_half_either_order(duties):
    assert ring_post.furthest_from_half(duties) == 47.5


def test_duty_in_window():
    t = np.arange(0.0, 20e-9, 1e-12)
    rises = 1e-9 * np.arange(1, 19)
    v = pulses(t, rises, rises + 0.4e-9, edge=20e-12)
    assert ring_post.duty_in(t, v, RAIL / 2, (2e-9, 15e-9)) == pytest.approx(40.0, abs=0.05)


def test_ring_figures(run_post, tmp_path, monkeypatch):
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data())
    assert done.returncode == 0
    text = done.stdout
    assert value(text, "ratio_11") == 11
    assert value(text, "ratio_12") == 12
    for code, period in enumerate(SETTING_PERIODS):
        assert value(text, f"ring_ghz_{code}") == pytest.approx(1e-9 / period, abs=1e-3)
        assert value(text, f"st_clk_mhz_{code}") == pytest.approx(1e-6 / period / 11, abs=0.05)
    assert value(text, "ring_step_min_pct") == pytest.approx(100 * (1.105 / 1.07 - 1), abs=0.02)
    assert value(text, "ring_step_max_pct") == pytest.approx(3.5, abs=0.02)
    assert value(text, "ring_duty_pct") == pytest.approx(50.0, abs=0.1)
    assert value(text, "st_clk_mhz") == pytest.approx(1e3 / 11, abs=0.05)
    assert value(text, "ring_power_uw") == pytest.approx(228.0, abs=0.5)
    assert value(text, "ring_osc_power_uw") == pytest.approx(120.0, abs=0.5)
    assert value(text, "idle_current_na") == pytest.approx(15.0, abs=0.1)
    assert value(text, "ring_idle_current_na") == pytest.approx(10.0, abs=0.1)
    assert value(text, "ring_stops_low") == 1
    assert value(text, "high_time_ns") == pytest.approx(4.0, abs=0.01)
    assert value(text, "st_clk_rise_ps") == pytest.approx(0.8 * EDGE * 1e12, abs=2 * STEP * 1e12)
    assert value(text, "ring_vt_v") == pytest.approx(0.35, abs=1e-3)
    expected = ring_post.period_jitter(120e-6, 1e9, RAIL, 0.35, 27.0) * 1e15
    assert value(text, "ring_jitter_fs") == pytest.approx(expected, abs=1)


def test_idle_current_is_the_operating_point(run_post, tmp_path, monkeypatch):
    # A stopped block's rail sinks slowly, so the current late in the run is under the steady state
    columns = ring_data()
    columns["i(vring)"][0] = -40e-9
    columns["i(vdiv)"][0] = -25e-9
    done = run_ring(run_post, tmp_path, monkeypatch, columns)
    assert done.returncode == 0
    assert value(done.stdout, "idle_current_na") == pytest.approx(65.0, abs=0.1)
    assert value(done.stdout, "ring_idle_current_na") == pytest.approx(40.0, abs=0.1)


def test_steps_that_fall_are_negative(run_post, tmp_path, monkeypatch):
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data(periods=(1e-9, 1.035e-9, 1.02e-9, 1.105e-9)))
    assert done.returncode == 0
    assert value(done.stdout, "ring_step_min_pct") == pytest.approx(100 * (1.02 / 1.035 - 1), abs=0.02)
    assert value(done.stdout, "ring_step_max_pct") == pytest.approx(100 * (1.105 / 1.02 - 1), abs=0.02)


def test_first_period_after_power_up_is_left_out(run_post, tmp_path, monkeypatch):
    # The divider's first edge after en rises may end a short period, which must not count
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data(counts=(4, 7, 11, 11, 11, 12, 11)))
    assert done.returncode == 0
    assert value(done.stdout, "ratio_11") == 11


def test_missing_setting_fails(run_post, tmp_path, monkeypatch):
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data(codes=(0, 0, 0, 1, 1, 3, 3, 3)))
    assert done.returncode != 0


def test_wrong_ratio_is_reported(run_post, tmp_path, monkeypatch):
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data(counts=(4, 11, 11, 11, 11, 11, 11)))
    assert done.returncode == 0
    assert value(done.stdout, "ratio_11") == 11
    assert value(done.stdout, "ratio_12") == 11


def test_ring_that_keeps_running(run_post, tmp_path, monkeypatch):
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data(stop_ring=False))
    assert done.returncode == 0
    assert value(done.stdout, "ring_stops_low") == 0


def test_run_too_short_after_en_falls(run_post, tmp_path, monkeypatch):
    data = ring_data()
    en_fall = ring_post.crossings(data["time"], data["v(en)"], RAIL / 2, "fall")[0]
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data(end=en_fall + 5e-9))
    assert done.returncode != 0


def test_en_that_never_falls(run_post, tmp_path, monkeypatch):
    columns = ring_data()
    columns["v(en)"] = level(columns["time"], [1e-9], [0, 1])
    done = run_ring(run_post, tmp_path, monkeypatch, columns)
    assert done.returncode != 0


def test_missing_and_garbled_files(run_post, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert run_post("ring_post.py", tmp_path).returncode != 0
    write_wrdata(tmp_path / "ring.txt", ring_data())
    lines = (tmp_path / "ring.txt").read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "ring.txt").write_text("\n".join(lines))
    assert run_post("ring_post.py", tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["i(vdiv)", "v(set0)"])
def test_missing_column_fails(run_post, tmp_path, monkeypatch, name):
    columns = ring_data()
    del columns[name]
    assert run_ring(run_post, tmp_path, monkeypatch, columns).returncode != 0


def test_missing_temperature_fails(run_post, tmp_path, monkeypatch):
    write_wrdata(tmp_path / "ring.txt", ring_data())
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert run_post("ring_post.py", tmp_path).returncode != 0


def loop_ring_data(periods=SETTING_PERIODS, steps=(6, 10, 14), end=28e-9):
    """Waves of the model bench's ring probe: en rises at 0.15 ns, the ring from 1.3 ns, and the
    setting steps 0.2 ns after the ring edges numbered in steps."""
    t = np.arange(0.0, end, STEP)
    ring_rises, changes = [1.3e-9], []
    while ring_rises[-1] < end:
        if len(ring_rises) in steps:
            changes.append(ring_rises[-1] + 0.2e-9)
        ring_rises.append(ring_rises[-1] + periods[len(changes)])
    ring_rises = np.array(ring_rises)
    set1, set0 = setting_waves(t, changes, list(range(len(changes) + 1)))
    return {
        "time": t,
        "v(vaux)": np.full_like(t, RAIL),
        "v(en)": level(t, [0.15e-9], [0, 1]),
        "v(set1)": set1,
        "v(set0)": set0,
        "v(ring_out)": pulses(t, ring_rises, ring_rises + 0.45e-9),
        "i(vring)": np.where(t > 1.2e-9, -100e-6, -10e-9),
        "v(vtn)": np.full_like(t, 0.35),
        "v(vtp)": np.full_like(t, RAIL - 0.35),
    }


def test_loop_ring_figures_known_answer():
    found = ring_post.loop_ring_figures(loop_ring_data(), 27.0)
    assert found["ring_hz"] == pytest.approx([1 / period for period in SETTING_PERIODS], rel=1e-3)
    assert found["power_w"] == pytest.approx(120e-6, rel=1e-3)
    assert found["vt_v"] == pytest.approx(0.35, abs=1e-3)
    assert found["jitter_s"] == pytest.approx(ring_post.period_jitter(120e-6, 1e9, RAIL, 0.35, 27.0), rel=1e-3)


def test_loop_ring_file(tmp_path):
    write_wrdata(tmp_path / "loop_ring.txt", loop_ring_data())
    data = ring_post.read_wrdata(tmp_path / "loop_ring.txt", ring_post.LOOP_RING_COLUMNS)
    assert ring_post.loop_ring_figures(data, 27.0)["ring_hz"][3] == pytest.approx(1 / SETTING_PERIODS[3], rel=1e-3)
    columns = loop_ring_data()
    del columns["v(set1)"]
    write_wrdata(tmp_path / "loop_ring.txt", columns)
    with pytest.raises(MeasureError):
        ring_post.read_wrdata(tmp_path / "loop_ring.txt", ring_post.LOOP_RING_COLUMNS)


def test_loop_ring_too_short_fails():
    with pytest.raises(MeasureError):
        ring_post.loop_ring_figures(loop_ring_data(end=17.5e-9), 27.0)
    with pytest.raises(MeasureError):
        ring_post.loop_ring_figures(loop_ring_data(steps=(6, 10)), 27.0)


def post_divider(folder):
    """Run the post script in divider mode on a run folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "benches/ring_post.py", "divider"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr)
    return done


def run_divider(tmp_path, columns):
    write_wrdata(tmp_path / "ring_divider.txt", columns)
    return post_divider(tmp_path)


def test_divider_every_ratio(tmp_path):
    done = run_divider(tmp_path, divider_data())
    assert done.returncode == 0
    assert value(done.stdout, "ratios_ok") == 1
    assert value(done.stdout, "clock_ghz") == pytest.approx(1.75, abs=1e-3)


def test_divider_one_wrong_ratio(tmp_path):
    done = run_divider(tmp_path, divider_data(counts=(12, 9, 10, 11, 12, 14, 14, 15, 8, 9)))
    assert done.returncode == 0
    assert value(done.stdout, "ratios_ok") == 0


def test_divider_missing_a_ratio(tmp_path):
    done = run_divider(tmp_path, divider_data(counts=(12, 9, 10, 11, 12, 13, 14, 15, 9), words=(0, 1, 2, 3, 4, 5, 6, 7, 1, 2)))
    assert done.returncode == 0
    assert value(done.stdout, "ratios_ok") == 0


def test_divider_missing_file(tmp_path):
    assert post_divider(tmp_path).returncode != 0


def test_pulled_reading_of_a_stepped_ring():
    values = {f"ring_ghz_{code}": 0.85 / 1.035 ** code for code in range(4)}
    values["ring_jitter_fs"] = 400.0
    figures = {name: number for name, number, _ in ring_post.pulled_figures(values)}
    assert figures["pulled_phase_error_deg"] < 1.5
    assert figures["pulled_duty_error_pct"] < 0.8


def test_pulled_reading_of_a_ring_whose_loads_do_not_switch():
    # Every setting held on the same ratio reads one phase alike, and the median trusts it
    values = {f"ring_ghz_{code}": 0.85 for code in range(4)}
    values["ring_jitter_fs"] = 400.0
    figures = {name: number for name, number, _ in ring_post.pulled_figures(values)}
    assert figures["pulled_phase_error_deg"] > 45


def test_pulled_reading_of_a_ring_whose_settings_differ_by_a_hair():
    # Settings within the pulling range are all held on the ratio, not just near it
    values = {f"ring_ghz_{code}": 0.8542 + 1e-4 * code for code in range(4)}
    values["ring_jitter_fs"] = 400.0
    figures = {name: number for name, number, _ in ring_post.pulled_figures(values)}
    assert figures["pulled_phase_error_deg"] > 45
