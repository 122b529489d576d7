#!/usr/bin/env python3
"""Loop model and lock benches"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qpll import bands, lock, loop, measure, openloop, pairs  # noqa: E402
from qpll.measure import MeasureError  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import ring_post  # noqa: E402
import sampler_post  # noqa: E402

TARGET_HZ = 6.4e9
REF_HZ = 200e6
RATIO = 32
COUNT_HZ = 6.25e6
PHASE_STEP = 0.5e-9
OPEN_FIRST = 1.5e-9
OPEN_STEP = 1e-9
OPEN_CYCLES = 2
OPEN_STOP = 55e-9
SETTLE_STOP = 1.5e-6
FULL_STOP = 1.2e-6
PRESET_HOLD = 100e-9
PRESET_WINDOW = 10e-9
PRESET_TOLERANCE_HZ = 0.2e6
PRESET_ROUNDS = 4
EARLY_WINDOW = 10e-9
FIRST_EDGE_WINDOW = 11e-9
FLUSH_AFTER = 1e-9
BANDS = range(16)
SEARCH_START = 7
TUNE_POINTS = ("0", "0.25", "0.5", "0.75", "1")
TUNE_START = 1.0e-9
TUNE_STOP = 1.7e-9
FIRST_HIGHEST_HZ = 6.6e9
SEARCH_HIGHEST_HZ = 7.2e9
NEXT_BAND_MARGIN = 1.025
BAND_STEP_HZ = 70e6
PUMP_OFFSETS = ("-1000p", "-100p", "-50p", "-20p", "-10p", "-5p", "0", "5p", "10p", "20p", "50p", "100p", "1000p")
PUMP_WINDOW = (3.5e-9, 7.9e-9)
PUMP_STOP = 8e-9
OSCILLATOR_START = 3e-9
OSCILLATOR_STOP = 8e-9
DIVIDER_INPUTS = ("7.5g", "9g")
VARACTOR_FIT_TOP_HZ = 300e6
PULSE_EXTRA = 100e-12            # the models' reset overlap added to each pulse
PUMP_DELAY_OFFSET = 50e-12
PUMP_DELAY_SPREAD = 100e-12
VARACTOR_FIT_LIMIT = 0.1
DIVIDER_STOP = 14.5e-9
MIM_F_PER_M2 = 1.5e-3
BANDWIDTH_MHZ = (2.5, 6.0)
SAMPLER_COPIES = 10
SAMPLER_SEED = 4
APERTURE_SIGMAS = 2.563          # 10-90% width of a Gaussian window in sigmas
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


def node_params(capacitance):
    """Units and side of a MIM array of the control node's capacitance."""
    units = max(1, round(capacitance / 0.1e-12))
    side = np.sqrt(capacitance / units / MIM_F_PER_M2)
    return {"node_side": f"{side * 1e6:.3f}u", "node_units": units}


# Block measurements

def tuning_points(runner, code, highest, points, name):
    """Control voltage and frequency of one band at some points of the matched window, and the highest
    frequency that the run's time step was set for.

    A band that runs above highest is run again with its own top frequency, so that every run keeps
    50 steps a cycle."""
    mask = sum(1 << TUNE_POINTS.index(point) for point in points)
    for _ in range(2):
        place, log = runner.run("loop_tune", name, {"code": code, "highest_hz": f"{highest:.4e}", "points": mask},
                                {"loop_gates.spice": gate_probes(runner)})
        found, offsets = {}, []
        for point in points:
            wave = measure.read_wrdata(place / f"tune_{point}.txt", ("osc_i", "vctrl_level", "gate_level"),
                                       until=TUNE_STOP)
            offsets.append(gate_offset(place, log, wave, TUNE_START))
            found[point] = (float(np.mean(wave["vctrl_level"])) - offsets[-1],
                            measure.frequency(wave["time"], wave["osc_i"], 0.0, TUNE_START))
        print(f"loop: {name}: varactor gates {min(offsets) * 1e3:+.1f} to {max(offsets) * 1e3:+.1f} mV off their bias,"
              " each point moved to the control that a settled run would need", flush=True)
        top = max(f for _, f in found.values())
        if top <= highest:
            return found, highest
        highest = 1.02 * top
    raise MeasureError(f"band {code} runs at {top / 1e9:.3f} GHz, above the step's {highest / 1e9:.3f} GHz")


