"""Tests of the jitter budget's arithmetic"""

import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from qpll import jitter, loop
from qpll.measure import MeasureError

sys.path.insert(0, str(ROOT / "benches"))
import jitter as bench  # noqa: E402

CARRIER = 6.4e9
OFFSETS = np.logspace(4, 8, 161)


# Integration to rms jitter

def test_white_floor_integrates_to_its_known_rms():
    floor = 1e-14
    expected = math.sqrt(floor * (1e8 - 1e4)) / (2 * math.pi * CARRIER)
    found = jitter.rms_jitter(OFFSETS, np.full_like(OFFSETS, floor), CARRIER)
    assert found == pytest.approx(expected, rel=1e-3)


def test_one_over_f_squared_integrates_to_its_known_rms():
    level = 1e-3
    expected = math.sqrt(level * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * CARRIER)
    found = jitter.rms_jitter(OFFSETS, level / OFFSETS ** 2, CARRIER)
    assert found == pytest.approx(expected, rel=2e-3)


def test_twice_the_phase_noise_gives_root_two_the_jitter():
    profile = 1e-3 / OFFSETS ** 2 + 1e-14
    single = jitter.rms_jitter(OFFSETS, profile, CARRIER)
    assert jitter.rms_jitter(OFFSETS, 2 * profile, CARRIER) == pytest.approx(math.sqrt(2) * single, rel=1e-9)
    assert jitter.rms_jitter(OFFSETS, profile, 2 * CARRIER) == pytest.approx(single / 2, rel=1e-9)


def test_integration_keeps_to_its_band():
    wide = np.logspace(2, 10, 321)
    profile = np.where((wide >= 1e4) & (wide <= 1e8), 1e-14, 1e-6)
    inside = jitter.rms_jitter(wide, profile, CARRIER)
    assert inside == pytest.approx(math.sqrt(1e-14 * (1e8 - 1e4)) / (2 * math.pi * CARRIER), rel=0.02)


@pytest.mark.parametrize("offsets, psd", [
    (np.logspace(5, 8, 10), np.full(10, 1e-14)),
    (np.logspace(4, 7, 10), np.full(10, 1e-14)),
    (np.logspace(4, 8, 10), np.full(9, 1e-14)),
    (np.logspace(4, 8, 10), np.r_[np.full(9, 1e-14), -1e-14]),
    (np.logspace(4, 8, 10), np.r_[np.full(9, 1e-14), np.nan]),
    (np.logspace(8, 4, 10), np.full(10, 1e-14)),
])
def test_bad_phase_noise_fails(offsets, psd):
    with pytest.raises(MeasureError):
        jitter.rms_jitter(offsets, psd, CARRIER)


def test_dbc_is_half_the_single_sided_psd():
    assert jitter.dbc_per_hz(2e-10) == pytest.approx(-100.0)


# Oscillator

def hajimiri(gamma_rms, q_max, current_psd, offset):
    """Single-sideband phase noise of white current noise, from A general theory of phase noise in
    electrical oscillators (Hajimiri and Lee), section on the 1/f^2 region."""
    return gamma_rms ** 2 * current_psd / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)


def test_weighted_noise_agrees_with_hajimiri():
    q_max, current_psd = 300e-15, 1e-22
    angles = 2 * np.pi * np.arange(16) / 16
    gamma = np.cos(angles) + 0.3 * np.sin(3 * angles)
    rate = np.mean((gamma / q_max) ** 2 * current_psd)
    phase = jitter.oscillator_phase_psd(OFFSETS, rate, np.zeros_like(OFFSETS), 0.0)
    expected = hajimiri(math.sqrt(np.mean(gamma ** 2)), q_max, current_psd, OFFSETS)
    assert np.allclose(phase / 2, expected, rtol=1e-12)

    # A cosine ISF with 300 fC and 1e-22 A^2/Hz gives -111.5 dBc/Hz at 1 MHz
    single = jitter.oscillator_phase_psd(np.array([1e6]), 0.5 * current_psd / q_max ** 2, np.zeros(1), 0.0)
    assert jitter.dbc_per_hz(single)[0] == pytest.approx(-111.53, abs=0.01)


