"""Self-test sampler measurement tests"""

import math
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


# Array deck: four exchange states, one output edge a sampler, ten copies in one file

def rerun(trials, flip, one_below, gain):
    """A later state's two runs, on the ends of state 0's last bracket."""
    ones = [trial[0] for trial in trials if trial[2] == 1]
    zeros = [trial[0] for trial in trials if trial[2] == 0]
    ends = (max(ones), min(zeros)) if one_below else (max(zeros), min(ones))
    out = []
    for setting in ends:
        value = gain * ((flip - setting) if one_below else (setting - flip))
        out.append((setting, setting, int(value > 0), value))
    return out


def at_rest(trials):
    """Offset trials carry no time, as the deck writes them."""
    return [(setting, 0.0, one, value) for setting, _, one, value in trials]


def array_lines(suffix, offsets, instants, windows, outputs):
    """Result lines of one copy of the array deck. offsets and instants hold each sampler's four
    states, the instant with the offset removed as the post script reports it."""
    out = []
    for name, offset, instant, (early, late), output in zip(("a", "b"), offsets, instants, windows, outputs):
        label = name + suffix
        flips = [instant[state] - offset[state] / SLOPE for state in range(4)]
        offsets = bisect(offset[0], -0.064, 0.064, 4, one_below=False, gain=10.0)
        instants = bisect(flips[0], 40e-12, 150e-12, 5, True, gain=8e10)
        out += lines("offset_s0", label, at_rest(offsets))
        out += lines("instant_s0", label, instants)
        for state in (1, 2, 3):
            out += lines(f"offset_s{state}", label, at_rest(rerun(offsets, offset[state], False, 10.0)))
            out += lines(f"instant_s{state}", label, rerun(instants, flips[state], True, 8e10))
        out += lines("step0.1", label, bisect(late, -20e-12, 180e-12, 3, True, gain=3e10))
        out += lines("step0.9", label, bisect(early, -100e-12, 80e-12, 3, True, gain=3e10))
        out.append(f"output {label} {output:.6g} 0 0 0")
    return out


def array_folder(folder, copies, drop=None, extra=()):
    """A trials file of several copies; copies maps a copy number to its (offsets, instants, windows, outputs)."""
    folder.mkdir(exist_ok=True)
    out = ["supply 1.2", "reads 4e-10"]
    for number, values in copies.items():
        out += array_lines(f"_{number}", *values)
    out += list(extra)
    if drop:
        out = [line for line in out if not line.startswith(drop)]
    (folder / "sampler_trials.txt").write_text("\n".join(out) + "\n")
    return folder


def copy_values(offset_a=(0.003,) * 4, offset_b=(-0.002,) * 4, instant_a=(80e-12,) * 4, instant_b=(81e-12,) * 4,
                window_a=(40e-12, 50e-12), window_b=(42e-12, 54e-12), outputs=(500e-12, 520e-12)):
    return (offset_a, offset_b), (instant_a, instant_b), (window_a, window_b), outputs


def share(aperture):
    return math.exp(-0.5 * (2 * math.pi * 6.4e9 * aperture / 2.563) ** 2)


def test_shared_errors_cancel(tmp_path):
    # offsets and instants that are the same in every state leave nothing after the exchanges
    found = sampler_post.array_figures(array_folder(tmp_path / "run", {1: copy_values()}), copies=1)
    print(f"  shared errors: {found['residual_phase_max_deg']:.2e} deg, {found['residual_duty_max_pct']:.2e} %")
    assert found["offset_a_mv_1_2"] == pytest.approx(3.0, abs=0.02)
    assert found["offset_b_mv_1_3"] == pytest.approx(-2.0, abs=0.02)
    assert found["delay_b_ps_1_1"] == pytest.approx(81.0, abs=0.02)
    assert found["aperture_a_ps_1_3"] == pytest.approx(10.0, abs=0.1)
    assert found["aperture_b_ps_1_0"] == pytest.approx(12.0, abs=0.1)
    assert found["skew_ps_1_2"] == pytest.approx(-1.0, abs=0.04)
    assert found["clk_to_out_ps_1"] == pytest.approx(520.0, abs=0.01)
    assert found["residual_phase_max_deg"] == pytest.approx(0.0, abs=2e-3)
    assert found["residual_duty_max_pct"] == pytest.approx(0.0, abs=2e-3)


