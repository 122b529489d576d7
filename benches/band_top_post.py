#!/usr/bin/env python3
"""Top band figure"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bands_post import point  # noqa: E402
from qpll import post  # noqa: E402


def main():
    run = post.run_folder()

    # Take the higher end of band 0
    ends = [point(run, 0, vsel) for vsel in ("0", "1")]
    for vctrl, f in ends:
        print(f"  code 0: {f / 1e9:.4f} GHz at {vctrl:.3f} V")
    post.report([("f_high_ghz", max(f for _, f in ends) / 1e9, ".4f")])


if __name__ == "__main__":
    post.run(main, "band_top_post")
