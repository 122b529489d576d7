#!/usr/bin/env python3
"""Model bench: the loop model from every band, with the jitter budget, the cold start and the self-test"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from qpll import loop, measure  # noqa: E402
from qpll.bench import Runner, corner_runner, finish, helper  # noqa: E402
from qpll.blocks import TARGET_HZ, divider_fmax, landing_figures, measure_blocks, parameter_file, write_curves  # noqa: E402
from qpll.measure import MeasureError  # noqa: E402
import ring_post  # noqa: E402
import sampler_post  # noqa: E402

SAMPLER_COPIES = 10
SAMPLER_SEED = 4
APERTURE_SIGMAS = 2.563          # 10-90% width of a Gaussian window in sigmas


def model(runner, helpers=True):
    """Loop model figures from every band, the parameter file that the logic's models read, and the
    helpers' figures on that file."""
    blocks = measure_blocks(runner, all_bands=True)
    fmax = divider_fmax(runner)
    found = parameter_file(runner, blocks, fmax)
    path = runner.folder / "loop_params.txt"
    loop.write_params(path, found, [
        f"Loop parameters measured by the model bench at {runner.corner}",
        "vwin_low_v and vwin_high_v are the design values, not measured",
        "div_delay_s is read modulo one VCO period, from the VCO edge just before the feedback edge",
        f"curves are runs of 1.7 ns moved by {blocks['curve_offset'] / 1e6:.1f} MHz onto a run of 8 ns at the lock point,"
        " each point at the control that a run with settled varactor gates would need",
    ])
    print(f"loop: wrote {path}", flush=True)
    write_curves(runner.folder / "tuning_curves.csv", blocks["curves"])

    # Bandwidth and peaking at both ends of the landing window
    figures = landing_figures(blocks, found, lambda kvco: loop.Loop.from_file(path, kvco, blocks["lag"]))
    figures.update({
        "divider_fmax_ghz": fmax / 1e9,
        "curve_offset_mhz": blocks["curve_offset"] / 1e6,
        "blocks_cpu_s": sum(runner.cpu.values()),
    })

    # Jitter budget and the logic's cold start on the same parameter file
    if helpers:
        for script in ("benches/jitter.py", "tb/logic_bench.py"):
            if not (ROOT / script).is_file():
                raise MeasureError(f"{script} is missing")
        figures.update(helper(["benches/jitter.py", "--loop", str(path)], "jitter",
                              lambda name: name if name not in figures else f"jitter_{name}"))
        figures.update(helper(["tb/logic_bench.py", "--params", str(path), "--case", "cold_start"], "cold start",
                              lambda name: f"cold_{name}"))
        figures.update(selftest(runner, blocks["amplitude"]))
        if "rj_ps" not in figures or "cold_code" not in figures:
            raise MeasureError("a helper printed no rj_ps or no code")
    return figures


def selftest_ring(runner):
    """Ring frequency at each of its four settings, and its period jitter at the first, estimated from its power."""
    place, _ = runner.run("loop_ring", "selftest_ring")
    data = measure.read_wrdata(place / "loop_ring.txt", ring_post.LOOP_RING_COLUMNS)
    found = ring_post.loop_ring_figures(data, float(os.environ["SIGNOFF_TEMP"]))
    ring_hz, jitter = found["ring_hz"], found["jitter_s"]
    print(f"loop: ring {', '.join(f'{hertz / 1e9:.4f}' for hertz in ring_hz)} GHz at its settings, "
          f"{found['power_w'] * 1e6:.1f} uW, period jitter {jitter * 1e15:.0f} fs (estimate)", flush=True)
    return ring_hz, jitter


def mismatch_header(runner, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text = runner.header.read_text()
    text, count = re.subn(r"^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_[a-z]+)\s*$", r"\1_mismatch", text, flags=re.M)
    if count < 3:
        raise MeasureError(f"{runner.header}: found {count} corner sections to switch to mismatch")
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise MeasureError(f"{runner.header}: no seed option")
    path = runner.folder / "mismatch_header.spice"
    path.write_text(text)
    return path


def selftest(runner, amplitude):
    """Offsets, instants and apertures of 20 samplers under mismatch in each exchange state, the
    ring at its four settings, and the self-test model."""
    ring_hz, jitter = selftest_ring(runner)

    # Ten copies of the two samplers in one run, each drawing its own devices
    mismatch = Runner(runner.folder, mismatch_header(runner, SAMPLER_SEED), runner.netlist, runner.vdd, runner.corner)
    place, _ = mismatch.run("sampler_array", "selftest_samplers")
    runner.cpu["selftest_samplers"] = mismatch.cpu["selftest_samplers"]
    found = sampler_post.array_figures(place, copies=SAMPLER_COPIES)
    pairs = []
    for copy in range(1, SAMPLER_COPIES + 1):
        pairs.append([[[found[f"offset_{side}_mv_{copy}_{state}"] * 1e-3, found[f"delay_{side}_ps_{copy}_{state}"] * 1e-12,
                        found[f"aperture_{side}_ps_{copy}_{state}"] * 1e-12] for state in range(4)]
                      for side in ("a", "b")])
    samplers = runner.folder / "selftest_samplers.json"
    samplers.write_text(json.dumps(pairs, indent=1) + "\n")

    # Keep the model's ring arguments beside the samplers for make selftest-sweep
    arguments = ["--ring-ghz", ",".join(f"{hertz / 1e9:.6f}" for hertz in ring_hz), "--jitter-fs", f"{jitter * 1e15:.1f}",
                 "--amplitude", f"{amplitude:.4f}"]
    (runner.folder / "selftest_rings.txt").write_text(" ".join(arguments) + "\n")
    figures = helper(["model/selftest.py"] + arguments + ["--samplers", str(samplers)],
                     "selftest", lambda name: f"selftest_{name}")
    figures.update({f"selftest_ring_ghz_{setting}": hertz / 1e9 for setting, hertz in enumerate(ring_hz)})
    figures.update({
        "selftest_ring_jitter_fs": jitter * 1e15,
        "selftest_amplitude_v": amplitude,
        "sampler_offset_max_mv": found["offset_max_mv"],
        "sampler_aperture_max_ps": found["aperture_max_ps"],
        "sampler_swing_share_min": math.exp(-0.5 * (2 * math.pi * TARGET_HZ * found["aperture_max_ps"] * 1e-12
                                                    / APERTURE_SIGMAS) ** 2),
        "sampler_skew_max_ps": found["skew_max_ps"],
        "sampler_clk_to_out_max_ps": found["clk_to_out_max_ps"],
        "sampler_residual_phase_max_deg": found["residual_phase_max_deg"],
        "sampler_residual_duty_max_pct": found["residual_duty_max_pct"],
    })
    return figures


def main():
    parser = argparse.ArgumentParser(description="Measure every block at the corner and run the loop model")
    parser.add_argument("--no-helpers", action="store_true", help="leave out the jitter, cold-start and self-test parts")
    args = parser.parse_args()
    runner = corner_runner()
    finish(runner, lambda: model(runner, helpers=not args.no_helpers))


if __name__ == "__main__":
    main()
