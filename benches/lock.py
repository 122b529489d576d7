#!/usr/bin/env python3
"""Lock bench: the settling run and the open-loop check against the model"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qpll import lock, loop, measure, openloop  # noqa: E402
from qpll.bench import corner_runner, finish  # noqa: E402
from qpll.blocks import (PULSE_EXTRA, RATIO, REF_HZ, buffer_delay, measure_blocks, node_params,  # noqa: E402
                         settle_models, supply_power)
from qpll.measure import MeasureError  # noqa: E402
from qpll.response import agreement, linear_response, save_transient  # noqa: E402

PHASE_STEP = 0.5e-9
OPEN_FIRST = 1.5e-9
OPEN_STEP = 1e-9
OPEN_CYCLES = 2
OPEN_STOP = 50e-9
SETTLE_STOP = 1.5e-6
FIRST_EDGE_WINDOW = 11e-9


def settle(runner, blocks):
    """Settling run from a -0.5 ns step: transistor detector, pump and filter around the fitted oscillator and divider."""
    models = settle_models(runner, blocks)
    params = {"vlock": f"{blocks['vlock']:.5f}", **node_params(blocks["cnode"])}

    # Find the feedback's first edge with the reference held off
    first_params = dict(params, ref_delay="1", stop_time=f"{FIRST_EDGE_WINDOW:.4e}")
    place, _ = runner.run("loop_settle", "settle_first_edge", first_params, {"loop_settle_models.spice": models})
    wave = measure.read_wrdata(place / "loop_settle.txt", ("v(fb)",))
    edges = measure.crossings(wave["time"], wave["v(fb)"], runner.vdd / 2)
    if len(edges) == 0:
        raise MeasureError("the feedback never rose in the first-edge run")

    settle_params = dict(params, ref_delay=f"{edges[0] + PHASE_STEP - buffer_delay(runner, blocks):.5e}",
                         stop_time=f"{SETTLE_STOP:.4e}")
    place, _ = runner.run("loop_settle", "settle", settle_params, {"loop_settle_models.spice": models})
    wave = measure.read_wrdata(place / "loop_settle.txt", ("v(ref_buf)", "v(fb)", "v(vctrl)"), until=SETTLE_STOP * 0.999)
    t = wave["time"]
    ref_edges, fb_edges = (measure.crossings(t, wave[name], runner.vdd / 2) for name in ("v(ref_buf)", "v(fb)"))
    figures = lock.verdict(ref_edges, fb_edges, None)
    times, errors = lock.phase_errors(ref_edges, fb_edges)
    final = float(np.mean(wave["v(vctrl)"][t >= t[-1] - 40 / REF_HZ]))
    return figures, times, errors, final, (t, wave["v(vctrl)"])


def model_response(blocks, first_error, cycles):
    """The per-cycle loop model's phase error at each reference edge, from the same step and control voltage.

    The settling run's oscillator is the fitted curve itself, so the model takes the pump's delay but not
    the varactors' lag."""
    found = blocks["filter"]
    cycle_model = loop.CycleModel(blocks["table"][:, 0], blocks["table"][:, 1], *blocks["curves"][blocks["band"]],
                                  found["r1_ohm"], found["c1_f"], found["c2_f"], found["r3_ohm"],
                                  found["c3_f"] + blocks["cnode"], RATIO, REF_HZ, PULSE_EXTRA,
                                  pump_delay=blocks["pump_delay"])
    return cycle_model.run(blocks["vlock"], first_error, cycles)


