"""Waveform measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from qpll import measure
from qpll.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def sine(frequency, lag_deg=0.0, stop=4e-9, step=2e-12):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * np.pi * frequency * t - np.radians(lag_deg))


def square(frequency, duty_pct, stop=20e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    phase = (t * frequency) % 1.0
    return t, np.where(phase < duty_pct / 100, 1.0, -1.0)


def test_frequency_of_a_known_sine():
    t, v = sine(1.25e9)
    assert measure.frequency(t, v) == pytest.approx(1.25e9, rel=1e-6)


def test_frequency_counts_only_rising_edges():
    t, v = sine(3.2e9)
    rises, falls = measure.crossings(t, v, edge="rise"), measure.crossings(t, v, edge="fall")
    assert np.all(np.diff(v)[np.searchsorted(t, rises) - 1] > 0)
    assert abs(len(rises) - len(falls)) <= 1
    assert measure.frequency(t, v) == pytest.approx(3.2e9, rel=1e-6)


def test_duty_tells_high_from_low():
    t, v = square(1e9, 30)
    assert measure.duty(t, v) == pytest.approx(30.0, abs=0.2)
    assert measure.duty(t, -v) == pytest.approx(70.0, abs=0.2)


@pytest.mark.parametrize("lag", [80.0, 90.0, 100.0, -90.0])
def test_quadrature_lag_has_its_sign(lag):
    t, i = sine(1.25e9)
    _, q = sine(1.25e9, lag)
    assert measure.quadrature_lag_deg(t, i, q) == pytest.approx(lag, abs=0.1)
    assert measure.quadrature_lag_deg(t, q, i) == pytest.approx(-lag, abs=0.1)


def test_quadrature_read_from_a_file(tmp_path):
    t, i = sine(1.25e9)
    _, q = sine(1.25e9, 80.0)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([t, i, q]), header=" time v(i) v(q)", comments="")
    wave = measure.read_wrdata(path)
    assert measure.quadrature_lag_deg(wave["time"], wave["v(i)"], wave["v(q)"]) == pytest.approx(80.0, abs=0.1)


def test_repeated_time_points_are_dropped():
    t, v = sine(1e9)
    t, v = np.insert(t, 100, t[100]), np.insert(v, 100, v[100])
    assert measure.frequency(t, v) == pytest.approx(1e9, rel=1e-6)


@pytest.mark.parametrize("name", ["garbled_value.txt", "short_row.txt", "no_header.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


def test_flat_signal_has_no_frequency():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.zeros_like(t))


def test_nan_and_backward_time_fail():
    t, v = sine(1e9)
    v[50] = np.nan
    with pytest.raises(MeasureError):
        measure.crossings(t, v)
    t, v = sine(1e9)
    t[60] = t[58]
    with pytest.raises(MeasureError):
        measure.crossings(t, v)


def test_value_reads_the_last_and_refuses_nan():
    assert measure.value("a = 1\na = 2.5\n", "a") == 2.5
    with pytest.raises(MeasureError):
        measure.value("a = nan\n", "a")
    with pytest.raises(MeasureError):
        measure.value("b = 1\n", "a")


def test_asked_columns_and_end_of_run(tmp_path):
    t, v = sine(1e9)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([t, v]), header=" time v(i)", comments="")
    assert set(measure.read_wrdata(path, ("v(i)",), until=t[-1])) == {"time", "v(i)"}
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ("v(i)", "v(q)"))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, until=t[-1] + 1e-12)


def test_edge_time_of_a_ramp():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.2e-9) / 0.5e-9, 0, 1) * 1.2
    assert measure.edge_time(t, v, 0.12, 1.08) == pytest.approx(0.4e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.edge_time(t, v, 1.08, 0.12)
    with pytest.raises(MeasureError):
        measure.edge_time(t, -v, 0.12, 1.08)
