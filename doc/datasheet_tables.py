#!/usr/bin/env python3
"""Datasheet tables from a sign-off run"""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ("typical", "slow", "fast")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

EXTRACTED = "extracted core, schematic blocks"
SCHEMATIC = "schematic"
MODEL = "model fitted to the benches"
SPLIT = "transistors, fitted oscillator"

# label, limit, source, where the figure comes from, format
LOOP = [
    ("Locks from a preset band with a phase error", "1", "transistors (lock bench)", ("log", "lock", "locked"), "{:.0f}"),
    ("Supply power in lock, self-test idle (mW)", "at most 32 at typical", "transistors (lock bench)", ("log", "lock", "power_mw"), "{:.2f}"),
    ("Loop bandwidth (MHz)", "2.5 to 6", MODEL, ("log", "model", "bandwidth_mhz"), "{:.2f}"),
    ("Peaking (dB)", "at most 1.5", MODEL, ("log", "model", "peaking_db"), "{:.2f}"),
    ("Random jitter, 10 kHz to 100 MHz (ps rms)", "at most 1.5 at slow", MODEL + ", estimate from device noise", ("log", "model", "rj_ps"), "{:.3f}"),
    ("Model against the settling run (%)", "at most 20", SPLIT, ("log", "lock", "model_error_pct"), "{:.2f}"),
    ("Model against the open loop after two 1 ns detector pulses (%)", "at most 7.5 (project)",
     "transistors, extracted core (lock bench)", ("log", "lock", "open_phase_error_pct"), "{:.2f}"),
    ("Detector and pump delay to the charge (ps)", "", "schematic (charge table)", ("log", "model", "pump_delay_ps"), "{:.0f}"),
    ("Share of a vctrl step that the varactor gates follow", "", EXTRACTED + " (AC at the lock point)",
     ("log", "model", "varactor_share"), "{:.3f}"),
    ("Time constant of the varactor gates' bias (ns)", "", EXTRACTED + " (AC at the lock point)",
     ("log", "model", "varactor_tau_ns"), "{:.1f}"),
    ("Reference spur (dBc)", "at most -45", EXTRACTED + " (spur bench)", ("log", "spur", "ref_spur_dbc"), "{:.1f}"),
    ("Band chosen at lock", "", MODEL, ("log", "model", "band"), "{:.0f}"),
    ("vctrl at lock (V)", "0.35 to vdd - 0.35", MODEL, ("log", "model", "vctrl_lock_v"), "{:.3f}"),
    ("Kvco at lock (MHz/V)", "", MODEL, ("log", "model", "kvco_lock_mhz_per_v"), "{:.0f}"),
]

OSCILLATOR = [
    ("Lowest frequency of band 15 (GHz)", "at most 6.24", EXTRACTED, ("row", "band_low", None), "{:.3f}"),
    ("Highest frequency of band 0 (GHz)", "at least 6.56", EXTRACTED, ("row", "band_high", None), "{:.3f}"),
    ("Least overlap of neighbouring bands (%)", "at least 40", EXTRACTED, ("row", "band_overlap", None), "{:.1f}"),
    ("I/Q phase error, worst of 20 samples (deg)", "at most 4", EXTRACTED + ", mismatch", ("row", "iq_phase_error", "max"), "{:.2f}"),
    ("Duty cycle, lowest of 20 samples (%)", "at least 48", EXTRACTED + ", mismatch", ("row", "duty_min", "min"), "{:.2f}"),
    ("Duty cycle, highest of 20 samples (%)", "at most 52", EXTRACTED + ", mismatch", ("row", "duty_max", "max"), "{:.2f}"),
]

