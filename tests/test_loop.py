"""Loop equation tests"""

import math

import numpy as np
import pytest

from qpll import bench, blocks, loop
from qpll.loop import Loop
from qpll.measure import MeasureError

NOMINAL = dict(icp_a=150e-6, kvco_hz_per_v=400e6, r1_ohm=9500, c1_f=70e-12, c2_f=0.8e-12, r3_ohm=1500, c3_f=1.4e-12)


def second_order(icp=100e-6, kvco=500e6, r1=3500.0, c1=100e-12):
    """A loop whose C2, C3 and R3 are too small to matter, with its textbook natural frequency and damping."""
    omega = math.sqrt(icp * kvco / (32 * c1))
    return Loop(icp, kvco, r1, c1, 1e-18, 1.0, 1e-18), omega, r1 * c1 * omega / 2


def test_second_order_step_response_matches_the_textbook():
    model, omega, zeta = second_order()
    assert zeta == pytest.approx(0.69, abs=0.01)
    t = np.linspace(0, 3e-6, 61)
    damped = omega * math.sqrt(1 - zeta ** 2)
    expected = np.exp(-zeta * omega * t) * (np.cos(damped * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    assert model.step_response(t) == pytest.approx(expected, abs=1e-4)
    assert loop.second_order_step(t, omega, zeta) == pytest.approx(expected, abs=1e-9)


def test_second_order_bandwidth_matches_the_textbook():
    model, omega, zeta = second_order()
    middle = 1 + 2 * zeta ** 2
    expected = omega * math.sqrt(middle + math.sqrt(middle ** 2 + 1)) / (2 * math.pi)
    assert model.bandwidth_hz() == pytest.approx(expected, rel=1e-4)


def test_nominal_loop_gives_the_planned_bandwidth_and_peaking():
    model = Loop(**NOMINAL)
    assert model.bandwidth_hz() == pytest.approx(4.07e6, rel=0.01)
    assert model.peaking_db() == pytest.approx(0.67, abs=0.02)


def test_more_pump_current_widens_the_loop():
    low, high = Loop(**NOMINAL), Loop(**dict(NOMINAL, icp_a=300e-6))
    assert high.bandwidth_hz() > 1.5 * low.bandwidth_hz()
    assert Loop(**dict(NOMINAL, icp_a=75e-6)).bandwidth_hz() < low.bandwidth_hz() / 1.5


def test_transfers_hold_at_both_ends():
    model = Loop(**NOMINAL)
    slow, fast = 2j * math.pi * 1e3, 2j * math.pi * 5e9
    assert abs(model.closed_loop(slow)) == pytest.approx(32, rel=1e-3)
    assert abs(model.error_transfer(slow)) < 1e-3
    assert abs(model.error_transfer(fast)) == pytest.approx(1, abs=1e-3)
    assert model.closed_loop(slow) / 32 + model.error_transfer(slow) == pytest.approx(1)


def test_filter_impedance_follows_r1_then_the_capacitors():
    model = Loop(**NOMINAL)
    middle = abs(model.filter_impedance(2j * math.pi * 3e6))
    assert middle == pytest.approx(9500, rel=0.25)
    low = abs(model.filter_impedance(2j * math.pi * 1e3))
    assert low == pytest.approx(1 / (2 * math.pi * 1e3 * 72.2e-12), rel=0.02)


def test_step_response_settles_from_one():
    response = Loop(**NOMINAL).step_response([0, 0.05e-6, 3e-6])
    assert response[0] == pytest.approx(1)
    assert response[1] < 0.9
    assert abs(response[2]) < 0.01


def test_fit_recovers_both_figures_and_tells_them_apart():
    t = np.linspace(0, 8e-6, 400)
    for omega, zeta in ((5e6, 0.7), (6e6, 1.9), (3e6, 0.5)):
        found = loop.fit_second_order(t, loop.second_order_step(t, omega, zeta))
        assert found == pytest.approx((omega, zeta, 0.0), rel=1e-3, abs=1e-5)


def test_fit_takes_out_a_static_error():
    t = np.linspace(0, 4e-6, 300)
    shape = loop.second_order_step(t, 6e6, 1.2)
    omega, zeta, final = loop.fit_second_order(t, -7e-12 + (-500e-12 + 7e-12) * shape)
    assert (omega, zeta) == pytest.approx((6e6, 1.2), rel=1e-3)
    assert final == pytest.approx(-7e-12, rel=1e-3)


@pytest.mark.parametrize("name", ["icp_a", "r1_ohm", "c1_f"])
@pytest.mark.parametrize("bad", [0.0, -1e-6, float("nan"), "150e-6"])
def test_bad_values_are_refused(name, bad):
    with pytest.raises(MeasureError):
        Loop(**dict(NOMINAL, **{name: bad}))


def parameter_text(pump_lines=3, curve_points=3):
    text = """corner typical
vdd_v 1.2
ref_hz 200e6
ratio 32
r1_ohm 9500   # filter
c1_f 70e-12
c2_f 0.8e-12
r3_ohm 1500
c3_f 1.4e-12
cnode_f 1.1e-13
r_hold_ohm 4000
vmid_v 0.6
icp_a 150e-6
div_delay_s 300e-12
div_fmax_hz 8e9
vwin_low_v 0.4
vwin_high_v 0.8
pump_points 3
"""
    text += "".join(f"pump {offset:g} {offset * 150e-6:g}\n" for offset in (-1e-9, 0.0, 1e-9)[:pump_lines])
    text += f"curve_points {curve_points}\n"
    for band in (0, 1):
        text += "".join(f"curve {band} {v:g} {6.4e9 - band * 0.2e9 + (v - 0.6) * 400e6:.9g}\n" for v in (0.35, 0.6, 0.85))
    return text


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "loop.params"
    path.write_text(parameter_text())
    found = loop.read_params(path)
    assert found["icp_a"] == 150e-6 and found["corner"] == "typical"
    assert found["pump"][0, 0] == -1e-9
    assert found["curves"][1][1][1] == pytest.approx(6.2e9)
    loop.write_params(tmp_path / "again.params", found)
    assert loop.read_params(tmp_path / "again.params")["curves"][0][1] == pytest.approx(found["curves"][0][1])
    model = Loop.from_file(path, 400e6)
    assert model.c3 == pytest.approx(1.4e-12 + 1.1e-13)
    assert model.bandwidth_hz() == pytest.approx(Loop(**NOMINAL).bandwidth_hz(), rel=0.02)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("icp_a 150e-6\n", ""),
    lambda text: text.replace("r1_ohm 9500", "r1_ohm 9.5k"),
    lambda text: text.replace("pump_points 3", "pump_points 4"),
    lambda text: text.replace("curve_points 3", "curve_points 2"),
    lambda text: text.replace("c2_f 0.8e-12", "c2_f nan"),
    lambda text: text + "bogus 1\n",
    lambda text: "",
])
def test_garbled_parameter_file_fails(tmp_path, change):
    path = tmp_path / "loop.params"
    path.write_text(change(parameter_text()))
    with pytest.raises(MeasureError):
        loop.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        Loop.from_file(tmp_path / "none.params", 400e6)


