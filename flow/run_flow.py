#!/usr/bin/env python3
"""pll_ctrl through the stock OpenROAD flow"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
WORK = ROOT / "build" / "flow"
DESIGN = "pll_ctrl"
PLATFORM = "ihp-sg13g2"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Gate-level run of the routed netlist in the locked state
GATE_BENCH = ROOT / "tb" / "locked_tb.sv"
GATE_TOP = "locked_tb"
GATE_WINDOWS = 2
# Largest share of signal pins that the VCD may leave to OpenSTA's propagation
UNANNOTATED_MAX = 0.02


class FlowError(Exception):
    pass


def read_figures(text, names):
    """Take each name's value from 'name = number' lines; a missing or unreadable one fails."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise FlowError(f"no line '{name} = ...'")
        if len(found) > 1:
            raise FlowError(f"{len(found)} lines '{name} = ...'")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"'{name}' is not a number: {found[0]}")
        figures[name] = float(found[0])
    return figures


def read_metric(metrics, key):
    """One number from the flow's metrics; a missing or non-numeric one fails."""
    if key not in metrics:
        raise FlowError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def load_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def run_stock_flow(flow_home, log_path):
    """Run the flow to its final report, printing each stage as it starts."""
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={WORK}",
        "finish",
    ]
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"Running (\S+), stage (\S+)", line)
            if stage:
                print(f"flow: {stage.group(2)}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {process.returncode}, see {log_path}")


def judge(results, corner, mode, flow_home, extra=None):
    """Time or power the routed design at one corner in its own OpenROAD session."""
    library = Path(flow_home) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    environment = dict(
        os.environ,
        JUDGE_LIBERTY=str(library),
        JUDGE_ODB=str(results / "6_final.odb"),
        JUDGE_SPEF=str(results / "6_final.spef"),
        JUDGE_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"),
        JUDGE_MODE=mode,
        **(extra or {}),
    )
    log_path = WORK / f"judge_{mode}_{corner}.log"
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW_DIR / "judge.tcl")]
    with open(log_path, "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = log_path.read_text()
    if done.returncode != 0:
        raise FlowError(f"openroad stopped with exit code {done.returncode}, see {log_path}")
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"openroad reported an error, see {log_path}")
    return text


def judge_timing(text):
    return read_figures(text, ["setup_slack", "hold_slack", "antenna_violations"])


def judge_power(text):
    return read_figures(text, ["power_total_w", "power_clock_w", "power_idle_w", "power_locked_w",
                               "power_locked_clock_w", "vcd_pins_annotated", "vcd_pins_unannotated"])


def check_annotation(power):
    """Fail on a VCD that annotated nothing, or left more than a few percent of the pins."""
    annotated = power["vcd_pins_annotated"]
    unannotated = power["vcd_pins_unannotated"]
    if annotated <= 0:
        raise FlowError("the VCD annotated no pin")
    share = unannotated / (annotated + unannotated)
    if share > UNANNOTATED_MAX:
        raise FlowError(f"the VCD left {share:.1%} of the pins unannotated, more than {UNANNOTATED_MAX:.0%}")
    if power["power_locked_w"] <= 0:
        raise FlowError("the locked power from the VCD is not positive")
    return share


def stdcell_models():
    """The kit's standard-cell Verilog models and their primitives."""
    folder = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise FlowError(f"missing cell model {model}")
    return models


def plain_instances(netlist, copy):
    """Copy the netlist with every escaped instance name made plain, returning the new names.

    Icarus's SDF reader takes no escaped names, so the run uses plain ones and the VCD gets
    the routed names back.
    """
    names = {}

    def rename(match):
        plain = names.setdefault(match.group(2), f"routed_cell_{len(names)}")
        return f"{match.group(1)}{plain} ("

    pattern = re.compile(r"^(\s*sg13g2_\w+\s+)\\(\S+)\s+\(", re.MULTILINE)
    copy.write_text(pattern.sub(rename, netlist.read_text()))
    return names


