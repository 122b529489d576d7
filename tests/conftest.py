"""Shared test helpers"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def clock(t, frequency, delay=0.0, duty_pct=50.0, middle=0.0, amplitude=1.0):
    """Sine-edged clock that rises through middle at delay plus whole periods, high for duty_pct."""
    offset = np.sin(np.pi * (duty_pct / 100 - 0.5))
    phase = 2 * np.pi * frequency * (np.asarray(t) - delay) - np.arcsin(offset)
    return middle + amplitude * (np.sin(phase) + offset) / (1 + abs(offset))


def write_wrdata(path, columns):
    """Write columns as ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.10e", header=" " + " ".join(names), comments="")


@pytest.fixture
def run_post():
    """Run a post script from the project root on a run folder."""
    def run(script, folder):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        done = subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=120)
        print(done.stdout, done.stderr)
        return done
    return run
