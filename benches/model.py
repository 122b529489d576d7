#!/usr/bin/env python3
"""Model bench: the loop model from every band, with the jitter budget, the cold start and the self-test"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from qpll import bands, loop, magnify  # noqa: E402
from qpll.bench import Runner, corner_runner, finish, helper  # noqa: E402
from qpll.blocks import (TARGET_HZ, divider_fmax, hold_path, landing_figures, measure_blocks, oscillator,  # noqa: E402
                         parameter_file, preset_band, write_curves)
from qpll.measure import MeasureError  # noqa: E402
import ring_post  # noqa: E402
import sampler_post  # noqa: E402

SAMPLER_COPIES = 10
SAMPLER_SEED = 4
APERTURE_SIGMAS = 2.563          # 10-90% width of a Gaussian window in sigmas

# The logic's table against the magnification measured at the four crossings (make crossings,
# magnify bench, with the table fitted at the corners): the worst below and above, carried at
# every corner's rings so that a table exact at its corners does not hide them
TABLE_ERROR_PCT = "-27.6,10.7"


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


def magnification(runner):
    """The nominal samplers' magnification at the lock point's waveform, and the logic's table at the ring's
    counts. The oscillator run at the lock point must be in the runner's folder."""
    figures = magnify.measured(runner)
    ring_hz, jitter = ring_post.loop_ring(runner)
    figures.update(magnify.table_error(ring_hz, figures["magnification"]))
    read = ", ".join(f"{figures['table_gain_' + str(setting)]:.4f}" for setting in range(len(ring_hz)))
    print(f"magnify: measured magnification {figures['magnification']:.4f}, the table reads {read} at the ring's counts",
          flush=True)
    return figures, ring_hz, jitter


def magnification_only(runner):
    """The magnification and the table's error alone, at the oscillator's lock point from the search around vmid."""
    vmid, _ = hold_path(runner)
    band, curves = preset_band(runner, vmid)
    vlock, _ = bands.solve(*curves[band], TARGET_HZ)
    oscillator(runner, band, vlock)
    figures, ring_hz, _ = magnification(runner)
    figures.update({f"ring_ghz_{setting}": hertz / 1e9 for setting, hertz in enumerate(ring_hz)})
    return figures


def selftest_only(runner):
    """The self-test's part of the bench alone, at the oscillator's lock point from the search around vmid, with
    no table errors carried from elsewhere."""
    vmid, _ = hold_path(runner)
    band, curves = preset_band(runner, vmid)
    vlock, _ = bands.solve(*curves[band], TARGET_HZ)
    _, _, _, amplitude, _ = oscillator(runner, band, vlock)
    return selftest(runner, amplitude, carried=False)


def selftest(runner, amplitude, carried=True):
    """Offsets, instants and apertures of 20 samplers under mismatch in each exchange state, their
    magnification at the lock point, the ring at its four settings, and the self-test model."""
    magnified, ring_hz, jitter = magnification(runner)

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
    harmonics = ",".join(f"{value:.5g}" for value in (magnified["buffer_h3_pct"] / 100, magnified["buffer_p3_rad"],
                                                       magnified["buffer_h5_pct"] / 100, magnified["buffer_p5_rad"]))
    response = ["--harmonics", harmonics, "--magnification", f"{magnified['magnification']:.5f}",
                "--table", str(ROOT / "rtl" / "st_gain_table.sv")]
    (runner.folder / "selftest_rings.txt").write_text(" ".join(arguments + response) + "\n")
    if carried:
        response.append(f"--table-error-pct={TABLE_ERROR_PCT}")
    figures = helper(["model/selftest.py"] + arguments + response + ["--samplers", str(samplers)],
                     "selftest", lambda name: f"selftest_{name}")
    figures.update({f"sampler_{name}": value for name, value in magnified.items()})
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
    parser.add_argument("--magnify-only", action="store_true",
                        help="measure only the samplers' magnification and the table's error against it")
    parser.add_argument("--selftest-only", action="store_true",
                        help="run only the self-test's part at the lock point, with no table errors carried")
    args = parser.parse_args()
    runner = corner_runner()
    if args.magnify_only:
        finish(runner, lambda: magnification_only(runner))
    elif args.selftest_only:
        finish(runner, lambda: selftest_only(runner))
    else:
        finish(runner, lambda: model(runner, helpers=not args.no_helpers))


if __name__ == "__main__":
    main()
