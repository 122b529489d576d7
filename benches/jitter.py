#!/usr/bin/env python3
"""Random jitter budget"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qpll import jitter, loop  # noqa: E402
from qpll.measure import MeasureError  # noqa: E402

BENCHES = ROOT / "benches"
OFFSETS = np.logspace(4, 8, 81)
NOISE_START, NOISE_STOP, POINTS_PER_DECADE = 1e3, 2e10, 5
WHITE_HZ = 1e9
STEPS_PER_CYCLE = 200
SETTLE = 3e-9
KICKS = 20
KICK_CHARGE = 4e-15
KICK_EDGE = 1e-12
KICK_SPACING_CYCLES = 4
KICK_STRIDE = 7
KICK_TAIL_CYCLES = 6
HARMONICS = 3
PHASE_POINTS = 12
NOISE_SCALE = 1e-12
CHOKE_HENRY = 1e9
SIMULATION_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                              r"Unable to open|no such vector|is not available|failed!$")

# Nodes held by the blocks' own sources, or tied to the tank through a coil, are never held again
FIXED = {
    "oscillator": {"0", "vdd", "vctrl", "band0", "band1", "band2", "band3", "xqvco.xcoil_i.mid", "xqvco.xcoil_q.mid"},
    "reference": {"0", "vdd", "hold", "ref_source", "fb_source", "pump"},
    "divider": {"0", "vdd", "tank_p", "tank_n"},
}

# Switching nodes in the order an edge passes them, with their weight in the edge's timing
REFERENCE_CHAIN = [("xrefbuf.mid", 1.0), ("ref_buf", 1.0)]
DETECTOR_CHAINS = [
    [("xpfd.yu", 1.0), ("xpfd.au", 1.0), ("xpfd.bu", 1.0), ("up", 1.0)],
    [("xpfd.yd", 1.0), ("xpfd.ad", 1.0), ("xpfd.bd", 1.0), ("dn", 1.0)],
]
# The CML outputs cross as a pair, so each one's own timing counts a quarter
DIVIDER_CHAIN = [("div_p", 0.25), ("div_n", 0.25), ("xdiv16.pa_o", 1.0), ("xdiv16.cz", 1.0), ("xdiv16.cw", 1.0),
                 ("xdiv16.ck", 1.0), ("xdiv16.rck1", 1.0), ("xdiv16.rck", 1.0), ("xdiv16.rqb", 1.0),
                 ("xdiv16.fbb", 1.0), ("fb", 1.0)]


class Bench:
    """Runs the plain jitter decks, each in its own folder with the corner's models and cells."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.cpu = {}
        self.folder.mkdir(parents=True, exist_ok=True)
        pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
        kit_init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not kit_init.is_file():
            raise MeasureError(f"{kit_init}: no such file")
        self.init = kit_init.read_text() + "\nset num_threads=1\n"

    def run(self, name, deck, circuit, params="", extra=None):
        where = self.folder / name
        where.mkdir(parents=True, exist_ok=True)
        (where / ".spiceinit").write_text(self.init)
        shutil.copy(BENCHES / deck, where / deck)
        (where / "jitter_setup.inc").write_text("\n".join([
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT}/spice/qvco.spice"',
            params, ""]))
        (where / "jitter_circuit.inc").write_text(f'.include "{BENCHES / circuit}"\n' if circuit else "\n")
        for file, text in (extra or {}).items():
            (where / file).write_text(text)
        log = where / "run.log"
        begin = os.times()
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck], cwd=where, stdout=out, stderr=subprocess.STDOUT,
                                  env=self.environment)
        end = os.times()
        self.cpu[name] = end.children_user + end.children_system - begin.children_user - begin.children_system
        text = log.read_text(errors="replace")
        problem = SIMULATION_ERROR.search(text)
        if done.returncode or problem:
            raise MeasureError(f"{name}: ngspice failed ({problem[0].strip() if problem else f'exit {done.returncode}'}); see {log}")
        return where, text