OFFSETS = np.array([-1000, -500, -200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200, 500, 1000]) * 1e-12
CURVE = (np.linspace(0.35, 0.85, 5), 6.4e9 + (np.linspace(0.35, 0.85, 5) - 0.6) * 400e6)


def cycle_model(charges, **change):
    values = dict(r1=9500, c1=70e-12, c2=0.8e-12, r3=1500, c3=1.5e-12)
    values.update(change)
    return loop.CycleModel(OFFSETS, charges, *CURVE, values["r1"], values["c1"], values["c2"], values["r3"], values["c3"])


def test_cycle_model_follows_the_linear_loop():
    # A linear table at 150 uA is the continuous loop sampled once a cycle
    t = np.arange(300) / 200e6
    errors = cycle_model(OFFSETS * 150e-6).run(0.6, -500e-12, 300)
    expected = -500e-12 * Loop(**dict(NOMINAL, c3_f=1.5e-12)).step_response(t)
    assert errors[0] == pytest.approx(-500e-12, abs=1e-15)
    assert np.max(np.abs(errors - expected)) < 0.04 * 500e-12
    assert abs(errors[-1]) < 5e-12


def test_cycle_model_settles_to_the_table_zero():
    # The table crosses zero at +20 ps, so the loop settles with the feedback 20 ps late
    errors = cycle_model((OFFSETS - 20e-12) * 600e-6).run(0.6, 300e-12, 600)
    assert errors[-1] == pytest.approx(20e-12, abs=0.5e-12)


