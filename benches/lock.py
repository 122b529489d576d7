#!/usr/bin/env python3
"""Loop lock runs"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qpll import bands, lock, measure  # noqa: E402
from qpll.measure import MeasureError  # noqa: E402

TARGET_HZ = 6.4e9
REF_HZ = 200e6
RATIO = 32
PHASE_STEP = 0.5e-9
REF_EDGE = 100e-12
CHECK_STEP = 50e-12
CHECK_CYCLES = 10
SETTLE_STOP = 1.5e-6
FULL_STOP = 1.5e-6
FIRST_EDGE_WINDOW = 16e-9
FLUSH_AFTER = 1e-9
FLUSH_WIDTH = 0.5e-9
TUNE_STOP = 8e-9
TUNE_SETTLE = 3e-9
MAX_STEP = 3e-12
SETTLE_MAX_STEP = 20e-12
PRESET_CODE = 7
CURVE_POINTS = (0.2, 0.4, None, -0.4, -0.2)
SIMULATION_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                              r"Unable to open|no such vector|is not available|failed!$")


class Bench:
    """One corner's decks, run in one folder with the corner's models and the leaf netlists."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), Path(header), Path(netlist), vdd
        self.cpu = {}

    def run(self, name, body):
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join([
            f"* {name}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT}/spice/qvco.spice"',
            f'.include "{ROOT}/spice/pll_analog.spice"',
            body,
            ".end",
        ]) + "\n")
        log = self.folder / f"{name}.log"
        print(f"lock: running {name}", flush=True)
        begin = os.times()
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        end = os.times()
        self.cpu[name] = end.children_user + end.children_system - begin.children_user - begin.children_system
        text = log.read_text(errors="replace")
        problem = SIMULATION_ERROR.search(text)
        if done.returncode or problem:
            raise MeasureError(f"{name}: ngspice failed ({problem[0].strip() if problem else f'exit {done.returncode}'}); see {log}")
        return text

    def wave(self, name):
        return measure.read_wrdata(self.folder / f"{name}.txt")


