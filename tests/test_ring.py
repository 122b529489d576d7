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


def ring_data(counts=(11, 11, 12, 11), words=(3, 3, 4, 3, 3), period=1e-9, stop_ring=True, stop_at=None):
    """Waves of the ring bench: a 1 GHz ring from 2 ns into a divider of counts, then en low.

    The first count holds the cycles before the first whole period, and words[k] is P after k edges.
    """
    t = np.arange(0.0, 80e-9, STEP)
    ring_rises = 2e-9 + period * np.arange(70)
    rises, falls = divided(ring_rises, counts)
    en_fall = rises[-1] + 1.2e-9 if stop_at is None else stop_at
    if stop_ring:
        ring_rises = ring_rises[ring_rises < en_fall]
    ring = pulses(t, ring_rises, ring_rises + period / 2)
    running = (t > 2e-9) & (t < en_fall)
    columns = {
        "time": t,
        "v(vaux)": np.full_like(t, RAIL),
        "v(en)": level(t, [1e-9, en_fall], [0, 1, 0]),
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


def test_periods_count_ring_cycles_and_read_p():
    data = ring_data()
    bits = (data["v(p2)"], data["v(p1)"], data["v(p0)"])
    rises, counts, words = ring_post.periods(data["time"], data["v(ring_out)"], data["v(st_clk)"], bits, RAIL / 2)
    assert counts.tolist() == [11, 12, 11]
    assert words.tolist() == [3, 4, 3]
    assert np.diff(rises) == pytest.approx([11e-9, 12e-9, 11e-9], abs=2 * STEP)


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


def test_ring_figures(run_post, tmp_path, monkeypatch):
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data())
    assert done.returncode == 0
    text = done.stdout
    assert value(text, "ratio_11") == 11
    assert value(text, "ratio_12") == 12
    assert value(text, "ring_ghz") == pytest.approx(1.0, abs=1e-3)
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


def test_wrong_ratio_is_reported(run_post, tmp_path, monkeypatch):
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data(counts=(11, 11, 11, 11)))
    assert done.returncode == 0
    assert value(done.stdout, "ratio_11") == 11
    assert value(done.stdout, "ratio_12") == 11


def test_ring_that_keeps_running(run_post, tmp_path, monkeypatch):
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data(stop_ring=False))
    assert done.returncode == 0
    assert value(done.stdout, "ring_stops_low") == 0


def test_run_too_short_after_en_falls(run_post, tmp_path, monkeypatch):
    done = run_ring(run_post, tmp_path, monkeypatch, ring_data(stop_at=75e-9))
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


def test_missing_column_fails(run_post, tmp_path, monkeypatch):
    columns = ring_data()
    del columns["i(vdiv)"]
    assert run_ring(run_post, tmp_path, monkeypatch, columns).returncode != 0


def test_missing_temperature_fails(run_post, tmp_path, monkeypatch):
    write_wrdata(tmp_path / "ring.txt", ring_data())
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert run_post("ring_post.py", tmp_path).returncode != 0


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
