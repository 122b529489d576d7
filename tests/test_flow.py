"""Figures of the logic's flow script"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def test_reads_each_figure_with_its_sign():
    text = "setup_slack = 4.125\nhold_slack = -0.031\nantenna_violations = 0\n"
    figures = run_flow.read_figures(text, ["setup_slack", "hold_slack", "antenna_violations"])
    assert figures == {"setup_slack": 4.125, "hold_slack": -0.031, "antenna_violations": 0.0}


def test_takes_the_named_line_not_a_neighbour():
    text = "hold_slack = 0.2\nsetup_slack = 0.1\n"
    figures = run_flow.read_figures(text, ["setup_slack", "hold_slack"])
    assert figures["setup_slack"] == 0.1
    assert figures["hold_slack"] == 0.2


def test_reads_exponents():
    figures = run_flow.read_figures("power_total_w = 1.25e-03\n", ["power_total_w"])
    assert figures["power_total_w"] == pytest.approx(1.25e-3)


@pytest.mark.parametrize("text", [
    "",
    "setup_slack = \n",
    "setup_slack = INF\n",
    "setup_slack = nan\n",
    "setup_slack = 1.0\nsetup_slack = 2.0\n",
    "worst setup_slack = 1.0\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_figures(text, ["setup_slack"])


def test_reads_metrics(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    metrics = run_flow.load_metrics(path)
    assert run_flow.read_metric(metrics, "detailedroute__route__drc_errors") == 3


@pytest.mark.parametrize("metrics", [{}, {"count": "N/A"}, {"count": None}, {"count": True}])
def test_missing_or_non_numeric_metric_fails(metrics):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_metric(metrics, "count")


def test_missing_or_garbled_metrics_file_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.load_metrics(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"count\": ")
    with pytest.raises(run_flow.FlowError):
        run_flow.load_metrics(garbled)


def test_reads_the_three_power_figures_apart():
    text = ("power_total_w = 9.938298e-03\n"
            "self-test registers held: 142\n"
            "power_idle_w = 7.685286e-03\n"
            "power_clock_w = 3.980993e-03\n")
    power = run_flow.judge_power(text)
    assert power["power_total_w"] == pytest.approx(9.938298e-3)
    assert power["power_clock_w"] == pytest.approx(3.980993e-3)
    assert power["power_idle_w"] == pytest.approx(7.685286e-3)


@pytest.mark.parametrize("missing", ["power_total_w", "power_clock_w", "power_idle_w"])
def test_power_without_one_figure_fails(missing):
    lines = {"power_total_w": "1.0e-02", "power_clock_w": "4.0e-03", "power_idle_w": "8.0e-03"}
    text = "".join(f"{name} = {value}\n" for name, value in lines.items() if name != missing)
    with pytest.raises(run_flow.FlowError):
        run_flow.judge_power(text)