def as_curve(code, found):
    vctrl, f = np.array(sorted(found.values())).T
    print(f"loop: band {code}: {f[0] / 1e9:.4f} GHz at {vctrl[0]:.3f} V to {f[-1] / 1e9:.4f} GHz at {vctrl[-1]:.3f} V",
          flush=True)
    return vctrl, f


def tuning_curve(runner, code, highest):
    """Frequency of one band at each point of the matched window, with the time step set for highest."""
    found, _ = tuning_points(runner, code, highest, TUNE_POINTS, f"tune_band{code}")
    return as_curve(code, found)


def all_curves(runner):
    """Every band's curve, from the lowest band up, each run stepped for the band below's top plus 2.5%."""
    curves, highest = {}, FIRST_HIGHEST_HZ
    for code in sorted(BANDS, reverse=True):
        curves[code] = tuning_curve(runner, code, highest)
        highest = NEXT_BAND_MARGIN * curves[code][1].max()
    return curves


def filter_values(runner, vlock):
    """R1, C1, C2, R3 and C3 of the netlist's lpf at the corner, each simulated alone."""
    lines = loop.filter_devices(runner.netlist.read_text(errors="replace"))
    _, log = runner.run("loop_filter", "filter", {"vlock": f"{vlock:.4f}"},
                        {"loop_filter_devices.spice": "\n".join(lines) + "\n"})
    values = {name: measure.value(log, name) for name in ("r1_ohm", "r3_ohm", "c1_f", "c2_f", "c3_f")}
    for name, value in values.items():
        if not value > 0:
            raise MeasureError(f"filter: {name} is {value}")
    return values


def hold_path(runner):
    _, log = runner.run("loop_hold", "hold")
    return measure.value(log, "vmid_v"), measure.value(log, "r_hold_ohm")


def control_node(runner, code, vlock):
    _, log = runner.run("loop_cnode", "control_node", {"code": code, "vlock": f"{vlock:.4f}"})
    capacitance = measure.value(log, "capacitance")
    if not 1e-15 < capacitance < 10e-12:
        raise MeasureError(f"control node of {capacitance:g} F")
    return capacitance


def charge_table(runner, vlock, capacitance, fb_rise, delay):
    """Net pump charge of one reference cycle against the feedback's offset, read at the detector's inputs,
    and the pump's delay: how much later the middle of the charge comes than the middle of the pulse that
    the models spread it over (from the earlier edge for the offset plus the reset's overlap), the mean of
    the rows whose offset is PUMP_DELAY_OFFSET or more."""
    place, _ = runner.run("loop_pump", "pump", {"vlock": f"{vlock:.4f}", "fb_edge": f"{fb_rise / 0.8:.4e}",
                                                "buffer_delay": f"{delay:.4e}", **node_params(capacitance)})
    rows, delays = [], []
    for label in PUMP_OFFSETS:
        wave = measure.read_wrdata(place / f"pump_{label}.txt", ("v(ref_buf)", "v(fb)", "pump_current"), until=PUMP_STOP)
        t = wave["time"]
        ref_edges = measure.crossings(t, wave["v(ref_buf)"], runner.vdd / 2, start=PUMP_WINDOW[0])
        fb_edges = measure.crossings(t, wave["v(fb)"], runner.vdd / 2, start=PUMP_WINDOW[0] - 1.2e-9)
        if len(ref_edges) == 0 or len(fb_edges) == 0:
            raise MeasureError(f"pump {label}: no edge pair in the window")
        offset = float(fb_edges[np.argmin(np.abs(fb_edges - ref_edges[0]))] - ref_edges[0])
        if abs(offset - number(label)) > 10e-12:
            raise MeasureError(f"pump {label}: offset at the detector is {offset * 1e12:.1f} ps")
        inside = (t >= PUMP_WINDOW[0]) & (t <= PUMP_WINDOW[1])
        charge = float(np.trapezoid(wave["pump_current"][inside], t[inside]))
        rows.append((offset, charge))
        if abs(offset) >= PUMP_DELAY_OFFSET:
            middle = float(np.trapezoid(wave["pump_current"][inside] * t[inside], t[inside])) / charge
            delays.append(middle - (ref_edges[0] + min(0.0, offset) + (abs(offset) + PULSE_EXTRA) / 2))
    rows.sort()
    for offset, charge in rows:
        print(f"loop: offset {offset * 1e12:8.1f} ps, charge {charge * 1e15:8.2f} fC", flush=True)
    if not delays or np.ptp(delays) > PUMP_DELAY_SPREAD:
        raise MeasureError(f"pump delays {np.round(np.array(delays) * 1e12)} ps do not agree within "
                           f"{PUMP_DELAY_SPREAD * 1e12:g} ps")
    pump_delay = float(np.mean(delays))
    print(f"loop: pump charge {pump_delay * 1e12:.0f} ps later than the ideal pulse", flush=True)
    return np.array(rows), pump_delay


