#!/usr/bin/env python3
"""Whole-loop lock run"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qpll import lock, measure  # noqa: E402

TARGET_HZ = 6.4e9
REF_HZ = 200e6
PHASE_STEP = 0.5e-9
FIRST_EDGE_WINDOW = 40e-9
SETTLE = 4e-9
TUNE_STOP = 12e-9
MAX_STEP = 3e-12
PRESET_CODE = 7
SIMULATION_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                              r"Unable to open|no such vector|is not available|failed!$")


class Bench:
    """One corner's decks, run in one folder with the corner's models and the leaf netlists."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), Path(header), Path(netlist), vdd
        self.cpu = {}

    def deck(self, name, body):
        text = "\n".join([
            f"* {name}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT}/spice/coil.spice"',
            f'.include "{ROOT}/spice/qvco.spice"',
            f'.include "{ROOT}/spice/pll_analog.spice"',
            body,
            ".end",
        ])
        path = self.folder / f"{name}.sp"
        path.write_text(text + "\n")
        return path

    def run(self, name, body):
        path = self.deck(name, body)
        log = self.folder / f"{name}.log"
        print(f"lock: running {name}", flush=True)
        begin = os.times()
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        end = os.times()
        self.cpu[name] = (end.children_user + end.children_system) - (begin.children_user + begin.children_system)
        text = log.read_text(errors="replace")
        problem = SIMULATION_ERROR.search(text)
        if done.returncode or problem:
            raise measure.MeasureError(f"{name}: ngspice failed ({problem[0] if problem else f'exit {done.returncode}'}); see {log}")
        return text