def open_sources(vdd, first, fb_edge, offsets):
    """The detector's feedback source: one edge with the divider's measured rise at each reference edge
    plus its offset."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = first + cycle / REF_HZ + offset - fb_edge / 2
        fall = rise + 0.5 / REF_HZ
        points += [(rise, 0.0), (rise + fb_edge, vdd), (fall, vdd), (fall + fb_edge, 0.0)]
    lines = [" ".join(f"{moment:.6e} {level:g}" for moment, level in points[index:index + 4])
             for index in range(0, len(points), 4)]
    return "vfb fb_source 0 pwl(\n" + "".join(f"+ {line}\n" for line in lines) + "+ )\n"


def open_run(runner, blocks, label, sign, delay):
    """One open-loop run: edges, C1's move from the first step pulse and the supply power at its end."""
    release = OPEN_FIRST + 0.5 / REF_HZ
    stop = release + OPEN_STOP
    count = int((stop - OPEN_FIRST) * REF_HZ) + 1
    offsets = [0.0] + [sign * OPEN_STEP] * OPEN_CYCLES + [0.0] * (count - 1 - OPEN_CYCLES)
    params = {"code": blocks["band"], "vlock": f"{blocks['vlock']:.5f}", "stop_time": f"{stop:.5e}",
              "ref_delay": f"{OPEN_FIRST - delay:.5e}", "release": f"{release:.5e}"}
    sources = open_sources(runner.vdd, OPEN_FIRST, blocks["fb_rise"] / 0.8, offsets)
    place, _ = runner.run("loop_open", f"loop_open_{label}", params, {"loop_open_sources.spice": sources})
    wave = measure.read_wrdata(place / "loop_open.txt", ("v(ref_buf)", "v(fb_drive)", "v(fb)", "osc_i",
                                                         "v(xlpf.zero)", "i(vsupply)"))
    t = wave["time"]
    ref_edges = measure.crossings(t, wave["v(ref_buf)"], runner.vdd / 2, start=release)
    drive_edges = measure.crossings(t, wave["v(fb_drive)"], runner.vdd / 2, start=release - 1.5e-9)
    steps = [float(drive_edges[np.argmin(np.abs(drive_edges - edge))] - edge) for edge in ref_edges[:OPEN_CYCLES + 1]]
    for index, found in enumerate(steps):
        wanted = sign * OPEN_STEP if index < OPEN_CYCLES else 0.0
        if abs(found - wanted) > 10e-12:
            raise MeasureError(f"loop_open_{label}: offset {found * 1e12:.1f} ps at the detector, {wanted * 1e12:.0f} wanted")
    fb_edges = measure.crossings(t, wave["v(fb)"], runner.vdd / 2, start=release)
    vco_edges = measure.crossings(t, wave["osc_i"], 0.0)
    if len(fb_edges) < OPEN_STOP * REF_HZ - 1:
        raise MeasureError(f"loop_open_{label}: only {len(fb_edges)} feedback edges")
    counts = lock.cycles_per_period(fb_edges, vco_edges)
    pulse = ref_edges[0] + min(0.0, sign * OPEN_STEP)
    moved = float(wave["v(xlpf.zero)"][-1] - np.interp(pulse - 0.1e-9, t, wave["v(xlpf.zero)"]))
    return {"ref_edges": ref_edges, "fb_edges": fb_edges, "counts": counts, "c1_move": moved,
            "power": supply_power(wave, runner.vdd, 4), "release": release, "stop": stop,
            "offsets": offsets[1:len(ref_edges) + 1]}