def divider_run(runner, label, stop):
    """Edges of the divider's input and output at one input frequency, and its ratio (0 where it fails)."""
    place, _ = runner.run("loop_divider", f"divider_{label}", {"fin": label, "stop_time": f"{stop:.4e}"})
    wave = measure.read_wrdata(place / "divider.txt", ("tank", "v(fb)"), until=stop)
    t = wave["time"]
    fb_edges = measure.crossings(t, wave["v(fb)"], runner.vdd / 2, start=1.5e-9)
    tank_edges = measure.crossings(t, wave["tank"], 0.0)
    ratio = 0
    if len(fb_edges) >= 3:
        inside = tank_edges[(tank_edges >= fb_edges[0]) & (tank_edges < fb_edges[-1])]
        ratio = lock.division_ratio(fb_edges, inside)
    print(f"loop: divider at {number(label) / 1e9:.1f} GHz, {len(fb_edges)} feedback edges, divides by {ratio}", flush=True)
    return t, wave["v(fb)"], fb_edges, tank_edges, ratio


def oscillator(runner, code, vctrl):
    """Frequency from 3 ns on, the divider's delay and feedback rise, and the I buffer's differential
    amplitude, of the oscillator with its whole loop load.

    The delay is taken from the last VCO edge before the feedback's first edge after 3 ns, so it is the
    divider's delay modulo one VCO period."""
    place, log = runner.run("loop_oscillator", "oscillator", {"code": code, "vctrl": f"{vctrl:.5f}"},
                            {"loop_gates.spice": gate_probes(runner)})
    wave = measure.read_wrdata(place / "oscillator.txt", ("osc_i", "v(fb)", "out_i", "gate_level"), until=OSCILLATOR_STOP)
    t, vco, fb = wave["time"], wave["osc_i"], wave["v(fb)"]
    fb_edges = measure.crossings(t, fb, runner.vdd / 2, start=OSCILLATOR_START)
    delay = lock.delay_to_edge(fb_edges, measure.crossings(t, vco, 0.0))
    # 10-90% rise read from 10 to 80%: the edge rings near 90% of the supply, and where its first
    # peak stayed under 90% the 90% crossing came after the ring, 198 ps against 109 ps at slow
    rise = 0.8 / 0.7 * measure.edge_time(t, fb, 0.1 * runner.vdd, 0.8 * runner.vdd, start=fb_edges[0] - 200e-12)
    amplitude = float(np.ptp(wave["out_i"][t >= OSCILLATOR_START])) / 2
    offset = gate_offset(place, log, wave, OSCILLATOR_START)
    return measure.frequency(t, vco, start=OSCILLATOR_START), delay, rise, amplitude, offset


