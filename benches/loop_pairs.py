#!/usr/bin/env python3
"""Whole-loop step pairs against the model"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qpll import loop, pairs  # noqa: E402
from qpll.measure import MeasureError  # noqa: E402

RATIO = 32
REF_HZ = 200e6
TARGET_HZ = 6.4e9
PAIRS = ((20, "lock_full_plus20", "lock_full_minus20"), (500, "lock_full_plus500", "lock_full_minus500"))
FIGURE_NAMES = ("cpu_s", "locked", "phase_step_ps", "model_error_pct", "model_curve_error_pct", "fitted_natural_mhz",
                "model_natural_mhz", "fitted_damping", "model_damping", "single_curve_pct", "single_gain_scale",
                "single_gain_residual_pct", "single_ill_conditioned", "single_looseness_pct", "preset_vctrl_v",
                "curve_vctrl_v", "release_vctrl_v", "release_offset_mv", "preset_frequency_error_mhz",
                "early_frequency_error_mhz", "static_phase_error_ps", "model_static_error_ps", "loop_cpu_s")


class Run:
    """One whole-loop run: its figures, edges, model curve and the model's inputs."""

    def __init__(self, folder):
        self.folder = folder
        log = folder / "command.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        self.figures = {}
        for line in log.read_text(errors="replace").splitlines():
            words = line.split(" = ")
            if len(words) == 2 and words[0].strip().isidentifier():
                try:
                    self.figures[words[0].strip()] = float(words[1])
                except ValueError:
                    pass
        if self.figures.get("locked") != 1:
            raise MeasureError(f"{folder}: the run did not lock or did not finish")
        edges = np.loadtxt(folder / "lock_edges.csv", delimiter=",", skiprows=1, ndmin=2)
        model = np.loadtxt(folder / "lock_model.csv", delimiter=",", skiprows=1, ndmin=2)
        self.times, self.errors, self.model = edges[:, 0], edges[:, 1], model[:, 1]
        self.inputs = json.loads((folder / "lock_model.json").read_text())

    def scaled(self, scale, cycles):
        """The run's cycle model with the pump's charge table scaled."""
        found, table = self.inputs["filter"], np.array(self.inputs["table"])
        volts, hertz = (np.array(item) for item in self.inputs["curve"])
        vstart = self.inputs["vstart"]
        hertz = hertz + TARGET_HZ - float(np.interp(vstart, volts, hertz))
        cycle_model = loop.CycleModel(table[:, 0], scale * table[:, 1], volts, hertz, found["r1_ohm"], found["c1_f"],
                                      found["c2_f"], found["r3_ohm"], found["c3_f"] + self.inputs["cnode"], RATIO, REF_HZ,
                                      lag=self.inputs["lag"], pump_delay=self.inputs["pump_delay"])
        return cycle_model.run(vstart, self.inputs["first_error"], cycles)


def pair_figures(plus, minus):
    measured, _ = pairs.odd_even(plus.errors, minus.errors)
    model, _ = pairs.odd_even(plus.model, minus.model)
    count = len(measured)
    times = plus.times[:count]

    def scaled(scale):
        return (plus.scaled(scale, count) - minus.scaled(scale, count)) / 2

    return pairs.compare(times, measured, model, measured[0], scaled)


def main():
    parser = argparse.ArgumentParser(description="Figures of the whole-loop pairs and single runs against the model")
    parser.add_argument("folder", type=Path, help="signoff sim's spec folder of loop_pairs/loop_pairs.toml")
    parser.add_argument("--corner", default="typical")
    args = parser.parse_args()
    try:
        runs = {}
        for _, *names in PAIRS:
            for name in names:
                print(f"pairs: reading {name}", flush=True)
                runs[name] = Run(args.folder / name / args.corner)

        # Single runs as the bench measured them
        print("\nsingle runs")
        for name, run in runs.items():
            print(f"{name}: " + ", ".join(f"{key} {run.figures[key]:.6g}" for key in FIGURE_NAMES
                                          if key in run.figures))

        # Odd parts of each pair
        print("\npairs (odd part)")
        for step, plus, minus in PAIRS:
            print(f"pairs: fitting the {step} ps pair", flush=True)
            found = pair_figures(runs[plus], runs[minus])
            print(f"pair_{step}: " + ", ".join(f"{key} {value:.6g}" for key, value in found.items()))
    except (MeasureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"pairs: {error}")


if __name__ == "__main__":
    main()