def simple_sdf(sdf, copy, names):
    """Keep the cell delays that Icarus reads: unconditional paths, one value each, plain names.

    Wire delays, conditional paths and timing checks are left out. They move no edge by
    more than a few tens of picoseconds against the routed hold margins.
    """
    cells = []
    cell = None
    conditional = False

    def flush():
        if cell and cell["instance"] and cell["paths"]:
            cells.append(f" (CELL {cell['type']} (INSTANCE {cell['instance']})\n  (DELAY (ABSOLUTE\n   "
                         + "\n   ".join(cell["paths"]) + ")))")

    for line in sdf.read_text().splitlines():
        text = line.strip()
        if text.startswith("(CELLTYPE"):
            flush()
            cell = {"type": text, "instance": None, "paths": []}
        elif text.startswith("(INSTANCE") and cell:
            name = text[len("(INSTANCE"):-1].strip().replace("\\", "")
            cell["instance"] = names.get(name, name)
        elif text.startswith("(COND"):
            conditional = True
        elif text.startswith("(IOPATH") and cell:
            if not conditional and "()" not in text:
                cell["paths"].append(re.sub(r"\(([-\d.]+)::([-\d.]+)\)", r"(\2)", text))
            conditional = False
    flush()
    if not cells:
        raise FlowError(f"no cell delays in {sdf}")
    header = f'(DELAYFILE (SDFVERSION "3.0") (DESIGN "{DESIGN}") (DIVIDER /) (TIMESCALE 1ns)\n'
    copy.write_text(header + "\n".join(cells) + ")\n")
    return len(cells)


def restore_names(vcd, names):
    """Give the VCD's cell scopes their routed names back; only the header holds them."""
    routed = {new: original for original, new in names.items()}
    scope = re.compile(r"^\$scope module (\S+) \$end$")
    staged = vcd.with_suffix(".renamed")
    with open(vcd) as source, open(staged, "w") as target:
        for line in source:
            found = scope.match(line)
            if found and found.group(1) in routed:
                line = f"$scope module {routed[found.group(1)]} $end\n"
            target.write(line)
            if line.startswith("$enddefinitions"):
                break
        shutil.copyfileobj(source, target)
    staged.replace(vcd)


