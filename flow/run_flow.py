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


def judge(results, corner, mode, flow_home):
    """Time or power the routed design at one corner in its own OpenROAD session."""
    library = Path(flow_home) / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    environment = dict(
        os.environ,
        JUDGE_LIBERTY=str(library),
        JUDGE_ODB=str(results / "6_final.odb"),
        JUDGE_SPEF=str(results / "6_final.spef"),
        JUDGE_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"),
        JUDGE_MODE=mode,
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
    return read_figures(text, ["power_total_w", "power_clock_w", "power_idle_w"])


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

    # Judge slow and fast apart, each with its own library alone
    figures = {}
    for corner in ("slow", "fast"):
        print(f"flow: timing at {corner}", flush=True)
        timing = judge_timing(judge(results, corner, "timing", flow_home))
        figures[f"setup_slack_{corner}_ns"] = timing["setup_slack"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold_slack"]
        figures["antenna_violations"] = int(timing["antenna_violations"])

    print("flow: power at typical", flush=True)
    power = judge_power(judge(results, "typical", "power", flow_home))
    figures["power_mw"] = power["power_total_w"] * 1e3
    figures["power_clock_mw"] = power["power_clock_w"] * 1e3
    figures["power_idle_mw"] = power["power_idle_w"] * 1e3

    # Take the router's count and the final size from the flow's metrics
    route = load_metrics(logs / "5_2_route.json")
    final = load_metrics(logs / "6_report.json")
    figures["route_violations"] = read_metric(route, "detailedroute__route__drc_errors")
    figures["cell_count"] = read_metric(final, "finish__design__instance__count__stdcell")
    figures["core_area_um2"] = read_metric(final, "finish__design__core__area")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime

    names = ["route_violations", "antenna_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
             "setup_slack_fast_ns", "hold_slack_fast_ns", "power_mw", "power_clock_mw", "power_idle_mw",
             "cell_count", "core_area_um2", "cpu_s"]
    for name in names:
        value = figures[name]
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAIL: {error}", file=sys.stderr)
        sys.exit(1)
