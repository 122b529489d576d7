"""Tuning band tests"""

import numpy as np
import pytest

from conftest import write_wrdata
from qpll import bands, measure
from qpll.measure import MeasureError

LOW, HIGH = 0.35, 0.91
STEP = 70e6
WIDTH = 250e6
KVCO = WIDTH / (HIGH - LOW)


def table(shift=None, inner=None):
    """Sixteen straight bands 70 MHz apart, code 0 the highest, each 250 MHz wide."""
    shift = shift or {}
    inner = inner or {}
    rows = []
    for code in range(16):
        low = 7.0e9 - STEP * code + shift.get(code, 0.0)
        rows += [(code, LOW, low), (code, HIGH, low + WIDTH)]
        rows += [(code, v, low + f) for v, f in inner.get(code, [])]
    return rows


def test_known_bands():
    found = bands.summary(table())
    assert found["f_low"] == pytest.approx(7.0e9 - 15 * STEP, rel=1e-12)
    assert found["f_high"] == pytest.approx(7.0e9 + WIDTH, rel=1e-12)
    assert found["overlap_min_pct"] == pytest.approx(100 * (WIDTH - STEP) / WIDTH, abs=1e-9)
    assert found["kvco_min"] == pytest.approx(KVCO, rel=1e-12)
    assert found["kvco_max"] == pytest.approx(KVCO, rel=1e-12)


def test_overlap_is_a_share_of_the_narrower_band():
    assert bands.overlap_pct((1.0, 3.0), (2.0, 6.0)) == pytest.approx(50.0)
    assert bands.overlap_pct((2.0, 6.0), (1.0, 3.0)) == pytest.approx(50.0)
    assert bands.overlap_pct((1.0, 2.0), (3.0, 4.0)) == 0.0
    assert bands.overlap_pct((1.0, 5.0), (2.0, 3.0)) == pytest.approx(100.0)


@pytest.mark.parametrize("code, pair", [(0, 0), (15, 14)])
def test_least_overlap_first_or_last(code, pair):
    # Moving an end band 100 MHz away leaves 80 MHz of its 250 MHz shared
    away = 100e6 if code == 0 else -100e6
    found = bands.summary(table(shift={code: away}))
    assert found["overlap_min_pct"] == pytest.approx(100 * (WIDTH - STEP - 100e6) / WIDTH, abs=1e-9)
    shares = bands.overlaps(bands.ends(bands.curves(table(shift={code: away}))))
    assert min(shares, key=shares.get) == pair


def test_bands_that_miss_have_no_overlap():
    found = bands.summary(table(shift={15: -300e6}))
    assert found["overlap_min_pct"] == 0.0
    assert found["f_low"] == pytest.approx(7.0e9 - 15 * STEP - 300e6, rel=1e-12)


@pytest.mark.parametrize("rises", [(20e6, 90e6, 170e6), (80e6, 160e6, 230e6)])
def test_kvco_range_inside_a_band(rises):
    # Code 7 rises 20 MHz over its first or its last 0.14 V and up to 80 MHz over the others
    inner = list(zip((0.49, 0.63, 0.77), rises))
    found = bands.summary(table(inner={7: inner}))
    assert found["kvco_min"] == pytest.approx(20e6 / 0.14, rel=1e-9)
    assert found["kvco_max"] == pytest.approx(80e6 / 0.14, rel=1e-9)


def test_kvco_sign_follows_the_curve():
    found = bands.summary(table(inner={8: [(0.63, 300e6)]}))
    assert found["kvco_min"] == pytest.approx(-50e6 / 0.28, rel=1e-9)
    assert found["kvco_max"] == pytest.approx(300e6 / 0.28, rel=1e-9)


@pytest.mark.parametrize("rows", [
    [],
    [row for row in table() if row[0] != 5],
    [row for row in table() if row[:2] != (3, HIGH)],
    table() + [(4, LOW, 6.9e9)],
    [(code, v, f if code != 2 else np.nan) for code, v, f in table()],
    [(code, v, -f if code == 9 else f) for code, v, f in table()],
])
def test_bad_tables_fail(rows):
    with pytest.raises(MeasureError):
        bands.summary(rows)


def band_files(folder, skip=None):
    """One file a run of the bands deck, each a sine at the frequency of a straight band."""
    t = np.arange(2.4015e-9, 3.8e-9, 3e-12)
    for code in range(16):
        vsels = ["0", "0.25", "0.5", "0.75", "1"] if code in (7, 8) else ["0", "1"]
        for vsel in vsels:
            vctrl = LOW + float(vsel) * (HIGH - LOW)
            f = 7.0e9 - STEP * code + KVCO * (vctrl - LOW)
            if (code, vsel) != skip:
                write_wrdata(folder / f"bands_{code}_{vsel}.txt",
                             {"time": t, "osc_i": np.sin(2 * np.pi * f * t), "vctrl_level": np.full_like(t, vctrl)})