def open_loop(runner, blocks):
    """Divided phase of the transistor pump, filter, QVCO and divider after known detector charges of both
    signs, against the model's from its own charge table, filter, tuning curve and divider delay.

    The detector sees the reference and a feedback source of its own, so the loop stays open. The odd part
    of the two runs is the response to the charge alone, because the QVCO's own start-up drift is common to both."""
    delay = buffer_delay(runner, blocks)
    runs = {label: open_run(runner, blocks, label, sign, delay) for label, sign in (("late", 1), ("early", -1))}
    late, early = runs["late"], runs["early"]

    # The model from the same preset, the phase of its divided edges anchored between the two runs' first edges
    found = blocks["filter"]
    model = openloop.OpenLoop(blocks["table"][:, 0], blocks["table"][:, 1], *blocks["curves"][blocks["band"]],
                              found["r1_ohm"], found["c1_f"], found["c2_f"], found["r3_ohm"],
                              found["c3_f"] + blocks["cnode"], RATIO, pulse_extra=PULSE_EXTRA, lag=blocks["lag"],
                              pump_delay=blocks["pump_delay"])
    count = min(len(late["fb_edges"]), len(early["fb_edges"]))
    anchor = (late["fb_edges"][0] + early["fb_edges"][0]) / 2
    predicted = {}
    for label, run in runs.items():
        times, _, phase = model.run(blocks["vlock"], late["release"], late["stop"] + 5e-9, run["ref_edges"], run["offsets"])
        predicted[label] = (times, phase)
    base = np.mean([np.interp(anchor - blocks["delay"], times, phase) for times, phase in predicted.values()])
    model_edges = {label: model.divided_edges(times, phase, base, blocks["delay"], count)
                   for label, (times, phase) in predicted.items()}
    measured = openloop.odd_shift(late["fb_edges"][:count], early["fb_edges"][:count])
    expected = openloop.odd_shift(model_edges["late"], model_edges["early"])
    moved = float(np.max(np.abs(expected)))
    counts = np.concatenate([late["counts"], early["counts"]])

    # An UP pulse raises C1 and speeds the QVCO, so the late run's divided edges come earlier
    right = late["c1_move"] > 0 > early["c1_move"] and measured[-1] < 0 and expected[-1] < 0
    np.savetxt(runner.folder / "open_loop.csv", np.column_stack([late["fb_edges"][:count], measured, expected]),
               delimiter=",", header="fb_edge_s,odd_shift_s,model_odd_shift_s", comments="")
    return {
        "open_phase_error_pct": 100 * float(np.max(np.abs(measured - expected))) / moved,
        "open_final_error_pct": 100 * abs(float(measured[-1] - expected[-1])) / moved,
        "open_moved_ps": -measured[-1] * 1e12,
        "open_model_moved_ps": -expected[-1] * 1e12,
        "open_absolute_ps": float(np.max(np.abs((late["fb_edges"][:count] + early["fb_edges"][:count]) / 2
                                                - (model_edges["late"] + model_edges["early"]) / 2))) * 1e12,
        "open_count_min": int(counts.min()),
        "open_count_max": int(counts.max()),
        "open_correction": int(right),
        "open_c1_late_mv": late["c1_move"] * 1e3,
        "open_c1_early_mv": early["c1_move"] * 1e3,
        "open_power_mw": (late["power"] + early["power"]) / 2 * 1e3,
    }


def split(runner):
    blocks = measure_blocks(runner, all_bands=False)
    settling, times, errors, locked_vctrl, control = settle(runner, blocks)
    save_transient(runner.folder, times, errors, control)
    predicted = model_response(blocks, errors[0], len(errors))
    linear = linear_response(blocks, times - times[0], errors[0])
    compared = agreement(runner.folder, times - times[0], errors, predicted, linear)

    opened = open_loop(runner, blocks)
    counts_right = opened["open_count_min"] == opened["open_count_max"] == RATIO
    return {
        "locked": int(settling["locked"] and counts_right and opened["open_correction"]),
        "power_mw": opened["open_power_mw"],
        **compared,
        "settle_locked": settling["locked"],
        "settle_spread_ps": settling["spread_ps"],
        "settle_slope_ps": settling["slope_ps_per_edge"],
        "settle_phase_error_ps": settling["phase_error_ps"],
        "settle_phase_step_ps": errors[0] * 1e12,
        "settle_vctrl_v": locked_vctrl,
        **opened,
        "preset_band": blocks["band"],
        "preset_vctrl_v": blocks["vlock"],
        "kvco_mhz_per_v": loop.kvco_at(*blocks["curves"][blocks["band"]], blocks["vlock"]) / 1e6,
        "curve_offset_mhz": blocks["curve_offset"] / 1e6,
        "gain_ua": loop.charge_gain(blocks["table"][:, 0], blocks["table"][:, 1]) * 1e6,
        "control_node_ff": blocks["cnode"] * 1e15,
        "varactor_share": blocks["lag"][0],
        "varactor_tau_ns": blocks["lag"][1] * 1e9,
        "pump_delay_ps": blocks["pump_delay"] * 1e12,
        "divider_delay_ps": blocks["delay"] * 1e12,
        "blocks_cpu_s": sum(cpu for name, cpu in runner.cpu.items() if not name.startswith(("settle", "loop_"))),
        "settle_cpu_s": runner.cpu["settle"] + runner.cpu["settle_first_edge"] + runner.cpu["settle_buffer"],
        "open_cpu_s": runner.cpu["loop_open_late"] + runner.cpu["loop_open_early"],
    }


def main():
    runner = corner_runner()
    finish(runner, lambda: split(runner))


if __name__ == "__main__":
    main()
