#!/usr/bin/env python3
"""Loop bench: bandwidth and peaking from the bands around vmid"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qpll import loop  # noqa: E402
from qpll.bench import corner_runner, finish  # noqa: E402
from qpll.blocks import (BANDS, SEARCH_HIGHEST_HZ, as_curve, bracket, landing_figures, measure_blocks,  # noqa: E402
                         parameter_file, tuning_points, write_curves)


def loop_rows(runner):
    """The loop model's rows from only the bands that the search around vmid meets and the chosen band's
    neighbours, without a parameter file or the divider's speed."""
    blocks = measure_blocks(runner, all_bands=False)
    found = parameter_file(runner, blocks, math.nan)

    # Run the chosen band's neighbours around vmid where the search left them out, because
    # the landing window is half the larger step to either of them
    probe = bracket(runner.vdd, blocks["vmid"])
    for code in (blocks["band"] - 1, blocks["band"] + 1):
        if code in BANDS and code not in blocks["curves"]:
            highest = max([SEARCH_HIGHEST_HZ] + [1.04 * f.max() for _, f in blocks["curves"].values()])
            points, _ = tuning_points(runner, code, highest, probe, f"tune_band{code}")
            vctrl, hertz = as_curve(code, points)
            blocks["curves"][code] = (vctrl, hertz + blocks["curve_offset"])
    write_curves(runner.folder / "tuning_curves.csv", blocks["curves"])

    # Bandwidth and peaking at both ends of the landing window
    figures = landing_figures(blocks, found, lambda kvco: loop.Loop(
        found["icp_a"], kvco, found["r1_ohm"], found["c1_f"], found["c2_f"], found["r3_ohm"],
        found["c3_f"] + found["cnode_f"], found["ratio"], found["ref_hz"], blocks["lag"]))
    figures.update({"curve_offset_mhz": blocks["curve_offset"] / 1e6, "blocks_cpu_s": sum(runner.cpu.values())})
    return figures


def main():
    runner = corner_runner()
    finish(runner, lambda: loop_rows(runner))


if __name__ == "__main__":
    main()