def test_state_offset_leaves_its_quarter(tmp_path):
    # 1 mV more on sampler A in state 2, where it reads Q: a quarter of its duty shift stays on Q,
    # and Q's later rising edge reads as less phase
    values = copy_values(offset_a=(0.003, 0.003, 0.004, 0.003))
    found = sampler_post.array_figures(array_folder(tmp_path / "run", {1: values}), copies=1)
    shift = math.asin(0.004 / (share(10e-12) * 0.35)) - math.asin(0.003 / (share(10e-12) * 0.35))
    print(f"  state 2 offset: {found['residual_duty_q_pct_1']:.4f} %, {found['residual_phase_deg_1']:.4f} deg")
    assert found["offset_a_mv_1_2"] == pytest.approx(4.0, abs=0.02)
    assert found["residual_duty_q_pct_1"] == pytest.approx(-100 * shift / math.pi / 4, abs=2e-3)
    assert found["residual_duty_i_pct_1"] == pytest.approx(0.0, abs=2e-3)
    assert found["residual_phase_deg_1"] == pytest.approx(math.degrees(shift) / 4, abs=2e-3)


def test_reversed_state_offset_turns_its_sign(tmp_path):
    # the same extra offset in state 3, where A reads Q reversed, moves Q's duty the other way
    values = copy_values(offset_a=(0.003, 0.003, 0.003, 0.004))
    found = sampler_post.array_figures(array_folder(tmp_path / "run", {1: values}), copies=1)
    assert found["residual_duty_q_pct_1"] > 0.01
    assert found["residual_duty_i_pct_1"] == pytest.approx(0.0, abs=2e-3)


def test_state_instant_leaves_its_quarter(tmp_path):
    # A samples 0.4 ps later in state 0 only, where it reads I: a quarter of 0.4 ps of phase
    values = copy_values(instant_a=(80.4e-12, 80e-12, 80e-12, 80e-12))
    found = sampler_post.array_figures(array_folder(tmp_path / "run", {1: values}), copies=1)
    print(f"  state 0 instant: {found['residual_phase_deg_1']:.4f} deg")
    assert found["delay_a_ps_1_0"] == pytest.approx(80.4, abs=0.02)
    assert found["residual_phase_deg_1"] == pytest.approx(360 * 6.4e9 * 0.4e-12 / 4, abs=2e-3)
    assert found["residual_duty_max_pct"] == pytest.approx(0.0, abs=2e-3)


def test_amplitude_scales_the_duty(tmp_path):
    values = copy_values(offset_b=(-0.002, -0.002, -0.002, -0.001))
    folder = array_folder(tmp_path / "run", {1: values})
    small = sampler_post.array_figures(folder, copies=1)["residual_duty_max_pct"]
    large = sampler_post.array_figures(folder, copies=1, amplitude=0.7)["residual_duty_max_pct"]
    assert large == pytest.approx(small / 2, rel=0.01)


FIRST = copy_values(offset_a=(0.004, 0.004, 0.005, 0.004), window_a=(40e-12, 60e-12), outputs=(500e-12, 540e-12))
SECOND = copy_values(offset_b=(-0.009, -0.009, -0.009, -0.009), instant_b=(81e-12, 81e-12, 82.2e-12, 81e-12),
                     instant_a=(80e-12, 80e-12, 80.5e-12, 80e-12), window_b=(40e-12, 55e-12))


def test_array_worst_is_taken_in_both_orders(tmp_path):
    first = sampler_post.array_figures(array_folder(tmp_path / "one", {1: FIRST}), copies=1)
    second = sampler_post.array_figures(array_folder(tmp_path / "two", {1: SECOND}), copies=1)
    for order, copies in (("forward", {1: FIRST, 2: SECOND}), ("reverse", {1: SECOND, 2: FIRST})):
        found = sampler_post.array_figures(array_folder(tmp_path / order, copies), copies=2)
        assert found["offset_max_mv"] == pytest.approx(9.0, abs=0.02)
        assert found["aperture_max_ps"] == pytest.approx(20.0, abs=0.1)
        assert found["clk_to_out_max_ps"] == pytest.approx(540.0, abs=0.01)
        assert found["skew_max_ps"] == pytest.approx(1.7, abs=0.04)
        assert found["residual_phase_max_deg"] == pytest.approx(max(abs(first["residual_phase_max_deg"]),
                                                                    abs(second["residual_phase_max_deg"])), abs=1e-6)
        assert found["residual_duty_max_pct"] == pytest.approx(first["residual_duty_max_pct"], abs=1e-6)
    assert abs(second["residual_phase_max_deg"]) > abs(first["residual_phase_max_deg"]) > 0.01


def test_array_writes_name_value_lines(tmp_path):
    folder = array_folder(tmp_path / "run", {1: FIRST, 2: SECOND})
    found = sampler_post.write_array_figures(folder, copies=2)
    written = dict(line.split(" = ") for line in (folder / "sampler_array.txt").read_text().splitlines())
    assert set(written) == set(found)
    assert float(written["skew_max_ps"]) == pytest.approx(1.7, abs=0.04)