def supplies(vdd, code):
    lines = [f"vsupply vdd 0 {vdd}", "vhold hold 0 0"]
    lines += [f"vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4)]
    return "\n".join(lines)


def output_loads(outputs=("i_p", "i_n", "q_p", "q_n"), clocks=("clk_logic", "clk_count")):
    """The 60 fF lane-driver load on each buffer output, and about 10 fF of logic on each clock."""
    lines = [f"xload_{node} {node} 0 cap_cmim w=6.3u l=6.3u m=1" for node in outputs]
    lines += [f"xload_{node} {node} 0 cap_cmim w=2.5u l=2.5u m=1" for node in clocks]
    return "\n".join(lines)


def record(name, saves, stop, max_step=MAX_STEP):
    return f"""
.tran 1p {stop} 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
save {" ".join(saves)}
run
wrdata {name}.txt {" ".join(saves)}
.endc
"""


def reference_source(low, vdd, ref_delay):
    """200 MHz reference with 100 ps edges whose first rising edge crosses mid-supply at ref_delay, or held low."""
    if ref_delay is None:
        return f"vref ref_source {low} 0"
    return (f"vref ref_source {low} pulse(0 {vdd} {ref_delay - REF_EDGE / 2} {REF_EDGE} {REF_EDGE} "
            f"{0.5 / REF_HZ - REF_EDGE} {1 / REF_HZ})")


def save_transient(folder, times, errors, t, vctrl):
    """Phase error at each reference edge and a thinned control voltage, for the lock plot."""
    np.savetxt(folder / "lock_edges.csv", np.column_stack([times, errors]), delimiter=",",
               header="ref_edge_s,phase_error_s", comments="")
    keep = slice(None, None, max(1, len(t) // 4000))
    np.savetxt(folder / "lock_vctrl.csv", np.column_stack([t[keep], vctrl[keep]]), delimiter=",",
               header="time_s,vctrl_v", comments="")


# Oscillator with its loop loads

def oscillator_body(name, code, vctrl, vdd):
    return f"""
{supplies(vdd, code)}
vcontrol vctrl 0 {vctrl}
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
xbias vdd 0 vbn_cml vbp vbn vmid bias
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv16 vdd 0 div_p div_n fb div16_tspc
xdiv_count vdd 0 fb clk_count div2_tspc
xreplica vdd 0 vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml
xreplica_load_p 0 replica_p 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xreplica_load_n 0 replica_n 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 m=1
xbuf_i vdd 0 vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml osc_q_p osc_q_n q_p q_n cml_buf
xpfd_load vdd 0 fb fb pfd_up pfd_upb pfd_dn pfd_dnb pfd
{output_loads(clocks=("clk_count",))}
.ic v(osc_i_p)={vdd / 2 + 0.1} v(osc_i_n)={vdd / 2 - 0.1} v(div_p)={vdd - 0.1}
.option rshunt=1e12
{record(name, ["v(osc_i_p)", "v(osc_i_n)", "v(fb)"], TUNE_STOP)}
"""


def oscillator(bench, code, vctrl):
    """Frequency, and the divider's delay and edge, at one code and control voltage."""
    name = f"tune_c{code}_v{round(vctrl * 1000)}"
    bench.run(name, oscillator_body(name, code, vctrl, bench.vdd))
    wave = bench.wave(name)
    t, vco = wave["time"], wave["v(osc_i_p)"] - wave["v(osc_i_n)"]
    frequency = measure.frequency(t, vco, start=TUNE_SETTLE)
    return frequency, t, vco, wave["v(fb)"]


def divider_timing(t, vco, fb, vdd):
    """Delay from the VCO edge that the divider retimes to the feedback's rising edge, and the feedback's 10-90% rise."""
    fb_edges = measure.crossings(t, fb, vdd / 2, start=TUNE_SETTLE)
    delay = lock.delay_to_edge(fb_edges, measure.crossings(t, vco, 0.0))
    return delay, measure.edge_time(t, fb, 0.1 * vdd, 0.9 * vdd, start=fb_edges[0] - 200e-12)


def preset(bench):
    """Choose the band whose curve passes 6.4 GHz nearest mid-supply, then fit its tuning curve."""
    middle = bench.vdd / 2
    code, seen = PRESET_CODE, {}
    for _ in range(16):
        seen[code] = oscillator(bench, code, middle)[0]
        print(f"lock: code {code} at {middle:.3f} V gives {seen[code] / 1e9:.4f} GHz", flush=True)
        step = 1 if seen[code] > TARGET_HZ else -1
        if not 0 <= code + step <= 15 or code + step in seen:
            break
        code += step
    code = min(seen, key=lambda one: abs(seen[one] - TARGET_HZ))

    # Fit the preset band's curve over the control range
    points, timing = [], None
    for offset in CURVE_POINTS:
        volts = middle if offset is None else offset if offset > 0 else bench.vdd + offset
        frequency, t, vco, fb = oscillator(bench, code, volts)
        points.append((volts, frequency))
        if offset is None:
            timing = divider_timing(t, vco, fb, bench.vdd)
    volts, hertz = np.array(sorted(points)).T
    vctrl, kvco = bands.solve(volts, hertz, TARGET_HZ)
    print(f"lock: preset band {code}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.0f} MHz/V", flush=True)
    return {"code": code, "vctrl": vctrl, "kvco": kvco, "curve": (volts, hertz), "divider_delay": timing[0], "fb_rise": timing[1]}


def control_node_capacitance(bench, code, vctrl):
    """Small-signal capacitance of the QVCO's control input at the lock point, at 4 MHz."""
    name = "control_node"
    bench.run(name, f"""
{supplies(bench.vdd, code)}
vcontrol vctrl 0 dc {vctrl} ac 1
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
.ac lin 1 4meg 4meg
.control
run
let capacitance = -imag(i(vcontrol)) / (2 * pi * 4e6)
print capacitance
.endc
""")
    return measure.value((bench.folder / f"{name}.log").read_text(), "capacitance")


# Settling run: transistor detector, pump, bias and filter around a fitted oscillator and divider

def settling_body(name, fit, capacitance, vdd, ref_delay, stop):
    volts, hertz = fit["curve"]
    units = max(1, round(capacitance / 0.1e-12))
    side = np.sqrt(capacitance / units / 1.5e-3) * 1e6
    reference = reference_source("0", vdd, ref_delay)
    return f"""
vsupply vdd 0 {vdd}
vhold hold 0 0
{reference}
rref ref_source ref 100
xrefbuf vdd 0 ref ref_buf refbuf
xdiv_logic vdd 0 ref_buf clk_logic div2_tspc
xpfd vdd 0 ref_buf fb up upb dn dnb pfd
xbias vdd 0 vbn_cml vbp vbn vmid bias
xcp vdd 0 up upb dn dnb hold vbp vbn vmid pump cp
xlpf 0 pump vctrl lpf
xcontrol_node vctrl 0 cap_cmim w={side:.3f}u l={side:.3f}u m={units}
xfb_load vdd 0 fb clk_count div2_tspc
{output_loads(outputs=())}

* fitted oscillator and divider
aosc vctrl vco oscillator
.model oscillator d_osc(cntl_array=[{" ".join(f"{v:.5f}" for v in volts)}] freq_array=[{" ".join(f"{f:.6e}" for f in hertz)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13)
adivide vco fb_digital divider
.model divider d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0 rise_delay={fit["divider_delay"]:.4e} fall_delay={fit["divider_delay"]:.4e})
aanalog [fb_digital vco] [fb vco_analog] analog
.model analog dac_bridge(out_low=0 out_high={vdd} t_rise={fit["fb_rise"] / 0.8:.4e} t_fall={fit["fb_rise"] / 0.8:.4e})

.ic v(vctrl)={fit["vctrl"]} v(pump)={fit["vctrl"]} v(xlpf.zero)={fit["vctrl"]}
.option rshunt=1e12
{record(name, ["v(ref_buf)", "v(fb)", "v(vco_analog)", "v(vctrl)"], stop, SETTLE_MAX_STEP)}
"""


def settle(bench, fit, capacitance):
    first = "settle_first_edge"
    bench.run(first, settling_body(first, fit, capacitance, bench.vdd, None, FIRST_EDGE_WINDOW))
    fb_edge = first_edge(bench.wave(first)["time"], bench.wave(first)["v(fb)"], bench.vdd)
    delay = buffer_delay(bench)
    name = "settle"
    bench.run(name, settling_body(name, fit, capacitance, bench.vdd, fb_edge + PHASE_STEP - delay, SETTLE_STOP))
    wave = bench.wave(name)
    t = wave["time"]
    ref_edges = measure.crossings(t, wave["v(ref_buf)"], bench.vdd / 2)
    fb_edges = measure.crossings(t, wave["v(fb)"], bench.vdd / 2)
    vco_edges = measure.crossings(t, wave["v(vco_analog)"], bench.vdd / 2)
    figures = lock.verdict(ref_edges, fb_edges, vco_edges)
    times, errors = lock.phase_errors(ref_edges, fb_edges)
    save_transient(bench.folder, times, errors, t, wave["v(vctrl)"])
    final = float(np.mean(wave["v(vctrl)"][t >= t[-1] - 40 / REF_HZ]))
    return figures, errors[0], final


def first_edge(t, fb, vdd):
    edges = measure.crossings(t, fb, vdd / 2)
    if len(edges) == 0:
        raise MeasureError("the feedback never rose in the first-edge run")
    return float(edges[0])


def buffer_delay(bench):
    """Delay of the reference buffer into its loop load, from a run of the buffer alone."""
    if "buffer" not in bench.cpu:
        bench.run("buffer", f"""
vsupply vdd 0 {bench.vdd}
vprobe probe_source 0 pulse(0 {bench.vdd} 1n {REF_EDGE} {REF_EDGE} 2.4n 5n)
rprobe probe_source probe_in 100
xprobe vdd 0 probe_in probe_out refbuf
xprobe_pfd vdd 0 probe_out idle up upb dn dnb pfd
xprobe_logic vdd 0 probe_out probe_logic div2_tspc
vidle idle 0 0
{record("buffer", ["v(probe_source)", "v(probe_out)"], 4e-9)}
""")
    wave = bench.wave("buffer")
    source = measure.crossings(wave["time"], wave["v(probe_source)"], bench.vdd / 2)
    out = measure.crossings(wave["time"], wave["v(probe_out)"], bench.vdd / 2, start=source[0])
    return float(out[0] - source[0])


# Transistor runs of the whole loop

def loop_body(name, code, vctrl, vdd, stop, ref_delay, saves, release=None, flush=None):
    """The whole loop from a preset band and control voltage, with hold high until release.

    The detector's flops may power up set, so the feedback's first edge under hold leaves DN high,
    and one reference edge at flush clears it before release."""
    reference = reference_source("ref_flush", vdd, ref_delay)
    hold = f"vhold hold 0 {vdd}" if release is None else \
        f"vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + REF_EDGE} 0)"
    return f"""
{supplies(vdd, code).replace("vhold hold 0 0", hold)}
{"vflush ref_flush 0 0" if flush is None else f"vflush ref_flush 0 pulse(0 {vdd} {flush} {REF_EDGE} {REF_EDGE} {FLUSH_WIDTH} 1)"}
{reference}
rref ref_source ref 100
xpll vdd 0 ref i_p i_n q_p q_n band3 band2 band1 band0 hold clk_logic clk_count vctrl pll_analog
{output_loads()}
.ic v(xpll.osc_i_p)={vdd / 2 + 0.1} v(xpll.osc_i_n)={vdd / 2 - 0.1} v(xpll.osc_q_p)={vdd / 2} v(xpll.osc_q_n)={vdd / 2}
.ic v(xpll.div_p)={vdd - 0.1}
.option rshunt=1e12
.ic v(vctrl)={vctrl} v(xpll.pump)={vctrl} v(xpll.xlpf.zero)={vctrl}
{record(name, saves, stop)}
"""


LOOP_SAVES = ["v(xpll.ref_buf)", "v(xpll.fb)", "v(xpll.osc_i_p)", "v(xpll.osc_i_n)", "v(vctrl)", "v(xpll.xlpf.zero)", "i(vsupply)"]


def loop_edges(bench, name, release):
    """Edges after hold is released, which leaves out the flush edge and the feedback under hold."""
    wave = bench.wave(name)
    t = wave["time"]
    ref_edges = measure.crossings(t, wave["v(xpll.ref_buf)"], bench.vdd / 2, start=release)
    fb_edges = measure.crossings(t, wave["v(xpll.fb)"], bench.vdd / 2, start=release)
    vco_edges = measure.crossings(t, wave["v(xpll.osc_i_p)"] - wave["v(xpll.osc_i_n)"], 0.0)
    return wave, ref_edges, fb_edges, vco_edges


def supply_power(wave, vdd, periods):
    t = wave["time"]
    return -measure.time_average(t, wave["i(vsupply)"], t[-1] - periods / REF_HZ, t[-1]) * vdd


def transistor_first_edges(bench, code, vctrl):
    """The feedback's first two rising edges under hold, and the time of a flush edge where DN is left high."""
    name = "loop_first_edge"
    bench.run(name, loop_body(name, code, vctrl, bench.vdd, FIRST_EDGE_WINDOW, None, ["v(xpll.fb)", "v(xpll.up)", "v(xpll.dn)"]))
    wave = bench.wave(name)
    t = wave["time"]
    edges = measure.crossings(t, wave["v(xpll.fb)"], bench.vdd / 2)
    if len(edges) < 2:
        raise MeasureError(f"the feedback rose {len(edges)} times in the first {FIRST_EDGE_WINDOW * 1e9:g} ns")
    flush = edges[0] + FLUSH_AFTER
    up, dn = (float(np.interp(flush, t, wave[f"v(xpll.{node})"])) > bench.vdd / 2 for node in ("up", "dn"))
    if up:
        raise MeasureError("UP is high after the feedback's first edge with no reference edge")
    return float(edges[0]), float(edges[1]), flush if dn else None


def transistor_check(bench, code, vctrl, fb_edges, delay, step, label):
    """Ten reference cycles on transistors from the locked control voltage, with the feedback late by step.

    The count is of VCO cycles in each feedback period, which is the divider's ratio whatever the phase does."""
    name = f"loop_{label}"
    first, second, flush = fb_edges
    ref_delay = second - step - delay
    stop = ref_delay + delay + (CHECK_CYCLES + 0.2) / REF_HZ
    bench.run(name, loop_body(name, code, vctrl, bench.vdd, stop, ref_delay, LOOP_SAVES, (first + second) / 2, flush))
    wave, ref_edges, fb_edges, vco_edges = loop_edges(bench, name, (first + second) / 2)
    if len(fb_edges) < CHECK_CYCLES + 1:
        raise MeasureError(f"{name}: only {len(fb_edges)} feedback edges")
    counts = lock.cycles_per_period(fb_edges[:CHECK_CYCLES + 1], vco_edges)

    # C1's voltage integrates the net pump charge
    found = lock.correction(ref_edges, fb_edges, wave["time"], wave["v(xpll.xlpf.zero)"], CHECK_CYCLES)
    return {
        f"{label}_count_min": int(counts.min()),
        f"{label}_count_max": int(counts.max()),
        f"{label}_error_first_ps": found["error_first"] * 1e12,
        f"{label}_error_last_ps": found["error_last"] * 1e12,
        f"{label}_c1_move_mv": found["moved"] * 1e3,
        f"{label}_correction": found["right"],
        f"{label}_power_mw": supply_power(wave, bench.vdd, 4) * 1e3,
    }


def split(bench):
    fit = preset(bench)
    capacitance = control_node_capacitance(bench, fit["code"], fit["vctrl"])
    settling, step, locked_vctrl = settle(bench, fit, capacitance)

    fb_edges = transistor_first_edges(bench, fit["code"], locked_vctrl)
    delay = buffer_delay(bench)
    late = transistor_check(bench, fit["code"], locked_vctrl, fb_edges, delay, CHECK_STEP, "late")
    early = transistor_check(bench, fit["code"], locked_vctrl, fb_edges, delay, -CHECK_STEP, "early")
    counts_right = all(check[f"{label}_count_{end}"] == RATIO for check, label in ((early, "early"), (late, "late")) for end in ("min", "max"))
    corrections_right = early["early_correction"] and late["late_correction"]
    results = {
        "locked": int(settling["locked"] and counts_right and corrections_right),
        "power_mw": early["early_power_mw"],
        "settle_locked": settling["locked"],
        "settle_spread_ps": settling["spread_ps"],
        "settle_slope_ps": settling["slope_ps_per_edge"],
        "settle_phase_error_ps": settling["phase_error_ps"],
        "settle_count_min": settling["count_min"],
        "settle_count_max": settling["count_max"],
        "settle_phase_step_ps": step * 1e12,
        "settle_vctrl_v": locked_vctrl,
        **early, **late,
        "preset_band": fit["code"],
        "preset_vctrl_v": fit["vctrl"],
        "kvco_mhz_per_v": fit["kvco"] / 1e6,
        "control_node_ff": capacitance * 1e15,
        "divider_delay_ps": fit["divider_delay"] * 1e12,
        "settle_cpu_s": bench.cpu["settle"],
        "transistor_cpu_s": bench.cpu["loop_early"] + bench.cpu["loop_late"] + bench.cpu["loop_first_edge"],
    }
    return results


def full(bench, stop):
    """The whole transistor loop from the preset band with a 0.5 ns phase error, judged by the lock rule."""
    fit = preset(bench)
    fb_edges = transistor_first_edges(bench, fit["code"], fit["vctrl"])
    delay = buffer_delay(bench)
    name = "loop_full"
    first, second, flush = fb_edges
    body = loop_body(name, fit["code"], fit["vctrl"], bench.vdd, stop, second + PHASE_STEP - delay, LOOP_SAVES, (first + second) / 2, flush)
    bench.run(name, body)
    wave, ref_edges, fb_edges, vco_edges = loop_edges(bench, name, (first + second) / 2)
    figures = lock.verdict(ref_edges, fb_edges, vco_edges)
    times, errors = lock.phase_errors(ref_edges, fb_edges)
    t = wave["time"]
    save_transient(bench.folder, times, errors, t, wave["v(vctrl)"])
    return {
        "locked": figures["locked"],
        "power_mw": supply_power(wave, bench.vdd, 40) * 1e3,
        "lock_spread_ps": figures["spread_ps"],
        "lock_slope_ps": figures["slope_ps_per_edge"],
        "static_phase_error_ps": figures["phase_error_ps"],
        "vco_count_min": figures["count_min"],
        "vco_count_max": figures["count_max"],
        "phase_step_ps": errors[0] * 1e12,
        "preset_band": fit["code"],
        "preset_vctrl_v": fit["vctrl"],
        "kvco_mhz_per_v": fit["kvco"] / 1e6,
        "loop_cpu_s": bench.cpu[name],
    }


def main():
    parser = argparse.ArgumentParser(description="Lock the loop from a preset band with a phase error")
    parser.add_argument("--full", action="store_true", help="run the whole loop on transistors for --stop seconds")
    parser.add_argument("--stop", type=float, default=FULL_STOP, help="length of the full transistor run")
    args = parser.parse_args()
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD")}
    if missing := [name for name, value in environment.items() if not value]:
        sys.exit(f"lock: SIGNOFF_{missing[0]} is not set; run it through signoff sim")
    bench = Bench(environment["DIR"], environment["HEADER"], environment["NETLIST"], float(environment["VDD"]))
    try:
        results = full(bench, args.stop) if args.full else split(bench)
    except MeasureError as error:
        sys.exit(f"lock: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