def core_lines(netlist):
    """The device lines of subcircuit qvco_core, split into lower-case words."""
    lines, inside = [], False
    for line in Path(netlist).read_text(errors="replace").splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "qvco_core"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] == "x":
            lines.append(words)
    return lines


def varactor_gates(netlist):
    """Hierarchical names of the varactor gates in the core's netlist: the gates of the transistors marked
    rfmode=1 in subcircuit qvco_core, which the qvco wrapper holds as xcore."""
    gates = [f"xqvco.xcore.{words[2]}" for words in core_lines(netlist) if "rfmode=1" in words and len(words) > 4]
    if len(gates) != 4:
        raise MeasureError(f"found {len(gates)} varactors marked rfmode=1 in qvco_core, not 4")
    return gates


def varactor_bias(netlist):
    """The varactor gates and the node that biases them: the one far end of the rppd resistors from the gates."""
    gates = varactor_gates(netlist)
    local = {gate.rsplit(".", 1)[1] for gate in gates}
    ends = set()
    for words in core_lines(netlist):
        if len(words) > 4 and words[4] == "rppd" and (words[1] in local) != (words[2] in local):
            ends.add(words[2] if words[1] in local else words[1])
    if len(ends) != 1:
        raise MeasureError(f"the varactor gates' resistors end on {len(ends)} nodes, not one bias node")
    return gates, f"xqvco.xcore.{ends.pop()}"


def gate_probes(runner):
    """A netlist fragment that saves the varactor gates and their bias node, and names their mean and the bias
    for the decks' control blocks."""
    gates, bias = varactor_bias(runner.netlist)
    return "\n".join([
        "* varactor gates and their bias node, found by benches/loop.py in the core's netlist",
        ".save " + " ".join(f"v({node})" for node in [*gates, bias]),
        ".control",
        f'set gate_mean = "({" + ".join(f"v({gate})" for gate in gates)}) / {len(gates)}"',
        f'set gate_bias = "v({bias})"',
        ".endc",
    ]) + "\n"


def gate_offset(place, log, wave, start):
    """How far the gates' mean sits from their bias's DC level over the window from start: the varactors
    then see vctrl less this, against a run whose gates have settled."""
    return float(np.mean(wave["gate_level"][wave["time"] >= start])) - measure.value(log, "bias_level")


def varactor_lag(runner, code, vlock):
    """Share a of a small step of vctrl that the AC-coupled varactor gates follow, and the time constant
    tau in which their bias takes it back, fitted to the gates' mean response a s tau / (1 + s tau) from
    an AC run at the lock point (small signal, with the tanks at their DC point)."""
    gates = varactor_gates(runner.netlist)
    control = "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
        f"let gates = ({' + '.join(f'v({gate})' for gate in gates)}) / {len(gates)}",
        "let gate_re = real(gates)", "let gate_im = imag(gates)",
        "wrdata varactor.txt gate_re gate_im", 'echo "varactor run done"', ".endc",
    ]) + "\n"
    place, _ = runner.run("loop_varactor", "varactor", {"code": code, "vlock": f"{vlock:.5f}"},
                          {"loop_varactor_control.spice": control})
    wave = measure.read_wrdata(place / "varactor.txt", ("frequency", "gate_re", "gate_im"))
    hertz, response = wave["frequency"], wave["gate_re"] + 1j * wave["gate_im"]
    inside = hertz <= VARACTOR_FIT_TOP_HZ
    hertz, response = hertz[inside], response[inside]
    start = (abs(response[-1]), 1 / (2 * np.pi * hertz[np.argmin(np.abs(np.abs(response) - abs(response[-1]) / np.sqrt(2)))]))

    def misfit(values):
        share, log_tau = values
        s = 2j * np.pi * hertz * np.exp(log_tau)
        miss = response - share * s / (1 + s)
        return np.concatenate([miss.real, miss.imag])

    fitted = optimize.least_squares(misfit, [start[0], np.log(start[1])])
    share, tau = float(fitted.x[0]), float(np.exp(fitted.x[1]))
    worst = float(np.max(np.abs(misfit(fitted.x)[:len(hertz)] + 1j * misfit(fitted.x)[len(hertz):])))
    print(f"loop: varactor gates follow {share:.3f} of vctrl, taken back in {tau * 1e9:.2f} ns"
          f" (worst misfit {worst:.4f})", flush=True)
    if not (0 < share < 1 and 0 < tau < 1e-6) or worst > VARACTOR_FIT_LIMIT * share:
        raise MeasureError(f"varactor gates: a {share:.3g}, tau {tau:.3g} s, misfit {worst:.3g} is not one lag")
    return share, tau