def lock_point(found):
    """Band, control voltage and Kvco where a curve passes the target nearest mid-supply."""
    target = found["ref_hz"] * found["ratio"]
    best = None
    for band, (vctrl, hertz) in found["curves"].items():
        if not (hertz.min() <= target <= hertz.max()) or np.any(np.diff(hertz) <= 0):
            continue
        volts = float(np.interp(target, hertz, vctrl))
        if best is None or abs(volts - found["vmid_v"]) < abs(best[1] - found["vmid_v"]):
            upper = min(np.searchsorted(vctrl, volts), len(vctrl) - 1)
            lower = max(upper - 1, 0)
            slope = (hertz[upper] - hertz[lower]) / (vctrl[upper] - vctrl[lower])
            best = (band, volts, float(slope))
    if best is None:
        raise MeasureError(f"no curve in the loop file passes {target / 1e9:g} GHz")
    return best


def parameters(**values):
    """A .param line for the netlist and a .csparam line for the control section."""
    text = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    return f".param {text}\n.csparam {text}"


def held_nodes(snapshot, fixed):
    return [name for name in snapshot if "#" not in name and "(" not in name and name != "time"
            and name not in fixed]


def session_include(values, held, sensed, weighted, choke):
    """Held nodes at the first bias point, the sensed currents and, with weighted, their weighted sum.

    Every node is held by its own source vheld_k. With choke, the nodes that are not sensed are held
    through a choke, so they are free at every noise frequency and the noise of the whole block
    reaches the sensed nodes. Without it they are held for noise too, which leaves the noise of the
    devices on the sensed node alone. The sensed nodes are always held directly."""
    lines = ["* held and sensed nodes"]
    for k, node in enumerate(held):
        if choke and node not in sensed:
            lines += [f"lheld{k} {node} held{k} {CHOKE_HENRY:g}", f"vheld{k} held{k} 0 dc {values[node]:.9g}"]
        else:
            lines.append(f"vheld{k} {node} 0 dc {values[node]:.9g}")
    source = {node: f"vheld{k}" for k, node in enumerate(held)}
    previous = "0"
    for j, node in enumerate(sensed):
        lines.append(f"hsense{j} sense{j} 0 {source[node]} 1")
        if weighted:
            out = "sense_sum" if j == len(sensed) - 1 else f"sum{j}"
            lines.append(f"esum{j} {out} {previous} sense{j} 0 0")
            previous = out
    lines.append(parameters(points_per_decade=POINTS_PER_DECADE, fstart=NOISE_START, fstop=NOISE_STOP))
    return "\n".join(lines) + "\n"


def session_runs(points, held, sensed, weighted):
    """Control lines that move the held nodes and the weights to each bias point in turn, then run
    the operating point and the noise of each sensed current and of the sum."""
    index = {node: k for k, node in enumerate(held)}
    lines = []
    for m, point in enumerate(points):
        lines.append(f"* bias point {m}")
        lines += [f"alter vheld{k} dc = {point['values'][node]:.9g}" for k, node in enumerate(held)]
        if weighted:
            lines += [f"alter esum{j} gain = {weight:.9g}" for j, weight in enumerate(point["weights"])]
        lines += ["op", f"print i(vheld{index[point['sensed'][0]]})"]
        outputs = [(f"sense{sensed.index(node)}", str(sensed.index(node))) for node in point["sensed"]]
        if weighted:
            outputs.append(("sense_sum", "sum"))
        for output, suffix in outputs:
            lines += [f"noise v({output}) vdd $sweep", "setplot previous",
                      f"wrdata jitter_noise_{m:02d}_{suffix}.txt onoise_spectrum"]
    return "\n".join(lines) + "\n"


def noise_session(bench, name, circuit, params, points, fixed, weighted=False, choke=True):
    """Noise PSDs (A^2/Hz) of the currents into the sensed nodes at each bias point, and the op current
    of the first sensed node, from one ngspice run.

    Each point gives its node values, its sensed nodes and, with weighted, one weight for each of
    them. Every point holds the same nodes, so only the held values and the weights change."""
    sensed = list(dict.fromkeys(node for point in points for node in point["sensed"]))
    held = held_nodes(points[0]["values"], fixed)
    if missing := [node for node in sensed if node not in held]:
        raise MeasureError(f"{name}: {missing[0]} is not among the held nodes")
    where, text = bench.run(name, "jitter_noise.sp", circuit, params, {
        "jitter_point.inc": session_include(points[0]["values"], held, sensed, weighted, choke),
        "jitter_runs.inc": session_runs(points, held, sensed, weighted),
    })
    currents = re.findall(r"(?m)^i\(vheld\d+\) = (\S+)", text)
    if len(currents) != len(points):
        raise MeasureError(f"{name}: {len(currents)} operating currents for {len(points)} bias points in "
                           f"{where / 'run.log'}")
    results = []
    for m, (point, current) in enumerate(zip(points, currents)):
        spectra = {}
        for node in point["sensed"]:
            table = read_table(where / f"jitter_noise_{m:02d}_{sensed.index(node)}.txt")
            spectra[node] = (table[:, 0], table[:, 1] ** 2)
        if weighted:
            table = read_table(where / f"jitter_noise_{m:02d}_sum.txt")
            spectra["sum"] = (table[:, 0], table[:, 1] ** 2)
        results.append((spectra, float(current)))
    return results


