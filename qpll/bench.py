"""Command benches of the loop: corner set-up, ngspice runs and helper scripts"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SIMULATION_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                              r"Unable to open|no such vector|is not available|failed!$")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def number(text):
    """A SPICE value such as 10p or 9g as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    text = text.strip().lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


class Runner:
    """Runs the plain decks of benches/ at one corner, each in its own folder with a generated set-up."""

    def __init__(self, folder, header, netlist, vdd, corner):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.vdd, self.corner = vdd, corner
        self.cpu = {}

    def run(self, deck, name, params=None, files=None):
        """Run benches/DECK.sp in folder NAME with a .params include, and return the folder and the log."""
        place = self.folder / name
        place.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "benches" / f"{deck}.sp", place / f"{deck}.sp")

        # Write the corner's set-up, the kit's init file and the run's own values
        (place / "setup.spice").write_text("\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT}/spice/qvco.spice",
            f".include {ROOT}/spice/pll_analog.spice",
            f".include {ROOT}/spice/selftest.spice",
        ]) + "\n")
        init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (place / ".spiceinit").write_text(init.read_text() + "set num_threads=1\n")
        if params is not None:
            (place / f"{deck}.params").write_text("".join(f".param {key}={value}\n" for key, value in params.items()))
        for file_name, text in (files or {}).items():
            (place / file_name).write_text(text)

        # Run and check the log
        print(f"loop: running {name}", flush=True)
        environment = dict(os.environ, PDK=os.environ.get("PDK", "ihp-sg13g2"))
        begin = os.times()
        with open(place / f"{deck}.log", "w") as out:
            done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=place, stdout=out, stderr=subprocess.STDOUT,
                                  env=environment)
        end = os.times()
        self.cpu[name] = end.children_user + end.children_system - begin.children_user - begin.children_system
        print(f"loop: {name} took {self.cpu[name]:.1f} CPU s", flush=True)
        text = (place / f"{deck}.log").read_text(errors="replace")
        problem = SIMULATION_ERROR.search(text)
        if done.returncode or problem:
            raise MeasureError(f"{name}: ngspice failed ({problem[0].strip() if problem else f'exit {done.returncode}'});"
                               f" see {place / f'{deck}.log'}")
        return place, text


def helper(command, prefix, rename=None):
    """Run a helper script, echo its progress and return its figures."""
    print(f"loop: running {' '.join(command)}", flush=True)
    done = subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found[1]] = float(found[2])
        elif line.strip():
            print(line if line.startswith(f"{prefix}:") else f"{prefix}: {line}", flush=True)
    if done.returncode:
        raise MeasureError(f"{command[0]} exited with {done.returncode}: {done.stderr.strip()[-400:]}")
    return {(rename(name) if rename else name): value for name, value in figures.items()}


def corner_runner():
    """A runner at the corner that signoff sim or signoff run set in the environment."""
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD", "CORNER")}
    if missing := [name for name, value in environment.items() if not value]:
        sys.exit(f"loop: SIGNOFF_{missing[0]} is not set; run it through signoff sim")
    return Runner(environment["DIR"], environment["HEADER"], environment["NETLIST"], float(environment["VDD"]),
                  environment["CORNER"])


def finish(runner, measure):
    """Run a bench's measurement, print its figures and the bench's whole CPU time, and exit non-zero on a
    failed measurement."""
    try:
        results = measure()
    except (MeasureError, OSError) as error:
        sys.exit(f"loop: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"loop: CPU {sum(runner.cpu.values()):.0f} s in ngspice", flush=True)

    # Report the bench's whole CPU time, its helpers and simulators included
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