def test_random_walk_of_phase_matches_the_formula():
    """White current noise through a cosine sensitivity, integrated step by step with a fixed seed."""
    generator = np.random.default_rng(7)
    q_max, current_psd, period = 300e-15, 1e-20, 1 / CARRIER
    steps, runs = 64, 4000
    dt = period / steps
    gamma = np.cos(2 * np.pi * np.arange(steps * 20) / steps)
    current = generator.normal(0.0, math.sqrt(current_psd / 2 / dt), size=(runs, steps * 20))
    phase = np.sum(gamma * current * dt, axis=1) / q_max
    rate = 0.5 * current_psd / q_max ** 2
    assert np.var(phase) == pytest.approx(rate / 2 * steps * 20 * dt, rel=0.08)


def test_flicker_enters_through_the_average_sensitivity():
    white = np.full_like(OFFSETS, 4.0)
    direct = 4.0 * (1 + 1e6 / OFFSETS)
    phase = jitter.oscillator_phase_psd(OFFSETS, 10.0, direct, 4.0)
    assert phase[0] == pytest.approx((10.0 + 4.0 * 1e6 / 1e4) / (2 * np.pi * 1e4) ** 2)
    with pytest.raises(MeasureError):
        jitter.oscillator_phase_psd(OFFSETS, 1.0, white, 4.0)


def synthetic_kicks(sensitivity, tau_cycles=1.5, drift=2e-3):
    """A sine whose phase steps at each kick, with a transient that settles, and a slow drift."""
    period = 1 / CARRIER
    kicks, spacing = 20, (4 + 7 / 20) * period
    kick_times = 3e-9 + spacing * np.arange(kicks)
    charges = 4e-15 * (-1.0) ** np.arange(kicks)
    t = np.arange(0, kick_times[-1] + 10 * period, period / 200)
    angles = 2 * np.pi * ((kick_times / period) % 1.0)
    steps = sensitivity(angles) * charges
    phase = drift * ((t - t.mean()) / np.ptp(t)) ** 2
    for moment, step in zip(kick_times, steps):
        lag = np.clip((t - moment) / period, 0, None)
        phase += np.where(t > moment, step * (1 - 0.6 * np.exp(-lag / tau_cycles)), 0.0)
    return t, np.sin(2 * np.pi * t / period + phase), kick_times, charges, angles


def test_kick_sensitivity_recovers_a_known_isf():
    def sensitivity(angle):
        return 3e12 * np.cos(angle - 0.4) + 0.5e12 * np.sin(3 * angle)

    t, v, kick_times, charges, true_angles = synthetic_kicks(sensitivity)
    angles, found, period, _ = jitter.kick_sensitivity(t, v, kick_times, charges, tau=1.5)
    assert period == pytest.approx(1 / CARRIER, rel=1e-3)

    # The sine's rising crossing is at phase zero. The kicks' own steps move it by up to 0.03 rad.
    assert np.allclose(np.cos(angles - true_angles), 1, atol=5e-4)
    assert np.allclose(found, sensitivity(angles), atol=0.1e12)


def test_impulse_sensitivity_picks_the_transient_and_fits_odd_harmonics():
    def sensitivity(angle):
        return 3e12 * np.cos(angle - 0.4) + 0.5e12 * np.sin(3 * angle)

    t, v, kick_times, charges, _ = synthetic_kicks(sensitivity, tau_cycles=1.5)
    found = jitter.impulse_sensitivity(t, v, kick_times, charges)

    # Near the true transient the kicks' phase errors set the scatter, so any of the three will do
    assert found["tau"] in (1.0, 1.5, 2.0)
    grid = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(jitter.fourier_value(found["coefficients"], grid), sensitivity(grid), atol=0.1e12)
    assert found["coefficients"][0] == 0 and found["coefficients"][3] == 0


