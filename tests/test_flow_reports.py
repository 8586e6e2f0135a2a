import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


# route metrics

def test_route_count_is_the_final_one_not_an_iteration():
    assert flow_run.read_route_violations(CASES / "flow_route_known.json") == 3


def test_garbled_route_metrics_fail():
    with pytest.raises(FlowError, match="cannot read"):
        flow_run.read_route_violations(CASES / "flow_route_garbled.json")


def test_route_metrics_without_the_count_fail():
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        flow_run.read_route_violations(CASES / "flow_route_no_count.json")


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        flow_run.read_route_violations(tmp_path / "5_2_route.json")


@pytest.mark.parametrize("value", ['"0"', "-1", "2.5", "true", "null"])
def test_route_count_that_is_no_count_fails(tmp_path, value):
    path = tmp_path / "5_2_route.json"
    path.write_text(f'{{"detailedroute__route__drc_errors": {value}}}')
    with pytest.raises(FlowError, match="not a count"):
        flow_run.read_route_violations(path)


# timing reports

def test_known_report_gives_setup_and_hold_with_their_signs():
    text = (CASES / "flow_timing_known.log").read_text()
    assert flow_run.read_slacks(text) == (pytest.approx(-0.47), pytest.approx(0.1488))


def test_garbled_slack_fails():
    text = (CASES / "flow_timing_garbled.log").read_text()
    with pytest.raises(FlowError, match="worst slack max is '0.47O0'"):
        flow_run.read_slacks(text)


def test_report_without_hold_fails():
    text = (CASES / "flow_timing_no_hold.log").read_text()
    with pytest.raises(FlowError, match="0 lines of worst slack min"):
        flow_run.read_slacks(text)


def test_empty_report_fails():
    with pytest.raises(FlowError):
        flow_run.read_slacks("")


def test_repeated_slack_fails():
    text = (CASES / "flow_timing_known.log").read_text() + "worst slack min 0.3000\n"
    with pytest.raises(FlowError, match="2 lines of worst slack min"):
        flow_run.read_slacks(text)


@pytest.mark.parametrize("value", ["INF", "-inf", "nan"])
def test_slack_without_a_timed_path_fails(value):
    with pytest.raises(FlowError, match="no path was timed"):
        flow_run.read_slacks(f"worst slack max {value}\nworst slack min 0.1\n")


# worst over corners

def test_worst_is_taken_in_either_order():
    forward = flow_run.worst_over_corners({"slow": (1.09, 0.32), "fast": (0.47, 0.15)})
    backward = flow_run.worst_over_corners({"slow": (0.47, 0.15), "fast": (1.09, 0.32)})
    assert forward == backward == (0.47, 0.15)


def test_setup_and_hold_may_come_from_different_corners():
    worst = flow_run.worst_over_corners({"slow": (-0.2, 0.4), "fast": (0.6, 0.05)})
    assert worst == (-0.2, 0.05)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="no slack for corner fast"):
        flow_run.worst_over_corners({"slow": (1.09, 0.32)})


# ports of the routed block against the simulated netlist

ROUTED = """module sar_ctrl (clk, comp, data, eoc);
 input clk;
 input comp;
 output [2:0] data;
 output eoc;
 sky130_fd_sc_hd__buf_1 buffer (.A(comp), .X(eoc));
endmodule
"""


def test_routed_buses_are_taken_bit_by_bit():
    assert flow_run.verilog_ports(ROUTED) == ["clk", "comp", "data2", "data1", "data0", "eoc"]


def test_routed_netlist_without_the_module_fails():
    with pytest.raises(FlowError, match="no module"):
        flow_run.verilog_ports(ROUTED.replace("sar_ctrl", "other"))


def test_simulated_ports_follow_includes():
    ports = flow_run.spice_ports(CASES / "logic_netlist_top.spice")
    assert ports[:4] == ["clk", "rst_n", "fast", "comp"]
    assert "vddd" not in ports and "vss" not in ports


def test_netlist_without_sar_ctrl_fails():
    with pytest.raises(FlowError):
        flow_run.spice_ports(CASES / "logic_netlist_no_sar_ctrl.spice")
