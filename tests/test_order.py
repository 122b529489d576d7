"""Order latch and window comparator measurement tests"""

import numpy as np
import pytest

from conftest import write_wrdata
from qpll import order
from qpll.measure import MeasureError

RAIL = 1.2
WINDOWS = [(2e-9, 4e-9), (4e-9, 6e-9)]
TANK = 6.4e9


def flag(level, glitch_at=None, glitch_to=None, stop=6e-9):
    t = np.arange(0.0, stop + 0.5e-12, 1e-12)
    v = np.full_like(t, level)
    if glitch_at is not None:
        v[(t > glitch_at) & (t < glitch_at + 20e-12)] = glitch_to
    return t, v


def ramp(low_up=0.40, low_down=0.39, high_up=0.81, high_down=0.80, rail=RAIL):
    """Ramp 0.2 V to vdd - 0.2 V and back over 40 us, with ideal flags at the given thresholds."""
    t = np.linspace(0.0, 40e-6, 40001)
    vin = np.where(t < 20e-6, 0.2 + (rail - 0.4) * t / 20e-6, rail - 0.2 - (rail - 0.4) * (t - 20e-6) / 20e-6)
    going_up = t < 20e-6
    low = np.where(going_up, vin < low_up, vin < low_down) * rail
    high = np.where(going_up, vin > high_up, vin > high_down) * rail
    return t, vin, low, high


@pytest.mark.parametrize("level, bit", [(1.18, 1), (0.02, 0)])
def test_steady_flag_reads_its_bit(level, bit):
    assert order.held_bit(*flag(level), RAIL, WINDOWS) == bit


def test_flag_between_rails_fails():
    with pytest.raises(MeasureError):
        order.held_bit(*flag(0.6), RAIL, WINDOWS)


@pytest.mark.parametrize("level, glitch", [(1.18, 0.5), (0.02, 0.7)])
def test_glitch_inside_a_window_fails(level, glitch):
    with pytest.raises(MeasureError):
        order.held_bit(*flag(level, 3e-9, glitch), RAIL, WINDOWS)


def test_flag_that_changes_between_windows_fails():
    t, v = flag(1.18)
    v[t > 4e-9] = 0.02
    with pytest.raises(MeasureError):
        order.held_bit(t, v, RAIL, [(2e-9, 3.9e-9), (4.1e-9, 6e-9)])


def test_short_record_fails():
    with pytest.raises(MeasureError):
        order.held_bit(*flag(1.18, stop=5e-9), RAIL, WINDOWS)


@pytest.mark.parametrize("iq, qi, expect, verdict", [(0, 1, (0, 1), 1), (1, 0, (0, 1), 0), (0, 0, (0, 1), 0),
                                                     (1, 0, (1, 0), 1), (0, 1, (1, 0), 0)])
def test_verdict_needs_both_latches(iq, qi, expect, verdict):
    assert order.order_verdict(iq, qi, *expect) == verdict


def test_known_thresholds():
    found = order.window_thresholds(*ramp(), RAIL)
    assert found["low_up"] == pytest.approx(0.40, abs=1e-3)
    assert found["low_down"] == pytest.approx(0.39, abs=1e-3)
    assert found["high_up"] == pytest.approx(0.81, abs=1e-3)
    assert found["high_down"] == pytest.approx(0.80, abs=1e-3)
    assert found["low"] == pytest.approx(0.395, abs=1e-3)
    assert found["high"] == pytest.approx(0.805, abs=1e-3)


@pytest.mark.parametrize("up, down", [(0.42, 0.38), (0.38, 0.42)])
def test_hysteresis_either_way(up, down):
    found = order.window_thresholds(*ramp(low_up=up, low_down=down), RAIL)
    assert found["low_up"] == pytest.approx(up, abs=1e-3)
    assert found["low_down"] == pytest.approx(down, abs=1e-3)


def test_swapped_flags_fail():
    t, vin, low, high = ramp()
    with pytest.raises(MeasureError):
        order.window_thresholds(t, vin, high, low, RAIL)


def test_inverted_flag_fails():
    t, vin, low, high = ramp()
    with pytest.raises(MeasureError):
        order.window_thresholds(t, vin, RAIL - low, high, RAIL)


def test_chattering_flag_fails():
    t, vin, low, high = ramp()
    low[(t > 10e-6) & (t < 10.01e-6)] = RAIL
    with pytest.raises(MeasureError):
        order.window_thresholds(t, vin, low, high, RAIL)


def driven_node(capacitance, conductance=0.0, stop=1.1e-9, step=0.5e-12):
    """A node at 0.6 V plus a 0.45 V sine, with the current that a capacitance and a conductance draw."""
    t = np.arange(0.0, stop + step / 2, step)
    omega = 2 * np.pi * TANK
    v = 0.6 + 0.45 * np.sin(omega * t)
    i = capacitance * 0.45 * omega * np.cos(omega * t) + conductance * (v - 0.6)
    return t, v, i


@pytest.mark.parametrize("capacitance", [2e-15, 5.5e-15, 11e-15])
def test_known_capacitance(capacitance):
    found, conductance = order.input_capacitance(*driven_node(capacitance, 10e-6), TANK, 0.5e-9, 1.09e-9)
    assert found == pytest.approx(capacitance, rel=1e-3)
    assert conductance == pytest.approx(10e-6, rel=1e-2)


