"""Logic bench expectation tests"""

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "tb" / "logic_bench.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def straight_curves(centre_step=80e6, kvco=400e6, centre_band=8):
    """Sixteen straight curves, band 0 the highest, centre_band at 6.4 GHz at 0.6 V."""
    curves = {}
    for band in range(16):
        middle = 6.4e9 + (centre_band - band) * centre_step
        curves[band] = [(volts, middle + kvco * (volts - 0.6)) for volts in (0.0, 0.6, 1.2)]
    return curves


SCALARS = {"vdd_v": 1.2, "vmid_v": 0.6, "vwin_low_v": 0.40, "vwin_high_v": 0.80}


def write_params(path, extra=""):
    lines = ["corner typical", "vdd_v 1.2", "vmid_v 0.6", "vwin_low_v 0.40", "vwin_high_v 0.80  # design"]
    for band, points in straight_curves().items():
        lines += [f"curve {band} {volts} {hertz}" for volts, hertz in points]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_frequency_interpolates_and_holds_the_ends():
    points = [(0.0, 6.0e9), (1.2, 6.6e9)]
    assert logic_bench.frequency(points, 0.6) == pytest.approx(6.3e9)
    assert logic_bench.frequency(points, 0.3) == pytest.approx(6.15e9)
    assert logic_bench.frequency(points, -0.5) == 6.0e9
    assert logic_bench.frequency(points, 2.0) == 6.6e9


def test_settled_vctrl_of_a_known_curve():
    points = [(0.0, 6.16e9), (1.2, 6.64e9)]
    assert logic_bench.settled_vctrl(points, 6.4e9, 1.2) == pytest.approx(0.6, abs=1e-6)
    assert logic_bench.settled_vctrl(points, 6.24e9, 1.2) == pytest.approx(0.2, abs=1e-6)
    assert logic_bench.settled_vctrl(points, 6.7e9, 1.2) is None


@pytest.mark.parametrize("scale, expected", [(1.0, (8, 8)), (1.005, (8, 8)), (1.0125, (9, 9)),
                                             (1.0125 ** -1, (7, 7))])
def test_code_range_is_the_nearest_band(scale, expected):
    # A faster oscillator needs a higher code, band 0 being the highest frequency
    assert logic_bench.code_range(SCALARS, straight_curves(), scale) == expected


def test_code_range_takes_both_bands_near_a_tie():
    # 6.4 GHz halfway between bands 8 and 9 at vmid
    curves = straight_curves()
    scale = 6.4e9 / (6.4e9 - 40e6)
    assert logic_bench.code_range(SCALARS, curves, scale) == (8, 9)


def test_code_range_moves_with_the_centre_band():
    assert logic_bench.code_range(SCALARS, straight_curves(centre_band=3), 1.0) == (3, 3)
    assert logic_bench.code_range(SCALARS, straight_curves(centre_band=12), 1.0) == (12, 12)


def test_out_of_range_scales_leave_every_band_short_or_past():
    curves = straight_curves()
    above = logic_bench.out_of_range_scale(curves, above=True)
    below = logic_bench.out_of_range_scale(curves, above=False)
    assert max(points[-1][1] for points in curves.values()) * above < 6.4e9
    assert min(points[0][1] for points in curves.values()) * below > 6.4e9
    assert above < 1.0 < below


@pytest.mark.parametrize("drift", [-0.01, 0.01])
def test_drift_start_crosses_the_edge_the_drift_pushes_to(drift):
    past, scale, start, end = logic_bench.drift_start(SCALARS, straight_curves(), drift)
    assert 0.41 <= start <= 0.79
    if drift < 0:
        assert end > 0.815
    else:
        assert end < 0.385
    assert past >= 0.015


def test_drift_too_small_to_cross_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.drift_start(SCALARS, straight_curves(), -0.0001)


def test_read_params_of_a_good_file(tmp_path):
    scalars, curves = logic_bench.read_params(write_params(tmp_path / "loop.txt"))
    assert scalars["vwin_high_v"] == 0.80
    assert curves[8][1] == (0.6, 6.4e9)
    assert len(curves) == 16


def test_read_params_of_a_missing_file_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_params(tmp_path / "nothing.txt")


@pytest.mark.parametrize("extra", ["curve 3 0.9\n", "vdd_v twelve\n", "curve 16 0.1 6e9\n"])
def test_read_params_of_a_garbled_line_fails(tmp_path, extra):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_params(write_params(tmp_path / "loop.txt", extra))


def test_read_params_without_a_window_fails(tmp_path):
    path = write_params(tmp_path / "loop.txt")
    path.write_text(path.read_text().replace("vwin_low_v 0.40\n", ""))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_params(path)