def read_table(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError:
        raise MeasureError(f"{path}: garbled table") from None
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: empty or not finite")
    return table


def snapshot(bench, name, circuit, params, tstart, tstop, tstep, tmax):
    where, _ = bench.run(name, "jitter_bias_points.sp", circuit,
                         params + "\n" + parameters(tstart=tstart, tstop=tstop, tstep=tstep, tmax=tmax))
    return jitter.read_raw(where / "jitter_bias_points.raw")


def values_at(wave, moment):
    return {name: float(np.interp(moment, wave["time"], trace)) for name, trace in wave.items()}


# QVCO

def oscillator(bench, found, band, vctrl):
    target = found["ref_hz"] * found["ratio"]
    period = 1 / target
    step = period / STEPS_PER_CYCLE
    params = parameters(code=band, vc=vctrl)

    # Take bias points over one whole cycle from a rising crossing
    print("jitter: QVCO bias points", flush=True)
    wave = snapshot(bench, "qvco_bias_points", "jitter_oscillator.sp", params, SETTLE, SETTLE + 2.1 * period,
                    step, step)
    t = wave["time"]
    crossings, direction = jitter.zero_crossings(t, wave["osc_i_p"] - wave["osc_i_n"])
    rising = crossings[direction > 0]
    if len(rising) < 2:
        raise MeasureError("the QVCO does not oscillate in its bias-point run")
    period = float(rising[1] - rising[0])
    start = float(rising[0])
    tank_mean = float(np.mean(wave["osc_i_p"]))
    tank_swing = float((wave["osc_i_p"].max() - wave["osc_i_p"].min()) / 2)

    # Measure the impulse sensitivity with kicks
    print(f"jitter: QVCO impulse sensitivity, {KICKS} kicks", flush=True)
    # Consecutive kicks land 7/20 of a cycle apart, so that each one's transient, which outlasts
    # the spacing, falls on a kick of another phase and is fitted apart from the steps.
    spacing = (KICK_SPACING_CYCLES + KICK_STRIDE / KICKS) * period
    first = SETTLE
    stop = first + (KICKS - 1) * spacing + KICK_TAIL_CYCLES * period
    kick_params = params + "\n" + parameters(qkick=KICK_CHARGE, tkick=first, tspace=spacing, tedge=KICK_EDGE,
                                             tstep=step, tstop=stop)
    where, _ = bench.run("qvco_isf", "jitter_isf.sp", "jitter_oscillator.sp", kick_params)
    table = read_table(where / "jitter_isf.txt")
    kick_times = first + 1.05 * KICK_EDGE + spacing * np.arange(KICKS)
    charges = KICK_CHARGE * (-1.0) ** np.arange(KICKS)
    found_isf = jitter.impulse_sensitivity(table[:, 0], table[:, 1], kick_times, charges, harmonics=HARMONICS)
    coefficients, kick_period = found_isf["coefficients"], found_isf["period"]
    print(f"jitter: ISF first harmonic {math.hypot(*coefficients[1:3]):.3g} rad/C, scatter "
          f"{found_isf['scatter']:.2g} rad/C, transient {found_isf['tau']:g} cycles, period {kick_period * 1e12:.3f} ps",
          flush=True)

    # Weight the tank noise at each bias point
    sensed = ["osc_i_p", "osc_i_n", "osc_q_p", "osc_q_n"]
    shifts = [0.0, 0.0, -np.pi / 2, -np.pi / 2]
    signs = [0.5, -0.5, 0.5, -0.5]
    points = []
    for m in range(PHASE_POINTS):
        angle = 2 * np.pi * m / PHASE_POINTS
        weights = [sign * float(jitter.fourier_value(coefficients, [angle + shift])[0]) * NOISE_SCALE
                   for sign, shift in zip(signs, shifts)]
        points.append({"values": values_at(wave, start + period * m / PHASE_POINTS), "sensed": sensed,
                       "weights": weights})
    print(f"jitter: QVCO noise at {PHASE_POINTS} bias points", flush=True)
    results = noise_session(bench, "qvco_noise", "jitter_oscillator.sp", params, points, FIXED["oscillator"],
                            weighted=True)
    white, direct = [], []
    for point, (spectra, _) in zip(points, results):
        frequency, total = spectra["sum"]
        white.append(float(jitter.interpolate_psd(frequency, total, target)) / NOISE_SCALE ** 2)
        direct.append([np.array(weight / NOISE_SCALE) * np.sqrt(spectra[node][1])
                       for weight, node in zip(point["weights"], sensed)])
    frequency = spectra[sensed[0]][0]
    direct = np.array(direct)
    average = direct.mean(axis=0)
    direct_psd = (average ** 2).sum(axis=0)
    direct_at = jitter.interpolate_psd(frequency, direct_psd, OFFSETS)
    direct_white = float(jitter.interpolate_psd(frequency, direct_psd, target))
    free = jitter.oscillator_phase_psd(OFFSETS, float(np.mean(white)), direct_at, direct_white)
    return {"free": free, "tank_mean": tank_mean, "tank_swing": tank_swing}


# Detector, pump and bias

def edge_points(label, wave, chain, edge_time, vdd):
    """Crossing, integration window and bias point of each switching node that one edge passes,
    walking back from the edge."""
    points = []
    limit = edge_time + 5e-12
    for node, weight in reversed(chain):
        if node not in wave:
            raise MeasureError(f"{label}: no node {node} in the bias-point run")
        trace = wave[node]
        low, high = float(trace.min()), float(trace.max())
        if high - low < 0.1 * vdd:
            raise MeasureError(f"{label}: {node} does not switch in the bias-point window")
        middle = (low + high) / 2
        t = wave["time"]
        shifted = trace - middle
        crossings, direction = jitter.zero_crossings(t, shifted)
        crossings = crossings[crossings <= limit + 1e-15]
        if len(crossings) == 0:
            raise MeasureError(f"{label}: {node} has no crossing before the edge")
        moment, rising = float(crossings[-1]), int(direction[len(crossings) - 1]) > 0

        # Integrate from 10% of the swing to the crossing, stretched back to the rail
        start_level = low + 0.1 * (high - low) if rising else high - 0.1 * (high - low)
        before = t <= moment
        past = np.nonzero((trace[before] <= start_level) if rising else (trace[before] >= start_level))[0]
        if len(past) == 0:
            raise MeasureError(f"{label}: {node} starts its edge before the window")
        window = 1.25 * (moment - t[before][past[-1]])
        points.append({"label": label, "node": node, "weight": weight, "window": window,
                       "values": values_at(wave, moment), "sensed": [node]})
        limit = moment
    return points


def edge_timing(points, results, rate):
    """Timing PSD (s^2/Hz) of one edge from the noise of each switching node it passes."""
    total = np.zeros_like(OFFSETS)
    for point, (spectra, current) in zip(points, results):
        frequency, psd = spectra[point["node"]]
        window = point["window"]
        white = float(jitter.interpolate_psd(frequency, psd, WHITE_HZ))
        at = jitter.interpolate_psd(frequency, psd, OFFSETS)
        total += point["weight"] * jitter.edge_timing_psd(OFFSETS, at, current, window, rate, white)
        print(f"jitter: {point['label']} {point['node']}: {current * 1e6:.1f} uA over {window * 1e12:.1f} ps, "
              f"{math.sqrt(white * window / 2) / abs(current) * 1e15:.1f} fs an edge", flush=True)
    return total


def reference_side(bench, found, vdd, vctrl):
    params = parameters(vc=vctrl)
    ref_hz = found["ref_hz"]
    edge = 0.3e-9 + 1 / ref_hz + 50e-12
    wave = snapshot(bench, "reference_bias_points", "jitter_reference.sp", params, edge - 0.4e-9, edge + 0.6e-9,
                    1e-12, 2e-12)

    # Take the pump's on-time from UP's width at mid-supply
    t = wave["time"]
    up_edges, up_direction = jitter.zero_crossings(t, wave["up"] - vdd / 2)
    if len(up_edges) < 2 or up_direction[0] < 0:
        raise MeasureError("UP does not pulse once in the reference bias-point run")
    on_time = float(up_edges[1] - up_edges[0])
    print(f"jitter: pump on for {on_time * 1e12:.1f} ps a cycle", flush=True)

    # Take the noise at every switching node of the buffer and detector in one run
    chains = [edge_points("refbuf", wave, REFERENCE_CHAIN, first_rising(t, wave["ref_buf"], vdd), vdd)]
    chains += [edge_points(f"pfd_{k}", wave, chain, first_rising(t, wave[chain[-1][0]], vdd), vdd)
               for k, chain in enumerate(DETECTOR_CHAINS)]
    points = [point for chain in chains for point in chain]
    print(f"jitter: reference buffer and detector noise at {len(points)} switching nodes", flush=True)
    results = noise_session(bench, "reference_noise", "jitter_reference.sp", params, points, FIXED["reference"],
                            choke=False)
    timings, first = [], 0
    for chain in chains:
        timings.append(edge_timing(chain, results[first:first + len(chain)], ref_hz))
        first += len(chain)
    buffer, detector = timings[0], sum(timings[1:])

    # Split the on-state noise of pump and bias by block
    where, _ = bench.run("pump_noise", "jitter_pump_noise.sp", None,
                         params + "\n" + parameters(fstart=NOISE_START, fstop=NOISE_STOP, points_per_decade=POINTS_PER_DECADE))
    vectors = jitter.read_raw(where / "jitter_pump_noise.raw")
    totals = jitter.device_totals(vectors)
    frequency = vectors["frequency"]
    groups = {"pump": np.zeros_like(frequency), "bias": np.zeros_like(frequency)}
    for device, density in totals.items():
        block = "bias" if ".xbias." in f".{device}" else "pump"
        groups[block] += density ** 2
    summed = groups["pump"] + groups["bias"]
    whole = vectors["onoise_spectrum"] ** 2
    if np.max(np.abs(summed / whole - 1)) > 0.02:
        raise MeasureError("the pump's device noise does not add up to its output noise")
    duty = on_time * ref_hz
    detector_gain = found["icp_a"] / (2 * np.pi)
    currents = {}
    for block, psd in groups.items():
        white = float(jitter.interpolate_psd(frequency, psd, WHITE_HZ))
        at = jitter.interpolate_psd(frequency, psd, OFFSETS)
        currents[block] = jitter.pump_current_psd(at, white, duty) / detector_gain ** 2
    return {
        "reference buffer": jitter.timing_to_phase(buffer, ref_hz),
        "detector": jitter.timing_to_phase(detector, ref_hz),
        "pump": currents["pump"],
        "bias": currents["bias"],
        "on_time": on_time,
    }


def first_rising(t, trace, vdd):
    crossings, direction = jitter.zero_crossings(t, trace - vdd / 2)
    rising = crossings[direction > 0]
    if len(rising) == 0:
        raise MeasureError("a switching node does not rise in its bias-point run")
    return float(rising[0])


# Divider

def divider(bench, found, vdd, qvco):
    f0 = found["ref_hz"] * found["ratio"]
    params = parameters(tank_mean=qvco["tank_mean"], tank_swing=qvco["tank_swing"], f0=f0)
    print("jitter: divider bias points", flush=True)
    wave = snapshot(bench, "divider_bias_points", "jitter_divider.sp", params, 2.5e-9, 7.6e-9, 2e-12, 1 / f0 / 32)
    t = wave["time"]
    crossings, direction = jitter.zero_crossings(t, wave["fb"] - vdd / 2)
    rising = crossings[(direction > 0) & (crossings > t[0] + 0.6e-9)]
    if len(rising) == 0:
        raise MeasureError("the divider gives no feedback edge in its bias-point window")
    points = edge_points("divider", wave, DIVIDER_CHAIN, float(rising[0]), vdd)
    print(f"jitter: divider noise at {len(points)} switching nodes", flush=True)
    results = noise_session(bench, "divider_noise", "jitter_divider.sp", params, points, FIXED["divider"],
                            choke=False)
    timing = edge_timing(points, results, found["ref_hz"])
    return jitter.timing_to_phase(timing, found["ref_hz"])


# Budget

def budget(found, kvco, temperature, qvco, reference, divided):
    the_loop = loop.Loop(found["icp_a"], kvco, found["r1_ohm"], found["c1_f"], found["c2_f"], found["r3_ohm"],
                         found["c3_f"] + found["cnode_f"], found["ratio"], found["ref_hz"])
    s = 2j * np.pi * OFFSETS
    closed = np.abs(the_loop.closed_loop(s)) ** 2
    error = np.abs(the_loop.error_transfer(s)) ** 2
    through_r1, through_r3 = jitter.filter_noise_transfers(the_loop, s)
    to_phase = jitter.control_to_phase(kvco, OFFSETS)
    filter_psd = (jitter.resistor_voltage_psd(found["r1_ohm"], temperature) * np.abs(through_r1) ** 2
                  + jitter.resistor_voltage_psd(found["r3_ohm"], temperature) * np.abs(through_r3) ** 2)
    return {
        "qvco": qvco["free"] * error,
        "pump": reference["pump"] * closed,
        "detector": reference["detector"] * closed,
        "dividers": divided * closed,
        "filter": filter_psd * to_phase * error,
        "bias": reference["bias"] * closed,
        "refbuf": reference["reference buffer"] * closed,
    }


def main():
    parser = argparse.ArgumentParser(description="Random jitter from .noise and impulse sensitivity")
    parser.add_argument("--loop", required=True, help="loop parameter file written by the model bench")
    args = parser.parse_args()
    names = ("DIR", "HEADER", "NETLIST", "VDD", "TEMP", "CORNER")
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
    if missing := [name for name, value in environment.items() if not value]:
        sys.exit(f"jitter: SIGNOFF_{missing[0]} is not set; run it through signoff sim")
    try:
        found = loop.read_params(args.loop)
        vdd, temperature = float(environment["VDD"]), float(environment["TEMP"])
        if abs(found["vdd_v"] - vdd) > 1e-6:
            raise MeasureError(f"the loop file is for {found['vdd_v']} V, the corner for {vdd} V")
        bench = Bench(Path(environment["DIR"]) / "jitter", environment["HEADER"], environment["NETLIST"])
        band, vctrl, kvco = lock_point(found)
        print(f"jitter: band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.0f} MHz/V", flush=True)
        qvco = oscillator(bench, found, band, vctrl)
        reference = reference_side(bench, found, vdd, vctrl)
        divided = divider(bench, found, vdd, qvco)
        sources = budget(found, kvco, temperature, qvco, reference, divided)
    except MeasureError as problem:
        sys.exit(f"jitter: {problem}")

    # Sum, write the table and print
    carrier = found["ref_hz"] * found["ratio"]
    total = sum(sources.values())
    columns = [OFFSETS] + [jitter.dbc_per_hz(psd) for psd in sources.values()] + [jitter.dbc_per_hz(total)]
    header = "offset_hz," + ",".join(f"{name}_dbc_hz" for name in sources) + ",total_dbc_hz"
    np.savetxt(Path(environment["DIR"]) / "phase_noise.csv", np.column_stack(columns), delimiter=",", header=header,
               comments="", fmt="%.6g")
    print("jitter: an estimate from simulated sensitivities and device noise (.noise at the cycle's bias points "
          "and kick-measured impulse sensitivity), not from a noisy transient")
    for name, psd in sources.items():
        print(f"rj_{name}_ps = {jitter.rms_jitter(OFFSETS, psd, carrier) * 1e12:.4f}")
    print(f"rj_ps = {jitter.rms_jitter(OFFSETS, total, carrier) * 1e12:.4f}")
    print(f"pump_on_ps = {reference['on_time'] * 1e12:.2f}")
    groups = {}
    for name, seconds in bench.cpu.items():
        groups[name.split("_")[0]] = groups.get(name.split("_")[0], 0.0) + seconds
    print("jitter: CPU seconds by block: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in groups.items()))
    print(f"jitter_isf_cpu_s = {bench.cpu['qvco_isf']:.1f}")
    print(f"jitter_cpu_s = {sum(bench.cpu.values()):.1f}")


if __name__ == "__main__":
    main()