def test_lagging_current_reads_negative():
    t, v, i = driven_node(5e-15)
    found, _ = order.input_capacitance(t, v, -i, TANK, 0.5e-9, 1.09e-9)
    assert found == pytest.approx(-5e-15, rel=1e-3)


def test_current_from_another_node_is_not_taken():
    t, v, i = driven_node(5e-15)
    omega = 2 * np.pi * TANK
    quadrature = 0.6 + 0.45 * np.sin(omega * t - np.pi / 2)
    found, conductance = order.input_capacitance(t, quadrature, i, TANK, 0.5e-9, 1.09e-9)
    assert conductance == pytest.approx(-5e-15 * omega, rel=1e-3)
    assert abs(found) < 1e-18


@pytest.mark.parametrize("begin, end", [(0.5e-9, 0.7e-9), (0.9e-9, 1.3e-9)])
def test_too_short_a_drive_fails(begin, end):
    with pytest.raises(MeasureError):
        order.input_capacitance(*driven_node(5e-15), TANK, begin, end)


def test_undriven_node_fails():
    t, v, i = driven_node(5e-15)
    with pytest.raises(MeasureError):
        order.input_capacitance(t, np.full_like(t, 0.6), i, TANK, 0.5e-9, 1.09e-9)


def test_current_of_another_length_fails():
    t, v, i = driven_node(5e-15)
    with pytest.raises(MeasureError):
        order.input_capacitance(t, v, i[:-5], TANK, 0.5e-9, 1.09e-9)


def test_post_prints_the_figures(tmp_path, run_post):
    t = np.arange(0.0, 8e-9 + 0.5e-12, 1e-12)
    wave_i = np.sin(2 * np.pi * 6.4e9 * t)
    wave_q = np.sin(2 * np.pi * 6.4e9 * t - np.pi / 2)
    for case, (iq, qi) in enumerate(((0.0, RAIL), (RAIL, 0.0))):
        write_wrdata(tmp_path / f"order_run{case}.txt", {
            "time": t, "osc_i": wave_i, "osc_q": wave_q, "v(order_iq)": np.full_like(t, iq),
            "v(order_qi)": np.full_like(t, qi), "latch_current": np.full_like(t, 5e-6), "rail": np.full_like(t, RAIL),
            "v(vwin_low)": np.zeros_like(t), "v(vwin_high)": np.zeros_like(t), "v(vctrl)": np.full_like(t, 0.6)})
    t, vin, low, high = ramp()
    t = t * 42e-6 / 40e-6
    write_wrdata(tmp_path / "order_ramp.txt", {"time": t, "v(vctrl_ramp)": vin, "v(ramp_low)": low, "v(ramp_high)": high,
                                               "window_current": np.full_like(t, 20e-6), "rail": np.full_like(t, RAIL)})
    load = {}
    for node, capacitance in (("i_p", 5.0e-15), ("i_n", 5.5e-15), ("q_p", 5.25e-15), ("q_n", 5.0e-15)):
        t, v, i = driven_node(capacitance)
        load[f"v(load_{node})"], load[f"load_current_{node}"] = v, i
    write_wrdata(tmp_path / "order_load.txt", {"time": t, **load})
    done = run_post("order_post.py", tmp_path)
    assert done.returncode == 0
    assert "q_lags = 1" in done.stdout
    assert "swapped = 1" in done.stdout
    assert "tank_lag_deg = 90.00" in done.stdout
    assert "latch_power_uw = 6.00" in done.stdout
    assert "vwin_low_up_v = 0.4000" in done.stdout
    assert "vwin_high_down_v = 0.8000" in done.stdout
    assert "tank_load_ff = 5.50" in done.stdout
    assert "tank_load_spread_ff = 0.50" in done.stdout


def test_post_fails_on_a_missing_file(tmp_path, run_post):
    done = run_post("order_post.py", tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_post_fails_without_the_load_run(tmp_path, run_post):
    t = np.arange(0.0, 8e-9 + 0.5e-12, 1e-12)
    for case, (iq, qi) in enumerate(((0.0, RAIL), (RAIL, 0.0))):
        write_wrdata(tmp_path / f"order_run{case}.txt", {
            "time": t, "osc_i": np.sin(2 * np.pi * TANK * t), "osc_q": np.sin(2 * np.pi * TANK * t - np.pi / 2),
            "v(order_iq)": np.full_like(t, iq), "v(order_qi)": np.full_like(t, qi), "latch_current": np.full_like(t, 5e-6),
            "rail": np.full_like(t, RAIL), "v(vwin_low)": np.zeros_like(t), "v(vwin_high)": np.zeros_like(t),
            "v(vctrl)": np.full_like(t, 0.6)})
    t, vin, low, high = ramp()
    t = t * 42e-6 / 40e-6
    write_wrdata(tmp_path / "order_ramp.txt", {"time": t, "v(vctrl_ramp)": vin, "v(ramp_low)": low, "v(ramp_high)": high,
                                               "window_current": np.full_like(t, 20e-6), "rail": np.full_like(t, RAIL)})
    done = run_post("order_post.py", tmp_path)
    assert done.returncode != 0
    assert "tank_load_ff" not in done.stdout