def divider_fmax(runner):
    """Highest input frequency, of those tried from the top down, at which the divider divides by 32."""
    for label in sorted(DIVIDER_INPUTS, key=number, reverse=True):
        if divider_run(runner, label, DIVIDER_STOP)[-1] == RATIO:
            return number(label)
    raise MeasureError("the divider divides none of the inputs tried")


def bracket(vdd, middle):
    """The two neighbouring points of the matched window between which middle lies, or the end pair nearest it."""
    volts = [0.35 + float(point) * (vdd - 0.7) for point in TUNE_POINTS]
    low = int(np.clip(np.searchsorted(volts, middle) - 1, 0, len(TUNE_POINTS) - 2))
    return TUNE_POINTS[low:low + 2]


def preset_band(runner, middle):
    """Curves of the bands measured while searching for the one whose frequency at vmid is nearest 6.4 GHz.

    The search starts at the middle band and jumps by the design's band step, then walks one band at a time
    from the nearest band until two neighbouring bands lie either side of 6.4 GHz. Each band on the way is run
    at the two points around vmid alone, which give the same frequency at vmid as its whole curve, and the
    chosen band is then completed at the same time step."""
    probe = bracket(runner.vdd, middle)
    found, steps, curves = {}, {}, {}
    code = SEARCH_START
    for _ in range(len(BANDS)):
        highest = max([SEARCH_HIGHEST_HZ] + [1.04 * f.max() for _, f in curves.values()])
        found[code], steps[code] = tuning_points(runner, code, highest, probe, f"tune_band{code}")
        curves[code] = as_curve(code, found[code])
        errors = {band: float(np.interp(middle, *curve)) - TARGET_HZ for band, curve in curves.items()}
        if any(band + 1 in errors and (errors[band] > 0) != (errors[band + 1] > 0) for band in errors):
            break
        if len(curves) == 1:
            jump = int(np.clip(round(errors[code] / BAND_STEP_HZ), -3, 3)) or int(np.sign(errors[code]))
            following = code + jump
        else:
            nearest = min(errors, key=lambda band: abs(errors[band]))
            following = nearest + int(np.sign(errors[nearest]))
        if following not in BANDS or following in curves:
            break
        code = following
    chosen, _ = loop.calibrated_band(curves, middle, TARGET_HZ)

    # Complete the chosen band, or run it whole again where its top needs a finer step
    rest = [point for point in TUNE_POINTS if point not in probe]
    more, highest = tuning_points(runner, chosen, steps[chosen], rest, f"tune_band{chosen}_rest")
    if highest == steps[chosen]:
        found[chosen].update(more)
    else:
        found[chosen], _ = tuning_points(runner, chosen, highest, TUNE_POINTS, f"tune_band{chosen}_whole")
    curves[chosen] = as_curve(chosen, found[chosen])
    return chosen, curves


# Benches