def oscillator_body(code, vctrl, vdd, data):
    """The QVCO with its loop loads and a forced control voltage."""
    bits = " ".join(f"vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))
    return f"""
vsupply vdd 0 {vdd}
{bits}
vcontrol vctrl 0 {vctrl}
xqvco vdd 0 vctrl band3 band2 band1 band0 osc_i_p osc_i_n osc_q_p osc_q_n qvco
xbias vdd 0 vbn_cml vbp vbn vmid bias
xdiv2 vdd 0 vbn_cml osc_i_p osc_i_n div_p div_n div2_cml
xdiv16 vdd 0 div_p div_n fb div16_tspc
xreplica vdd 0 vbn_cml osc_q_p osc_q_n replica_p replica_n div2_cml
xbuf_i vdd 0 vbn_cml osc_i_p osc_i_n i_p i_n cml_buf
xbuf_q vdd 0 vbn_cml osc_q_p osc_q_n q_p q_n cml_buf
{load_lines(vdd)}
.ic v(osc_i_p)={vdd / 2 + 0.1} v(osc_i_n)={vdd / 2 - 0.1}
.tran 1p {TUNE_STOP} 0 {MAX_STEP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data} v(osc_i_p) v(osc_i_n)
.endc
"""


def load_lines(vdd):
    """The 60 fF lane-driver load on each buffer output, as unit MIM capacitors."""
    return "\n".join(f"xload_{node} {node} 0 cap_cmim w=7u l=7u m=1" for node in ("i_p", "i_n", "q_p", "q_n"))


def oscillator_frequency(bench, code, vctrl):
    name = f"tune_c{code}_v{round(vctrl * 1000)}"
    data = bench.folder / f"{name}.txt"
    bench.run(name, oscillator_body(code, vctrl, bench.vdd, data.name))
    wave = measure.read_wrdata(data)
    return measure.frequency(wave["time"], wave["v(osc_i_p)"] - wave["v(osc_i_n)"], start=SETTLE)


def preset(bench):
    """Choose the band whose curve passes 6.4 GHz nearest mid-supply, then the control voltage for 6.4 GHz."""
    middle = bench.vdd / 2
    code, seen = PRESET_CODE, {}
    for _ in range(16):
        seen[code] = oscillator_frequency(bench, code, middle)
        print(f"lock: code {code} at {middle:.3f} V gives {seen[code] / 1e9:.4f} GHz", flush=True)
        step = 1 if seen[code] > TARGET_HZ else -1
        if not 0 <= code + step <= 15 or code + step in seen:
            break
        code += step
    code = min(seen, key=lambda one: abs(seen[one] - TARGET_HZ))

    # Solve the curve for 6.4 GHz by secant steps from mid-supply
    low, high = middle - 0.1, middle + 0.1
    f_low, f_high = oscillator_frequency(bench, code, low), oscillator_frequency(bench, code, high)
    for _ in range(2):
        slope = (f_high - f_low) / (high - low)
        if slope == 0:
            raise measure.MeasureError(f"no tuning at code {code}")
        guess = float(np.clip(high + (TARGET_HZ - f_high) / slope, 0.2, bench.vdd - 0.2))
        low, f_low, high, f_high = high, f_high, guess, oscillator_frequency(bench, code, guess)
    kvco = (f_high - f_low) / (high - low)
    print(f"lock: preset band {code}, vctrl {high:.4f} V for {f_high / 1e9:.4f} GHz, Kvco {kvco / 1e6:.0f} MHz/V", flush=True)
    return code, high, f_high, kvco


def loop_body(code, vctrl, vdd, stop, ref_delay, data, saves):
    bits = " ".join(f"vband{bit} band{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))
    if ref_delay is None:
        reference = "vref ref_source 0 0"
    else:
        reference = f"vref ref_source 0 pulse(0 {vdd} {ref_delay} 100p 100p {0.5 / REF_HZ - 100e-12} {1 / REF_HZ})"
    return f"""
vsupply vdd 0 {vdd}
{bits}
vhold hold 0 0
{reference}
rref ref_source ref 100
xpll vdd 0 ref i_p i_n q_p q_n band3 band2 band1 band0 hold clk_logic clk_count vctrl pll_analog
{load_lines(vdd)}
xclk_load_logic clk_logic 0 cap_cmim w=2.5u l=2.5u m=1
xclk_load_count clk_count 0 cap_cmim w=2.5u l=2.5u m=1

* reference buffer delay, on a copy of the buffer
vprobe probe_source 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rprobe probe_source probe_in 100
xprobe vdd 0 probe_in probe_out refbuf
xprobe_load vdd 0 probe_out probe_load div2_tspc

.ic v(xpll.osc_i_p)={vdd / 2 + 0.1} v(xpll.osc_i_n)={vdd / 2 - 0.1} v(xpll.osc_q_p)={vdd / 2} v(xpll.osc_q_n)={vdd / 2}
.ic v(vctrl)={vctrl} v(xpll.pump)={vctrl} v(xpll.xlpf.mid)={vctrl}
.tran 1p {stop} 0 {MAX_STEP}
.control
set wr_singlescale
set wr_vecnames
save {" ".join(saves)}
run
wrdata {data} {" ".join(saves)}
.endc
"""


def first_feedback_edge(bench, code, vctrl):
    """Run the loop with the reference held low and find the feedback's first rising edge and the buffer delay."""
    data = bench.folder / "first_edge.txt"
    saves = ["v(xpll.fb)", "v(probe_source)", "v(probe_out)"]
    bench.run("first_edge", loop_body(code, vctrl, bench.vdd, FIRST_EDGE_WINDOW, None, data.name, saves))
    wave = measure.read_wrdata(data)
    t = wave["time"]
    edges = measure.crossings(t, wave["v(xpll.fb)"], bench.vdd / 2)
    if len(edges) == 0:
        raise measure.MeasureError("the feedback never rose in the first run")
    source = measure.crossings(t, wave["v(probe_source)"], bench.vdd / 2)
    buffered = measure.crossings(t, wave["v(probe_out)"], bench.vdd / 2, start=source[0])
    return edges[0], buffered[0] - source[0]


def run(bench, stop):
    code, vctrl, f_preset, kvco = preset(bench)
    fb_edge, buffer_delay = first_feedback_edge(bench, code, vctrl)

    # Put the reference edge 0.5 ns after the feedback's first edge at the detector
    ref_delay = fb_edge + PHASE_STEP - buffer_delay
    print(f"lock: first feedback edge {fb_edge * 1e9:.3f} ns, buffer delay {buffer_delay * 1e12:.1f} ps", flush=True)
    data = bench.folder / "loop.txt"
    saves = ["v(xpll.ref_buf)", "v(xpll.fb)", "v(xpll.osc_i_p)", "v(xpll.osc_i_n)", "v(vctrl)", "i(vsupply)"]
    bench.run("loop", loop_body(code, vctrl, bench.vdd, stop, ref_delay, data.name, saves))

    wave = measure.read_wrdata(data)
    t = wave["time"]
    ref_edges = measure.crossings(t, wave["v(xpll.ref_buf)"], bench.vdd / 2)
    fb_edges = measure.crossings(t, wave["v(xpll.fb)"], bench.vdd / 2)
    vco_edges = measure.crossings(t, wave["v(xpll.osc_i_p)"] - wave["v(xpll.osc_i_n)"], 0.0)
    figures = lock.verdict(ref_edges, fb_edges, vco_edges)
    times, errors = lock.phase_errors(ref_edges, fb_edges)

    # Average supply power over the last 40 reference periods
    window = t >= t[-1] - 40 / REF_HZ
    power = -float(np.trapezoid(wave["i(vsupply)"][window], t[window]) / (t[window][-1] - t[window][0])) * bench.vdd

    np.savetxt(bench.folder / "lock_edges.csv", np.column_stack([times, errors]), delimiter=",",
               header="ref_edge_s,phase_error_s", comments="")
    keep = slice(None, None, max(1, len(t) // 4000))
    np.savetxt(bench.folder / "lock_vctrl.csv", np.column_stack([t[keep], wave["v(vctrl)"][keep]]), delimiter=",",
               header="time_s,vctrl_v", comments="")
    results = {
        "locked": figures["locked"],
        "power_mw": power * 1e3,
        "lock_spread_ps": figures["spread_ps"],
        "lock_slope_ps": figures["slope_ps_per_edge"],
        "static_phase_error_ps": figures["phase_error_ps"],
        "vco_count_min": figures["count_min"],
        "vco_count_max": figures["count_max"],
        "phase_step_ps": errors[0] * 1e12,
        "preset_band": code,
        "preset_vctrl_v": vctrl,
        "preset_ghz": f_preset / 1e9,
        "kvco_mhz_per_v": kvco / 1e6,
        "loop_cpu_s": bench.cpu["loop"],
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return results


def main():
    parser = argparse.ArgumentParser(description="Run the transistor loop from a preset band with a phase error")
    parser.add_argument("--signoff", action="store_true", help="take corner, models and leaves from signoff's environment")
    parser.add_argument("--stop", type=float, default=1.5e-6, help="length of the loop run in seconds")
    args = parser.parse_args()
    if not args.signoff:
        parser.error("run it through signoff: signoff sim signoff/qpll.toml lock --corner typical")
    environment = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "VDD")}
    if missing := [name for name, value in environment.items() if not value]:
        sys.exit(f"lock: SIGNOFF_{missing[0]} is not set")
    bench = Bench(environment["DIR"], environment["HEADER"], environment["NETLIST"], float(environment["VDD"]))
    try:
        run(bench, args.stop)
    except measure.MeasureError as error:
        sys.exit(f"lock: {error}")


if __name__ == "__main__":
    main()
