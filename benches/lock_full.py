#!/usr/bin/env python3
"""Whole transistor loop from its own 6.4 GHz preset, released with a phase step, against the model"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qpll import lock, loop, measure, pairs  # noqa: E402
from qpll.bench import corner_runner, finish  # noqa: E402
from qpll.blocks import (PULSE_EXTRA, RATIO, REF_HZ, TARGET_HZ, buffer_delay, measure_blocks,  # noqa: E402
                         supply_power)
from qpll.measure import MeasureError  # noqa: E402
from qpll.response import agreement, linear_response, save_transient  # noqa: E402

PHASE_STEP = 0.5e-9
FULL_STOP = 1.2e-6
PRESET_HOLD = 100e-9
PRESET_WINDOW = 10e-9
PRESET_TOLERANCE_HZ = 0.2e6
PRESET_ROUNDS = 4
EARLY_WINDOW = 10e-9
FIRST_EDGE_WINDOW = 11e-9
FLUSH_AFTER = 1e-9


def static_error(blocks):
    """Offset at which the charge table crosses zero, the loop's static phase error."""
    offsets, charges = blocks["table"][:, 0], blocks["table"][:, 1]
    return float(np.interp(0.0, charges, offsets))


def transistor_params(code, vlock, stop, ref_delay, release, flush):
    return {"code": code, "vlock": f"{vlock:.5f}", "stop_time": f"{stop:.5e}", "ref_delay": f"{ref_delay:.5e}",
            "release": f"{release:.5e}", "flush": f"{flush:.5e}"}


def loop_edges(place, vdd, release):
    wave = measure.read_wrdata(place / "loop_transistor.txt", ("v(xpll.ref_buf)", "v(xpll.fb)", "osc_i", "v(vctrl)"))
    t = wave["time"]
    ref_edges = measure.crossings(t, wave["v(xpll.ref_buf)"], vdd / 2, start=release)
    fb_edges = measure.crossings(t, wave["v(xpll.fb)"], vdd / 2, start=release)
    vco_edges = measure.crossings(t, wave["osc_i"], 0.0)
    return wave, ref_edges, fb_edges, vco_edges


def preset_run(runner, code, vctrl, name):
    """VCO frequency and control voltage over the last PRESET_WINDOW of a hold of PRESET_HOLD with vctrl preset,
    the feedback's first two edges after it, and the flush edge time where DN is left high."""
    never = 1.0
    place, _ = runner.run("loop_transistor", name,
                          transistor_params(code, vctrl, PRESET_HOLD + FIRST_EDGE_WINDOW, never, never, never))
    wave = measure.read_wrdata(place / "loop_transistor.txt", ("v(xpll.fb)", "v(xpll.up)", "v(xpll.dn)", "osc_i", "v(vctrl)"))
    t = wave["time"]
    begin = PRESET_HOLD - PRESET_WINDOW
    vco_edges = measure.crossings(t, wave["osc_i"], 0.0, start=begin)
    inside = vco_edges[vco_edges <= PRESET_HOLD]
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    level = measure.time_average(t, wave["v(vctrl)"], inside[0], inside[-1])
    edges = measure.crossings(t, wave["v(xpll.fb)"], runner.vdd / 2, start=PRESET_HOLD)
    if len(edges) < 2:
        raise MeasureError(f"{name}: the feedback rose {len(edges)} times after the hold")
    flush = edges[0] + FLUSH_AFTER
    up, dn = (float(np.interp(flush, t, wave[f"v(xpll.{node})"])) > runner.vdd / 2 for node in ("up", "dn"))
    if up:
        raise MeasureError(f"{name}: UP is high after the feedback's first edge with no reference edge")
    print(f"loop: {name}: preset {vctrl:.5f} V, vctrl {level:.5f} V and {frequency / 1e9:.6f} GHz over the hold's"
          f" last {PRESET_WINDOW * 1e9:g} ns", flush=True)
    return {"frequency": frequency, "vctrl": level, "edges": (float(edges[0]), float(edges[1]), flush if dn else never)}


def preset_state(runner, blocks):
    """The control voltage at which the transistor QVCO runs at 6.4 GHz in the whole loop under hold.

    The fitted curve reads its own short runs, and the loop settled 5 mV away from it, so the preset is
    stepped by the curve's Kvco until the loop's own oscillator is within PRESET_TOLERANCE_HZ."""
    code, vctrl = blocks["band"], blocks["vlock"]
    kvco = loop.kvco_at(*blocks["curves"][code], vctrl)
    for attempt in range(PRESET_ROUNDS):
        found = preset_run(runner, code, vctrl, f"loop_preset{attempt}")
        error = found["frequency"] - TARGET_HZ
        if abs(error) <= PRESET_TOLERANCE_HZ:
            return vctrl, found
        vctrl -= error / kvco
    raise MeasureError(f"the preset is {error / 1e6:.2f} MHz off after {PRESET_ROUNDS} runs")