def measure_blocks(runner, all_bands):
    """Every block figure that the model needs, at the corner."""
    vmid, r_hold = hold_path(runner)
    if all_bands:
        curves = all_curves(runner)
        band, _ = loop.calibrated_band(curves, vmid, TARGET_HZ)
    else:
        band, curves = preset_band(runner, vmid)
    vlock, _ = bands.solve(*curves[band], TARGET_HZ)
    print(f"loop: band {band}, 6.4 GHz at {vlock:.4f} V", flush=True)

    # Move every curve onto a longer run of the whole oscillator at the lock point, because the short
    # tuning runs can read high and the settling and transistor runs start from that point
    frequency, delay, rise, amplitude, gates = oscillator(runner, band, vlock)
    offset = frequency - float(np.interp(vlock - gates, *curves[band]))
    curves = {code: (vctrl, f + offset) for code, (vctrl, f) in curves.items()}
    band, _ = loop.calibrated_band(curves, vmid, TARGET_HZ) if all_bands else (band, None)
    vlock, _ = bands.solve(*curves[band], TARGET_HZ)
    print(f"loop: {frequency / 1e9:.4f} GHz in the longer run, curves moved by {offset / 1e6:.1f} MHz,"
          f" band {band}, 6.4 GHz at {vlock:.4f} V", flush=True)
    capacitance = control_node(runner, band, vlock)
    filter_found = filter_values(runner, vlock)
    blocks = {
        "band": band, "vlock": vlock, "curves": curves, "cnode": capacitance, "filter": filter_found,
        "vmid": vmid, "r_hold": r_hold, "delay": delay, "fb_rise": rise, "curve_offset": offset,
        "amplitude": amplitude,
    }
    blocks["table"], blocks["pump_delay"] = charge_table(runner, vlock, capacitance, rise, buffer_delay(runner, blocks))
    blocks["lag"] = varactor_lag(runner, band, vlock)
    return blocks


def parameter_file(runner, blocks, fmax):
    return {
        "corner": runner.corner, "vdd_v": runner.vdd, "ref_hz": REF_HZ, "ratio": RATIO,
        **blocks["filter"], "cnode_f": blocks["cnode"], "r_hold_ohm": blocks["r_hold"], "vmid_v": blocks["vmid"],
        "icp_a": loop.charge_gain(blocks["table"][:, 0], blocks["table"][:, 1]),
        "div_delay_s": blocks["delay"], "div_fmax_hz": fmax,
        "vwin_low_v": 0.40, "vwin_high_v": runner.vdd - 0.40,
        "pump": blocks["table"], "curves": blocks["curves"],
    }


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


def model(runner, helpers=True, all_bands=True):
    """Loop model figures. With all_bands false, only the bands that the search around vmid meets and the
    chosen band's neighbours are run, and the loop is taken without a parameter file or the divider's speed."""
    blocks = measure_blocks(runner, all_bands=all_bands)
    if all_bands:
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
    else:
        fmax = math.nan
        found = parameter_file(runner, blocks, fmax)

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
    curve = blocks["curves"][blocks["band"]]
    low, high, residual = loop.landing_window(blocks["curves"], blocks["band"], blocks["vmid"], TARGET_HZ, COUNT_HZ)
    gains = {name: loop.kvco_at(*curve, volts) for name, volts in (("lock", blocks["vlock"]), ("low", low), ("high", high))}
    results = {}
    for end in ("low", "high"):
        if all_bands:
            model_loop = loop.Loop.from_file(path, gains[end], blocks["lag"])
        else:
            model_loop = loop.Loop(found["icp_a"], gains[end], found["r1_ohm"], found["c1_f"], found["c2_f"],
                                   found["r3_ohm"], found["c3_f"] + found["cnode_f"], RATIO, REF_HZ, blocks["lag"])
        results[end] = (model_loop.bandwidth_hz() / 1e6, model_loop.peaking_db())
    margins = {end: min(results[end][0] - BANDWIDTH_MHZ[0], BANDWIDTH_MHZ[1] - results[end][0]) for end in results}
    worst = min(margins, key=margins.get)
    figures = {
        "bandwidth_mhz": results[worst][0],
        "peaking_db": max(peaking for _, peaking in results.values()),
        "bandwidth_low_end_mhz": results["low"][0],
        "bandwidth_high_end_mhz": results["high"][0],
        "peaking_low_end_db": results["low"][1],
        "peaking_high_end_db": results["high"][1],
        "gain_ua": found["icp_a"] * 1e6,
        "gain_r1_v": found["icp_a"] * found["r1_ohm"],
        "kvco_lock_mhz_per_v": gains["lock"] / 1e6,
        "kvco_low_end_mhz_per_v": gains["low"] / 1e6,
        "kvco_high_end_mhz_per_v": gains["high"] / 1e6,
        "band": blocks["band"],
        "vctrl_lock_v": blocks["vlock"],
        "landing_low_v": low,
        "landing_high_v": high,
        "landing_residual_mhz": residual / 1e6,
        "control_node_ff": blocks["cnode"] * 1e15,
        "varactor_share": blocks["lag"][0],
        "varactor_tau_ns": blocks["lag"][1] * 1e9,
        "pump_delay_ps": blocks["pump_delay"] * 1e12,
        "r1_kohm": found["r1_ohm"] / 1e3,
        "c1_pf": found["c1_f"] * 1e12,
        "c2_pf": found["c2_f"] * 1e12,
        "r3_kohm": found["r3_ohm"] / 1e3,
        "c3_pf": found["c3_f"] * 1e12,
        "vmid_v": blocks["vmid"],
        "r_hold_kohm": blocks["r_hold"] / 1e3,
        "divider_delay_ps": blocks["delay"] * 1e12,
        **({"divider_fmax_ghz": fmax / 1e9} if all_bands else {}),
        "curve_offset_mhz": blocks["curve_offset"] / 1e6,
        "blocks_cpu_s": sum(runner.cpu.values()),
    }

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