SELFTEST = [
    ("Phase reading error, injected -8 to +8 deg (deg)", "at most 1.5", "model on the real sample sequence", ("log", "model", "selftest_phase_error_deg"), "{:.2f}"),
    ("Duty reading error, injected -3 to +3% (%)", "at most 0.8", "model on the real sample sequence", ("log", "model", "selftest_duty_error_pct"), "{:.3f}"),
    ("Phase reading error at the corner's rings (deg)", "", "model", ("log", "model", "selftest_phase_error_nominal_deg"), "{:.2f}"),
    ("Phase reading error, rings swept over 12% (deg)", "", "model", ("log", "model", "selftest_phase_error_sweep_deg"), "{:.2f}"),
    ("Phase reading error, a ring setting held on 8, 7.5 or 23/3 VCO cycles (deg)", "at most 1.5", "model", ("log", "model", "selftest_phase_error_pulled_deg"), "{:.2f}"),
    ("Phase reading error under an injected duty error (deg)", "at most 1.5", "model", ("log", "model", "selftest_phase_under_duty_deg"), "{:.2f}"),
    ("Readings flagged untrusted in the ring sweep (share)", "", "model", ("log", "model", "selftest_flagged_sweep_share"), "{:.3f}"),
    ("Samplers' magnification of a duty error, nominal samplers behind the CML buffers", "0.5 to 1.5 (project)",
     SCHEMATIC + " (magnify step)", ("log", "model", "sampler_magnification"), "{:.3f}"),
    ("Logic's magnification table against that measure (%)", "at most 2 (project)", "model", ("log", "model", "sampler_table_error_pct"), "{:.2f}"),
    ("Sampler offset, worst of 20 samples (mV)", "", SCHEMATIC + ", mismatch", ("log", "model", "sampler_offset_max_mv"), "{:.1f}"),
    ("Sampler aperture, worst of 20 samples (ps)", "", SCHEMATIC + ", mismatch", ("log", "model", "sampler_aperture_max_ps"), "{:.1f}"),
    ("Sampler window's share of the swing passed, g", "at least 0.95", SCHEMATIC + ", mismatch", ("log", "model", "sampler_swing_share_min"), "{:.2f}"),
    ("Spacing left by the exchanges, worst of 20 samples (deg)", "at most 0.1", SCHEMATIC + ", mismatch", ("log", "model", "sampler_residual_phase_max_deg"), "{:.2f}"),
    ("Duty left by the exchanges, worst of 20 samples (%)", "at most 0.1", SCHEMATIC + ", mismatch", ("log", "model", "sampler_residual_duty_max_pct"), "{:.3f}"),
    ("Ring frequency at setting 0 (GHz)", "", SCHEMATIC, ("log", "model", "selftest_ring_ghz_0"), "{:.4f}"),
    ("Ring frequency at setting 3 (GHz)", "", SCHEMATIC, ("log", "model", "selftest_ring_ghz_3"), "{:.4f}"),
    ("Ring's period step between settings, least (%)", "2.5 to 5", SCHEMATIC, ("log", "ring", "ring_step_min_pct"), "{:.2f}"),
    ("Ring's period step between settings, largest (%)", "2.5 to 5", SCHEMATIC, ("log", "ring", "ring_step_max_pct"), "{:.2f}"),
    ("Ring period jitter (fs rms)", "", SCHEMATIC + ", estimate from power", ("log", "model", "selftest_ring_jitter_fs"), "{:.0f}"),
    ("Sample clock at ratio 11 (MHz)", "at most 125", SCHEMATIC, ("log", "ring", "st_clk_mhz"), "{:.1f}"),
    ("Ring and divider running (uW)", "at most 300 at typical", SCHEMATIC, ("log", "ring", "ring_power_uw"), "{:.0f}"),
    ("Ring and divider idle (nA)", "at most 100", SCHEMATIC, ("log", "ring", "idle_current_na"), "{:.1f}"),
]


FLOW = [
    ("Routing violations", "0", ("log", "flow", "route_violations"), "{:.0f}"),
    ("Antenna violations", "", ("log", "flow", "antenna_violations"), "{:.0f}"),
    ("Worst setup slack at slow (ns)", "at least 0", ("log", "flow", "setup_slack_slow_ns"), "{:.3f}"),
    ("Worst hold slack at slow (ns)", "at least 0", ("log", "flow", "hold_slack_slow_ns"), "{:.3f}"),
    ("Worst setup slack at fast (ns)", "at least 0", ("log", "flow", "setup_slack_fast_ns"), "{:.3f}"),
    ("Worst hold slack at fast (ns)", "at least 0", ("log", "flow", "hold_slack_fast_ns"), "{:.3f}"),
    ("Cells, fill and taps left out", "", ("log", "flow", "cell_count"), "{:.0f}"),
    ("Core area (um2)", "", ("log", "flow", "core_area_um2"), "{:.0f}"),
    ("Cell area (um2)", "", ("log", "flow", "cell_area_um2"), "{:.0f}"),
    ("Power at typical, every clock running (mW)", "", ("log", "flow", "power_mw"), "{:.2f}"),
    ("Power at typical, self-test idle, 0.1 activity at every input, an upper estimate (mW)", "at most 10.1 (project)", ("log", "flow", "power_idle_mw"), "{:.2f}"),
    ("Clock network's power, every clock running (mW)", "", ("log", "flow", "power_clock_mw"), "{:.2f}"),
    ("Power in lock from the gate-level run's activity, self-test idle (mW)", "", ("log", "flow", "power_locked_mw"), "{:.2f}"),
    ("Clock network's share of it (mW)", "", ("log", "flow", "power_locked_clock_mw"), "{:.2f}"),
    ("Pins left unannotated by the gate-level run (%)", "at most 2", ("log", "flow", "vcd_unannotated_pct"), "{:.2f}"),
]


