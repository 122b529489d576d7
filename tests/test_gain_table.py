"""Magnification table: the generated logic read back, and the model's correction"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import gain_table  # noqa: E402
import selftest  # noqa: E402


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    path = tmp_path_factory.mktemp("table") / "st_gain_table.sv"
    gain_table.write_sv(gain_table.breakpoints(gain_table.fit(gain_table.CORNERS)), path)
    return gain_table.Table(path)


def test_committed_table_is_the_generators(tmp_path):
    path = tmp_path / "st_gain_table.sv"
    gain_table.write_sv(gain_table.breakpoints(gain_table.fit(gain_table.CORNERS)), path)
    assert path.read_text() == gain_table.TABLE_SV.read_text()


def test_table_reads_each_corner_within_two_percent(table):
    for gain, ghz in gain_table.CORNERS.values():
        for setting, hertz in enumerate(ghz):
            read, inside = table.lookup(setting, round(gain_table.count_of(hertz * 1e9)))
            assert inside
            assert read / gain_table.GAIN_ONE == pytest.approx(gain, rel=0.02)


def test_table_flags_counts_beyond_its_ends(table):
    for setting in range(gain_table.SETTINGS):
        assert table.lookup(setting, table.base[setting] - 1) == (0, False)
        assert table.lookup(setting, table.last[setting] + 1) == (0, False)
        assert table.lookup(setting, table.last[setting])[1]


def test_range_reaches_three_percent_beyond_the_outer_corners(table):
    counts = [[gain_table.count_of(ghz[setting] * 1e9) for _, ghz in gain_table.CORNERS.values()]
              for setting in range(gain_table.SETTINGS)]
    for setting, each in enumerate(counts):
        assert table.base[setting] <= min(each) / 1.03
        assert table.last[setting] >= max(each) * 1.03


def test_table_is_level_beyond_the_outer_corners(table):
    base, last, low, middle, high, *_ = table.rows[0]
    assert table.lookup(0, base) == table.lookup(0, low)
    assert table.lookup(0, last) == table.lookup(0, high)
    assert table.lookup(0, low)[0] <= table.lookup(0, middle)[0] <= table.lookup(0, high)[0]


def test_correction_undoes_a_known_magnification():
    # A sampler that magnifies by 1/0.625 reads 3% of duty on I as 4.8%, and moves the
    # spacing by 0.9 x 180 x 0.048 degrees; the logic's arithmetic takes both back
    gain = round(0.625 * selftest.GAIN_ONE)
    read = 0.048 * selftest.FULL
    counts = (selftest.FULL // 2 + read, selftest.FULL // 2, 0, selftest.FULL // 4 + read / 2)
    phase, duty_i, duty_q = selftest.corrected(np.round(counts), gain, 0.0, 3.0, 0.0)
    assert duty_i == pytest.approx(0.0, abs=0.01)
    assert duty_q == pytest.approx(0.0, abs=0.01)
    assert phase == pytest.approx(0.0, abs=0.02)


def test_response_reads_the_measured_magnification_at_the_nominal_window():
    response = selftest.Response((0.1, 0.06, 0.01, 0.13), nominal=38e-12, measured=0.64)
    assert response(38e-12) == pytest.approx(0.64)
    assert response(42e-12) < response(38e-12)


def test_harmonics_lower_what_a_window_passes():
    plain = selftest.Response()(38e-12)
    flattened = selftest.Response((0.1, 0.0, 0.0, 0.0))(38e-12)
    assert plain == pytest.approx(float(selftest.window(38e-12)))
    assert flattened < plain