def test_kick_sensitivity_sees_the_sign_of_the_charge():
    t, v, kick_times, charges, _ = synthetic_kicks(lambda angle: 3e12 * np.cos(angle))
    _, found, _, _ = jitter.kick_sensitivity(t, v, kick_times, -charges)
    _, right, _, _ = jitter.kick_sensitivity(t, v, kick_times, charges)
    assert np.allclose(found, -right, rtol=1e-9)
    assert np.mean(right * np.cos(jitter.kick_sensitivity(t, v, kick_times, charges)[0])) > 1e12


def test_kick_run_without_enough_kicks_fails():
    t = np.linspace(0, 10e-9, 20000)
    with pytest.raises(MeasureError):
        jitter.kick_sensitivity(t, np.sin(2 * np.pi * CARRIER * t), [5e-9, 6e-9], 1e-15)
    with pytest.raises(MeasureError):
        jitter.kick_sensitivity(t, np.ones_like(t), np.linspace(2e-9, 8e-9, 8), 1e-15)


def test_fourier_fit_finds_known_coefficients():
    angles = np.linspace(0, 2 * np.pi, 20, endpoint=False) + 0.1
    values = 0.2 + 3 * np.cos(angles) - 2 * np.sin(angles) + 0.5 * np.sin(2 * angles)
    coefficients = jitter.fourier_fit(angles, values, 3)
    assert np.allclose(coefficients, [0.2, 3, -2, 0, 0.5, 0, 0], atol=1e-9)
    assert jitter.fourier_value(coefficients, [0.0])[0] == pytest.approx(3.2)
    odd = jitter.fourier_fit(angles, values - 0.2 - 0.5 * np.sin(2 * angles) + np.cos(3 * angles), 3, odd=True)
    assert np.allclose(odd, [0, 3, -2, 0, 0, 1, 0], atol=1e-9)
    with pytest.raises(MeasureError):
        jitter.fourier_fit(angles[:5], values[:5], 3)


# Edges, pump and filter

def test_white_edge_noise_gives_its_variance_each_edge():
    rate, window, current, white = 200e6, 30e-12, 100e-6, 1e-22
    offsets = np.linspace(1, rate / 2, 2001)
    timing = jitter.edge_timing_psd(offsets, np.full_like(offsets, white), current, window, rate, white)
    variance = np.trapezoid(timing, offsets)
    assert variance == pytest.approx(white * window / (2 * current ** 2), rel=1e-3)


def test_slow_edge_noise_moves_the_edge_by_window_over_current():
    rate, window, current, white = 200e6, 30e-12, 100e-6, 1e-22
    timing = jitter.edge_timing_psd(np.array([1e4]), np.array([white + 1e-18]), current, window, rate, white)
    assert timing[0] == pytest.approx(1e-18 * (window / current) ** 2 + white * window / (current ** 2 * rate))
    with pytest.raises(MeasureError):
        jitter.edge_timing_psd(np.array([1e4]), np.array([white]), 0.0, window, rate, white)


def test_pump_noise_scales_with_duty_and_its_square():
    found = jitter.pump_current_psd(np.array([3e-22, 1e-22]), 1e-22, 0.02)
    assert found == pytest.approx([0.02e-22 + 2e-22 * 4e-4, 0.02e-22])
    for duty in (0.0, 1.5):
        with pytest.raises(MeasureError):
            jitter.pump_current_psd(np.array([1e-22]), 1e-22, duty)


def make_loop():
    return loop.Loop(150e-6, 400e6, 9500, 70e-12, 0.8e-12, 1500, 1.5e-12)


def test_filter_transfers_at_low_frequency_share_the_charge():
    the_loop = make_loop()
    total = the_loop.c1 + the_loop.c2 + the_loop.c3
    through_r1, through_r3 = jitter.filter_noise_transfers(the_loop, 2j * np.pi * 1.0)
    assert abs(through_r1) == pytest.approx(the_loop.c1 / total, rel=1e-4)
    assert abs(through_r3) == pytest.approx((the_loop.c1 + the_loop.c2) / total, rel=1e-4)