def power_table(folder):
    """Supply power of each part at each corner, and the sum in lock at typical that the power row holds."""
    loop = [read_log(folder, "lock", corner, "power_mw") for corner in CORNERS]
    idle_na = [read_log(folder, "ring", corner, "idle_current_na") for corner in CORNERS]
    ring = [read_log(folder, "ring", corner, "ring_power_uw") for corner in CORNERS]
    logic_idle = read_log(folder, "flow", "typical", "power_idle_mw")
    logic_running = read_log(folder, "flow", "typical", "power_mw")
    logic_locked = read_log(folder, "flow", "typical", "power_locked_mw")
    if None in loop or None in idle_na or None in ring or None in (logic_idle, logic_running, logic_locked):
        raise SystemExit("datasheet_tables: a power figure is missing")
    vdd = {"typical": 1.2, "slow": 1.14, "fast": 1.26}
    idle_uw = [value * vdd[corner] * 1e-3 for value, corner in zip(idle_na, CORNERS)]

    def row(label, cells, source):
        return [f"   * - {label}"] + [f"     - {cell}" for cell in cells] + [f"     - {source}"]

    lines = [".. list-table:: Supply power", "   :header-rows: 1", "   :widths: 40 12 12 12 24", "",
             "   * - Part", "     - Typical", "     - Slow", "     - Fast", "     - Source"]
    lines += row("Loop, outputs and flags in lock (mW)", [f"{value:.2f}" for value in loop],
                 "transistors (lock bench)")
    lines += row("Self-test idle: ring and divider stopped (uW)",
                 [f"{value:.3f}" for value in idle_uw], SCHEMATIC + " (ring bench)")
    lines += row("Logic in lock, its own activity from the gate-level run (mW)", [f"{logic_locked:.2f}", "n/a", "n/a"],
                 "routed logic, OpenSTA with the run's VCD (flow bench)")
    lines += row("Sum in lock with the self-test idle (mW), at most 32 at typical",
                 [f"{loop[0] + idle_uw[0] * 1e-3 + logic_locked:.2f}", "n/a", "n/a"], "the three above")
    lines += row("Logic, self-test idle, 0.1 activity at every input (mW), an upper estimate", [f"{logic_idle:.2f}", "n/a", "n/a"],
                 "routed logic, OpenSTA (flow bench)")
    lines += row("Loop with the logic's upper estimate (mW)", [f"{loop[0] + logic_idle:.2f}", "n/a", "n/a"],
                 "the first row and the one above")
    lines += row("Self-test running: ring and divider (uW)", [f"{value:.0f}" for value in ring], SCHEMATIC + " (ring bench)")
    lines += row("Logic, every clock running (mW)", [f"{logic_running:.2f}", "n/a", "n/a"], "routed logic, OpenSTA (flow bench)")
    return "\n".join(lines) + "\n"


def flow_table(folder):
    lines = [".. list-table:: pll_ctrl through the stock OpenROAD flow", "   :header-rows: 1", "   :widths: 60 20 20", "",
             "   * - Figure", "     - Value", "     - Limit"]
    for label, limit, (_, bench, figure), style in FLOW:
        number = read_log(folder, bench, "typical", figure)
        if number is None:
            raise SystemExit(f"datasheet_tables: no {bench}.{figure}")
        lines += [f"   * - {label}", f"     - {style.format(number)}", f"     - {limit}"]
    return "\n".join(lines) + "\n"


def read_rows(folder):
    rows = {}
    with open(folder / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            rows.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    return rows


def read_log(folder, bench, corner, figure):
    for name in ("command.log", "post.log", "run.log"):
        path = folder / "spec" / bench / corner / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                found = FIGURE.match(line)
                if found and found[1] == figure:
                    return float(found[2])
    return None


def value(folder, rows, source, corner):
    kind, name, mode = source
    if kind == "log":
        return read_log(folder, name, corner, mode)
    entries = [number for where, number in rows.get(name, []) if where.split()[0] == corner]
    if not entries:
        return None
    if len(entries) > 1 and mode is None:
        raise SystemExit(f"datasheet_tables: row {name} has {len(entries)} values at {corner} and no rule to pick one")
    return max(entries) if mode == "max" else min(entries) if mode == "min" else entries[0]


def table(title, entries, folder, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 34 14 10 10 10 22", "",
             "   * - Figure", "     - Limit", "     - Typical", "     - Slow", "     - Fast", "     - Source"]
    for label, limit, source, where, style in entries:
        cells = []
        for corner in CORNERS:
            number = value(folder, rows, where, corner)
            cells.append("n/a" if number is None else style.format(number))
        if all(cell == "n/a" for cell in cells):
            raise SystemExit(f"datasheet_tables: no value for '{label}'")
        lines += [f"   * - {label}", f"     - {limit}"] + [f"     - {cell}" for cell in cells] + [f"     - {source}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="build/signoff/qpll of the sign-off run")
    parser.add_argument("--label", required=True, help="the run's name, such as the CI run on a commit")
    parser.add_argument("--out", default="doc/datasheet_figures.rst")
    args = parser.parse_args()
    folder = Path(args.run)
    rows = read_rows(folder)
    text = [f".. Generated by doc/datasheet_tables.py from {args.label}; do not edit.", ""]
    text.append(table("Loop", LOOP, folder, rows))
    text.append(table("Oscillator and outputs", OSCILLATOR, folder, rows))
    text.append(table("Self-test", SELFTEST, folder, rows))
    text.append(power_table(folder))
    text.append(flow_table(folder))
    Path(args.out).write_text("\n".join(text))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