def full_model(blocks, vstart, first_error, cycles, scale=1.0):
    """The cycle model started from the loop's preset, its band's curve moved to 6.4 GHz there."""
    volts, hertz = blocks["curves"][blocks["band"]]
    hertz = hertz + TARGET_HZ - float(np.interp(vstart, volts, hertz))
    found = blocks["filter"]
    cycle_model = loop.CycleModel(blocks["table"][:, 0], scale * blocks["table"][:, 1], volts, hertz,
                                  found["r1_ohm"], found["c1_f"], found["c2_f"], found["r3_ohm"],
                                  found["c3_f"] + blocks["cnode"], RATIO, REF_HZ, PULSE_EXTRA, blocks["lag"],
                                  blocks["pump_delay"])
    return cycle_model.run(vstart, first_error, cycles)


def full(runner, stop, step):
    """The whole transistor loop, held at its own 6.4 GHz preset, released with a phase error step past the
    static phase error, and judged by the lock rule and against the model."""
    blocks = measure_blocks(runner, all_bands=False)
    vstart, preset = preset_state(runner, blocks)
    first, second, flush = preset["edges"]
    release = (first + second) / 2
    static = static_error(blocks)
    params = transistor_params(blocks["band"], vstart, release + stop, second - static - step - buffer_delay(runner, blocks),
                               release, flush)
    place, _ = runner.run("loop_transistor", "loop_full", params)
    wave, ref_edges, fb_edges, vco_edges = loop_edges(place, runner.vdd, release)
    figures = lock.verdict(ref_edges, fb_edges, vco_edges)
    times, errors = lock.phase_errors(ref_edges, fb_edges)
    save_transient(runner.folder, times, errors, (wave["time"], wave["v(vctrl)"]))

    # State at release and the VCO over the first 10 ns after it
    t = wave["time"]
    before = vco_edges[(vco_edges >= release - PRESET_WINDOW) & (vco_edges <= release)]
    early = vco_edges[(vco_edges >= release) & (vco_edges <= release + EARLY_WINDOW)]
    release_vctrl = measure.time_average(t, wave["v(vctrl)"], before[0], before[-1])
    early_hz = (len(early) - 1) / (early[-1] - early[0])

    # The model from the same preset and first error, and the model with its gain scaled
    predicted = full_model(blocks, vstart, errors[0], len(errors))
    linear = linear_response(blocks, times - times[0], errors[0], blocks["lag"])
    compared = agreement(runner.folder, times - times[0], errors, predicted, linear)
    single = pairs.compare(times, errors, predicted, errors[0],
                           lambda scale: full_model(blocks, vstart, errors[0], len(errors), scale))
    (runner.folder / "lock_model.json").write_text(json.dumps({
        "band": blocks["band"], "vstart": vstart, "static_error": static, "first_error": float(errors[0]),
        "curve": [list(map(float, item)) for item in blocks["curves"][blocks["band"]]],
        "table": blocks["table"].tolist(), "filter": blocks["filter"], "cnode": blocks["cnode"],
        "lag": list(blocks["lag"]), "pump_delay": blocks["pump_delay"],
    }, indent=1) + "\n")
    return {
        "locked": figures["locked"],
        "power_mw": supply_power(wave, runner.vdd, 40) * 1e3,
        **compared,
        "lock_spread_ps": figures["spread_ps"],
        "lock_slope_ps": figures["slope_ps_per_edge"],
        "static_phase_error_ps": figures["phase_error_ps"],
        "model_static_error_ps": static * 1e12,
        "vco_count_min": figures["count_min"],
        "vco_count_max": figures["count_max"],
        "phase_step_ps": errors[0] * 1e12,
        "step_past_static_ps": step * 1e12,
        "single_curve_pct": single["curve_pct"],
        "single_gain_scale": single["gain_scale"],
        "single_gain_residual_pct": single["gain_residual_pct"],
        "single_looseness_pct": single["looseness_pct"],
        "single_ill_conditioned": single["ill_conditioned"],
        "preset_band": blocks["band"],
        "curve_vctrl_v": blocks["vlock"],
        "preset_vctrl_v": vstart,
        "preset_rounds": int(sum(name.startswith("loop_preset") for name in runner.cpu)),
        "preset_hold_vctrl_v": preset["vctrl"],
        "preset_frequency_error_mhz": (preset["frequency"] - TARGET_HZ) / 1e6,
        "release_vctrl_v": release_vctrl,
        "release_offset_mv": (release_vctrl - vstart) * 1e3,
        "early_frequency_error_mhz": (early_hz - TARGET_HZ) / 1e6,
        "release_s": release,
        "kvco_mhz_per_v": loop.kvco_at(*blocks["curves"][blocks["band"]], vstart) / 1e6,
        "gain_ua": loop.charge_gain(blocks["table"][:, 0], blocks["table"][:, 1]) * 1e6,
        "preset_cpu_s": sum(cpu for name, cpu in runner.cpu.items() if name.startswith("loop_preset")),
        "loop_cpu_s": runner.cpu["loop_full"],
    }


def main():
    parser = argparse.ArgumentParser(description="Run the whole transistor loop from its preset against the model")
    parser.add_argument("--stop", type=float, default=FULL_STOP, help="length of the run after release")
    parser.add_argument("--step", type=float, default=PHASE_STEP * 1e12,
                        help="phase step past the static phase error, in ps (feedback late is positive)")
    args = parser.parse_args()
    runner = corner_runner()
    finish(runner, lambda: full(runner, args.stop, args.step * 1e-12))


if __name__ == "__main__":
    main()