def test_a_case_asked_for_alone_that_does_not_exist_fails(tmp_path):
    import subprocess
    import sys
    run = subprocess.run([sys.executable, str(ROOT / "tb" / "logic_bench.py"), "--only", "lock_typical,no_such_case",
                          "--work", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 1
    assert "no such case: no_such_case" in run.stderr


def test_watchdog_times_are_read_from_the_case():
    output = "  104.10 us  reference stopped\n  lock low 90.9 ns and lost high 91.0 ns after the last reference edge\n"
    assert logic_bench.watchdog_times("reference_stops_locked", output) == {
        "reference_stop_lock_low_ns": "90.9", "reference_stop_lost_high_ns": "91.0"}


@pytest.mark.parametrize("output", ["case reference_stops_locked: PASS\n",
                                    "  lock low -1.0 ns and lost high 90.0 ns after the last reference edge\n",
                                    "  lock low nan? ns and lost high 90.0 ns after the last reference edge\n"])
def test_watchdog_times_missing_or_never_seen_fail(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.watchdog_times("reference_stops_locked", output)


TABLE = logic_bench.gain_table.Table()
STEP = 2 ** TABLE.step_bits


def counts_of(ring, state_bits=logic_bench.SHORT_STATE_BITS):
    return [logic_bench.run_count(period, state_bits) for period in logic_bench.ring_periods(*ring)]


def test_ring_periods_step_move_and_pull():
    periods = logic_bench.ring_periods(1000.0, 0.04, 0.06)
    assert periods[0] == pytest.approx(1000.0)
    assert periods[3] == pytest.approx(1000.0 * 1.12 * 1.06)
    pulled = logic_bench.ring_periods(1000.0, pulled=2)
    assert pulled[:2] == [pytest.approx(1250.0)] * 2
    assert pulled[2] == pytest.approx(1000.0 * (1 + 2 * logic_bench.RING_STEP))


def test_short_runs_count_as_full_runs():
    full = logic_bench.run_count(1180.0, logic_bench.FULL_STATE_BITS)
    short = logic_bench.run_count(1180.0, logic_bench.SHORT_STATE_BITS)
    assert abs(short - full) < STEP / 4
    assert logic_bench.run_count(2360.0, logic_bench.FULL_STATE_BITS) == pytest.approx(2 * full, abs=1)


@pytest.mark.parametrize("slow", [True, False])
def test_end_ring_puts_every_count_within_a_step_of_its_end(slow):
    ring_ps, ring_step = logic_bench.end_ring(TABLE, logic_bench.SHORT_STATE_BITS, slow)
    for setting, count in enumerate(counts_of(logic_bench.Ring(ring_ps, ring_step))):
        assert TABLE.lookup(setting, count)[1]
        if slow:
            assert TABLE.last[setting] - STEP < count <= TABLE.last[setting]
        else:
            assert TABLE.base[setting] <= count < TABLE.base[setting] + STEP


@pytest.mark.parametrize("slow", [True, False])
def test_beyond_ring_puts_every_count_past_its_end(slow):
    ring_ps = logic_bench.beyond_ring(TABLE, logic_bench.SHORT_STATE_BITS, slow)
    for setting, count in enumerate(counts_of(logic_bench.Ring(ring_ps))):
        assert not TABLE.lookup(setting, count)[1]
        if slow:
            assert count >= TABLE.last[setting] + STEP - 1
        else:
            assert count <= TABLE.base[setting] - STEP + 1


def test_moving_ring_spreads_the_gains_past_the_limit():
    ring_ps, move = logic_bench.moving_ring(TABLE, logic_bench.SHORT_STATE_BITS)
    counts = counts_of(logic_bench.Ring(ring_ps, move=move))
    looked_up = [TABLE.lookup(setting, count) for setting, count in enumerate(counts)]
    assert all(in_range for _, in_range in looked_up)
    gains = [gain for gain, _ in looked_up]
    assert max(gains) - min(gains) > TABLE.agree
    assert move >= logic_bench.MOVE and counts[0] * move > STEP


def test_sampler_gain_holds_counts_to_the_table():
    beyond = [last + 10 * STEP for last in TABLE.last]
    at_end = [TABLE.lookup(setting, TABLE.last[setting])[0] for setting in range(4)]
    assert logic_bench.sampler_gain(TABLE, beyond) == pytest.approx(sum(at_end) / 4 / 2048)


def test_read_count_of_a_case():
    output = "  gain 1682/2048 at setting 0, flagged 0\n  run time 1387 x 40 ns\n"
    assert logic_bench.read_count("selftest_x", output, logic_bench.SHORT_STATE_BITS) == (1387 * 4 * 16, 1682)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_count("selftest_x", "  run time 1387 x 40 ns\n", logic_bench.SHORT_STATE_BITS)