def test_filter_transfers_fall_above_the_poles():
    the_loop = make_loop()
    through_r1, through_r3 = jitter.filter_noise_transfers(the_loop, 2j * np.pi * np.array([1e6, 1e9]))
    assert abs(through_r1[1]) < abs(through_r1[0]) / 10
    assert abs(through_r3[1]) < abs(through_r3[0]) / 10

    # R3 feeds C3 straight, so above R1's zero it reaches vctrl more than R1 does
    assert abs(through_r3[1]) > abs(through_r1[1])


def test_resistor_noise_is_four_k_t_r():
    assert jitter.resistor_voltage_psd(1000, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 * 1000)


# Files

def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_raw_file_reads_and_groups_devices(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xcp.m1.nmos", "onoise_n.xcp.m1.nmos_flicker",
             "onoise_n.xbias.r1", "onoise_n.xbias.r1_body", "v(out)"]
    path = tmp_path / "noise.raw"
    write_raw(path, names, [[1e3, 5, 3, 2, 4, 4, 0.6], [1e4, 5, 3, 1, 4, 4, 0.6]])
    vectors = jitter.read_raw(path)
    assert vectors["out"][0] == pytest.approx(0.6)
    totals = jitter.device_totals(vectors)
    assert sorted(totals) == ["n.xbias.r1", "n.xcp.m1.nmos"]
    assert totals["n.xcp.m1.nmos"][0] ** 2 + totals["n.xbias.r1"][0] ** 2 == pytest.approx(vectors["onoise_spectrum"][0] ** 2)


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        jitter.read_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [[1e3, 5], [1e4, 5]])
    path.write_text(path.read_text().rsplit("\n", 3)[0])
    with pytest.raises(MeasureError):
        jitter.read_raw(path)
    path.write_text((tmp_path / "short.raw").read_text().replace("5.000000e+00", "five", 1))
    with pytest.raises(MeasureError):
        jitter.read_raw(path)
    (tmp_path / "text.raw").write_text("not a raw file\n")
    with pytest.raises(MeasureError):
        jitter.read_raw(tmp_path / "text.raw")


# Script

def test_lock_point_picks_the_band_nearest_mid_supply():
    volts = np.linspace(0.2, 1.0, 9)
    found = {"ref_hz": 200e6, "ratio": 32, "vmid_v": 0.6, "curves": {
        4: (volts, 6.5e9 + 400e6 * (volts - 0.6)),
        5: (volts, 6.4e9 + 400e6 * (volts - 0.65)),
        6: (volts, 6.3e9 + 400e6 * (volts - 0.6)),
    }}
    band, vctrl, kvco = bench.lock_point(found)
    assert (band, vctrl, kvco) == (5, pytest.approx(0.65), pytest.approx(400e6))
    found["curves"] = {4: found["curves"][4]}
    found["curves"][4] = (volts, 7e9 + 0 * volts + np.arange(9))
    with pytest.raises(MeasureError):
        bench.lock_point(found)


def run_script(tmp_path, loop_file, **environment):
    done = subprocess.run([sys.executable, "benches/jitter.py", "--loop", str(loop_file)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60, env={"PATH": "/usr/bin:/bin", **environment})
    print(done.stdout, done.stderr)
    return done


def signoff_environment(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
            "SIGNOFF_CORNER": "typical"}


def test_script_outside_signoff_fails(tmp_path):
    done = run_script(tmp_path, tmp_path / "none.txt", SIGNOFF_DIR=str(tmp_path))
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
    assert "rj_ps" not in done.stdout


def test_script_with_a_missing_or_garbled_loop_file_fails(tmp_path):
    done = run_script(tmp_path, tmp_path / "none.txt", **signoff_environment(tmp_path))
    assert done.returncode != 0 and "no such file" in done.stderr
    garbled = tmp_path / "loop.txt"
    garbled.write_text("corner typical\nvdd_v 1.2\nref_hz two hundred\n")
    done = run_script(tmp_path, garbled, **signoff_environment(tmp_path))
    assert done.returncode != 0 and "rj_ps" not in done.stdout
