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


POWER_LINES = {
    "power_total_w": "1.0e-02",
    "power_clock_w": "4.0e-03",
    "power_idle_w": "8.0e-03",
    "power_locked_w": "3.0e-03",
    "power_locked_clock_w": "1.0e-03",
    "vcd_pins_annotated": "22000",
    "vcd_pins_unannotated": "12",
}


def test_reads_the_power_figures_apart():
    text = ("power_total_w = 9.938298e-03\n"
            "self-test registers held: 142\n"
            "power_idle_w = 7.685286e-03\n"
            "power_clock_w = 3.980993e-03\n"
            "vcd_pins_annotated = 22688\n"
            "power_locked_w = 2.5e-03\n"
            "power_locked_clock_w = 1.1e-03\n"
            "vcd_pins_unannotated = 3\n")
    power = run_flow.judge_power(text)
    assert power["power_total_w"] == pytest.approx(9.938298e-3)
    assert power["power_clock_w"] == pytest.approx(3.980993e-3)
    assert power["power_idle_w"] == pytest.approx(7.685286e-3)
    assert power["power_locked_w"] == pytest.approx(2.5e-3)
    assert power["vcd_pins_annotated"] == 22688
    assert power["vcd_pins_unannotated"] == 3


@pytest.mark.parametrize("missing", sorted(POWER_LINES))
def test_power_without_one_figure_fails(missing):
    text = "".join(f"{name} = {value}\n" for name, value in POWER_LINES.items() if name != missing)
    with pytest.raises(run_flow.FlowError):
        run_flow.judge_power(text)


def test_annotation_share_within_the_limit():
    power = {"vcd_pins_annotated": 9900, "vcd_pins_unannotated": 100, "power_locked_w": 1e-3}
    assert run_flow.check_annotation(power) == pytest.approx(0.01)


@pytest.mark.parametrize("power", [
    {"vcd_pins_annotated": 0, "vcd_pins_unannotated": 0, "power_locked_w": 1e-3},
    {"vcd_pins_annotated": 0, "vcd_pins_unannotated": 500, "power_locked_w": 1e-3},
    {"vcd_pins_annotated": 9000, "vcd_pins_unannotated": 1000, "power_locked_w": 1e-3},
    {"vcd_pins_annotated": 9900, "vcd_pins_unannotated": 100, "power_locked_w": 0.0},
])
def test_poor_or_empty_annotation_fails(power):
    with pytest.raises(run_flow.FlowError):
        run_flow.check_annotation(power)


NETLIST = """module pll_ctrl (clk);
 input clk;
 sg13g2_dfrbpq_1 \\capture.counter[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(_001_),
    .Q(\\capture.counter[0] ),
    .CLK(clk));
 sg13g2_buf_1 _002_ (.A(clk),
    .X(_003_));
endmodule
"""

SDF = """(DELAYFILE
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "pll_ctrl")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk _002_/A (0.010::0.010) (0.009::0.009))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE capture\\.counter\\[0\\]\\$_DFF_PN0_)
  (DELAY
   (ABSOLUTE
    (IOPATH RESET_B Q () (0.000::0.000))
    (IOPATH CLK Q (0.269::0.270) (0.265::0.266))
   )
  )
  (TIMINGCHECK
    (SETUP (posedge D) (posedge CLK) (0.201::0.201))
  )
 )
 (CELL
  (CELLTYPE "sg13g2_a21oi_1")
  (INSTANCE _005_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1 Y (0.097::0.097) (0.092::0.092))
    (COND (A1 == 1'b0 && A2 == 1'b0)
     (IOPATH B1 Y (0.118::0.118) (0.093::0.095)))
   )
  )
 )
)
"""


def test_plain_names_for_the_run_and_back(tmp_path):
    netlist = tmp_path / "routed.v"
    netlist.write_text(NETLIST)
    copy = tmp_path / "plain.v"
    names = run_flow.plain_instances(netlist, copy)
    assert names == {"capture.counter[0]$_DFF_PN0_": "routed_cell_0"}
    text = copy.read_text()
    assert "sg13g2_dfrbpq_1 routed_cell_0 (" in text
    assert "\\capture.counter[0] )" in text
    assert "sg13g2_buf_1 _002_ (" in text

    vcd = tmp_path / "run.vcd"
    vcd.write_text("$scope module dut $end\n$scope module routed_cell_0 $end\n$var wire 1 ! Q $end\n"
                   "$upscope $end\n$upscope $end\n$enddefinitions $end\n#0\n0!\n#10\n1!\n")
    run_flow.restore_names(vcd, names)
    restored = vcd.read_text()
    assert "$scope module capture.counter[0]$_DFF_PN0_ $end" in restored
    assert restored.endswith("#0\n0!\n#10\n1!\n")


def test_simple_sdf_keeps_plain_unconditional_cell_paths(tmp_path):
    sdf = tmp_path / "routed.sdf"
    sdf.write_text(SDF)
    copy = tmp_path / "plain.sdf"
    count = run_flow.simple_sdf(sdf, copy, {"capture.counter[0]$_DFF_PN0_": "routed_cell_0"})
    text = copy.read_text()
    assert count == 2
    assert "(INSTANCE routed_cell_0)" in text
    assert "(IOPATH CLK Q (0.270) (0.266))" in text
    assert "(IOPATH A1 Y (0.097) (0.092))" in text
    for left_out in ("INTERCONNECT", "COND", "B1", "RESET_B", "SETUP", "\\"):
        assert left_out not in text
    assert text.count("(") == text.count(")")


def test_sdf_without_cell_delays_fails(tmp_path):
    sdf = tmp_path / "empty.sdf"
    sdf.write_text("(DELAYFILE\n (DIVIDER /)\n)\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.simple_sdf(sdf, tmp_path / "copy.sdf", {})