def test_state_zero_names_stay(tmp_path):
    found = sampler_post.array_figures(array_folder(tmp_path / "run", {1: FIRST}), copies=1)
    assert found["offset_a_mv_1"] == found["offset_a_mv_1_0"]
    assert found["delay_b_ps_1"] == found["delay_b_ps_1_0"]
    assert found["aperture_a_ps_1"] == found["aperture_a_ps_1_0"]


def test_array_missing_copy_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampler_post.array_figures(array_folder(tmp_path / "run", {1: FIRST}), copies=2)


def test_array_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampler_post.array_figures(tmp_path, copies=1)


@pytest.mark.parametrize("drop", ["offset_s2 b_1", "instant_s3 a_1", "instant_s0 b_1", "step0.1 a_1", "output a_1",
                                  "reads"])
def test_array_missing_part_fails(tmp_path, drop):
    with pytest.raises(MeasureError):
        sampler_post.array_figures(array_folder(tmp_path / "run", {1: FIRST}, drop=drop), copies=1)


@pytest.mark.parametrize("line", ["offset_s1 a_1 0.01 0 1 1000", "instant_s2 a_1 8e-11 -1.0 1 0.5",
                                  "offset_s3 b_1 0.01 0 1", "output b_1 -1.2e-10 0 0 0"])
def test_array_failed_measure_fails(tmp_path, line):
    # the presets of failed measures, a short line, an output that never moved
    with pytest.raises(MeasureError):
        sampler_post.array_figures(array_folder(tmp_path / "run", {1: FIRST}, extra=[line]), copies=1)


def test_later_state_beside_state_zero_is_extended(tmp_path):
    # state 0's last offset bracket is 0 to 8 mV; state 2 flips at 9 mV, beyond both of its runs
    values = copy_values(offset_a=(0.003, 0.003, 0.009, 0.003))
    found = sampler_post.array_figures(array_folder(tmp_path / "run", {1: values}), copies=1)
    assert found["offset_a_mv_1_2"] == pytest.approx(9.0, abs=0.02)


def test_later_state_far_from_state_zero_fails(tmp_path):
    values = copy_values(offset_a=(0.003, 0.003, 0.020, 0.003))
    with pytest.raises(MeasureError):
        sampler_post.array_figures(array_folder(tmp_path / "run", {1: values}), copies=1)


def regenerating(distance, times, gain=9.2, constant=20e-12, clip=1.2, floor=0.01):
    """Reads of a latch that regenerates a distance (in mV) from its flip: exponential in time,
    clipped at the rail, and of the wrong sign in the common-mode transient below floor."""
    reads = []
    for time in times:
        value = gain * distance * math.exp((time - times[0]) / constant)
        reads.append(max(-clip, min(clip, value)) if abs(value) > floor else -0.5 * floor * math.copysign(1, value))
    return tuple(reads)


def test_reads_are_carried_along_the_regeneration():
    # state 0 flipped just below 8 mV between runs at 0 and 8 mV; a later state flips at
    # 8.054 mV, past both. The run at 0 has swung out on the late reads and the one at 8 mV is
    # still in the transient on the early ones, so no read is linear for both
    times = (400e-12, 350e-12, 300e-12, 250e-12, 220e-12, 190e-12)
    trials = [(setting, 0.0, 0, regenerating((setting - 0.008054) * 1e3, times)) for setting in (0.0, 0.008)]
    assert sampler_post.compared(*trials, None) is None
    found = sampler_post.flip_point(trials, by_time=False, one_below=False, extend=True, times=times)
    print(f"  carried reads: flip at {found * 1e3:.4f} mV")
    assert found == pytest.approx(0.008054, abs=1e-6)
    bracket = [(setting, 0.0, int(setting > 0.00795), regenerating((setting - 0.00795) * 1e3, times))
               for setting in (0.0, 0.008)]
    assert sampler_post.compared(*bracket, None) is None
    found = sampler_post.flip_point(bracket, by_time=False, one_below=False, times=times)
    assert found == pytest.approx(0.00795, abs=1e-6)


def test_later_state_without_a_linear_read_fails():
    # two runs on one side whose reads have swung out cannot be extended
    trials = [(0.001, 0.0, 0, (-1.1, -1.05)), (0.003, 0.0, 0, (-1.2, -1.1))]
    with pytest.raises(MeasureError):
        sampler_post.flip_point(trials, by_time=False, one_below=False, extend=True)


def test_offset_beyond_the_swing_fails(tmp_path):
    # 50 mV against a 150 ps window, which passes 6% of the 0.35 V swing
    values = copy_values(offset_a=(0.05,) * 4, window_a=(-60e-12, 90e-12))
    with pytest.raises(MeasureError):
        sampler_post.array_figures(array_folder(tmp_path / "run", {1: values}), copies=1)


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