def test_more_charge_settles_faster():
    slow = cycle_model(OFFSETS * 150e-6).run(0.6, -500e-12, 60)
    fast = cycle_model(OFFSETS * 300e-6).run(0.6, -500e-12, 60)
    assert abs(fast[5]) < 0.85 * abs(slow[5])


def test_charge_gain_reads_the_slope_near_zero():
    charges = np.where(np.abs(OFFSETS) <= 20e-12, OFFSETS * 600e-6, np.sign(OFFSETS) * 12e-15 + OFFSETS * 150e-6)
    assert loop.charge_gain(OFFSETS, charges) == pytest.approx(600e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        loop.charge_gain(OFFSETS[OFFSETS >= 0], (OFFSETS * 600e-6)[OFFSETS >= 0])


def test_kvco_follows_a_bending_curve():
    vctrl = np.linspace(0.35, 0.85, 9)
    f = 6e9 + 800e6 * vctrl - 400e6 * vctrl ** 2
    assert loop.kvco_at(vctrl, f, 0.6) == pytest.approx(800e6 - 800e6 * 0.6, rel=0.01)
    assert loop.kvco_at(vctrl, f, 0.4) > loop.kvco_at(vctrl, f, 0.8)
    with pytest.raises(MeasureError):
        loop.kvco_at(vctrl, f[::-1], 0.6)


def test_landing_window_uses_the_wider_step():
    vctrl = np.linspace(0.35, 0.85, 5)
    curves = {band: (vctrl, 6.6e9 - band * 60e6 + (vctrl - 0.6) * 400e6) for band in range(5)}
    curves[4] = (vctrl, curves[4][1] - 20e6)
    band, _ = loop.calibrated_band(curves, 0.6, 6.4e9)
    assert band == 3
    low, high, residual = loop.landing_window(curves, band, 0.6, 6.4e9, 6.25e6)
    assert residual == pytest.approx(40e6 + 6.25e6)
    assert (low, high) == pytest.approx((0.55 - 46.25e6 / 400e6, 0.55 + 46.25e6 / 400e6))


def test_compare_steps_gives_nothing_for_equal_curves_and_sees_a_slow_model():
    t = np.arange(300) / 200e6
    measured = -500e-12 * loop.second_order_step(t, 2 * np.pi * 1.5e6, 1.0)
    same = loop.compare_steps(t, measured, measured)
    assert max(same["curve_pct"], same["omega_pct"], same["zeta_pct"]) < 0.1
    slower = loop.compare_steps(t, measured, -500e-12 * loop.second_order_step(t, 2 * np.pi * 1.0e6, 1.0))
    assert slower["omega_pct"] == pytest.approx(100 / 3, rel=0.01)
    assert slower["curve_pct"] > 5
    swapped = loop.compare_steps(t, -500e-12 * loop.second_order_step(t, 2 * np.pi * 1.0e6, 1.0), measured)
    assert swapped["omega_pct"] == pytest.approx(50, rel=0.01)


LPF = """.subckt lpf vss in vctrl
XR1 in zero vss rppd w=1u l=110.7u m=3 b=0
XC1 zero vss cap_cmim w=30.5u l=30.5u m=50
XC2 in vss cap_cmim w=16.3u l=16.3u m=2
XR3 in vctrl vss rppd w=1u l=5.57u m=1 b=0
XC3 vctrl vss cap_cmim w=15.6u l=15.6u m=3
XCW1 zero vss cparasitic C=5f
.ends
"""


def test_filter_devices_take_their_roles_from_the_nodes():
    lines = loop.filter_devices("* cells\n" + LPF.replace("XR3 in vctrl", "XR3 vctrl in"))
    assert "XR1 r1 0 0 rppd w=1u l=110.7u m=3 b=0" in lines
    assert "XR3 r3 0 0 rppd w=1u l=5.57u m=1 b=0" in lines
    assert "XCW1 c1 0 cparasitic C=5f" in lines
    assert [line.split()[1] for line in lines].count("c1") == 2


@pytest.mark.parametrize("netlist", [
    "",
    LPF.replace("XR3 in vctrl", "XR3 zero vctrl"),
    LPF.replace("XC2 in vss cap_cmim", "XC2 in vss nokit_cap"),
    LPF.replace("XR1 in zero vss rppd w=1u l=110.7u m=3 b=0\n", ""),
])
def test_garbled_filter_fails(netlist):
    with pytest.raises(MeasureError):
        loop.filter_devices(netlist)


def test_spice_numbers_are_read_with_their_suffix():
    assert bench.number("-20p") == pytest.approx(-20e-12)
    assert bench.number("8.5g") == pytest.approx(8.5e9)
    assert bench.number("0") == 0.0


def test_helper_figures_are_returned_and_a_failed_helper_fails(tmp_path, capsys):
    good = tmp_path / "good.py"
    good.write_text("print('progress line')\nprint('rj_ps = 0.8')\nprint('qvco_ps = 0.5')\n")
    assert bench.helper([str(good)], "jitter") == {"rj_ps": 0.8, "qvco_ps": 0.5}
    assert "jitter: progress line" in capsys.readouterr().out
    assert bench.helper([str(good)], "cold", lambda name: f"cold_{name}")["cold_rj_ps"] == 0.8
    bad = tmp_path / "bad.py"
    bad.write_text("print('rj_ps = 0.8')\nraise SystemExit(1)\n")
    with pytest.raises(MeasureError):
        bench.helper([str(bad)], "jitter")


class FakeRunner:
    """Tuning curves of 16 bands 70 MHz apart, the band at 6.4 GHz given, with the runs it was asked for."""

    vdd = 1.2

    def __init__(self, band_at_target, step=70e6):
        self.band_at_target, self.step, self.asked = band_at_target, step, []

    def frequency(self, code, volts):
        return 6.41e9 + (self.band_at_target - code) * self.step + (volts - 0.6) * 400e6

    def tuning_points(self, _, code, highest, points, name):
        self.asked.append((code, tuple(points), name))
        found = {}
        for point in points:
            volts = 0.35 + float(point) * (self.vdd - 0.7)
            found[point] = (volts, self.frequency(code, volts))
        return found, highest


@pytest.mark.parametrize("band_at_target", [0, 3, 7, 9, 10, 15])
@pytest.mark.parametrize("step", [50e6, 70e6, 110e6])
def test_preset_search_ends_on_the_nearest_band(monkeypatch, band_at_target, step):
    runner = FakeRunner(band_at_target, step)
    monkeypatch.setattr(blocks, "tuning_points", runner.tuning_points)
    chosen, curves = blocks.preset_band(runner, 0.6)
    assert chosen == band_at_target

    # Check that each band was probed once around vmid and the chosen one completed
    probes = [code for code, points, _ in runner.asked if points == ("0.25", "0.5")]
    assert len(probes) == len(set(probes)) <= 7
    assert runner.asked[-1][:2] == (chosen, ("0", "0.75", "1"))
    assert len(curves[chosen][0]) == 5
    assert curves[chosen][1] == pytest.approx(runner.frequency(chosen, curves[chosen][0]))


@pytest.mark.parametrize("middle, pair", [(0.6, ("0.25", "0.5")), (0.61, ("0.5", "0.75")), (0.2, ("0", "0.25")),
                                          (1.0, ("0.75", "1"))])
def test_probe_points_bracket_vmid(middle, pair):
    assert blocks.bracket(1.2, middle) == pair


# The varactors' lag: the AC-coupled gates first follow a share a of a step of vctrl, then their bias
# takes it back with the time constant tau, so the oscillator's gain is (1 + s tau (1 - a)) / (1 + s tau)

LAG = (0.11, 6e-9)


def test_lag_leaves_the_low_frequencies_and_takes_a_share_of_the_high():
    plain, lagged = Loop(**NOMINAL), Loop(**NOMINAL, lag=LAG)
    low, high = 2j * math.pi * 1e3, 2j * math.pi * 5e9
    assert lagged.open_loop(low) == pytest.approx(plain.open_loop(low), rel=1e-4)
    assert abs(lagged.open_loop(high) / plain.open_loop(high)) == pytest.approx(1 - LAG[0], rel=1e-3)


def test_lag_costs_phase_margin():
    plain, lagged = Loop(**NOMINAL), Loop(**NOMINAL, lag=LAG)
    assert lagged.peaking_db() > plain.peaking_db()
    assert lagged.bandwidth_hz() == pytest.approx(plain.bandwidth_hz(), rel=0.05)
    assert Loop(**NOMINAL, lag=(LAG[0], 1e-14)).bandwidth_hz() == pytest.approx(plain.bandwidth_hz(), rel=1e-4)


def test_lagged_step_response_agrees_with_its_transfer():
    # The final value theorem on the error's polynomials against the state space, at a time where the
    # lagged and plain responses differ
    plain, lagged = Loop(**NOMINAL), Loop(**NOMINAL, lag=(0.5, 200e-9))
    t = np.linspace(0, 4e-6, 41)
    assert np.max(np.abs(lagged.step_response(t) - plain.step_response(t))) > 0.01
    assert lagged.step_response([20e-6])[0] == pytest.approx(0.0, abs=1e-3)


def test_cycle_model_with_lag_settles_where_the_plain_one_does():
    charges = OFFSETS * 150e-6
    plain = cycle_model(charges).run(0.6, -500e-12, 400)
    lagged = loop.CycleModel(OFFSETS, charges, *CURVE, 9500, 70e-12, 0.8e-12, 1500, 1.5e-12, lag=LAG).run(0.6, -500e-12, 400)
    assert lagged[0] == pytest.approx(plain[0], abs=1e-15)
    assert 0 < np.max(np.abs(lagged - plain)) < 0.05 * 500e-12
    assert abs(lagged[-1]) < 5e-12


@pytest.mark.parametrize("bad", [(1.0, 6e-9), (-0.1, 6e-9), (0.1, 0.0), (0.1, -1e-9), (0.1, math.nan), (0.1,), "no"])
def test_lag_refuses_what_it_cannot_mean(bad):
    with pytest.raises(MeasureError):
        Loop(**NOMINAL, lag=bad)


def test_cycle_model_pump_delay_costs_a_little_phase_and_keeps_the_end():
    charges = OFFSETS * 150e-6
    plain = cycle_model(charges).run(0.6, -500e-12, 400)
    delayed = loop.CycleModel(OFFSETS, charges, *CURVE, 9500, 70e-12, 0.8e-12, 1500, 1.5e-12,
                              pump_delay=0.5e-9).run(0.6, -500e-12, 400)
    assert 0 < np.max(np.abs(delayed - plain)) < 0.05 * 500e-12
    assert abs(delayed[-1]) < 5e-12


def test_cycle_model_refuses_a_pulse_past_its_cycle():
    charges = OFFSETS * 150e-6
    late = loop.CycleModel(OFFSETS, charges, *CURVE, 9500, 70e-12, 0.8e-12, 1500, 1.5e-12, pump_delay=0.9e-9)
    with pytest.raises(MeasureError):
        late.run(0.6, 2.0e-9, 5)


CORE = """* a core with its varactors marked, as the extracted netlist has them
.subckt other a b
X1 a G1 a b sg13_lv_nmos w=1u l=0.5u rfmode=1
.ends
.subckt qvco_core vdd vss vctrl band3 band2 band1 band0 i_p i_n q_p q_n
X3 vctrl Gate_A vctrl vss sg13_lv_nmos w=14.4u l=0.5u ng=12 rfmode=1
X4 vctrl gate_b vctrl vss sg13_lv_nmos w=14.4u l=0.5u ng=12 rfmode=1
X5 i_n i_p vss vss sg13_lv_nmos w=32u l=0.13u ng=16
X6 vctrl gate_c vctrl vss sg13_lv_nmos w=14.4u l=0.5u ng=12 rfmode=1
X7 vctrl gate_d vctrl vss sg13_lv_nmos w=14.4u l=0.5u ng=12 rfmode=1
X8 gate_a VBV vss rppd l=38u w=0.5u
X9 vbv gate_b vss rppd l=38u w=0.5u
X10 gate_c vbv vss rppd l=38u w=0.5u
X11 gate_d vbv vss rppd l=38u w=0.5u
X12 vdd vbv vss rppd l=9.8u w=0.5u
.ends qvco_core
"""


def test_varactor_gates_are_found_in_the_core_alone(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    assert blocks.varactor_gates(path) == [f"xqvco.xcore.{name}" for name in ("gate_a", "gate_b", "gate_c", "gate_d")]


def test_a_core_without_its_four_varactors_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE.replace("X7 vctrl gate_d vctrl vss sg13_lv_nmos w=14.4u l=0.5u ng=12 rfmode=1\n", ""))
    with pytest.raises(MeasureError):
        blocks.varactor_gates(path)


def test_the_gates_bias_node_is_their_resistors_far_end(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    gates, bias = blocks.varactor_bias(path)
    assert len(gates) == 4 and bias == "xqvco.xcore.vbv"


def test_gates_on_two_bias_nodes_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE.replace("X11 gate_d vbv vss", "X11 gate_d vbv2 vss"))
    with pytest.raises(MeasureError):
        blocks.varactor_bias(path)