def write_curves(path, curves):
    rows = [(code, v, f) for code, (vctrl, hertz) in sorted(curves.items()) for v, f in zip(vctrl, hertz)]
    np.savetxt(path, rows, delimiter=",", fmt=["%d", "%.4f", "%.6e"], header="band,vctrl_v,freq_hz", comments="")


# Settling run and the model against it

def settle_models(runner, blocks):
    """The fitted oscillator, divider and feedback edge as XSPICE models."""
    volts, hertz = blocks["curves"][blocks["band"]]
    return "\n".join([
        ".model oscillator d_osc(cntl_array=[" + " ".join(f"{v:.5f}" for v in volts) + "]",
        "+ freq_array=[" + " ".join(f"{f:.6e}" for f in hertz) + "]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)",
        f".model divider d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0"
        f" rise_delay={blocks['delay']:.4e} fall_delay={blocks['delay']:.4e})",
        f".model analog dac_bridge(out_low=0 out_high={runner.vdd} t_rise={blocks['fb_rise'] / 0.8:.4e}"
        f" t_fall={blocks['fb_rise'] / 0.8:.4e})",
    ]) + "\n"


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


def buffer_delay(runner, blocks):
    """Delay of the reference buffer into its loop load, from a short settling run with the reference at 2 ns."""
    if not hasattr(runner, "buffer_delay"):
        place, _ = runner.run("loop_settle", "settle_buffer", {
            "vlock": f"{blocks['vlock']:.5f}", "ref_delay": "2e-9", "stop_time": "4e-9", **node_params(blocks["cnode"])},
            {"loop_settle_models.spice": settle_models(runner, blocks)})
        wave = measure.read_wrdata(place / "loop_settle.txt", ("v(ref_buf)",))
        edges = measure.crossings(wave["time"], wave["v(ref_buf)"], runner.vdd / 2, start=1.5e-9)
        if len(edges) == 0:
            raise MeasureError("the reference buffer never rose")
        runner.buffer_delay = float(edges[0] - 2e-9)
    return runner.buffer_delay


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