def gate_level_run(results, sdf, vcd):
    """Run the routed netlist from reset to lock with its delays and dump whole windows in lock."""
    work = WORK / "gate"
    work.mkdir(parents=True, exist_ok=True)
    program = work / f"{GATE_TOP}.vvp"
    if not sdf.is_file():
        raise FlowError(f"no delays in {sdf}")

    # Plain names for Icarus, then the bench around the routed netlist
    netlist = work / f"{DESIGN}_plain.v"
    names = plain_instances(results / "6_final.v", netlist)
    delays = work / f"{DESIGN}_plain.sdf"
    count = simple_sdf(sdf, delays, names)
    print(f"flow: {count} cells with delays, {len(names)} renamed for the run", flush=True)
    command = ["iverilog", "-g2012", "-gspecify", "-I", str(ROOT / "tb"), "-s", GATE_TOP, "-o", str(program),
               str(GATE_BENCH), str(netlist)] + [str(model) for model in stdcell_models()]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"iverilog failed on the routed netlist:\n{done.stdout}{done.stderr}")

    vcd.unlink(missing_ok=True)
    log_path = work / "locked.log"
    command = ["vvp", "-n", str(program), f"+sdf={delays}", f"+vcd={vcd}", f"+windows={GATE_WINDOWS}"]
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   cwd=work)
        for line in process.stdout:
            log.write(line)
            if line.startswith("  "):
                print(f"flow: {line.strip()}", flush=True)
        process.wait()
    text = log_path.read_text()
    if process.returncode != 0:
        raise FlowError(f"vvp stopped with exit code {process.returncode}, see {log_path}")
    if re.search(r"^SDF ERROR", text, re.MULTILINE):
        raise FlowError(f"Icarus did not take the delays, see {log_path}")
    verdict = re.search(r"^case locked: (.*)$", text, re.MULTILINE)
    if not verdict or verdict.group(1) != "PASS":
        raise FlowError(f"the gate-level run did not hold lock: {verdict.group(1) if verdict else 'no verdict'}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise FlowError(f"the gate-level run wrote no VCD {vcd}")
    restore_names(vcd, names)
    return read_figures(text, ["lock_us", "window_us"])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    os.environ["PDK"] = PLATFORM

    # Start from an empty work area
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"

    # Run to the final report; the flow's make lvs fails as installed and is left out
    print(f"flow: {DESIGN} on {PLATFORM}, work area {WORK}", flush=True)
    run_stock_flow(flow_home, WORK / "flow.log")

    # Judge slow and fast apart, each with its own library alone; slow writes the delays
    # for the gate-level run
    figures = {}
    sdf = WORK / "gate" / f"{DESIGN}_slow.sdf"
    sdf.parent.mkdir(parents=True, exist_ok=True)
    for corner in ("slow", "fast"):
        print(f"flow: timing at {corner}", flush=True)
        extra = {"JUDGE_SDF": str(sdf)} if corner == "slow" else None
        timing = judge_timing(judge(results, corner, "timing", flow_home, extra))
        figures[f"setup_slack_{corner}_ns"] = timing["setup_slack"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold_slack"]
        figures["antenna_violations"] = int(timing["antenna_violations"])

    # Run the routed netlist into lock for its own switching activity
    print("flow: gate-level run to lock", flush=True)
    vcd = WORK / "gate" / "locked.vcd"
    run = gate_level_run(results, sdf, vcd)
    figures["gate_lock_us"] = run["lock_us"]
    figures["gate_window_us"] = run["window_us"]

    print("flow: power at typical", flush=True)
    vcd_scope = {"JUDGE_VCD": str(vcd), "JUDGE_VCD_SCOPE": f"{GATE_TOP}/dut"}
    power = judge_power(judge(results, "typical", "power", flow_home, vcd_scope))
    share = check_annotation(power)
    figures["power_mw"] = power["power_total_w"] * 1e3
    figures["power_clock_mw"] = power["power_clock_w"] * 1e3
    figures["power_idle_mw"] = power["power_idle_w"] * 1e3
    figures["power_locked_mw"] = power["power_locked_w"] * 1e3
    figures["power_locked_clock_mw"] = power["power_locked_clock_w"] * 1e3
    figures["vcd_pins_annotated"] = int(power["vcd_pins_annotated"])
    figures["vcd_pins_unannotated"] = int(power["vcd_pins_unannotated"])
    figures["vcd_unannotated_pct"] = share * 100

    # Take the router's count and the final size from the flow's metrics
    route = load_metrics(logs / "5_2_route.json")
    final = load_metrics(logs / "6_report.json")
    figures["route_violations"] = read_metric(route, "detailedroute__route__drc_errors")
    figures["cell_count"] = read_metric(final, "finish__design__instance__count__stdcell")
    figures["core_area_um2"] = read_metric(final, "finish__design__core__area")
    figures["cell_area_um2"] = read_metric(final, "finish__design__instance__area__stdcell")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime

    names = ["route_violations", "antenna_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
             "setup_slack_fast_ns", "hold_slack_fast_ns", "power_mw", "power_clock_mw", "power_idle_mw",
             "power_locked_mw", "power_locked_clock_mw", "vcd_pins_annotated", "vcd_pins_unannotated",
             "vcd_unannotated_pct", "gate_lock_us", "gate_window_us", "cell_count", "core_area_um2",
             "cell_area_um2", "cpu_s"]
    for name in names:
        value = figures[name]
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAIL: {error}", file=sys.stderr)
        sys.exit(1)