def test_post_prints_known_figures(tmp_path, run_post):
    band_files(tmp_path)
    done = run_post("bands_post.py", tmp_path)
    assert done.returncode == 0
    figures = {name: measure.value(done.stdout, name) for name in
               ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "kvco_min_mhz_per_v", "kvco_max_mhz_per_v")}
    assert figures["f_low_ghz"] == pytest.approx(5.95, abs=2e-4)
    assert figures["f_high_ghz"] == pytest.approx(7.25, abs=2e-4)
    assert figures["overlap_min_pct"] == pytest.approx(72.0, abs=0.2)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(446.4, abs=1.0)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(446.4, abs=1.0)


def test_post_fails_on_a_missing_or_garbled_file(tmp_path, run_post):
    band_files(tmp_path, skip=(8, "0.5"))
    done = run_post("bands_post.py", tmp_path)
    assert done.returncode != 0
    assert "overlap_min_pct" not in done.stdout
    band_files(tmp_path)
    (tmp_path / "bands_3_1.txt").write_text(" time osc_i vctrl_level\n 3e-9 nan 0.91\n")
    assert run_post("bands_post.py", tmp_path).returncode != 0
    assert run_post("bands_post.py", tmp_path / "absent").returncode != 0


def test_solve_finds_the_control_voltage_and_slope():
    volts = [0.2, 0.4, 0.6, 0.8, 1.0]
    hertz = [6.2e9, 6.28e9, 6.36e9, 6.46e9, 6.56e9]
    vctrl, kvco = bands.solve(volts, hertz, 6.4e9)
    assert vctrl == pytest.approx(0.68)
    assert kvco == pytest.approx(500e6)
    vctrl, kvco = bands.solve(volts[::-1], hertz[::-1], 6.3e9)
    assert vctrl == pytest.approx(0.45)
    assert kvco == pytest.approx(400e6)


@pytest.mark.parametrize("hertz, target", [
    ([6.2e9, 6.28e9, 6.36e9], 6.4e9),
    ([6.2e9, 6.18e9, 6.5e9], 6.4e9),
    ([6.2e9, float("nan"), 6.5e9], 6.4e9),
])
def test_solve_refuses_a_bad_curve(hertz, target):
    with pytest.raises(MeasureError):
        bands.solve([0.2, 0.6, 1.0], hertz, target)


def test_operating_point_from_the_last_two_runs():
    codes = [9, 10, 10]
    volts = [0.6, 0.6, 0.7]
    hertz = [6.45e9, 6.37e9, 6.41e9]
    code, vctrl, kvco = bands.operating_point(codes, volts, hertz, 6.4e9)
    assert code == 10
    assert kvco == pytest.approx(400e6, rel=1e-9)
    assert vctrl == pytest.approx(0.675, abs=1e-9)

    # The chord gives the same point whichever run came first
    code, vctrl, kvco = bands.operating_point([10, 10], [0.7, 0.6], [6.41e9, 6.37e9], 6.4e9)
    assert (code, vctrl, kvco) == (10, pytest.approx(0.675, abs=1e-9), pytest.approx(400e6, rel=1e-9))

    # A search that passed 6.4 GHz and came back to the nearer code
    code, vctrl, kvco = bands.operating_point([9, 8, 9], [0.6, 0.6, 0.5], [6.39e9, 6.47e9, 6.35e9], 6.4e9)
    assert (code, vctrl, kvco) == (9, pytest.approx(0.625, abs=1e-9), pytest.approx(400e6, rel=1e-9))


@pytest.mark.parametrize("codes, volts, hertz", [
    ([10], [0.6], [6.4e9]),
    ([9, 10], [0.6, 0.7], [6.45e9, 6.41e9]),
    ([10, 10], [0.6, 0.6], [6.37e9, 6.41e9]),
    ([10, 10], [0.6, 0.7], [6.41e9, 6.37e9]),
    ([10, 10], [0.6, 0.7], [6.37e9, np.nan]),
    ([16, 16], [0.6, 0.7], [6.37e9, 6.41e9]),
])
def test_operating_point_refuses_a_bad_search(codes, volts, hertz):
    with pytest.raises(MeasureError):
        bands.operating_point(codes, volts, hertz, 6.4e9)
