"""Self-test sampler measurement tests"""

import sys
from pathlib import Path

import pytest

from qpll.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sampler_post  # noqa: E402

SLOPE = sampler_post.RAMP_SLOPE


def bisect(flip, low, high, runs, one_below, gain=1.0, bend=0.0):
    """Trials of a bisection towards flip, as the deck writes them (setting, time, decision,
    latch difference). The difference grows with the distance from flip, bent by bend."""
    trials = []
    for _ in range(runs):
        middle = (low + high) / 2
        time = middle
        distance = (flip - middle) if one_below else (middle - flip)
        value = gain * distance * (1 + bend * abs(distance) / (high - low + 1e-30))
        one = int(value > 0)
        trials.append((middle, time, one, value))
        if one_below == bool(one):
            low = middle
        else:
            high = middle
    return trials


def lines(kind, name, trials):
    return [f"{kind} {name} {setting:.9g} {time:.9g} {one} {value:.6g}" for setting, time, one, value in trials]


def result_file(path, offset_a=0.004, offset_b=-0.002, instant_a=12e-12, instant_b=10e-12,
                window_a=(8e-12, 18e-12), window_b=(9e-12, 15e-12), clocks=((300e-12, 350e-12), (310e-12, 330e-12)),
                capacitance=(15e-15, 15.1e-15, 15e-15, 15e-15), suffix="", drop=None, extra=()):
    """A result file for two samplers whose flips sit at the given points. The sampling instant is
    given with the offset removed, as the post script reports it."""
    shift = -93e-12
    out = ["supply 1.2"]
    for name, offset, instant, (early, late) in (("a", offset_a, instant_a, window_a), ("b", offset_b, instant_b, window_b)):
        label = name + suffix
        out += lines("offset", label, bisect(offset, -0.04, 0.04, 6, one_below=False, gain=10.0))
        flip = instant - offset / SLOPE
        out += lines("instant", label, bisect(flip, 60e-12 + shift, 180e-12 + shift, 6, True, gain=8e10))
        out += lines("step0.1", label, bisect(late, 40e-12 + shift, 180e-12 + shift, 6, True, gain=3e10))
        out += lines("step0.9", label, bisect(early, 40e-12 + shift, 180e-12 + shift, 6, True, gain=3e10))
    for name, (fall, rise) in zip(("a", "b"), clocks):
        out.append(f"clock {name}{suffix} {fall:.6g} {rise:.6g} 0 0")
    for pin, value in zip(("ip", "in", "qp", "qn"), capacitance):
        out.append(f"capacitance {pin}{suffix} {value:.6g} 0 0 0")
    out += list(extra)
    if drop:
        out = [line for line in out if not line.startswith(drop)]
    path.write_text("\n".join(out) + "\n")
    return path


def figures(path, suffix=""):
    return sampler_post.sampler_figures(sampler_post.read_results(path, suffix))


def test_known_flips_are_found(tmp_path):
    found = figures(result_file(tmp_path / "s.txt"))
    print(f"  known flips: {found}")
    assert found["offset_a_mv"] == pytest.approx(4.0, abs=0.02)
    assert found["offset_b_mv"] == pytest.approx(-2.0, abs=0.02)
    assert found["offset_max_mv"] == pytest.approx(4.0, abs=0.02)
    assert found["delay_a_ps"] == pytest.approx(12.0, abs=0.02)
    assert found["delay_b_ps"] == pytest.approx(10.0, abs=0.02)
    assert found["skew_ps"] == pytest.approx(2.0, abs=0.04)
    assert found["aperture_a_ps"] == pytest.approx(10.0, abs=0.04)
    assert found["aperture_b_ps"] == pytest.approx(6.0, abs=0.04)
    assert found["aperture_max_ps"] == pytest.approx(10.0, abs=0.04)
    assert found["clk_to_out_ps"] == pytest.approx(350.0, abs=0.01)
    assert found["cin_ip_ff"] == pytest.approx(15.0, abs=1e-6)
    assert found["cin_spread_ff"] == pytest.approx(0.1, abs=1e-6)


def test_worst_is_taken_in_both_orders(tmp_path):
    first = figures(result_file(tmp_path / "1.txt", offset_a=0.003, offset_b=-0.009,
                                window_a=(8e-12, 14e-12), window_b=(8e-12, 20e-12),
                                clocks=((300e-12, 320e-12), (410e-12, 330e-12))))
    second = figures(result_file(tmp_path / "2.txt", offset_a=-0.009, offset_b=0.003,
                                 window_a=(8e-12, 20e-12), window_b=(8e-12, 14e-12),
                                 clocks=((410e-12, 330e-12), (300e-12, 320e-12))))
    for found in (first, second):
        assert found["offset_max_mv"] == pytest.approx(9.0, abs=0.02)
        assert found["aperture_max_ps"] == pytest.approx(12.0, abs=0.04)
        assert found["clk_to_out_ps"] == pytest.approx(410.0, abs=0.01)