def linear_response(blocks, times, first_error, lag=(0.0, 0.0)):
    """The s-domain loop at the small-signal gain and the Kvco at the lock point, for comparison only."""
    found = blocks["filter"]
    gain = loop.charge_gain(blocks["table"][:, 0], blocks["table"][:, 1])
    kvco = loop.kvco_at(*blocks["curves"][blocks["band"]], blocks["vlock"])
    linear = loop.Loop(gain, kvco, found["r1_ohm"], found["c1_f"], found["c2_f"], found["r3_ohm"],
                       found["c3_f"] + blocks["cnode"], RATIO, REF_HZ, lag)
    return first_error * linear.step_response(times)


def agreement(folder, times, errors, predicted, linear):
    compared = loop.compare_steps(times, errors, predicted)
    np.savetxt(folder / "lock_model.csv", np.column_stack([times, predicted]), delimiter=",",
               header="ref_edge_s,phase_error_s", comments="")
    return {
        "model_error_pct": max(compared["curve_pct"], compared["omega_pct"], compared["zeta_pct"]),
        "model_curve_error_pct": compared["curve_pct"],
        "model_omega_error_pct": compared["omega_pct"],
        "model_damping_error_pct": compared["zeta_pct"],
        "fitted_natural_mhz": compared["omega_measured"] / (2 * np.pi * 1e6),
        "fitted_damping": compared["zeta_measured"],
        "model_natural_mhz": compared["omega_model"] / (2 * np.pi * 1e6),
        "model_damping": compared["zeta_model"],
        "linear_curve_error_pct": 100 * float(np.max(np.abs(linear - errors))) / abs(errors[0]),
    }


def save_transient(folder, times, errors, control):
    np.savetxt(folder / "lock_edges.csv", np.column_stack([times, errors]), delimiter=",",
               header="ref_edge_s,phase_error_s", comments="")
    t, vctrl = control
    keep = slice(None, None, max(1, len(t) // 4000))
    np.savetxt(folder / "lock_vctrl.csv", np.column_stack([t[keep], vctrl[keep]]), delimiter=",",
               header="time_s,vctrl_v", comments="")


# Transistor runs of the whole loop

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


def supply_power(wave, vdd, periods):
    t = wave["time"]
    return -measure.time_average(t, wave["i(vsupply)"], t[-1] - periods / REF_HZ, t[-1]) * vdd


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


def static_error(blocks):
    """Offset at which the charge table crosses zero, the loop's static phase error."""
    offsets, charges = blocks["table"][:, 0], blocks["table"][:, 1]
    return float(np.interp(0.0, charges, offsets))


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
    parser = argparse.ArgumentParser(description="Measure the loop's blocks at the corner, then run the model or lock the loop")
    parser.add_argument("bench", choices=("model", "loop", "lock", "full"), help="model: loop model figures; loop: the "
                        "loop's rows alone, from the bands searched around vmid; lock: split run against the model; "
                        "full: the whole transistor loop against the model")
    parser.add_argument("--stop", type=float, default=FULL_STOP, help="length of the full transistor run after release")
    parser.add_argument("--step", type=float, default=PHASE_STEP * 1e12,
                        help="full: phase step past the static phase error, in ps (feedback late is positive)")
    parser.add_argument("--no-helpers", action="store_true", help="leave out the jitter and cold-start scripts")
    args = parser.parse_args()
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD", "CORNER")}
    if missing := [name for name, value in environment.items() if not value]:
        sys.exit(f"loop: SIGNOFF_{missing[0]} is not set; run it through signoff sim")
    runner = Runner(environment["DIR"], environment["HEADER"], environment["NETLIST"], float(environment["VDD"]),
                    environment["CORNER"])
    try:
        if args.bench == "model":
            results = model(runner, helpers=not args.no_helpers)
        elif args.bench == "loop":
            results = model(runner, helpers=False, all_bands=False)
        elif args.bench == "lock":
            results = split(runner)
        else:
            results = full(runner, args.stop, args.step * 1e-12)
    except (MeasureError, OSError) as error:
        sys.exit(f"loop: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"loop: CPU {sum(runner.cpu.values()):.0f} s in ngspice", flush=True)

    # Report the bench's whole CPU time, its helpers and simulators included
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
