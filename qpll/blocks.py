"""Block measurements of the loop at one corner, for the model and the lock benches"""

from pathlib import Path

import numpy as np
from scipy import optimize

from . import bands, lock, loop, measure
from .bench import number
from .measure import MeasureError

TARGET_HZ = 6.4e9
REF_HZ = 200e6
RATIO = 32
COUNT_HZ = 6.25e6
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


def node_params(capacitance):
    """Units and side of a MIM array of the control node's capacitance."""
    units = max(1, round(capacitance / 0.1e-12))
    side = np.sqrt(capacitance / units / MIM_F_PER_M2)
    return {"node_side": f"{side * 1e6:.3f}u", "node_units": units}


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
        "* varactor gates and their bias node, found by the loop benches in the core's netlist",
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


def landing_figures(blocks, found, make_loop):
    """Bandwidth and peaking at both ends of the landing window, the worse bandwidth of the two against
    its limits, with the figures of the blocks behind them. make_loop gives the loop at a Kvco."""
    curve = blocks["curves"][blocks["band"]]
    low, high, residual = loop.landing_window(blocks["curves"], blocks["band"], blocks["vmid"], TARGET_HZ, COUNT_HZ)
    gains = {name: loop.kvco_at(*curve, volts) for name, volts in (("lock", blocks["vlock"]), ("low", low), ("high", high))}
    results = {}
    for end in ("low", "high"):
        model_loop = make_loop(gains[end])
        results[end] = (model_loop.bandwidth_hz() / 1e6, model_loop.peaking_db())
    margins = {end: min(results[end][0] - BANDWIDTH_MHZ[0], BANDWIDTH_MHZ[1] - results[end][0]) for end in results}
    worst = min(margins, key=margins.get)
    return {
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
    }


def write_curves(path, curves):
    rows = [(code, v, f) for code, (vctrl, hertz) in sorted(curves.items()) for v, f in zip(vctrl, hertz)]
    np.savetxt(path, rows, delimiter=",", fmt=["%d", "%.4f", "%.6e"], header="band,vctrl_v,freq_hz", comments="")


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


def supply_power(wave, vdd, periods):
    t = wave["time"]
    return -measure.time_average(t, wave["i(vsupply)"], t[-1] - periods / REF_HZ, t[-1]) * vdd