def test_skew_sign_follows_the_later_sampler(tmp_path):
    found = figures(result_file(tmp_path / "s.txt", offset_a=0.0, offset_b=0.0, instant_a=9e-12, instant_b=14e-12))
    assert found["skew_ps"] == pytest.approx(-5.0, abs=0.04)


def test_offset_moves_the_instant(tmp_path):
    # an offset of 8 mV on the 8 mV/ps ramp is 1 ps, which must be taken out again
    found = figures(result_file(tmp_path / "s.txt", offset_a=0.008, instant_a=12e-12))
    assert found["delay_a_ps"] == pytest.approx(12.0, abs=0.02)


def test_copy_suffix_picks_one_copy(tmp_path):
    path = tmp_path / "s.txt"
    result_file(path, offset_a=0.005, suffix="_1")
    other = tmp_path / "other.txt"
    result_file(other, offset_a=-0.007, suffix="_11")
    path.write_text(path.read_text() + "\n".join(other.read_text().splitlines()[1:]) + "\n")
    assert figures(path, "_1")["offset_a_mv"] == pytest.approx(5.0, abs=0.02)
    assert figures(path, "_11")["offset_a_mv"] == pytest.approx(-7.0, abs=0.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampler_post.read_results(tmp_path / "none.txt")


@pytest.mark.parametrize("drop", ["supply", "offset b", "step0.9 a", "clock b", "capacitance qn"])
def test_missing_part_fails(tmp_path, drop):
    with pytest.raises(MeasureError):
        figures(result_file(tmp_path / "s.txt", drop=drop))


@pytest.mark.parametrize("line", ["offset a 0.01 0 1", "offset a 0.01 0 1 x", "instant a nan 1e-11 1 0.1",
                                  "offset a 0.01 0 2 0.1"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(MeasureError):
        figures(result_file(tmp_path / "s.txt", extra=[line]))


def test_search_without_a_flip_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(result_file(tmp_path / "s.txt", offset_a=0.05))


def test_decision_on_the_wrong_side_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(result_file(tmp_path / "s.txt", extra=["offset a -0.03 0 1 0.1"]))


def test_difference_against_its_decision_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(result_file(tmp_path / "s.txt", extra=["offset a 0.039 0 1 -0.2"]))


def test_interpolation_beats_the_bracket(tmp_path):
    # six runs leave a 2.5 mV bracket; the latch difference places the flip well inside it,
    # and a bent difference still lands within a tenth of the bracket
    straight = figures(result_file(tmp_path / "1.txt", offset_a=0.0037))
    assert straight["offset_a_mv"] == pytest.approx(3.7, abs=1e-3)
    trials = bisect(0.0037, -0.04, 0.04, 6, one_below=False, gain=10.0, bend=2.0)
    found = sampler_post.flip_point(trials, by_time=False, one_below=False)
    assert found == pytest.approx(0.0037, abs=0.25e-3)


def test_output_that_never_moved_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(result_file(tmp_path / "s.txt", clocks=((300e-12, -1e-12), (300e-12, 300e-12))))


# Array deck: DC-shifted ramps, one output edge a sampler, twenty copies in one file

ARRAY_SLOPE = 8e9


def array_lines(suffix, offsets, delays, windows, outputs, lead=22e-12):
    """Result lines of one copy of the array deck whose flips sit at the given points."""
    out = []
    for name, offset, delay, (early, late), output in zip(("a", "b"), offsets, delays, windows, outputs):
        label = name + suffix
        out += lines("offset", label, bisect(offset, -0.064, 0.064, 4, one_below=False, gain=10.0))
        shift = offset - ARRAY_SLOPE * (delay - lead)
        ramp = bisect(shift, offset - 0.128, offset + 0.128, 4, one_below=False, gain=10.0)
        out += [line.replace(f" {setting:.9g} {setting:.9g} ", f" {setting:.9g} {lead:.9g} ")
                for line, (setting, *_) in zip(lines("ramp", label, ramp), ramp)]
        out += lines("step0.1", label, bisect(late, -10e-12, 100e-12, 3, True, gain=3e10))
        out += lines("step0.9", label, bisect(early, -90e-12, 0.0, 3, True, gain=3e10))
        out.append(f"output {label} {output:.6g} 0 0 0")
    return out


def array_folder(folder, copies, drop=None, extra=()):
    """A trials file of several copies; copies maps a copy number to its (offsets, delays, windows, outputs)."""
    folder.mkdir(exist_ok=True)
    out = ["supply 1.2", f"slope {ARRAY_SLOPE:g}"]
    for number, values in copies.items():
        out += array_lines(f"_{number}", *values)
    out += list(extra)
    if drop:
        out = [line for line in out if not line.startswith(drop)]
    (folder / "sampler_trials.txt").write_text("\n".join(out) + "\n")
    return folder


FIRST = ((0.004, -0.002), (13e-12, 12e-12), ((-20e-12, 48e-12), (-22e-12, 45e-12)), (500e-12, 520e-12))
SECOND = ((-0.009, 0.003), (11e-12, 14.5e-12), ((-25e-12, 50e-12), (-21e-12, 46e-12)), (540e-12, 505e-12))


def test_ramp_shift_gives_the_instant(tmp_path):
    found = sampler_post.array_figures(array_folder(tmp_path / "run", {1: FIRST}), copies=1)
    print(f"  ramp instants: {found}")
    assert found["offset_a_mv_1"] == pytest.approx(4.0, abs=0.02)
    assert found["delay_a_ps_1"] == pytest.approx(13.0, abs=0.02)
    assert found["delay_b_ps_1"] == pytest.approx(12.0, abs=0.02)
    assert found["skew_ps_1"] == pytest.approx(1.0, abs=0.04)
    assert found["aperture_a_ps_1"] == pytest.approx(68.0, abs=0.1)
    assert found["clk_to_out_ps_1"] == pytest.approx(520.0, abs=0.01)


def test_array_worst_is_taken_in_both_orders(tmp_path):
    for order, copies in (("forward", {1: FIRST, 2: SECOND}), ("reverse", {1: SECOND, 2: FIRST})):
        found = sampler_post.array_figures(array_folder(tmp_path / order, copies), copies=2)
        assert found["offset_max_mv"] == pytest.approx(9.0, abs=0.02)
        assert found["aperture_max_ps"] == pytest.approx(75.0, abs=0.1)
        assert found["clk_to_out_max_ps"] == pytest.approx(540.0, abs=0.01)
        assert found["skew_max_ps"] == pytest.approx(3.5, abs=0.04)


def test_array_writes_name_value_lines(tmp_path):
    folder = array_folder(tmp_path / "run", {1: FIRST, 2: SECOND})
    found = sampler_post.write_array_figures(folder, copies=2)
    written = dict(line.split(" = ") for line in (folder / "sampler_array.txt").read_text().splitlines())
    assert set(written) == set(found)
    assert float(written["skew_max_ps"]) == pytest.approx(3.5, abs=0.04)


def test_array_missing_copy_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampler_post.array_figures(array_folder(tmp_path / "run", {1: FIRST}), copies=2)


def test_array_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampler_post.array_figures(tmp_path, copies=1)


@pytest.mark.parametrize("drop", ["slope", "ramp b_1", "output a_1"])
def test_array_missing_part_fails(tmp_path, drop):
    with pytest.raises(MeasureError):
        sampler_post.array_figures(array_folder(tmp_path / "run", {1: FIRST}, drop=drop), copies=1)


@pytest.mark.parametrize("line", ["ramp a_1 0.01 1.0 1 0.5", "offset a_1 0.06 0 1 1000",
                                  "ramp a_1 0.2 23.5e-12 1 0.9", "output b_1 -1.2e-10 0 0 0"])
def test_array_failed_measure_fails(tmp_path, line):
    # the presets of a failed measure, a ramp that moved against the clock, an output that never moved
    with pytest.raises(MeasureError):
        sampler_post.array_figures(array_folder(tmp_path / "run", {1: FIRST}, extra=[line]), copies=1)


def test_saturated_decision_read_falls_back_to_an_earlier_read():
    # decision read clipped at 1.2 V, earlier read linear at 0.1 V/mV: the flip at 1.3 mV must
    # come from the earlier read, not from the middle of the 8 mV bracket
    trials = []
    for setting in (-0.002, 0.006):
        early = 100.0 * (setting - 0.0013)
        trials.append((setting, 0.0, int(setting > 0.0013), (1.2 if early > 0 else -1.2, early)))
    found = sampler_post.flip_point(trials, by_time=False, one_below=False)
    print(f"  flip from the earlier read: {found * 1e3:.3f} mV")
    assert found == pytest.approx(0.0013, abs=1e-6)


def test_earlier_read_against_its_decision_is_skipped():
    # the earlier read has not yet left its common bias, so its sign disagrees at the high end
    trials = [(-0.002, 0.0, 0, (-0.3, -0.01)), (0.002, 0.0, 1, (0.1, -0.005))]
    found = sampler_post.flip_point(trials, by_time=False, one_below=False)
    assert found == pytest.approx(0.001, abs=1e-6)


def test_array_default_reads_ten_copies(tmp_path):
    # the array deck runs ten copies; a file of nine must fail, not report nine
    ten = {number: (FIRST if number % 2 else SECOND) for number in range(1, 11)}
    found = sampler_post.array_figures(array_folder(tmp_path / "ten", ten))
    assert "offset_a_mv_10" in found and "offset_a_mv_11" not in found
    assert found["offset_max_mv"] == pytest.approx(9.0, abs=0.02)
    nine = {number: ten[number] for number in range(1, 10)}
    with pytest.raises(MeasureError):
        sampler_post.array_figures(array_folder(tmp_path / "nine", nine))
